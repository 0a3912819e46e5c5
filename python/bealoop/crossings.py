"""Table of the row figures that signoff sim left at the crossing corners, against their limits."""

import argparse
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from .table import MeasurementError

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.MULTILINE)
LOGS = ("run.log", "command.log")


def load(path, root=None):
    """A configuration with its includes added in, every [[table]] list joined."""
    root = Path.cwd() if root is None else Path(root)
    path = Path(path)
    if not path.is_absolute():
        path = root / path
    if not path.is_file():
        raise MeasurementError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    includes = data.pop("include", [])
    merged = {}
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load(include, root).items():
            if isinstance(value, list) and key in merged:
                merged[key] = merged[key] + value
            else:
                merged.setdefault(key, value)
    for key, value in data.items():
        if isinstance(value, list) and key in merged:
            merged[key] = merged[key] + value
        else:
            merged[key] = value
    return merged


def printed(log, name):
    """Every value printed as 'name = value' in a run's log, as floats, or a reason for none."""
    values = []
    for found, text in FIGURE.findall(log.read_text(errors="replace")):
        if found != name:
            continue
        try:
            value = float(text)
        except ValueError:
            return f"not a number ({text[:20]})"
        if not math.isfinite(value):
            return f"not a number ({text[:20]})"
        values.append(value)
    return values or "missing"


def run_log(folder):
    for name in LOGS:
        if (folder / name).is_file():
            return folder / name
    return None


def sampled(values, statistic):
    if statistic is None:
        return values
    if len(values) < 2:
        return "too few samples"
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    if statistic == "mean":
        return [mean]
    if statistic == "sigma":
        return [sigma]
    if statistic == "sigma/mean":
        return [sigma / mean] if mean else "mean is zero"
    if statistic == "3sigma":
        return [mean - 3 * sigma, mean + 3 * sigma]
    raise MeasurementError(f"statistic {statistic} is not known here")


def collect(out, row, corner):
    """The values of a row's figure at one corner (a list), or the reason there are none (a string)."""
    bench, name = row["figure"].split(".", 1)
    runs = Path(out) / bench / "spec" / bench
    samples = row.get("samples")
    if not samples:
        log = run_log(runs / corner)
        return printed(log, name) if log else "missing"
    values = []
    for sample in range(1, samples + 1):
        log = run_log(runs / f"{corner}_sample_{sample}")
        if log is None:
            return f"{sample - 1} of {samples} samples"
        found = printed(log, name)
        if isinstance(found, str):
            return f"sample {sample} {found}"
        values += found
    return sampled(values, row.get("statistic"))


def margin(row, value):
    """How far a value is inside the row's limits, negative when outside."""
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return math.inf
    if low is None:
        # a lone max is met by magnitude, so a large negative figure does not pass it
        return high - abs(value)
    if high is None:
        return value - low
    return min(value - low, high - value)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}{unit}"
    elif low is not None:
        text = f"at least {low:g}{unit}"
    elif high is not None:
        text = f"at most {high:g}{unit}"
    else:
        return "reported"
    return f"{text}, stretch" if row.get("stretch") else text


def figure_text(row):
    name = row["figure"].split(".", 1)[1]
    if row.get("samples"):
        statistic = row.get("statistic", "every sample")
        return f"{name} ({statistic.replace('3sigma', '3 sigma')} of {row['samples']})"
    return name


def judge(config, out, corners, benches, without_samples=()):
    """Table rows: bench, figure, limit, a cell for each corner, result, and whether the row fails."""
    rows = []
    specs = [row for row in config.get("spec", []) if row["figure"].split(".", 1)[0] in benches]
    for row in sorted(specs, key=lambda row: list(benches).index(row["figure"].split(".", 1)[0])):
        bench = row["figure"].split(".", 1)[0]
        head = [bench, figure_text(row), limit_text(row)]
        if row.get("samples") and bench in without_samples:
            rows.append(head + ["not run"] * len(corners) + ["not run", False])
            continue
        cells, failed = [], False
        for corner in corners:
            values = collect(out, row, corner)
            if isinstance(values, str):
                cells.append(values)
                failed = True
                continue
            worst = min(values, key=lambda value: margin(row, value))
            if margin(row, worst) < 0:
                cells.append(f"{worst:.4g} fail")
                failed = True
            else:
                cells.append(f"{worst:.4g}")
        if "min" not in row and "max" not in row and not failed:
            result = "reported"
        elif failed:
            result = "fail, stretch" if row.get("stretch") else "fail"
        else:
            result = "pass"
        rows.append(head + cells + [result, failed])
    return rows


def render(corners, rows):
    """A reStructuredText simple table."""
    header = ["Bench", "Figure", "Limit"] + list(corners) + ["Result"]
    lines = [header] + [row[:-1] for row in rows]
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines[1:]:
        text.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    text.append(rule)
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="configuration that signoff sim ran")
    parser.add_argument("out", help="folder holding one signoff sim --out folder a bench, named as the bench")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--without-samples", nargs="*", default=[], help="benches run with --samples 0")
    parser.add_argument("--output", help="also write the table here")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    try:
        config = load(arguments.config)
        rows = judge(config, arguments.out, corners, arguments.benches, arguments.without_samples)
    except MeasurementError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    missing = sorted(set(arguments.benches) - {row[0] for row in rows})
    if missing:
        print(f"crossings: no row reads {', '.join(missing)}", file=sys.stderr)
        return 2

    table = render(corners, rows)
    print(table, end="")
    if arguments.output:
        Path(arguments.output).write_text(table)
    return 1 if any(row[-1] for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
