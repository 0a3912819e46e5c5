import pytest

from bealoop.crossings import collate, load, main

CONFIG = """
[[spec]]
name = "gain_stage_gain"
figure = "gain_loop.gain"
min = 8.742
max = 9.858
about = "Differential gain of G with its real load"

[[spec]]
name = "ota_offset"
figure = "ota_offset.offset_mv"
max = 4
unit = "mV"
samples = 10
statistic = "3sigma"
about = "OTA input-referred offset, 3 sigma over fixed-seed mismatch samples"

[[spec]]
name = "ota_offset_mismatch"
figure = "ota_offset.offset_mv"
max = 4
unit = "mV"
samples = 8
about = "OTA offset, every sample"
"""

TABLE = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n" + "|---" * 8 + "|\n"

GAIN_VALUES = """row,where,value,unit,netlist
gain_stage_gain,ss_cold_high,9.815106,,schematic
gain_stage_gain,ff_hot_low,8.706662,,schematic
"""
GAIN_TABLE = TABLE + (
    "| Differential gain of G with its real load | at least 8.742, at most 9.858 | 8.7067 |  | ff_hot_low "
    "| 8.7067 | 9.8151 | missed on the schematic |\n")

OFFSET_VALUES = """row,where,value,unit,netlist
ota_offset,"ss_cold_high, 3sigma of 10 samples",-1.27370269859166,mV,schematic
ota_offset,"ss_cold_high, 3sigma of 10 samples",1.98268479259166,mV,schematic
ota_offset,"ff_hot_low, 3sigma of 10 samples",-1.268004001980571,mV,schematic
ota_offset,"ff_hot_low, 3sigma of 10 samples",1.980376541980571,mV,schematic
"""
OFFSET_TABLE = TABLE + (
    "| OTA input-referred offset, 3 sigma over fixed-seed mismatch samples | at most 4 | 1.9827 | mV "
    "| ss_cold_high, 3sigma of 10 samples | -1.2737 | 1.9827 | met on the schematic |\n")

CORNERS = ["ss_cold_high", "ff_hot_low"]
ARGUMENTS = ["crossings.toml", "out", "--corners", "ss_cold_high,ff_hot_low", "--benches", "gain_loop", "ota_offset",
             "--without-samples", "ota_offset"]


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(CONFIG)
    (tmp_path / "crossings.toml").write_text('include = "signoff/limits.toml"\n')
    for bench, values, table in (("gain_loop", GAIN_VALUES, GAIN_TABLE), ("ota_offset", OFFSET_VALUES, OFFSET_TABLE)):
        folder = tmp_path / "out" / bench / "spec"
        folder.mkdir(parents=True)
        (folder / "values.csv").write_text(values)
        (folder / "table.md").write_text(table)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_known_table(project):
    gain, offset, every = collate(load("crossings.toml"), "out", CORNERS, ["gain_loop", "ota_offset"], ["ota_offset"])
    assert gain == ["gain_loop", "gain", "at least 8.742, at most 9.858", "9.815", "8.707", "missed", True]
    assert offset == ["ota_offset", "offset_mv (3 sigma of 10)", "at most 4 mV", "-1.274, 1.983", "-1.268, 1.98",
                      "met", False]
    assert every[3:] == ["not run", "not run", "not run", False]


def test_corners_in_either_order(project):
    rows = load("crossings.toml")
    forward = collate(rows, "out", CORNERS, ["ota_offset"], ["ota_offset"])[0]
    backward = collate(rows, "out", CORNERS[::-1], ["ota_offset"], ["ota_offset"])[0]
    assert forward[3:5] == backward[4:2:-1] == ["-1.274, 1.983", "-1.268, 1.98"]


def test_exit_status(project, capsys):
    assert main(ARGUMENTS) == 1
    assert main(ARGUMENTS[:5] + ["ota_offset", "--without-samples", "ota_offset"]) == 0
    assert main(ARGUMENTS[:5] + ["ota_offset"]) == 1
    assert main(ARGUMENTS[:3] + ["ss_cold_high,ff_hot_low,tt"] + ARGUMENTS[4:]) == 1
    assert main(ARGUMENTS[:5] + ["wake"]) == 2
    with pytest.raises(SystemExit, match="2"):
        main(ARGUMENTS[:2])
    capsys.readouterr()


@pytest.mark.parametrize("name, text, word", [
    ("values.csv", None, "missing"),
    ("table.md", None, "missing"),
    ("values.csv", OFFSET_VALUES + "ota_offset,ff_hot_low,1.98x,mV,schematic\n", "unreadable"),
    ("values.csv", OFFSET_VALUES + "ota_offset,tt,1.98,mV,schematic\n", "unreadable"),
    ("table.md", OFFSET_TABLE + "| OTA offset, every sample | at most 4 | 1.98 | mV |\n", "unreadable"),
    ("table.md", OFFSET_TABLE.replace("met on", "passed on"), "unreadable"),
])
def test_missing_or_garbled_output_fails(project, capsys, name, text, word):
    path = project / "out" / "ota_offset" / "spec" / name
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    for row in collate(load("crossings.toml"), "out", CORNERS, ["ota_offset"], ["ota_offset"]):
        assert row[3:] == [word, word, word, True]
    assert name in capsys.readouterr().err
    assert main(ARGUMENTS[:5] + ["ota_offset", "--without-samples", "ota_offset"]) == 1
