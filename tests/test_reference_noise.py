import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench/reference_noise_strips.py"
CASE = ROOT / "tests/cases/reference_noise"
# The rawfile is kept as noise_raw.txt, since the repository ignores *.raw (waveforms).
RAW = CASE / "noise_raw.txt"


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_strips_add_in_power_and_skip_the_dummy(tmp_path):
    shutil.copy(CASE / "cells.spice", tmp_path / "cells.spice")
    shutil.copy(RAW, tmp_path / "noise.raw")
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert lines["strips"] == "2"
    expected = math.sqrt(3e-6 ** 2 + 4e-6 ** 2 + 12e-6 ** 2) * 1e6
    assert float(lines["strips_noise_uv"]) == pytest.approx(expected, rel=1e-5)


def test_a_strip_without_its_vector_fails(tmp_path):
    shutil.copy(CASE / "cells.spice", tmp_path / "cells.spice")
    text = RAW.read_text().replace("x1.x0.rhead", "x1.x0.rheadless")
    (tmp_path / "noise.raw").write_text(text)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "rhead" in done.stderr


def test_a_missing_file_fails(tmp_path):
    shutil.copy(CASE / "cells.spice", tmp_path / "cells.spice")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "noise.raw" in done.stderr
