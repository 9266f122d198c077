#!/usr/bin/env python3
# ------------------------------------------------------------------
# loop.py    Closed-loop transistor bench of the segtap DLL
# ------------------------------------------------------------------

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, registers  # noqa: E402
from benches.spicebench import (BenchError, bias_operating_point, clock_source, environment, includes,  # noqa: E402
                                line_delays, run_ngspice, tran_iterations)

# ---------------------------------------------------------------- stimulus

FREQUENCY     = 400e6
OUTPUT_LOAD   = 100e-15
PHASE_ERROR   = 100e-12     # master path long against the lock point at the start
LOGIC_DELAY   = 400e-12     # clock to code at the logic's outputs
MAX_STEP      = 30e-12
COSIM_DELAY   = 60e-12      # d_cosim's own output delay, twice the maximum step
SETUP_PERIOD  = 0.25e-9     # set-up clock of the logic, ahead of clk_logic
RESET_CYCLES  = 2
BIAS_SETTLE   = 10e-9       # lines switch on the preset codes before the set-up table starts
WAIT_CYCLES   = 12          # set-up cycles before the last write, longer than the logic's fill wait
PROBE_CYCLES  = 4           # set-up cycles after done in the run of the logic alone
HOLD_CYCLES   = 2           # logic cycles held in lock, which end the run
LOCK_BUDGET   = 28          # logic cycles from the hand-over to lock held
SETTLE_STEPS  = 2           # fb error band of settle_ns, in fine steps
K_QUARTERS    = (32, 63)    # K in quarter steps that the logic can hold
MIN_LOCK_FINE = 6           # lowest predicted lock fine code, so that the dither does not carry

COSIM = ROOT / "build/cosim/segtap_cosim.so"

CODE_BITS = ("sel3", "sel2", "sel1", "sel0", "fine4", "fine3", "fine2", "fine1", "fine0")
LOGIC_OUTPUTS = ["band2", "band1", "band0", "mode", "master_on"] \
    + [f"m_code{bit}" for bit in range(8, -1, -1)] + [f"s_code{bit}" for bit in range(8, -1, -1)] \
    + ["lock", "out_of_range"] + [f"rdata{bit}" for bit in range(15, -1, -1)]
HELD_OUTPUTS = LOGIC_OUTPUTS[:23]
PROBES = ["time", "v(clk_out)", "v(dqs_out)", "v(xdut.ref)", "v(xdut.fb)", "v(lock)", "v(por_n)", "v(armed)"] \
    + [f"v(xdut.m{name})" for name in CODE_BITS] + [f"v(xdut.s{name})" for name in CODE_BITS] \
    + [f"v(rdata{bit})" for bit in range(15, -1, -1)]


# ---------------------------------------------------------------- preset search

def line_probe(setting, band):
    """The line probe of spicebench at one band, read on the third edge from the end."""
    return line_delays(setting, band, FREQUENCY, 0.5)


def find_preset(setting):
    """Band, tap and fine code at the lock point, as the search would find them, and the
    preset a phase error away from it.

    The band is the first whose tap 16 lies beyond one period. The lock point comes from the
    master path measured against the replica, tap by tap, plus whole fine steps, on the last
    tap where it lies at least MIN_LOCK_FINE steps above fine 0 and the walk from the preset
    stays inside the tap. A lock point at fine 0 or 1 dithers across a carry, where the gear
    turned one late vote into a two-step overshoot, and the loop locks about two steps below
    the probe's lock point.
    """
    period = 1 / FREQUENCY
    low, high, probed = 0, 7, {}
    while low < high:
        middle = (low + high) // 2
        probed[middle] = line_probe(setting, middle)
        if probed[middle]["paths"][15] > period:
            high = middle
        else:
            low = middle + 1
    band = low
    line = probed[band] if band in probed else line_probe(setting, band)
    paths, delta = line["paths"], line["delta"]
    if paths[15] <= period:
        raise BenchError(f"no band reaches a period of {period * 1e12:.0f} ps (tap 16 at {paths[15] * 1e12:.0f} ps)")
    steps = int(round(PHASE_ERROR / delta))
    fines = {index: int(round((period - paths[index - 1]) / delta)) for index in range(9, 17)}
    clear = [index for index, value in fines.items() if MIN_LOCK_FINE <= value <= 31 - steps]
    early = [index for index, value in fines.items() if value >= 0]
    coarse = max(clear) if clear else max(early) if early else 9
    lock_fine = min(max(fines[coarse], 0), 31)
    fine = lock_fine + steps if lock_fine + steps <= 31 else lock_fine - steps
    tau = measure.cell_delay(line["taps"])
    return {"band": band, "coarse": coarse, "fine": fine, "lock_fine": lock_fine, "steps": fine - lock_fine,
            "k_quarter": min(max(int(round(4 * tau / delta)), K_QUARTERS[0]), K_QUARTERS[1]),
            "tau": tau, "delta": delta}


