import json
import os
from dataclasses import asdict, dataclass
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from cahdel import blocks, model, plant
from cahdel.model import ENABLE, LOST_CLEAR, MANUAL, RESTART, STANDBY, Address, Settings, State

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

CLOCK_PS = 10000
CORNERS = ("tt", "ss", "ff")
PERIODS_PS = {500: 2000.0, 800: 1250.0}
BAND_MHZ = {500: (500.0, 525.0), 800: (775.0, 800.0)}

LOCK_CYCLES = 1000
RELOCK_CYCLES = 256
RELOCK_DRIFT_PS = 100.0
DRIFTS_PS = [5.0 * step for step in range(31)]
SKEW_PS = 30.0
PHASES = 16
SETTLE_UPDATES = 16
STANDBY_UPDATES = 4
RAMP_UPDATES = 1000             # one end of the supply and temperature range to the other
SPINE_STEP_PS = 300.0           # loss of lock
SPINE_RATE_PS = 3.0             # spine drift per update past the line's ends
PROBLEMS_KEPT = 8               # listed for each failed case

OUTPUTS = ("reg_rdata", "coarse", "fine_a", "fine_b", "lock", "lost", "range_error", "line_on")

FIGURES = {}
PROBLEMS = {}


# OUTPUTS

def thermometer_count(value):
    count = 0
    while count < 8 and (value >> count) & 1:
        count += 1
    return count if value >> count == 0 else None


