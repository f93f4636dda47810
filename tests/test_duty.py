import numpy as np
import pytest

from cahdel.duty import locked_skew, skew_shift
from cahdel.measure import MeasureError
from cahdel.spice import SimulationError

VDD = 1.8
PERIOD = 1250e-12
EDGE = 20e-12


def clock(t, first, high, cycles=12):
    """0/VDD clock with linear edges: rises at first + k T, high for `high` at mid-rail."""
    level = np.zeros_like(t)
    for k in range(cycles):
        rise = first + k * PERIOD
        up = np.clip((t - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((t - rise - high) / EDGE + 0.5, 0, 1)
        level += VDD * (up - down)
    return level


def wave(duty=0.5, leaf_ps=20.0, refd_ps=300.0, fbk_ps=295.0, leaf_duty=0.5, stop_cycles=12):
    t = np.arange(0, (stop_cycles + 0.9) * PERIOD, 1e-12)
    start = 250e-12
    return {
        "time": t,
        "v(ref_in)": clock(t, start, duty * PERIOD),
        "v(leaf_far)": clock(t, start + leaf_ps * 1e-12, leaf_duty * PERIOD),
        "v(xcore.refd)": clock(t, start + refd_ps * 1e-12, 0.5 * PERIOD),
        "v(xcore.fbk)": clock(t, start + fbk_ps * 1e-12, 0.5 * PERIOD),
    }


# LOCKED SKEW

def test_locked_skew_known_answer():
    # leaf 20 ps late, fbk 5 ps early of refd: once fbk meets refd the leaf is 25 ps late
    found = locked_skew(wave(), VDD, 50.0)
    assert found["skew_ps"] == pytest.approx(25.0, abs=0.5)
    assert found["leaf_ps"] == pytest.approx(20.0, abs=0.5)
    assert found["detector_ps"] == pytest.approx(-5.0, abs=0.5)


def test_locked_skew_follows_sign_of_detector():
    found = locked_skew(wave(fbk_ps=310.0), VDD, 50.0)
    assert found["skew_ps"] == pytest.approx(10.0, abs=0.5)


def test_locked_skew_takes_rising_edges_only():
    # A 40 % leaf moves its falling edges by 125 ps and must leave the skew alone
    found = locked_skew(wave(leaf_duty=0.4), VDD, 50.0)
    assert found["skew_ps"] == pytest.approx(25.0, abs=0.5)
    assert found["leaf_duty_pct"] == pytest.approx(40.0, abs=0.2)


def test_locked_skew_checks_reference_duty():
    found = locked_skew(wave(duty=0.48), VDD, 48.0)
    assert found["ref_duty_pct"] == pytest.approx(48.0, abs=0.1)
    with pytest.raises(SimulationError):
        locked_skew(wave(duty=0.48), VDD, 52.0)


def test_locked_skew_fails_without_a_signal():
    signals = wave()
    del signals["v(xcore.fbk)"]
    with pytest.raises(SimulationError):
        locked_skew(signals, VDD, 50.0)


def test_locked_skew_fails_on_a_short_run():
    with pytest.raises(SimulationError):
        locked_skew(wave(stop_cycles=6), VDD, 50.0)


def test_locked_skew_fails_on_a_flat_leaf():
    signals = wave()
    signals["v(leaf_far)"] = np.zeros_like(signals["time"])
    with pytest.raises(MeasureError):
        locked_skew(signals, VDD, 50.0)


# SKEW SHIFT

def test_skew_shift_takes_the_larger_change_in_both_orders():
    first, shifts = skew_shift({50.0: 1.0, 48.0: 4.0, 52.0: -0.5})
    second, _ = skew_shift({50.0: 1.0, 48.0: -0.5, 52.0: 4.0})
    assert first == pytest.approx(3.0)
    assert second == pytest.approx(3.0)
    assert shifts == {48.0: pytest.approx(3.0), 52.0: pytest.approx(-1.5)}


def test_skew_shift_counts_a_negative_change():
    worst, _ = skew_shift({50.0: 0.0, 48.0: -2.5, 52.0: 1.0})
    assert worst == pytest.approx(2.5)


def test_skew_shift_fails_on_a_missing_duty():
    with pytest.raises(SimulationError):
        skew_shift({50.0: 1.0, 48.0: 2.0})
    with pytest.raises(SimulationError):
        skew_shift({48.0: 1.0, 52.0: 2.0})


def test_skew_shift_fails_on_a_non_finite_skew():
    with pytest.raises(SimulationError):
        skew_shift({50.0: 1.0, 48.0: float("nan"), 52.0: 2.0})
