#!/usr/bin/env python3
# ------------------------------------------------------------------
# slave_carry.py    Strobe edges while the slave carries tap 3 to 4
# ------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches.registers import code_bits  # noqa: E402
from benches.spicebench import (BenchError, bench_main, bias_block, bias_operating_point, clock_source,  # noqa: E402
                                environment, includes, line_delays, presets, run_ngspice, transient)

# ---------------------------------------------------------------- stimulus

FREQUENCY   = 300e6       # the carry between taps 3 and 4 falls at T = 16 tau
DUTY        = 0.55        # the widest duty that the receiver may pass
TOGGLES     = 5           # code changes, alternately up and down
HOLD_CYCLES = 1           # logic cycles between code changes
FILL_CYCLES = 1           # logic cycles before the window: the first load sets the code
TAIL        = 1           # periods after the last cycle, for the strobe edge after its load
LAUNCH      = 0.5e-9      # code launch after the clk_logic edge
RUNT        = 0.3         # a pulse narrower than this share of T is a runt
MIN_CARRIES = 5           # in the window, a bench rule
MAX_STEP    = 25e-12
LOW_TAP     = 3           # the carry runs between this tap and the next

# ---------------------------------------------------------------- band search

FIRST_BAND = 4
BAND_STEP  = 1.15         # D16 from one band to the next slower, the 1.28 current step


def pick_band(setting, frequency=FREQUENCY):
    """The band whose tap 16 lies nearest one period, with its cell delay and K.

    One probe, a second at the band that the geometric step predicts, and a third only
    where the step measured between the two says that a neighbour lies nearer.
    """
    period = 1 / frequency
    found = {}

    def probe(band):
        found[band] = line_delays(setting, band, frequency, DUTY, replica=False, preset=True)
        return found[band]["taps"][15]

    first = probe(FIRST_BAND)
    guess = FIRST_BAND + int(round(math.log(period / first) / math.log(BAND_STEP)))
    guess = min(7, max(0, guess))
    if guess not in found:
        probe(guess)
    while True:
        band = min(found, key=lambda one: abs(found[one]["taps"][15] - period))
        delay = found[band]["taps"][15]
        toward = 1 if delay < period else -1
        neighbour = band + toward
        if neighbour in found or not 0 <= neighbour <= 7:
            break
        others = [one for one in found if one != band]
        step = BAND_STEP
        if others:
            other = min(others, key=lambda one: abs(one - band))
            step = (found[other]["taps"][15] / delay) ** (1 / (other - band))
        if abs(delay * step ** toward - period) >= abs(delay - period):
            break
        probe(neighbour)
    taps, delta = found[band]["taps"], found[band]["delta"]
    tau = measure.cell_delay(taps)
    return band, tau, tau / delta, sorted(found)


def deck(setting, band, k_steps, bias, frequency=FREQUENCY, low_tap=LOW_TAP):
    vdd = setting["vdd"]
    period = 1 / frequency
    below = code_bits(low_tap, min(31, int(round(k_steps)) - 1))
    above = code_bits(low_tap + 1, 0)
    drive = []
    for bit, (low, high) in zip(range(8, -1, -1), zip(below, above)):
        node = {(0, 0): "0", (1, 1): "vdd", (0, 1): "toggle", (1, 0): "toggle_b"}[(low, high)]
        drive.append(node)
    stop = ((FILL_CYCLES + TOGGLES * HOLD_CYCLES) * 4 + TAIL) * period
    stages = HOLD_CYCLES.bit_length()
    if HOLD_CYCLES != 1 << (stages - 1):
        raise BenchError(f"the stand-in divides by powers of two, not a hold of {HOLD_CYCLES} cycles")
    divider = [f"astage{index} d_stage{index}_b {'d_clock' if index == 1 else f'd_stage{index - 1}'} null null "
               f"d_stage{index} d_stage{index}_b flop" for index in range(1, stages + 1)]
    probes = ["v(clk_in)", "v(dqs_out)", "v(ssel0)", "v(ssel1)", "v(sfine0)"]
    taps = " ".join(f"stap{index}" for index in range(1, 17))
    return f"""segtap slave path across the carry between taps {low_tap} and {low_tap + 1}
{includes(setting)}
vdd vdd 0 {vdd}
{clock_source(vdd, frequency, DUTY)}
{bias_block(vdd, band)}
xreceiver clk_in rclk vdd 0 receiver
xdivider rclk clk_logic vdd 0 div4
xgate slave_in rclk vdd vdd 0 sg13g2_lgcp_1
xline slave_in {taps} vn vp vdd 0 delay_line
xmux {taps} ssel2 ssel3 o0 o1 o2 o3 vdd 0 tap_mux
xfine o0 o1 o2 o3 ssel0 ssel1 sfine0 sfine1 sfine2 sfine3 sfine4 vn vp strobe vdd 0 fine_stage
xdqs strobe dqs_out vdd 0 strobe_buffer
xcopy strobe strobe_copy vdd 0 strobe_buffer
xinvert slave_clk strobe_copy vdd 0 sg13g2_inv_1
xregister slave_clk clk_logic {' '.join(drive)}
+ ssel3 ssel2 ssel1 ssel0 sfine4 sfine3 sfine2 sfine1 sfine0 vdd 0 code_register
cdqs dqs_out 0 100f

* the logic's stand-in: the code flips every {HOLD_CYCLES} logic cycles
.model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50e-12 t_fall=50e-12
.model flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
.model launch d_buffer rise_delay={LAUNCH} fall_delay={LAUNCH}
aclock [clk_logic] [d_clock] to_digital
{chr(10).join(divider)}
alaunch d_stage{stages} d_toggle launch
alaunch_b d_stage{stages}_b d_toggle_b launch
aout [d_toggle d_toggle_b] [toggle toggle_b] to_analog

* the bias at its operating point: without it the operating point failed on an npn13G2
* of the bias at the slow corner

* The stand-in's XSPICE devices would cut trtol to 1 for the whole deck. Its default of 7
* (xtrtol) moved the strobe edges by 4.4 ps in a hand run at ff, where the deck then took
* 253 CPU s and the whole bench had taken 586 s.
{presets(bias)}

* Both gmin steppings fail from the presets before source stepping converges (27 s at tt),
* so the operating point goes to source stepping at once.
.option klu noopiter gminsteps=0
{transient(1e-12, stop, MAX_STEP, "carry.txt", probes, ["set xtrtol=7"])}
""", ["time", *probes], period


