#!/usr/bin/env python3
# Logic through the stock OpenROAD flow

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
# a sign-off bench works in its own folder, and make flow in build/flow
if os.environ.get("SIGNOFF_DIR"):
    WORK = (ROOT / os.environ["SIGNOFF_DIR"]).resolve() / "flow"
else:
    WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIB_DIR = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

RUN_PATH = Path("sky130hd") / "teapipe_logic" / "base"
RESULTS = WORK / "results" / RUN_PATH
REPORTS = WORK / "reports" / RUN_PATH
LOGS = WORK / "logs" / RUN_PATH

STAGES = [
    ("synth", "synthesis"),
    ("floorplan", "floorplan"),
    ("place", "placement"),
    ("cts", "clock tree synthesis"),
    ("route", "routing"),
    ("finish", "finishing"),
]

# one corner in each timing session, as in the flow's config.mk
CORNER_LIBS = {
    "slow": LIB_DIR / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIB_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

TIMING_TCL = """\
read_liberty {lib}
read_db {results}/6_final.odb
read_spef {results}/6_final.spef
set ::clock_tree_built 1
read_sdc {sdc}

report_checks -path_delay max -format full_clock_expanded -digits 3 > {work}/{corner}_setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > {work}/{corner}_hold.rpt
puts "figure setup [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "figure hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"
puts "figure antennas [check_antennas -report_file {work}/{corner}_antennas.rpt]"
"""


def fail(message):
    print(f"flow failed: {message}", file=sys.stderr)
    sys.exit(1)


def run_logged(command, log):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def make(target):
    command = [
        "make", "-C", str(FLOW_HOME),
        f"DESIGN_CONFIG={CONFIG}",
        f"FLOW_HOME={FLOW_HOME}",
        f"WORK_HOME={WORK}",
        "NUM_CORES=1",
        target,
    ]
    run_logged(command, WORK / f"make_{target}.log")


def time_corner(corner):
    script = WORK / f"timing_{corner}.tcl"
    script.write_text(TIMING_TCL.format(
        lib=CORNER_LIBS[corner], results=RESULTS, sdc=SDC, work=WORK, corner=corner))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
    output = run_logged(command, WORK / f"timing_{corner}.log")
    figures = {}
    for name in ("setup", "hold", "antennas"):
        match = re.search(rf"^figure {name} (\S+)$", output, re.MULTILINE)
        if not match:
            fail(f"no {name} figure in timing_{corner}.log")
        value = float(match.group(1))
        # an unconstrained design reports an infinite slack
        if not math.isfinite(value) or abs(value) > 1e6:
            fail(f"{name} figure at the {corner} corner is {match.group(1)}")
        figures[name] = value
    return figures


# Count the report's markers and check them against the router's own metric, so that a
# report whose format has changed can't pass as clean
def drc_violations():
    report = REPORTS / "5_route_drc.rpt"
    metrics = LOGS / "5_2_route.json"
    if not report.is_file() or not metrics.is_file():
        fail(f"missing {report} or {metrics}")
    markers = len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))
    metric = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if metric != markers:
        fail(f"{markers} markers in 5_route_drc.rpt against {metric} in 5_2_route.json")
    return markers


# The flow reports power at its two corners only, and the slow corner's total is taken
def power_uw():
    report = REPORTS / "6_finish.rpt"
    if not report.is_file():
        fail(f"missing {report}")
    text = report.read_text()
    start = text.find("finish report_power")
    if start < 0:
        fail("no power section in 6_finish.rpt")
    section = re.search(r"^Corner: slow$(.*?)(?:^Corner: |\Z)", text[start:], re.MULTILINE | re.DOTALL)
    if not section:
        fail("no slow corner in the power report")
    total = re.search(r"^Total(?:\s+\S+){3}\s+(\S+)", section.group(1), re.MULTILINE)
    if not total:
        fail("no total in the slow corner's power report")
    return float(total.group(1)) * 1e6


def main():
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            fail(f"missing tool {tool}")
    if not (FLOW_HOME / "Makefile").is_file():
        fail(f"no ORFS makefile in {FLOW_HOME}")

    # start from nothing, so every figure comes from this run
    print(f"working in {WORK}", flush=True)
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    for target, label in STAGES:
        print(f"running {label}", flush=True)
        make(target)

    figures = {}
    for corner in CORNER_LIBS:
        print(f"timing the routed design at the {corner} corner", flush=True)
        figures[corner] = time_corner(corner)

    print("reading the route and power reports", flush=True)
    violations = drc_violations() + int(figures["slow"]["antennas"])
    power = power_uw()

    print(f"route_violations = {violations}")
    print(f"setup_slack_slow_ns = {figures['slow']['setup']:.3f}")
    print(f"setup_slack_fast_ns = {figures['fast']['setup']:.3f}")
    print(f"hold_slack_slow_ns = {figures['slow']['hold']:.3f}")
    print(f"hold_slack_fast_ns = {figures['fast']['hold']:.3f}")
    print(f"logic_power_uw = {power:.2f}")


if __name__ == "__main__":
    main()
