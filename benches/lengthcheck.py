#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# lengthcheck.py  keeper charge, hold droop and enable timing
#-------------------------------------------------------------------------------
import argparse
import math

import numpy as np

from readcheck import Waves, fail

DISCHARGING = ["d8", "d16", "d32", "d64", "w64"]
HOLDING = ["h8", "h16", "h32", "h64"]
DROP_LEVEL = 0.4        # share of VDD where the weak 64-cell LBL counts as fallen


def first(times, what):
    if len(times) == 0:
        fail(what)
    return float(times[0])


def crossing(waves, name, start, end, direction, level=None):
    values = waves.column(name)
    if level is not None:
        values = values - (level - 0.5) * waves.vdd
    return first(waves.crossings(values, start, end, direction),
                 f"{name} does not {'rise' if direction > 0 else 'fall'} between {start:g} and {end:g} ns")


def charge_fc(waves, name, start, end):
    time, current = waves.window(waves.column(name), start, end)
    return float(np.trapezoid(current, time)) * 1e6      # A times ns to fC


#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------
def figures(waves):
    stop = waves.time[-1]
    clock_rise = crossing(waves, "clk", waves.time[0], stop, 1)
    clock_fall = crossing(waves, "clk", clock_rise, stop, -1)
    precharge_end = crossing(waves, "pchb", waves.time[0], clock_fall, 1)
    precharge_start = crossing(waves, "pchb", clock_fall, stop, -1)
    wordline = crossing(waves, "rwl0", precharge_end, clock_fall, 1)
    enable = crossing(waves, "ken", precharge_end, clock_fall, 1)

    result = []
    for case in DISCHARGING:
        fallen = crossing(waves, f"lbl_{case}", wordline, clock_fall, -1)
        keeper = charge_fc(waves, f"ivddb_{case}", wordline, fallen)
        restore = charge_fc(waves, f"ivddb_{case}", precharge_start, stop)
        if restore <= 0:
            fail(f"no precharge charge on lbl_{case}")
        result.append(("keeper_charge_pct", 100 * keeper / restore))

    errors = 0
    for case in HOLDING:
        _, bitline = waves.window(waves.column(f"lbl_{case}"), clock_rise, clock_fall)
        result.append(("droop_pct", 100 * (waves.vdd - bitline.min()) / waves.vdd))
        errors += len(waves.crossings(waves.column(f"gbl_{case}"), clock_rise, clock_fall, -1)) > 0
        errors += waves.at(waves.column(f"dout_{case}"), clock_fall) > waves.vdd / 2
    result.append(("hold_errors", errors))

    delays = {}
    for case in ["d8", "d64"]:
        delays[case] = crossing(waves, f"gbl_{case}", clock_rise, clock_fall, -1) - clock_rise
    result.append(("delay_ratio", delays["d64"] / delays["d8"]))
    for case in ["d8", "d16", "d32", "d64"]:
        fallen = crossing(waves, f"lbl_{case}", wordline, clock_fall, -1)
        result.append((f"read_{case[1:]}_ns", fallen - wordline))

    weak = crossing(waves, "lbl_w64", wordline, clock_fall, -1, level=DROP_LEVEL)
    t_en, t_dec, t_drop = enable - precharge_end, wordline - precharge_end, weak - wordline
    result += [("t_en_ns", t_en), ("t_dec_ns", t_dec), ("t_drop_ns", t_drop),
               ("enable_ratio", t_en / (t_dec + t_drop))]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the lengths bench.")
    parser.add_argument("--data", required=True)
    args = parser.parse_args(argv)
    for name, value in figures(Waves(args.data)):
        if not math.isfinite(value):
            fail(f"{name} is not finite")
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
