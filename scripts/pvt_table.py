#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ROWS = ["corner_3db", "peaking", "atten_100m", "hd3", "noise", "stability_bq1", "stability_bq2"]
CORNER_ROW = "corner_3db"
RC_FIGURE = "rc.rc_ns"
RC_DECK = ROOT / "benches/rc.sp"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
DECIMALS = {"corner_3db": 2, "peaking": 3, "atten_100m": 1, "hd3": 2, "noise": 1, "stability_bq1": 1,
            "stability_bq2": 1}
ACTIVE_TARGET_PCT = 2.0

# rows run again at both ends of the input common-mode range, each in a run folder of its own
COMMON_MODE_ROWS = ["corner_3db", "hd3"]
COMMON_MODE_ENDS = ["0.9", "1.1"]
BEGIN_MARKER = "# rows from here to the end line are written by make pvt: the points exempt by their measured RC product, then every miss"
END_MARKER = "# end of the rows written by make pvt"

TITLE_LINE = re.compile(r"^Circuit: \* run at (?P<process>\w+), (?P<vdd>[\d.]+) v, (?P<temp>-?[\d.]+) c"
                        r"(?:, res (?P<res>\w+), cap (?P<cap>\w+))?\s*$", re.IGNORECASE)
CELL_LINE = re.compile(r"^\* (?P<cell>\w+)(?:, extracted by (?P<tool>\w+))?\s*$")
FIGURE_LINE = re.compile(r"^\s*(?:[A-Za-z_]\w*\.)*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")
FAILURE_LINE = re.compile(
    r"^\s*error\b|traceback \(most recent call last\)|warning from checkvalid|simulation\(s\) aborted"
    r"|\bfailed\b|\bfatal\b", re.IGNORECASE)


class GridError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise GridError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise GridError(f"{path}: {error}") from None


def exempt_key(point):
    return f"pvt_exempt_{point}"


def load_rows(limits_path):
    specs = {spec.get("name"): spec for spec in read_toml(limits_path).get("spec", [])}
    rows = []
    for name in ROWS:
        spec = specs.get(name)
        if spec is None:
            raise GridError(f"{limits_path} has no row {name}")
        if "min" not in spec and "max" not in spec:
            raise GridError(f"row {name} of {limits_path} has neither min nor max")
        if "." not in str(spec.get("figure", "")):
            raise GridError(f"row {name} of {limits_path} has no figure BENCH.NAME")
        rows.append(dict(name=name, base=name, figure=spec["figure"], min=spec.get("min"), max=spec.get("max"),
                         unit=spec.get("unit", ""), about=spec.get("about", name)))
    for name in COMMON_MODE_ROWS:
        base = next(row for row in rows if row["name"] == name)
        for vcm in COMMON_MODE_ENDS:
            rows.append(dict(base, name=f"{name}_vcm_{vcm.replace('.', 'v')}", figure=f"{base['figure']}@vcm_{vcm}",
                             about=f"{base['about']}, input common mode {vcm} V"))
    return rows


def split_figure(figure):
    """(bench, run folder suffix, printed name) of a figure such as hd3.hd3_dbc@vcm_0.9."""
    figure, _, variant = figure.partition("@")
    bench, name = figure.split(".", 1)
    return bench, f"_{variant}" if variant else "", name


def load_points(grid_path):
    points = []
    for corner in read_toml(grid_path).get("corner", []):
        name = corner.get("name")
        res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
        if res != cap:
            raise GridError(f"point {name} moves res ({res}) and cap ({cap}) apart")
        try:
            point = dict(name=name, process=corner["process"], vdda=float(corner["vdd"]),
                         vddd=float(corner["params"]["vddd"]), temp=float(corner["temp"]), passives=res)
        except (KeyError, TypeError, ValueError):
            raise GridError(f"point {name} of {grid_path} lacks process, vdd, temp or params.vddd") from None
        points.append(point)
    if not points:
        raise GridError(f"{grid_path} defines no point")
    return points


def bench_figures(folder):
    """Figures printed by a bench's deck and post script in one run, the failures seen and the corner titles."""
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        return None, [], []
    figures, failures, titles = {}, [], []
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            if FAILURE_LINE.search(line):
                failures.append(f"{log.name}: {line.strip()}")
            title = TITLE_LINE.match(line.strip())
            if title:
                titles.append(title)
            match = FIGURE_LINE.match(line)
            if match:
                figures.setdefault(match["name"], []).append(match["value"])
    return figures, failures, titles


