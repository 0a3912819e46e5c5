import pytest

from bealoop.crossings import judge, load, main, render
from bealoop.table import MeasurementError

CONFIG = """
[[spec]]
name = "gain_stage_gain"
figure = "gain_loop.gain"
min = 8.742
max = 9.858

[[spec]]
name = "ota_offset"
figure = "ota_offset.offset_mv"
max = 4
unit = "mV"
samples = 3
statistic = "3sigma"
"""


def write_config(root):
    (root / "signoff").mkdir()
    (root / "signoff" / "limits.toml").write_text(CONFIG)
    (root / "crossings.toml").write_text('include = "signoff/limits.toml"\n')
    return load("crossings.toml", root)


def write_run(out, bench, run, text):
    folder = out / bench / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_known_figures_pass_and_fail(tmp_path):
    config = write_config(tmp_path)
    out = tmp_path / "out"
    write_run(out, "gain_loop", "hot", "No. of Data Rows : 121\ngain                =  9.815106e+00\n")
    write_run(out, "gain_loop", "cold", "gain = 9.9\n")
    for sample, offset in enumerate([0.5, 1.0, 1.5], 1):
        write_run(out, "ota_offset", f"hot_sample_{sample}", f"offset_mv = {offset}\n")
        write_run(out, "ota_offset", f"cold_sample_{sample}", f"offset_mv = {-offset}\n")
    rows = judge(config, out, ["hot", "cold"], ["gain_loop", "ota_offset"])
    gain, offset = rows
    assert gain[:6] == ["gain_loop", "gain", "8.742 to 9.858", "9.815", "9.9 fail", "fail"]
    # 3 sigma of 0.5, 1.0, 1.5 is 1.0 +- 1.5, and of their negatives -1.0 -+ 1.5
    assert offset[3:6] == ["2.5", "-2.5", "pass"]
    assert "9.9 fail" in render(["hot", "cold"], rows)


def test_missing_or_garbled_figure_fails(tmp_path):
    config = write_config(tmp_path)
    out = tmp_path / "out"
    write_run(out, "gain_loop", "hot", "gain = 9.3x\n")
    write_run(out, "gain_loop", "cold", "bw_mhz = 10.7\n")
    write_run(out, "ota_offset", "hot_sample_1", "offset_mv = 0.5\n")
    write_run(out, "ota_offset", "hot_sample_2", "offset_mv = nan\n")
    gain, offset = judge(config, out, ["hot", "cold", "absent"], ["gain_loop", "ota_offset"])
    assert gain[3:] == ["not a number (9.3x)", "missing", "missing", "fail", True]
    assert offset[3:] == ["sample 2 not a number (nan)", "0 of 3 samples", "0 of 3 samples", "fail", True]


def test_rows_left_without_samples_are_not_run(tmp_path):
    config = write_config(tmp_path)
    (offset,) = judge(config, tmp_path / "out", ["hot"], ["ota_offset"], without_samples=["ota_offset"])
    assert offset[3:] == ["not run", "not run", False]


def test_exit_status(tmp_path, monkeypatch, capsys):
    write_config(tmp_path)
    monkeypatch.chdir(tmp_path)
    write_run(tmp_path / "out", "gain_loop", "hot", "gain = 9.3\n")
    assert main(["crossings.toml", "out", "--corners", "hot", "--benches", "gain_loop"]) == 0
    assert main(["crossings.toml", "out", "--corners", "hot,cold", "--benches", "gain_loop"]) == 1
    assert "missing" in capsys.readouterr().out
    assert main(["crossings.toml", "out", "--corners", "hot", "--benches", "gain_loop", "wake"]) == 2
    with pytest.raises(MeasurementError, match="no such configuration"):
        load("absent.toml", tmp_path)
