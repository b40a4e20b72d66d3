# ---------------------------------------------------------------------------
# test_spice.py : ngspice runs, result files and log values
# ---------------------------------------------------------------------------
import pytest

from intact import spice

DECK = """* divider check
v1 a 0 dc 1.8
r1 a b 1k
r2 b 0 2k
.control
set wr_singlescale
set wr_vecnames
tran 1n 10n
wrdata out.txt v(b)
.endc
.end
"""


def test_run_and_read(tmp_path):
    spice.run(DECK, "divider", tmp_path)
    table = spice.read_table(tmp_path / "out.txt")
    assert table["v(b)"] == pytest.approx(1.2, rel=1e-6)
    assert table["v(b)"] != pytest.approx(0.6, rel=1e-2)


def test_run_past_its_time_out_fails(tmp_path):
    slow = DECK.replace("tran 1n 10n", "tran 1p 10m")
    with pytest.raises(spice.SimulationError, match="ran past"):
        spice.run(slow, "slow", tmp_path, timeout=0.5)


def test_unknown_model_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DECK.replace("r2 b 0 2k", "x2 b 0 nosuchcell"), "broken", tmp_path)


def test_error_line_fails_but_varactor_overflow_does_not():
    logged = "Error: 3088.15 out of range for cosh\n    in line b.xvaractor.xvnl.bcg\n"
    assert spice.FATAL.search(spice.RECOVERED.sub("", logged)) is None
    assert spice.FATAL.search(spice.RECOVERED.sub("", "Error: measure tdel failed\n")) is not None


def test_values_reads_last_and_lowercases():
    assert spice.values("Tdel = 1e-9\ntdel = 2.5e-9 targ= 3\n") == {"tdel": 2.5e-9}


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.txt")
    (tmp_path / "bad.txt").write_text("time v(a)\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "bad.txt")
    (tmp_path / "back.txt").write_text("time v(a)\n0 1\n2e-9 2\n1e-9 3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "back.txt")


def test_repeated_time_keeps_later_row(tmp_path):
    (tmp_path / "twice.txt").write_text("time v(a)\n0 1\n1e-9 2\n1e-9 5\n2e-9 3\n")
    table = spice.read_table(tmp_path / "twice.txt")
    assert list(table["v(a)"]) == [1, 5, 3]
