# ------------------------------------------------------------------
# measure.py    Edge and code measurements for the segtap benches
# ------------------------------------------------------------------

import math
import re
import resource

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that can't be measured."""


# ---------------------------------------------------------------- waveform files

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not header or not rows:
        raise MeasureError(f"{path} holds no waveform")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks the vectors {', '.join(missing)}")
    bad = [number for number, row in enumerate(rows, 2) if len(row) != len(header)]
    if bad:
        raise MeasureError(f"{path} line {bad[0]} has {len(rows[bad[0] - 2])} fields, not {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in names}


# ---------------------------------------------------------------- edges

def check_waveform(time, values):
    """Refuse a waveform that a measurement can't read: unequal or short arrays, a value that
    is not finite, or time that does not rise."""
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")


def crossings(time, values, level, edge):
    """Times at which values cross level in the given direction (rise or fall), interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    check_waveform(time, values)
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def following(reference, later, window):
    """For each reference edge, the first later edge within (0, window], as a difference."""
    reference = np.asarray(reference, dtype=float)
    later = np.asarray(later, dtype=float)
    if window <= 0:
        raise MeasureError("the window must be positive")
    if later.size == 0:
        return np.array([]), np.array([])
    position = np.searchsorted(later, reference, side="right")
    kept = position < later.size
    difference = later[position[kept]] - reference[kept]
    inside = difference <= window
    return reference[kept][inside], difference[inside]


def nearest(reference, later):
    """For each later edge, its difference from the nearest reference edge (signed)."""
    reference = np.asarray(reference, dtype=float)
    later = np.asarray(later, dtype=float)
    if reference.size == 0:
        raise MeasureError("there is no reference edge")
    position = np.clip(np.searchsorted(reference, later), 1, max(reference.size - 1, 1))
    before = reference[position - 1]
    after = reference[np.minimum(position, reference.size - 1)]
    choice = np.where(np.abs(later - before) <= np.abs(after - later), before, after)
    return later - choice


def period(edges):
    """Mean period of a train of same-direction edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("a period needs two edges or more")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


# ---------------------------------------------------------------- codes

def decode(bits, vdd):
    """Integer codes from bit waveforms, most significant first, read at half the supply."""
    if not bits:
        raise MeasureError("no bits to decode")
    if len({np.shape(bit) for bit in bits}) != 1:
        raise MeasureError("the bit waveforms differ in length")
    code = np.zeros(np.asarray(bits[0]).shape, dtype=int)
    for bit in bits:
        code = code * 2 + (np.asarray(bit) > vdd / 2)
    return code


def sample(time, values, instants):
    """Values at given instants, held from the last time point at or before each."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasureError("an instant lies outside the waveform")
    return np.asarray(values)[np.searchsorted(time, instants, side="right") - 1]


def held_from(time, level, threshold):
    """Time from which level stays above threshold to the end, or None."""
    level = np.asarray(level, dtype=float)
    if level.size == 0:
        raise MeasureError("the waveform is empty")
    low = np.nonzero(level <= threshold)[0]
    if low.size == 0:
        return float(time[0])
    if low[-1] == level.size - 1:
        return None
    return float(time[low[-1] + 1])


def cell_delay(taps):
    """Mean cell delay of a line from its 16 tap delays, leaving out taps 1 to 3, whose
    cells see the gate's sharper edge."""
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (16,) or not np.all(np.isfinite(taps)):
        raise MeasureError("a line has 16 finite tap delays")
    steps = np.diff(taps[3:])
    if np.any(steps <= 0):
        raise MeasureError("the tap delays do not rise along the line")
    return float(np.mean(steps))


def figure_line(name, value, digits=4):
    """One 'name = value' line as signoff reads it."""
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise MeasureError(f"{name!r} is no figure name")
    if isinstance(value, float) and not math.isfinite(value):
        raise MeasureError(f"figure {name} is not finite")
    return f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}"


def print_figures(figures, started):
    """Print each figure, with the CPU time of this process since started and of every child."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (own.ru_utime + own.ru_stime - started.ru_utime - started.ru_stime
                        + children.ru_utime + children.ru_stime)
    for name, value in figures.items():
        print(figure_line(name, value if isinstance(value, int) else float(value)))