def fine_code(fine_a, fine_b):
    count_a = thermometer_count(fine_a)
    count_b = thermometer_count(fine_b)
    if count_a is None or count_b is None:
        return None
    enabled = count_a + count_b
    if (count_a, count_b) != ((enabled + 1) // 2, enabled // 2):
        return None
    return model.FINE_MAX - enabled


def unknown_bits(dut, where):
    counts = {name: sum(bit in "xXzZuUwW-" for bit in str(getattr(dut, name).value)) for name in OUTPUTS}
    unknown = {name: count for name, count in counts.items() if count}
    if unknown:
        dut._log.error("unknown output bits %s: %s", where, unknown)
    return sum(unknown.values())


@dataclass(frozen=True)
class Seen:
    state: int
    coarse: int
    fine: int | None
    lock: bool
    lost: bool
    range_error: bool
    line_on: bool
    armed: bool
    read: int


# CASES

class Case:
    def __init__(self, name):
        self.name = name
        self.problems = []
        self.numbers = {}

    def check(self, condition, message):
        if not condition and message not in self.problems and len(self.problems) < PROBLEMS_KEPT:
            self.problems.append(message)
        return condition


class Bench:
    """dll_ctrl around the model's plant, with the model's controller in lockstep."""

    def __init__(self, dut):
        self.dut = dut
        self.control = model.Controller()
        self.plant = None
        self.spine = 0.0
        self.stuck = None
        self.code = (0, model.FINE_RESET)
        self.count = 0
        self.case = None
        self.mismatched = False
        self.previous = None
        self.read_address = Address.STATUS
        self.cases = []

    # CASE BOOKKEEPING
    def begin(self, name):
        self.case = Case(name)
        self.mismatched = False
        self.cases.append(self.case)
        return self.case

    def fail(self, message):
        if not self.mismatched:
            self.case.problems.append(message)
            self.dut._log.error("%s: %s", self.case.name, message)
        self.mismatched = True

    # PLANT
    def error(self, code=None):
        return self.plant.error(self.spine, code=self.code if code is None else code)

    def decide(self, code=None):
        if self.stuck is not None:
            return self.stuck
        return self.plant.decide(self.error(code))

    def crossing(self, coarse):
        """The sweep's rule: late at the two codes below, early at this one."""
        return (coarse >= 2 and self.decide((coarse - 2, model.FINE_RESET))
                and self.decide((coarse - 1, model.FINE_RESET)) and not self.decide((coarse, model.FINE_RESET)))

    # ONE UPDATE
    def observe(self):
        """The RTL's outputs, with unknown bits read as 0 once they have failed the case."""
        dut = self.dut
        signals = (dut.state, dut.coarse, dut.fine_a, dut.fine_b, dut.lock, dut.lost, dut.range_error,
                   dut.line_on, dut.armed, dut.reg_rdata)
        if not all(signal.value.is_resolvable for signal in signals):
            self.fail(f"update {self.count}: unknown output bits")
        values = [int("0" + "".join(bit if bit in "01" else "0" for bit in str(signal.value)), 2)
                  for signal in signals]
        return Seen(values[0], values[1], fine_code(values[2], values[3]), *map(bool, values[4:9]), values[9])

    def expected(self, address):
        control = self.control
        return Seen(int(control.state), control.coarse, control.fine, control.lock, control.lost,
                    control.range_error, control.line_on, control.armed, control.read(address))

    def compare(self, seen, address):
        expected = self.expected(address)
        if seen != expected:
            differ = {name: (value, getattr(expected, name)) for name, value in asdict(seen).items()
                      if value != getattr(expected, name)}
            self.fail(f"update {self.count}: RTL against model " + ", ".join(
                f"{name} {rtl} / {want}" for name, (rtl, want) in differ.items()))
        previous = self.previous
        if previous is not None:
            if abs(seen.coarse - previous.coarse) > 1:
                self.case.check(False, f"update {self.count}: coarse {previous.coarse} to {seen.coarse}")
            if previous.state == State.FILL and seen.state == State.SWEEP and seen.coarse != 0:
                self.case.check(False, f"update {self.count}: sweep starts from {seen.coarse}")
        self.previous = seen

    async def update(self, standby=False, write=None, late=None):
        dut = self.dut
        late = self.decide() if late is None else late
        address = self.read_address if write is None else write[0]
        dut.ref_late.value = int(late)
        dut.standby.value = int(standby)
        dut.reg_addr.value = int(address)
        dut.reg_we.value = int(write is not None)
        dut.reg_wdata.value = 0 if write is None else write[1]
        await RisingEdge(dut.clk)
        await ReadOnly()
        seen = self.observe()
        self.control.update(late, standby, write)
        self.count += 1
        self.compare(seen, address)
        await FallingEdge(dut.clk)
        if seen.fine is not None:
            self.code = (seen.coarse, seen.fine)
        return seen

    async def run(self, until, limit, **inputs):
        seen = None
        for _ in range(limit):
            seen = await self.update(**inputs)
            if until(seen):
                break
        return seen

    # RESET AND START
    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.standby.value = 0
        dut.reg_addr.value = int(self.read_address)
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        for _ in range(2):
            await RisingEdge(dut.clk)
        await ReadOnly()
        self.control.reset()
        self.code = (0, model.FINE_RESET)
        self.previous = None
        self.compare(self.observe(), self.read_address)
        await FallingEdge(dut.clk)

    async def start(self, tables, period_ps, settings=model.DEFAULTS, phase_ps=0.0):
        """Reset, write the settings that differ from reset and ENABLE; returns the index of
        the update that will see ENABLE."""
        self.plant = model.Loop(tables.shifted(phase_ps), period_ps)
        self.spine = 0.0
        self.stuck = None
        await self.reset()
        defaults = dict(model.DEFAULTS.writes())
        for address, data in settings.writes():
            if data != defaults[address]:
                await self.update(write=(address, data))
        await self.update(write=(Address.CTRL, ENABLE))
        return self.count + 1

    async def acquire(self, limit):
        """Updates until lock or range_error; returns the last outputs and the coarse code that
        the sweep accepted, or None."""
        accepted, previous, seen = None, self.previous, None
        for _ in range(limit):
            seen = await self.update()
            if previous.state == State.CONFIRM and seen.state == State.TRACK:
                accepted = seen.coarse
            previous = seen
            if seen.lock or seen.range_error:
                break
        return seen, accepted

    async def lock(self, limit=200):
        seen = await self.run(lambda seen: seen.lock, limit)
        return seen.lock

    async def settle(self, updates=SETTLE_UPDATES):
        """Errors of the codes in force over `updates` updates, and whether lock held."""
        errors, held = [], True
        for _ in range(updates):
            errors.append(self.error())
            seen = await self.update()
            held = held and seen.lock and not seen.range_error
        return np.array(errors), held

    async def standby_relock(self, spine_ps, case, hold=STANDBY_UPDATES, limit=120):
        """Standby by pin, the spine moved while in standby, and relock: returns cycles from the
        exit update to lock, or None."""
        seen = await self.run(lambda seen: seen.state == State.STANDBY, 4, standby=True)
        if not case.check(seen.state == State.STANDBY, "standby pin not taken"):
            return None
        locks = [seen.lock]
        self.spine = spine_ps
        for _ in range(hold):
            seen = await self.update(standby=True)
            locks.append(seen.lock)
        seen = await self.run(lambda seen: seen.state != State.STANDBY, 4)
        exit_update = self.count
        locks.append(seen.lock)
        case.check(seen.state == State.WAIT, f"standby left for state {seen.state}")
        resumed = None
        for _ in range(limit):
            seen = await self.update()
            if resumed is None and seen.state != State.WAIT:
                resumed = seen.state
            if seen.lock or seen.range_error:
                break
            locks.append(seen.lock)
        case.check(not any(locks), "lock high between standby entry and relock")
        case.check(resumed == State.TRACK, f"standby from tracking resumed in state {resumed}")
        case.check(not seen.range_error, f"range_error on relock after {spine_ps:g} ps")
        return (self.count - exit_update) * model.UPDATE_CYCLES if seen.lock else None


def fine_step_max(tables):
    return float(np.max(np.diff(tables.fine_ps)))


def min_coarse_for(points, mhz):
    return blocks.min_coarse(points["slow"].tables, points["fast"].tables, *BAND_MHZ[mhz])


def room(tables, code, drift_ps):
    """The line delay the lock point needs after the drift stays a coarse step inside the line."""
    above = tables.coarse_ps[code[0]] + tables.fine_ps[code[1]] - drift_ps
    step = tables.coarse_ps[1]
    return step <= above <= tables.coarse_ps[-1] + tables.fine_ps[-1] - step


# COLD LOCK AND RELOCK

async def cold_lock(bench, corner, mhz, tables):
    case = bench.begin(f"cold_lock_{corner}_{mhz}")
    period = PERIODS_PS[mhz]
    limit = 2 * LOCK_CYCLES // model.UPDATE_CYCLES
    worst = 0
    for index in range(PHASES):
        phase = period * index / PHASES
        first = await bench.start(tables, period, phase_ps=phase)
        seen, accepted = await bench.acquire(limit)
        cycles = (bench.count - first) * model.UPDATE_CYCLES if seen.lock else None
        where = f"phase {phase:.0f} ps"
        if not case.check(cycles is not None and cycles <= LOCK_CYCLES, f"{where}: lock after {cycles} cycles"):
            continue
        worst = max(worst, cycles)
        case.check(accepted is not None and bench.crossing(accepted),
                   f"{where}: accepted coarse {accepted} is not a late-to-early crossing")
        errors, held = await bench.settle()
        case.check(held, f"{where}: lock not held")
        case.check(np.ptp(errors) <= 2 * fine_step_max(tables), f"{where}: dither {np.ptp(errors):.1f} ps")
    case.numbers["cycles"] = worst


async def relock(bench, corner, mhz, tables, minimum):
    case = bench.begin(f"relock_{corner}_{mhz}")
    period = PERIODS_PS[mhz]
    await bench.start(tables, period, Settings(min_coarse=minimum))
    if not case.check(await bench.lock(), "no cold lock"):
        return
    worst_100, worst, dither, skipped = 0, 0, 0.0, 0
    for drift in DRIFTS_PS:
        for target in ((0.0,) if drift == 0 else (drift, 0.0, -drift, 0.0)):
            if not room(tables, bench.code, target - bench.spine):
                skipped += 1
                continue
            cycles = await bench.standby_relock(target, case)
            if not case.check(cycles is not None, f"no relock after {target:g} ps"):
                await bench.lock()
                continue
            worst = max(worst, cycles)
            if drift == RELOCK_DRIFT_PS:
                worst_100 = max(worst_100, cycles)
            errors, held = await bench.settle()
            dither = max(dither, float(np.ptp(errors)))
            case.check(held, f"lock not held after relock from {target:g} ps")
    case.check(worst_100 <= RELOCK_CYCLES, f"relock after {RELOCK_DRIFT_PS:g} ps took {worst_100} cycles")
    case.check(dither <= 2 * fine_step_max(tables), f"dither after relock {dither:.1f} ps")
    case.numbers.update({"cycles": worst_100, "worst_cycles": worst, "dither_ps": dither, "skipped": skipped})


# STANDBY, LOSS AND RANGE

async def standby(bench, corner, tables):
    case = bench.begin(f"standby_{corner}")
    period = PERIODS_PS[800]
    await bench.start(tables, period)

    # in the sweep
    seen = await bench.run(lambda seen: seen.state == State.SWEEP and seen.coarse >= 3, 20)
    seen = await bench.run(lambda seen: seen.state == State.STANDBY, 4, standby=True)
    held = seen.coarse, seen.fine
    for _ in range(STANDBY_UPDATES):
        seen = await bench.update(standby=True)
        case.check((seen.coarse, seen.fine) == held and not seen.line_on, "codes moved or line on in standby")
    states = [(await bench.update()).state for _ in range(5)]
    case.check(states == [State.STANDBY, State.STANDBY, State.WAIT, State.WAIT, State.SWEEP],
               f"standby in the sweep went {states}")
    case.check(await bench.lock(), "no lock after standby in the sweep")

    # in tracking
    cycles = await bench.standby_relock(0.0, case)
    case.check(cycles is not None, "no relock after standby in tracking")

    # During the relock: the pin rises at the exit update, so that the synchroniser hands it
    # on in the wait, then the register in the first tracking updates.
    await bench.run(lambda seen: seen.state == State.STANDBY, 4, standby=True)
    bench.spine = RELOCK_DRIFT_PS
    states = [(await bench.update()).state for _ in range(2)]
    states += [(await bench.update(standby=True)).state for _ in range(5)]
    case.check(states == [State.STANDBY] * 2 + [State.WAIT] * 2 + [State.STANDBY] * 3,
               f"standby during the wait went {states}")
    seen = await bench.run(lambda seen: seen.state == State.TRACK, 8)
    seen = await bench.update(write=(Address.CTRL, ENABLE | STANDBY))
    seen = await bench.update(write=(Address.CTRL, ENABLE))
    case.check(seen.state == State.STANDBY, f"register standby during the relock gave state {seen.state}")
    seen = await bench.run(lambda seen: seen.state == State.TRACK, 8)
    case.check(seen.state == State.TRACK, "tracking not resumed after standby during the relock")
    case.check(await bench.lock(), "no relock after standby during the relock")
    case.check(not bench.control.range_error and not seen.range_error, "range_error after standby")


async def loss(bench, corner, tables):
    case = bench.begin(f"loss_{corner}")
    await bench.start(tables, PERIODS_PS[800])
    if not case.check(await bench.lock(), "no cold lock"):
        return
    bench.spine = SPINE_STEP_PS
    start = bench.count
    seen = await bench.run(lambda seen: not seen.lock, 20)
    case.check(not seen.lock and seen.lost and seen.armed, "lock not cleared with lost and armed set")
    lost_at = bench.count - start
    case.check(await bench.lock(), "no relock after the loss")
    relocked_at = bench.count - start
    seen = await bench.run(lambda seen: not seen.lost, 10)
    case.check(seen.lost, "lost cleared without a write")
    seen = await bench.update(write=(Address.STATUS, LOST_CLEAR))
    seen = await bench.update()
    case.check(not seen.lost, "lost not cleared by the STATUS write")
    case.numbers.update({"loss_updates": lost_at, "relock_updates": relocked_at})


async def spine_past_the_line(bench, corner, tables, rate_ps):
    name = "spine_grows" if rate_ps > 0 else "spine_shrinks"
    case = bench.begin(f"{name}_{corner}")
    await bench.start(tables, PERIODS_PS[800])
    if not case.check(await bench.lock(), "no cold lock"):
        return
    limit = int((tables.coarse_ps[-1] + tables.fine_ps[-1]) / abs(rate_ps)) + 100
    seen = None
    for updates in range(1, limit + 1):
        bench.spine += rate_ps
        seen = await bench.update()
        if seen.range_error:
            break
    end = (0, 0) if rate_ps > 0 else (model.COARSE_MAX, model.FINE_MAX)
    case.check(seen.range_error and seen.state == State.HALT and (seen.coarse, seen.fine) == end and not seen.lock,
               f"no range_error at {end}: state {seen.state} code ({seen.coarse}, {seen.fine})")
    for _ in range(4):
        seen = await bench.update()
        case.check(seen.state == State.HALT and (seen.coarse, seen.fine) == end, "HALT did not hold")
    case.numbers["updates"] = updates


async def period_beyond_span(bench, corner, tables):
    case = bench.begin(f"period_beyond_span_{corner}")
    span = tables.coarse_ps[-1] + tables.fine_ps[-1]
    period = 1.25 * span
    sweep_span = tables.coarse_ps[-1]
    for target in (10.0, (period - sweep_span) / 2):
        await bench.start(tables, period, phase_ps=target - tables.delay(0, model.FINE_RESET))
        states = []
        for _ in range(80):
            seen = await bench.update()
            states.append(seen.state)
            if seen.state == State.HALT:
                break
        case.check(seen.range_error and seen.state == State.HALT and seen.coarse == model.COARSE_MAX
                   and State.TRACK not in states, f"e(0, 8) = {target:.0f} ps: no range_error at the sweep end")
    case.numbers["period_ps"] = period


async def stuck_detector(bench, level):
    case = bench.begin(f"stuck_{level}")
    tables = plant.read_plant(CASES / "plant_tt.txt")["nominal"].tables
    first = await bench.start(tables, PERIODS_PS[800])
    bench.stuck = bool(level)
    seen = await bench.run(lambda seen: seen.state == State.HALT, 80)
    case.check(seen.range_error and seen.state == State.HALT and seen.coarse == model.COARSE_MAX,
               "no range_error at the sweep end")
    case.numbers["updates"] = bench.count - first


# RESTART AND MANUAL

async def walk_and_sweep(bench, case, what):
    """From the update after a restart or the end of manual control: a walk to 0, then a new sweep and lock."""
    start = bench.previous.coarse
    seen = await bench.run(lambda seen: seen.state == State.FILL, start + 3)
    case.check(seen.state == State.FILL and seen.coarse == 0, f"{what}: walk from {start} did not end in fill")
    case.check(await bench.lock(), f"{what}: no lock after the walk")


async def restart(bench, tables):
    case = bench.begin("restart")
    period = PERIODS_PS[800]
    await bench.start(tables, period)
    case.check(await bench.lock(), "no cold lock")

    # from lock
    seen = await bench.update(write=(Address.CTRL, ENABLE | RESTART))
    case.check(seen.read == ENABLE, f"CTRL reads {seen.read:#x} after a restart write")
    seen = await bench.update()
    case.check(seen.state == State.WALK and not seen.lock, "restart did not walk")
    await walk_and_sweep(bench, case, "restart from lock")

    # from the sweep
    await bench.start(tables, period)
    await bench.run(lambda seen: seen.state == State.SWEEP and seen.coarse >= 10, 20)
    await bench.update(write=(Address.CTRL, ENABLE | RESTART))
    await walk_and_sweep(bench, case, "restart from the sweep")

    # from HALT, which the restart clears
    await bench.start(tables, period)
    bench.stuck = True
    await bench.run(lambda seen: seen.state == State.HALT, 80)
    bench.stuck = None
    await bench.update(write=(Address.CTRL, ENABLE | RESTART))
    seen = await bench.update()
    case.check(seen.state == State.WALK and not seen.range_error, "restart did not clear range_error")
    await walk_and_sweep(bench, case, "restart from HALT")


async def restart_in_standby(bench, tables, when):
    """A restart pending in standby, at the exit update, or at the first or last wait update."""
    case = bench.begin(f"restart_{when}")
    await bench.start(tables, PERIODS_PS[800])
    case.check(await bench.lock(), "no cold lock")
    await bench.update(write=(Address.CTRL, ENABLE | STANDBY))
    await bench.update()
    if when == "in_standby":
        await bench.update(write=(Address.CTRL, ENABLE | STANDBY | RESTART))
        await bench.update(write=(Address.CTRL, ENABLE))
    elif when == "at_exit":
        await bench.update(write=(Address.CTRL, ENABLE | RESTART))
    else:
        await bench.update(write=(Address.CTRL, ENABLE))
        if when == "at_last_wait":
            await bench.update()
        await bench.update(write=(Address.CTRL, ENABLE | RESTART))
    seen = await bench.run(lambda seen: seen.state not in (State.STANDBY, State.WAIT), 6)

    case.check(seen.state == State.WALK, f"left the wait for state {seen.state}")
    if seen.state == State.WALK:
        await walk_and_sweep(bench, case, case.name)


async def manual(bench, tables):
    case = bench.begin("manual")
    await bench.start(tables, PERIODS_PS[800])
    case.check(await bench.lock(), "no cold lock")
    home = bench.code[0]
    targets = [(max(home - 5, 0), 3), (min(home + 7, 63), 14), (0, 0), (63, 16), (home, 8)]
    for index, (coarse, fine) in enumerate(targets):
        await bench.update(write=(Address.COARSE, coarse))
        await bench.update(write=(Address.FINE, fine))
        if index == 0:
            await bench.update(write=(Address.CTRL, ENABLE | MANUAL))
        distance = abs(bench.code[0] - coarse)
        seen = await bench.run(lambda seen: (seen.coarse, seen.fine) == (coarse, fine), distance + 4)
        case.check((seen.coarse, seen.fine) == (coarse, fine) and seen.state == State.MANUAL,
                   f"manual target ({coarse}, {fine}) not reached: ({seen.coarse}, {seen.fine})")
    await bench.update(write=(Address.CTRL, ENABLE))
    seen = await bench.update()
    case.check(seen.state == State.WALK, "leaving manual did not walk")
    await walk_and_sweep(bench, case, "leaving manual")


async def manual_disabled(bench, tables):
    case = bench.begin("manual_disabled")
    await bench.start(tables, PERIODS_PS[800])
    case.check(await bench.lock(), "no cold lock")
    target = max(bench.code[0] - 3, 0)
    await bench.update(write=(Address.COARSE, target))
    await bench.update(write=(Address.CTRL, MANUAL))
    for _ in range(8):
        seen = await bench.update()
    case.check(seen.state == State.MANUAL and seen.coarse == target,
               f"manual control without ENABLE stopped in state {seen.state} at coarse {seen.coarse}")


async def min_coarse(bench, corner, mhz, tables, minimum):
    case = bench.begin(f"min_coarse_{corner}_{mhz}")
    period = PERIODS_PS[mhz]
    bench.plant = model.Loop(tables, period)
    bench.spine, bench.stuck = 0.0, None
    crossings = [coarse for coarse in range(2, model.COARSE_CODES) if bench.crossing(coarse)]
    if not case.check(len(crossings) >= 2, f"fewer than two transitions: {crossings}"):
        return
    minimum = max(minimum, crossings[0] + 1)
    expected = min(coarse for coarse in crossings if coarse >= minimum)
    await bench.start(tables, period, Settings(min_coarse=minimum))
    seen, accepted = await bench.acquire(300)
    case.check(accepted == expected and accepted >= minimum,
               f"MIN_COARSE {minimum}: accepted {accepted}, transitions {crossings}")
    case.check(seen.lock, "no lock")
    case.numbers.update({"setting": minimum, "accepted": accepted if accepted is not None else -1})


async def drift(bench, corner, mhz, points, minimum):
    """Lock at one end of the supply and temperature range, ramp to the other end and back."""
    case = bench.begin(f"drift_{corner}_{mhz}")
    period = PERIODS_PS[mhz]
    slow, fast = points["slow"].tables, points["fast"].tables
    worst, periods = 0.0, []
    for start in (0.0, 1.0):
        await bench.start(plant.blend(slow, fast, start), period, Settings(min_coarse=minimum))
        if not case.check(await bench.lock(300), f"no cold lock at the {'fast' if start else 'slow'} end"):
            continue
        periods.append(round(bench.plant.tables.delay(*bench.code) / period))
        for step in range(1, 2 * RAMP_UPDATES + 1):
            away = step if step <= RAMP_UPDATES else 2 * RAMP_UPDATES - step
            fraction = abs(start - away / RAMP_UPDATES)
            bench.plant.tables = plant.blend(slow, fast, fraction)
            worst = max(worst, abs(bench.error()))
            seen = await bench.update()
            if not case.check(not seen.range_error, f"range_error at {fraction:.3f} of the ramp from "
                              f"the {'fast' if start else 'slow'} end"):
                break
    case.check(worst <= SKEW_PS, f"skew reached {worst:.1f} ps")
    case.numbers.update({"skew_ps": worst, "periods": max(periods, default=0)})


async def registers(bench, tables):
    case = bench.begin("registers")
    await bench.start(tables, PERIODS_PS[800])
    case.check(await bench.lock(), "no cold lock")
    writes = [(Address.CARRY_CODES, 8, 8), (Address.CARRY_CODES, 0, 8), (Address.CARRY_CODES, 17, 8),
              (Address.RUN_LENGTH, 6, 6), (Address.RUN_LENGTH, 0, 6), (Address.RUN_LENGTH, 16, 6),
              (Address.MIN_COARSE, 5, 5), (Address.MIN_COARSE, 64, 5), (Address.COARSE, 40, None),
              (Address.FINE, 2, None), (Address.FINE, 17, None), (Address.STATUS, LOST_CLEAR, None),
              (7, 0xFF, 0), (Address.CTRL, ENABLE, ENABLE), (Address.CARRY_CODES, 9, 9)]
    # A carry moves the code by at most two steps of coarse * 10 + fine with CARRY_CODES 8 or 9.
    for address, data, readback in writes:
        before = bench.code
        await bench.update(write=(address, data))
        case.check(abs(np.dot(bench.code, (10, 1)) - np.dot(before, (10, 1))) <= 2, "code jumped")
        bench.read_address = address
        seen = await bench.update()
        if readback is not None:
            case.check(seen.read == readback, f"address {int(address)} reads {seen.read} after writing {data}")
        case.check(seen.lock and not seen.range_error and seen.state == State.TRACK,
                   f"write of {data} to address {int(address)} disturbed tracking")
    bench.read_address = Address.STATUS


# FIGURES

def record(bench):
    for case in bench.cases:
        FIGURES[f"case_{case.name}"] = int(bool(case.problems))
        for key, value in case.numbers.items():
            FIGURES[f"{case.name}_{key}"] = value
        if case.problems:
            PROBLEMS[case.name] = case.problems
    FIGURES["failures"] = sum(FIGURES[key] for key in FIGURES if key.startswith("case_"))
    path = os.environ.get("LOGIC_FIGURES")
    if path:
        Path(path).write_text(json.dumps({"figures": FIGURES, "problems": PROBLEMS}, indent=1))


# TESTS

def idle_inputs(dut):
    dut.ref_late.value = 0
    dut.standby.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0


@cocotb.test()
async def reset_outputs(dut):
    """Unknown output bits in reset after two clk edges, after release, and in a reset while tracking."""
    bench = Bench(dut)
    case = bench.begin("reset")
    idle_inputs(dut)
    dut.rst_n.value = 0
    dut.clk.value = 0
    await Timer(1, unit="ns")
    cocotb.start_soon(Clock(dut.clk, CLOCK_PS, unit="ps").start())
    unknown = 0
    for _ in range(2):
        await RisingEdge(dut.clk)
    await ReadOnly()
    unknown += unknown_bits(dut, "in reset after two clk edges")
    case.check(int(dut.line_on.value) == 0 if dut.line_on.value.is_resolvable else False, "line gate open in reset")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for step in range(10):
        dut.reg_addr.value = step % 8
        dut.ref_late.value = step & 1
        await RisingEdge(dut.clk)
        await ReadOnly()
        unknown += unknown_bits(dut, f"at update {step + 1} after release")
        await FallingEdge(dut.clk)

    # a reset while tracking closes the gate at once and moves the codes at the second edge
    tables = plant.read_plant(CASES / "plant_tt.txt")["nominal"].tables
    await bench.start(tables, PERIODS_PS[800])
    case.check(await bench.lock(), "no lock before the reset")
    await Timer(CLOCK_PS // 4, unit="ps")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    unknown += unknown_bits(dut, "1 ns into a reset while tracking")
    case.check(str(dut.line_on.value) == "0" and str(dut.lock.value) == "0", "reset did not clear line_on and lock")
    held = bench.code
    await RisingEdge(dut.clk)
    await ReadOnly()
    unknown += unknown_bits(dut, "after the first clk edge of that reset")
    code = (int(dut.coarse.value), fine_code(int(dut.fine_a.value), int(dut.fine_b.value)))
    case.check(code == held, f"codes {held} moved to {code} at the first clk edge in reset")
    await FallingEdge(dut.clk)
    await RisingEdge(dut.clk)
    await ReadOnly()
    unknown += unknown_bits(dut, "after the second clk edge of that reset")
    code = (int(dut.coarse.value), fine_code(int(dut.fine_a.value), int(dut.fine_b.value)))
    case.check(code == (0, model.FINE_RESET), f"codes {code} after the second clk edge in reset")
    await FallingEdge(dut.clk)
    FIGURES["reset_unknown_bits"] = unknown
    record(bench)


@cocotb.test()
async def cases(dut):
    """Every case of the bench, each counted once whether one check or many fail."""
    bench = Bench(dut)
    idle_inputs(dut)
    cocotb.start_soon(Clock(dut.clk, CLOCK_PS, unit="ps").start())
    points = {corner: plant.read_plant(CASES / f"plant_{corner}.txt") for corner in CORNERS}
    minimum = {(corner, mhz): min_coarse_for(points[corner], mhz) for corner in CORNERS for mhz in PERIODS_PS}
    for (corner, mhz), value in minimum.items():
        FIGURES[f"min_coarse_{corner}_{mhz}"] = value

    for corner in CORNERS:
        nominal = points[corner]["nominal"].tables
        for mhz in PERIODS_PS:
            await cold_lock(bench, corner, mhz, nominal)
            await relock(bench, corner, mhz, nominal, minimum[corner, mhz])
            await min_coarse(bench, corner, mhz, nominal, minimum[corner, mhz])
            await drift(bench, corner, mhz, points[corner], minimum[corner, mhz])
        await standby(bench, corner, nominal)
        await loss(bench, corner, nominal)
        await spine_past_the_line(bench, corner, nominal, SPINE_RATE_PS)
        await spine_past_the_line(bench, corner, nominal, -SPINE_RATE_PS)
        await period_beyond_span(bench, corner, nominal)

    tt = points["tt"]["nominal"].tables
    for level in (0, 1):
        await stuck_detector(bench, level)
    await restart(bench, tt)
    for when in ("in_standby", "at_exit", "at_first_wait", "at_last_wait"):
        await restart_in_standby(bench, tt, when)
    await manual(bench, tt)
    await manual_disabled(bench, tt)
    await registers(bench, tt)
    record(bench)
