#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# readcheck.py  read errors, access, bitline delay and energy
#-------------------------------------------------------------------------------
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

END_SLACK_NS = 1e-3
STAGES = ("pchb", "rclk", "rwl", "lbl", "gbl", "lat", "dout")


@dataclass
class Read:
    cycle: int
    rise: float
    fall: float
    end: float
    word: int

    def bit(self, b):
        return self.word >> b & 1


@dataclass
class Energy:
    cycle: int
    start: float
    end: float
    label: str


def fail(message):
    sys.exit(f"{Path(sys.argv[0]).stem}: {message}")


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")


#-------------------------------------------------------------------------------
# Expectation file
#-------------------------------------------------------------------------------
def parse_expect(path):
    records = {"period": [], "stop": [], "read": [], "energy": []}
    for number, line in enumerate(read_lines(path), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        key, values = fields[0], fields[1:]
        try:
            if key in ("period", "stop") and len(values) == 1:
                record = float(values[0])
                times = [record]
            elif key == "read" and len(values) == 5:
                record = Read(int(values[0]), *map(float, values[1:4]), int(values[4], 16))
                times = [record.rise, record.fall, record.end]
                if not record.rise < record.fall < record.end or not 0 <= record.word <= 0xFFFF:
                    raise ValueError
            elif key == "energy" and len(values) == 4:
                record = Energy(int(values[0]), float(values[1]), float(values[2]), values[3])
                times = [record.start, record.end]
                if not record.start < record.end:
                    raise ValueError
            else:
                raise ValueError
            if not all(math.isfinite(t) for t in times):
                raise ValueError
        except ValueError:
            fail(f"{path}:{number}: cannot parse '{line.strip()}'")
        records[key].append(record)

    for key in ("period", "stop"):
        if len(records[key]) != 1:
            fail(f"{path}: needs exactly one '{key}' line")
    if not records["read"]:
        fail(f"{path}: no read records")
    return records["period"][0], records["stop"][0], records["read"], records["energy"]


#-------------------------------------------------------------------------------
# Transient data
#-------------------------------------------------------------------------------
class Waves:
    def __init__(self, path):
        lines = read_lines(path)
        if not lines:
            fail(f"{path}: empty file")
        self.path = path
        self.names = lines[0].split()
        if len(set(self.names)) != len(self.names):
            fail(f"{path}: repeated column name in the header")

        rows = []
        for number, line in enumerate(lines[1:], 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(self.names):
                fail(f"{path}:{number}: {len(fields)} values for {len(self.names)} columns")
            try:
                rows.append([float(f) for f in fields])
            except ValueError:
                fail(f"{path}:{number}: cannot parse '{line.strip()}'")
        if len(rows) < 2:
            fail(f"{path}: no data")
        table = np.array(rows)
        if not np.all(np.isfinite(table)):
            fail(f"{path}: NaN or infinite value")
        self.columns = dict(zip(self.names, table.T))

        self.time = self.column("time") * 1e9
        if np.any(np.diff(self.time) < 0):
            fail(f"{path}: time is not increasing")
        self.vdd = float(np.median(self.column("vdd")))
        if self.vdd <= 0:
            fail(f"{path}: supply median {self.vdd} V is not positive")

    def column(self, name):
        if name not in self.columns:
            fail(f"{self.path}: no column '{name}'")
        return self.columns[name]

    def matching(self, pattern):
        names = [n for n in self.names if re.fullmatch(pattern, n)]
        if not names:
            fail(f"{self.path}: no column matching '{pattern}'")
        return [self.columns[n] for n in names]

    def window(self, values, start, end):
        inside = (self.time > start) & (self.time < end)
        if self.time[0] > start or self.time[-1] < end - END_SLACK_NS or not inside.any():
            fail(f"{self.path}: no data in {start:g} to {end:g} ns")
        time = np.concatenate(([start], self.time[inside], [end]))
        edges = np.interp([start, end], self.time, values)
        return time, np.concatenate(([edges[0]], values[inside], [edges[1]]))

    def at(self, values, time):
        if not self.time[0] <= time <= self.time[-1]:
            fail(f"{self.path}: no data at {time:g} ns")
        return float(np.interp(time, self.time, values))

    def crossings(self, values, start, end, direction=0):
        level = self.vdd / 2
        time, values = self.window(values, start, end)
        above = values > level
        index = np.nonzero(above[1:] != above[:-1])[0]
        if direction:
            index = index[above[index + 1] == (direction > 0)]
        v0, v1 = values[index], values[index + 1]
        return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


#-------------------------------------------------------------------------------
# Figures
#-------------------------------------------------------------------------------
def error_counts(waves, reads, bits):
    half = waves.vdd / 2
    wrong = glitches = 0
    for read in reads:
        for b in bits:
            dout = waves.column(f"dout{b}")
            wrong += (waves.at(dout, read.fall) > half) != read.bit(b)
            glitches += len(waves.crossings(dout, read.rise, read.end)) > 1

    wordlines = np.max(waves.matching(r"rwl\d+"), axis=0)
    falls = waves.crossings(waves.column("pchb"), waves.time[0], waves.time[-1], -1)
    if len(falls) == 0:
        fail("pchb never falls")
    open_wordlines = int(np.sum(np.interp(falls, waves.time, wordlines) > 0.1 * waves.vdd))
    return int(wrong), int(glitches), open_wordlines


def access_time(waves, reads, bits, period):
    clk = waves.column("clk")
    worst = None
    for previous, read in zip(reads, reads[1:]):
        changed = [b for b in bits if read.bit(b) != previous.bit(b)]
        if not changed:
            continue
        clock = waves.crossings(clk, read.rise - period / 4, read.fall, 1)
        if len(clock) == 0:
            fail(f"clk does not rise in the read of cycle {read.cycle}")
        for b in changed:
            direction = 1 if read.bit(b) else -1
            edges = waves.crossings(waves.column(f"dout{b}"), clock[0], read.end, direction)
            if len(edges) == 0:
                fail(f"dout{b} does not switch in the read of cycle {read.cycle}")
            delay = edges[-1] - clock[0]
            worst = delay if worst is None else max(worst, delay)
    if worst is None:
        fail("no read changes a checked bit, so access is undefined")
    return worst


def bitline_delay(waves, reads, bit):
    wordlines = np.max(waves.matching(r"rwl\d+"), axis=0)
    bitlines = [waves.column("lbl0"), waves.column("lbl1")]
    worst = None
    for read in reads:
        if not read.bit(bit):
            continue
        rises = waves.crossings(wordlines, read.rise, read.end, 1)
        if len(rises) == 0:
            fail(f"no read wordline rises in the read of cycle {read.cycle}")
        falls = [t for lbl in bitlines for t in waves.crossings(lbl, rises[0], read.end, -1)[:1]]
        if not falls:
            fail(f"neither lbl0 nor lbl1 discharges in the read of cycle {read.cycle}")
        delay = min(falls) - rises[0]
        worst = delay if worst is None else max(worst, delay)
    if worst is None:
        fail(f"no read of a 1 on bit {bit}, so the bitline delay is undefined")
    return worst


def stage_times(waves, reads, bit, period):
    clk = waves.column("clk")
    wordlines = np.max(waves.matching(r"rwl\d+"), axis=0)
    bitlines = [waves.column("lbl0"), waves.column("lbl1")]
    edges = {"pchb": (waves.column("pchb"), 1), "rclk": (waves.column("rclk"), 1),
             "rwl": (wordlines, 1), "gbl": (waves.column("gbl"), -1),
             "lat": (waves.column("lat"), 1)}

    worst = None
    for previous, read in zip(reads, reads[1:]):
        if previous.bit(bit) or not read.bit(bit):
            continue
        clock = waves.crossings(clk, read.rise - period / 4, read.fall, 1)
        if len(clock) == 0:
            fail(f"clk does not rise in the read of cycle {read.cycle}")
        start = clock[0]

        times = {}
        for name, (values, direction) in edges.items():
            crossings = waves.crossings(values, start, read.fall, direction)
            if len(crossings) == 0:
                fail(f"{name} does not {'rise' if direction > 0 else 'fall'} in the read of cycle {read.cycle}")
            times[name] = crossings[0] - start
        falls = [t for lbl in bitlines for t in waves.crossings(lbl, start, read.fall, -1)[:1]]
        if not falls:
            fail(f"neither lbl0 nor lbl1 discharges in the read of cycle {read.cycle}")
        times["lbl"] = min(falls) - start
        rises = waves.crossings(waves.column(f"dout{bit}"), start, read.fall, 1)
        if len(rises) == 0:
            fail(f"dout{bit} does not rise in the read of cycle {read.cycle}")
        times["dout"] = rises[-1] - start

        if worst is None or times["dout"] > worst["dout"]:
            worst = times
    if worst is None:
        fail(f"no read of a 1 after a 0 on bit {bit}, so the stage times are undefined")
    return [(f"stage_{name}_ns", worst[name]) for name in STAGES]


def read_energy(waves, record, current="ivdd"):
    power = waves.column("vdd") * waves.column(current)
    time, power = waves.window(power, record.start, record.end)
    return float(np.trapezoid(power, time)) * 1e3      # W times ns to pJ


def block_energies(waves, record, blocks, total):
    # Each block's supply current is the column i_BLOCK. Together they must make
    # up the macro's current, so a block left out of the list cannot go unseen.
    figures = [(f"energy_{block}_{record.label}_pj", read_energy(waves, record, f"i_{block}"))
               for block in blocks]
    counted = sum(value for _, value in figures)
    if not math.isclose(counted, total, rel_tol=1e-3, abs_tol=1e-4):
        fail(f"the blocks' energies add up to {counted:.4f} pJ in {record.label}, "
             f"the macro's to {total:.4f} pJ")
    return figures


#-------------------------------------------------------------------------------
# Command line
#-------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the reads of a macro transient.")
    parser.add_argument("--expect", required=True)
    parser.add_argument("--data", required=True)
    parser.add_argument("--bits", type=int, nargs="+", default=list(range(16)))
    parser.add_argument("--access", action="store_true")
    parser.add_argument("--lbl", action="store_true")
    parser.add_argument("--stages", action="store_true")
    parser.add_argument("--energy", action="store_true")
    parser.add_argument("--blocks", nargs="+", default=[])
    args = parser.parse_args(argv)

    bits = sorted(set(args.bits))
    if not all(0 <= b < 16 for b in bits):
        fail("--bits must be in 0 to 15")
    if (args.lbl or args.stages) and len(bits) != 1:
        fail("--lbl and --stages need exactly one bit in --bits")

    period, stop, reads, energies = parse_expect(args.expect)
    waves = Waves(args.data)
    if waves.time[-1] < stop - END_SLACK_NS:
        fail(f"{args.data}: transient ends at {waves.time[-1]:g} ns, before {stop:g} ns")

    wrong, glitches, open_wordlines = error_counts(waves, reads, bits)
    figures = [("errors", wrong + glitches + open_wordlines), ("wrong_bits", wrong),
               ("glitches", glitches), ("open_wordlines", open_wordlines)]
    if args.access:
        figures.append(("access_ns", access_time(waves, reads, bits, period)))
    if args.lbl:
        figures.append(("lbl_ns", bitline_delay(waves, reads, bits[0])))
    if args.stages:
        figures += stage_times(waves, reads, bits[0], period)
    if args.energy:
        if not energies:
            fail(f"{args.expect}: no energy records")
        for record in energies:
            total = read_energy(waves, record)
            figures.append(("read_pj", total))
            if args.blocks:
                figures += block_energies(waves, record, args.blocks, total)
    elif args.blocks:
        fail("--blocks needs --energy")

    for name, value in figures:
        if not math.isfinite(value):
            fail(f"{name} is not finite")
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
