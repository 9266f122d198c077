# ------------------------------------------------------------------
# model_loop.py    Behavioural loop of segtap in ngspice
# ------------------------------------------------------------------

import resource

import numpy as np

from benches import model_blocks, model_measure, registers
from benches.spicebench import ROOT, BenchError, run_ngspice

LIBRARY = ROOT / "build/model/model_top.so"

LATENCY     = 1e-9      # replica path; every master tap lags it by its table delay
FLOP_DELAY  = 1e-12
MAX_STEP    = 100e-12
RESET_END   = 10e-9
CLOCK_START = 1e-9      # a d_source edge before about 1 ns is lost
FALLBACK    = 3         # band at which the fallback mode is measured
FROZEN_BIAS = 1.0       # s, bias constant of a run with no band step

# d_cosim hands an output on exactly this long after the Verilog event only
# while ngspice's step is shorter, so it is twice the longest step.
COSIM_DELAY = 200e-12

OUT_BITS = ["band2", "band1", "band0", "mode", "master_on"] \
    + [f"m_code{bit}" for bit in range(8, -1, -1)] + [f"s_code{bit}" for bit in range(8, -1, -1)] \
    + ["lock", "out_of_range"] + [f"rdata{bit}" for bit in range(15, -1, -1)]
WRITE_BITS = ["d_reset", "d_we", "d_addr2", "d_addr1", "d_addr0"] + [f"d_wdata{bit}" for bit in range(15, -1, -1)]
RECORDED = ["early", "lock", "out_of_range", "master_on", "mode", "band2", "band1", "band0"] \
    + [f"m_code{bit}" for bit in range(8, -1, -1)] + [f"s_code{bit}" for bit in range(8, -1, -1)] \
    + [f"rdata{bit}" for bit in range(7, -1, -1)]
STATES = ["IDLE", "FILL", "BAND_SEARCH", "COARSE", "FINE", "CAL_FIRST", "CAL_SECOND", "LOCK_DETECT",
          "LOCKED", "HOLD", "NO_RANGE", "CAL_FAIL", "FORCED", "CAL_PROBE", "HARMONIC", "15"]


# ---------------------------------------------------------------- blocks

def measure_blocks(setting, bands=model_blocks.MEASURED_BANDS, fallback=True, steps=True):
    """Every block measurement that the model tables, at the corner of setting: the line at
    the given bands (compensated), with fallback at the fallback band in both modes, and with
    steps the bias constants of a band step and of a change to fallback mode."""
    states = [(band, 1) for band in sorted(set(bands))]
    if fallback:
        if (FALLBACK, 1) not in states:
            states.append((FALLBACK, 1))
        states.append((FALLBACK, 0))
    measurements = [("lines", lambda: model_blocks.line_states(setting, states)),
                    ("steps", lambda: model_blocks.band_steps(setting)),
                    ("mode_step", lambda: model_blocks.mode_step(setting)),
                    ("offset", lambda: model_blocks.detector_offset(setting)),
                    ("divider", lambda: model_blocks.divider_delay(setting))]
    blocks, spent = {}, {}
    for name, measurement in measurements:
        if name in ("steps", "mode_step") and not steps:
            continue
        before = cpu_seconds()
        blocks[name] = measurement()
        spent[name] = cpu_seconds() - before
    blocks["cpu"] = spent
    return blocks


def band_state(blocks, band):
    """Compensated delays of a band: measured, else interpolated between the measured bands,
    else (one band measured) that band's."""
    lines = blocks["lines"]
    measured = [other for other, mode in lines if mode == 1]
    if band in measured:
        return lines[band, 1]
    if len(measured) >= 2:
        return model_blocks.interpolated(lines, band)
    return lines[measured[0], 1]


