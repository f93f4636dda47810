import os
import re
import subprocess
from pathlib import Path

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

    # Progress on stdout, flushed, since a whole-loop bench can run half an hour
    print(f"{label}: started", flush=True)
    before = os.times()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    print(f"{label}: ended after {cpu / 60:.1f} minutes of CPU", flush=True)

    text = log.read_text(errors="replace")
    lines = text.splitlines()
    if allow is not None:
        lines = [allow.sub("", line) for line in lines]
    faults = [line for line in lines if FAULT.search(line)]
    if result.returncode != 0 or faults:
        detail = "; ".join(faults[:5]) or f"exit code {result.returncode}"
        raise SimulationError(f"{deck.name}: {detail} (see {log})")
    return text, cpu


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
