# ---------------------------------------------------------------------------
# test_divider.py : cycle counting, search, mc margin and delay of the divider
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from intact import divider

FREQ = 4.0e9
VDD = 1.8


# ---------------------------------------------------------------- waveforms
def waveforms(periods, latency=0.37, samples=40):
    """Drive sine and an fb square wave whose rising edges follow the given periods.

    periods are in input cycles; latency is the fb edge's delay in input cycles.
    """
    cycles = sum(periods) + latency + 10
    time_s = np.arange(int(cycles * samples)) / (samples * FREQ)
    drive = 1.25 * np.sin(2 * np.pi * FREQ * time_s)
    rises = 4 + latency + np.concatenate([[0.0], np.cumsum(periods)])
    fb = np.zeros_like(time_s)
    phase = time_s * FREQ
    for first, width in zip(rises, 0.5 * np.append(periods, periods[-1])):
        fb[(phase >= first) & (phase < first + width)] = VDD
    return time_s, drive, fb


# ---------------------------------------------------------------- counting
def test_counts_thirty_two():
    counts = divider.frame_counts(*waveforms([32, 32, 32]), 0.5 * VDD)
    assert counts == [32, 32, 32]
    assert divider.counts_correctly(counts, 32)
    assert not divider.counts_correctly(counts, 31)
    assert not divider.counts_correctly(counts, 16)


def test_swallowed_cycle_is_told_apart():
    clean = divider.frame_counts(*waveforms([32, 32, 32, 32]), 0.5 * VDD)
    swallowed = divider.frame_counts(*waveforms([32, 31, 32, 32]), 0.5 * VDD)
    assert clean == [32, 32, 32, 32]
    assert swallowed == [32, 31, 32, 32]
    assert divider.counts_correctly(clean, 32)
    assert not divider.counts_correctly(swallowed, 32)


def test_counts_thirty_one_and_an_extra_cycle():
    assert divider.frame_counts(*waveforms([31, 31, 31]), 0.5 * VDD) == [31, 31, 31]
    assert divider.frame_counts(*waveforms([31, 32, 31]), 0.5 * VDD) == [31, 32, 31]


@pytest.mark.parametrize("latency", [0.0, 0.02, 0.25, 0.5, 0.75, 0.98, 3.0])
def test_latency_on_an_input_edge_splits_no_cycle(latency):
    counts = divider.frame_counts(*waveforms([32, 32, 32], latency), 0.5 * VDD)
    assert counts == [32, 32, 32]


@pytest.mark.parametrize("latency", [0.25, 0.75])
def test_edges_that_wander_a_little_keep_their_count(latency):
    # each fb edge moves by up to 0.03 input cycles, as the last q4 cycle's length moves it
    counts = divider.frame_counts(*waveforms([35.02, 29.99, 30.99, 33.0, 32.0], latency), 0.5 * VDD)
    assert counts == [35, 30, 31, 33, 32]


def test_start_leaves_out_early_edges():
    time_s, drive, fb = waveforms([20, 32, 32, 32])
    counts = divider.frame_counts(time_s, drive, fb, 0.5 * VDD, start=14 / FREQ)
    assert counts == [32, 32, 32]


def test_too_few_periods_fail():
    counts = divider.frame_counts(*waveforms([32, 32]), 0.5 * VDD)
    assert counts == [32, 32]
    assert not divider.counts_correctly(counts, 32)
    assert divider.counts_correctly(counts, 32, frames=2)


def test_missing_feedback_gives_no_counts():
    time_s, drive, fb = waveforms([32, 32, 32])
    counts = divider.frame_counts(time_s, drive, np.full_like(fb, VDD), 0.5 * VDD)
    assert counts == []
    assert not divider.counts_correctly(counts, 32)


def test_garbled_drive_fails():
    time_s, drive, fb = waveforms([32, 32, 32])
    chirp = np.sin(2 * np.pi * FREQ * time_s * (1 + time_s / time_s[-1]))
    with pytest.raises(divider.CountError):
        divider.frame_counts(time_s, chirp, fb, 0.5 * VDD)
    with pytest.raises(divider.CountError):
        divider.frame_counts(time_s, np.zeros_like(drive), fb, 0.5 * VDD)
    broken = drive.copy()
    broken[100] = np.nan
    with pytest.raises(divider.CountError):
        divider.frame_counts(time_s, broken, fb, 0.5 * VDD)
    with pytest.raises(divider.CountError):
        divider.frame_counts(time_s[:-1], drive, fb, 0.5 * VDD)


