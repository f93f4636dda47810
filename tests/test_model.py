import time

import numpy as np
import pytest

from cahdel import model
from cahdel.model import ARCHITECTURE, Controller, LockError, ModelError, Options

T500 = 2000.0
T800 = 1250.0

# Budget steps in ps, tt / ss / ff: coarse step, forward delay at code 0
BUDGET = {"tt": (55.0, 900.0), "ss": (90.0, 1450.0), "ff": (36.0, 600.0)}


# The worked examples below were counted with a carry of 11 fine codes.
HAND = Options(carry_codes=11)
HAND_ARMED = Options(carry_codes=11, acceleration=True, loss_run=8)


def hand_tables(d0=902.0):
    """50 ps coarse steps and 5 ps fine steps."""
    return model.uniform_tables(50.0, 80.0, d0)


def budget_tables(corner):
    step, forward = BUDGET[corner]
    return model.uniform_tables(step, 1.5 * step, forward)


def feed(controller, decisions):
    codes = []
    for late in decisions:
        controller.update(late)
        codes.append((controller.coarse, controller.fine))
    return codes


# KNOWN ANSWERS

def test_cold_lock_by_hand():
    # e(c, 8) = 942 + 50c mod 2000: late from code 2 to 21, early at 22. Updates 1-2 fill,
    # update n sweeps with the sample of code n - 3, so update 25 holds 22 and 26 accepts.
    # Fine then falls from 8 to 0, borrows to (21, 11) at update 35, reaches (21, 9) at
    # -3 ps at 37 and toggles with (21, 10) at +2 ps: reversals at 38 to 41, lock at 41.
    result, loop = model.cold_lock(hand_tables(), T500, options=HAND)
    assert result.cycles == 41 * 8
    assert (result.coarse, result.fine) in ((21, 9), (21, 10))
    assert loop.trace.state[25] == "confirm"
    assert loop.trace.coarse[25] == 22
    assert (loop.trace.coarse[35], loop.trace.fine[35]) == (21, 11)

    skew, dither = model.lock_statistics(hand_tables(), T500, phases=[0.0], options=HAND)
    assert skew == pytest.approx(-0.5)
    assert dither == pytest.approx(5.0)


def test_single_late_sample_is_not_a_transition():
    # Code 0 samples late and code 1 early with one late before it, so the sweep goes on
    # to the next transition, one period later at code 41, and locks at (41, 1)/(41, 2).
    result, _ = model.cold_lock(hand_tables(d0=1941.0), T500)
    assert result.coarse == 41
    assert result.cycles == 56 * 8


def test_relock_by_hand():
    # From (21, 9) with 100 ps more spine: two updates of wait, fine 9 to 0, borrow, 11 to 0,
    # borrow, 11 to 9 (update 27), then reversals at 27 to 30.
    cycles, _ = model.relock(hand_tables(), T500, 21, 9, 100.0, options=HAND)
    assert cycles == 30 * 8

    # Armed: four fine steps to (21, 5), coarse to 20 and 19 (-23 ps), the reversal at
    # update 9 disarms, fine 5 up to 9 at -3 ps, reversals at 14 to 16.
    cycles, _ = model.relock(hand_tables(), T500, 21, 9, 100.0, options=HAND_ARMED)
    assert cycles == 16 * 8


def test_recovery_by_hand():
    # Preset (21, 9) toggles to (21, 9) after two updates; the path then follows the relock
    # above to its reversal 25 updates after the step.
    assert model.recovery_cycles(hand_tables(), T500, 100.0, 21, 9, settle_updates=2, options=HAND) == 200.0

    # A step 7 cycles after the update misses the next decision, which moves up first.
    assert model.recovery_cycles(hand_tables(), T500, 100.0, 21, 9, settle_updates=2,
                                 step_cycles=7, options=HAND) == 209.0

    # A negative step reverses the other way after the same count.
    cycles = model.recovery_cycles(hand_tables(), T500, -100.0, 21, 9, settle_updates=2, options=HAND)
    assert 150.0 < cycles < 260.0


