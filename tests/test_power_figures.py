# ------------------------------------------------------------------
# test_power_figures.py    Known-answer tests of the power figures
# ------------------------------------------------------------------

import numpy as np
import pytest

from benches import measure, power, power_split, ripple_paths
from benches.spicebench import BenchError

VDD = 1.2


def test_wake_fraction_at_the_longest_interval():
    assert power.wake_fraction(15, 3) == pytest.approx(5 / 32768)
    assert power.wake_fraction(15, 1) == pytest.approx(5 / 32768)
    assert power.wake_fraction(4, 6) == pytest.approx(8 / 16)


def test_wake_fraction_needs_a_gated_interval():
    with pytest.raises(ValueError):
        power.wake_fraction(2)


def test_mean_power_of_a_known_current():
    time = np.linspace(0, 20e-9, 2001)
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 400e6 * time)
    assert power.mean_power(time, current, VDD, 5e-9, 15e-9) == pytest.approx(1.2e-3, rel=1e-4)


def test_mean_power_window_must_lie_inside_the_run():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        power.mean_power(time, np.ones_like(time), VDD, 5e-9, 15e-9)


def wave(groups, currents, strobe_edges=6):
    time = np.linspace(0, power.SETTLE + power.WINDOW, 4001)
    result = {"time": time}
    for group, current in zip(groups, currents):
        result[f"v(vdd_{group}_compensated)"] = np.full_like(time, VDD - current * power.METER_OHMS)
    result["i(vdd)"] = np.full_like(time, -sum(currents))
    period = 2.5e-9
    result["v(dqs_out_compensated)"] = VDD * ((time % period) > period / 2) * (time < strobe_edges * period)
    return result


def test_asleep_power_leaves_the_master_out_but_for_its_wake_share():
    groups = ["bias", "master", "slave"]
    result = power.figures(wave(groups, [0.1e-3, 0.4e-3, 0.5e-3]), VDD, groups,
                           {"compensated": 0.12e-3, "fallback": 0.15e-3})
    share = power.wake_fraction()
    assert result["running_mw"] == pytest.approx(1.2)
    assert result["gated_mw"] == pytest.approx(0.72)
    assert result["asleep_mw"] == pytest.approx(0.72 + share * 0.48)
    assert result["fallback_mw"] == pytest.approx(1.2 + 0.03)
    assert result["master_mw"] == pytest.approx(0.48)


def test_a_strobe_that_stops_fails():
    groups = ["bias", "master"]
    with pytest.raises(BenchError):
        power.figures(wave(groups, [0.1e-3, 0.4e-3], strobe_edges=2), VDD, groups,
                      {"compensated": 0.1e-3, "fallback": 0.1e-3})


TOP = """.subckt segtap_analog clk_in dqs_out master_on vdd vss
xreceiver clk_in rclk vdd vss receiver
xgate_master master_in rclk master_on vdd vss sg13g2_lgcp_1
xgate_ref ref_in rclk vdd vdd vss sg13g2_lgcp_1
xslave_register clk d q vdd vss code_register
xclk_buffer ref clk_out vdd vss strobe_buffer
.ends segtap_analog
"""


def test_split_moves_each_supply_pin_to_its_group():
    text, ports, groups = power_split.split(TOP)
    assert groups == ["receiver", "replica", "master", "buffers", "registers"]
    assert "xgate_master  master_in rclk master_on vdd_master vss" in text
    assert "xslave_register  clk d q vdd_registers vss" in text
    assert ports[-1] == "vss" and "vdd" not in ports


def test_split_needs_the_supply_port():
    with pytest.raises(ripple_paths.PathError):
        power_split.split(TOP.replace(" vdd vss\n", " vcc vss\n", 1))
