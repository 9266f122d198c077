#!/usr/bin/env python3
# ------------------------------------------------------------------
# calibration.py    K calibration of the closed transistor loop at a crossing
# ------------------------------------------------------------------

"""The closed loop on transistors from a preset without K, so that it enters CAL_FIRST at
once, as after the fine search from reset, at a crossing of the corner's transistors with
other passives, temperature and supply. It runs outside CI (tens of CPU minutes a case) as
`make calibration-loop CASE=NAME`, through the loop bench with LOOP_CALIBRATION=NAME, and
prints the loop's state, fine code and detector vote at each logic edge and the fb error of
each fb edge, then its figures.
"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import crossing, loop, measure, registers  # noqa: E402
from benches.spicebench import BenchError, bias_operating_point, environment, run_ngspice, tran_iterations  # noqa: E402

# ---------------------------------------------------------------- cases

# Each case: the corner it runs on, its crossing (crossing bench), clock and preset. The
# preset of cold_300 and cold_301 is the code that the fine search left at that crossing:
# tap 15, two steps below the lock point. The other cases take theirs from the band decks
# of the crossing (search_preset).
CASES = {
    "cold_300": {"corner": "ss", "crossing": "cold", "frequency": 300e6, "band": 4, "coarse": 15, "fine": 11},
    "cold_301": {"corner": "ss", "crossing": "cold", "frequency": 301e6, "band": 4, "coarse": 15, "fine": 11},
    "cold_533": {"corner": "ss", "crossing": "cold", "frequency": 533e6},
    "hot_300":  {"corner": "ff", "crossing": "hot", "frequency": 300e6},
    "hot_533":  {"corner": "ff", "crossing": "hot", "frequency": 533e6},
    "tt_hot_300": {"corner": "tt", "crossing": "hot", "frequency": 300e6},
    "tt_hot_533": {"corner": "tt", "crossing": "hot", "frequency": 533e6},
    "tt_cold_300": {"corner": "tt", "crossing": "cold", "frequency": 300e6},
    "tt_cold_533": {"corner": "tt", "crossing": "cold", "frequency": 533e6},
    "cold_400": {"corner": "ss", "crossing": "cold", "frequency": 400e6},
    "hot_400":  {"corner": "ff", "crossing": "hot", "frequency": 400e6},
}
PRESET_BELOW = 2        # preset fine steps below the lock point, as the fine search leaves it

BUDGET_CYCLES = 48      # logic cycles from the hand-over, ample for both windows and lock
READ_LATE     = 1e-9    # read address bit 0 follows clk_logic this late after the hand-over
OUTPUT_DELAY  = loop.COSIM_DELAY + loop.LOGIC_DELAY + 100e-12   # input change to a read output
STATUS_READ   = READ_LATE + OUTPUT_DELAY + 1e-9                 # after a rising clk_logic edge
SLAVE_READ    = 0.2e-9                                          # before the next one
STATE_NAMES   = {0: "IDLE", 1: "FILL", 2: "BAND_SEARCH", 3: "COARSE", 4: "FINE", 5: "CAL_FIRST",
                 6: "CAL_SECOND", 7: "LOCK_DETECT", 8: "LOCKED", 9: "HOLD", 10: "NO_RANGE",
                 11: "CAL_FAIL", 12: "FORCED", 13: "CAL_PROBE", 14: "HARMONIC"}
CALIBRATED    = {7, 8}  # states after a K update from the two windows


# ---------------------------------------------------------------- set-up

def search_preset(setting, frequency, solver):
    """Band, tap and fine code as the search would leave them, from the band decks of the
    crossing: the first band whose tap 16 lies beyond one period, the last tap of 9 to 16
    that is early at fine 0, and PRESET_BELOW steps below the lock point there. Returns the
    preset and the band's state."""
    period = 1 / frequency
    low, high, states = 0, 7, {}
    while low < high:
        middle = (low + high) // 2
        states[middle] = crossing.band_state(setting, middle, solver)
        if states[middle]["rise"][15] > period:
            high = middle
        else:
            low = middle + 1
    state = states[low] if low in states else crossing.band_state(setting, low, solver)
    paths, delta = state["rise"], state["step"][0]
    early = [tap for tap in range(9, 17) if paths[tap - 1] <= period]
    if paths[15] <= period or not early:
        raise BenchError(f"no band and tap of 9 to 16 bracket {period * 1e12:.0f} ps")
    coarse = max(early)
    lock = (period - paths[coarse - 1]) / delta
    return {"band": low, "coarse": coarse, "fine": min(max(int(np.floor(lock)) - PRESET_BELOW, 0), 31)}, state


