"""Tables and plots of the datasheet, from the outputs of signoff run and of the make targets."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from . import plots
from .crossings import load
from .table import MeasurementError, read_wrdata
from .wake import COLUMNS as WAKE_COLUMNS

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
POLE = re.compile(r"^pole_code(\d) = (\S+)\s*$", re.MULTILINE)
BEST = re.compile(r"^best_code = (\S+)\s*$", re.MULTILINE)

# where each bench's figures come from
SOURCES = {
    "wake": "extracted core, whole circuit",
    "pd": "extracted core, whole circuit",
    "trim": "extracted integrator and G",
    "ota_loop": "extracted OTA",
    "ota_settle": "extracted OTA",
    "ota_offset": "extracted OTA",
    "headroom_ota": "extracted OTA",
    "gain_loop": "extracted G",
    "gain_startup": "extracted G with bias, ladder and quantizer",
    "headroom_gain": "extracted G",
    "comparator_threshold": "schematic",
    "switches": "schematic",
    "model": "model, parameters from the extracted core",
    "logic": "RTL",
    "flow": "routed sequencer",
}


def read_values(path):
    """{row: [(where, value)]} from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: not there")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise MeasurementError(f"{path}: header {header}, expected {VALUES_HEADER}")
        values = {}
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields")
            row, where, value = fields[0], " ".join(fields[1].split()), fields[2]
            if value == "":
                continue
            try:
                values.setdefault(row, []).append((where, float(value)))
            except ValueError:
                raise MeasurementError(f"{path}:{number}: value {value!r} is not a number") from None
    return values


def by_corner(entries):
    """{corner: (least, greatest)} of a row's values, the corner being the first word of 'where'."""
    if not entries:
        raise MeasurementError("a row with no values")
    found = {}
    for where, value in entries:
        corner = re.split(r"[\s,]+", where.strip())[0]
        if corner not in CORNERS:
            raise MeasurementError(f"a value at {where!r}, which names no corner")
        least, greatest = found.get(corner, (value, value))
        found[corner] = (min(least, value), max(greatest, value))
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts) or "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def cell(span):
    if span is None:
        return ""
    least, greatest = span
    return f"{least:.4g}" if least == greatest else f"{least:.4g} to {greatest:.4g}"


def characteristics(rows, values):
    """Lines of an RST list-table: one line a row with its figure at each corner, or the range of
    its samples or input levels there."""
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 30 9 9 9 9 12 5 17",
        "",
        "   * - Parameter",
    ] + [f"     - {corner}" for corner in CORNERS] + [
        "     - Limit",
        "     - Unit",
        "     - Source (bench)",
    ]
    for row in rows:
        bench = row["figure"].rpartition(".")[0]
        entries = values.get(row["name"], [])
        found = by_corner(entries) if entries else {}
        cells = [cell(found.get(corner)) for corner in CORNERS] if found else ["not measured", "", "", ""]
        about = row.get("about", row["name"])
        if row.get("statistic") == "3sigma":
            about += f" (mean - 3 sigma to mean + 3 sigma of {row['samples']} mismatch samples)"
        elif row.get("samples"):
            about += f" (every one of {row['samples']} mismatch samples)"
        lines += [f"   * - {about}"] + [f"     - {text}" for text in cells]
        lines += [f"     - {limit_text(row)}", f"     - {row.get('unit', '')}",
                  f"     - {SOURCES.get(bench, 'not stated')} ({bench})"]
    return lines


def read_trim_table(folder):
    """{corner: {code: pole}} and {corner: best code} from the command logs of the all-codes trim runs."""
    poles, best = {}, {}
    for corner in CORNERS:
        path = Path(folder) / "spec" / "trim_table" / corner / "command.log"
        if not path.is_file():
            raise MeasurementError(f"{path}: not there")
        text = path.read_text(errors="replace")
        found = {int(code): float(value) for code, value in POLE.findall(text)}
        if sorted(found) != list(range(8)):
            raise MeasurementError(f"{path}: poles of codes {sorted(found)}, expected 0 to 7")
        match = BEST.search(text)
        if not match:
            raise MeasurementError(f"{path}: no best_code")
        poles[corner], best[corner] = found, int(float(match.group(1)))
    return poles, best


def trim_lines(poles, best):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Code"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for code in range(8):
        lines.append(f"   * - {code}")
        for corner in CORNERS:
            mark = " (best)" if best[corner] == code else ""
            lines.append(f"     - {poles[corner][code]:.4f}{mark}")
    return lines


