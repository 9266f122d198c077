# ------------------------------------------------------------------
# test_loop_figures.py    Known-answer tests of the loop's figures
# ------------------------------------------------------------------

import numpy as np
import pytest

from benches import loop, measure, registers
from benches.spicebench import BenchError

PERIOD = 2.5e-9
VDD = 1.2
TAU = 160e-12
DELTA = 12e-12
OFFSET = 0.5e-12
EDGE = 20e-12
STEP = 1e-12
CYCLES = 64


def clock(time, rises, high):
    """A clock with linear edges, rising at the given times and high for the given times."""
    level = np.zeros_like(time)
    for rise, width in zip(rises, np.resize(high, len(rises))):
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - rise - width) / EDGE + 0.5, 0, 1)
        level += up - down
    return VDD * level


def held(time, changes, values):
    """A piecewise constant logic level, switching at the given times."""
    index = np.searchsorted(changes, time, side="right") - 1
    return VDD * np.asarray(values)[np.clip(index, 0, None)] * (index >= 0)


def walk(count, start=8):
    """Codes that walk down from start fine steps above the lock point, one step every four
    edges, then dither between the lock point and one step above it."""
    return [(14, 10 + max(start - index // 4, index % 2)) for index in range(count)]


def waves(quarter, fall=0.0, lock_period=40, codes=None, slave=((0.0, 0x62),)):
    """Waveforms of a loop: ref, fb with a known code-to-delay law, clk_out and dqs_out, whose
    falling edge trails its rising one by fall beyond half a period, and the slave code
    changing at the given times, its bits 50 ps apart."""
    time = np.arange(0, CYCLES * PERIOD, STEP)
    ref = 0.1e-9 + PERIOD * np.arange(1, CYCLES - 1)
    codes = walk(ref.size) if codes is None else codes
    law = np.array([(coarse - 14) * TAU + (fine - 10) * DELTA + OFFSET for coarse, fine in codes])
    fb = ref + law
    clk = 0.3e-9 + PERIOD * np.arange(1, CYCLES - 1)
    dqs = clk + PERIOD / 4 + np.resize(quarter, clk.size)
    changes = [instant for instant, _ in slave]
    bits = {f"v(xdut.s{name})": held(time, np.array(changes) + 50e-12 * position,
                                     [code >> (8 - position) & 1 for _, code in slave])
            for position, name in enumerate(loop.CODE_BITS)}
    return {**bits, "time": time,
            "v(xdut.ref)": clock(time, ref, PERIOD / 2),
            "v(xdut.fb)": clock(time, fb, PERIOD / 2),
            "v(clk_out)": clock(time, clk, PERIOD / 2),
            "v(dqs_out)": clock(time, dqs, PERIOD / 2 + np.resize(fall, clk.size)),
            "v(lock)": held(time, [0.0, lock_period * PERIOD], [0, 1])}


# ---------------------------------------------------------------- quarter error and jitter

def test_quarter_errors_and_jitter_of_a_known_strobe():
    figures, _ = loop.loop_figures(waves([10e-12, 14e-12], fall=20e-12), VDD, 13.25, 0.0, DELTA)
    assert figures["locked"] == 1
    assert figures["quarter_error_ps"] == pytest.approx(12.0, abs=0.2)
    assert figures["quarter_error_fall_ps"] == pytest.approx(32.0, abs=0.2)
    assert figures["jitter_pp_ps"] == pytest.approx(4.0, abs=0.2)


def test_a_late_strobe_is_positive_and_an_early_falling_edge_negative():
    figures, _ = loop.loop_figures(waves([30e-12], fall=-50e-12), VDD, 13.25, 0.0, DELTA)
    assert figures["quarter_error_ps"] == pytest.approx(30.0, abs=0.2)
    assert figures["quarter_error_fall_ps"] == pytest.approx(-20.0, abs=0.2)


@pytest.mark.parametrize("quarter, fall", [([-20e-12, 5e-12, 5e-12], [0.0, -25e-12, -25e-12]),
                                           ([5e-12, 5e-12, -20e-12], [-25e-12, -25e-12, 0.0])])
def test_jitter_takes_the_widest_rising_spread_in_either_order(quarter, fall):
    figures, _ = loop.loop_figures(waves(quarter, fall), VDD, 13.25, 0.0, DELTA)
    assert figures["jitter_pp_ps"] == pytest.approx(25.0, abs=0.2)
    assert figures["quarter_error_ps"] < 0


@pytest.mark.parametrize("fall", [[0.0, 30e-12, 0.0], [40e-12, -10e-12, 0.0]])
def test_jitter_takes_the_falling_spread_where_it_is_wider(fall):
    figures, _ = loop.loop_figures(waves([0.0, 10e-12, 0.0], fall), VDD, 13.25, 0.0, DELTA)
    assert figures["jitter_pp_ps"] == pytest.approx(40.0, abs=0.2)


def test_jitter_window_opens_at_the_settling_instant():
    # Settled on edge 28 (72.6 ns), lock at 100 ns: a strobe 20 ps late on edges 30 and 31
    # falls in the jitter window but not in the quarter error's.
    quarter = np.zeros(CYCLES - 2)
    quarter[30:32] = 20e-12
    figures, _ = loop.loop_figures(waves(quarter), VDD, 13.25, 0.0, DELTA)
    assert figures["jitter_pp_ps"] == pytest.approx(20.0, abs=0.2)
    assert figures["quarter_error_ps"] == pytest.approx(0.0, abs=0.2)
    assert figures["jitter_edges"] == CYCLES - 2 - 28


def test_slave_changes_in_the_window_count_once_each():
    slave = [(0.0, 0x62), (50e-9, 0x63), (80e-9, 0x1f), (90e-9, 0x20), (120e-9, 0x1f)]
    figures, _ = loop.loop_figures(waves([0.0], slave=slave), VDD, 13.25, 0.0, DELTA)
    assert figures["slave_changes"] == 3


# ---------------------------------------------------------------- settling and lock

def test_settle_time_of_a_known_walk():
    # The error falls one 12 ps step every four edges from 96.5 ps and is first inside
    # 24 ps at 12.5 ps, on edge 28, which rises 29 periods after 0.1 ns.
    figures, _ = loop.loop_figures(waves([0.0]), VDD, 13.25, 0.0, DELTA)
    assert figures["settle_ns"] == pytest.approx((0.1e-9 + 29 * PERIOD + DELTA + OFFSET) * 1e9, abs=1e-3)


def test_settle_time_counts_from_the_start():
    wave = waves([0.0])
    late, _ = loop.loop_figures(wave, VDD, 13.25, 10e-9, DELTA)
    early, _ = loop.loop_figures(wave, VDD, 13.25, 0.0, DELTA)
    assert early["settle_ns"] - late["settle_ns"] == pytest.approx(10.0, abs=1e-6)


def test_a_walk_up_settles_as_a_walk_down():
    # From -95.5 ps the error is first inside 24 ps at -23.5 ps, on edge 24.
    codes = [(14, 10 - max(8 - index // 4, index % 2)) for index in range(CYCLES - 2)]
    figures, _ = loop.loop_figures(waves([0.0], codes=codes), VDD, 13.25, 0.0, DELTA)
    assert figures["settle_ns"] == pytest.approx((0.1e-9 + 25 * PERIOD - 2 * DELTA + OFFSET) * 1e9, abs=1e-3)


def test_a_final_error_beyond_two_fine_steps_is_no_lock_and_no_settling():
    codes = walk(40) + [(14, 14)] * (CYCLES - 42)
    figures, _ = loop.loop_figures(waves([0.0], codes=codes), VDD, 13.25, 0.0, DELTA)
    assert figures["locked"] == 0
    assert "settle_ns" not in figures


def test_no_lock_gives_no_quarter_error():
    figures, lock_from = loop.loop_figures(waves([0.0], lock_period=CYCLES), VDD, 13.25, 0.0, DELTA)
    assert figures["locked"] == 0 and lock_from is None
    assert "quarter_error_ps" not in figures and "quarter_error_fall_ps" not in figures


def test_lock_held_for_less_than_the_hold_is_no_lock():
    figures, lock_from = loop.loop_figures(waves([0.0], lock_period=CYCLES - 4), VDD, 13.25, 0.0, DELTA)
    assert figures["locked"] == 0 and lock_from is None
    assert "settle_ns" in figures and "quarter_error_ps" not in figures


def test_k_logic_is_passed_through():
    figures, _ = loop.loop_figures(waves([0.0]), VDD, 13.25, 0.0, DELTA)
    assert figures["k_logic"] == 13.25
    assert "k_measured" not in figures


def test_start_error_is_the_mean_of_the_cycle_after_hand_over():
    # fb edges 6 to 9 lie in the cycle: 7, 7, 6 and 6 steps of 12 ps, plus 0.5 ps.
    handover = 0.1e-9 + 6 * PERIOD + 0.1e-9
    assert loop.start_error(waves([0.0]), VDD, handover) == pytest.approx(78.5e-12, abs=0.2e-12)


def test_start_error_without_edges_after_hand_over_fails():
    with pytest.raises(BenchError):
        loop.start_error(waves([0.0]), VDD, (CYCLES - 2) * PERIOD)


# ---------------------------------------------------------------- model agreement

@pytest.mark.parametrize("model, expected", [(88.0, 10.0), (72.0, -10.0), (160.0, 100.0)])
def test_settle_error_is_model_against_transistors(model, expected):
    assert loop.settle_error_pct(model, 80.0) == pytest.approx(expected)


@pytest.mark.parametrize("model, transistor", [(88.0, 0.0), (float("nan"), 80.0), (0.0, 80.0), (88.0, -5.0)])
def test_settle_error_without_two_times_fails(model, transistor):
    with pytest.raises(BenchError):
        loop.settle_error_pct(model, transistor)


# ---------------------------------------------------------------- set-up table

def test_each_write_meets_one_rising_set_up_edge():
    writes = [(3, 0xbb2), (2, 1), (2, 2)]
    rows, end = loop.setup_rows(writes)
    sampled = [bits for (time, bits), (_, before) in zip(rows[1:], rows[:-1]) if bits[1] and not before[1]]
    enabled = [(bits[4] << 2 | bits[5] << 1 | bits[6], int("".join(map(str, bits[7:])), 2))
               for bits in sampled if bits[3]]
    assert enabled == writes
    assert [bits[0] for bits in sampled[:loop.RESET_CYCLES]] == [0] * loop.RESET_CYCLES
    assert rows[-1][0] == end and rows[-1][1][1:3] == [0, 1]
    assert all(not bits[2] for _, bits in rows[:-1])


def test_the_last_write_follows_the_wait_and_ends_the_table():
    rows, end = loop.setup_rows([(3, 0xbb2), (2, 1), (2, 2)])
    edges = [time for (time, bits), (_, before) in zip(rows[1:], rows[:-1]) if bits[1] and not before[1]]
    written = [time for (time, bits), (_, before) in zip(rows[1:], rows[:-1])
               if bits[1] and not before[1] and bits[3]]
    assert written[-1] - written[-2] == pytest.approx((loop.WAIT_CYCLES + 1) * loop.SETUP_PERIOD)
    assert written[-1] == edges[-1] == pytest.approx(end - loop.SETUP_PERIOD / 2)


def test_the_table_waits_in_reset_for_the_bias():
    rows, end = loop.setup_rows([(3, 0xbb2), (2, 1), (2, 2)])
    before = [bits for time, bits in rows if time < loop.BIAS_SETTLE]
    assert loop.BIAS_SETTLE > 0 and rows[0][0] == 0.0
    assert before and all(bits[0] == 0 and bits[1] == 0 and bits[3] == 0 for bits in before)
    assert end > loop.BIAS_SETTLE


def test_extra_cycles_clock_after_done():
    rows, end = loop.setup_rows([(2, 2)], extra=3)
    after = [bits for time, bits in rows if time > end and bits[1]]
    assert len(after) == 3 and all(bits[2] == 1 and bits[3] == 0 for bits in after)


def test_a_bad_preset_code_fails():
    with pytest.raises(ValueError):
        registers.mcode(5, 17, 3)


# ---------------------------------------------------------------- missing or garbled input

def test_too_few_fb_edges_after_the_start_fail():
    with pytest.raises(BenchError):
        loop.loop_figures(waves([0.0]), VDD, 13.25, (CYCLES - 4) * PERIOD, DELTA)


def test_a_run_with_no_phase_error_fails():
    codes = [(14, 10 + index % 2) for index in range(CYCLES - 2)]
    with pytest.raises(BenchError):
        loop.loop_figures(waves([0.0], codes=codes), VDD, 13.25, 0.0, DELTA)


def test_a_missing_probe_fails():
    wave = waves([0.0])
    del wave["v(xdut.fb)"]
    with pytest.raises(KeyError):
        loop.loop_figures(wave, VDD, 13.25, 0.0, DELTA)


def test_a_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" ".join(loop.PROBES) + "\n" + " ".join(["1e-9"] * (len(loop.PROBES) - 1)) + " x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, loop.PROBES)


# ---------------------------------------------------------------- register presets

FLOP = ".subckt code_flop d clk q vdd vss\nXMP5 s clkb s1 vdd\nXMP6 hold s vdd vdd\nXMP3 m clk m1 vdd\n.ends\n"


def register_codes(master, slave):
    bits = {f"m_code{bit}": master >> bit & 1 for bit in range(9)}
    bits.update({f"s_code{bit}": slave >> bit & 1 for bit in range(9)})
    return bits


def test_register_presets_load_output_and_slave_node_at_the_code(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLOP)
    text = loop.register_presets({"netlist": str(netlist), "vdd": VDD}, register_codes(0x1A5, 0x04A))
    assert ".ic v(xdut.msel3)=1.2" in text and ".ic v(xdut.mfine1)=0.0" in text
    assert ".ic v(xdut.xmaster_register.xb8.s)=1.2" in text
    assert ".ic v(xdut.xmaster_register.xb8.hold)=0.0" in text
    assert ".ic v(xdut.xslave_register.xb1.s)=1.2" in text
    assert ".ic v(xdut.xslave_register.xb0.m)=1.2" in text
    assert text.count(".ic") == 2 * 9 * 4


def test_register_presets_need_the_slave_node(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLOP.replace(" s ", " q ") + ".subckt other a s b\n.ends\n")
    with pytest.raises(BenchError):
        loop.register_presets({"netlist": str(netlist), "vdd": VDD}, register_codes(0, 0))
