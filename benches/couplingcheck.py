#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# couplingcheck.py  held LBL dip and extracted LBL coupling
#-------------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from readcheck import Waves, error_counts, fail, parse_expect, read_lines

MIDDLE = 1
HELD = ("held0", "held1")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


#-------------------------------------------------------------------------------
# Held bitline dip
#-------------------------------------------------------------------------------
def dip_percent(waves, reads, bit):
    bitlines = [waves.column(name) for name in HELD]
    worst = None
    for read in reads:
        if read.bit(bit):
            continue
        lowest = min(float(np.min(waves.window(lbl, read.rise, read.fall)[1])) for lbl in bitlines)
        dip = 100 * (waves.vdd - lowest) / waves.vdd
        worst = dip if worst is None else max(worst, dip)
    if worst is None:
        fail(f"no read holds bit {bit} at 0, so the dip is undefined")
    return worst


#-------------------------------------------------------------------------------
# Extracted netlist
#-------------------------------------------------------------------------------
def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum])?f?", text.lower())
    if not match:
        raise ValueError(text)
    number, suffix = match.groups()
    return float(number) * (1e6 if suffix == "meg" else SCALE.get(suffix, 1.0))


def subcircuit(path, name):
    body, inside = [], False
    for line in read_lines(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            if inside and body:
                body[-1] += [f.lower() for f in " ".join(fields).lstrip("+").split()]
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == name
            if inside:
                body.append([f.lower() for f in fields])
            continue
        if fields[0].lower() == ".ends":
            if inside:
                return body
            continue
        if inside:
            body.append([f.lower() for f in fields])
    fail(f"{path}: no complete .subckt {name}")


def couplings(path, cell):
    lines = subcircuit(path, cell)
    nets = set(lines[0][2:])
    pairs = {}
    for fields in lines[1:]:
        if fields[0].startswith("c"):
            if len(fields) < 4:
                fail(f"{path}: cannot parse capacitor '{' '.join(fields)}'")
            try:
                farads = value(fields[3])
            except ValueError:
                fail(f"{path}: cannot parse capacitor '{' '.join(fields)}'")
            if farads < 0:
                fail(f"{path}: negative capacitor '{' '.join(fields)}'")
            key = frozenset(fields[1:3])
            pairs[key] = pairs.get(key, 0.0) + farads
            nets.update(fields[1:3])
        else:
            nets.update(f for f in fields[1:] if "=" not in f)
    return nets, pairs


def coupling_figures(path, cell):
    nets, pairs = couplings(path, cell)
    neighbours = {"left": MIDDLE - 1, "right": MIDDLE + 1}
    wanted = [f"xcol{c}_lbl{h}" for c in (MIDDLE - 1, MIDDLE, MIDDLE + 1) for h in (0, 1)]
    wanted += [f"wbl{MIDDLE}", f"wblb{MIDDLE}"]
    missing = [net for net in wanted if net not in nets]
    if missing:
        fail(f"{path}: {cell} has no net {', '.join(missing)}, so it is not the extracted tile")

    def between(net, others):
        return 1e15 * sum(pairs.get(frozenset((net, other)), 0.0) for other in others)

    figures = []
    for h in (0, 1):
        lbl = f"xcol{MIDDLE}_lbl{h}"
        for side, column in neighbours.items():
            figures.append((f"c_lbl{h}_{side}_ff", between(lbl, [f"xcol{column}_lbl0", f"xcol{column}_lbl1"])))
        figures.append((f"c_lbl{h}_wbl_ff", between(lbl, [f"wbl{MIDDLE}"])))
        figures.append((f"c_lbl{h}_wblb_ff", between(lbl, [f"wblb{MIDDLE}"])))
    return figures


#-------------------------------------------------------------------------------
# Command line
#-------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the held LBL of the middle column of a tile.")
    parser.add_argument("--expect", required=True)
    parser.add_argument("--data", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", default="baulk_column_tile")
    args = parser.parse_args(argv)

    period, stop, reads, _ = parse_expect(args.expect)
    waves = Waves(args.data)
    if waves.time[-1] < stop - 1e-3:
        fail(f"{args.data}: transient ends at {waves.time[-1]:g} ns, before {stop:g} ns")

    wrong, glitches, open_wordlines = error_counts(waves, reads, [MIDDLE - 1, MIDDLE, MIDDLE + 1])
    figures = [("errors", wrong + glitches + open_wordlines), ("dip_pct", dip_percent(waves, reads, MIDDLE))]
    figures += coupling_figures(args.netlist, args.cell.lower())

    for name, number in figures:
        if not math.isfinite(number):
            fail(f"{name} is not finite")
        print(f"{name} = {number}" if isinstance(number, int) else f"{name} = {number:.4f}")


if __name__ == "__main__":
    main()
