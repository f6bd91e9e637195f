#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build/flow")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
STAGES = "sky130hd/wake_sequencer/base"
CORES = 2


def fail(message, log=None):
    print(f"run_flow: {message}", file=sys.stderr)
    if log and os.path.exists(log):
        with open(log) as handle:
            sys.stderr.write(handle.read()[-4000:])
    sys.exit(1)


def make(target, log_name, *settings):
    log_path = os.path.join(WORK, log_name)
    command = ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={WORK}",
               f"PROJECT_ROOT={ROOT}", f"NUM_CORES={CORES}", *settings, target]
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=900)
        except subprocess.TimeoutExpired:
            fail(f"make {target} timed out", log_path)
    if result.returncode != 0:
        fail(f"make {target} exited with {result.returncode}", log_path)
    with open(log_path) as handle:
        return handle.read()


def main():
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found on PATH")

    # The flow is incremental and does not track config.mk, so every run starts clean.
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)

    # FLOW
    make("finish", "flow.log")

    # ROUTING DRC
    route_metrics = os.path.join(WORK, "logs", STAGES, "5_2_route.json")
    try:
        with open(route_metrics) as handle:
            route_drc_errors = int(json.load(handle)["detailedroute__route__drc_errors"])
    except (OSError, KeyError, ValueError) as error:
        fail(f"no routing DRC count in {route_metrics}: {error}")

    # GDS DRC
    # The platform's KLayout deck asks for four threads, so a copy set to one
    # thread is run to keep the flow to its share of the machine.
    deck_path = os.path.join(FLOW_HOME, "platforms/sky130hd/drc/sky130hd.lydrc")
    with open(deck_path) as handle:
        deck, found = re.subn(r"(?m)^threads\(\d+\)", "threads(1)", handle.read())
    if found != 1:
        fail(f"no single threads() line in {deck_path}")
    one_thread_deck = os.path.join(WORK, "sky130hd_one_thread.lydrc")
    with open(one_thread_deck, "w") as handle:
        handle.write(deck)
    make("drc", "drc.log", f"KLAYOUT_DRC_FILE={one_thread_deck}")
    drc_count = os.path.join(WORK, "reports", STAGES, "6_drc_count.rpt")
    try:
        with open(drc_count) as handle:
            gds_drc_errors = int(handle.read().strip())
    except (OSError, ValueError) as error:
        fail(f"no GDS DRC count in {drc_count}: {error}", os.path.join(WORK, "drc.log"))

    # TIMING AND ANTENNA
    # The report runs inside the flow's own environment, so it reads the
    # corners and libraries of config.mk.
    report = make("run", "report.log", f"RUN_SCRIPT={ROOT}/flow/report_flow.tcl")
    figures = dict(re.findall(r"^figure (\w+) (\S+)$", report, re.M))
    corners = re.findall(r"^corner (\w+) (\S+) setup (\S+) hold (\S+)$", report, re.M)
    try:
        setup = float(figures["setup_slack_ns"])
        hold = float(figures["hold_slack_ns"])
        antenna_nets = int(figures["antenna_nets"])
        chosen = {figures["slow_corner"]: "slow", figures["fast_corner"]: "fast"}
    except (KeyError, ValueError):
        fail("timing report did not give every figure", os.path.join(WORK, "report.log"))
    if len(corners) != 4:
        fail("timing report did not time all four library corners", os.path.join(WORK, "report.log"))

    for corner, library, corner_setup, corner_hold in corners:
        role = f"kept as the {chosen[corner]} corner" if corner in chosen else "not kept"
        print(f"run_flow: {library}: setup slack {corner_setup} ns, hold slack {corner_hold} ns, {role}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_drc_errors = {route_drc_errors}")
    print(f"gds_drc_errors = {gds_drc_errors}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"violations = {route_drc_errors + gds_drc_errors + antenna_nets}")


if __name__ == "__main__":
    main()
