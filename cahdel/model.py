from dataclasses import dataclass, field, replace
from enum import IntEnum

import numpy as np

from cahdel.measure import first_reversal, wrap

UPDATE_CYCLES = 8
EVALUATION_CYCLES = 7  # detector decision is taken this long after an update

COARSE_CODES = 64
COARSE_MAX = 63
FINE_CODES = 17
FINE_MAX = 16
FINE_RESET = 8
WAIT_UPDATES = 2
LOCK_WINDOW = 16
LOCK_REVERSALS = 4
LOSS_RUN = 8          # agreeing decisions in lock that clear it
AGREEING_MAX = 15
LATE_RUN_MAX = 2

# REGISTER RESET VALUES
CARRY_CODES = 9
RUN_LENGTH = 4
MIN_COARSE = 0


class State(IntEnum):
    IDLE = 0
    FILL = 1
    SWEEP = 2
    CONFIRM = 3
    TRACK = 4
    STANDBY = 5
    WAIT = 6
    WALK = 7
    MANUAL = 8
    HALT = 9


class Address(IntEnum):
    CTRL = 0
    STATUS = 1
    COARSE = 2
    FINE = 3
    CARRY_CODES = 4
    RUN_LENGTH = 5
    MIN_COARSE = 6


# CTRL AND STATUS BITS
ENABLE = 0x01
RESTART = 0x02
STANDBY = 0x04
MANUAL = 0x08
LOST_CLEAR = 0x20


class ModelError(ValueError):
    pass


class LockError(RuntimeError):
    pass


# TABLES

@dataclass(frozen=True)
class Tables:
    d0_ps: float                      # ref_in to leaf at coarse 0, fine 0
    coarse_ps: np.ndarray             # 64 cumulative, coarse_ps[0] = 0
    fine_ps: np.ndarray               # 17 cumulative, fine_ps[0] = 0
    offset_ps: float = 0.0
    cancel_ps: float = 0.0
    supply_gain_ps_per_mv: float = 0.0

    def __post_init__(self):
        coarse = _table(self.coarse_ps, COARSE_CODES, "coarse")
        fine = _table(self.fine_ps, FINE_CODES, "fine")
        for name in ("d0_ps", "offset_ps", "cancel_ps", "supply_gain_ps_per_mv"):
            value = getattr(self, name)
            if not np.isfinite(value):
                raise ModelError(f"{name} is {value}")
            object.__setattr__(self, name, float(value))
        object.__setattr__(self, "coarse_ps", coarse)
        object.__setattr__(self, "fine_ps", fine)

    def delay(self, coarse, fine):
        return self.d0_ps + self.coarse_ps[coarse] + self.fine_ps[fine]

    def shifted(self, phase_ps):
        """The same tables with the start phase moved by phase_ps."""
        return replace(self, d0_ps=self.d0_ps + phase_ps)


def _table(values, length, name):
    values = np.array(values, dtype=float)
    if values.shape != (length,):
        raise ModelError(f"{name} table has shape {values.shape}, needs {length} entries")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} table holds NaN or inf")
    if values[0] != 0.0:
        raise ModelError(f"{name} table must start at 0, starts at {values[0]}")
    if np.any(np.diff(values) <= 0):
        step = int(np.argmin(np.diff(values)))
        raise ModelError(f"{name} table is not increasing at code {step} to {step + 1}")
    values.setflags(write=False)
    return values


def uniform_tables(coarse_step_ps, fine_span_ps, d0_ps, **parameters):
    """Tables with equal coarse steps and a fine span split into 16 equal steps."""
    coarse = coarse_step_ps * np.arange(COARSE_CODES)
    fine = fine_span_ps * np.arange(FINE_CODES) / FINE_MAX
    return Tables(d0_ps, coarse, fine, **parameters)


