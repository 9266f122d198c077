#!/usr/bin/env python3
# ------------------------------------------------------------------
# mismatch.py    Slave quarter error of one mismatch sample
# ------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches.registers import code_bits  # noqa: E402
from benches.spicebench import (BenchError, bench_main, bias_block, bias_operating_point, clock_source,  # noqa: E402
                                environment, includes, presets, run_ngspice)

# ---------------------------------------------------------------- operating point

FREQUENCY   = 400e6
BAND        = 3
MASTER_TAP  = 15
MASTER_FINE = 8
SLAVE_TAP   = 3
SLAVE_FINE  = 10          # K - 1 at the design K of 11
MAX_STEP    = 20e-12
RUN_PERIODS = 3
EDGES       = ("rise", "fall")

PATHS = ("master", "slave", "replica")
WEIGHTS = {"master": -0.25, "slave": 1.0, "replica": -0.75}
BLOCKS = ("gate", "lead", "cells", "mux", "fine")
LEADS = {"master": "master_lead", "slave": "slave_lead", "replica": "xreplica_line.lead"}


def code_nodes(tap, fine):
    """Select and fine nodes of a tap (1 to 16) and fine code, as tied in the deck."""
    return ["vdd" if bit else "0" for bit in reversed(code_bits(tap, fine))]


def path_lines(name, tap, fine):
    """A line cut after tap+1, with its lead cell and its load, and one input path of the mux.

    Cells beyond the selected tap and the next one only load later taps, so they are left
    out; replica_mux holds exactly the devices and loads of the selected mux input path.
    """
    bits = code_nodes(tap, fine)
    cells = [f"x{name}_lead {name}_in {name}_lead vn vp vdd 0 delay_cell",
             f"x{name}_lead_load {name}_lead {name}_lead_copy vdd 0 replica_mux"]
    previous = f"{name}_lead"
    for index in range(1, tap + 2):
        node = f"{name}_tap{index}"
        cells.append(f"x{name}_cell{index} {previous} {node} vn vp vdd 0 delay_cell")
        if index != tap:
            cells.append(f"x{name}_load{index} {node} vdd 0 tap_load")
        previous = node
    cells.append(f"x{name}_mux {name}_tap{tap} {name}_o vdd 0 replica_mux")
    sel = {0: bits[5], 1: bits[6]}
    inputs = [f"{name}_o" if j == 2 * (sel[1] == "vdd") + (sel[0] == "vdd") else "0" for j in range(4)]
    cells.append(f"x{name}_fine {' '.join(inputs)} {bits[5]} {bits[6]} {' '.join(bits[:5])} "
                 f"vn vp {name}_out vdd 0 fine_stage")
    return cells


def deck(setting, bias):
    vdd = setting["vdd"]
    period = 1 / FREQUENCY
    lines = path_lines("master", MASTER_TAP, MASTER_FINE) + path_lines("slave", SLAVE_TAP, SLAVE_FINE)
    probes = ["v(rclk)"] + [f"v({path}_in)" for path in PATHS] + [f"v({LEADS[path]})" for path in PATHS] \
        + [f"v(master_tap{MASTER_TAP})", f"v(slave_tap{SLAVE_TAP})"] \
        + [f"v({path}_o)" for path in PATHS] + [f"v({path}_out)" for path in PATHS]
    text = f"""segtap slave error of one mismatch sample
{includes(setting)}
vdd vdd 0 {vdd}
{clock_source(vdd, FREQUENCY)}
{bias_block(vdd, BAND)}
xreceiver clk_in rclk vdd 0 receiver

* gates
xgate_replica replica_in rclk vdd vdd 0 sg13g2_lgcp_1
xgate_master master_in rclk vdd vdd 0 sg13g2_lgcp_1
xgate_slave slave_in rclk vdd vdd 0 sg13g2_lgcp_1

* paths
xreplica_line replica_in replica_o vn vp vdd 0 replica_line
xreplica_fine replica_o 0 0 0 0 0 0 0 0 0 0 vn vp replica_out vdd 0 fine_stage
{chr(10).join(lines)}

* loads as in the analog top
xpd replica_out master_out clk_logic early vdd 0 pd
vlogic clk_logic 0 0
xclk_buffer replica_out clk_out vdd 0 strobe_buffer
xmaster_dummy master_out master_copy vdd 0 strobe_buffer
xdqs_buffer slave_out dqs_out vdd 0 strobe_buffer
xslave_dummy slave_out slave_copy vdd 0 strobe_buffer
cdqs dqs_out 0 100f
cclk clk_out 0 100f

* bias near its operating point
{presets(bias, ".nodeset")}

* KLU takes the operating point in 369 iterations against 495, with the same edges
.option klu
{control(vdd, RUN_PERIODS * period, probes)}
"""
    return text, ["time"] + probes


