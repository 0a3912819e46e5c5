import numpy as np
import pytest

from bealoop.table import MeasurementError
from bealoop.trim import CENTRE_CODE, CYCLES, figures, parse, pole


def decay(value, pole_value, offset=0.0, drift=0.0):
    """y2 at each cycle for a start value, with a common drift that the difference must cancel."""
    return [value * pole_value ** n + offset + drift * n for n in range(CYCLES)]


def log_of(runs):
    lines = []
    for (compensated, code, sign), values in runs.items():
        for n, value in enumerate(values):
            lines.append(f"trim_sample comp={compensated} code={code} sign={sign} n={n} y={value:.9e}")
    return "\n".join(lines)


def runs_for(poles, uncompensated=0.7):
    runs = {}
    for code, value in poles.items():
        runs[(1, code, 1)] = decay(0.005, value, drift=1e-3)
        runs[(1, code, -1)] = decay(-0.005, value, drift=1e-3)
    runs[(0, CENTRE_CODE, 1)] = decay(0.005, uncompensated)
    runs[(0, CENTRE_CODE, -1)] = decay(-0.005, uncompensated)
    return runs


def test_pole_of_known_decay():
    assert pole(decay(0.005, 0.98), decay(-0.005, 0.98)) == pytest.approx(0.98, abs=1e-9)
    assert pole(decay(0.005, 1.02), decay(-0.005, 1.02)) == pytest.approx(1.02, abs=1e-9)


def test_best_code_either_order():
    rising = {code: 0.97 + 0.008 * code for code in range(8)}  # code 4 gives 1.002
    falling = {code: 1.03 - 0.008 * code for code in range(8)}  # code 4 gives 0.998
    for poles, best in ((rising, 4), (falling, 4)):
        result = figures(parse(log_of(runs_for(poles))))
        assert result["best_code"] == best
        assert result["pole_error"] == pytest.approx(0.002, abs=1e-6)
    skewed = {code: 0.95 + 0.01 * code for code in range(8)}  # code 5 gives 1.0
    assert figures(parse(log_of(runs_for(skewed))))["best_code"] == 5
    assert figures(parse(log_of(runs_for(dict(reversed(list(skewed.items())))))))["best_code"] == 5


def test_untrimmed_and_uncompensated():
    poles = {code: 0.97 + 0.01 * code for code in range(8)}
    result = figures(parse(log_of(runs_for(poles, uncompensated=0.69))))
    assert result["pole_error_untrimmed"] == pytest.approx(abs(1 - poles[CENTRE_CODE]), abs=1e-9)
    assert result["pole_uncompensated"] == pytest.approx(0.69, abs=1e-9)


def test_swapped_runs_fail():
    runs = runs_for({code: 0.99 for code in range(8)})
    runs[(1, 2, 1)], runs[(1, 2, -1)] = runs[(1, 2, -1)], runs[(1, 2, 1)]
    with pytest.raises(MeasurementError, match="apart"):
        figures(parse(log_of(runs)))


def test_missing_code_fails():
    runs = runs_for({code: 0.99 for code in range(8)})
    del runs[(1, 6, -1)]
    with pytest.raises(MeasurementError, match="code 6"):
        figures(parse(log_of(runs)))


def test_truncated_log_fails():
    text = log_of(runs_for({code: 0.99 for code in range(8)}))
    with pytest.raises(MeasurementError, match="samples"):
        parse("\n".join(text.splitlines()[:-3]))


def test_garbled_sample_fails():
    text = log_of(runs_for({code: 0.99 for code in range(8)})).replace("y=", "y=x", 1)
    with pytest.raises(MeasurementError, match="garbled"):
        parse(text)
