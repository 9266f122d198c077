# ------------------------------------------------------------------
# test_bench_parts.py    Shared deck parts and bench entry
# ------------------------------------------------------------------

import resource

import pytest

from benches import measure, spicebench
from benches.spicebench import BenchError

VDD = 1.2

PRINT_ALL = """vdd = 1.200000e+00
vn = 4.369067e-01
vp = 6.306949e-01
xbias.pg = 7.063834e-01
xbias.xq1.t = 1.727351e-02
vdd#branch = -2.1e-04
"""


# ---------------------------------------------------------------- deck parts

def test_bias_block_ties_each_band_bit_and_the_mode():
    rows = spicebench.bias_block(VDD, 5, mode=0).splitlines()
    assert rows[:3] == ["vband0 band0 0 1.2", "vband1 band1 0 0.0", "vband2 band2 0 1.2"]
    assert rows[3] == "vmode mode 0 0.0"
    assert rows[4] == "xbias band0 band1 band2 mode vn vp vdd 0 bias"
    assert spicebench.bias_block(VDD, 6).splitlines()[:4] == [
        "vband0 band0 0 0.0", "vband1 band1 0 1.2", "vband2 band2 0 1.2", "vmode mode 0 1.2"]


def test_fine_stage_takes_the_least_significant_bit_first():
    line = spicebench.fine_stage("fine", "o0 o1 o2 o3", "out", fine=1)
    assert line == "xfine o0 o1 o2 o3 0 0 vdd 0 0 0 0 vn vp out vdd 0 fine_stage"
    assert spicebench.fine_stage("f", "r0 0 0 0", "ref", fine=31).split()[7:12] == ["vdd"] * 5
    assert spicebench.fine_stage("f", "r0 0 0 0", "ref").split()[5:12] == ["0"] * 7


def test_strobe_loads_are_two_buffers_on_the_node():
    rows = spicebench.strobe_loads("zero", "zero").splitlines()
    assert rows == ["xload_zero1 zero nzero1 vdd 0 strobe_buffer", "xload_zero2 zero nzero2 vdd 0 strobe_buffer"]


def test_transient_writes_the_vectors_after_the_run():
    rows = spicebench.transient(1e-12, 8e-9, 20e-12, "out.txt", ["v(a)", "i(vb)"], ["option temp=125"]).splitlines()
    assert rows == [".control", "option temp=125", "tran 1e-12 8e-09 0 2e-11", "set wr_singlescale",
                    "set wr_vecnames", "wrdata out.txt v(a) i(vb)", ".endc", ".end"]


# ---------------------------------------------------------------- bias operating point

def test_operating_point_keeps_the_bias_nodes_only():
    nodes = spicebench.operating_point_nodes(PRINT_ALL)
    assert nodes == {"vn": pytest.approx(0.4369067), "vp": pytest.approx(0.6306949),
                     "xbias.pg": pytest.approx(0.7063834), "xbias.xq1.t": pytest.approx(0.01727351)}


def test_presets_are_sorted_lines_of_one_card():
    lines = spicebench.presets({"vp": 0.63069486802, "vn": 0.43690667748}, ".nodeset").splitlines()
    assert lines == [".nodeset v(vn)=0.436907", ".nodeset v(vp)=0.630695"]


def fake_run(text):
    def run(folder, deck_name, deck):
        assert "xbias band0 band1 band2 mode vn vp vdd 0 bias" in deck
        if text is not None:
            (folder / deck_name.replace(".sp", ".txt")).write_text(text)
    return run


@pytest.mark.parametrize("text", [None, "vn = 0.43\n", "vn = 0.43\nvp = garbled\n"])
def test_a_missing_or_garbled_operating_point_fails(tmp_path, monkeypatch, text):
    monkeypatch.setattr(spicebench, "run_ngspice", fake_run(text))
    setting = {"dir": tmp_path, "header": "h", "netlist": "n", "vdd": VDD}
    with pytest.raises(BenchError):
        spicebench.bias_operating_point(setting, 3)


def test_operating_point_at_a_temperature_is_run_there(tmp_path, monkeypatch):
    decks = {}

    def run(folder, deck_name, deck):
        decks[deck_name] = deck
        (folder / deck_name.replace(".sp", ".txt")).write_text(PRINT_ALL)

    monkeypatch.setattr(spicebench, "run_ngspice", run)
    setting = {"dir": tmp_path, "header": "h", "netlist": "n", "vdd": VDD}
    spicebench.bias_operating_point(setting, 2, mode=0, temperature=-40.0, prefix="drift_")
    assert list(decks) == ["drift_bias_band2_fallback_-40c.sp"]
    deck = decks["drift_bias_band2_fallback_-40c.sp"]
    assert "option temp=-40.0" in deck.split(".control")[1]
    assert "vmode mode 0 0.0" in deck


# ---------------------------------------------------------------- bench entry

def test_bench_main_prints_the_figures_the_work_count_and_the_cpu_time(capsys):
    assert spicebench.bench_main("demo", lambda: {"band": 3, "drift_pct": 1.8042}) == 0
    rows = capsys.readouterr().out.splitlines()
    assert rows[:3] == ["band = 3", "drift_pct = 1.804", f"tran_iterations = {spicebench.tran_iterations()}"]
    assert rows[3].startswith("cpu_s = ")


