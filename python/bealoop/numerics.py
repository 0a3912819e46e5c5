"""m* of the wake runs at the chosen error control against runs at ten times tighter error control."""

import argparse
import re
import sys
from pathlib import Path

from .table import MeasurementError

LIMIT_PCT = 0.1
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def figures(folder):
    """{variant folder name: {figure: value}} from the wake command logs of one signoff sim run."""
    runs = {}
    for log in sorted(Path(folder).glob("spec/wake/*/command.log")):
        found = {}
        for name, value in FIGURE.findall(log.read_text(errors="replace")):
            try:
                found[name] = float(value)
            except ValueError:
                raise MeasurementError(f"{log}: {name} is not a number: {value}") from None
        if "m_star" not in found:
            raise MeasurementError(f"{log}: no m_star")
        runs[log.parent.name] = found
    if not runs:
        raise MeasurementError(f"{folder}: no wake run")
    return runs


def compare(normal, tight):
    """Rows (variant, m* normal, m* tight, difference in % of full scale, within the limit)."""
    rows = []
    for variant in sorted(set(normal) | set(tight)):
        if variant not in normal or variant not in tight:
            raise MeasurementError(f"variant {variant} ran at one error control only")
        difference = abs(normal[variant]["m_star"] - tight[variant]["m_star"]) * 100
        rows.append((variant, normal[variant]["m_star"], tight[variant]["m_star"], difference, difference < LIMIT_PCT))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("normal", help="out folder of signoff sim at the deck's error control")
    parser.add_argument("tight", help="out folder of the same runs at ten times tighter error control")
    arguments = parser.parse_args(argv)
    try:
        rows = compare(figures(arguments.normal), figures(arguments.tight))
    except MeasurementError as error:
        print(f"numerics: {error}", file=sys.stderr)
        return 1
    print("| Run | m* | m* at 10x tighter | Difference (% FS) | Within 0.1 % |")
    print("|---|---|---|---|---|")
    for variant, normal, tight, difference, within in rows:
        print(f"| {variant} | {normal:.5f} | {tight:.5f} | {difference:.3f} | {'yes' if within else 'no'} |")
    return 0 if all(row[-1] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
