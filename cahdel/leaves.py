"""Leaf-to-leaf skew of the full spine's two leaves, one mismatch sample a run.

signoff runs the bench once for each sample and corner. The flop clock pin is measured under the
sample, each leaf's flops are lumped to it, and the figure is the gap between the two leaves'
far-tap rising edges, as a magnitude: either leaf may be the later one.
"""
import sys

from cahdel import measure
from cahdel.loop import flop_pin_cap, lumped_leaf
from cahdel.spice import ROOT, Corner, SimulationError, figures, own_cpu_minutes, prepare, require, run

EDGES = ("far_rise_ns", "far_b_rise_ns", "far_fall_ns", "far_b_fall_ns")
PERIOD_NS = 1.25


def leaf_skew_ps(far_ns, far_b_ns):
    """The gap between two leaves' edges of one launch, in ps, whichever leaf is later."""
    gap = abs(far_ns - far_b_ns)
    if not gap < PERIOD_NS / 2:
        raise measure.MeasureError(f"the leaves' edges lie {gap:.3f} ns apart, past half a period: "
                                   "they are not edges of one launch")
    return gap * 1000


def main():
    corner = Corner()
    pin_cap = flop_pin_cap(corner)
    leaf, _ = lumped_leaf(corner, pin_cap)
    deck = prepare(ROOT / "benches" / "leaves.sp", corner, replace={"LEAF_FILE": leaf.name})
    text, _ = run(deck)
    rise, rise_b, fall, fall_b = require(figures(text), EDGES, deck.name)
    found = {
        "leaf_skew_ps": leaf_skew_ps(rise, rise_b),
        "leaf_fall_skew_ps": leaf_skew_ps(fall, fall_b),
        "leaf_b_late_ps": (rise_b - rise) * 1000,
        "flop_pin_cap_ff": pin_cap,
    }
    found["cpu_minutes"] = own_cpu_minutes()
    measure.print_figures(found)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"leaves: {error}", file=sys.stderr)
        sys.exit(1)
