#!/usr/bin/env python3
# ------------------------------------------------------------------
# drift.py    Line delay over temperature at the band chosen at lock
# ------------------------------------------------------------------

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from benches.bias_load import band_sources, short_line, short_line_load  # noqa: E402
from benches.bias_measure import chain_delay, drift_percent, locked_band  # noqa: E402
from benches.spicebench import BenchError, clock_source, environment, includes, run_ngspice  # noqa: E402

# ---------------------------------------------------------------- stimulus

FREQUENCY     = 400e6
CELLS         = 8          # the line's delay is read over 8 cells and doubled for D16
TEMPERATURES  = [-40, 0, 25, 75, 125]
FALLBACK      = [-40, 25, 125]    # monotonic in every run, and it keeps the bench in its CPU budget
PERIODS       = 8          # the last rising edge is read; the bias settles in the first ones


def bias_preset(setting, band, mode, temperature):
    """Node voltages of the bias alone, to preset the line deck (the npn13G2 operating point
    of the larger deck can fail at ss and ff)."""
    vdd = setting["vdd"]
    name = f"drift_op_{band}_{mode}_{temperature}"
    run_ngspice(setting["dir"], f"{name}.sp", f"""segtap bias operating point for the drift deck
{includes(setting)}
vdd vdd 0 {vdd}
{chr(10).join(band_sources(band, vdd))}
vmode mode 0 {mode * vdd}
xbias band0 band1 band2 mode vn vp vdd 0 bias
.control
option temp={temperature}
op
print all > {name}.txt
.endc
.end
""")
    values = {}
    for line in (setting["dir"] / f"{name}.txt").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and (words[0].startswith("xbias.") or words[0] in ("vn", "vp")):
            values[words[0]] = float(words[2])
    if "vn" not in values or "vp" not in values:
        raise BenchError(f"the bias operating point at band {band}, mode {mode}, {temperature} C lacks vn or vp")
    return values


MEASURED = {}


def line_delay(setting, band, mode, temperature):
    """Delay of CELLS cells on a switching line, both edges averaged, in seconds."""
    key = (band, mode, float(temperature))
    if key not in MEASURED:
        MEASURED[key] = measure_line(setting, band, mode, float(temperature))
    return MEASURED[key]


def measure_line(setting, band, mode, temperature):
    vdd = setting["vdd"]
    preset = bias_preset(setting, band, mode, temperature)
    presets = "\n".join(f".ic v({name})={value}" for name, value in preset.items())
    end = PERIODS / FREQUENCY
    text = f"""segtap line delay at band {band}, mode {mode}, {temperature} C
{includes(setting)}
vdd vdd 0 {vdd}
{chr(10).join(band_sources(band, vdd))}
vmode mode 0 {mode * vdd}
xbias band0 band1 band2 mode vn vp vdd 0 bias
{presets}
{clock_source(vdd, FREQUENCY)}
{short_line(CELLS)}
{short_line_load(CELLS)}
.control
option temp={temperature}
tran 5p {end} 0 20p
set wr_singlescale
set wr_vecnames
wrdata drift_line.txt {' '.join(f"v(t{index})" for index in range(CELLS + 1))}
.endc
.end
"""
    run_ngspice(setting["dir"], f"drift_{band}_{mode}_{temperature}.sp", text)
    names = [f"v(t{index})" for index in range(CELLS + 1)]
    wave = measure.read_wrdata(setting["dir"] / "drift_line.txt", ["time", *names])
    taps = [wave[name] for name in names]
    rising = chain_delay(wave["time"], taps, vdd / 2, "rise")
    falling = chain_delay(wave["time"], taps, vdd / 2, "fall")
    return (rising + falling) / 2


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
            probed[band] = 16 / CELLS * line_delay(setting, band, 1, temperature)
        return probed[band]

    band = locked_band(d16, period)
    for probe in sorted(probed):
        print(f"d16_band{probe}_ps = {probed[probe] * 1e12:.1f}")
    print(f"band = {band}")

    results = {}
    for mode, name, points in ((1, "compensated", TEMPERATURES), (0, "fallback", FALLBACK)):
        delays = [line_delay(setting, band, mode, point) for point in points]
        reference = delays[points.index(25)]
        for point, delay in zip(points, delays):
            print(f"tau_{name}_{'m' if point < 0 else ''}{abs(point)}c_ps = {delay / CELLS * 1e12:.2f}")
        results[name] = drift_percent(delays, reference)
    print(f"drift_pct = {results['compensated']:.2f}")
    print(f"drift_fallback_pct = {results['fallback']:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