# ---------------------------------------------------------------- logic set-up

def setup_rows(writes, extra=0):
    """Rows of the set-up table: reset, the writes but the last, idle cycles with the read port
    on SLAVE, the last write, then the clock stopped and done raised. The idle cycles let the
    wait that the logic starts at reset run out, so that tracking starts with no wait at the
    hand-over. extra adds idle clock cycles after done, for the run of the logic alone.

    The table starts after BIAS_SETTLE with reset held. The bias starts at the operating point
    of the bias alone, and the switching lines pull it to theirs within about 15 ns (the fb
    error rose by 20 ps at tt and 45 ps at ff), so the logic starts from a settled phase error.

    Columns: reset (active low), set-up clock, done, reg_we, reg_addr[2:0], reg_wdata[15:0].
    Data change at the start of a cycle and the clock rises in its middle.
    """
    if not writes:
        raise ValueError("the set-up table needs a write")
    slave = registers.ADDRESS["slave"]
    idle = (1, False, slave, 0)
    cycles = [(0, False, 0, 0)] * RESET_CYCLES + [idle] * 2 \
        + [(1, True, address, word) for address, word in writes[:-1]] + [idle] * WAIT_CYCLES \
        + [(1, True, *writes[-1])]
    rows = [(0.0, [0] * 23)] if BIAS_SETTLE > 0 else []
    for index, (reset, enable, address, word) in enumerate(cycles):
        bits = [reset, 0, 0, int(enable)] + [address >> bit & 1 for bit in (2, 1, 0)] \
            + [word >> bit & 1 for bit in range(15, -1, -1)]
        start = BIAS_SETTLE + index * SETUP_PERIOD
        rows.append((start, bits))
        rows.append((start + SETUP_PERIOD / 2, bits[:1] + [1] + bits[2:]))
    end = BIAS_SETTLE + len(cycles) * SETUP_PERIOD
    done = [1, 0, 1, 0] + [slave >> bit & 1 for bit in (2, 1, 0)] + [0] * 16
    rows.append((end, done))
    for index in range(extra):
        rows.append((end + (index + 0.5) * SETUP_PERIOD, done[:1] + [1] + done[2:]))
        rows.append((end + (index + 1) * SETUP_PERIOD, done))
    return rows, end


def setup_table(rows):
    return "\n".join(f"{time:.6e} " + " ".join(f"{bit}s" for bit in bits) for time, bits in rows) + "\n"


SETUP_INPUTS = ["d_table_reset", "d_setup_clock", "d_done", "d_we"] + [f"d_addr{bit}" for bit in (2, 1, 0)] \
    + [f"d_wdata{bit}" for bit in range(15, -1, -1)]
LOGIC_INPUTS = ["d_reset", "d_logic_clock", "d_logic_early", "d_we"] + [f"d_addr{bit}" for bit in (2, 1, 0)] \
    + [f"d_wdata{bit}" for bit in range(15, -1, -1)]