# ---------------------------------------------------------------- bisection
def counting_oracle(limit):
    calls = []

    def passes(ghz):
        calls.append(ghz)
        return ghz <= limit
    return passes, calls


def test_bisection_closes_on_the_limit():
    passes, calls = counting_oracle(5.123)
    found = divider.bisect(passes, 3.0, 8.0, 7)
    assert 5.123 - 5.0 / 2**7 < found <= 5.123
    assert len(calls) == 7


def test_bisection_never_passes_high():
    passes, calls = counting_oracle(9.0)
    found = divider.bisect(passes, 3.0, 8.0, 7)
    assert found == pytest.approx(8.0 - 5.0 / 2**7)
    assert len(calls) == 7


def test_bisection_below_the_range():
    passes, calls = counting_oracle(2.5)
    assert divider.bisect(passes, 3.0, 8.0, 7) is None
    assert calls[-1] == 3.0


def test_bisection_just_above_low():
    passes, _ = counting_oracle(3.01)
    assert divider.bisect(passes, 3.0, 8.0, 7) == 3.0


def test_bisection_rejects_bad_range():
    passes, _ = counting_oracle(5.0)
    with pytest.raises(ValueError):
        divider.bisect(passes, 8.0, 3.0, 7)
    with pytest.raises(ValueError):
        divider.bisect(passes, 3.0, 8.0, 0)


# ---------------------------------------------------------------- mc margin
LATENCY = 100e-12


def margin_case(delays):
    """Core edges every four cycles, q4 rising LATENCY later, mc settling delays[k] after
    the k-th q4 rise."""
    period = 1 / FREQ
    time_s = np.arange(0, 48 * period, period / 50)
    phase = time_s * FREQ
    ck = np.where(phase % 1.0 < 0.5, VDD, 0.0)
    decisions = [2 * period + 4 * period * k for k in range(11)]
    a = np.zeros_like(time_s)
    q4 = np.zeros_like(time_s)
    for decision in decisions:
        a[(time_s >= decision - 2 * period + 50e-12) & (time_s < decision + 50e-12)] = VDD
        q4[(time_s >= decision + LATENCY) & (time_s < decision + LATENCY + 2 * period)] = VDD
    mc = np.zeros_like(time_s)
    level = 0.0
    for decision, delay in zip(decisions, delays):
        level = VDD - level
        mc[time_s >= decision + LATENCY + delay] = level
    return {"time": time_s, "v(ck_div)": ck, "v(xpresc.a)": a, "v(q4)": q4, "v(mc)": mc}


@pytest.mark.parametrize("delays", [(150e-12, 300e-12), (300e-12, 150e-12)])
def test_mc_margin_takes_the_worst_edge(delays):
    margin = divider.mc_margin(margin_case(delays), VDD)
    assert margin == pytest.approx(4 / FREQ - LATENCY - max(delays), abs=10e-12)


def test_late_mc_gives_a_negative_margin():
    late = 4 / FREQ - LATENCY + 30e-12
    margin = divider.mc_margin(margin_case((150e-12, late)), VDD)
    assert margin == pytest.approx(-30e-12, abs=10e-12)


def test_mc_margin_needs_an_mc_edge():
    case = margin_case(())
    with pytest.raises(divider.CountError):
        divider.mc_margin(case, VDD)


# ---------------------------------------------------------------- verdict
def test_verdict_passes_on_enough_periods():
    assert divider.verdict([32, 32, 32], 32, 0.2) is True
    assert divider.verdict([31, 31, 31], 32, 0.2) is False


def test_verdict_fails_at_once_on_a_wrong_period():
    assert divider.verdict([32, 40], 32, 0.2) is False
    assert divider.verdict([33], 32, 0.2) is False


def test_verdict_waits_then_fails_when_fb_stops():
    assert divider.verdict([32], 32, 0.5) is None
    assert divider.verdict([], 32, 1.0) is None
    assert divider.verdict([], 32, 2.0) is False
    assert divider.verdict([32, 32], 32, 2.0) is False


@pytest.mark.parametrize("modulus", [31, 32])
def test_verdict_fails_at_the_first_look_after_a_missing_edge(modulus):
    due = 1.0 + 2.0 / modulus
    assert divider.verdict([modulus], modulus, 1.0) is None
    assert divider.verdict([modulus], modulus, due) is False
    assert divider.verdict([], modulus, divider.FIRST_CHECK_FRAMES - divider.START_FRAMES) is False


# ---------------------------------------------------------------- search above the range
def test_search_inside_the_range_is_the_plain_bisection():
    passes, calls = counting_oracle(5.123)
    found, bound = divider.search(passes, 3.0, 8.0, 7)
    assert found == divider.bisect(counting_oracle(5.123)[0], 3.0, 8.0, 7)
    assert not bound
    assert len(calls) == 7


