"""Block simulations that set the parameters of the loop model."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import trim, wake
from .table import MeasurementError, children_seconds, crossings, read_wrdata
from .wake import FULL_SCALE, Y1_HOLD

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "model"
PERIOD = trim.PERIOD
QUANTIZER_FULL_SCALE = 0.4
LEVELS = 7
A_NOMINAL = 0.3
ALPHA = 0.18
B = 0.6
BOLTZMANN = 1.380649e-23
OSR = 32

# first integrator bench
CHARGE_LEVELS = (-0.6, 0.0, 0.6)
CHARGE_COUNTS = (0, 3, 4, 7)
REPEATS = 2
RESET_CYCLES = 2
# D changes early in p1, while the DAC is idle; the input changes in p2, while it is not sampled.
D_AT = 30e-9
VIN_AT = 150e-9

# comparator bench: a staircase through a window about each threshold
STROBE_PERIOD = 20e-9
STROBE_DELAY = 10e-9
READ_IN_STROBE = 18e-9
WINDOW_V = 0.15
STEP_V = 3e-3
SETTLE_STROBES = 3

# seeds: one stream for each bench, all fixed by the seed of the set
SEED_STRIDE = 1000
SEED_COMPARATORS, SEED_UNITS, SEED_GAIN = 1, 2, 3

FAILURE = trim.FAILURE
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
OWN_LEVELS = ("active_integrator", "trim_array")


# decks

def deck(template, header, netlist, mismatch_seed=None):
    """A bench deck with the configuration's models and cells, and our mismatch draws if asked.

    The deck's .lib line becomes the header and the cells; its own .include lines of cells and its
    supply line go, because the header sets the corner's supply and references.
    """
    netlist_text = Path(netlist).read_text().lower()
    lines = []
    for line in Path(template).read_text().splitlines():
        if line.startswith(".lib ") and mismatch_seed is None:
            lines += [f".include {header}", f".include {netlist}"]
        elif line.startswith(".lib "):
            # ngspice keeps the first seed it reads, so the header goes in without its own. The
            # kit's switch is set after the header, which turns it off.
            lines += [kept for kept in Path(header).read_text().splitlines()
                      if not re.match(r"^\.options?\s+seed\s*=", kept, re.IGNORECASE)]
            lines += [".param MC_MM_SWITCH=1", f".option seed={mismatch_seed}", f".include {netlist}"]
        elif line.startswith(".include ../") or line.startswith(".param vdd="):
            continue
        else:
            lines.append(line)
        if line.startswith(".lib "):
            lines += [f".include {ROOT / 'spice' / level}.spice" for level in OWN_LEVELS
                      if f".subckt {level} " not in netlist_text]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    """Run one deck in folder; its log and the CPU seconds of the ngspice process."""
    log, seconds = wake.simulate(Path(folder), name, text)
    failed = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if failed:
        raise MeasurementError(f"ngspice failed on {name}.sp: {failed[0][:160]}")
    return log, seconds


def figures_of(log, names):
    """{name: value} of the 'name = value' lines of a log; every name must be there and finite."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasurementError(f"garbled figure: {line.strip()[:80]}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise MeasurementError(f"{', '.join(bad)} is not finite")
    return found


# OTA

def ota(folder, header, netlist, cpu):
    log, seconds = simulate(folder, "ota_ac", deck(BENCHES / "ota_ac.sp", header, netlist))
    cpu["ota_ac"] = seconds
    result = figures_of(log, ["ota_gain", "ota_gbw_hz", "feedback_factor", "ota_noise_out_v"])
    if result["ota_gain"] <= 1 or not 0 < result["feedback_factor"] < 1:
        raise MeasurementError(f"OTA figures out of range: {result}")
    log, seconds = simulate(folder, "ota_step", deck(BENCHES / "ota_step.sp", header, netlist))
    cpu["ota_step"] = seconds
    result |= figures_of(log, ["ota_slew_v_per_us"])
    return result


# first integrator

def count_level(count):
    return (2 * count - LEVELS) / LEVELS


def counts_in_use(level):
    """The two counts the loop toggles between at a DC input, and one more on each side."""
    low = min(max(int(math.floor((LEVELS * level + LEVELS) / 2)), 0), LEVELS - 1)
    return [count for count in (low - 1, low, low + 1, low + 2) if 0 <= count <= LEVELS]


