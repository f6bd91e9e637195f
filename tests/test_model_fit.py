import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("fit", ROOT / "model/fit.py")
fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fit)

NS = 1e-9
VDD, VDDH = 1.8, 5.0


def sample(points, times):
    """A piecewise-linear signal given as (ns, V) corners, at the given times in seconds."""
    values = []
    for time in times:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 * NS <= time <= t1 * NS:
                values.append(v0 + (v1 - v0) * (time / NS - t0) / (t1 - t0))
                break
    return values


# Known edges of block run A. Rise: IN at 500.05 ns, OUT leaves 0 at 500.35 ns at 5 V/ns, S1
# crosses mid-rail with OUT at 50%. Fall: IN at 550.05 ns, OUT leaves 5 V at 550.25 ns at 20 V/ns.
SIGNALS = {
    "v(in)": [(0, 0), (500.0, 0), (500.1, VDD), (550.0, VDD), (550.1, 0), (600, 0)],
    "v(out)": [(0, 0), (500.35, 0), (501.35, 5), (550.25, 5), (550.5, 0), (600, 0)],
    "v(xdriver.s1)": [(0, 5), (500.8, 5), (500.9, 0), (550.4, 0), (550.5, 5), (600, 5)],
}

# The comparison runs' far node. Rise at 502.0 ns, fall at 552.2 ns.
FAR = [(0, 0), (501.0, 0), (503.0, 5), (550.5, 5), (553.9, 0), (600, 0)]


def waves(signals=SIGNALS):
    corners = sorted({time for points in signals.values() for time, _ in points})
    times = [time * NS for time in corners]
    return {"time": times, **{name: sample(points, times) for name, points in signals.items()}}


# CROSSINGS
def test_crossing_interpolates_a_ramp():
    times = [0.1 * NS * step for step in range(51)]
    ramp = [0.1 * step for step in range(51)]
    assert fit.crossing(times, ramp, 2.5, True) == pytest.approx(2.5 * NS)
    fall = [5 - value for value in ramp]
    assert fit.crossing(times, fall, 1.0, False) == pytest.approx(4.0 * NS)


def test_crossing_skips_edges_before_its_start_and_the_wrong_direction():
    times = [step * NS for step in range(5)]
    triangle = [0, 2, 0, 2, 0]
    assert fit.crossing(times, triangle, 1.0, True, after=1.5 * NS) == pytest.approx(2.5 * NS)
    assert fit.crossing(times, triangle, 1.0, False) == pytest.approx(1.5 * NS)


def test_crossing_that_never_happens_fails():
    times = [step * NS for step in range(5)]
    with pytest.raises(fit.FitError):
        fit.crossing(times, [0, 1, 2, 1, 0], 2.5, True)
    with pytest.raises(fit.FitError):
        fit.crossing(times, [0, 2, 0, 2, 0], 1.0, True, after=3.5 * NS)


# DELAYS AND ERROR
def test_propagation_of_known_edges():
    delays = fit.propagation(waves({"v(in)": SIGNALS["v(in)"], "v(far)": FAR}), VDD, VDDH)
    assert delays["tplh"] == pytest.approx(1.95 * NS, abs=1e-14)
    assert delays["tphl"] == pytest.approx(2.15 * NS, abs=1e-14)


def test_delay_error_takes_the_worse_edge_in_either_order():
    transistor = {"tplh": 2.0 * NS, "tphl": 1.5 * NS}
    assert fit.delay_error({"tplh": 2.2 * NS, "tphl": 1.575 * NS}, transistor) == pytest.approx(10.0)
    assert fit.delay_error({"tplh": 2.1 * NS, "tphl": 1.65 * NS}, transistor) == pytest.approx(10.0)
    assert fit.delay_error({"tplh": 1.8 * NS, "tphl": 1.5 * NS}, transistor) == pytest.approx(10.0)


