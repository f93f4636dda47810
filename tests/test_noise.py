import math
from pathlib import Path

import numpy as np
import pytest

from cahdel import measure, noise
from cahdel.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PS = 1e-12
PERIOD = 1250 * PS
WHITE = 4e-24                   # A^2/Hz in the spectrum case
CORNER_HZ = 1e6                 # its flicker corner
CASE_CAP = 3e-15                # and its node, 50 uS in parallel with 3 fF


def spectrum_case(name="noise_spectrum.txt"):
    return measure.read_wrdata(CASES / name)


# NOISE POWER

def test_white_band():
    f = np.logspace(4, 11, 36)
    power = noise.band_power(f, np.full(f.size, WHITE), 1e6, 1e9)
    assert power == pytest.approx(WHITE * (1e9 - 1e6), rel=1e-9)


def test_flicker_band():
    f = np.logspace(4, 11, 36)
    power = noise.band_power(f, 1e-16 / f, 1e4, 1e8)
    assert power == pytest.approx(1e-16 * math.log(1e4), rel=1e-9)


def test_band_between_points():
    # The band ends fall between sweep points, where the power law is interpolated.
    f = np.logspace(4, 11, 36)
    density = WHITE * (1 + CORNER_HZ / f)
    low, high = 3.3e5, 7.7e9
    expected = WHITE * ((high - low) + CORNER_HZ * math.log(high / low))
    assert noise.band_power(f, density, low, high) == pytest.approx(expected, rel=1e-9)


def test_spectrum_case():
    table = spectrum_case()
    density = table["inoise_spectrum"] ** 2
    expected = WHITE * ((1e9 - 1e4) + CORNER_HZ * math.log(1e9 / 1e4))
    assert noise.band_power(table["frequency"], density, 1e4, 1e9) == pytest.approx(expected, rel=1e-6)


def test_garbled_spectrum_case():
    with pytest.raises(MeasureError):
        spectrum_case("noise_spectrum_garbled.txt")


@pytest.mark.parametrize("low, high", [(1e3, 1e9), (1e6, 1e12), (1e9, 1e6)])
def test_band_outside_sweep(low, high):
    f = np.logspace(4, 11, 36)
    with pytest.raises(MeasureError):
        noise.band_power(f, np.full(f.size, WHITE), low, high)


def test_bad_spectra():
    f = np.logspace(4, 11, 36)
    with pytest.raises(MeasureError):
        noise.band_power(f[::-1], np.full(f.size, WHITE), 1e5, 1e9)
    density = np.full(f.size, WHITE)
    density[5] = -WHITE
    with pytest.raises(MeasureError):
        noise.band_power(f, density, 1e5, 1e9)
    density[5] = np.nan
    with pytest.raises(MeasureError):
        noise.band_power(f, density, 1e5, 1e9)


def test_capacitance_from_case():
    table = spectrum_case()
    found = noise.capacitance(table["frequency"], table["inoise_spectrum"], table["onoise_spectrum"])
    assert found == pytest.approx(CASE_CAP, rel=1e-6)


def test_capacitance_needs_its_points():
    f = np.logspace(4, 8, 21)
    with pytest.raises(MeasureError):
        noise.capacitance(f, np.ones(f.size), np.ones(f.size))


# ONE NODE

def test_white_jitter():
    # s * window * sqrt(S / (2 window)) = s * sqrt(S * window / 2)
    f = np.logspace(4, 11, 36)
    sensitivity = 7e3               # 7 ps/fC in s/C
    window = 60 * PS
    expected = sensitivity * math.sqrt(WHITE * window / 2) * math.sqrt(1 - 2 * window * 1e4)
    found = noise.stage_jitter(sensitivity, window, f, np.full(f.size, WHITE))
    assert found == pytest.approx(expected, rel=1e-9)
    assert noise.stage_jitter(-sensitivity, window, f, np.full(f.size, WHITE)) == pytest.approx(found)


def test_jitter_needs_a_window():
    f = np.logspace(4, 11, 36)
    with pytest.raises(MeasureError):
        noise.stage_jitter(7e3, 0.0, f, np.full(f.size, WHITE))


