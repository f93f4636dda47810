from dataclasses import dataclass, field, replace

import numpy as np

from cahdel.measure import first_reversal, wrap

UPDATE_CYCLES = 8
EVALUATION_CYCLES = 6  # detector decision is taken this long after an update
CARRY_CODES = 10       # dll_ctrl's reset value of CARRY_CODES

COARSE_CODES = 64
FINE_CODES = 17
FINE_MAX = 16
FINE_RESET = 8
FILL_UPDATES = 2
LOCK_WINDOW = 16
LOCK_REVERSALS = 4

FILL, SWEEP, CONFIRM, TRACK, WAIT = "fill", "sweep", "confirm", "track", "wait"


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
class Options:
    carry_codes: int = CARRY_CODES
    acceleration: bool = False        # armed on standby exit and on loss of lock
    run_length: int = 4
    loss_run: int | None = None       # agreeing decisions in lock that clear it, None: lock stays

    def __post_init__(self):
        if not 1 <= self.carry_codes <= FINE_MAX:
            raise ModelError(f"carry_codes {self.carry_codes} out of 1..16")
        if self.run_length < 1:
            raise ModelError(f"run_length {self.run_length} below 1")
        if self.loss_run is not None and self.loss_run < 2:
            raise ModelError(f"loss_run {self.loss_run} below 2")


FIRST_CUT = Options()
ARCHITECTURE = Options(acceleration=True, loss_run=8)


@dataclass
class Controller:
    """dll_ctrl, one call of update() a clk_ctl edge."""

    options: Options = FIRST_CUT
    state: str = FILL
    fill_done: bool = False
    late_run: int = 0
    coarse: int = 0
    fine: int = FINE_RESET
    previous_late: bool = False
    previous_tracked: bool = False
    history: int = 0                  # reversals of the last 15 updates, newest in bit 0
    lock: bool = False
    lost: bool = False
    range_error: bool = False
    armed: bool = False
    agreeing: int = 0                 # equal decisions in a row, in track
    wait_left: int = 0
    resume: str = TRACK

    def update(self, late):
        late = bool(late)
        tracking = self.state == TRACK
        reversal = tracking and self.previous_tracked and late != self.previous_late
        agreeing = tracking and self.previous_tracked and not reversal
        self.agreeing = self.agreeing + 1 if agreeing else 1

        # LOCK DETECTION
        count = reversal + self.history.bit_count()
        lock = self.lock or count >= LOCK_REVERSALS
        loss = self.options.loss_run is not None and self.lock and self.agreeing >= self.options.loss_run
        if loss:
            lock = False
            self.lost = True
            self.armed = self.options.acceleration
            self.history = 0
            reversal = False

        # SEQUENCER AND TRACKER
        if self.state == FILL:
            if self.fill_done:
                self.state = SWEEP
            self.fill_done = True

        elif self.state == WAIT:
            self.wait_left -= 1
            if self.wait_left == 0:
                self.state = self.resume

        elif self.state == SWEEP:
            if not late and self.late_run == 2:
                self.state = CONFIRM
            else:
                self._step_coarse(+1)
                self.late_run = min(self.late_run + 1, 2) if late else 0

        elif self.state == CONFIRM:
            if not late:
                self.state = TRACK
            else:
                self.state = SWEEP
                self._step_coarse(+1)

        elif self.state == TRACK:
            if reversal:
                self.armed = False
            # An accelerated step that would leave the coarse range falls back to a fine
            # step. Holding there instead never ends, since the decisions keep agreeing.
            direction = 1 if late else -1
            coarse_room = 0 <= self.coarse + direction < COARSE_CODES
            if self.armed and self.agreeing > self.options.run_length and coarse_room:
                self.coarse += direction
            else:
                self._step_fine(direction)

        self.previous_late = late
        self.previous_tracked = tracking
        self.history = ((self.history << 1) | reversal) & ((1 << (LOCK_WINDOW - 1)) - 1)
        self.lock = lock

    def _step_coarse(self, direction):
        target = self.coarse + direction
        if 0 <= target < COARSE_CODES:
            self.coarse = target
        else:
            self.range_error = True

    def _step_fine(self, direction):
        carry = self.options.carry_codes
        if 0 <= self.fine + direction <= FINE_MAX:
            self.fine += direction
        elif direction > 0 and self.coarse < COARSE_CODES - 1:
            self.coarse += 1
            self.fine = FINE_MAX - carry
        elif direction < 0 and self.coarse > 0:
            self.coarse -= 1
            self.fine = carry
        else:
            self.range_error = True

    def preset(self, coarse, fine):
        """Codes deposited in tracking, as the loop bench does, with lock clear."""
        if not (0 <= coarse < COARSE_CODES and 0 <= fine <= FINE_MAX):
            raise ModelError(f"preset ({coarse}, {fine}) out of range")
        self.state, self.fill_done, self.late_run = TRACK, True, 0
        self.coarse, self.fine = coarse, fine
        self.previous_late = self.previous_tracked = False
        self.history = 0
        self.lock = False

    def standby_exit(self):
        """Codes held; lock cleared, two updates of wait, then back to the state left."""
        self.resume = self.state if self.state != WAIT else self.resume
        self.state = WAIT
        self.wait_left = FILL_UPDATES
        self.history = 0
        self.lock = False
        self.armed = self.options.acceleration


