"""SystemVerilog model of the loop: parameter include, input samples, Icarus or Verilator, SNDR."""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import plots, spectrum
from .characterise import QUANTIZER_FULL_SCALE
from .table import MeasurementError, children_seconds
from .wake import FULL_SCALE

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model"
SOURCES = [MODEL / name for name in ("feedback_dac.sv", "active_integrator.sv", "passive_integrator.sv",
                                     "gain_stage.sv", "quantizer.sv", "bealoop_model.sv", "bealoop_model_tb.sv")]
SOURCES.append(ROOT / "rtl" / "wake_sequencer.sv")
TOP = "bealoop_model_tb"
SIMULATORS = ("icarus", "verilator")

UNITS = 7
COUNTS = 8
MAX_CHARGE_LEVELS = 8
# stands for an ideal OTA where the parameter file gives null
IDEAL = 1.0e30

# From PD falling just before an edge to the first code of the window: two synchroniser flops,
# three cycles of reset, and VALID three codes later. The model reads it from VALID anyway.
PD_RELEASE_CYCLE = 4
PD_PHASE_NS = -1.0
TONE_SAMPLES = 32768
# 113 is prime and puts the third harmonic at 53 kHz, inside the band
TONE_BIN = 113
TONE_LEVEL_DBFS = -6.0

# Mismatch sigmas used by the seed sweep where the parameter file has none: MIM units of 400 fF
# (7 x 400 fF, 200 um^2) and 86 fF, with the kit's area coefficient of 4.7e-3 um, and a
# comparator offset referred to G's output.
DEFAULT_SIGMAS = {"unit": 4.7e-3 / math.sqrt(200.0), "unit_b": 4.7e-3 / math.sqrt(43.0), "comparator_offset_v": 5e-3}


# Parameter file

def _number(value, name, allow_none=False):
    if value is None and allow_none:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"model parameter {name} is {value!r}, not a finite number")
    return float(value)


def _vector(values, name, length=UNITS):
    if values is None:
        return [0.0] * length
    if not isinstance(values, list) or len(values) != length:
        raise MeasurementError(f"model parameter {name} must be a list of {length} numbers")
    return [_number(value, f"{name}[{index}]") for index, value in enumerate(values)]


def nominal_params():
    """The architecture's loop with ideal blocks, no errors and no noise."""
    zeros = [0.0] * UNITS
    return {
        "corner": "nominal", "source": "nominal", "trim_code": 3,
        "int1": {"a": 0.3, "ota_gain": None, "ota_gbw_hz": None, "ota_slew_v_per_us": None,
                 "feedback_factor": 0.7, "settle_time_ns": 87.0, "charge_levels_fs": [0.0],
                 "charge_counts": [0, 7], "charge_error_fs": [[0.0, 0.0]], "unit_errors": zeros},
        "int2": {"alpha": 0.18, "b": 0.6, "pole": 1.0, "unit_errors_b": zeros},
        "gain": {"g": 9.3, "offset_v": 0.0},
        "quantizer": {"full_scale_v": QUANTIZER_FULL_SCALE, "offsets_v": zeros},
        "noise": {"input_rms_fs": 0.0, "estimate": "none", "terms": {}},
        "seeds": {"mismatch": 0, "noise": 1},
    }


def load_params(path):
    """The parameter file as a dict, checked."""
    try:
        params = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasurementError(f"can't read model parameters {path}: {error}") from None
    check_params(params)
    return params