def fit_tables(coarse_taps_ps, fine_delays_ps, forward_ps, return_ps, dummy_ps, offset_ps=0.0,
               rx_ps=0.0, rx_copy_ps=0.0, forward_fine_code=0, supply_gain_ps_per_mv=0.0):
    """Tables from block-bench figures.

    coarse_taps_ps   delay to each of the 64 taps (any common origin)
    fine_delays_ps   fine-line delay at codes 0..16
    forward_ps       ref_in to leaf at coarse 0 and fine code forward_fine_code

        coarse[c] = tap[c] - tap[0]
        fine[f]   = fine_delay[f] - fine_delay[0]
        d0        = forward - fine[forward_fine_code]
        cancel    = (dummy + rx) - (return + rx_copy)
    """
    taps = np.asarray(coarse_taps_ps, dtype=float)
    fine = np.asarray(fine_delays_ps, dtype=float)
    if taps.shape != (COARSE_CODES,) or fine.shape != (FINE_CODES,):
        raise ModelError(f"need 64 tap and 17 fine delays, got {taps.shape} and {fine.shape}")
    if not 0 <= forward_fine_code <= FINE_MAX:
        raise ModelError(f"fine code {forward_fine_code} out of range")
    coarse_table = taps - taps[0]
    fine_table = fine - fine[0]
    return Tables(
        d0_ps=forward_ps - fine_table[forward_fine_code],
        coarse_ps=coarse_table,
        fine_ps=fine_table,
        offset_ps=offset_ps,
        cancel_ps=(dummy_ps + rx_ps) - (return_ps + rx_copy_ps),
        supply_gain_ps_per_mv=supply_gain_ps_per_mv,
    )


# CONTROLLER

@dataclass(frozen=True)
class Settings:
    """Register values written after reset, before enable."""

    carry_codes: int = CARRY_CODES
    run_length: int = RUN_LENGTH
    min_coarse: int = MIN_COARSE

    def __post_init__(self):
        for name, low, high in (("carry_codes", 1, FINE_MAX), ("run_length", 1, 15),
                                ("min_coarse", 0, COARSE_MAX)):
            value = getattr(self, name)
            if not low <= value <= high:
                raise ModelError(f"{name} {value} out of {low}..{high}")

    def writes(self):
        return [(Address.CARRY_CODES, self.carry_codes), (Address.RUN_LENGTH, self.run_length),
                (Address.MIN_COARSE, self.min_coarse)]


DEFAULTS = Settings()


