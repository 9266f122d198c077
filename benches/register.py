#!/usr/bin/env python3
# ------------------------------------------------------------------
# register.py    Load timing of a code register against clk_logic
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches.spicebench import BenchError, bench_main, environment, includes, run_ngspice  # noqa: E402

# ---------------------------------------------------------------- stimulus

FREQUENCY    = 533e6        # register clock, the fastest input clock
CYCLES       = 24           # logic cycles; clk_logic drifts through one input period, 78 ps a cycle
EDGE         = 50e-12
EARLY_OUTPUT = 0.3e-9       # fastest logic output after clk_logic (bits 8 to 4)
LATE_OUTPUT  = 3.3e-9       # slowest logic output, 2T less margin (bits 3 to 0)
# A load's code is read just before half a period at 533 MHz, when the tap edge that it
# selects can first pass the mux. Fine bit 4, which drives the largest switches, crosses
# mid-rail 0.3 to 0.5 ns after its load at ss.
SETTLE       = 0.9e-9
MAX_STEP     = 37.5e-12     # 50 steps a period


def pwl(times, levels, vdd):
    """PWL points of a logic waveform with finite edges."""
    points = ["0 0"]
    level = 0
    for time, new in zip(times, levels):
        if new != level:
            points += [f"{time:.6e} {level * vdd}", f"{time + EDGE:.6e} {new * vdd}"]
            level = new
    return " ".join(points)


def deck(setting):
    vdd = setting["vdd"]
    period = 1 / FREQUENCY
    logic = 4 * period + period / CYCLES
    stop = (CYCLES + 1) * logic
    edges = np.arange(CYCLES + 1) * logic + logic / 2
    words = [index % 2 for index in range(CYCLES + 1)]
    early = pwl(edges + EARLY_OUTPUT, words, vdd)
    late = pwl(edges + LATE_OUTPUT, words, vdd)
    lines = [f"segtap code register against a drifting clk_logic",
             includes(setting),
             f"vdd vdd 0 {vdd}",
             f"vclock clock_source 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {period / 2 - EDGE} {period})",
             f"vlogic logic_source 0 pulse(0 {vdd} {logic / 2} {EDGE} {EDGE} {logic / 2 - EDGE} {logic})",
             "xclock clk clock_source vdd 0 sg13g2_buf_1",
             "xlogic clk_logic logic_source vdd 0 sg13g2_buf_1",
             f"vearly early 0 pwl({early})",
             f"vlate late 0 pwl({late})",
             "xregister clk clk_logic early early early early early late late late late",
             "+ q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 code_register"]
    # The next stage as in the analog top, its taps switching: a plain capacitor on q once
    # hid outputs that floated between loads while the clock through the mux's transmission
    # gates pulled them. vn and vp sit at the rails, since the selects see the same gates at
    # any bias.
    taps = " ".join(["taps"] * 16)
    lines += ["xtaps taps clock_source vdd 0 sg13g2_buf_4",
              f"xmux {taps} q7 q8 o0 o1 o2 o3 vdd 0 tap_mux",
              "xfine o0 o1 o2 o3 q5 q6 q0 q1 q2 q3 q4 vdd 0 fine_out vdd 0 fine_stage"]
    lines += [".control",
              f"tran 1p {stop} 0 {MAX_STEP}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata register.txt v(clk_logic) v(xregister.gclk) " + " ".join(f"v(q{bit})" for bit in range(8, -1, -1)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", logic


def figures(wave, vdd, logic):
    """Loads per logic cycle, their delay, loads that caught a mixed code, and the furthest
    that an output strays from its rail between loads."""
    time = wave["time"]
    half = vdd / 2
    logic_edges = measure.crossings(time, wave["v(clk_logic)"], half, "rise")
    loads = measure.crossings(time, wave["v(xregister.gclk)"], half, "rise")
    if logic_edges.size < 4 or loads.size < 4:
        raise BenchError("the register saw fewer than four logic cycles or loads")
    counts = [int(np.sum((loads > start) & (loads <= end))) for start, end in zip(logic_edges[1:-1], logic_edges[2:])]
    _, delay = measure.following(logic_edges[1:-1], loads, logic)
    reads = loads[loads + SETTLE < time[-1]] + SETTLE
    code = measure.sample(time, measure.decode([wave[f"v(q{bit})"] for bit in range(8, -1, -1)], vdd), reads)
    mixed = int(np.sum((code != 0) & (code != 511)))
    between = np.zeros(time.shape, dtype=bool)
    for start, end in zip(loads[:-1] + SETTLE, loads[1:]):
        between |= (time >= start) & (time < end)
    if not np.any(between):
        raise BenchError("no time lies between two settled loads")
    stray = max(float(np.max(np.minimum(np.abs(wave[f"v(q{bit})"]), np.abs(vdd - wave[f"v(q{bit})"]))[between]))
                for bit in range(9))
    return {"loads_per_cycle_min": min(counts), "loads_per_cycle_max": max(counts),
            "load_delay_min_ns": float(delay.min() * 1e9), "load_delay_max_ns": float(delay.max() * 1e9),
            "mixed_loads": mixed, "stray_mv": stray * 1e3}


def main():
    setting = environment("register")
    text, logic = deck(setting)
    run_ngspice(setting["dir"], "register.sp", text)
    names = ["time", "v(clk_logic)", "v(xregister.gclk)"] + [f"v(q{bit})" for bit in range(8, -1, -1)]
    wave = measure.read_wrdata(setting["dir"] / "register.txt", names)
    return figures(wave, setting["vdd"], logic)


if __name__ == "__main__":
    sys.exit(bench_main("register", main))
