#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# plot_lengths.py  LBL waveforms of the lengths bench
#-------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_style import finish, new_figure  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from readcheck import Waves  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the LBLs of one lengths run.")
    parser.add_argument("--data", required=True, help="lengths.dat of one run")
    parser.add_argument("--title", required=True, help="run and corner, printed on the plot")
    parser.add_argument("--out", default="doc/lengths.png")
    args = parser.parse_args(argv)

    waves = Waves(args.data)
    window = (waves.time > 9.5) & (waves.time < 16)
    time = waves.time[window]

    figure, axis = new_figure()
    for case, label in [("d8", "8 cells"), ("d16", "16 cells"), ("d32", "32 cells"),
                        ("d64", "64 cells"), ("w64", "64 cells, 3-sigma weak cell"),
                        ("h64", "64 cells, held high")]:
        axis.plot(time, waves.column(f"lbl_{case}")[window], label=label)
    axis.plot(time, waves.column("rwl0")[window], "k:", label="RWL, far end")
    axis.plot(time, waves.column("ken")[window], "k--", label="KEN")

    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    finish(figure, axis, args.title, args.out, loc="center right")


if __name__ == "__main__":
    main()