def triangle(length, count):
    """Sensitivity falling linearly from 1 at the crossing to 0 at +-length, sampled inside."""
    offsets = np.linspace(-length, length, 2 * count + 1)[1:-1]
    return offsets, 1 - np.abs(offsets) / length


def test_window_of_triangle():
    offsets, values = triangle(100 * PS, 20)
    assert noise.sensitivity_window(offsets, values) == pytest.approx(2 / 3 * 100 * PS, rel=0.01)


def test_window_of_plateau():
    offsets = np.arange(-10, 11) * 5 * PS
    values = np.where(np.abs(offsets) <= 30 * PS, 2.0, 0.0)
    # 65 ps of plateau, with the trapezoid's half step of ramp at each end
    assert noise.sensitivity_window(offsets, values) == pytest.approx(65 * PS, rel=1e-9)


def test_window_ignores_sign_and_order():
    offsets, values = triangle(100 * PS, 4)
    reference = noise.sensitivity_window(offsets, values)
    order = np.array([3, 0, 6, 1, 5, 2, 4])
    assert noise.sensitivity_window(offsets[order], -values[order]) == pytest.approx(reference)


def test_window_needs_the_crossing():
    offsets = np.array([-40, -20, 20, 40]) * PS
    with pytest.raises(MeasureError):
        noise.sensitivity_window(offsets, np.ones(4))
    with pytest.raises(MeasureError):
        noise.sensitivity_window(np.array([-20, 0, 0, 20]) * PS, np.ones(4))
    with pytest.raises(MeasureError):
        noise.sensitivity_window(np.array([-20, 0, 20]) * PS, np.array([1.0, np.nan, 1.0]))


# SUM OVER THE PATH

def test_combine_weights_in_quadrature():
    rows = [("cell", 40, 0.1), ("mux", 1, 0.3)]
    assert noise.combine(rows) == pytest.approx(0.7)


def test_combine_refuses_bad_rows():
    for row in (("a", 0, 0.1), ("a", 1, -0.1), ("a", 1, math.nan)):
        with pytest.raises(MeasureError):
            noise.combine([row])


def test_largest_in_either_order():
    rows = [("cell", 40, 0.1), ("mux", 1, 0.7), ("rx", 1, 0.2)]
    for order in (rows, rows[::-1]):
        assert [name for name, _, _ in noise.largest(order, 2)] == ["mux", "cell"]


# CROSSINGS

def ramp(t, at, rising, edge=40 * PS):
    up = VDD * np.clip((t - at) / edge + 0.5, 0, 1)
    return up if rising else VDD - up


def pulses(t, rises, high=PERIOD / 2):
    return sum(ramp(t, rise, True) - ramp(t, rise + high, True) for rise in rises)


def test_edge_train_by_reference_edge():
    t = np.arange(0, 10e-9, 2 * PS)
    rises = 0.5e-9 + PERIOD * np.arange(7)
    train = noise.edge_train(t, pulses(t, rises), "rise", VDD / 2, rises[3], 3, PERIOD, 9)
    assert np.allclose(train[:7], rises, atol=0.01 * PS)
    assert np.all(np.isnan(train[7:]))


def test_edge_train_refuses_an_added_edge():
    t = np.arange(0, 10e-9, 2 * PS)
    rises = np.sort(np.concatenate([0.5e-9 + PERIOD * np.arange(7), [0.5e-9 + 3 * PERIOD + 300 * PS]]))
    with pytest.raises(MeasureError):
        noise.edge_train(t, pulses(t, rises, high=150 * PS), "rise", VDD / 2, 0.5e-9, 0, PERIOD, 9)


def chain(rising_first=True):
    path = [noise.Stage("a", "source", rising_first), noise.Stage("b", "rx", not rising_first),
            noise.Stage("c", "rx", rising_first)]
    t = np.arange(0, 3e-9, 1 * PS)
    crossings = [1.0e-9, 1.05e-9, 1.12e-9]
    wave = {"time": t, "v(a)": ramp(t, crossings[0], True), "v(b)": ramp(t, crossings[1], False),
            "v(c)": ramp(t, crossings[2], True)}
    return path, wave, crossings


