import numpy as np
import pytest

from cahdel import latency
from cahdel.measure import MeasureError
from cahdel.spice import SimulationError

T = 1250e-12
UPDATE = 7          # index of refd edge 8, which raises clk_ctl


def edges(moves, count=26, period=T, start_ps=0.0):
    """refd edges a period apart and fbk edges that take each (index, ps) move from that edge on."""
    refd = 0.3e-9 + period * np.arange(count)
    offset = np.full(count, start_ps * 1e-12)
    for index, move_ps in moves:
        offset[index:] += move_ps * 1e-12
    return refd, refd + offset


# MOVED EDGE

def test_known_answer_fine_step_at_edge_six():
    refd, fbk = edges([(UPDATE + 6, 9.0)], start_ps=-4.0)
    edge, move, moved_at = latency.moved_edge(refd, fbk, UPDATE, 1, 3e-12)
    assert edge - UPDATE == 6
    assert move == pytest.approx(9e-12, abs=1e-15)
    assert moved_at == pytest.approx(refd[UPDATE + 6] + 5e-12, abs=1e-15)
    # edge 7 after the update is the decision edge: one period of margin, less the fbk phase
    margin = latency.decision_margin(refd, UPDATE, moved_at)
    assert margin == pytest.approx(T - 5e-12, abs=1e-15)


def test_a_move_one_edge_later_leaves_no_margin():
    refd, fbk = edges([(UPDATE + 7, -60.0)])
    edge, move, moved_at = latency.moved_edge(refd, fbk, UPDATE, -1, 3e-12)
    assert edge - UPDATE == 7
    assert latency.decision_margin(refd, UPDATE, moved_at) == pytest.approx(60e-12, abs=1e-15)


def test_a_step_of_the_other_sign_is_refused():
    refd, fbk = edges([(UPDATE + 6, 9.0)])
    with pytest.raises(MeasureError, match="against"):
        latency.moved_edge(refd, fbk, UPDATE, -1, 3e-12)


def test_swapped_detector_inputs_are_refused():
    refd, fbk = edges([(UPDATE + 6, 9.0)])
    with pytest.raises(MeasureError, match="against"):
        latency.moved_edge(fbk, refd, UPDATE, 1, 3e-12)


def test_a_lone_excursion_before_the_move_is_passed_over():
    refd, fbk = edges([(UPDATE + 5, 9.0)])
    fbk[UPDATE + 2] += 7e-12
    edge, _, _ = latency.moved_edge(refd, fbk, UPDATE, 1, 3e-12)
    assert edge - UPDATE == 5


def test_settling_drift_does_not_count_as_a_move():
    # 1 ps an edge of drift, then a 9 ps step at edge 5
    refd, fbk = edges([(UPDATE + 5, 9.0)] + [(k, 1.0) for k in range(26)])
    edge, move, _ = latency.moved_edge(refd, fbk, UPDATE, 1, 3e-12)
    assert edge - UPDATE == 5
    assert move == pytest.approx(16e-12, abs=1e-15)


def test_no_move_fails():
    refd, fbk = edges([])
    with pytest.raises(MeasureError, match="never moved"):
        latency.moved_edge(refd, fbk, UPDATE, 1, 3e-12)


def test_a_missing_fbk_edge_fails():
    refd, fbk = edges([(UPDATE + 6, 9.0)])
    fbk = np.delete(fbk, UPDATE + 3)
    with pytest.raises(MeasureError):
        latency.moved_edge(refd, fbk, UPDATE, 1, 3e-12)


def test_a_run_too_short_fails():
    refd, fbk = edges([(UPDATE + 6, 9.0)], count=UPDATE + 6)
    with pytest.raises(MeasureError):
        latency.moved_edge(refd, fbk, UPDATE, 1, 3e-12)
    with pytest.raises(MeasureError):
        latency.decision_margin(refd, UPDATE, refd[-1])


# PLACEMENT

def test_lock_code_at_the_first_late_to_early_crossing():
    # fbk - refd is -500 ps at coarse 0 with 60 ps taps: -20 ps at code 8, +40 at code 9
    delays = 60.0 * np.arange(64)
    assert latency.lock_code(-500.0, delays, 1250.0) == (8, pytest.approx(-20.0))
    # 45 ps later the crossing moves down a code and the nearer side is code 8 at +25 ps
    assert latency.lock_code(-455.0, delays, 1250.0) == (8, pytest.approx(25.0))
    # at 500 MHz the same path wraps differently
    assert latency.lock_code(-2600.0, delays, 2000.0)[0] == 10


def test_lock_code_fails_on_a_short_line():
    with pytest.raises(SimulationError):
        latency.lock_code(-500.0, 1.0 * np.arange(64), 1250.0)


def test_edge_pair_phase_is_not_wrapped():
    refd = np.array([1.0, 2.25, 3.5, 4.75]) * 1e-9
    fbk = refd + 1.9e-9
    assert latency.edge_pair_phase(refd, fbk) == pytest.approx(1.9e-9)
    with pytest.raises(SimulationError):
        latency.edge_pair_phase(refd[:2], fbk[:2])


# WORST FIGURES

