# ------------------------------------------------------------------
# test_ripple_figures.py    Known-answer tests of the ripple figures
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches import measure, ripple_figures, ripple_paths

PERIOD = 2.5e-9


# ---------------------------------------------------------------- codes

def test_lock_code_takes_the_latest_tap_within_the_period():
    paths = 1000e-12 + 160e-12 * np.arange(16)
    coarse, fine = ripple_figures.lock_code(paths, 12e-12, PERIOD)
    assert coarse == 10
    assert fine == round((PERIOD - paths[9]) / 12e-12)


def test_lock_code_rejects_a_band_that_is_too_fast():
    with pytest.raises(measure.MeasureError):
        ripple_figures.lock_code(np.linspace(100e-12, 2400e-12, 16), 12e-12, PERIOD)


def test_slave_code_is_a_quarter_of_the_master_position():
    # master at tap 14, fine 6, K = 13: position 188 steps, a quarter is 47 = 3 taps + 8
    assert ripple_figures.slave_code(14, 6, 13.0) == (3, 8)
    # tap 13, fine 0: 169 / 4 = 42.25 = 3 taps + 3.25, rounded to 3
    assert ripple_figures.slave_code(13, 0, 13.0) == (3, 3)


def test_slave_code_wraps_into_the_next_tap():
    # tap 11, fine 12, K = 12: 144 / 4 = 36 = 3 taps exactly
    assert ripple_figures.slave_code(11, 12, 12.0) == (3, 0)


def test_code_word_puts_the_tap_above_the_fine_code():
    assert ripple_figures.code_word(4, 9) == [0, 0, 1, 1, 0, 1, 0, 0, 1]
    assert ripple_figures.code_word(1, 0) == [0] * 9


# ---------------------------------------------------------------- shifts and fits

def train(delays, start=1e-9):
    times = start + PERIOD * np.arange(len(delays))
    return times, np.asarray(delays, dtype=float)


def test_shifts_are_copy_minus_reference():
    reference = train([600e-12, 610e-12, 620e-12])
    copy = train([605e-12, 600e-12, 640e-12])
    _, change = ripple_figures.shifts(reference, copy)
    assert change == pytest.approx([5e-12, -10e-12, 20e-12])


def test_shifts_fail_when_the_edges_do_not_line_up():
    reference = train([600e-12] * 4)
    copy = train([600e-12] * 4, start=2.2e-9)
    with pytest.raises(measure.MeasureError):
        ripple_figures.shifts(reference, copy)


@pytest.mark.parametrize("frequency, span", [(100e6, 10e-9), (30e6, 10e-9), (10e6, 10e-9)])
def test_sine_fit_recovers_a_known_swing(frequency, span):
    times = np.linspace(2e-9, 2e-9 + span, 8)
    changes = 9e-12 * np.sin(2 * math.pi * frequency * times + 0.7)
    assert ripple_figures.sine_pp(times, changes, frequency) == pytest.approx(18e-12, rel=1e-6)


def test_sine_fit_needs_three_changes():
    with pytest.raises(measure.MeasureError):
        ripple_figures.sine_pp([1e-9, 2e-9], [1e-12, 2e-12], 100e6)


def test_pair_takes_high_minus_low_in_either_order():
    high = train([590e-12, 591e-12, 589e-12])
    low = train([610e-12, 611e-12, 609e-12])
    assert ripple_figures.pair_pp(high, low) == pytest.approx(20e-12)
    assert ripple_figures.pair_pp(low, high) == pytest.approx(20e-12)


# ---------------------------------------------------------------- paths

TOP = """* a made-up analog top
.subckt segtap_analog clk_in dqs_out vdd vss
xreceiver clk_in rclk vdd vss receiver
xbias b0 b1 b2 mode vn vp vdd vss bias
xgate_master master_in rclk vdd vdd vss sg13g2_lgcp_1
xmaster_line master_in
+ m1 vn vp vdd vss delay_line
xslave_line slave_in s1 vn vp vdd vss delay_line
xpd ref fb clk_logic early vdd vss pd
xclk_buffer ref clk_out vdd vss strobe_buffer
xdqs_buffer strobe dqs_out vdd vss strobe_buffer
xslave_register clk clk_logic d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss code_register
.ends segtap_analog
"""


