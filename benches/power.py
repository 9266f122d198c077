#!/usr/bin/env python3
# ------------------------------------------------------------------
# power.py    Analog supply power of the segtap DLL in lock
# ------------------------------------------------------------------

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, power_split, ripple_bias, ripple_figures, ripple_lock, ripple_paths  # noqa: E402
from benches.spicebench import BenchError, clock_source, environment, includes, run_ngspice, tran_iterations  # noqa: E402

# ---------------------------------------------------------------- stimulus

FREQUENCY   = 400e6
OUTPUT_LOAD = 100e-15
MAX_STEP    = 20e-12
SETTLE      = 5e-9           # lines filled; the window takes the first register loads in
WINDOW      = 4 / FREQUENCY  # one logic cycle
LONGEST_K   = 15
WAKE        = 3              # valid samples before an update, the logic's default
METER_OHMS  = 0.1            # a group's supply sags under 1 mV at its peak current
MODES       = ("compensated", "fallback")


def wake_fraction(k=LONGEST_K, wake=WAKE):
    """Share of logic cycles with the master on at update exponent k: wake + 2 cycles before
    each update (refill and the detector's latency), from k = 3 on."""
    if k < 3:
        raise ValueError("the master is gated only from k = 3 on")
    return (max(wake, 3) + 2) / 2 ** k


def register_outputs(text):
    """Output nets of the master and slave code registers, most significant first."""
    _, body = ripple_paths.subckt_lines(text, "segtap_analog")
    found = {}
    for words in body:
        if words[-1] == "code_register":
            for prefix in ("master", "slave"):
                if prefix in words[0]:
                    found[prefix[0]] = words[-12:-3]
    if set(found) != {"m", "s"}:
        raise BenchError("the analog top lacks a master or a slave code_register")
    return found


# ---------------------------------------------------------------- deck

def register_presets(copy, outputs, words, vdd):
    """.ic lines that hold both code registers at the codes: each flop's output, keeper and
    master node, the load-enable flops at 0. Their latches are dynamic while the clock stands,
    and without the presets the operating point failed both gmin steppings."""
    lines = []
    for prefix, register in (("m", "xmaster_register"), ("s", "xslave_register")):
        flops = [(f"xb{8 - position}", net, bit) for position, (net, bit) in enumerate(zip(outputs[prefix], words[prefix]))]
        for flop, net, bit in flops:
            lines += [f".ic v({copy}.{net})={vdd * bit}",
                      f".ic v({copy}.{register}.{flop}.hold)={vdd * (1 - bit)}",
                      f".ic v({copy}.{register}.{flop}.m)={vdd * (1 - bit)}"]
        for flop, net in (("xsample", "sampled"), ("xdelay1", "delayed1"), ("xdelay2", "delayed2")):
            lines += [f".ic v({copy}.{register}.{net})=0",
                      f".ic v({copy}.{register}.{flop}.hold)={vdd}",
                      f".ic v({copy}.{register}.{flop}.m)={vdd}"]
    return lines


