# ------------------------------------------------------------------
# test_model_blocks.py    Block measurements and tables of the model
# ------------------------------------------------------------------

import numpy as np
import pytest

from benches import model_blocks, model_loop
from benches.measure import MeasureError
from benches.spicebench import BenchError

VDD = 1.2


def ramp_wave(edges, stop, step=1e-12, edge=20e-12):
    """A waveform that rises at each time in edges[0] and falls at each in edges[1]."""
    time = np.arange(0, stop, step)
    values = np.zeros_like(time)
    for rise, fall in zip(*edges):
        values += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1)
    return time, values * VDD


# ---------------------------------------------------------------- band step

def test_step_constant_first_order():
    time = np.linspace(0, 500e-9, 5001)
    start, tau = 20e-9, 40e-9
    values = np.where(time < start, 0.6, 0.6 - 0.05 * (1 - np.exp(-(time - start) / tau)))
    assert model_blocks.step_constant(time, values, start, 420e-9) == pytest.approx(tau, rel=0.02)


def test_step_constant_tail_counts():
    time = np.linspace(0, 500e-9, 5001)
    start = 20e-9
    fast = 0.8 * (1 - np.exp(-(time - start) / 5e-9))
    slow = 0.2 * (1 - np.exp(-(time - start) / 30e-9))
    values = np.where(time < start, 0.6, 0.6 + 0.05 * (fast + slow))
    # 1% of the step is left where the slow part has 5% of its own left: 3 time constants
    expected = 30e-9 * np.log(20) / np.log(100)
    assert model_blocks.step_constant(time, values, start, 420e-9) == pytest.approx(expected, rel=0.03)


def test_step_constant_unsettled_fails():
    time = np.linspace(0, 100e-9, 1001)
    values = 0.6 + 0.05 * (1 - np.exp(-time / 80e-9))
    with pytest.raises(MeasureError):
        model_blocks.step_constant(time, values, 0.0, 100e-9)
    with pytest.raises(MeasureError):
        model_blocks.step_constant(time, np.full_like(time, 0.6), 0.0, 100e-9)


# ---------------------------------------------------------------- line table

def line_table(tau=150e-12, step=10e-12, offset=40e-12, fall_extra=5e-12):
    """Edge times of a line with known taps: the input at 0 (rise) and 1.25 ns (fall)."""
    table = {}
    for edge, start, extra in (("rise", 0.0, 0.0), ("fall", 1.25e-9, fall_extra)):
        table["line_in", edge] = start
        for tap in range(1, 17):
            table[f"tap{tap}", edge] = start + tap * (tau + extra)
        table["ref", edge] = start + 100e-12
        table["zero", edge] = table["tap1", edge] + 100e-12 + offset
        table["fine_zero", edge] = start + 300e-12
        table["fine_full", edge] = table["fine_zero", edge] + 31 * (step + extra / 10)
    return table


def test_path_delays_known_answer():
    paths, step = model_blocks.path_delays(line_table(), "rise")
    assert paths[0] == pytest.approx(150e-12 + 40e-12)
    assert paths[15] == pytest.approx(16 * 150e-12 + 40e-12)
    assert step == pytest.approx(10e-12)
    paths, step = model_blocks.path_delays(line_table(), "fall")
    assert paths[15] - paths[0] == pytest.approx(15 * 155e-12)
    assert step == pytest.approx(10.5e-12)


def test_edge_table_first_edges():
    time, tap = ramp_wave(([0.5e-9, 2.5e-9], [1.5e-9, 3.5e-9]), 4e-9)
    wave = {"time": time}
    for node in model_blocks.LINE_NODES:
        wave[f"v({node})"] = tap
    table = model_blocks.edge_table(wave, VDD)
    assert table["tap7", "rise"] == pytest.approx(0.5e-9, abs=2e-12)
    assert table["tap7", "fall"] == pytest.approx(1.5e-9, abs=2e-12)
    wave["v(tap16)"] = np.zeros_like(time)
    with pytest.raises(BenchError):
        model_blocks.edge_table(wave, VDD)


def geometric_state(band):
    rise = 40e-12 * 1.2 ** band + np.arange(1, 17) * 100e-12 * 1.2 ** band
    return {"rise": rise, "fall": rise * 0.9, "step": (8e-12 * 1.2 ** band, 9e-12 * 1.2 ** band),
            "tau": 100e-12 * 1.2 ** band}


def test_interpolated_bands():
    states = {(band, 1): geometric_state(band) for band in (0, 3, 7)}
    states[3, 0] = geometric_state(5)
    middle = model_blocks.interpolated(states, 5)
    assert middle["rise"][15] == pytest.approx(geometric_state(5)["rise"][15], rel=1e-6)
    assert middle["step"][1] == pytest.approx(9e-12 * 1.2 ** 5, rel=1e-6)
    assert middle["tau"] == pytest.approx(120e-12 * 1.2 ** 4, rel=1e-6)
    assert model_blocks.interpolated(states, 3) is states[3, 1]
    with pytest.raises(BenchError):
        model_blocks.interpolated({(3, 1): geometric_state(3)}, 4)


# ---------------------------------------------------------------- detector offset

