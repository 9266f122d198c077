# ------------------------------------------------------------------
# test_carry_register.py    Known-answer tests of slave_carry and register
# ------------------------------------------------------------------

import numpy as np
import pytest

from benches import measure, mismatch, register, registers, slave_carry
from benches.spicebench import BenchError

VDD = 1.2
EDGE = 20e-12
STEP = 5e-12


def logic_wave(time, edges, start_high=False):
    """A rail-to-rail waveform that toggles at each edge time, with linear edges."""
    level = np.full_like(time, VDD if start_high else 0.0)
    high = start_high
    for at in edges:
        ramp = np.clip((time - at) / EDGE + 0.5, 0.0, 1.0)
        level = np.where(time >= at - EDGE / 2, VDD * (1 - ramp) if high else VDD * ramp, level)
        high = not high
    return level


# ---------------------------------------------------------------- slave carry

PERIOD = 1 / slave_carry.FREQUENCY
CHANGE = slave_carry.HOLD_CYCLES * 4 * PERIOD
RUN = ((slave_carry.FILL_CYCLES + slave_carry.TOGGLES * slave_carry.HOLD_CYCLES) * 4 + slave_carry.TAIL) * PERIOD
PERIODS = int(round(RUN / PERIOD))


def carry_wave(strobe_edges, select_edges):
    time = np.arange(0.0, RUN, STEP)
    clock = sorted([k * PERIOD for k in range(1, PERIODS)] + [k * PERIOD + PERIOD / 2 for k in range(1, PERIODS)])
    return {"time": time, "v(clk_in)": logic_wave(time, clock), "v(dqs_out)": logic_wave(time, strobe_edges),
            "v(ssel0)": logic_wave(time, select_edges), "v(ssel1)": np.full_like(time, VDD),
            "v(sfine0)": np.zeros_like(time)}


def clean_strobe(delay=0.3):
    return sorted([k * PERIOD + delay * PERIOD for k in range(1, PERIODS)]
                  + [k * PERIOD + (delay + 0.5) * PERIOD for k in range(1, PERIODS)])


CARRIES = [k * CHANGE + 0.9 * PERIOD for k in range(1, int(round(RUN / CHANGE)))]
WINDOW = slave_carry.TOGGLES * CHANGE + slave_carry.TAIL * PERIOD


def test_a_clean_strobe_has_one_edge_a_period_and_no_runt():
    result = slave_carry.figures(carry_wave(clean_strobe(), CARRIES), VDD, PERIOD)
    assert result["edges_per_period_min"] == 1
    assert result["edges_per_period_max"] == 1
    assert result["runts"] == 0
    assert result["narrowest_pulse_ps"] == pytest.approx(0.5 * PERIOD * 1e12, rel=0.01)
    # select changes after the window opens
    assert result["carries"] == sum(at > RUN - WINDOW for at in CARRIES)


def test_a_glitch_is_a_second_edge_and_a_runt():
    # a pulse of 0.1T in the low phase, 0.05T after the strobe falls
    glitch = (PERIODS - 6) * PERIOD + 0.85 * PERIOD
    edges = sorted(clean_strobe() + [glitch, glitch + 0.1 * PERIOD])
    result = slave_carry.figures(carry_wave(edges, CARRIES), VDD, PERIOD)
    assert result["edges_per_period_max"] == 2
    assert result["edges_per_period_min"] == 1
    assert result["runts"] == 2
    assert result["narrowest_pulse_ps"] == pytest.approx(0.05 * PERIOD * 1e12, rel=0.05)


def test_a_swallowed_pulse_leaves_a_period_without_an_edge():
    edges = [at for at in clean_strobe() if not (PERIODS - 6) * PERIOD < at < (PERIODS - 5) * PERIOD]
    result = slave_carry.figures(carry_wave(edges, CARRIES), VDD, PERIOD)
    assert result["edges_per_period_min"] == 0
    assert result["edges_per_period_max"] == 1
    assert result["runts"] == 0


def test_a_run_without_carries_fails():
    with pytest.raises(BenchError):
        slave_carry.figures(carry_wave(clean_strobe(), []), VDD, PERIOD)


def test_a_dead_strobe_fails():
    with pytest.raises(BenchError):
        slave_carry.figures(carry_wave([], CARRIES), VDD, PERIOD)


def moved(edges, at, by):
    """The edge list with the edge nearest at moved by the given time."""
    index = int(np.argmin(np.abs(np.asarray(edges) - at)))
    return sorted(edges[:index] + [edges[index] + by] + edges[index + 1:])