def table_text(blocks, start_state=8, master=0x1E0, slave=0x060, trim=0.0):
    """The model's table: detector offset (with any trim of the master path), replica
    latency, start state and the codes that the registers start with, then for each
    state (mode * 8 + band) the tap delays on both edges, the fine steps and the time
    constant of a step into it, all in ns. The fallback mode takes the compensated delays
    scaled by the ratio of the two modes at the fallback band, or the compensated ones where
    it was not measured. Without measured band steps every state takes FROZEN_BIAS.

    A restart to fallback mode enters band 0 of that mode, so that state takes the measured
    change to fallback where there is one. Every other state is entered by band steps in the
    model's runs (band 0 compensated by the jumps back to it), so they keep the band step."""
    lines = blocks["lines"]
    steps = blocks.get("steps") or {band: FROZEN_BIAS for band in range(1, model_blocks.BANDS)}
    if min(steps.values()) <= 0:
        raise BenchError("a band step time constant is not positive")
    if (FALLBACK, 0) in lines:
        ratio = lines[FALLBACK, 0]["tau"] / lines[FALLBACK, 1]["tau"]
    else:
        ratio = 1.0
    rows = [f"{(blocks['offset'] - trim) * 1e9:.6f} {LATENCY * 1e9:.6f} {start_state} {master} {slave}"]
    for mode in (0, 1):
        for band in range(model_blocks.BANDS):
            state = band_state(blocks, band)
            scale = 1.0 if mode == 1 else ratio
            constant = steps[max(band, 1)]
            if mode == 0 and band == 0 and "mode_step" in blocks:
                constant = blocks["mode_step"]
            values = list(state["rise"] * scale) + list(state["fall"] * scale) \
                + [state["step"][0] * scale, state["step"][1] * scale, constant]
            rows.append(" ".join(f"{value * 1e9:.6f}" for value in values))
    return "\n".join(rows) + "\n"


# ---------------------------------------------------------------- stimulus

def writes_table(writes, reset_end):
    """d_source lines of the reset (active low) and the register port: reg_we, reg_addr[2:0]
    and reg_wdata[15:0], from writes of (time, enable, address, word)."""
    if writes and writes[0][0] <= reset_end:
        raise ValueError("a write falls inside the reset")
    if any(later[0] <= earlier[0] for earlier, later in zip(writes, writes[1:])):
        raise ValueError("the writes are not in time order")
    idle = " ".join(["0s"] * 20)
    lines = [f"0 0s {idle}", f"{reset_end:.9e} 1s {idle}"]
    for time, enable, address, word in writes:
        bits = ["1s", "1s" if enable else "0s"]
        bits += ["1s" if address >> bit & 1 else "0s" for bit in (2, 1, 0)]
        bits += ["1s" if word >> bit & 1 else "0s" for bit in range(15, -1, -1)]
        lines.append(f"{time:.9e} " + " ".join(bits))
    return "\n".join(lines) + "\n"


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


def model_deck(divider, stop, setup=False, phase=0):
    """The behavioural loop. With setup, a set-up table (model_setup.txt) clocks the logic
    first, and hand-over to clk_logic comes on its first falling edge after done, with the
    detector input held low until then. phase is the divider's count at the start."""
    writes = " ".join(WRITE_BITS[1:])
    recorded = RECORDED + (["armed"] if setup else [])
    if setup:
        logic_side = f"""* set-up table, then hand-over on a falling clk_logic
.model setup d_source input_file="model_setup.txt"
asetup [d_reset d_setup_clock d_done {writes}] setup
.model gate_and d_and rise_delay={FLOP_DELAY} fall_delay={FLOP_DELAY}
.model gate_or d_or rise_delay={FLOP_DELAY} fall_delay={FLOP_DELAY}
.model gate_not d_inverter rise_delay={FLOP_DELAY} fall_delay={FLOP_DELAY}
ainvert clk_logic clk_logic_n gate_not
aarm d_done clk_logic_n null null armed null flop
agate [clk_logic armed] clk_armed gate_and
amerge [d_setup_clock clk_armed] logic_clock gate_or
aearly [early armed] logic_early gate_and"""
    else:
        logic_side = f"""* register writes and reset
.model writes d_source input_file="model_writes.txt"
awrites [{' '.join(WRITE_BITS)}] writes
.model pass d_buffer rise_delay={FLOP_DELAY} fall_delay={FLOP_DELAY}
aclock_logic clk_logic logic_clock pass
aearly early logic_early pass"""
    return f"""segtap behavioural loop
.model clock d_source input_file="model_clock.txt"
aclock [clk] clock
.model flop d_dff clk_delay={FLOP_DELAY} set_delay={FLOP_DELAY} reset_delay={FLOP_DELAY}
+ rise_delay={FLOP_DELAY} fall_delay={FLOP_DELAY} ic=0
{logic_side}

* divider and the detector's retiming flop
.model divider d_fdiv div_factor=4 high_cycles=2 i_count={phase} rise_delay={divider:.6e} fall_delay={divider:.6e}
adivider clk clk_logic divider
aretime decision clk_logic null null early null flop

* logic, tabled paths and the detector's sense amplifier
.model model d_cosim simulation="{LIBRARY}" delay={COSIM_DELAY}
amodel [clk clk_logic logic_clock logic_early d_reset {writes}] [decision {' '.join(OUT_BITS)}] model

* ngspice needs one analog node
rground ground 0 1k
.control
tran {MAX_STEP} {stop} 0 {MAX_STEP}
eprvcd {' '.join(recorded)} > model_run.vcd
.endc
.end
"""


