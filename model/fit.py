#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
SOURCE = MODEL / "adars.va"
INCLUDES = ("stimulus.spice", "card.spice")
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_NAMES = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__conb_1")
LN2 = math.log(2)

# MEASURED EDGES
# stimulus.spice has IN rising at 500 ns and falling at 550 ns for the second time.
RISE_AFTER = 480e-9
FALL_AFTER = 530e-9
DRIVER_LEVELS = (0.3, 0.4, 0.5, 0.6, 0.7)  # far node, as parts of its swing

# Start-up lines as in signoff's own runs. Without ng_nomodcheck the slow corner's long-channel
# pfet_01v8 bin stops ngspice on a negative Pclm.
SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|undefined parameter|too (few|many) parameters", re.I)
PARAM = r"^\.param\s+{name}\s*=\s*(\S+)[ \t]*$"


class FitError(Exception):
    pass


# DECKS
def deck_values(text, names):
    """Numbers that a deck sets on lines of its own, .param NAME=VALUE."""
    values = {}
    for name in names:
        found = re.findall(PARAM.format(name=re.escape(name)), text, re.M | re.I)
        if len(found) != 1:
            raise FitError(f"no single line .param {name}=VALUE in the deck")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise FitError(f".param {name}={found[0]} is not a plain number") from None
    return values


def fill(text, values):
    """The deck with each .param NAME=VALUE line set to the given value."""
    deck_values(text, values)
    for name, value in values.items():
        text = re.sub(PARAM.format(name=re.escape(name)), f".param {name}={value:.6g}", text,
                      flags=re.M | re.I)
    return text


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


def crossings(times, values, level):
    """Every crossing of level as (time, rising), in order."""
    found = []
    for index in range(1, len(times)):
        before, now = values[index - 1], values[index]
        if (before < level <= now) or (before > level >= now):
            start = times[index - 1]
            found.append((start + (level - before) / (now - before) * (times[index] - start), now > before))
    return found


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
    """Gating, latch and OUT parameters, and the driver threshold, from the level shifter run."""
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
    """Edge times of the driver run's ramp, so that it moves at OUT's fitted slews."""
    return {"rise_time": vddh / slew_rise, "fall_time": vddh / slew_fall}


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


def fit_driver(waves, threshold, vddh, loads, levels=DRIVER_LEVELS):
    """Chain lag and output resistance per edge, by least squares over the loads of the driver run.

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


def driver_loads(text):
    values = deck_values(text, ("r_load1", "c_load1", "r_load2", "c_load2"))
    return tuple((values[f"r_load{index}"], values[f"c_load{index}"]) for index in (1, 2))


# DETECTOR FIT
# CLAMP through VDDH/2 in the detector run: PD rising and falling, the slow falling and rising
# trips, the quick drop, the fast rising trip and the collapse.
CLAMP_EDGES = (True, False, True, False, True, False, True)


def fit_detector(waves, vdd, vddh, rate_slow, rate_fast):
    """Trips, comparator lags and CLAMP lags from the detector run.

    The model's rail state and CLAMP are first-order lags behind steps, so on a ramp of VDD at rate r
    the clamp lets go at trip_rise + r (tau_rail_rise + tau_clamp_fall) ln 2. Two rising rates give
    the trip and the lag. The falling trip is taken on the slow ramp, where the lag moves it by
    well under a millivolt, and the falling lag on the collapse.
    """
    times, supply = trace(waves, "time"), trace(waves, "v(vdd)")
    pd, clamp = trace(waves, "v(pd)"), trace(waves, "v(clamp)")
    edges = crossings(times, clamp, vddh / 2)
    if [rising for _, rising in edges] != list(CLAMP_EDGES):
        pattern = " ".join("up" if rising else "down" for _, rising in edges)
        raise FitError(f"CLAMP crossed VDDH/2 as [{pattern}], not once for each PD edge and trip")
    (clamp_on, _), (clamp_off, _), (fall_slow, _), (rise_slow, _), _, (rise_fast, _), (lost, _) = edges
    parameters = {}

    # PD PATH
    pd_on = crossing(times, pd, vdd / 2, True)
    pd_off = crossing(times, pd, vdd / 2, False, pd_on)
    if not pd_on < clamp_on < pd_off < clamp_off:
        raise FitError("CLAMP does not follow PD")
    parameters["tau_clamp_rise"] = (clamp_on - pd_on) / LN2
    parameters["tau_clamp_fall"] = (clamp_off - pd_off) / LN2

    # TRIPS
    trip_fall = value_at(times, supply, fall_slow)
    slow, fast = value_at(times, supply, rise_slow), value_at(times, supply, rise_fast)
    lag = (fast - slow) / (rate_fast - rate_slow)
    parameters["trip_fall"] = trip_fall
    parameters["trip_rise"] = slow - rate_slow * lag
    parameters["tau_rail_rise"] = lag / LN2 - parameters["tau_clamp_fall"]
    if not parameters["trip_rise"] > trip_fall:
        raise FitError(f"rising trip {parameters['trip_rise']:.3f} V is not above the falling {trip_fall:.3f} V")

    # COLLAPSE
    passed = crossing(times, supply, trip_fall, False, rise_fast)
    parameters["tau_rail_fall"] = (lost - passed) / LN2 - parameters["tau_clamp_rise"]

    check_positive(parameters)
    return parameters


# MODEL FIGURES
def delay_error(model, transistor):
    """Larger of the two edges' |model - transistor| / transistor, in percent."""
    errors = []
    for edge in ("tplh", "tphl"):
        if not transistor[edge] > 0:
            raise FitError(f"transistor {edge} is {transistor[edge]:g}")
        errors.append(abs(model[edge] - transistor[edge]) / transistor[edge] * 100)
    return max(errors)


