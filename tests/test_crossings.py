import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("crossings", ROOT / "bench/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

ROWS = [
    {"name": "pulldown_ratio", "figure": "ratio.ratio", "min": 3},
    {"name": "control_loss", "figure": "ratio.loss_vdd_v", "max": 1.1},
    {"name": "bias_loop", "figure": "bias_loop.peak_gain", "max": 0.8},
]

CASES = ROOT / "tests/cases"
MET = (CASES / "crossings_ratio_met.log").read_text()


def by_row(lines):
    return {line["row"]: line for line in lines}


# READING
def test_figures_and_ranges_are_read():
    figures, verdicts, note = crossings.read_run(MET, "ratio", "ss_hot_low_passives")
    assert note == ""
    assert figures["limit_a"] == (pytest.approx(6.1857e-05), pytest.approx(6.1857e-05))
    assert figures["loss_vdd_v"] == (pytest.approx(0.98622), pytest.approx(0.991))
    assert verdicts["pulldown_ratio"] == "met on the schematic"


def test_other_crossing_is_not_taken():
    with pytest.raises(ValueError):
        crossings.read_run(MET, "ratio", "ss_cold_low_passives")


def test_garbled_figure_fails():
    text = MET.replace("ratio=8.3905", "ratio=eight")
    with pytest.raises(ValueError):
        crossings.read_run(text, "ratio", "ss_hot_low_passives")


# JUDGING A RUN
def test_met_run_has_no_problem():
    lines, problems = crossings.judge_run("ratio", "ss_hot_low_passives", 0, MET, ROWS)
    assert problems == []
    rows = by_row(lines)
    assert rows["pulldown_ratio"]["least"] == pytest.approx(8.3905)
    assert rows["control_loss"]["greatest"] == pytest.approx(0.991)
    assert rows[""]["figure"] == "limit_a"


def test_missed_row_is_a_problem():
    text = MET.replace("row control_loss, met", "row control_loss, missed")
    lines, problems = crossings.judge_run("ratio", "ss_hot_low_passives", 1, text, ROWS)
    assert len(problems) == 1 and "control_loss" in problems[0]
    assert by_row(lines)["control_loss"]["verdict"].startswith("missed")


def test_unmeasured_row_is_a_problem():
    text = MET.replace("row control_loss, met on the schematic: 0.991 (at most 1.1) at ss_hot_low_passives",
                       "row control_loss, not measured: 1 of 1 runs gave no value")
    text = text.replace(", loss_vdd_v=0.98622..0.99100", "")
    _, problems = crossings.judge_run("ratio", "ss_hot_low_passives", 1, text, ROWS)
    assert any("no figure" in problem for problem in problems)


def test_row_left_unreported_is_a_problem():
    text = "\n".join(line for line in MET.splitlines() if "pulldown_ratio" not in line)
    _, problems = crossings.judge_run("ratio", "ss_hot_low_passives", 0, text, ROWS)
    assert any("not reported" in problem for problem in problems)


def test_failed_measure_is_a_problem_on_every_row():
    text = (CASES / "crossings_ratio_failed_measure.log").read_text()
    lines, problems = crossings.judge_run("ratio", "ss_hot_low_passives", 1, text, ROWS)
    assert any("found nothing" in problem for problem in problems)
    assert sum("has no figure" in problem for problem in problems) == 2
    assert {line["verdict"] for line in lines} == {"not measured"}


def test_crashed_run_is_a_problem():
    lines, problems = crossings.judge_run("ratio", "ss_hot_low_passives", 1, "ngspice error\n", ROWS)
    assert lines == [] and problems


def test_failed_exit_without_a_miss_is_a_problem():
    _, problems = crossings.judge_run("ratio", "ss_hot_low_passives", 2, MET, ROWS)
    assert problems


# CONFIGURATION
def test_rows_of_one_corner_are_left_out_and_samples_dropped():
    project = {
        "corner": [{"name": "tt"}, {"name": "ss_hot"}],
        "spec": [
            {"name": "everywhere", "figure": "pwd.pwd_ns", "max": 1.5, "samples": 20, "corners": ["ss_hot", "tt"]},
            {"name": "typical_only", "figure": "idle.i_total_ua", "max": 40, "corners": ["tt"]},
        ],
    }
    rows = crossings.crossing_rows(project)
    names = [row["name"] for row in rows]
    assert "everywhere" in names and "typical_only" not in names
    assert "samples" not in rows[0] and "corners" not in rows[0]


def test_toml_values():
    assert crossings.toml_value({"vddh": 5.5}) == "{vddh = 5.5}"
    assert crossings.toml_value(["a", "b"]) == '["a", "b"]'
    assert crossings.toml_value('say "x"') == '"say \\"x\\""'
    assert crossings.toml_value(True) == "true"
