#!/usr/bin/env python3
# ------------------------------------------------------------------
# model.py    Behavioural loop bench of the segtap DLL
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, model_loop, model_measure, registers  # noqa: E402
from benches.spicebench import BenchError, environment, tran_iterations  # noqa: E402

FREQUENCY     = 400e6
COLD_CYCLES   = 600        # logic cycles from reset release, past the 3 us row at 400 MHz
SETTLE_CYCLES = 40         # logic cycles after lock before a disturbance
STEP_CYCLES   = 200        # logic cycles after each period step
PERIOD_STEP   = 100e-12
SLEEP_WAKE    = 3
SLEEP_RUNS    = {4: 32, 15: 1}   # update exponent k and the intervals run at each
JUMP_CYCLES   = 1600       # logic cycles after a clock jump, past the harmonic probe
JUMP_CORNER   = "tt_1p20V_25C"
CTRL_FALLBACK = 0b101      # enable, fallback mode, auto relock
RANGE_LOW     = 100        # MHz, bisection ends beyond the lockable range
RANGE_HIGH    = 1200
RANGE_STEPS   = 4
WRITE_HOLD    = 20e-9      # 1.5 logic cycles at 300 MHz
# A run that ends near an update runs on past the harmonic probe, which
# shows a probe code for about 5 logic cycles.
PROBE_CYCLES  = 16


# ---------------------------------------------------------------- runs

class Loop:
    """The behavioural loop at one corner: its tables, and runs that start from reset."""

    def __init__(self, setting, blocks):
        self.setting = setting
        self.blocks = blocks

    def run(self, segments, writes, stop):
        """A run from reset; the read port is left on STATUS after the last write, which is
        held for WRITE_HOLD so that the logic takes it whatever its clock's phase."""
        after = writes[-1][0] + WRITE_HOLD if writes else model_loop.RESET_END + 1e-9
        status = [(after, False, registers.ADDRESS["status"], 0)]
        return model_loop.run(self.setting, self.blocks, segments, list(writes) + status, stop)

    def cold(self, frequency, cycles=COLD_CYCLES):
        stop = model_loop.RESET_END + cycles * 4 / frequency
        changes = self.run([(model_loop.CLOCK_START, 1 / frequency)], [], stop)
        result = model_loop.summary(changes)
        print(f"cold start at {frequency / 1e6:.0f} MHz: lock at "
              + ("none" if result["lock_time"] is None else f"{result['lock_time'] * 1e6:.3f} us")
              + f", range flag {result['range']}, {model_loop.final_state(changes)}")
        return changes, result

    def position(self, changes, start, stop):
        """Master delay against the replica (s), from the tabled delays at each code change
        between start and stop, on the band that the logic holds."""
        times, codes = model_loop.master_codes(changes)
        band_times, bands = model_measure.bus(changes, ["band2", "band1", "band0"])
        inside = (times >= start) & (times <= stop)
        delays = []
        for instant, code in zip(times[inside], codes[inside]):
            band = int(bands[np.searchsorted(band_times, instant, side="right") - 1])
            state = self.state(band)
            delays.append(model_loop.master_delay(state, (code >> 5) + 1, code & 31))
        return times[inside], np.array(delays)

    def state(self, band):
        return model_loop.band_state(self.blocks, band)


def range_seen(changes):
    times, levels = changes["out_of_range"]
    return int(np.any(levels == 1))


def lock_time(loop):
    changes, result = loop.cold(FREQUENCY)
    return result["lock_time"]


def range_runs(loop):
    figures = {}
    for mhz in (300, 533):
        changes, result = loop.cold(mhz * 1e6)
        figures[f"locked_{mhz}"] = result["locked"]
        figures[f"range_{mhz}"] = range_seen(changes)
        if result["lock_time"] is not None:
            figures[f"lock_time_{mhz}_us"] = result["lock_time"] * 1e6
    for mhz in (250, 650):
        changes, result = loop.cold(mhz * 1e6)
        figures[f"flag_{mhz}"] = result["range"]
    return figures


