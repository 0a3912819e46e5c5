"""Valid time, 128-code mean and power of the wake bench."""

import argparse
import sys

import numpy as np

from .table import MeasurementError, average, crossings, read_wrdata

COLUMNS = ["clk", "valid", "d0", "d1", "d2", "d3", "d4", "d5", "d6", "par_vin", "par_tpd",
           "i_vdd", "i_refp", "i_refn", "i_cm", "v_vdd", "v_refp", "v_refn", "v_cm"]
WINDOW = 128
LEVELS = 7
# Codes are read in p1, where D holds the code latched at the previous strobe.
SAMPLE_DELAY = 50e-9
# VALID is a flop output, so it rises within a few ns of the clock edge that sets it.
VALID_AFTER_EDGE = 10e-9


def measure(columns, window=WINDOW):
    """Figures of one wake run: valid_us, mean_error_pct, mean_code, power_mw, bubbles."""
    time = columns["time"]
    vdd = float(np.median(columns["v_vdd"]))
    half = vdd / 2
    released = columns["par_tpd"][0] * 1e-9
    vin_fs = float(columns["par_vin"][0])

    rises = crossings(time, columns["valid"], half)
    rises = rises[rises > released]
    if rises.size == 0:
        raise MeasurementError("VALID never rose after PD fell")
    valid_at = rises[0]

    edges = crossings(time, columns["clk"], half)
    start = np.nonzero((edges <= valid_at) & (edges > valid_at - VALID_AFTER_EDGE))[0]
    if start.size == 0:
        raise MeasurementError(f"no rising CLK edge within {VALID_AFTER_EDGE * 1e9:g} ns before VALID rose")
    first = start[-1]
    if first + window >= edges.size:
        raise MeasurementError(f"the run holds {edges.size - first - 1} full cycles after VALID, fewer than {window}")
    samples = edges[first:first + window] + SAMPLE_DELAY
    if samples[-1] > time[-1]:
        raise MeasurementError("the run ends before the last code is read")

    bits = np.array([np.interp(samples, time, columns[f"d{bit}"]) > half for bit in range(LEVELS)])
    ones = bits.sum(axis=0)
    thermometer = np.array([[bit < count for bit in range(LEVELS)] for count in ones]).T
    bubbles = int(np.count_nonzero(np.any(bits != thermometer, axis=0)))
    codes = (2 * ones - LEVELS) / LEVELS
    mean_code = float(codes.mean())

    begin, end = edges[first], edges[first + window]
    delivered = sum(-columns[f"v_{pin}"] * columns[f"i_{pin}"] for pin in ("vdd", "refp", "refn", "cm"))
    power = average(time, delivered, begin, end)

    return {
        "valid_us": (valid_at - released) * 1e6,
        "mean_code": mean_code,
        "mean_error_pct": abs(mean_code - vin_fs) * 100,
        "power_mw": power * 1e3,
        "bubbles": bubbles,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure a wake run from its wrdata table.")
    parser.add_argument("table", nargs="?", default="wake.dat")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(read_wrdata(arguments.table, COLUMNS))
    except MeasurementError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
