#!/usr/bin/env python3
# ------------------------------------------------------------------
# crossing.py    Fine span and lock at the corner crossings
# ------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import line, measure, model, model_blocks, model_loop  # noqa: E402
from benches.spicebench import BenchError, environment, tran_iterations  # noqa: E402

# ---------------------------------------------------------------- settings

# The fine step follows the MIM capacitance and the coarse step the
# transistors, so tau/delta is largest with bcs MIM, cold and at low supply,
# and smallest with wcs MIM, hot and at high supply.
CROSSINGS = {"cold": ("bcs", -40, 1.14), "hot": ("wcs", 125, 1.26)}
RUNS      = {"ss": ("cold",), "tt": ("cold", "hot"), "ff": ("hot",)}
CLOCKS    = (300e6, 533e6)
LOWEST    = min(CLOCKS)
HIGHEST   = max(CLOCKS)


# ---------------------------------------------------------------- crossing set-up

def crossing_header(text, passive, temperature, vdd):
    """The corner's header with the passives, temperature and supply of a crossing; the
    transistor and diode sections stay the corner's own."""
    swaps = [(r"(?m)^(\.lib \S*cornerRES\.lib) res_\w+$", rf"\1 res_{passive}"),
             (r"(?m)^(\.lib \S*cornerCAP\.lib) cap_\w+$", rf"\1 cap_{passive}"),
             (r"(?m)^(\.lib \S*cornerHBT\.lib) hbt_\w+$", rf"\1 hbt_{passive}"),
             (r"(?m)^\.temp \S+$", f".temp {temperature:g}"),
             (r"(?m)^\.param vdd=\S+$", f".param vdd={vdd:g}")]
    for pattern, replacement in swaps:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise BenchError(f"the corner's header holds {count} lines for {pattern}, not one")
    return text


def transistor_corner(text):
    found = re.findall(r"(?m)^\.lib \S*cornerMOSlv\.lib mos_(\w+)$", text)
    if len(found) != 1 or found[0] not in RUNS:
        raise BenchError(f"the corner's header names transistor sections {found}, not one of {sorted(RUNS)}")
    return found[0]


def crossing_setting(setting, name):
    passive, temperature, vdd = CROSSINGS[name]
    folder = setting["dir"] / f"crossing_{name}"
    folder.mkdir(exist_ok=True)
    header = folder / "header.spice"
    header.write_text(crossing_header(Path(setting["header"]).read_text(), passive, temperature, vdd))
    return {**setting, "dir": folder, "header": str(header), "vdd": vdd,
            "corner": f"{setting['corner']} with {passive} passives, {temperature} C, {vdd} V"}


# ---------------------------------------------------------------- bands

def band_state(setting, band, solver):
    """Delays of one band on the running line, from the line bench's band deck, in the form
    that the model tables.

    The bias npn at ss with bcs passives and -40 C stops the deck's operating point when gmin
    stepping is skipped, and gmin stepping stalls at the three corners. A failed run is
    repeated the other way, and solver["gmin"] keeps the way that worked for the next band."""
    try:
        delays = line.band_run(setting, band, solver["gmin"])
    except BenchError:
        solver["gmin"] = not solver["gmin"]
        delays = line.band_run(setting, band, solver["gmin"])
    rise, fall = delays["rise"], delays["fall"]
    return {"rise": rise["paths"], "fall": fall["paths"], "step": (rise["delta"], fall["delta"]),
            "tau": rise["tau"], "tau_fall": fall["tau"]}


def serving(state):
    """Whether a band locks some clock of the specification's range."""
    shortest, longest = line.lock_range(state["rise"], state["step"][0])
    return shortest < 1 / LOWEST and longest > 1 / HIGHEST


def ratios(state):
    return state["tau"] / state["step"][0], state["tau_fall"] / state["step"][1]


def span_figures(states):
    """tau/delta on both edges over the bands that serve the range, and the fine span."""
    used = [band for band in sorted(states) if serving(states[band])]
    if not used:
        raise BenchError("no band locks a clock of 300 to 533 MHz")
    values = [k for band in used for k in ratios(states[band])]
    return {"k_max": max(values), "k_min": min(values), "fine_span_steps": line.FINE_MAX / max(values),
            "bands_low": used[0], "bands_high": used[-1]}


def band_steps(setting):
    """The model's band-step constants at a crossing.

    At the cold crossings the step deck's operating point stops on the bias npn. 1 Tohm to
    ground gives the capacitors behind the open fine switches a DC path, as in the line
    bench's decks, and nodesets from the bias's own operating point guide the npn; ss needed
    the first and tt the second, so both are added where the plain deck fails."""
    try:
        return model_blocks.band_steps(setting)
    except BenchError:
        presets = model_blocks.bias_presets(setting, 0, 1)
        return model_blocks.band_steps(setting, f".option rshunt=1e12\n{presets}")


# ---------------------------------------------------------------- run

def crossing_figures(setting):
    solver = {"gmin": False}
    states = {band: band_state(setting, band, solver) for band in line.BANDS}
    for band, state in states.items():
        shortest, longest = line.lock_range(state["rise"], state["step"][0])
        k_rise, k_fall = ratios(state)
        print(f"{setting['corner']}, band {band}: tau {state['tau'] * 1e12:.1f} ps, delta "
              f"{state['step'][0] * 1e12:.2f}/{state['step'][1] * 1e12:.2f} ps, K {k_rise:.2f}/{k_fall:.2f}, "
              f"locks {1e-6 / longest:.0f} to {1e-6 / shortest:.0f} MHz")
    figures = span_figures(states)

    blocks = {"lines": {(band, 1): state for band, state in states.items()},
              "steps": band_steps(setting),
              "offset": model_blocks.detector_offset(setting),
              "divider": model_blocks.divider_delay(setting)}
    loop = model.Loop(setting, blocks)
    for clock in CLOCKS:
        changes, result = loop.cold(clock)
        mhz = round(clock / 1e6)
        figures[f"locked_{mhz}"] = result["locked"]
        figures[f"range_{mhz}"] = model.range_seen(changes)
        if result["lock_time"] is not None:
            figures[f"lock_time_{mhz}_us"] = result["lock_time"] * 1e6
    return figures


def main():
    started = model_loop.cpu_seconds()
    figures = {}
    try:
        setting = environment("crossing", [model_loop.LIBRARY])
        header = Path(setting["header"]).read_text()
        for name in RUNS[transistor_corner(header)]:
            for key, value in crossing_figures(crossing_setting(setting, name)).items():
                figures[f"{name}_{key}"] = value
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"crossing: {error}", file=sys.stderr)
        return 1

    # worst over the crossings run
    names = RUNS[transistor_corner(header)]
    figures["fine_span_steps"] = min(figures[f"{name}_fine_span_steps"] for name in names)
    figures["k_min"] = min(figures[f"{name}_k_min"] for name in names)
    for clock in CLOCKS:
        mhz = round(clock / 1e6)
        figures[f"locked_{mhz}"] = min(figures[f"{name}_locked_{mhz}"] for name in names)
        figures[f"range_{mhz}"] = max(figures[f"{name}_range_{mhz}"] for name in names)
    figures["cpu_s"] = model_loop.cpu_seconds() - started
    figures["tran_iterations"] = tran_iterations()
    for name, value in figures.items():
        print(measure.figure_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