def preset_writes(case):
    """MCODE, force to it without K, then preset-and-track without K, which starts CAL_FIRST.
    Forcing first moves the band, so the preset adds no bias wait."""
    word = registers.mcode(case["band"], case["coarse"], case["fine"])
    return [(registers.ADDRESS["mcode"], word),
            (registers.ADDRESS["override"], registers.OVERRIDE_FORCE),
            (registers.ADDRESS["override"], registers.OVERRIDE_PRESET)]


def shunted(deck):
    """The loop deck with 1 Tohm from each node to ground. At the cold crossing its operating
    point stops on the bias npn without it; the shunts give the capacitors behind the open
    fine switches a DC path, as in the line bench's decks."""
    options = ".option reltol=3e-3 abstol=1e-10 vntol=1e-4 klu"
    if deck.count(options + "\n") != 1:
        raise BenchError("the loop deck has no single option line to add the shunts to")
    return deck.replace(options + "\n", options + " rshunt=1e12\n")


def read_switched(deck):
    """The loop deck with read address bit 0 taken from clk_logic after the hand-over, READ_LATE
    late: STATUS (7) while the clock is high and SLAVE (6) while it is low. A read address
    from the set-up table changed at fixed times, and where such a change fell within the
    co-simulation's output delay of a clock edge, a fine-code change of the logic never
    reached its outputs (533 MHz at the cold crossing, design failures 13.5)."""
    logic_line = [line for line in deck.split("\n") if line.startswith("alogic [")]
    if len(logic_line) != 1 or logic_line[0].count(" d_addr0 ") != 1:
        raise BenchError("the loop deck has no single logic instance with d_addr0 to switch")
    switched = logic_line[0].replace(" d_addr0 ", " d_read0 ")
    gates = "\n".join([
        "* read address bit 0: the table's until the hand-over, then clk_logic READ_LATE late",
        f".model read_late d_buffer rise_delay={READ_LATE} fall_delay={READ_LATE}",
        "aread_late d_clk d_clk_late read_late",
        "aread_armed [d_clk_late d_armed] d_read_armed gate_and",
        "aread_not d_armed d_armed_n gate_not",
        "aread_table [d_addr0 d_armed_n] d_read_table gate_and",
        "aread [d_read_armed d_read_table] d_read0 gate_or",
        switched])
    return deck.replace(logic_line[0], gates)


# ---------------------------------------------------------------- records

EXTRA_PROBES = ["v(clk_logic)", "v(pd_early)"] + [f"v(m_code{bit})" for bit in range(8, -1, -1)]


def logic_cycles(wave, vdd, handover):
    """State, early_q, lock and the logic's m_code after each clk_logic rising edge from the
    hand-over, read in STATUS while the clock is high; and K from SLAVE, read while it is low
    before the last edge."""
    half, time = vdd / 2, wave["time"]
    edges = measure.crossings(time, wave["v(clk_logic)"], half, "rise")
    edges = edges[edges > handover]
    if edges.size < 3:
        raise BenchError(f"only {edges.size} clk_logic edges follow the hand-over")
    rdata = [wave[f"v(rdata{bit})"] for bit in range(15, -1, -1)]
    codes = [wave[f"v(m_code{bit})"] for bit in range(8, -1, -1)]

    def read(bits, instant):
        return int(measure.decode([measure.sample(time, bit, [instant]) for bit in bits], vdd)[0])

    cycles = []
    for edge, after in zip(edges[:-1], edges[1:]):
        if after - edge < STATUS_READ + 0.5e-9:
            raise BenchError(f"the logic cycle at {edge * 1e9:.1f} ns is too short for a STATUS read")
        word = read(rdata, edge + STATUS_READ)
        code = read(codes, edge + STATUS_READ)
        early_in = float(measure.sample(time, wave["v(pd_early)"], [edge])[0]) > half
        cycles.append({"edge": edge, "state": word >> 4 & 15, "early_q": word >> 3 & 1, "lock": word & 1,
                       "tap": (code >> 5) + 1, "fine": code & 31, "pd_early": int(early_in)})
    return cycles, registers.k_from_slave(read(rdata, edges[-1] - SLAVE_READ))