def test_delay_error_refuses_a_zero_reference():
    with pytest.raises(fit.FitError):
        fit.delay_error({"tplh": 1 * NS, "tphl": 1 * NS}, {"tplh": 1 * NS, "tphl": 0.0})


# LEVEL SHIFTER FIT
def test_shifter_fit_of_known_edges():
    parameters = fit.fit_shifter(waves(), VDD, VDDH)
    ln2 = math.log(2)
    assert parameters["driver_threshold"] == pytest.approx(0.5)
    assert parameters["out_slew_rise"] == pytest.approx(5e9)
    assert parameters["out_slew_fall"] == pytest.approx(20e9)
    assert parameters["tau_shift_rise"] == pytest.approx(0.3 * NS / ln2)
    assert parameters["tau_shift_fall"] == pytest.approx(0.2 * NS / ln2)


def test_shifter_fit_refuses_a_threshold_off_the_swing():
    signals = dict(SIGNALS, **{"v(xdriver.s1)": [(0, 5), (500.4, 5), (500.5, 0), (550.4, 0), (550.5, 5), (600, 5)]})
    with pytest.raises(fit.FitError):
        fit.fit_shifter(waves(signals), VDD, VDDH)


def test_shifter_fit_refuses_a_negative_latch_lag():
    signals = dict(SIGNALS, **{"v(in)": [(0, 0), (500.35, 0), (500.45, VDD), (550.0, VDD), (550.1, 0), (600, 0)]})
    with pytest.raises(fit.FitError):
        fit.fit_shifter(waves(signals), VDD, VDDH)


def test_shifter_fit_fails_without_a_vector():
    signals = {name: points for name, points in SIGNALS.items() if name != "v(xdriver.s1)"}
    with pytest.raises(fit.FitError):
        fit.fit_shifter(waves(signals), VDD, VDDH)


# DRIVER FIT
def test_driver_ramp_follows_the_fitted_slews():
    ramp = fit.driver_ramp(VDDH, 5e9, 20e9)
    assert ramp == {"rise_time": pytest.approx(1.0 * NS), "fall_time": pytest.approx(0.25 * NS)}


def test_least_squares_of_a_known_line():
    rows = [(1.0, float(step)) for step in range(5)]
    x, y, residual = fit.least_squares(rows, [3.0 - 2.0 * step for step in range(5)])
    assert (x, y) == (pytest.approx(3.0), pytest.approx(-2.0))
    assert residual == pytest.approx(0.0, abs=1e-12)


def test_least_squares_of_scattered_points():
    # The best line through (0, 0), (1, 1), (2, 1) is y = 1/6 + x/2, missing each point by 1/6 or 1/3.
    x, y, residual = fit.least_squares([(1.0, 0.0), (1.0, 1.0), (1.0, 2.0)], [0.0, 1.0, 1.0])
    assert (x, y) == (pytest.approx(1 / 6), pytest.approx(0.5))
    assert residual == pytest.approx(1 / 3)


@pytest.mark.parametrize("rows, targets", [
    ([(1.0, 2.0)], [1.0]),
    ([(1.0, 2.0), (2.0, 4.0), (0.5, 1.0)], [1.0, 2.0, 3.0]),
    ([(1.0, 2.0), (2.0, 4.0)], [1.0]),
])
def test_least_squares_refuses_points_that_cannot_decide(rows, targets):
    with pytest.raises(fit.FitError):
        fit.least_squares(rows, targets)


LOADS = ((250.0, 4e-12), (1000.0, 1e-12))


