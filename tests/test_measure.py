# ------------------------------------------------------------------
# test_measure.py    Known-answer tests of the edge measurements
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches import measure


def square(period, delay, duty, stop, edge=50e-12, points=20):
    """A trapezoid clock with linear edges, sampled finely around each edge."""
    times, values = [0.0], [0.0]
    start = delay
    while start + period < stop:
        for corner, level in ((start, 0.0), (start + edge, 1.2),
                              (start + duty * period, 1.2), (start + duty * period + edge, 0.0)):
            times.append(corner)
            values.append(level)
        start += period
    times.append(stop)
    values.append(0.0)
    fine = np.unique(np.concatenate([np.linspace(a, b, points) for a, b in zip(times[:-1], times[1:])]))
    return fine, np.interp(fine, times, values)


# ---------------------------------------------------------------- crossings

def test_rising_edges_of_a_known_clock():
    time, volts = square(2.5e-9, 0.3e-9, 0.5, 20e-9)
    rises = measure.crossings(time, volts, 0.6, "rise")
    assert rises[0] == pytest.approx(0.3e-9 + 25e-12, abs=1e-15)
    assert measure.period(rises) == pytest.approx(2.5e-9, rel=1e-9)


def test_falling_edges_follow_the_duty_cycle():
    time, volts = square(2.5e-9, 0.3e-9, 0.45, 20e-9)
    rises = measure.crossings(time, volts, 0.6, "rise")
    falls = measure.crossings(time, volts, 0.6, "fall")
    assert falls[0] - rises[0] == pytest.approx(0.45 * 2.5e-9, abs=1e-15)


def test_edge_direction_is_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    volts = np.array([0.0, 1.2, 1.2, 0.0])
    assert measure.crossings(time, volts, 0.6, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, volts, 0.6, "fall") == pytest.approx([2.5])


def test_crossings_refuse_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.6, "rise")
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 0.0, 1.0], [0.0, 1.0, 0.0], 0.6, "rise")
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, math.nan, 0.0], 0.6, "rise")
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.6, "up")


def test_period_needs_two_edges():
    with pytest.raises(measure.MeasureError):
        measure.period([1.0])


# ---------------------------------------------------------------- pairing

def test_following_pairs_each_edge_with_the_next():
    reference = np.array([0.0, 10.0, 20.0])
    later = np.array([2.5, 12.5, 22.6])
    kept, difference = measure.following(reference, later, 5.0)
    assert kept == pytest.approx([0.0, 10.0, 20.0])
    assert difference == pytest.approx([2.5, 2.5, 2.6])


def test_following_drops_edges_outside_the_window():
    kept, difference = measure.following([0.0, 10.0], [7.0, 12.0], 5.0)
    assert kept == pytest.approx([10.0])
    assert difference == pytest.approx([2.0])


@pytest.mark.parametrize("reference", [[0.0, 10.0], [10.0, 0.0][::-1]])
def test_nearest_takes_the_closer_edge_in_both_orders(reference):
    assert measure.nearest(reference, [3.0, 7.0]) == pytest.approx([3.0, -3.0])


def test_nearest_is_signed():
    assert measure.nearest([0.0, 10.0, 20.0], [9.0, 11.0]) == pytest.approx([-1.0, 1.0])


# ---------------------------------------------------------------- codes

def test_decode_reads_the_first_bit_as_most_significant():
    high, low = np.array([1.2]), np.array([0.0])
    assert measure.decode([high, low, low], 1.2)[0] == 4
    assert measure.decode([low, low, high], 1.2)[0] == 1


def test_sample_holds_the_last_point():
    assert measure.sample([0.0, 1.0, 2.0], [5, 6, 7], [1.5, 2.0]) == pytest.approx([6, 7])
    with pytest.raises(measure.MeasureError):
        measure.sample([0.0, 1.0], [5, 6], [3.0])


def test_held_from_finds_the_last_rise():
    time = np.arange(6.0)
    assert measure.held_from(time, [0, 1.2, 0, 1.2, 1.2, 1.2], 0.6) == 3.0
    assert measure.held_from(time, [0, 1.2, 1.2, 1.2, 1.2, 0], 0.6) is None


def test_cell_delay_of_a_known_line():
    taps = 30e-12 + 150e-12 * np.arange(1, 17)
    taps[:3] -= 20e-12  # the first cells see the gate's sharper edge
    assert measure.cell_delay(taps) == pytest.approx(150e-12, rel=1e-9)


@pytest.mark.parametrize("taps", [np.arange(15) * 1e-10, np.arange(16)[::-1] * 1e-10,
                                  np.r_[np.arange(15), np.nan] * 1e-10])
def test_cell_delay_refuses_a_short_falling_or_garbled_line(taps):
    with pytest.raises(measure.MeasureError):
        measure.cell_delay(taps)


# ---------------------------------------------------------------- files and figures

def test_read_wrdata_by_name(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1.2\n 1e-9 1.2 0\n")
    columns = measure.read_wrdata(path, ["time", "v(b)"])
    assert columns["v(b)"] == pytest.approx([1.2, 0.0])


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 0\n 1e-9\n", " time v(a)\n 0 x\n"])
def test_read_wrdata_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["time", "v(a)"])


def test_read_wrdata_refuses_a_missing_vector_or_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["time", "v(b)"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["time"])


def test_figure_line_refuses_nan():
    assert measure.figure_line("locked", 1) == "locked = 1"
    with pytest.raises(measure.MeasureError):
        measure.figure_line("jitter_pp_ps", math.nan)


def test_print_figures_adds_cpu_and_prints_in_order(capsys):
    import resource
    started = resource.getrusage(resource.RUSAGE_SELF)
    measure.print_figures({"b_ps": 2.5, "a_ps": 10}, started)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["b_ps", "a_ps", "cpu_s"]
    assert float(lines[0].split(" = ")[1]) == 2.5
    assert float(lines[2].split(" = ")[1]) >= 0


def test_print_figures_refuses_a_value_that_is_not_a_number():
    import resource
    started = resource.getrusage(resource.RUSAGE_SELF)
    with pytest.raises(ValueError):
        measure.print_figures({"slave_error_ps": "garbled"}, started)