def test_search_goes_above_a_range_that_passes_throughout():
    passes, calls = counting_oracle(9.3)
    found, bound = divider.search(passes, 3.0, 8.0, 7, ceiling=12.0)
    assert 9.3 - 4.0 / 2**7 < found <= 9.3
    assert not bound
    assert len(calls) == 14


def test_search_flags_a_pass_at_the_ceiling():
    passes, _ = counting_oracle(20.0)
    found, bound = divider.search(passes, 3.0, 8.0, 7, ceiling=12.0)
    assert found == pytest.approx(12.0 - 4.0 / 2**7)
    assert bound


def test_search_between_the_top_probe_and_the_range_end():
    passes, _ = counting_oracle(7.98)
    found, bound = divider.search(passes, 3.0, 8.0, 7, ceiling=12.0)
    assert found == pytest.approx(8.0 - 5.0 / 2**7)
    assert not bound


def test_search_with_no_room_above_is_a_bound():
    passes, _ = counting_oracle(6.5)
    found, bound = divider.search(passes, 5.7, 6.3, 4, ceiling=6.3)
    assert found == pytest.approx(6.3 - 0.6 / 16)
    assert bound


def test_search_below_the_range():
    passes, _ = counting_oracle(2.5)
    assert divider.search(passes, 3.0, 8.0, 7) == (None, False)


# ---------------------------------------------------------------- chain delay
def delay_case(clock_to_a, a_to_q4, q4_to_fb, jitter=0.0):
    """ck_div at FREQ; node a falling clock_to_a after every fourth ck_div rise, q4 rising
    a_to_q4 after that and fb rising q4_to_fb after every eighth q4 rise."""
    period = 1 / FREQ
    time_s = np.arange(0, 100 * period, period / 50)
    phase = time_s * FREQ
    ck = np.where(phase % 1.0 < 0.5, VDD, 0.0)
    a = np.full_like(time_s, VDD)
    q4 = np.zeros_like(time_s)
    fb = np.zeros_like(time_s)
    for k in range(25):
        fall = (1 + 4 * k) * period + clock_to_a
        a[(time_s >= fall) & (time_s < fall + 2 * period)] = 0.0
        rise = fall + a_to_q4
        q4[(time_s >= rise) & (time_s < rise + 2 * period)] = VDD
        if k % 8 == 1:
            start = rise + q4_to_fb + (jitter if k > 8 else 0.0)
            fb[(time_s >= start) & (time_s < start + 16 * period)] = VDD
    return {"time": time_s, "v(ck_div)": ck, "v(xpresc.a)": a, "v(q4)": q4, "v(fb)": fb}


@pytest.mark.parametrize("stages", [(50e-12, 90e-12, 160e-12), (50e-12, 160e-12, 90e-12)])
def test_chain_delay_adds_every_stage(stages):
    delay = divider.chain_delay(delay_case(*stages), VDD)
    assert delay == pytest.approx(sum(stages), abs=3e-12)


def test_chain_delay_longer_than_an_input_period():
    # ck_div to q4 over a whole 250 ps period, as at tt
    delay = divider.chain_delay(delay_case(55e-12, 229e-12, 228e-12), VDD)
    assert delay == pytest.approx(512e-12, abs=3e-12)
    assert delay != pytest.approx(512e-12 - 1 / FREQ, abs=30e-12)


def test_chain_delay_refuses_a_wandering_delay_or_no_feedback():
    with pytest.raises(divider.CountError):
        divider.chain_delay(delay_case(50e-12, 90e-12, 160e-12, jitter=60e-12), VDD)
    case = delay_case(50e-12, 90e-12, 160e-12)
    case["v(fb)"] = np.zeros_like(case["time"])
    with pytest.raises(divider.CountError):
        divider.chain_delay(case, VDD)
    del case["v(q4)"]
    with pytest.raises(KeyError):
        divider.chain_delay(case, VDD)


# ---------------------------------------------------------------- deck
def instance(text, name):
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1
    return lines[0]


def test_prescaler_runs_from_its_switch_held_on(monkeypatch, tmp_path):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / variable.lower()).write_text("")
        monkeypatch.setenv(variable, str(tmp_path / variable.lower()))
    text = divider.deck_text(VDD)
    switch = instance(text, "xdivsw")
    presc = instance(text, "xpresc")
    assert switch[-1] == "div_switch" and presc[-1] == "presc45"
    assert switch[1] == switch[5] == "vdd_div"
    assert presc[5] == switch[4] != "vdd_div"


