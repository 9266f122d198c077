# ------------------------------------------------------------------
# model_measure.py    Event and settling measurements of the model
# ------------------------------------------------------------------

import re

import numpy as np

from benches.measure import MeasureError

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


# ---------------------------------------------------------------- event files

def read_vcd(path, names):
    """Changes of one-bit event nodes in an ngspice eprvcd file, by name: times and levels
    (0, 1, or -1 for an unknown state), the initial values at time 0."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise MeasureError(f"{path} has no VCD header")
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not scale:
        raise MeasureError(f"{path} has no timescale")
    unit = int(scale.group(1)) * UNITS[scale.group(2)]
    codes = {}
    for size, code, name in re.findall(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)\s+\$end", header):
        if int(size) != 1:
            raise MeasureError(f"{path}: {name} is not a one-bit node")
        codes[code] = name
    missing = [name for name in names if name not in codes.values()]
    if missing:
        raise MeasureError(f"{path} lacks the nodes {', '.join(missing)}")
    changes = {name: ([], []) for name in names}
    time = 0.0
    for token in body.split():
        if token.startswith("$"):
            continue
        if token.startswith("#"):
            try:
                time = int(token[1:]) * unit
            except ValueError:
                raise MeasureError(f"{path}: bad time {token}") from None
            continue
        level, code = token[0], token[1:]
        if level not in "01xXzZ" or code not in codes:
            raise MeasureError(f"{path}: bad change {token}")
        name = codes[code]
        if name in changes:
            changes[name][0].append(time)
            changes[name][1].append(int(level) if level in "01" else -1)
    return {name: (np.array(times), np.array(levels, dtype=int)) for name, (times, levels) in changes.items()}


def read_edges(path):
    """Rising edges of ref, fb and strobe from the model's edge log: lines of a letter (r, f,
    s) and a time in ns, in time order."""
    names = {"r": "ref", "f": "fb", "s": "strobe"}
    found = {name: [] for name in names.values()}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != 2 or words[0] not in names:
            raise MeasureError(f"{path} line {number} is not an edge: {line!r}")
        try:
            found[names[words[0]]].append(float(words[1]) * 1e-9)
        except ValueError:
            raise MeasureError(f"{path} line {number} holds no time") from None
    edges = {name: np.array(times) for name, times in found.items()}
    if edges["ref"].size == 0:
        raise MeasureError(f"{path} holds no ref edge")
    if any(np.any(np.diff(times) <= 0) for times in edges.values()):
        raise MeasureError(f"{path} holds edges out of time order")
    return edges


def rising(change):
    """Times at which a node goes from 0 to 1."""
    times, levels = change
    if times.size == 0:
        return times
    before = np.concatenate(([-1], levels[:-1]))
    return times[(levels == 1) & (before == 0)]


def level_at(change, instant):
    """Level of a node at an instant (the last change at or before it); -1 if none."""
    times, levels = change
    index = np.searchsorted(times, instant, side="right") - 1
    return int(levels[index]) if index >= 0 else -1


def bus(changes, names):
    """A bus from its bit changes, most significant first: times and integer values, one entry
    for each instant at which a bit changes, with the value after every change at that instant.
    A bus with an unknown bit reads -1."""
    instants = np.unique(np.concatenate([changes[name][0] for name in names]))
    values = []
    for instant in instants:
        bits = [level_at(changes[name], instant) for name in names]
        if min(bits) < 0:
            values.append(-1)
            continue
        value = 0
        for bit in bits:
            value = value * 2 + bit
        values.append(value)
    return instants, np.array(values, dtype=int)


# ---------------------------------------------------------------- loop figures

def phase_errors(ref, fb):
    """For each fb rising edge, its distance from the nearest ref rising edge (signed)."""
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if ref.size < 2:
        raise MeasureError("a phase error needs two ref edges or more")
    position = np.clip(np.searchsorted(ref, fb), 1, ref.size - 1)
    before, after = ref[position - 1], ref[position]
    nearest = np.where(np.abs(fb - before) <= np.abs(after - fb), before, after)
    return fb - nearest


def settle_time(ref, fb, start, tolerance, following=4):
    """Time from start to the first fb edge after which every fb error stays within tolerance
    to the end, with at least `following` edges after it, or None. Edges before start are
    ignored."""
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    fb = np.asarray(fb, dtype=float)
    fb = fb[fb > start]
    if fb.size < 8:
        raise MeasureError(f"only {fb.size} fb edges follow the start")
    error = phase_errors(ref, fb)
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if outside.size == 0:
        return float(fb[0] - start)
    if outside[-1] + 1 > fb.size - following:
        return None
    return float(fb[outside[-1] + 1] - start)


def longest_run(values):
    """Most consecutive moves of a sequence in one direction (repeats are not moves)."""
    steps = np.diff(np.asarray(values, dtype=float))
    steps = np.sign(steps[steps != 0])
    if steps.size == 0:
        return 0
    longest = run = 1
    for before, after in zip(steps[:-1], steps[1:]):
        run = run + 1 if after == before else 1
        longest = max(longest, run)
    return longest
