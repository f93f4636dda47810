import stat

import pytest

from cahdel import spice
from cahdel.spice import SimulationError


def fake_ngspice(folder, body):
    """An ngspice on PATH that runs `body` in place of a simulation."""
    program = folder / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return program.parent


@pytest.fixture
def deck(tmp_path):
    path = tmp_path / "check.sp"
    path.write_text("* check\n.end\n")
    return path


def test_run_prints_start_and_end(tmp_path, deck, monkeypatch, capsys):
    folder = fake_ngspice(tmp_path, "echo 'stop = 1.5'")
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    text, cpu = spice.run(deck)
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["check.sp at ss: started", f"check.sp at ss: ended after {cpu / 60:.1f} minutes of CPU"]
    assert spice.figures(text) == {"stop": 1.5}
    assert not any(spice.FIGURE.match(line) for line in lines)


def test_failed_run_still_reports_its_end(tmp_path, deck, monkeypatch, capsys):
    folder = fake_ngspice(tmp_path, "echo 'Error: no such vector v(x)'")
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(SimulationError, match="no such vector"):
        spice.run(deck)
    assert capsys.readouterr().out.splitlines()[-1].startswith("check.sp at no corner: ended after ")


def test_each_run_reports_its_own_cpu(tmp_path, monkeypatch):
    # One run spins for about 0.4 s of CPU while the other sleeps beside it: shared counters would
    # give the sleeper the spinner's CPU.
    folder = fake_ngspice(tmp_path, 'case "$2" in busy.sp) end=$(($(date +%s%N) + 400000000)); '
                                    'while [ $(date +%s%N) -lt $end ]; do :; done;; *) sleep 0.4;; esac')
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    monkeypatch.setenv("CAHDEL_SLOTS", str(tmp_path / "slots"))
    decks = []
    for name in ("busy", "idle"):
        path = tmp_path / f"{name}.sp"
        path.write_text(f"* {name}\n.end\n")
        decks.append(path)
    (_, busy), (_, idle) = spice.parallel((spice.run, decks[0]), (spice.run, decks[1]))
    assert busy > 0.2
    assert idle < 0.1


def test_parallel_keeps_order_and_raises():
    assert spice.parallel((lambda x: x * 2, 3), (lambda x, y: x - y, 5, 7)) == [6, -2]

    def fails():
        raise SimulationError("deck two failed")

    with pytest.raises(SimulationError, match="deck two failed"):
        spice.parallel((lambda: 1,), (fails,))


def test_slots_hold_runs_back(tmp_path):
    import threading
    import time

    order = []

    def second():
        with spice.slot(tmp_path, count=1):
            order.append("second")

    with spice.slot(tmp_path, count=1):
        waiter = threading.Thread(target=second)
        waiter.start()
        time.sleep(1.5)
        order.append("first")
    waiter.join(10)
    assert order == ["first", "second"]


def test_two_slots_run_side_by_side(tmp_path):
    with spice.slot(tmp_path, count=2) as first, spice.slot(tmp_path, count=2) as second:
        assert {first, second} == {0, 1}


def test_slot_count(monkeypatch):
    assert spice.slot_count({"CAHDEL_SIMULATIONS": "3"}) == 3
    assert 1 <= spice.slot_count({}) <= len(__import__("os").sched_getaffinity(0))
    with pytest.raises(SimulationError):
        spice.slot_count({"CAHDEL_SIMULATIONS": "0"})
    with pytest.raises(ValueError):
        spice.slot_count({"CAHDEL_SIMULATIONS": "four"})


def test_own_cpu_minutes_grows_with_work():
    before = spice.own_cpu_minutes()
    total = sum(i * i for i in range(2_000_000))
    assert total > 0
    after = spice.own_cpu_minutes()
    assert after > before >= 0
