# ------------------------------------------------------------------
# test_loop_figures.py    Known-answer tests of the loop's figures
# ------------------------------------------------------------------

import numpy as np
import pytest

from benches import loop
from benches.spicebench import BenchError

PERIOD = 2.5e-9
VDD = 1.2
TAU = 160e-12
DELTA = 12e-12
EDGE = 20e-12
STEP = 1e-12
CYCLES = 64


def clock(time, rises, high):
    """A clock with linear edges, rising at the given times and high for the given time."""
    level = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - rise - high) / EDGE + 0.5, 0, 1)
        level += up - down
    return VDD * level


def held(time, changes, values):
    """A piecewise constant logic level, switching at the given times."""
    index = np.searchsorted(changes, time, side="right") - 1
    return VDD * np.asarray(values)[np.clip(index, 0, None)] * (index >= 0)


def waves(quarter, lock_period=20, codes=None):
    """Waveforms of a loop: ref, fb with a known code-to-delay law, clk_out and dqs_out."""
    time = np.arange(0, CYCLES * PERIOD, STEP)
    ref = 0.1e-9 + PERIOD * np.arange(1, CYCLES - 1)
    if codes is None:
        codes = [(14, 10 + (index % 2)) if index < 30 else (13, 23 + (index % 2)) for index in range(ref.size)]
    law = np.array([(coarse - 14) * TAU + (fine - 10) * DELTA for coarse, fine in codes])
    fb = ref + law
    clk = 0.3e-9 + PERIOD * np.arange(1, CYCLES - 1)
    dqs = clk + PERIOD / 4 + np.resize(quarter, clk.size)
    result = {"time": time,
              "v(xdut.ref)": clock(time, ref, PERIOD / 2),
              "v(xdut.fb)": clock(time, fb, PERIOD / 2),
              "v(clk_out)": clock(time, clk, PERIOD / 2),
              "v(dqs_out)": clock(time, dqs, PERIOD / 2),
              "v(lock)": held(time, [0.0, lock_period * PERIOD], [0, 1])}
    changes = fb - 0.4 * PERIOD
    words = [(coarse - 1) << 5 | fine for coarse, fine in codes]
    for position, name in enumerate(loop.CODE_BITS):
        bit = 8 - position
        result[f"v(xdut.m{name})"] = held(time, changes, [word >> bit & 1 for word in words])
    return result


def test_quarter_error_and_jitter_of_a_known_strobe():
    figures, _ = loop.loop_figures(waves([10e-12, 14e-12]), VDD, 13.25, 0.0, DELTA)
    assert figures["locked"] == 1
    assert figures["quarter_error_ps"] == pytest.approx(12.0, abs=0.2)
    assert figures["jitter_pp_ps"] == pytest.approx(4.0, abs=0.2)


@pytest.mark.parametrize("quarter", [[-20e-12, 5e-12, 5e-12], [5e-12, 5e-12, -20e-12]])
def test_jitter_takes_the_widest_spread_in_either_order(quarter):
    figures, _ = loop.loop_figures(waves(quarter), VDD, 13.25, 0.0, DELTA)
    assert figures["jitter_pp_ps"] == pytest.approx(25.0, abs=0.2)
    assert figures["quarter_error_ps"] < 0


def test_k_logic_is_passed_through():
    figures, _ = loop.loop_figures(waves([0.0]), VDD, 13.25, 0.0, DELTA)
    assert figures["k_logic"] == 13.25
    assert "k_measured" not in figures


def test_a_final_error_beyond_two_fine_steps_is_no_lock():
    codes = [(14, 10 + (index % 2)) if index < 40 else (14, 14) for index in range(CYCLES - 2)]
    figures, _ = loop.loop_figures(waves([0.0], codes=codes), VDD, 13.25, 0.0, DELTA)
    assert figures["locked"] == 0


def test_a_late_strobe_is_positive():
    figures, _ = loop.loop_figures(waves([30e-12]), VDD, 13.25, 0.0, DELTA)
    assert figures["quarter_error_ps"] == pytest.approx(30.0, abs=0.2)


def test_no_lock_gives_zero():
    figures, opened = loop.loop_figures(waves([0.0], lock_period=CYCLES), VDD, 13.25, 0.0, DELTA)
    assert figures["locked"] == 0 and opened is None
    assert "quarter_error_ps" not in figures


def test_too_few_fb_edges_after_the_preset_fail():
    with pytest.raises(BenchError):
        loop.loop_figures(waves([0.0]), VDD, 13.25, (CYCLES - 4) * PERIOD, DELTA)