def driver_waves(lag_rise=0.3 * NS, lag_fall=0.6 * NS, pullup=60.0, pulldown=40.0):
    """Block run B of a driver that is an exact lag and resistor, IN passing mid-rail at 5.5 and 26.125 ns."""
    times = [step * 2e-12 for step in range(25001)]
    columns = {"time": times, "v(in)": sample([(0, 0), (5, 0), (6, VDDH), (26, VDDH), (26.25, 0), (50, 0)], times)}
    for index, (ohms, farads) in enumerate(LOADS, 1):
        rise_start, fall_start = 5.5 * NS + lag_rise, 26.125 * NS + lag_fall
        far = []
        for time in times:
            if time < rise_start:
                far.append(0.0)
            elif time < fall_start:
                far.append(VDDH * (1 - math.exp(-(time - rise_start) / ((pullup + ohms) * farads))))
            else:
                far.append(VDDH * math.exp(-(time - fall_start) / ((pulldown + ohms) * farads)))
        columns[f"v(far{index})"] = far
    return columns


def test_driver_fit_of_a_known_driver():
    parameters, residual = fit.fit_driver(driver_waves(), 0.5, VDDH, LOADS)
    ln2 = math.log(2)
    assert parameters["tau_chain_rise"] == pytest.approx(0.3 * NS / ln2, rel=1e-3)
    assert parameters["tau_chain_fall"] == pytest.approx(0.6 * NS / ln2, rel=1e-3)
    assert parameters["r_pullup"] == pytest.approx(60.0, rel=1e-3)
    assert parameters["r_pulldown"] == pytest.approx(40.0, rel=1e-3)
    assert residual < 1e-12


def test_driver_fit_refuses_a_driver_faster_than_its_load():
    with pytest.raises(fit.FitError):
        fit.fit_driver(driver_waves(pulldown=-100.0), 0.5, VDDH, LOADS)


def test_driver_fit_fails_when_the_far_node_never_switches():
    columns = driver_waves()
    columns["v(far2)"] = [0.0] * len(columns["time"])
    with pytest.raises(fit.FitError):
        fit.fit_driver(columns, 0.5, VDDH, LOADS)


def test_driver_fit_fails_without_a_load():
    columns = driver_waves()
    del columns["v(far2)"]
    with pytest.raises(fit.FitError):
        fit.fit_driver(columns, 0.5, VDDH, LOADS)


def test_driver_loads_come_from_the_deck():
    assert fit.driver_loads((fit.MODEL / "driver.sp").read_text()) == LOADS


# DETECTOR FIT
RATES = (10e3, 40e3)


def detector_waves(trip_fall=1.19, trip_rise=1.25, lag_rise=5e-6, lag_fall=60e-9, pd_rise=5e-9, pd_fall=2e-9):
    """The detector run of a detector that is exactly the model: trips, then lags after each crossing."""
    slow, fast = RATES
    low, end_down = 0.9, 3e-6 + (VDD - 0.9) / slow
    end_up = end_down + (VDD - low) / slow
    drop, fast_low = end_up + 2e-6, end_up + 3e-6
    fast_up = fast_low + (VDD - low) / fast
    loss, lost = fast_up + 2e-6, fast_up + 2e-6 + VDD / 1.8e6
    supply = [(0, VDD), (3e-6, VDD), (end_down, low), (end_up, VDD), (drop, VDD), (fast_low, low),
              (fast_up, VDD), (loss, VDD), (lost, 0), (lost + 1e-6, 0)]
    pd = [(0, 0), (1e-6, 0), (1e-6 + 1e-10, VDD), (2e-6, VDD), (2e-6 + 1e-10, 0), (lost + 1e-6, 0)]

    def after_ramp(start, level, top, rate):
        return start + abs(top - level) / rate

    clamp_edges = [
        (1e-6 + 5e-11 + pd_rise, VDDH), (2e-6 + 5e-11 + pd_fall, 0.0),
        (after_ramp(3e-6, trip_fall, VDD, slow), VDDH),
        (after_ramp(end_down, trip_rise, low, slow) + lag_rise, 0.0),
        (after_ramp(drop, trip_fall, VDD, (VDD - low) / 1e-6), VDDH),
        (after_ramp(fast_low, trip_rise, low, fast) + lag_rise, 0.0),
        (after_ramp(loss, trip_fall, VDD, 1.8e6) + lag_fall, VDDH),
    ]
    clamp, level = [(0, 0.0)], 0.0
    for when, new in clamp_edges:
        clamp += [(when - 1e-10, level), (when + 1e-10, new)]
        level = new
    clamp.append((lost + 1e-6, level))
    times = sorted({time for points in (supply, pd, clamp) for time, _ in points}
                   | {step * 1e-8 for step in range(int((lost + 1e-6) / 1e-8))})

    def linear(points):
        return sample([(time / NS, value) for time, value in points], times)

    return {"time": times, "v(vdd)": linear(supply), "v(pd)": linear(pd), "v(clamp)": linear(clamp)}


