# ------------------------------------------------------------------
# test_line_figures.py    Known-answer tests of the line and mismatch figures
# ------------------------------------------------------------------

import numpy as np
import pytest

from benches import line, measure, mismatch
from benches.spicebench import BenchError

TAU = 200e-12
OFFSET = 40e-12


def paths(tau=TAU, offset=OFFSET):
    return offset + tau * np.arange(1, 17)


# ---------------------------------------------------------------- lock ranges

def test_lock_range_of_a_known_band():
    low, high = line.lock_range(paths(), 15e-12)
    assert high == pytest.approx(OFFSET + 16 * TAU)
    assert low == pytest.approx((OFFSET + 16 * TAU) / 1.5)


def test_lock_range_starts_at_tap_10_for_a_long_zero_code_delay():
    # an offset above two cells puts D10 beyond D16/1.5
    low, _ = line.lock_range(paths(offset=600e-12), 15e-12)
    assert low == pytest.approx(600e-12 + 10 * TAU)


def test_lock_range_is_held_inside_the_detector_window():
    band = paths(offset=-800e-12)
    low, high = line.lock_range(band, 15e-12)
    assert low == pytest.approx(band[15] / 1.5)
    assert low > band[9]


def test_lock_range_refuses_garbled_bands():
    with pytest.raises(measure.MeasureError):
        line.lock_range(paths()[:15], 15e-12)
    with pytest.raises(measure.MeasureError):
        line.lock_range(paths()[::-1], 15e-12)
    with pytest.raises(measure.MeasureError):
        line.lock_range(paths(), -1e-12)


def test_range_figures_of_two_known_bands():
    ranges = {0: (2.0e-9, 3.0e-9), 1: (2.5e-9, 4.0e-9)}
    figures = line.range_figures(ranges)
    assert figures["f_high_mhz"] == pytest.approx(500.0)
    assert figures["f_low_mhz"] == pytest.approx(250.0)
    # 0.5 ns shared of the narrower 1.0 ns
    assert figures["band_overlap_pct"] == pytest.approx(50.0)


def test_range_figures_take_the_worst_overlap_in_either_order():
    ranges = {0: (2.0e-9, 3.0e-9), 1: (2.9e-9, 4.0e-9), 2: (3.0e-9, 5.0e-9)}
    assert line.range_figures(ranges)["band_overlap_pct"] == pytest.approx(10.0)
    ranges = {0: (2.0e-9, 3.0e-9), 1: (2.1e-9, 4.0e-9), 2: (3.9e-9, 4.9e-9)}
    assert line.range_figures(ranges)["band_overlap_pct"] == pytest.approx(10.0)


def test_a_gap_between_bands_is_a_negative_overlap():
    ranges = {0: (2.0e-9, 3.0e-9), 1: (3.5e-9, 4.5e-9)}
    assert line.range_figures(ranges)["band_overlap_pct"] == pytest.approx(-50.0)


def test_range_figures_refuse_a_band_that_locks_nothing():
    with pytest.raises(measure.MeasureError):
        line.range_figures({0: (3.0e-9, 2.0e-9), 1: (2.5e-9, 4.0e-9)})
    with pytest.raises(measure.MeasureError):
        line.range_figures({0: (2.0e-9, 3.0e-9)})


# ---------------------------------------------------------------- fine steps

def test_inl_of_a_straight_sweep_is_zero():
    assert np.max(np.abs(line.inl_lsb(100e-12 + 13e-12 * np.arange(32)))) == pytest.approx(0, abs=1e-9)


def test_inl_of_a_bowed_sweep():
    codes = np.arange(32)
    delays = 13e-12 * codes + 0.1e-12 * codes * (31 - codes)
    inl = line.inl_lsb(delays)
    # the bow peaks at codes 15 and 16, 0.1 * 15 * 16 / 13 LSB above the chord
    assert inl.max() == pytest.approx(0.1 * 15 * 16 / 13, rel=1e-6)
    assert line.inl_lsb(-delays[::-1] + delays[-1]).min() == pytest.approx(-inl.max(), rel=1e-6)


def test_inl_refuses_a_sweep_that_does_not_rise():
    with pytest.raises(measure.MeasureError):
        line.inl_lsb(np.linspace(1e-9, 0.5e-9, 32))
    with pytest.raises(measure.MeasureError):
        line.inl_lsb([1e-9, np.nan, 2e-9])


def test_code_sources_hold_each_bit():
    text = line.code_sources([(0, 0), (1e-9, 31), (2e-9, 16)], 1.2)
    rows = text.splitlines()
    assert len(rows) == 5
    assert rows[0] == "vfine0 fine0 0 pwl(0 0.0 1.000000e-09 0.0 1.050000e-09 1.2 2.000000e-09 1.2 2.050000e-09 0.0)"
    assert rows[4] == "vfine4 fine4 0 pwl(0 0.0 1.000000e-09 0.0 1.050000e-09 1.2)"


# ---------------------------------------------------------------- mismatch shares

def chain(*steps):
    return list(np.cumsum((0.0,) + steps))


def test_shares_of_known_paths():
    # gate, lead, cells, mux, fine of each path
    times = {"master": chain(100e-12, 150e-12, 3000e-12, 300e-12, 400e-12),
             "slave": chain(100e-12, 150e-12, 750e-12, 300e-12, 500e-12),
             "replica": chain(100e-12, 150e-12, 0.0, 300e-12, 300e-12)}
    result = mismatch.shares(times)
    assert result["gate"] == pytest.approx(0.0, abs=1e-18)
    assert result["cells"] == pytest.approx(0.0, abs=1e-18)
    assert result["fine"] == pytest.approx(500e-12 - 0.75 * 300e-12 - 0.25 * 400e-12)
    assert result["total"] == pytest.approx(sum(result[block] for block in mismatch.BLOCKS))


