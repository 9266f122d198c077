#!/usr/bin/env python3
# ------------------------------------------------------------------
# bias.py    Power-up, band table and band steps of the bias
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from benches.bias_measure import band_steps, period_average, settle_time, wait_cycles  # noqa: E402
from benches.bias_load import LOGIC_CYCLE, band_sources, bias_load, line_with_taps, probes  # noqa: E402
from benches.spicebench import (BenchError, bias_block, bias_operating_point, bench_main, clock_source,  # noqa: E402
                                environment, includes, presets, run_ngspice, transient)

# ---------------------------------------------------------------- stimulus

RAMP          = 200e-9     # supply ramp at power-up
POWER_WINDOW  = 700e-9     # after the ramp
LINE_CLOCK    = 533e6
JUMP          = (0, 7)     # the widest jump down
STEP_AT       = 5e-9
STEP_END      = 72e-9      # a step that settles later than 57 ns fails as unmeasured
SUPPLY_STEP   = 0.03
SCREEN_HOLD   = 80e-9      # each band of the screen; a change must settle 10 ns before the next
MODE_HOLD     = 800e-9     # each mode of the screen; a mode change takes about 260 ns to 1% at ss
# Every adjacent step of the search, the return to band 0, and a mode change each way at both
# ends of the table, as (band, compensated) states from band 0 compensated.
SCREEN_STATES = [(band, 1) for band in range(1, 8)] + [(0, 1), (0, 0), (0, 1), (7, 1), (7, 0), (7, 1)]


# ---------------------------------------------------------------- power-up

def power_up(setting):
    vdd = setting["vdd"]
    end = RAMP + POWER_WINDOW
    text = f"""segtap bias power-up with the gate load of the analog top
{includes(setting)}
vdd vdd 0 pwl(0 0 {RAMP} {vdd})
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
emode mode 0 vdd 0 1
xbias band0 band1 band2 mode vn vp vdd 0 bias
{bias_load(full=True)}
{probes("vdd", vdd / 2)}
{transient(0.2e-9, end, 1e-9, "power_up.txt", ["i(vprobe_n)", "i(vprobe_p)", "v(vdd)"])}
"""
    run_ngspice(setting["dir"], "bias_power_up.sp", text)
    wave = measure.read_wrdata(setting["dir"] / "power_up.txt", ["time", "i(vprobe_n)", "i(vprobe_p)"])
    worst, finals = 0.0, []
    for name in ("i(vprobe_n)", "i(vprobe_p)"):
        current = np.abs(wave[name])
        took, final = settle_time(wave["time"], current, RAMP, end, final_window=50e-9)
        worst, finals = max(worst, took), finals + [final]
    return worst, finals


# ---------------------------------------------------------------- band table

def supply_alters(band, supply):
    """Supply, probe drains and the band and mode inputs moved together to one supply."""
    return [f"alter vdd dc = {supply}", f"alter vdd_probe dc = {supply}", f"alter vprobe_p dc = {supply / 2}",
            f"alter vprobe_n dc = {supply / 2}", *band_sources(band, supply, alter=True),
            f"alter vmode dc = {supply}"]


def band_table(setting):
    vdd = setting["vdd"]
    lines = []
    for band in range(8):
        lines += [*band_sources(band, vdd, alter=True), "op",
                  f"echo BAND {band} $&i(vprobe_n) $&i(vprobe_p) $&i(vdd)"]
        if band in (0, 3, 7):
            for supply in (vdd - SUPPLY_STEP, vdd + SUPPLY_STEP):
                lines += [*supply_alters(band, supply), "op",
                          f"echo SUPPLY {band} {supply} $&i(vprobe_n) $&i(vprobe_p)"]
            lines += supply_alters(band, vdd)
    control = "\n".join(lines)
    text = f"""segtap bias band table
{includes(setting)}
vdd vdd 0 {vdd}
{bias_block(vdd, 0)}
{probes("vdd_probe", vdd / 2)}
vdd_probe vdd_probe 0 {vdd}
.control
{control}
.endc
.end
"""
    log = run_ngspice(setting["dir"], "bias_bands.sp", text)
    table, supply = {}, {}
    for line in log:
        words = line.split()
        try:
            if words[:1] == ["BAND"] and len(words) == 5:
                table[int(words[1])] = (-float(words[2]), float(words[3]), -float(words[4]))
            elif words[:1] == ["SUPPLY"] and len(words) == 5:
                supply[(int(words[1]), float(words[2]))] = -float(words[3])
        except ValueError:
            raise BenchError(f"bias_bands.sp printed {line!r}") from None
    if sorted(table) != list(range(8)) or len(supply) != 6:
        raise BenchError("bias_bands.sp did not print every band and supply point")
    slopes = []
    for band in (0, 3, 7):
        low, high = supply[(band, vdd - SUPPLY_STEP)], supply[(band, vdd + SUPPLY_STEP)]
        slopes.append((high - low) / (2 * SUPPLY_STEP) / table[band][0] * 100)
    return table, slopes