def test_follow_edge():
    path, wave, crossings = chain()
    times = noise.follow_edge(wave, path, 0.99e-9, VDD, PERIOD)
    assert np.allclose(times, crossings, atol=0.01 * PS)


def test_follow_edge_refuses_a_wrong_direction():
    path, wave, _ = chain()
    path[1].rising = True
    with pytest.raises(MeasureError):
        noise.follow_edge(wave, path, 0.99e-9, VDD, PERIOD)


def test_follow_edge_needs_every_node():
    path, wave, _ = chain()
    del wave["v(b)"]
    with pytest.raises(MeasureError):
        noise.follow_edge(wave, path, 0.99e-9, VDD, PERIOD)


def test_intervals():
    found = noise.intervals([0.0, 10.0, 30.0, 60.0])
    assert np.isnan(found[0])
    assert np.allclose(found[1:], [30.0, 50.0, 60.0])
    # a node that crosses just before its driver
    assert np.allclose(noise.intervals([0.0, 10.0, 9.0, 30.0])[1:], [9.0, 20.0, 42.0])
    with pytest.raises(MeasureError):
        noise.intervals([0.0, 30.0, 10.0])
    with pytest.raises(MeasureError):
        noise.intervals([0.0, np.nan, 10.0])


# LOCK CODE

def line_edges(step=80 * PS, forward=1300 * PS, taps=64, stop=None):
    """Reference, leaf and tap rises of an empty line at coarse 0, taps `step` apart."""
    reference = 0.2e-9 + PERIOD * np.arange(5)
    leaf = reference + forward
    tap0 = 300 * PS
    rises = [reference + tap0 + k * step for k in range(taps)]
    if stop is not None:
        rises = [edges[edges < stop] for edges in rises]
    return reference, leaf, rises


def test_edge_delays():
    reference, leaf, rises = line_edges(stop=4e-9)
    forward, taps = noise.edge_delays(reference, leaf, rises, 1)
    assert forward == pytest.approx(1300 * PS)
    reached = taps[np.isfinite(taps)]
    assert reached[0] == pytest.approx(reference[1] + 300 * PS)
    assert np.allclose(np.diff(reached), 80 * PS)
    # tap k reaches 4 ns on edge 1 for k up to (4 - 1.45 - 0.3) / 0.08
    assert reached.size == 29


def test_edge_delays_refuse_a_missing_edge():
    reference, leaf, rises = line_edges()
    with pytest.raises(MeasureError):
        noise.edge_delays(reference, leaf[:1], rises, 1)
    with pytest.raises(MeasureError):
        noise.edge_delays(reference, np.sort(np.append(leaf, leaf[0] + 300 * PS)), rises, 1)
    with pytest.raises(MeasureError):
        noise.edge_delays(reference, np.delete(leaf, 1), rises, 1)
    with pytest.raises(MeasureError):
        noise.edge_delays(reference, leaf, [np.array([])] + rises[1:], 1)


def test_lock_coarse():
    # 1300 ps at coarse 0 and 80 ps a tap reach 2 periods (2500 ps) at code 15
    reference, leaf, rises = line_edges()
    forward, taps = noise.edge_delays(reference, leaf, rises, 1)
    code, delay = noise.lock_coarse(forward, taps, PERIOD, 2)
    assert code == 15 and delay == pytest.approx(2500 * PS)
    # twice the step puts codes 7 and 8 at 2430 and 2590 ps
    forward, taps = noise.edge_delays(*line_edges(step=160 * PS, forward=1310 * PS), 1)
    assert noise.lock_coarse(forward, taps, PERIOD, 2)[0] == 7


def test_lock_coarse_takes_the_nearer_code():
    for forward, expected in ((1270 * PS, 15), (1250 * PS, 16), (1290 * PS, 15), (1235 * PS, 16)):
        taps = 0.5e-9 + np.arange(64) * 80 * PS
        assert noise.lock_coarse(forward, taps, PERIOD, 2)[0] == expected, forward


