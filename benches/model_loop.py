# ------------------------------------------------------------------
# model_loop.py    Behavioural loop of segtap in ngspice
# ------------------------------------------------------------------

import resource

import numpy as np

from benches import model_blocks, model_measure, registers
from benches.spicebench import ROOT, BenchError, run_ngspice

LIBRARY = ROOT / "build/model/model_top.so"

LATENCY     = 1e-9      # replica path in the model; every master tap lags it by its table delay
FLOP_DELAY  = 1e-12
# d_cosim hands an output on exactly this long after the Verilog event only
# while ngspice's step is shorter, so it is twice the longest step.
COSIM_DELAY = 200e-12
MAX_STEP    = 100e-12
RESET_END   = 10e-9
CLOCK_START = 1e-9    # a d_source edge before about 1 ns is lost
FALLBACK    = 3         # band at which the fallback mode is measured

OUT_BITS = ["band2", "band1", "band0", "mode", "master_on"] \
    + [f"m_code{bit}" for bit in range(8, -1, -1)] + [f"s_code{bit}" for bit in range(8, -1, -1)] \
    + ["lock", "out_of_range"] + [f"rdata{bit}" for bit in range(15, -1, -1)]
WRITE_BITS = ["d_reset", "d_we", "d_addr2", "d_addr1", "d_addr0"] + [f"d_wdata{bit}" for bit in range(15, -1, -1)]
RECORDED = ["early", "ref", "fb", "strobe", "lock", "out_of_range", "master_on", "mode", "band2", "band1", "band0"] \
    + [f"m_code{bit}" for bit in range(8, -1, -1)] + [f"s_code{bit}" for bit in range(8, -1, -1)]


# ---------------------------------------------------------------- blocks

def measure_blocks(setting, bands=range(model_blocks.BANDS)):
    """Every block measurement that the model tables, at the corner of setting."""
    bands = sorted(set(bands))
    states = [(band, 1) for band in bands]
    if FALLBACK not in bands:
        states.append((FALLBACK, 1))
    states.append((FALLBACK, 0))
    blocks, spent = {}, {}
    for name, measurement in (("lines", lambda: model_blocks.line_states(setting, states)),
                              ("steps", lambda: model_blocks.band_steps(setting)),
                              ("offset", lambda: model_blocks.detector_offset(setting)),
                              ("divider", lambda: model_blocks.divider_delay(setting))):
        before = cpu_seconds()
        blocks[name] = measurement()
        spent[name] = cpu_seconds() - before
    blocks["cpu"] = spent
    return blocks


def table_text(blocks, start_state=8):
    """The model's table: detector offset, replica latency and start state, then for each
    state (mode * 8 + band) the tap delays on both edges, the fine steps and the time
    constant of a step into it, all in ns. Bands that were not measured take the nearest
    measured one; the fallback mode takes the compensated delays scaled by the ratio of the
    two modes at the fallback band."""
    lines, steps = blocks["lines"], blocks["steps"]
    measured = sorted(band for band, mode in lines if mode == 1)
    ratio = lines[FALLBACK, 0]["tau"] / lines[FALLBACK, 1]["tau"]
    rows = [f"{blocks['offset'] * 1e9:.6f} {LATENCY * 1e9:.6f} {start_state}"]
    for mode in (0, 1):
        for band in range(model_blocks.BANDS):
            nearest = min(measured, key=lambda other: abs(other - band))
            state = lines[nearest, 1]
            scale = 1.0 if mode == 1 else ratio
            constant = steps[max(band, 1)]
            values = list(state["rise"] * scale) + list(state["fall"] * scale) \
                + [state["step"][0] * scale, state["step"][1] * scale, constant]
            rows.append(" ".join(f"{value * 1e9:.6f}" for value in values))
    return "\n".join(rows) + "\n"


# ---------------------------------------------------------------- stimulus

def clock_edges(segments, stop):
    """d_source lines of the clock: segments of (start, period), each from its start time
    until the next, rising edges on the period and falling edges half a period later."""
    if segments[0][0] <= 0:
        raise ValueError("the clock starts after time 0")
    lines = ["0 0s"]
    time = segments[0][0]
    for index, (start, period) in enumerate(segments):
        end = segments[index + 1][0] if index + 1 < len(segments) else stop
        time = max(time, start)
        while time < end:
            lines += [f"{time:.12e} 1s", f"{time + period / 2:.12e} 0s"]
            time += period
    return "\n".join(lines) + "\n"