def setup_deck(setting, stop):
    """The logic alone through the set-up table, with the detector input held low as the
    loop deck holds it until hand-over."""
    vdd = setting["vdd"]
    outputs = " ".join(f"p_{name}" for name in LOGIC_OUTPUTS)
    return f"""segtap logic through its set-up table
.model setup d_source input_file="setup.txt"
.model logic d_cosim simulation="{COSIM}" delay={COSIM_DELAY}
.model low d_pulldown load=0
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=10e-12 t_fall=10e-12
asetup [{' '.join(SETUP_INPUTS)}] setup
alow d_logic_early low
.model pass d_buffer rise_delay=1e-12 fall_delay=1e-12
areset d_table_reset d_reset pass
aclock d_setup_clock d_logic_clock pass
alogic [{' '.join(LOGIC_INPUTS)}] [{outputs}] logic
aout [{outputs}] [{' '.join(LOGIC_OUTPUTS)}] from_logic
{chr(10).join(f'r_{name} {name} 0 1e6' for name in LOGIC_OUTPUTS)}
.control
tran 10p {stop + 0.5e-9} 0 {COSIM_DELAY / 2}
set wr_singlescale
set wr_vecnames
wrdata setup_out.txt {' '.join(f'v({name})' for name in LOGIC_OUTPUTS)}
.endc
.end
"""


def run_setup(setting, writes):
    """Logic outputs at the end of the set-up table, one bit a name.

    The logic alone runs on for a few set-up cycles with the detector input low, and its
    master code must move in them. A code that holds means the logic still waits after the
    preset, which the loop run would spend in dead logic cycles after the hand-over.
    """
    rows, end = setup_rows(writes, extra=PROBE_CYCLES)
    (setting["dir"] / "setup.txt").write_text(setup_table(rows))
    run_ngspice(setting["dir"], "setup.sp", setup_deck(setting, rows[-1][0]))
    names = [f"v({name})" for name in LOGIC_OUTPUTS]
    wave = measure.read_wrdata(setting["dir"] / "setup_out.txt", ["time"] + names)
    vdd = setting["vdd"]
    levels = {}
    for instant in (end + SETUP_PERIOD / 2, wave["time"][-1]):
        volts = {name: float(measure.sample(wave["time"], wave[f"v({name})"], [instant])[0])
                 for name in LOGIC_OUTPUTS}
        unknown = [name for name, value in volts.items() if abs(value - vdd / 2) < vdd / 4]
        if unknown:
            raise BenchError(f"the logic leaves its set-up with unknown outputs: {', '.join(unknown)}")
        levels[instant] = {name: int(value > vdd / 2) for name, value in volts.items()}
    held, after = levels.values()
    if word(after, "m_code", 9) == word(held, "m_code", 9):
        raise BenchError(f"the master code held for {PROBE_CYCLES} cycles after the preset, "
                         "so the logic still waits for its bias")
    return held, setup_rows(writes)[0], end


def word(bits, prefix, width):
    return sum(bits[f"{prefix}{bit}"] << bit for bit in range(width))


# ---------------------------------------------------------------- code registers

def register_presets(setting, held):
    """.ic lines that load both code registers with the logic's set-up codes: each bit's
    output and slave node, and its keeper and master node at the inverse."""
    analog = (ROOT / "spice/segtap_analog.spice").read_text().splitlines()
    netlist = Path(setting["netlist"]).read_text()
    header = ".subckt code_flop d clk q vdd vss"
    flop = netlist[netlist.find(header):].split(".ends")[0] if header in netlist else ""
    if not flop or any(f" {node} " not in flop for node in ("s", "hold", "m")):
        raise BenchError("code_flop has no q, s, hold and m nodes to preset")
    lines = []
    for register, prefix in (("xmaster_register", "m_code"), ("xslave_register", "s_code")):
        start = [index for index, line in enumerate(analog) if line.split()[:1] == [register]]
        if len(start) != 1:
            raise BenchError(f"segtap_analog holds {len(start)} instances named {register}")
        tokens = analog[start[0]].split()
        for line in analog[start[0] + 1:]:
            if not line.startswith("+"):
                break
            tokens += line[1:].split()
        outputs = tokens[12:21]
        for position, net in enumerate(outputs):
            bit = 8 - position
            level = held[f"{prefix}{bit}"] * setting["vdd"]
            inverse = setting["vdd"] - level
            lines += [f".ic v(xdut.{net})={level}",
                      f".ic v(xdut.{register}.xb{bit}.s)={level}",
                      f".ic v(xdut.{register}.xb{bit}.hold)={inverse}",
                      f".ic v(xdut.{register}.xb{bit}.m)={inverse}"]
    return "\n".join(lines)


