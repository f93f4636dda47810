import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from cahdel.loop import CODE_DELAY_PS, code_delay
from cahdel.spice import SimulationError

CROSSINGS = Path(__file__).resolve().parent.parent / "benches" / "crossings.toml"


def test_code_delay_of_ci_corners_comes_from_the_table():
    corner = SimpleNamespace(name="ss")
    assert code_delay(corner, {"SIGNOFF_CODE_DELAY_PS": "5"}) == CODE_DELAY_PS["ss"]


def test_code_delay_of_a_crossing_comes_from_its_parameter():
    corner = SimpleNamespace(name="ss_cold")
    assert code_delay(corner, {"SIGNOFF_CODE_DELAY_PS": "1700"}) == pytest.approx(1700.0)


def test_code_delay_fails_without_an_estimate():
    with pytest.raises(SimulationError):
        code_delay(SimpleNamespace(name="ss_cold"), {})


def test_every_crossing_names_its_code_delay():
    corners = tomllib.loads(CROSSINGS.read_text())["corner"]
    assert {corner["name"] for corner in corners} == {"ss_cold", "ff_hot_low", "tt_passives_high",
                                                      "tt_passives_low"}
    for corner in corners:
        assert corner["name"] not in CODE_DELAY_PS
        assert corner["params"]["code_delay_ps"] > 0
