#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", re.M)
VIOLATION = re.compile(r"^violation type:", re.M)
SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.M)


class ReportError(Exception):
    pass


def antenna(text):
    found = ANTENNA.findall(text)
    if len(found) != 1:
        raise ReportError(f"{len(found)} antenna summaries where one was expected")
    return int(found[0])


def route_drc(text):
    """Violations that the detailed router left; a clean route writes an empty report."""
    count = len(VIOLATION.findall(text))
    if text.strip() and count == 0:
        raise ReportError("the report holds text but no 'violation type' entry")
    return count


def worst_slack(text):
    """The worse of setup and hold, in ns."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise ReportError(f"worst slack {kind} is printed twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise ReportError(f"worst slack {kind} is '{value}'") from None
        if not math.isfinite(found[kind]):
            raise ReportError(f"worst slack {kind} is {value}")
    missing = {"max", "min"} - set(found)
    if missing:
        raise ReportError(f"no worst slack {', '.join(sorted(missing))}")
    return min(found.values())


READERS = {"antenna": antenna, "drc": route_drc, "slack": worst_slack}


def main(argv=None):
    options = argparse.ArgumentParser(description="One figure from a report of the sequencer's flow.")
    options.add_argument("kind", choices=READERS)
    options.add_argument("file", type=Path)
    arguments = options.parse_args(argv)
    try:
        try:
            text = arguments.file.read_text()
        except OSError as error:
            raise ReportError(f"cannot read {arguments.file}: {error.strerror}") from None
        print(READERS[arguments.kind](text))
    except ReportError as error:
        print(f"flow_reports.py {arguments.kind}: {error} in {arguments.file}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
