import numpy as np
import pytest

from bealoop.table import MeasurementError, read_wrdata
from bealoop.wake import COLUMNS, DECK, analysis_seconds, deck, measure, measure_short

PERIOD = 195.3125e-9
VDD = 1.8


def synthetic(counts, vin_fs=0.5, valid_cycle=8, released=300e-9, vdd_current=-1e-3, ref_current=0.0, cycles=None):
    """A wake run on a 0.1 ns grid: CLK rising at k*PERIOD, VALID up 1 ns after edge valid_cycle,
    and the code of cycle k (latched at k*PERIOD - PERIOD/2 + 5 ns) taken from counts."""
    cycles = cycles or valid_cycle + len(counts) + 2
    time = np.arange(0, cycles * PERIOD, 0.1e-9)
    phase = np.mod(time, PERIOD)
    clk = np.where(phase < PERIOD / 2, VDD, 0.0)
    valid = np.where(time > valid_cycle * PERIOD + 1e-9, VDD, 0.0)
    # code held from the strobe near the falling edge of cycle k - 1 to that of cycle k
    index = np.floor((time - PERIOD / 2 - 5e-9) / PERIOD).astype(int) + 1 - valid_cycle
    ones = np.array([counts[i] if 0 <= i < len(counts) else 3 for i in index])
    columns = {"time": time, "clk": clk, "valid": valid}
    for bit in range(7):
        columns[f"d{bit}"] = np.where(ones > bit, VDD, 0.0)
    columns["par_vin"] = np.full_like(time, vin_fs)
    columns["par_tpd"] = np.full_like(time, released * 1e9)
    columns["i_vdd"] = np.full_like(time, vdd_current)
    for pin, volts in (("refp", 1.3), ("refn", 0.5), ("cm", 0.9)):
        columns[f"i_{pin}"] = np.full_like(time, ref_current)
        columns[f"v_{pin}"] = np.full_like(time, volts)
    columns["v_vdd"] = np.full_like(time, VDD)
    columns["y1p"] = np.full_like(time, 0.9)
    columns["y1n"] = np.full_like(time, 0.9)
    return columns


def with_y1(columns, start, end, valid_cycle=8, window=128):
    """y1 (in full scale) held at start through the p1 before the window, at end from the
    p1 after its last code on, and far off in between."""
    time = columns["time"]
    y1 = np.where(time < (valid_cycle - 1) * PERIOD + PERIOD / 2, start, 0.9)
    y1 = np.where(time >= (valid_cycle + window - 1) * PERIOD, end, y1)
    columns["y1p"] = 0.9 + y1 * 0.4
    columns["y1n"] = 0.9 - y1 * 0.4
    return columns


def test_known_mean_and_power():
    counts = [5, 6] * 64  # codes 3/7 and 5/7, mean 4/7
    figures = measure(synthetic(counts, vin_fs=0.5))
    assert figures["mean_code"] == pytest.approx(4 / 7, abs=1e-9)
    assert figures["mean_error_pct"] == pytest.approx((4 / 7 - 0.5) * 100, abs=1e-6)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-3)
    assert figures["valid_us_early"] == pytest.approx((8 * PERIOD + 1e-9 - 300e-9) * 1e6, abs=1e-3)
    assert measure_short(synthetic(counts))["valid_us"] == pytest.approx(figures["valid_us_early"], abs=1e-9)
    assert figures["bubbles"] == 0


def test_window_starts_at_valid():
    # a wrong code just before VALID and just after the window must not count
    counts = [7] + [4] * 128 + [0]
    columns = synthetic(counts[1:-1], vin_fs=1 / 7)
    figures = measure(columns)
    assert figures["mean_code"] == pytest.approx(1 / 7, abs=1e-9)
    assert figures["mean_error_pct"] == pytest.approx(0, abs=1e-9)


def test_sign_of_input_counts():
    counts = [2] * 128  # code -3/7
    assert measure(synthetic(counts, vin_fs=-3 / 7))["mean_error_pct"] == pytest.approx(0, abs=1e-9)
    assert measure(synthetic(counts, vin_fs=3 / 7))["mean_error_pct"] == pytest.approx(600 / 7, rel=1e-6)