def test_detector_fit_of_a_known_detector():
    parameters = fit.fit_detector(detector_waves(), VDD, VDDH, *RATES)
    ln2 = math.log(2)
    assert parameters["trip_fall"] == pytest.approx(1.19, abs=1e-4)
    assert parameters["trip_rise"] == pytest.approx(1.25, abs=1e-4)
    assert parameters["tau_clamp_rise"] == pytest.approx(5 * NS / ln2, rel=1e-3)
    assert parameters["tau_clamp_fall"] == pytest.approx(2 * NS / ln2, rel=1e-3)
    assert parameters["tau_rail_rise"] == pytest.approx((5e-6 - 2 * NS) / ln2, rel=1e-3)
    assert parameters["tau_rail_fall"] == pytest.approx((60 - 5) * NS / ln2, rel=1e-3)


def test_detector_fit_refuses_a_chattering_clamp():
    waves = detector_waves()
    clamp = waves["v(clamp)"]
    index = len(clamp) // 2
    clamp[index] = VDDH - clamp[index]
    with pytest.raises(fit.FitError):
        fit.fit_detector(waves, VDD, VDDH, *RATES)


def test_detector_fit_refuses_a_rising_trip_under_the_falling_one():
    with pytest.raises(fit.FitError):
        fit.fit_detector(detector_waves(trip_rise=1.15), VDD, VDDH, *RATES)


def test_detector_fit_refuses_a_rail_clamp_faster_than_pd():
    with pytest.raises(fit.FitError):
        fit.fit_detector(detector_waves(lag_fall=3e-9), VDD, VDDH, *RATES)


# HOLD
HOLD_PD = [(0, 0), (100.0, 0), (100.1, VDD), (200.0, VDD), (200.1, 0), (1900, 0)]


def test_hold_delays_of_known_edges():
    far = [(0, 5), (105.0, 5), (107.0, 0), (205.0, 0), (207.0, 5), (700.0, 5), (702.0, 0), (1900, 0)]
    delays = fit.hold_delays(waves({"v(pd)": HOLD_PD, "v(far)": far}), VDD, VDDH, 400 * NS)
    assert delays["pd"] == pytest.approx(5.95 * NS, abs=1e-14)
    assert delays["collapse"] == pytest.approx(301.0 * NS, abs=1e-14)


@pytest.mark.parametrize("far", [
    [(0, 0), (1900, 0)],
    [(0, 5), (250.0, 5), (252.0, 0), (1900, 0)],
    [(0, 5), (105.0, 5), (107.0, 0), (1900, 0)],
])
def test_hold_delays_refuse_a_row_that_is_not_held_or_not_back(far):
    with pytest.raises(fit.FitError):
        fit.hold_delays(waves({"v(pd)": HOLD_PD, "v(far)": far}), VDD, VDDH, 400 * NS)


# DECKS
def test_deck_values_and_fill():
    deck = "title\n.param rise_time=1e-9\n.param r_load1=250  \n.param t_start=5n t_settle=20n\n"
    assert fit.deck_values(deck, ("rise_time", "r_load1")) == {"rise_time": 1e-9, "r_load1": 250.0}
    filled = fit.fill(deck, {"rise_time": 2.5e-10})
    assert ".param rise_time=2.5e-10\n" in filled
    assert ".param r_load1=250  \n" in filled
    for names in (("t_start",), ("fall_time",)):
        with pytest.raises(fit.FitError):
            fit.deck_values(deck, names)
    with pytest.raises(fit.FitError):
        fit.fill(deck, {"fall_time": 1e-9})


