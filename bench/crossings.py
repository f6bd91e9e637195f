#!/usr/bin/env python3
import argparse
import csv
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PROJECT = "signoff/adars.toml"
OUT = Path("build/crossings")
CONFIG = OUT / "crossings.toml"
RESULTS = OUT / "results.csv"
MOST_JOBS = 2

# CROSSINGS
# Each pairs an end of the process range with the supplies, temperature or passives that the
# four signed-off corners never put beside it.
CROSSINGS = [
    {"name": "ss_cold_high_supply", "process": "ss", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high",
     "params": {"vddh": 5.5}},
    {"name": "ff_hot_low_supply", "process": "ff", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low",
     "params": {"vddh": 4.5}},
    {"name": "ss_hot_low_passives", "process": "ss", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low",
     "params": {"vddh": 4.5}},
    {"name": "ss_cold_low_passives", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low",
     "params": {"vddh": 4.5}},
    {"name": "ff_hot_high_passives", "process": "ff", "vdd": 1.98, "temp": 85, "res": "high", "cap": "high",
     "params": {"vddh": 5.5}},
    {"name": "ff_cold_high_passives", "process": "ff", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high",
     "params": {"vddh": 5.5}},

    # The detector's falling trip is lowest with fast devices, cold, high passives and low VDDH,
    # and its rising trip highest with the opposite of each, where it must stay below the lowest VDD.
    {"name": "ff_cold_high_passives_low_supply", "process": "ff", "vdd": 1.62, "temp": -40, "res": "high",
     "cap": "high", "params": {"vddh": 4.5}},
    {"name": "ss_hot_low_passives_high_supply", "process": "ss", "vdd": 1.98, "temp": 85, "res": "low",
     "cap": "low", "params": {"vddh": 5.5}},
    {"name": "ss_hot_low_passives_high_vddh", "process": "ss", "vdd": 1.62, "temp": 85, "res": "low",
     "cap": "low", "params": {"vddh": 5.5}},
]

# SHORTEST BENCH OF EACH BLOCK
BENCHES = {
    "startup": "bias",
    "bias_loop": "bias",
    "ratio": "level_shifter",
    "pwd": "driver",
    "detector_trip": "detector",
    "detector_startup": "detector",
}

# ROWS OF THE CROSSINGS ALONE
EXTRA_ROWS = [
    {"name": "control_loss", "figure": "ratio.loss_vdd_v", "max": 1.10, "unit": "V",
     "about": "VDD at which the level shifter's pull-down falls to the current limit; must stay below the "
              "detector's falling trip, whose own row keeps it at 1.10 V or more"},
    {"name": "delay_rising", "figure": "pwd.tplh_ns", "max": 5.0, "unit": "ns",
     "about": "IN rising to 50% of VDDH at the far row node, reference, level shifter, driver and row"},
    {"name": "delay_falling", "figure": "pwd.tphl_ns", "max": 5.0, "unit": "ns",
     "about": "IN falling to 50% of VDDH at the far row node, reference, level shifter, driver and row"},
]

ROW_KEYS = ("name", "figure", "min", "max", "unit", "about", "at", "stretch", "cell")
FIELDS = ["bench", "block", "crossing", "process", "vdd_v", "vddh_v", "temp_c", "passives", "figure",
          "least", "greatest", "row", "limit", "verdict", "commit", "command"]


# CONFIGURATION
def read_project(path):
    """The project's configuration with its included files, as one list of tables each."""
    main = tomllib.loads((ROOT / path).read_text())
    parts = [main]
    includes = main.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        parts.append(tomllib.loads((ROOT / name).read_text()))
    merged = {"corner": [], "cell": [], "bench": [], "spec": []}
    for part in parts:
        for key in ("corner", "cell", "bench", "spec"):
            merged[key] += part.get(key, [])
        for key in ("kind", "kit", "models", "library", "spice"):
            if key in part:
                merged[key] = part[key]
    return merged