# ---------------------------------------------------------------- closed loop

def loop_deck(setting, bias, held, rows, stop, frequency=FREQUENCY, extra_probes=()):
    vdd = setting["vdd"]
    (setting["dir"] / "setup.txt").write_text(setup_table(rows))
    outs = " ".join(LOGIC_OUTPUTS)
    bias_presets = "\n".join(f".ic v(xdut.{node})={volts:.6g}" for node, volts in sorted(bias.items()))
    latches = "\n".join(f"alatch_{name} p_{name} d_armed NULL NULL l_{name} NULL held_{held[name]}"
                        for name in HELD_OUTPUTS)
    delays = "\n".join(f"adelay_{name} {'l' if name in HELD_OUTPUTS else 'p'}_{name} q_{name} logic_delay"
                       for name in LOGIC_OUTPUTS)
    return f"""segtap closed loop from preset codes
{includes(setting)}
vdd vdd 0 {vdd}
{clock_source(setting['vdd'], frequency)}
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
.model gate_and d_and rise_delay=1e-12 fall_delay=1e-12
.model gate_or d_or rise_delay=1e-12 fall_delay=1e-12
.model gate_not d_inverter rise_delay=1e-12 fall_delay=1e-12
.model arm d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12
.model held_0 d_dlatch data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12
.model held_1 d_dlatch data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=1
+ rise_delay=1e-12 fall_delay=1e-12
.model logic d_cosim simulation="{COSIM}" delay={COSIM_DELAY}
.model setup d_source input_file="setup.txt"
.model armed_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=10e-12 t_fall=10e-12
aclock [por_n clk_logic pd_early] [d_por d_clk d_early] to_logic
asetup [{' '.join(SETUP_INPUTS)}] setup
areset [d_por d_table_reset] d_reset gate_and

* The set-up table clocks the logic first. Hand-over comes on a falling clk_logic after
* done, and until then the latches hold the analog side at the codes of the set-up.
ainvert d_clk d_clk_n gate_not
aarm d_done d_clk_n NULL NULL d_armed NULL arm
agate [d_clk d_armed] d_clk_armed gate_and
amerge [d_setup_clock d_clk_armed] d_logic_clock gate_or
aearly [d_early d_armed] d_logic_early gate_and
alogic [{' '.join(LOGIC_INPUTS)}] [{' '.join(f'p_{name}' for name in LOGIC_OUTPUTS)}] logic
{latches}
{delays}
aout [{' '.join(f'q_{name}' for name in LOGIC_OUTPUTS)}] [{outs}] from_logic
aarmed_out [d_armed] [armed] armed_out
rarmed armed 0 1e6

* time held in lock, 1 V a nanosecond, which ends the run
bheld 0 held i = v(lock) > {vdd / 2} ? 1e-3 : 0
cheld held 0 1e-12
rheld held 0 1e12

* Preset voltages: the power-on reset released, the bias at its operating point on the
* preset band, and both code registers holding the set-up's codes.
.ic v(xdut.xpor.rc)={vdd}
{bias_presets}
{register_presets(setting, held)}
.option reltol=3e-3 abstol=1e-10 vntol=1e-4 klu
.control
stop when v(held) > {HOLD_CYCLES * 4e9 / frequency}
tran 1p {stop} 0 {MAX_STEP}
set wr_singlescale
set wr_vecnames
wrdata loop.txt {' '.join(PROBES[1:] + list(extra_probes))}
.endc
.end
"""


# ---------------------------------------------------------------- figures

def quarter_shift(time, clock, strobe, half, edge, opened, period):
    clock_edges = measure.crossings(time, clock, half, edge)
    strobe_edges = measure.crossings(time, strobe, half, edge)
    _, shift = measure.following(clock_edges[clock_edges > opened], strobe_edges, period / 2)
    if shift.size < 6:
        raise BenchError(f"only {shift.size} {edge} strobe edges lie in the locked window")
    return shift - period / 4


