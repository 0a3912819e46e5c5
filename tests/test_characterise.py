import math

import numpy as np
import pytest

from bealoop import characterise as c
from bealoop.table import MeasurementError

VDD = 1.8


# log parsing

def test_figures_of_reads_named_values():
    log = "noise\nota_gain = 3947.02\nota_gbw_hz = 1.84671E+08\nother = 5\n"
    assert c.figures_of(log, ["ota_gain", "ota_gbw_hz"]) == {"ota_gain": 3947.02, "ota_gbw_hz": 1.84671e8}


def test_figures_of_missing_or_garbled_fails():
    with pytest.raises(MeasurementError, match="no value for ota_gain"):
        c.figures_of("ota_gbw_hz = 1e8\n", ["ota_gain", "ota_gbw_hz"])
    with pytest.raises(MeasurementError, match="garbled"):
        c.figures_of("ota_gain = 3.9e+0x3\n", ["ota_gain"])
    with pytest.raises(MeasurementError, match="not finite"):
        c.figures_of("ota_gain = nan\n", ["ota_gain"])


# first integrator

def ideal_steps(steps, a, leak=0.0, error=lambda level, count: 0.0):
    y1, values, deltas = 0.0, [], []
    for level, count in steps:
        delta = a * (level - c.count_level(count)) + leak * y1 + error(level, count)
        values.append(y1)
        deltas.append(delta)
        y1 += delta
    return np.array(values), np.array(deltas)


def test_schedule_visits_every_pair_and_keeps_y1_small():
    steps = c.schedule(c.CHARGE_LEVELS, c.CHARGE_COUNTS, repeats=2)
    body = steps[1:]
    for level in c.CHARGE_LEVELS:
        for count in c.CHARGE_COUNTS:
            assert body.count((level, count)) == 2
    y1, delta = ideal_steps(steps, 0.3)
    assert np.max(np.abs(y1)) < 0.5


def test_fit_recovers_a_and_errors():
    steps = c.schedule(c.CHARGE_LEVELS, c.CHARGE_COUNTS, repeats=2)
    error = lambda level, count: 2e-4 * level - 1e-4 * c.count_level(count) * level + 3e-5
    y1, delta = ideal_steps(steps, 0.2987, error=error)
    fit = c.fit_integrator(steps, y1, delta)
    table = np.array(fit["charge_error_fs"])
    expected = np.array([[error(level, count) for count in c.CHARGE_COUNTS] for level in c.CHARGE_LEVELS])
    # the error's part along (u - v) is a's, so compare a with that part folded in
    drive = np.array([[level - c.count_level(count) for count in c.CHARGE_COUNTS] for level in c.CHARGE_LEVELS])
    assert np.allclose(fit["a"] * drive + table, 0.2987 * drive + expected, atol=1e-9)
    assert abs(fit["a"] - 0.2987) < 2e-4
    assert fit["charge_levels_fs"] == list(c.CHARGE_LEVELS)
    assert fit["charge_counts"] == list(c.CHARGE_COUNTS)


def test_fit_takes_the_leak_from_repeats_at_different_y1():
    steps = [(0.0, 3)] + [(0.6, 0), (0.6, 0), (0.0, 3), (-0.6, 7), (-0.6, 7), (0.0, 4), (0.0, 4), (0.0, 3)]
    y1, delta = ideal_steps(steps, 0.3, leak=-2e-3, error=lambda level, count: 1e-4 * level)
    fit = c.fit_integrator(steps, y1, delta)
    assert fit["y1_leak_per_cycle"] == pytest.approx(-2e-3, abs=1e-9)
    assert fit["fit_rms_fs"] < 1e-12


def test_fit_gives_a_with_its_sign_and_size():
    steps = c.schedule(c.CHARGE_LEVELS, c.CHARGE_COUNTS)
    y1, delta = ideal_steps(steps, 0.3)
    assert c.fit_integrator(steps, y1, delta)["a"] == pytest.approx(0.3, abs=1e-9)
    y1, delta = ideal_steps(steps, 0.15)
    assert c.fit_integrator(steps, y1, delta)["a"] == pytest.approx(0.15, abs=1e-9)
    with pytest.raises(MeasurementError, match="not a charge gain"):
        c.fit_integrator(steps, -y1, -delta)


