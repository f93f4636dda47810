import numpy as np
import pytest

from cahdel.gate import analyse_gate
from cahdel.spice import SimulationError

VDD = 1.8
PERIOD = 1250e-12
RESET = 7e-9
STEP = 5e-12


def train(t, pulses):
    """0/VDD pulses given as (rise, high time), with 20 ps linear edges."""
    level = np.zeros_like(t)
    for rise, high in pulses:
        up = np.clip((t - rise) / 20e-12, 0, 1)
        down = np.clip((t - rise - high) / 20e-12, 0, 1)
        level += VDD * (up - down)
    return level


def record(stop_at=12e-9, restart_at=32e-9, short=None, end=50e-9):
    """A leaf and a line input that stop after the reset and come back, codes held throughout."""
    t = np.arange(0.0, end, STEP)
    cycles = [k * PERIOD for k in range(int(end / PERIOD))]
    leaf = [(start + 1e-9, 600e-12) for start in cycles if start + 1e-9 < stop_at or start >= restart_at]
    if short is not None:
        leaf = [(rise, short if k == 3 else high) for k, (rise, high) in enumerate(leaf)]
    line_input = [(start, 625e-12) for start in cycles if start < stop_at - 4e-9 or start >= restart_at - 1e-9]
    wave = {"time": t, "v(leaf_far)": train(t, leaf), "v(xcore.line_in)": train(t, line_input),
            "v(line_on)": VDD * ((t < RESET + 0.8e-9) | (t > 31e-9))}
    coarse = np.where(t < 21e-9, 40, 0)
    for bit in range(6):
        wave[f"v(c{bit})"] = VDD * ((coarse >> bit) & 1)
        wave[f"v(xcore.xmux.c{bit})"] = VDD * ((40 >> bit) & 1) * np.ones_like(t)
    for stage in ("fa", "fb"):
        for bit in range(8):
            level = VDD * np.ones_like(t) if bit < 4 else np.zeros_like(t)
            wave[f"v({stage}{bit})"] = level
            wave[f"v(xcore.xfine.{stage}{bit}_en)"] = level
    return wave


def test_known_answer():
    found = analyse_gate(record(), VDD, RESET)

    # 600 ps of 1250 high. The leaf's last pulse before the stop rises at 11 ns and its first after
    # it at 33.5 ns, 9 and 14 rising edges. The line input falls last at 8.135 ns, 0.335 ns after
    # line_on and 12.865 ns before the coarse code moves at 21 ns.
    assert found["narrowest_phase_pct"] == pytest.approx(48.0, abs=0.1)
    assert found["gated_ns"] == pytest.approx(33.51 - 11.61, abs=0.01)
    assert found["leaf_edges"] == 9 + 14
    assert (found["reset_coarse"], found["controller_coarse"], found["resume_coarse"]) == (40, 0, 40)
    assert (found["resume_fine"], found["end_fine"]) == (8, 8)
    assert found["gate_close_ns"] == pytest.approx(0.335, abs=0.01)
    assert found["gate_lead_ns"] == pytest.approx(12.865, abs=0.01)


def test_short_phase_found_before_the_stop():
    found = analyse_gate(record(short=300e-12), VDD, RESET)
    assert found["narrowest_phase_pct"] == pytest.approx(24.0, abs=0.1)
    assert found["narrowest_after_reset_pct"] == pytest.approx(48.0, abs=0.1)


def test_refuses_a_leaf_that_never_stops_or_comes_back_too_late():
    with pytest.raises(SimulationError, match="stopped 0 times"):
        analyse_gate(record(stop_at=60e-9), VDD, RESET)
    with pytest.raises(SimulationError, match="leaf edges after the stop"):
        analyse_gate(record(restart_at=44e-9), VDD, RESET)
