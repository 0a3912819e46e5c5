"""Pole of the compensated passive integrator over the eight trim codes.

Each code is simulated twice with y2 starting 10 mV apart; the difference of the two runs
decays as pole^n whatever the DAC and y1 do, because they are the same in both runs.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .table import MeasurementError

CODES = range(8)
CENTRE_CODE = 4
CYCLES = 6
PERIOD = 195.3125e-9
# end of p1, where y2 is held and G has settled
SAMPLE_IN_CYCLE = 85e-9
START = 0.010

DECK = """* trim search of the compensated passive integrator
.include {header}
.include {netlist}
.param vrefp=1.3 vrefn=0.5 vcm=0.9 iref=10u
.param tclk={period}
.param code=4 sign=1 compensated=1
.param trim2={{floor(code/4)}} trim1={{floor(code/2) - 2*floor(code/4)}} trim0={{code - 2*floor(code/2)}}

VDD vdd 0 {{vdd}}
VREFP_SRC refp_src 0 {{vrefp}}
RREFP refp_src vrefp 50
VREFN_SRC refn_src 0 {{vrefn}}
RREFN refn_src vrefn 50
VCM_SRC cm_src 0 {{vcm}}
RCM cm_src vcm 50
IREF 0 iref {{iref}}
RIREF iref 0 10meg
CIREF iref 0 1p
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
RY1P y1p_src y1p 200
VY1N y1n_src 0 {{vcm - 0.6*0.8/7/2}}
RY1N y1n_src y1n 200

XBIAS vdd 0 iref pd ibota ibg ibq bias
RBIASOTA vdd ibota 40k
XCLK vdd 0 clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb stb clock_generator
XLAD vdd 0 vrefp vcm pd pdb t0 t1 t2 t3 t4 t5 t6 ladder
XGAIN vdd 0 y2p y2n gop gon t3 ibg pd pdb gain_stage
XINT2 vdd 0 y1p y1n cfp cfn t3 vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb
+ d0 d1 d2 d3 d4 d5 d6 trim0 trim1 trim2 y2p y2n passive_integrator

* Cf is fed from G for the pole, from the ladder centre for the uncompensated pole
VCOMP comp 0 {{compensated}}
VCOMPB compb 0 {{1 - compensated}}
SGP gop cfp comp 0 bench_switch
SGN gon cfn comp 0 bench_switch
SLP t3 cfp compb 0 bench_switch
SLN t3 cfn compb 0 bench_switch
.model bench_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* y2 starts at +-sign*{start} V and is let go early in the first p1
VSTART hold 0 pwl(0 1 20n 1 21n 0)
VY2P y2p_init 0 {{vrefp + sign*{start}/2}}
VY2N y2n_init 0 {{vrefp - sign*{start}/2}}
SY2P y2p_init y2p hold 0 bench_switch
SY2N y2n_init y2n hold 0 bench_switch

* quantizer comparators load G
XQ vdd 0 gop gon t0 t1 t2 t3 t4 t5 t6 stb ibq pd q0 q1 q2 q3 q4 q5 q6 quantizer

.option klu xmu=0.4
.tran 1n {stop} 0 5n
.control
save v(y2p) v(y2n)
{runs}
.endc
.end
"""


RUN = """alterparam code = {code}
alterparam sign = {sign}
alterparam compensated = {compensated}
reset
run
let y2d = v(y2p) - v(y2n)
{measures}"""


def deck(header, netlist):
    cases = [(1, code, sign) for code in CODES for sign in (1, -1)] + [(0, CENTRE_CODE, sign) for sign in (1, -1)]
    runs = []
    for compensated, code, sign in cases:
        measures = "\n".join(
            f"meas tran y{n} find y2d at={n * PERIOD + SAMPLE_IN_CYCLE:.6e}\n"
            f"echo \"trim_sample comp={compensated} code={code} sign={sign} n={n} y=$&y{n}\""
            for n in range(CYCLES))
        runs.append(RUN.format(code=code, sign=sign, compensated=compensated, measures=measures))
    stop = (CYCLES - 1) * PERIOD + SAMPLE_IN_CYCLE + 5e-9
    return DECK.format(header=header, netlist=netlist, period=PERIOD, start=START, stop=f"{stop:.6e}",
                       runs="\n".join(runs))


SAMPLE = re.compile(r"^trim_sample comp=(\d+) code=(\d+) sign=(-?1) n=(\d+) y=(\S*)\s*$")


def parse(text):
    """{(compensated, code, sign): [y2 at each cycle]} from the deck's log."""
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


def figures(runs):
    """Best code, its pole error, the centre code's error and the uncompensated pole."""
    poles = {}
    for code in CODES:
        if (1, code, 1) not in runs or (1, code, -1) not in runs:
            raise MeasurementError(f"no pair of runs for code {code}")
        poles[code] = pole(runs[(1, code, 1)], runs[(1, code, -1)])
    if (0, CENTRE_CODE, 1) not in runs or (0, CENTRE_CODE, -1) not in runs:
        raise MeasurementError("no pair of runs without compensation")
    errors = {code: abs(1 - value) for code, value in poles.items()}
    best = min(errors, key=errors.get)
    result = {f"pole_code{code}": poles[code] for code in CODES}
    result |= {
        "best_code": best,
        "pole_error": errors[best],
        "pole_error_untrimmed": errors[CENTRE_CODE],
        "pole_uncompensated": pole(runs[(0, CENTRE_CODE, 1)], runs[(0, CENTRE_CODE, -1)]),
    }
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim search of the compensated passive integrator.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    if not arguments.header or not arguments.netlist:
        print("trim: give --header and --netlist (or SIGNOFF_HEADER and SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    folder = Path(arguments.dir)
    path = folder / "trim.sp"
    path.write_text(deck(Path(arguments.header).resolve(), Path(arguments.netlist).resolve()))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / "trim.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        print(f"trim: ngspice exited {done.returncode}; see {folder / 'trim.log'}", file=sys.stderr)
        return 1
    try:
        result = figures(parse(done.stdout))
    except MeasurementError as error:
        print(f"trim: {error}; see {folder / 'trim.log'}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