def test_fit_needs_distinct_drives():
    steps = [(0.0, 3)] * 6
    with pytest.raises(MeasurementError, match="distinct drives"):
        c.fit_integrator(steps, np.zeros(6), np.full(6, 0.043))


def test_counts_in_use_bracket_the_input():
    assert c.counts_in_use(0.37) == [3, 4, 5, 6]
    assert c.counts_in_use(-0.6) == [0, 1, 2, 3]
    assert c.counts_in_use(0.95) == [5, 6, 7]


def synthetic_run(steps, a=0.3, sample=0.1e-9):
    """y1 that steps at the start of each p2 (110 ns into a cycle), and p2 from 110 to 192 ns."""
    cycles = c.RESET_CYCLES + len(steps) + 1
    time = np.arange(0, cycles * c.PERIOD, sample)
    cycle = np.floor((time - 110e-9) / c.PERIOD).astype(int) - c.RESET_CYCLES
    _, delta = ideal_steps(steps, a)
    y1 = np.array([delta[:max(k + 1, 0)].sum() for k in range(-1, len(steps))])
    index = np.clip(cycle + 1, 0, len(steps))
    values = y1[index] * c.FULL_SCALE
    phase = np.mod(time, c.PERIOD)
    return {"time": time, "clk": np.where(phase < c.PERIOD / 2, VDD, 0.0), "y1p": 0.9 + values / 2,
            "y1n": 0.9 - values / 2, "p2": np.where((phase > 110e-9) & (phase < 192e-9), VDD, 0.0)}


def test_steps_of_reads_holds_and_phase_width():
    steps = c.schedule((0.0, 0.6), (0, 7), repeats=1)
    columns = synthetic_run(steps)
    y1, delta = c.steps_of(columns, steps)
    _, expected = ideal_steps(steps, 0.3)
    assert np.allclose(delta, expected, atol=1e-9)
    assert c.phase_width(columns, VDD) == pytest.approx(82e-9, abs=0.2e-9)


def test_steps_of_short_run_fails():
    steps = c.schedule((0.0,), (3, 4), repeats=1)
    columns = synthetic_run(steps)
    cut = columns["time"] < columns["time"][-1] - c.PERIOD
    with pytest.raises(MeasurementError, match="before the last hold"):
        c.steps_of({name: values[cut] for name, values in columns.items()}, steps)


def test_schedule_sources_hold_d_and_input():
    steps = [(0.6, 7), (0.6, 0), (-0.6, 3)]
    text = c.schedule_sources(steps, 0.9, VDD)
    assert text.count("pwl(") == 2 + c.LEVELS + 1
    vinp = text.splitlines()[0]
    assert vinp.startswith("VINP_SRC") and f"{0.9 + 0.6 * 0.4:g}" in vinp and f"{0.9 - 0.6 * 0.4:g}" in vinp
    d6 = [line for line in text.splitlines() if line.startswith("VD6 ")][0]
    assert d6.split("pwl(")[1].split()[1] == "1.8"


# second integrator

def test_best_code_picks_nearest_one_in_both_orders():
    assert c.best_code({2: 0.994, 3: 0.9995, 4: 1.006}) == 3
    assert c.best_code({2: 0.9905, 3: 0.996, 4: 1.002}) == 4
    assert c.best_code({2: 0.998, 3: 1.004, 4: 1.01}) == 2
    with pytest.raises(MeasurementError, match="does not rise"):
        c.best_code({2: 1.004, 3: 0.998})


# comparators

def outputs_for(offsets, values, window):
    return np.array([[value > offset for value in values] for offset in offsets])


def test_offsets_of_known_thresholds_and_signs():
    values, window = c.staircase(window=0.05, step=0.002)
    offsets = [-0.0203, 0.0311, 0.0, -0.0409, 0.0101, 0.0049, -0.0001]
    found = c.offsets_of(values, window, outputs_for(offsets, values, window))
    assert np.allclose(found, offsets, atol=0.0011)
    assert found[0] < 0 < found[1]


