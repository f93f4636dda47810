import numpy as np
import pytest

from cahdel import model
from cahdel.measure import MeasureError
from cahdel.ripple import (analyse_phase, analyse_ripple, launched_delays, lock_code, ripple_phase_deg,
                           window_pp)
from cahdel.spice import SimulationError

VDD = 1.8
PERIOD = 2e-9
STEP = 2e-12
FORWARD = 2010e-12
SWING = 15e-12                  # delay amplitude, so 30 ps peak to peak


def launches(count=31):
    return 0.25e-9 + PERIOD * np.arange(count)


def modulated(reference, forward=FORWARD, swing=SWING):
    """Delays that are longest for the edge launched at 8.25 ns and shortest 50 ns later."""
    return reference + forward + swing * np.cos(2 * np.pi * 10e6 * (reference - 8.25e-9))


def train(t, rises, falls):
    """0/VDD wave with 20 ps linear edges at the given rising and falling times."""
    level = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        level += np.clip((t - rise) / 20e-12 + 0.5, 0, 1) - np.clip((t - fall) / 20e-12 + 0.5, 0, 1)
    return VDD * level


def record(leaf_rises, leaf_falls, stop=61e-9):
    t = np.arange(0.0, stop, STEP)
    reference = launches()
    return {"time": t, "v(ref_in)": train(t, reference, reference + PERIOD / 2),
            "v(leaf_far)": train(t, leaf_rises, leaf_falls)}


# EDGE PAIRING

def test_known_sine():
    reference = launches()
    output = modulated(reference)[:-1]
    starts, delays = launched_delays(reference, output, 2000e-12, PERIOD)
    assert np.allclose(starts, reference[:-1])
    assert window_pp(starts, delays, 6e-9, 50e-9) == pytest.approx(2 * SWING, rel=1e-6)


def test_delay_is_output_less_reference():
    reference = launches()
    output = reference + 1400e-12
    _, delays = launched_delays(reference, output, 1400e-12, PERIOD)
    assert np.allclose(delays, 1400e-12)

    # Swapped inputs leave 600 ps, far from the 1400 expected.
    with pytest.raises(MeasureError):
        launched_delays(output, reference, 1400e-12, PERIOD)


def test_missing_edge_fails():
    reference = launches()
    output = np.delete(modulated(reference)[:-1], 12)
    with pytest.raises(MeasureError, match="missing"):
        launched_delays(reference, output, 2000e-12, PERIOD)


def test_added_edge_fails():
    reference = launches()
    output = modulated(reference)[:-1]
    output = np.sort(np.append(output, output[12] + 100e-12))
    with pytest.raises(MeasureError, match="added"):
        launched_delays(reference, output, 2000e-12, PERIOD)


def test_garbled_edges_fail():
    reference = launches()
    output = modulated(reference)[:-1]
    garbled = output.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        launched_delays(reference, garbled, 2000e-12, PERIOD)
    with pytest.raises(MeasureError):
        launched_delays(reference, output[::-1], 2000e-12, PERIOD)
    with pytest.raises(MeasureError):
        launched_delays(reference, output[:1], 2000e-12, PERIOD)
    with pytest.raises(MeasureError):
        launched_delays(reference, output, float("nan"), PERIOD)


def test_short_window_fails():
    reference = launches()
    starts, delays = launched_delays(reference, modulated(reference)[:-1], 2000e-12, PERIOD)
    with pytest.raises(MeasureError, match="covers"):
        window_pp(starts, delays, 30e-9, 50e-9)
    with pytest.raises(MeasureError):
        window_pp(starts, delays, 70e-9, 50e-9)


# WAVEFORMS

def test_rising_edges_carry_the_answer():
    reference = launches()
    rises = modulated(reference)[:-1]
    # The falling edges sit half a period later and move three times as far.
    falls = reference[:-1] + FORWARD + PERIOD / 2 + 3 * (rises - reference[:-1] - FORWARD)
    pp, median = analyse_ripple(record(rises, falls), VDD, 2000.0)
    assert pp == pytest.approx(30.0, abs=0.2)
    assert median == pytest.approx(np.median(rises - reference[:-1]) * 1e12, abs=0.2)


