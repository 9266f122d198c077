#!/usr/bin/env python3
# ------------------------------------------------------------------
# drift.py    Line delay over temperature at the band chosen at lock
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from benches.bias_load import short_line, short_line_load  # noqa: E402
from benches.bias_measure import chain_delay, drift_percent, locked_band  # noqa: E402
from benches.spicebench import (BenchError, bench_main, bias_block, bias_operating_point, clock_source,  # noqa: E402
                                environment, includes, presets, run_ngspice, transient)

# ---------------------------------------------------------------- stimulus

FREQUENCY     = 400e6
CELLS         = 8          # the line's delay is read over 8 cells and doubled for D16
TEMPERATURES  = [-40, 0, 25, 75, 125]
FALLBACK      = [-40, 25, 125]    # monotonic in every run, and it keeps the bench in its CPU budget
PERIODS       = 8          # the last rising edge is read; the bias settles in the first ones


MEASURED = {}


def line_delay(setting, band, mode, temperature):
    """Delay of CELLS cells on a switching line, rising and falling, in seconds."""
    key = (band, mode, float(temperature))
    if key not in MEASURED:
        MEASURED[key] = measure_line(setting, band, mode, float(temperature))
    return MEASURED[key]


def measure_line(setting, band, mode, temperature):
    vdd = setting["vdd"]
    preset = bias_operating_point(setting, band, mode, temperature, prefix="drift_")
    names = [f"v(t{index})" for index in range(CELLS + 1)]
    text = f"""segtap line delay at band {band}, mode {mode}, {temperature} C
{includes(setting)}
vdd vdd 0 {vdd}
{bias_block(vdd, band, mode)}
{presets(preset)}
{clock_source(vdd, FREQUENCY)}
{short_line(CELLS)}
{short_line_load(CELLS)}
{transient(5e-12, PERIODS / FREQUENCY, 20e-12, "drift_line.txt", names, [f"option temp={temperature}"])}
"""
    run_ngspice(setting["dir"], f"drift_{band}_{mode}_{temperature}.sp", text)
    wave = measure.read_wrdata(setting["dir"] / "drift_line.txt", ["time", *names])
    taps = [wave[name] for name in names]
    rising = chain_delay(wave["time"], taps, vdd / 2, "rise")
    falling = chain_delay(wave["time"], taps, vdd / 2, "fall")
    return rising, falling


# ---------------------------------------------------------------- main

def main():
    setting = environment("drift")
    if "SIGNOFF_TEMP" not in os.environ:
        raise BenchError("SIGNOFF_TEMP is unset (run through signoff)")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    period = 1 / FREQUENCY

    probed = {}

    def d16(band):
        if band not in probed:
            probed[band] = 16 / CELLS * sum(line_delay(setting, band, 1, temperature)) / 2
        return probed[band]

    band = locked_band(d16, period)
    figures = {f"d16_band{probe}_ps": probed[probe] * 1e12 for probe in sorted(probed)}
    figures["band"] = band

    # the row holds the mean of both edges; each edge's own drift is printed beside it
    drift = {}
    for mode, name, points in ((1, "compensated", TEMPERATURES), (0, "fallback", FALLBACK)):
        edges = np.array([line_delay(setting, band, mode, point) for point in points])
        delays = edges.mean(axis=1)
        for point, delay in zip(points, delays):
            figures[f"tau_{name}_{'m' if point < 0 else ''}{abs(point)}c_ps"] = delay / CELLS * 1e12
        reference = points.index(25)
        drift[name] = drift_percent(delays, delays[reference])
        for column, edge in enumerate(("rise", "fall")):
            drift[name, edge] = drift_percent(edges[:, column], edges[reference, column])
    figures["drift_pct"] = drift["compensated"]
    figures["drift_fallback_pct"] = drift["fallback"]
    figures["drift_rise_pct"] = drift["compensated", "rise"]
    figures["drift_fall_pct"] = drift["compensated", "fall"]
    figures["drift_fallback_rise_pct"] = drift["fallback", "rise"]
    figures["drift_fallback_fall_pct"] = drift["fallback", "fall"]
    return figures


if __name__ == "__main__":
    sys.exit(bench_main("drift", main))
