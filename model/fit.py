#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model/adars.va"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ROW_OHMS = 500.0
ROW_FARADS = 2e-12
RISE_AFTER = 480e-9  # second rising edge of IN, at 500 ns
FALL_AFTER = 530e-9  # second falling edge, at 550 ns
LN2 = math.log(2)

PATTERN = "pwl(0 0 400n 0 400.1n {vdd} 450n {vdd} 450.1n 0 500n 0 500.1n {vdd} 550n {vdd} 550.1n 0)"

TRANSISTOR_DECK = """* ADARS signal path on transistors
.include {header}
.include {netlist}
.include buffer.spice

* SUPPLIES AND INPUTS
vvdd vdd 0 {{vdd}}
vvddh vddh 0 {{vddh}}
vpd_src pd_src 0 pwl(0 {{vdd}} 10n {{vdd}} 10.1n 0)
xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
vin_src in_src 0 {pattern}
xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2

* BLOCKS AND ROW
* HOLD and CLAMP are tied low, so the detector stays out of this bench.
xbias vdd 0 pd ibn bias
xshifter vdd vddh 0 in 0 ibn 0 out level_shifter
xdriver vddh 0 out row driver
rrow row far {row_ohms}
crow far 0 {row_farads}

.tran 20p 600n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(out) v(xdriver.s1) v(row) v(far)
run
wrdata transistor.txt v(in) v(out) v(xdriver.s1) v(row) v(far)
.endc
.end
"""

MODEL_DECK = """* ADARS Verilog-A model
.include {header}
.include buffer.spice

* SUPPLIES AND INPUTS
vvdd vdd 0 {{vdd}}
vvddh vddh 0 {{vddh}}
vin_src in_src 0 {pattern}
xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2

* MODEL AND ROW
ndut vdd vddh 0 in 0 row adars
.model adars adars_model {parameters}
rrow row far {row_ohms}
crow far 0 {row_farads}

.tran 20p 600n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(row) v(far)
run
wrdata model.txt v(in) v(row) v(far)
.endc
.end
"""

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|undefined parameter|too (few|many) parameters", re.I)


class FitError(Exception):
    pass