# SWEEP OVER START PHASES

@pytest.mark.parametrize("corner", BUDGET)
@pytest.mark.parametrize("period", [T500, T800])
def test_sweep_never_stops_at_half_period(corner, period):
    tables = budget_tables(corner)
    step = tables.coarse_ps[1]
    for result in model.cold_lock_sweep(tables, period, phases=64):
        assert result.cycles is not None
        assert abs(result.error_ps) <= step
        assert not result.range_error


def test_worst_phase_in_both_orders():
    tables = budget_tables("ff")
    single = {phase: model.cold_lock_cycles(tables, T500, phases=[phase]) for phase in (0.0, 1000.0)}
    assert single[0.0] != single[1000.0]
    worst = max(single.values())
    assert model.cold_lock_cycles(tables, T500, phases=[0.0, 1000.0]) == worst
    assert model.cold_lock_cycles(tables, T500, phases=[1000.0, 0.0]) == worst


def test_worst_skew_in_both_orders():
    tables = model.uniform_tables(50.0, 80.0, 902.0, offset_ps=-20.0)
    first = model.lock_statistics(tables, T500, phases=[0.0])
    second = model.lock_statistics(tables, T500, phases=[37.0])
    assert first[0] != second[0]
    worst = max(first[0], second[0], key=abs)
    assert model.lock_statistics(tables, T500, phases=[0.0, 37.0])[0] == worst
    assert model.lock_statistics(tables, T500, phases=[37.0, 0.0])[0] == worst


def test_offset_and_twins_move_the_lock_point():
    tables = model.uniform_tables(50.0, 80.0, 902.0, offset_ps=20.0, cancel_ps=-30.0)
    skew, _ = model.lock_statistics(tables, T500, phases=8)
    assert -10.0 - 5.0 <= skew <= -10.0 + 5.0


def test_short_line_fails_to_lock():
    # 63 steps of 10 ps cannot reach the transition from most start phases.
    tables = model.uniform_tables(10.0, 15.0, 900.0)
    result, _ = model.cold_lock(tables, T500, phase_ps=0.0)
    assert result.cycles is None
    assert result.coarse == 63 and result.range_error
    with pytest.raises(LockError):
        model.cold_lock_cycles(tables, T500)


def test_sweep_is_fast():
    tables = budget_tables("ff")
    start = time.perf_counter()
    for period in (T500, T800):
        model.cold_lock_cycles(tables, period, phases=64)
    assert time.perf_counter() - start < 1.0


# CONTROLLER

def test_fill_sweep_confirm_sequence():
    control = Controller()
    codes = feed(control, [True, True])
    assert codes == [(0, 8), (0, 8)] and control.state == "sweep"

    # late, late, early holds; late resumes with the run kept; early holds; early accepts
    codes = feed(control, [True, True, False, True, False, False])
    assert [code[0] for code in codes] == [1, 2, 2, 3, 3, 3]
    assert control.state == "track"


def test_sweep_steps_whatever_the_decision():
    control = Controller()
    codes = feed(control, [False] * 2 + [False, True, False, False])
    assert [code[0] for code in codes[2:]] == [1, 2, 3, 4]


def test_carry_and_borrow_land_carry_codes_from_the_ends():
    control = Controller()
    control.preset(10, 16)
    assert feed(control, [True]) == [(11, 16 - model.CARRY_CODES)]
    control.preset(10, 0)
    assert feed(control, [False]) == [(9, model.CARRY_CODES)]
    assert not control.range_error

    control = Controller(Options(carry_codes=8))
    control.preset(10, 16)
    assert feed(control, [True]) == [(11, 8)]


def test_carry_holds_at_the_ends():
    control = Controller()
    control.preset(63, 16)
    assert feed(control, [True]) == [(63, 16)] and control.range_error
    control = Controller()
    control.preset(0, 0)
    assert feed(control, [False]) == [(0, 0)] and control.range_error


