#!/usr/bin/env python3
# ------------------------------------------------------------------
# loop.py    Closed-loop transistor bench of the segtap DLL
# ------------------------------------------------------------------

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, registers  # noqa: E402
from benches.spicebench import (BenchError, bias_operating_point, clock_source, environment, includes,  # noqa: E402
                                line_delays, run_ngspice)

# ---------------------------------------------------------------- stimulus

FREQUENCY      = 400e6
OUTPUT_LOAD    = 100e-15
PHASE_ERROR    = 4          # fine steps added to the preset, master path long
LOGIC_DELAY    = 400e-12    # clock to code at the logic's outputs
MAX_STEP       = 20e-12
SETTLE_CYCLES  = 1          # logic cycles after lock before the window opens
HOLD_CYCLES    = 4          # logic cycles held in lock at the end
LOCK_BUDGET    = 64         # logic cycles from the preset write to lock, band step included
RESET_END      = 1e-9       # the bench's own reset pulse, ANDed with por_n
PROBE_SETTLE   = 150e-9     # the preset band's line probe runs this long before it reads

COSIM = ROOT / "build/cosim/segtap_cosim.so"


CODE_BITS = ("sel3", "sel2", "sel1", "sel0", "fine4", "fine3", "fine2", "fine1", "fine0")
PROBES = ["time", "v(clk_out)", "v(dqs_out)", "v(xdut.ref)", "v(xdut.fb)", "v(lock)", "v(por_n)"] \
    + [f"v(xdut.m{name})" for name in CODE_BITS] + [f"v(rdata{bit})" for bit in range(15, -1, -1)] \
    + [f"v(xdut.mtap{index})" for index in range(1, 17)]


# ---------------------------------------------------------------- preset search

def find_preset(setting):
    """Band, tap and fine code near lock, as the search would find them, plus a phase error.

    The band is the first whose tap 16 lies beyond one period; the code comes from the master
    path measured against the replica, which includes the mux's delay difference between a
    tap edge and the gate's sharper edge.
    """
    period = 1 / FREQUENCY
    low, high, found = 0, 7, {}
    while low < high:
        middle = (low + high) // 2
        found[middle] = line_delays(setting, middle, FREQUENCY)
        if found[middle]["paths"][15] > period:
            high = middle
        else:
            low = middle + 1
    band = low
    line = line_delays(setting, band, FREQUENCY, settle=PROBE_SETTLE)
    paths, delta = line["paths"], line["delta"]
    if paths[15] <= period:
        raise BenchError(f"no band reaches a period of {period * 1e12:.0f} ps (tap 16 at {paths[15] * 1e12:.0f} ps)")
    early = [index for index in range(9, 17) if paths[index - 1] <= period]
    coarse = max(early) if early else 9
    fine = int(round((period - paths[coarse - 1]) / delta))
    fine = min(max(fine, 0), 31)
    preset = fine + PHASE_ERROR if fine + PHASE_ERROR <= 31 else fine - PHASE_ERROR
    tau = measure.cell_delay(line["taps"])
    return {"band": band, "coarse": coarse, "fine": preset, "lock_fine": fine, "tau": tau, "delta": delta}


# ---------------------------------------------------------------- closed loop

def loop_deck(setting, bias, writes, stop):
    vdd = setting["vdd"]
    digital_in = ["d_reset", "d_clk", "d_early", "d_we"] + [f"d_addr{bit}" for bit in (2, 1, 0)] \
        + [f"d_wdata{bit}" for bit in range(15, -1, -1)]
    outputs = ["band2", "band1", "band0", "mode", "master_on"] \
        + [f"m_code{bit}" for bit in range(8, -1, -1)] + [f"s_code{bit}" for bit in range(8, -1, -1)] \
        + ["lock", "out_of_range"] + [f"rdata{bit}" for bit in range(15, -1, -1)]
    (setting["dir"] / "writes.txt").write_text(registers.source_lines(writes, RESET_END))
    probes = PROBES[1:]
    outs = " ".join(outputs)
    bias_presets = "\n".join(f".ic v(xdut.{node})={volts:.6g}" for node, volts in sorted(bias.items()))
    delayed = " ".join(f"q_{name}" for name in outputs)
    return f"""segtap closed loop from preset codes
{includes(setting)}
vdd vdd 0 {vdd}
{clock_source(setting['vdd'], FREQUENCY)}
xdut clk_in dqs_out clk_out clk_logic por_n pd_early band2 band1 band0 mode master_on
+ {' '.join(f'm_code{bit}' for bit in range(8, -1, -1))}
+ {' '.join(f's_code{bit}' for bit in range(8, -1, -1))}
+ vdd 0 segtap_analog
cdqs dqs_out 0 {OUTPUT_LOAD}
cclk clk_out 0 {OUTPUT_LOAD}

* bridges to the logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50e-12 t_fall=50e-12
.model logic_delay d_buffer rise_delay={LOGIC_DELAY} fall_delay={LOGIC_DELAY}
.model logic d_cosim simulation="{COSIM}"
.model writes d_source input_file="writes.txt"
aclock [por_n clk_logic pd_early] [d_por d_clk d_early] to_logic
awrites [d_bench_reset {' '.join(digital_in[3:])}] writes
.model reset_and d_and rise_delay=1e-12 fall_delay=1e-12
areset [d_por d_bench_reset] d_reset reset_and
alogic [{' '.join(digital_in)}] [{' '.join(f'p_{name}' for name in outputs)}] logic
{chr(10).join(f'adelay_{name} p_{name} q_{name} logic_delay' for name in outputs)}
aout [{delayed}] [{outs}] from_logic

* time held in lock, 1 V a nanosecond, which ends the run
bheld 0 held i = v(lock) > {vdd / 2} ? 1e-3 : 0
cheld held 0 1e-12
rheld held 0 1e12

* Preset voltages: the power-on reset released, and the bias at its operating point on
* band 0, where the logic leaves reset; it steps to the preset band on the forced write.
* Presets at the preset band gained nothing, as band 0 holds for the first 40 ns.
.ic v(xdut.xpor.rc)={vdd}
{bias_presets}
* Tolerances (doc/failures.rst, section 6.5): fb and dqs_out edges within 7 ps of a run at
* reltol=1e-3 and a 5 ps step, a quarter of the operating point time of the defaults.
.option reltol=3e-3 abstol=1e-10 vntol=1e-4
.control
stop when v(held) > {(SETTLE_CYCLES + HOLD_CYCLES) * 4e9 / FREQUENCY}
tran 1p {stop} 0 {MAX_STEP}
set wr_singlescale
set wr_vecnames
wrdata loop.txt {' '.join(probes)}
.endc
.end
"""


