import pytest

from bealoop.logic import parse_transcript
from bealoop.table import MeasurementError

GOOD = """wake_sequencer_tb: checks = 1492 failures = 0 unknown_outputs = 0
/work/main/tests/logic/wake_sequencer_tb.sv:164: $finish called at 91698984 (1ps)
"""

FAILED = """FAIL after a CLK edge at 1465.840 ns: rst 0 valid 0, expected 1 0
FAIL before a rising edge at 1659.652 ns: rst x valid 0, expected 1 0
wake_sequencer_tb: checks = 1492 failures = 2 unknown_outputs = 1
FATAL: wake_sequencer_tb.sv:163: wake_sequencer_tb: 2 checks failed
"""


def test_good_transcript():
    assert parse_transcript(GOOD) == {"checks": 1492, "failures": 0, "unknown_outputs": 0}


def test_failures_and_unknowns():
    result = parse_transcript(FAILED)
    assert result["failures"] == 2
    assert result["unknown_outputs"] == 1


def test_missing_or_truncated_transcript_fails():
    with pytest.raises(MeasurementError, match="summary"):
        parse_transcript("")
    with pytest.raises(MeasurementError, match="summary"):
        parse_transcript(FAILED.splitlines()[0] + "\n")
    with pytest.raises(MeasurementError, match="summary"):
        parse_transcript("wake_sequencer_tb: checks = 1492 failures = 0 unknown_outp\n")


def test_inconsistent_transcript_fails():
    with pytest.raises(MeasurementError, match="listed"):
        parse_transcript(FAILED.replace("failures = 2", "failures = 3"))
    with pytest.raises(MeasurementError, match="no check"):
        parse_transcript(GOOD.replace("checks = 1492", "checks = 0"))
