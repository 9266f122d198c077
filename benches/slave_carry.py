#!/usr/bin/env python3
# ------------------------------------------------------------------
# slave_carry.py    Strobe edges while the slave carries tap 3 to 4
# ------------------------------------------------------------------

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
TOGGLES     = 6           # code changes, alternately up and down
HOLD_CYCLES = 2           # logic cycles between code changes, as fast as the logic moves it
FILL_CYCLES = 6           # logic cycles before the window: bias, line and registers settle
LAUNCH      = 0.5e-9      # code launch after the clk_logic edge
RUNT        = 0.3         # a pulse narrower than this share of T is a runt
MIN_CARRIES = TOGGLES - 1   # in the window of TOGGLES code changes
MAX_STEP    = 25e-12


def pick_band(setting):
    """The band whose tap 16 lies nearest one period, with its cell delay and K."""
    period = 1 / FREQUENCY
    found = {}
    low, high = 0, 7
    while low < high:
        middle = (low + high) // 2
        found[middle] = line_delays(setting, middle, FREQUENCY, DUTY)
        if found[middle]["taps"][15] > period:
            high = middle
        else:
            low = middle + 1
    candidates = [band for band in (low - 1, low) if 0 <= band <= 7]
    for band in candidates:
        if band not in found:
            found[band] = line_delays(setting, band, FREQUENCY, DUTY)
    band = min(candidates, key=lambda one: abs(found[one]["taps"][15] - period))
    taps, delta = found[band]["taps"], found[band]["delta"]
    tau = measure.cell_delay(taps)
    return band, tau, tau / delta


def deck(setting, band, k_steps, bias):
    vdd = setting["vdd"]
    period = 1 / FREQUENCY
    below = code_bits(3, min(31, int(round(k_steps)) - 1))
    above = code_bits(4, 0)
    drive = []
    for bit, (low, high) in zip(range(8, -1, -1), zip(below, above)):
        node = {(0, 0): "0", (1, 1): "vdd", (0, 1): "toggle", (1, 0): "toggle_b"}[(low, high)]
        drive.append(node)
    stop = (FILL_CYCLES + TOGGLES * HOLD_CYCLES) * 4 * period
    probes = ["v(clk_in)", "v(dqs_out)", "v(ssel0)", "v(ssel1)", "v(sfine0)"]
    taps = " ".join(f"stap{index}" for index in range(1, 17))
    return f"""segtap slave path across the carry between taps 3 and 4
{includes(setting)}
vdd vdd 0 {vdd}
{clock_source(vdd, FREQUENCY, DUTY)}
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
ahalf d_half_b d_clock null null d_half d_half_b flop
aflip d_flip_b d_half null null d_flip d_flip_b flop
alaunch d_flip d_toggle launch
alaunch_b d_flip_b d_toggle_b launch
aout [d_toggle d_toggle_b] [toggle toggle_b] to_analog

* the bias at its operating point: without it the operating point failed on an npn13G2
* of the bias at the slow corner

* The stand-in's XSPICE devices would cut trtol to 1 for the whole deck. Its default of 7
* (xtrtol) moved the strobe edges by 4.4 ps in a hand run at ff, where the deck then took
* 253 CPU s and the whole bench had taken 586 s.
{presets(bias)}
{transient(1e-12, stop, MAX_STEP, "carry.txt", probes, ["set xtrtol=7"])}
""", ["time", *probes], period


def figures(wave, vdd, period):
    """Strobe edges in every input period, the narrowest pulse, and the carries seen."""
    time = wave["time"]
    half = vdd / 2
    start = time[-1] - TOGGLES * HOLD_CYCLES * 4 * period
    inputs = measure.crossings(time, wave["v(clk_in)"], half, "rise")
    inputs = inputs[inputs > start]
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
    return {"edges_per_period_min": min(counts), "edges_per_period_max": max(counts),
            "narrowest_pulse_ps": float(pulses.min() * 1e12),
            "runts": int(np.sum(pulses < RUNT * period)), "carries": carries}


def main():
    setting = environment("slave_carry")
    band, tau, k_steps = pick_band(setting)
    text, names, period = deck(setting, band, k_steps, bias_operating_point(setting, band))
    run_ngspice(setting["dir"], "carry.sp", text)
    wave = measure.read_wrdata(setting["dir"] / "carry.txt", names)
    return {"band": band, "tau_ps": tau * 1e12, "period_over_tau": period / tau, "k_steps": k_steps,
            **figures(wave, setting["vdd"], period)}


if __name__ == "__main__":
    sys.exit(bench_main("slave_carry", main))
