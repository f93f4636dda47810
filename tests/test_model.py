import numpy as np
import pytest

from cahdel import model
from cahdel.model import (ENABLE, LOST_CLEAR, MANUAL, RESTART, STANDBY, Address, Controller,
                          LockError, ModelError, Settings, State)

T500 = 2000.0
T800 = 1250.0

# Budget steps in ps, tt / ss / ff: coarse step, forward delay at code 0
BUDGET = {"tt": (55.0, 900.0), "ss": (90.0, 1450.0), "ff": (36.0, 600.0)}

# The worked examples below were counted with a carry of 11 fine codes.
HAND = Settings(carry_codes=11)


def hand_tables(d0=902.0):
    """50 ps coarse steps and 5 ps fine steps."""
    return model.uniform_tables(50.0, 80.0, d0)


def budget_tables(corner):
    step, forward = BUDGET[corner]
    return model.uniform_tables(step, 1.5 * step, forward)


def feed(controller, decisions, standby=False, writes=None):
    """One update a decision; returns (state, coarse, fine, lock) after each."""
    writes = writes or {}
    trace = []
    for index, late in enumerate(decisions):
        controller.update(late, standby, writes.get(index))
        trace.append((controller.state, controller.coarse, controller.fine, controller.lock))
    return trace


def enabled(settings=model.DEFAULTS):
    """A controller whose next update leaves IDLE."""
    control = Controller(settings)
    control.update(False, write=(Address.CTRL, ENABLE))
    assert control.state == State.IDLE
    return control


def locked_at(coarse, fine):
    """Tracking on (coarse, fine) with lock set and the last decision early.

    From the preset, late and early three times make five reversals, and the fourth sets lock.
    """
    control = Controller()
    control.preset(coarse, fine)
    feed(control, [True, False] * 3)
    assert control.lock and (control.coarse, control.fine) == (coarse, fine)
    return control


# KNOWN ANSWERS

def test_cold_lock_by_hand():
    # e(c, 8) = 942 + 50c mod 2000: late from code 2 to 21, early at 22. The enable write is
    # update 0 and update 1 leaves IDLE, 2 and 3 fill, update n sweeps on the sample of code
    # n - 4, so update 26 holds 22 and 27 accepts. Fine then falls from 8 to 0, borrows to
    # (21, 11) at update 36, reaches (21, 9) at -3 ps at 38 and toggles with (21, 10) at +2 ps:
    # reversals at 39 to 42, lock at 42, which is 41 updates after the one that saw ENABLE.
    result, loop = model.cold_lock(hand_tables(), T500, settings=HAND)
    assert result.cycles == 41 * 8
    assert (result.coarse, result.fine) == (21, 9)
    assert loop.trace.state[27] == State.CONFIRM
    assert loop.trace.coarse[27] == 22
    assert (loop.trace.coarse[37], loop.trace.fine[37]) == (21, 11)

    skew, dither = model.lock_statistics(hand_tables(), T500, phases=[0.0], settings=HAND)
    assert skew == pytest.approx(-0.5)
    assert dither == pytest.approx(5.0)


def test_single_late_sample_is_not_a_transition():
    # Code 0 samples late and code 1 early with one late before it, so the sweep goes on to
    # the next transition, one period later: late from 21 to 40, early at 41. Update 45 holds
    # 41, 46 accepts, fine falls from 8 to 1 (-4 ps) by update 53 and reversals at 54 to 57
    # lock at (41, 1)/(41, 2), 56 updates after the one that saw ENABLE.
    result, _ = model.cold_lock(hand_tables(d0=1941.0), T500)
    assert result.coarse == 41
    assert result.fine in (1, 2)
    assert result.cycles == 56 * 8