# ---------------------------------------------------------------- modulus code
def test_modulus_bits_follow_the_agreed_code():
    assert divider.modulus_bits(28) == [0, 0, 0, 0]
    assert divider.modulus_bits(31) == [1, 1, 0, 0]
    assert divider.modulus_bits(32) == [0, 0, 1, 0]
    assert divider.modulus_bits(36) == [0, 0, 0, 1]
    for outside in (27, 37):
        with pytest.raises(ValueError):
            divider.modulus_bits(outside)


def test_sweep_visits_every_ratio_with_both_largest_steps():
    sequence = (divider.LEAD,) + divider.SWEEP
    assert set(divider.SWEEP) == set(range(28, 37))
    steps = set(zip(sequence[:-1], sequence[1:]))
    assert (28, 36) in steps and (36, 28) in steps
    assert all(first != second for first, second in steps)


# ---------------------------------------------------------------- miscount count
SEQUENCE = (36, 28, 36, 29, 35, 30, 34, 31, 33, 32)


def test_expected_counts_with_and_without_latency():
    assert divider.expected_counts(SEQUENCE, lead=32, latency=0) == list(SEQUENCE)
    assert divider.expected_counts(SEQUENCE, lead=32, latency=1) == [32] + list(SEQUENCE[:-1])
    with pytest.raises(ValueError):
        divider.expected_counts(SEQUENCE, latency=-1)


def test_right_counts_give_no_error():
    counts = divider.frame_counts(*waveforms(list(SEQUENCE) + [32]), 0.5 * VDD)
    assert counts == list(SEQUENCE) + [32]
    assert divider.modulus_errors(counts, divider.expected_counts(SEQUENCE)) == 0


def test_swapped_modulus_gives_two_errors():
    swapped = list(SEQUENCE)
    swapped[3], swapped[4] = swapped[4], swapped[3]
    counts = divider.frame_counts(*waveforms(swapped + [32]), 0.5 * VDD)
    assert divider.modulus_errors(counts, divider.expected_counts(SEQUENCE)) == 2


def test_one_cycle_of_latency_is_caught():
    late = divider.expected_counts(SEQUENCE, lead=32, latency=1)
    counts = divider.frame_counts(*waveforms(late + [32]), 0.5 * VDD)
    assert divider.modulus_errors(counts, divider.expected_counts(SEQUENCE, latency=0)) == len(SEQUENCE)
    assert divider.modulus_errors(counts, divider.expected_counts(SEQUENCE, lead=32, latency=1)) == 0


def test_missing_cycles_count_as_errors():
    expected = divider.expected_counts(SEQUENCE)
    assert divider.modulus_errors(list(SEQUENCE[:7]), expected) == 3
    assert divider.modulus_errors([], expected) == len(SEQUENCE)
    time_s, drive, fb = waveforms(list(SEQUENCE) + [32])
    counts = divider.frame_counts(time_s, drive, np.zeros_like(fb), 0.5 * VDD)
    assert divider.modulus_errors(counts, expected) == len(SEQUENCE)
    with pytest.raises(divider.CountError):
        divider.modulus_errors(counts, [])


def test_garbled_drive_fails_the_sweep_count():
    time_s, drive, fb = waveforms(list(SEQUENCE) + [32])
    chirp = np.sin(2 * np.pi * FREQ * time_s * (1 + time_s / time_s[-1]))
    with pytest.raises(divider.CountError):
        divider.frame_counts(time_s, chirp, fb, 0.5 * VDD)


# ---------------------------------------------------------------- modulus timing
def test_schedule_places_each_value_after_its_edge():
    changes, edges = divider.schedule(10e-9, FREQ, (28, 36, 30), delays=(1.75e-9, 1.45e-9))
    assert edges == pytest.approx([10e-9, 17e-9, 26e-9, 33.5e-9])
    assert [n for _, n in changes] == [28, 36, 30]
    assert [moment for moment, _ in changes] == pytest.approx([11.75e-9, 18.45e-9, 27.75e-9])
    _, late = divider.schedule(10e-9, FREQ, (28, 36), delays=(1.75e-9,), lead=32, latency=1)
    assert late == pytest.approx([10e-9, 18e-9, 25e-9])