def test_lock_coarse_starts_at_min_coarse():
    # the sweep from code 0 stops at one period, and from code 2 at two
    taps = np.arange(64) * 80 * PS
    assert noise.lock_coarse(1100 * PS, taps, PERIOD, 0)[0] == 2
    assert noise.lock_coarse(1200 * PS, taps, PERIOD, 2)[0] == 16


def test_lock_coarse_refuses_bad_taps():
    taps = np.arange(64) * 80 * PS
    with pytest.raises(MeasureError):
        noise.lock_coarse(1300 * PS, np.where(np.arange(64) < 10, taps, np.nan), PERIOD, 2)
    garbled = taps.copy()
    garbled[5] = taps[3]
    with pytest.raises(MeasureError):
        noise.lock_coarse(1300 * PS, garbled, PERIOD, 2)
    with pytest.raises(MeasureError):
        noise.lock_coarse(-1300 * PS, taps, PERIOD, 2)


# KICKS

def test_schedule_keeps_kicks_apart():
    kicks = [noise.Kick(index, 0.0, 0) for index in (1, 2, 3, 4, 5, 9, 20, 21)]
    references = noise.schedule(kicks, 3, spacing=4, per_reference=2)
    assert references[0] == 3
    edges = {}
    for kick in kicks:
        assert kick.edge not in references and kick.edge > 3
        edges.setdefault(kick.edge, []).append(kick.index)
    for indices in edges.values():
        assert all(abs(a - b) >= 4 for a in indices for b in indices if a != b)
    assert references[-1] == max(edges) + 1
    # two kicked edges between references
    assert references[1] - references[0] == 3


def test_plan_kicks():
    path = noise.forward_path(coarse=7)
    mid, tap = (next(index for index, stage in enumerate(path) if stage.node == node)
                for node in ("xline.xcell3.mid", "tap5"))
    kicks = noise.plan_kicks(path, np.full(len(path), 100.0), [mid, tap])
    weighted = [index for index, stage in enumerate(path) if stage.weight > 0]
    at_crossing = [(kick.index, kick.size) for kick in kicks if kick.offset_ps == 0]
    assert sorted(index for index, size in at_crossing if size == 0) == weighted
    doubled = {index for index, size in at_crossing if size == 1}
    assert set(weighted[::2]) | {mid, tap} == doubled
    scan = sorted(kick.offset_ps for kick in kicks if kick.index == tap and kick.offset_ps != 0)
    assert scan == pytest.approx([100 * fraction for fraction in sorted(noise.SCAN_OFFSETS)])


def shifted_trains(shift, upstream=0.0, edge=6):
    """Crossings of a four-entry path and leaf_far with `shift` added from entry 2 on at `edge`,
    and `upstream` added to every entry at that edge."""
    names = ["n0", "n1", "n2", "n3", "n4", "leaf_far"]
    base = np.arange(10) * PERIOD
    trains = {name: base + k * 40 * PS for k, name in enumerate(names)}
    for k, name in enumerate(names):
        trains[name] = trains[name].copy()
        trains[name][edge] += upstream + (shift if k >= 2 else 0.0)
    path = [noise.Stage(name, "rx", True, 1) for name in names[:-1]]
    return trains, path


def test_segment_shift_sign():
    trains, path = shifted_trains(-100e-15, upstream=300e-15)
    kick = noise.Kick(2, 0.0, 0)
    kick.edge = 6
    shifts = noise.segment_shifts(trains, path, [kick], [3, 9], after=2)
    assert shifts[0] == pytest.approx(-100e-15, abs=1e-19)


def test_segment_shift_follows_a_drift():
    trains, path = shifted_trains(50e-15)
    trains["leaf_far"] = trains["leaf_far"] + np.arange(10) * 1e-15
    kick = noise.Kick(2, 0.0, 0)
    kick.edge = 6
    shifts = noise.segment_shifts(trains, path, [kick], [3, 9], after=2)
    assert shifts[0] == pytest.approx(50e-15, abs=1e-19)


def test_segment_shift_needs_its_edge():
    trains, path = shifted_trains(50e-15)
    trains["n3"][6] = np.nan
    kick = noise.Kick(2, 0.0, 0)
    kick.edge = 6
    with pytest.raises(MeasureError):
        noise.segment_shifts(trains, path, [kick], [3, 9], after=1)