def run(setting, blocks, segments, writes, stop, start_state=8):
    """One run of the model from reset, with register writes at their times; returns the
    recorded nodes' changes and the rising edges of ref and fb (as ref and fb)."""
    folder = setting["dir"]
    (folder / "model_table.txt").write_text(table_text(blocks, start_state))
    (folder / "model_clock.txt").write_text(clock_edges(segments, stop))
    (folder / "model_writes.txt").write_text(writes_table(writes, RESET_END))
    run_ngspice(folder, "model_run.sp", model_deck(blocks["divider"], stop))
    changes = model_measure.read_vcd(folder / "model_run.vcd", RECORDED)
    changes.update(model_measure.read_edges(folder / "model_edges.txt"))
    return changes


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
    first = rises[rises > start]
    return {"lock_time": float(first[0] - start) if first.size else None,
            "locked": int(model_measure.level_at(changes["lock"], np.inf) == 1),
            "range": int(model_measure.level_at(changes["out_of_range"], np.inf) == 1),
            "losses": int(np.count_nonzero(falls > first[0])) if first.size else 0}


def final_state(changes):
    """Band, master code and sequencer state (from STATUS on the read port) at the end."""
    band = model_measure.bus(changes, ["band2", "band1", "band0"])[1][-1]
    code = master_codes(changes)[1][-1]
    status = model_measure.bus(changes, [f"rdata{bit}" for bit in range(7, -1, -1)])[1][-1]
    state = STATES[status >> 4 & 15] if status >= 0 else "unknown"
    return f"band {band}, tap {(code >> 5) + 1}, fine {code & 31}, state {state}"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ---------------------------------------------------------------- loop bench

def master_delay(state, coarse, fine):
    """Tabled master path against the replica at tap coarse (1 to 16) and a fine code."""
    return state["rise"][coarse - 1] + fine * state["step"][0]


