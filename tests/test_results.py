# ---------------------------------------------------------------------------
# test_results.py : result tables from a run's values
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from intact import results

CASES = Path(__file__).parent / "cases" / "results"


@pytest.fixture
def rows():
    return {row.name: row for row in results.read_rows(CASES / "limits.toml")}


@pytest.fixture
def values():
    return results.read_values(CASES / "values.csv")


# ---------------------------------------------------------------- worst value
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_an_upper_bound_is_the_largest(rows, values, order):
    chosen = results.worst(rows["reach_low"], values["reach_low"][::order])
    assert (chosen.value, chosen.where) == (3.90, "ff temp=-40")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lower_bound_is_the_least(rows, values, order):
    chosen = results.worst(rows["reach_high"], values["reach_high"][::order])
    assert (chosen.value, chosen.where) == (4.10, "ss temp=125")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_band_is_the_farthest_outside(rows, values, order):
    chosen = results.worst(rows["cycle_count"], values["cycle_count"][::order])
    assert (chosen.value, chosen.where) == (34, "ff")


def test_a_row_without_bound_has_no_worst(rows, values):
    with pytest.raises(results.ResultsError):
        results.worst(rows["divider_fmax"], values["divider_fmax"])


# ---------------------------------------------------------------- table lines
def test_entries_give_value_place_status_and_source(rows, values):
    pending = results.read_pending(CASES / "pending")
    lines = {line["row"]: line for line in results.entries(list(rows.values()), values, pending)}
    assert lines["reach_low"]["value"] == "3.9 GHz"
    assert lines["reach_low"]["where"] == "ff, -40 C"
    assert lines["reach_low"]["status"] == "not met, open"
    assert lines["reach_high"]["status"] == "met"
    assert lines["reach_high"]["limit"] == "at least 4 GHz"
    assert lines["cycle_count"]["status"] == "not met"
    assert lines["cycle_count"]["limit"] == "32"
    assert lines["divider_fmax (stretch)"]["value"] == "4.9 to 6.5 GHz"
    assert lines["divider_fmax (stretch)"]["where"] == "least at ss, 125 C"
    assert lines["jitter"]["value"] == "not measured"
    assert lines["jitter"]["status"] == "open"
    assert lines["logic_bench"]["where"] == "no corner"
    assert lines["logic_bench"]["source"] == "RTL (Verilator, Icarus)"
    assert lines["reach_low"]["source"] == "schematic"


def test_every_place_that_shares_the_worst_is_named(rows):
    tied = [results.Value("tt", 1.0, "schematic"), results.Value("ss", 1.0, "schematic"),
            results.Value("ff", 0.5, "schematic")]
    assert results.places(rows["jitter"], tied, tied[0]) == "tt and ss"
    same = tied[:2]
    assert results.places(rows["jitter"], same, same[0]) == "every corner"


def test_pending_keeps_spec_rows_only():
    assert results.read_pending(CASES / "pending") == {"reach_low", "jitter"}


def test_where_of_a_sample_and_a_temperature():
    assert results.where_text("tt sample 9", "pfdcp") == "tt, sample 9"
    assert results.where_text("ss temp=-40", "osc") == "ss, -40 C"
    assert results.where_text("ff", "loop") == "ff"


@pytest.mark.parametrize("order", [1, -1])
def test_standby_current_names_the_state_its_bench_starts_from(order):
    row = results.Row("standby_current", "startup.standby_ua", "uA", None, 50.0, False, "")
    values = [results.Value("ff temp=125", 29.75, "schematic"),
              results.Value("ff temp=-40", 0.22, "schematic")][::order]
    line = results.entry(row, values, set())
    assert line["where"] == ("ff, 125 C (counter latch nodes near a rail; "
                             "higher after a power-up at -40 C)")
    assert line["status"] == "met"


def test_other_rows_carry_no_condition(rows, values):
    lines = results.entries(list(rows.values()), values, set())
    assert all("(" not in line["where"] for line in lines)


# ---------------------------------------------------------------- bad input
def test_garbled_value_fails():
    with pytest.raises(results.ResultsError, match="not a number"):
        results.read_values(CASES / "values_garbled.csv")


def test_missing_values_file_fails():
    with pytest.raises(results.ResultsError):
        results.read_values(CASES / "absent.csv")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nreach_low,3.7\n")
    with pytest.raises(results.ResultsError, match="header"):
        results.read_values(path)


def test_garbled_place_fails():
    with pytest.raises(results.ResultsError, match="not a corner"):
        results.where_text("tt at 40 C", "osc")


def test_value_of_an_unknown_row_fails(rows, values):
    values["reach_middle"] = values["reach_low"]
    with pytest.raises(results.ResultsError, match="reach_middle"):
        results.entries(list(rows.values()), values, set())


def test_unknown_source_fails(rows):
    with pytest.raises(results.ResultsError, match="no source"):
        results.source(rows["reach_low"], results.Value("tt", 1.0, "netlist"))


def test_markers_out_of_order_fail():
    with pytest.raises(results.ResultsError, match="markers"):
        results.replace_between("end\nbegin\n", "begin", "end", "body\n")
    assert results.replace_between("a\nbegin\nold\nend\n", "begin", "end", "new\n") == "a\nbegin\nnew\nend\n"
