import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_bias_schematic_matches_its_script():
    typed = subprocess.run([sys.executable, "xschem/bias_sch.py"], cwd=ROOT, capture_output=True, text=True, check=True)
    assert typed.stdout == (ROOT / "xschem/bias.sch").read_text()


def test_detector_schematic_matches_its_script(tmp_path):
    subprocess.run([sys.executable, "xschem/detector_sch.py", str(tmp_path / "detector.sch")], cwd=ROOT, check=True)
    assert (tmp_path / "detector.sch").read_text() == (ROOT / "xschem/detector.sch").read_text()
