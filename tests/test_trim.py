import pytest

from bealoop.table import MeasurementError
import re

from bealoop.trim import (CENTRE_CODE, CODES, CYCLES, PERIOD, SAMPLE_IN_CYCLE, commands, deck, figures,
                          mismatch_sample, parse, pole, search)


def decay(value, pole_value, drift=0.0):
    """y2 at each cycle for a start value, with a common drift that the difference must cancel."""
    return [value * pole_value ** n + drift * n for n in range(CYCLES)]


def log_of(runs):
    lines = []
    for (compensated, code, sign), values in runs.items():
        for n, value in enumerate(values):
            lines.append(f"trim_sample comp={compensated} code={code} sign={sign} n={n} y={value:.12e}")
    return "\n".join(lines)


def runs_for(poles, uncompensated=0.7):
    runs = {}
    for code, value in poles.items():
        runs[(1, code, 1)] = decay(0.005, value, drift=1e-3)
        runs[(1, code, -1)] = decay(-0.005, value, drift=1e-3)
    runs[(0, CENTRE_CODE, 1)] = decay(0.005, uncompensated)
    runs[(0, CENTRE_CODE, -1)] = decay(-0.005, uncompensated)
    return runs


def counted(poles):
    visited = []

    def pole_at(code):
        visited.append(code)
        return poles[code]

    return pole_at, visited


def test_pole_of_known_decay():
    assert pole(decay(0.005, 0.98), decay(-0.005, 0.98)) == pytest.approx(0.98, abs=1e-9)
    assert pole(decay(0.005, 1.02, 2e-3), decay(-0.005, 1.02, 2e-3)) == pytest.approx(1.02, abs=1e-9)



def test_search_brackets_one_with_few_codes():
    for start in (0.975, 0.98, 0.985, 0.99, 0.995, 1.0, 1.005, 1.01):
        poles = {code: start + 0.0065 * (code - CENTRE_CODE) for code in CODES}
        pole_at, visited = counted(poles)
        found = search(pole_at)
        best = min(CODES, key=lambda code: abs(1 - poles[code]))
        assert min(found, key=lambda code: abs(1 - found[code])) == best
        assert len(visited) == len(set(visited)) <= 4


def test_search_with_uneven_steps():
    poles = dict(zip(CODES, (0.95, 0.99, 0.991, 0.992, 0.999, 1.004, 1.02, 1.05)))
    found = search(counted(poles)[0])
    assert {4, 5} <= set(found)
    assert figures(parse(log_of(runs_for(found))))["best_code"] == 4


def test_search_stops_at_the_ends():
    low = {code: 0.9 + 0.005 * code for code in CODES}
    assert max(search(counted(low)[0])) == 7
    high = {code: 1.01 + 0.005 * code for code in CODES}
    assert min(search(counted(high)[0])) == 0


def test_best_code_either_order():
    below_closer = {CENTRE_CODE: 0.9985, CENTRE_CODE + 1: 1.005}
    above_closer = {CENTRE_CODE - 1: 0.995, CENTRE_CODE: 1.0015}
    for poles, best in ((below_closer, CENTRE_CODE), (above_closer, CENTRE_CODE)):
        result = figures(parse(log_of(runs_for(poles))))
        assert result["best_code"] == best
        assert result["pole_error"] == pytest.approx(0.0015, abs=1e-6)


def test_figures_of_all_codes():
    poles = {code: 0.99 + 0.006 * code for code in CODES}
    result = figures(parse(log_of(runs_for(poles, uncompensated=0.69))))
    assert result["best_code"] == 2
    assert result["pole_error"] == pytest.approx(0.002, abs=1e-6)
    assert result["pole_error_untrimmed"] == pytest.approx(abs(1 - poles[CENTRE_CODE]), abs=1e-9)
    assert result["pole_uncompensated"] == pytest.approx(0.69, abs=1e-9)
    assert result["pole_step_min"] == pytest.approx(0.006, abs=1e-9)
    assert result["pole_code7"] == pytest.approx(1.032, abs=1e-9)