class Controller:
    """dll_ctrl, one call of update() a clk edge."""

    def __init__(self, settings=DEFAULTS):
        self.reset()
        for address, data in settings.writes():
            self._write(address, data)

    def reset(self):
        self.state = State.IDLE
        self.resume = State.IDLE
        self.coarse = 0
        self.fine = FINE_RESET
        self.fill_done = False
        self.late_run = 0
        self.previous_late = False
        self.previous_tracked = False
        self.history = 0                  # reversals of the last 15 updates, newest in bit 0
        self.agreeing = 1                 # equal decisions in a row, in track
        self.wait_left = 0
        self.lock = False
        self.lost = False
        self.range_error = False
        self.armed = False
        self.line_on = False
        self.standby_sync = (False, False)
        self.restart_request = False

        # REGISTERS
        self.enable = False
        self.standby_register = False
        self.manual = False
        self.manual_coarse = 0
        self.manual_fine = FINE_RESET
        self.carry_codes = CARRY_CODES
        self.run_length = RUN_LENGTH
        self.min_coarse = MIN_COARSE

    def update(self, late, standby=False, write=None):
        if write is not None:
            _check_write(*write)
        late = bool(late)
        state, resume = self.state, self.resume
        standby_request = self.standby_sync[1] or self.standby_register
        restart = self.restart_request
        resume_taken = State.WALK if restart else resume

        # DECISIONS
        tracking = state == State.TRACK
        reversal = tracking and self.previous_tracked and late != self.previous_late
        agree = tracking and self.previous_tracked and not reversal
        agreeing = min(self.agreeing + 1, AGREEING_MAX) if agree else 1
        count = reversal + self.history.bit_count()
        loss = self.lock and agreeing >= LOSS_RUN
        clear = False
        counted = None                    # a tracking update's reversal, None outside tracking

        # STANDBY
        if standby_request and state not in (State.STANDBY, State.WAIT):
            self.state, self.resume = State.STANDBY, state
            self.lock = False
            clear = True

        elif state == State.STANDBY:
            if restart:
                self.resume = State.WALK
                self.restart_request = False
            if not standby_request:
                self.state = State.WAIT
                self.wait_left = WAIT_UPDATES
                self.armed = resume_taken == State.TRACK

        elif state == State.WAIT:
            if restart:
                self.resume = State.WALK
                self.restart_request = False
            if standby_request:
                self.state = State.STANDBY
                self.lock = False
            else:
                self.wait_left -= 1
                if self.wait_left == 0:
                    self.state = resume_taken

        # MODE CHANGES
        elif self.manual and state != State.MANUAL:
            clear = self._change_mode(State.MANUAL)
        elif not self.manual and state == State.MANUAL:
            clear = self._change_mode(State.WALK)
        elif restart:
            clear = self._change_mode(State.WALK)
            self.restart_request = False
            self.range_error = False
        elif not self.enable and state not in (State.IDLE, State.WALK, State.MANUAL):
            clear = self._change_mode(State.WALK)

        # SEQUENCER
        elif state == State.IDLE:
            if self.enable:
                self.state = State.FILL
                self.fill_done = False

        elif state == State.FILL:
            if self.fill_done:
                self.state = State.SWEEP
                self.late_run = 0
            self.fill_done = True

        elif state == State.SWEEP:
            if not late and self.late_run == LATE_RUN_MAX and self.coarse >= self.min_coarse:
                self.state = State.CONFIRM
            elif self.coarse == COARSE_MAX:
                self._halt()
            else:
                self.coarse += 1
                self.late_run = min(self.late_run + 1, LATE_RUN_MAX) if late else 0

        elif state == State.CONFIRM:
            if not late:
                self.state = State.TRACK
                self.armed = False
            elif self.coarse == COARSE_MAX:
                self._halt()
            else:
                self.state = State.SWEEP
                self.coarse += 1

        # TRACKER
        elif state == State.TRACK:
            if loss:
                self.lock = False
                self.lost = True
                armed = True
                clear = True
            else:
                self.lock = self.lock or count >= LOCK_REVERSALS
                armed = self.armed and not reversal
            counted = reversal and not loss
            self.armed = armed

            direction = 1 if late else -1
            if armed and agreeing > self.run_length and 0 <= self.coarse + direction <= COARSE_MAX:
                self.coarse += direction
            elif 0 <= self.fine + direction <= FINE_MAX:
                self.fine += direction
            elif direction > 0 and self.coarse < COARSE_MAX:
                self.coarse += 1
                self.fine = FINE_MAX - self.carry_codes
            elif direction < 0 and self.coarse > 0:
                self.coarse -= 1
                self.fine = self.carry_codes
            else:
                self._halt()
                self.lock = False

        # WALK AND MANUAL
        elif state == State.WALK:
            self.fine = FINE_RESET
            if self.coarse != 0:
                self.coarse -= 1
            else:
                self.state = State.FILL if self.enable else State.IDLE
                self.fill_done = False
                self.late_run = 0

        elif state == State.MANUAL:
            if self.coarse < self.manual_coarse:
                self.coarse += 1
            elif self.coarse > self.manual_coarse:
                self.coarse -= 1
            else:
                self.fine = self.manual_fine

        # HISTORY AND SYNCHRONISER
        self.previous_late = late
        self.previous_tracked = tracking
        self.agreeing = agreeing
        if clear:
            self.history = 0
        elif counted is not None:
            self.history = ((self.history << 1) | counted) & ((1 << (LOCK_WINDOW - 1)) - 1)
        self.line_on = self.state != State.STANDBY
        self.standby_sync = (bool(standby), self.standby_sync[0])

        if write is not None:
            address, data = write
            self._write(address, data, lost_set=loss)

    def _change_mode(self, state):
        self.state = state
        self.lock = False
        self.armed = False
        self.late_run = 0
        return True

    def _halt(self):
        self.range_error = True
        self.state = State.HALT

    # REGISTER BLOCK
    def _write(self, address, data, lost_set=False):
        _check_write(address, data)
        if address == Address.CTRL:
            self.enable = bool(data & ENABLE)
            self.restart_request = self.restart_request or bool(data & RESTART)
            self.standby_register = bool(data & STANDBY)
            self.manual = bool(data & MANUAL)
        elif address == Address.STATUS:
            if data & LOST_CLEAR and not lost_set:
                self.lost = False
        elif address == Address.COARSE and data <= COARSE_MAX:
            self.manual_coarse = data
        elif address == Address.FINE and data <= FINE_MAX:
            self.manual_fine = data
        elif address == Address.CARRY_CODES and 1 <= data <= FINE_MAX:
            self.carry_codes = data
        elif address == Address.RUN_LENGTH and 1 <= data <= 15:
            self.run_length = data
        elif address == Address.MIN_COARSE and data <= COARSE_MAX:
            self.min_coarse = data

    def read(self, address):
        if address == Address.CTRL:
            return self.manual << 3 | self.standby_register << 2 | self.enable
        if address == Address.STATUS:
            return self.armed << 7 | self.range_error << 6 | self.lost << 5 | self.lock << 4 | self.state
        if address == Address.COARSE:
            return self.coarse
        if address == Address.FINE:
            return self.fine
        if address == Address.CARRY_CODES:
            return self.carry_codes
        if address == Address.RUN_LENGTH:
            return self.run_length
        if address == Address.MIN_COARSE:
            return self.min_coarse
        return 0

    def preset(self, coarse, fine):
        """Enabled and tracking from these codes, lock clear and acceleration disarmed."""
        if not (0 <= coarse <= COARSE_MAX and 0 <= fine <= FINE_MAX):
            raise ModelError(f"preset ({coarse}, {fine}) out of range")
        self.enable = True
        self.state = State.TRACK
        self.coarse, self.fine = coarse, fine
        self.fill_done, self.late_run = True, 0
        self.previous_late = self.previous_tracked = False
        self.history = 0
        self.lock = self.armed = False
        self.line_on = True


