#-------------------------------------------------------------------------------
# plot_style.py  common frame of the documentation plots
#-------------------------------------------------------------------------------
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def new_figure():
    return plt.subplots(figsize=(6.4, 3.6), dpi=100)


def finish(figure, axis, title, out, **legend):
    # a run name can make the title wider than the frame
    axis.set_title(textwrap.fill(title, 80), fontsize=9)
    axis.legend(fontsize=7, **legend)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