def test_figures_of_a_sample_leave_the_uncompensated_pole_out():
    poles = {code: 0.99 + 0.006 * code for code in CODES}
    runs = runs_for(poles)
    del runs[(0, CENTRE_CODE, 1)], runs[(0, CENTRE_CODE, -1)]
    result = figures(parse(log_of(runs)), uncompensated=False)
    assert "pole_uncompensated" not in result
    assert result["best_code"] == 2
    with pytest.raises(MeasurementError, match="uncompensated"):
        figures(parse(log_of(runs)))


def test_mismatch_sample_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert mismatch_sample(header)
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n")
    assert not mismatch_sample(header)
    header.write_text("* tt\n.param MC_PR_SWITCH=0\n")
    with pytest.raises(MeasurementError, match="MC_MM_SWITCH"):
        mismatch_sample(header)


def test_pole_falling_with_code_fails():
    poles = {code: 1.02 - 0.006 * code for code in CODES}
    with pytest.raises(MeasurementError, match="rise"):
        figures(parse(log_of(runs_for(poles))))


def test_swapped_runs_fail():
    runs = runs_for({code: 0.99 + 0.006 * code for code in CODES})
    runs[(1, 2, 1)], runs[(1, 2, -1)] = runs[(1, 2, -1)], runs[(1, 2, 1)]
    with pytest.raises(MeasurementError, match="apart"):
        figures(parse(log_of(runs)))


def test_missing_run_fails():
    runs = runs_for({code: 0.99 + 0.006 * code for code in CODES})
    del runs[(1, 6, -1)]
    with pytest.raises(MeasurementError, match="code 6"):
        figures(parse(log_of(runs)))
    runs = runs_for({code: 0.99 + 0.006 * code for code in CODES})
    del runs[(0, CENTRE_CODE, 1)]
    with pytest.raises(MeasurementError, match="uncompensated"):
        figures(parse(log_of(runs)))


def test_truncated_log_fails():
    text = log_of(runs_for({code: 0.99 + 0.006 * code for code in CODES}))
    with pytest.raises(MeasurementError, match="samples"):
        parse("\n".join(text.splitlines()[:-1]))


def test_garbled_sample_fails():
    text = log_of(runs_for({code: 0.99 + 0.006 * code for code in CODES})).replace("y=", "y=x", 1)
    with pytest.raises(MeasurementError, match="garbled"):
        parse(text)


def test_decks_split_the_circuits(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt trim_array\n.ends\n")
    compensated = deck("header.spice", netlist)
    uncompensated = deck("header.spice", netlist, compensated=False)
    assert "gain_stage" in compensated and "quantizer" in compensated
    assert "gain_stage" not in uncompensated and "quantizer" not in uncompensated
    assert re.search(r"^XINT2 vdd 0 y1p y1n t3 t3 t3 ", uncompensated, re.M)
    for net, load in (("gop", "40f"), ("gon", "40f"), ("t3", "30f")):
        assert re.search(rf"^CW\w+ {net} 0 {load} ", compensated, re.M)
    assert re.search(r"^CW\w+ t3 0 30f ", uncompensated, re.M)
    assert not re.search(r"^CW\w+ go[pn] ", uncompensated, re.M)
    for text in (compensated, uncompensated):
        stop = float(re.search(r"^\.tran 1n (\S+)", text, re.M)[1])
        assert stop > (CYCLES - 1) * PERIOD + SAMPLE_IN_CYCLE


def test_commands_echo_every_cycle():
    text = commands(5, -1, compensated=False)
    assert "alterparam code = 5" in text and "alterparam sign = -1" in text
    assert len(re.findall(r"trim_sample comp=0 code=5 sign=-1 n=\d", text)) == CYCLES
