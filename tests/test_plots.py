import pytest

from cahdel import model, plots
from cahdel.spice import SimulationError


def write_tables(folder, taps=True):
    fine = "\n".join(f"fine_code_{k} = {300 + 9 * k}" for k in range(model.FINE_CODES))
    (folder / "tables.log").write_text(fine + "\n")
    if taps:
        coarse = "\n".join(f"coarse_tap_{k} = {500 + 84 * k}" for k in range(model.COARSE_CODES))
        (folder / "tables_taps.log").write_text(coarse + "\n")


def test_delay_tables_read_both_decks(tmp_path):
    write_tables(tmp_path)
    plots.delay_tables(tmp_path, tmp_path)
    assert (tmp_path / "delay_tables.png").stat().st_size > 0


def test_delay_tables_need_the_taps(tmp_path):
    write_tables(tmp_path, taps=False)
    with pytest.raises(FileNotFoundError):
        plots.delay_tables(tmp_path, tmp_path)

    (tmp_path / "tables_taps.log").write_text("coarse_tap_0 = 500\n")
    with pytest.raises(SimulationError, match="coarse_tap_1"):
        plots.delay_tables(tmp_path, tmp_path)
