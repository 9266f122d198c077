#!/usr/bin/env python3
# ------------------------------------------------------------------
# line.py    Band delays, lock ranges and fine steps of the paths
# ------------------------------------------------------------------

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches.spicebench import (BenchError, bias_operating_point, clock_source, environment, includes,  # noqa: E402
                                run_ngspice, tran_iterations)

# ---------------------------------------------------------------- settings

BANDS        = range(8)
# Each band runs near the clocks it locks, so its fine nodes settle within half a period.
CLOCKS       = {0: 400e6, 1: 400e6, 2: 400e6, 3: 400e6, 4: 300e6, 5: 300e6, 6: 200e6, 7: 200e6}
SETTLE       = {400e6: 8e-9, 300e6: 12e-9, 200e6: 12e-9}   # switching line from the bias operating point
FLIGHT       = {400e6: 2, 300e6: 2, 200e6: 1.8}             # periods for the read edges to pass every path
HOLD         = 2                # periods at each fine code of the sweep; the second is read
INL_BAND     = 3
INL_CLOCK    = 400e6
FINE_MAX     = 31
WINDOW       = 1.5              # the detector reads D - T between T/2 and 3T/2
LOW_TAP      = 10               # accepted on tap 16 late and tap 10 early
MAX_STEP     = 20e-12

TAPS = [f"tap{index}" for index in range(1, 17)]


def band_bits(band, vdd):
    return "\n".join(f"vband{bit} band{bit} 0 {((band >> bit) & 1) * vdd}" for bit in range(3))