def check_params(params):
    try:
        int1, int2, gain, quantizer = params["int1"], params["int2"], params["gain"], params["quantizer"]
        _number(int1["a"], "int1.a")
        for name in ("ota_gain", "ota_gbw_hz", "ota_slew_v_per_us"):
            value = _number(int1.get(name), f"int1.{name}", allow_none=True)
            if value is not None and value <= 0:
                raise MeasurementError(f"model parameter int1.{name} must be positive")
        _number(int1.get("feedback_factor", 1.0), "int1.feedback_factor")
        _number(int1.get("settle_time_ns", 87.0), "int1.settle_time_ns")
        _vector(int1.get("unit_errors"), "int1.unit_errors")
        charge_table(int1)
        for name in ("alpha", "b", "pole"):
            _number(int2[name], f"int2.{name}")
        _vector(int2.get("unit_errors_b"), "int2.unit_errors_b")
        _number(gain["g"], "gain.g")
        _number(gain.get("offset_v", 0.0), "gain.offset_v")
        _number(gain.get("offset_systematic_v", 0.0), "gain.offset_systematic_v")
        _number(quantizer.get("full_scale_v", QUANTIZER_FULL_SCALE), "quantizer.full_scale_v")
        _vector(quantizer.get("offsets_v"), "quantizer.offsets_v")
        _number(params.get("noise", {}).get("input_rms_fs", 0.0), "noise.input_rms_fs")
    except (KeyError, TypeError, AttributeError) as error:
        raise MeasurementError(f"model parameters lack {error}") from None


def charge_table(int1):
    """Charge error at each level and at every count 0..7, linear in the count between and past
    the counts that were simulated."""
    table = int1.get("charge_error_fs")
    if table is None:
        return [0.0], [[0.0] * COUNTS]
    levels = _vector(int1.get("charge_levels_fs"), "int1.charge_levels_fs", len(int1.get("charge_levels_fs") or []))
    counts = _vector(int1.get("charge_counts"), "int1.charge_counts", len(int1.get("charge_counts") or []))
    if not 1 <= len(levels) <= MAX_CHARGE_LEVELS or len(counts) < 1:
        raise MeasurementError(f"int1.charge_error_fs needs 1 to {MAX_CHARGE_LEVELS} levels and at least one count")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])) or \
            any(later <= earlier for earlier, later in zip(counts, counts[1:])):
        raise MeasurementError("int1.charge_levels_fs and int1.charge_counts must rise")
    if not isinstance(table, list) or len(table) != len(levels):
        raise MeasurementError("int1.charge_error_fs must have one row a level")
    expanded = []
    for index, row in enumerate(table):
        row = _vector(row, f"int1.charge_error_fs[{index}]", len(counts))
        if len(counts) == 1:
            expanded.append([row[0]] * COUNTS)
            continue
        line = []
        for count in range(COUNTS):
            segment = min(max(int(np.searchsorted(counts, count)) - 1, 0), len(counts) - 2)
            x0, x1 = counts[segment], counts[segment + 1]
            line.append(row[segment] + (count - x0) * (row[segment + 1] - row[segment]) / (x1 - x0))
        expanded.append(line)
    return levels, expanded


def _real(value):
    return repr(float(value))


def _packed(values, width):
    """Reals as one packed vector of IEEE-754 words, element 0 in the lowest word."""
    words = [np.float64(value).view(np.uint64) for value in values]
    words += [np.uint64(0)] * (width - len(words))
    return f"{64 * width}'h" + "".join(f"{int(word):016x}" for word in reversed(words))


