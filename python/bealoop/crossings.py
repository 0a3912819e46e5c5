"""One table of the values and verdicts that signoff sim wrote for each bench at the crossing corners."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from .table import MeasurementError

TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_RULE = "|---" * 8 + "|"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?")
CORNER = re.compile(r"[^\s,]+")


class MissingOutput(MeasurementError):
    """A bench folder or one of its tables is not there."""


def load(path, root=None):
    """The [[spec]] rows of a configuration and of every file that it includes."""
    root = Path.cwd() if root is None else Path(root)
    path = Path(path)
    if not path.is_absolute():
        path = root / path
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    includes = data.get("include", [])
    rows = []
    for include in [includes] if isinstance(includes, str) else includes:
        rows += load(include, root)
    return rows + data.get("spec", [])


def bench_of(row):
    return row.get("figure", "").rpartition(".")[0]


def figure_text(row):
    name = row["figure"].rpartition(".")[2]
    if row.get("samples"):
        statistic = row.get("statistic", "every sample").replace("3sigma", "3 sigma")
        return f"{name} ({statistic} of {row['samples']})"
    return name


def read_table(path):
    """{about: (limit, unit, status)} from a spec/table.md."""
    if not path.is_file():
        raise MissingOutput(f"{path}: not there")
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if lines[:2] != [TABLE_HEADER, TABLE_RULE]:
        raise MeasurementError(f"{path}: not a signoff table, its first lines differ")
    found = {}
    for number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        cells = line[2:-2].split(" | ") if line.startswith("| ") and line.endswith(" |") else []
        if len(cells) != 8:
            raise MeasurementError(f"{path}:{number}: not a line of 8 cells: {line[:80]}")
        about, limit, unit, status = cells[0].replace(r"\|", "|"), cells[1], cells[3], cells[7]
        if not STATUS.fullmatch(status):
            raise MeasurementError(f"{path}:{number}: unknown status {status!r}")
        if about in found:
            raise MeasurementError(f"{path}:{number}: row {about!r} is there twice")
        found[about] = (limit, unit, status)
    return found


def read_values(path, corners):
    """{(row name, corner): [value, ...]} from a spec/values.csv, in the order written."""
    if not path.is_file():
        raise MissingOutput(f"{path}: not there")
    try:
        with open(path, newline="", errors="replace") as stream:
            lines = list(csv.reader(stream, strict=True))
    except (OSError, csv.Error) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise MeasurementError(f"{path}: not a signoff values table, its header differs")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER):
            raise MeasurementError(f"{path}:{number}: {len(line)} columns, expected {len(VALUES_HEADER)}")
        name, where, text = line[:3]
        corner = CORNER.match(where)
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not name or corner is None or not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: no row, corner or finite value: {','.join(line)[:80]}")
        if corner.group() not in corners:
            raise MeasurementError(f"{path}:{number}: a value at {corner.group()}, which is not one of the corners asked for")
        found.setdefault((name, corner.group()), []).append(value)
    return found


def collate(rows, out, corners, benches, without_samples=()):
    """Table rows: bench, figure, limit, a cell for each corner, result, and whether the row fails."""
    table = []
    for bench in benches:
        own = [row for row in rows if bench_of(row) == bench]
        folder = Path(out) / bench / "spec"
        try:
            if not folder.parent.is_dir():
                raise MissingOutput(f"{folder.parent}: no such bench folder")
            verdicts = read_table(folder / "table.md")
            values = read_values(folder / "values.csv", corners)

            # signoff names a row by its about text in table.md and by its name in values.csv
            abouts = [row.get("about") or row.get("name", "") for row in own]
            if len(set(abouts)) < len(abouts):
                raise MeasurementError(f"bench {bench}: two rows share an about text, so table.md can't tell them apart")
            if unknown := set(verdicts) - set(abouts):
                raise MeasurementError(f"{folder / 'table.md'}: no row of bench {bench} is about {min(unknown)!r}")
            if unknown := {name for name, _ in values} - {row.get("name") for row in own}:
                raise MeasurementError(f"{folder / 'values.csv'}: bench {bench} has no row {min(unknown)}")
        except MeasurementError as error:
            print(f"crossings: {error}", file=sys.stderr)
            word = "missing" if isinstance(error, MissingOutput) else "unreadable"
            table += [[bench, figure_text(row), "", *[word] * len(corners), word, True] for row in own]
            continue

        for row, about in zip(own, abouts):
            if about not in verdicts:
                # --samples 0 leaves the mismatch rows out of signoff's tables
                word = "not run" if row.get("samples") and bench in without_samples else "missing"
                table.append([bench, figure_text(row), "", *[word] * len(corners), word, word == "missing"])
                continue
            limit, unit, status = verdicts[about]
            cells = [", ".join(f"{value:.4g}" for value in values.get((row.get("name"), corner), [])) or "missing"
                     for corner in corners]
            failed = "missing" in cells or status.startswith(("missed", "not measured"))
            limit = f"{limit} {unit}" if unit and limit != "no limit" else limit
            result = status.replace(" on the schematic", "")
            table.append([bench, figure_text(row), limit, *cells, result, failed])
    return table


def render(corners, rows):
    """A reStructuredText simple table."""
    header = ["Bench", "Figure", "Limit", *corners, "Result"]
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
    if "" in corners or len(set(corners)) < len(corners) or len(set(arguments.benches)) < len(arguments.benches):
        print("crossings: a corner or bench is named twice, or a corner is empty", file=sys.stderr)
        return 2
    try:
        rows = load(arguments.config)
    except MeasurementError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    if idle := [bench for bench in arguments.benches if not any(bench_of(row) == bench for row in rows)]:
        print(f"crossings: no row reads {', '.join(idle)}", file=sys.stderr)
        return 2

    table = collate(rows, arguments.out, corners, arguments.benches, arguments.without_samples)
    text = render(corners, table)
    print(text, end="")
    if arguments.output:
        Path(arguments.output).write_text(text)
    return 1 if any(row[-1] for row in table) else 0


if __name__ == "__main__":
    sys.exit(main())
