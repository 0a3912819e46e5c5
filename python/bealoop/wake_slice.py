"""Time points and Newton iterations of a slice of the wake deck, counted by clock phase."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import wake
from .table import MeasurementError, crossings, read_wrdata

TCLK = 195.3125e-9
# CLK is a 1 ns ramp from t = 0, so each phase is counted from the middle of its rising edge.
CLK_MIDDLE = 0.5e-9
NETS = {"clk": "v(clk)", "p1": "v(xdut.p1)", "p1e": "v(xdut.p1e)", "p2": "v(xdut.p2)", "p2e": "v(xdut.p2e)",
        "stb": "v(xdut.stb)", "latch": "v(xdut.xquant.xc3.ax)", "sequencer_clock": "v(xdut.xseq.clk_buffered)"}
# Edges that time points are counted after, in the order of a cycle, with the net and its edge
EDGES = (
    ("clk_rise", "clk", "rise"),
    ("strobe_fall", "stb", "fall"),
    ("p2_fall", "p2", "fall"),
    ("p1_rise", "p1e", "rise"),
    ("clk_fall", "clk", "fall"),
    ("p1e_fall", "p1e", "fall"),
    ("p1_fall", "p1", "fall"),
    ("strobe_rise", "stb", "rise"),
    ("p2_rise", "p2e", "rise"),
)
# A point counts for the last edge begun before it, an edge beginning LEAD_NS before its mid-supply
# crossing, and counts as quiet once more than SPAN_NS has passed since that edge.
LEAD_NS = 0.5
SPAN_NS = 15.0
RUSAGE = {
    "iterations": "Transient iterations",
    "tries": "Transient timepoints",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "analysis_s": "Transient analysis time",
    "load_s": "Transient load time",
    "factor_s": "Transient factor time",
    "solve_s": "Transient solve time",
    "trunc_s": "Transient trunc time",
}
TRAN = re.compile(r"^\.tran (\S+) (\S+) 0 (\S+)$", re.MULTILINE)


def slice_deck(text, stop, mark, name="slice"):
    """A wake deck without its short run, stopped at stop seconds, with ngspice's figures printed at
    mark and at the end and the phase nets written from every accepted time point."""
    text, count = TRAN.subn(lambda found: f".tran {found.group(1)} {stop:g} 0 {found.group(3)}", text)
    if count != 1:
        raise MeasurementError(f"the wake deck has {count} .tran lines, expected one")
    if text.count(".control") != 1 or text.count(".endc") != 1:
        raise MeasurementError("the wake deck needs exactly one control section")
    vectors = " ".join(NETS.values())
    # The breakpoint of the stop is deleted before the run resumes, or it would stop again at once.
    control = "\n".join([
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        f"stop when time > {mark:g}",
        "run",
        "rusage all",
        "delete all",
        "resume",
        "rusage all",
        f"wrdata {name}.dat {vectors}",
        ".endc",
    ])
    start, end = text.index(".control"), text.index(".endc") + len(".endc")
    return text[:start] + control + text[end:]


def rusage_reports(log):
    """ngspice's transient figures, one dict for each 'rusage all' in the log."""
    reports = []
    for block in re.split(r"^Total elapsed time", log, flags=re.MULTILINE)[1:]:
        report = {}
        for key, label in RUSAGE.items():
            found = re.search(rf"^{label} = ([0-9.eE+-]+)\s*$", block, re.MULTILINE)
            if not found:
                raise MeasurementError(f"an rusage report has no '{label}'")
            report[key] = float(found.group(1))
        if report["accepted"] + report["rejected"] != report["tries"]:
            raise MeasurementError("accepted and rejected time points do not add up to the tries")
        reports.append(report)
    return reports


def difference(reports):
    """Figures of the slice between the mark and the end, from the two reports of a slice run."""
    if len(reports) != 2:
        raise MeasurementError(f"the log holds {len(reports)} rusage reports, expected two")
    first, last = reports
    if last["tries"] <= first["tries"]:
        raise MeasurementError("no time point was tried after the mark")
    return {key: last[key] - first[key] for key in RUSAGE}


