from pathlib import Path

import numpy as np
import pytest

from cahdel import blocks, drift, model
from cahdel.spice import SimulationError

VDD = 1.8
PERIOD = 1250e-12


def pulses(t, rises):
    level = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / 10e-12 + 0.5, 0, 1)
        down = np.clip((t - rise - PERIOD / 2) / 10e-12 + 0.5, 0, 1)
        level = np.maximum(level, VDD * (up - down))
    return level


def line_wave(step_ps=60.0, fine_ps=(900.0, 948.0, 1004.0), edges=12):
    """Taps 60 ps apart after line_in, and the leaf 900, 948 and 1004 ps after ref_in at the read edges."""
    t = np.arange(0, (edges + 8) * PERIOD, 1e-12)
    reference = 200e-12 + np.arange(edges) * PERIOD
    line_in = reference + 300e-12
    leaf_delay = np.full(edges, 1100e-12)
    for index, delay in enumerate(fine_ps):
        if drift.read_edge(index) <= edges:
            leaf_delay[drift.read_edge(index) - 1] = delay * 1e-12
    wave = {"time": t, "v(ref_in)": pulses(t, reference), "v(line_in)": pulses(t, line_in),
            "v(leaf_far)": pulses(t, reference + leaf_delay)}
    for k in range(model.COARSE_CODES):
        # Only the tap edge that is read carries the step; the others are 5 ps off.
        delays = np.full(edges, (100.0 + step_ps * k + 5.0) * 1e-12)
        delays[drift.TAP_EDGE - 1] = (100.0 + step_ps * k) * 1e-12
        wave[f"v(tap{k})"] = pulses(t, line_in + delays)
    return wave


# LINE RUNS

def test_end_tables_known_answer():
    tables = drift.end_tables(line_wave(), VDD)
    assert tables.d0_ps == pytest.approx(900.0, abs=0.2)
    assert np.diff(tables.coarse_ps) == pytest.approx([60.0] * 63, abs=0.2)
    assert tables.fine_ps[8] == pytest.approx(48.0, abs=0.2)
    assert tables.fine_ps[16] == pytest.approx(104.0, abs=0.2)
    assert tables.fine_ps[4] == pytest.approx(24.0, abs=0.2)
    assert tables.fine_ps[12] == pytest.approx(76.0, abs=0.2)


def test_end_tables_fail_on_a_missing_or_garbled_run():
    wave = line_wave()
    del wave["v(tap17)"]
    with pytest.raises(SimulationError):
        drift.end_tables(wave, VDD)
    with pytest.raises(SimulationError):
        drift.end_tables(line_wave(edges=9), VDD)
    with pytest.raises(SimulationError):
        drift.end_tables(line_wave(fine_ps=(900.0, 1004.0, 948.0)), VDD)
    with pytest.raises(SimulationError):
        drift.end_tables(line_wave(step_ps=-20.0), VDD)
    wave = line_wave()
    wave["v(leaf_far)"] = np.zeros_like(wave["time"])
    with pytest.raises(SimulationError):
        drift.end_tables(wave, VDD)


def test_end_header_sets_supply_and_temperature(tmp_path):
    class Corner:
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"
        folder = tmp_path

    Corner.header.write_text("* tt\n.temp 25\n.param vdd=1.8\n.param cwire=1.0\n")
    end = drift.end_header(Corner, 1.71, -40.0, "low_cold")
    text = end.header.read_text()
    assert ".temp -40\n" in text and ".param vdd=1.71\n" in text and "vdd=1.8" not in text
    Corner.header.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(SimulationError):
        drift.end_header(Corner, 1.71, -40.0, "low_cold")


# RAMPS

def ends(slow, fast):
    return {"low_hot": slow, "high_cold": fast, "low_cold": slow, "high_hot": fast}


# The by-hand case of MIN_COARSE: 1400 ps at code 0 when slow, 1040 + 40c ps at fine 8 when fast.
SLOW = model.uniform_tables(60.0, 90.0, 1400.0)
FAST = model.uniform_tables(40.0, 80.0, 1000.0)
BAND = {800.0: 0}


