import pytest

from cahdel import model, plant
from cahdel.spice import SimulationError

# (process, vdd, temp): forward line delay, spine, coarse step, fine step
RUNS = {
    ("tt", 1.8, 25.0): (950.0, 250.0, 80.0, 8.0),
    ("tt", 1.71, 125.0): (1100.0, 280.0, 90.0, 9.0),
    ("tt", 1.89, -40.0): (850.0, 225.0, 70.0, 7.0),
    ("ss", 1.71, 125.0): (1360.0, 330.0, 116.0, 11.0),
    ("ss", 1.89, -40.0): (1050.0, 265.0, 95.0, 9.5),
    ("ff", 1.71, 125.0): (900.0, 240.0, 75.0, 7.5),
    ("ff", 1.89, -40.0): (690.0, 195.0, 64.0, 6.5),
}


def header(process, vdd, temp):
    return (f"* {process}\n.include /kit/combined/corners/{process}.spice\n"
            f".temp {temp:g}\n.param vdd={vdd:g}\n")


def write_runs(root, runs=RUNS, skip_line=()):
    for index, ((process, vdd, temp), (line, spine, step, fine_step)) in enumerate(runs.items()):
        blocks_run = root / f"run{index}" / "spec" / "blocks" / f"{process}_{index}"
        blocks_run.mkdir(parents=True)
        (blocks_run / "header.spice").write_text(header(process, vdd, temp))
        taps = [f"coarse_tap_{k} = {500.0 + step * k}" for k in range(64)]
        codes = [f"fine_code_{k} = {300.0 + fine_step * k}" for k in range(17)]
        (blocks_run / "tables.log").write_text("\n".join(["step_max_ps = 1"] + codes + taps) + "\n")
        (blocks_run / "command.log").write_text(f"rx_delay_ps = 150\nspine_delay_ps = {spine}\n")
        if (process, vdd, temp) in skip_line:
            continue
        line_run = root / f"run{index}" / "spec" / "line" / process
        line_run.mkdir(parents=True)
        (line_run / "run.sp").write_text(header(process, vdd, temp))
        (line_run / "run.log").write_text(f"coarse_step_max_ps = {step}\ndelay_code0_ps = {line}\n")
    return sorted(root.glob("run*"))


def test_generated_files_read_back(tmp_path):
    folders = write_runs(tmp_path / "runs")
    out = tmp_path / "cases"
    out.mkdir()
    plant.main([str(folder) for folder in folders] + ["--out", str(out)])
    for process in plant.PROCESSES:
        text = (out / f"plant_{process}.txt").read_text()
        assert text.startswith("# python3 -m cahdel.plant ")
        points = plant.read_plant(out / f"plant_{process}.txt")
        assert all(point.process == process for point in points.values())
        assert (points["slow"].vdd, points["slow"].temp) == (1.71, 125.0)
        assert (points["fast"].vdd, points["fast"].temp) == (1.89, -40.0)

    tt = plant.read_plant(out / "plant_tt.txt")
    assert tt["nominal"].tables.d0_ps == pytest.approx(1200.0)
    assert tt["slow"].tables.d0_ps == pytest.approx(1380.0)
    assert tt["fast"].tables.d0_ps == pytest.approx(1075.0)
    assert tt["slow"].tables.coarse_ps[63] == pytest.approx(90.0 * 63)
    assert tt["fast"].tables.fine_ps[16] == pytest.approx(7.0 * 16)
    ss = plant.read_plant(out / "plant_ss.txt")
    assert ss["nominal"].tables.d0_ps == ss["slow"].tables.d0_ps == pytest.approx(1690.0)


def test_missing_run_fails(tmp_path):
    folders = write_runs(tmp_path, skip_line=[("tt", 1.89, -40.0)])
    found = plant.scan(folders)
    plant.points(found, "ss")
    with pytest.raises(SimulationError, match="1.89 V and -40.0 C: no line"):
        plant.points(found, "tt")
    with pytest.raises(SimulationError):
        plant.scan([tmp_path / "empty"])


def test_garbled_runs_fail(tmp_path):
    folders = write_runs(tmp_path)
    log = next(tmp_path.glob("run0/spec/blocks/*/tables.log"))
    log.write_text(log.read_text().replace("coarse_tap_40 =", "coarse_tap_40 :"))
    with pytest.raises(SimulationError, match="coarse_tap_40"):
        plant.scan(folders)


def test_garbled_plant_files_fail(tmp_path):
    folders = write_runs(tmp_path / "runs")
    out = tmp_path / "cases"
    out.mkdir()
    plant.main([str(folder) for folder in folders] + ["--out", str(out)])
    good = (out / "plant_tt.txt").read_text()
    broken = {
        "short": good.replace("coarse_ps = 0.000 ", "coarse_ps = ", 1),
        "word": good.replace("forward_ps = 1200.000", "forward_ps = late", 1),
        "section": good.replace("[fast]", "[quick]"),
        "line": good.replace("vdd = 1.8\n", "vdd 1.8\n", 1),
    }
    for name, text in broken.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(model.ModelError):
            plant.read_plant(path)


def test_blend_runs_between_the_ends():
    slow = model.uniform_tables(90.0, 144.0, 1400.0)
    fast = model.uniform_tables(70.0, 112.0, 1000.0)
    middle = plant.blend(slow, fast, 0.25)
    assert middle.d0_ps == pytest.approx(1300.0)
    assert middle.coarse_ps[10] == pytest.approx(850.0)
    assert plant.blend(slow, fast, 0.0).delay(5, 5) == slow.delay(5, 5)
    assert plant.blend(slow, fast, 1.0).delay(5, 5) == fast.delay(5, 5)
    with pytest.raises(model.ModelError):
        plant.blend(slow, fast, 1.5)
