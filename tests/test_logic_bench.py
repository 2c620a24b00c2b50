"""Reading the sequencer testbench's log"""

import pytest

from sartools.logic_bench import BenchError, read_summary

PASSING = """logic bench: sequencer in the ideal model, 15385 ps clock
reset test: 0 unknown output bits
96 conversions, 7898 checks
failures = 0
reset_unknown_outputs = 0
"""


def test_reads_a_passing_log():
    assert read_summary(PASSING) == {"failures": 0, "reset_unknown_outputs": 0, "conversions": 96, "checks": 7898}


def test_reads_failures_and_unknown_outputs():
    text = "FAIL at 10 ps: x\nFAIL at 20 ps: y\n" + PASSING.replace("failures = 0", "failures = 2")
    text = text.replace("reset_unknown_outputs = 0", "reset_unknown_outputs = 61")
    figures = read_summary(text)
    assert figures["failures"] == 2
    assert figures["reset_unknown_outputs"] == 61


@pytest.mark.parametrize("broken", [
    PASSING.replace("failures = 0\n", ""),
    PASSING.replace("reset_unknown_outputs = 0", "reset_unknown_outputs = x"),
    PASSING.replace("96 conversions, 7898 checks\n", ""),
    PASSING.replace("7898 checks", "0 checks"),
    PASSING + "failures = 0\n",
    "FAIL at 10 ps: x\n" + PASSING,
    "",
])
def test_refuses_a_broken_log(broken):
    with pytest.raises(BenchError):
        read_summary(broken)
