# ------------------------------------------------------------------
# model_blocks.py    Block measurements that the behavioural model tables
# ------------------------------------------------------------------

import numpy as np

from benches import measure
from benches.spicebench import (MUX_OUTPUTS, SOURCE_EDGE, SOURCE_OHMS, BenchError, bias_block, bias_operating_point,
                                clock_source, fine_stage, gated_line, includes, presets, run_ngspice, strobe_loads,
                                transient)

PROBE_FREQUENCY = 400e6     # detector and divider decks
PROBE_DELAY     = 0.1e-9
PROBE_STEP      = 50e-12
PROBE_MARGIN    = 0.6e-9
MIN_WIDTH       = 1.5e-9
FIRST_D16       = 3.5e-9    # generous guesses for the fastest band
FIRST_STEP      = 25e-12
BAND_RATIO      = 1.3       # a band step in delay, with margin
FALLBACK_RATIO  = 1.1
MEASURED_BANDS  = (0, 3, 7)
FINE_CODES      = 31
BANDS           = 8
STEP_HOLD       = 120e-9
OFFSET_SKEWS    = np.arange(-9e-12, 9.1e-12, 3e-12)
FORCE_SKEW      = 300e-12


def bias_presets(setting, band, mode):
    """.nodeset lines for every node of the bias alone at one band and mode, from its
    operating point. A large deck's own operating point can fail on the bias's npn13G2 at
    the slow and fast corners. These hints let it converge, and faster than with no hint,
    while .ic presets of the same nodes took twice as long."""
    return presets(bias_operating_point(setting, band, mode, prefix="model_"), ".nodeset")


# ---------------------------------------------------------------- line by band

LINE_NODES = ["line_in"] + [f"tap{index}" for index in range(1, 17)] + ["zero", "ref", "fine_zero", "fine_full"]


def line_deck(setting, band, mode, width, stop, nodesets=""):
    """One clock pulse of the given width through the receiver and gates into the master path
    (line, mux, fine stage at code 0) and the replica path (replica line, fine stage at code
    0), each fine stage loaded by the two strobe-buffer inputs that it drives in the top. A
    second replica line from the master gate drives two more fine stages, at codes 0 and 31,
    for the fine step; a lone cell in its place lost the pulse on the slow bands at ss."""
    vdd = setting["vdd"]
    return f"""segtap model line probe at band {band}, mode {mode}
{includes(setting)}
vdd vdd 0 {vdd}
vclock_source source 0 pulse(0 {vdd} {PROBE_DELAY} {SOURCE_EDGE} {SOURCE_EDGE} {width} 1)
rsource_source source clk_in {SOURCE_OHMS}
{bias_block(vdd, band, mode)}
{gated_line()}
{fine_stage("fine", MUX_OUTPUTS, "zero")}
xref_line ref_in r0 vn vp vdd 0 replica_line
{fine_stage("ref_fine", "r0 0 0 0", "ref")}
xdrive line_in drive vn vp vdd 0 replica_line
{fine_stage("fine_zero", "drive 0 0 0", "fine_zero")}
{fine_stage("fine_full", "drive 0 0 0", "fine_full", fine=31)}
{strobe_loads("zero", "zero")}
{strobe_loads("ref", "ref")}
{strobe_loads("fine_zero", "fz")}
{strobe_loads("fine_full", "ff")}
{nodesets}
{transient(1e-12, stop, PROBE_STEP, "model_line.txt", [f"v({node})" for node in LINE_NODES])}
"""


def edge_table(wave, vdd):
    """The first rising and falling edge time of every line node."""
    half = vdd / 2
    table = {}
    for node in LINE_NODES:
        for edge in ("rise", "fall"):
            found = measure.crossings(wave["time"], wave[f"v({node})"], half, edge)
            if found.size == 0:
                raise BenchError(f"{node} shows no {edge} edge")
            table[node, edge] = found[0]
    return table


def path_delays(table, edge):
    """Master path against the replica at taps 1 to 16 (fine 0), and the fine step."""
    paths = np.array([table[f"tap{tap}", edge] - table["tap1", edge] for tap in range(1, 17)]) \
        + (table["zero", edge] - table["ref", edge])
    step = (table["fine_full", edge] - table["fine_zero", edge]) / FINE_CODES
    return paths, float(step)


