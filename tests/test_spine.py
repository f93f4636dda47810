from pathlib import Path

import pytest

from cahdel import spine
from cahdel.spice import ROOT, Corner, SimulationError, prepare
from cahdel.spine import FULL_PLANT, SEGMENT_LINES, SpineError, chosen, full_core, full_spine


def core_text():
    return (ROOT / "circuits" / "dll_core.spice").read_text()


def deck_body(name):
    return (ROOT / "benches" / name).read_text()


def test_full_core_swaps_the_plant_once():
    text = full_core(core_text())
    assert text.count(" vss spine_loop_full\n") == 1
    assert " vss spine_loop\n" not in text
    assert text.startswith("* Written by cahdel.spine")


@pytest.mark.parametrize("text", ["", ".subckt dll_core a vss\n.ends\n"])
def test_full_core_without_its_plant_fails(text):
    with pytest.raises(SpineError):
        full_core(text)


def test_full_core_with_two_plants_fails():
    text = core_text()
    line = next(line for line in text.splitlines() if line.endswith(" vss spine_loop"))
    with pytest.raises(SpineError):
        full_core(text + line + "\n")


def test_full_plant_keeps_the_segment_plant_ports():
    def ports(path, name):
        line = next(line for line in Path(path).read_text().splitlines() if line.startswith(f".subckt {name} "))
        return line.split()[2:]
    assert ports(ROOT / "circuits" / "spine_loop.spice", "spine_loop") == \
        ports(ROOT / "circuits" / "spine_loop_full.spice", "spine_loop_full")


@pytest.mark.parametrize("name", ["twins.sp", "latency.sp", "loop.sp", "loop_open.sp", "duty.sp", "gate.sp"])
def test_decks_with_dll_core_take_the_full_core(name):
    body, core = full_spine(deck_body(name), core_text())
    assert ".include dll_core_full.spice" in body
    assert ".include circuits/spine_loop_full.spice" in body
    assert core.count(FULL_PLANT) == 1


def test_settling_deck_places_the_full_plant():
    body, core = full_spine(deck_body("loop_settle.sp"), core_text())
    assert core is None
    assert body.count(FULL_PLANT) == 1 and " spine_loop\n" not in body


def test_ripple_deck_takes_the_full_spine_for_its_segment():
    body = deck_body("ripple.sp")
    assert body.count(SEGMENT_LINES) == 1
    swapped, core = full_spine(body, core_text())
    assert core is None
    assert "xspine fine_out leaf_far leaf_far_b vdd vdd_sink 0 spine" in swapped
    assert "xret leaf_far ret_b vdd 0 return_path" in swapped
    assert "xdum refr dum_b vdd 0 return_path" in swapped
    assert "repeater size=2 taper=8" not in swapped


def test_segment_without_its_heads_fails():
    body = deck_body("ripple.sp")
    head = next(iter(spine.SEGMENT_HEADS))
    with pytest.raises(SpineError):
        full_spine(body.replace(head, "* head removed"), core_text())


@pytest.mark.parametrize("name", ["drift.sp", "noise.sp"])
def test_forward_path_decks_take_the_full_spine_for_their_segment(name):
    swapped, _ = full_spine(deck_body(name), core_text())
    assert "xspine fine_out leaf_far leaf_far_b vdd vdd_sink 0 spine" in swapped


@pytest.mark.parametrize("name", ["line.sp", "tapmux.sp", "powerup.sp", "fine.sp"])
def test_decks_that_load_the_line_with_the_first_repeater_stay(name):
    body = deck_body(name)
    assert full_spine(body, core_text()) == (body, None)


@pytest.mark.parametrize("name", ["blocks/spine.sp", "blocks/rx.sp"])
def test_decks_with_a_leaf_or_return_of_their_own_fail(name):
    with pytest.raises(SpineError):
        full_spine(deck_body(name), core_text())


def test_spine_choice_from_the_environment():
    assert chosen({}) == "segment"
    assert chosen({"CAHDEL_SPINE": "full"}) == "full"
    with pytest.raises(SpineError):
        chosen({"CAHDEL_SPINE": "fulll"})


def signoff_environment(folder, **more):
    header = folder / "header.spice"
    header.write_text("* tt\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25", **more}


def test_prepare_swaps_the_plant_only_when_chosen(tmp_path):
    segment = prepare(ROOT / "benches" / "twins.sp", Corner(signoff_environment(tmp_path)), name="a")
    assert ".include circuits/dll_core.spice" in segment.read_text()
    assert not (tmp_path / "dll_core_full.spice").exists()
    full = Corner(signoff_environment(tmp_path, CAHDEL_SPINE="full"))
    deck = prepare(ROOT / "benches" / "twins.sp", full, name="b")
    assert ".include dll_core_full.spice" in deck.read_text()
    assert (tmp_path / "dll_core_full.spice").read_text().count(FULL_PLANT) == 1


def test_prepare_of_a_deck_it_cannot_swap_fails(tmp_path):
    full = Corner(signoff_environment(tmp_path, CAHDEL_SPINE="full"))
    with pytest.raises(SimulationError):
        prepare(ROOT / "benches" / "blocks" / "spine.sp", full)


def test_corner_with_an_unknown_spine_fails(tmp_path):
    with pytest.raises(SimulationError):
        Corner(signoff_environment(tmp_path, CAHDEL_SPINE="two"))


# LEAVES

from cahdel.leaves import leaf_skew_ps  # noqa: E402
from cahdel.measure import MeasureError  # noqa: E402


@pytest.mark.parametrize("far, far_b", [(3.1000, 3.1021), (3.1021, 3.1000)])
def test_leaf_skew_is_the_gap_in_either_order(far, far_b):
    assert leaf_skew_ps(far, far_b) == pytest.approx(2.1)


def test_leaf_skew_of_equal_edges_is_zero():
    assert leaf_skew_ps(2.5, 2.5) == 0


@pytest.mark.parametrize("far_b", [3.1 + 0.625, 3.1 - 1.25, float("nan")])
def test_leaf_skew_of_edges_from_different_launches_fails(far_b):
    with pytest.raises(MeasureError):
        leaf_skew_ps(3.1, far_b)
