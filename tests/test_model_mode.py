# ------------------------------------------------------------------
# test_model_mode.py    Mode change of the bias in the model's table
# ------------------------------------------------------------------

import numpy as np
import pytest

from benches import model_blocks, model_loop
from benches.measure import MeasureError


def mode_wave(tau_n=30e-9, tau_p=45e-9, moved=True):
    """vn rising and vp falling after MODE_AT, each first order."""
    time = np.linspace(0, model_blocks.MODE_AT + model_blocks.MODE_HOLD, 8001)
    after = np.clip(time - model_blocks.MODE_AT, 0, None)
    step = 0.02 if moved else 0.0
    return {"time": time,
            "v(vn)": 0.64 + step * (1 - np.exp(-after / tau_n)),
            "v(vp)": 0.38 - step * (1 - np.exp(-after / tau_p))}


def test_mode_constant_takes_the_slower_line():
    assert model_blocks.mode_constant(mode_wave()) == pytest.approx(45e-9, rel=0.02)
    assert model_blocks.mode_constant(mode_wave(45e-9, 30e-9)) == pytest.approx(45e-9, rel=0.02)


def test_mode_constant_unsettled_or_flat_fails():
    with pytest.raises(MeasureError):
        model_blocks.mode_constant(mode_wave(tau_p=200e-9))
    with pytest.raises(MeasureError):
        model_blocks.mode_constant(mode_wave(moved=False))
    garbled = mode_wave()
    del garbled["v(vp)"]
    with pytest.raises(KeyError):
        model_blocks.mode_constant(garbled)


def blocks(mode_step=None):
    state = {"rise": np.arange(1, 17) * 100e-12, "fall": np.arange(1, 17) * 110e-12,
             "step": (7e-12, 8e-12), "tau": 100e-12}
    found = {"lines": {(3, 1): state, (3, 0): dict(state, tau=95e-12)},
             "steps": {band: band * 1e-9 for band in range(1, 8)}, "offset": 0.0}
    if mode_step is not None:
        found["mode_step"] = mode_step
    return found


def constants(table):
    return [float(row.split()[-1]) for row in table.splitlines()[1:]]


def test_table_gives_band_0_fallback_the_mode_change():
    with_mode = constants(model_loop.table_text(blocks(40e-9)))
    without = constants(model_loop.table_text(blocks()))
    assert with_mode[0] == pytest.approx(40.0)
    assert without[0] == pytest.approx(1.0)
    # every other state keeps its band step, fallback and compensated alike
    assert with_mode[1:] == without[1:]
    assert with_mode[1:8] == pytest.approx([1, 2, 3, 4, 5, 6, 7])
    assert with_mode[8:] == pytest.approx([1, 1, 2, 3, 4, 5, 6, 7])