def model_deck(setting, divider, stop):
    logic_in = "clk clk_logic early " + " ".join(WRITE_BITS)
    return f"""segtap behavioural loop
* clock, register writes and reset
.model clock d_source input_file="model_clock.txt"
aclock [clk] clock
.model writes d_source input_file="model_writes.txt"
awrites [{' '.join(WRITE_BITS)}] writes

* divider and detector
.model divider d_fdiv div_factor=4 high_cycles=2 i_count=0 rise_delay={divider:.6e} fall_delay={divider:.6e}
adivider clk clk_logic divider
.model flop d_dff clk_delay={FLOP_DELAY} set_delay={FLOP_DELAY} reset_delay={FLOP_DELAY}
+ rise_delay={FLOP_DELAY} fall_delay={FLOP_DELAY} ic=0
asense fb ref null null decision decision_n flop
aretime decision clk_logic null null early early_n flop

* logic and tabled paths
.model model d_cosim simulation="{LIBRARY}" delay={COSIM_DELAY}
amodel [{logic_in}] [ref fb strobe {' '.join(OUT_BITS)}] model

* ngspice needs one analog node
rground ground 0 1k
.control
tran {MAX_STEP} {stop} 0 {MAX_STEP}
eprvcd {' '.join(RECORDED)} > model_run.vcd
.endc
.end
"""


def run(setting, blocks, segments, writes, stop, start_state=8):
    """One run of the model; returns the recorded nodes' changes."""
    folder = setting["dir"]
    (folder / "model_table.txt").write_text(table_text(blocks, start_state))
    (folder / "model_clock.txt").write_text(clock_edges(segments, stop))
    (folder / "model_writes.txt").write_text(registers.source_lines(writes, RESET_END))
    run_ngspice(folder, "model_run.sp", model_deck(setting, blocks["divider"], stop))
    return model_measure.read_vcd(folder / "model_run.vcd", RECORDED)


# ---------------------------------------------------------------- readings

def master_codes(changes):
    """Times and master codes (C-1)*32 + F at each change."""
    return model_measure.bus(changes, [f"m_code{bit}" for bit in range(8, -1, -1)])


def lock_edges(changes):
    times, levels = changes["lock"]
    before = np.concatenate(([0], levels[:-1]))
    return times[(levels == 1) & (before == 0)], times[(levels == 0) & (before == 1)]


def locked_at(changes, instant):
    return model_measure.level_at(changes["lock"], instant) == 1


def summary(changes, start=RESET_END):
    """Lock time from start, lock at the end, range flag at the end, and lock losses after the
    first lock."""
    rises, falls = lock_edges(changes)
    end = max(changes["ref"][0][-1] if changes["ref"][0].size else 0.0, start)
    first = rises[rises > start]
    return {"lock_time": float(first[0] - start) if first.size else None,
            "locked": int(model_measure.level_at(changes["lock"], np.inf) == 1),
            "range": int(model_measure.level_at(changes["out_of_range"], np.inf) == 1),
            "losses": int(np.count_nonzero(falls > first[0])) if first.size else 0,
            "end": end}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ---------------------------------------------------------------- loop bench

def settle_from_preset(setting, preset, writes, phase_error_ps, period_step_ps=0.0, step_at=None,
                       frequency=400e6, reset_end=None, stop=None):
    """The model's settle time from the loop bench's preset: the same register writes at the
    same times, the bias starting at band 0, and the same clock. Settle is the time from the
    preset-and-track write until the fb error stays within two fine steps to the end."""
    started = cpu_seconds()
    band = preset["band"]
    blocks = measure_blocks(setting, bands=[0, band])
    delta = blocks["lines"][band, 1]["step"][0]
    period = 1 / frequency
    start = writes[2][0]
    if stop is None:
        stop = start + 160 * 4 * period + (0.0 if step_at is None else 160 * 4 * period)
    segments = [(CLOCK_START, period)]
    if step_at is not None and period_step_ps:
        segments.append((step_at, period + period_step_ps * 1e-12))
    changes = run(setting, blocks, segments, writes, stop)
    origin = start if step_at is None else step_at
    ref, fb = model_measure.rising(changes["ref"]), model_measure.rising(changes["fb"])
    settle = model_measure.settle_time(ref, fb, origin, 2 * delta)
    edges = int(np.count_nonzero((fb > origin) & (fb <= origin + settle))) if settle is not None else 0
    return {"settle_ns": None if settle is None else settle * 1e9, "edges": edges,
            "locked": int(locked_at(changes, stop)), "delta_ps": delta * 1e12,
            "tau_ps": blocks["lines"][band, 1]["tau"] * 1e12, "phase_error_ps": phase_error_ps,
            "cpu_s": cpu_seconds() - started}
