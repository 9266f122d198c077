# ------------------------------------------------------------------
# ripple_figures.py    Edge shifts under supply ripple, and lock codes
# ------------------------------------------------------------------

import math

import numpy as np

from benches import measure


# ---------------------------------------------------------------- lock and slave codes

def lock_code(paths, delta, period):
    """Tap (1 to 16) and fine code at which the master path sits one period after the
    replica, as the search finds them: the latest tap from 9 on that is not late."""
    paths = np.asarray(paths, dtype=float)
    if paths.shape != (16,) or delta <= 0:
        raise measure.MeasureError("a lock code needs 16 path delays and a positive fine step")
    if paths[15] <= period:
        raise measure.MeasureError("tap 16 lies within one period, so the band is too fast")
    early = [tap for tap in range(9, 17) if paths[tap - 1] <= period]
    coarse = max(early) if early else 9
    fine = int(round((period - paths[coarse - 1]) / delta))
    return coarse, min(max(fine, 0), 31)


def slave_code(coarse, fine, k_steps):
    """Slave tap (1 to 16) and fine code for a master at (coarse, fine), mapped as the logic
    maps it: a quarter of C*K + F, with K in quarter steps and the fine code rounded."""
    if not (1 <= coarse <= 16 and 0 <= fine <= 31 and 1 <= k_steps < 16):
        raise measure.MeasureError(f"no slave code for tap {coarse}, fine {fine}, K {k_steps}")
    k_quarter = int(round(4 * k_steps))
    tap_part = (coarse & 3) * k_quarter
    quarter = tap_part + 4 * fine
    wrap = quarter >= 4 * k_quarter
    remainder = quarter - 4 * k_quarter if wrap else quarter
    tap = (coarse >> 2) + int(wrap)
    if tap == 0:
        return 1, 0
    return tap, min((remainder + 8) >> 4, 31)


def code_word(tap, fine):
    """s_code bits 8 to 0 of a tap (1 to 16) and fine code."""
    word = (tap - 1) << 5 | fine
    return [word >> bit & 1 for bit in range(8, -1, -1)]


# ---------------------------------------------------------------- edge shifts

MAX_DELAY = 5e-9

def delays(time, start, stop, vdd, edge):
    """Delay of each stop edge after the start edge that launched it, with the start times.

    The run starts from rest, so the k-th stop edge of a direction belongs to the k-th start
    edge; at the slow corner the strobe lies more than a period after clk_in, where the next
    edge would pick the wrong one. Both waveforms are read at half the supply.
    """
    starts = measure.crossings(time, start, vdd / 2, edge)
    stops = measure.crossings(time, stop, vdd / 2, edge)
    count = min(starts.size, stops.size)
    if count == 0:
        raise measure.MeasureError(f"no {edge} edge to pair")
    found = stops[:count] - starts[:count]
    if np.any(found <= 0) or np.any(found > MAX_DELAY):
        raise measure.MeasureError(f"{edge} edges do not pair within 0 to {MAX_DELAY * 1e9:g} ns")
    return starts[:count], found


def shifts(reference, copy, tolerance=0.2e-9):
    """Edge-by-edge change of a copy's delays against the reference copy, matched by the
    start edge's time; both are (start times, delays) pairs."""
    ref_times, ref_delays = (np.asarray(part, dtype=float) for part in reference)
    times, values = (np.asarray(part, dtype=float) for part in copy)
    if ref_times.size == 0 or times.size == 0:
        raise measure.MeasureError("a copy shows no edges")
    position = np.clip(np.searchsorted(ref_times, times), 1, max(ref_times.size - 1, 1))
    before = ref_times[position - 1]
    after = ref_times[np.minimum(position, ref_times.size - 1)]
    nearest = np.where(np.abs(times - before) <= np.abs(after - times), position - 1,
                       np.minimum(position, ref_times.size - 1))
    matched = np.abs(ref_times[nearest] - times) <= tolerance
    if matched.sum() < times.size - 1:
        raise measure.MeasureError(f"only {int(matched.sum())} of {times.size} edges match the reference copy")
    return times[matched], values[matched] - ref_delays[nearest[matched]]


def midpoint(high, low):
    """The mean of two copies' delays, edge by edge, as (start times, delays)."""
    times, change = shifts(low, high)
    _, low_delays = shifts((times, np.zeros_like(times)), low)
    if low_delays.size != times.size:
        raise measure.MeasureError("the two quasi-static copies show different edges")
    return times, low_delays + change / 2


def sine_pp(times, changes, frequency):
    """Peak-to-peak of the sinusoid at the ripple frequency that fits the changes best.

    No constant term is fitted: the changes are taken against a ripple-free reference in the
    same run, so a window shorter than the ripple period still fixes both phases.
    """
    times = np.asarray(times, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if times.size < 3 or times.shape != changes.shape:
        raise measure.MeasureError("a sine fit needs three changes or more")
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.cos(omega * times), np.sin(omega * times)])
    if np.linalg.cond(basis) > 1e3:
        raise measure.MeasureError(f"the edges cover too little of a {frequency / 1e6:g} MHz period")
    (cosine, sine), *_ = np.linalg.lstsq(basis, changes, rcond=None)
    return 2 * math.hypot(cosine, sine)


def pair_pp(up, down):
    """Quasi-static peak-to-peak from the supply's two extremes: the mean edge-by-edge
    difference of the high copy against the low one, as (start times, delays) pairs."""
    _, change = shifts(down, up)
    if change.size < 2:
        raise measure.MeasureError("the quasi-static pair shares fewer than two edges")
    return abs(float(np.mean(change)))