def schedule(levels, counts, repeats=REPEATS, a=A_NOMINAL):
    """Order of (level, count) steps that keeps y1 near zero, with a first step to warm up.

    Each next step is the remaining pair that brings the ideal y1 closest to zero, so the input
    changes from cycle to cycle as the DAC does in the loop.
    """
    remaining = [(level, count) for level in levels for count in counts for _ in range(repeats)]
    level = levels[0]
    warm = min(range(LEVELS + 1), key=lambda count: abs(level - count_level(count)))
    steps = [(level, warm)]
    y1 = a * (level - count_level(warm))
    while remaining:
        best = min(remaining, key=lambda pair: (round(abs(y1 + a * (pair[0] - count_level(pair[1]))), 12), pair))
        remaining.remove(best)
        steps.append(best)
        y1 += a * (best[0] - count_level(best[1]))
    return steps


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def schedule_sources(steps, vcm, vdd):
    """Sources of the input, D and reset for the steps, one step a cycle after the reset cycles."""
    edge = lambda k: k * PERIOD
    vin = [(0.0, steps[0][0])]
    for k, (level, _) in enumerate(steps[1:], RESET_CYCLES + 1):
        vin += [(edge(k - 1) + VIN_AT, vin[-1][1]), (edge(k - 1) + VIN_AT + 1e-9, level)]
    lines = [f"VINP_SRC inp_src 0 pwl({pwl([(t, vcm + level * FULL_SCALE / 2) for t, level in vin])})",
             f"VINN_SRC inn_src 0 pwl({pwl([(t, vcm - level * FULL_SCALE / 2) for t, level in vin])})"]
    for bit in range(LEVELS):
        high = lambda count: vdd if bit < count else 0.0
        points = [(0.0, high(steps[0][1]))]
        for k, (_, count) in enumerate(steps[1:], RESET_CYCLES + 1):
            points += [(edge(k) + D_AT, points[-1][1]), (edge(k) + D_AT + 1e-9, high(count))]
        lines.append(f"VD{bit} d{bit} 0 pwl({pwl(points)})")
    release = edge(RESET_CYCLES) + 2e-9
    lines.append(f"VRST rst 0 pwl(0 {vdd:g} {release:.6e} {vdd:g} {release + 1e-9:.6e} 0)")
    return "\n".join(lines) + "\n"


def schedule_stop(steps):
    return (RESET_CYCLES + len(steps)) * PERIOD + Y1_HOLD + 5e-9


def steps_of(columns, steps):
    """Per-cycle change of y1 (FS units), with y1 before each step, read at the hold instants."""
    time_ = columns["time"]
    y1 = (columns["y1p"] - columns["y1n"]) / FULL_SCALE
    holds = (RESET_CYCLES + np.arange(len(steps) + 1)) * PERIOD + Y1_HOLD
    if holds[-1] > time_[-1]:
        raise MeasurementError(f"the run ends at {time_[-1]:.4g} s, before the last hold instant {holds[-1]:.4g} s")
    values = np.interp(holds, time_, y1)
    return values[:-1], np.diff(values)


def phase_width(columns, vdd):
    """Width of the last whole p2 pulse in seconds."""
    rises = crossings(columns["time"], columns["p2"], vdd / 2)
    falls = crossings(columns["time"], columns["p2"], vdd / 2, rising=False)
    widths = [fall - rise for rise in rises for fall in falls[falls > rise][:1]]
    if not widths:
        raise MeasurementError("no whole p2 pulse in the run")
    return widths[-1]