def test_tables_at_the_ends_and_between():
    both = {"low_cold": model.uniform_tables(50.0, 80.0, 1000.0), "low_hot": model.uniform_tables(70.0, 80.0, 1400.0),
            "high_cold": model.uniform_tables(40.0, 80.0, 800.0), "high_hot": model.uniform_tables(60.0, 80.0, 1200.0)}
    assert drift.tables_at(both, 1.71, 125.0).d0_ps == pytest.approx(1400.0)
    assert drift.tables_at(both, 1.89, -40.0).d0_ps == pytest.approx(800.0)
    middle = drift.tables_at(both, 1.80, 42.5)
    assert middle.d0_ps == pytest.approx(1100.0)
    assert middle.coarse_ps[1] == pytest.approx(55.0)


def test_paths_go_both_ways_and_both_orders():
    found = drift.paths(ends(SLOW, FAST))
    assert len(found) == 16
    assert [(1.89, -40.0), (1.71, -40.0), (1.71, 125.0)] in found
    assert [(1.89, -40.0), (1.89, 125.0), (1.71, 125.0)] in found
    assert [(1.71, 125.0), (1.71, -40.0), (1.89, -40.0)] in found


def test_ramp_is_slow_at_every_code():
    points = drift.ramp_points(ends(SLOW, FAST), [(1.89, -40.0), (1.71, 125.0)], rate_ps=1.0)
    both = ends(SLOW, FAST)
    moves = [np.max(np.abs(drift.delays(drift.tables_at(both, *b)) - drift.delays(drift.tables_at(both, *a))))
             for a, b in zip(points, points[1:])]
    assert max(moves) <= 1.0 + 1e-9
    assert points[-1] == (1.71, 125.0)
    # code 63 at fine 16 moves by 63 * 20 + 10 + 400 ps
    assert len(points) == 1670


def test_drift_from_the_fast_end_runs_off_code_0_without_min_coarse():
    # Locked at one period when fast (code 6), the slow end needs 1400 ps at code 0.
    fast_first = drift.drift_run(ends(SLOW, FAST), [(1.89, -40.0), (1.71, 125.0)], 1250.0, 0)
    slow_first = drift.drift_run(ends(SLOW, FAST), [(1.71, 125.0), (1.89, -40.0)], 1250.0, 0)
    assert fast_first.locked and fast_first.range_error
    assert slow_first.locked and not slow_first.range_error
    assert slow_first.skew_ps < 15.0

    # The written code for this pair holds both orders.
    code = blocks.min_coarse(SLOW, FAST, 800.0, 800.0)
    assert code == 7
    for legs in ([(1.89, -40.0), (1.71, 125.0)], [(1.71, 125.0), (1.89, -40.0)]):
        result = drift.drift_run(ends(SLOW, FAST), legs, 1250.0, code)
        assert result.locked and not result.range_error and not result.lost
        assert 2.0 < result.skew_ps < 15.0


def test_figures_count_every_range_error_whichever_end_comes_first():
    found, results = drift.drift_figures(ends(SLOW, FAST), BAND)
    swapped, _ = drift.drift_figures({"low_hot": SLOW, "high_cold": FAST, "low_cold": SLOW, "high_hot": FAST}, BAND)
    assert found["drift_runs"] == len(results) == 16
    assert found["drift_range_errors"] == swapped["drift_range_errors"] > 0
    assert found["drift_range_errors_800"] == found["drift_range_errors"]
    held, _ = drift.drift_figures(ends(SLOW, FAST), {800.0: 7})
    assert held["drift_range_errors"] == 0
    assert 2.0 < held["drift_skew_ps"] < 15.0