def fb_edges(wave, vdd, handover):
    """fb error against the nearest ref edge, for each fb rising edge after the hand-over, with
    the master register's code half a period before the edge."""
    half, time = vdd / 2, wave["time"]
    ref = measure.crossings(time, wave["v(xdut.ref)"], half, "rise")
    fb = measure.crossings(time, wave["v(xdut.fb)"], half, "rise")
    period = measure.period(ref)
    fb = fb[fb > handover + period]
    register = measure.decode([wave[f"v(xdut.m{name})"] for name in loop.CODE_BITS], vdd)
    held = measure.sample(time, register, fb - period / 2)
    return [{"edge": float(edge), "error": float(error), "tap": int(code >> 5) + 1, "fine": int(code & 31)}
            for edge, error, code in zip(fb, measure.nearest(ref, fb), held)]


def register_lags(cycles, edges):
    """Logic cycles whose code the master register does not hold in the period after the next
    logic edge. The register loads on an fb edge 2T to 3T after the logic edge, so in that
    period it holds the code set at the edge before. A code change of the logic that never
    reached the analog side (a co-simulation drop, design failures 13.6) shows here."""
    if len(edges) < 2:
        raise BenchError("too few fb edges to follow the master register")
    times = np.array([edge["edge"] for edge in edges])
    half = float(np.median(np.diff(times))) / 2
    lags = []
    for cycle, following in zip(cycles, cycles[1:]):
        later = np.nonzero(times - half > following["edge"])[0]
        if later.size == 0:
            break
        held = edges[later[0]]
        if (held["tap"], held["fine"]) != (cycle["tap"], cycle["fine"]):
            lags.append((cycle["edge"], cycle["tap"], cycle["fine"], held["tap"], held["fine"]))
    return lags


def record_lines(name, case, cycles, edges):
    lines = [f"# calibration case {name}: {case['corner']} transistors at the {case['crossing']} crossing, "
             f"{case['frequency'] / 1e6:g} MHz, preset band {case['band']} tap {case['coarse']} "
             f"fine {case['fine']} without K",
             "# logic edges: time (ns), state, tap, fine, pd_early at the edge, early_q, lock"]
    lines += [f"cycle {c['edge'] * 1e9:9.2f} {STATE_NAMES.get(c['state'], c['state']):<12} {c['tap']:2d} "
              f"{c['fine']:2d} {c['pd_early']} {c['early_q']} {c['lock']}" for c in cycles]
    lines.append("# fb edges: time (ns), fb - ref (ps), register tap and fine half a period before")
    lines += [f"fb {e['edge'] * 1e9:9.3f} {e['error'] * 1e12:7.2f} {e['tap']:2d} {e['fine']:2d}" for e in edges]
    return lines


def case_figures(cycles, handover, k_logic):
    states = [c["state"] for c in cycles]
    figures = {"calibrated": int(any(state in CALIBRATED for state in states)),
               "cal_fail": int(11 in states),
               "locked": int(bool(cycles) and cycles[-1]["lock"] == 1 and cycles[-1]["state"] == 8),
               "k_logic": k_logic}
    locked = [c["edge"] for c in cycles if c["lock"]]
    if locked:
        figures["lock_ns"] = (locked[0] - handover) * 1e9
    first = [c for c in cycles if c["state"] == 5]
    if first:
        figures["cal_first_fines"] = len({c["fine"] for c in first})
        figures["cal_first_cycles"] = len(first)
    figures["runs_of_two"] = runs_of_two(cycles)
    return figures