# LOOP

@dataclass
class Trace:
    coarse: list = field(default_factory=list)   # code set by each update, index 0 at the start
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

    def __init__(self, tables, period_ps, options=FIRST_CUT, controller=None, latency_updates=1):
        if not isinstance(tables, Tables):
            raise ModelError("tables must be a Tables")
        if not period_ps > 0:
            raise ModelError(f"period {period_ps} is not positive")
        self.tables = tables
        self.period = float(period_ps)
        if latency_updates not in (1, 2):
            raise ModelError(f"latency of {latency_updates} updates, the loop allows 1 or 2")
        self.controller = Controller(options) if controller is None else controller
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

    def run(self, updates, spine_ps=0.0, supply_mv=0.0, until=None):
        """Run updates; spine_ps and supply_mv are scalars or one value an update interval.

        Returns the number of updates made. `until(controller)` stops the run early.
        """
        spine = np.broadcast_to(np.asarray(spine_ps, dtype=float), (updates,))
        supply = np.broadcast_to(np.asarray(supply_mv, dtype=float), (updates,))
        for n in range(updates):
            late = self.record(spine[n], supply[n])
            self.controller.update(late)
            if until is not None and until(self.controller):
                return n + 1
        return updates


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


def cold_lock(tables, period_ps, phase_ps=0.0, options=FIRST_CUT, max_updates=400):
    loop = Loop(tables.shifted(phase_ps), period_ps, options)
    updates = loop.run(max_updates, until=_locked)
    control = loop.controller
    cycles = updates * UPDATE_CYCLES if control.lock else None
    return ColdLock(float(phase_ps), cycles, control.coarse, control.fine,
                    loop.error(), control.range_error), loop


def cold_lock_sweep(tables, period_ps, phases=64, options=FIRST_CUT, max_updates=400):
    return [cold_lock(tables, period_ps, phase, options, max_updates)[0]
            for phase in _phases(period_ps, phases)]


def _require_lock(results, what):
    failed = [result for result in results if result.cycles is None]
    if failed:
        first = failed[0]
        raise LockError(f"{what}: {len(failed)} of {len(results)} start phases never lock "
                        f"(phase {first.phase_ps:.1f} ps stops at coarse {first.coarse} fine {first.fine}"
                        f"{', range error' if first.range_error else ''})")