def include_text(params, cycles, release_cycle, release_phase_ns):
    """model_params.svh for the testbench."""
    int1, int2, gain, quantizer = params["int1"], params["int2"], params["gain"], params["quantizer"]
    levels, errors = charge_table(int1)

    def ideal_or(name):
        value = int1.get(name)
        return IDEAL if value is None else value

    reals = {
        "RELEASE_PHASE_NS": release_phase_ns,
        "A": int1["a"],
        "OTA_GAIN": ideal_or("ota_gain"),
        "OTA_GBW_HZ": ideal_or("ota_gbw_hz"),
        "OTA_SLEW_V_PER_US": ideal_or("ota_slew_v_per_us"),
        "FEEDBACK_FACTOR": int1.get("feedback_factor", 1.0),
        "SETTLE_TIME_NS": int1.get("settle_time_ns", 87.0),
        "ALPHA": int2["alpha"],
        "B": int2["b"],
        "POLE": int2["pole"],
        "G": gain["g"],
        "G_OFFSET_V": gain.get("offset_v", 0.0) + gain.get("offset_systematic_v", 0.0),
        "QUANTIZER_FULL_SCALE_V": quantizer.get("full_scale_v", QUANTIZER_FULL_SCALE),
    }
    packed = {
        "UNIT_ERRORS": _packed(_vector(int1.get("unit_errors"), "int1.unit_errors"), UNITS),
        "CHARGE_LEVELS": _packed(levels, MAX_CHARGE_LEVELS),
        "CHARGE_ERRORS": _packed([value for row in errors for value in row], MAX_CHARGE_LEVELS * COUNTS),
        "UNIT_ERRORS_B": _packed(_vector(int2.get("unit_errors_b"), "int2.unit_errors_b"), UNITS),
        "COMPARATOR_OFFSETS_V": _packed(_vector(quantizer.get("offsets_v"), "quantizer.offsets_v"), UNITS),
    }
    lines = [f"// {params.get('corner', '?')}, {params.get('source', '?')}, trim code {params.get('trim_code', '?')}",
             f"localparam int CYCLES = {int(cycles)};",
             f"localparam int RELEASE_CYCLE = {int(release_cycle)};",
             f"localparam int CHARGE_LEVEL_COUNT = {len(levels)};"]
    lines += [f"localparam real {name} = {_real(value)};" for name, value in reals.items()]
    lines += [f"localparam logic [{value.split(chr(39))[0]}-1:0] {name} = {value};" for name, value in packed.items()]
    return "\n".join(lines) + "\n"


# Input samples

def tone(cycles, level_dbfs=TONE_LEVEL_DBFS, tone_bin=TONE_BIN, length=TONE_SAMPLES):
    """A tone of tone_bin periods in length samples, so coherent in any length consecutive cycles."""
    amplitude = 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(cycles) / length)


def with_noise(samples, params, rms=None, seed=None):
    """samples plus seeded white noise of the parameter file's input-referred rms."""
    noise = params.get("noise", {})
    rms = noise.get("input_rms_fs", 0.0) if rms is None else rms
    seed = params.get("seeds", {}).get("noise", 1) if seed is None else seed
    samples = np.asarray(samples, dtype=float)
    if not rms:
        return samples.copy()
    return samples + np.random.default_rng(seed).normal(0.0, rms, samples.size)


def write_samples(path, samples):
    words = np.asarray(samples, dtype=np.float64).view(np.uint64)
    Path(path).write_text("".join(f"{int(word):016x}\n" for word in words))


# Simulation

def _run(command, folder, log):
    before = children_seconds()
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    seconds = children_seconds() - before
    with open(log, "a") as handle:
        handle.write("$ " + " ".join(map(str, command)) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"{Path(command[0]).name} exited {done.returncode}; see {log}")
    return seconds


def build(folder, simulator):
    """Compile the model against folder/model_params.svh; the command that runs it, and CPU seconds."""
    log = folder / f"{simulator}.log"
    log.write_text("")
    sources = [str(path) for path in SOURCES]
    if simulator == "icarus":
        binary = folder / "model.vvp"
        seconds = _run(["iverilog", "-g2012", "-I", str(folder), "-s", TOP, "-o", str(binary)] + sources, folder, log)
        return ["vvp", "-n", str(binary)], seconds, log
    if simulator == "verilator":
        objects = folder / "verilator"
        if objects.exists():
            shutil.rmtree(objects)
        # Verilator's default C++ flags, never -march=native (gcc 12.2 miscompiles under it)
        seconds = _run(["verilator", "--binary", "-j", "1", "--quiet", "--timescale", "1ns/1ps", "-Wno-WIDTHTRUNC", "-Wno-WIDTHEXPAND",
                        "--top-module", TOP, "-I" + str(folder), "-Mdir", str(objects), "-o", "model"] + sources,
                       folder, log)
        return [str(objects / "model")], seconds, log
    raise MeasurementError(f"unknown simulator {simulator!r}, expected one of {', '.join(SIMULATORS)}")


