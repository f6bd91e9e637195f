import csv
import re
from dataclasses import dataclass, field
from pathlib import Path

PROJECT_CELLS = ["bias", "level_shifter", "detector", "driver"]
DRAWN_CELLS = ["level_shifter", "detector"]

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
ERROR_LINE = re.compile(r"^\s*error\b.*$", re.IGNORECASE | re.MULTILINE)
FAILED_MEASURE = re.compile(r"^\s*meas \w+ (\w+) .*failed!$", re.MULTILINE)
PARAM_LINE = re.compile(r"^\.param (\w+)=(\S+)$")
TEMP_LINE = re.compile(r"^\.temp (\S+)$")
EXTRACTED_LINE = re.compile(r"^\* (\w+), extracted by Magic$")
CELL_LINE = re.compile(r"^\* (\w+)$")


@dataclass
class Point:
    folder: Path
    corner: str
    temp: float
    params: dict
    sample: int | None
    figures: dict
    errors: list
    failed: list
    extracted: list
    schematic: list

    def value(self, parameter):
        if parameter is None:
            return self.sample or 0
        return self.temp if parameter == "temp" else self.params[parameter]


@dataclass
class Run:
    folder: Path
    command: str
    bench: str
    status: int
    points: list = field(default_factory=list)
    rows: list = field(default_factory=list)

    def netlist(self):
        extracted = self.points[0].extracted
        schematic = self.points[0].schematic
        if any(point.extracted != extracted or point.schematic != schematic for point in self.points):
            raise SystemExit(f"{self.folder}: points differ in their netlists")
        missing = [cell for cell in DRAWN_CELLS if cell in schematic]
        if missing or "level_shifter" not in extracted:
            raise SystemExit(f"{self.folder}: {', '.join(missing or ['level_shifter'])} not extracted")
        text = "extracted core (" + " and ".join(cell.replace("_", " ") for cell in extracted) + " from layout"
        if schematic:
            text += "; " + " and ".join(schematic) + " from schematic"
        return text + ")"

    def clean(self):
        for point in self.points:
            if point.errors:
                raise SystemExit(f"{point.folder}/run.log: {point.errors[0]}")
        if self.status:
            raise SystemExit(f"{self.folder}: signoff exited with status {self.status}")
        return self

    def voided(self):
        return [point for point in self.points if point.errors]

    def table(self, name, parameter):
        # values.csv names each point as "corner", "corner sample N" or "corner NAME=VALUE".
        values = {}
        for row in self.rows:
            words = row["where"].split()
            if row["row"] != name:
                continue
            if parameter is None:
                key = int(words[2]) if words[1:2] == ["sample"] else 0
            else:
                settings = dict(word.split("=") for word in words[1:])
                if list(settings) != [parameter]:
                    continue
                key = float(settings[parameter])
            values[key] = float(row["value"])
        return values

    def sweep(self, figure, parameter=None, row=None):
        # Figures from the logs, checked against the row's values where signoff kept them.
        table = self.table(row, parameter) if row else {}
        pairs = sorted((point.value(parameter), point.figures[figure], bool(point.errors))
                       for point in self.points if figure in point.figures)
        if not pairs:
            raise SystemExit(f"{self.folder}: no run printed {figure}")
        for key, value, _ in pairs:
            if key in table and abs(table[key] - value) > 1e-4 * max(abs(value), 1e-12):
                raise SystemExit(f"{self.folder}: row {row} at {key} is {table[key]}, its log {value}")
        if row and not table and not self.voided():
            raise SystemExit(f"{self.folder}: row {row} missing from spec/values.csv")
        return [pair[0] for pair in pairs], [pair[1] for pair in pairs], [pair[2] for pair in pairs]


def read_point(folder, corner):
    log = (folder / "run.log").read_text(errors="replace")
    figures = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    if not figures:
        raise SystemExit(f"{folder}/run.log prints no figures")

    # The deck signoff wrote sets the corner's temperature and parameters first.
    # Kit parameters with unit suffixes are not needed and are passed over.
    params = {}
    temp = None
    deck = (folder / "run.sp").read_text().splitlines()
    for line in deck:
        match = PARAM_LINE.match(line)
        if match and match[1] not in params:
            try:
                params[match[1]] = float(match[2])
            except ValueError:
                pass
        match = TEMP_LINE.match(line)
        if match and temp is None:
            temp = float(match[1])
    if temp is None or "vdd" not in params:
        raise SystemExit(f"{folder}/run.sp sets no temperature or VDD")

    extracted, cells = [], []
    for line in (folder / "cells.spice").read_text().splitlines():
        match = EXTRACTED_LINE.match(line)
        if match:
            extracted.append(match[1])
        match = CELL_LINE.match(line)
        if match:
            cells.append(match[1])
    schematic = [cell for cell in PROJECT_CELLS if cell in cells]

    sample = int(folder.name.split("_sample_")[1]) if "_sample_" in folder.name else None
    return Point(folder, corner, temp, params, sample, figures, ERROR_LINE.findall(log),
                 FAILED_MEASURE.findall(log), extracted, schematic)


def read_run(folder):
    folder = Path(folder)
    for name in ("command.txt", "status.txt", "spec/values.csv"):
        if not (folder / name).exists():
            raise SystemExit(f"{folder}: no {name}; make the run with bench/plots/sweeps.py")
    command = (folder / "command.txt").read_text().strip()
    status = int((folder / "status.txt").read_text())
    words = command.split()
    bench = words[3]
    with open(folder / "spec/values.csv") as stream:
        rows = list(csv.DictReader(stream))

    # Rows with their own parameters add points of their own, which are left out.
    if "--corner" not in words or "," in words[words.index("--corner") + 1]:
        raise SystemExit(f"{folder}: the command must name one corner")
    corner = words[words.index("--corner") + 1]
    swept = words[words.index("--at") + 1].split("=")[0] if "--at" in words else None
    points = []
    for log in sorted((folder / "spec" / bench).glob(f"{corner}*/run.log")):
        point = read_point(log.parent, corner)
        rest = log.parent.name.removeprefix(corner)
        if rest == "" or re.fullmatch(r"_sample_\d+", rest) or (swept and re.fullmatch(f"_{swept}_[^_]+", rest)):
            points.append(point)
    if not points:
        raise SystemExit(f"{folder}: no runs of bench {bench}")
    return Run(folder, command, bench, status, points, rows)
