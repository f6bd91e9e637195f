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


# Known edges. Rise: IN at 500.05 ns, OUT leaves 0 at 500.35 ns at 5 V/ns, S1 crosses mid-rail
# with OUT at 50%, the far node crosses mid-rail at 502.0 ns with the near node at 4.7727 V
# (a 50 ohm pull-up). Fall: IN at 550.05 ns, OUT leaves 5 V at 550.25 ns at 20 V/ns, the far node
# crosses at 552.2 ns with the near node at 0.18519 V (a 40 ohm pull-down).
SIGNALS = {
    "v(in)": [(0, 0), (500.0, 0), (500.1, VDD), (550.0, VDD), (550.1, 0), (600, 0)],
    "v(out)": [(0, 0), (500.35, 0), (501.35, 5), (550.25, 5), (550.5, 0), (600, 0)],
    "v(xdriver.s1)": [(0, 5), (500.8, 5), (500.9, 0), (550.4, 0), (550.5, 5), (600, 5)],
    "v(row)": [(0, 0), (500.9, 0), (501.0, 5.25 / 1.1), (550.4, 5.25 / 1.1), (550.5, 100 / 540), (600, 100 / 540)],
    "v(far)": [(0, 0), (501.0, 0), (503.0, 5), (550.5, 5), (553.9, 0), (600, 0)],
}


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
    delays = fit.propagation(waves(), VDD, VDDH)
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


# FIT
def test_fit_of_known_edges():
    parameters = fit.fit(waves(), VDD, VDDH)
    ln2 = math.log(2)
    assert parameters["driver_threshold"] == pytest.approx(0.5)
    assert parameters["out_slew_rise"] == pytest.approx(5e9)
    assert parameters["out_slew_fall"] == pytest.approx(20e9)
    assert parameters["tau_shift_rise"] == pytest.approx(0.3 * NS / ln2)
    assert parameters["tau_shift_fall"] == pytest.approx(0.2 * NS / ln2)
    assert parameters["r_pullup"] == pytest.approx(50.0)
    assert parameters["r_pulldown"] == pytest.approx(40.0)
    assert parameters["tau_chain_rise"] == pytest.approx((1.15 * NS - ln2 * 550 * 2e-12) / ln2)
    assert parameters["tau_chain_fall"] == pytest.approx((1.825 * NS - ln2 * 540 * 2e-12) / ln2)


def test_fit_refuses_a_driver_faster_than_its_row():
    signals = dict(SIGNALS, **{"v(far)": [(0, 0), (501.0, 0), (501.4, 5), (550.5, 5), (553.9, 0), (600, 0)]})
    with pytest.raises(fit.FitError):
        fit.fit(waves(signals), VDD, VDDH)


def test_fit_refuses_a_threshold_off_the_swing():
    signals = dict(SIGNALS, **{"v(xdriver.s1)": [(0, 5), (500.4, 5), (500.5, 0), (550.4, 0), (550.5, 5), (600, 5)]})
    with pytest.raises(fit.FitError):
        fit.fit(waves(signals), VDD, VDDH)


def test_fit_fails_without_a_vector():
    signals = {name: points for name, points in SIGNALS.items() if name != "v(xdriver.s1)"}
    with pytest.raises(fit.FitError):
        fit.fit(waves(signals), VDD, VDDH)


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