def read_output(path, cycles):
    """The model's per-cycle lines as arrays: cycle, rst, valid, count, y1, y2."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: the model wrote no output")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if len(words) != 6:
            raise MeasurementError(f"{path}:{number}: {len(words)} columns, expected 6")
        try:
            cycle, rst, valid, count = (int(word) for word in words[:4])
            y1, y2 = float(words[4]), float(words[5])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: garbled line: {line.strip()[:80]}") from None
        if cycle != len(rows) or rst not in (0, 1) or valid not in (0, 1) or not 0 <= count <= UNITS:
            raise MeasurementError(f"{path}:{number}: out of sequence or out of range: {line.strip()[:80]}")
        if not (math.isfinite(y1) and math.isfinite(y2)):
            raise MeasurementError(f"{path}:{number}: y1 or y2 is not finite")
        rows.append((cycle, rst, valid, count, y1, y2))
    if len(rows) != cycles:
        raise MeasurementError(f"{path}: {len(rows)} cycles, expected {cycles}")
    data = np.array(rows, dtype=float)
    result = {name: data[:, index].astype(int) for index, name in enumerate(("cycle", "rst", "valid", "count"))}
    result["y1"] = data[:, 4]
    result["y2"] = data[:, 5]
    result["code"] = (2 * result["count"] - UNITS) / UNITS
    return result


def first_valid(result):
    """First cycle with VALID high after the release."""
    high = np.nonzero(result["valid"])[0]
    if high.size == 0:
        raise MeasurementError("VALID never rose in the model run")
    return int(high[0])


def window(result, length):
    """Codes and y1 of the window that starts with VALID, as the wake bench reads them: the code
    latched in the cycle before VALID first, and y1 held before its first and after its last
    integration."""
    first = first_valid(result) - 1
    if first + length >= result["count"].size:
        raise MeasurementError(f"the run holds {result['count'].size - first - 1} cycles after VALID, fewer than {length}")
    return result["code"][first:first + length], result["y1"][first], result["y1"][first + length]


def dc_figures(result, a, length=128):
    """Mean code, window term and m* of the 128-code window."""
    codes, y1_start, y1_end = window(result, length)
    mean_code = float(codes.mean())
    window_term = (y1_end - y1_start) / (a * length)
    return {"mean_code": mean_code, "window_term_pct": window_term * 100, "m_star": mean_code + window_term}


def run_model(params, samples, folder, simulator="icarus", pd_release_cycle=PD_RELEASE_CYCLE,
              pd_phase_ns=PD_PHASE_NS, noise=True):
    """Simulate the model on samples (full-scale units, one a cycle from cycle 0) with PD falling
    pd_phase_ns from the edge of cycle pd_release_cycle. Noise from the parameter file is added
    with its seed unless noise is False. Returns the per-cycle arrays of read_output with the
    input as simulated ("u") and the CPU seconds of compiling and running ("cpu_build_s",
    "cpu_run_s")."""
    check_params(params)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < pd_release_cycle + 8:
        raise MeasurementError(f"{samples.size} samples are too few for a release at cycle {pd_release_cycle}")
    inputs = with_noise(samples, params) if noise else samples.copy()
    if not np.all(np.isfinite(inputs)):
        raise MeasurementError("an input sample is not finite")

    cycles = inputs.size
    (folder / "model_params.svh").write_text(include_text(params, cycles, pd_release_cycle, pd_phase_ns))
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    write_samples(folder / "samples.hex", inputs)
    output = folder / "model.out"
    if output.exists():
        output.unlink()

    command, build_seconds, log = build(folder, simulator)
    run_seconds = _run(command + [f"+samples={folder / 'samples.hex'}", f"+output={output}"], folder, log)
    result = read_output(output, cycles)
    result |= {"u": inputs, "cpu_build_s": build_seconds, "cpu_run_s": run_seconds}
    return result


def tone_run(params, folder, simulator="icarus", level_dbfs=TONE_LEVEL_DBFS, noise=True,
             length=TONE_SAMPLES, tone_bin=TONE_BIN):
    """SNDR figures of a coherent tone, analysed over length codes from the window's first."""
    # VALID comes 8 cycles after the release at most; the rest is spare
    cycles = PD_RELEASE_CYCLE + 16 + length
    samples = tone(cycles, level_dbfs, tone_bin, length)
    result = run_model(params, samples, folder, simulator=simulator, noise=noise)
    codes, _, _ = window(result, length)
    start = first_valid(result) - 1
    figures = spectrum.sndr(codes, tone_bin, length=length)
    k = params["gain"]["g"] * FULL_SCALE / params["quantizer"].get("full_scale_v", QUANTIZER_FULL_SCALE)
    figures |= {
        "y1_peak_fs": float(np.max(np.abs(result["y1"][start:start + length]))),
        "quantizer_input_peak": float(np.max(np.abs(k * result["y2"][start:start + length]))),
        "cpu_s": result["cpu_build_s"] + result["cpu_run_s"],
    }
    return figures, result