def title_matches(point, title):
    passives = title["res"] or "typ"
    return (title["process"].lower() == point["process"] and math.isclose(float(title["vdd"]), point["vdda"])
            and math.isclose(float(title["temp"]), point["temp"]) and (title["cap"] or "typ") == passives
            and passives == point["passives"])


def netlist(folder):
    """((cell, extracting tool or None), ...) from the header lines of a run's cells.spice."""
    try:
        lines = (folder / "cells.spice").read_text(errors="replace").splitlines()
    except OSError:
        return None
    return tuple((match["cell"], match["tool"]) for match in map(CELL_LINE.match, lines[1:]) if match)


def read_run(run_folder, points, figures):
    """{point: {figure: value}} and the cells' netlist, or GridError naming every point and figure that is
    missing or failed."""
    spec = Path(run_folder) / "spec"
    runs = sorted({split_figure(figure)[:2] for figure in figures})
    values = {point["name"]: {} for point in points}
    netlists = set()
    problems = []
    for point in points:
        for bench, suffix in runs:
            folder = spec / bench / (point["name"] + suffix)
            printed, failures, titles = bench_figures(folder)
            if printed is None:
                problems.append(f"{point['name']}{suffix}: no output of bench {bench} in {folder}")
                continue
            if failures:
                problems.append(f"{point['name']}{suffix}: bench {bench} failed ({failures[0]})")
                continue
            if not titles or not all(title_matches(point, title) for title in titles):
                problems.append(f"{point['name']}{suffix}: bench {bench} ran at another corner or names none in run.log")
                continue
            if bench == split_figure(RC_FIGURE)[0]:
                cells = ()
            else:
                cells = netlist(folder)
                if not cells:
                    problems.append(f"{point['name']}{suffix}: bench {bench} left no cells.spice that names its cells")
                    continue
                netlists.add(cells)
            for figure in figures:
                if split_figure(figure)[:2] != (bench, suffix):
                    continue
                name = split_figure(figure)[2]
                texts = printed.get(name)
                if not texts:
                    problems.append(f"{point['name']}{suffix}: bench {bench} printed no {name}")
                    continue
                try:
                    numbers = {float(text) for text in texts}
                except ValueError:
                    problems.append(f"{point['name']}{suffix}: {figure} = {texts[-1]} is not a number")
                    continue
                if len(numbers) > 1 or not all(math.isfinite(number) for number in numbers):
                    problems.append(f"{point['name']}{suffix}: {figure} reads {', '.join(texts)}")
                    continue
                values[point["name"]][figure] = numbers.pop()
    if problems:
        raise GridError("the grid is incomplete:\n  " + "\n  ".join(problems))
    if len(netlists) != 1:
        raise GridError("the runs simulated different netlists: " + "; ".join(map(describe_netlist, netlists)))
    return values, netlists.pop()


def describe_netlist(cells):
    extracted = [f"{cell} extracted by {tool}" for cell, tool in cells if tool]
    schematic = [cell for cell, tool in cells if not tool]
    parts = [join(extracted)] if extracted else []
    if schematic:
        parts.append(f"{join(schematic)} on {'its schematic' if len(schematic) == 1 else 'their schematics'}")
    return ", and ".join(parts)


