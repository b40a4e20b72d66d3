# ---------------------------------------------------------------------------
# test_logic.py : control logic bench results from known run output
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from intact.logic import LogicError, parse_case, parse_reset, tally

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def text(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- scenarios
def test_passing_case():
    assert parse_case("slip", text("slip_pass.log"), 0) == {"checks": 19, "failures": 0}


def test_failing_case_counts_checks_and_assertions():
    assert parse_case("cold_125", text("cold_fail.log"), 1) == {"checks": 9, "failures": 3}


def test_crash_without_summary_fails():
    with pytest.raises(LogicError, match="summary"):
        parse_case("exact_lock", text("crash.log"), 1)


def test_garbled_count_fails():
    with pytest.raises(LogicError, match="not a count"):
        parse_case("exact_lock", text("garbled.log"), 0)


def test_missing_output_fails():
    with pytest.raises(LogicError):
        parse_case("slip", "", 0)


def test_exit_code_must_match_failures():
    with pytest.raises(LogicError, match="exit"):
        parse_case("slip", text("slip_pass.log"), 1)
    with pytest.raises(LogicError, match="exit"):
        parse_case("cold_125", text("cold_fail.log"), 0)


def test_failure_lines_must_match_count():
    dropped = text("cold_fail.log").replace("fail cold_125: assertion", "note cold_125: assertion")
    with pytest.raises(LogicError, match="failure lines"):
        parse_case("cold_125", dropped, 1)


def test_summary_of_another_case_fails():
    with pytest.raises(LogicError, match="names case"):
        parse_case("exact_lock", text("slip_pass.log"), 0)


def test_two_summaries_fail():
    doubled = text("slip_pass.log") * 2
    with pytest.raises(LogicError, match="2 summary"):
        parse_case("slip", doubled, 0)


def test_case_without_checks_fails():
    with pytest.raises(LogicError, match="no checks"):
        parse_case("slip", "case slip checks=0 failures=0\n", 0)


# ---------------------------------------------------------------- totals
def test_tally_adds_failures_in_either_order():
    first = {"checks": 9, "failures": 3}
    second = {"checks": 19, "failures": 0}
    assert tally({"cold_125": first, "slip": second}) == {"failures": 3, "cases": 2}
    assert tally({"slip": second, "cold_125": first}) == {"failures": 3, "cases": 2}


# ---------------------------------------------------------------- reset test
def test_reset_clean():
    assert parse_reset(text("reset_pass.log"), 0) == 0


def test_reset_counts_unknown_bits():
    assert parse_reset(text("reset_unknown.log"), 0) == 10


def test_reset_without_count_fails():
    with pytest.raises(LogicError, match="0 x_outputs"):
        parse_reset("sample released: outputs 0000\n", 0)


def test_reset_garbled_count_fails():
    with pytest.raises(LogicError, match="not a count"):
        parse_reset("reset x_outputs=-1\n", 0)


def test_reset_tool_failure_fails():
    with pytest.raises(LogicError, match="exited"):
        parse_reset(text("reset_pass.log"), 1)