def test_relock_by_hand():
    # Locked at update 42 as above on (21, 9). The pin rises at update 43, the synchroniser
    # delays it to 45, which enters standby on (21, 9). Four updates in standby with 100 ps
    # more spine, the pin falls at 50 and update 52 leaves standby (armed), 53 and 54 wait,
    # 55 tracks: fine 9 to 5 by 58, the fifth early decision steps coarse to 20 and the sixth
    # to 19 (-23 ps), the reversal at 61 disarms, fine climbs to 9 (-3 ps) by 64, and the
    # reversals at 66 to 68 complete four: 16 updates from the exit.
    cycles, loop = model.relock(hand_tables(), T500, 100.0, settings=HAND)
    assert cycles == 16 * 8
    trace = loop.trace
    assert trace.state[52] == State.STANDBY and trace.state[53] == State.WAIT
    assert (trace.coarse[61], trace.fine[61]) == (19, 5)


def test_recovery_by_hand():
    # Preset (21, 9) toggles back to (21, 9) after two updates. With 100 ps more the code falls
    # from (21, 9) to (21, 0), borrows to (20, 11), falls to (20, 0), borrows to (19, 11) and
    # reaches (19, 9) at -3 ps 24 updates after the step; the next update reverses (25).
    assert model.recovery_cycles(hand_tables(), T500, 100.0, 21, 9, settle_updates=2, settings=HAND) == 200.0

    # A step 7 cycles after the update misses the next decision, which moves up first (27).
    assert model.recovery_cycles(hand_tables(), T500, 100.0, 21, 9, settle_updates=2,
                                 step_cycles=7, settings=HAND) == 209.0

    # The decision is taken 7 cycles after the update, so a step at 6.5 still reaches it.
    assert model.recovery_cycles(hand_tables(), T500, 100.0, 21, 9, settle_updates=2,
                                 step_cycles=6.5, settings=HAND) == 193.5

    cycles = model.recovery_cycles(hand_tables(), T500, -100.0, 21, 9, settle_updates=2, settings=HAND)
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


def test_worst_relock_in_both_orders():
    tables = budget_tables("tt")
    single = {phase: model.relock_cycles(tables, T800, phases=[phase]) for phase in (0.0, 250.0)}
    assert single[0.0] != single[250.0]
    worst = max(single.values())
    assert model.relock_cycles(tables, T800, phases=[0.0, 250.0]) == worst
    assert model.relock_cycles(tables, T800, phases=[250.0, 0.0]) == worst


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
    result, loop = model.cold_lock(tables, T500, phase_ps=0.0)
    assert result.cycles is None
    assert result.coarse == 63 and result.range_error
    assert loop.controller.state == State.HALT
    with pytest.raises(LockError):
        model.cold_lock_cycles(tables, T500)


# SEQUENCER

def test_enable_write_acts_from_the_next_update():
    control = Controller()
    feed(control, [False] * 3)
    assert control.state == State.IDLE and control.line_on
    trace = feed(control, [False] * 3, writes={0: (Address.CTRL, ENABLE)})
    assert [entry[0] for entry in trace] == [State.IDLE, State.FILL, State.FILL]


def test_fill_sweep_confirm_sequence():
    control = enabled()
    trace = feed(control, [True, True, True])
    assert trace == [(State.FILL, 0, 8, False), (State.FILL, 0, 8, False), (State.SWEEP, 0, 8, False)]

    # late, late, early holds; late resumes with the run kept; early holds; early accepts
    trace = feed(control, [True, True, False, True, False, False])
    assert [entry[1] for entry in trace] == [1, 2, 2, 3, 3, 3]
    assert [entry[0] for entry in trace] == [State.SWEEP, State.SWEEP, State.CONFIRM, State.SWEEP,
                                             State.CONFIRM, State.TRACK]


def test_sweep_steps_whatever_the_decision():
    control = enabled()
    trace = feed(control, [False] * 3 + [False, True, False, False])
    assert [entry[1] for entry in trace[3:]] == [1, 2, 3, 4]


def test_min_coarse_passes_over_a_transition():
    # Transitions at 22 and 62 (see the cold lock by hand). With MIN_COARSE 23 the early sample
    # of 22 after two late ones is swept past; update n sees code n - 4, so update 66 holds 62.
    for minimum, accepted in ((22, 22), (23, 62)):
        result, loop = model.cold_lock(hand_tables(), T500, settings=Settings(carry_codes=11, min_coarse=minimum))
        confirm = loop.trace.state.index(State.CONFIRM)
        assert loop.trace.coarse[confirm] == accepted
        assert result.cycles is not None
    assert confirm == 67


