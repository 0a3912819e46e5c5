"""CPU minutes from the `times` line of a shell, or summed over ngspice logs."""

import argparse
import re
import sys
from pathlib import Path

CLOCK = re.compile(r"(\d+)m([\d.]+)s")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([\d.eE+-]+)", re.MULTILINE)
# A deck that ends in its own control section reports only what its rusage line asks for. ngspice
# adds a circuit's figures up over the runs made on it, so the last report of a log holds them all.
TRANSIENT = re.compile(r"^Transient analysis time = ([\d.eE+-]+)", re.MULTILINE)


def from_times(line):
    """User plus system minutes from bash's `times` line, e.g. '12m3.5s 0m40.1s'."""
    parts = CLOCK.findall(line)
    if len(parts) != 2:
        raise ValueError(f"not a times line: {line!r}")
    return sum(int(minutes) + float(seconds) / 60 for minutes, seconds in parts)


def log_minutes(folder):
    """{log path relative to folder: minutes} of every ngspice log, from the last analysis time it reports.

    ngspice's figures are sums over the runs of one circuit, so the last report counts every run.
    """
    minutes = {}
    for path in sorted(Path(folder).rglob("*.log")):
        text = path.read_text(errors="replace")
        times = ANALYSIS.findall(text)
        if times:
            minutes[path.relative_to(folder)] = float(times[-1]) / 60
        elif TRANSIENT.search(text):
            minutes[path.relative_to(folder)] = float(TRANSIENT.findall(text)[-1]) / 60
    if not minutes:
        raise ValueError(f"no ngspice log with an analysis time under {folder}")
    return minutes


def from_logs(folder):
    """Minutes of every ngspice run under folder."""
    return sum(log_minutes(folder).values())


def by_bench(folder):
    """{configuration/bench: minutes}, the bench being the folder under spec/ where there is one."""
    groups = {}
    for path, minutes in log_minutes(folder).items():
        parts = path.parts
        if "spec" in parts[:-1]:
            at = parts.index("spec")
            key = "/".join(parts[:at] + parts[at + 1:at + 2])
        else:
            key = "/".join(parts[:-1][:2]) or "."
        groups[key] = groups.get(key, 0.0) + minutes
    return groups


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("times", nargs="?")
    parser.add_argument("--logs")
    parser.add_argument("--by-bench", action="store_true", help="with --logs, one line per configuration and bench")
    arguments = parser.parse_args(argv)
    try:
        if arguments.logs and arguments.by_bench:
            for key, minutes in sorted(by_bench(arguments.logs).items(), key=lambda item: -item[1]):
                print(f"{minutes:7.1f}  {key}")
            return 0
        minutes = from_logs(arguments.logs) if arguments.logs else from_times(arguments.times or "")
    except ValueError as error:
        print(f"cpu_minutes: {error}", file=sys.stderr)
        return 1
    print(f"{minutes:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
