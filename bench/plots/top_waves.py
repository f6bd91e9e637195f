#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy


def read_waves(path):
    # wrdata writes a time column before every vector.
    table = numpy.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 8:
        raise SystemExit(f"{path}: expected four vectors, got {table.shape}")
    return {"time": table[:, 0], "in": table[:, 1], "pd": table[:, 3], "row": table[:, 5], "clamp": table[:, 7]}


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    out = Path("build/plots") / corner
    subprocess.run(["signoff", "sim", "signoff/adars.toml", "top", "--corner", corner, "--out", str(out)], check=True)
    waves = read_waves(out / "spec/top" / corner / "top_waves.txt")
    time_ns = waves["time"] * 1e9
    label = f"bench top, {corner}, schematic (make plots)"

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.2), sharey=True)
    for axis, start in zip(axes, (1045, 1145)):
        window = (time_ns > start) & (time_ns < start + 15)
        axis.plot(time_ns[window], waves["in"][window], label="IN (V)")
        axis.plot(time_ns[window], waves["row"][window], label="ROW far node (V)")
        axis.set_xlabel("time (ns)")
        axis.grid(True, alpha=0.3)
    axes[0].set_title("rising edge", fontsize=9)
    axes[1].set_title("falling edge", fontsize=9)
    axes[0].legend(fontsize=8)
    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig("doc/plots/row_edges.png", dpi=80)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(9, 3.2))
    window = time_ns < 1000
    axis.plot(time_ns[window], waves["pd"][window], label="PD (V)")
    axis.plot(time_ns[window], waves["clamp"][window], label="CLAMP (V)")
    axis.plot(time_ns[window], waves["row"][window], label="ROW far node (V)")
    axis.set_xlabel("time (ns)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"wake at the default count with IN high; {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig("doc/plots/wake.png", dpi=80)
    plt.close(figure)


if __name__ == "__main__":
    main()