def test_lock_needs_four_reversals_in_16_updates():
    def locks(runs):
        control = Controller()
        control.preset(30, 8)
        decisions = []
        while len(decisions) < 100:
            for length in runs:
                decisions += [len(decisions) == 0 or not decisions[-1]] * length
        for late in decisions:
            control.update(late)
            if control.lock:
                return True
        return False

    # Runs of 5 put four reversals 15 updates apart; runs of 5, 5, 6 put every four 16 apart.
    assert locks([5])
    assert not locks([5, 5, 6])


def test_lock_stays_in_first_cut():
    control = Controller()
    control.preset(30, 8)
    feed(control, [True, False] * 3)
    assert control.lock
    feed(control, [False] * 20)
    assert control.lock


def test_loss_arms_acceleration():
    control = Controller(ARCHITECTURE)
    control.preset(30, 8)
    feed(control, [True, False] * 3)
    assert control.lock
    codes = feed(control, [False] * 10)
    assert not control.lock and control.lost
    assert codes[-1][0] < 30


def test_accelerated_step_at_the_bottom_falls_back_to_fine():
    control = Controller(ARCHITECTURE)
    control.preset(1, 10)
    control.standby_exit()
    codes = feed(control, [False] * 16)
    assert codes[-1] == (0, 0)


# TABLES

def test_garbled_tables_raise():
    good_coarse = 50.0 * np.arange(64)
    good_fine = 5.0 * np.arange(17)
    bent = good_coarse.copy()
    bent[30] = bent[29] - 1.0
    bad = [
        (good_coarse[:63], good_fine),
        (good_coarse, good_fine[:16]),
        (np.r_[good_coarse[:-1], np.nan], good_fine),
        (good_coarse, np.r_[good_fine[:-1], np.inf]),
        (bent, good_fine),
        (good_coarse + 1.0, good_fine),
        (good_coarse, good_fine[::-1]),
    ]
    for coarse, fine in bad:
        with pytest.raises(ModelError):
            model.Tables(900.0, coarse, fine)
    with pytest.raises(ModelError):
        model.Tables(float("nan"), good_coarse, good_fine)
    with pytest.raises(ModelError):
        model.Loop(model.Tables(900.0, good_coarse, good_fine), 0.0)


def test_fit_from_block_figures():
    taps = 300.0 + 50.0 * np.arange(64)
    fine = 120.0 + 5.0 * np.arange(17)
    tables = model.fit_tables(taps, fine, forward_ps=1000.0, return_ps=480.0, dummy_ps=500.0,
                              offset_ps=3.0, rx_ps=40.0, rx_copy_ps=45.0, forward_fine_code=8)
    assert tables.coarse_ps[63] == pytest.approx(3150.0)
    assert tables.fine_ps[16] == pytest.approx(80.0)
    assert tables.d0_ps == pytest.approx(960.0)
    assert tables.cancel_ps == pytest.approx(15.0)
    assert tables.offset_ps == 3.0
    with pytest.raises(ModelError):
        model.fit_tables(taps[:-1], fine, 1000.0, 480.0, 500.0)
    with pytest.raises(ModelError):
        model.fit_tables(taps[::-1], fine, 1000.0, 480.0, 500.0)


# LATENCY

def test_latency_of_two_updates_sees_the_code_before_last():
    # 50 ps coarse and 5 ps fine steps from -700 ps: code (10, 0) sits 200 ps early and every
    # decision is late, so the tracker climbs one fine step an update.
    tables = hand_tables(d0=-700.0)
    seen = {}
    for latency in (1, 2):
        loop = model.Loop(tables, T800, latency_updates=latency)
        loop.controller.preset(10, 0)
        loop.run(4)
        seen[latency] = loop.trace.error_ps
    assert seen[1] == pytest.approx([-200.0, -195.0, -190.0, -185.0])
    assert seen[2] == pytest.approx([-200.0, -200.0, -195.0, -190.0])


def test_latency_outside_one_or_two_updates_is_refused():
    with pytest.raises(ModelError):
        model.Loop(hand_tables(), T800, latency_updates=3)
