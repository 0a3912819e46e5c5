import pytest

from bealoop.datasheet import characteristics, read_trim_table, read_values, spread
from bealoop.table import MeasurementError

VALUES = """row,where,value,unit,netlist
gain_stage_gain,tt,9.31,,schematic
gain_stage_gain,ss_hot,8.94,,schematic
gain_stage_gain,ff_hot,9.55,,schematic
mean_code_error_typical,tt pd_phase_ns=-1 vin_fs=-0.6,0.045,%,schematic
model_agreement,tt,,%,schematic
"""

ROWS = [
    {"name": "gain_stage_gain", "figure": "gain_loop.gain", "min": 8.742, "max": 9.858,
     "about": "Differential gain of G"},
    {"name": "sndr", "figure": "model.sndr_db", "min": 70, "unit": "dB", "about": "Model SNDR"},
]


def test_values_known_answer(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = read_values(path)
    assert values["gain_stage_gain"] == [("tt", 9.31), ("ss_hot", 8.94), ("ff_hot", 9.55)]
    assert values["mean_code_error_typical"] == [("tt pd_phase_ns=-1 vin_fs=-0.6", 0.045)]
    assert "model_agreement" not in values


def test_spread_in_both_orders():
    entries = [("tt", 9.31), ("ss_hot", 8.94), ("ff_hot", 9.55)]
    assert spread(entries) == (8.94, 9.31, 9.55)
    assert spread(entries[::-1]) == (8.94, 9.31, 9.55)
    assert spread([("tt sample 1", 2.0), ("tt sample 2", 1.0)]) == (1.0, None, 2.0)


def test_spread_of_nothing_fails():
    with pytest.raises(MeasurementError):
        spread([])


def test_table_marks_rows_without_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    text = "\n".join(characteristics(ROWS, read_values(path)))
    assert "   * - Differential gain of G\n     - 8.94\n     - 9.31\n     - 9.55\n     - at least 8.742, at most 9.858" in text
    assert "   * - Model SNDR\n     - not measured" in text


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\ngain_stage_gain,tt,9.31\n",
    "row,where,value,unit,netlist\ngain_stage_gain,tt,nine,,schematic\n",
    "row,where,value,unit,netlist\ngain_stage_gain,tt\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_values(tmp_path / "values.csv")


def trim_logs(folder, codes=range(8), best=3):
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        log = folder / "spec" / "trim_table" / corner / "command.log"
        log.parent.mkdir(parents=True)
        lines = [f"pole_code{code} = {0.98 + 0.006 * code:.4f}" for code in codes]
        log.write_text("\n".join(lines + [f"best_code = {best}", ""]))


def test_trim_table_known_answer(tmp_path):
    trim_logs(tmp_path)
    poles, best = read_trim_table(tmp_path)
    assert poles["ss_hot"][0] == pytest.approx(0.98) and poles["ss_hot"][7] == pytest.approx(1.022)
    assert best == {"tt": 3, "ss_cold": 3, "ss_hot": 3, "ff_hot": 3}


def test_trim_table_with_a_code_missing_fails(tmp_path):
    trim_logs(tmp_path, codes=range(7))
    with pytest.raises(MeasurementError):
        read_trim_table(tmp_path)


def test_trim_table_with_a_corner_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_trim_table(tmp_path)