def line_state(setting, band, mode, guess):
    """Tabled delays of one band and mode from one pulse. The pulse is wide enough that the
    line's rise-fall imbalance leaves it alive at tap 16, and the run ends once its falling
    edge can have got there, both from a guess of D16 and of the imbalance; a run that
    falls short is repeated once, longer."""
    # The fine stage at code 31 loses a pulse that is short against its own delay.
    width = max(MIN_WIDTH, guess["shrink"] + MIN_WIDTH / 2, 1.2 * FINE_CODES * guess["step"])
    stop = PROBE_DELAY + width + guess["d16"] - guess["shrink"] + PROBE_MARGIN
    names = ["time"] + [f"v({node})" for node in LINE_NODES]
    presets = bias_presets(setting, band, mode)
    for attempt in (1, 2):
        run_ngspice(setting["dir"], f"model_line_{band}_{mode}.sp",
                    line_deck(setting, band, mode, width, stop, presets))
        wave = measure.read_wrdata(setting["dir"] / "model_line.txt", names)
        try:
            table = edge_table(wave, setting["vdd"])
            break
        except BenchError:
            if attempt == 2:
                raise
            width, stop = 2 * width, 1.5 * stop + width
    rise, rise_step = path_delays(table, "rise")
    fall, fall_step = path_delays(table, "fall")
    return {"rise": rise, "fall": fall, "step": (rise_step, fall_step), "tau": measure.cell_delay(rise)}


def line_states(setting, states):
    """Tabled delays of each (band, mode): the taps and the fine step on both edges. Bands
    run from the fastest, and each run is sized from the one before, scaled by the band
    ratio to the power of the band distance."""
    result = {}
    guess, last = {"d16": FIRST_D16, "shrink": 0.0, "step": FIRST_STEP}, 0
    for band, mode in sorted(states, key=lambda state: (state[0], -state[1])):
        scale = BAND_RATIO ** max(band - last, 0) * (FALLBACK_RATIO if mode == 0 else 1.0)
        # The imbalance grows faster than the delay on the slow bands.
        state = line_state(setting, band, mode, {"d16": guess["d16"] * scale,
                                                 "shrink": guess["shrink"] * scale ** 2,
                                                 "step": guess["step"] * scale})
        result[band, mode] = state
        if mode == 1:
            guess = {"d16": state["rise"][15], "shrink": max(state["rise"][15] - state["fall"][15], 0.0),
                     "step": max(state["step"])}
            last = band
    return result


def interpolated(states, band):
    """Delays of a band between measured ones: each delay's logarithm as a polynomial in the
    band index through the measured bands (compensated mode). The band currents are
    geometric, so a measured band is met exactly and one between follows the curvature."""
    measured = sorted(other for other, mode in states if mode == 1)
    if band in measured:
        return states[band, 1]
    if len(measured) < 2:
        raise BenchError("two measured bands or more are needed to interpolate")
    degree = min(len(measured) - 1, 2)

    def fit(values):
        coefficients = np.polyfit(measured, np.log(values), degree)
        return np.exp(np.polyval(coefficients, band))

    rise = np.array([fit([states[other, 1]["rise"][tap] for other in measured]) for tap in range(16)])
    fall = np.array([fit([states[other, 1]["fall"][tap] for other in measured]) for tap in range(16)])
    step = tuple(float(fit([states[other, 1]["step"][edge] for other in measured])) for edge in (0, 1))
    return {"rise": rise, "fall": fall, "step": step, "tau": measure.cell_delay(rise)}


# ---------------------------------------------------------------- bias band step

def idle_loads():
    """The bias with every line, the replica line and the three fine stages idle on vn and vp."""
    idle = " ".join(["0"] * 16)
    return f"""xbias band0 band1 band2 mode vn vp vdd 0 bias
xmaster 0 {idle} vn vp vdd 0 delay_line
xslave 0 {idle} vn vp vdd 0 delay_line
xreplica 0 ref_idle vn vp vdd 0 replica_line
xfine_master 0 0 0 0 0 0 0 0 0 0 0 vn vp fm vdd 0 fine_stage
xfine_ref 0 0 0 0 0 0 0 0 0 0 0 vn vp fr vdd 0 fine_stage
xfine_slave 0 0 0 0 0 0 0 0 0 0 0 vn vp fs vdd 0 fine_stage"""


def step_deck(setting, stop, cards=""):
    """The bias with the idle lines, replica and fine stages that hang on vn and vp, stepped
    one band at a time from band 0 to 7, each held STEP_HOLD."""
    vdd = setting["vdd"]
    sources = []
    for bit in range(3):
        points = ["0 0"]
        for band in range(1, BANDS):
            at = 2e-9 + (band - 1) * STEP_HOLD
            before, after = ((band - 1) >> bit) & 1, (band >> bit) & 1
            if before != after:
                points.append(f"{at:.6e} {before * vdd} {at + 50e-12:.6e} {after * vdd}")
        sources.append(f"vband{bit} band{bit} 0 pwl({' '.join(points)})")
    return f"""segtap model band step of the bias
{includes(setting)}
vdd vdd 0 {vdd}
{chr(10).join(sources)}
vmode mode 0 {vdd}
{idle_loads()}
{cards}
.control
tran 0.1n {stop} 0 1n
set wr_singlescale
set wr_vecnames
wrdata model_step.txt v(vn) v(vp)
.endc
.end
"""


