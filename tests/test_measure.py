import io
import math
import re
from pathlib import Path

import numpy as np
import pytest

from cahdel import measure, model
from cahdel.measure import MeasureError

CASES = Path(__file__).parent / "cases"
WRDATA = CASES / "rc_pulse_wrdata.txt"
RAW = CASES / "rc_pulse_raw.txt"

PERIOD = 1000.0


def clock(rise_times, high=400.0, edge=50.0, stop=None, vdd=1.8, step=1.0):
    """Trapezoid clock in ps with linear edges (0 to 100% in `edge`), so crossings are exact."""
    stop = rise_times[-1] + 2 * PERIOD if stop is None else stop
    points_t, points_v = [0.0], [0.0]
    for rise in rise_times:
        points_t += [rise, rise + edge, rise + edge + high, rise + 2 * edge + high]
        points_v += [0.0, vdd, vdd, 0.0]
    points_t.append(stop)
    points_v.append(0.0)
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, points_t, points_v)


# READERS

def test_wrdata_reads_names_and_values():
    table = measure.read_wrdata(WRDATA)
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["time"][-1] == pytest.approx(2e-9)
    assert table["v(a)"].max() == pytest.approx(1.8)

    # RC of 100 ps behind a 50 ps ramp: 50% delay a little over ln 2 * RC
    delays = measure.delay(table["time"], table["v(a)"], table["v(b)"], level_a=0.9, level_b=0.9)
    assert delays[0] == pytest.approx(math.log(2) * 100e-12 + 0.5e-12, abs=2e-12)


def test_raw_matches_wrdata():
    raw = measure.read_raw(RAW)
    table = measure.read_wrdata(WRDATA)
    assert set(raw) == {"time", "v(a)", "v(b)"}
    for name in table:
        assert np.allclose(raw[name], table[name], rtol=1e-6, atol=1e-15)


def test_selected_vectors_ignore_case():
    raw = measure.read_raw(RAW, vectors=["V(B)"])
    assert list(raw) == ["v(b)"]


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "none.txt")
    with pytest.raises(FileNotFoundError):
        measure.read_raw(tmp_path / "none.raw")


def test_missing_vector_raises():
    with pytest.raises(MeasureError, match="no vector"):
        measure.read_wrdata(WRDATA, vectors=["v(c)"])
    with pytest.raises(MeasureError, match="no vector"):
        measure.read_raw(RAW, vectors=["v(c)"])


def test_garbled_wrdata_raises(tmp_path):
    lines = WRDATA.read_text().splitlines()
    cases = {
        "empty": "",
        "header only": lines[0] + "\n",
        "no header": "\n".join(lines[1:]),
        "bad number": "\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]),
        "short row": "\n".join(lines[:5] + [" ".join(lines[5].split()[:2])] + lines[6:]),
        "nan": "\n".join(lines[:5] + [" 1e-12 nan 0"] + lines[6:]),
    }
    for name, text in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.txt"
        path.write_text(text)
        with pytest.raises(MeasureError):
            measure.read_wrdata(path)