def fit_integrator(steps, y1, delta):
    """Effective a, the leak of y1 per cycle and the charge error of each (level, count).

    delta = a (u - v) + leak y1 + e(u, n). The leak comes from the repeats of each pair, which
    start from different y1; a is the slope over all steps once the leak is taken out, with one
    constant; e is then each pair's mean residual, constant included. The warm-up step is left out.
    """
    steps, y1, delta = steps[1:], np.asarray(y1[1:], dtype=float), np.asarray(delta[1:], dtype=float)
    drive = np.array([level - count_level(count) for level, count in steps])
    if len(set(np.round(drive, 9))) < 3:
        raise MeasurementError("fewer than three distinct drives, so a cannot be fitted")
    pairs = sorted(set(steps))
    members = [np.array([step == pair for step in steps]) for pair in pairs]
    spread_y1 = np.concatenate([y1[chosen] - y1[chosen].mean() for chosen in members])
    spread_delta = np.concatenate([delta[chosen] - delta[chosen].mean() for chosen in members])
    weight = float(np.sum(spread_y1 ** 2))
    # repeats from nearly the same y1 say nothing of the leak
    leak = float(np.sum(spread_y1 * spread_delta) / weight) if weight > 1e-3 else 0.0
    held = delta - leak * y1
    (a, _), *_ = np.linalg.lstsq(np.column_stack([drive, np.ones_like(drive)]), held, rcond=None)
    if not 0.05 < a < 1:
        raise MeasurementError(f"fitted a = {a:.4g} is not a charge gain")
    residual = held - a * drive
    levels = sorted({level for level, _ in steps})
    counts = sorted({count for _, count in steps})
    means = {pair: float(residual[chosen].mean()) for pair, chosen in zip(pairs, members)}
    table = [[means.get((level, count)) for count in counts] for level in levels]
    scatter = residual - np.array([means[step] for step in steps])
    return {"a": float(a), "y1_leak_per_cycle": leak, "charge_levels_fs": levels, "charge_counts": counts,
            "charge_error_fs": table, "fit_rms_fs": float(np.sqrt(np.mean(scatter ** 2)))}


def integrator(folder, header, netlist, levels, counts, cpu, repeats=REPEATS, name="integrator"):
    folder = Path(folder)
    vdd, vcm = header_params(header, "vdd", "vcm")
    steps = schedule(levels, counts, repeats)
    (folder / "schedule.inc").write_text(schedule_sources(steps, vcm, vdd))
    text = deck(BENCHES / "integrator.sp", header, netlist)
    text, found = re.subn(r"^\.tran 0\.5n \S+", f".tran 0.5n {schedule_stop(steps):.6e}", text, flags=re.MULTILINE)
    if found != 1:
        raise MeasurementError("the integrator deck has no .tran line to set")
    _, seconds = simulate(folder, name, text)
    cpu[name] = seconds
    columns = read_wrdata(folder / "integrator.dat", ["clk", "y1p", "y1n", "p2"])
    y1, delta = steps_of(columns, steps)
    result = fit_integrator(steps, y1, delta)
    result["settle_time_ns"] = phase_width(columns, vdd) * 1e9
    return result


# gain stage

def gain(folder, header, netlist, cpu, seed=None, name="gain"):
    log, seconds = simulate(folder, name, deck(BENCHES / "gain.sp", header, netlist, mismatch_seed=seed))
    cpu[name] = seconds
    found = figures_of(log, ["g", "out_offset_v"])
    if not 1 < found["g"] < 100:
        raise MeasurementError(f"G = {found['g']:.4g} is not a gain stage's")
    return {"g": found["g"], "offset_v": found["out_offset_v"] / found["g"]}


# second integrator

