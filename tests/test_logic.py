import pytest

from aegboost.logic import LogicError, parse

GOOD = """case low_30: corner low at 0.3 V, lowest passing code 4 (low, margin 11.0 mV), trials 11 5 2 11 4 3 11, cal_done at code 4
failures = 0
checks = 2757
rtl/aegboost_ctrl_tb.sv:636: $finish called at 135581875 (1ns)
"""

FAILED = """FAIL low_30: cal_done did not rise within 12000 cycles, expected code 4
case low_30: corner low at 0.3 V, lowest passing code 4 (low, margin 11.0 mV), trials 11 5 2 11 3 11 4 3 11 3, cal_done low
FAIL recal_done: after recal: cal_done 1 code 11, expected 0 and 11
failures = 2
checks = 2696
"""


def test_good():
    values, fails = parse(GOOD, "failures")
    assert values == {"failures": 0, "checks": 2757}
    assert fails == []


def test_failures_listed():
    values, fails = parse(FAILED, "failures")
    assert values["failures"] == 2
    assert [line.split(":")[0] for line in fails] == ["FAIL low_30", "FAIL recal_done"]


def test_reset_count():
    values, _ = parse("unknown_outputs = 0\nchecks = 4020\n", "unknown_outputs")
    assert values == {"unknown_outputs": 0, "checks": 4020}


@pytest.mark.parametrize("text", [
    GOOD.replace("failures = 0", "failures = none"),
    GOOD.replace("failures = 0", "failures = 0.5"),
    GOOD.replace("checks = 2757", "checks = -1"),
    GOOD.replace("failures = 0", "failures=0"),
    GOOD.replace("checks = 2757", "checks = 27 57"),
])
def test_garbled(text):
    with pytest.raises(LogicError, match="unreadable"):
        parse(text, "failures")


def test_missing_end():
    text = GOOD.split("failures")[0]
    with pytest.raises(LogicError, match="did not reach its end"):
        parse(text, "failures")


def test_stopped_at_limit():
    text = GOOD.split("failures")[0] + "FAIL bench stopped at its limit of 1000000 reference cycles\n"
    with pytest.raises(LogicError, match="did not reach its end"):
        parse(text, "failures")


def test_missing_checks():
    with pytest.raises(LogicError, match="no `checks = ` line"):
        parse("failures = 0\n", "failures")


def test_count_disagrees_with_fail_lines():
    with pytest.raises(LogicError, match="2 FAIL lines"):
        parse(FAILED.replace("failures = 2", "failures = 0"), "failures")


def test_printed_twice():
    with pytest.raises(LogicError, match="twice"):
        parse(GOOD + "failures = 0\n", "failures")


def test_other_count_is_missing():
    with pytest.raises(LogicError, match="unknown_outputs"):
        parse(GOOD, "unknown_outputs")
