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


def main():
    parser = argparse.ArgumentParser(description="Run the wake_sequencer testbench in Icarus.")
    parser.add_argument("--netlist", action="store_true",
                        help="simulate the synthesised gate netlist with the PDK cell models")
    parser.add_argument("--strict", action="store_true",
                        help="exit with status 3 when any failure or unknown output is counted")
    args = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found on PATH")

    default_dir = "build/logic_netlist" if args.netlist else "build/logic"
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, default_dir)
    os.makedirs(work, exist_ok=True)

    # SOURCES
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-Wno-implicit-dimensions",
               "-s", "wake_sequencer_tb", "-o", os.path.join(work, "wake_sequencer_tb.vvp")]
    if args.netlist:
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
        fail("compilation failed", compile_log)

    # SIMULATE
    run_log = os.path.join(work, "simulation.log")
    with open(run_log, "w") as log:
        try:
            result = subprocess.run(["vvp", "-n", "wake_sequencer_tb.vvp"], stdout=log,
                                    stderr=subprocess.STDOUT, cwd=work, timeout=600)
        except subprocess.TimeoutExpired:
            fail("simulation timed out", run_log)
    if result.returncode != 0:
        fail(f"vvp exited with {result.returncode}", run_log)

    # FIGURES
    with open(run_log) as handle:
        text = handle.read()
    try:
        values = read_figures(text)
    except ValueError as error:
        fail(str(error), run_log)
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    if args.strict and any(values.values()):
        sys.exit(3)


if __name__ == "__main__":
    main()