def poles(folder, header, netlist, cpu, codes=(), search=True):
    """Poles at the codes asked for and, with search, those the trim bench's own search visits."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    text = []

    def work(simulator):
        def pole_at(code):
            for sign in (1, -1):
                text.append(simulator.run(code, sign))
            return trim.pole_of(trim.parse("".join(text)), 1, code)

        found = trim.search(pole_at) if search else {}
        for code in codes:
            if code not in found:
                found[code] = pole_at(code)
        return found

    before = children_seconds()
    found = trim.session(Path(folder), "trim", trim.deck(header, netlist), work)
    cpu["trim"] = children_seconds() - before
    return found


def best_code(found):
    codes = sorted(found)
    if any(found[a] >= found[b] for a, b in zip(codes, codes[1:])):
        raise MeasurementError(f"the pole does not rise with the code: {found}")
    return min(codes, key=lambda code: abs(1 - found[code]))


# mismatch draws

def nominal_thresholds():
    return [(index - 3) * 2 / LEVELS * QUANTIZER_FULL_SCALE for index in range(LEVELS)]


def staircase(window=None, step=None):
    """Offset from the nominal threshold at each strobe, and the strobes of the window."""
    window = WINDOW_V if window is None else window
    step = STEP_V if step is None else step
    count = int(round(2 * window / step))
    values = [-window] * SETTLE_STROBES + [-window + step * j for j in range(count + 1)]
    return np.array(values), range(SETTLE_STROBES, len(values))


def staircase_source(values):
    points = [(0.0, values[0])]
    for j, value in enumerate(values[1:], 1):
        points += [(j * STROBE_PERIOD, points[-1][1]), (j * STROBE_PERIOD + 0.5e-9, value)]
    return f"VRAMP ramp 0 pwl({pwl(points)})\n"


def decisions(columns, strobes, vdd):
    """Each comparator's output after each strobe, as booleans [comparator][strobe]."""
    instants = np.arange(strobes) * STROBE_PERIOD + READ_IN_STROBE
    if instants[-1] > columns["time"][-1]:
        raise MeasurementError("the comparator run ends before its last strobe is read")
    return np.array([np.interp(instants, columns["time"], columns[f"q{bit}"]) > vdd / 2 for bit in range(LEVELS)])


def offsets_of(values, window, outputs):
    """Each comparator's offset: the middle of the step on which it turns high in the window."""
    found = []
    strobes = list(window)
    for index, states in enumerate(outputs):
        states = states[strobes]
        if states[0]:
            raise MeasurementError(f"comparator {index} is high at the bottom of its window")
        if not states[-1]:
            raise MeasurementError(f"comparator {index} stays low through its window")
        first = int(np.argmax(states))
        if not np.all(states[first:]):
            raise MeasurementError(f"comparator {index} falls back within its window")
        strobe = strobes[first]
        found.append(float((values[strobe - 1] + values[strobe]) / 2))
    return found


def comparators(folder, header, netlist, seed, cpu):
    folder = Path(folder)
    vdd, = header_params(header, "vdd")
    values, window = staircase()
    (folder / "staircase.inc").write_text(staircase_source(values))
    text = deck(BENCHES / "comparators.sp", header, netlist, mismatch_seed=seed)
    stop = len(values) * STROBE_PERIOD
    text, found = re.subn(r"^\.tran 0\.1n \S+", f".tran 0.1n {stop:.6e}", text, flags=re.MULTILINE)
    if found != 1:
        raise MeasurementError("the comparator deck has no .tran line to set")
    _, seconds = simulate(folder, "comparators", text)
    cpu["comparators"] = seconds
    columns = read_wrdata(folder / "comparators.dat", ["ramp"] + [f"q{bit}" for bit in range(LEVELS)])
    return offsets_of(values, window, decisions(columns, len(values), vdd))


UNIT = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$", re.IGNORECASE)


