import numpy as np
import pytest

from cahdel.duty import SEGMENTS, reference_points, segment_skews, skew_shift
from cahdel.measure import MeasureError
from cahdel.spice import SimulationError

VDD = 1.8
PERIOD = 1250e-12
EDGE = 20e-12
START = 250e-12
FORWARD = 2


def clock(t, rises, highs):
    """0/VDD clock with linear edges, rising at `rises` and high for `highs` at mid-rail."""
    level = np.zeros_like(t)
    for rise, high in zip(rises, highs):
        up = np.clip((t - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((t - rise - high) / EDGE + 0.5, 0, 1)
        level += VDD * (up - down)
    return level


def per_cycle(segments, values):
    return np.array([value for (_, cycles), value in zip(segments, values) for _ in range(cycles)]
                    + [values[-1]])


def per_pair(segments, values):
    """A pair follows the duty of the cycle before its reference edge."""
    cycles = per_cycle(segments, values)
    return np.concatenate([cycles[:1], cycles[:-1]])


def wave(segments=SEGMENTS, leaf_ps=(20.0, 23.0, 18.0), detector_ps=(-5.0, -4.0, -6.0),
         leaf_duty=0.45, ref_duty=None, dummy_ps=300.0, load_falls=()):
    """ref_in at each segment's duty, and from pair FORWARD on the leaf edge and fbk edge of each
    pair, off ref_in and refd by its segment's leaf error and detector phase."""
    duties = per_cycle(segments, [duty for duty, _ in segments] if ref_duty is None else ref_duty)
    count = duties.size
    rises = START + np.arange(count) * PERIOD
    t = np.arange(0, (count + 1.5) * PERIOD, 1e-12)
    leaf_error = per_pair(segments, leaf_ps) * 1e-12
    detector = per_pair(segments, detector_ps) * 1e-12
    leaf = rises[FORWARD:] + leaf_error[FORWARD:]
    refd = rises + dummy_ps * 1e-12
    fbk = refd[FORWARD:] + detector[FORWARD:]
    return {
        "time": t,
        "v(ref_in)": clock(t, rises, duties / 100 * PERIOD),
        "v(leaf_far)": clock(t, leaf, np.full(leaf.size, leaf_duty * PERIOD)),
        "v(xcore.refd)": clock(t, refd, np.full(count, 0.5 * PERIOD)),
        "v(xcore.fbk)": clock(t, fbk, np.full(fbk.size, 0.5 * PERIOD)),
        "v(xcore.load)": clock(t, np.array(load_falls) - 2 * PERIOD, np.full(len(load_falls), 2 * PERIOD)),
    }


# SEGMENT SKEWS

def test_segment_skews_known_answer():
    results = segment_skews(wave(), VDD, SEGMENTS)
    assert [r["skew_ps"] for r in results] == pytest.approx([25.0, 27.0, 24.0], abs=0.5)
    assert [r["leaf_ps"] for r in results] == pytest.approx([20.0, 23.0, 18.0], abs=0.5)
    assert [r["detector_ps"] for r in results] == pytest.approx([-5.0, -4.0, -6.0], abs=0.5)
    assert [r["ref_duty_pct"] for r in results] == pytest.approx([50.0, 48.0, 52.0], abs=0.1)


def test_segment_skews_follow_the_sign_of_the_detector():
    results = segment_skews(wave(detector_ps=(5.0, 4.0, 6.0)), VDD, SEGMENTS)
    assert [r["skew_ps"] for r in results] == pytest.approx([15.0, 19.0, 12.0], abs=0.5)


def test_segment_skews_read_each_segment_after_its_change():
    # Edges just after each change carry the old values, as the forward delay holds them back
    leaf = (20.0, 23.0, 18.0)
    signals = wave(leaf_ps=leaf)
    (_, base), (_, second), (_, third) = SEGMENTS
    shifted = wave(segments=[(50.0, base + FORWARD + 1), (48.0, second), (52.0, third - FORWARD - 1)],
                   leaf_ps=leaf, ref_duty=(50.0, 48.0, 52.0))
    for name in ("v(leaf_far)", "v(xcore.fbk)"):
        signals[name] = shifted[name][:signals["time"].size]
    results = segment_skews(signals, VDD, SEGMENTS)
    assert [r["leaf_ps"] for r in results] == pytest.approx([20.0, 23.0, 18.0], abs=0.5)


def test_segment_skews_take_rising_edges_only():
    # A 40 % leaf moves its falling edges by 60 ps against 45 % and must leave the skew alone
    results = segment_skews(wave(leaf_duty=0.40), VDD, SEGMENTS)
    assert [r["skew_ps"] for r in results] == pytest.approx([25.0, 27.0, 24.0], abs=0.5)
    assert results[1]["leaf_duty_pct"] == pytest.approx(40.0, abs=0.2)


@pytest.mark.parametrize("fall_cycles, polluted, counts", [(4.4, (4, 5), [2, 2, 2]), (5.4, (5,), [3, 2, 2])])
def test_segment_skews_leave_out_the_edges_around_load(fall_cycles, polluted, counts):
    # The 50 % part is read on pairs 2 to 5. Pairs 4 and 5 lie 0.4 periods before and 0.6 after
    # the first fall, and pair 5 0.4 before the second; the polluted ones carry 100 ps more.
    signals = wave()
    spoiled = wave(leaf_ps=(120.0, 123.0, 118.0))
    t = signals["time"]
    for index in polluted:
        window = (t > START + (index - 0.5) * PERIOD) & (t < START + (index + 0.5) * PERIOD)
        signals["v(leaf_far)"][window] = spoiled["v(leaf_far)"][window]
    assert segment_skews(signals, VDD, SEGMENTS)[0]["leaf_ps"] > 40.0
    signals["v(xcore.load)"] = wave(load_falls=[START + fall_cycles * PERIOD])["v(xcore.load)"]
    results = segment_skews(signals, VDD, SEGMENTS)
    assert [r["leaf_ps"] for r in results] == pytest.approx([20.0, 23.0, 18.0], abs=0.5)
    assert [r["pairs_count"] for r in results] == counts


def test_segment_skews_fail_when_load_leaves_too_few_pairs():
    # The 48 % part has two pairs, 10 and 11, and a fall at 10.4 cycles takes both
    signals = wave(load_falls=[START + 10.4 * PERIOD])
    with pytest.raises(SimulationError):
        segment_skews(signals, VDD, SEGMENTS)


def test_segment_skews_check_the_reference_duty():
    with pytest.raises(SimulationError):
        segment_skews(wave(ref_duty=(50.0, 52.0, 48.0)), VDD, SEGMENTS)


def test_segment_skews_fail_without_a_signal():
    signals = wave()
    del signals["v(xcore.fbk)"]
    with pytest.raises(SimulationError):
        segment_skews(signals, VDD, SEGMENTS)


def test_segment_skews_fail_on_a_short_run():
    short = [(50.0, 9), (48.0, 7), (52.0, 2)]
    with pytest.raises(SimulationError):
        segment_skews(wave(segments=short), VDD, short)


def test_segment_skews_fail_on_a_flat_leaf():
    signals = wave()
    signals["v(leaf_far)"] = np.zeros_like(signals["time"])
    with pytest.raises(MeasureError):
        segment_skews(signals, VDD, SEGMENTS)


# REFERENCE

def test_reference_points_known_answer():
    text, stop_ps = reference_points([(50.0, 1), (48.0, 1)], 1.8, period_ps=1000.0, edge_ps=100.0,
                                     start_ps=200.0)
    points = [tuple(float(x.rstrip("p")) for x in line.split()[1:]) for line in text.splitlines()]
    assert points[:5] == [(0.0, 0.0), (200.0, 0.0), (300.0, 1.8), (700.0, 1.8), (800.0, 0.0)]
    # the second cycle falls 480 ps after its rise starts, so its mid-rail high time is 480 ps
    assert points[5:9] == [(1200.0, 0.0), (1300.0, 1.8), (1680.0, 1.8), (1780.0, 0.0)]
    # the last duty runs one more cycle
    assert points[-2:] == [(2680.0, 1.8), (2780.0, 0.0)]
    assert stop_ps == pytest.approx(3200.0)


def test_reference_points_refuse_a_duty_without_a_flat_top():
    with pytest.raises(SimulationError):
        reference_points([(5.0, 3)], 1.8)
    with pytest.raises(SimulationError):
        reference_points([], 1.8)


# SKEW SHIFT

def test_skew_shift_takes_the_larger_change_in_both_orders():
    first, shifts = skew_shift({50.0: 1.0, 48.0: 4.0, 52.0: -0.5})
    second, _ = skew_shift({50.0: 1.0, 48.0: -0.5, 52.0: 4.0})
    assert first == pytest.approx(3.0)
    assert second == pytest.approx(3.0)
    assert shifts == {48.0: pytest.approx(3.0), 52.0: pytest.approx(-1.5)}


def test_skew_shift_counts_a_negative_change():
    worst, _ = skew_shift({50.0: 0.0, 48.0: -2.5, 52.0: 1.0})
    assert worst == pytest.approx(2.5)


def test_skew_shift_fails_on_a_missing_duty():
    with pytest.raises(SimulationError):
        skew_shift({50.0: 1.0, 48.0: 2.0})
    with pytest.raises(SimulationError):
        skew_shift({48.0: 1.0, 52.0: 2.0})


def test_skew_shift_fails_on_a_non_finite_skew():
    with pytest.raises(SimulationError):
        skew_shift({50.0: 1.0, 48.0: float("nan"), 52.0: 2.0})