def hold_delays(waves, vdd, vddh, collapse):
    """PD rising to the row falling, and the start of the collapse to the row falling, in the hold run."""
    times, far = trace(waves, "time"), trace(waves, "v(far)")
    if not value_at(times, far, 0.0) > 0.9 * vddh:
        raise FitError("the model's row is not high before PD rises")
    pd_on = crossing(times, trace(waves, "v(pd)"), vdd / 2, True)
    pd_off = crossing(times, trace(waves, "v(pd)"), vdd / 2, False, pd_on)
    held = crossing(times, far, vddh / 2, False, pd_on)
    if not held < pd_off:
        raise FitError("the model's row stays up while PD is high")
    crossing(times, far, vddh / 2, True, pd_off)
    return {"pd": held - pd_on, "collapse": crossing(times, far, vddh / 2, False, collapse) - collapse}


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


def place(source, target):
    if not target.exists() or not target.samefile(source):
        shutil.copyfile(source, target)


def simulate(folder, name, values=None):
    """Runs model/NAME.sp in the run folder with the given .param values; the deck writes NAME.txt."""
    text = (MODEL / f"{name}.sp").read_text()
    (folder / f"{name}.sp").write_text(fill(text, values) if values else text)
    result = folder / f"{name}.txt"
    result.unlink(missing_ok=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(done.stdout)
    found = log_errors(done.stdout)
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise FitError(f"{name} simulation failed ({reason}); see {folder / name}.log")
    return read_waveforms(result)


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    supplies = read_supplies(header)
    vdd, vddh = supplies["vdd"], supplies["vddh"]

    # RUN FOLDER
    # Each run compiles its own copy of the model, so corners run side by side never share a file.
    compiled = subprocess.run(["openvaf", str(SOURCE), "-o", str(folder / "adars.osdi")],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compiled.returncode != 0 or not (folder / "adars.osdi").exists():
        raise FitError(f"openvaf failed:\n{compiled.stdout}")
    place(header, folder / "header.spice")
    place(netlist, folder / "cells.spice")
    for name in INCLUDES:
        shutil.copyfile(MODEL / name, folder / name)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    kit_cells(folder)

    # LEVEL SHIFTER
    parameters = fit_shifter(simulate(folder, "shifter"), vdd, vddh)

    # DRIVER
    deck = (MODEL / "driver.sp").read_text()
    ramp = driver_ramp(vddh, parameters["out_slew_rise"], parameters["out_slew_fall"])
    driver, residual = fit_driver(simulate(folder, "driver", ramp), parameters["driver_threshold"], vddh,
                                  driver_loads(deck))
    parameters.update(driver)

    # DETECTOR
    rates = deck_values((MODEL / "detector.sp").read_text(), ("rate_slow", "rate_fast"))
    parameters.update(fit_detector(simulate(folder, "detector"), vdd, vddh, rates["rate_slow"], rates["rate_fast"]))

    # MODEL CARD
    card = folder / "card.spice"
    card.write_text(fill(card.read_text(), parameters))

    # COMPARISON ON THE REAL ROW
    transistor = propagation(simulate(folder, "transistor"), vdd, vddh)
    model = propagation(simulate(folder, "model"), vdd, vddh)

    # HOLD
    collapse = deck_values((MODEL / "hold.sp").read_text(), ("t_collapse",))["t_collapse"]
    hold = hold_delays(simulate(folder, "hold"), vdd, vddh, collapse)
    railloss = max(trace(simulate(folder, "railloss"), "v(far)"))

    print(f"delay_error_pct = {delay_error(model, transistor):.3f}")
    print(f"model_pwd_ns = {abs(model['tplh'] - model['tphl']) * 1e9:.4f}")
    for edge in ("tplh", "tphl"):
        print(f"model_{edge}_ns = {model[edge] * 1e9:.4f}")
        print(f"transistor_{edge}_ns = {transistor[edge] * 1e9:.4f}")
    print(f"model_pd_row_ns = {hold['pd'] * 1e9:.3f}")
    print(f"model_collapse_row_ns = {hold['collapse'] * 1e9:.2f}")
    print(f"model_railloss_row_max_v = {railloss:.4g}")
    for edge in ("rise", "fall"):
        print(f"tau_shift_{edge}_ns = {parameters[f'tau_shift_{edge}'] * 1e9:.4f}")
        print(f"out_slew_{edge}_v_per_ns = {parameters[f'out_slew_{edge}'] * 1e-9:.4f}")
        print(f"tau_chain_{edge}_ns = {parameters[f'tau_chain_{edge}'] * 1e9:.4f}")
    print(f"driver_threshold = {parameters['driver_threshold']:.4f}")
    print(f"r_pullup_ohm = {parameters['r_pullup']:.2f}")
    print(f"r_pulldown_ohm = {parameters['r_pulldown']:.2f}")
    print(f"driver_fit_residual_ps = {residual * 1e12:.2f}")
    print(f"trip_fall_v = {parameters['trip_fall']:.4f}")
    print(f"trip_rise_v = {parameters['trip_rise']:.4f}")
    for edge in ("rise", "fall"):
        print(f"tau_clamp_{edge}_ns = {parameters[f'tau_clamp_{edge}'] * 1e9:.3f}")
    print(f"tau_rail_fall_ns = {parameters['tau_rail_fall'] * 1e9:.2f}")
    print(f"tau_rail_rise_us = {parameters['tau_rail_rise'] * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, OSError, KeyError) as error:
        print(f"fit: {error}", file=sys.stderr)
        sys.exit(1)
