import numpy as np
import pytest

from cahdel import model
from cahdel.measure import MeasureError
from cahdel.ripple import (PHASE_CODES, SETTLED_NS, analyse_phase, change_margin, fine_bit, fine_table, held_fine,
                           launched_delays, lock_code, ripple_jitter, ripple_phase_deg, window_delays,
                           window_extreme, window_pp)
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
    assert np.allclose(delays, output - reference[:-1])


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


# WINDOWS

def window(first_ns, count, delays_ps):
    return 1000 * first_ns + 2000.0 * np.arange(count), np.asarray(delays_ps, dtype=float)


def test_window_extremes_known_answer():
    launches, delays = window(4.25, 4, [2010.0, 2014.0, 2012.0, 2008.0])
    assert window_extreme(launches, delays, 4000, 6500, largest=True) == 2014.0
    launches, delays = window(4.25, 4, [1990.0, 1981.0, 1984.0, 1986.0])
    assert window_extreme(launches, delays, 4000, 6500, largest=False) == 1981.0

    # Edges launched before the window are left out, however large.
    launches, delays = window(0.25, 6, [2050.0, 2040.0, 2010.0, 2014.0, 2012.0, 2008.0])
    assert window_extreme(launches, delays, 4000, 6500, largest=True) == 2014.0


def test_extreme_on_a_window_end_fails():
    launches, delays = window(4.25, 4, [2016.0, 2014.0, 2012.0, 2008.0])
    with pytest.raises(MeasureError, match="end"):
        window_extreme(launches, delays, 4000, 6500, largest=True)
    launches, delays = window(4.25, 4, [1990.0, 1985.0, 1984.0, 1981.0])
    with pytest.raises(MeasureError, match="end"):
        window_extreme(launches, delays, 4000, 6500, largest=False)


def test_short_window_fails():
    # The last edge is missing, so the window is not covered.
    launches, delays = window(4.25, 3, [2010.0, 2014.0, 2012.0])
    with pytest.raises(MeasureError, match="cover"):
        window_extreme(launches, delays, 4000, 6500, largest=True)
    launches, delays = window(20.25, 4, [2010.0, 2014.0, 2012.0, 2008.0])
    with pytest.raises(MeasureError):
        window_extreme(launches, delays, 4000, 6500, largest=True)
    with pytest.raises(MeasureError):
        window_extreme(launches, delays[:-1], 20000, 6500, largest=True)


def test_jitter_is_trough_maximum_less_crest_minimum():
    first = SETTLED_NS + 0.25
    trough = window(first, 4, [2010.0, 2014.0, 2012.0, 2008.0])
    crest = window(first, 4, [1990.0, 1981.0, 1984.0, 1986.0])
    assert ripple_jitter(trough, crest) == pytest.approx(33.0)

    # Runs handed over in the wrong order give no positive figure and fail.
    swapped_trough = window(first, 4, [1990.0, 1992.0, 1984.0, 1986.0])
    swapped_crest = window(first, 4, [2010.0, 2004.0, 2012.0, 2018.0])
    with pytest.raises(MeasureError):
        ripple_jitter(crest, trough)
    with pytest.raises(MeasureError, match="not slower"):
        ripple_jitter(swapped_trough, swapped_crest)


def test_quiet_window_pp():
    launches, delays = window(SETTLED_NS - 3.75, 6, [2050.0, 2040.0, 2010.0, 2013.0, 2012.0, 2008.5])
    assert window_pp(launches, delays) == pytest.approx(4.5)
    with pytest.raises(MeasureError):
        window_pp(launches[:3], delays[:3])


# WAVEFORMS

def test_rising_edges_carry_the_answer():
    reference = launches()
    rises = modulated(reference)[:-1]
    # The falling edges sit half a period later and move three times as far.
    falls = reference[:-1] + FORWARD + PERIOD / 2 + 3 * (rises - reference[:-1] - FORWARD)
    starts, delays = window_delays(record(rises, falls), VDD, 2000.0)
    assert np.allclose(starts, reference[:-1] * 1e12, atol=0.2)
    assert np.allclose(delays, (rises - reference[:-1]) * 1e12, atol=0.2)
    assert np.ptp(delays) == pytest.approx(2 * SWING * 1e12, abs=0.2)


def test_missing_vector_fails():
    reference = launches()
    rises = modulated(reference)[:-1]
    wave = record(rises, rises + PERIOD / 2)
    del wave["v(leaf_far)"]
    with pytest.raises(SimulationError):
        window_delays(wave, VDD, 2000.0)