def test_offsets_outside_the_window_or_unsteady_fail():
    values, window = c.staircase(window=0.05, step=0.002)
    with pytest.raises(MeasurementError, match="comparator 2 is high"):
        c.offsets_of(values, window, outputs_for([0, 0, -0.08, 0, 0, 0, 0], values, window))
    with pytest.raises(MeasurementError, match="comparator 5 stays low"):
        c.offsets_of(values, window, outputs_for([0, 0, 0, 0, 0, 0.08, 0], values, window))
    outputs = outputs_for([0.0] * 7, values, window)
    outputs[3][window[-2]] = False
    with pytest.raises(MeasurementError, match="comparator 3 falls back"):
        c.offsets_of(values, window, outputs)


def test_decisions_read_late_in_each_strobe():
    values, window = c.staircase(window=0.01, step=0.002)
    strobes = len(values)
    time = np.arange(0, strobes * c.STROBE_PERIOD, 0.1e-9)
    strobe = np.floor(time / c.STROBE_PERIOD).astype(int)
    # comparator 0 high from strobe 5 on, latched 12 ns into it
    late = np.mod(time, c.STROBE_PERIOD) > 12e-9
    columns = {"time": time}
    for bit in range(c.LEVELS):
        columns[f"q{bit}"] = np.where((strobe > 5) | ((strobe == 5) & late), VDD, 0.0) if bit == 0 else np.zeros_like(time)
    states = c.decisions(columns, strobes, VDD)
    assert list(np.nonzero(states[0])[0]) == list(range(5, strobes))
    assert not states[1:].any()
    with pytest.raises(MeasurementError, match="ends before"):
        c.decisions(columns, strobes + 1, VDD)


# DAC units

ACTIVE = """.subckt active_integrator VDD VSS
XCUP0 TOPP BOTP0 sky130_fd_pr__cap_mim_m3_1 W=13.99 L=13.99 $ unit
XCUN0 TOPN BOTN0 sky130_fd_pr__cap_mim_m3_1 W=13.2 L=13.99 $ unit
XCIP0 SUMP Y1P sky130_fd_pr__cap_mim_m3_1 W=27.74 L=27.74
.ends active_integrator
"""


def test_unit_sizes_by_net():
    sizes = c.unit_sizes(c.subckt_text(ACTIVE, "active_integrator"), r"bot([pn])([0-6])")
    assert sizes == {("p", 0): (13.99, 13.99), ("n", 0): (13.2, 13.99)}
    extracted = "X3 cbap cbbn4 sky130_fd_pr__cap_mim_m3_1 l=6.41 w=6.41\n"
    assert c.unit_sizes(extracted, r"cbb([pn])([0-6])") == {("n", 4): (6.41, 6.41)}
    with pytest.raises(MeasurementError, match="no w and l"):
        c.unit_sizes("X3 cbap cbbn4 sky130_fd_pr__cap_mim_m3_1 l=6.41\n", r"cbb([pn])([0-6])")
    with pytest.raises(MeasurementError, match="no subcircuit"):
        c.subckt_text(ACTIVE, "passive_integrator")


def capacitances(values, group="u"):
    found = {}
    for bit, (p, n) in enumerate(values):
        found[f"c_{group}_p{bit}"] = -p * 1e-6
        found[f"c_{group}_n{bit}"] = -n * 1e-6
    return found


def test_unit_errors_signs_and_sizes():
    values = [(400e-15, 400e-15)] * 7
    values[2] = (380e-15, 380e-15)
    errors = c.unit_errors(capacitances(values), "u")
    mean = (6 * 400 + 380) / 7
    assert errors[2] == pytest.approx(380 / mean - 1, rel=1e-9)
    assert errors[0] == pytest.approx(400 / mean - 1, rel=1e-9)
    assert errors[2] < 0 < errors[0]
    # one side only counts half
    values[2] = (360e-15, 400e-15)
    assert c.unit_errors(capacitances(values), "u")[2] == pytest.approx(380 / mean - 1, rel=1e-9)


def test_unit_errors_missing_unit_fails():
    found = capacitances([(400e-15, 400e-15)] * 7)
    del found["c_u_n5"]
    with pytest.raises(MeasurementError, match="unit 5"):
        c.unit_errors(found, "u")


