import numpy as np
import pytest

from cahdel import measure, tapmux

VDD = 1.8
PS = 1e-12
PERIOD = 1250 * PS
EDGE = 50 * PS
DT = 2.5 * PS
SEQUENCE = (("start", 40), ("step", 39), ("step", 40), ("step", 41), ("step", 40),
            ("gated", 15), ("step", 16), ("step", 15))


def train(t, pulses):
    """0/VDD pulses given as (50 % rise, high time), with linear edges of EDGE."""
    level = np.zeros_like(t)
    for rise, high in pulses:
        up = np.clip((t - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((t - rise - high) / EDGE + 0.5, 0, 1)
        level += VDD * (up - down)
    return level


def switch(t, at, rise):
    """One linear edge through VDD / 2 at `at`."""
    up = VDD * np.clip((t - at) / EDGE + 0.5, 0, 1)
    return up if rise else VDD - up


def edges(first, count):
    return first + PERIOD * np.arange(count)


# PLACEMENT

def test_place_runs_odd_rows_in_reverse():
    assert [tapmux.place(code) for code in (0, 7, 8, 15, 16, 39, 40, 41, 63)] == [
        (0, 0), (0, 7), (1, 7), (1, 0), (2, 0), (4, 7), (5, 7), (5, 6), (7, 0)]


@pytest.mark.parametrize("code", [-1, 64])
def test_place_refuses_a_code_out_of_range(code):
    with pytest.raises(ValueError, match=f"coarse code {code} out of range"):
        tapmux.place(code)


def test_step_kind_names_the_level_and_direction():
    assert tapmux.step_kind(40, 39) == ("group down at position 7", "group")
    assert tapmux.step_kind(39, 40) == ("group up at position 7", "group")
    assert tapmux.step_kind(15, 16) == ("group up at position 0", "group")
    assert tapmux.step_kind(40, 41) == ("position up", "position")
    assert tapmux.step_kind(41, 40) == ("position down", "position")


def test_step_kind_refuses_a_jump_or_a_code_out_of_range():
    with pytest.raises(ValueError, match="40 to 42 is not a single step"):
        tapmux.step_kind(40, 42)
    with pytest.raises(ValueError, match="not a single step"):
        tapmux.step_kind(40, 40)
    with pytest.raises(ValueError, match="coarse code 64 out of range"):
        tapmux.step_kind(64, 63)


# TIMELINE

def at(cycle, period=1250.0):
    return tapmux.REF_DELAY_PS + (cycle + tapmux.CODE_AT) * period


def test_timeline_event_times_at_800_mhz():
    timeline = tapmux.Timeline(1250.0, SEQUENCE, step_ps=120.0)
    times = [event["time"] for event in timeline.events]
    assert times == pytest.approx([0.0] + [at(cycle) for cycle in (10, 15, 20, 25, 31, 46, 51)])
    assert at(10) == 13637.5
    assert timeline.stop == at(58)
    gated = timeline.events[5]
    assert (gated["kind"], gated["old"], gated["new"]) == ("gated", 40, 15)
    assert (gated["gate"], gated["ungate"]) == (at(30), at(39))
    assert [event["kind"] for event in timeline.events[1:5]] == [
        "group down at position 7", "group up at position 7", "position up", "position down"]


def test_each_event_lasts_until_the_next_and_the_last_until_the_stop():
    timeline = tapmux.Timeline(1250.0, SEQUENCE, step_ps=120.0)
    events = timeline.events
    assert [event["until"] for event in events[:-1]] == [event["time"] for event in events[1:]]
    assert events[-1]["until"] == timeline.stop


def test_timeline_opens_at_the_first_line_on_rise():
    timeline = tapmux.Timeline(1250.0, SEQUENCE, step_ps=120.0)
    assert timeline.line_on == [(0.0, 0), (at(3), 1), (at(30), 0), (at(39), 1)]
    assert timeline.opened == next(time for time, level in timeline.line_on if level == 1)


def test_timeline_fills_the_line_for_longer_at_500_mhz():
    timeline = tapmux.Timeline(2000.0, (("start", 40), ("step", 41)), step_ps=120.0)
    assert timeline.events[1]["time"] == at(8, 2000.0)
    assert timeline.stop == at(15, 2000.0)


@pytest.mark.parametrize("sequence, message", [
    ((("start", 40), ("hold", 40)), "unknown action hold"),
    ((("start", 40), ("step", 41), ("start", 40)), "start must come first"),
    ((("start", 40), ("step", 42)), "40 to 42 is not a single step"),
])
def test_timeline_refuses_a_garbled_sequence(sequence, message):
    with pytest.raises(ValueError, match=message):
        tapmux.Timeline(1250.0, sequence)


def test_timeline_refuses_a_sequence_without_a_start():
    with pytest.raises(ValueError, match="start must come first"):
        tapmux.Timeline(1250.0, (("step", 41),))


@pytest.mark.parametrize("sequence", [(("start", 64),), (("start", 40), ("gated", -1))])
def test_timeline_refuses_a_code_out_of_range(sequence):
    with pytest.raises(ValueError, match="out of range"):
        tapmux.Timeline(1250.0, sequence)


# SOURCES

def test_pwl_adds_a_source_edge_at_each_change():
    points = [(0.0, 0), (100.0, 1), (200.0, 1), (300.0, 0)]
    assert tapmux.pwl(points, 1.8) == "pwl(0 0 1e-10 0 1.6e-10 1.8 3e-10 1.8 3.6e-10 0)"
    assert tapmux.pwl([(0.0, 1), (500.0, 0)], 1.8) == "pwl(0 1.8 5e-10 1.8 5.6e-10 0)"


def test_sources_drive_each_code_bit_p3_and_line_on():
    lines = tapmux.sources(tapmux.Timeline(1250.0, SEQUENCE, step_ps=120.0), 1.8).splitlines()
    by_name = {line.split()[0]: line for line in lines}
    assert by_name["vsel5"] == "vsel5 sel_src5 0 pwl(0 1.8 3.98875e-08 1.8 3.99475e-08 0)"
    assert by_name["vsel0"] == (
        "vsel0 sel_src0 0 pwl(0 0 1.36375e-08 0 1.36975e-08 1.8 1.98875e-08 1.8 1.99475e-08 0 "
        "2.61375e-08 0 2.61975e-08 1.8 3.23875e-08 1.8 3.24475e-08 0 3.98875e-08 0 3.99475e-08 1.8 "
        "5.86375e-08 1.8 5.86975e-08 0 6.48875e-08 0 6.49475e-08 1.8)")
    assert by_name["rsel3"] == "rsel3 sel_src3 sel3 300"
    assert by_name["vp3"].startswith(
        "vp3 p3_src 0 pwl(0 0 1.37625e-08 0 1.38225e-08 1.8 1.62625e-08 1.8 1.63225e-08 0 ")
    values = [float(number) for number in by_name["vp3"].split("pwl(")[1].rstrip(")").split()[1::2]]
    assert sum(1 for before, after in zip(values, values[1:]) if after > before) == 6
    assert by_name["vline_on"] == ("vline_on line_on_src 0 pwl(0 0 4.8875e-09 0 4.9475e-09 1.8 "
                                   "3.86375e-08 1.8 3.86975e-08 0 4.98875e-08 0 4.99475e-08 1.8)")
    assert by_name["vp2"] == "vp2 p2 0 0" and by_name["vp1"] == "vp1 p1 0 0"


# EDGE COUNT

RUNS = [edges(5e-9, 10), edges(30e-9, 10)]
LINE_DELAY = 3.3e-9
STOP = 50e-9


def outputs():
    return np.concatenate(RUNS) + LINE_DELAY


def test_segments_split_at_the_gate_and_skip_edges_before_the_opening():
    t = np.arange(0.0, 30e-9, DT)
    rises = np.concatenate([edges(1e-9, 4), edges(20e-9, 5)])
    runs = tapmux.segments(t, train(t, [(rise, 625 * PS) for rise in rises]), PERIOD, VDD, 2e-9)
    assert len(runs) == 2
    assert runs[0] == pytest.approx(rises[1:4], abs=1e-15)
    assert runs[1] == pytest.approx(rises[4:], abs=1e-15)


def test_segments_refuse_a_line_with_one_edge_after_the_opening():
    t = np.arange(0.0, 10e-9, DT)
    line_in = train(t, [(1e-9, 625 * PS), (3e-9, 625 * PS)])
    with pytest.raises(measure.MeasureError, match="fewer than two rising edges"):
        tapmux.segments(t, line_in, PERIOD, VDD, 2e-9)


def test_a_fixed_delay_adds_or_loses_no_edge():
    assert tapmux.edge_errors(RUNS, outputs(), PERIOD, STOP) == 0


def test_a_last_run_cut_by_the_stop_loses_no_edge():
    out = outputs()
    assert tapmux.edge_errors(RUNS, out[out < 44e-9], PERIOD, 44e-9) == 0


def test_a_delay_jump_of_one_period_loses_an_edge_and_adds_one_at_the_run_end():
    out = outputs()
    out[5:10] += PERIOD
    assert tapmux.edge_errors(RUNS, out, PERIOD, STOP) == 2


def test_the_last_edge_of_a_run_lost_is_one_error():
    assert tapmux.edge_errors(RUNS, np.delete(outputs(), 9), PERIOD, STOP) == 1


@pytest.mark.parametrize("change", ["lost in the first run", "lost in the last run",
                                    "added in the first run", "added in the last run"])
def test_one_edge_lost_or_added_inside_a_run_is_one_error(change):
    out = outputs()
    index = 4 if "first" in change else 14
    if "lost" in change:
        out = np.delete(out, index)
    else:
        out = np.insert(out, index + 1, out[index] + 0.3 * PERIOD)
    assert tapmux.edge_errors(RUNS, out, PERIOD, STOP) == 1


def test_a_run_without_output_edges_fails():
    with pytest.raises(measure.MeasureError, match="no output edge for the line run"):
        tapmux.edge_errors(RUNS, RUNS[0] + LINE_DELAY, PERIOD, STOP)


@pytest.mark.xfail(reason="output edges are windowed from the run's first input edge, so one "
                          "before the first run is not counted", strict=True)
def test_an_output_edge_before_the_run_fails():
    out = np.insert(outputs(), 0, RUNS[0][0] - 200 * PS)
    with pytest.raises(measure.MeasureError, match="precedes the line run"):
        tapmux.edge_errors(RUNS, out, PERIOD, STOP)


# PHASES

def phase_wave(pulses):
    t = np.arange(0.0, 17e-9, DT)
    return t, train(t, pulses)


@pytest.mark.parametrize("phase", ["high", "low"])
def test_phase_margin_is_the_normal_width_less_step_and_slack(phase):
    pulses = [[1e-9 + k * PERIOD, 640 * PS] for k in range(12)]
    if phase == "high":
        pulses[5][1] -= 80 * PS
    else:
        pulses[6][0] -= 80 * PS
        pulses[6][1] += 80 * PS
    margin, high_error, high, low = tapmux.phase_check(*phase_wave(pulses), 100 * PS, VDD, PERIOD)
    normal = 640 if phase == "high" else 610
    assert margin == pytest.approx((normal - 80 - (normal - 100 - 10)) * PS, abs=1e-15)
    assert high_error == pytest.approx(15 * PS, abs=1e-15)
    assert (high, low) == (pytest.approx(640 * PS, abs=1e-15), pytest.approx(610 * PS, abs=1e-15))


def test_phase_check_refuses_too_few_phases():
    pulses = [(1e-9 + k * PERIOD, 640 * PS) for k in range(3)]
    with pytest.raises(measure.MeasureError, match="too few output phases"):
        tapmux.phase_check(*phase_wave(pulses), 100 * PS, VDD, PERIOD)


def test_a_gated_gap_is_not_a_phase():
    pulses = [(1e-9 + k * PERIOD, 640 * PS) for k in (0, 1, 8, 9)]
    with pytest.raises(measure.MeasureError, match="too few output phases"):
        tapmux.phase_check(*phase_wave(pulses), 100 * PS, VDD, PERIOD)


# STEP TIMING

def step_wave(early, late, old_select, new_select, off, on, end=8e-9, first=1e-9, step=100 * PS):
    """Level trains with `late` one step after `early`. The old select's nfet gate falls and its
    pfet gate rises at the times `off`; the new one's nfet gate rises and pfet gate falls at `on`."""
    t = np.arange(0.0, end, DT)
    rises = edges(first, int((end - first) / PERIOD))
    wave = {"time": t,
            early: train(t, [(rise, 625 * PS) for rise in rises]),
            late: train(t, [(rise + step, 625 * PS) for rise in rises])}
    for (nfet, pfet), (nfet_at, pfet_at), rise in ((old_select, off, False), (new_select, on, True)):
        wave[nfet] = switch(t, nfet_at, rise)
        wave[pfet] = switch(t, pfet_at, not rise)
    return wave


def event(kind, level, old, new):
    return {"kind": kind, "level": level, "old": old, "new": new, "time": 3.5e-9, "until": 6e-9}


UP = [(event("position up", "position", 40, 41), "v(xmux.tapd40)", "v(xmux.tapd41)",
       ("v(xmux.pos5_7)", "v(xmux.posb5_7)"), ("v(xmux.pos5_6)", "v(xmux.posb5_6)")),
      (event("group up at position 7", "group", 39, 40), "v(xmux.groupbuf4)", "v(xmux.groupbuf5)",
       ("v(xmux.grp4)", "v(xmux.grpb4)"), ("v(xmux.grp5)", "v(xmux.grpb5)"))]
DOWN = [(event("position down", "position", 41, 40), "v(xmux.tapd40)", "v(xmux.tapd41)",
         ("v(xmux.pos5_6)", "v(xmux.posb5_6)"), ("v(xmux.pos5_7)", "v(xmux.posb5_7)")),
        (event("group down at position 7", "group", 40, 39), "v(xmux.groupbuf4)", "v(xmux.groupbuf5)",
         ("v(xmux.grp5)", "v(xmux.grpb5)"), ("v(xmux.grp4)", "v(xmux.grpb4)"))]
ORDERS = [(False, False), (True, False), (False, True), (True, True)]


def ordered(pair, swap):
    return pair[::-1] if swap else pair


@pytest.mark.parametrize("case", UP, ids=["position", "group"])
@pytest.mark.parametrize("swap_off, swap_on", ORDERS)
def test_step_up_timing(case, swap_off, swap_on):
    step_event, early, late, old_select, new_select = case
    off, on = ordered((4400 * PS, 4420 * PS), swap_off), ordered((4360 * PS, 4340 * PS), swap_on)
    wave = step_wave(early, late, old_select, new_select, off, on)
    assert tapmux.switch_times(wave["time"], wave, step_event, VDD, 8e-9) == (
        pytest.approx(4420 * PS, abs=1e-15), pytest.approx(4340 * PS, abs=1e-15))
    found = tapmux.step_timing(wave["time"], wave, step_event, VDD, 8e-9, 100 * PS)
    expected = {"off": 4420 - 4125, "on": 4340 - 4125, "start": 4240 + 23 + 30 - 4125,
                "end": 4735 - 30 - 4125, "margin": 4340 - (4240 + 23 + 30)}
    assert found == {key: pytest.approx(value * PS, abs=1e-15) for key, value in expected.items()}


@pytest.mark.parametrize("case", DOWN, ids=["position", "group"])
@pytest.mark.parametrize("swap_off, swap_on", ORDERS)
def test_step_down_timing(case, swap_off, swap_on):
    step_event, early, late, old_select, new_select = case
    off, on = ordered((4620 * PS, 4640 * PS), swap_off), ordered((4600 * PS, 4610 * PS), swap_on)
    wave = step_wave(early, late, old_select, new_select, off, on)
    assert tapmux.switch_times(wave["time"], wave, step_event, VDD, 8e-9) == (
        pytest.approx(4640 * PS, abs=1e-15), pytest.approx(4600 * PS, abs=1e-15))
    found = tapmux.step_timing(wave["time"], wave, step_event, VDD, 8e-9, 100 * PS)
    expected = {"off": 4640 - 4225, "on": 4600 - 4225, "start": 4240 + 30 - 4225,
                "end": 4735 - 23 - 30 - 4225, "margin": 4735 - 23 - 30 - 4640}
    assert found == {key: pytest.approx(value * PS, abs=1e-15) for key, value in expected.items()}


def up_wave():
    _, early, late, old_select, new_select = UP[0]
    return step_wave(early, late, old_select, new_select, (4400 * PS, 4420 * PS), (4360 * PS, 4340 * PS))


def test_a_select_that_does_not_switch_in_its_window_fails():
    short = {**UP[0][0], "until": 4.39e-9}
    wave = up_wave()
    message = "position up 40 to 41: 0 switches of the old nfet gate"
    with pytest.raises(measure.MeasureError, match=message):
        tapmux.switch_times(wave["time"], wave, short, VDD, 8e-9)
    with pytest.raises(measure.MeasureError, match="0 switches of the old nfet gate"):
        tapmux.switch_times(wave["time"], wave, UP[0][0], VDD, 4.39e-9)


def test_a_select_that_switches_twice_fails():
    wave = up_wave()
    t = wave["time"]
    nfet = UP[0][4][0]
    wave[nfet] = switch(t, 4360 * PS, True) - switch(t, 4500 * PS, True) + switch(t, 4550 * PS, True)
    with pytest.raises(measure.MeasureError, match="2 switches of the new nfet gate"):
        tapmux.switch_times(t, wave, UP[0][0], VDD, 8e-9)


def test_a_missing_select_or_level_fails():
    _, early, _, old_select, _ = UP[0]
    for name in (old_select[1], early):
        wave = up_wave()
        del wave[name]
        with pytest.raises(KeyError):
            tapmux.step_timing(wave["time"], wave, UP[0][0], VDD, 8e-9, 100 * PS)


def test_a_level_that_never_falls_fails():
    wave = up_wave()
    wave[UP[0][1]] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError, match="no edge before"):
        tapmux.step_timing(wave["time"], wave, UP[0][0], VDD, 8e-9, 100 * PS)


# GATED JUMP

GATED = {"kind": "gated", "old": 40, "new": 15, "time": 6.25e-9, "gate": 5e-9, "ungate": 10.5e-9,
         "until": 16e-9}
JUMP_SELECTS = [("v(xmux.pos1_7)", False), ("v(xmux.pos1_0)", True), ("v(xmux.grp5)", False),
                ("v(xmux.grp1)", True)]


def gated_wave(selects, times, old="v(xmux.tapd40)", new="v(xmux.tapd15)"):
    """The line held after four pulses and run again from 11 ns; the new tap 0.6 ns and the old
    one 3 ns down the line. The old tap's last fall reaches 20 % at 8.39 ns and the new tap's
    first rise after the hold at 11.585 ns."""
    t = np.arange(0.0, 18e-9, DT)
    line = np.concatenate([edges(1e-9, 4), edges(11e-9, 4)])
    wave = {"time": t, new: train(t, [(rise + 0.6e-9, 625 * PS) for rise in line]),
            old: train(t, [(rise + 3e-9, 625 * PS) for rise in line])}
    for (name, rise), time in zip(selects, times):
        wave[name] = switch(t, time, rise)
    return wave


@pytest.mark.parametrize("times", [(9.0e-9, 9.2e-9, 9.4e-9, 9.6e-9), (9.6e-9, 9.4e-9, 9.2e-9, 9.0e-9)])
def test_gated_jump_margins_to_the_last_old_fall_and_first_new_rise(times):
    wave = gated_wave(JUMP_SELECTS, times)
    found = tapmux.gated_timing(wave["time"], wave, GATED, VDD, 18e-9)
    assert found == {"first": pytest.approx(9.0e-9, abs=1e-15), "last": pytest.approx(9.6e-9, abs=1e-15),
                     "margin": pytest.approx(9.0e-9 - 8.39e-9, abs=1e-15)}


def test_gated_jump_at_one_position_watches_only_the_group_selects():
    jump = {**GATED, "old": 15, "new": 16}
    selects = [("v(xmux.grp1)", False), ("v(xmux.grp2)", True)]
    wave = gated_wave(selects, (9.5e-9, 9.3e-9), old="v(xmux.tapd15)", new="v(xmux.tapd16)")
    found = tapmux.gated_timing(wave["time"], wave, jump, VDD, 18e-9)
    assert (found["first"], found["last"]) == (pytest.approx(9.3e-9, abs=1e-15),
                                               pytest.approx(9.5e-9, abs=1e-15))


@pytest.mark.parametrize("times, margin", [
    ((9.0e-9, 9.2e-9, 9.4e-9, 11.7e-9), 11.585e-9 - 11.7e-9),
    ((7.3e-9, 9.2e-9, 9.4e-9, 9.6e-9), 7.3e-9 - 8.39e-9),
], ids=["after the new tap's first rise", "before the old tap's last fall"])
def test_a_select_moving_outside_the_quiet_line_leaves_a_negative_margin(times, margin):
    wave = gated_wave(JUMP_SELECTS, times)
    found = tapmux.gated_timing(wave["time"], wave, GATED, VDD, 18e-9)
    assert found["margin"] == pytest.approx(margin, abs=1e-15)


def test_a_gated_select_that_switches_twice_fails():
    wave = gated_wave(JUMP_SELECTS, (9.0e-9, 9.2e-9, 9.4e-9, 9.6e-9))
    t = wave["time"]
    wave["v(xmux.grp1)"] = switch(t, 9.6e-9, True) - switch(t, 9.8e-9, True) + switch(t, 10e-9, True)
    with pytest.raises(measure.MeasureError, match="gated jump to 15: 2 switches of"):
        tapmux.gated_timing(t, wave, GATED, VDD, 18e-9)


# COARSE STEP AND JUDGE

def test_coarse_step_is_half_the_delay_from_tap_39_to_tap_41():
    t = np.arange(0.0, 10e-9, DT)
    rises = edges(1e-9, 6)
    wave = {"v(xmux.tapd39)": train(t, [(rise, 625 * PS) for rise in rises]),
            "v(xmux.tapd41)": train(t, [(rise + 232 * PS, 625 * PS) for rise in rises])}
    assert tapmux.coarse_step(t, wave, VDD) == pytest.approx(116 * PS, abs=1e-15)
    del wave["v(xmux.tapd39)"]
    with pytest.raises(KeyError):
        tapmux.coarse_step(t, wave, VDD)


def test_judge_one_position_step():
    timeline = tapmux.Timeline(1250.0, (("start", 40), ("step", 41)), step_ps=120.0)
    stop = timeline.stop * PS
    wave = step_wave("v(xmux.tapd40)", "v(xmux.tapd41)", ("v(xmux.pos5_7)", "v(xmux.posb5_7)"),
                     ("v(xmux.pos5_6)", "v(xmux.posb5_6)"), (14580 * PS, 14600 * PS),
                     (14520 * PS, 14500 * PS), end=stop + DT / 2, first=1116 * PS, step=116 * PS)
    t = wave["time"]
    wave["v(xmux.tapd39)"] = train(t, [(rise, 625 * PS) for rise in edges(1e-9, 17)])
    line = edges(5.5e-9, 12)
    wave["v(line_in)"] = train(t, [(rise, 625 * PS) for rise in line])
    wave["v(line_out)"] = train(t, [(rise + LINE_DELAY, 640 * PS) for rise in line])
    found = tapmux.judge(wave, timeline, VDD)
    assert found["edge_errors"] == 0
    assert found["step"] == pytest.approx(116 * PS, abs=1e-15)
    assert found["phase_margin"] == pytest.approx((116 + 10) * PS, abs=1e-15)
    assert found["high_error"] == pytest.approx(15 * PS, abs=1e-15)
    [(step_event, timing)] = found["rows"]
    assert step_event["time"] == pytest.approx(13637.5 * PS)
    start = 14372 + 0.23 * 116 + 30
    expected = {"off": 14600 - 14241, "on": 14500 - 14241, "start": start - 14241,
                "end": 14851 - 30 - 14241, "margin": 14500 - start}
    assert timing == {key: pytest.approx(value * PS, abs=1e-15) for key, value in expected.items()}
