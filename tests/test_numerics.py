import pytest

from bealoop.numerics import compare, figures
from bealoop.table import MeasurementError


def write(folder, variant, m_star):
    path = folder / "spec" / "wake" / variant
    path.mkdir(parents=True)
    (path / "command.log").write_text(f"valid_us = 1.5\nm_star = {m_star}\nbubbles = 0\n")


def test_difference_in_percent_of_full_scale(tmp_path):
    write(tmp_path / "normal", "tt", 0.3712)
    write(tmp_path / "tight", "tt", 0.3702)
    (row,) = compare(figures(tmp_path / "normal"), figures(tmp_path / "tight"))
    assert row[3] == pytest.approx(0.1, abs=1e-9)
    assert row[4] is False


def test_both_orders_and_worst(tmp_path):
    write(tmp_path / "normal", "tt", 0.3700)
    write(tmp_path / "normal", "ff_hot", 0.3750)
    write(tmp_path / "tight", "tt", 0.3705)
    write(tmp_path / "tight", "ff_hot", 0.3720)
    rows = {row[0]: row for row in compare(figures(tmp_path / "normal"), figures(tmp_path / "tight"))}
    assert rows["tt"][3] == pytest.approx(0.05) and rows["tt"][4]
    assert rows["ff_hot"][3] == pytest.approx(0.3) and not rows["ff_hot"][4]
    swapped = {row[0]: row for row in compare(figures(tmp_path / "tight"), figures(tmp_path / "normal"))}
    assert swapped["ff_hot"][3] == pytest.approx(rows["ff_hot"][3])


def test_missing_variant_fails(tmp_path):
    write(tmp_path / "normal", "tt", 0.37)
    write(tmp_path / "normal", "ff_hot", 0.37)
    write(tmp_path / "tight", "tt", 0.37)
    with pytest.raises(MeasurementError, match="one error control"):
        compare(figures(tmp_path / "normal"), figures(tmp_path / "tight"))


def test_garbled_or_empty_run_fails(tmp_path):
    write(tmp_path / "garbled", "tt", "0.3x7")
    with pytest.raises(MeasurementError, match="not a number"):
        figures(tmp_path / "garbled")
    with pytest.raises(MeasurementError, match="no wake run"):
        figures(tmp_path / "empty")