def subckt_text(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasurementError(f"no subcircuit {name}")
    return match[0]


def unit_sizes(text, pattern):
    """{(side, bit): (w, l)} of the MIM units with a terminal on a net named pattern (side, bit)."""
    sizes = {}
    for line in text.splitlines():
        match = UNIT.match(line.strip())
        if not match:
            continue
        for net in (match[2], match[3]):
            named = re.fullmatch(pattern, net, re.IGNORECASE)
            if named:
                words = dict(re.findall(r"\b([wl])\s*=\s*([0-9.eE+-]+)", match[4], re.IGNORECASE))
                words = {key.lower(): float(value) for key, value in words.items()}
                if set(words) != {"w", "l"}:
                    raise MeasurementError(f"no w and l on {line.strip()[:80]}")
                sizes[(named[1].lower(), int(named[2]))] = (words["w"], words["l"])
    return sizes


def units_source(groups):
    """A ramp and a capacitance measure for every unit; groups is {name: {(side, bit): (w, l)}}."""
    lines = []
    for group, sizes in groups.items():
        for (side, bit), (w, l) in sorted(sizes.items()):
            node = f"{group}_{side}{bit}"
            lines += [f"V{node} {node} 0 pwl(0 0 1u 1)",
                      f"X{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 W={w:g} L={l:g}",
                      f".meas tran c_{node} find i(v{node}) at=0.5u"]
    return "\n".join(lines) + "\n"


def unit_errors(capacitance, group):
    """Relative error of each differential unit (mean of its two sides) against the group's mean."""
    per_bit = []
    for bit in range(LEVELS):
        sides = [capacitance.get(f"c_{group}_{side}{bit}") for side in ("p", "n")]
        if None in sides:
            raise MeasurementError(f"no capacitance for unit {bit} of {group}")
        per_bit.append(-sum(sides) / 2 / 1e-6)
    per_bit = np.array(per_bit)
    if np.any(per_bit <= 0):
        raise MeasurementError(f"a {group} unit has no capacitance: {per_bit}")
    return [float(value) for value in per_bit / per_bit.mean() - 1]


def units(folder, header, netlist, seed, cpu):
    folder = Path(folder)
    active = subckt_text((ROOT / "spice" / "active_integrator.spice").read_text(), "active_integrator")
    passive = subckt_text(Path(netlist).read_text(), "passive_integrator")
    groups = {"u": unit_sizes(active, r"bot([pn])([0-6])"), "b": unit_sizes(passive, r"cbb([pn])([0-6])")}
    for group, sizes in groups.items():
        if len(sizes) != 2 * LEVELS:
            raise MeasurementError(f"found {len(sizes)} units of group {group}, expected {2 * LEVELS}")
    (folder / "units.inc").write_text(units_source(groups))
    log, seconds = simulate(folder, "units", deck(BENCHES / "units.sp", header, netlist, mismatch_seed=seed))
    cpu["units"] = seconds
    names = [f"c_{group}_{side}{bit}" for group in groups for side in "pn" for bit in range(LEVELS)]
    capacitance = figures_of(log, names)
    for group, sizes in groups.items():
        alike = {}
        for key, size in sizes.items():
            alike.setdefault(size, []).append(capacitance[f"c_{group}_{key[0]}{key[1]}"])
        if all(len(set(values)) == 1 for values in alike.values() if len(values) > 1):
            raise MeasurementError(f"units of one size in group {group} are all equal: the mismatch switch did not take")
    return unit_errors(capacitance, "u"), unit_errors(capacitance, "b"), capacitance


def unit_draws(folder, header, netlist, seed):
    """The DAC unit errors of one seed alone, drawn as mismatch_draws draws them for the model."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu = {}
    errors, errors_b, _ = units(folder, Path(header).resolve(), Path(netlist).resolve(),
                                SEED_STRIDE * seed + SEED_UNITS, cpu)
    return {"seed": seed, "unit_errors": errors, "unit_errors_b": errors_b, "cpu_s": cpu}


def mismatch_draws(folder, header, netlist, seed):
    """Comparator offsets, G's offset and the DAC unit errors of one seed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    cpu = {}
    base = SEED_STRIDE * seed
    offsets = comparators(folder, header, netlist, base + SEED_COMPARATORS, cpu)
    errors, errors_b, capacitance = units(folder, header, netlist, base + SEED_UNITS, cpu)
    g_offset = gain(folder, header, netlist, cpu, seed=base + SEED_GAIN, name="gain_mismatch")["offset_v"]
    first = [capacitance[f"c_u_p{bit}"] for bit in range(3)]
    print(f"mismatch seed {seed}: streams {base + SEED_COMPARATORS}, {base + SEED_UNITS}, {base + SEED_GAIN}; "
          f"first input units {', '.join(f'{-value * 1e9:.4f}' for value in first)} fF; "
          f"comparator offsets {', '.join(f'{value * 1e3:.2f}' for value in offsets)} mV", file=sys.stderr)
    return {"seed": seed, "offsets_v": offsets, "gain_offset_v": g_offset, "unit_errors": errors,
            "unit_errors_b": errors_b, "cpu_s": cpu}


# noise

def noise_terms(temperature_c, cs_f, ota_noise_out_v, feedback_factor):
    """Input-referred rms per sample (FS units) of kT/C and of the OTA's thermal noise.

    kT/C: each side samples kT/Cs in p1 and takes about as much again in p2, so 4 kT/Cs
    differential. OTA: the output noise of the closed p2 loop, referred to its input by the
    feedback factor, is what Cs carries on to Ci at the end of p2, and a Cs/Ci referred to u.
    """
    kt = BOLTZMANN * (temperature_c + 273.15)
    ktc = math.sqrt(4 * kt / cs_f) / FULL_SCALE
    amplifier = feedback_factor * ota_noise_out_v / FULL_SCALE
    return {"ktc": ktc, "ota_thermal": amplifier}


# whole sets

def header_params(header, *names):
    text = Path(header).read_text()
    values = []
    for name in names:
        match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise MeasurementError(f"the header sets no {name}")
        values.append(float(match[1]))
    return values


def header_corner(header):
    first = Path(header).read_text().splitlines()[0]
    match = re.match(r"^\*\s*(\S+)", first)
    temperature = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), re.MULTILINE)
    if not temperature:
        raise MeasurementError("the header sets no temperature")
    return (match[1] if match else "unknown"), float(temperature[1])


