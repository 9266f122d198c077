# ------------------------------------------------------------------
# test_crossing.py    Known-answer tests of the crossing bench's parts
# ------------------------------------------------------------------

import numpy as np
import pytest

from benches import crossing
from benches.spicebench import BenchError

MODELS = "/kit/models"

HEADER = "\n".join([f".lib {MODELS}/cornerMOSlv.lib mos_ss", f".lib {MODELS}/cornerMOShv.lib mos_ss",
                    f".lib {MODELS}/cornerRES.lib res_wcs", f".lib {MODELS}/cornerCAP.lib cap_wcs",
                    f".lib {MODELS}/cornerHBT.lib hbt_wcs", f".lib {MODELS}/cornerDIO.lib dio_ss",
                    ".option seed=1 ", ".temp 125", ".param vdd=1.14"]) + "\n"


def band(tau, offset, delta):
    paths = offset + tau * np.arange(1, 17)
    return {"rise": paths, "fall": paths, "step": (delta, delta), "tau": tau, "tau_fall": tau}


# ---------------------------------------------------------------- header

def test_header_takes_the_crossing_and_keeps_the_transistors():
    text = crossing.crossing_header(HEADER, "bcs", -40, 1.14)
    assert f".lib {MODELS}/cornerRES.lib res_bcs" in text
    assert f".lib {MODELS}/cornerCAP.lib cap_bcs" in text
    assert f".lib {MODELS}/cornerHBT.lib hbt_bcs" in text
    assert ".temp -40\n" in text and ".param vdd=1.14\n" in text
    assert f".lib {MODELS}/cornerMOSlv.lib mos_ss" in text and f".lib {MODELS}/cornerDIO.lib dio_ss" in text
    assert "wcs" not in text and ".temp 125" not in text


def test_header_without_a_passive_section_fails():
    with pytest.raises(BenchError):
        crossing.crossing_header(HEADER.replace("cornerCAP", "nokit"), "bcs", -40, 1.14)


def test_transistor_corner_is_read_from_the_header():
    assert crossing.transistor_corner(HEADER) == "ss"
    assert crossing.transistor_corner(HEADER.replace("mos_ss", "mos_ff")) == "ff"
    with pytest.raises(BenchError):
        crossing.transistor_corner(HEADER.replace("mos_ss", "mos_nokit"))


# ---------------------------------------------------------------- bands

def test_a_band_serves_the_range_when_its_lock_range_meets_it():
    # D16 of 4000 ps locks 375 (D16/1.5 and D10 below) to 250 MHz
    assert crossing.serving(band(240e-12, 160e-12, 20e-12))
    # D16 of 1300 ps locks 1154 to 769 MHz, all above 533 MHz
    assert not crossing.serving(band(75e-12, 100e-12, 6e-12))


def test_span_figures_take_the_worst_serving_band():
    states = {0: band(75e-12, 100e-12, 75e-12 / 20),        # 769 MHz and up: not counted
              3: band(150e-12, 100e-12, 150e-12 / 14),
              5: band(240e-12, 160e-12, 240e-12 / 9)}
    figures = crossing.span_figures(states)
    assert figures["k_max"] == pytest.approx(14)
    assert figures["k_min"] == pytest.approx(9)
    assert figures["fine_span_steps"] == pytest.approx(31 / 14)
    assert (figures["bands_low"], figures["bands_high"]) == (3, 5)


def test_span_figures_fail_with_no_serving_band():
    with pytest.raises(BenchError):
        crossing.span_figures({0: band(75e-12, 100e-12, 5e-12)})