def step_constant(time, values, start, stop, within=0.01):
    """First-order time constant of a step from start that settles to `within` of its final
    value in the same time as the response does: t_within / ln(1 / within). The value at stop
    is taken as final, and the response must have settled in the first 80% of the window."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise measure.MeasureError("a step needs four points or more")
    t, v = time[inside], values[inside]
    initial, final = v[0], v[-1]
    if abs(final - initial) < 1e-4:
        raise measure.MeasureError("the step does not move")
    remaining = np.abs((final - v) / (final - initial))
    last = np.nonzero(remaining > within)[0][-1]
    fraction = (remaining[last] - within) / (remaining[last] - remaining[last + 1])
    settled = t[last] + fraction * (t[last + 1] - t[last]) - start
    if settled > 0.8 * (stop - start):
        raise measure.MeasureError(f"the step has not settled within {(stop - start) * 1e9:.0f} ns")
    return float(settled / np.log(1 / within))


def band_steps(setting, cards=""):
    """Time constant of each one-band step (band b-1 to b), the slower of vn and vp; cards are
    added to the deck ahead of its control block."""
    stop = 2e-9 + (BANDS - 1) * STEP_HOLD
    run_ngspice(setting["dir"], "model_step.sp", step_deck(setting, stop, cards))
    wave = measure.read_wrdata(setting["dir"] / "model_step.txt", ["time", "v(vn)", "v(vp)"])
    constants = {}
    for band in range(1, BANDS):
        start = 2e-9 + (band - 1) * STEP_HOLD
        constants[band] = max(step_constant(wave["time"], wave[node], start, start + STEP_HOLD)
                              for node in ("v(vn)", "v(vp)"))
    return constants


# ---------------------------------------------------------------- bias mode change

MODE_AT   = 2e-9
MODE_HOLD = 800e-9      # the change settles to 1% of its step in about 400 ns at ss


def mode_deck(setting):
    """The bias on band 0 with the loads of step_deck, changed from compensated to fallback
    mode at MODE_AT and held MODE_HOLD."""
    vdd = setting["vdd"]
    return f"""segtap model mode change of the bias
{includes(setting)}
vdd vdd 0 {vdd}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vmode mode 0 pwl(0 {vdd} {MODE_AT:.6e} {vdd} {MODE_AT + 50e-12:.6e} 0)
{idle_loads()}
.control
tran 0.1n {MODE_AT + MODE_HOLD} 0 1n
set wr_singlescale
set wr_vecnames
wrdata model_mode.txt v(vn) v(vp)
.endc
.end
"""


def mode_constant(wave):
    """Time constant of the change to fallback, the slower of vn and vp."""
    return max(step_constant(wave["time"], wave[node], MODE_AT, MODE_AT + MODE_HOLD)
               for node in ("v(vn)", "v(vp)"))


def mode_step(setting):
    """Time constant of a change from compensated to fallback mode on band 0, which a
    restart to fallback mode enters."""
    run_ngspice(setting["dir"], "model_mode.sp", mode_deck(setting))
    wave = measure.read_wrdata(setting["dir"] / "model_mode.txt", ["time", "v(vn)", "v(vp)"])
    constant = mode_constant(wave)
    print(f"mode change to fallback on band 0: time constant {constant * 1e9:.1f} ns")
    return constant


# ---------------------------------------------------------------- detector offset

def offset_deck(setting, frequency=PROBE_FREQUENCY):
    """The detector driven through strobe buffers, each input loaded as in the top. Each test
    cycle is preceded by a cycle that forces the opposite decision."""
    vdd = setting["vdd"]
    period = 1 / frequency
    edge = 60e-12
    cycles = []
    for skew in OFFSET_SKEWS:
        cycles += [-FORCE_SKEW, skew, FORCE_SKEW, skew]
    points = ["0 0"]
    for index, skew in enumerate(cycles):
        at = (index + 1) * period + skew
        points += [f"{at - edge / 2:.6e} 0", f"{at + edge / 2:.6e} {vdd}",
                   f"{at + period / 2 - edge / 2:.6e} {vdd}", f"{at + period / 2 + edge / 2:.6e} 0"]
    stop = (len(cycles) + 1.5) * period
    return f"""segtap model detector offset
{includes(setting)}
vdd vdd 0 {vdd}
vref sref 0 pulse(0 {vdd} {period - edge / 2} {edge} {edge} {period / 2 - edge} {period})
vfb sfb 0 pwl({' '.join(points)})
xdrive_ref sref ref vdd 0 strobe_buffer
xdrive_fb sfb fb vdd 0 strobe_buffer
xpd ref fb 0 early vdd 0 pd
xload_ref ref nr vdd 0 strobe_buffer
xload_fb fb nf vdd 0 strobe_buffer
.control
tran 1p {stop} 0 20p
set wr_singlescale
set wr_vecnames
wrdata model_offset.txt v(ref) v(fb) v(xpd.q)
.endc
.end
""", len(cycles)


def detector_offset(setting, frequency=PROBE_FREQUENCY):
    """Skew of fb after ref at which the decision turns from early to late, averaged over both
    prior decisions; fb edges are timed at the detector's own inputs."""
    text, count = offset_deck(setting, frequency)
    run_ngspice(setting["dir"], "model_offset.sp", text)
    wave = measure.read_wrdata(setting["dir"] / "model_offset.txt", ["time", "v(ref)", "v(fb)", "v(xpd.q)"])
    return offset_from(wave, setting["vdd"], count, 1 / frequency)