def crossing_rows(project):
    """Rows that hold at every signed-off corner, without their mismatch samples, and our own."""
    every = sorted(corner["name"] for corner in project["corner"])
    rows = []
    for row in project["spec"]:
        if "corners" in row and sorted(row["corners"]) != every:
            continue
        if "out_of_reach" in row:
            continue
        kept = {key: row[key] for key in ROW_KEYS if key in row}
        if "samples" in row:
            kept["about"] = kept.get("about", row["name"]) + "; at a crossing, one run with no mismatch"
        rows.append(kept)
    names = {row["name"] for row in rows}
    for row in EXTRA_ROWS:
        if row["name"] in names:
            raise ValueError(f"row {row['name']} is already a project row")
        rows.append(dict(row))
    return rows


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def table(header, entries):
    lines = [header] if header else []
    lines += [f"{key} = {toml_value(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def write_config(project, path):
    parts = ["# Written by bench/crossings.py from " + PROJECT + " and its locked limits; do not edit.\n",
             table("", {"kind": project["kind"], "kit": project["kit"]}),
             table("[models]", project["models"]),
             table("[library]", project["library"]),
             table("[spice]", project["spice"])]
    parts += [table("[[cell]]", cell) for cell in project["cell"]]
    parts += [table("[[corner]]", corner) for corner in CROSSINGS]
    parts += [table("[[bench]]", bench) for bench in project["bench"]]
    parts += [table("[[spec]]", row) for row in crossing_rows(project)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))


# READING A RUN
FIGURE_LINE = re.compile(r"^(\w+) (\w+): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$")


def read_run(text, bench, crossing):
    """Printed figures as {name: (least, greatest)}, row verdicts as {row: text}, and signoff's
    note in place of the figures when the run gave none."""
    figures = None
    verdicts = {}
    note = ""
    for line in text.splitlines():
        found = FIGURE_LINE.match(line)
        if found and found.group(1) == bench and found.group(2) == crossing:
            if figures is not None:
                raise ValueError(f"{bench} at {crossing}: figures printed twice")
            figures = {}
            if "=" not in found.group(3):
                note = found.group(3)
                continue
            for item in found.group(3).split(", "):
                pair = FIGURE.match(item.strip())
                if not pair:
                    raise ValueError(f"{bench} at {crossing}: unreadable figure '{item}'")
                least = float(pair.group(2))
                greatest = float(pair.group(3)) if pair.group(3) else least
                figures[pair.group(1)] = (least, greatest)
            continue
        found = ROW_LINE.match(line)
        if found:
            verdicts[found.group(1)] = found.group(2)
    if figures is None:
        raise ValueError(f"{bench} at {crossing}: no figures printed")
    return figures, verdicts, note


def limit_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']:g}")
    if "max" in row:
        bounds.append(f"at most {row['max']:g}")
    return " and ".join(bounds)


def judge_run(bench, crossing, returncode, text, rows):
    """CSV lines for one run, and the problems that make it fail."""
    problems = []
    try:
        figures, verdicts, note = read_run(text, bench, crossing)
    except ValueError as error:
        return [], [str(error)]
    if note:
        problems.append(f"{bench} at {crossing}: {note}")

    lines = []
    judged = set()
    for row in rows:
        row_bench, figure = row["figure"].split(".", 1)
        if row_bench != bench:
            continue
        verdict = verdicts.get(row["name"])
        if verdict is None:
            problems.append(f"{bench} at {crossing}: row {row['name']} not reported")
            verdict = "not reported"
        elif verdict.startswith("not measured") or figure not in figures:
            problems.append(f"{bench} at {crossing}: row {row['name']} has no figure ({figure})")
        elif verdict.startswith("missed"):
            problems.append(f"{bench} at {crossing}: row {row['name']} {verdict}")
        elif not verdict.startswith("met"):
            problems.append(f"{bench} at {crossing}: row {row['name']} {verdict}")
        least, greatest = figures.get(figure, (None, None))
        lines.append({"figure": figure, "least": least, "greatest": greatest, "row": row["name"],
                      "limit": limit_text(row), "verdict": verdict})
        judged.add(figure)
    for figure, (least, greatest) in figures.items():
        if figure not in judged:
            lines.append({"figure": figure, "least": least, "greatest": greatest, "row": "", "limit": "",
                          "verdict": "printed"})

    if returncode != 0 and not problems:
        problems.append(f"{bench} at {crossing}: signoff exited with {returncode} and reported no miss")
    return lines, problems


