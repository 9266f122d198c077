# ------------------------------------------------------------------
# registers.py    Register writes that the benches give the logic
# ------------------------------------------------------------------

ADDRESS = {"ctrl": 0, "interval": 1, "override": 2, "mcode": 3,
           "scode": 4, "codes": 5, "slave": 6, "status": 7}

OVERRIDE_FORCE  = 1 << 0
OVERRIDE_PRESET = 1 << 1


def mcode(band, coarse, fine):
    """MCODE word: band, tap C (1 to 16) and fine code."""
    if not (0 <= band <= 7 and 1 <= coarse <= 16 and 0 <= fine <= 31):
        raise ValueError(f"no such code: band {band}, tap {coarse}, fine {fine}")
    return band << 9 | (coarse - 1) << 5 | fine


def k_from_slave(word):
    """K in steps from the SLAVE register."""
    return (word >> 10) / 4


def preset_writes(preset):
    """Writes, as (address, word), that load MCODE, force it, then start preset-and-track.

    Forcing first moves the band to the preset's before preset-and-track starts, so the logic
    sees no band step and adds no bias wait.
    """
    word = mcode(preset["band"], preset["coarse"], preset["fine"])
    return [(ADDRESS["mcode"], word),
            (ADDRESS["override"], OVERRIDE_FORCE),
            (ADDRESS["override"], OVERRIDE_PRESET)]