def join(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def margin(row, value):
    """Distance inside the row's window; negative outside."""
    edges = []
    if row["min"] is not None:
        edges.append(value - row["min"])
    if row["max"] is not None:
        edges.append(row["max"] - value)
    return min(edges)


def worst(row, values, names):
    """The point of names with the least margin; the first in grid order on a tie."""
    if not names:
        raise GridError(f"no point to judge row {row['name']}")
    return min(names, key=lambda name: margin(row, values[name][row["figure"]]))


def rc_products(values, reference):
    reference_rc = values[reference][RC_FIGURE]
    if reference_rc <= 0:
        raise GridError(f"the reference point's {RC_FIGURE} is {reference_rc}")
    return {name: figures[RC_FIGURE] / reference_rc for name, figures in values.items()}


def predicted_corner(corner_row, values, products, reference, name):
    return values[reference][corner_row["figure"]] / products[name]


def exempt_points(corner_row, values, products, reference):
    """Points whose rc product alone, on the reference point's corner, leaves the corner row's window."""
    exempt = []
    for name in values:
        predicted = predicted_corner(corner_row, values, products, reference, name)
        low = corner_row["min"] is not None and predicted < corner_row["min"]
        high = corner_row["max"] is not None and predicted > corner_row["max"]
        if low or high:
            exempt.append(name)
    return exempt


def misses(rows, values, exempt):
    """(row, point, value) outside a row's window; the corner row leaves its exempt points out."""
    found = []
    for row in rows:
        for name, figures in values.items():
            if row["base"] == CORNER_ROW and name in exempt:
                continue
            if margin(row, figures[row["figure"]]) < 0:
                found.append((row["name"], name, figures[row["figure"]]))
    return found


def active_shares(points, values, corner_figure, products=None):
    """{(vdda, temp, passives): {process: percent against tt}}, on the corner times the RC product if given."""
    groups = {}
    for point in points:
        key = (point["vdda"], point["temp"], point["passives"])
        corner = values[point["name"]][corner_figure] * (products[point["name"]] if products else 1)
        groups.setdefault(key, {})[point["process"]] = corner
    shares = {}
    for key, corners in groups.items():
        if len(corners) == 1:
            continue
        if "tt" not in corners:
            raise GridError(f"group {key} has no tt point")
        shares[key] = {process: 100 * (corner / corners["tt"] - 1)
                       for process, corner in corners.items() if process != "tt"}
    return shares


def worst_group(shares):
    if not shares:
        raise GridError("no group of processes to compare")
    return max(shares, key=lambda key: max(abs(share) for share in shares[key].values()))


def analyse(rows, points, values, reference):
    if reference not in values:
        raise GridError(f"the grid has no reference point {reference}")
    corner_row = next(row for row in rows if row["name"] == CORNER_ROW)
    products = rc_products(values, reference)
    exempt = exempt_points(corner_row, values, products, reference)
    names = [point["name"] for point in points]
    worst_points = {row["name"]: worst(row, values, names) for row in rows}
    held = [name for name in names if name not in exempt]
    worst_held = worst(corner_row, values, held) if held else None
    shares = active_shares(points, values, corner_row["figure"])
    shares_rc = active_shares(points, values, corner_row["figure"], products)
    return dict(products=products, exempt=exempt, worst=worst_points, worst_held=worst_held,
                misses=misses(rows, values, exempt), shares=shares, worst_group=worst_group(shares),
                shares_rc=shares_rc, worst_group_rc=worst_group(shares_rc),
                predicted={name: predicted_corner(corner_row, values, products, reference, name) for name in names})


def exempt_reason(point, product, predicted, measured):
    return (f"corner_3db at {describe(point)}, where the RC product of {product:.3f} alone puts the corner at "
            f"{predicted:.2f} MHz and {measured:.2f} MHz is measured (make pvt, doc/pvt.rst)")


def miss_key(row_name):
    return f"pvt_miss_{row_name}"


def miss_reason(row, found):
    """One pending reason for a row's misses over the grid, worst first."""
    found = sorted(found, key=lambda miss: margin(row, miss[2]))
    worst_name, worst_value = found[0][1], found[0][2]
    others = ", ".join(name for _, name, _ in found[1:])
    points = f"{len(found)} grid point{'s' if len(found) > 1 else ''}"
    if row["base"] == CORNER_ROW:
        points += " that the RC product does not exempt"
    text = f"{row['name']} misses at {points}, worst {with_unit(row, worst_value)} at {worst_name}"
    if others:
        text += f", and at {others}"
    return text + " (make pvt, doc/pvt.rst)"


def pending_block(points, values, result, corner_figure, rows=()):
    lines = [BEGIN_MARKER]
    by_name = {point["name"]: point for point in points}
    for name in result["exempt"]:
        key = exempt_key(name)
        reason = exempt_reason(by_name[name], result["products"][name], result["predicted"][name],
                               values[name][corner_figure])
        lines.append(f"{key:<29} {reason}")
    for row in rows:
        found = [miss for miss in result["misses"] if miss[0] == row["name"]]
        if found:
            lines.append(f"{miss_key(row['name']):<29} {miss_reason(row, found)}")
    lines.append(END_MARKER)
    return lines


def rewrite_pending(text, block):
    lines = text.splitlines()
    begins = [number for number, line in enumerate(lines) if line.strip() == BEGIN_MARKER]
    ends = [number for number, line in enumerate(lines) if line.strip() == END_MARKER]
    if not begins and not ends:
        return "\n".join(lines + block) + "\n"
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise GridError("the pending file holds a broken block of the grid's rows; mend its marker lines")
    return "\n".join(lines[:begins[0]] + block + lines[ends[0] + 1:]) + "\n"


def volts(value):
    return f"{value:.2f}"


def degrees(value):
    return f"{value:g}"


def describe(point):
    return (f"{point['process']}, {volts(point['vdda'])} V, {degrees(point['temp'])} C, "
            f"{point['passives']} passives")


def limit_text(row):
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g} {row['unit']}"
    if row["min"] is not None:
        return f"at least {row['min']:g} {row['unit']}"
    return f"at most {row['max']:g} {row['unit']}"


