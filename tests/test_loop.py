import numpy as np
import pytest

from cahdel import model
from cahdel.loop import choose_preset, setup_hold
from cahdel.spice import FIGURE, SimulationError, figures

VDD = 1.8


def square(t, edges, start_high=False):
    """A 0/VDD waveform that toggles at each edge time, with 10 ps ramps."""
    level = np.full_like(t, VDD if start_high else 0.0)
    state = start_high
    for edge in edges:
        state = not state
        ramp = np.clip((t - edge) / 10e-12 + 0.5, 0, 1)
        target = VDD if state else 0.0
        level = np.where(t >= edge - 5e-12, level + (target - level) * ramp, level)
    return level


# SETUP AND HOLD

def test_setup_hold_known_answer():
    t = np.arange(0, 100e-9, 1e-12)
    clock = square(t, [10e-9, 15e-9, 30e-9, 35e-9, 50e-9, 55e-9])
    data = square(t, [8e-9, 33e-9])
    setup, hold = setup_hold(t, clock, data, VDD)
    assert setup == pytest.approx(2e-9, abs=5e-12)
    # the change at 33 ns is 3 ns after the rise at 30 ns
    assert hold == pytest.approx(3e-9, abs=5e-12)


def test_setup_hold_takes_the_worst_in_both_orders():
    t = np.arange(0, 100e-9, 1e-12)
    clock = square(t, [10e-9, 15e-9, 30e-9, 35e-9, 50e-9, 55e-9, 70e-9, 75e-9])
    tight_first = square(t, [9.5e-9, 27e-9, 45e-9])
    tight_last = square(t, [7e-9, 27e-9, 49.5e-9])
    assert setup_hold(t, clock, tight_first, VDD)[0] == pytest.approx(0.5e-9, abs=5e-12)
    assert setup_hold(t, clock, tight_last, VDD)[0] == pytest.approx(0.5e-9, abs=5e-12)
    assert setup_hold(t, clock, tight_first, VDD)[1] == pytest.approx(15e-9, abs=5e-12)
    assert setup_hold(t, clock, tight_last, VDD)[1] == pytest.approx(17e-9, abs=5e-12)


def test_setup_hold_fails_on_a_quiet_decision():
    t = np.arange(0, 50e-9, 1e-12)
    clock = square(t, [10e-9, 15e-9, 30e-9, 35e-9])
    with pytest.raises(SimulationError):
        setup_hold(t, clock, np.zeros_like(t), VDD)


# PRESET

def test_preset_sits_early_of_the_sweeps_crossing():
    # fbk - refd is -300 ps at coarse 0 and fine 0, with 50 ps and 5 ps steps
    tables = model.uniform_tables(50.0, 80.0, -300.0)
    coarse, fine, error = choose_preset(tables, 1250.0, 100.0)
    assert error == pytest.approx(-100.0, abs=2.5)
    assert tables.delay(coarse, fine) == pytest.approx(-100.0, abs=2.5)
    assert error < 0


def test_preset_follows_the_sign_of_the_start_phase():
    # Starting 200 ps late of the crossing, the sweep passes a half period first
    late = model.uniform_tables(50.0, 80.0, 200.0)
    coarse, fine, error = choose_preset(late, 1250.0, 100.0)
    assert error == pytest.approx(-100.0, abs=2.5)
    assert coarse > 5


def test_preset_fails_without_a_crossing():
    short = model.Tables(0.0, np.arange(64) * 0.5, np.arange(17) * 0.1)
    with pytest.raises(SimulationError):
        choose_preset(short, 1250.0, 100.0)


# FIGURES

def test_figures_read_printed_lines_only():
    text = ("foo_ps = 12.5\nnoise line\nbar = -3e-2\nt_x = 1.5e+03\nbad = 1.2.3\n"
            "tclk                =  2.929400e-09\n")
    assert figures(text) == {"foo_ps": 12.5, "bar": -0.03, "t_x": 1500.0}
    assert FIGURE.match("x = nan") is None
