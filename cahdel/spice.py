import contextlib
import fcntl
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cahdel import spine

ROOT = Path(__file__).resolve().parent.parent

# Figures are echoed as "name = value" with single spaces, which keeps ngspice's own measure
# printout ("name   =  value") out.
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")

# ngspice reports most faults on stdout and still exits 0 in batch mode.
FAULT = re.compile(
    r"(^\s*error\b|\berror:|no such vector|no such variable|is not available|"
    r"measure .* failed|failed to find|could not find a valid modelname|"
    r"timestep too small|singular matrix|simulation interrupted|"
    r"unknown subckt|unable to find definition|can't find|cannot open)",
    re.IGNORECASE,
)


# ngspice steps back after a rejected time point while Icarus under d_cosim has already run ahead
# to its next event, so the shim reports an input change late, by at most one rejected step (tens
# of ps). The decks' digital inputs (clk_ctl, ref_late, refd and the decision) are sampled far
# from their changes, so a late report changes nothing; the message is passed over in those runs.
COSIM_REVERSAL = re.compile(r"Error: time reversal \([-+.\deE]+->[-+.\deE]+\) in Icarus Shim VPI!")


class SimulationError(RuntimeError):
    pass


# SIMULATION SLOTS
# An ngspice run of the DLL core with the drawn line's extraction holds 2.5 to 3.2 GB (the twins
# deck 3.2 GB at tt), since each of the kit's devices carries its own model, and signoff runs
# several benches at once, each of which may run several decks side by side. Every run takes one
# of a fixed number of slots shared by all the benches on the machine, at most one a core and one
# for each 5 GiB of memory, which leaves room for the decks that signoff runs itself (at most three
# beside a command bench at signoff -j 4). With one for each 4 GiB, a clean-clone CI run on this
# kind of machine lost two twins runs to the kernel's out-of-memory killer while other
# simulations ran beside it.
SLOT_BYTES = 5 * 2 ** 30
SLOT_WAIT_SECONDS = 0.5


def slot_count(environ=None):
    environ = os.environ if environ is None else environ
    if environ.get("CAHDEL_SIMULATIONS"):
        count = int(environ["CAHDEL_SIMULATIONS"])
        if count < 1:
            raise SimulationError(f"CAHDEL_SIMULATIONS={count}: at least one simulation must run")
        return count
    memory = os.sysconf("SC_PHYS_PAGES") * os.sysconf("SC_PAGE_SIZE")
    return max(1, min(len(os.sched_getaffinity(0)), memory // SLOT_BYTES))


@contextlib.contextmanager
def slot(folder=None, count=None):
    """Hold one simulation slot, a lock on one of `count` files, for as long as the block runs."""
    folder = Path(folder or os.environ.get("CAHDEL_SLOTS") or ROOT / "build" / "slots")
    count = count or slot_count()
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for number in range(count):
            handle = open(folder / f"slot{number}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield number
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_WAIT_SECONDS)


class Corner:
    """The corner that signoff hands a command bench through its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.cwire = float(environ.get("SIGNOFF_CWIRE", "1.0"))
        try:
            self.spine = spine.chosen(environ)
        except spine.SpineError as error:
            raise SimulationError(str(error)) from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")


def prepare(deck, corner, name=None, replace=None):
    """Copy a deck into the run folder with the corner's models and cells after its title."""
    deck = Path(deck)
    if not deck.is_file():
        raise SimulationError(f"{deck} is missing")
    lines = deck.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{deck} is empty")
    body = "\n".join(lines[1:])
    for key, value in (replace or {}).items():
        if key not in body:
            raise SimulationError(f"{deck} has no {key} to replace")
        body = body.replace(key, str(value))
    if getattr(corner, "spine", "segment") == "full":
        try:
            body, core = spine.full_spine(body, (ROOT / "circuits" / "dll_core.spice").read_text())
        except spine.SpineError as error:
            raise SimulationError(f"{deck}: {error}") from None
        if core is not None:
            (corner.folder / "dll_core_full.spice").write_text(core)
    text = "\n".join([lines[0], f".include {corner.header}", f".include {corner.netlist}", body, ""])
    target = corner.folder / f"{name or deck.stem}.sp"
    target.write_text(text)
    return target


def run(deck, allow=None):
    """Run one deck in batch mode; return its log text and the CPU seconds it took.

    `allow` is a pattern for one known, harmless message that would otherwise count as a fault.
    """
    deck = Path(deck)
    log = deck.with_suffix(".log")
    label = f"{deck.name} at {os.environ.get('SIGNOFF_CORNER') or 'no corner'}"

    # Progress on stdout, flushed, since a whole-loop bench can run half an hour. The child's own
    # rusage gives its CPU, so the figure stays its own while other runs overlap it.
    with slot(), open(log, "w") as handle:
        print(f"{label}: started", flush=True)
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                   stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"{label}: ended after {cpu / 60:.1f} minutes of CPU", flush=True)

    text = log.read_text(errors="replace")
    lines = text.splitlines()
    if allow is not None:
        lines = [allow.sub("", line) for line in lines]
    faults = [line for line in lines if FAULT.search(line)]
    if process.returncode != 0 or faults:
        detail = "; ".join(faults[:5]) or f"exit code {process.returncode}"
        raise SimulationError(f"{deck.name}: {detail} (see {log})")
    return text, cpu


def own_cpu_minutes():
    """The bench's own CPU so far, with every simulation it started and waited for, in minutes."""
    times = os.times()
    return (times.user + times.system + times.children_user + times.children_system) / 60


def parallel(*calls):
    """Run independent simulations side by side, each call a (function, arguments...) tuple;
    return their results in order. Each ngspice run is one process on one thread, so a bench
    takes at most len(calls) cores for that part."""
    with ThreadPoolExecutor(len(calls)) as pool:
        futures = [pool.submit(call[0], *call[1:]) for call in calls]
        return [future.result() for future in futures]


def figures(text):
    """The `name = number` lines of a log, in order; a repeated name keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def require(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source} printed no " + ", ".join(missing))
    return [found[name] for name in names]
