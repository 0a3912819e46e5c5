"""CPU minutes from the `times` line of a shell, or summed over ngspice logs."""

import argparse
import re
import sys
from pathlib import Path

CLOCK = re.compile(r"(\d+)m([\d.]+)s")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([\d.eE+-]+)", re.MULTILINE)
# a deck that ends in its own control section reports only what its rusage line asks for
TRANSIENT = re.compile(r"^Transient analysis time = ([\d.eE+-]+)", re.MULTILINE)


def from_times(line):
    """User plus system minutes from bash's `times` line, e.g. '12m3.5s 0m40.1s'."""
    parts = CLOCK.findall(line)
    if len(parts) != 2:
        raise ValueError(f"not a times line: {line!r}")
    return sum(int(minutes) + float(seconds) / 60 for minutes, seconds in parts)


def from_logs(folder):
    """Minutes of every ngspice run under folder: the last analysis time that each log reports."""
    total = 0.0
    found = 0
    for path in Path(folder).rglob("*.log"):
        text = path.read_text(errors="replace")
        times = ANALYSIS.findall(text)
        seconds = float(times[-1]) if times else sum(float(value) for value in TRANSIENT.findall(text))
        if times or TRANSIENT.search(text):
            total += seconds / 60
            found += 1
    if not found:
        raise ValueError(f"no ngspice log with an analysis time under {folder}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("times", nargs="?")
    parser.add_argument("--logs")
    arguments = parser.parse_args(argv)
    try:
        minutes = from_logs(arguments.logs) if arguments.logs else from_times(arguments.times or "")
    except ValueError as error:
        print(f"cpu_minutes: {error}", file=sys.stderr)
        return 1
    print(f"{minutes:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