def formatted(row, value):
    return f"{value:.{DECIMALS.get(row['base'], 3)}f}"


def with_unit(row, value):
    return f"{formatted(row, value)} {row['unit']}"


def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in cells[1:]]
    return lines + [""]


def rc_geometry(deck=RC_DECK):
    """The strip and MIM unit sizes of the rc bench, from its .param line."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise GridError(f"cannot read {deck}: {error.strerror}") from None
    found = dict(re.findall(r"\b(rw|rl|cw|cl)=([\d.]+)", next((line for line in text.splitlines()
                                                            if line.startswith(".param")), "")))
    if set(found) != {"rw", "rl", "cw", "cl"}:
        raise GridError(f"{deck} has no .param line with rw, rl, cw and cl")
    return found


def render(rows, points, values, cells, result, reference, run, circuit, geometry=None):
    geometry = geometry or rc_geometry()
    corner_row = next(row for row in rows if row["name"] == CORNER_ROW)
    by_name = {point["name"]: point for point in points}
    exempt = set(result["exempt"])
    reference_corner = values[reference][corner_row["figure"]]

    text = [f".. generated by scripts/pvt_table.py (make pvt) from the run of {run} on the circuit of commit "
            f"{circuit}; do not edit", "",
            "PVT grid", "========", "",
            "The grid covers every combination of process (tt, ss, ff, sf and fs), VDDA (1.62 V and 1.98 V), "
            "temperature (-40 C, 27 C and 125 C) and passives (typical, high and low res_high_po and "
            "cap_mim_m3_1 together). VDDD sits at the other end of its range from VDDA. The reference point is "
            "tt at 1.8 V on both supplies, 27 C and typical passives. Every figure comes from one run of the "
            f"benches ac, hd3, noise, stability and rc without mismatch, with {describe_netlist(cells)}, on the "
            f"circuit of commit {circuit}. The input common mode is 1.0 V, and ac and hd3 run again at "
            f"{' V and '.join(COMMON_MODE_ENDS)} V, the ends of its range, whose rows carry the suffix _vcm.", "",
            "The RC product of a point is the rc bench's product of one biquad2 R1 strip "
            f"(res_high_po, {geometry['rw']} x {geometry['rl']} um) and one {geometry['cw']} x {geometry['cl']} um "
            "cap_mim_m3_1 unit at that point, over the same product at the reference point.", ""]

    text += ["Worst points", "------------", ""]
    worst_rows = [(row, result["worst"][row["name"]], f"{row['about']} (``{row['name']}``)") for row in rows]
    if result["worst_held"] is not None:
        label = f"{corner_row['about']} (``{corner_row['name']}``), points not exempt"
        worst_rows.append((corner_row, result["worst_held"], label))
    body = []
    for row, name, label in worst_rows:
        value = values[name][row["figure"]]
        body.append([label, limit_text(row), name, with_unit(row, value), with_unit(row, margin(row, value))])
    text += list_table(["Row", "Limit", "Worst point", "Figure", "Margin"], body, [40, 14, 20, 13, 10])

    text += ["Misses", "------", ""]
    if result["misses"]:
        text += ["The table lists every figure outside its row's window. The corner row leaves out its exempt "
                 "points, whose other rows still count.", ""]
        by_row = {row["name"]: row for row in rows}
        body = [[f"``{row}``", name, describe(by_name[name]), with_unit(by_row[row], value),
                 "yes" if name in exempt else "no"] for row, name, value in result["misses"]]
        text += list_table(["Row", "Point", "Conditions", "Figure", "Exempt from the corner"], body,
                           [14, 22, 36, 14, 14])
    else:
        text += ["No row is missed at any point, apart from the corner row at its exempt points.", ""]

    text += ["Exempt points", "-------------", "",
             f"A point is exempt from the corner row where its RC product alone, applied to the reference point's "
             f"corner of {reference_corner:.2f} MHz, puts the corner outside {limit_text(corner_row)}. The predicted "
             "corner is the reference point's corner over the point's RC product. Every other row must still hold "
             "at an exempt point. Each exempt point stands in signoff/pending under its key.", ""]
    if result["exempt"]:
        body = [[name, f"``{exempt_key(name)}``", f"{result['products'][name]:.3f}", f"{result['predicted'][name]:.2f}",
                 f"{values[name][corner_row['figure']]:.2f}"] for name in result["exempt"]]
        text += list_table(["Point", "Pending key", "RC product", "Predicted (MHz)", "Measured (MHz)"], body,
                           [22, 30, 14, 16, 16])
    else:
        text += ["No point is exempt.", ""]

    text += ["Active share of the corner", "--------------------------", "",
             "Within each group of one VDDA, temperature and passives corner, the corner at each process is given "
             f"against the tt point of the group, in percent. The target is within +-{ACTIVE_TARGET_PCT:g}%. "
             "Note that the kit ties the poly CD of res_high_po to the transistors' corner (the strip is wider at "
             "ss and narrower at ff), so the RC product also moves with the process. The second set of columns "
             "divides that out by comparing the corner times the point's RC product.", ""]
    others = [process for process in PROCESSES if process != "tt"]
    body = []
    for key in result["shares"]:
        vdda, temp, passives = key
        cells = [volts(vdda), degrees(temp), passives]
        for shares in (result["shares"], result["shares_rc"]):
            cells += [f"{shares[key][process]:+.2f}" if process in shares[key] else "" for process in others]
        body.append(cells)
    header = ["VDDA (V)", "Temp. (C)", "Passives"] + [f"{process} (%)" for process in others]
    header += [f"{process} at equal RC (%)" for process in others]
    text += list_table(header, body)
    for shares, group_key, view in ((result["shares"], result["worst_group"], "By the corner itself"),
                                    (result["shares_rc"], result["worst_group_rc"], "With the RC product divided out")):
        vdda, temp, passives = group_key
        group = shares[group_key]
        process = max(group, key=lambda item: abs(group[item]))
        outside = [key for key in shares if max(abs(share) for share in shares[key].values()) > ACTIVE_TARGET_PCT]
        text += [f"{view}, the worst group is {volts(vdda)} V, {degrees(temp)} C and {passives} passives, where "
                 f"{process} transistors move the corner by {group[process]:+.2f}%. {len(outside)} of {len(shares)} "
                 f"groups leave +-{ACTIVE_TARGET_PCT:g}%.", ""]

    text += ["Every point", "-----------", ""]
    header = ["Point", "Process", "VDDA (V)", "VDDD (V)", "Temp. (C)", "Passives", "RC product"]
    header += [f"``{row['name']}`` ({row['unit']})" for row in rows]
    body = []
    for point in points:
        figures = values[point["name"]]
        name = point["name"] + (" (exempt)" if point["name"] in exempt else "")
        cells = [name, point["process"], volts(point["vdda"]), volts(point["vddd"]), degrees(point["temp"]),
                 point["passives"], f"{result['products'][point['name']]:.3f}"]
        cells += [formatted(row, figures[row["figure"]]) for row in rows]
        body.append(cells)
    text += list_table(header, body)
    return "\n".join(text).rstrip("\n") + "\n"


def circuit_commit(root=ROOT):
    paths = ["cells", "layout", "rtl"]
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *paths], cwd=root, check=True,
                                capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=root, check=True,
                               capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise GridError(f"cannot read the circuit's commit from git: {error}") from None
    if not commit:
        raise GridError("git names no commit of cells, layout and rtl")
    return commit + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the --out folder of the grid's signoff sim")
    parser.add_argument("--grid", default=str(ROOT / "pvt/grid.toml"))
    parser.add_argument("--limits", default=str(ROOT / "signoff/hueline.limits.toml"))
    parser.add_argument("--reference", default="reference")
    parser.add_argument("--run", dest="command", required=True, help="the command that made the run")
    parser.add_argument("--circuit", help="commit of the circuit; read from git by default")
    parser.add_argument("--pending", help="pending file whose grid block is rewritten")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)

    try:
        rows = load_rows(arguments.limits)
        points = load_points(arguments.grid)
        figures = [row["figure"] for row in rows] + [RC_FIGURE]
        values, cells = read_run(arguments.run, points, figures)
        result = analyse(rows, points, values, arguments.reference)
        circuit = arguments.circuit or circuit_commit()
        document = render(rows, points, values, cells, result, arguments.reference, arguments.command, circuit)
        pending = None
        if arguments.pending:
            corner_figure = next(row["figure"] for row in rows if row["name"] == CORNER_ROW)
            block = pending_block(points, values, result, corner_figure, rows)
            try:
                pending = rewrite_pending(Path(arguments.pending).read_text(), block)
            except OSError as error:
                raise GridError(f"cannot read {arguments.pending}: {error.strerror}") from None
    except GridError as error:
        print(f"pvt_table: {error}", file=sys.stderr)
        return 1

    Path(arguments.output).write_text(document)
    if pending is not None:
        Path(arguments.pending).write_text(pending)
    for row, name, value in result["misses"]:
        print(f"miss: {row} at {name}: {value:.4g}")
    print(f"{len(result['exempt'])} exempt points, {len(result['misses'])} misses; wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
