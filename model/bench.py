#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# bench.py  column model against the transistors, floor and Vmin
#-------------------------------------------------------------------------------
import argparse
import math
import os
import sys

import numpy as np

import column
import spice

SEED        = 1
DRAWS       = 10000
SIGMA       = 0.057      # relative cell current sigma, device_mismatch at ss and 1.08 V
SUPPLIES    = (0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00, 1.08, 1.20)


def fail(message):
    sys.exit(f"bench.py: {message}")


def say(name, value):
    if not math.isfinite(value):
        fail(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def corner_supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is not set to a number")


#-------------------------------------------------------------------------------
# Studies
#-------------------------------------------------------------------------------
def agreement(args):
    vdd = corner_supply()
    model, waves = spice.parameters(spice.Runner.from_environment(), vdd)

    lbls = {cells: waves[f"lbl_{cells}"] for cells in spice.LENGTHS}
    predicted = {cells: column.model_delay(model, cells) for cells in spice.LENGTHS}
    rows, error = column.agreement(waves["time"], waves["rwl0"], lbls, predicted, vdd)
    for cells, model_ns, transistor_ns in rows:
        say(f"model_{cells}_ns", model_ns)
        say(f"transistor_{cells}_ns", transistor_ns)
    say("delay_error_pct", error)

    wordline = column.crossing(model.rwl_time, model.rwl_volts, vdd / 2, +1)
    say("cell_ff", float(np.interp(vdd / 2, model.lbl_grid, model.cell_cap)))
    say("fixed_ff", float(np.interp(vdd / 2, model.lbl_grid, model.fixed_cap)))
    say("share_fc", model.share_charge)
    say("keeper_on_ns", model.keeper_on_ns - wordline)


def floor(args):
    vdd = corner_supply()
    model, _ = spice.parameters(spice.Runner.from_environment(), vdd)
    for cells in spice.LENGTHS:
        say(f"droop_{cells}_pct", column.hold_droop_pct(model, cells, args.evaluation))
        say(f"margin_{cells}", column.leakage_margin(model, cells, 1 - 3 * args.sigma))


def vmin(args):
    base = spice.Runner.from_environment()
    swept, simulated = [], []
    thresholds = {cells: [] for cells in args.lengths}
    for supply in sorted(args.supplies, reverse=True):
        tag = f"{round(supply * 1000)}mv"
        folder = base.folder / tag
        folder.mkdir(exist_ok=True)
        runner = spice.Runner(folder, base.header, base.netlist, base.root, supply)
        swept.append(supply)
        try:
            model, _ = spice.parameters(runner, supply, args.edges)
            sigma = args.sigma
            if sigma is None:
                mean, sigma = column.stack_spread(spice.stack_deck(runner, supply), spice.STACKS)
                model = model.scaled(mean)
        except (spice.SimulationError, column.MeasureError) as error:
            if not simulated:
                raise
            # Lower supplies run slower still, so the sweep ends here and counts this one as failing.
            print(f"bench.py: sweep ends at {supply:g} V: {error}", file=sys.stderr)
            for cells in args.lengths:
                thresholds[cells].append(np.inf)
            break
        simulated.append(supply)
        if args.sigma is None:
            say(f"stack_ua_at_{tag}", mean)
        say(f"sigma_pct_at_{tag}", 100 * sigma)
        for cells in args.lengths:
            weakest = column.weakest_strength(model, cells)
            thresholds[cells].append(column.normal_thresholds(weakest, sigma))
            if math.isfinite(weakest):
                say(f"weakest_{cells}_at_{tag}", weakest)
    say("lowest_simulated_v", simulated[-1])

    normals = column.draw_normals(args.draws, args.seed)
    for cells in args.lengths:
        lowest = column.minimum_supply(swept, thresholds[cells], normals)
        worst, bounded, failing = column.worst_supply(lowest, simulated[-1], simulated[0])
        say(f"failing_{cells}", failing)
        say(f"vmin_{cells}_v", worst)
        say(f"vmin_{cells}_bounded", int(bounded))
        if failing < len(lowest):
            say(f"vmin_{cells}_median_v", float(np.nanmedian(lowest)))


#-------------------------------------------------------------------------------
# Command line
#-------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Column read model of BAULK, run by signoff.")
    studies = parser.add_subparsers(dest="study")
    studies.add_parser("agreement", help="model read delay against the transistors, 8 to 64 cells")
    leakage = studies.add_parser("floor", help="hold droop and cell current margin against N I_off")
    leakage.add_argument("--evaluation", type=float, default=column.EVALUATION_NS, help="ns")
    leakage.add_argument("--sigma", type=float, default=SIGMA)
    supply = studies.add_parser("vmin", help="lowest supply of each mismatch draw, 8 to 64 cells")
    supply.add_argument("--supplies", type=float, nargs="+", default=SUPPLIES)
    supply.add_argument("--lengths", type=int, nargs="+", default=spice.LENGTHS, choices=spice.LENGTHS)
    supply.add_argument("--edges", choices=["column", "periphery"], default="column",
                        help="wordline edge and KEN from a column read, or from the periphery alone")
    supply.add_argument("--draws", type=int, default=DRAWS)
    supply.add_argument("--sigma", type=float,
                        help="relative cell current sigma; by default that of the stacks simulated at each supply")
    supply.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)

    study = {"floor": floor, "vmin": vmin}.get(args.study, agreement)
    try:
        study(args)
    except (spice.SimulationError, column.MeasureError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
