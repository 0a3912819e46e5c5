import pytest

from bealoop.datasheet import by_corner, characteristics, read_trim_table, read_values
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


def test_corners_in_both_orders():
    entries = [("tt", 9.31), ("ss_hot", 8.94), ("ff_hot", 9.55)]
    expected = {"tt": (9.31, 9.31), "ss_hot": (8.94, 8.94), "ff_hot": (9.55, 9.55)}
    assert by_corner(entries) == expected
    assert by_corner(entries[::-1]) == expected


def test_samples_of_a_corner_give_a_range():
    entries = [("tt sample 1", 2.0), ("tt sample 2", 1.0), ("tt sample 3", 3.0)]
    assert by_corner(entries) == {"tt": (1.0, 3.0)}
    assert by_corner(entries[::-1]) == {"tt": (1.0, 3.0)}
    statistic = [("tt, 3sigma of 10 samples", -1.26), ("tt, 3sigma of 10 samples", 1.96)]
    assert by_corner(statistic) == {"tt": (-1.26, 1.96)}


def test_nothing_or_no_corner_fails():
    with pytest.raises(MeasurementError):
        by_corner([])
    with pytest.raises(MeasurementError):
        by_corner([("nokit_corner", 1.0)])


def test_table_marks_rows_without_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    text = "\n".join(characteristics(ROWS, read_values(path)))
    assert ("   * - Differential gain of G\n     - 9.31\n     - \n     - 8.94\n     - 9.55\n"
            "     - at least 8.742, at most 9.858") in text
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


def test_markdown_table_known_answer(tmp_path):
    from bealoop.datasheet import markdown_table, rst_table
    path = tmp_path / "seeds.md"
    path.write_text("| seed | sndr_db | error |\n|---|---|---|\n| 1 | 73.10 |  |\n| 2 | 72.40 |  |\n\n2 seeds ran, 0 failed.\n")
    header, rows, after = markdown_table(path)
    assert header == ["seed", "sndr_db", "error"]
    assert rows == [["1", "73.10", ""], ["2", "72.40", ""]]
    assert after == "2 seeds ran, 0 failed."
    assert rst_table(header, rows, after)[3:6] == ["   * - seed", "     - sndr_db", "     - error"]


@pytest.mark.parametrize("text", ["", "no table\n", "| a | b |\n|---|---|\n", "| a | b |\n|---|---|\n| 1 |\n"])
def test_garbled_markdown_table_fails(tmp_path, text):
    from bealoop.datasheet import markdown_table
    path = tmp_path / "level.md"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        markdown_table(path)