def test_window_term_and_m_star():
    # y1 rises by 0.15 of full scale over the window: the window term is 0.15 / (0.3 x 128)
    columns = with_y1(synthetic([5, 6] * 64, vin_fs=0.5), start=-0.05, end=0.10)
    figures = measure(columns)
    term = 0.15 / (0.3 * 128)
    assert figures["window_term_pct"] == pytest.approx(term * 100, rel=1e-6)
    assert figures["m_star"] == pytest.approx(4 / 7 + term, rel=1e-9)
    assert figures["m_star_error_pct"] == pytest.approx((4 / 7 + term - 0.5) * 100, rel=1e-6)


def test_window_term_sign():
    # the same step taken downwards gives the opposite sign
    up = measure(with_y1(synthetic([4] * 128), start=0.0, end=0.2))["window_term_pct"]
    down = measure(with_y1(synthetic([4] * 128), start=0.2, end=0.0))["window_term_pct"]
    assert up > 0 > down
    assert up == pytest.approx(-down, rel=1e-9)


def test_reference_power_adds():
    figures = measure(synthetic([4] * 128, vdd_current=-1e-3, ref_current=-0.1e-3))
    assert figures["power_mw"] == pytest.approx(1.8 + 0.13 + 0.05 + 0.09, rel=1e-3)


def test_bubble_is_counted():
    columns = synthetic([4] * 128)
    columns["d6"] = np.where(columns["time"] > 20 * PERIOD, VDD, columns["d6"])
    assert measure(columns)["bubbles"] > 0


def test_no_valid_fails():
    columns = synthetic([4] * 128)
    columns["valid"][:] = 0
    with pytest.raises(MeasurementError, match="VALID never rose"):
        measure(columns)


def test_short_run_fails():
    columns = synthetic([4] * 100, cycles=8 + 110)
    with pytest.raises(MeasurementError):
        measure(columns)


