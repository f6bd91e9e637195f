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
KIT_NAMES = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__conb_1")
LN2 = math.log(2)

# LOADS
ROW = (500.0, 2e-12)  # the real row, used only in the comparison
SHIFTER_ROW_FARADS = 1e-12
DRIVER_LOADS = ((250.0, 4e-12), (1000.0, 1e-12))
DRIVER_LEVELS = (0.3, 0.4, 0.5, 0.6, 0.7)  # far node, as parts of its swing

# INPUT PATTERN
RISE_AFTER = 480e-9  # second rising edge of IN, at 500 ns
FALL_AFTER = 530e-9  # second falling edge, at 550 ns
PATTERN = "pwl(0 0 400n 0 400.1n {vdd} 450n {vdd} 450.1n 0 500n 0 500.1n {vdd} 550n {vdd} 550.1n 0)"
RAMP_START = 5e-9
RAMP_SETTLE = 20e-9

INPUTS = """* SUPPLIES AND INPUTS
vvdd vdd 0 {{vdd}}
vvddh vddh 0 {{vddh}}
vpd_src pd_src 0 pwl(0 {{vdd}} 10n {{vdd}} 10.1n 0)
xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
vin_src in_src 0 {pattern}
xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vhold_src hold_src 0 0
xbhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xtie 0 0 vdd vdd tie_high clamp sky130_fd_sc_hd__conb_1
"""

CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
run
wrdata {result} {vectors}
.endc
.end
"""

# The signal path as the top level wires it, shared by block run A and the transistor run.
SIGNAL_PATH = """xbias vdd 0 pd ibn bias
xshifter vdd vddh 0 in hold ibn clamp out level_shifter
xdriver vddh 0 out row driver
"""

SHIFTER_DECK = """* ADARS block run A, level shifter loaded by the driver
.include {header}
.include {netlist}
.include kit.spice

{inputs}
* BLOCKS
* The driver only loads OUT here, so its row is a bare 1 pF rather than the real one.
""" + SIGNAL_PATH + """crow row 0 {row_farads}

.tran 20p 600n

"""

DRIVER_DECK = """* ADARS block run B, driver output stage into two loads
.include {header}
.include {netlist}

* SUPPLY AND STIMULUS
* The ramp takes the slews fitted on OUT in run A.
vvddh vddh 0 {{vddh}}
vin in 0 {ramp}

* DRIVERS AND LOADS
{drivers}
.tran 10p {stop:.6g}

"""

TRANSISTOR_DECK = """* ADARS signal path on transistors
.include {header}
.include {netlist}
.include kit.spice

{inputs}
* BLOCKS AND ROW
""" + SIGNAL_PATH + """rrow row far {row_ohms}
crow far 0 {row_farads}

.tran 20p 600n

"""

MODEL_DECK = """* ADARS Verilog-A model
.include {header}
.include kit.spice

{inputs}
* MODEL AND ROW
ndut vdd vddh 0 in hold row adars
.model adars adars_model {parameters}
rrow row far {row_ohms}
crow far 0 {row_farads}

.tran 20p 600n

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


# LEVEL SHIFTER FIT
def fit_shifter(waves, vdd, vddh):
    """Gating, latch and OUT parameters, and the driver threshold, from block run A."""
    times, source, out = trace(waves, "time"), trace(waves, "v(in)"), trace(waves, "v(out)")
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

    # SLEWS AND LAGS
    # OUT's slew is taken from 10% of its swing to the driver threshold, the part that sets when
    # the driver switches. On the rise that is where the latch current limit shows.
    for edge, rising, after in (("rise", True, RISE_AFTER), ("fall", False, FALL_AFTER)):
        start = crossing(times, source, vdd / 2, rising, after)
        first = 0.1 if rising else 0.9
        out_first = crossing(times, out, first * vddh, rising, start)
        out_threshold = crossing(times, out, threshold * vddh, rising, out_first)
        slew = abs(threshold - first) * vddh / (out_threshold - out_first)
        parameters[f"out_slew_{edge}"] = slew
        parameters[f"tau_shift_{edge}"] = (out_first - start - 0.1 * vddh / slew) / LN2

    check_positive(parameters)
    return parameters


# DRIVER FIT
def driver_ramp(vddh, slew_rise, slew_fall):
    """PWL source for the driver's IN with OUT's fitted slews, and the time the run must last."""
    rise_end = RAMP_START + vddh / slew_rise
    fall_start = rise_end + RAMP_SETTLE
    fall_end = fall_start + vddh / slew_fall
    points = [(0.0, "0"), (RAMP_START, "0"), (rise_end, "{vddh}"), (fall_start, "{vddh}"), (fall_end, "0")]
    ramp = "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"
    return ramp, fall_end + RAMP_SETTLE