# Sweeps

def level_sweep(params, folder, levels, simulator="icarus", noise=True):
    rows = []
    for level in levels:
        try:
            figures, _ = tone_run(params, Path(folder) / f"level_{level:+.0f}", simulator, level, noise)
            rows.append({"level_dbfs": level} | figures)
        except MeasurementError as error:
            rows.append({"level_dbfs": level, "error": str(error)})
    return rows


def mismatch_draw(params, seed, sigmas=None):
    """params with unit errors and comparator offsets drawn for one seed, from sigmas."""
    sigmas = DEFAULT_SIGMAS | (params.get("mismatch_sigmas") or {}) | (sigmas or {})
    rng = np.random.default_rng(seed)
    drawn = json.loads(json.dumps(params))
    drawn["int1"]["unit_errors"] = list(rng.normal(0.0, sigmas["unit"], UNITS))
    drawn["int2"]["unit_errors_b"] = list(rng.normal(0.0, sigmas["unit_b"], UNITS))
    drawn["quantizer"]["offsets_v"] = list(rng.normal(0.0, sigmas["comparator_offset_v"], UNITS))
    drawn.setdefault("seeds", {})["mismatch"] = seed
    return drawn


def seed_sweep(params, folder, seeds, simulator="icarus", noise=True, draws=None):
    """SNDR for each seed; draws(seed) gives that seed's parameters (mismatch_draw by default)."""
    draws = draws or (lambda seed: mismatch_draw(params, seed))
    rows = []
    for seed in seeds:
        try:
            figures, _ = tone_run(draws(seed), Path(folder) / f"seed_{seed}", simulator, noise=noise)
            rows.append({"seed": seed} | figures)
        except MeasurementError as error:
            rows.append({"seed": seed, "error": str(error)})
    return rows


def table(rows, columns):
    lines = ["| " + " | ".join(columns + ["error"]) + " |", "|" + "---|" * (len(columns) + 1)]
    for row in rows:
        cells = [f"{row[name]:.2f}" if isinstance(row.get(name), float) else str(row.get(name, "")) for name in columns]
        lines.append("| " + " | ".join(cells + [row.get("error", "")]) + " |")
    return "\n".join(lines) + "\n"


# Plot

def write_plot(path, xs, ys, xlabel, ylabel, title=None, marker="o"):
    """A small PNG of ys against xs."""
    with plots.figure(path) as axes:
        axes.plot(xs, ys, marker=marker, markersize=3)
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        if title:
            axes.set_title(title, fontsize=9)
        axes.grid(alpha=0.3)


# Command line