def source_of(netlist):
    text = Path(netlist).read_text().lower()
    extracted = [cell for cell in ("ota", "gain_stage", "passive_integrator")
                 if re.search(rf"^\.subckt {cell} .*\n(x\d+ )", text, re.MULTILINE)]
    return "extracted core" if len(extracted) == 3 else "schematic"


def unit_figures(errors, errors_b):
    """Our own figures of the DAC units: the largest error of the input DAC, of DAC-B, and of both."""
    return {
        "dac_unit_error_max_pct": max(abs(value) for value in errors) * 100,
        "dac_b_unit_error_max_pct": max(abs(value) for value in errors_b) * 100,
        "unit_error_max_pct": max(abs(value) for value in errors + errors_b) * 100,
    }


def own_figures(params):
    offsets = params["quantizer"]["offsets_v"]
    nominal = nominal_thresholds()
    relative = [abs(offset / level) * 100 for offset, level in zip(offsets, nominal) if level]
    return {
        "comparator_offset_max_mv": max(abs(value) for value in offsets) * 1e3,
        "threshold_error_max_pct": max(relative),
    } | unit_figures(params["int1"]["unit_errors"], params["int2"]["unit_errors_b"])


def characterise(folder, header, netlist, seed=1, trim_code=None):
    """The whole parameter set of the loop model at the header's corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    corner, temperature = header_corner(header)
    cpu = {}

    amplifier = ota(folder, header, netlist, cpu)
    first = integrator(folder, header, netlist, CHARGE_LEVELS, CHARGE_COUNTS, cpu)
    stage = gain(folder, header, netlist, cpu)
    found = poles(folder, header, netlist, cpu, codes=() if trim_code is None else (trim_code,))
    best = best_code(found)
    code = best if trim_code is None else trim_code
    draws = mismatch_draws(folder, header, netlist, seed)
    cpu |= {f"mismatch_{name}": value for name, value in draws["cpu_s"].items()}

    cs = 7 * 400e-15
    terms = noise_terms(temperature, cs, amplifier["ota_noise_out_v"], amplifier["feedback_factor"])
    params = {
        "corner": corner,
        "source": source_of(netlist),
        "trim_code": code,
        "int1": {
            "a": first["a"],
            "ota_gain": amplifier["ota_gain"],
            "ota_gbw_hz": amplifier["ota_gbw_hz"],
            "ota_slew_v_per_us": amplifier["ota_slew_v_per_us"],
            "feedback_factor": amplifier["feedback_factor"],
            "settle_time_ns": first["settle_time_ns"],
            "charge_levels_fs": first["charge_levels_fs"],
            "charge_counts": first["charge_counts"],
            "charge_error_fs": first["charge_error_fs"],
            "y1_leak_per_cycle": first["y1_leak_per_cycle"],
            "unit_errors": draws["unit_errors"],
        },
        "int2": {
            "alpha": ALPHA, "b": B,
            "pole": found[code],
            "poles_by_code": [found.get(index) for index in trim.CODES],
            "best_code": best,
            "unit_errors_b": draws["unit_errors_b"],
        },
        "gain": {"g": stage["g"], "offset_v": draws["gain_offset_v"], "offset_systematic_v": stage["offset_v"]},
        "quantizer": {"full_scale_v": QUANTIZER_FULL_SCALE, "offsets_v": draws["offsets_v"]},
        "noise": {
            "input_rms_fs": math.sqrt(sum(value ** 2 for value in terms.values())),
            "estimate": (f"estimate: kT/C as 4 kT/Cs differential at {temperature:g} C with Cs = 2.8 pF, and the OTA's "
                         "thermal output noise from .noise of the p2 loop (1 MHz to 10 GHz) times the feedback "
                         "factor; devices are silent in transient, so both are per-sample estimates"),
            "terms": terms,
        },
        "seeds": {"mismatch": seed, "noise": seed},
        "cpu_s": cpu,
    }
    params["figures"] = own_figures(params)
    return params


def characterise_dc(folder, header, netlist, vin_fs, trim_code):
    """Only the figures that move a DC mean: OTA gain, the charge at the counts in use, the pole."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    corner, _ = header_corner(header)
    cpu = {}
    log, seconds = simulate(folder, "ota_ac", deck(BENCHES / "ota_ac.sp", header, netlist))
    cpu["ota_ac"] = seconds
    amplifier = figures_of(log, ["ota_gain", "feedback_factor"])
    first = integrator(folder, header, netlist, (vin_fs,), counts_in_use(vin_fs), cpu, repeats=3)
    found = poles(folder, header, netlist, cpu, codes=(trim_code,), search=False)
    return {
        "corner": corner,
        "source": source_of(netlist),
        "trim_code": trim_code,
        "int1": {"a": first["a"], "ota_gain": amplifier["ota_gain"], "feedback_factor": amplifier["feedback_factor"],
                 "charge_levels_fs": first["charge_levels_fs"], "charge_counts": first["charge_counts"],
                 "charge_error_fs": first["charge_error_fs"], "y1_leak_per_cycle": first["y1_leak_per_cycle"]},
        "int2": {"pole": found[trim_code], "poles_by_code": [found.get(index) for index in trim.CODES]},
        "cpu_s": cpu,
    }


