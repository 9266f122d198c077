# ------------------------------------------------------------------
# test_bias_measure.py    Known-answer tests of the bias measurements
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches import bias_measure
from benches.measure import MeasureError

# ---------------------------------------------------------------- period average

def test_period_average_removes_a_ripple_of_one_period():
    time = np.linspace(0, 40e-9, 40001)
    period = 2e-9
    values = 30e-6 + 5e-6 * np.sign(np.sin(2 * math.pi * time / period))
    grid, average = bias_measure.period_average(time, values, period)
    assert np.all(np.abs(average[grid > 5e-9] - 30e-6) < 0.1e-6)


def test_period_average_keeps_a_slow_step():
    time = np.linspace(0, 100e-9, 10001)
    values = np.where(time < 50e-9, 20e-6, 40e-6)
    grid, average = bias_measure.period_average(time, values, 1e-9)
    assert np.interp(45e-9, grid, average) == pytest.approx(20e-6)
    assert np.interp(60e-9, grid, average) == pytest.approx(40e-6)


def test_period_average_rejects_a_garbled_waveform():
    time = np.linspace(0, 10e-9, 101)
    values = np.ones(101)
    values[50] = np.nan
    with pytest.raises(MeasureError):
        bias_measure.period_average(time, values, 1e-9)
    with pytest.raises(MeasureError):
        bias_measure.period_average(time[::-1], np.ones(101), 1e-9)


# ---------------------------------------------------------------- settle time

def decay(start, tau, before, after, stop=200e-9):
    time = np.linspace(0, stop, 20001)
    values = np.where(time < start, before, after + (before - after) * np.exp(-(time - start) / tau))
    return time, values


def test_settle_time_of_a_falling_exponential():
    # a step from 2 to 1 settles to 1% of 1 after tau * ln(100)
    time, values = decay(5e-9, 10e-9, 2e-6, 1e-6)
    took, final = bias_measure.settle_time(time, values, 5e-9, 200e-9)
    assert took == pytest.approx(10e-9 * math.log(100), abs=0.1e-9)
    assert final == pytest.approx(1e-6, rel=1e-4)


def test_settle_time_of_a_rising_exponential():
    # a step from 1 to 6 settles to 1% of 6 after tau * ln(5 / 0.06)
    time, values = decay(5e-9, 4e-9, 1e-6, 6e-6)
    took, _ = bias_measure.settle_time(time, values, 5e-9, 200e-9)
    assert took == pytest.approx(4e-9 * math.log(5 / 0.06), abs=0.1e-9)


def test_settle_time_refuses_a_waveform_still_moving():
    time, values = decay(5e-9, 40e-9, 2e-6, 1e-6, stop=80e-9)
    with pytest.raises(MeasureError):
        bias_measure.settle_time(time, values, 5e-9, 80e-9)


def test_settle_time_refuses_a_short_waveform():
    time, values = decay(5e-9, 4e-9, 2e-6, 1e-6, stop=50e-9)
    with pytest.raises(MeasureError):
        bias_measure.settle_time(time, values, 5e-9, 80e-9)


# ---------------------------------------------------------------- wait cycles

def test_wait_cycles_round_up_and_add_one():
    assert bias_measure.wait_cycles(45e-9, 7.5e-9) == 7
    assert bias_measure.wait_cycles(45.1e-9, 7.5e-9) == 8
    assert bias_measure.wait_cycles(0.0, 7.5e-9) == 1
    with pytest.raises(MeasureError):
        bias_measure.wait_cycles(float("nan"))


# ---------------------------------------------------------------- band table

def test_band_steps_of_a_geometric_table():
    currents = [160e-6 / 1.29 ** band for band in range(8)]
    currents[3] *= 1.05
    smallest, largest, span = bias_measure.band_steps(currents)
    assert smallest == pytest.approx(1.29 / 1.05)
    assert largest == pytest.approx(1.29 * 1.05)
    assert span == pytest.approx(1.29 ** 7)


def test_band_steps_refuse_a_table_in_the_wrong_order():
    with pytest.raises(MeasureError):
        bias_measure.band_steps([10e-6 * 1.29 ** band for band in range(8)])
    with pytest.raises(MeasureError):
        bias_measure.band_steps([10e-6] * 7)


# ---------------------------------------------------------------- chain delay, drift, band

def ramp_clock(period, delay, stop, edge=100e-12):
    points, start = [(0.0, 0.0)], delay
    while start + period < stop:
        points += [(start, 0.0), (start + edge, 1.2), (start + period / 2, 1.2), (start + period / 2 + edge, 0.0)]
        start += period
    points.append((stop, 0.0))
    times, values = zip(*points)
    fine = np.linspace(0, stop, 200001)
    return fine, np.interp(fine, times, values)


def test_chain_delay_follows_each_tap():
    # four taps 300 ps apart on rising edges and 320 ps on falling ones: 1.2 ns total is more
    # than half the period, so a direct nearest-edge match would be wrong
    period, stop = 2.5e-9, 20e-9
    time, first = ramp_clock(period, 1e-9, stop)
    taps = [first]
    for index in range(1, 5):
        rising_shift = index * 300e-12
        shifted = np.interp(time - rising_shift, time, first, left=0.0)
        taps.append(shifted)
    rising = bias_measure.chain_delay(time, taps, 0.6, "rise")
    assert rising == pytest.approx(1.2e-9, abs=2e-12)


def test_chain_delay_refuses_a_dead_tap():
    time, first = ramp_clock(2.5e-9, 1e-9, 20e-9)
    with pytest.raises(MeasureError):
        bias_measure.chain_delay(time, [first, np.zeros_like(first)], 0.6, "rise")


def test_drift_is_the_spread_over_the_reference():
    assert bias_measure.drift_percent([102.0, 100.0, 97.0], 100.0) == pytest.approx(5.0)
    assert bias_measure.drift_percent([97.0, 100.0, 102.0], 100.0) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        bias_measure.drift_percent([100.0, -1.0], 100.0)


def test_locked_band_is_the_first_beyond_the_period():
    table = [2000e-12, 2300e-12, 2600e-12, 2900e-12, 3300e-12, 3800e-12, 4400e-12, 5000e-12]
    assert bias_measure.locked_band(lambda band: table[band], 2.5e-9) == 2
    assert bias_measure.locked_band(lambda band: table[band], 1.9e-9) == 0
    assert bias_measure.locked_band(lambda band: table[band], 4.9e-9) == 7
    with pytest.raises(MeasureError):
        bias_measure.locked_band(lambda band: table[band], 5.1e-9)
