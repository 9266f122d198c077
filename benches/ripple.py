#!/usr/bin/env python3
# ------------------------------------------------------------------
# ripple.py    Strobe shift under supply ripple, in lock
# ------------------------------------------------------------------

import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, ripple_bias, ripple_figures, ripple_lock, ripple_paths, spicebench  # noqa: E402
from benches.spicebench import BenchError, clock_source, environment, includes, run_ngspice, tran_iterations  # noqa: E402

# ---------------------------------------------------------------- stimulus

FREQUENCY     = 400e6
RIPPLE_PP     = 30e-3
RIPPLES       = (100e6, 30e6, 10e6)     # transient copies
QUASI_STATIC  = 1e6                     # the pair of supply extremes
STROBE_EDGES  = 3                       # strobe edges each way in the run
STOP_MARGIN   = 0.5e-9                  # after the last strobe edge, buffer delay included
MAX_STEP      = 20e-12
OUTPUT_LOAD   = 100e-15
BIAS_LAG_FLOOR = 0.1e-3                 # bias line off its quasi-static value at 1 MHz, pk-pk
BIAS_IN_PHASE  = 0.10
BIAS_WHOLE     = 0.30

# The ripple-free reference is the mean of the two quasi-static copies, edge by edge: it stood
# within 0.4 ps of a copy at the nominal supply at tt, and saves a sixth of the run.
COPIES = [f"ripple{int(frequency / 1e6)}" for frequency in RIPPLES] + ["high", "low"]


# ---------------------------------------------------------------- decks

def connections(ports, slave_outputs, lock, copy):
    """Nets of one copy: codes from tie cells on the copy's supply, as the code registers
    would drive them, band and mode from tie cells on the logic's own supply."""
    bits = dict(zip(slave_outputs, ripple_figures.code_word(lock["slave_tap"], lock["slave_fine"])))
    nets = []
    for port in ports + slave_outputs:
        if port == "vss":
            nets.append("0")
        elif port == "vdd":
            nets.append(f"vdd_{copy}")
        elif port in ("clk_in", "dqs_out", "clk_out"):
            nets.append(f"{port}_{copy}")
        elif port.startswith("band"):
            nets.append("logic_high" if lock["band"] >> int(port[4:]) & 1 else "logic_low")
        elif port in ("mode", "master_on"):
            nets.append("logic_high")
        elif port in bits:
            nets.append(f"high_{copy}" if bits[port] else f"low_{copy}")
        else:
            nets.append(f"{port}_{copy}")
    return " ".join(nets)


def timing(lock):
    """End of the run, just after the last falling strobe edge that the figures need, and the
    instant of the ripple's crest, mid-way through the strobe edges. The replica's first edge
    in the line probe, which starts its clock as this deck does, places them."""
    first = lock["replica"] + 0.25 / FREQUENCY
    stop = first + (STROBE_EDGES - 0.5) / FREQUENCY + STOP_MARGIN
    return stop, (first + stop) / 2


def supply(setting, copy, crest):
    """The copy's supply source and its value at the start: the ripple sources sit in the
    bench, in series with the DC supply."""
    vdd, amplitude = setting["vdd"], RIPPLE_PP / 2
    if copy.startswith("ripple"):
        # The crest falls mid-way through the edges, so that a window shorter than the ripple
        # period still sees the swing itself rather than only its slope.
        frequency = float(copy[6:]) * 1e6
        phase = (90 - 360 * frequency * crest) % 360
        return (f"vdd_{copy} vdd_{copy} 0 sin({vdd} {amplitude} {frequency:g} 0 0 {phase:.3f})",
                vdd + amplitude * math.sin(math.radians(phase)))
    level = {"high": vdd + amplitude, "low": vdd - amplitude}[copy]
    return f"vdd_{copy} vdd_{copy} 0 {level}", level


def bias_nodes(cells_text, paths_text):
    """The nets of the bias lines in the cut paths, read from the bias's own port list."""
    ports, _ = ripple_paths.subckt_lines(cells_text, "bias")
    instance = next((line.split() for line in paths_text.splitlines() if line.startswith("xbias ")), None)
    if instance is None or "vn" not in ports or "vp" not in ports:
        raise BenchError("the cut paths hold no bias with vn and vp")
    nets = instance[1:-1]
    return nets[ports.index("vn")], nets[ports.index("vp")]