def loop_figures(wave, vdd, k_logic, start, delta):
    """Figures of the closed loop from its waveforms. The fb error counts from one period
    after start, settles where it stays within SETTLE_STEPS fine steps of delta, and lock
    holds where lock is asserted to the end and the final error is inside that band.

    The quarter errors are read from lock to the end. The jitter is read from the settling
    instant to the end, which holds the master's dither period where lock comes only a few
    cycles before the run stops; the strobe edges and slave code changes in that window are
    printed with it.
    """
    half = vdd / 2
    time = wave["time"]
    lock_from = measure.held_from(time, wave["v(lock)"], half)
    period = measure.period(measure.crossings(time, wave["v(clk_out)"], half, "rise"))
    figures = {"locked": 0, "k_logic": k_logic}

    ref = measure.crossings(time, wave["v(xdut.ref)"], half, "rise")
    fb = measure.crossings(time, wave["v(xdut.fb)"], half, "rise")
    fb = fb[fb > start + period]
    if fb.size < 8:
        raise BenchError(f"only {fb.size} fb edges follow the start")
    error = measure.nearest(ref, fb)
    outside = np.nonzero(np.abs(error) > SETTLE_STEPS * delta)[0]
    if outside.size == 0:
        raise BenchError("the fb error never left two fine steps, so the run had no phase error")
    settled = outside[-1] + 1 <= fb.size - 4
    if settled:
        figures["settle_ns"] = float((fb[outside[-1] + 1] - start) * 1e9)

    if lock_from is None or time[-1] - lock_from < HOLD_CYCLES * 4 * period - period / 2:
        return figures, None
    final = np.abs(np.mean(error[-8:])) <= SETTLE_STEPS * delta
    figures["locked"] = int(bool(final and settled))

    clock, strobe = wave["v(clk_out)"], wave["v(dqs_out)"]
    rising = quarter_shift(time, clock, strobe, half, "rise", lock_from, period)
    falling = quarter_shift(time, clock, strobe, half, "fall", lock_from, period)
    figures["quarter_error_ps"] = float(np.mean(rising) * 1e12)
    figures["quarter_error_fall_ps"] = float(np.mean(falling) * 1e12)

    window = min(lock_from, fb[outside[-1] + 1]) if settled else lock_from
    rising = quarter_shift(time, clock, strobe, half, "rise", window, period)
    falling = quarter_shift(time, clock, strobe, half, "fall", window, period)
    figures["jitter_pp_ps"] = float(max(np.ptp(rising), np.ptp(falling)) * 1e12)
    figures["jitter_edges"] = int(rising.size)
    slave = measure.decode([wave[f"v(xdut.s{name})"] for name in CODE_BITS], vdd)
    figures["slave_changes"] = code_changes(time, slave, window)
    return figures, lock_from


def code_changes(time, code, start, gap=1e-9):
    """Changes of a decoded code after start. Bits that settle up to gap apart count as one
    change, since the register's bits do not switch at one instant."""
    kept = time >= start
    moved = time[kept][1:][np.diff(code[kept]) != 0]
    return int(np.count_nonzero(np.diff(moved) > gap) + (moved.size > 0))


def settle_error_pct(model_ns, transistor_ns):
    """The model's settling time against the transistors', in percent."""
    if not (transistor_ns > 0 and np.isfinite(model_ns) and model_ns > 0):
        raise BenchError(f"no settling times to compare (model {model_ns} ns, transistors {transistor_ns} ns)")
    return 100 * (model_ns - transistor_ns) / transistor_ns


def start_error(wave, vdd, handover):
    """Mean fb error over the logic cycle after the hand-over, which the first counted vote
    sees: the phase error that the logic starts from."""
    half = vdd / 2
    time = wave["time"]
    period = measure.period(measure.crossings(time, wave["v(clk_out)"], half, "rise"))
    ref = measure.crossings(time, wave["v(xdut.ref)"], half, "rise")
    fb = measure.crossings(time, wave["v(xdut.fb)"], half, "rise")
    fb = fb[(fb > handover) & (fb <= handover + 4 * period)]
    if fb.size < 2:
        raise BenchError(f"only {fb.size} fb edges lie in the logic cycle after the hand-over")
    return float(np.mean(measure.nearest(ref, fb)))