def test_reference_floor():
    trains, path = shifted_trains(0.0)
    trains["n3"][5] += 2e-15
    assert noise.reference_floor(trains, path, [3, 5, 9], after=1) == pytest.approx(2e-15, abs=1e-19)
    with pytest.raises(MeasureError):
        noise.reference_floor(trains, path, [3, 9], after=1)


def test_kick_sources_carry_their_charge():
    path = [noise.Stage("ref_in", "source", True), noise.Stage("tap3", "coarse_line", True, 1)]
    kick = noise.Kick(1, 10.0, 0)
    kick.edge = 5
    kick.charge = 0.02e-15
    line = noise.kick_sources(path, [kick], [0.0, 1e-9], 3, PERIOD)
    assert line.startswith("bkick1 0 tap3 i = ")
    peak = float(line.split("= ")[1].split("*")[0])
    centre = float(line.split("time-")[1].split("p")[0]) * PS
    assert peak * noise.KICK_WIDTH_PS * PS * math.sqrt(math.pi) == pytest.approx(0.02e-15, rel=1e-5)
    assert centre == pytest.approx(1e-9 + 2 * PERIOD + 10 * PS, abs=0.001 * PS)


# PATH

def test_forward_path():
    path = noise.forward_path(coarse=40, mid_cell=20, tap_cell=30)
    assert path[0].node == "ref_in" and path[-1].members[-1] == "leaf_far"
    nodes = [stage.node for stage in path]
    assert nodes.index("xmux.group5") == nodes.index("xmux.tapd40") + 1
    # Every inverter turns the edge over, and the pass gates and the wire do not.
    for before, after in zip(path, path[1:]):
        passed = after.node in ("xmux.group5", "xmux.merge")
        assert (before.rising == after.rising) == passed, after.node
    weights = sum(stage.weight for stage in path if stage.block == "coarse_line")
    assert weights == 2 * 40 + 2


def test_forward_path_limits():
    with pytest.raises(ValueError):
        noise.forward_path(coarse=64)
    with pytest.raises(ValueError):
        noise.forward_path(coarse=40, mid_cell=20, tap_cell=41)
    with pytest.raises(ValueError):
        noise.forward_path(coarse=40, mid_cell=0, tap_cell=20)
    with pytest.raises(ValueError):
        noise.forward_path(coarse=0)


def test_forward_path_samples_the_middle_cells():
    path = noise.forward_path(coarse=7)
    weighted = {stage.node: stage.weight for stage in path if stage.block == "coarse_line" and stage.weight > 1}
    assert weighted == {"xline.xcell3.mid": 7, "tap5": 7}
    nodes = [stage.node for stage in path]
    assert nodes.index("tap5") - nodes.index("xline.xcell3.mid") == noise.SEGMENT_AFTER + 2
    assert noise.sampled_cells(14) == (6, 8)
    assert noise.sampled_cells(2) == (1, 2)
    assert noise.sampled_cells(1) == (1, 1)


def test_selects_and_enables():
    assert noise.selects(40) == [("xmux.pos5_7", 1), ("xmux.posb5_7", 0), ("xmux.grp5", 1), ("xmux.grpb5", 0)]
    assert noise.selects(17)[0] == ("xmux.pos2_1", 1)
    levels = dict(noise.enables(8))
    assert sum(levels[f"xfine.fa{bit}_en"] for bit in range(8)) == 4
    assert sum(levels[f"xfine.fb{bit}_en"] for bit in range(8)) == 4
    assert sum(dict(noise.enables(7)).values()) == 9


def test_held_states():
    found = dict(noise.states(40, 8))
    assert found["xgate.qb"] == 0
    assert found["xmux.grp5"] == 1 and found["xmux.grpb5"] == 0
    held = noise.held_nodes(noise.forward_path(coarse=40, mid_cell=20, tap_cell=30), 40, 8)
    assert "leaf_far" in held and "xspine_wire.n5" in held and "xgate.qb" in held
    assert len(held) == len(set(held))