def parameters(arguments, folder):
    if arguments.params:
        return load_params(arguments.params)
    if not arguments.header or not arguments.netlist:
        raise MeasurementError("give --params FILE, or --header and --netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
    try:
        from .characterise import characterise
    except ImportError as error:
        raise MeasurementError(f"no block characterisation to take the parameters from ({error}); give --params") from None
    params = characterise(folder, Path(arguments.header).resolve(), Path(arguments.netlist).resolve())
    check_params(params)
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description="SystemVerilog model of the loop: SNDR of a -6 dBFS tone.")
    parser.add_argument("mode", nargs="?", choices=("tone", "level", "seeds"), default="tone")
    parser.add_argument("--params", help="parameter file (JSON) in place of the block characterisation")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    parser.add_argument("--simulator", choices=SIMULATORS, default="icarus")
    parser.add_argument("--level-dbfs", type=float, default=TONE_LEVEL_DBFS)
    parser.add_argument("--no-noise", action="store_true", help="leave the input noise out")
    parser.add_argument("--seeds", type=int, default=100, help="number of mismatch seeds (mode seeds)")
    parser.add_argument("--plot", action="store_true", help="draw the tone's spectrum into spectrum.png (mode tone)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    noise = not arguments.no_noise
    try:
        params = parameters(arguments, folder)
        if arguments.mode == "tone":
            figures, result = tone_run(params, folder, arguments.simulator, arguments.level_dbfs, noise)
            if arguments.plot:
                codes, _, _ = window(result, TONE_SAMPLES)
                spectrum.plot(codes, folder / "spectrum.png",
                              title=f"{params.get('corner', '')} {arguments.level_dbfs:g} dBFS, {figures['sndr_db']:.1f} dB SNDR")
            figures |= {"pole": params["int2"]["pole"], "trim_code": params.get("trim_code", -1),
                        "noise_input_rms_fs": params.get("noise", {}).get("input_rms_fs", 0.0) if noise else 0.0}
            figures |= {name: value for name, value in (params.get("figures") or {}).items()}
            blocks = params.get("cpu_s") or {}
            if blocks:
                figures["cpu_s_blocks"] = sum(blocks.values())
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            return 0
        if arguments.mode == "level":
            levels = [float(level) for level in range(-80, -10, 10)] + [-10.0, -8.0, -6.0, -5.0, -4.0, -3.0, -2.0, -1.0, 0.0]
            rows = level_sweep(params, folder, levels, arguments.simulator, noise)
            text = table(rows, ["level_dbfs", "sndr_db", "snr_db", "thd_db", "quantizer_input_peak"])
            (folder / "level.md").write_text(text)
            write_plot(folder / "level.png", [row["level_dbfs"] for row in rows if "sndr_db" in row],
                       [row["sndr_db"] for row in rows if "sndr_db" in row],
                       "input level (dBFS)", "SNDR in 80 kHz (dB)")
            print(text, end="")
            return 0
        rows = seed_sweep(params, folder, range(1, arguments.seeds + 1), arguments.simulator, noise,
                          draws=seed_draws(params, folder, arguments))
        text = table(rows, ["seed", "sndr_db", "snr_db", "thd_db"])
        (folder / "seeds.md").write_text(text + summary(rows))
        print(text + summary(rows), end="")
        return 0
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


def seed_draws(params, folder, arguments):
    """Draws from the block characterisation where it offers them, else from the sigmas."""
    if arguments.header and arguments.netlist:
        try:
            from .characterise import mismatch_draws
        except ImportError:
            mismatch_draws = None
        if mismatch_draws is not None:
            def draw(seed):
                found = mismatch_draws(folder / f"draws_{seed}", Path(arguments.header).resolve(),
                                       Path(arguments.netlist).resolve(), seed)
                drawn = json.loads(json.dumps(params))
                drawn["int1"]["unit_errors"] = found["unit_errors"]
                drawn["int2"]["unit_errors_b"] = found["unit_errors_b"]
                drawn["gain"]["offset_v"] = found["gain_offset_v"]
                drawn["quantizer"]["offsets_v"] = found["offsets_v"]
                drawn.setdefault("seeds", {})["mismatch"] = seed
                return drawn
            return draw
    return lambda seed: mismatch_draw(params, seed)


def summary(rows):
    values = np.array([row["sndr_db"] for row in rows if "sndr_db" in row])
    failed = sum(1 for row in rows if "error" in row)
    if values.size == 0:
        return f"\nNo seed ran; {failed} failed.\n"
    return (f"\n{values.size} seeds ran, {failed} failed. SNDR median {np.median(values):.2f} dB, "
            f"1st percentile {np.percentile(values, 1):.2f} dB, worst {values.min():.2f} dB, "
            f"best {values.max():.2f} dB, below 70 dB: {int(np.count_nonzero(values < 70))}.\n")


if __name__ == "__main__":
    sys.exit(main())