def _check_write(address, data):
    if not (0 <= address <= 7 and 0 <= data <= 255):
        raise ModelError(f"register write {address}, {data} out of range")


# LOOP

@dataclass
class Trace:
    coarse: list = field(default_factory=list)   # code in force at each update, index 0 at the start
    fine: list = field(default_factory=list)
    late: list = field(default_factory=list)     # decision made on that code
    error_ps: list = field(default_factory=list)  # leaf phase error during that interval
    lock: list = field(default_factory=list)
    state: list = field(default_factory=list)

    def codes(self, carry_codes=CARRY_CODES):
        return np.array(self.coarse) * carry_codes + np.array(self.fine)


class Loop:
    """Plant and controller. In ps, for the code (c, f) in force during update interval n:

        D(c, f) = d0 + coarse[c] + fine[f]
        e[n]    = wrap(D(c, f) + spine[n] + supply_gain * supply[n])     leaf against ref_in
        late[n] = wrap(e[n] - cancel - offset) < 0                       ref_late

    wrap() folds into (-T/2, T/2]. cancel = (dummy + rx) - (return + rx copy) is the delay that
    the detector's reference path adds beyond its feedback path, zero for matched twins, and
    offset is the fbk - refd difference at which the detector's decision changes. At lock e
    settles near cancel + offset, the static skew. The controller at update n + 1 acts on
    late[n], made on the code that update n set. With a latency of two updates the decision is
    made on the code of update n - 1, because the new code reaches fbk after the detector's
    sampling edge.
    """

    def __init__(self, tables, period_ps, settings=DEFAULTS, controller=None, latency_updates=1):
        if not isinstance(tables, Tables):
            raise ModelError("tables must be a Tables")
        if not period_ps > 0:
            raise ModelError(f"period {period_ps} is not positive")
        if latency_updates not in (1, 2):
            raise ModelError(f"latency of {latency_updates} updates, the loop allows 1 or 2")
        self.tables = tables
        self.period = float(period_ps)
        self.controller = Controller(settings) if controller is None else controller
        self.latency = latency_updates
        self.applied = []
        self.trace = Trace()

    def in_force(self):
        """The code that the detector sees at this update."""
        code = (self.controller.coarse, self.controller.fine)
        if not self.applied:
            self.applied = [code] * self.latency
        else:
            self.applied = self.applied[1 - self.latency:] + [code] if self.latency > 1 else [code]
        return self.applied[0]

    def error(self, spine_ps=0.0, supply_mv=0.0, code=None):
        coarse, fine = (self.controller.coarse, self.controller.fine) if code is None else code
        delay = self.tables.delay(coarse, fine)
        delay += spine_ps + self.tables.supply_gain_ps_per_mv * supply_mv
        return float(wrap(delay, self.period))

    def decide(self, error_ps):
        seen = wrap(error_ps - self.tables.cancel_ps - self.tables.offset_ps, self.period)
        return bool(seen < 0)

    def record(self, spine_ps=0.0, supply_mv=0.0):
        """Evaluate the code in force and log it; returns the decision."""
        error = self.error(spine_ps, supply_mv, self.in_force())
        late = self.decide(error)
        control, trace = self.controller, self.trace
        trace.coarse.append(control.coarse)
        trace.fine.append(control.fine)
        trace.late.append(late)
        trace.error_ps.append(error)
        trace.lock.append(control.lock)
        trace.state.append(control.state)
        return late

    def step(self, spine_ps=0.0, supply_mv=0.0, standby=False, write=None):
        """One update on the decision made on the code in force; returns that decision."""
        late = self.record(spine_ps, supply_mv)
        self.controller.update(late, standby, write)
        return late

    def run(self, updates, spine_ps=0.0, supply_mv=0.0, until=None):
        """Run updates; spine_ps and supply_mv are scalars or one value an update interval.

        Returns the number of updates made. `until(controller)` stops the run early.
        """
        spine = np.broadcast_to(np.asarray(spine_ps, dtype=float), (updates,))
        supply = np.broadcast_to(np.asarray(supply_mv, dtype=float), (updates,))
        for n in range(updates):
            self.step(spine[n], supply[n])
            if until is not None and until(self.controller):
                return n + 1
        return updates

    def enable(self):
        """The register write that starts the sequencer; the next update leaves IDLE."""
        self.step(write=(Address.CTRL, ENABLE))


