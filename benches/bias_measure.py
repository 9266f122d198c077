# ------------------------------------------------------------------
# bias_measure.py    Settling and band-table measurements of the bias
# ------------------------------------------------------------------

import math

import numpy as np

from benches import measure
from benches.measure import MeasureError


# ---------------------------------------------------------------- settling

def period_average(time, values, period, step=10e-12):
    """Values on a uniform grid, averaged over one period that ends at each grid point.

    The average takes out the kicks that a switching line puts on the bias lines every edge,
    so the settling of the current itself is what remains.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    measure.check_waveform(time, values)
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


# ---------------------------------------------------------------- line delay and drift

def chain_delay(time, taps, level, edge, back=3):
    """Delay from an edge of the first tap to the same edge at the last, followed tap by tap.

    The edge is the back-th from the end of the first tap that the last tap still shows, so
    the bias has settled under the switching line. Each cell must be shorter than a period.
    """
    if len(taps) < 2:
        raise MeasureError("a chain needs two taps or more")
    edges = [measure.crossings(time, tap, level, edge) for tap in taps]
    if edges[0].size < back:
        raise MeasureError(f"the first tap shows {edges[0].size} {edge} edges, fewer than {back}")
    start = edges[0][-back]
    now = start
    for index, found in enumerate(edges[1:], 1):
        later = found[found > now]
        if later.size == 0:
            raise MeasureError(f"tap {index} shows no {edge} edge after {now * 1e9:.3f} ns")
        now = later[0]
    return now - start


def drift_percent(delays, reference):
    """Spread of the delays over temperature, in percent of the reference delay."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2 or not np.all(np.isfinite(delays)) or np.any(delays <= 0) or not reference > 0:
        raise MeasureError("drift needs two positive delays or more and a positive reference")
    return float((delays.max() - delays.min()) / reference * 100)


def locked_band(d16, period, bands=8):
    """The first band, fastest to slowest, whose D16 exceeds the period, by bisection.

    d16 is a function of the band; D16 grows with the band. No band beyond the period is an
    error, because the loop would find none either.
    """
    low, high = 0, bands - 1
    while low < high:
        middle = (low + high) // 2
        if d16(middle) > period:
            high = middle
        else:
            low = middle + 1
    if not d16(low) > period:
        raise MeasureError(f"no band gives D16 beyond {period * 1e12:.0f} ps")
    return low