def at_period(loop, changes, period):
    """Whether the master ends within two fine steps of one period, not at a multiple."""
    _, delays = loop.position(changes, 0.0, np.inf)
    band = int(model_measure.bus(changes, ["band2", "band1", "band0"])[1][-1])
    return abs(delays[-1] - loop.blocks["offset"] - period) <= 2 * loop.state(band)["step"][0]


def lockable_range(loop, figures):
    """Lowest and highest clock that the model locks from reset at D = T, by bisection on
    the logarithm of the frequency, to RANGE_STEPS halvings. Each end starts from a range
    end that locks (300 or 533 MHz) and from the limit beyond it, or the other range end
    where that one does not lock."""
    found = {}
    low_locks, high_locks = figures.get("locked_300") == 1, figures.get("locked_533") == 1
    for name, inside, beyond in (("low", 300 if low_locks else 533 if high_locks else None,
                                  RANGE_LOW if low_locks else 300),
                                 ("high", 533 if high_locks else 300 if low_locks else None,
                                  RANGE_HIGH if high_locks else 533)):
        if inside is None:
            continue
        inside, beyond = inside * 1e6, beyond * 1e6
        for _ in range(RANGE_STEPS):
            middle = np.sqrt(inside * beyond)
            changes, result = loop.cold(middle)
            if result["locked"] and not result["range"] and at_period(loop, changes, 1 / middle):
                inside = middle
            else:
                beyond = middle
        found[f"range_{name}_mhz"] = inside / 1e6
    return found


def step_run(loop, locked_at):
    """A period step of +100 ps after lock, then back by -100 ps: the longest run of master
    moves in one direction and the lock losses after the first lock."""
    period = 1 / FREQUENCY
    cycle = 4 * period
    first = model_loop.RESET_END + locked_at + SETTLE_CYCLES * cycle
    second = first + STEP_CYCLES * cycle
    stop = second + STEP_CYCLES * cycle
    segments = [(model_loop.CLOCK_START, period), (first, period + PERIOD_STEP), (second, period)]
    changes = loop.run(segments, [], stop)
    result = model_loop.summary(changes)
    _, delays = loop.position(changes, first, stop)
    return {"step_longest_run": model_measure.longest_run(delays), "step_losses": result["losses"],
            "step_locked": result["locked"]}


def sleep_run(loop, locked_at, k):
    """Compensated mode at update exponent k, started in lock: the net master move in fine
    steps over the intervals run (read after the harmonic probe has returned), and the lock
    losses."""
    period = 1 / FREQUENCY
    cycle = 4 * period
    write = model_loop.RESET_END + locked_at + SETTLE_CYCLES * cycle
    start = write + 4 * cycle
    stop = start + (SLEEP_RUNS[k] * 2 ** k + PROBE_CYCLES) * cycle
    word = SLEEP_WAKE << 4 | k
    changes = loop.run([(model_loop.CLOCK_START, period)],
                       [(write, True, registers.ADDRESS["interval"], word)], stop)
    result = model_loop.summary(changes)
    times, delays = loop.position(changes, 0.0, stop)
    before = delays[np.searchsorted(times, start, side="right") - 1]
    band = model_measure.bus(changes, ["band2", "band1", "band0"])[1][-1]
    step = loop.state(int(band))["step"][0]
    return {f"sleep_k{k}_steps": round(abs(delays[-1] - before) / step, 3), f"sleep_k{k}_losses": result["losses"],
            f"sleep_k{k}_locked": result["locked"]}