# WAVEFORMS
def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0] != "time":
        raise FitError(f"{path}: no vector names on the first line")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise FitError(f"{path}:{number}: {len(fields)} fields where {len(names)} were expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise FitError(f"{path}: no data")
    return columns


def trace(waves, name):
    if name not in waves:
        raise FitError(f"no vector {name} in the simulation's output")
    return waves[name]


def crossing(times, values, level, rising, after=0.0):
    """First time after `after` that the signal crosses level in the given direction, interpolated."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            start = times[index - 1]
            return start + (level - before) / (now - before) * (times[index] - start)
    edge = "rising" if rising else "falling"
    raise FitError(f"no {edge} crossing of {level:g} V after {after * 1e9:g} ns")


def value_at(times, values, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            start = times[index - 1]
            return values[index - 1] + (values[index] - values[index - 1]) * (when - start) / (times[index] - start)
    raise FitError(f"no sample at {when * 1e9:g} ns")


def propagation(waves, vdd, vddh):
    """IN at half VDD to the far row node at half VDDH, on each edge."""
    times = trace(waves, "time")
    delays = {}
    for edge, rising, after in (("tplh", True, RISE_AFTER), ("tphl", False, FALL_AFTER)):
        start = crossing(times, trace(waves, "v(in)"), vdd / 2, rising, after)
        delays[edge] = crossing(times, trace(waves, "v(far)"), vddh / 2, rising, start) - start
    return delays


# FIT
def fit(waves, vdd, vddh):
    """Model parameters from the block ports of the transistor run."""
    times, source = trace(waves, "time"), trace(waves, "v(in)")
    out, row, far = trace(waves, "v(out)"), trace(waves, "v(row)"), trace(waves, "v(far)")
    parameters = {}

    # DRIVER THRESHOLD
    # Read on the slow, current-limited rise of OUT, where the first inverter's output S1 crosses
    # mid-rail. The fast fall of OUT passes the threshold long before S1 moves, so it is not used.
    start = crossing(times, source, vdd / 2, True, RISE_AFTER)
    switched = crossing(times, trace(waves, "v(xdriver.s1)"), vddh / 2, False, start)
    threshold = value_at(times, out, switched) / vddh
    if not 0.2 < threshold < 0.8:
        raise FitError(f"OUT is at {threshold:.0%} of VDDH when the driver switches")
    parameters["driver_threshold"] = threshold

    for edge, rising, after in (("rise", True, RISE_AFTER), ("fall", False, FALL_AFTER)):
        start = crossing(times, source, vdd / 2, rising, after)

        # LEVEL SHIFTER
        # OUT's slew is taken from 10% of its swing to the driver threshold, the part that sets when
        # the driver switches. On the rise that is where the latch current limit shows.
        first = 0.1 if rising else 0.9
        out_first = crossing(times, out, first * vddh, rising, start)
        out_threshold = crossing(times, out, threshold * vddh, rising, out_first)
        slew = abs(threshold - first) * vddh / (out_threshold - out_first)
        decision = out_first - start - 0.1 * vddh / slew
        parameters[f"out_slew_{edge}"] = slew
        parameters[f"tau_shift_{edge}"] = decision / LN2

        # DRIVER
        far_half = crossing(times, far, vddh / 2, rising, out_threshold)
        near = value_at(times, row, far_half)
        current = abs(near - value_at(times, far, far_half)) / ROW_OHMS
        if current <= 0:
            raise FitError(f"no row current at the far node's {edge}")
        resistance = (vddh - near if rising else near) / current
        row_delay = LN2 * (resistance + ROW_OHMS) * ROW_FARADS
        parameters["r_pullup" if rising else "r_pulldown"] = resistance
        parameters[f"tau_chain_{edge}"] = (far_half - out_threshold - row_delay) / LN2

    for name, value in parameters.items():
        if not value > 0:
            raise FitError(f"{name} fitted to {value:g}, which the model cannot take")
    return parameters


def delay_error(model, transistor):
    """Larger of the two edges' |model - transistor| / transistor, in percent."""
    errors = []
    for edge in ("tplh", "tphl"):
        if not transistor[edge] > 0:
            raise FitError(f"transistor {edge} is {transistor[edge]:g}")
        errors.append(abs(model[edge] - transistor[edge]) / transistor[edge] * 100)
    return max(errors)


# SIMULATION
def read_supplies(header):
    text = Path(header).read_text()
    supplies = {}
    for name in ("vdd", "vddh"):
        found = re.findall(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", text, re.M | re.I)
        if len(found) != 1:
            raise FitError(f"{header}: no single .param {name}")
        supplies[name] = float(found[0])
    return supplies


def kit_buffer(folder):
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS).read_text()
    found = re.search(r"^\.subckt sky130_fd_sc_hd__buf_2 .*?^\.ends", cells, re.M | re.S)
    if not found:
        raise FitError("sky130_fd_sc_hd__buf_2 is missing from the kit's netlist")
    (folder / "buffer.spice").write_text(found[0] + "\n")


def log_errors(text):
    return [line.strip() for line in text.split("\n") if ERROR.search(line)]


def simulate(folder, name, deck, result):
    (folder / f"{name}.sp").write_text(deck)
    (folder / result).unlink(missing_ok=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(done.stdout)
    found = log_errors(done.stdout)
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise FitError(f"{name} simulation failed ({reason}); see {folder / name}.log")
    return read_waveforms(folder / result)


def model_card(parameters):
    return " ".join(f"{name}={value:.6g}" for name, value in sorted(parameters.items()))


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    supplies = read_supplies(header)
    vdd, vddh = supplies["vdd"], supplies["vddh"]

    # Each run compiles its own copy of the model, so corners run side by side never share a file.
    osdi = folder / "adars.osdi"
    compiled = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compiled.returncode != 0 or not osdi.exists():
        raise FitError(f"openvaf failed:\n{compiled.stdout}")
    # Same start-up lines as signoff's own runs. Without ng_nomodcheck the slow corner's long-channel
    # pfet_01v8 bin stops ngspice on a negative Pclm.
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
            f"osdi '{osdi}'"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    kit_buffer(folder)

    common = {"header": header, "pattern": PATTERN, "row_ohms": ROW_OHMS, "row_farads": ROW_FARADS}

    # TRANSISTORS
    waves = simulate(folder, "transistor", TRANSISTOR_DECK.format(netlist=netlist, **common), "transistor.txt")
    transistor = propagation(waves, vdd, vddh)
    parameters = fit(waves, vdd, vddh)

    # MODEL
    deck = MODEL_DECK.format(parameters=model_card(parameters), **common)
    model = propagation(simulate(folder, "model", deck, "model.txt"), vdd, vddh)

    print(f"delay_error_pct = {delay_error(model, transistor):.3f}")
    for edge in ("tplh", "tphl"):
        print(f"model_{edge}_ns = {model[edge] * 1e9:.4f}")
        print(f"transistor_{edge}_ns = {transistor[edge] * 1e9:.4f}")
    for edge in ("rise", "fall"):
        print(f"tau_shift_{edge}_ns = {parameters[f'tau_shift_{edge}'] * 1e9:.4f}")
        print(f"out_slew_{edge}_v_per_ns = {parameters[f'out_slew_{edge}'] * 1e-9:.4f}")
        print(f"tau_chain_{edge}_ns = {parameters[f'tau_chain_{edge}'] * 1e9:.4f}")
    print(f"driver_threshold = {parameters['driver_threshold']:.4f}")
    print(f"r_pullup_ohm = {parameters['r_pullup']:.2f}")
    print(f"r_pulldown_ohm = {parameters['r_pulldown']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, OSError, KeyError) as error:
        print(f"fit: {error}", file=sys.stderr)
        sys.exit(1)