def test_garbled_raw_raises(tmp_path):
    text = RAW.read_text()
    cases = {
        "empty": "",
        "truncated": text[: len(text) // 2],
        "bad value": text.replace("1.800000000000000e+00", "1.8O0000000000000e+00", 1),
        "no points": text.replace("No. Points: 130", "No. Points: 0"),
        "binary": text.replace("Flags: real", "Flags: real binary"),
    }
    for name, body in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.raw"
        path.write_text(body)
        with pytest.raises(MeasureError):
            measure.read_raw(path)


def test_raw_with_two_plots_needs_a_choice(tmp_path):
    path = tmp_path / "two.raw"
    path.write_text(RAW.read_text() * 2)
    with pytest.raises(MeasureError, match="2 plots"):
        measure.read_raw(path)
    assert measure.read_raw(path, plot=-1)["v(b)"].size == 130


# EDGES

def test_crossings_interpolate_both_edges():
    t = np.array([0.0, 10.0, 20.0, 30.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([2.5])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([27.5])
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5, "up")


def test_edges_delay_and_transition():
    t, a = clock([100.0, 1100.0, 2100.0], stop=4000.0)
    _, b = clock([130.0, 1130.0, 2130.0], edge=100.0, stop=4000.0)
    assert measure.edge_times(t, a) == pytest.approx([125.0, 1125.0, 2125.0])
    assert measure.edge_times(t, a, "fall") == pytest.approx([575.0, 1575.0, 2575.0])

    # b is 30 ps later and 50 ps slower: 55 ps at 50%, and -55 ps in the other order
    assert measure.delay(t, a, b) == pytest.approx([55.0] * 3)
    assert measure.delay(t, b, a, pairing="index") == pytest.approx([-55.0] * 3)
    assert measure.delay(t, b, a) == pytest.approx([945.0] * 2)

    assert measure.transition_times(t, a) == pytest.approx([30.0] * 3)
    assert measure.transition_times(t, b) == pytest.approx([60.0] * 3)
    assert measure.transition_times(t, b, "fall") == pytest.approx([60.0] * 3)


def test_period_frequency_duty():
    t, v = clock([0.0, 1250.0, 2500.0, 3750.0], high=300.0, edge=50.0)
    assert measure.periods(t, v) == pytest.approx([1250.0] * 3)
    assert measure.frequency(t * 1e-12, v) == pytest.approx(800e6)

    # high from 25 to 375 at mid level: 350 of 1250
    assert measure.duty_cycle(t, v) == pytest.approx([0.28] * 3)


def test_flat_or_edgeless_signal_raises():
    t = np.arange(10.0)
    with pytest.raises(MeasureError):
        measure.edge_times(t, np.ones(10))
    with pytest.raises(MeasureError):
        measure.periods(*clock([100.0]))
    with pytest.raises(MeasureError):
        measure.delay(t, np.zeros(10), np.ones(10))
    with pytest.raises(MeasureError):
        measure.edge_times(t, np.r_[np.zeros(5), np.full(5, np.nan)])
    with pytest.raises(MeasureError):
        measure.edge_times(t[::-1], np.arange(10.0))


# PHASES

def pulses(pairs, edge=50.0, stop=6000.0, vdd=1.8):
    """Pulses given as (rise start, time at the top), linear 0 to 100% edges of `edge` ps."""
    points_t, points_v = [0.0], [0.0]
    for rise, top in pairs:
        points_t += [rise, rise + edge, rise + edge + top, rise + 2 * edge + top]
        points_v += [0.0, vdd, vdd, 0.0]
    points_t.append(stop)
    points_v.append(0.0)
    t = np.arange(0.0, stop, 1.0)
    return t, np.interp(t, points_t, points_v)


def test_phases_known_answer():
    t, v = clock([0.0, 1250.0, 2500.0, 3750.0], high=300.0, edge=50.0)
    starts, widths, high = measure.phases(t, v, 0.9)

    # high from 25 to 375 and low to 1275, four pulses
    assert starts == pytest.approx([25.0, 375.0, 1275.0, 1625.0, 2525.0, 2875.0, 3775.0])
    assert widths == pytest.approx([350.0, 900.0] * 3 + [350.0])
    assert high.tolist() == [True, False] * 3 + [True]
    assert measure.narrowest_phase(t, v, 0.9) == pytest.approx((350.0, 25.0, True))


def test_narrowest_phase_found_in_either_order():
    # one high phase cut to 200 of 450, first or last
    t, v = pulses([(0.0, 150.0), (1000.0, 400.0), (2000.0, 400.0)])
    assert measure.narrowest_phase(t, v, 0.9) == pytest.approx((200.0, 25.0, True))
    t, v = pulses([(0.0, 400.0), (1000.0, 400.0), (2000.0, 150.0)])
    assert measure.narrowest_phase(t, v, 0.9) == pytest.approx((200.0, 2025.0, True))

    # a low phase cut to 150 of 550, before or after a long gap
    t, v = pulses([(0.0, 400.0), (600.0, 400.0), (3000.0, 400.0), (4000.0, 400.0)])
    assert measure.narrowest_phase(t, v, 0.9) == pytest.approx((150.0, 475.0, False))
    t, v = pulses([(0.0, 400.0), (2000.0, 400.0), (3000.0, 400.0), (3600.0, 400.0)])
    assert measure.narrowest_phase(t, v, 0.9) == pytest.approx((150.0, 3475.0, False))


def test_phases_refuse_garbled_or_empty_input():
    with pytest.raises(MeasureError):
        measure.phases(np.array([]), np.array([]), 0.9)
    with pytest.raises(MeasureError):
        measure.phases(np.arange(10.0), np.ones(10), 0.9)
    with pytest.raises(MeasureError):
        measure.narrowest_phase(*pulses([(0.0, 400.0)], stop=300.0), 0.9)
    with pytest.raises(MeasureError):
        measure.phases(np.arange(10.0), np.r_[np.zeros(5), np.full(5, np.nan)], 0.9)

    # a sample exactly at the level, then back down: two rising crossings in a row
    t = np.arange(5.0)
    with pytest.raises(MeasureError, match="two rising"):
        measure.phases(t, np.array([0.0, 0.9, 0.0, 1.8, 0.0]), 0.9)


# PHASE ERROR

def test_phase_error_sign_and_wrap():
    reference = np.arange(10) * PERIOD
    assert measure.phase_error(reference + 30.0, reference, PERIOD) == pytest.approx([30.0] * 10)
    assert measure.phase_error(reference - 30.0, reference, PERIOD) == pytest.approx([-30.0] * 10)

    # a leaf exactly half a period off is reported at +T/2
    assert measure.phase_error([500.0], reference, PERIOD) == pytest.approx([500.0])
    assert measure.phase_error([1600.0], reference, PERIOD) == pytest.approx([-400.0])
    assert measure.wrap(np.array([-500.0, 500.0, 1499.0]), PERIOD) == pytest.approx([500.0, 500.0, 499.0])


def test_skew_and_dither_in_window():
    times = np.arange(8) * PERIOD
    errors = np.array([200.0, -100.0, 10.0, 20.0, 10.0, 20.0, 10.0, 40.0])
    assert measure.skew(times, errors, start=2000.0, stop=6000.0) == pytest.approx(14.0)
    assert measure.dither(times, errors, start=2000.0, stop=6000.0) == pytest.approx(10.0)
    assert measure.dither(times, errors) == pytest.approx(300.0)
    with pytest.raises(MeasureError):
        measure.skew(times, errors, start=9000.0)
    with pytest.raises(MeasureError):
        measure.dither(times, errors, start=7000.0)
    with pytest.raises(MeasureError):
        measure.skew(times, np.r_[errors[:-1], np.nan])


# FIGURES

def test_figures_print_and_refuse():
    stream = io.StringIO()
    lines = measure.print_figures({"cold_lock_cycles": 632, "skew_ps": -12.345678, "locked": True}, stream)
    assert stream.getvalue().splitlines() == lines == [
        "cold_lock_cycles = 632", "skew_ps = -12.3457", "locked = 1"]
    for bad in ({"x": float("nan")}, {"x": float("inf")}, {"x": "12"}, {"x y": 1.0}, {}):
        with pytest.raises(MeasureError):
            measure.print_figures(bad, io.StringIO())
    with pytest.raises(MeasureError):
        measure.print_figures([("a", 1.0), ("A", 2.0)], io.StringIO())


# CODE TRACES

def bus(values, width, vdd=1.8, step=100.0):
    """Bit waveforms holding each value for one step, LSB first, and the mid-step sample times."""
    t = np.arange(len(values) * 10) * step / 10
    index = (t // step).astype(int)
    bits = [vdd * ((np.array(values)[index] >> bit) & 1) for bit in range(width)]
    return t, bits, (np.arange(len(values)) + 0.5) * step


def test_bus_codes_lsb_first():
    t, bits, times = bus([0, 1, 2, 37, 63, 5], 6)
    assert measure.bus_codes(t, bits, times, 1.8).tolist() == [0, 1, 2, 37, 63, 5]
    assert measure.bus_codes(t, bits[::-1], times, 1.8).tolist() == [0, 32, 16, 41, 63, 40]


def test_bus_sampled_mid_edge_raises():
    t, bits, times = bus([0, 1], 1)
    with pytest.raises(MeasureError, match="neither"):
        measure.bus_codes(t, bits, [95.0], 1.8)
    with pytest.raises(MeasureError):
        measure.bus_codes(t, bits, [500.0], 1.8)
    with pytest.raises(MeasureError):
        measure.bus_codes(t, [], times, 1.8)


def test_fine_codes_from_thermometers():
    # code 8 enables 4 + 4 sections, code 3 enables 7 + 6, code 16 none
    ones_a = [0b1111, 0b1111111, 0]
    ones_b = [0b1111, 0b111111, 0]
    t, bits_a, times = bus(ones_a, 8)
    _, bits_b, _ = bus(ones_b, 8)
    assert measure.fine_codes(t, bits_a, bits_b, times, 1.8).tolist() == [8, 3, 16]
    _, bits_bad, _ = bus([0b1011, 0b1111111, 0], 8)
    with pytest.raises(MeasureError, match="thermometer"):
        measure.fine_codes(t, bits_bad, bits_b, times, 1.8)
    with pytest.raises(MeasureError):
        measure.fine_codes(t, bits_b, bits_a, times, 1.8)


def test_update_times_from_clock():
    t, clk = clock([0.0, 1000.0, 2000.0])
    assert measure.update_times(t, clk, offset=100.0) == pytest.approx([125.0, 1125.0, 2125.0])


def test_first_reversal_both_directions():
    down = [230, 229, 228, 228, 227, 226, 227, 226]
    assert measure.first_reversal(down) == 6
    assert measure.first_reversal([-code for code in down]) == 6

    # a move up before the slew starts is not the reversal
    assert measure.first_reversal([230, 231, 230, 229, 230], direction=-1) == 4
    assert measure.first_reversal([230, 231, 230, 229, 230]) == 2


def test_first_reversal_refuses():
    with pytest.raises(MeasureError, match="never reverses"):
        measure.first_reversal([5, 4, 3, 2, 1])
    with pytest.raises(MeasureError, match="never moves"):
        measure.first_reversal([5, 5, 5])
    with pytest.raises(MeasureError):
        measure.first_reversal([5, 4])
    with pytest.raises(MeasureError):
        measure.first_reversal([5.0, 4.5, 5.0])


def test_reversal_cycles_counts_from_the_step():
    times = np.arange(10) * 8 * PERIOD
    codes = [241, 240, 241, 240, 239, 238, 237, 238, 237, 238]
    # step 2 cycles after update 2, reversal at update 7
    assert measure.reversal_cycles(times, codes, 2 * 8 * PERIOD + 2 * PERIOD, PERIOD, -1) == 38.0
    with pytest.raises(MeasureError):
        measure.reversal_cycles(times, codes, -1.0, PERIOD)


def test_linear_codes_hide_carry():
    assert measure.linear_codes([20, 21], [16, 5], 11).tolist() == [236, 236]
    assert measure.linear_codes([20, 19], [0, 11], 11).tolist() == [220, 220]
    assert measure.linear_codes([20, 21], [16, 7], 9).tolist() == [196, 196]


def test_linear_codes_default_to_the_register_reset():
    # A carry from (20, 16) lands on (21, 7) with the reset CARRY_CODES of 9.
    rtl = (Path(__file__).parents[1] / "rtl" / "dll_ctrl.sv").read_text()
    assert re.search(r"CARRY_CODES_RESET = 5'd(\d+);", rtl).group(1) == str(model.CARRY_CODES) == "9"
    assert measure.linear_codes([20, 21], [16, 7]).tolist() == [196, 196]
    assert measure.linear_codes([20, 19], [0, 9]).tolist() == [180, 180]


# SETTLING TRACE

TRACE = """line 1.000 3 4
update 9426.980 1 3 5 0
line 14202.022 3 5
update 19431.521 0 3 4 1
line 24210.231 3 4
"""


def test_trace_reads_updates_and_line_codes(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(TRACE)
    updates, line = measure.read_trace(path)
    assert updates.shape == (2, 5) and line.shape == (3, 3)
    assert updates[1].tolist() == pytest.approx([19431.521, 0, 3, 4, 1])
    assert line[:, 2].tolist() == [4, 5, 4]


@pytest.mark.parametrize("text", [
    "", TRACE + "line 30000 3\n", TRACE + "update 1 2 3 4 x\n", TRACE + "fine 1 2 3\n",
    "update 1 1 3 5 0\nline 2 3 5\nline 1 3 6\n", "update 1 1 3 5 0\n"])
def test_trace_refuses_garbled_input(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_trace(path)


def test_trace_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_trace(tmp_path / "none.txt")


def test_interval_phases_take_the_settled_edges():
    # Edges every 10 units; the error is 5 until 100 and -3 after, while the boundary sits at 95,
    # so the first interval's last edges still see 5 and the second's see -3.
    times = np.arange(0.0, 200.0, 10.0)
    errors = np.where(times < 100, 5.0, -3.0)
    phases = measure.interval_phases([0.0, 95.0, 200.0], times, errors, 3)
    assert phases.tolist() == pytest.approx([5.0, -3.0])
    with pytest.raises(MeasureError):
        measure.interval_phases([0.0, 15.0, 200.0], times, errors, 3)
    with pytest.raises(MeasureError):
        measure.interval_phases([0.0, 200.0, 100.0], times, errors, 3)
    with pytest.raises(MeasureError):
        measure.interval_phases([0.0], times, errors, 3)


def test_code_steps_split_fine_moves_and_carries():
    coarse = [3, 3, 3, 4, 4, 3]
    fine = [14, 15, 16, 7, 8, 16]
    phases = [-30.0, -22.0, -13.0, -6.0, 2.0, -10.0]
    moves, carries = measure.code_steps(coarse, fine, phases)
    assert moves.tolist() == pytest.approx([8.0, 9.0, 8.0])
    assert carries == [(1, pytest.approx(7.0)), (-1, pytest.approx(-12.0))]
    with pytest.raises(MeasureError):
        measure.code_steps([3, 5], [0, 0], [0.0, 1.0])
    with pytest.raises(MeasureError):
        measure.code_steps([3, 3], [0, 2], [0.0, 1.0])
    with pytest.raises(MeasureError):
        measure.code_steps([3], [0], [0.0])


def test_first_moved_edge_finds_the_move_either_way():
    reference = 100.0 + 1000.0 * np.arange(16)
    for shift in (8.0, -8.0):
        feedback = reference + 3.0
        feedback[11:] += shift
        assert measure.first_moved_edge(reference, feedback[1:], 8, 2.0) == 11
    late = reference + 3.0
    late[13:] += 5.0
    assert measure.first_moved_edge(reference, late, 8, 2.0) == 13


def test_first_moved_edge_removes_a_disturbance_that_repeats_each_update():
    reference = 100.0 + 1000.0 * np.arange(26)
    disturbance = np.zeros(26)
    for start in (5, 13, 21):
        disturbance[start:start + 3] += (6.0, 5.0, 4.0)
    for step in (-10.0, 10.0):
        feedback = reference + 3.0 + disturbance
        feedback[13:] += step
        feedback[21:] += step
        assert measure.first_moved_edge(reference, feedback, 16, 5.0, pattern=(3, 8)) == 21
    # a falling step hides under the disturbance's rise when each edge is taken alone
    masked = reference + 3.0 + disturbance
    masked[13:] -= 10.0
    masked[21:] -= 10.0
    with pytest.raises(MeasureError):
        measure.first_moved_edge(reference, masked, 16, 5.0)


def test_first_moved_edge_refuses_a_bad_pattern():
    reference = 100.0 + 1000.0 * np.arange(26)
    feedback = reference + 3.0
    feedback[21:] += 10.0
    assert measure.first_moved_edge(reference, feedback, 16, 5.0, pattern=(3, 8)) == 21
    with pytest.raises(MeasureError):
        measure.first_moved_edge(reference, feedback, 16, 5.0, pattern=(6, 8))
    unpaired = feedback.copy()
    unpaired[4] += 600.0
    with pytest.raises(MeasureError):
        measure.first_moved_edge(reference, unpaired, 16, 5.0, pattern=(3, 8))


def test_first_moved_edge_refuses():
    reference = 100.0 + 1000.0 * np.arange(16)
    with pytest.raises(MeasureError):
        measure.first_moved_edge(reference, reference + 3.0, 8, 2.0)
    wobbly = reference + 3.0
    wobbly[6] += 5.0
    with pytest.raises(MeasureError):
        measure.first_moved_edge(reference, wobbly, 8, 2.0)
    # one edge off its neighbours is not a move
    lone = reference + 3.0
    lone[10] -= 5.0
    with pytest.raises(MeasureError):
        measure.first_moved_edge(reference, lone, 8, 2.0)
    lone[13:] += 6.0
    assert measure.first_moved_edge(reference, lone, 8, 2.0) == 13
    # a start-up edge well before the baseline and a slow drift do not count
    settling = reference + 3.0
    settling[1] += 40.0
    settling += 0.8 * np.arange(16)
    settling[12:] -= 6.0
    assert measure.first_moved_edge(reference, settling, 8, 2.0) == 12
    with pytest.raises(MeasureError):
        measure.first_moved_edge(reference, reference + 3.0, 2, 2.0)
    with pytest.raises(MeasureError):
        measure.first_moved_edge(reference[:5], reference[:5], 8, 2.0)