def runs_of_two(cycles):
    """Fine-code moves in calibration that follow a move in the same direction after the first
    reversal of that window's state: the far codes of a three-code dither."""
    count, last, reversed_once = 0, None, False
    for before, after in zip(cycles, cycles[1:]):
        if after["state"] != before["state"] or after["tap"] != before["tap"]:
            last, reversed_once = None, False
            continue
        if after["state"] not in (5, 6) or after["fine"] == before["fine"]:
            continue
        direction = 1 if after["fine"] > before["fine"] else -1
        if last is not None and direction != last:
            reversed_once = True
        elif last is not None and reversed_once:
            count += 1
        last = direction
    return count


# ---------------------------------------------------------------- run

def run(name):
    started = resource.getrusage(resource.RUSAGE_SELF)
    if name not in CASES:
        print(f"calibration: no case {name} (cases: {', '.join(CASES)})", file=sys.stderr)
        return 1
    case = CASES[name]
    try:
        setting = environment("loop", [loop.COSIM])
        corner = crossing.transistor_corner(Path(setting["header"]).read_text())
        if corner != case["corner"]:
            raise BenchError(f"case {name} runs on the {case['corner']} corner, not {corner}")
        setting = crossing.crossing_setting(setting, case["crossing"])
        frequency = case["frequency"]
        if "band" in case:
            state = crossing.band_state(setting, case["band"], {"gmin": False})
        else:
            preset, state = search_preset(setting, frequency, {"gmin": False})
            case = {**case, **preset}
        writes = preset_writes(case)
        held, rows, end = loop.run_setup(setting, writes)
        expected = registers.mcode(case["band"], case["coarse"], case["fine"])
        found = loop.word(held, "band", 3) << 9 | loop.word(held, "m_code", 9)
        if found != expected:
            raise BenchError(f"the set-up leaves the master at {found:#05x}, not the preset {expected:#05x}")
        stop = end + (BUDGET_CYCLES + 1) * 4 / frequency
        bias = bias_operating_point(setting, case["band"])
        deck = read_switched(shunted(loop.loop_deck(setting, bias, held, rows, stop, frequency, EXTRA_PROBES)))
        run_ngspice(setting["dir"], "calibration.sp", deck)
        wave = measure.read_wrdata(setting["dir"] / "loop.txt", loop.PROBES + EXTRA_PROBES)
        vdd = setting["vdd"]
        handover = measure.held_from(wave["time"], wave["v(armed)"], vdd / 2)
        if handover is None:
            raise BenchError("clk_logic never took over from the set-up clock")
        cycles, k_logic = logic_cycles(wave, vdd, handover)
        edges = fb_edges(wave, vdd, handover)
        lags = register_lags(cycles, edges)
        if lags:
            raise BenchError("the master register did not follow the logic: " + "; ".join(
                f"logic edge at {edge * 1e9:.2f} ns set tap {tap} fine {fine}, the register held tap "
                f"{held_tap} fine {held_fine}" for edge, tap, fine, held_tap, held_fine in lags[:3]))
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1
    figures = case_figures(cycles, handover, k_logic)
    figures["k_measured"] = state["tau"] / state["step"][0]
    figures["delta_ps"] = state["step"][0] * 1e12
    figures["handover_ns"] = handover * 1e9
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (own.ru_utime + own.ru_stime - started.ru_utime - started.ru_stime
                        + children.ru_utime + children.ru_stime)
    figures["tran_iterations"] = tran_iterations()
    lines = record_lines(name, case, cycles, edges) + [measure.figure_line(key, value)
                                                       for key, value in figures.items()]
    (setting["dir"] / "calibration_record.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(run(os.environ.get("LOOP_CALIBRATION", "")))