LATE_RISE = (PERIODS - 7) * PERIOD + 0.3 * PERIOD
LATE_FALL = (PERIODS - 4) * PERIOD + 0.8 * PERIOD


def test_a_clean_strobe_shows_no_edge_shift():
    result = slave_carry.figures(carry_wave(clean_strobe(), CARRIES), VDD, PERIOD)
    assert result["edge_shift_ps"] == pytest.approx(0.0, abs=0.1)
    assert result["delay_rise_ps"] == pytest.approx(0.3 * PERIOD * 1e12, abs=0.5)
    assert result["delay_fall_ps"] == pytest.approx(0.3 * PERIOD * 1e12, abs=0.5)


def test_a_late_rising_edge_shows_on_the_rising_figure_only():
    result = slave_carry.figures(carry_wave(moved(clean_strobe(), LATE_RISE, 155e-12), CARRIES), VDD, PERIOD)
    assert result["edge_shift_rise_ps"] == pytest.approx(155.0, abs=1.0)
    assert result["edge_shift_fall_ps"] == pytest.approx(0.0, abs=0.1)
    assert result["edge_shift_ps"] == pytest.approx(155.0, abs=1.0)


def test_the_worse_edge_type_is_taken_in_either_order():
    rise_worse = moved(moved(clean_strobe(), LATE_RISE, 155e-12), LATE_FALL, -60e-12)
    fall_worse = moved(moved(clean_strobe(), LATE_RISE, 60e-12), LATE_FALL, -155e-12)
    first = slave_carry.figures(carry_wave(rise_worse, CARRIES), VDD, PERIOD)
    second = slave_carry.figures(carry_wave(fall_worse, CARRIES), VDD, PERIOD)
    assert first["edge_shift_fall_ps"] == pytest.approx(60.0, abs=1.0)
    assert second["edge_shift_rise_ps"] == pytest.approx(60.0, abs=1.0)
    assert first["edge_shift_ps"] == pytest.approx(155.0, abs=1.0)
    assert second["edge_shift_ps"] == pytest.approx(155.0, abs=1.0)


def test_a_glitch_is_a_large_edge_shift():
    glitch = (PERIODS - 6) * PERIOD + 0.85 * PERIOD
    edges = sorted(clean_strobe() + [glitch, glitch + 0.1 * PERIOD])
    result = slave_carry.figures(carry_wave(edges, CARRIES), VDD, PERIOD)
    assert result["edge_shift_rise_ps"] == pytest.approx(0.45 * PERIOD * 1e12, abs=1.0)
    assert result["edge_shift_fall_ps"] == pytest.approx(0.15 * PERIOD * 1e12, abs=1.0)


def test_edges_that_straddle_a_whole_period_keep_one_median():
    clock = np.arange(20) * PERIOD
    strobe = clock + PERIOD - 3e-12 + np.where(np.arange(20) % 2 == 0, 0.0, 6e-12)
    strobe[11] += 40e-12
    shift, delay = slave_carry.edge_shift(clock, strobe, PERIOD)
    assert shift == pytest.approx(40e-12, abs=4e-12)
    assert delay == pytest.approx(PERIOD - 3e-12, abs=7e-12) or delay == pytest.approx(3e-12, abs=1e-12)


def test_an_edge_shift_without_clock_or_strobe_fails():
    clock = np.arange(10) * PERIOD
    with pytest.raises(BenchError):
        slave_carry.edge_shift(np.array([]), clock + 1e-9, PERIOD)
    with pytest.raises(BenchError):
        slave_carry.edge_shift(clock, np.array([]), PERIOD)