@pytest.mark.parametrize("level", [False, True])
def test_stuck_detector_ends_the_sweep_in_range_error(level):
    # Update n sets code n - 3, so update 66 reaches 63 and update 67 raises range_error.
    control = enabled()
    trace = feed(control, [level] * 70)
    assert trace[65][:2] == (State.SWEEP, 63) and trace[66][0] == State.HALT
    assert all(entry[:2] == (State.HALT, 63) for entry in trace[66:])
    assert control.range_error and not control.lock


# TRACKER

def test_carry_and_borrow_land_carry_codes_from_the_ends():
    control = Controller()
    control.preset(10, 16)
    assert feed(control, [True])[-1][1:3] == (11, 16 - model.CARRY_CODES)
    control.preset(10, 0)
    assert feed(control, [False])[-1][1:3] == (9, model.CARRY_CODES)
    assert not control.range_error

    control = Controller(Settings(carry_codes=8))
    control.preset(10, 16)
    assert feed(control, [True])[-1][1:3] == (11, 8)


def test_carry_above_63_and_borrow_below_0_halt():
    for coarse, fine, late in ((63, 16, True), (0, 0, False)):
        control = Controller()
        control.preset(coarse, fine)
        trace = feed(control, [late] * 4)
        assert all(entry[:3] == (State.HALT, coarse, fine) for entry in trace)
        assert control.range_error and not control.lock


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


def test_loss_of_lock_arms_and_steps_coarse():
    # Locked on (30, 8) after an early decision. The first late decision reverses and counts
    # 1, so the seventh counts 7 with fine at 15 and the eighth counts 8: it clears lock, sets
    # lost, arms and, with 8 > 4 agreeing, steps coarse in the same update.
    control = locked_at(30, 8)
    trace = feed(control, [True] * 7)
    assert control.lock and not control.lost and trace[-1][1:3] == (30, 15)
    trace = feed(control, [True])
    assert not control.lock and control.lost and control.armed
    assert trace[-1][1:3] == (31, 15)
    feed(control, [True])
    assert control.coarse == 32

    # the first reversal disarms
    feed(control, [False])
    assert not control.armed and (control.coarse, control.fine) == (32, 14)


def test_lost_is_sticky_and_cleared_by_a_status_write():
    control = locked_at(30, 8)
    feed(control, [True] * 8)
    assert control.lost
    feed(control, [False, True] * 4)
    assert control.lock and control.lost

    feed(control, [True], writes={0: (Address.STATUS, 0xDF)})
    assert control.lost
    feed(control, [False], writes={0: (Address.STATUS, LOST_CLEAR)})
    assert not control.lost


def test_lost_set_wins_over_a_clear_at_the_same_edge():
    control = locked_at(30, 8)
    feed(control, [True] * 7)
    feed(control, [True], writes={0: (Address.STATUS, LOST_CLEAR)})
    assert control.lost


def test_run_length_sets_the_accelerated_run():
    # Armed by a standby exit on (30, 8); with RUN_LENGTH 2 the third early decision steps coarse.
    for run_length, first_coarse_step in ((4, 5), (2, 3)):
        control = Controller(Settings(run_length=run_length))
        control.preset(30, 8)
        feed(control, [False], writes={0: (Address.CTRL, ENABLE | STANDBY)})
        feed(control, [False], writes={0: (Address.CTRL, ENABLE)})
        feed(control, [False] * 3)
        assert control.state == State.TRACK and control.armed
        trace = feed(control, [False] * 6)
        coarse = [entry[1] for entry in trace]
        assert coarse.index(29) == first_coarse_step - 1