def test_ripple_phase_puts_the_trough_where_asked():
    phase = np.radians(ripple_phase_deg(7e-9))
    assert np.sin(2 * np.pi * 10e6 * 7e-9 + phase) == pytest.approx(-1.0)
    assert np.sin(2 * np.pi * 10e6 * 57e-9 + phase) == pytest.approx(1.0)

    # The crest run's trough half a period later puts its crest at 7 ns.
    phase = np.radians(ripple_phase_deg(57e-9))
    assert np.sin(2 * np.pi * 10e6 * 7e-9 + phase) == pytest.approx(1.0)


# PHASE RUN AND LOCK CODE

CODE_DELAYS = {0: 1300.0, 8: 1368.0, 16: 1448.0}


def phase_record(step=85e-12, tap0=0.1e-9, line_in=0.2e-9, line_out=0.8e-9, code_delays=CODE_DELAYS,
                 change=1.25e-9, first_leaf=None, group=0.15e-9, excess=40e-12):
    """ref_in, line_in, line_out, taps, group nodes, code bits and leaf edges at fixed delays from
    each ref_in edge; the leaf's delay follows the code on each edge, each code bit changes `change`
    after the reference edge before the one it is meant for, and group 0 follows tap 0 by `excess`
    more than group 1 follows tap 15."""
    t = np.arange(0.0, 11e-9, STEP)
    reference = launches(len(PHASE_CODES))
    wave = {"time": t, "v(ref_in)": train(t, reference, reference + PERIOD / 2)}
    for name, delay in (("line_in", line_in), ("line_out", line_out)):
        rises = reference + delay
        wave[f"v({name})"] = train(t, rises, rises + PERIOD / 2)
    for k in range(model.COARSE_CODES):
        rises = reference + line_in + tap0 + k * step
        wave[f"v(tap{k})"] = train(t, rises, rises + PERIOD / 2)
    for name, tap, delay in (("xmux.group0", 0, group + excess), ("xmux.group1", 15, group)):
        rises = reference + line_in + tap0 + tap * step + delay
        wave[f"v({name})"] = train(t, rises, rises + PERIOD / 2)
    leaf = reference + np.array([code_delays[code] for code in PHASE_CODES]) * 1e-12
    if first_leaf is not None:
        leaf[0] = reference[0] + first_leaf
    wave["v(leaf_far)"] = train(t, leaf, leaf + PERIOD / 2)
    for name in ("fa0", "fa3", "fa4", "fa7", "fb0", "fb3", "fb4", "fb7", "fa1", "fa2", "fa5", "fa6",
                 "fb1", "fb2", "fb5", "fb6"):
        level = np.full_like(t, VDD * fine_bit(name, PHASE_CODES[0]))
        for k in range(1, len(PHASE_CODES)):
            moment = reference[k - 1] + change
            level[t >= moment] = VDD * fine_bit(name, PHASE_CODES[k])
        wave[f"v({name})"] = level
    return wave


def test_fine_bits_follow_the_thermometer_code():
    assert [fine_bit(f"fa{bit}", 8) for bit in range(8)] == [1] * 4 + [0] * 4
    assert [fine_bit(f"fb{bit}", 7) for bit in range(8)] == [1] * 4 + [0] * 4
    assert [fine_bit(f"fa{bit}", 7) for bit in range(8)] == [1] * 5 + [0] * 3
    assert sum(fine_bit(f"{stage}{bit}", 0) for stage in ("fa", "fb") for bit in range(8)) == 16
    assert sum(fine_bit(f"{stage}{bit}", 16) for stage in ("fa", "fb") for bit in range(8)) == 0
    held = held_fine(15)
    assert "eqfa0 qfa0 0 vdd 0 1" in held and "eqfa1 qfa1 0 vdd 0 0" in held and "eqfb0 qfb0 0 vdd 0 0" in held


def test_fine_table_known_answer():
    fine = fine_table({0: 1300.0, 8: 1368.0, 16: 1448.0})
    assert fine[0] == 0.0 and fine[8] == pytest.approx(68.0) and fine[16] == pytest.approx(148.0)
    assert fine[4] == pytest.approx(34.0) and fine[12] == pytest.approx(108.0)

    # Codes read out of order (or swapped) give a table that does not rise, and fail.
    with pytest.raises(SimulationError):
        fine_table({0: 1368.0, 8: 1300.0, 16: 1448.0})
    with pytest.raises(SimulationError):
        fine_table({0: 1300.0, 8: 1448.0, 16: 1368.0})


