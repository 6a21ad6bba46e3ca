#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# plot_vmin.py  model Vmin against LBL length
#-------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_style import finish, new_figure  # noqa: E402

LENGTHS = [8, 16, 32, 64]
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
RUN = re.compile(r"^(?P<corner>[a-z]+)(_sample_\d+)?$")
FIGURE = re.compile(r"^(vmin_\d+_v|vmin_\d+_bounded) = ([-+0-9.eE]+)$", re.MULTILINE)


def read_runs(folder):
    # worst Vmin at each corner and length over the samples, and whether it is a bound
    worst = {}
    for run in sorted(Path(folder).iterdir()):
        match = RUN.match(run.name)
        if not match or match["corner"] not in CORNERS:
            continue
        log = run / "command.log"
        figures = dict(FIGURE.findall(log.read_text())) if log.is_file() else {}
        for length in LENGTHS:
            try:
                vmin = float(figures[f"vmin_{length}_v"])
                bounded = float(figures[f"vmin_{length}_bounded"]) == 1
            except (KeyError, ValueError):
                sys.exit(f"{log}: no vmin_{length}_v or vmin_{length}_bounded")
            key = (match["corner"], length)
            if key not in worst or vmin > worst[key][0]:
                worst[key] = (vmin, bounded)
    if not worst:
        sys.exit(f"{folder}: no model_vmin run")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model's Vmin against LBL length.")
    parser.add_argument("--runs", required=True, help="spec/model_vmin folder of a sign-off run")
    parser.add_argument("--title", required=True, help="run, printed on the plot")
    parser.add_argument("--out", default="doc/vmin.png")
    args = parser.parse_args(argv)

    worst = read_runs(args.runs)
    figure, axis = new_figure()
    for corner in CORNERS:
        points = [(n, *worst[(corner, n)]) for n in LENGTHS if (corner, n) in worst]
        if not points:
            continue
        lengths, vmins, bounded = zip(*points)
        line, = axis.plot(lengths, vmins, "-", label=corner)
        for n, vmin, bound in points:
            axis.plot(n, vmin, "v" if bound else "o", color=line.get_color(),
                      markerfacecolor="none" if bound else line.get_color())
    axis.axhline(0.95, color="k", linestyle="--", linewidth=0.8, label="0.95 V")
    axis.set_xscale("log", base=2)
    axis.set_xticks(LENGTHS, [str(n) for n in LENGTHS])
    axis.set_xlabel("cells on the LBL")
    axis.set_ylabel("Vmin (V), open marker: upper bound")
    finish(figure, axis, args.title, args.out)


if __name__ == "__main__":
    main()
