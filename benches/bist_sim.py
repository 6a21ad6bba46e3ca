#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# bist_sim.py  self-test controller bench in Icarus
#-------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import patterns

SOURCES = ["rtl/baulk_ctrl.sv", "rtl/baulk_macro_model.sv", "tests/bist/baulk_ctrl_tb.sv"]
TOP = "baulk_ctrl_tb"
SUMMARY = re.compile(r"summary failures (\d+) reset_unknowns (\d+)")
SHOWN_FAILURES = 20


class BenchError(Exception):
    pass


#-------------------------------------------------------------------------------
# Macro pattern
#-------------------------------------------------------------------------------
def request_word(cycle):
    # fields as the bench's request_t: re, ra[3:0], we, wa[3:0], din[15:0]
    read = cycle.read is not None
    word, data = cycle.write if cycle.write else (0, 0)
    return (int(read) << 25 | (cycle.read if read else 0) << 21
            | int(cycle.write is not None) << 20 | word << 16 | data)


def pattern_lines(cycles):
    return [f"{request_word(cycle):07x}" for cycle in cycles]


#-------------------------------------------------------------------------------
# Log
#-------------------------------------------------------------------------------
def parse_summary(text):
    found = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("summary"):
            match = SUMMARY.fullmatch(line)
            if not match:
                raise BenchError(f"cannot parse '{line}'")
            found.append(match)
    if len(found) != 1:
        raise BenchError(f"{len(found)} summary lines in the bench log, not one")
    failures, unknowns = (int(value) for value in found[0].groups())
    return failures, unknowns


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(work):
    work.mkdir(parents=True, exist_ok=True)
    expect = work / "macro_pattern.hex"
    expect.write_text("\n".join(pattern_lines(patterns.checkerboard_sequence())) + "\n")

    binary = work / "bist_sim.vvp"
    run(["iverilog", "-g2012", "-s", TOP, "-o", str(binary)] + SOURCES, work / "iverilog.log")
    return run(["vvp", "-n", str(binary), f"+expect={expect}"], work / "bist_sim.log")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist_sim")
    try:
        output = simulate(work)
        failures, unknowns = parse_summary(output)
    except BenchError as error:
        sys.exit(f"bist_sim: {error}")

    for line in [l for l in output.splitlines() if l.startswith("FAIL")][:SHOWN_FAILURES]:
        print(line, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