def cold_lock_cycles(tables, period_ps, phases=64, options=FIRST_CUT):
    """Worst reference cycles from reset to lock over start phases spread across the period."""
    results = cold_lock_sweep(tables, period_ps, phases, options)
    _require_lock(results, f"cold lock at {period_ps:g} ps")
    return max(result.cycles for result in results)


def relock(tables, period_ps, coarse, fine, drift_ps, options=FIRST_CUT, max_updates=400):
    """Reference cycles to lock after standby exit from held codes with the spine moved."""
    loop = Loop(tables, period_ps, options)
    loop.controller.preset(coarse, fine)
    loop.controller.standby_exit()
    updates = loop.run(max_updates, spine_ps=drift_ps, until=_locked)
    if not loop.controller.lock:
        return None, loop
    return updates * UPDATE_CYCLES, loop


def relock_cycles(tables, period_ps, drift_ps=100.0, phases=64, options=FIRST_CUT, signs=(1, -1)):
    """Worst relock cycles over the lock codes of every start phase and both drift signs.

    A drift that moves the lock point off either end of the line is left out, because it needs
    a new sweep and raises range_error by design.
    """
    span = tables.coarse_ps[-1] + tables.fine_ps[-1]
    worst = None
    for start in cold_lock_sweep(tables, period_ps, phases, options):
        if start.cycles is None:
            raise LockError(f"relock at {period_ps:g} ps: phase {start.phase_ps:.1f} ps never locks cold")
        above_zero = tables.coarse_ps[start.coarse] + tables.fine_ps[start.fine]
        shifted = tables.shifted(start.phase_ps)
        for sign in signs:
            target = above_zero - sign * drift_ps
            if not 0 <= target <= span:
                continue
            cycles, loop = relock(shifted, period_ps, start.coarse, start.fine, sign * drift_ps, options)
            if cycles is None:
                control = loop.controller
                raise LockError(f"relock at {period_ps:g} ps: phase {start.phase_ps:.1f} ps, drift "
                                f"{sign * drift_ps:g} ps never locks (coarse {control.coarse} fine {control.fine})")
            worst = cycles if worst is None else max(worst, cycles)
    if worst is None:
        raise LockError(f"relock at {period_ps:g} ps: no lock code leaves room for {drift_ps:g} ps")
    return worst


def recovery(tables, period_ps, step_ps, coarse, fine, settle_updates=3, step_cycles=0.0,
             options=FIRST_CUT, max_updates=200):
    """From a preset code, a spine step step_cycles after update settle_updates.

    Returns the reference cycles from the step to the first reversal of the code and the loop.
    """
    if not 0 <= step_cycles < UPDATE_CYCLES:
        raise ModelError(f"step_cycles {step_cycles} outside one update")
    loop = Loop(tables, period_ps, options)
    loop.controller.preset(coarse, fine)
    loop.run(settle_updates)

    # A step after the evaluation misses the next decision.
    first = step_ps if step_cycles < EVALUATION_CYCLES else 0.0
    loop.run(1, spine_ps=first)
    loop.run(max_updates, spine_ps=step_ps)
    loop.record(step_ps)

    codes = loop.trace.codes(options.carry_codes)[settle_updates:]
    index = first_reversal(codes, direction=-1 if step_ps > 0 else 1)
    return float(index * UPDATE_CYCLES - step_cycles), loop


def recovery_cycles(tables, period_ps, step_ps, coarse, fine, settle_updates=3, step_cycles=0.0,
                    options=FIRST_CUT):
    return recovery(tables, period_ps, step_ps, coarse, fine, settle_updates, step_cycles, options)[0]


def lock_statistics(tables, period_ps, phases=64, updates=64, options=FIRST_CUT):
    """Mean leaf phase error and its peak to peak over `updates` after lock, worst over phases."""
    worst_skew = 0.0
    worst_dither = 0.0
    for phase in _phases(period_ps, phases):
        result, loop = cold_lock(tables, period_ps, phase, options)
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
