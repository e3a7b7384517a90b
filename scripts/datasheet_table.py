#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>\w+)(?: (?P<at>\w+=[^\s,]+(?:,\w+=[^\s,]+)*))?"
                   r"(?: sample (?P<sample>\d+)|, (?P<statistic>[\w/]+) of (?P<count>\d+) samples)?$")
HEADER = re.compile(r"^\* (?P<cell>\w+)(?:, extracted by (?P<tool>\w+))?\s*$")

# what a command bench simulates; its netlist column only reads "configured"
COMMANDS = {
    "logic": "RTL and gates (Icarus)",
    "flow": "OpenROAD",
    "model": "model against {transistors}",
}


class TableError(Exception):
    pass


def load_config(path, root=ROOT):
    """Rows, benches and corners of a configuration and the files it includes, each row with its origin."""
    def read(file):
        try:
            with open(file, "rb") as handle:
                return tomllib.load(handle)
        except OSError as error:
            raise TableError(f"cannot read {file}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{file}: {error}") from None

    own = read(path)
    includes = own.get("include", [])
    if isinstance(includes, str):
        includes = [includes]

    rows, benches, corners = [], {}, []
    for include in includes:
        part = read(root / include)
        rows += [dict(spec, origin="specification") for spec in part.get("spec", [])]
        benches |= {bench["name"]: bench for bench in part.get("bench", [])}
        corners += part.get("corner", [])
    rows += [dict(spec, origin="own") for spec in own.get("spec", [])]
    benches |= {bench["name"]: bench for bench in own.get("bench", [])}
    corners += own.get("corner", [])

    if not corners:
        raise TableError(f"{path} and its includes define no corner")
    for row in rows:
        if not isinstance(row.get("name"), str) or "." not in str(row.get("figure", "")):
            raise TableError(f"a row of {path} or its includes has no name or no figure BENCH.NAME: {row}")
    names = [row["name"] for row in rows]
    repeated = {name for name in names if names.count(name) > 1}
    if repeated:
        raise TableError(f"rows defined twice: {', '.join(sorted(repeated))}")
    return rows, benches, corners


def read_values(path):
    """{row: [(corner, sample or None, statistic or None, count, value, unit, at or None)]} from a run's
    values.csv; at is a row's deck parameters, such as vcm=0.9."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path} does not start with the line {','.join(COLUMNS)}")

    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path} line {number}: {len(fields)} fields, not {len(COLUMNS)}")
        row, where, value, unit, netlist = fields
        found = WHERE.match(where)
        if not row or not netlist or not found:
            raise TableError(f"{path} line {number}: cannot read '{','.join(fields)[:80]}'")
        try:
            number_value = float(value)
        except ValueError:
            raise TableError(f"{path} line {number}: '{value}' is not a number") from None
        if not math.isfinite(number_value):
            raise TableError(f"{path} line {number}: {row} is {value}")
        sample = int(found["sample"]) if found["sample"] else None
        count = int(found["count"]) if found["count"] else None
        entry = (found["corner"], sample, found["statistic"], count, number_value, unit, found["at"])
        if place(entry) in [place(known) for known in values.get(row, [])]:
            raise TableError(f"{path} line {number}: {row} at {where} is given twice")
        values.setdefault(row, []).append(entry)
    return values


def place(entry):
    return (*entry[:4], entry[6])


def at_points(row):
    """Every combination of a row's at parameters as values.csv writes it, or [None]."""
    at = row.get("at")
    if not at:
        return [None]
    points = [""]
    for key, choices in at.items():
        choices = choices if isinstance(choices, list) else [choices]
        texts = [f"{key}={choice:g}" if isinstance(choice, (int, float)) else f"{key}={choice}" for choice in choices]
        points = [f"{point},{text}" if point else text for point in points for text in texts]
    return points


def simulated(netlists):
    """Which blocks a run simulated extracted, from the first line of each netlist it wrote."""
    files = sorted(Path(netlists).glob("*.spice"))
    if not files:
        raise TableError(f"no netlists in {netlists}")
    extracted = []
    for file in files:
        with open(file) as handle:
            first = handle.readline()
        found = HEADER.match(first)
        if not found:
            raise TableError(f"{file} starts with '{first.strip()[:60]}', which names no cell")
        schematic_file = file.name.endswith(".schematic.spice")
        if found["tool"] and schematic_file:
            raise TableError(f"{file} is named as a schematic but says it was extracted")
        if found["tool"]:
            extracted.append(found["cell"])
    return extracted


def transistors(extracted):
    if not extracted:
        return "transistors, schematic"
    return f"transistors, {' and '.join(extracted)} extracted"


