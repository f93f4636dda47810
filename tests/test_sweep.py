import os
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]

COARSE_STEP_PS = 55
FINE_STEP_PS = 5
FINE_MAX = 16
FINE_RESET = 8
CYCLES_PER_UPDATE = 8
D0_MIN_PS = 800
D0_MAX_PS = 3000
PHASES = 32
MAX_UPDATES = 200                           # per case, before lock is declared missing
SETTLE_UPDATES = 16                         # watched after lock
LOCK_WINDOW_PS = 2 * FINE_STEP_PS + COARSE_STEP_PS
DITHER_PS = 2 * FINE_STEP_PS
FREQUENCIES_MHZ = (500, 800)

OUTPUTS = ("reg_rdata", "coarse", "fine_a", "fine_b", "lock", "lost", "range_error", "line_on")


# PLANT

def wrapped_error(delay_ps, period_ps):
    """Leaf edge against the nearest reference edge, in [-T/2, T/2)."""
    return (delay_ps + period_ps / 2) % period_ps - period_ps / 2


def line_delay(d0_ps, coarse, fine):
    return d0_ps + coarse * COARSE_STEP_PS + fine * FINE_STEP_PS


def decision(d0_ps, period_ps, coarse, fine):
    return int(wrapped_error(line_delay(d0_ps, coarse, fine), period_ps) < 0)