def test_cut_drops_the_master_line_and_keeps_the_strobe_path():
    text, ports, outputs = ripple_paths.cut(TOP)
    assert "xmaster_line" not in text
    assert "xgate_master" in text and "xslave_line" in text
    assert outputs == [f"q{bit}" for bit in range(8, -1, -1)]
    assert "xdetector_load0  ref " in text
    assert ports == ["clk_in", "dqs_out", "vdd", "vss"]


def test_cut_fails_without_a_slave_register():
    with pytest.raises(ripple_paths.PathError):
        ripple_paths.cut(TOP.replace("xslave_register", "xother_register"))


def test_cut_fails_on_a_truncated_top():
    with pytest.raises(ripple_paths.PathError):
        ripple_paths.cut(TOP.replace(".ends segtap_analog", ""))


def test_midpoint_is_the_mean_of_the_two_copies():
    high = train([590e-12, 592e-12, 594e-12])
    low = train([610e-12, 612e-12, 614e-12])
    _, middle = ripple_figures.midpoint(high, low)
    assert middle == pytest.approx([600e-12, 602e-12, 604e-12])


# ---------------------------------------------------------------- bias lines

def test_a_line_follows_on_its_in_phase_change_or_under_the_floor():
    from benches import ripple
    # 30 mV of ripple: a change of 0.002 V/V is 60 uV, under the 0.1 mV floor
    assert ripple.follows({"starve_p": (0.01, 0.002, 0.002), "starve_n": (0.2, 0.001, 0.009)})
    # 11% in all but 2% in phase follows; 12% in phase does not, in either order
    assert ripple.follows({"starve_p": (0.08, 0.0018, 0.009), "starve_n": (0.2, 0.002, 0.007)})
    assert not ripple.follows({"starve_p": (0.08, 0.0096, 0.0097), "starve_n": (0.2, 0.002, 0.007)})
    assert not ripple.follows({"starve_n": (0.2, 0.002, 0.007), "starve_p": (0.08, 0.0096, 0.0097)})
    # 40% in all is too far even with no in-phase change
    assert not ripple.follows({"starve_p": (0.08, 0.0, 0.032)})


def square_wave(rises, high=1.25e-9, stop=12e-9, step=1e-12):
    time = np.arange(0, stop, step)
    level = np.zeros_like(time)
    for rise in rises:
        level[(time >= rise) & (time < rise + high)] = 1.2
    return time, level


def test_delays_pair_the_kth_edges_even_beyond_a_period():
    time, start = square_wave([0.1e-9, 2.6e-9, 5.1e-9])
    _, stop = square_wave([2.9e-9, 5.4e-9, 7.9e-9])
    starts, found = ripple_figures.delays(time, start, stop, 1.2, "rise")
    assert found == pytest.approx([2.8e-9] * 3, abs=2e-12)
    _, found = ripple_figures.delays(time, start, stop, 1.2, "fall")
    assert found == pytest.approx([2.8e-9] * 3, abs=2e-12)


def test_delays_fail_when_the_stop_leads():
    time, start = square_wave([2.9e-9, 5.4e-9])
    _, stop = square_wave([0.1e-9, 2.6e-9])
    with pytest.raises(measure.MeasureError):
        ripple_figures.delays(time, start, stop, 1.2, "rise")


# ---------------------------------------------------------------- guesses

def test_operating_point_splits_the_copy_from_its_nets(tmp_path):
    from benches import ripple
    (tmp_path / "paths_op.txt").write_text(
        "xclean.xbias.pg = 6.5e-01\n"
        "dqs_out_clean = 1.0e-03\n"
        "logic_high = 1.2\n"
        "n.xclean.xref_line.xm1.nsg13_lv_nmos#noi = 0.4\n"
        "vdd_clean#branch = -1e-3\n")
    inner, outer = ripple.operating_point(tmp_path)
    assert inner == {"xbias.pg": 0.65}
    assert outer == {"dqs_out_{copy}": 1.0e-3, "logic_high": 1.2}


def test_operating_point_fails_on_a_missing_or_empty_print(tmp_path):
    from benches import ripple
    with pytest.raises(ripple.BenchError):
        ripple.operating_point(tmp_path)
    (tmp_path / "paths_op.txt").write_text("no operating point here\n")
    with pytest.raises(ripple.BenchError):
        ripple.operating_point(tmp_path)