def test_missing_vector_fails():
    reference = launches()
    rises = modulated(reference)[:-1]
    wave = record(rises, rises + PERIOD / 2)
    del wave["v(leaf_far)"]
    with pytest.raises(SimulationError):
        analyse_ripple(wave, VDD, 2000.0)


def test_ripple_phase_puts_the_trough_where_asked():
    phase = np.radians(ripple_phase_deg(7e-9))
    assert np.sin(2 * np.pi * 10e6 * 7e-9 + phase) == pytest.approx(-1.0)
    assert np.sin(2 * np.pi * 10e6 * 57e-9 + phase) == pytest.approx(1.0)


# PHASE RUN AND LOCK CODE

def phase_record(step=85e-12, tap0=1.0e-9, leaf=1.35e-9, fbk=1.95e-9, refd=0.85e-9, fbk_moves=0.0):
    """Taps, leaf, refd and fbk edges at fixed delays from each ref_in edge, 14 ns long. fbk moves
    by fbk_moves on every other edge."""
    t = np.arange(0.0, 14e-9, STEP)
    reference = launches(7)
    wave = {"time": t, "v(ref_in)": train(t, reference, reference + PERIOD / 2)}
    for k in range(model.COARSE_CODES):
        rises = reference + tap0 + k * step
        wave[f"v(xcore.tap{k})"] = train(t, rises, rises + PERIOD / 2)
    moves = fbk_moves * (np.arange(reference.size) % 2)
    for name, delay in (("leaf_far", leaf), ("xcore.fbk", fbk + moves), ("xcore.refd", refd)):
        rises = reference + delay
        wave[f"v({name})"] = train(t, rises, rises + PERIOD / 2)
    return wave


def test_phase_run_reads_taps_and_phase():
    found = analyse_phase(phase_record(), VDD)
    assert found["detector_ps"] == pytest.approx(1100.0 - 2000.0, abs=0.5)
    assert found["forward_ps"] == pytest.approx(1350.0, abs=0.5)
    assert np.allclose(np.diff(found["coarse_ps"]), 85.0, atol=0.5)


def test_phase_mean_across_half_a_period():
    # fbk alternates 1 ps either side of half a period from refd, where the phase wraps.
    found = analyse_phase(phase_record(fbk=1.849e-9, fbk_moves=2e-12), VDD)
    assert abs(found["detector_ps"]) == pytest.approx(1000.0, abs=0.5)

    # Six fbk edges, of which the last four count: 0, 4, 0 and 4 ps late.
    found = analyse_phase(phase_record(fbk=1.95e-9, fbk_moves=4e-12), VDD)
    assert found["detector_ps"] == pytest.approx(-898.0, abs=0.2)


def test_phase_run_with_an_edge_short_of_tap_63_fails():
    wave = phase_record()
    wave["v(xcore.tap63)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        analyse_phase(wave, VDD)


def test_lock_code_takes_the_late_to_early_crossing():
    fine = np.arange(model.FINE_CODES) * 8.5
    coarse = np.arange(model.COARSE_CODES) * 85.0

    # fbk 642 ps early at coarse 0: the sweep stops at coarse 8 (+38 ps) and fine walks down.
    code = lock_code({"detector_ps": -642.0, "forward_ps": 1357.0, "coarse_ps": coarse}, fine)
    assert code[:2] in ((8, 3), (8, 4))
    assert code[2] == pytest.approx(1357.0 + 8 * 85.0 + (code[1] - 8) * 8.5)

    # fbk 500 ps late at coarse 0: the early-to-late crossing at code 6 is passed over, and the
    # sweep stops at the late-to-early one at code 18 (+30 ps).
    code = lock_code({"detector_ps": 500.0, "forward_ps": 500.0, "coarse_ps": coarse}, fine)
    assert code[0] == 18
    assert abs(500.0 + 18 * 85.0 + (code[1] - 8) * 8.5 - 2000.0) < 10.0
