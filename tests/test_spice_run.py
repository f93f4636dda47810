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