def top_deck(setting, lock, bias):
    """The whole analog top in compensated mode, each block group drawing through its own
    zero-volt meter from one supply."""
    vdd = setting["vdd"]
    text = ripple_paths.ANALOG_TOP.read_text()
    split_text, ports, groups = power_split.split(text)
    outputs = register_outputs(text)
    words = {"m": ripple_figures.code_word(lock["coarse"], lock["fine"]),
             "s": ripple_figures.code_word(lock["slave_tap"], lock["slave_fine"])}
    lines = [f"segtap analog top in lock", includes(setting), split_text,
             f"vdd vdd 0 {vdd}",
             f"vlogic logic_supply 0 {vdd}",
             "xlogic_high logic_high logic_supply 0 sg13g2_tiehi",
             "xlogic_low logic_low logic_supply 0 sg13g2_tielo"]
    meters = []
    for mode in MODES[:1]:
        nets = []
        for port in ports:
            if port == "vss":
                nets.append("0")
            elif port.startswith("vdd_"):
                nets.append(f"{port}_{mode}")
            elif port.startswith("band"):
                nets.append("logic_high" if lock["band"] >> int(port[4:]) & 1 else "logic_low")
            elif port == "mode":
                nets.append("logic_high" if mode == "compensated" else "logic_low")
            elif port == "master_on":
                nets.append("logic_high")
            elif port[1:6] == "_code" and port[0] in words:
                nets.append("logic_high" if words[port[0]][8 - int(port[6:])] else "logic_low")
            else:
                nets.append(f"{port}_{mode}")
        lines.append(clock_source(vdd, FREQUENCY, name=f"source_{mode}", node=f"clk_in_{mode}"))
        lines.append(f"x{mode} {' '.join(nets)} segtap_power")
        # Small resistors meter the groups: zero-volt sources in their place slowed KLU's
        # transient to about 28 Newton iterations a time point.
        lines += [f"rmeter_{group}_{mode} vdd vdd_{group}_{mode} {METER_OHMS}" for group in groups]
        lines += [f"cdqs_{mode} dqs_out_{mode} 0 {OUTPUT_LOAD}", f"cclk_{mode} clk_out_{mode} 0 {OUTPUT_LOAD}"]
        # reset released and both code registers holding the codes
        lines.append(f".ic v(x{mode}.xpor.rc)={vdd}")
        lines += register_presets(f"x{mode}", outputs, words, vdd)
        lines += [f".ic v(x{mode}.{node})={volts:.6g}" for node, volts in sorted(bias[mode].items())]
        meters += [f"v(vdd_{group}_{mode})" for group in groups] + [f"v(dqs_out_{mode})", "i(vdd)"]
    lines += [".option klu",
              ".control",
              f"tran 1p {SETTLE + WINDOW} 0 {MAX_STEP}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata power.txt " + " ".join(meters),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", groups, ["time"] + meters


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn through a meter over [start, stop]; the meter's current is positive
    into the block."""
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-9)):
        raise measure.MeasureError("the power window lies outside the run")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    return vdd * np.trapezoid(values, points) / (stop - start)


def figures(wave, vdd, groups, own):
    """Power of each group over the window, and the asleep and fallback power from the parts.

    The total is the supply source's; each group's share is read across its meter. Gated off,
    the master path draws nothing but leakage, so the gated-off power is the running power less
    the master path's share; the detector's fb input stage stays in it. The fallback power
    swaps the bias's own power for its fallback power (from the lone bias): the fallback loop
    locks the line to the same delay, so every other group draws what it draws in compensated
    mode.
    """
    time = wave["time"]
    start, stop = SETTLE, SETTLE + WINDOW
    result, shares = {}, {}
    for mode in MODES[:1]:
        edges = measure.crossings(time, wave[f"v(dqs_out_{mode})"], vdd / 2, "rise")
        if np.sum(edges > start) < 3:
            raise BenchError(f"the strobe shows {int(np.sum(edges > start))} edges in the {mode} window")
        shares[mode] = {group: mean_power(time, (vdd - wave[f"v(vdd_{group}_{mode})"]) / METER_OHMS, vdd, start, stop)
                        for group in groups}
    running = mean_power(time, -wave["i(vdd)"], vdd, start, stop)
    gated = running - shares["compensated"]["master"]
    share = wake_fraction()
    result["running_mw"] = running * 1e3
    result["asleep_mw"] = ((1 - share) * gated + share * running) * 1e3
    result["fallback_mw"] = (running + own["fallback"] - own["compensated"]) * 1e3
    result["gated_mw"] = gated * 1e3
    result["wake_fraction_pct"] = share * 100
    for group in groups:
        result[f"{group}_mw"] = shares["compensated"][group] * 1e3
    return result


# ---------------------------------------------------------------- run

def main():
    started = resource.getrusage(resource.RUSAGE_SELF)
    try:
        setting = environment("power", [ripple_paths.ANALOG_TOP])
        lock = ripple_lock.find_lock(setting)
        # the bias preset from a lone bias in each mode: without it the operating point failed
        # on the bias's npn13G2
        bias, own = ripple_bias.lone_bias(setting, lock["band"], {mode: (setting["vdd"], mode == "compensated")
                                                                  for mode in MODES})
        text, groups, names = top_deck(setting, lock, bias)
        run_ngspice(setting["dir"], "power.sp", text)
        wave = measure.read_wrdata(setting["dir"] / "power.txt", names)
        result = figures(wave, setting["vdd"], groups, own)
        result["fallback_bias_shift_mv"] = 1e3 * max(abs(bias["fallback"][line] - bias["compensated"][line])
                                                     for line in ("vn", "vp"))
    except (BenchError, measure.MeasureError, ripple_paths.PathError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (own.ru_utime + own.ru_stime - started.ru_utime - started.ru_stime
           + children.ru_utime + children.ru_stime)
    print(f"lock at band {lock['band']}: master tap {lock['coarse']} fine {lock['fine']}, "
          f"slave tap {lock['slave_tap']} fine {lock['slave_fine']}")
    for name, value in result.items():
        print(measure.figure_line(name, value))
    print(measure.figure_line("cpu_s", cpu))
    print(measure.figure_line("tran_iterations", tran_iterations()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