def plot_trim(poles, best, path):
    with plots.figure(path) as axes:
        for corner in CORNERS:
            codes = sorted(poles[corner])
            axes.plot(codes, [poles[corner][code] for code in codes], marker="o", label=corner)
        axes.axhspan(0.995, 1.005, color="0.9", label="pole within 0.005 of 1")
        axes.axhline(1.0, color="0.4", linewidth=0.8)
        axes.set_xlabel("TRIM[2:0]")
        axes.set_ylabel("second-integrator pole")
        axes.legend(fontsize=7)
        axes.grid(alpha=0.3)


def plot_wake(table, path):
    """VALID, y1 and the thermometer count of a 128-code run, from the PD release."""
    columns = read_wrdata(table, WAKE_COLUMNS)
    time = columns["time"]
    release = columns["par_tpd"][0] * 1e-9
    vdd = float(np.median(columns["v_vdd"]))
    shown = (time >= release - 0.2e-6) & (time <= release + 4e-6)
    microseconds = (time[shown] - release) * 1e6
    count = sum(columns[f"d{bit}"][shown] > vdd / 2 for bit in range(7))
    y1 = columns["y1p"][shown] - columns["y1n"][shown]

    with plots.figure(path, rows=3, height=4.2, sharex=True) as axes:
        axes[0].plot(microseconds, columns["valid"][shown], color="tab:green")
        axes[0].set_ylabel("VALID (V)")
        axes[1].plot(microseconds, y1, color="tab:blue", linewidth=0.8)
        axes[1].set_ylabel("y1 (V)")
        axes[2].step(microseconds, count, where="post", color="tab:red", linewidth=0.8)
        axes[2].set_ylabel("D count")
        axes[2].set_xlabel("time from PD falling (us)")
        for axis in axes:
            axis.axvline(0, color="0.5", linewidth=0.8)
            axis.grid(alpha=0.3)


def markdown_table(path):
    """Header, rows and the text after a pipe table, from a table that the model's sweeps wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: not there")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("|") or not set(lines[1]) <= set("|-: "):
        raise MeasurementError(f"{path}: no table at the top")
    split = lambda line: [cell.strip() for cell in line.strip().strip("|").split("|")]
    header = split(lines[0])
    rows, index = [], 2
    while index < len(lines) and lines[index].startswith("|"):
        row = split(lines[index])
        if len(row) != len(header):
            raise MeasurementError(f"{path}:{index + 1}: {len(row)} cells, expected {len(header)}")
        rows.append(row)
        index += 1
    if not rows:
        raise MeasurementError(f"{path}: the table has no rows")
    return header, rows, " ".join(line.strip() for line in lines[index:] if line.strip())


def rst_table(header, rows, after=""):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + (["", after] if after else [])


def write(path, lines, source):
    text = [f".. Generated by python/bealoop/datasheet.py from {source}; do not edit.", ""] + lines
    Path(path).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables and plots of the datasheet.")
    parser.add_argument("--config", default="signoff/bealoop.toml")
    parser.add_argument("--signoff", help="signoff's output folder of the main configuration")
    parser.add_argument("--trim-table", help="output folder of the all-codes trim runs")
    parser.add_argument("--level", help="SNDR against input level, the table of the model's level sweep")
    parser.add_argument("--seeds", help="SNDR over mismatch seeds, the table of the model's seed sweep")
    parser.add_argument("--out", default="doc/datasheet")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.signoff:
            folder = Path(arguments.signoff)
            rows = load(arguments.config)
            values = read_values(folder / "spec" / "values.csv")
            write(out / "characteristics.rst", characteristics(rows, values), "signoff's values of the main configuration")
            plot_wake(folder / "spec" / "wake" / "tt" / "wake.dat", out / "wake.png")
        if arguments.trim_table:
            poles, best = read_trim_table(arguments.trim_table)
            write(out / "trim_table.rst", trim_lines(poles, best), "the trim bench at all eight codes")
            plot_trim(poles, best, out / "trim.png")
        if arguments.level:
            write(out / "level.rst", rst_table(*markdown_table(arguments.level)), "the model's level sweep at tt")
        if arguments.seeds:
            write(out / "seeds.rst", rst_table(*markdown_table(arguments.seeds)), "the model's seed sweep at tt")
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
