"""Sequencer RTL bench in Icarus and Verilator: failures and unknown outputs."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .table import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "wake_sequencer.sv", ROOT / "tests" / "logic" / "wake_sequencer_tb.sv"]
TOP = "wake_sequencer_tb"
SUMMARY = re.compile(rf"^{TOP}: checks = (\d+) failures = (\d+) unknown_outputs = (\d+)\s*$", re.MULTILINE)
FAILURE = re.compile(r"^FAIL ", re.MULTILINE)

# The testbench gives every delay a value above zero, and the RTL has no timescale of its own.
VERILATOR_FLAGS = ["--binary", "--timing", "--timescale", "1ns/1ps", "--no-sched-zero-delay", "-j", "1"]


def parse_transcript(text, source="transcript"):
    """{checks, failures, unknown_outputs} from a testbench transcript."""
    summaries = SUMMARY.findall(text)
    if len(summaries) != 1:
        raise MeasurementError(f"{source}: {len(summaries)} summary lines, expected one")
    checks, failures, unknown = (int(value) for value in summaries[0])
    if checks == 0:
        raise MeasurementError(f"{source}: the testbench made no check")
    listed = len(FAILURE.findall(text))
    if listed != failures:
        raise MeasurementError(f"{source}: {listed} failures listed against {failures} in the summary")
    return {"checks": checks, "failures": failures, "unknown_outputs": unknown}


def run(command, log, cwd):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT)
    return result.returncode


def simulate(name, build, simulate_command, folder):
    """Build and run one simulator, and parse its transcript."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    build_log = work / "build.log"
    if run(build, build_log, work) != 0:
        raise MeasurementError(f"{name} build failed, see {build_log}")
    log = work / "run.log"
    code = run(simulate_command, log, work)
    result = parse_transcript(log.read_text(errors="replace"), str(log))

    # The testbench stops with an error exactly when a check failed.
    if (code != 0) != (result["failures"] != 0):
        raise MeasurementError(f"{name} exited with {code} after {result['failures']} failures, see {log}")
    return result


def icarus(folder):
    binary = folder / "icarus" / TOP
    build = ["iverilog", "-g2012", "-s", TOP, "-o", str(binary), *map(str, SOURCES)]
    return simulate("icarus", build, ["vvp", "-n", str(binary)], folder)


def verilator(folder):
    work = folder / "verilator"
    build = ["verilator", *VERILATOR_FLAGS, "--top-module", TOP, "--Mdir", str(work / "obj"), "-o", TOP,
             *map(str, SOURCES)]
    return simulate("verilator", build, [str(work / "obj" / TOP)], folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="work folder (default $SIGNOFF_DIR, else build/logic)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        results = {"icarus": icarus(folder), "verilator": verilator(folder)}
    except (MeasurementError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, result in results.items():
        print(f"{name}: {result['checks']} checks, {result['failures']} failed, "
              f"{result['unknown_outputs']} unknown outputs")
    print(f"failures = {sum(result['failures'] for result in results.values())}")
    print(f"unknown_outputs = {results['icarus']['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
