# ------------------------------------------------------------------
# bias_measure.py    Settling and band-table measurements of the bias
# ------------------------------------------------------------------

import math

import numpy as np

from benches.measure import MeasureError


# ---------------------------------------------------------------- settling

def period_average(time, values, period, step=10e-12):
    """Values on a uniform grid, averaged over one period that ends at each grid point.

    The average takes out the kicks that a switching line puts on the bias lines every edge,
    so the settling of the current itself is what remains.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    if period <= 0 or step <= 0:
        raise MeasureError("the period and the grid step must be positive")
    grid = np.arange(time[0], time[-1] + step / 2, step)
    grid[-1] = min(grid[-1], time[-1])
    sampled = np.interp(grid, time, values)
    width = max(1, int(round(period / step)))
    if width > grid.size:
        raise MeasureError("the waveform is shorter than one averaging period")
    total = np.cumsum(np.concatenate(([0.0], sampled)))
    average = (total[width:] - total[:-width]) / width
    return grid[width - 1:], average


def settle_time(time, values, start, end, tolerance=0.01, final_window=10e-9):
    """Time from start to the last point before end where values lie outside tolerance of
    their final value (the mean over the last final_window before end).

    A waveform that is still outside the band at end, or has no final value, can't be judged.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not start < end - final_window:
        raise MeasureError("the window must be longer than its final part")
    if time.size < 2 or time[0] > start or time[-1] < end:
        raise MeasureError(f"the waveform does not cover {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    tail = (time >= end - final_window) & (time <= end)
    final = float(np.mean(values[tail]))
    if not final > 0:
        raise MeasureError(f"the final value {final:.3g} is not positive")
    window = (time >= start) & (time <= end)
    outside = np.nonzero(np.abs(values[window] - final) > tolerance * final)[0]
    if outside.size == 0:
        return 0.0, final
    last = time[window][outside[-1]]
    if last >= end - final_window:
        raise MeasureError(f"the value is still outside {tolerance:.0%} of its final value at the end of the window")
    return last - start, final


def wait_cycles(step_seconds, cycle=7.5e-9):
    """Logic cycles that the band search waits after a band step: whole cycles plus one."""
    if not step_seconds >= 0 or not math.isfinite(step_seconds):
        raise MeasureError(f"a settle time of {step_seconds} can't be turned into cycles")
    return math.ceil(step_seconds / cycle - 1e-9) + 1


# ---------------------------------------------------------------- band table

def band_steps(currents):
    """Smallest and largest ratio of adjacent band currents and the span, band 0 the largest."""
    currents = np.asarray(currents, dtype=float)
    if currents.size != 8 or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MeasureError("the band table needs eight positive currents")
    ratios = currents[:-1] / currents[1:]
    if np.any(ratios <= 1):
        raise MeasureError("the band currents do not fall from band 0 to band 7")
    return float(ratios.min()), float(ratios.max()), float(currents[0] / currents[-1])
