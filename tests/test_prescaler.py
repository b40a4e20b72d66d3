# ---------------------------------------------------------------------------
# test_prescaler.py : speed figures of the drawn prescaler
# ---------------------------------------------------------------------------
import pytest

from intact import divider


def tables(fmax32, fmax31, bound32=False, bound31=False):
    return {32: (fmax32, {}, bound32), 31: (fmax31, {}, bound31)}


@pytest.mark.parametrize("fmax32, fmax31", [(5.0, 4.6), (4.6, 5.0)])
def test_slower_modulus_sets_fmax_in_either_order(fmax32, fmax31):
    figures = divider.speed_figures(tables(fmax32, fmax31), 4.0)
    assert figures["fmax_ghz"] == 4.6
    assert figures["headroom_pct"] == pytest.approx(15.0)
    assert figures["fmax32_ghz"] == fmax32 and figures["fmax31_ghz"] == fmax31


def test_headroom_below_the_oscillator_is_negative():
    figures = divider.speed_figures(tables(3.8, 3.9), 4.0)
    assert figures["headroom_pct"] == pytest.approx(-5.0)


def test_bound_follows_the_slower_modulus():
    assert divider.speed_figures(tables(6.0, 5.0, bound32=True), 4.0)["fmax_bound"] == 0
    assert divider.speed_figures(tables(6.0, 5.0, bound31=True), 4.0)["fmax_bound"] == 1


@pytest.mark.parametrize("fastest", [0.0, -4.0, float("nan")])
def test_missing_oscillator_speed_fails(fastest):
    with pytest.raises(divider.CountError):
        divider.speed_figures(tables(5.0, 5.0), fastest)
