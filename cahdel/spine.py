"""The full spine: four segments, two leaves of the kit's flops, and 4 mm return and dummy paths.

The decks hold the single segment's plant (spine_loop, inside dll_core or on its own) or, in the
ripple deck, the segment written out. With CAHDEL_SPINE=full in the environment, prepare() swaps
the full spine's plant in for it in every deck that holds it; a deck that holds a leaf or a return
or dummy segment in another form then fails, so that no run through the full spine measures a
single segment unseen.

Run as a bench, this module runs the twins deck through the full spine at 800 MHz and coarse 0.
It gives the leaf's high time, both twin pairs' errors at the duty each twin sees, the forward
delay from ref_in to the far leaf, the DLL supply's power and the flops' own clock power with
both leaves of kit flops. No row names these figures, so the bench runs by hand (make spine).
"""
import os
import sys

SPINES = ("segment", "full")

# The single segment's plant as dll_core and the settling deck place it, and the full spine's.
SEGMENT_PLANT = " spine_loop\n"
FULL_PLANT = " spine_loop_full\n"
FULL_INCLUDES = "\n".join([
    ".include circuits/spine.spice",
    ".include circuits/return_path.spice",
    ".include circuits/spine_loop_full.spice"])

# The ripple deck's forward segment and leaf, and the full spine in their place. The return head
# on the far leaf's tap stays as it is.
SEGMENT_LINES = "\n".join([
    "xspine_rep fine_out spine_a vdd 0 repeater size=4",
    "xspine_wire spine_a spine_b 0 wire_1mm w=2",
    "xleaf spine_b leaf_far vdd vdd_sink 0 leaf"])
FULL_LINES = "xspine fine_out leaf_far leaf_far_b vdd vdd_sink 0 spine\n.include circuits/spine.spice"

# The heads of the return path and the dummy that those decks write out, which load the far leaf's
# tap and refr, and the whole 4 mm paths in their place.
SEGMENT_HEADS = {
    "xret_rep leaf_far ret_a vdd 0 repeater size=2 taper=8\nxret_wire ret_a ret_b 0 wire_1mm w=0.3":
        "xret leaf_far ret_b vdd 0 return_path",
    "xdum_rep refr dum_a vdd 0 repeater size=2 taper=8\nxdum_wire dum_a dum_b 0 wire_1mm w=0.3":
        "xdum refr dum_b vdd 0 return_path\n.include circuits/return_path.spice",
}

# What marks a leaf or a return or dummy segment that is left in a deck. The decks that load the
# fine line with the first spine repeater (fine, line, tapmux, powerup) keep it: the full spine
# starts with the same repeater.
SEGMENT_MARKS = (" vdd_sink 0 leaf", "repeater size=2 taper=8")

TWINS_FIGURES = ("open_leaf_high_pct", "return_twin_duty_ps", "rx_twin_duty_ps",
                 "twin_skew_duty_ps", "forward_ps", "dll_power_mw", "sink_power_mw")


class SpineError(ValueError):
    pass


def chosen(environ=None):
    environ = os.environ if environ is None else environ
    value = environ.get("CAHDEL_SPINE") or "segment"
    if value not in SPINES:
        raise SpineError(f"CAHDEL_SPINE is {value!r}, not one of {', '.join(SPINES)}")
    return value


def full_core(text):
    """dll_core's text with the full spine's plant in place of the single segment."""
    if text.count(SEGMENT_PLANT) != 1:
        raise SpineError(f"dll_core places its plant {text.count(SEGMENT_PLANT)} times, once expected")
    header = ("* Written by cahdel.spine from circuits/dll_core.spice, with the full spine's plant\n"
              "* (spine_loop_full) in place of the single segment's.\n")
    return header + text.replace(SEGMENT_PLANT, FULL_PLANT)


def full_spine(body, core_text):
    """A deck's body with the full spine in place of the single segment, and the dll_core text it
    then needs (None when it includes no dll_core)."""
    core = None
    if ".include circuits/dll_core.spice" in body:
        body = body.replace(".include circuits/dll_core.spice", ".include dll_core_full.spice")
        core = full_core(core_text)
    if ".include circuits/spine_loop.spice" in body:
        body = body.replace(".include circuits/spine_loop.spice", FULL_INCLUDES)
        body = body.replace(SEGMENT_PLANT, FULL_PLANT)
    if SEGMENT_LINES in body:
        body = body.replace(SEGMENT_LINES, FULL_LINES)
        for head, path in SEGMENT_HEADS.items():
            if body.count(head) != 1:
                raise SpineError("the deck's forward segment comes without the return and dummy heads it loads")
            body = body.replace(head, path)
    for mark in SEGMENT_MARKS:
        if mark in body:
            raise SpineError(f"the deck holds a spine part ({mark.strip()}) that the full spine does not replace")
    return body, core


def main():
    from cahdel import measure
    from cahdel.spice import ROOT, Corner, SimulationError, figures, own_cpu_minutes, prepare, require, run
    os.environ["CAHDEL_SPINE"] = "full"
    try:
        corner = Corner()
        deck = prepare(ROOT / "benches" / "twins.sp", corner, name="twins_full")
        text, cpu = run(deck)
        found = figures(text)
        require(found, TWINS_FIGURES, deck.name)
    except (SimulationError, SpineError, measure.MeasureError) as error:
        print(f"spine: {error}", file=sys.stderr)
        sys.exit(1)
    found = {name: found[name] for name in TWINS_FIGURES}
    found["twins_cpu_minutes"] = cpu / 60
    found["cpu_minutes"] = own_cpu_minutes()
    measure.print_figures(found)


if __name__ == "__main__":
    main()