def mode_run(loop, locked_at):
    """A change to fallback mode while locked, which restarts the search: lock again within
    the cold-start bound, and held to the end."""
    cycle = 4 / FREQUENCY
    write = model_loop.RESET_END + locked_at + SETTLE_CYCLES * cycle
    stop = write + COLD_CYCLES * cycle
    changes = loop.run([(model_loop.CLOCK_START, 1 / FREQUENCY)],
                       [(write, True, registers.ADDRESS["ctrl"], CTRL_FALLBACK)], stop)
    rises, _ = model_loop.lock_edges(changes)
    again = rises[rises > write + cycle]
    figures = {"mode_locked": int(model_loop.locked_at(changes, stop))}
    if again.size:
        figures["mode_relock_us"] = (again[0] - write) * 1e6
    return figures


def jump_run(loop, locked_at, factor):
    """The clock jumps to factor times its rate while locked: it must end locked at D = T
    (within two fine steps) or with the range flag."""
    period = 1 / FREQUENCY
    jump = model_loop.RESET_END + locked_at + SETTLE_CYCLES * 4 * period
    stop = jump + JUMP_CYCLES * 4 * period / factor
    changes = loop.run([(model_loop.CLOCK_START, period), (jump, period / factor)], [], stop)
    result = model_loop.summary(changes)
    times, delays = loop.position(changes, 0.0, stop)
    band = int(model_measure.bus(changes, ["band2", "band1", "band0"])[1][-1])
    error = delays[-1] - loop.blocks["offset"] - period / factor
    at_period = result["locked"] == 1 and abs(error) <= 2 * loop.state(band)["step"][0]
    print(f"clock jump to {factor}x: range flag {result['range']}, lock {result['locked']}, "
          f"D - T {error * 1e12:.0f} ps, {model_loop.final_state(changes)}")
    return {f"jump{factor}_ok": int(at_period or result["range"] == 1),
            f"jump{factor}_error_ps": error * 1e12}


# ---------------------------------------------------------------- bench

def main():
    started = model_loop.cpu_seconds()
    figures, missing = {}, []
    try:
        setting = environment("model", [model_loop.LIBRARY])
        blocks = model_loop.measure_blocks(setting)
        print("block CPU s:", " ".join(f"{name} {value:.1f}" for name, value in blocks["cpu"].items()))
        for band in range(8):
            state = model_loop.band_state(blocks, band)
            how = "measured" if (band, 1) in blocks["lines"] else "interpolated"
            print(f"band {band}: D16 {state['rise'][15] * 1e12:7.1f} ps rise, "
                  f"{state['fall'][15] * 1e12:7.1f} ps fall, tau {state['tau'] * 1e12:6.1f} ps, "
                  f"delta {state['step'][0] * 1e12:5.2f}/{state['step'][1] * 1e12:5.2f} ps ({how})")
        fallback = blocks["lines"][model_loop.FALLBACK, 0]
        print(f"band {model_loop.FALLBACK} fallback: D16 {fallback['rise'][15] * 1e12:7.1f} ps rise, "
              f"tau {fallback['tau'] * 1e12:6.1f} ps")
        print("band step time constants (ns):",
              " ".join(f"{band}:{value * 1e9:.1f}" for band, value in blocks["steps"].items()))
        print(f"detector offset {blocks['offset'] * 1e12:.2f} ps, divider {blocks['divider'] * 1e12:.1f} ps")

        loop = Loop(setting, blocks)
        locked_at = lock_time(loop)
        figures.update(range_runs(loop))
        figures.update(lockable_range(loop, figures))
        if locked_at is None:
            missing.append("lock_time_us and every run that starts in lock: no lock at 400 MHz from reset")
        else:
            figures["lock_time_us"] = locked_at * 1e6
            figures.update(step_run(loop, locked_at))
            for k in SLEEP_RUNS:
                figures.update(sleep_run(loop, locked_at, k))
            figures.update(mode_run(loop, locked_at))
            if setting["corner"] == JUMP_CORNER:
                for factor in (2, 3):
                    figures.update(jump_run(loop, locked_at, factor))
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = model_loop.cpu_seconds() - started
    figures["tran_iterations"] = tran_iterations()
    for name, value in figures.items():
        print(measure.figure_line(name, value))
    for line in missing:
        print(f"model: not printed: {line}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