def test_card_passes_every_fitted_parameter_to_the_model():
    card = (fit.MODEL / "card.spice").read_text()
    source = (fit.MODEL / "adars.va").read_text()
    names = ["trip_fall", "trip_rise", "tau_rail_fall", "tau_rail_rise", "tau_clamp_rise", "tau_clamp_fall",
             "tau_shift_rise", "tau_shift_fall", "out_slew_rise", "out_slew_fall", "driver_threshold",
             "tau_chain_rise", "tau_chain_fall", "r_pullup", "r_pulldown"]
    fit.deck_values(card, names)
    model_line = card[card.index(".model adars adars_model"):]
    for name in names:
        assert f"{name}={{{name}}}" in model_line
        assert f"parameter real {name} " in source


def test_decks_write_what_the_fit_reads():
    for name, vectors in (("shifter", "v(in) v(out) v(xdriver.s1)"), ("driver", "v(in) v(far1) v(far2)"),
                          ("detector", "v(vdd) v(pd) v(clamp)"), ("transistor", "v(in) v(far)"),
                          ("model", "v(in) v(far)"), ("hold", "v(pd) v(far)"), ("railloss", "v(vdd) v(far)")):
        deck = (fit.MODEL / f"{name}.sp").read_text()
        assert f"wrdata {name}.txt {vectors}\n" in deck
        assert "set num_threads=1" in deck


# FILES AND LOGS
def test_read_waveforms(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time  v(in)  v(far)\n 0.0 0.0 0.0\n 1e-9 1.8 2.5\n")
    columns = fit.read_waveforms(path)
    assert columns["time"] == [0.0, 1e-9]
    assert columns["v(far)"] == [0.0, 2.5]


@pytest.mark.parametrize("text", [
    "",
    " 0.0 0.0 0.0\n 1e-9 1.8 2.5\n",
    " time  v(in)  v(far)\n 0.0 0.0\n 1e-9 1.8 2.5\n",
    " time  v(in)  v(far)\n 0.0 0.0 nothing\n 1e-9 1.8 2.5\n",
    " time  v(in)  v(far)\n 0.0 0.0 0.0\n",
])
def test_garbled_waveforms_fail(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(fit.FitError):
        fit.read_waveforms(path)


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(OSError):
        fit.read_waveforms(tmp_path / "absent.txt")


def test_log_errors():
    log = ("Warning: singular matrix:  check node ndut#out\n"
           "Error: no such vector v(far)\n"
           "doAnalyses: TRAN:  Timestep too small; time = 5e-07\n"
           "tran simulation(s) aborted\n")
    assert len(fit.log_errors(log)) == 3
    assert fit.log_errors("Note: Simulation executed from .control section\n") == []


def test_read_supplies(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n.param vdd=1.62\n.param vddh=4.5\n")
    assert fit.read_supplies(header) == {"vdd": 1.62, "vddh": 4.5}
    header.write_text(".temp -40\n.param vdd=1.62\n")
    with pytest.raises(fit.FitError):
        fit.read_supplies(header)


def test_kit_cells(tmp_path, monkeypatch):
    library = tmp_path / "pdk" / fit.KIT_CELLS
    library.parent.mkdir(parents=True)
    buffer = ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 X A VGND VNB n\n.ends"
    tie = ".subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO\nXR0 VGND LO r\n.ends"
    library.write_text(f"{buffer}\n\n{tie}\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    fit.kit_cells(tmp_path)
    assert (tmp_path / "kit.spice").read_text() == f"{buffer}\n{tie}\n"
    library.write_text(f"{buffer}\n")
    with pytest.raises(fit.FitError):
        fit.kit_cells(tmp_path)