def test_units_source_has_a_measure_for_each_unit():
    text = c.units_source({"u": {("p", 0): (13.99, 13.99), ("n", 0): (13.99, 13.99)}})
    assert text.count(".meas tran c_u_") == 2
    assert "W=13.99 L=13.99" in text


# decks and figures

def test_mismatch_deck_takes_our_seed_only(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt active_integrator A\n.ends\n.subckt trim_array A\n.ends\n")
    template = tmp_path / "bench.sp"
    template.write_text("title\n.lib /kit tt\n.include ../../spice/ota.spice\n.param vdd=1.8 vcm=0.9\nV1 a 0 1\n.end\n")
    text = c.deck(template, header, netlist, mismatch_seed=7002)
    assert ".option seed=1" not in text
    assert text.index(".param MC_MM_SWITCH=0") < text.index(".param MC_MM_SWITCH=1") < text.index(".option seed=7002")
    assert ".include ../../spice/ota.spice" not in text and ".param vdd=1.8 vcm" not in text
    plain = c.deck(template, header, netlist)
    assert f".include {header}" in plain and "MC_MM_SWITCH=1" not in plain


def test_header_params_and_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.temp 125\n.param vdd=1.62\n.param vcm=0.9\n")
    assert c.header_params(header, "vdd", "vcm") == [1.62, 0.9]
    assert c.header_corner(header) == ("ss_hot", 125.0)
    with pytest.raises(MeasurementError, match="no vrefp"):
        c.header_params(header, "vrefp")


def test_noise_terms_known_values():
    terms = c.noise_terms(27.0, 2.8e-12, 152e-6, 0.6)
    kt = c.BOLTZMANN * 300.15
    assert terms["ktc"] == pytest.approx(math.sqrt(4 * kt / 2.8e-12) / 0.8, rel=1e-9)
    assert terms["ota_thermal"] == pytest.approx(0.6 * 152e-6 / 0.8, rel=1e-9)
    hot = c.noise_terms(125.0, 2.8e-12, 152e-6, 0.6)
    assert hot["ktc"] > terms["ktc"]


def own(offsets, units, units_b):
    return c.own_figures({"quantizer": {"offsets_v": offsets}, "int1": {"unit_errors": units},
                          "int2": {"unit_errors_b": units_b}})


def test_own_figures_pick_the_worst_in_both_orders():
    offsets = [0.001, -0.02, 0.0, 0.0, 0.0, 0.005, 0.0]
    units = [0.0003, -0.0009, 0, 0, 0, 0, 0.0006]
    first = own(offsets, units, [0.001] + [0] * 6)
    second = own(offsets[::-1], units[::-1], ([0] * 6 + [-0.001]))
    for figures in (first, second):
        assert figures["comparator_offset_max_mv"] == pytest.approx(20.0)
        assert figures["dac_unit_error_max_pct"] == pytest.approx(0.09)
        assert figures["dac_b_unit_error_max_pct"] == pytest.approx(0.1)
    # -20 mV on the -4/7 threshold of 228.6 mV, and 5 mV on +4/7
    assert first["threshold_error_max_pct"] == pytest.approx(20 / (4 / 7 * 400) * 100)


def test_unit_figures_pick_the_worst_of_each_dac():
    first = c.unit_figures([0.0002, -0.0007, 0.0001], [0.0004, 0.0, -0.0003])
    second = c.unit_figures([0.0001, -0.0007, 0.0002][::-1], [-0.0003, 0.0, 0.0004])
    for figures in (first, second):
        assert figures["dac_unit_error_max_pct"] == pytest.approx(0.07)
        assert figures["dac_b_unit_error_max_pct"] == pytest.approx(0.04)
        assert figures["unit_error_max_pct"] == pytest.approx(0.07)
    with pytest.raises(ValueError):
        c.unit_figures([], [0.1])


def test_flatten_names_nested_numbers():
    pairs = dict(c.flatten({"int1": {"a": 0.3, "charge_error_fs": [[1e-4, None]]}, "corner": "tt",
                            "int2": {"poles_by_code": [None, 0.99]}, "figures": {"unit_error_max_pct": 0.05}}))
    assert pairs == {"int1_a": 0.3, "int1_charge_error_fs_0_0": 1e-4, "int2_poles_by_code_1": 0.99,
                     "unit_error_max_pct": 0.05}
