import numpy as np
import pytest

from cahdel.loop import high_pct
from cahdel.spice import SimulationError

VDD = 1.8
PERIOD = 1250e-12


def clock(t, high, period=PERIOD, start=100e-12):
    """A 0/VDD clock with 20 ps ramps, rising at start + k period and high for `high`."""
    phase = np.mod(t - start, period)
    rising = np.clip(phase / 20e-12, 0, 1)
    falling = np.clip((phase - high) / 20e-12, 0, 1)
    return VDD * (rising - falling) * (t >= start)


T = np.arange(0, 12e-9, 2e-12)


def test_high_time_known_answer():
    assert high_pct(T, clock(T, 600e-12), VDD, 0, T[-1], PERIOD) == pytest.approx(48.0, abs=0.1)


def test_high_time_of_the_inverted_clock():
    assert high_pct(T, VDD - clock(T, 500e-12), VDD, 0, T[-1], PERIOD) == pytest.approx(60.0, abs=0.2)


def test_high_time_keeps_to_its_window():
    wave = np.where(T < 6e-9, clock(T, 500e-12), clock(T, 700e-12))
    early = high_pct(T, wave, VDD, 0, 5.9e-9, PERIOD)
    late = high_pct(T, wave, VDD, 6.5e-9, T[-1], PERIOD)
    assert early == pytest.approx(40.0, abs=0.2)
    assert late == pytest.approx(56.0, abs=0.2)


def test_high_time_refuses_a_wrong_period():
    with pytest.raises(SimulationError):
        high_pct(T, clock(T, 500e-12, period=2 * PERIOD), VDD, 0, T[-1], PERIOD)


@pytest.mark.parametrize("wave", [np.zeros_like(T), np.full_like(T, np.nan)])
def test_high_time_refuses_a_flat_or_garbled_signal(wave):
    with pytest.raises(SimulationError):
        high_pct(T, wave, VDD, 0, T[-1], PERIOD)


def test_high_time_refuses_an_empty_window():
    with pytest.raises(SimulationError):
        high_pct(T, clock(T, 600e-12), VDD, 20e-9, 30e-9, PERIOD)