def test_step_figures_take_the_least_margin_in_either_order():
    first = {"kind": "coarse", "direction": 1, "edge": 5, "margin_ns": 2.4, "move_ps": 60.0,
             "phase_ps": 10.0, "clk_ctl_ns": 0.5}
    second = {"kind": "fine", "direction": -1, "edge": 6, "margin_ns": 1.2, "move_ps": -9.0,
              "phase_ps": 12.0, "clk_ctl_ns": 0.5}
    for results in ([first, second], [second, first]):
        found, missed = latency.step_figures("800", results, 1250.0)
        assert missed == []
        assert found["latency_margin_800_ns"] == 1.2
        assert found["moved_edge_800_fine_down"] == 6
        assert found["moved_edge_800_coarse_up"] == 5


def test_step_figures_refuse_a_step_far_from_lock():
    near = {"kind": "fine", "direction": -1, "edge": 6, "margin_ns": 1.2, "move_ps": -34.0,
            "phase_ps": 30.0, "clk_ctl_ns": 0.5}
    far = {"kind": "coarse", "direction": 1, "edge": 5, "margin_ns": 2.4, "move_ps": 60.0,
           "phase_ps": 200.0, "clk_ctl_ns": 0.5}
    for results in ([near, far], [far, near]):
        with pytest.raises(SimulationError):
            latency.step_figures("800", results, 1250.0)


def test_a_step_without_a_move_leaves_its_frequency_without_a_margin():
    moved = {"kind": "fine", "direction": -1, "edge": 6, "margin_ns": 1.2, "move_ps": -34.0,
             "phase_ps": 30.0, "clk_ctl_ns": 0.5}
    lost = {"kind": "coarse", "direction": 1, "phase_ps": -10.0, "clk_ctl_ns": 0.5,
            "missed": "fbk never moved"}
    for results in ([moved, lost], [lost, moved]):
        found, missed = latency.step_figures("800", results, 1250.0)
        assert missed == ["800_coarse_up: fbk never moved"]
        assert "latency_margin_800_ns" not in found
        assert found["moved_edge_800_fine_down"] == 6
        with pytest.raises(SimulationError):
            latency.worst({**found, "latency_margin_500_ns": 4.0})


def test_worst_over_frequencies_in_either_order():
    a = {"moved_edge_800_coarse_up": 6, "latency_margin_800_ns": 1.1}
    b = {"moved_edge_500_fine_up": 4, "latency_margin_500_ns": 3.5}
    for found in ({**a, **b}, {**b, **a}):
        assert latency.worst(found) == {"moved_edge_max": 6, "latency_margin_ns": 1.1}
    with pytest.raises(SimulationError):
        latency.worst(a)


# CARRY AND BORROW

def carry_offsets(moves, count=26):
    refd, fbk = edges(moves, count)
    offsets, paired = latency.paired_offsets(refd, fbk)
    return refd, offsets, paired


def test_a_carry_on_one_edge_leaves_nothing_beyond_the_request():
    refd, offsets, paired = carry_offsets([(UPDATE + 5, -6.0)])
    found = latency.carry_shift(refd, offsets, paired, UPDATE, "carry", 1)
    assert found["move_ps"] == pytest.approx(-6.0, abs=1e-6)
    assert found["beyond_ps"] == pytest.approx(0.0, abs=1e-6)
    assert found["lost"] == 0


def test_a_coarse_step_one_edge_early_is_found_beyond_the_request():
    # the coarse part lands one edge before the fine part: +108 ps for one edge, then -6 ps
    refd, offsets, paired = carry_offsets([(UPDATE + 4, 108.0), (UPDATE + 5, -114.0)])
    found = latency.carry_shift(refd, offsets, paired, UPDATE, "carry", 1)
    assert found["move_ps"] == pytest.approx(-6.0, abs=1e-6)
    assert found["beyond_ps"] == pytest.approx(108.0, abs=1e-6)


def test_a_lost_fbk_edge_is_counted():
    refd, fbk = edges([])
    fbk = np.delete(fbk, UPDATE + 3)
    offsets, paired = latency.paired_offsets(refd, fbk)
    found = latency.carry_shift(refd, offsets, paired, UPDATE, "carry", -1)
    assert found["lost"] == 1


@pytest.mark.parametrize("order", [(20.0, 50.0), (50.0, 20.0)])
def test_carry_figures_take_the_worse_of_carry_and_borrow(order):
    results = [{"direction": 1, "move_ps": -3.0, "beyond_ps": order[0], "lost": 0},
               {"direction": -1, "move_ps": 3.0, "beyond_ps": order[1], "lost": 1}]
    found = latency.carry_figures(results, 10.0)
    assert found["carry_beyond_fine_steps"] == pytest.approx(5.0)
    assert found["carry_lost_edges"] == 1
    assert (found["carry_beyond_ps"], found["borrow_beyond_ps"]) == order


def test_carry_figures_refuse_a_fine_step_that_is_not_positive():
    with pytest.raises(SimulationError, match="not positive"):
        latency.carry_figures([{"direction": 1, "move_ps": 0.0, "beyond_ps": 1.0, "lost": 0}], 0.0)


def test_a_carry_past_the_end_of_the_run_fails():
    refd, offsets, paired = carry_offsets([], count=12)
    with pytest.raises(MeasureError, match="not all in the run"):
        latency.carry_shift(refd, offsets, paired, UPDATE, "carry", 1)


def test_step_codes_of_a_carry_and_a_borrow():
    assert latency.step_codes((30, 12), "carry", 1) == (31, 12 - latency.model.CARRY_CODES)
    assert latency.step_codes((31, 3), "carry", -1) == (30, 3 + latency.model.CARRY_CODES)
