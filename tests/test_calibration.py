# ------------------------------------------------------------------
# test_calibration.py    Known-answer tests of the calibration bench's parts
# ------------------------------------------------------------------

import numpy as np
import pytest

from benches import calibration, loop, registers
from benches.spicebench import BenchError


def test_preset_writes_carry_no_k():
    writes = calibration.preset_writes(calibration.CASES["cold_300"])
    assert writes[0] == (registers.ADDRESS["mcode"], registers.mcode(4, 15, 11))
    assert [word for _, word in writes[1:]] == [registers.OVERRIDE_FORCE, registers.OVERRIDE_PRESET]
    assert not any(word & registers.OVERRIDE_CARRY_K for _, word in writes[1:])


def test_read_switched_takes_address_bit_0_from_the_late_clock():
    deck = ("x\nalogic [d_reset d_logic_clock d_logic_early d_we d_addr2 d_addr1 d_addr0 d_wdata15] [p_a] logic\n"
            ".control\n")
    switched = calibration.read_switched(deck)
    assert "alogic [d_reset d_logic_clock d_logic_early d_we d_addr2 d_addr1 d_read0 d_wdata15]" in switched
    assert "aread [d_read_armed d_read_table] d_read0 gate_or" in switched
    assert f"rise_delay={calibration.READ_LATE}" in switched
    with pytest.raises(BenchError):
        calibration.read_switched("x\n.control\n")


def test_status_read_falls_inside_the_high_half_at_533_mhz():
    half = 0.5 / 533e6 * 4
    shown_from = calibration.READ_LATE + calibration.OUTPUT_DELAY
    shown_to = half + calibration.READ_LATE + loop.COSIM_DELAY + loop.LOGIC_DELAY
    assert shown_from < calibration.STATUS_READ < shown_to


def cycle(edge, state, fine, lock=0):
    return {"edge": edge, "state": state, "early_q": 0, "lock": lock, "tap": 15, "fine": fine, "pd_early": 0}


def test_figures_of_a_calibration_that_never_completes():
    cycles = [cycle(index * 13e-9, 5, fine) for index, fine in enumerate([11, 12, 13, 14, 13, 12, 13, 14])]
    figures = calibration.case_figures(cycles, 0.0, 13.5)
    assert figures == {"calibrated": 0, "cal_fail": 0, "locked": 0, "k_logic": 13.5, "cal_first_fines": 4,
                       "cal_first_cycles": 8, "runs_of_two": 2}


def test_runs_of_two_count_only_after_a_reversal_in_one_state():
    walk = [cycle(0, 5, fine) for fine in (8, 9, 10, 11, 10, 11)]
    assert calibration.runs_of_two(walk) == 0
    second = [cycle(0, 6, fine) for fine in (27, 26, 27, 28)]
    assert calibration.runs_of_two(walk + second) == 1


def test_figures_of_a_lock():
    cycles = [cycle(0.0, 5, 12), cycle(13e-9, 6, 27), cycle(26e-9, 7, 27), cycle(39e-9, 8, 27, 1),
              cycle(52e-9, 8, 28, 1)]
    figures = calibration.case_figures(cycles, 0.0, 14.5)
    assert figures["calibrated"] == 1 and figures["locked"] == 1
    assert figures["lock_ns"] == pytest.approx(39.0)


def test_shunted_adds_the_shunts_once():
    deck = "x\n.option reltol=3e-3 abstol=1e-10 vntol=1e-4 klu\n.control\n"
    assert ".option reltol=3e-3 abstol=1e-10 vntol=1e-4 klu rshunt=1e12\n" in calibration.shunted(deck)
    with pytest.raises(BenchError):
        calibration.shunted("x\n.control\n")


def test_unknown_case_fails(capsys):
    assert calibration.run("no_such_case") == 1
    assert "no case no_such_case" in capsys.readouterr().err


def test_record_names_each_cycle_and_edge():
    case = calibration.CASES["cold_300"]
    lines = calibration.record_lines("cold_300", case, [cycle(33.67e-9, 5, 11)],
                                     [{"edge": 31.4e-9, "error": -30.4e-12, "tap": 15, "fine": 11}])
    assert any(line.startswith("cycle     33.67 CAL_FIRST") for line in lines)
    assert any(line.startswith("fb    31.400  -30.40 15 11") for line in lines)
    assert np.isfinite(float(lines[-1].split()[2]))


def test_search_preset_takes_the_first_band_past_a_period(monkeypatch):
    taus = [150e-12 * 1.2 ** band for band in range(8)]
    asked = []

    def band_state(setting, band, solver):
        asked.append(band)
        paths = np.arange(1, 17) * taus[band] + 20e-12
        return {"rise": paths, "step": (taus[band] / 13.0, taus[band] / 13.0), "tau": taus[band]}

    monkeypatch.setattr(calibration.crossing, "band_state", band_state)
    preset, state = calibration.search_preset({}, 300e6, {"gmin": False})
    period = 1 / 300e6
    band = next(band for band in range(8) if 16 * taus[band] + 20e-12 > period)
    coarse = max(tap for tap in range(9, 17) if tap * taus[band] + 20e-12 <= period)
    lock = (period - coarse * taus[band] - 20e-12) / (taus[band] / 13.0)
    assert preset == {"band": band, "coarse": coarse, "fine": int(np.floor(lock)) - 2}
    assert len(set(asked)) <= 4


def fb_edge(time, fine):
    return {"edge": time, "error": 0.0, "tap": 15, "fine": fine}


def test_register_lags_find_a_code_change_that_never_reached_the_register():
    period, cycle_time = 3.33e-9, 13.33e-9
    cycles = [cycle(index * cycle_time, 5, fine) for index, fine in enumerate([12, 13, 13, 12])]

    def edges(codes):
        # the register loads each cycle's code 2.3 periods after its logic edge
        out = []
        for index in range(int(4 * cycle_time / period)):
            time = index * period + 0.2e-9
            loaded = [fine for number, fine in enumerate(codes) if number * cycle_time + 2.3 * period < time]
            out.append(fb_edge(time, loaded[-1] if loaded else 11))
        return out

    assert calibration.register_lags(cycles, edges([12, 13, 13, 12])) == []
    lags = calibration.register_lags(cycles, edges([12, 12, 13, 12]))
    assert [(lag[0], lag[2], lag[4]) for lag in lags] == [(cycle_time, 13, 12)]
