#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

# instance paths of hueline_core, inner cells first
BLOCKS = (
    ("xdut.xbq1.xgain.", "gain1"),
    ("xdut.xbq1.xssf.", "ssf_p"),
    ("xdut.xbq1.", "biquad1 passives"),
    ("xdut.xbq2.xgain.", "gain2"),
    ("xdut.xbq2.xssf.", "ssf_n"),
    ("xdut.xbq2.", "biquad2 passives"),
    ("xdut.xpole.", "pole"),
    ("xdut.xbias.", "bias"),
    ("xdut.xmux.", "testmux"),
    ("xdut.", "hueline_core"),
)
BENCH = {"rsp": "source", "rsn": "source", "rload": "load"}
CLASSES = ("channel", "flicker", "parasitic", "resistor")
HEADINGS = {"channel": "MOS channel", "flicker": "MOS flicker", "parasitic": "MOS parasitic R",
            "resistor": "resistors"}

ENTRY = re.compile(r"^(\S+) = (\S+)$")
MOSFET = re.compile(r"^\.m\.(?P<path>.+?)\.m(?:sky130_fd_pr__[np]fet_01v8)(?:\.(?P<source>\w+))?$")
KIT_RESISTOR = re.compile(r"^_r\.(?P<path>.+)\.(?:rbody|rhead)(?:_(?P<source>thermal|1overf))?$")
ELEMENT = re.compile(r"^_(?P<name>[^_.]+)(?:_(?P<source>thermal|1overf))?$")
TOLERANCE = 0.02


class NoiseError(Exception):
    pass


def read(path):
    """{name: volts rms} of the output entries that ngspice's 'print all' wrote from the noise2 plot."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        found = ENTRY.match(line.strip())
        if not found:
            raise NoiseError(f"{path} line {number}: cannot read '{line.strip()[:60]}'")
        if not found[1].startswith("onoise"):
            continue
        try:
            value = float(found[2])
        except ValueError:
            raise NoiseError(f"{path} line {number}: not a number in '{line.strip()[:60]}'") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path} line {number}: {found[1]} is {found[2]}")
        values[found[1]] = value
    if "onoise_total" not in values:
        raise NoiseError(f"{path} holds no onoise_total")
    return values


def block_of(path):
    for prefix, block in BLOCKS:
        if (path + ".").startswith(prefix):
            return block
    raise NoiseError(f"no block for the instance {path}")


def contributions(values):
    """Noise power in V^2 by (block, class), from the per-source entries, checked against the total."""
    power = {}

    def add(block, kind, volts):
        power[block, kind] = power.get((block, kind), 0.0) + volts ** 2

    for name, volts in values.items():
        if name == "onoise_total":
            continue
        rest = name.removeprefix("onoise_total")
        if rest == name:
            raise NoiseError(f"{name} is no part of onoise_total")
        mosfet, resistor, element = MOSFET.match(rest), KIT_RESISTOR.match(rest), ELEMENT.match(rest)
        if mosfet:
            source = mosfet["source"]
            if source is not None:
                kind = {"id": "channel", "1overf": "flicker"}.get(source, "parasitic")
                add(block_of(mosfet["path"]), kind, volts)
        elif resistor:
            if resistor["source"] is not None:
                add(block_of(resistor["path"]), "resistor", volts)
        elif element:
            if element["source"] is not None:
                add(BENCH.get(element["name"], "bench"), "resistor", volts)
        else:
            raise NoiseError(f"cannot place the entry {name}")

    total = values["onoise_total"]
    summed = math.sqrt(sum(power.values()))
    if total <= 0 or abs(summed - total) > TOLERANCE * total:
        raise NoiseError(f"the entries add up to {summed:.4g} V rms against onoise_total {total:.4g} V rms")
    return power


def by_block(power):
    """{block: volts rms}, largest first."""
    blocks = {}
    for (block, _), value in power.items():
        blocks[block] = blocks.get(block, 0.0) + value
    return {block: math.sqrt(value) for block, value in sorted(blocks.items(), key=lambda item: -item[1])}


def figures(values):
    power = contributions(values)
    found = {f"{block.replace(' ', '_')}_uvrms": 1e6 * volts for block, volts in by_block(power).items()}
    return found | {"total_uvrms": 1e6 * values["onoise_total"]}


def table(label, values):
    power = contributions(values)
    total = values["onoise_total"] ** 2
    rows = [["Block", *(HEADINGS[kind] for kind in CLASSES), "Block total", "Share of power"]]
    for block, volts in by_block(power).items():
        cells = [f"{1e6 * math.sqrt(power.get((block, kind), 0.0)):.0f}" for kind in CLASSES]
        rows.append([block, *cells, f"{1e6 * volts:.0f}", f"{100 * volts ** 2 / total:.1f}%"])
    rows.append(["total", *("" for _ in CLASSES), f"{1e6 * values['onoise_total']:.0f}", "100%"])
    lines = [label, "-" * len(label), "", ".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def render(runs, source):
    parts = [".. generated by scripts/noise_table.py (make noise-table), do not edit", "",
             "Noise contributions", "===================", "",
             f"Integrated differential output noise from 10 kHz to 100 MHz in uVrms, by block and device class, "
             f"from the .noise summary of the ``noise_table`` bench ({source}). Contributions add in power. "
             "The source is the 200 ohm per side of the bench and the load its 2 kohm.", ""]
    for label, path in runs:
        parts.append(table(label, read(path)))
    return "\n".join(parts)


def main(argv=None):
    options = argparse.ArgumentParser(description="Output noise of hueline by block and device class.")
    commands = options.add_subparsers(dest="command", required=True)
    group = commands.add_parser("group", help="print each block's contribution as figures")
    group.add_argument("file", type=Path)
    table_command = commands.add_parser("render", help="write the reStructuredText table")
    table_command.add_argument("runs", nargs="+", help="LABEL=FILE, one per corner")
    table_command.add_argument("--source", required=True, help="what the runs simulated, for the text")
    table_command.add_argument("-o", "--output", type=Path, required=True)
    arguments = options.parse_args(argv)

    try:
        if arguments.command == "group":
            for name, value in figures(read(arguments.file)).items():
                print(f"{name} = {value:.6g}")
        else:
            runs = []
            for run in arguments.runs:
                label, separator, path = run.partition("=")
                if not separator or not label or not path:
                    raise NoiseError(f"'{run}' is not LABEL=FILE")
                runs.append((label, path))
            arguments.output.write_text(render(runs, arguments.source))
    except NoiseError as error:
        print(f"noise_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