def slave_start(state, coarse, fine):
    """Slave code {C_s - 1, F_s} for a quarter of the master position, with K = tau/delta."""
    k = state["tau"] / state["step"][0]
    quarter = (coarse * k + fine) / 4
    tap = max(int(quarter // k), 1)
    return (tap - 1) << 5 | min(int(round(quarter - tap * k)), 31)


def settle_from_preset(setting, preset, writes, phase_error_ps, handover_s=None, frequency=400e6,
                       hold_cycles=48):
    """The model's settle time from the loop bench's start: bias and codes at the preset from
    time 0, the logic through the loop bench's set-up table, hand-over on a falling clk_logic,
    the master path trimmed so that the preset lies phase_error_ps from the lock point as on
    the transistors, and the divider's phase that puts the hand-over nearest handover_s.
    Settle counts from the hand-over to the first fb edge after which the fb error stays within
    two fine steps (the preset's delta) to the end, with four edges after it."""
    from benches import loop

    started = cpu_seconds()
    band, coarse, fine = preset["band"], preset["coarse"], preset["fine"]
    # The run starts on the preset band and the bias never steps, so the band-step deck is
    # left out. The table then freezes the bias (FROZEN_BIAS) and check_band makes any band
    # or mode change after the set-up an error.
    blocks = measure_blocks(setting, bands=[band], fallback=False, steps=False)
    state = blocks["lines"][band, 1]
    period = 1 / frequency
    trim = phase_error_ps * 1e-12 - (master_delay(state, coarse, fine) - blocks["offset"] - period)
    delta = preset.get("delta", state["step"][0])
    rows, end = loop.setup_rows(writes)
    stop = end + hold_cycles * 4 * period
    folder = setting["dir"]
    (folder / "model_table.txt").write_text(
        table_text(blocks, 8 + band, registers.mcode(band, coarse, fine) & 0x1FF,
                   slave_start(state, coarse, fine), trim))
    (folder / "model_clock.txt").write_text(clock_edges([(CLOCK_START, period)], stop))
    (folder / "model_setup.txt").write_text(loop.setup_table(rows))

    # The divider's phase sets the hand-over. Short runs up to just past the set-up find each
    # phase's hand-over, and only the phase nearest the transistor run's is run in full.
    phases = range(4) if handover_s is not None else (0,)
    probe_stop = end + 6 * 4 * period
    if len(phases) > 1:
        probes = {phase: handover_of(folder, blocks, probe_stop, phase) for phase in phases}
        phase = min(phases, key=lambda phase: abs(probes[phase] - handover_s))
    else:
        probes, phase = {}, phases[0]
    run_ngspice(folder, "model_run.sp", model_deck(blocks["divider"], stop, setup=True, phase=phase))
    changes = model_measure.read_vcd(folder / "model_run.vcd", RECORDED + ["armed"])
    handover = first_armed(changes)
    if phase in probes and abs(handover - probes[phase]) > FLOP_DELAY:
        raise BenchError(f"the model's hand-over moved from {probes[phase] * 1e9:.3f} ns in its short run "
                         f"to {handover * 1e9:.3f} ns in the full run")
    check_band(changes, band, handover)
    edges = model_measure.read_edges(folder / "model_edges.txt")
    ref, fb = edges["ref"], edges["fb"]
    settle = model_measure.settle_time(ref, fb, handover, 2 * delta)
    count = int(np.count_nonzero(fb <= settle)) if settle is not None else 0
    return {"settle_ns": None if settle is None else settle * 1e9, "edges": count,
            "locked": int(locked_at(changes, stop)), "delta_ps": state["step"][0] * 1e12,
            "tau_ps": state["tau"] * 1e12, "trim_ps": trim * 1e12, "phase_error_ps": phase_error_ps,
            "handover_ns": handover * 1e9, "phase": phase,
            "cpu_s": cpu_seconds() - started}


def first_armed(changes):
    armed = model_measure.rising(changes["armed"])
    if armed.size == 0:
        raise BenchError("the model's clk_logic never took over from the set-up clock")
    return float(armed[0])


def handover_of(folder, blocks, stop, phase):
    """Hand-over instant of a short set-up run with the divider at the given phase."""
    run_ngspice(folder, "model_run.sp", model_deck(blocks["divider"], stop, setup=True, phase=phase))
    return first_armed(model_measure.read_vcd(folder / "model_run.vcd", RECORDED + ["armed"]))


def check_band(changes, band, after):
    """The band and mode from after to the end must stay at band and the compensated mode."""
    for name, level in [("mode", 1)] + [(f"band{bit}", band >> bit & 1) for bit in (2, 1, 0)]:
        times, levels = changes[name]
        if model_measure.level_at(changes[name], after) != level or np.any(levels[times > after] != level):
            raise BenchError(f"the model's {name} left the preset band during the settle run; "
                             "its bias has no measured band-step constant")
