#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build/flow")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
KIT_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/lib")
STAGES = "sky130hd/wake_sequencer/base"


def fail(message, log=None):
    print(f"run_flow: {message}", file=sys.stderr)
    if log and os.path.exists(log):
        with open(log) as handle:
            sys.stderr.write(handle.read()[-4000:])
    sys.exit(1)


def main():
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found on PATH")

    # The flow is incremental and does not track config.mk, so every run starts clean.
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    cores = max(1, min(4, os.cpu_count() or 1))

    # FLOW
    flow_log = os.path.join(WORK, "flow.log")
    start = time.monotonic()
    with open(flow_log, "w") as log:
        try:
            result = subprocess.run(
                ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={ROOT}/flow/config.mk",
                 f"WORK_HOME={WORK}", f"PROJECT_ROOT={ROOT}", f"NUM_CORES={cores}", "finish"],
                stdout=log, stderr=subprocess.STDOUT, timeout=900)
        except subprocess.TimeoutExpired:
            fail("flow timed out after 900 s", flow_log)
    if result.returncode != 0:
        fail(f"flow exited with {result.returncode}", flow_log)
    print(f"run_flow: flow took {time.monotonic() - start:.0f} s on {cores} cores", file=sys.stderr)

    # ROUTING DRC
    route_metrics = os.path.join(WORK, "logs", STAGES, "5_2_route.json")
    try:
        with open(route_metrics) as handle:
            drc_errors = int(json.load(handle)["detailedroute__route__drc_errors"])
    except (OSError, KeyError, ValueError) as error:
        fail(f"no routing DRC count in {route_metrics}: {error}")

    # TIMING AND ANTENNA
    reports = os.path.join(WORK, "figures")
    os.makedirs(reports, exist_ok=True)
    environment = dict(os.environ,
                       SLOW_LIB=os.path.join(KIT_LIB, "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
                       FAST_LIB=os.path.join(KIT_LIB, "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
                       RESULTS=os.path.join(WORK, "results", STAGES),
                       SDC=os.path.join(ROOT, "flow/constraint.sdc"),
                       REPORTS=reports)
    report_log = os.path.join(WORK, "report.log")
    with open(report_log, "w") as log:
        result = subprocess.run(["openroad", "-no_init", "-exit", os.path.join(ROOT, "flow/report_flow.tcl")],
                                stdout=log, stderr=subprocess.STDOUT, env=environment, timeout=300)
    if result.returncode != 0:
        fail(f"timing report exited with {result.returncode}", report_log)
    with open(report_log) as handle:
        figures = dict(re.findall(r"^figure (\w+) (\S+)$", handle.read(), re.M))
    try:
        setup = float(figures["setup_slack_ns"])
        hold = float(figures["hold_slack_ns"])
        antenna_nets = int(figures["antenna_nets"])
    except (KeyError, ValueError):
        fail("timing report did not give every figure", report_log)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {drc_errors + antenna_nets}")


if __name__ == "__main__":
    main()
