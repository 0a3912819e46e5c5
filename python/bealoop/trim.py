"""Pole of the compensated passive integrator and its best trim code.

Each code is simulated twice with y2 starting 10 mV apart; the difference of the two runs
decays as pole^n whatever the DAC and y1 do, because they are the same in both runs. The pole
rises with the code, so a bracketing search finds the best code in two or three codes. The
uncompensated circuit has a deck of its own and runs at the centre code only.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .table import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
CODES = range(8)
CENTRE_CODE = 3
# The pole is the decay over the first cycle. Later cycles find y2 a few mV further from where
# the two runs start, and their ratios follow G's gain curve by up to 5e-4.
CYCLES = 2
PERIOD = 195.3125e-9
# end of p1, where y2 is held and G has settled
SAMPLE_IN_CYCLE = 85e-9
START = 0.010
NOMINAL_STEP = 0.0063

COMMON = """* trim search of the passive integrator, {kind}
.include {header}
.include {netlist}
{trim_array}
.param vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u
.param tclk={period}
.param code={centre} sign=1
.param trim2={{floor(code/4)}} trim1={{floor(code/2) - 2*floor(code/4)}} trim0={{code - 2*floor(code/2)}}

VDD vdd 0 {{vdd}}
VREFP_SRC refp_src 0 {{vrefp}}
RREFP refp_src vrefp 50
VREFN_SRC refn_src 0 {{vrefn}}
RREFN refn_src vrefn 50
VCM_SRC cm_src 0 {{vcm}}
RCM cm_src vcm 50
VCLK clk_src 0 pulse(0 {{vdd}} 0 1n 1n {{tclk/2 - 1n}} {{tclk}})
RCLK clk_src clk 50
VPD pd 0 0
VPDB pdb 0 {{vdd}}
VRST rst 0 0
VRSTB rstb 0 {{vdd}}
VT2 trim2 0 {{trim2*vdd}}
VT1 trim1 0 {{trim1*vdd}}
VT0 trim0 0 {{trim0*vdd}}

* thermometer code +1/7, balanced by y1 = b/7 of full scale so that y2 does not drift
VD0 d0 0 {{vdd}}
VD1 d1 0 {{vdd}}
VD2 d2 0 {{vdd}}
VD3 d3 0 {{vdd}}
VD4 d4 0 0
VD5 d5 0 0
VD6 d6 0 0
VY1P y1p_src 0 {{vcm + 0.6*0.8/7/2}}
VY1N y1n_src 0 {{vcm - 0.6*0.8/7/2}}
RY1P y1p_src y1p 200
RY1N y1n_src y1n 200

XCLK vdd 0 clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb stb clock_generator
XLAD vdd 0 vrefp vcm pd pdb t0 t1 t2 t3 t4 t5 t6 ladder
CWT3 t3 0 30f $ top-level wire estimate
{circuit}
.ic v(y2p)={{vrefp + sign*{start}/2}} v(y2n)={{vrefp - sign*{start}/2}}

