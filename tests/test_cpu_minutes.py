import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from cpu_minutes import by_bench, from_logs, from_times  # noqa: E402


def test_times_line():
    assert from_times("12m30.0s 1m30.0s") == pytest.approx(14.0)
    assert from_times("0m0.6s 0m0.0s") == pytest.approx(0.01)


def test_garbled_times_line_fails():
    with pytest.raises(ValueError):
        from_times("12.5 1.5")
    with pytest.raises(ValueError):
        from_times("")


def test_logs_take_the_analysis_time_not_the_elapsed_time(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "run.log").write_text(
        "Total analysis time (seconds) = 120\nTotal elapsed time (seconds) = 900\n")
    (tmp_path / "long.log").write_text("Total analysis time (seconds) = 60.0\n")
    (tmp_path / "other.log").write_text("no simulator here\n")
    # two runs on one circuit: ngspice's second report is the sum of both
    (tmp_path / "wake.log").write_text("Transient analysis time = 20\nTransient analysis time = 60\n")
    assert from_logs(tmp_path) == pytest.approx(4.0)


def test_no_logs_fails(tmp_path):
    with pytest.raises(ValueError, match="no ngspice log"):
        from_logs(tmp_path)


def test_minutes_by_bench(tmp_path):
    for folder, seconds in [("bealoop/spec/wake/tt", 600), ("bealoop/spec/wake/ss_cold", 1200),
                            ("bealoop/spec/trim/tt", 120), ("ota/spec/ota_gain/tt", 6)]:
        (tmp_path / folder).mkdir(parents=True)
        (tmp_path / folder / "run.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
    (tmp_path / "ota" / "lvs").mkdir()
    (tmp_path / "ota" / "lvs" / "netgen.log").write_text("Circuits match uniquely.\n")
    assert by_bench(tmp_path) == pytest.approx({"bealoop/wake": 30.0, "bealoop/trim": 2.0, "ota/ota_gain": 0.1})
