from pathlib import Path

import pytest

from cahdel import fine
from cahdel.spice import SimulationError


def test_span_ratio_is_span_over_largest_step():
    assert fine.span_ratio(150.0, 100.0) == pytest.approx(1.5)
    assert fine.span_ratio(100.0, 150.0) == pytest.approx(2 / 3)


@pytest.mark.parametrize("span, step", [(150.0, 0.0), (150.0, -84.0), (0.0, 84.0), (float("nan"), 84.0)])
def test_span_ratio_refuses_unusable_figures(span, step):
    with pytest.raises(SimulationError):
        fine.span_ratio(span, step)


def fake_decks(monkeypatch, logs):
    def prepare(deck, corner, name=None, replace=None):
        return Path(deck)

    def run(deck, allow=None):
        return logs[Path(deck).name], 1.0

    monkeypatch.setattr(fine, "prepare", prepare)
    monkeypatch.setattr(fine, "run", run)


def test_fine_figures_join_both_decks(monkeypatch):
    fake_decks(monkeypatch, {"fine.sp": "step_max_ps = 12\nfine_span_ps = 168\n",
                             "fine_taps.sp": "coarse_step_max_ps = 112\n"})
    found = fine.fine_figures(corner=None)
    assert found["step_max_ps"] == 12
    assert found["span_ratio"] == pytest.approx(1.5)


def test_fine_figures_fail_without_the_taps(monkeypatch):
    fake_decks(monkeypatch, {"fine.sp": "fine_span_ps = 168\n", "fine_taps.sp": "garbled\n"})
    with pytest.raises(SimulationError, match="coarse_step_max_ps"):
        fine.fine_figures(corner=None)


def test_fine_figures_refuse_a_figure_from_both_decks(monkeypatch):
    fake_decks(monkeypatch, {"fine.sp": "fine_span_ps = 168\ncoarse_step_max_ps = 90\n",
                             "fine_taps.sp": "coarse_step_max_ps = 112\n"})
    with pytest.raises(SimulationError, match="repeats"):
        fine.fine_figures(corner=None)