def phases(time, start, period=TCLK, offset=CLK_MIDDLE):
    """Phase in ns, after the middle of the rising CLK edge, of each time point after start."""
    time = np.asarray(time)
    return ((time[time > start] - offset) % period) * 1e9


def edge_counts(time, start, edges, period=TCLK, offset=CLK_MIDDLE):
    """Accepted time points a cycle after each edge, given the edges' phases in ns, and between them."""
    time = np.asarray(time)
    if time.size < 2 or time[-1] <= start:
        raise MeasurementError("no time point after the start of the slice")
    if not edges:
        raise MeasurementError("no edge to count time points after")
    cycles = (time[-1] - start) / period
    phase = phases(time, start, period, offset)
    labels = list(edges)
    begins = np.array([edges[label] - LEAD_NS for label in labels]) % (period * 1e9)
    # time since each edge's begin, wrapped into one cycle, and the edge that began last
    since = (phase[:, None] - begins[None, :]) % (period * 1e9)
    last = since.argmin(axis=1)
    quiet = since.min(axis=1) > SPAN_NS + LEAD_NS
    counts = {label: float(np.count_nonzero((last == index) & ~quiet)) / cycles for index, label in enumerate(labels)}
    counts["between_edges"] = float(np.count_nonzero(quiet)) / cycles
    return counts


def edge_phases(columns, start, level):
    """Median phase in ns of each net's rising and falling crossings of level after start."""
    time = columns["time"]
    keep = time > start
    found = {}
    for net in NETS:
        for rising, label in ((True, "rise"), (False, "fall")):
            times = crossings(time[keep], columns[net][keep], level, rising)
            if times.size:
                found[f"{net}_{label}_ns"] = float(np.median(phases(times, 0.0)))
    return found


def measure(folder, log, mark):
    """Figures of a slice run: ngspice's own counts and times, and time points after each edge."""
    figures = difference(rusage_reports(log))
    columns = read_wrdata(folder / "slice.dat", list(NETS))
    time = columns["time"]
    cycles = (time[-1] - mark) / TCLK
    figures["cycles"] = cycles
    figures["accepted_per_cycle"] = figures["accepted"] / cycles
    figures["rejected_per_cycle"] = figures["rejected"] / cycles
    figures["iterations_per_accepted"] = figures["iterations"] / figures["accepted"]
    figures["iterations_per_try"] = figures["iterations"] / figures["tries"]
    for key in ("load_s", "factor_s", "solve_s", "trunc_s"):
        figures[key.replace("_s", "_share")] = figures[key] / figures["analysis_s"]
    found = edge_phases(columns, mark, float(np.max(columns["clk"][time > mark])) / 2)
    edges = {}
    for label, net, direction in EDGES:
        key = f"{net}_{direction}_ns"
        if key not in found:
            raise MeasurementError(f"{net} has no {direction} edge in the slice")
        edges[label] = found[key]
    figures |= {f"points_{label}": count for label, count in edge_counts(time, mark, edges).items()}
    return figures | found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--mark-us", type=float, default=1.6, help="start of the slice, after VALID")
    parser.add_argument("--stop-us", type=float, default=3.6)
    arguments = parser.parse_args(argv)
    if not arguments.header or not arguments.netlist:
        print("wake_slice: give --header and --netlist (or SIGNOFF_HEADER and SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    folder = Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)
    mark = arguments.mark_us * 1e-6
    try:
        text = wake.deck(wake.DECK.read_text(), Path(arguments.header).resolve(), Path(arguments.netlist).resolve(),
                         wake.LEVEL, wake.EARLIEST, short=False)
        log, _ = wake.simulate(folder, "slice", slice_deck(text, arguments.stop_us * 1e-6, mark))
        figures = measure(folder, log, mark)
    except MeasurementError as error:
        print(f"wake_slice: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