def model_settle(setting, preset, writes, phase_error, handover):
    """The behavioural model's run from the same preset, set-up and phase error."""
    try:
        from benches.model_loop import settle_from_preset
    except ImportError as error:
        raise BenchError(f"the behavioural model can't be loaded: {error}") from None
    result = settle_from_preset(setting, preset, writes, phase_error * 1e12, handover_s=handover)
    if result["settle_ns"] is None:
        raise BenchError("the model's fb error did not settle in its run")
    return result


# ---------------------------------------------------------------- run

def main():
    started = resource.getrusage(resource.RUSAGE_SELF)
    missing = []
    try:
        setting = environment("loop", [COSIM])
        preset = find_preset(setting)
        writes = registers.preset_writes(preset)
        held, rows, end = run_setup(setting, writes)
        expected = registers.mcode(preset["band"], preset["coarse"], preset["fine"])
        found = word(held, "band", 3) << 9 | word(held, "m_code", 9)
        if found != expected:
            raise BenchError(f"the set-up leaves the master at {found:#05x}, not the preset {expected:#05x}")
        cycle = 4 / FREQUENCY
        stop = end + (LOCK_BUDGET + 1) * cycle
        bias = bias_operating_point(setting, preset["band"])
        run_ngspice(setting["dir"], "loop.sp", loop_deck(setting, bias, held, rows, stop))
        wave = measure.read_wrdata(setting["dir"] / "loop.txt", PROBES)
        vdd = setting["vdd"]
        if measure.held_from(wave["time"], wave["v(por_n)"], vdd / 2) != wave["time"][0]:
            raise BenchError("the power-on reset did not stay released from the start")
        handover = measure.held_from(wave["time"], wave["v(armed)"], vdd / 2)
        if handover is None:
            raise BenchError("clk_logic never took over from the set-up clock")
        slave = int(measure.decode([wave[f"v(rdata{bit})"][-1:] for bit in range(15, -1, -1)], vdd)[0])
        figures, _ = loop_figures(wave, vdd, registers.k_from_slave(slave), handover, preset["delta"])
        figures["k_measured"] = preset["tau"] / preset["delta"]
        figures["tau_ps"] = preset["tau"] * 1e12
        figures["delta_ps"] = preset["delta"] * 1e12
        figures["handover_ns"] = handover * 1e9
        figures["phase_error_ps"] = start_error(wave, vdd, handover) * 1e12
        if "settle_ns" in figures:
            try:
                model = model_settle(setting, preset, writes, figures["phase_error_ps"] * 1e-12, handover)
                figures["model_settle_ns"] = model["settle_ns"]
                figures["model_delta_ps"] = model["delta_ps"]
                figures["settle_error_pct"] = settle_error_pct(model["settle_ns"], figures["settle_ns"])
            except (BenchError, measure.MeasureError, ValueError) as error:
                missing.append(f"settle_error_pct: {error}")
        else:
            missing.append("settle_ns and settle_error_pct: the fb error did not settle in the run")
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (own.ru_utime + own.ru_stime - started.ru_utime - started.ru_stime
                        + children.ru_utime + children.ru_stime)
    figures["tran_iterations"] = tran_iterations()
    if not K_QUARTERS[0] <= 4 * figures["k_measured"] <= K_QUARTERS[1]:
        print(f"loop: tau/delta of {figures['k_measured']:.2f} lies outside the K that the logic can hold, "
              f"so the preset carries K = {preset['k_quarter'] / 4}", file=sys.stderr)
    print(f"preset: band {preset['band']}, tap {preset['coarse']}, fine {preset['fine']} "
          f"(lock near fine {preset['lock_fine']}, {preset['steps']:+d} steps), K {preset['k_quarter'] / 4:.2f}, "
          f"tau {preset['tau'] * 1e12:.1f} ps, delta {preset['delta'] * 1e12:.2f} ps")
    for name, value in figures.items():
        print(measure.figure_line(name, value))
    for line in missing:
        print(f"loop: not printed: {line}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    # LOOP_CALIBRATION names a case of the calibration bench (benches/calibration.py), which
    # runs outside CI through this bench's set-up (make calibration-loop).
    if os.environ.get("LOOP_CALIBRATION"):
        from benches import calibration
        sys.exit(calibration.run(os.environ["LOOP_CALIBRATION"]))
    sys.exit(main())