* Gear at this tolerance with trtol 1 lands within 1e-5 of the pole at reltol 1e-5. The default
* trtol left it 7e-4 high, and trapezoidal integration at reltol 1e-3 was 0.008 off.
.option klu method=gear reltol=3e-4 trtol=1
.tran 1n {stop} 0 5n
.save v(y2p) v(y2n)
.end
"""

# compensated: Cf fed from G, whose output the comparators load
COMPENSATED = """IREF 0 iref {iref}
RIREF iref 0 10meg
CIREF iref 0 1p
XBIAS vdd 0 iref pd ibota ibg ibq bias
RBIASOTA vdd ibota 40k
XINT2 vdd 0 y1p y1n gop gon t3 vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb
+ d0 d1 d2 d3 d4 d5 d6 trim0 trim1 trim2 y2p y2n passive_integrator
XGAIN vdd 0 y2p y2n gop gon t3 ibg pd pdb gain_stage
XQ vdd 0 gop gon t0 t1 t2 t3 t4 t5 t6 stb ibq pd q0 q1 q2 q3 q4 q5 q6 quantizer
CWGOP gop 0 40f $ top-level wire estimate
CWGON gon 0 40f $ top-level wire estimate
"""

# uncompensated: Cf's G-side inputs on the ladder centre
UNCOMPENSATED = """XINT2 vdd 0 y1p y1n t3 t3 t3 vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb
+ d0 d1 d2 d3 d4 d5 d6 trim0 trim1 trim2 y2p y2n passive_integrator
"""

RUN = """alterparam code = {code}
alterparam sign = {sign}
reset
run
let y2d = v(y2p) - v(y2n)
{measures}
echo {marker}
"""

MARKER = "trim_run_done"
SAMPLE = re.compile(r"^trim_sample comp=(\d+) code=(\d+) sign=(-?1) n=(\d+) y=(\S*)\s*$")
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                     r"no such command|^Undefined parameter|Unable to open input file|failed!|doAnalyses")


def deck(header, netlist, compensated=True):
    stop = (CYCLES - 1) * PERIOD + SAMPLE_IN_CYCLE + 5e-9
    trim_array = "" if ".subckt trim_array" in Path(netlist).read_text().lower() else f".include {ROOT / 'spice' / 'trim_array.spice'}"
    circuit = COMPENSATED if compensated else UNCOMPENSATED
    return COMMON.format(header=header, netlist=netlist, trim_array=trim_array, circuit=circuit,
                         kind="compensated" if compensated else "uncompensated",
                         period=PERIOD, centre=CENTRE_CODE, start=START, stop=f"{stop:.6e}")


def commands(code, sign, compensated=True):
    """Control lines that run one code with one start sign and echo y2 at each cycle."""
    lines = []
    flag = int(compensated)
    for n in range(CYCLES):
        name = f"y{flag}n{n}"
        lines.append(f"meas tran {name} find y2d at={n * PERIOD + SAMPLE_IN_CYCLE:.6e}")
        lines.append(f"echo \"trim_sample comp={flag} code={code} sign={sign} n={n} y=$&{name}\"")
    return RUN.format(code=code, sign=sign, measures="\n".join(lines), marker=MARKER)


def parse(text):
    """{(compensated, code, sign): [y2 at each cycle]} from the simulator's log."""
    found = {}
    for line in text.splitlines():
        match = SAMPLE.match(line.strip())
        if not match:
            continue
        compensated, code, sign, n = (int(match[i]) for i in range(1, 5))
        try:
            value = float(match[5])
        except ValueError:
            raise MeasurementError(f"garbled sample: {line.strip()}") from None
        found.setdefault((compensated, code, sign), {})[n] = value
    runs = {}
    for key, samples in found.items():
        if sorted(samples) != list(range(CYCLES)):
            raise MeasurementError(f"run {key} has samples {sorted(samples)}, expected 0 to {CYCLES - 1}")
        runs[key] = [samples[n] for n in range(CYCLES)]
    return runs


def pole(plus, minus):
    """Pole from two runs: the difference decays geometrically; fit its log over the cycles."""
    difference = np.asarray(plus) - np.asarray(minus)
    if np.any(difference <= 0):
        raise MeasurementError(f"the two runs do not stay apart: {difference}")
    slope = np.polyfit(np.arange(difference.size), np.log(difference), 1)[0]
    return float(np.exp(slope))


def pole_of(runs, compensated, code):
    if (compensated, code, 1) not in runs or (compensated, code, -1) not in runs:
        kind = "compensated" if compensated else "uncompensated"
        raise MeasurementError(f"no pair of {kind} runs for code {code}")
    return pole(runs[(compensated, code, 1)], runs[(compensated, code, -1)])


def search(pole_at, centre=CENTRE_CODE, every=False):
    """Poles of the codes visited in bracketing the pole 1 between two adjacent codes.

    The search starts at the centre code. Each next code is the secant's guess from the two
    nearest poles known (the nominal step while only one is), kept inside the bracket, so most
    corners need two or three codes.
    """
    poles = {}

    def at(code):
        if code not in poles:
            poles[code] = pole_at(code)
        return poles[code]

    if every:
        for code in CODES:
            at(code)
    at(centre)
    for _ in CODES:
        below = max((code for code, value in poles.items() if value < 1), default=None)
        above = min((code for code, value in poles.items() if value >= 1), default=None)
        if below == CODES[-1] or above == CODES[0] or (below is not None and above is not None and above - below == 1):
            break
        low = CODES[0] if below is None else below + 1
        high = CODES[-1] if above is None else above - 1
        known = sorted(poles, key=lambda code: abs(1 - poles[code]))
        nearest = known[0]
        if len(known) > 1 and poles[known[1]] != poles[nearest]:
            slope = (poles[known[1]] - poles[nearest]) / (known[1] - nearest)
        else:
            slope = NOMINAL_STEP
        guess = nearest + round((1 - poles[nearest]) / slope) if slope > 0 else (low + high) // 2
        if guess == nearest:
            guess += 1 if poles[nearest] < 1 else -1
        at(min(max(guess, low), high))
    return poles


