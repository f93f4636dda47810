import subprocess
import sys

from cahdel import measure
from cahdel.spice import ROOT, Corner, SimulationError, figures, parallel, prepare, require, run

FINE_DECK = ROOT / "benches" / "fine.sp"
TAPS_DECK = ROOT / "benches" / "fine_taps.sp"


def span_ratio(fine_span_ps, coarse_step_max_ps):
    """Fine span over the largest coarse step."""
    if not coarse_step_max_ps > 0:
        raise SimulationError(f"largest coarse step of {coarse_step_max_ps:g} ps")
    if not fine_span_ps > 0:
        raise SimulationError(f"fine span of {fine_span_ps:g} ps")
    return fine_span_ps / coarse_step_max_ps


def fine_figures(corner, name="fine"):
    """The fine line's steps and the coarse line's taps under one sample, with their ratio.

    The two lines share no node, so each runs in its own deck. The coarse line is quiet after its
    one edge has passed tap 63 and would otherwise be carried through the whole fine sweep.
    """
    found = {}
    decks = [prepare(deck, corner, name=f"{name}{suffix}")
             for deck, suffix in ((FINE_DECK, ""), (TAPS_DECK, "_taps"))]
    for deck, (text, _) in zip(decks, parallel(*((run, deck) for deck in decks))):
        printed = figures(text)
        repeated = set(printed) & set(found)
        if repeated:
            raise SimulationError(f"{deck.name} repeats " + ", ".join(sorted(repeated)))
        found.update(printed)
    span, step = require(found, ["fine_span_ps", "coarse_step_max_ps"], "the fine decks")
    found["span_ratio"] = span_ratio(span, step)
    return found


def main():
    measure.print_figures(fine_figures(Corner()))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, subprocess.CalledProcessError) as error:
        print(f"fine: {error}", file=sys.stderr)
        sys.exit(1)
