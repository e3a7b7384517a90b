import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
sys.path.insert(0, str(ROOT / "benches"))
from measure import column, read_table  # noqa: E402

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(Exception):
    pass


def deck(name, overrides=None, header=None, netlist=None, lines=None, extra=()):
    """A model deck with its includes made absolute, the corner's header and cells last, so that the
    header's parameters win over the defaults in supply.inc."""
    source = lines if lines is not None else (DECKS / f"{name}.sp").read_text().splitlines()
    text = []
    for line in source:
        words = line.split()
        if words and words[0].lower() == ".include":
            text.append(f".include {(DECKS / words[1]).resolve()}")
        elif words and words[0].lower() == ".end":
            continue
        else:
            text.append(line)
    for key, value in (overrides or {}).items():
        text.append(f".param {key}={value:.9g}")
    for path in (header, netlist, *extra):
        if path:
            text.append(f".include {path}")
    text.append(".end")
    return "\n".join(text) + "\n"


def printed(log):
    """Every "name = value" that ngspice printed; an error line voids the run."""
    values = {}
    for line in log.splitlines():
        if re.match(r"^\s*error\b", line, re.IGNORECASE):
            raise SpiceError(f"ngspice: {line.strip()}")
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def run(name, folder, expect, **deck_options):
    """Runs one deck in folder and returns what it printed; each name in expect must be there."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck(name, **deck_options))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice ended with {result.returncode} on {path}")
    values = printed(result.stdout)
    missing = [key for key in expect if key not in values]
    if missing:
        raise SpiceError(f"{path.name} printed no {', '.join(missing)}")
    return values


def curves(path, *pairs):
    """Frequency and one complex curve for each pair of real and imaginary columns of a wrdata file."""
    table = read_table(path)
    freq = next(iter(table.values()))
    return freq, [column(table, real, path) + 1j * column(table, imag, path) for real, imag in pairs]


def curve(path, *names):
    """Frequency and the complex curve of a wrdata file with real and imaginary columns, or one real column."""
    if len(names) == 1:
        table = read_table(path)
        return next(iter(table.values())), column(table, names[0], path)
    freq, (found,) = curves(path, names)
    return freq, found