def pending_rows(report_path):
    """Rows that the run's report lists as pending, by name."""
    try:
        report = json.loads(Path(report_path).read_text())
    except OSError as error:
        raise TableError(f"cannot read {report_path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise TableError(f"{report_path}: {error}") from None
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise TableError(f"{report_path} holds no spec check") from None
    return {item["name"] for item in items if item.get("pending")}


def expected(row, corners):
    """The places where the run must have a figure of the row, as read in values.csv."""
    typical = next((corner["name"] for corner in corners if corner.get("process") == "tt"), corners[0]["name"])
    names = row.get("corners") or ([typical] if row.get("samples") else [corner["name"] for corner in corners])
    places = set()
    samples = row.get("samples")
    for name in names:
        for at in at_points(row):
            if not samples:
                places.add((name, None, None, None, at))
            elif row.get("statistic"):
                places.add((name, None, row["statistic"], samples, at))
            else:
                places |= {(name, sample, None, None, at) for sample in range(1, samples + 1)}
    return places


def number(value):
    if value == 0:
        return "0"
    if 1e-3 <= abs(value) < 1e5:
        return f"{value:.4g}"
    return f"{value:.3e}"


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    raise TableError(f"row {row['name']} has no limit")


def cell(entries):
    if not entries:
        return ""
    figures = [entry[4] for entry in entries]
    statistic, count = entries[0][2], entries[0][3]
    if statistic:
        return f"{number(figures[0])} ({statistic}, {count} samples)"
    ats = sorted({entry[6] for entry in entries if entry[6]})
    if entries[0][1] is None and not ats:
        return number(figures[0])
    low, high = min(figures), max(figures)
    spread = number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"
    if ats:
        return f"{spread} (at {', '.join(ats)})"
    return f"{spread} ({len(figures)} samples)"


def title(row):
    about = row.get("about", row["name"])
    return f"{about[0].upper()}{about[1:]} (``{row['name']}``)"


def lines(rows, benches, corners, values, extracted, pending):
    names = {row["name"] for row in rows}
    unknown = sorted(set(values) - names)
    if unknown:
        raise TableError(f"the run has figures of rows that the configuration does not hold: {', '.join(unknown)}")

    corner_names = [corner["name"] for corner in corners]
    table = []
    for row in rows:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        origin = row["origin"] + (", stretch" if row.get("stretch") else "")
        entries = values.get(name, [])
        unit = row.get("unit", "")

        if not entries:
            if name not in pending:
                raise TableError(f"row {name} has no figure in the run and is not pending")
            places = {place[0] for place in expected(row, corners)}
            figures = ["not run" if corner in places else "" for corner in corner_names]
            table.append([title(row), origin, limit(row), *figures, unit,
                          bench, "not run"])
            continue

        places = {place(entry) for entry in entries}
        wanted = expected(row, corners)
        if places != wanted:
            missing = sorted(" ".join(str(part) for part in spot if part is not None) for spot in wanted - places)
            extra = sorted(" ".join(str(part) for part in spot if part is not None) for spot in places - wanted)
            raise TableError(f"row {name}: no figure at {', '.join(missing) or 'none'}; "
                             f"unexpected figures at {', '.join(extra) or 'none'}")
        units = {entry[5] for entry in entries}
        if units != {unit}:
            raise TableError(f"row {name} is in {', '.join(sorted(units))} in the run, and in '{unit}' here")

        configured = benches.get(bench)
        if configured is None:
            raise TableError(f"row {name} has figures, but the configuration has no bench {bench}")
        if "command" in configured:
            if bench not in COMMANDS:
                raise TableError(f"no source is known for the command bench {bench}")
            source = COMMANDS[bench].format(transistors=transistors(extracted))
        else:
            source = transistors(extracted)

        figures = [cell([entry for entry in entries if entry[0] == corner]) for corner in corner_names]
        table.append([title(row), origin, limit(row), *figures, unit, bench, source])
    return [["Row", "Origin", "Limit", *corner_names, "Unit", "Bench", "Source"], *table]


def render(table, run):
    text = [f".. generated by scripts/datasheet_table.py from the run of {run}; do not edit by hand", "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 30 10 9 11 11 11 5 7 14", ""]
    for row in table:
        text.append(f"   * - {row[0]}")
        text += [f"     - {entry}".rstrip() for entry in row[1:]]
    return "\n".join(text) + "\n"


def build(run_folder, config, run, root=ROOT):
    run_folder = Path(run_folder)
    rows, benches, corners = load_config(config, root)
    values = read_values(run_folder / "spec/values.csv")
    extracted = simulated(run_folder / "netlists")
    pending = pending_rows(run_folder / "report.json")
    return render(lines(rows, benches, corners, values, extracted, pending), run)


def main(argv=None):
    options = argparse.ArgumentParser(description="Electrical table of the datasheet from a sign-off run.")
    options.add_argument("folder", type=Path, help="the run's folder, holding spec/values.csv, netlists and report.json")
    options.add_argument("--run", required=True, help="the command and place of the run, for the table's comment")
    options.add_argument("--config", type=Path, default=ROOT / "signoff/hueline.toml")
    options.add_argument("--root", type=Path, default=ROOT, help="the project root, which includes are relative to")
    options.add_argument("-o", "--output", type=Path, default=ROOT / "doc/electrical.rst")
    arguments = options.parse_args(argv)

    try:
        text = build(arguments.folder, arguments.config, arguments.run, arguments.root)
    except TableError as error:
        print(f"datasheet_table.py: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
