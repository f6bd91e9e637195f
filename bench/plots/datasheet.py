#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

from runs import read_run

SIZE = (6.4, 4.0)
DPI = 100
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
AXIS_LABELS = {"vdd": "VDD (V)", "temp": "temperature (C)"}


def footnote(figure, runs):
    netlists = sorted({run.netlist() for run in runs})
    lines = [run.command for run in runs] + netlists
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, va="bottom", family="monospace")
    return 0.03 + 0.025 * len(lines)


def save(figure, runs, path):
    bottom = footnote(figure, runs)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(path)


def limit(axis, value, text):
    axis.axhline(value, color="tab:red", linestyle="--", linewidth=1)
    axis.text(0.02, value, f" {text}", color="tab:red", fontsize=7, va="bottom", transform=axis.get_yaxis_transform())


def conditions(run, parameter):
    point = run.points[0]
    held = {"vdd": f"VDD {point.params['vdd']:g} V", "vddh": f"VDDH {point.params['vddh']:g} V", "temp": f"{point.temp:g} C"}
    held.pop(parameter)
    return ", ".join([point.corner, *held.values()])


def read_waves(path):
    # wrdata writes a time column before every vector.
    table = numpy.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 8:
        raise SystemExit(f"{path}: expected four vectors, got {table.shape}")
    return {"time": table[:, 0] * 1e9, "in": table[:, 1], "pd": table[:, 3], "row": table[:, 5], "clamp": table[:, 7]}


def waves(run, plots):
    # Rows with their own parameters add points. The plain corner's is drawn.
    plain = [point for point in run.clean().points if point.folder.name == point.corner]
    if run.bench != "top" or len(plain) != 1:
        raise SystemExit(f"{run.folder}: expected one run of bench top at its corner")
    point = plain[0]
    wave = read_waves(point.folder / "top_waves.txt")
    time = wave["time"]

    # ROW EDGES
    # IN rises at 1050 ns and falls at 1150 ns, with the sequencer awake.
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, start, edge, delay in zip(axes, (1045, 1145), ("rising", "falling"), ("tplh_ns", "tphl_ns")):
        window = (time > start) & (time < start + 15)
        axis.plot(time[window], wave["in"][window], label="IN")
        axis.plot(time[window], wave["row"][window], label="ROW, far node")
        axis.set_title(f"{edge} edge, delay {point.figures[delay]:.2f} ns", fontsize=9)
        axis.set_xlabel("time (ns)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8, loc="center right")
    figure.suptitle(f"Row edges, 500 ohm and 2 pF, {point.corner}", fontsize=10)
    save(figure, [run], plots / "row_edges.png")

    # WAKES
    # PD is released at 100 ns and again at 1711 ns, with IN high at both wakes.
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time, wave["pd"], label="PD")
    axis.plot(time, wave["clamp"], label="CLAMP")
    axis.plot(time, wave["row"], label="ROW, far node")
    for release, wake in (("pd_off_first", "wake_first"), ("pd_off_again", "wake_again")):
        start = point.figures[release] * 1e9
        length = point.figures[wake] * 1e9
        axis.annotate("", (start + length, 3.6), (start, 3.6), arrowprops={"arrowstyle": "<->", "lw": 0.8})
        axis.text(start + length / 2, 3.75, f"wake {length:.0f} ns", ha="center", fontsize=8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_ylim(-0.2, 6.2)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="upper right", ncol=3)
    axis.set_title(f"Two wakes at the default count (32) and the short pattern, {point.corner}", fontsize=10)
    save(figure, [run], plots / "wake.png")


def plot(axis, values, figures, voided, label, marker="o"):
    line, = axis.plot(values, figures, marker=marker, markersize=4, label=label)
    for value, figure, void in zip(values, figures, voided):
        if void:
            axis.plot(value, figure, marker=marker, markersize=8, color=line.get_color(), markerfacecolor="white")


def voided_note(axis, run, parameter):
    # A run that signoff voided keeps its figures in its log. They are drawn as open
    # markers, with the measure that failed, and never joined to a row's values.
    notes = []
    for point in run.voided():
        reason = f"{', '.join(point.failed)} found nothing" if point.failed else point.errors[0].strip()
        unit = " C" if parameter == "temp" else " V"
        notes.append(f"open: run at {point.value(parameter):g}{unit} voided ({reason})")
    if notes:
        axis.text(0.02, 0.03, "\n".join(notes), transform=axis.transAxes, fontsize=6.5, va="bottom")


