#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# bist_flow.py  stock ORFS flow of the controller, slack and route check
#-------------------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
DESIGN = "ihp-sg13g2/baulk_ctrl/base"
CORNERS = {
    "slow": (PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": (PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}
CORES = 2
FLOW_MINUTES = 25
NO_PATH_NS = 1e20
SLACK = re.compile(r"^(setup_slack_ns|hold_slack_ns) (\S+)$", re.MULTILINE)


class FlowError(Exception):
    pass


def run(command, log, env, minutes):
    try:
        with open(log, "w") as out:
            result = subprocess.run(command, cwd=log.parent, env=env, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=60 * minutes)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} not found")
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} timed out after {minutes} minutes, see {log}")
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


#-------------------------------------------------------------------------------
# Reports
#-------------------------------------------------------------------------------
def parse_slacks(text, corner):
    found = dict(SLACK.findall(text))
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        try:
            value = float(found[name])
        except (KeyError, ValueError):
            raise FlowError(f"no {name} at the {corner} corner")
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowError(f"{name} at the {corner} corner times no path")
        slacks[name] = value
    return slacks


def route_violations(metrics, report):
    try:
        data = json.loads(metrics.read_text())
        count = data["detailedroute__route__drc_errors"]
        listed = report.read_text().count("violation type:")
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no route violation count: {error}")
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"route violation count {count!r} in {metrics}")
    if listed != count:
        raise FlowError(f"{metrics} counts {count} route violations, {report} lists {listed}")
    return count


#-------------------------------------------------------------------------------
# Flow
#-------------------------------------------------------------------------------
def flow_env(work):
    env = dict(os.environ)
    env.update(BAULK_ROOT=str(ROOT), FLOW_HOME=str(FLOW_HOME), WORK_HOME=str(work),
               NUM_CORES=str(CORES), TMPDIR="/tmp")
    return env


def build(work, env):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-f", str(FLOW_HOME / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'flow' / 'baulk_ctrl.mk'}", "finish"]
    run(command, work / "flow.log", env, FLOW_MINUTES)


def time_corners(work, env):
    results = work / "results" / DESIGN
    worst = {}
    for corner, (liberty, rc_scale) in CORNERS.items():
        env = dict(env, BIST_LIBERTY=str(liberty), BIST_ODB=str(results / "6_final.odb"),
                   BIST_RCX_RULES=str(PLATFORM / "rcx_patterns.rules"),
                   BIST_RC_SCALE=str(rc_scale), BIST_SPEF=str(work / f"{corner}.spef"),
                   BAULK_SDC=str(ROOT / "flow" / "baulk_ctrl.sdc"),
                   BIST_REPORT=str(work / f"sta_{corner}.rpt"))
        command = ["openroad", "-exit", "-no_init", "-threads", str(CORES),
                   str(ROOT / "flow" / "bist_sta.tcl")]
        text = run(command, work / f"sta_{corner}.log", env, 10)
        for name, value in parse_slacks(text, corner).items():
            worst[name] = min(worst.get(name, value), value)
    return worst


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist_flow")
    work.mkdir(parents=True, exist_ok=True)
    env = flow_env(work)
    start = time.monotonic()
    try:
        build(work, env)
        slacks = time_corners(work, env)
        violations = route_violations(work / "logs" / DESIGN / "5_2_route.json",
                                      work / "reports" / DESIGN / "5_route_drc.rpt")
    except FlowError as error:
        sys.exit(f"bist_flow: {error}")

    minutes = (time.monotonic() - start) / 60
    print(f"flow and timing took {minutes:.1f} minutes on {CORES} cores", file=sys.stderr)
    print(f"setup_slack_ns = {slacks['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {slacks['hold_slack_ns']:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
