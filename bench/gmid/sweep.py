#!/usr/bin/env python3
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
WIDTH = 5.0

# DEVICES
# name, polarity, gate lengths (um), drain-source bias (V), source-body biases (V), highest gate drive (V)
DEVICES = [
    ("nfet_01v8", 1, [0.15, 0.5, 1, 2], 0.9, [0.0], 1.8),
    ("pfet_01v8", -1, [0.15, 0.5, 1, 2], 0.9, [0.0], 1.8),
    ("nfet_g5v0d10v5", 1, [0.5, 1, 2, 4], 2.5, [0.0, 0.5, 1.0], 5.0),
    ("pfet_g5v0d10v5", -1, [0.5, 1, 2, 4], 2.5, [0.0], 5.0),
]
QUANTITIES = ["id", "gm", "gds", "cgg"]


def deck(model, polarity, length, vds, vsb, vmax):
    probe = f"@m.xm1.msky130_fd_pr__{model}"
    # Gate and drain move with the source so that a raised source keeps VDS and sweeps VGS.
    return f"""gm/ID sweep {model} L={length} VSB={vsb}
.lib {KIT_LIB} tt
.temp 27
.option scale=1e-6
xm1 d g s b sky130_fd_pr__{model} l={length} w={WIDTH} nf=1 ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * (WIDTH + 0.29)} ps={2 * (WIDTH + 0.29)}
vs s 0 {polarity * vsb}
vb b 0 0
vd d s {polarity * vds}
vg g s 0
.control
set num_threads=1
save {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg]
dc vg 0 {polarity * vmax} {polarity * 0.01}
wrdata sweep.txt {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg]
.endc
.end
"""


def run(model, polarity, length, vds, vsb, vmax):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "sweep.sp").write_text(deck(model, polarity, length, vds, vsb, vmax))
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
        table = Path(folder, "sweep.txt")
        if done.returncode or not table.exists():
            sys.exit(f"ngspice failed on {model} L={length}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        rows = []
        for line in table.read_text().split("\n"):
            numbers = line.split()
            if len(numbers) != 8:
                continue
            vgs = abs(float(numbers[0]))
            identity, gm, gds, cgg = (abs(float(numbers[index])) for index in (1, 3, 5, 7))
            if identity < 1e-12 or cgg <= 0:
                continue
            rows.append({
                "vgs": vgs, "id_a": identity, "gm_id": gm / identity, "id_w": identity / WIDTH,
                "ft_hz": gm / (2 * math.pi * cgg), "gm_ro": gm / gds if gds > 0 else float("inf"),
            })
        # Below about 0.1 nA/um the drain current is junction leakage, not channel current.
        rows = [row for row in rows if row["id_w"] > 1e-10]
        if len(rows) < 50:
            sys.exit(f"too few points for {model} L={length}: {len(rows)}")
        return rows


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gmid")
    out.mkdir(parents=True, exist_ok=True)
    for model, polarity, lengths, vds, biases, vmax in DEVICES:
        for length in lengths:
            for vsb in biases:
                rows = run(model, polarity, length, vds, vsb, vmax)
                name = f"{model}_L{length:g}" + (f"_vsb{vsb:g}" if vsb else "")
                with open(out / f"{name}.csv", "w", newline="") as stream:
                    writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
                    writer.writeheader()
                    writer.writerows(rows)
                print(f"{name}: {len(rows)} points")


if __name__ == "__main__":
    main()
