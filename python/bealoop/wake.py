"""Wake bench: valid time from the latest release, then 128 codes from the earliest one."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .table import MeasurementError, average, children_seconds, crossings, read_wrdata

COLUMNS = ["clk", "valid", "d0", "d1", "d2", "d3", "d4", "d5", "d6", "par_vin", "par_tpd", "y1p", "y1n",
           "i_vdd", "i_refp", "i_refn", "i_cm", "v_vdd", "v_refp", "v_refn", "v_cm"]
WINDOW = 128
LEVELS = 7
A = 0.3
FULL_SCALE = 0.8
# Codes are read in p1, where D holds the code latched at the previous strobe.
SAMPLE_DELAY = 50e-9
# y1 is held from the end of p2 through p1; read it late in p1, where it has settled.
Y1_HOLD = 85e-9
# VALID is a flop output, so it rises within a few ns of the clock edge that sets it.
VALID_AFTER_EDGE = 10e-9

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "wake.sp"
# levels above or inside the listed cells, which the netlist of the configuration leaves out
OWN_LEVELS = ("bealoop", "active_integrator", "trim_array")
# The deck's 128-code run takes its release from pd_phase_ns; its short run, on the same circuit,
# releases PD 1 ns after the edge (the latest release) and stops once VALID passes 1.4 V, above half
# VDD at every corner and below the lowest supply.
EARLIEST = -1.0
# The bench's own input level. The short run (valid_us) and the comparison with the model
# (agreement_pct) are rows at this level only, so the runs at the two more levels, which the typical
# corner alone makes, leave both out.
LEVEL = 0.37
SHORT_RUN = "* The short run on the same circuit"
TRIM = re.compile(r"^\.param trim2=([01]) trim1=([01]) trim0=([01])\s*$", re.MULTILINE)
# the first integrator's figures that the model takes from the blocks for the comparison
MODEL_DC_FIGURES = ("a", "ota_gain", "feedback_factor", "charge_levels_fs", "charge_counts", "charge_error_fs")


def valid_time(columns):
    """Release to the first VALID rise, in seconds, with the time of that rise."""
    time = columns["time"]
    half = float(np.median(columns["v_vdd"])) / 2
    released = columns["par_tpd"][0] * 1e-9
    rises = crossings(time, columns["valid"], half)
    rises = rises[rises > released]
    if rises.size == 0:
        raise MeasurementError("VALID never rose after PD fell")
    return rises[0] - released, rises[0]


def measure_short(columns):
    """valid_us of a run that stops at VALID."""
    delay, _ = valid_time(columns)
    return {"valid_us": delay * 1e6}


def measure(columns, window=WINDOW):
    """Figures of a 128-code run: mean code and its error, the window term, m*, power and bubbles.

    The window term is (y1 at the end - y1 at the start) / (a window), with y1 in units of full
    scale, read at its hold instant before the first and after the last integration of the window.
    m* = mean code + window term has no trajectory in it.
    """
    time = columns["time"]
    half = float(np.median(columns["v_vdd"])) / 2
    vin_fs = float(columns["par_vin"][0])
    delay, valid_at = valid_time(columns)

    edges = crossings(time, columns["clk"], half)
    start = np.nonzero((edges <= valid_at) & (edges > valid_at - VALID_AFTER_EDGE))[0]
    if start.size == 0:
        raise MeasurementError(f"no rising CLK edge within {VALID_AFTER_EDGE * 1e9:g} ns before VALID rose")
    first = start[-1]
    if first < 1:
        raise MeasurementError("no cycle before VALID to read y1 in")
    if first + window >= edges.size:
        raise MeasurementError(f"the run holds {edges.size - first - 1} full cycles after VALID, fewer than {window}")
    samples = edges[first:first + window] + SAMPLE_DELAY
    holds = np.array([edges[first - 1], edges[first + window - 1]]) + Y1_HOLD
    if max(samples[-1], holds[-1]) > time[-1]:
        raise MeasurementError("the run ends before the last code is read")

    bits = np.array([np.interp(samples, time, columns[f"d{bit}"]) > half for bit in range(LEVELS)])
    ones = bits.sum(axis=0)
    thermometer = np.array([[bit < count for bit in range(LEVELS)] for count in ones]).T
    bubbles = int(np.count_nonzero(np.any(bits != thermometer, axis=0)))
    codes = (2 * ones - LEVELS) / LEVELS
    mean_code = float(codes.mean())

    y1 = (np.interp(holds, time, columns["y1p"]) - np.interp(holds, time, columns["y1n"])) / FULL_SCALE
    window_term = float(y1[1] - y1[0]) / (A * window)
    m_star = mean_code + window_term

    begin, end = edges[first], edges[first + window]
    delivered = sum(-columns[f"v_{pin}"] * columns[f"i_{pin}"] for pin in ("vdd", "refp", "refn", "cm"))
    power = average(time, delivered, begin, end)

    return {
        "vin_fs": vin_fs,
        "valid_us_early": delay * 1e6,
        "mean_code": mean_code,
        "mean_error_pct": abs(mean_code - vin_fs) * 100,
        "window_term_pct": window_term * 100,
        "m_star": m_star,
        "m_star_error_pct": abs(m_star - vin_fs) * 100,
        "power_mw": power * 1e3,
        "bubbles": bubbles,
    }


def deck(text, header, netlist, vin_fs, pd_phase_ns, reltol=None, short=True):
    """The wake deck with the configuration's models and cells, set for one release and input,
    with or without the short run after the 128-code run."""
    if not short:
        if text.count(SHORT_RUN) != 1:
            raise MeasurementError(f"the wake deck has {text.count(SHORT_RUN)} short-run sections, expected one")
        start, end = text.index(SHORT_RUN), text.index(".endc", text.index(SHORT_RUN))
        text = text[:start] + text[end:]
    lines = []
    for line in text.splitlines():
        if line.startswith(".lib "):
            lines += [f".include {header}", f".include {netlist}"]
            lines += [f".include {ROOT / 'spice' / level}.spice" for level in OWN_LEVELS]
        elif line.startswith(".include ") or line.startswith(".param vdd="):
            # the header sets the models, the cells and the corner's supply and references
            continue
        else:
            lines.append(line)
    text = "\n".join(lines) + "\n"
    replacements = [(r"^\.param vin_fs=\S+ pd_phase_ns=\S+$", f".param vin_fs={vin_fs:g} pd_phase_ns={pd_phase_ns:g}")]
    if reltol is not None:
        replacements.append((r"reltol=\S+", f"reltol={reltol:g}"))
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise MeasurementError(f"the wake deck has {count} lines matching {pattern!r}, expected one")
    return text


def analysis_seconds(log, runs=2):
    """CPU seconds of the 128-code run and of the short run, from the rusage reports of the log.

    ngspice adds a circuit's figures up over its runs, so the second report holds both runs. A log
    of the 128-code run alone (runs=1) gives None for the short run.
    """
    seconds = [float(value) for value in re.findall(r"^Transient analysis time = ([0-9.eE+-]+)", log, re.MULTILINE)]
    if len(seconds) != runs:
        raise MeasurementError(f"the log reports {len(seconds)} transient analysis times, expected {runs}")
    if runs == 1:
        return seconds[0], None
    if seconds[1] < seconds[0]:
        raise MeasurementError("the second transient analysis time is below the first, so it is not the sum of both runs")
    return seconds[0], seconds[1] - seconds[0]


def simulate(folder, name, text):
    """Run one deck in folder; its log, and the CPU seconds of the ngspice process."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    before = children_seconds()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    process = children_seconds() - before
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited {done.returncode} on {name}.sp; see {folder / (name + '.log')}")
    return log, process