def figures(runs, poles=None, uncompensated=True):
    """Best code, its pole error, the centre code's error, the uncompensated pole and the steps."""
    if poles is None:
        codes = sorted({code for compensated, code, sign in runs if compensated})
        poles = {code: pole_of(runs, 1, code) for code in codes}
    if CENTRE_CODE not in poles:
        raise MeasurementError(f"no pole at the centre code {CENTRE_CODE}")
    codes = sorted(poles)
    if any(poles[a] >= poles[b] for a, b in zip(codes, codes[1:])):
        raise MeasurementError(f"the pole does not rise with the code: {poles}")
    errors = {code: abs(1 - value) for code, value in poles.items()}
    best = min(errors, key=errors.get)
    result = {f"pole_code{code}": poles[code] for code in codes}
    steps = [(poles[b] - poles[a]) / (b - a) for a, b in zip(codes, codes[1:]) if b - a == 1]
    if steps:
        result |= {"pole_step_min": min(steps), "pole_step_max": max(steps)}
    result |= {
        "best_code": best,
        "pole_error": errors[best],
        "pole_error_untrimmed": errors[CENTRE_CODE],
    }
    if uncompensated:
        result["pole_uncompensated"] = pole_of(runs, 0, CENTRE_CODE)
    return result


def mismatch_sample(header):
    """Whether the header turns the kit's mismatch on, as it does in a mismatch sample."""
    found = re.findall(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasurementError(f"the header sets MC_MM_SWITCH {len(found)} times, expected once")
    return float(found[0]) != 0


class Simulator:
    """One ngspice session on the deck, fed a code at a time."""

    def __init__(self, folder, deck_name, log):
        self.log = log
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", deck_name], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        # ngspice sets up each run with two threads unless told otherwise
        self.process.stdin.write("set num_threads=1\n")

    def run(self, code, sign, compensated=True):
        self.process.stdin.write(commands(code, sign, compensated))
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            lines.append(line)
            if line.strip() == MARKER:
                break
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        if not lines or lines[-1].strip() != MARKER:
            raise MeasurementError(f"ngspice stopped during code {code}, sign {sign}")
        failed = [line.strip() for line in lines if FAILURE.search(line)]
        if failed:
            raise MeasurementError(f"ngspice failed at code {code}, sign {sign}: {failed[0][:160]}")
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.log.write(self.process.stdout.read())
        return self.process.wait(timeout=60)


def session(folder, name, text, work):
    """work(simulator) in one ngspice session on a deck written as folder/name.sp."""
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    with log_path.open("w") as log:
        simulator = Simulator(folder, f"{name}.sp", log)
        try:
            result = work(simulator)
        except MeasurementError as error:
            raise MeasurementError(f"{error}; see {log_path}") from None
        finally:
            status = simulator.close()
    if status != 0:
        raise MeasurementError(f"ngspice exited {status}; see {log_path}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim search of the compensated passive integrator.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--all-codes", action="store_true", help="simulate all eight codes for the trim table")
    arguments = parser.parse_args(argv)
    if not arguments.header or not arguments.netlist:
        print("trim: give --header and --netlist (or SIGNOFF_HEADER and SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    folder = Path(arguments.dir)
    header, netlist = Path(arguments.header).resolve(), Path(arguments.netlist).resolve()
    text = []

    def compensated(simulator):
        def pole_at(code):
            for sign in (1, -1):
                text.append(simulator.run(code, sign))
            return pole_of(parse("".join(text)), 1, code)

        return search(pole_at, every=arguments.all_codes)

    def uncompensated(simulator):
        for sign in (1, -1):
            text.append(simulator.run(CENTRE_CODE, sign, compensated=False))

    try:
        poles = session(folder, "trim", deck(header, netlist), compensated)
        # The uncompensated pole is a row at the corners only, so a mismatch sample leaves it out.
        corner_run = not mismatch_sample(header)
        if corner_run:
            session(folder, "trim_uncompensated", deck(header, netlist, compensated=False), uncompensated)
        result = figures(parse("".join(text)), poles, uncompensated=corner_run)
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
