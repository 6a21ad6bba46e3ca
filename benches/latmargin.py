#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# latmargin.py  replica LAT margin over the GBL spread of mismatch runs
# ------------------------------------------------------------------------------
"""Reads stage_gbl_ns and stage_lat_ns from the post.log of every run of a
read_access mismatch sweep (the folders named *sample*). The margin is the earliest LAT less the latest GBL
fall, and it must be at least RATIO times the spread of the GBL fall."""
import argparse
import re
import sys
from pathlib import Path

RATIO = 1.3
FIGURE = re.compile(r"^\s*(stage_gbl_ns|stage_lat_ns)\s*=\s*([-+0-9.eE]+)\s*$")


def stages(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if set(found) != {"stage_gbl_ns", "stage_lat_ns"}:
        raise ValueError(f"{log}: stage_gbl_ns and stage_lat_ns are not both printed")
    return found["stage_gbl_ns"], found["stage_lat_ns"]


def margin(pairs):
    if len(pairs) < 2:
        raise ValueError("a spread needs at least two runs")
    gbl = [g for g, _ in pairs]
    lat = [l for _, l in pairs]
    spread = max(gbl) - min(gbl)
    return min(lat) - max(gbl), spread


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the bench's folder of runs, one a sample")
    args = parser.parse_args(argv)
    logs = sorted(args.folder.glob("*sample*/post.log"))
    pairs = [stages(log) for log in logs]
    value, spread = margin(pairs)
    print(f"runs = {len(pairs)}")
    print(f"gbl_spread_ns = {spread:.4f}")
    print(f"lat_margin_ns = {value:.4f}")
    print(f"margin_over_spread = {value / spread:.2f}" if spread > 0 else "margin_over_spread = inf")
    if value < RATIO * spread:
        sys.exit(f"latmargin.py: margin {value:.4f} ns is under {RATIO} times the spread {spread:.4f} ns")


if __name__ == "__main__":
    main()