def write_table(path, columns, rows=None):
    names = COLUMNS
    lines = []
    for i in range(len(columns["time"]) if rows is None else rows):
        lines.append(" ".join(f"{columns['time'][i]:.6e} {columns[name][i]:.6e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def test_file_round_trip(tmp_path):
    columns = synthetic([5, 6] * 64, vin_fs=0.5)
    step = slice(None, None, 20)
    thin = {name: values[step] for name, values in columns.items()}
    write_table(tmp_path / "wake.dat", thin)
    figures = measure(read_wrdata(tmp_path / "wake.dat", COLUMNS))
    assert figures["mean_code"] == pytest.approx(4 / 7, abs=1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such"):
        read_wrdata(tmp_path / "absent.dat", COLUMNS)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wake.dat"
    columns = synthetic([4] * 128)
    write_table(path, columns, rows=50)
    text = path.read_text().splitlines()
    text[10] = text[10].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(MeasurementError, match="not a number"):
        read_wrdata(path, COLUMNS)


def test_truncated_line_fails(tmp_path):
    path = tmp_path / "wake.dat"
    write_table(path, synthetic([4] * 128), rows=50)
    path.write_text(path.read_text() + "1.0e-6 0.5\n")
    with pytest.raises(MeasurementError, match="columns"):
        read_wrdata(path, COLUMNS)


def test_deck_runs_both_releases_on_one_circuit():
    text = deck(DECK.read_text(), "/h/header.spice", "/h/cells.spice", 0.6, -1, reltol=1e-5)
    assert ".param vin_fs=0.6 pd_phase_ns=-1\n" in text
    assert "reltol=1e-05" in text and "reltol=2e-4" not in text
    assert ".include /h/header.spice" in text and ".lib" not in text
    assert ".param vdd=" not in text
    assert text.count(".include ") == 2 + 3
    # the 128-code run first, then the short run that stops at VALID
    long_run, short_run = text.index("wrdata wake.dat"), text.index("wrdata short.dat")
    stop = text.index("stop when v(valid) > 1.4")
    assert long_run < stop < short_run
    assert text.count("\nrusage ") == 2


def test_deck_of_another_level_has_no_short_run():
    text = deck(DECK.read_text(), "/h/header.spice", "/h/cells.spice", -0.6, -1, short=False)
    assert ".param vin_fs=-0.6 pd_phase_ns=-1\n" in text
    assert "wrdata wake.dat" in text and "wrdata short.dat" not in text
    assert "stop when" not in text and "alter " not in text
    assert text.count("\nrusage ") == 1
    assert text.rstrip().endswith(".endc\n.end")
    with pytest.raises(MeasurementError, match="short-run sections"):
        deck(DECK.read_text().replace("* The short run on the same circuit", "* gone"), "h", "n", -0.6, -1,
             short=False)


def test_analysis_seconds_split_the_sum():
    log = "Transient analysis time = 600.5\nTransient iterations = 9\nTransient analysis time = 680.5\n"
    assert analysis_seconds(log) == pytest.approx((600.5, 80.0))


def test_analysis_seconds_that_fall_fail():
    with pytest.raises(MeasurementError, match="not the sum"):
        analysis_seconds("Transient analysis time = 80\nTransient analysis time = 60\n")


def test_analysis_seconds_missing_or_garbled_fail():
    with pytest.raises(MeasurementError, match="expected 2"):
        analysis_seconds("Transient analysis time = 600\n")
    with pytest.raises(MeasurementError, match="expected 2"):
        analysis_seconds("Transient analysis time = 600\nTransient analysis time = six\n")
    with pytest.raises(MeasurementError, match="expected 1"):
        analysis_seconds("Transient analysis time = 600\nTransient analysis time = 680\n", runs=1)


def test_analysis_seconds_of_the_long_run_alone():
    assert analysis_seconds("Transient analysis time = 600.5\n", runs=1) == (600.5, None)


def test_deck_without_its_parameter_line_fails():
    text = DECK.read_text().replace(".param vin_fs", "* .param vin_fs")
    with pytest.raises(MeasurementError, match="expected one"):
        deck(text, "h", "n", 0.37, -1)


def test_trim_code_of_the_deck():
    from bealoop.wake import trim_code
    assert trim_code(DECK.read_text()) == 3
    assert trim_code(".param trim2=1 trim1=0 trim0=0\n") == 4
    assert trim_code(".param trim2=0 trim1=0 trim0=1\n") == 1
    with pytest.raises(MeasurementError):
        trim_code("* no trim line\n")


def ideal_blocks(folder, header, netlist, vin_fs, code):
    return {"corner": "tt", "source": "test", "trim_code": code,
            "int1": {"a": 0.3, "ota_gain": None, "feedback_factor": 0.7, "charge_levels_fs": [0.0],
                     "charge_counts": [0, 7], "charge_error_fs": [[0.0, 0.0]]},
            "int2": {"pole": 1.0}, "cpu_s": {"ota_ac": 1.0, "integrator": 2.0}}


def test_agreement_of_the_ideal_loop(tmp_path, monkeypatch):
    from bealoop import characterise, wake
    monkeypatch.setattr(characterise, "characterise_dc", ideal_blocks)
    monkeypatch.setattr(characterise, "gain", lambda folder, header, netlist, cpu: {"g": 9.3, "offset_v": 0.0})
    transistors = {"mean_code": 0.37 + 0.004, "m_star": 0.37 - 0.002}
    found = wake.agreement(tmp_path, "header", "netlist", 0.37, -1.0, 3, transistors)
    # the ideal loop's m* is the input, and its mean is off by its own window term
    assert found["model_m_star"] == pytest.approx(0.37, abs=1e-9)
    assert found["agreement_m_star_pct"] == pytest.approx(0.2, abs=1e-6)
    assert found["agreement_pct"] == pytest.approx(abs(found["model_mean_code"] - 0.374) * 100)
    assert found["model_mean_code"] + found["model_window_term_pct"] / 100 == pytest.approx(0.37, abs=1e-9)
    assert found["cpu_s_blocks"] == 3.0


def test_children_seconds_counts_a_finished_child():
    import subprocess
    import sys
    from bealoop.table import children_seconds
    before = children_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    spent = children_seconds() - before
    assert 0 < spent < 30
