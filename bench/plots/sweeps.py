#!/usr/bin/env python3
import shlex
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/adars.toml"
ROOT = Path("build/plots")

# RUNS BEHIND THE DATASHEET FIGURES
RUNS = {
    "top_tt": ["top", "--corner", "tt"],
    "top_vdd": ["top", "--corner", "tt", "--at", "vdd=1.62,1.8,1.98"],
    "top_temp": ["top", "--corner", "tt", "--at", "temp=-40,27,85"],
    "pwd_vdd": ["pwd", "--corner", "tt", "--samples", "0", "--at", "vdd=1.62,1.71,1.8,1.89,1.98"],
    "pwd_temp": ["pwd", "--corner", "tt", "--samples", "0", "--at", "temp=-40,0,27,55,85"],
    "powerdown_temp": ["powerdown", "--corner", "ff_hot", "--at", "temp=-40,27,85"],
    "idle_temp": ["idle", "--corner", "tt", "--at", "temp=-40,27,85"],
    "pwd_mismatch_tt": ["pwd", "--corner", "tt", "--samples", "20"],
    "pwd_mismatch_ss_cold": ["pwd", "--corner", "ss_cold", "--samples", "20"],
    "pwd_mismatch_ss_hot": ["pwd", "--corner", "ss_hot", "--samples", "20"],
    "pwd_mismatch_ff_hot": ["pwd", "--corner", "ff_hot", "--samples", "20"],
}


def command(name):
    return ["signoff", "sim", CONFIG, *RUNS[name], "-j", "1", "--out", str(ROOT / name)]


def main():
    names = sys.argv[1:] or list(RUNS)
    unknown = [name for name in names if name not in RUNS]
    if unknown:
        raise SystemExit(f"unknown runs: {' '.join(unknown)} (known: {' '.join(RUNS)})")

    # One simulation at a time, each in its own folder.
    # signoff empties the folder first, so the command line is written after the run.
    # A missed or unmeasured row does not stop the sweeps, because the figures mark
    # such points, but a run that leaves no table does.
    missed = []
    for name in names:
        line = shlex.join(command(name))
        print(line, flush=True)
        status = subprocess.run(command(name)).returncode
        if not (ROOT / name / "spec/values.csv").exists():
            raise SystemExit(f"{name}: signoff left no spec/values.csv (exit status {status})")
        (ROOT / name / "command.txt").write_text(line + "\n")
        (ROOT / name / "status.txt").write_text(f"{status}\n")
        if status:
            missed.append(name)

    if missed:
        print(f"rows missed or not measured in: {' '.join(missed)} (see each run's spec/table.md)")


if __name__ == "__main__":
    main()