def edge_shift(clock, strobe, period):
    """Median delay of strobe edges from the last clock edge before each, and the largest
    displacement of an edge from the clock edge plus that median.

    Delays are taken modulo the period around the first edge, so a median near a whole period
    does not split the edges into two groups.
    """
    clock = np.asarray(clock, dtype=float)
    strobe = np.asarray(strobe, dtype=float)
    if period <= 0:
        raise BenchError("the period must be positive")
    position = np.searchsorted(clock, strobe, side="right") - 1
    strobe, position = strobe[position >= 0], position[position >= 0]
    if strobe.size < 2:
        raise BenchError("fewer than two strobe edges follow a clock edge")
    delay = strobe - clock[position]

    def wrapped(value):
        return (value + period / 2) % period - period / 2

    relative = wrapped(delay - delay[0])
    middle = float(np.median(relative))
    shift = wrapped(relative - middle)
    return float(np.max(np.abs(shift))), float((delay[0] + middle) % period)


def figures(wave, vdd, period):
    """Strobe edges in every input period, the narrowest pulse, the carries seen, and the
    largest shift of a strobe edge."""
    time = wave["time"]
    half = vdd / 2
    start = time[-1] - (TOGGLES * HOLD_CYCLES * 4 + TAIL) * period
    clock = {edge: measure.crossings(time, wave["v(clk_in)"], half, edge) for edge in ("rise", "fall")}
    inputs = clock["rise"][clock["rise"] > start]
    rises = measure.crossings(time, wave["v(dqs_out)"], half, "rise")
    falls = measure.crossings(time, wave["v(dqs_out)"], half, "fall")
    counts = [int(np.sum((rises > a) & (rises <= b))) for a, b in zip(inputs[:-1], inputs[1:])]
    edges = np.sort(np.concatenate([rises[rises > start], falls[falls > start]]))
    if edges.size < 4 or not counts:
        raise BenchError("the strobe shows fewer than four edges in the window")
    pulses = np.diff(edges)
    select = measure.decode([wave["v(ssel1)"], wave["v(ssel0)"]], vdd)
    carries = int(np.sum(np.diff(select[time > start]) != 0))
    if carries < MIN_CARRIES:
        raise BenchError(f"the slave code crossed the carry {carries} times in the window, not {MIN_CARRIES} or more")
    shift_rise, delay_rise = edge_shift(clock["rise"], rises[rises > start], period)
    shift_fall, delay_fall = edge_shift(clock["fall"], falls[falls > start], period)
    return {"edges_per_period_min": min(counts), "edges_per_period_max": max(counts),
            "narrowest_pulse_ps": float(pulses.min() * 1e12),
            "runts": int(np.sum(pulses < RUNT * period)), "carries": carries,
            "delay_rise_ps": delay_rise * 1e12, "delay_fall_ps": delay_fall * 1e12,
            "edge_shift_rise_ps": shift_rise * 1e12, "edge_shift_fall_ps": shift_fall * 1e12,
            "edge_shift_ps": max(shift_rise, shift_fall) * 1e12}


def main():
    setting = environment("slave_carry")
    band, tau, k_steps, probed = pick_band(setting)
    text, names, period = deck(setting, band, k_steps, bias_operating_point(setting, band))
    run_ngspice(setting["dir"], "carry.sp", text)
    wave = measure.read_wrdata(setting["dir"] / "carry.txt", names)
    return {"band": band, "probes": len(probed), "tau_ps": tau * 1e12, "period_over_tau": period / tau,
            "k_steps": k_steps, **figures(wave, setting["vdd"], period)}


if __name__ == "__main__":
    sys.exit(bench_main("slave_carry", main))
