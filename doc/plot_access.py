#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# plot_access.py  read access against temperature and supply
#-------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_style import finish, new_figure  # noqa: E402

RUN = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>-?[0-9.]+)_vdd_(?P<vdd>[0-9.]+)$")
ACCESS = re.compile(r"^access_ns = ([0-9.]+)$", re.MULTILINE)


def read_runs(folder):
    # access time of each run folder of a read_access sweep
    points = {}
    for run in sorted(Path(folder).iterdir()):
        match = RUN.match(run.name)
        if not match:
            continue
        log = run / "post.log"
        found = ACCESS.findall(log.read_text()) if log.is_file() else []
        if len(found) != 1:
            sys.exit(f"{log}: no single access_ns")
        key = (match["corner"], float(match["vdd"]))
        points.setdefault(key, []).append((float(match["temp"]), float(found[0])))
    if not points:
        sys.exit(f"{folder}: no run of the form CORNER_temp_T_vdd_V")
    return {key: sorted(values) for key, values in points.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot read access against temperature and supply.")
    parser.add_argument("--runs", required=True, help="spec/read_access folder of the sweep")
    parser.add_argument("--title", required=True, help="run and netlist, printed on the plot")
    parser.add_argument("--out", default="doc/access.png")
    args = parser.parse_args(argv)

    figure, axis = new_figure()
    for (corner, vdd), values in sorted(read_runs(args.runs).items()):
        temps, access = zip(*values)
        axis.plot(temps, access, "o-", label=f"{corner}, {vdd:.2f} V")
    axis.axhline(4.0, color="k", linestyle="--", linewidth=0.8, label="limit at ss, 1.08 V")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("CLK to DOUT (ns)")
    finish(figure, axis, args.title, args.out)


if __name__ == "__main__":
    main()