def test_bit_sources_take_the_code_of_each_value():
    changes = [(10e-9, 36), (20e-9, 31)]
    levels = []
    for bit in range(4):
        words = [float(word) for word in divider.bit_pwl(changes, bit, VDD, lead=32, shift=0.0).split()]
        levels.append(words[1::2])
    # lead 32 = 0010, then 36 = 0001, then 31 = 0011 (LSB first)
    assert [column[0] for column in levels] == [0, 0, VDD, 0]
    assert [column[-3] for column in levels] == [0, 0, 0, VDD]
    assert [column[-1] for column in levels] == [VDD, VDD, 0, 0]
    with pytest.raises(ValueError):
        divider.bit_pwl([(10e-9, 36), (10.01e-9, 31)], 0, VDD)


def square(time_s, rises, width):
    wave = np.zeros_like(time_s)
    for rise in rises:
        wave[(time_s >= rise) & (time_s < rise + width)] = VDD
    return wave


@pytest.mark.parametrize("delays", [(1.75e-9, 1.45e-9), (1.45e-9, 1.75e-9)])
def test_output_delays_take_the_least_and_greatest(delays):
    time_s = np.arange(0, 40e-9, 2e-12)
    fb = square(time_s, [5e-9, 15e-9, 25e-9], 4e-9)
    bit = np.zeros_like(time_s)
    bit[time_s >= 15e-9 + delays[0]] = VDD
    bit[time_s >= 25e-9 + delays[1]] = 0.0
    fast, slow = divider.output_delays(time_s, fb, [bit, np.zeros_like(bit)], 0.5 * VDD)
    assert fast == pytest.approx(1.45e-9, abs=5e-12)
    assert slow == pytest.approx(1.75e-9, abs=5e-12)
    with pytest.raises(divider.CountError):
        divider.output_delays(time_s, fb, [np.zeros_like(bit)], 0.5 * VDD)


@pytest.mark.parametrize("late", [(1.75e-9, 1.45e-9), (1.45e-9, 1.75e-9)])
def test_setup_margin_takes_the_latest_change(late):
    # q4 every 1 ns from 0.5 ns, fb 0.3 ns after the q4 edges at 3.5 and 13.5 ns
    time_s = np.arange(0, 30e-9, 2e-12)
    q4 = square(time_s, 0.5e-9 + 1e-9 * np.arange(30), 0.5e-9)
    fb = square(time_s, [3.8e-9, 13.8e-9, 23.8e-9], 4e-9)
    bit = np.zeros_like(time_s)
    bit[time_s >= 3.8e-9 + late[0]] = VDD
    bit[time_s >= 13.8e-9 + late[1]] = 0.0
    margin = divider.setup_margin(time_s, q4, fb, [bit], 0.5 * VDD, load_edge=3)
    # the third q4 edge after the launching one is 3 ns after it, 2.7 ns after fb
    assert margin == pytest.approx(2.7e-9 - 1.75e-9, abs=5e-12)
    assert divider.setup_margin(time_s, q4, fb, [bit], 0.5 * VDD, load_edge=1) == \
        pytest.approx(0.7e-9 - 1.75e-9, abs=5e-12)
    with pytest.raises(divider.CountError):
        divider.setup_margin(time_s, q4, fb, [np.zeros_like(bit)], 0.5 * VDD)


# ---------------------------------------------------------------- ports
def subckt_ports(cell):
    text = (divider.Path(__file__).resolve().parents[1] / "circuits" / f"{cell}.spice").read_text()
    head = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    return head.split()[2:]


def test_every_instance_of_the_counters_matches_their_ports(monkeypatch, tmp_path):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / variable.lower()).write_text("")
        monkeypatch.setenv(variable, str(tmp_path / variable.lower()))
    from intact import loopdeck
    ports, body = loopdeck.top_body()
    assert "nsel" not in ports and all(f"mod{bit}" in ports for bit in range(4))
    deck = divider.deck_text(VDD)
    for cell, name in (("swallow", "xswallow"), ("pcount", "xpcount")):
        count = len(subckt_ports(cell))
        top = [line.split() for line in body if line.split()[0] == name]
        assert len(top) == 1 and len(top[0]) == count + 2 and top[0][-1] == cell
        bench = instance(deck, name)
        assert len(bench) == count + 2 and bench[-1] == cell
    drivers = [line.split() for line in deck.splitlines() if line.startswith("xmod")]
    assert len(drivers) == 4 and all(words[-1] == "sky130_fd_sc_hd__buf_2" for words in drivers)
    assert [words[-2] for words in drivers] == [f"mod{bit}" for bit in range(4)]


def test_integer_mode_drives_four_and_three():
    from intact import loopdeck
    assert loopdeck.integer_bits(0) == divider.modulus_bits(32)
    assert loopdeck.integer_bits(1) == divider.modulus_bits(31)