def edges(runs, path):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, (parameter, run) in zip(axes, runs.items()):
        # Delay row checked against the logs
        run.sweep("tpd_ns", parameter, "delay")

        for name, label in (("tplh_ns", "delay, rising"), ("tphl_ns", "delay, falling")):
            plot(axis, *run.sweep(name, parameter), label)
        for name, label in (("rise", "rise time"), ("fall", "fall time")):
            plot(axis, *run.sweep(f"{name}_ns", parameter, name), label, marker="s")
        limit(axis, 5.0, "limit 5 ns")
        voided_note(axis, run, parameter)
        axis.set_xlabel(AXIS_LABELS[parameter])
        axis.set_title(conditions(run, parameter), fontsize=8)
        axis.set_ylim(0, 6)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("ns")
    axes[0].legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, 0.78), ncol=2)
    figure.suptitle("Row delay and edges at the far node, whole circuit", fontsize=10)
    save(figure, list(runs.values()), path)


def pulse_width(runs, path):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, (parameter, run) in zip(axes, runs.items()):
        run.clean()
        values, figures, _ = run.sweep("pwd_ns", parameter)
        axis.plot(values, figures, marker="o", markersize=4, label="|tpLH - tpHL|, no mismatch")
        limit(axis, 1.5, "limit 1.5 ns (worst of 20 mismatch samples)")
        axis.set_xlabel(AXIS_LABELS[parameter])
        axis.set_title(conditions(run, parameter), fontsize=8)
        axis.set_ylim(0, 1.8)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("ns")
    axes[0].legend(fontsize=7, loc="center right")
    figure.suptitle("Pulse-width distortion at the far node, no mismatch", fontsize=10)
    save(figure, list(runs.values()), path)


def currents(powerdown, idle, path):
    figure, axes = plt.subplots(1, 2, figsize=SIZE)
    panels = ((axes[0], powerdown, "powerdown_current", 1.0, "power-down, clock stopped"),
              (axes[1], idle, "active_current", 40, "awake, no switching"))
    for axis, run, row, most, title in panels:
        run.clean()
        values, figures, _ = run.sweep("i_total_ua", "temp", row)
        axis.plot(values, figures, marker="o", markersize=4, label="both rails")
        for name, label in (("i_vdd_ua", "VDD"), ("i_vddh_ua", "VDDH")):
            values, figures, _ = run.sweep(name, "temp")
            axis.plot(values, figures, marker="o", markersize=4, label=label)
        limit(axis, most, f"limit {most:g} uA")
        axis.set_xlabel(AXIS_LABELS["temp"])
        axis.set_title(f"{title}\n{conditions(run, 'temp')}", fontsize=8)
        axis.grid(True, alpha=0.3, which="both")
    axes[0].set_yscale("log")
    axes[1].set_ylim(0, 45)
    axes[0].set_ylabel("uA")
    axes[0].legend(fontsize=7, loc="lower right")
    figure.suptitle("Supply current against temperature", fontsize=10)
    save(figure, [powerdown, idle], path)


def mismatch(runs, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for index, run in enumerate(runs):
        run.clean()
        samples, values, _ = run.sweep("pwd_ns", None, "pulse_width_distortion")
        if samples != list(range(1, 21)) or len(run.table("pulse_width_distortion", None)) != 20:
            raise SystemExit(f"{run.folder}: expected mismatch samples 1 to 20, got {samples}")
        offsets = [index + 0.06 * ((sample % 5) - 2) for sample in samples]
        axis.plot(offsets, values, "o", markersize=4, alpha=0.8)
        spread = numpy.std(values, ddof=1)
        axis.text(index, max(values) + 0.02, f"worst {max(values):.2f}\nmean {numpy.mean(values):.2f}, sigma {spread:.3f}",
                  ha="center", fontsize=7)
    axis.set_xticks(range(len(runs)), [run.points[0].corner for run in runs])
    axis.set_xlim(-0.5, len(runs) - 0.5)
    axis.set_ylim(0, 0.5)
    axis.set_ylabel("|tpLH - tpHL| (ns)")
    axis.grid(True, axis="y", alpha=0.3)
    axis.set_title("Pulse-width distortion, 20 fixed-seed mismatch samples a corner (limit 1.5 ns)", fontsize=9)
    save(figure, runs, path)


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/plots")
    plots = Path("doc/plots")

    waves(read_run(root / "top_tt"), plots)
    edges({"vdd": read_run(root / "top_vdd"), "temp": read_run(root / "top_temp")}, plots / "delay.png")
    pulse_width({"vdd": read_run(root / "pwd_vdd"), "temp": read_run(root / "pwd_temp")}, plots / "pulse_width.png")
    currents(read_run(root / "powerdown_temp"), read_run(root / "idle_temp"), plots / "current.png")
    mismatch([read_run(root / f"pwd_mismatch_{corner}") for corner in CORNERS], plots / "pwd_mismatch.png")


if __name__ == "__main__":
    main()
