from pathlib import Path

import numpy as np
import pytest

from bealoop import wake
from bealoop.table import MeasurementError
from bealoop.wake_slice import TCLK, difference, edge_counts, rusage_reports, slice_deck


def report(iterations, accepted, rejected, analysis=10.0):
    return "\n".join([
        "Total elapsed time (seconds) = 12.5",
        f"Transient iterations = {iterations}",
        f"Transient timepoints = {accepted + rejected}",
        f"Accepted timepoints = {accepted}",
        f"Rejected timepoints = {rejected}",
        f"Transient analysis time = {analysis}",
        f"Transient load time = {analysis * 0.7}",
        f"Transient factor time = {analysis * 0.15}",
        f"Transient solve time = {analysis * 0.04}",
        "Transient trunc time = 0.3",
        "",
    ])


def test_slice_counts_between_the_mark_and_the_end():
    log = "ngspice output\n" + report(17717, 2393, 900, 41.8) + "more\n" + report(39494, 5464, 2068, 123.1)
    found = difference(rusage_reports(log))
    assert found["iterations"] == 21777
    assert found["accepted"] == 3071
    assert found["rejected"] == 1168
    assert found["tries"] == 4239
    assert found["analysis_s"] == pytest.approx(81.3)


def test_missing_or_inconsistent_report_fails():
    with pytest.raises(MeasurementError, match="expected two"):
        difference(rusage_reports(report(100, 20, 5)))
    garbled = report(100, 20, 5).replace("Rejected timepoints = 5", "Rejected timepoints = 6")
    with pytest.raises(MeasurementError, match="add up"):
        rusage_reports(garbled)
    with pytest.raises(MeasurementError, match="Accepted timepoints"):
        rusage_reports(report(100, 20, 5).replace("Accepted", "Kept"))


def test_points_counted_after_each_edge():
    start = 10 * TCLK
    cycles = 4
    edges = {"clk_rise": 0.0, "p1_rise": 8.0, "p2_rise": 116.0}
    # in each cycle: three points at the CLK edge, five at p1's rise, two at p2's rise, one quiet
    phase_ns = [-0.3, 0.1, 0.4, 8.0, 8.1, 8.2, 8.3, 8.4, 116.2, 130.0, 50.0]
    time = np.sort([start + (k + 1) * TCLK + 0.5e-9 + p * 1e-9 for k in range(cycles) for p in phase_ns])
    time = np.concatenate(([start - 1e-9], time))
    counts = edge_counts(time, start, edges)
    elapsed = (time[-1] - start) / TCLK
    assert counts["clk_rise"] == pytest.approx(3 * cycles / elapsed)
    assert counts["p1_rise"] == pytest.approx(5 * cycles / elapsed)
    assert counts["p2_rise"] == pytest.approx(2 * cycles / elapsed)
    assert counts["between_edges"] == pytest.approx(1 * cycles / elapsed)
    assert sum(counts.values()) == pytest.approx(len(phase_ns) * cycles / elapsed)


def test_empty_slice_or_no_edge_fails():
    with pytest.raises(MeasurementError, match="no time point"):
        edge_counts(np.array([0.0, 1e-9]), 2e-9, {"clk_rise": 0.0})
    with pytest.raises(MeasurementError, match="no edge"):
        edge_counts(np.array([0.0, 1e-9, 2e-9]), 0.5e-9, {})


def test_slice_deck_from_the_wake_deck():
    text = wake.deck(wake.DECK.read_text(), Path("/header.spice"), Path("/cells.spice"), wake.LEVEL, wake.EARLIEST,
                     short=False)
    deck = slice_deck(text, 3.6e-6, 1.6e-6)
    assert ".tran 0.5n 3.6e-06 0 10n" in deck
    assert "stop when time > 1.6e-06" in deck
    assert deck.index("delete all") < deck.index("resume")
    assert "wrdata wake.dat" not in deck
    with pytest.raises(MeasurementError, match=".tran"):
        slice_deck(text.replace(".tran", "* tran"), 3.6e-6, 1.6e-6)
