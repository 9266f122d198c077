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


def preset_writes(preset, cycle, start):
    """Writes that load MCODE, force it, start preset-and-track, then leave SLAVE on the read port.

    Forcing first moves the band to the preset's before preset-and-track starts, so the logic
    sees no band step and waits only its latency; the bench presets the bias at that band.
    Each write is held for one and a half logic cycles, so the logic samples it once or twice
    whatever the phase of its clock, and every write is idempotent.
    """
    word = mcode(preset["band"], preset["coarse"], preset["fine"])
    hold = 1.5 * cycle
    return [(start, True, ADDRESS["mcode"], word),
            (start + hold, True, ADDRESS["override"], OVERRIDE_FORCE),
            (start + 2 * hold, True, ADDRESS["override"], OVERRIDE_PRESET),
            (start + 3 * hold, False, ADDRESS["slave"], 0)]


def source_lines(writes, reset_end):
    """A d_source table: time, reset (active low), reg_we, reg_addr[2:0], reg_wdata[15:0]."""
    if writes and writes[0][0] <= reset_end:
        raise ValueError("a write falls inside the reset")
    lines = ["0 0s 0s 0s 0s 0s " + " ".join(["0s"] * 16),
             f"{reset_end:.6e} 1s 0s 0s 0s 0s " + " ".join(["0s"] * 16)]
    for time, enable, address, word in writes:
        bits = ["1s", "1s" if enable else "0s"]
        bits += ["1s" if address >> bit & 1 else "0s" for bit in (2, 1, 0)]
        bits += ["1s" if word >> bit & 1 else "0s" for bit in range(15, -1, -1)]
        lines.append(f"{time:.6e} " + " ".join(bits))
    return "\n".join(lines) + "\n"
