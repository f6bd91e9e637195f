#!/usr/bin/env python3
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

DEVICES = ["nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5"]


def table(path):
    with open(path) as stream:
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(stream)]
    return [row for row in rows if 2 <= row["gm_id"] <= 28]


def main():
    tables, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        figure, axes = plt.subplots(1, 3, figsize=(10, 3.2))
        for path in sorted(tables.glob(f"{device}_L*.csv"), key=lambda path: float(path.stem.split("_L")[1].split("_")[0])):
            rows = table(path)
            label = path.stem.split(device + "_")[1].replace("_vsb", ", VSB ")
            gm_id = [row["gm_id"] for row in rows]
            axes[0].semilogy(gm_id, [row["id_w"] for row in rows], label=label)
            axes[1].semilogy(gm_id, [row["ft_hz"] for row in rows], label=label)
            axes[2].plot(gm_id, [row["gm_ro"] for row in rows], label=label)
        for axis, name in zip(axes, ["ID/W (A/um)", "fT (Hz)", "gm*ro"]):
            axis.set_xlabel("gm/ID (1/V)")
            axis.set_ylabel(name)
            axis.grid(True, which="both", alpha=0.3)
        axes[0].legend(fontsize=7)
        figure.suptitle(f"{device}, tt, 27 C (ngspice sweep, make gmid)", fontsize=9)
        figure.tight_layout()
        figure.savefig(out / f"gmid_{device}.png", dpi=80)
        plt.close(figure)


if __name__ == "__main__":
    main()