def trim_code(text):
    """The trim code that a wake deck sets."""
    found = TRIM.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"the wake deck has {len(found)} lines setting trim2, trim1 and trim0, expected one")
    high, middle, low = (int(bit) for bit in found[0])
    return 4 * high + 2 * middle + low


def agreement(folder, header, netlist, vin_fs, pd_phase_ns, code, transistors):
    """The model's 128-code window for the same input, trim code, release and window, with the DC
    figures of the blocks at this corner, and its differences from the transistors' figures."""
    from . import model
    from .characterise import characterise_dc, gain

    blocks = characterise_dc(folder / "blocks", header, netlist, vin_fs, code)
    params = model.nominal_params()
    params |= {"corner": blocks["corner"], "source": blocks["source"], "trim_code": code}
    params["int1"] |= {name: blocks["int1"][name] for name in MODEL_DC_FIGURES}
    params["int2"]["pole"] = blocks["int2"]["pole"]
    # G sets the decisions, so the trajectory, though not the mean
    params["gain"] = gain(folder / "blocks", header, netlist, blocks["cpu_s"])
    (folder / "model_dc_params.json").write_text(json.dumps(params, indent=1) + "\n")

    cycles = model.PD_RELEASE_CYCLE + 16 + WINDOW
    result = model.run_model(params, np.full(cycles, vin_fs), folder / "model", pd_phase_ns=pd_phase_ns, noise=False)
    found = model.dc_figures(result, A, WINDOW)
    return {
        "agreement_pct": abs(found["mean_code"] - transistors["mean_code"]) * 100,
        "agreement_m_star_pct": abs(found["m_star"] - transistors["m_star"]) * 100,
        "model_mean_code": found["mean_code"],
        "model_window_term_pct": found["window_term_pct"],
        "model_m_star": found["m_star"],
        "model_pole": params["int2"]["pole"],
        "model_ota_gain": params["int1"]["ota_gain"],
        "model_g": params["gain"]["g"],
        "cpu_s_blocks": sum(blocks["cpu_s"].values()),
        "cpu_s_model": result["cpu_build_s"] + result["cpu_run_s"],
    }


