import re

import numpy as np
import pytest

from cahdel import model, tables
from cahdel.spice import SimulationError

VDD = 1.8
PERIOD = 1250e-12
DECISION = 6
CODES = (8, 8, 8, 0, 16)


def pulses(t, rises, high=PERIOD / 2):
    """A 0/VDD waveform with a pulse of `high` from each rise, 10 ps ramps."""
    level = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / 10e-12 + 0.5, 0, 1)
        down = np.clip((t - rise - high) / 10e-12 + 0.5, 0, 1)
        level = np.maximum(level, VDD * (up - down))
    return level


def open_wave(detector_of_edge, leaf_of_edge, edges=45):
    """fbk edge m lands two periods after refd edge m plus detector_of_edge(m)."""
    t = np.arange(0, (edges + 4) * PERIOD, 1e-12)
    numbers = np.arange(1, edges + 1)
    source = 200e-12 + (numbers - 1) * PERIOD
    refd = source + 600e-12
    wave = {
        "time": t,
        "v(ref_src)": pulses(t, source),
        "v(ref_in)": pulses(t, source + 10e-12),
        "v(xcore.refd)": pulses(t, refd),
        "v(xcore.fine_out)": pulses(t, source + 1000e-12 + numbers * 1e-12),
        "v(leaf_far)": pulses(t, source + 10e-12 + 1300e-12 + np.array([leaf_of_edge(m) for m in numbers])),
        "v(xcore.fbk)": pulses(t, refd + 2 * PERIOD + np.array([detector_of_edge(m) for m in numbers])),
    }
    return wave


def planted(m):
    """10 ps more in every interval at the edge each decision reads, and 40 ps everywhere else."""
    if (m + 2 - DECISION) % 8 == 0:
        return (10.0 * ((m + 2 - DECISION) // 8) - 5.0) * 1e-12
    return 40e-12


# DECISION EDGES

def test_decision_phases_known_answer():
    wave = open_wave(planted, lambda m: m * 1e-12)
    run = tables.decision_phases(wave, VDD, CODES, DECISION)
    assert run.detector_ps == pytest.approx([-5.0, 5.0, 15.0, 25.0, 35.0], abs=0.2)

    # The leaf and line are read on the reference edge that fbk carries, two before the decision.
    carried = np.array([8 * k + DECISION - 2 for k in range(len(CODES))])
    assert run.leaf_ps == pytest.approx(1300.0 + carried - 1250.0, abs=0.2)
    assert run.line_ps == pytest.approx(1000.0 + carried, abs=0.2)


def test_decision_phases_read_no_other_edge():
    wave = open_wave(planted, lambda m: 0.0)
    later = tables.decision_phases(wave, VDD, CODES, DECISION + 1)
    assert later.detector_ps == pytest.approx([40.0] * len(CODES), abs=0.2)


def test_decision_phases_fail_on_a_short_or_partial_run():
    wave = open_wave(planted, lambda m: 0.0, edges=30)
    with pytest.raises(SimulationError):
        tables.decision_phases(wave, VDD, CODES, DECISION)
    wave = open_wave(planted, lambda m: 0.0)
    del wave["v(xcore.fbk)"]
    with pytest.raises(SimulationError):
        tables.decision_phases(wave, VDD, CODES, DECISION)


def test_decision_phases_fail_without_an_fbk_edge_near_refd():
    wave = open_wave(planted, lambda m: 0.0)
    wave["v(xcore.fbk)"] = pulses(wave["time"], [1e-9, 2e-9])
    with pytest.raises(SimulationError):
        tables.decision_phases(wave, VDD, CODES, DECISION)


# SETTLING AND FINE TABLE

def open_run(detector):
    count = len(detector)
    return tables.OpenRun(CODES[:count], np.array(detector, dtype=float), np.zeros(count), np.zeros(count))


def test_settle_is_the_change_at_one_code():
    assert open_run([30.0, 21.0, 23.5, -40.0, 140.0]).settle_ps() == pytest.approx(2.5)
    assert open_run([30.0, 23.5, 21.0, -40.0, 140.0]).settle_ps() == pytest.approx(-2.5)
    with pytest.raises(SimulationError):
        tables.OpenRun((8, 0, 16), np.zeros(3), np.zeros(3), np.zeros(3)).settle_ps()


def test_loop_fine_scales_each_half_to_the_run():
    bench = 5.0 * np.arange(model.FINE_CODES)
    fine = tables.loop_fine(bench, open_run([0.0, 0.0, 80.0, 0.0, 176.0]))
    assert fine[0] == 0.0
    assert np.diff(fine)[:8] == pytest.approx([10.0] * 8)
    assert np.diff(fine)[8:] == pytest.approx([12.0] * 8)


def test_loop_fine_takes_the_steps_across_the_period_boundary():
    bench = 5.0 * np.arange(model.FINE_CODES)
    fine = tables.loop_fine(bench, open_run([0.0, 0.0, 580.0, 500.0, -574.0]))
    assert fine[8] == pytest.approx(80.0)
    assert fine[16] == pytest.approx(176.0)


def test_loop_fine_keeps_the_bench_grading():
    bench = np.concatenate([[0.0], np.cumsum([6, 10] * 8)]).astype(float)
    fine = tables.loop_fine(bench, open_run([0.0, 0.0, 64.0, 0.0, 128.0]))
    assert fine[8] == pytest.approx(64.0)
    assert fine[16] == pytest.approx(128.0)
    assert fine[1] / fine[2] == pytest.approx(6.0 / 16.0)


def test_loop_fine_refuses_codes_out_of_order_or_missing():
    bench = 5.0 * np.arange(model.FINE_CODES)
    with pytest.raises(SimulationError):
        tables.loop_fine(bench, open_run([0.0, 0.0, 80.0, 100.0, 50.0]))
    with pytest.raises(SimulationError):
        tables.loop_fine(bench, open_run([0.0, 0.0, 80.0]))


# SOURCES

def levels(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    values = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [float(value) for value in values[1::2]]


def test_fine_sources_follow_the_thermometer_code():
    text = tables.fine_sources(VDD, (16, 0, 8, 9))
    # code 16 has no section on, code 0 all, code 8 four of each stage, code 9 four of stage A
    assert levels(text, "vqfa0") == [0.0, 0.0, VDD, VDD, VDD, VDD, VDD]
    assert levels(text, "vqfa3")[-1] == VDD and levels(text, "vqfb3")[-1] == 0.0
    assert levels(text, "vqfb3")[-2] == VDD and levels(text, "vqfa4")[-2] == 0.0
    changes = re.search(r"vqfa0 \S+ 0 pwl\(0 0 (\S+)p", text).group(1)
    assert float(changes) == pytest.approx(200.0 + 8.25 * 1250.0)


def test_fine_sources_refuse_a_bad_code():
    for codes in ((), (8, 17), (-1,)):
        with pytest.raises(model.ModelError):
            tables.fine_sources(VDD, codes)
