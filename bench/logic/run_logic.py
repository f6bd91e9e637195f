#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCH = os.path.join(ROOT, "bench/logic/wake_sequencer_tb.sv")
RTL = os.path.join(ROOT, "rtl/wake_sequencer.sv")
NETLIST = os.path.join(ROOT, "build/rtl/wake_sequencer.v")
FIGURES = ("failures", "unknown_outputs")


def fail(message, log=None):
    print(f"run_logic: {message}", file=sys.stderr)
    if log and os.path.exists(log):
        with open(log) as handle:
            sys.stderr.write(handle.read()[-4000:])
    sys.exit(1)


def read_figures(text):
    """The bench's counts, each printed exactly once as 'name = N'."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"no single '{name} = N' line in the simulation log")
        values[name] = int(found[0])
    return values


def simulate(view, work):
    """Compile and run the testbench on one view, in its own folder, and return its counts."""
    os.makedirs(work, exist_ok=True)

    # SOURCES
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-Wno-implicit-dimensions",
               "-s", "wake_sequencer_tb", "-o", os.path.join(work, "wake_sequencer_tb.vvp")]
    if view == "netlist":
        models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
        if not os.path.exists(NETLIST):
            fail(f"{NETLIST} is missing; run make rtl first")
        command += ["-DFUNCTIONAL", "-DUNIT_DELAY=#1",
                    os.path.join(models, "primitives.v"),
                    os.path.join(models, "sky130_fd_sc_hd.v"), NETLIST]
    else:
        command += [RTL]
    command += [BENCH]

    # COMPILE
    compile_log = os.path.join(work, "compile.log")
    with open(compile_log, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=work)
    if result.returncode != 0:
        fail(f"{view} compilation failed", compile_log)

    # SIMULATE
    run_log = os.path.join(work, "simulation.log")
    with open(run_log, "w") as log:
        try:
            result = subprocess.run(["vvp", "-n", "wake_sequencer_tb.vvp"], stdout=log,
                                    stderr=subprocess.STDOUT, cwd=work, timeout=600)
        except subprocess.TimeoutExpired:
            fail(f"{view} simulation timed out", run_log)
    if result.returncode != 0:
        fail(f"{view} simulation: vvp exited with {result.returncode}", run_log)

    # FIGURES
    with open(run_log) as handle:
        text = handle.read()
    try:
        return read_figures(text)
    except ValueError as error:
        fail(f"{view}: {error}", run_log)


def main():
    parser = argparse.ArgumentParser(description="Run the wake_sequencer testbench in Icarus.")
    views = parser.add_mutually_exclusive_group()
    views.add_argument("--netlist", action="store_true",
                       help="simulate the synthesised gate netlist with the PDK cell models instead of the RTL")
    views.add_argument("--with-netlist", action="store_true",
                       help="simulate the RTL and then the gate netlist, and add up their counts")
    parser.add_argument("--strict", action="store_true",
                        help="exit with status 3 when any failure or unknown output is counted")
    args = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found on PATH")

    if args.netlist:
        views = ["netlist"]
    elif args.with_netlist:
        views = ["rtl", "netlist"]
    else:
        views = ["rtl"]
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")

    # RUNS
    totals = dict.fromkeys(FIGURES, 0)
    for view in views:
        folder = "logic_netlist" if view == "netlist" else "logic"
        values = simulate(view, os.path.join(base, folder))
        for name in FIGURES:
            if len(views) > 1:
                print(f"{view}_{name} = {values[name]}")
            totals[name] += values[name]
    for name in FIGURES:
        print(f"{name} = {totals[name]}")
    if args.strict and any(totals.values()):
        sys.exit(3)


if __name__ == "__main__":
    main()