def test_accelerated_step_at_the_bottom_falls_back_to_fine():
    # Standby from (1, 10) after one early decision holds (1, 9) and arms. Fine falls to 5,
    # the fifth early decision steps coarse to 0, the sixth falls back to a fine step, fine
    # reaches 0 and the next early decision halts with range_error.
    control = Controller()
    control.preset(1, 10)
    feed(control, [False], writes={0: (Address.CTRL, ENABLE | STANDBY)})
    feed(control, [False] * 4, writes={0: (Address.CTRL, ENABLE)})
    assert control.state == State.TRACK and control.armed and (control.coarse, control.fine) == (1, 9)
    trace = feed(control, [False] * 11)
    assert [entry[1:3] for entry in trace[:6]] == [(1, 8), (1, 7), (1, 6), (1, 5), (0, 5), (0, 4)]
    assert trace[9][:3] == (State.TRACK, 0, 0) and trace[10][:3] == (State.HALT, 0, 0)
    assert control.range_error


def test_acceleration_is_not_armed_by_the_sweep():
    control = enabled()
    feed(control, [True] * 5 + [False, False])
    assert control.state == State.TRACK and not control.armed
    trace = feed(control, [False] * 8)
    assert all(entry[1] == control.coarse for entry in trace)


# STANDBY

def test_standby_pin_from_tracking():
    # Locked on (30, 8). The pin is high from update 0: the synchroniser lets 0 and 1 track
    # (fine 9, 10), 2 enters standby with lock cleared and the codes held. The pin falls at 6,
    # 8 leaves standby armed, 9 waits and 10 resumes tracking.
    control = locked_at(30, 8)
    trace = feed(control, [True] * 6, standby=True)
    assert [entry[0] for entry in trace] == [State.TRACK] * 2 + [State.STANDBY] * 4
    assert all(entry[1:] == (30, 10, False) for entry in trace[2:])
    assert not control.line_on and not control.lost
    assert control.read(Address.STATUS) == State.STANDBY

    trace = feed(control, [False] * 5)
    assert [entry[0] for entry in trace] == [State.STANDBY] * 2 + [State.WAIT] * 2 + [State.TRACK]
    assert all(entry[1:3] == (30, 10) for entry in trace)
    assert control.line_on and control.armed and not control.lock and not control.range_error
    assert feed(control, [False])[-1][1:3] == (30, 9)


def test_standby_register_acts_at_the_next_update():
    control = locked_at(30, 8)
    trace = feed(control, [True] * 3, writes={0: (Address.CTRL, ENABLE | STANDBY)})
    assert [entry[0] for entry in trace] == [State.TRACK, State.STANDBY, State.STANDBY]
    assert control.read(Address.CTRL) == ENABLE | STANDBY


def test_standby_in_the_sweep_resumes_the_sweep_unarmed():
    control = enabled()
    feed(control, [True] * 6)
    held = control.coarse
    trace = feed(control, [True] * 4, standby=True)
    assert trace[-1][:2] == (State.STANDBY, held + 2)
    trace = feed(control, [True] * 6)
    assert [entry[0] for entry in trace] == [State.STANDBY] * 2 + [State.WAIT] * 2 + [State.SWEEP] * 2
    assert trace[-2][1] == held + 2 and trace[-1][1] == held + 3
    assert not control.armed and not control.range_error


def test_standby_during_the_wait_goes_back_to_standby():
    control = locked_at(30, 8)
    feed(control, [True], writes={0: (Address.CTRL, ENABLE | STANDBY)})
    feed(control, [True] * 2, writes={0: (Address.CTRL, ENABLE)})
    assert control.state == State.WAIT
    trace = feed(control, [True] * 3, writes={0: (Address.CTRL, ENABLE | STANDBY)})
    assert [entry[0] for entry in trace] == [State.WAIT, State.STANDBY, State.STANDBY]
    assert control.resume == State.TRACK