def least_squares(rows, targets):
    """Two unknowns x, y minimising the sum of (a x + b y - target)^2 over rows (a, b)."""
    if len(rows) != len(targets) or len(rows) < 2:
        raise FitError("a two-parameter fit needs at least two points")
    aa = sum(a * a for a, _ in rows)
    ab = sum(a * b for a, b in rows)
    bb = sum(b * b for _, b in rows)
    at = sum(a * t for (a, _), t in zip(rows, targets))
    bt = sum(b * t for (_, b), t in zip(rows, targets))
    determinant = aa * bb - ab * ab
    if abs(determinant) <= 1e-12 * aa * bb:
        raise FitError("the points cannot separate the two fitted parameters")
    x = (at * bb - bt * ab) / determinant
    y = (bt * aa - at * ab) / determinant
    residual = max(abs(a * x + b * y - t) for (a, b), t in zip(rows, targets))
    return x, y, residual


def fit_driver(waves, threshold, vddh, loads=DRIVER_LOADS, levels=DRIVER_LEVELS):
    """Chain lag and output resistance per edge, by least squares over the loads of block run B.

    The model's far node, behind a chain lag L and an output resistance R, crosses a part f of its
    swing at t = L + (R + R_load) C_load ln(1 / (1 - f)) after IN passes the driver threshold,
    which is linear in L and R.
    """
    times, source = trace(waves, "time"), trace(waves, "v(in)")
    parameters, residuals = {}, []
    for edge, rising in (("rise", True), ("fall", False)):
        start = crossing(times, source, threshold * vddh, rising)
        rows, targets = [], []
        for index, (ohms, farads) in enumerate(loads, 1):
            far = trace(waves, f"v(far{index})")
            for level in levels:
                when = crossing(times, far, (level if rising else 1 - level) * vddh, rising, start)
                weight = math.log(1 / (1 - level))
                rows.append((1.0, weight * farads))
                targets.append(when - start - weight * ohms * farads)
        lag, resistance, residual = least_squares(rows, targets)
        parameters[f"tau_chain_{edge}"] = lag / LN2
        parameters["r_pullup" if rising else "r_pulldown"] = resistance
        residuals.append(residual)

    check_positive(parameters)
    return parameters, max(residuals)


def driver_stages(loads):
    lines = []
    for index, (ohms, farads) in enumerate(loads, 1):
        lines.append(f"xdriver{index} vddh 0 in row{index} driver")
        lines.append(f"rload{index} row{index} far{index} {ohms:g}")
        lines.append(f"cload{index} far{index} 0 {farads:g}")
    return "\n".join(lines) + "\n"


# COMPARISON
def delay_error(model, transistor):
    """Larger of the two edges' |model - transistor| / transistor, in percent."""
    errors = []
    for edge in ("tplh", "tphl"):
        if not transistor[edge] > 0:
            raise FitError(f"transistor {edge} is {transistor[edge]:g}")
        errors.append(abs(model[edge] - transistor[edge]) / transistor[edge] * 100)
    return max(errors)


def check_positive(parameters):
    for name, value in parameters.items():
        if not value > 0:
            raise FitError(f"{name} fitted to {value:g}, which the model cannot take")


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


def kit_cells(folder):
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS).read_text()
    found = []
    for name in KIT_NAMES:
        cell = re.search(rf"^\.subckt {name} .*?^\.ends", cells, re.M | re.S)
        if not cell:
            raise FitError(f"{name} is missing from the kit's netlist")
        found.append(cell[0])
    (folder / "kit.spice").write_text("\n".join(found) + "\n")


def log_errors(text):
    return [line.strip() for line in text.split("\n") if ERROR.search(line)]


def simulate(folder, name, deck, vectors):
    result = f"{name}.txt"
    deck += CONTROL.format(vectors=" ".join(vectors), result=result)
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
    kit_cells(folder)
    inputs = INPUTS.format(pattern=PATTERN)
    real_row = {"row_ohms": ROW[0], "row_farads": ROW[1]}

    # BLOCK RUN A
    deck = SHIFTER_DECK.format(header=header, netlist=netlist, inputs=inputs, row_farads=SHIFTER_ROW_FARADS)
    waves = simulate(folder, "shifter", deck, ["v(in)", "v(out)", "v(xdriver.s1)"])
    parameters = fit_shifter(waves, vdd, vddh)

    # BLOCK RUN B
    ramp, stop = driver_ramp(vddh, parameters["out_slew_rise"], parameters["out_slew_fall"])
    deck = DRIVER_DECK.format(header=header, netlist=netlist, ramp=ramp, stop=stop,
                              drivers=driver_stages(DRIVER_LOADS))
    vectors = ["v(in)"] + [f"v(far{index})" for index in range(1, len(DRIVER_LOADS) + 1)]
    driver, residual = fit_driver(simulate(folder, "driver", deck, vectors), parameters["driver_threshold"], vddh)
    parameters.update(driver)

    # COMPARISON ON THE REAL ROW
    deck = TRANSISTOR_DECK.format(header=header, netlist=netlist, inputs=inputs, **real_row)
    transistor = propagation(simulate(folder, "transistor", deck, ["v(in)", "v(far)"]), vdd, vddh)
    deck = MODEL_DECK.format(header=header, inputs=inputs, parameters=model_card(parameters),
                             **real_row)
    model = propagation(simulate(folder, "model", deck, ["v(in)", "v(far)"]), vdd, vddh)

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
    print(f"driver_fit_residual_ps = {residual * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, OSError, KeyError) as error:
        print(f"fit: {error}", file=sys.stderr)
        sys.exit(1)