def test_a_wave_without_the_input_clock_fails():
    wave = carry_wave(clean_strobe(), CARRIES)
    wave["v(clk_in)"] = wave["v(clk_in)"][:-1]
    with pytest.raises(measure.MeasureError):
        slave_carry.figures(wave, VDD, PERIOD)
    wave["v(clk_in)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError):
        slave_carry.figures(wave, VDD, PERIOD)


def fake_line(first, step):
    """A line stand-in whose D16 grows by step a band from first at band 0, with K of 12."""
    calls = []

    def line_delays(setting, band, frequency, duty, **options):
        calls.append(band)
        slowest = first * step ** band
        taps = np.linspace(slowest / 16, slowest, 16)
        return {"taps": taps, "paths": None, "delta": slowest / 16 / 12}

    return line_delays, calls


@pytest.mark.parametrize("first, step", [(2000e-12, 1.15), (1500e-12, 1.3), (3000e-12, 1.1), (900e-12, 1.2)])
def test_the_band_search_takes_the_band_nearest_one_period(monkeypatch, first, step):
    line_delays, calls = fake_line(first, step)
    monkeypatch.setattr(slave_carry, "line_delays", line_delays)
    band, tau, k_steps, probed = slave_carry.pick_band({})
    nearest = min(range(8), key=lambda one: abs(first * step ** one - PERIOD))
    assert band == nearest
    assert tau == pytest.approx(first * step ** band / 16)
    assert k_steps == pytest.approx(12.0)
    assert probed == sorted(set(calls)) and len(calls) == len(probed) <= 3


def test_code_bits_are_most_significant_first():
    assert registers.code_bits(4, 0) == [0, 0, 1, 1, 0, 0, 0, 0, 0]
    assert registers.code_bits(3, 12) == [0, 0, 1, 0, 0, 1, 1, 0, 0]
    assert mismatch.code_nodes(4, 0)[5:] == ["vdd", "vdd", "0", "0"]
    with pytest.raises(ValueError):
        registers.code_bits(3, 32)


# ---------------------------------------------------------------- register

LOGIC = 4 / register.FREQUENCY + 1 / (register.FREQUENCY * register.CYCLES)


def register_wave(loads, flips=None, late=None):
    """clk_logic rising at LOGIC / 2 + k LOGIC, gated loads at the given times, and q taking
    the word of the cycle (0, 511, 0, ...) at each load; late bits 3 to 0 lag by late."""
    cycles = 12
    time = np.arange(0.0, (cycles + 1) * LOGIC, STEP)
    logic_edges = sorted([LOGIC / 2 + k * LOGIC for k in range(cycles)] + [k * LOGIC for k in range(1, cycles + 1)])
    gclk = sorted(loads + [at + 0.3e-9 for at in loads])
    wave = {"time": time, "v(clk_logic)": logic_wave(time, logic_edges), "v(xregister.gclk)": logic_wave(time, gclk)}
    flips = [at + 50e-12 for at in loads] if flips is None else flips
    for bit in range(8, -1, -1):
        edges = flips if late is None or bit > 3 else [at + late for at in flips]
        wave[f"v(q{bit})"] = logic_wave(time, edges)
    return wave


LOADS = [LOGIC / 2 + k * LOGIC + 2.5e-9 for k in range(12)]


def test_one_clean_load_every_cycle():
    result = register.figures(register_wave(LOADS), VDD, LOGIC)
    assert result["loads_per_cycle_min"] == 1
    assert result["loads_per_cycle_max"] == 1
    assert result["mixed_loads"] == 0
    assert result["load_delay_min_ns"] == pytest.approx(2.5, abs=0.02)
    assert result["load_delay_max_ns"] == pytest.approx(2.5, abs=0.02)


def test_a_double_load_and_a_missed_cycle_are_counted():
    loads = LOADS[:5] + [LOADS[5], LOADS[5] + 1e-9] + LOADS[7:]
    result = register.figures(register_wave(loads, flips=LOADS[:5] + [LOADS[5], LOADS[5] + 1e-9] + LOADS[7:]),
                              VDD, LOGIC)
    assert result["loads_per_cycle_max"] == 2
    assert result["loads_per_cycle_min"] == 0


def test_an_output_that_strays_between_loads_is_measured():
    wave = register_wave(LOADS)
    assert register.figures(wave, VDD, LOGIC)["stray_mv"] == pytest.approx(0.0, abs=1e-9)
    # q3 pulled 150 mV off its rail mid-way between loads 4 and 5
    middle = (wave["time"] > LOADS[4] + 3e-9) & (wave["time"] < LOADS[4] + 3.5e-9)
    level = wave["v(q3)"][middle][0]
    wave["v(q3)"] = np.where(middle, level + (0.15 if level < VDD / 2 else -0.15), wave["v(q3)"])
    assert register.figures(wave, VDD, LOGIC)["stray_mv"] == pytest.approx(150.0)
    assert register.figures(wave, VDD, LOGIC)["mixed_loads"] == 0


def test_a_load_that_catches_the_late_bits_in_transit_is_mixed():
    result = register.figures(register_wave(LOADS, late=1.0e-9), VDD, LOGIC)
    assert result["mixed_loads"] == len(LOADS)


def test_a_register_that_never_loads_fails():
    with pytest.raises(BenchError):
        register.figures(register_wave([]), VDD, LOGIC)


def test_a_garbled_register_wave_fails():
    wave = register_wave(LOADS)
    wave["v(q0)"] = wave["v(q0)"][:-1]
    with pytest.raises(measure.MeasureError):
        register.figures(wave, VDD, LOGIC)