def offset_from(wave, vdd, count, period):
    half = vdd / 2
    ref = measure.crossings(wave["time"], wave["v(ref)"], half, "rise")
    fb = measure.crossings(wave["time"], wave["v(fb)"], half, "rise")
    if ref.size < count or fb.size < count:
        raise BenchError(f"the detector deck shows {ref.size} ref and {fb.size} fb edges, not {count}")
    ref, fb = ref[:count], fb[:count]
    decision = measure.sample(wave["time"], wave["v(xpd.q)"], ref + period / 2) > half
    skew = fb - ref
    forced_early = decision[0::4]
    forced_late = decision[2::4]
    if not (np.all(forced_early == forced_early[0]) and np.all(forced_late == forced_late[0])
            and forced_early[0] != forced_late[0]):
        raise BenchError("the forcing cycles do not give two opposite decisions")
    early = forced_early[0]
    flips = []
    for first in (1, 3):
        tested, reads = skew[first::4], decision[first::4] == early
        order = np.argsort(tested)
        tested, reads = tested[order], reads[order]
        turn = int(np.argmin(reads)) if not np.all(reads) else reads.size
        if turn == 0 or turn == reads.size or not (np.all(reads[:turn]) and not np.any(reads[turn:])):
            raise BenchError("the decision does not turn once inside the skew sweep")
        flips.append(0.5 * (tested[turn - 1] + tested[turn]))
    return float(np.mean(flips))


# ---------------------------------------------------------------- divider

def divider_deck(setting, frequency=PROBE_FREQUENCY):
    vdd = setting["vdd"]
    period = 1 / frequency
    return f"""segtap model divider delay
{includes(setting)}
vdd vdd 0 {vdd}
{clock_source(vdd, frequency)}
xreceiver clk_in rclk vdd 0 receiver
xdiv rclk clk_logic vdd 0 div4
xpd 0 0 clk_logic early vdd 0 pd
xflop_master clk_logic rclk q1 vdd 0 code_flop
xflop_slave clk_logic rclk q2 vdd 0 code_flop
.control
tran 1p {12 * period} 0 20p
set wr_singlescale
set wr_vecnames
wrdata model_divider.txt v(rclk) v(clk_logic)
.endc
.end
"""


def divider_delay(setting, frequency=PROBE_FREQUENCY):
    """Delay from the received clock's rising edge to clk_logic's, over the last logic cycles."""
    run_ngspice(setting["dir"], "model_divider.sp", divider_deck(setting, frequency))
    wave = measure.read_wrdata(setting["dir"] / "model_divider.txt", ["time", "v(rclk)", "v(clk_logic)"])
    half = setting["vdd"] / 2
    clock = measure.crossings(wave["time"], wave["v(rclk)"], half, "rise")
    logic = measure.crossings(wave["time"], wave["v(clk_logic)"], half, "rise")
    logic = logic[logic > 4 / frequency]
    if logic.size < 2:
        raise BenchError(f"clk_logic shows {logic.size} rising edges after start-up")
    before = np.searchsorted(clock, logic) - 1
    if np.any(before < 0):
        raise BenchError("a clk_logic edge precedes every received clock edge")
    delay = logic - clock[before]
    return float(np.mean(delay))