@pytest.mark.parametrize("error", [BenchError("no edge"), measure.MeasureError("garbled")])
def test_bench_main_fails_with_the_reason(capsys, error):
    def body():
        raise error

    assert spicebench.bench_main("demo", body) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert str(error) in captured.err


def test_bench_main_counts_its_own_cpu_time(capsys):
    def busy():
        started = resource.getrusage(resource.RUSAGE_SELF)
        total = 0
        while resource.getrusage(resource.RUSAGE_SELF).ru_utime - started.ru_utime < 0.2:
            total += 1
        return {"count": 1}

    spicebench.bench_main("demo", busy)
    cpu = float(capsys.readouterr().out.splitlines()[-1].split("=")[1])
    assert 0.15 < cpu < 5


# ---------------------------------------------------------------- bias screen and drift

def test_screen_sources_walk_the_states():
    from benches import bias
    rows = bias.screen_sources(VDD).splitlines()
    assert [row.split()[0] for row in rows] == ["vband0", "vband1", "vband2", "vmode"]
    # band 2 is set for bands 4 to 7 and again for the jump back to 7
    band2 = rows[2].split("pwl(")[1].rstrip(")").split()
    assert band2[:2] == ["0", "0.0"]
    assert float(band2[2]) == pytest.approx(bias.STEP_AT + 3 * bias.SCREEN_HOLD)
    assert float(band2[5]) == 1.2
    mode = rows[3].split("pwl(")[1].rstrip(")").split()
    assert mode[:2] == ["0", "1.2"]
    assert float(mode[2]) == pytest.approx(bias.STEP_AT + 8 * bias.SCREEN_HOLD)
    assert float(mode[5]) == 0.0
    assert float(mode[6]) == pytest.approx(bias.STEP_AT + 8 * bias.SCREEN_HOLD + bias.MODE_HOLD)
    assert bias.screen_changes()[-1][3] == pytest.approx(bias.STEP_AT + 9 * bias.SCREEN_HOLD + 4 * bias.MODE_HOLD)


@pytest.mark.parametrize("slow", [(2, 3), (6, 7)])
def test_slowest_adjacent_step_in_either_place(slow):
    from benches import bias
    took = {((band, 1), (band + 1, 1)): 20e-9 for band in range(7)}
    took[(slow[0], 1), (slow[1], 1)] = 31e-9
    took[(7, 1), (0, 1)] = 60e-9
    took[(0, 1), (0, 0)] = 70e-9
    assert bias.slowest_adjacent(took) == slow


def fake_drift(monkeypatch, delays):
    from benches import drift
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setattr(drift, "environment", lambda bench: {"vdd": VDD})
    monkeypatch.setattr(drift, "line_delay", lambda setting, band, mode, temperature: delays(band, mode, temperature))
    return drift.main()


def test_drift_of_each_edge_beside_their_mean(monkeypatch):
    def delays(band, mode, temperature):
        base = 8 * (120e-12 + 20e-12 * band)
        slope = 0.04 * (temperature - 25) / 165
        return base * (1 + slope), base * (1 - slope)

    figures = fake_drift(monkeypatch, delays)
    assert figures["band"] == 2
    assert figures["drift_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["drift_rise_pct"] == pytest.approx(4.0)
    assert figures["drift_fall_pct"] == pytest.approx(4.0)
    assert figures["tau_compensated_25c_ps"] == pytest.approx(160.0)


def test_drift_is_read_against_25_c(monkeypatch):
    def delays(band, mode, temperature):
        base = 8 * (120e-12 + 20e-12 * band) * (1.05 if mode == 0 and temperature == 125 else 1.0)
        return base, base

    figures = fake_drift(monkeypatch, delays)
    assert figures["drift_pct"] == pytest.approx(0.0)
    assert figures["drift_fallback_pct"] == pytest.approx(5.0)
    assert figures["drift_fallback_fall_pct"] == pytest.approx(5.0)


# ---------------------------------------------------------------- work count

def test_every_tran_of_the_control_block_is_followed_by_its_count():
    deck = "title\nv1 a 0 1\n.control\n  tran 1p 1n\n  meas tran t when v(a)=0.5\n.endc\n.end"
    text, runs = spicebench.counted(deck)
    assert runs == 1
    assert text.split("\n")[3:6] == ["  tran 1p 1n", "  rusage traniter", "  meas tran t when v(a)=0.5"]


def test_a_deck_without_a_transient_counts_none():
    text, runs = spicebench.counted("title\n.control\nop\n.endc\n.end")
    assert runs == 0 and "rusage" not in text


def test_cumulative_counts_add_up_and_a_reset_starts_afresh():
    lines = ["Transient iterations = 100", "x", "Transient iterations = 250", "Transient iterations = 40"]
    assert spicebench.iterations(lines) == 290
    assert spicebench.iterations(["No. of Data Rows : 5"]) == 0