def code_sources(changes, vdd, prefix="fine"):
    """PWL sources for the fine bits from (instant, code) changes, the first at time 0."""
    lines = []
    for bit in range(5):
        points, level = [], None
        for instant, code in changes:
            new = ((code >> bit) & 1) * vdd
            if level is None:
                points.append(f"0 {new}")
            elif new != level:
                points += [f"{instant:.6e} {level}", f"{instant + 50e-12:.6e} {new}"]
            level = new
        lines.append(f"v{prefix}{bit} {prefix}{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


# ---------------------------------------------------------------- band deck

def band_deck(setting, band, frequency, bias):
    """Bias, receiver, master line with the tap mux at tap 16 and its fine stage at code 0,
    and two replica paths at codes 0 and 31, each fine stage loaded as in the analog top.

    The fine step is read on the replica pair, so no code changes while the bias settles: a
    change from 0 to 31 moved D16 by 40 ps at band 7 for about 10 ns.
    """
    vdd = setting["vdd"]
    period = 1 / frequency
    launch = np.ceil(SETTLE[frequency] / period) * period
    stop = launch + FLIGHT[frequency] * period
    taps = " ".join(TAPS)
    probes = ["v(rclk)", "v(xline.lead)"] + [f"v({tap})" for tap in TAPS] + ["v(fb)", "v(ref)", "v(full)"]
    text = f"""segtap line at band {band}
{includes(setting)}
vdd vdd 0 {vdd}
{clock_source(vdd, frequency)}
{band_bits(band, vdd)}
vmode mode 0 {vdd}
xbias band0 band1 band2 mode vn vp vdd 0 bias
xreceiver clk_in rclk vdd 0 receiver
xgate_master line_in rclk vdd vdd 0 sg13g2_lgcp_1
xgate_ref ref_in rclk vdd vdd 0 sg13g2_lgcp_1
xgate_full full_in rclk vdd vdd 0 sg13g2_lgcp_1

* master path at tap 16
xline line_in {taps} vn vp vdd 0 delay_line
xmux {taps} vdd vdd o0 o1 o2 o3 vdd 0 tap_mux
xfine o0 o1 o2 o3 vdd vdd 0 0 0 0 0 vn vp fb vdd 0 fine_stage

* replica paths at codes 0 and 31
xref_line ref_in r0 vn vp vdd 0 replica_line
xref_fine r0 0 0 0 0 0 0 0 0 0 0 vn vp ref vdd 0 fine_stage
xfull_line full_in f0 vn vp vdd 0 replica_line
xfull_fine f0 0 0 0 0 0 vdd vdd vdd vdd vdd vn vp full vdd 0 fine_stage

* loads as in the analog top
xpd ref fb clk_logic early vdd 0 pd
vlogic clk_logic 0 0
xclk_buffer ref clk_out vdd 0 strobe_buffer
xmaster_dummy fb master_copy vdd 0 strobe_buffer
xfull_load1 full full_copy1 vdd 0 strobe_buffer
xfull_load2 full full_copy2 vdd 0 strobe_buffer
cclk clk_out 0 100f

{chr(10).join(f".nodeset v({node})={volts:.6g}" for node, volts in sorted(bias.items()))}
* The open switch of a fine bit leaves its capacitor with no DC path, which stalled the
* operating point in gmin stepping; 1 Tohm to ground gives it one. At ss both gmin stepping
* methods still fail after about 1500 iterations and source stepping converges, so the deck
* goes straight to source stepping.
.option rshunt=1e12 gminsteps=0
.control
tran 1p {stop} 0 {MAX_STEP}
set wr_singlescale
set wr_vecnames
wrdata band.txt {' '.join(probes)}
.endc
.end
"""
    return text, ["time"] + probes, launch - 0.5 * period


def first_after(edges, start, name):
    later = edges[edges > start]
    if later.size == 0:
        raise BenchError(f"{name} shows no edge after {start * 1e9:.2f} ns")
    return float(later[0])


def band_delays(wave, vdd, read):
    """Tap delays, the path D16 against the replica, and the fine step, for each edge.

    Each edge is the first one of rclk after the read instant, followed along the line cell by
    cell and through every path.
    """
    result = {}
    for edge in ("rise", "fall"):
        crossings = {name: measure.crossings(wave["time"], wave[name], vdd / 2, edge)
                     for name in wave if name != "time"}
        clock = first_after(crossings["v(rclk)"], read, "rclk")
        lead = first_after(crossings["v(xline.lead)"], clock, "the lead cell")
        taps = []
        for tap in TAPS:
            taps.append(first_after(crossings[f"v({tap})"], taps[-1] if taps else lead, tap))
        ref = first_after(crossings["v(ref)"], clock, "ref")
        full = first_after(crossings["v(full)"], clock, "full")
        fb = first_after(crossings["v(fb)"], taps[-1], "fb")
        taps = np.array(taps) - clock
        d16 = fb - ref
        result[edge] = {"tau": measure.cell_delay(taps), "paths": d16 - (taps[-1] - taps),
                        "delta": (full - ref) / FINE_MAX, "offset": d16 - (taps[-1] - (lead - clock))}
    return result


def band_run(setting, band, gmin=False):
    """Delays of one band from its band deck. With gmin, the deck keeps ngspice's gmin
    stepping, which the bias npn needs at ss with bcs passives and -40 C."""
    text, names, read = band_deck(setting, band, CLOCKS[band], bias_operating_point(setting, band))
    if gmin:
        if " gminsteps=0" not in text:
            raise BenchError("the band deck no longer skips gmin stepping")
        text = text.replace(" gminsteps=0", "")
    run_ngspice(setting["dir"], f"line_band{band}{'_gmin' if gmin else ''}.sp", text)
    return band_delays(measure.read_wrdata(setting["dir"] / "band.txt", names), setting["vdd"], read)


# ---------------------------------------------------------------- lock ranges

def lock_range(paths, delta):
    """Periods that a band locks, from its path delays at fine 0 (taps 1 to 16).

    The search accepts the band where tap 16 reads late and tap 10 early, which needs
    D10 < T < D16 with D16 inside the detector's window (D16 < 1.5 T), and a code of taps 9 to
    16 with fine 0 to 31 must reach T, which D9 <= D10 and D16 + 31 delta cover.
    """
    paths = np.asarray(paths, dtype=float)
    if paths.shape != (16,) or np.any(np.diff(paths) <= 0):
        raise measure.MeasureError("a band needs 16 rising path delays")
    if delta <= 0:
        raise measure.MeasureError("the fine step must be positive")
    low = max(paths[LOW_TAP - 1], paths[15] / WINDOW)
    high = paths[15]
    return low, high


def range_figures(ranges):
    """f_low, f_high and the least overlap of adjacent bands from the bands' lock ranges.

    ranges maps a band to (shortest, longest) period. The overlap of two adjacent bands is the
    period range both lock, as a share of the narrower band's range; a gap is negative.
    """
    if len(ranges) < 2:
        raise measure.MeasureError("the ranges need two bands or more")
    bands = sorted(ranges)
    for band in bands:
        low, high = ranges[band]
        if not 0 < low < high:
            raise measure.MeasureError(f"band {band} locks no period")
    f_high = max(1 / ranges[band][0] for band in bands)
    f_low = min(1 / ranges[band][1] for band in bands)
    overlaps = []
    for faster, slower in zip(bands[:-1], bands[1:]):
        (low_a, high_a), (low_b, high_b) = ranges[faster], ranges[slower]
        shared = min(high_a, high_b) - max(low_a, low_b)
        overlaps.append(100 * shared / min(high_a - low_a, high_b - low_b))
    return {"f_low_mhz": f_low / 1e6, "f_high_mhz": f_high / 1e6, "band_overlap_pct": min(overlaps)}


# ---------------------------------------------------------------- fine steps at every code

def inl_deck(setting, bias):
    vdd = setting["vdd"]
    period = 1 / INL_CLOCK
    codes = [0] + list(range(FINE_MAX + 1))
    stop = (len(codes) * HOLD + 1) * period
    # each change waits until the last slot's falling edge has left the fine stage
    changes = [((slot * HOLD + 0.45) * period, code) for slot, code in enumerate(codes)]
    text = f"""segtap fine stage at every code
{includes(setting)}
vdd vdd 0 {vdd}
{clock_source(vdd, INL_CLOCK)}
{band_bits(INL_BAND, vdd)}
vmode mode 0 {vdd}
xbias band0 band1 band2 mode vn vp vdd 0 bias
xreceiver clk_in rclk vdd 0 receiver
xgate ref_in rclk vdd vdd 0 sg13g2_lgcp_1
xref_line ref_in r0 vn vp vdd 0 replica_line
{code_sources(changes, vdd)}
xfine r0 0 0 0 0 0 fine0 fine1 fine2 fine3 fine4 vn vp out vdd 0 fine_stage
xload1 out copy1 vdd 0 strobe_buffer
xload2 out copy2 vdd 0 strobe_buffer
{chr(10).join(f".nodeset v({node})={volts:.6g}" for node, volts in sorted(bias.items()))}
* The open switch of a fine bit leaves its capacitor with no DC path, which stalled the
* operating point in gmin stepping; 1 Tohm to ground gives it one.
.option rshunt=1e12
.control
tran 1p {stop} 0 {MAX_STEP}
set wr_singlescale
set wr_vecnames
wrdata inl.txt v(r0) v(out)
.endc
.end
"""
    reads = [((slot * HOLD) + 1) * period for slot in range(1, len(codes))]
    return text, reads


def fine_delays(wave, vdd, reads, edge):
    """Delay from the fine stage input to its output at each code, read after each instant."""
    inputs = measure.crossings(wave["time"], wave["v(r0)"], vdd / 2, edge)
    outputs = measure.crossings(wave["time"], wave["v(out)"], vdd / 2, edge)
    delays = []
    for instant in reads:
        start = first_after(inputs, instant, "the fine stage input")
        delays.append(first_after(outputs, start, "the fine stage output") - start)
    return np.array(delays)


def inl_lsb(delays):
    """Integral nonlinearity of a code sweep in LSB against the line through its end points."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 3 or not np.all(np.isfinite(delays)):
        raise measure.MeasureError("an INL needs three or more finite delays")
    step = (delays[-1] - delays[0]) / (delays.size - 1)
    if step <= 0:
        raise measure.MeasureError("the code sweep does not rise")
    return (delays - delays[0] - step * np.arange(delays.size)) / step


# ---------------------------------------------------------------- run

def main():
    started = resource.getrusage(resource.RUSAGE_SELF)
    figures, ranges, spans, offsets = {}, {}, [], []
    try:
        setting = environment("line")
        vdd = setting["vdd"]
        for band in BANDS:
            delays = band_run(setting, band)
            rising = delays["rise"]
            ranges[band] = lock_range(rising["paths"], rising["delta"])
            for edge in ("rise", "fall"):
                spans.append(FINE_MAX * delays[edge]["delta"] / delays[edge]["tau"])
                offsets.append(delays[edge]["offset"])
            figures[f"tau_band{band}_ps"] = rising["tau"] * 1e12
            figures[f"delta_band{band}_ps"] = rising["delta"] * 1e12
            figures[f"delta_fall_band{band}_ps"] = delays["fall"]["delta"] * 1e12
            figures[f"k_band{band}"] = rising["tau"] / rising["delta"]
            figures[f"d16_band{band}_ps"] = rising["paths"][15] * 1e12
        figures.update(range_figures(ranges))
        figures["fine_span_steps"] = min(spans)
        figures["path_offset_ps"] = max(offsets, key=abs) * 1e12

        text, reads = inl_deck(setting, bias_operating_point(setting, INL_BAND))
        run_ngspice(setting["dir"], "line_inl.sp", text)
        wave = measure.read_wrdata(setting["dir"] / "inl.txt", ["time", "v(r0)", "v(out)"])
        worst = []
        for edge in ("rise", "fall"):
            inl = inl_lsb(fine_delays(wave, vdd, reads, edge))
            figures[f"fine_inl_{edge}_lsb"] = float(np.max(np.abs(inl)))
            worst.append(figures[f"fine_inl_{edge}_lsb"])
        figures["fine_inl_lsb"] = max(worst)
    except (BenchError, measure.MeasureError) as error:
        print(f"line: {error}", file=sys.stderr)
        return 1
    figures["tran_iterations"] = tran_iterations()
    measure.print_figures(figures, started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
