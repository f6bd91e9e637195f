import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lookup = load("bench/gmid/lookup.py", "lookup")
run_logic = load("bench/logic/run_logic.py", "run_logic")


# GM/ID LOOKUP
def write_table(folder, rows, name="nfet_01v8_L0.5"):
    with open(folder / f"{name}.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=["vgs", "id_a", "gm_id", "id_w", "ft_hz", "gm_ro"])
        writer.writeheader()
        writer.writerows(rows)


def line(vgs):
    # gm/ID falls linearly from 25 to 5 over 0.2 to 1.2 V, ID/W rises with it.
    return {"vgs": vgs, "id_a": 1e-6 * vgs, "gm_id": 25 - 20 * (vgs - 0.2), "id_w": 2e-6 * vgs,
            "ft_hz": 1e9 * vgs, "gm_ro": 100 - 50 * vgs}


def test_lookup_interpolates_a_known_line(tmp_path):
    write_table(tmp_path, [line(0.2 + 0.1 * step) for step in range(11)])
    point = lookup.lookup(tmp_path, "nfet_01v8", 0.5, 12.0)
    assert point["vgs"] == pytest.approx(0.85)
    assert point["id_w"] == pytest.approx(1.7e-6)
    assert point["gm_ro"] == pytest.approx(57.5)


def test_lookup_ignores_row_order(tmp_path):
    rows = [line(0.2 + 0.1 * step) for step in range(11)]
    write_table(tmp_path, rows[::-1])
    assert lookup.lookup(tmp_path, "nfet_01v8", 0.5, 20.0)["vgs"] == pytest.approx(0.45)
    write_table(tmp_path, rows)
    assert lookup.lookup(tmp_path, "nfet_01v8", 0.5, 6.0)["vgs"] == pytest.approx(1.15)


def test_lookup_refuses_a_point_off_the_sweep(tmp_path):
    write_table(tmp_path, [line(0.2 + 0.1 * step) for step in range(11)])
    with pytest.raises(SystemExit):
        lookup.lookup(tmp_path, "nfet_01v8", 0.5, 40.0)


def test_lookup_fails_without_its_table(tmp_path):
    with pytest.raises(OSError):
        lookup.lookup(tmp_path, "pfet_01v8", 2, 10.0)


def test_lookup_fails_on_a_garbled_table(tmp_path):
    (tmp_path / "nfet_01v8_L0.5.csv").write_text("vgs,id_a,gm_id\n0.4,abc,12\n")
    with pytest.raises((ValueError, KeyError)):
        lookup.lookup(tmp_path, "nfet_01v8", 0.5, 12.0)


# LOGIC BENCH FIGURES
def test_logic_figures_are_read_in_either_order():
    assert run_logic.read_figures("x\nunknown_outputs = 0\nfailures = 7\n") == {"failures": 7, "unknown_outputs": 0}
    assert run_logic.read_figures("failures = 0\nunknown_outputs = 3\n") == {"failures": 0, "unknown_outputs": 3}


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\n",
    "failures = 0\nfailures = 1\nunknown_outputs = 0\n",
    "failures = two\nunknown_outputs = 0\n",
])
def test_logic_figures_refuse_a_missing_or_garbled_log(text):
    with pytest.raises(ValueError):
        run_logic.read_figures(text)


def test_reverse_lookup_finds_gm_id_from_current_density(tmp_path):
    write_table(tmp_path, [line(0.2 + 0.1 * step) for step in range(11)][::-1])
    point = lookup.gm_id_at(tmp_path, "nfet_01v8", 0.5, 1.7e-6)
    assert point["gm_id"] == pytest.approx(12.0)
    assert point["vgs"] == pytest.approx(0.85)
    with pytest.raises(SystemExit):
        lookup.gm_id_at(tmp_path, "nfet_01v8", 0.5, 1e-3)