def start_offsets(period_ps):
    """d0 values at evenly spaced phases of the code-0 error, spread over 800 to 3000 ps."""
    values = []
    for k in range(PHASES):
        target = -period_ps / 2 + (k + 0.5) * period_ps / PHASES
        d0 = target - FINE_RESET * FINE_STEP_PS
        d0 += period_ps * -(-(D0_MIN_PS - d0) // period_ps)
        if k % 2 and d0 + period_ps <= D0_MAX_PS:
            d0 += period_ps
        values.append(d0)

    # edges of the early and late regions at code 0
    for target in (-20, -1, 0, 1, 20, period_ps / 2 - 1, -period_ps / 2):
        d0 = target - FINE_RESET * FINE_STEP_PS
        d0 += period_ps * -(-(D0_MIN_PS - d0) // period_ps)
        values.append(d0)
    return values


def thermometer_count(value, width=8):
    """Number of ones in a thermometer code filled from bit 0, or None if it is not one."""
    count = 0
    while count < width and (value >> count) & 1:
        count += 1
    return count if value >> count == 0 else None


def fine_code(fine_a, fine_b):
    count_a = thermometer_count(fine_a)
    count_b = thermometer_count(fine_b)
    assert count_a is not None and count_b is not None, f"fine_a {fine_a:08b} fine_b {fine_b:08b} not thermometer"
    enabled = count_a + count_b
    assert (count_a, count_b) == ((enabled + 1) // 2, enabled // 2), f"fine_a {fine_a:08b} fine_b {fine_b:08b} unbalanced"
    return FINE_MAX - enabled


# BENCH

@dataclass
class Update:
    state: int
    coarse: int
    fine: int
    lock: int


@dataclass
class Result:
    period_ps: int
    d0_ps: float
    updates: list = field(default_factory=list)
    errors: list = field(default_factory=list)


def idle_inputs(dut):
    dut.standby.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0


async def reset_and_enable(dut):
    """Reset, wait out the reset synchroniser, write ENABLE and take the step from idle to fill.

    Returns at a falling edge; the next rising edge is the first fill update.
    """
    dut.reg_we.value = 0
    dut.rst_n.value = 0
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(2):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 1
    dut.reg_we.value = 1
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.reg_we.value = 0
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.state.value) == int(dut.FILL.value), "ENABLE did not start the fill"
    await FallingEdge(dut.clk)


async def run_case(dut, period_ps, d0_ps):
    result = Result(period_ps, d0_ps)
    await reset_and_enable(dut)
    dut.ref_late.value = decision(d0_ps, period_ps, 0, FINE_RESET)

    # One update an edge. The decision set at the falling edge describes the
    # code that the rising edge before it produced.
    for _ in range(MAX_UPDATES + SETTLE_UPDATES):
        await RisingEdge(dut.clk)
        await ReadOnly()
        coarse = int(dut.coarse.value)
        fine = fine_code(int(dut.fine_a.value), int(dut.fine_b.value))
        result.updates.append(Update(int(dut.state.value), coarse, fine, int(dut.lock.value)))
        await FallingEdge(dut.clk)
        dut.ref_late.value = decision(d0_ps, period_ps, coarse, fine)

        locked_at = first_lock(result)
        if locked_at is not None and len(result.updates) >= locked_at + SETTLE_UPDATES:
            break
    return result


def first_lock(result):
    for index, update in enumerate(result.updates):
        if update.lock:
            return index
    return None


# CHECKS

def check_case(result, sweep_state, confirm_state, track_state):
    period = result.period_ps
    d0 = result.d0_ps
    updates = result.updates
    errors = result.errors

    def error_at(update):
        return wrapped_error(line_delay(d0, update.coarse, update.fine), period)

    # fill holds the reset code
    for update in updates[:2]:
        if (update.coarse, update.fine) != (0, FINE_RESET):
            errors.append(f"code moved during fill: coarse {update.coarse} fine {update.fine}")

    # sweep steps on every update, holds once before it accepts
    accepted = None
    for index in range(1, len(updates)):
        before, after = updates[index - 1], updates[index]
        if before.state == sweep_state:
            if after.state == sweep_state and before.coarse < 63 and after.coarse != before.coarse + 1:
                errors.append(f"sweep did not step at update {index}")
            if after.state == confirm_state and after.coarse != before.coarse:
                errors.append(f"hold moved the code at update {index}")
        if before.state == confirm_state and after.state == track_state:
            accepted = index
            break
        if after.state == track_state and before.state != confirm_state:
            errors.append(f"track entered from state {before.state} at update {index}")
            break

    if accepted is None:
        errors.append("sweep accepted no transition")
        return None
    held = updates[accepted - 1]
    below = line_delay(d0, held.coarse - 1, FINE_RESET)
    if not (wrapped_error(below, period) < 0 <= error_at(held)):
        errors.append(f"accepted coarse {held.coarse} is not a late-to-early crossing "
                      f"(error {wrapped_error(below, period):.0f} then {error_at(held):.0f} ps)")

    # lock at the crossing, never at the half-period point
    locked_at = first_lock(result)
    if locked_at is None or locked_at >= MAX_UPDATES:
        errors.append(f"no lock within {MAX_UPDATES} updates")
        return None
    if any(update.state != track_state for update in updates[accepted:]):
        errors.append("left track after the sweep accepted")
    settled = updates[locked_at:locked_at + SETTLE_UPDATES]
    worst = max(abs(error_at(update)) for update in settled)
    if worst > LOCK_WINDOW_PS:
        errors.append(f"lock {worst:.0f} ps from the reference edge")
    delays = [line_delay(d0, update.coarse, update.fine) for update in settled]
    if max(delays) - min(delays) > DITHER_PS:
        errors.append(f"dither {max(delays) - min(delays):.0f} ps after lock")
    if any(not update.lock for update in settled):
        errors.append("lock dropped")
    return locked_at + 1


@cocotb.test()
async def reset_outputs_known(dut):
    """Every output bit is 0 or 1 during and after reset.

    The code register takes its reset value at the second clk edge in reset, so the clock runs
    during reset.
    """
    idle_inputs(dut)
    dut.ref_late.value = 0
    dut.rst_n.value = 0
    dut.clk.value = 0
    await Timer(1, "ns")
    clock = cocotb.start_soon(Clock(dut.clk, CYCLES_PER_UPDATE * 1250, unit="ps").start())
    for _ in range(2):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    unknown = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
    assert not unknown, f"unknown in reset: {unknown}"
    assert int(dut.line_on.value) == 0, "line gate open in reset"
    dut.rst_n.value = 1
    for step in range(8):
        dut.ref_late.value = step & 1
        await RisingEdge(dut.clk)
        await ReadOnly()
        unknown = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
        assert not unknown, f"unknown at update {step + 1}: {unknown}"
        await FallingEdge(dut.clk)

    dut.rst_n.value = 0
    await Timer(1, "ns")
    assert int(dut.line_on.value) == 0 and int(dut.lock.value) == 0
    for _ in range(2):
        await RisingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.coarse.value) == 0
    assert fine_code(int(dut.fine_a.value), int(dut.fine_b.value)) == FINE_RESET
    assert int(dut.lock.value) == 0
    clock.cancel()


async def start_controller(dut, clock_period_ps=CYCLES_PER_UPDATE * 2000):
    idle_inputs(dut)
    dut.ref_late.value = 0
    dut.rst_n.value = 0
    clock = cocotb.start_soon(Clock(dut.clk, clock_period_ps, unit="ps").start())
    await reset_and_enable(dut)
    return clock


async def apply(dut, decisions, flags=False):
    """Drive one decision an update and return (state, coarse, fine, lock, range_error) after each edge.

    Unless flags is set, range_error and lost must stay low.
    """
    trace = []
    for late in decisions:
        dut.ref_late.value = late
        await RisingEdge(dut.clk)
        await ReadOnly()
        fine = fine_code(int(dut.fine_a.value), int(dut.fine_b.value))
        trace.append((int(dut.state.value), int(dut.coarse.value), fine, int(dut.lock.value),
                      int(dut.range_error.value)))
        if not flags:
            assert int(dut.range_error.value) == 0 and int(dut.lost.value) == 0
        await FallingEdge(dut.clk)
    return trace


@cocotb.test()
async def sweep_and_track_rules(dut):
    """Scripted decisions through fill, hold, resume, carry, borrow, lock and the range ends."""
    fill, sweep, confirm, track, halt = (int(getattr(dut, name).value)
                                         for name in ("FILL", "SWEEP", "CONFIRM", "TRACK", "HALT"))
    carry = int(dut.CARRY_CODES_RESET.value)
    clock = await start_controller(dut)

    # a single late does not arm the hold, a late at the held code resumes
    trace = await apply(dut, [0, 1, 1, 0, 1, 1, 0, 1, 0, 0])
    assert [entry[0] for entry in trace] == [fill, sweep, sweep, sweep, sweep, sweep, confirm, sweep, confirm, track], trace
    assert [entry[1] for entry in trace] == [0, 0, 1, 2, 3, 4, 4, 5, 5, 5], trace
    assert trace[-1][2] == FINE_RESET

    # carry lands on fine 16 - carry_codes, borrow on fine carry_codes
    up = FINE_MAX - FINE_RESET + 1
    down = FINE_MAX - carry + 1
    trace = await apply(dut, [1] * up + [0] * down)
    assert [entry[1:3] for entry in trace[up - 2:up + 1]] == [(5, 16), (6, FINE_MAX - carry), (6, FINE_MAX - carry - 1)], trace
    assert [entry[1:3] for entry in trace[-2:]] == [(6, 0), (5, carry)], trace
    assert not any(entry[3] for entry in trace), "lock after one reversal"

    # reversals six updates apart never lock, five apart lock on the fourth
    await reset_and_enable(dut)
    trace = await apply(dut, [0, 0, 1, 1, 0, 0])
    assert trace[-1][:3] == (track, 2, FINE_RESET), trace
    runs = [1] * 6 + [0] * 6 + [1] * 6 + [0] * 6 + [1] * 6 + [0] * 5 + [1] * 5 + [0] * 5 + [1] * 5
    trace = await apply(dut, runs)
    locks = [entry[3] for entry in trace]
    assert locks.index(1) == len(runs) - 5, f"lock at track update {locks.index(1) if 1 in locks else None}"
    assert all(locks[len(runs) - 5:])

    # a borrow below coarse 0 raises range_error and holds
    await reset_and_enable(dut)
    await apply(dut, [0, 0, 1, 1, 0, 0])
    trace = await apply(dut, [0] * (2 * carry + 14), flags=True)
    bottom = 2 * carry + 9
    assert [entry[1:3] for entry in trace[7:9]] == [(2, 0), (1, carry)], trace
    assert [entry[1:3] for entry in trace[bottom - 1:bottom + 1]] == [(0, 1), (0, 0)], trace
    assert not any(entry[4] for entry in trace[:bottom + 1]), trace
    assert all(entry[0] == halt and entry[1:3] == (0, 0) and entry[4] for entry in trace[bottom + 1:]), trace

    # the sweep ends at 63 with range_error on early and on late decisions
    for level in (0, 1):
        await reset_and_enable(dut)
        trace = await apply(dut, [level] * 70, flags=True)
        assert [entry[1] for entry in trace[64:]] == [63] * 6, trace
        assert [entry[0] for entry in trace[64:66]] == [sweep, halt] and trace[64][4] == 0, trace
        assert all(entry[0] == halt and entry[4] for entry in trace[65:]), trace

    # a carry above 63 raises range_error and holds
    await reset_and_enable(dut)
    trace = await apply(dut, [1] * 65 + [0, 0] + [1] * 11, flags=True)
    assert trace[64][:2] == (sweep, 63) and trace[66][:3] == (track, 63, FINE_RESET), trace
    assert trace[74][1:3] == (63, 16) and trace[74][4] == 0, trace
    assert all(entry[0] == halt and entry[1:3] == (63, 16) and entry[4] for entry in trace[75:]), trace
    clock.cancel()


@cocotb.test()
async def carry_codes_register(dut):
    """CARRY_CODES reads back, sets where a carry lands, and ignores values outside 1 to 16."""
    clock = await start_controller(dut)
    dut.reg_addr.value = int(dut.ADDR_CARRY_CODES.value)
    await ReadOnly()
    assert int(dut.reg_rdata.value) == int(dut.CARRY_CODES_RESET.value)
    await FallingEdge(dut.clk)

    # written during fill, then the sweep accepts a code and the tracker climbs to the carry
    dut.reg_we.value = 1
    dut.reg_wdata.value = 11
    await apply(dut, [0, 0, 1, 1, 0, 0])
    dut.reg_we.value = 0
    trace = await apply(dut, [1] * (FINE_MAX - FINE_RESET + 1))
    (_, before, top, _, _), (_, after, landed, _, _) = trace[-2:]
    assert (top, after, landed) == (FINE_MAX, before + 1, FINE_MAX - 11), trace

    for value, expected in ((7, 7), (0, 7), (17, 7), (16, 16), (1, 1)):
        dut.reg_we.value = 1
        dut.reg_wdata.value = value
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        dut.reg_we.value = 0
        await ReadOnly()
        assert int(dut.reg_rdata.value) == expected, f"wrote {value}"
        await FallingEdge(dut.clk)
    clock.cancel()


@cocotb.test()
async def sweep_locks_from_every_phase(dut):
    """Cold start from start phases across the period at 500 and 800 MHz."""
    idle_inputs(dut)
    dut.ref_late.value = 0
    dut.rst_n.value = 0
    sweep_state = int(dut.SWEEP.value)
    confirm_state = int(dut.CONFIRM.value)
    track_state = int(dut.TRACK.value)

    failures = []
    summary = []
    for frequency in FREQUENCIES_MHZ:
        period_ps = round(1e6 / frequency)
        clock_period_ps = CYCLES_PER_UPDATE * period_ps
        clock = cocotb.start_soon(Clock(dut.clk, clock_period_ps, unit="ps").start())

        offsets = start_offsets(period_ps)
        start_late = [decision(d0, period_ps, 0, FINE_RESET) for d0 in offsets]
        assert 0 in start_late and 1 in start_late, "start phases must cover code 0 early and late"

        worst = None
        for d0 in offsets:
            result = await run_case(dut, period_ps, d0)
            updates_to_lock = check_case(result, sweep_state, confirm_state, track_state)
            start = "late" if decision(d0, period_ps, 0, FINE_RESET) else "early"
            if result.errors:
                failures.append(f"{frequency} MHz d0 {d0:.1f} ps (code 0 {start}): " + "; ".join(result.errors))
            if updates_to_lock is not None and (worst is None or updates_to_lock > worst[0]):
                worst = (updates_to_lock, d0, start)
        clock.cancel()
        await Timer(1, "ns")

        if worst is not None:
            summary.append((frequency, len(offsets), worst))
            dut._log.info(
                "%d MHz: %d start phases, worst cold lock %d updates = %d reference cycles (d0 %.1f ps, code 0 %s)",
                frequency, len(offsets), worst[0], worst[0] * CYCLES_PER_UPDATE, worst[1], worst[2])

    for line in failures:
        dut._log.error(line)
    assert not failures, f"{len(failures)} failing start phases"


# RUNNER

def test_sweep():
    from cocotb_tools.runner import get_runner

    build_dir = Path(os.environ.get("SWEEP_BUILD_DIR", ROOT / "build" / "sweep_bench"))
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / "dll_ctrl.sv"],
        hdl_toplevel="dll_ctrl",
        build_dir=build_dir,
        build_args=["-g2012"],
        timescale=("1ps", "1ps"),
        always=True,
    )
    runner.test(
        hdl_toplevel="dll_ctrl",
        test_module="test_sweep",
        build_dir=build_dir,
        test_dir=build_dir,
        extra_env={"PYTHONPATH": os.pathsep.join(filter(None, [str(Path(__file__).parent), os.environ.get("PYTHONPATH")]))},
    )