def flatten(value, parts=()):
    """'name = value' pairs of the numbers in a parameter set, with list items by position.

    Names join the keys with underscores, and our own figures keep their bare names.
    """
    if isinstance(value, dict):
        for key, item in value.items():
            yield from flatten(item, parts if key == "figures" and not parts else parts + (str(key),))
    elif isinstance(value, list):
        for index, item in enumerate(value):
            yield from flatten(item, parts + (str(index),))
    elif isinstance(value, (int, float)) and not isinstance(value, bool):
        yield "_".join(parts), value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block simulations that set the loop model's parameters.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--out", help="write the parameter set here as JSON")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--trim-code", type=int)
    parser.add_argument("--dc-vin", type=float, help="only the DC figures at this input (FS units)")
    parser.add_argument("--mismatch-only", action="store_true", help="only the mismatch draws of the seed")
    parser.add_argument("--units-only", action="store_true", help="only the DAC unit errors of the seed")
    arguments = parser.parse_args(argv)
    if not arguments.header or not arguments.netlist:
        print("characterise: give --header and --netlist (or SIGNOFF_HEADER and SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    try:
        if arguments.mismatch_only:
            params = mismatch_draws(arguments.dir, arguments.header, arguments.netlist, arguments.seed)
            params["figures"] = own_figures({"quantizer": {"offsets_v": params["offsets_v"]},
                                             "int1": {"unit_errors": params["unit_errors"]},
                                             "int2": {"unit_errors_b": params["unit_errors_b"]}})
        elif arguments.units_only:
            params = unit_draws(arguments.dir, arguments.header, arguments.netlist, arguments.seed)
            params["figures"] = unit_figures(params["unit_errors"], params["unit_errors_b"])
        elif arguments.dc_vin is not None:
            if arguments.trim_code is None:
                print("characterise: --dc-vin needs --trim-code", file=sys.stderr)
                return 2
            params = characterise_dc(arguments.dir, arguments.header, arguments.netlist, arguments.dc_vin,
                                     arguments.trim_code)
        else:
            params = characterise(arguments.dir, arguments.header, arguments.netlist, arguments.seed,
                                  arguments.trim_code)
    except MeasurementError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    if arguments.out:
        Path(arguments.out).write_text(json.dumps(params, indent=2) + "\n")
    for name, value in flatten(params):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