def test_phase_run_reads_taps_codes_and_forward_delay():
    found = analyse_phase(phase_record(), VDD)
    assert found["forward_ps"] == pytest.approx(1368.0, abs=0.5)
    assert found["fine_ps"][16] == pytest.approx(148.0, abs=0.5)
    assert found["fine_ps"][8] == pytest.approx(68.0, abs=0.5)
    # Code 0 is 40 ps slower through the mux than tap 0 predicts, so codes 1 and up lose 40 ps.
    assert found["code0_excess_ps"] == pytest.approx(40.0, abs=0.5)
    assert found["coarse_ps"][0] == 0.0
    assert found["coarse_ps"][1] == pytest.approx(45.0, abs=0.5)
    assert np.allclose(np.diff(found["coarse_ps"][1:]), 85.0, atol=0.5)
    # line_out is high from 0.8 to 1.8 ns after each reference edge, the changes come at 1.25 ns.
    assert found["change_margin_ps"] == pytest.approx(450.0, abs=2.0)


def test_code0_excess_takes_its_sign_and_size():
    # Group 0 faster than group 1 gives a negative excess, and the codes above 0 gain it.
    found = analyse_phase(phase_record(excess=-30e-12), VDD)
    assert found["code0_excess_ps"] == pytest.approx(-30.0, abs=0.5)
    assert found["coarse_ps"][1] == pytest.approx(115.0, abs=0.5)

    # An excess of a whole coarse step or more is no excess of a driver's load, and fails.
    with pytest.raises(SimulationError, match="beyond a coarse step"):
        analyse_phase(phase_record(excess=90e-12), VDD)


def test_phase_run_without_a_group_node_fails():
    wave = phase_record()
    del wave["v(xmux.group1)"]
    with pytest.raises(SimulationError, match="group1"):
        analyse_phase(wave, VDD)
    wave = phase_record()
    wave["v(xmux.group0)"] = np.zeros_like(wave["time"])
    with pytest.raises((SimulationError, MeasureError)):
        analyse_phase(wave, VDD)


def test_code_change_outside_the_high_phase_fails():
    with pytest.raises(MeasureError, match="low phase"):
        analyse_phase(phase_record(change=1.9e-9), VDD)

    # Inside the high phase but 100 ps from line_out's rising edge.
    with pytest.raises(SimulationError, match="from a line_out edge"):
        analyse_phase(phase_record(change=0.9e-9), VDD)


def test_change_margin_known_answer():
    rises = np.array([1.0, 3.0, 5.0])
    falls = np.array([2.0, 4.0, 6.0])
    assert change_margin(rises, falls, [1.3, 3.5]) == pytest.approx(0.3)
    assert change_margin(rises, falls, [3.8, 5.5]) == pytest.approx(0.2)
    with pytest.raises(MeasureError, match="low phase"):
        change_margin(rises, falls, [2.5])
    with pytest.raises(MeasureError, match="outside"):
        change_margin(rises, falls, [6.5])
    with pytest.raises(MeasureError):
        change_margin(rises, falls, [])
    with pytest.raises(MeasureError):
        change_margin(rises, falls, [np.nan])


def test_phase_run_with_an_edge_short_of_tap_63_fails():
    wave = phase_record()
    wave["v(tap63)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        analyse_phase(wave, VDD)


def test_phase_run_with_a_stuck_code_bit_fails():
    wave = phase_record()
    wave["v(fa7)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(SimulationError, match="fa7"):
        analyse_phase(wave, VDD)


def test_phase_run_with_an_added_leaf_edge_fails():
    # A start-up pulse at the leaf before the first reference edge is launched.
    wave = phase_record()
    t = wave["time"]
    wave["v(leaf_far)"] = np.maximum(wave["v(leaf_far)"], train(t, [0.02e-9], [0.12e-9]))
    with pytest.raises(MeasureError):
        analyse_phase(wave, VDD)


def test_lock_code_takes_the_late_to_early_crossing():
    fine = np.arange(model.FINE_CODES) * 8.5
    coarse = np.arange(model.COARSE_CODES) * 85.0

    # The leaf 642 ps early at coarse 0: the sweep stops at coarse 8 (+38 ps) and fine walks down.
    code = lock_code({"forward_ps": 1358.0, "coarse_ps": coarse, "fine_ps": fine})
    assert code[:2] in ((8, 3), (8, 4))
    assert code[2] == pytest.approx(1358.0 + 8 * 85.0 + (code[1] - 8) * 8.5)

    # The leaf 500 ps late at coarse 0: the early-to-late crossing at code 6 is passed over, and the
    # sweep stops at the late-to-early one at code 18 (+30 ps).
    code = lock_code({"forward_ps": 500.0, "coarse_ps": coarse, "fine_ps": fine})
    assert code[0] == 18
    assert abs(code[2] - 2000.0) < 10.0

    # A whole period added to the forward delay gives the same code, one period later.
    later = lock_code({"forward_ps": 2500.0, "coarse_ps": coarse, "fine_ps": fine})
    assert later[:2] == code[:2] and later[2] == pytest.approx(code[2] + 2000.0)
