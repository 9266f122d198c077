# ------------------------------------------------------------------
# registers.py    Register writes that the benches give the logic
# ------------------------------------------------------------------

ADDRESS = {"ctrl": 0, "interval": 1, "override": 2, "mcode": 3,
           "scode": 4, "codes": 5, "slave": 6, "status": 7}

OVERRIDE_FORCE   = 1 << 0
OVERRIDE_PRESET  = 1 << 1
OVERRIDE_CARRY_K = 1 << 2
OVERRIDE_K_SHIFT = 3


def mcode(band, coarse, fine):
    """MCODE word: band, tap C (1 to 16) and fine code."""
    if not (0 <= band <= 7 and 1 <= coarse <= 16 and 0 <= fine <= 31):
        raise ValueError(f"no such code: band {band}, tap {coarse}, fine {fine}")
    return band << 9 | (coarse - 1) << 5 | fine


def code_bits(coarse, fine):
    """Code bits 8 to 0 (select, then fine) of a tap C (1 to 16) and fine code."""
    word = mcode(0, coarse, fine)
    return [word >> bit & 1 for bit in range(8, -1, -1)]


def k_from_slave(word):
    """K in steps from the SLAVE register."""
    return (word >> 10) / 4


def preset_writes(preset):
    """Writes, as (address, word), that load MCODE, force it with K, then start
    preset-and-track with K.

    Forcing first moves the band to the preset's, so the preset itself sees no band step and
    adds no bias wait; K in quarter steps goes with both.
    """
    word = mcode(preset["band"], preset["coarse"], preset["fine"])
    if not 40 <= preset["k_quarter"] <= 63:
        raise ValueError(f"K of {preset['k_quarter'] / 4} steps lies outside 10 to 15.75")
    k_field = OVERRIDE_CARRY_K | preset["k_quarter"] << OVERRIDE_K_SHIFT
    return [(ADDRESS["mcode"], word),
            (ADDRESS["override"], OVERRIDE_FORCE | k_field),
            (ADDRESS["override"], OVERRIDE_PRESET | k_field)]