def test_restart_in_standby_walks_after_the_wait():
    # Standby by register from update 1; the restart written at 2 is taken at 3 and replaces
    # the state to resume. Update 5 leaves standby unarmed, 6 waits, 7 enters WALK.
    control = locked_at(30, 8)
    writes = {0: (Address.CTRL, ENABLE | STANDBY), 2: (Address.CTRL, ENABLE | STANDBY | RESTART),
              4: (Address.CTRL, ENABLE)}
    trace = feed(control, [True] * 9, writes=writes)
    assert [entry[0] for entry in trace] == [State.TRACK] + [State.STANDBY] * 4 + [State.WAIT] * 2 + [State.WALK] * 2
    assert all(entry[1:3] == (30, 9) for entry in trace[:8]) and trace[8][1:3] == (29, 8)
    assert not control.armed and not control.restart_request


def test_restart_at_the_standby_exit_leaves_acceleration_disarmed():
    # The request is taken at the exit update, which then resumes in WALK and arms nothing.
    control = locked_at(30, 8)
    writes = {0: (Address.CTRL, ENABLE | STANDBY), 2: (Address.CTRL, ENABLE | RESTART)}
    trace = feed(control, [True] * 6, writes=writes)
    assert [entry[0] for entry in trace] == [State.TRACK, State.STANDBY, State.STANDBY, State.WAIT, State.WAIT,
                                             State.WALK]
    assert not control.armed and control.resume == State.WALK


def test_restart_at_the_last_wait_update_walks():
    # Written at the first wait update, the request is pending at the last one, which leaves
    # the wait for WALK rather than the state left.
    control = locked_at(30, 8)
    writes = {0: (Address.CTRL, ENABLE | STANDBY), 2: (Address.CTRL, ENABLE), 4: (Address.CTRL, ENABLE | RESTART)}
    trace = feed(control, [True] * 7, writes=writes)
    assert [entry[0] for entry in trace] == [State.TRACK, State.STANDBY, State.STANDBY, State.WAIT, State.WAIT,
                                             State.WALK, State.WALK]
    assert not control.restart_request and trace[6][1] == 29


def test_standby_from_idle_and_halt_returns_there():
    for start in ("idle", "halt"):
        control = Controller()
        base = 0
        if start == "halt":
            control.preset(0, 0)
            feed(control, [False])
            base = ENABLE
        left = control.state
        feed(control, [False] * 2, writes={0: (Address.CTRL, base | STANDBY)})
        assert control.state == State.STANDBY
        feed(control, [False], writes={0: (Address.CTRL, base)})
        trace = feed(control, [False] * 3)
        assert [entry[0] for entry in trace] == [State.WAIT, State.WAIT, left]
        assert control.range_error == (start == "halt")


# WALK AND MANUAL

def test_restart_walks_down_and_sweeps_from_zero():
    control = locked_at(5, 8)
    trace = feed(control, [True] * 12, writes={0: (Address.CTRL, ENABLE | RESTART)})
    assert control.read(Address.CTRL) == ENABLE
    assert trace[0] == (State.TRACK, 5, 9, True) and trace[1] == (State.WALK, 5, 9, False)
    assert [entry[1:3] for entry in trace[2:7]] == [(4, 8), (3, 8), (2, 8), (1, 8), (0, 8)]
    assert [entry[0] for entry in trace[7:12]] == [State.FILL, State.FILL, State.SWEEP, State.SWEEP, State.SWEEP]
    assert [entry[1] for entry in trace[9:12]] == [0, 1, 2]


def test_restart_clears_range_error():
    control = Controller()
    control.preset(63, 16)
    feed(control, [True])
    assert control.range_error
    feed(control, [True] * 2, writes={0: (Address.CTRL, ENABLE | RESTART)})
    assert control.state == State.WALK and not control.range_error


def test_disable_walks_to_idle():
    control = locked_at(3, 8)
    trace = feed(control, [True] * 7, writes={0: (Address.CTRL, 0)})
    assert [entry[0] for entry in trace] == [State.TRACK, State.WALK, State.WALK, State.WALK, State.WALK,
                                             State.IDLE, State.IDLE]
    assert [entry[1] for entry in trace[1:]] == [3, 2, 1, 0, 0, 0]