def test_a_late_slave_gives_a_positive_error_and_a_late_replica_a_negative_one():
    base = {path: chain(100e-12, 150e-12, 0.0, 300e-12, 300e-12) for path in mismatch.PATHS}
    late = dict(base, slave=chain(110e-12, 150e-12, 0.0, 300e-12, 300e-12))
    assert mismatch.shares(late)["gate"] == pytest.approx(10e-12)
    late = dict(base, replica=chain(110e-12, 150e-12, 0.0, 300e-12, 300e-12))
    assert mismatch.shares(late)["gate"] == pytest.approx(-7.5e-12)


def test_code_nodes_select_the_tap_and_fine_code():
    nodes = mismatch.code_nodes(15, 8)
    assert nodes[:5] == ["0", "0", "0", "vdd", "0"]
    assert nodes[5:] == ["0", "vdd", "vdd", "vdd"]
    assert mismatch.code_nodes(1, 0) == ["0"] * 9


def test_first_after_fails_without_an_edge():
    with pytest.raises(BenchError):
        mismatch.first_after(np.array([1e-9]), 2e-9, "out")
    with pytest.raises(BenchError):
        line.first_after(np.array([]), 0.0, "fb")


# ---------------------------------------------------------------- mismatch edges

VDD        = 1.2
CLOCK_RISE = 0.2e-9
CLOCK_FALL = 1.45e-9
RAMP       = 1e-12

# gate, lead, cells, mux and fine delay of each path, in ps
RISING  = {"master": (100, 150, 3000, 300, 400), "slave": (100, 150, 750, 300, 500),
           "replica": (100, 150, 0, 300, 300)}
FALLING = {"master": (110, 140, 3020, 290, 420), "slave": (90, 160, 740, 310, 290),
           "replica": (105, 145, 0, 305, 290)}


def path_nodes(path):
    tap = {"master": f"v(master_tap{mismatch.MASTER_TAP})", "slave": f"v(slave_tap{mismatch.SLAVE_TAP})"}
    nodes = [f"v({path}_in)", f"v({mismatch.LEADS[path]})", tap.get(path), f"v({path}_o)", f"v({path}_out)"]
    return nodes


def pulse_wave(rising=RISING, falling=FALLING, drop=()):
    """One pulse a node, crossing half the supply exactly at the chained edge times."""
    edges = {"v(rclk)": (CLOCK_RISE, CLOCK_FALL)}
    for path in mismatch.PATHS:
        up, down = CLOCK_RISE, CLOCK_FALL
        for node, rise_step, fall_step in zip(path_nodes(path), rising[path], falling[path]):
            up += rise_step * 1e-12
            down += fall_step * 1e-12
            if node is not None:
                edges[node] = (up, down)
    corners = sorted({0.0, 8e-9} | {time + sign * RAMP for pair in edges.values() for time in pair
                                    for sign in (-1, 1)})
    time = np.array(corners)
    wave = {"time": time}
    for node, (up, down) in edges.items():
        if node in drop:
            down = 9e-9
        wave[node] = np.interp(time, [0, up - RAMP, up + RAMP, down - RAMP, down + RAMP, 10e-9],
                               [0, 0, VDD, VDD, 0, 0])
    return wave


def expected_error(steps):
    return sum(mismatch.WEIGHTS[path] * sum(steps[path]) for path in mismatch.PATHS)


def test_both_edges_read_their_own_known_errors():
    result = mismatch.figures(pulse_wave(), VDD)
    # 1800 - 3950/4 - 3 * 850/4 and 1590 - 3980/4 - 3 * 845/4
    assert expected_error(RISING) == pytest.approx(175.0)
    assert expected_error(FALLING) == pytest.approx(-38.75)
    assert result["slave_error_ps"] == pytest.approx(175.0, abs=1e-3)
    assert result["slave_error_fall_ps"] == pytest.approx(-38.75, abs=1e-3)
    assert result["fine_share_ps"] == pytest.approx(500 - 400 / 4 - 3 * 300 / 4, abs=1e-3)
    assert result["fine_share_fall_ps"] == pytest.approx(290 - 420 / 4 - 3 * 290 / 4, abs=1e-3)
    assert result["cells_share_fall_ps"] == pytest.approx(740 - 3020 / 4, abs=1e-3)


def test_falling_shares_add_up_to_the_falling_error():
    result = mismatch.figures(pulse_wave(), VDD)
    for suffix in ("", "_fall"):
        total = sum(result[f"{block}_share{suffix}_ps"] for block in mismatch.BLOCKS)
        assert total == pytest.approx(result[f"slave_error{suffix}_ps"], abs=1e-6)


def test_swapped_edges_swap_the_figures():
    result = mismatch.figures(pulse_wave(rising=FALLING, falling=RISING), VDD)
    assert result["slave_error_ps"] == pytest.approx(-38.75, abs=1e-3)
    assert result["slave_error_fall_ps"] == pytest.approx(175.0, abs=1e-3)


def test_a_master_output_that_never_falls_fails():
    with pytest.raises(BenchError, match="master_out"):
        mismatch.figures(pulse_wave(drop=("v(master_out)",)), VDD)
    with pytest.raises(BenchError, match="rclk"):
        mismatch.figures(pulse_wave(drop=("v(rclk)",)), VDD)


def test_the_deck_stops_at_the_falling_edge():
    text = mismatch.control(1.2, 7.5e-9, ["v(master_out)"])
    lines = text.splitlines()
    assert lines.index("stop when v(master_out) > 1.08") < lines.index("delete all") \
        < lines.index("stop when v(master_out) < 0.12") < lines.index("resume") \
        < lines.index("wrdata mismatch.txt v(master_out)")
