"""Sequencer through the OpenROAD flow on sky130hd: routing violations and worst slack."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from .table import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "sky130hd/wake_sequencer/base"
CORNERS = ("slow", "fast")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", "antenna_violations")

# flow metrics that count routing violations, by stage log
ROUTING_METRICS = {
    "5_1_grt.json": ["globalroute__design__violations"],
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
}


def parse_timing(text, source="timing report"):
    """{setup_slack_ns, hold_slack_ns, antenna_violations} from one corner's report."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name not in TIMING_FIGURES:
            continue
        if name in found:
            raise MeasurementError(f"{source}: {name} is given twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{source}: {name} is not a number: {value}") from None
    missing = [name for name in TIMING_FIGURES if name not in found]
    if missing:
        raise MeasurementError(f"{source}: no {', '.join(missing)}")
    return {name: found[name] for name in TIMING_FIGURES}


def worst(corners):
    """Worst setup and hold slack over {corner: parsed report}."""
    if not corners:
        raise MeasurementError("no corner was timed")
    return {
        "setup_slack_ns": min(report["setup_slack_ns"] for report in corners.values()),
        "hold_slack_ns": min(report["hold_slack_ns"] for report in corners.values()),
    }


def parse_metrics(text, names, source="metrics"):
    """{name: count} of the named metrics in a flow stage's JSON log."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{source}: {error}") from None
    counts = {}
    for name in names:
        value = metrics.get(name) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise MeasurementError(f"{source}: {name} is missing or not a count: {value!r}")
        counts[name] = value
    return counts


def routing_metrics(logs):
    counts = {}
    for stage, names in ROUTING_METRICS.items():
        path = Path(logs) / stage
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
        counts.update(parse_metrics(path.read_text(errors="replace"), names, str(path)))
    return counts


def violations(metrics, corners):
    """Routing violations of the flow, with antenna violations from the router or the final check,
    whichever found more."""
    final_antenna = max(int(report["antenna_violations"]) for report in corners.values())
    return (metrics["globalroute__design__violations"] + metrics["detailedroute__route__drc_errors"]
            + max(metrics["detailedroute__antenna__violating__nets"], final_antenna))


def run(command, log, environment=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {result.returncode}, see {log}")


def make_command(folder, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise MeasurementError("FLOW_HOME is not set")
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", f"BEALOOP_ROOT={ROOT}",
            *targets]


def liberty(folder, corner):
    variable = f"{corner.upper()}_LIB_FILES"
    result = subprocess.run(make_command(folder, "-s", f"print-{variable}"), capture_output=True, text=True)
    match = re.search(rf"^{variable}: (\S+)\s*$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise MeasurementError(f"the flow names no {variable}")
    return match.group(1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="work folder (default $SIGNOFF_DIR/build, else build/flow)")
    arguments = parser.parse_args(argv)
    if arguments.folder:
        folder = Path(arguments.folder)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "build"
    else:
        folder = ROOT / "build" / "flow"
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    try:
        run(make_command(folder, "finish"), folder / "flow.log", environment)
        metrics = routing_metrics(folder / "logs" / DESIGN)

        # one Liberty corner loaded at a time
        corners = {}
        for corner in CORNERS:
            report = folder / f"timing_{corner}.rpt"
            report.unlink(missing_ok=True)
            environment.update(RESULTS_DIR=str(folder / "results" / DESIGN), LIBERTY=liberty(folder, corner),
                               SEQUENCER_SDC=str(SDC), REPORT=str(report))
            run(["openroad", "-exit", "-no_init", "-threads", "1", str(TIMING)], folder / f"timing_{corner}.log",
                environment)
            if not report.is_file():
                raise MeasurementError(f"{report} is missing")
            corners[corner] = parse_timing(report.read_text(errors="replace"), str(report))
        slack = worst(corners)
        count = violations(metrics, corners)
    except (MeasurementError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, report in corners.items():
        print(f"{corner}: setup {report['setup_slack_ns']:.3f} ns, hold {report['hold_slack_ns']:.3f} ns")
    print(f"violations = {count}")
    print(f"setup_slack_ns = {slack['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {slack['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