def test_manual_walks_to_its_target():
    control = locked_at(5, 3)
    writes = {0: (Address.COARSE, 2), 1: (Address.FINE, 12), 2: (Address.CTRL, ENABLE | MANUAL)}
    trace = feed(control, [True] * 8, writes=writes)
    assert [entry[0] for entry in trace[3:]] == [State.MANUAL] * 5
    assert [entry[1:3] for entry in trace[3:]] == [(5, 6), (4, 6), (3, 6), (2, 6), (2, 12)]
    assert not control.lock

    # ignored targets, then a new one upward
    trace = feed(control, [True] * 5, writes={0: (Address.COARSE, 64), 1: (Address.FINE, 17),
                                             2: (Address.COARSE, 4)})
    assert [entry[1:3] for entry in trace] == [(2, 12), (2, 12), (2, 12), (3, 12), (4, 12)]

    # leaving manual walks down
    trace = feed(control, [True] * 3, writes={0: (Address.CTRL, ENABLE)})
    assert [entry[0] for entry in trace] == [State.MANUAL, State.WALK, State.WALK]
    assert trace[-1][1:3] == (3, 8)


def test_manual_needs_no_enable():
    # MANUAL is taken at update 2 from IDLE; coarse then walks 0 to 3 and fine takes its target.
    control = Controller()
    trace = feed(control, [False] * 7, writes={0: (Address.COARSE, 3), 1: (Address.CTRL, MANUAL)})
    assert [entry[0] for entry in trace] == [State.IDLE] * 2 + [State.MANUAL] * 5
    assert [entry[1] for entry in trace[2:]] == [0, 1, 2, 3, 3]


# REGISTERS

def test_register_reset_values_and_read_back():
    control = Controller()
    assert [control.read(address) for address in range(8)] == [0, 0, 0, 8, 9, 4, 0, 0]
    writes = [(Address.CTRL, 0xFF), (Address.COARSE, 33), (Address.FINE, 3), (Address.CARRY_CODES, 8),
              (Address.RUN_LENGTH, 6), (Address.MIN_COARSE, 12), (7, 0xFF)]
    feed(control, [False] * len(writes), writes=dict(enumerate(writes)))
    assert control.read(Address.CTRL) == ENABLE | STANDBY | MANUAL
    assert (control.manual_coarse, control.manual_fine) == (33, 3)
    assert [control.read(address) for address in (4, 5, 6, 7)] == [8, 6, 12, 0]
    assert control.read(Address.STATUS) == State.STANDBY


def test_out_of_range_register_values_are_ignored():
    control = Controller()
    writes = [(Address.COARSE, 64), (Address.FINE, 17), (Address.CARRY_CODES, 0), (Address.CARRY_CODES, 17),
              (Address.RUN_LENGTH, 0), (Address.RUN_LENGTH, 16), (Address.MIN_COARSE, 64)]
    feed(control, [False] * len(writes), writes=dict(enumerate(writes)))
    assert (control.manual_coarse, control.manual_fine) == (0, 8)
    assert [control.read(address) for address in (4, 5, 6)] == [9, 4, 0]
    for bad in ((8, 0), (0, 256), (-1, 0)):
        with pytest.raises(ModelError):
            control.update(False, write=bad)


def test_status_reads_state_and_flags():
    control = locked_at(30, 8)
    assert control.read(Address.STATUS) == 0x10 | State.TRACK
    feed(control, [True] * 8)
    assert control.read(Address.STATUS) == 0x80 | 0x20 | State.TRACK
    control.preset(0, 0)
    feed(control, [False])
    assert control.read(Address.STATUS) & 0x40


def test_reset_restores_every_register():
    control = locked_at(30, 8)
    feed(control, [True] * 9, writes={0: (Address.CARRY_CODES, 5), 1: (Address.CTRL, ENABLE | STANDBY)})
    control.reset()
    assert [control.read(address) for address in range(8)] == [0, 0, 0, 8, 9, 4, 0, 0]
    assert control.standby_sync == (False, False) and not control.line_on and not control.lost


def test_bad_settings_raise():
    for bad in (dict(carry_codes=0), dict(carry_codes=17), dict(run_length=16), dict(min_coarse=64)):
        with pytest.raises(ModelError):
            Settings(**bad)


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
