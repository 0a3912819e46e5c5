import shutil

import numpy as np
import pytest

from bealoop import model
from bealoop.spectrum import sndr
from bealoop.table import MeasurementError

CASES = model.ROOT / "tests" / "cases"
NOMINAL = CASES / "model_params_nominal.json"
ERRORS = CASES / "model_params_errors.json"
A = 0.3


def ideal_loop(samples, release):
    """The architecture's loop equations, with both integrators held at zero until release."""
    k = 9.3 * 0.8 / 0.4
    thresholds = (2 * np.arange(7) - 6) / 7
    y1 = y2 = 0.0
    codes, y1s = [], []
    for n, u in enumerate(samples):
        v = (2 * np.count_nonzero(k * y2 > thresholds) - 7) / 7
        codes.append(v)
        y1s.append(y1)
        if n >= release:
            y1, y2 = y1 + A * (u - v), y2 + 0.18 * (y1 - 0.6 * v)
    return np.array(codes), np.array(y1s)


@pytest.fixture(scope="module")
def nominal():
    return model.load_params(NOMINAL)


def test_ideal_model_gives_ideal_sqnr(nominal, tmp_path):
    figures, result = model.tone_run(nominal, tmp_path, noise=False)
    start = model.first_valid(result) - 1
    # RST falls with the edge of cycle release; the first code after it comes from y2 = 0
    release = int(np.nonzero(result["rst"] == 0)[0][0])
    codes, _ = ideal_loop(result["u"], release)
    expected = sndr(codes[start:start + model.TONE_SAMPLES], model.TONE_BIN)["sndr_db"]
    # second order, 3 bits, OSR 32 at -6 dBFS: about 75 dB
    assert expected == pytest.approx(75.0, abs=0.5)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.1)
    assert figures["tone_dbfs"] == pytest.approx(-6.0, abs=0.05)


def test_input_noise(nominal, tmp_path):
    rms = 1e-3
    noisy = dict(nominal, noise={"input_rms_fs": rms})
    quiet, _ = model.tone_run(nominal, tmp_path / "quiet", noise=False)
    loud, _ = model.tone_run(noisy, tmp_path / "loud")
    # white noise puts 1/32 of its power in the band; one record scatters by about 0.4 dB
    tone_power = 0.5 ** 2 / 2
    expected = tone_power / (rms ** 2 / 32 + tone_power / 10 ** (quiet["sndr_db"] / 10))
    assert loud["sndr_db"] == pytest.approx(10 * np.log10(expected), abs=1.0)


@pytest.mark.parametrize("level", [0.37, -0.6, 0.6])
def test_dc_mean_code(nominal, tmp_path, level):
    result = model.run_model(nominal, np.full(400, level), tmp_path, noise=False)
    figures = model.dc_figures(result, A)
    release = int(np.nonzero(result["rst"] == 0)[0][0])
    codes, y1 = ideal_loop(result["u"], release)
    first = model.first_valid(result) - 1
    assert first == release + 2
    assert figures["mean_code"] == pytest.approx(codes[first:first + 128].mean(), abs=1e-12)
    # m* has no window term; the raw mean is within the window's 4a/7 of y1
    assert figures["m_star"] == pytest.approx(level, abs=1e-9)
    assert abs(figures["mean_code"] - level) <= 4 / 7 / 128 + 1e-12


def test_sequencer_timing(nominal, tmp_path):
    result = model.run_model(nominal, np.zeros(40), tmp_path, noise=False, pd_release_cycle=6)
    release = int(np.nonzero(result["rst"] == 0)[0][0])
    # two synchroniser flops and three cycles of reset, then VALID three codes later
    assert release == 6 + 4
    assert model.first_valid(result) == release + 3
    assert np.all(result["y1"][:release + 1] == 0) and np.all(result["y2"][:release + 1] == 0)


@pytest.mark.skipif(shutil.which("verilator") is None, reason="Verilator is not installed")
def test_icarus_and_verilator_agree(tmp_path):
    params = model.load_params(ERRORS)
    samples = model.tone(1200)
    runs = [model.run_model(params, samples, tmp_path / simulator, simulator=simulator)
            for simulator in model.SIMULATORS]
    assert (tmp_path / "icarus" / "model.out").read_text() == (tmp_path / "verilator" / "model.out").read_text()
    assert runs[0]["count"].min() < 2 and runs[0]["count"].max() > 5


def test_errors_move_the_codes(nominal, tmp_path):
    samples = model.tone(600)
    ideal = model.run_model(nominal, samples, tmp_path / "ideal", noise=False)
    erred = model.run_model(model.load_params(ERRORS), samples, tmp_path / "erred", noise=False)
    assert not np.array_equal(ideal["y1"], erred["y1"])


def test_charge_table_is_linear_in_count():
    levels, errors = model.charge_table({"charge_levels_fs": [-0.6, 0.6], "charge_counts": [0, 3, 4, 7],
                                         "charge_error_fs": [[0.0, 3.0, 4.0, 7.0], [1.0, 1.0, 1.0, 1.0]]})
    assert levels == [-0.6, 0.6]
    assert errors[0] == pytest.approx(list(range(8)))
    assert errors[1] == pytest.approx([1.0] * 8)


def test_bad_parameters(nominal):
    broken = dict(nominal, int2=dict(nominal["int2"], pole=float("nan")))
    with pytest.raises(MeasurementError, match="int2.pole"):
        model.check_params(broken)
    with pytest.raises(MeasurementError, match="lack"):
        model.check_params({"int1": {}})


def test_mismatch_draws_are_seeded(nominal):
    first = model.mismatch_draw(nominal, 1)
    assert first == model.mismatch_draw(nominal, 1)
    assert first["int1"]["unit_errors"] != model.mismatch_draw(nominal, 2)["int1"]["unit_errors"]


def output_lines(count):
    return "".join(f"{n} 0 1 3 0.0 0.0\n" for n in range(count))


def test_output_truncated(tmp_path):
    path = tmp_path / "model.out"
    path.write_text(output_lines(90))
    with pytest.raises(MeasurementError, match="90 cycles, expected 100"):
        model.read_output(path, 100)


def test_output_garbled(tmp_path):
    path = tmp_path / "model.out"
    path.write_text(output_lines(10) + "10 0 1 x 0.0 0.0\n")
    with pytest.raises(MeasurementError, match="garbled"):
        model.read_output(path, 11)


def test_output_empty(tmp_path):
    path = tmp_path / "model.out"
    path.write_text("")
    with pytest.raises(MeasurementError, match="0 cycles"):
        model.read_output(path, 10)
    with pytest.raises(MeasurementError, match="no output"):
        model.read_output(tmp_path / "missing.out", 10)
