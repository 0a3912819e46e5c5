import json

import pytest

from bealoop.flow import parse_metrics, parse_timing, routing_metrics, violations, worst
from bealoop.table import MeasurementError

SLOW = """liberty = sky130_fd_sc_hd__ss_n40C_1v60.lib
setup_slack_ns = 9.3694
hold_slack_ns = 0.6416
antenna_violations = 0
"""

FAST = """liberty = sky130_fd_sc_hd__ff_n40C_1v95.lib
setup_slack_ns = 9.7951
hold_slack_ns = 0.1564
antenna_violations = 0
"""


def write_metrics(folder, drc=0, antenna=0, design=0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "5_1_grt.json").write_text(json.dumps({"globalroute__design__violations": design}))
    (folder / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
        "detailedroute__antenna__violating__pins": antenna,
    }))


def test_known_report():
    assert parse_timing(SLOW) == {"setup_slack_ns": 9.3694, "hold_slack_ns": 0.6416, "antenna_violations": 0}


def test_worst_over_two_corners_in_both_orders():
    slow, fast = parse_timing(SLOW), parse_timing(FAST)
    expected = {"setup_slack_ns": 9.3694, "hold_slack_ns": 0.1564}
    assert worst({"slow": slow, "fast": fast}) == expected
    assert worst({"fast": fast, "slow": slow}) == expected


def test_negative_slack_is_worst():
    fast = parse_timing(FAST.replace("hold_slack_ns = 0.1564", "hold_slack_ns = -0.0200"))
    assert worst({"slow": parse_timing(SLOW), "fast": fast})["hold_slack_ns"] == -0.02


def test_missing_or_garbled_report_fails():
    with pytest.raises(MeasurementError, match="no setup_slack_ns"):
        parse_timing("")
    with pytest.raises(MeasurementError, match="no hold_slack_ns"):
        parse_timing(SLOW.replace("hold_slack_ns", "hold_slak_ns"))
    with pytest.raises(MeasurementError, match="not a number"):
        parse_timing(SLOW.replace("9.3694", "9.36.94"))
    with pytest.raises(MeasurementError, match="no corner"):
        worst({})


def test_violations_count_drc_antenna_and_design(tmp_path):
    write_metrics(tmp_path, drc=3, antenna=1, design=2)
    corners = {"slow": parse_timing(SLOW), "fast": parse_timing(FAST)}
    assert violations(routing_metrics(tmp_path), corners) == 6
    corners["fast"]["antenna_violations"] = 4
    assert violations(routing_metrics(tmp_path), corners) == 9


def test_missing_or_garbled_metrics_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        routing_metrics(tmp_path)
    write_metrics(tmp_path)
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(MeasurementError):
        routing_metrics(tmp_path)
    with pytest.raises(MeasurementError, match="not a count"):
        parse_metrics('{"detailedroute__route__drc_errors": "ERR"}', ["detailedroute__route__drc_errors"])
    with pytest.raises(MeasurementError, match="not a count"):
        parse_metrics("{}", ["detailedroute__route__drc_errors"])