# ---------------------------------------------------------------- screen of every band and mode change

def screen_changes():
    """Each change of the screen as (before, after, start, end)."""
    states = [(0, 1)] + SCREEN_STATES
    changes, start = [], STEP_AT
    for before, after in zip(states[:-1], states[1:]):
        end = start + (SCREEN_HOLD if before[1] == after[1] else MODE_HOLD)
        changes.append((before, after, start, end))
        start = end
    return changes


def screen_sources(vdd):
    """PWL band and mode inputs through SCREEN_STATES."""
    states = [(0, 1)] + SCREEN_STATES
    sources = []
    for name, level in [(f"vband{bit} band{bit}", lambda state, bit=bit: state[0] >> bit & 1) for bit in range(3)] \
            + [("vmode mode", lambda state: state[1])]:
        points = [f"0 {level(states[0]) * vdd}"]
        for before, after, at, _ in screen_changes():
            if level(before) != level(after):
                points.append(f"{at:.6e} {level(before) * vdd} {at + 100e-12:.6e} {level(after) * vdd}")
        sources.append(f"{name} 0 pwl({' '.join(points)})")
    return "\n".join(sources)


def screen(setting):
    """Settle time of each change of SCREEN_STATES with every cell idle, the slower of the
    probe currents, by (before, after) state.

    With no line switching the run is short enough to take every change in one deck, so it
    ranks the changes; the slowest adjacent step is then run under a switching line.
    """
    vdd = setting["vdd"]
    stop = screen_changes()[-1][3] + 1e-9
    text = f"""segtap bias through every band step and mode change, cells idle
{includes(setting)}
vdd vdd 0 {vdd}
{screen_sources(vdd)}
xbias band0 band1 band2 mode vn vp vdd 0 bias
{presets(bias_operating_point(setting, 0))}
{bias_load(full=True)}
{probes("vdd", vdd / 2)}
{transient(0.1e-9, stop, 0.5e-9, "screen.txt", ["i(vprobe_n)", "i(vprobe_p)"])}
"""
    run_ngspice(setting["dir"], "bias_screen.sp", text)
    wave = measure.read_wrdata(setting["dir"] / "screen.txt", ["time", "i(vprobe_n)", "i(vprobe_p)"])
    took = {}
    for before, after, start, end in screen_changes():
        took[before, after] = max(settle_time(wave["time"], np.abs(wave[name]), start, end)[0]
                                  for name in ("i(vprobe_n)", "i(vprobe_p)"))
    return took


def slowest_adjacent(took):
    """The adjacent compensated step (band b to b + 1) that settles last in the screen."""
    adjacent = [(before[0], after[0]) for before, after in took
                if after[0] == before[0] + 1 and before[1] == after[1] == 1]
    if not adjacent:
        raise BenchError("the screen holds no adjacent band step")
    return max(adjacent, key=lambda step: took[(step[0], 1), (step[1], 1)])


# ---------------------------------------------------------------- band steps under a switching line