def _locked(controller):
    return controller.lock


# FIGURES

def _phases(period_ps, phases):
    if np.isscalar(phases):
        count = int(phases)
        if count < 1:
            raise ModelError("need at least one start phase")
        return period_ps * np.arange(count) / count
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0 or not np.all(np.isfinite(phases)):
        raise ModelError("start phases empty or not finite")
    return phases


@dataclass(frozen=True)
class ColdLock:
    phase_ps: float
    cycles: int | None                # None: no lock within the bound
    coarse: int
    fine: int
    error_ps: float                   # leaf phase error at lock
    range_error: bool


def cold_lock(tables, period_ps, phase_ps=0.0, settings=DEFAULTS, max_updates=400):
    """Reference cycles from the update that leaves IDLE to the update that asserts lock."""
    loop = Loop(tables.shifted(phase_ps), period_ps, settings)
    loop.enable()
    updates = loop.run(max_updates, until=_locked)
    control = loop.controller
    cycles = (updates - 1) * UPDATE_CYCLES if control.lock else None
    return ColdLock(float(phase_ps), cycles, control.coarse, control.fine,
                    loop.error(), control.range_error), loop


def cold_lock_sweep(tables, period_ps, phases=64, settings=DEFAULTS, max_updates=400):
    return [cold_lock(tables, period_ps, phase, settings, max_updates)[0]
            for phase in _phases(period_ps, phases)]


def _require_lock(results, what):
    failed = [result for result in results if result.cycles is None]
    if failed:
        first = failed[0]
        raise LockError(f"{what}: {len(failed)} of {len(results)} start phases never lock "
                        f"(phase {first.phase_ps:.1f} ps stops at coarse {first.coarse} fine {first.fine}"
                        f"{', range error' if first.range_error else ''})")


def cold_lock_cycles(tables, period_ps, phases=64, settings=DEFAULTS):
    """Worst reference cycles from enable to lock over start phases spread across the period."""
    results = cold_lock_sweep(tables, period_ps, phases, settings)
    _require_lock(results, f"cold lock at {period_ps:g} ps")
    return max(result.cycles for result in results)


def standby(loop, updates, spine_ps=0.0, limit=8):
    """Standby by pin: the synchroniser's updates, `updates` in standby with the spine moved,
    then the pin released until the update that leaves STANDBY, which is the last one made."""
    control = loop.controller
    for _ in range(limit):
        loop.step(standby=True)
        if control.state == State.STANDBY:
            break
    else:
        raise ModelError("standby pin not taken")
    for _ in range(updates):
        loop.step(spine_ps, standby=True)
    for _ in range(limit):
        loop.step(spine_ps)
        if control.state != State.STANDBY:
            return
    raise ModelError("standby not left")