def test_a_fast_ramp_loses_lock_and_a_slow_one_holds_it():
    legs = [(1.71, 125.0), (1.89, -40.0)]
    assert not drift.drift_run(ends(SLOW, FAST), legs, 1250.0, 7, rate_ps=1.0).lost
    assert drift.drift_run(ends(SLOW, FAST), legs, 1250.0, 7, rate_ps=12.0).lost


# END FILES

def write_waves(folder, process, step_ps=60.0):
    """A drift run folder of one process: its header and a wave file at each end, each of which
    names the tap step that fake_waves reads back as a line wave."""
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {process}\n.include /kit/corners/{process}.spice\n"
                                         ".temp 25\n.param vdd=1.8\n")
    for name in drift.ENDS:
        (folder / f"drift_{name}.txt").write_text(f"{step_ps}\n")


@pytest.fixture
def fake_waves(monkeypatch):
    waves = {}

    def read(path):
        step = float(Path(path).read_text())
        if step not in waves:
            waves[step] = line_wave(step_ps=step)
        return waves[step]

    monkeypatch.setattr(drift.measure, "read_wrdata", read)


def test_end_files_are_written_and_read_back(tmp_path, fake_waves):
    steps = {"tt": 60.0, "ss": 80.0, "ff": 50.0}
    for process, step in steps.items():
        write_waves(tmp_path / f"run_{process}" / "spec" / "drift" / process, process, step)
    out = tmp_path / "cases"
    out.mkdir()
    drift.main(["--write-ends", *(str(tmp_path / f"run_{process}") for process in steps), "--out", str(out)])
    for process, step in steps.items():
        path = drift.ends_path(process, out)
        assert path.read_text().startswith("# python3 -m cahdel.drift --write-ends ")
        ends = drift.read_ends(path)
        assert set(ends) == set(drift.ENDS)
        assert ends["low_hot"].d0_ps == pytest.approx(900.0, abs=0.2)
        assert ends["high_cold"].coarse_ps[63] == pytest.approx(63 * step, abs=0.5)
        assert ends["low_cold"].fine_ps[16] == pytest.approx(104.0, abs=0.2)


def test_end_files_fail_on_a_missing_run_or_a_garbled_file(tmp_path, fake_waves):
    write_waves(tmp_path / "run" / "spec" / "drift" / "tt", "tt")
    with pytest.raises(SimulationError, match="no drift run of ss, ff"):
        drift.write_ends([tmp_path / "run"], tmp_path, "by hand")
    with pytest.raises(SimulationError):
        drift.write_ends([tmp_path / "empty"], tmp_path, "by hand")
    (tmp_path / "run" / "spec" / "drift" / "tt" / "drift_high_hot.txt").unlink()
    with pytest.raises(SimulationError, match="drift_high_hot.txt is missing"):
        drift.folder_ends(tmp_path / "run" / "spec" / "drift" / "tt")

    good = drift.ends_path("tt").read_text()
    broken = {
        "section": good.replace("[high_hot]", "[high_warm]"),
        "place": good.replace("temp = 125", "temp = 25", 1),
        "word": good.replace("forward_ps = ", "forward_ps = x", 1),
    }
    for name, text in broken.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(model.ModelError):
            drift.read_ends(path)
    with pytest.raises(model.ModelError, match="missing"):
        drift.read_ends(tmp_path / "none.txt")


def test_ends_change_is_the_largest_difference_whichever_set_comes_first():
    base = {name: model.uniform_tables(60.0, 90.0, 1000.0) for name in drift.ENDS}
    later = dict(base, low_hot=model.uniform_tables(60.0, 90.0, 1003.0))
    steeper = dict(base, high_cold=model.uniform_tables(60.0, 98.0, 1000.0))
    assert drift.ends_change(base, base) == 0.0
    assert drift.ends_change(base, later) == drift.ends_change(later, base) == pytest.approx(3.0)
    assert drift.ends_change(base, steeper) == drift.ends_change(steeper, base) == pytest.approx(8.0)
    both = dict(later, high_cold=steeper["high_cold"])
    assert drift.ends_change(both, base) == pytest.approx(8.0)