def offset_wave(offset, hysteresis=0.0):
    """Detector deck waveforms for a detector whose decision (q high = fb early) turns at
    offset, moved by hysteresis towards the last decision."""
    period = 2.5e-9
    cycles = []
    for skew in model_blocks.OFFSET_SKEWS:
        cycles += [-model_blocks.FORCE_SKEW, skew, model_blocks.FORCE_SKEW, skew]
    ref_edges = (np.arange(len(cycles)) + 1) * period
    fb_edges = ref_edges + np.array(cycles)
    time = np.arange(0, (len(cycles) + 1.5) * period, 2e-12)
    _, ref = ramp_wave((ref_edges, ref_edges + period / 2), time[-1] + 2e-12, 2e-12)
    _, fb = ramp_wave((fb_edges, fb_edges + period / 2), time[-1] + 2e-12, 2e-12)
    q = np.zeros_like(time)
    last = False
    for at, skew in zip(ref_edges, cycles):
        early = skew < offset + (hysteresis if last else -hysteresis)
        q[time >= at] = VDD if early else 0.0
        last = early
    return {"time": time, "v(ref)": ref, "v(fb)": fb, "v(xpd.q)": q}, len(cycles), period


@pytest.mark.parametrize("offset", [-4.5e-12, 4.5e-12])
def test_offset_known_answer(offset):
    wave, count, period = offset_wave(offset)
    assert model_blocks.offset_from(wave, VDD, count, period) == pytest.approx(offset, abs=1.6e-12)


def test_offset_averages_both_prior_decisions():
    wave, count, period = offset_wave(0.0, hysteresis=3e-12)
    assert model_blocks.offset_from(wave, VDD, count, period) == pytest.approx(0.0, abs=1.6e-12)


def test_offset_outside_sweep_fails():
    wave, count, period = offset_wave(40e-12)
    with pytest.raises(BenchError):
        model_blocks.offset_from(wave, VDD, count, period)
    wave["v(xpd.q)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError):
        model_blocks.offset_from(wave, VDD, count, period)


# ---------------------------------------------------------------- model stimulus and table

def test_clock_edges_with_a_step():
    text = model_loop.clock_edges([(1e-9, 2e-9), (5e-9, 3e-9)], 11e-9)
    times = [float(line.split()[0]) for line in text.splitlines()[1:]]
    assert times == pytest.approx([1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6.5e-9, 8e-9, 9.5e-9])
    with pytest.raises(ValueError):
        model_loop.clock_edges([(0.0, 2e-9)], 10e-9)


def test_writes_table_columns():
    text = model_loop.writes_table([(20e-9, True, 3, 0x0A5F)], 10e-9)
    last = text.splitlines()[-1].split()
    assert float(last[0]) == pytest.approx(20e-9)
    assert last[1:3] == ["1s", "1s"]
    assert last[3:6] == ["0s", "1s", "1s"]
    assert "".join(bit[0] for bit in last[6:]) == f"{0x0A5F:016b}"
    with pytest.raises(ValueError):
        model_loop.writes_table([(5e-9, True, 3, 1)], 10e-9)


def test_table_text_layout():
    state = {"rise": np.arange(1, 17) * 100e-12, "fall": np.arange(1, 17) * 110e-12,
             "step": (7e-12, 8e-12), "tau": 100e-12}
    slower = dict(state, tau=120e-12)
    blocks = {"lines": {(3, 1): state, (3, 0): slower},
              "steps": {band: 50e-9 for band in range(1, 8)}, "offset": 2e-12}
    rows = model_loop.table_text(blocks, start_state=11, master=0x1A3, slave=0x045).splitlines()
    assert len(rows) == 17
    assert rows[0].split() == ["0.002000", f"{model_loop.LATENCY * 1e9:.6f}", "11", str(0x1A3), str(0x045)]
    fallback, compensated = rows[1].split(), rows[9].split()
    assert len(compensated) == 35
    assert float(compensated[15]) == pytest.approx(1.6)
    assert float(fallback[15]) == pytest.approx(1.6 * 1.2)
    assert float(compensated[-1]) == pytest.approx(50.0)


def test_table_text_freezes_the_bias_without_band_steps():
    state = {"rise": np.arange(1, 17) * 100e-12, "fall": np.arange(1, 17) * 110e-12,
             "step": (7e-12, 8e-12), "tau": 100e-12}
    rows = model_loop.table_text({"lines": {(2, 1): state}, "offset": 0.0}, start_state=10).splitlines()
    assert {float(row.split()[-1]) for row in rows[1:]} == {model_loop.FROZEN_BIAS * 1e9}


def band_changes(band, mode=1, moved_at=None, moved_to=0):
    """Recorded band and mode bits: reset band 0, the preset band at 5 ns, optionally another later."""
    changes = {}
    for name, bit in (("band2", 2), ("band1", 1), ("band0", 0)):
        times, levels = [0.0, 5e-9], [0, band >> bit & 1]
        if moved_at is not None:
            times.append(moved_at)
            levels.append(moved_to >> bit & 1)
        changes[name] = (np.array(times), np.array(levels))
    changes["mode"] = (np.array([0.0]), np.array([mode]))
    return changes


def test_check_band_takes_a_set_up_excursion():
    model_loop.check_band(band_changes(2), 2, 20e-9)


def test_check_band_refuses_a_band_or_mode_change():
    with pytest.raises(BenchError):
        model_loop.check_band(band_changes(2, moved_at=60e-9, moved_to=3), 2, 20e-9)
    with pytest.raises(BenchError):
        model_loop.check_band(band_changes(2, moved_at=60e-9, moved_to=6), 2, 20e-9)
    with pytest.raises(BenchError):
        model_loop.check_band(band_changes(2, mode=0), 2, 20e-9)
    with pytest.raises(BenchError):
        model_loop.check_band(band_changes(3), 2, 20e-9)
    with pytest.raises(KeyError):
        model_loop.check_band({}, 2, 20e-9)