def stages(paths_text, slave_tap):
    """Blocks of the strobe and replica paths as (name, input net, output net), read from the
    cut paths by instance."""
    nets = {line.split()[0]: line.split()[1:-1] for line in paths_text.splitlines()[1:-1]}
    try:
        found = [("receiver", nets["xreceiver"][0], nets["xreceiver"][1]),
                 ("slave_gate", nets["xgate_slave"][1], nets["xgate_slave"][0]),
                 ("slave_line", nets["xslave_line"][0], nets["xslave_line"][slave_tap]),
                 ("slave_mux_fine", nets["xslave_line"][slave_tap], nets["xslave_fine"][-3]),
                 ("dqs_buffer", nets["xdqs_buffer"][0], nets["xdqs_buffer"][1]),
                 ("replica_gate", nets["xgate_ref"][1], nets["xgate_ref"][0]),
                 ("replica_line", nets["xref_line"][0], nets["xref_line"][1]),
                 ("replica_fine", nets["xref_line"][1], nets["xref_fine"][-3]),
                 ("clk_buffer", nets["xclk_buffer"][0], nets["xclk_buffer"][1])]
    except (KeyError, IndexError) as error:
        raise BenchError(f"the cut paths lack the block {error}") from None
    return found


def ripple_deck(setting, paths_text, ports, slave_outputs, lock, guess, points, lines_nets, inner=()):
    """The copies side by side. Each copy's bias is preset from a lone bias's operating point
    at the copy's starting supply (.ic, points by copy), and every other node is guessed from
    the small-signal run's operating point (.nodeset) where guess holds it.

    Without a guess (None) the copies start from no node voltages at all. Where the direct
    attempt fails anyway (ss), guesses made each stepping iteration dearer: 56 CPU s with
    them against 13 s without.
    """
    vdd = setting["vdd"]
    stop, crest = timing(lock)
    starts = {copy: supply(setting, copy, crest) for copy in COPIES}
    lines = [f"segtap strobe and replica paths under supply ripple", includes(setting), paths_text,
             f"vlogic logic_supply 0 {vdd}",
             "xlogic_high logic_high logic_supply 0 sg13g2_tiehi",
             "xlogic_low logic_low logic_supply 0 sg13g2_tielo",
             f"vclock clock 0 pulse(0 {vdd} 0 {spicebench.SOURCE_EDGE} {spicebench.SOURCE_EDGE} "
             f"{0.5 / FREQUENCY - spicebench.SOURCE_EDGE} {1 / FREQUENCY})"]
    probes = []
    for copy in COPIES:
        lines += [starts[copy][0],
                  f"rsource_{copy} clock clk_in_{copy} {spicebench.SOURCE_OHMS}",
                  f"xhigh_{copy} high_{copy} vdd_{copy} 0 sg13g2_tiehi",
                  f"xlow_{copy} low_{copy} vdd_{copy} 0 sg13g2_tielo",
                  f"x{copy} {connections(ports, slave_outputs, lock, copy)} ripple_paths",
                  f"cdqs_{copy} dqs_out_{copy} 0 {OUTPUT_LOAD}",
                  f"cclk_{copy} clk_out_{copy} 0 {OUTPUT_LOAD}"]
        preset = {lines_nets.get(node, node): volts for node, volts in points[copy].items()}
        lines += [f".ic v(x{copy}.{node})={volts:.6g}" for node, volts in sorted(preset.items())]
        if guess is not None:
            inner_nodes, outer_nodes = guess
            lines += [f".nodeset v(x{copy}.{node})={volts:.6g}" for node, volts in sorted(inner_nodes.items())
                      if node not in preset]
            lines += [f".nodeset v({node.format(copy=copy)})={volts:.6g}" for node, volts in sorted(outer_nodes.items())
                      if ("{copy}" in node or copy == COPIES[0]) and not node.startswith(("vdd_", "clk_in_"))]
        probes += [f"v(clk_in_{copy})", f"v(dqs_out_{copy})", f"v(clk_out_{copy})"]
        if copy in ("high", "low"):
            probes += [f"v(x{copy}.{net})" for net in inner]
    # Without guesses, source stepping took 102 iterations at ss against 247 of gmin stepping.
    lines += [".option klu" + (" gminsteps=0" if guess is None else ""),
              ".control",
              f"tran 1p {stop:.4e} 0 {MAX_STEP}",
              "set wr_singlescale", "set wr_vecnames",
              "rusage all",
              "wrdata ripple.txt " + " ".join(probes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", ["time"] + probes


def bias_deck(setting, paths_text, ports, slave_outputs, lock, bias, vn, vp, guessing):
    """Small-signal transfer from the supply to both bias lines, with the paths as their load,
    and its operating point for the copies' guesses where guessing."""
    lines = [f"segtap bias lines against the supply", includes(setting), paths_text,
             f"vlogic logic_supply 0 {setting['vdd']}",
             "xlogic_high logic_high logic_supply 0 sg13g2_tiehi",
             "xlogic_low logic_low logic_supply 0 sg13g2_tielo",
             f"vdd_clean vdd_clean 0 dc {setting['vdd']} ac 1",
             "vclock clk_in_clean 0 0",
             "xhigh_clean high_clean vdd_clean 0 sg13g2_tiehi",
             "xlow_clean low_clean vdd_clean 0 sg13g2_tielo",
             f"xclean {connections(ports, slave_outputs, lock, 'clean')} ripple_paths",
             f"cdqs dqs_out_clean 0 {OUTPUT_LOAD}",
             f"cclk clk_out_clean 0 {OUTPUT_LOAD}"]
    lines += [f".nodeset v(xclean.{node})={volts:.6g}" for node, volts in sorted(bias.items())]
    lines += [".option klu",
              ".control"]
    if guessing:
        lines += ["op", "print all > paths_op.txt"]
    lines += [f"ac dec 1 1e3 {QUASI_STATIC:g}",
              "let starve_p = 1 - v(xclean.%s)" % vp,
              "let starve_n = v(xclean.%s)" % vn,
              "wrdata bias_ac.txt starve_p starve_n",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(folder):
    """Node voltages of the small-signal run at the nominal supply: inside its one copy (by
    their name in the copy), the copy's own nets (with {copy} for the copy's suffix), and the
    nets that every copy shares."""
    inner, outer = {}, {}
    try:
        text = (folder / "paths_op.txt").read_text()
    except OSError as error:
        raise BenchError(f"the small-signal run left no operating point: {error}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or "#" in words[0]:
            continue
        if words[0].startswith("xclean."):
            inner[words[0][len("xclean."):]] = float(words[2])
        else:
            outer[words[0].replace("_clean", "_{copy}")] = float(words[2])
    if not inner or not outer:
        raise BenchError("the small-signal run printed no operating point")
    return inner, outer


def bias_lag(folder):
    """For each bias line, its transfer from the supply at 1 kHz, and the in-phase and whole
    distance of its transfer at 1 MHz from that."""
    try:
        table = np.loadtxt(folder / "bias_ac.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"the bias's small-signal run left no table: {error}") from None
    if table.shape[1] != 6 or table[0, 0] != 1e3 or table[-1, 0] != QUASI_STATIC:
        raise BenchError("the bias's small-signal table lacks 1 kHz or 1 MHz")
    slow, fast = table[0], table[-1]
    lines = {}
    for name, column in (("starve_p", 1), ("starve_n", 4)):
        still = complex(slow[column], slow[column + 1])
        change = complex(fast[column], fast[column + 1]) - still
        lines[name] = (abs(still), abs((change * still.conjugate()).real) / max(abs(still), 1e-30), abs(change))
    return lines


def follows(lines):
    """True where the pair of supply extremes stands for 1 MHz.

    The strobe's swing at 1 MHz differs from the pair's by the bias lines' in-phase change to
    first order and by their quadrature change to second order only. Each line must be within
    10% of its 1 kHz transfer in phase and 30% in all (4.5% to second order), or move less than
    0.1 mV pk-pk, so the part of the swing that the bias lines carry is the pair's within 10%.
    """
    return all(whole * RIPPLE_PP <= BIAS_LAG_FLOOR
               or (in_phase <= BIAS_IN_PHASE * still and whole <= BIAS_WHOLE * still)
               for still, in_phase, whole in lines.values())


# ---------------------------------------------------------------- figures

def slopes(wave, vdd, blocks):
    """Quasi-static delay change of each block against the supply, in ps/mV, each edge."""
    time = wave["time"]
    node = {"clk_in": "clk_in_{copy}", "dqs_out": "dqs_out_{copy}", "clk_out": "clk_out_{copy}"}
    result = {}
    for name, start, stop in blocks:
        for edge in ("rise", "fall"):
            pair = [ripple_figures.delays(time, wave[f"v({node[start].format(copy=copy)})" if start in node
                                                      else f"v(x{copy}.{start})"],
                                          wave[f"v({node[stop].format(copy=copy)})" if stop in node
                                               else f"v(x{copy}.{stop})"], vdd, edge) for copy in ("high", "low")]
            _, change = ripple_figures.shifts(pair[1], pair[0])
            result[f"slope_{name}_{edge}_ps_per_mv"] = float(np.mean(change)) * 1e12 / (RIPPLE_PP * 1e3)
    return result


def figures(wave, vdd):
    time = wave["time"]
    result = {}
    for reference in ("clk_out", "clk_in"):
        found = {}
        for copy in COPIES:
            for edge in ("rise", "fall"):
                found[copy, edge] = ripple_figures.delays(time, wave[f"v({reference}_{copy})"],
                                                          wave[f"v(dqs_out_{copy})"], vdd, edge)
        worst = 0.0
        for frequency in RIPPLES:
            copy = f"ripple{int(frequency / 1e6)}"
            swing = max(ripple_figures.sine_pp(*ripple_figures.shifts(
                            ripple_figures.midpoint(found["high", edge], found["low", edge]), found[copy, edge]),
                            frequency) for edge in ("rise", "fall"))
            result[f"{reference}_{int(frequency / 1e6)}mhz_pp_ps"] = swing * 1e12
            worst = max(worst, swing)
        swing = max(ripple_figures.pair_pp(found["high", edge], found["low", edge]) for edge in ("rise", "fall"))
        result[f"{reference}_{int(QUASI_STATIC / 1e6)}mhz_pp_ps"] = swing * 1e12
        result[f"{reference}_worst_pp_ps"] = max(worst, swing) * 1e12
    return result


# ---------------------------------------------------------------- run

def cpu_seconds(started):
    """CPU seconds of this bench and its simulations since started."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime - started.ru_utime - started.ru_stime
            + children.ru_utime + children.ru_stime)


def main():
    started = resource.getrusage(resource.RUSAGE_SELF)
    try:
        setting = environment("ripple", [ripple_paths.ANALOG_TOP])
        paths_text, ports, slave_outputs = ripple_paths.cut(ripple_paths.ANALOG_TOP.read_text())
        vn, vp = bias_nodes(Path(setting["netlist"]).read_text(), paths_text)
        lock = ripple_lock.find_lock(setting)
        searched = cpu_seconds(started)
        # Lone biases at the nominal supply, for the small-signal run's .nodeset, and at each
        # copy's starting supply, for its .ic.
        _, crest = timing(lock)
        cases = {copy: (supply(setting, copy, crest)[1], True) for copy in COPIES}
        cases["nominal"] = (setting["vdd"], True)
        points, _ = ripple_bias.lone_bias(setting, lock["band"], cases)
        bias = {({"vn": vn, "vp": vp}.get(node, node)): volts for node, volts in points["nominal"].items()}

        # Guesses pay only where the operating point converges without stepping.
        guessing = ripple_bias.direct_start(setting, lock["band"], points["nominal"])
        run_ngspice(setting["dir"], "bias_ac.sp",
                    bias_deck(setting, paths_text, ports, slave_outputs, lock, bias, vn, vp, guessing))
        # The supply's extremes stand for 1 MHz only where the bias lines follow 1 MHz.
        lines = bias_lag(setting["dir"])
        small_signal = cpu_seconds(started) - searched

        blocks = stages(paths_text, lock["slave_tap"])
        inner = sorted({net for _, start, stop in blocks for net in (start, stop)} - {"clk_in", "dqs_out", "clk_out"})
        text, names = ripple_deck(setting, paths_text, ports, slave_outputs, lock,
                                  operating_point(setting["dir"]) if guessing else None,
                                  points, {"vn": vn, "vp": vp}, inner)
        before = cpu_seconds(started)
        run_ngspice(setting["dir"], "ripple.sp", text)
        copies = cpu_seconds(started) - before
        wave = measure.read_wrdata(setting["dir"] / "ripple.txt", names)
        result = figures(wave, setting["vdd"])
        result.update(slopes(wave, setting["vdd"], blocks))
    except (BenchError, measure.MeasureError, ripple_paths.PathError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    cpu = cpu_seconds(started)
    print(f"lock at band {lock['band']}: master tap {lock['coarse']} fine {lock['fine']}, "
          f"slave tap {lock['slave_tap']} fine {lock['slave_fine']}, tau {lock['tau'] * 1e12:.1f} ps, "
          f"delta {lock['delta'] * 1e12:.2f} ps, K {lock['k']:.2f}")
    # The supply's extremes stand for 1 MHz only where the bias lines follow 1 MHz; elsewhere
    # the other figures are printed for the record and the bench fails.
    follow = follows(lines)
    if follow:
        print(measure.figure_line("added_jitter_pp_ps", result.pop("clk_out_worst_pp_ps")))
        print(measure.figure_line("clk_in_pp_ps", result.pop("clk_in_worst_pp_ps")))
    for name, value in result.items():
        if follow or not (name.endswith("_1mhz_pp_ps") or name.endswith("_worst_pp_ps")):
            print(measure.figure_line(name, value))
    for name, (still, in_phase, whole) in lines.items():
        print(measure.figure_line(f"{name}_per_v", still))
        print(measure.figure_line(f"{name}_1mhz_in_phase_pct", 100 * in_phase / still))
        print(measure.figure_line(f"{name}_1mhz_whole_pct", 100 * whole / still))
    print(measure.figure_line("guessed", int(guessing)))
    print(measure.figure_line("cpu_search_s", searched))
    print(measure.figure_line("cpu_bias_s", small_signal))
    print(measure.figure_line("cpu_copies_s", copies))
    print(measure.figure_line("cpu_s", cpu))
    print(measure.figure_line("tran_iterations", tran_iterations()))
    if not follow:
        print("ripple: a bias line's transfer from the supply at 1 MHz lies more than 10% in phase or 30% in "
              "all from its 1 kHz transfer, so the pair of supply extremes does not stand for 1 MHz", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