def loop_figures(wave, vdd, k_logic, count_from, delta):
    """Figures of the closed loop from its waveforms; fb edges count from count_from, the
    last preset write, and lock holds where the final fb error is within two fine steps
    of delta."""
    half = vdd / 2
    time = wave["time"]
    lock_from = measure.held_from(time, wave["v(lock)"], half)
    clock_edges = measure.crossings(time, wave["v(clk_out)"], half, "rise")
    period = measure.period(clock_edges)
    figures = {"locked": 0, "k_logic": k_logic}

    ref = measure.crossings(time, wave["v(xdut.ref)"], half, "rise")
    fb = measure.crossings(time, wave["v(xdut.fb)"], half, "rise")
    fb = fb[(fb > count_from) & (fb > time[0] + period)]
    if fb.size < 8:
        raise BenchError(f"only {fb.size} fb edges follow the preset")
    error = measure.nearest(ref, fb)

    if lock_from is None:
        return figures, None
    final = np.abs(np.mean(error[fb > time[-1] - 4 * 4 * period])) <= 2 * delta
    figures["locked"] = int(bool(final))

    opened = lock_from + SETTLE_CYCLES * 4 * period
    clock = clock_edges[clock_edges > opened]
    strobe = measure.crossings(time, wave["v(dqs_out)"], half, "rise")
    _, shift = measure.following(clock, strobe, period / 2)
    if shift.size < 8:
        raise BenchError(f"only {shift.size} strobe edges lie in the locked window")
    quarter = shift - period / 4
    figures["quarter_error_ps"] = float(np.mean(quarter) * 1e12)
    figures["jitter_pp_ps"] = float(np.ptp(quarter) * 1e12)
    return figures, opened


# ---------------------------------------------------------------- run

def main():
    started = resource.getrusage(resource.RUSAGE_SELF)
    try:
        setting = environment("loop", [COSIM])
        preset = find_preset(setting)
        cycle = 4 / FREQUENCY
        writes = registers.preset_writes(preset, cycle, RESET_END + 2.25 * cycle)
        stop = writes[-1][0] + (LOCK_BUDGET + SETTLE_CYCLES + HOLD_CYCLES) * cycle
        bias = bias_operating_point(setting, 0)
        run_ngspice(setting["dir"], "loop.sp", loop_deck(setting, bias, writes, stop))
        wave = measure.read_wrdata(setting["dir"] / "loop.txt", PROBES)
        released = measure.held_from(wave["time"], wave["v(por_n)"], setting["vdd"] / 2)
        if released is None or released > RESET_END:
            raise BenchError(f"the power-on reset released at {released} s, after the bench's reset, "
                             "so the preset writes may be lost")
        word = int(measure.decode([wave[f"v(rdata{bit})"][-1:] for bit in range(15, -1, -1)], setting["vdd"])[0])
        figures, _ = loop_figures(wave, setting["vdd"], registers.k_from_slave(word), writes[2][0],
                                  preset["delta"])
        # K measured in the same run by the settled line probe of the preset band. A fit of
        # the closed loop's own fb error can't stand in: the calibration dithers over two
        # pairs of codes K apart, on which tau and delta are collinear.
        figures["k_measured"] = preset["tau"] / preset["delta"]
        figures["tau_ps"] = preset["tau"] * 1e12
        figures["delta_ps"] = preset["delta"] * 1e12
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (own.ru_utime + own.ru_stime - started.ru_utime - started.ru_stime
                        + children.ru_utime + children.ru_stime)
    print(f"preset: band {preset['band']}, tap {preset['coarse']}, fine {preset['fine']} "
          f"(lock near fine {preset['lock_fine']}), tau {preset['tau'] * 1e12:.1f} ps, "
          f"delta {preset['delta'] * 1e12:.2f} ps")
    for name, value in figures.items():
        print(measure.figure_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