def relock(tables, period_ps, drift_ps, phase_ps=0.0, settings=DEFAULTS, standby_updates=4,
           max_updates=400):
    """Reference cycles from standby exit to lock, after a cold lock and a spine drift in standby."""
    start, loop = cold_lock(tables, period_ps, phase_ps, settings)
    if start.cycles is None:
        raise LockError(f"phase {phase_ps:.1f} ps never locks cold")
    standby(loop, standby_updates, drift_ps)
    updates = loop.run(max_updates, spine_ps=drift_ps, until=_locked)
    if not loop.controller.lock:
        return None, loop
    return updates * UPDATE_CYCLES, loop


def relock_cycles(tables, period_ps, drift_ps=100.0, phases=64, settings=DEFAULTS, signs=(1, -1)):
    """Worst relock cycles over the cold lock of every start phase and both drift signs.

    A drift that moves the lock point off either end of the line is left out, because it needs
    a new sweep and raises range_error by design.
    """
    span = tables.coarse_ps[-1] + tables.fine_ps[-1]
    worst = None
    for start in cold_lock_sweep(tables, period_ps, phases, settings):
        if start.cycles is None:
            raise LockError(f"relock at {period_ps:g} ps: phase {start.phase_ps:.1f} ps never locks cold")
        above_zero = tables.coarse_ps[start.coarse] + tables.fine_ps[start.fine]
        for sign in signs:
            target = above_zero - sign * drift_ps
            if not 0 <= target <= span:
                continue
            cycles, loop = relock(tables, period_ps, sign * drift_ps, start.phase_ps, settings)
            if cycles is None:
                control = loop.controller
                raise LockError(f"relock at {period_ps:g} ps: phase {start.phase_ps:.1f} ps, drift "
                                f"{sign * drift_ps:g} ps never locks (coarse {control.coarse} fine {control.fine})")
            worst = cycles if worst is None else max(worst, cycles)
    if worst is None:
        raise LockError(f"relock at {period_ps:g} ps: no lock code leaves room for {drift_ps:g} ps")
    return worst


def recovery(tables, period_ps, step_ps, coarse, fine, settle_updates=3, step_cycles=0.0,
             settings=DEFAULTS, max_updates=200):
    """From a preset code, a spine step step_cycles after update settle_updates.

    Returns the reference cycles from the step to the first reversal of the code and the loop.
    """
    if not 0 <= step_cycles < UPDATE_CYCLES:
        raise ModelError(f"step_cycles {step_cycles} outside one update")
    loop = Loop(tables, period_ps, settings)
    loop.controller.preset(coarse, fine)
    loop.run(settle_updates)

    # A step after the evaluation misses the next decision.
    first = step_ps if step_cycles < EVALUATION_CYCLES else 0.0
    loop.run(1, spine_ps=first)
    loop.run(max_updates, spine_ps=step_ps)
    loop.record(step_ps)

    codes = loop.trace.codes(settings.carry_codes)[settle_updates:]
    index = first_reversal(codes, direction=-1 if step_ps > 0 else 1)
    return float(index * UPDATE_CYCLES - step_cycles), loop


def recovery_cycles(tables, period_ps, step_ps, coarse, fine, settle_updates=3, step_cycles=0.0,
                    settings=DEFAULTS):
    return recovery(tables, period_ps, step_ps, coarse, fine, settle_updates, step_cycles, settings)[0]


def lock_statistics(tables, period_ps, phases=64, updates=64, settings=DEFAULTS):
    """Mean leaf phase error and its peak to peak over `updates` after lock, worst over phases."""
    worst_skew = 0.0
    worst_dither = 0.0
    for phase in _phases(period_ps, phases):
        result, loop = cold_lock(tables, period_ps, phase, settings)
        if result.cycles is None:
            raise LockError(f"phase {phase:.1f} ps never locks")
        start = len(loop.trace.error_ps)
        loop.run(updates)
        errors = np.array(loop.trace.error_ps[start:])
        skew = float(np.mean(errors))
        if abs(skew) > abs(worst_skew):
            worst_skew = skew
        worst_dither = max(worst_dither, float(np.ptp(errors)))
    return worst_skew, worst_dither