def band_step(setting, before, after):
    """Settle time of one band step, from a preset at the first band, with one line switching."""
    vdd = setting["vdd"]
    sources = []
    for bit in range(3):
        old, new = ((before >> bit) & 1) * vdd, ((after >> bit) & 1) * vdd
        sources.append(f"vband{bit} band{bit} 0 pwl(0 {old} {STEP_AT} {old} {STEP_AT + 100e-12} {new})")
    text = f"""segtap bias band step {before} to {after} under a switching line
{includes(setting)}
vdd vdd 0 {vdd}
{chr(10).join(sources)}
vmode mode 0 {vdd}
xbias band0 band1 band2 mode vn vp vdd 0 bias
{presets(bias_operating_point(setting, before))}
{clock_source(vdd, LINE_CLOCK)}
{line_with_taps()}
{bias_load(full=False)}
{probes("vdd", vdd / 2)}
{transient(5e-12, STEP_END, 20e-12, "band_step.txt", ["i(vprobe_n)", "i(vprobe_p)"])}
"""
    run_ngspice(setting["dir"], f"bias_step_{before}_{after}.sp", text)
    wave = measure.read_wrdata(setting["dir"] / "band_step.txt", ["time", "i(vprobe_n)", "i(vprobe_p)"])
    took = 0.0
    for name in ("i(vprobe_n)", "i(vprobe_p)"):
        grid, average = period_average(wave["time"], np.abs(wave[name]), 1 / LINE_CLOCK)
        took = max(took, settle_time(grid, average, STEP_AT, STEP_END)[0])
    return took


# ---------------------------------------------------------------- main

def screen_figures(took):
    """Screen figures by change: band steps as idle_step_A_to_B_ns, mode changes as
    idle_mode_bandB_to_fallback_ns and idle_mode_bandB_to_compensated_ns."""
    figures = {}
    for (before, after), seconds in took.items():
        if before[1] == after[1]:
            figures[f"idle_step_{before[0]}_to_{after[0]}_ns"] = seconds * 1e9
        else:
            figures[f"idle_mode_band{after[0]}_to_{'compensated' if after[1] else 'fallback'}_ns"] = seconds * 1e9
    return figures


def main():
    setting = environment("bias")
    powered, finals = power_up(setting)
    table, slopes = band_table(setting)
    screened = screen(setting)
    steps = [(before, after, band_step(setting, before, after)) for before, after in (slowest_adjacent(screened), JUMP)]

    # a core that never started settles at once on nothing, so the powered current must be
    # the operating point's
    currents = [table[band][0] for band in range(8)]
    if abs(finals[0] - currents[0]) > 0.05 * currents[0]:
        raise BenchError(f"after power-up the band 0 current is {finals[0] * 1e6:.2f} uA, not the "
                         f"{currents[0] * 1e6:.2f} uA of the operating point: the bias did not start")
    smallest, largest, span = band_steps(currents)

    figures = {"settle_ns": powered * 1e9, "powered_current_ua": finals[0] * 1e6}
    figures.update({f"band{band}_ua": currents[band] * 1e6 for band in range(8)})
    figures.update({f"band{band}_vp_ua": table[band][1] * 1e6 for band in range(8)})
    figures.update({"band_step_min": smallest, "band_step_max": largest, "band_span": span})
    figures.update({f"power_band{band}_uw": table[band][2] * setting["vdd"] * 1e6 for band in range(8)})
    figures.update({f"supply_slope_band{band}_pct_per_v": slope for band, slope in zip((0, 3, 7), slopes)})
    figures.update({f"step_{before}_to_{after}_ns": took * 1e9 for before, after, took in steps})
    figures.update(screen_figures(screened))
    figures["mode_change_ns"] = max(took for (before, after), took in screened.items() if before[1] != after[1]) * 1e9
    adjacent = max(took for before, after, took in steps if abs(after - before) == 1)
    jump = max(took for before, after, took in steps if abs(after - before) > 1)
    worst = max(adjacent, jump)
    figures.update({"band_step_adjacent_ns": adjacent * 1e9, "band_step_jump_ns": jump * 1e9,
                    "band_step_ns": worst * 1e9, "wait_cycles_533": wait_cycles(worst, LOGIC_CYCLE)})
    return figures


if __name__ == "__main__":
    sys.exit(bench_main("bias", main))
