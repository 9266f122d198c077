#!/usr/bin/env python3
# ------------------------------------------------------------------
# model.py    Behavioural loop bench of the segtap DLL
# ------------------------------------------------------------------

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, model_loop  # noqa: E402
from benches.spicebench import BenchError, environment  # noqa: E402

FREQUENCY   = 400e6
COLD_CYCLES = 600       # logic cycles from reset release, past the 3 us row at 400 MHz


def cold_start(setting, blocks, frequency, cycles=COLD_CYCLES):
    stop = model_loop.RESET_END + cycles * 4 / frequency
    changes = model_loop.run(setting, blocks, [(model_loop.CLOCK_START, 1 / frequency)], [], stop)
    return model_loop.summary(changes)


def main():
    started = model_loop.cpu_seconds()
    figures = {}
    try:
        setting = environment("model", [model_loop.LIBRARY])
        clock = time.time()
        blocks = model_loop.measure_blocks(setting)
        print(f"blocks: {model_loop.cpu_seconds() - started:.1f} CPU s, {time.time() - clock:.1f} s",
              {name: round(value, 1) for name, value in blocks["cpu"].items()})
        for (band, mode), state in sorted(blocks["lines"].items()):
            print(f"band {band} mode {mode}: D16 {state['rise'][15] * 1e12:7.1f} ps rise, "
                  f"{state['fall'][15] * 1e12:7.1f} ps fall, tau {state['tau'] * 1e12:6.1f} ps, "
                  f"delta {state['step'][0] * 1e12:5.2f}/{state['step'][1] * 1e12:5.2f} ps")
        print("band steps (ns):", " ".join(f"{band}:{value * 1e9:.1f}" for band, value in blocks["steps"].items()))
        print(f"detector offset {blocks['offset'] * 1e12:.2f} ps, divider {blocks['divider'] * 1e12:.1f} ps")

        result = cold_start(setting, blocks, FREQUENCY)
        print("cold start 400 MHz:", result)
        if result["lock_time"] is None:
            raise BenchError("the model did not lock at 400 MHz from reset")
        figures["lock_time_us"] = result["lock_time"] * 1e6
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = model_loop.cpu_seconds() - started
    for name, value in figures.items():
        print(measure.figure_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
