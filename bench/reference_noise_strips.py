#!/usr/bin/env python3
"""Noise of the reference's strips at RL, after a run of bench reference_noise.

The deck writes the integrated noise of every generator (plot noise2) to noise.raw, an
ASCII rawfile. The strips are the detector's res_high_po instances, read from the netlist
that the run included (cells.spice), so the sum holds for the schematic's names (XRP1)
and for the extracted ones alike (X0, of the kit's fixed-width sky130_fd_pr__res_high_po_0p35,
whose body is one level further down). Each strip's body and head parts are rms
voltages and add in power. Prints strips_noise_uv; exits non-zero when a strip of the
netlist has no noise vector, or the files are missing.
"""
import math
import os
import re
import sys
from pathlib import Path

MODEL = "sky130_fd_pr__res_high_po"
PARTS = ("rbody", "rhead")


def strips(netlist):
    """Instance names of the res_high_po strips inside .subckt detector, in lower case, dummies left out."""
    block = re.search(r"^\.subckt\s+detector\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not block:
        raise SystemExit("reference_noise_strips: no .subckt detector in cells.spice")
    names = []
    for line in block[0].split("\n"):
        fields = line.split()
        if fields and fields[0][0] in "xX" and any(field.lower().startswith(MODEL) for field in fields):
            if fields[1].lower() == fields[2].lower():
                continue  # a dummy strip, both ends on one net
            names.append(fields[0].lower())
    if not names:
        raise SystemExit("reference_noise_strips: the detector has no res_high_po strip")
    return names


def raw_values(text):
    """Name and value of each variable of a one-point ASCII rawfile."""
    variables = re.search(r"^Variables:\s*\n(.*?)^Values:\s*\n(.*)", text, re.M | re.S)
    if not variables:
        raise SystemExit("reference_noise_strips: noise.raw has no Variables or Values section")
    names = [line.split()[1] for line in variables[1].strip().split("\n")]
    numbers = variables[2].split()
    if len(numbers) != len(names) + 1:
        raise SystemExit(f"reference_noise_strips: {len(numbers) - 1} values for {len(names)} variables")
    values = {}
    for name, value in zip(names, numbers[1:]):
        bare = re.fullmatch(r"v\((.*)\)", name.lower())
        values[bare[1] if bare else name.lower()] = float(value.split(",")[0])
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name in ("cells.spice", "noise.raw"):
        if not (folder / name).exists():
            raise SystemExit(f"reference_noise_strips: {folder / name} is missing")
    values = raw_values((folder / "noise.raw").read_text())
    found = strips((folder / "cells.spice").read_text())
    total = 0.0
    for strip in found:
        for part in PARTS:
            pattern = re.compile(rf"onoise_total_r\.xdut\.{re.escape(strip)}\.(?:[^.]+\.)*{part}")
            keys = [key for key in values if pattern.fullmatch(key)]
            if len(keys) != 1:
                raise SystemExit(f"reference_noise_strips: {len(keys)} {part} vectors for strip {strip}")
            total += values[keys[0]] ** 2
    print(f"strips = {len(found)}")
    print(f"strips_noise_uv = {math.sqrt(total) * 1e6:.6g}")


if __name__ == "__main__":
    sys.exit(main())