def control(vdd, stop, probes):
    """One transient that stops at the master's first falling edge.

    The run halts at the master's first rising edge, and the stop is then moved to its
    falling edge before it resumes, because the master output starts low and a single
    falling-edge stop would meet its condition at once.
    """
    return "\n".join([".control",
                      f"stop when v(master_out) > {0.9 * vdd}",
                      f"tran 1e-12 {stop} 0 {MAX_STEP}",
                      "delete all",
                      f"stop when v(master_out) < {0.1 * vdd}",
                      "resume",
                      "set wr_singlescale",
                      "set wr_vecnames",
                      f"wrdata mismatch.txt {' '.join(probes)}",
                      ".endc",
                      ".end"])


def first_after(edges, start, name):
    later = edges[edges > start]
    if later.size == 0:
        raise BenchError(f"{name} shows no edge after {start * 1e9:.3f} ns")
    return float(later[0])


def shares(times):
    """Each block's share of the slave error from the edge times of one clock edge.

    times maps a path to its instants at rclk, gate out, lead out, selected tap, mux out
    and fine out; the replica's selected tap is its lead cell.
    """
    result = {}
    for block, (start, end) in zip(BLOCKS, ((0, 1), (1, 2), (2, 3), (3, 4), (4, 5))):
        result[block] = sum(WEIGHTS[path] * (times[path][end] - times[path][start]) for path in PATHS)
    result["total"] = sum(WEIGHTS[path] * (times[path][5] - times[path][0]) for path in PATHS)
    return result


def edge_times(wave, vdd, edge):
    half = vdd / 2
    crossings = {name: measure.crossings(wave["time"], wave[name], half, edge) for name in wave if name != "time"}
    clock = crossings["v(rclk)"]
    if clock.size == 0:
        raise BenchError(f"rclk shows no {edge} edge")
    start = float(clock[0])
    taps = {"master": f"v(master_tap{MASTER_TAP})", "slave": f"v(slave_tap{SLAVE_TAP})", "replica": None}
    times = {}
    for path in PATHS:
        chain = [start]
        for name in (f"v({path}_in)", f"v({LEADS[path]})", taps[path], f"v({path}_o)", f"v({path}_out)"):
            # the replica has no cells, so its tap is its lead cell's output
            chain.append(chain[-1] if name is None else first_after(crossings[name], chain[-1], name))
        times[path] = chain
    return times


def main():
    setting = environment("mismatch")
    text, names = deck(setting, bias_operating_point(setting, BAND))
    run_ngspice(setting["dir"], "mismatch.sp", text)
    wave = measure.read_wrdata(setting["dir"] / "mismatch.txt", names)
    return figures(wave, setting["vdd"])


def figures(wave, vdd):
    """Slave error and block shares in ps, the rising edge's under the names of the row."""
    result = {}
    for edge in EDGES:
        suffix = "" if edge == "rise" else f"_{edge}"
        read = shares(edge_times(wave, vdd, edge))
        result[f"slave_error{suffix}_ps"] = read["total"] * 1e12
        result.update({f"{block}_share{suffix}_ps": read[block] * 1e12 for block in BLOCKS})
    return result


if __name__ == "__main__":
    sys.exit(bench_main("mismatch", main))
