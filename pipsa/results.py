"""The README's table of results, from the spec tables that sign-off leaves in each run folder."""

import argparse
import csv
import math
import re
import tomllib
from pathlib import Path

from pipsa.sndr import MeasurementError

BEGIN = "<!-- results: written by python3 -m pipsa.results from a sign-off run; edit the generator, not the table -->"
END = "<!-- end of results -->"

# "configured" is what sign-off names the logic rows, which no netlist of the kit bears on
SOURCES = {"schematic": "schematic", "layout": "extracted", "configured": "logic"}


def read_configuration(path):
    """Corners and rows of a configuration with its included files."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such configuration")
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    corners = [corner["name"] for corner in data.get("corner", [])]
    rows = list(data.get("spec", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner_corners, inner_rows = read_configuration(Path(name))
        corners += inner_corners
        rows = inner_rows + rows
    return corners, rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == -high:
            return f"within {high:g}{unit}"
        return f"{low:g} to {high:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    raise MeasurementError(f"row {row.get('name')} has no limit")


def read_values(path):
    """Values of spec/values.csv as (row, where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no values")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise MeasurementError(f"{path}: unexpected columns {reader.fieldnames}")
        values = []
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}: value {line['value']!r} of {line['row']} is not a number")
            if not math.isfinite(value) or not line["where"]:
                raise MeasurementError(f"{path}: unusable line {line}")
            values.append((line["row"], line["where"], value, line["unit"], line["netlist"]))
    return values


def read_status(path):
    """Sign-off's status of each row of spec/table.md, by the row's words."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no table")
    status = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise MeasurementError(f"{path}: unparsed line {line!r}")
        status[cells[0]] = cells[7]
    return status


def spread(numbers):
    low, high = min(numbers), max(numbers)
    if low == high:
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g} ({len(numbers)} values)"


def corner_cells(values, corners):
    """Each corner's values of one row, as text, and the netlists that they came from."""
    by_corner = {corner: [] for corner in corners}
    netlists = set()
    for _, where, value, _, netlist in values:
        corner = re.match(r"[A-Za-z0-9_]+", where)
        if corner is None or corner.group(0) not in by_corner:
            raise MeasurementError(f"value at {where!r} names no corner of {corners}")
        by_corner[corner.group(0)].append(value)
        if netlist not in SOURCES:
            raise MeasurementError(f"unknown netlist {netlist!r}")
        netlists.add(SOURCES[netlist])
    cells = [spread(by_corner[corner]) if by_corner[corner] else "not run" for corner in corners]
    return cells, sorted(netlists)


def table(configuration, folder, notes=None):
    """Markdown rows of one configuration's run folder."""
    notes = notes or {}
    corners, rows = read_configuration(configuration)
    values = read_values(Path(folder) / "spec" / "values.csv")
    status = read_status(Path(folder) / "spec" / "table.md")
    lines = []
    for row in rows:
        name = row["name"]
        own = [value for value in values if value[0] == name]
        words = row.get("about", name)
        if own:
            cells, netlists = corner_cells(own, corners)
            source = " and ".join(netlists)
        else:
            cells, source = ["not run"] * len(corners), "none"
        if row.get("samples"):
            source += f", {row['samples']} mismatch samples at " + ", ".join(row.get("corners", corners[:1]))
        if name in notes:
            source += f"; {notes[name]}"
        verdict = status.get(words, "not in sign-off's table")
        lines.append((name, limit_text(row), cells, source, verdict))
    return corners, lines


def markdown(configurations, run, notes):
    out = [BEGIN, "", f"From {run}.", ""]
    for configuration, folder in configurations:
        corners, lines = table(configuration, folder, notes)
        out += [f"`{configuration}`:", ""]
        out.append("| Row | Limit | " + " | ".join(corners) + " | Source | Sign-off |")
        out.append("|---" * (len(corners) + 4) + "|")
        for name, limit, cells, source, verdict in lines:
            out.append(f"| {name} | {limit} | " + " | ".join(cells) + f" | {source} | {verdict} |")
        out.append("")
    out.append(END)
    return "\n".join(out)


def replace_section(text, section):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise MeasurementError("the README holds no single results section")
    return text[: text.index(BEGIN)] + section + text[text.index(END) + len(END):]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="words naming the run, e.g. its commit and date")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--note", action="append", default=[], help="ROW=words added to the row's source")
    parser.add_argument("pairs", nargs="+", help="CONFIGURATION=RUN_FOLDER")
    arguments = parser.parse_args()
    configurations = [tuple(pair.split("=", 1)) for pair in arguments.pairs]
    notes = dict(note.split("=", 1) for note in arguments.note)
    readme = Path(arguments.readme)
    readme.write_text(replace_section(readme.read_text(), markdown(configurations, arguments.run, notes)))


if __name__ == "__main__":
    main()
