# ------------------------------------------------------------------
# test_model_measure.py    Event and settling measurements of the model
# ------------------------------------------------------------------

import numpy as np
import pytest

from benches import model_measure
from benches.measure import MeasureError

VCD = """$date today $end
$timescale 1 ps $end
$var wire 1 ! ref $end
$var wire 1 " lock $end
$var wire 1 # b1 $end
$var wire 1 $ b0 $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
$end
#1000
1!
1$
#2000
0!
1#
0$
#3000
1!
1"
#4000
x"
"""


@pytest.fixture
def vcd(tmp_path):
    path = tmp_path / "run.vcd"
    path.write_text(VCD)
    return path


# ---------------------------------------------------------------- event files

def test_vcd_changes_in_seconds(vcd):
    changes = model_measure.read_vcd(vcd, ["ref", "lock"])
    times, levels = changes["ref"]
    assert times == pytest.approx([0, 1e-9, 2e-9, 3e-9])
    assert list(levels) == [0, 1, 0, 1]
    assert list(changes["lock"][1]) == [0, 1, -1]
    assert model_measure.rising(changes["ref"]) == pytest.approx([1e-9, 3e-9])


def test_vcd_bus_most_significant_first(vcd):
    changes = model_measure.read_vcd(vcd, ["b1", "b0"])
    times, values = model_measure.bus(changes, ["b1", "b0"])
    assert times == pytest.approx([0, 1e-9, 2e-9])
    assert list(values) == [0, 1, 2]


def test_vcd_level_at(vcd):
    changes = model_measure.read_vcd(vcd, ["lock"])
    assert model_measure.level_at(changes["lock"], 3.5e-9) == 1
    assert model_measure.level_at(changes["lock"], 2.5e-9) == 0
    assert model_measure.level_at(changes["lock"], 5e-9) == -1


def test_vcd_missing_node_fails(vcd):
    with pytest.raises(MeasureError):
        model_measure.read_vcd(vcd, ["fb"])


def test_vcd_garbled_fails(tmp_path):
    path = tmp_path / "bad.vcd"
    path.write_text(VCD.replace("$timescale 1 ps $end", ""))
    with pytest.raises(MeasureError):
        model_measure.read_vcd(path, ["ref"])
    path.write_text(VCD.replace("#2000", "#2k00"))
    with pytest.raises(MeasureError):
        model_measure.read_vcd(path, ["ref"])
    with pytest.raises(MeasureError):
        model_measure.read_vcd(tmp_path / "none.vcd", ["ref"])


# ---------------------------------------------------------------- settling

def test_phase_errors_signed():
    ref = np.arange(10) * 2.5e-9
    fb = ref[1:] + np.array([30, -20, 0, 10, -10, 0, 0, 0, 0]) * 1e-12
    error = model_measure.phase_errors(ref, fb)
    assert error[:3] == pytest.approx([30e-12, -20e-12, 0])


def test_settle_time_known_answer():
    period, delta = 2.5e-9, 10e-12
    ref = np.arange(100) * period
    offsets = np.concatenate([np.linspace(100e-12, 30e-12, 8), np.full(30, 10e-12), [-10e-12] * 20])
    fb = ref[1:offsets.size + 1] + offsets
    settle = model_measure.settle_time(ref, fb, 0.0, 2 * delta)
    assert settle == pytest.approx(fb[8])
    # a later start counts from itself
    assert model_measure.settle_time(ref, fb, 1e-9, 2 * delta) == pytest.approx(fb[8] - 1e-9)


def test_settle_time_needs_edges_after():
    period = 2.5e-9
    ref = np.arange(40) * period
    fb = ref[1:31] + np.concatenate([np.full(27, 50e-12), np.zeros(3)])
    assert model_measure.settle_time(ref, fb, 0.0, 20e-12) is None
    assert model_measure.settle_time(ref, fb, 0.0, 20e-12, following=3) == pytest.approx(fb[27])


def test_settle_time_bad_input():
    with pytest.raises(MeasureError):
        model_measure.settle_time(np.arange(10.0), np.arange(10.0), 0.0, 0.0)
    with pytest.raises(MeasureError):
        model_measure.settle_time(np.arange(10.0), np.arange(3.0), 0.0, 1.0)


# ---------------------------------------------------------------- runs

def test_longest_run():
    assert model_measure.longest_run([0, 1, 2, 3, 2, 2, 1, 0, -1, -2, -1]) == 5
    assert model_measure.longest_run([5, 4, 5, 4]) == 1
    assert model_measure.longest_run([3, 3, 3]) == 0


# ---------------------------------------------------------------- edge log

def test_edge_log(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("r 1.000000\nf 1.250000\ns 1.600000\nr 3.500000\nf 3.740000\n")
    edges = model_measure.read_edges(path)
    assert edges["ref"] == pytest.approx([1e-9, 3.5e-9])
    assert edges["fb"] == pytest.approx([1.25e-9, 3.74e-9])
    assert edges["strobe"] == pytest.approx([1.6e-9])


def test_edge_log_garbled_fails(tmp_path):
    path = tmp_path / "edges.txt"
    for text in ("r 1.0\nx 2.0\n", "r one\n", "f 1.0\n", "r 2.0\nr 1.0\n"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            model_measure.read_edges(path)
    with pytest.raises(MeasureError):
        model_measure.read_edges(tmp_path / "none.txt")