def run(folder, header, netlist, vin_fs, pd_phase_ns, reltol=None):
    text = DECK.read_text()
    full = abs(vin_fs - LEVEL) < 1e-9
    log, process = simulate(folder, "wake", deck(text, header, netlist, vin_fs, pd_phase_ns, reltol=reltol, short=full))
    cpu_long, cpu_short = analysis_seconds(log, runs=2 if full else 1)
    figures = measure_short(read_wrdata(folder / "short.dat", COLUMNS)) if full else {}
    figures |= measure(read_wrdata(folder / "wake.dat", COLUMNS))
    figures |= {"cpu_s_long": cpu_long, "cpu_s_process": process}
    if full:
        figures["cpu_s_short"] = cpu_short
        figures |= agreement(folder, header, netlist, vin_fs, pd_phase_ns, trim_code(text), figures)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake bench: valid time and 128-code mean of the whole circuit.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vin-fs", type=float, default=float(os.environ.get("SIGNOFF_VIN_FS", LEVEL)))
    parser.add_argument("--pd-phase-ns", type=float, default=float(os.environ.get("SIGNOFF_PD_PHASE_NS", EARLIEST)))
    parser.add_argument("--reltol", type=float, default=os.environ.get("BEALOOP_WAKE_RELTOL"),
                        help="override the deck's reltol (also BEALOOP_WAKE_RELTOL, for runs through signoff)")
    parser.add_argument("--table", help="measure this wrdata table of a 128-code run; with --header and --netlist, "
                        "compare it with the model, else simulate nothing")
    arguments = parser.parse_args(argv)
    try:
        if arguments.table:
            figures = measure(read_wrdata(arguments.table, COLUMNS))
            if arguments.header and arguments.netlist:
                folder = Path(arguments.dir)
                folder.mkdir(parents=True, exist_ok=True)
                figures |= agreement(folder, Path(arguments.header).resolve(), Path(arguments.netlist).resolve(),
                                     float(np.round(figures["vin_fs"], 6)), arguments.pd_phase_ns,
                                     trim_code(DECK.read_text()), figures)
        else:
            if not arguments.header or not arguments.netlist:
                print("wake: give --header and --netlist (or SIGNOFF_HEADER and SIGNOFF_NETLIST)", file=sys.stderr)
                return 2
            folder = Path(arguments.dir)
            folder.mkdir(parents=True, exist_ok=True)
            figures = run(folder, Path(arguments.header).resolve(), Path(arguments.netlist).resolve(),
                          arguments.vin_fs, arguments.pd_phase_ns, arguments.reltol)
    except MeasurementError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
