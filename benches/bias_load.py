# ------------------------------------------------------------------
# bias_load.py    Bias load and probes shared by the bias benches
# ------------------------------------------------------------------

# ---------------------------------------------------------------- bias units

UNIT_P_WIDTH  = 1.2        # um, one finger of sg13_lv_pmos at 0.2 um, I_band/4
UNIT_N_WIDTH  = 1.0        # um, one finger of sg13_lv_nmos at 0.52 um, I_band/4
UNIT_P_LENGTH = 0.2
UNIT_N_LENGTH = 0.52
CELL_UNITS    = 8          # two stages of 4 units on each line
LINE_CELLS    = 18         # lead cell, 16 cells and the dummy
TOP_CELLS     = 2 * LINE_CELLS + 2    # master and slave lines, replica line of two cells
FINE_STAGES   = 3
FINE_UNITS    = 2 * 32     # two starved stages of 32 units in each fine stage
PROBE_UNITS   = 4          # one cell stage
LOGIC_CYCLE   = 4 / 533e6


def band_sources(band, vdd, alter=False):
    """The three band inputs as sources, or as alter lines for a control block."""
    levels = [((band >> bit) & 1) * vdd for bit in range(3)]
    if alter:
        return [f"alter vband{bit} dc = {level}" for bit, level in enumerate(levels)]
    return [f"vband{bit} band{bit} 0 {level}" for bit, level in enumerate(levels)]


def unit_devices(name, units):
    """Starving fingers with drain on source, as in an idle cell, where both sit at the rail."""
    return (f"xload_{name}_p vdd vp vdd vdd sg13_lv_pmos w={units * UNIT_P_WIDTH:.1f}u l={UNIT_P_LENGTH}u ng={units}\n"
            f"xload_{name}_n 0 vn 0 0 sg13_lv_nmos w={units * UNIT_N_WIDTH:.1f}u l={UNIT_N_LENGTH}u ng={units}")


def bias_load(full):
    """Gate load of the idle cells and the fine stages on vp and vn, as in the analog top.

    With full, every cell is idle (power-up); otherwise one line is built with its taps by
    line_with_taps and the rest is lumped here.
    """
    cells = TOP_CELLS if full else TOP_CELLS - LINE_CELLS
    return (unit_devices("lines", cells * CELL_UNITS) + "\n"
            + unit_devices("fine", FINE_STAGES * FINE_UNITS))


def probes(supply, level):
    """Copies of one cell stage whose drains sit at half the supply: the starving current."""
    return (f"xprobe_p probe_p vp {supply} {supply} sg13_lv_pmos w={PROBE_UNITS * UNIT_P_WIDTH:.1f}u "
            f"l={UNIT_P_LENGTH}u ng={PROBE_UNITS}\n"
            f"vprobe_p probe_p 0 dc {level}\n"
            f"xprobe_n probe_n vn 0 0 sg13_lv_nmos w={PROBE_UNITS * UNIT_N_WIDTH:.1f}u "
            f"l={UNIT_N_LENGTH}u ng={PROBE_UNITS}\n"
            f"vprobe_n probe_n 0 dc {level}")


def line_with_taps(prefix="", clock="clk_in"):
    """Receiver, lead cell with its replica mux load and 17 cells, taps 1 to 16 on a tap mux."""
    tap = [f"{prefix}t{index}" for index in range(18)]
    rows = [f"x{prefix}receiver {clock} {prefix}rclk vdd 0 receiver",
            f"x{prefix}lead {prefix}rclk {tap[0]} vn vp vdd 0 delay_cell",
            f"x{prefix}lead_load {tap[0]} {prefix}lead_copy vdd 0 replica_mux"]
    for index in range(1, 18):
        rows.append(f"x{prefix}cell{index} {tap[index - 1]} {tap[index]} vn vp vdd 0 delay_cell")
    rows.append(f"x{prefix}mux {' '.join(tap[1:17])} 0 0 {prefix}m0 {prefix}m1 {prefix}m2 {prefix}m3 vdd 0 tap_mux")
    return "\n".join(rows)


def short_line(cells, clock="clk_in"):
    """Receiver, lead cell with its replica mux load and a number of cells plus a dummy, the taps on one
    tap mux."""
    rows = [f"xreceiver {clock} rclk vdd 0 receiver", "xlead rclk t0 vn vp vdd 0 delay_cell",
            "xlead_load t0 lead_copy vdd 0 replica_mux"]
    for index in range(1, cells + 2):
        rows.append(f"xcell{index} t{index - 1} t{index} vn vp vdd 0 delay_cell")
    inputs = [f"t{index}" for index in range(1, cells + 1)] + ["0"] * (16 - cells)
    rows.append(f"xmux {' '.join(inputs)} 0 0 m0 m1 m2 m3 vdd 0 tap_mux")
    return "\n".join(rows)


def short_line_load(cells):
    """Gate load of everything on the bias lines that short_line leaves out."""
    built = cells + 2
    return (unit_devices("lines", (TOP_CELLS - built) * CELL_UNITS) + "\n"
            + unit_devices("fine", FINE_STAGES * FINE_UNITS))