# RUNS
def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + ("-dirty" if dirty else "")


def command(bench, crossing):
    return ["signoff", "sim", str(CONFIG), bench, "--corner", crossing, "-j", "1",
            "--out", str(OUT / "runs" / bench / crossing)]


def run_all(pairs, jobs):
    """Runs every pair, never two of one bench at once, and returns {pair: (returncode, text)}."""
    waiting = list(pairs)
    running = {}
    finished = {}
    while waiting or running:
        busy = {bench for bench, _ in running}
        for pair in list(waiting):
            if len(running) >= jobs:
                break
            if pair[0] in busy:
                continue
            waiting.remove(pair)
            folder = OUT / "runs" / pair[0]
            folder.mkdir(parents=True, exist_ok=True)
            log = open(ROOT / folder / f"{pair[1]}.log", "w")
            print(" ".join(command(*pair)), flush=True)
            process = subprocess.Popen(command(*pair), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            running[pair] = (process, log)
            busy.add(pair[0])
        for pair, (process, log) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            text = (ROOT / OUT / "runs" / pair[0] / f"{pair[1]}.log").read_text()
            finished[pair] = (process.returncode, text)
            del running[pair]
        time.sleep(1)
    return finished


def keep_other_results(pairs):
    """Earlier results of the pairs that this run leaves alone."""
    path = ROOT / RESULTS
    if not path.exists():
        return []
    with open(path, newline="") as stream:
        return [line for line in csv.DictReader(stream) if (line["bench"], line["crossing"]) not in pairs]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES), help="only these benches")
    parser.add_argument("--crossing", action="append", choices=[c["name"] for c in CROSSINGS],
                        help="only these crossings")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, choices=range(1, MOST_JOBS + 1))
    parser.add_argument("--write-only", action="store_true", help="write and validate the configuration")
    options = parser.parse_args()

    project = read_project(PROJECT)
    write_config(project, ROOT / CONFIG)
    check = subprocess.run(["signoff", "validate", str(CONFIG)], cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0:
        sys.exit(f"crossings: signoff does not accept {CONFIG}:\n{check.stdout}{check.stderr}")
    if options.write_only:
        return

    benches = options.bench or list(BENCHES)
    crossings = [c for c in CROSSINGS if not options.crossing or c["name"] in options.crossing]
    pairs = [(bench, crossing["name"]) for bench in benches for crossing in crossings]
    rows = crossing_rows(project)
    version = commit()
    finished = run_all(pairs, options.jobs)

    # RESULTS
    lines = keep_other_results(set(pairs))
    problems = []
    for bench, name in pairs:
        crossing = next(c for c in CROSSINGS if c["name"] == name)
        returncode, text = finished[(bench, name)]
        found, trouble = judge_run(bench, name, returncode, text, rows)
        problems += trouble
        if not found:
            found = [{"figure": "", "least": "", "greatest": "", "row": "", "limit": "", "verdict": "failed"}]
        for line in found:
            line.update({"bench": bench, "block": BENCHES[bench], "crossing": name,
                         "process": crossing["process"], "vdd_v": crossing["vdd"],
                         "vddh_v": crossing["params"]["vddh"], "temp_c": crossing["temp"],
                         "passives": crossing["res"], "commit": version,
                         "command": " ".join(command(bench, name))})
        lines += found
    order = {bench: index for index, bench in enumerate(BENCHES)}
    places = {c["name"]: index for index, c in enumerate(CROSSINGS)}
    lines.sort(key=lambda line: (order[line["bench"]], places[line["crossing"]]))
    with open(ROOT / RESULTS, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(lines)

    print(f"results in {RESULTS}")
    for problem in problems:
        print(f"crossings: {problem}", file=sys.stderr)
    if problems:
        sys.exit(1)


if __name__ == "__main__":
    main()
