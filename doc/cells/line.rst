Delay line cells (delay_cell, tap_mux, fine_stage)
==================================================

1 Design
--------

The master and slave lines are chains of ``delay_cell``. Each cell holds two
current-starved inverters, so it is non-inverting and every coarse step
contains one rising and one falling transition. The starving devices sit at
the rails and mirror the band current ``I_band`` from the diode devices of
the bias (``vn``, a 4u/0.5u NMOS, and ``vp``, an 8u/0.5u PMOS). They use
l = 0.5u and set their current by their width ratio. ``tap_mux`` reduces the
16 taps to four outputs under ``sel3`` and ``sel2``, and ``fine_stage`` takes
the last mux level under ``sel1`` and ``sel0``, delays the edge in a starved
stage loaded by five binary switched MIM capacitors (``fine4`` to
``fine0``), and drives two standard input stages. The three cells are
schematics in ``xschem/`` and every figure below is from their netlists.

The switching devices have the minimum length (0.13u). At 0.26u the
unstarved delay of a cell alone exceeded the 141 ps that the fastest band
needs at the slow corner. The fast bands are therefore only lightly starved, and a large part of the cell delay at the
fast corner and fast bands comes from the switching devices. The band
current ratio must then be 1.3, the top of its allowed range, to reach both
ends of the clock range (section 6).

1.1 Ports
~~~~~~~~~

The ports are listed in the following table, in the order of the
``.subckt`` line.

============ =============================================================================
Cell         Ports
============ =============================================================================
delay_cell   ``in out vn vp vdd vss``
tap_mux      ``tap1`` to ``tap16``, ``sel2 sel3 out0 out1 out2 out3 vdd vss``
fine_stage   ``in0 in1 in2 in3 sel0 sel1 fine0 fine1 fine2 fine3 fine4 vn vp out vdd vss``
============ =============================================================================

With ``s = 2*sel3 + sel2``, ``out_j`` of ``tap_mux`` carries tap ``4s+j+1``,
and ``fine_stage`` passes ``in_(2*sel1+sel0)``. The code ``{sel3..sel0}``
is therefore C-1 for tap C. Selects and fine bits are full-swing register
outputs of true polarity.

1.2 Device counts
~~~~~~~~~~~~~~~~~

The device counts are listed in the following table. Wire capacitors are
estimates and are dropped when a cell is drawn.

============ =========== ============ ============= ==========
Cell         Transistors MIM          Wire loads    Budget
============ =========== ============ ============= ==========
delay_cell   8           0            1             8
tap_mux      92          0            16            44
fine_stage   31          5            2             32
============ =========== ============ ============= ==========

2 delay_cell
------------

Both stages have the same structure: a starving PMOS, a switching PMOS, a
switching NMOS and a starving NMOS. Stage 2 is stage 1 scaled by 1.25,
because the cell output carries the tap inverter of ``tap_mux`` and 1 fF of
wire on top of the next cell. The two stages then see the same load per
unit of drive, so each edge takes the same time in both stages and the
rising and falling cell delays match at every band without trimming the
P/N current ratio. A trimmed P/N ratio balances the edges at one band
only, because the imbalance it corrects changes with the current.

The sizes are listed in the following table.

========== ========================== ========================== ================================
Device     Stage 1                    Stage 2                    Reason
========== ========================== ========================== ================================
MPS        16u/0.5u, 4 fingers        20u/0.5u, 4 fingers        2 and 2.5 times ``I_band``
MP         1.0u/0.13u                 1.2u/0.13u                 switch
MN         0.5u/0.13u                 0.6u/0.13u                 switch
MNS        8u/0.5u, 4 fingers         10u/0.5u, 4 fingers        2 and 2.5 times ``I_band``
========== ========================== ========================== ================================

Every cell must see the same load, so the line ends in a dummy cell after
tap 16, as in ``line_cells.sp``.

3 tap_mux
---------

Each tap drives only the gate of a small inverter (0.15u/0.5u). The
inverter outputs go through a tree of transmission gates, ``sel2`` at the
first level and ``sel3`` at the second, and an output inverter restores the
edge for the fine stage. Every path holds one tap inverter, two TGs and one
output inverter, so the 16 paths are equal by construction.

TGs placed directly on the taps are cheaper but not usable. A conducting
TG adds the node behind it to the tap and slows the driving cell by more
than 10%, and because four taps of the selected group are always
connected, the coarse steps would repeat a sawtooth of that size. The
inverter inputs cost 48 devices over the 44 of the budget. The
tree with inverter inputs (92 devices) is the smallest structure found that
keeps each tap's load independent of the select.

The complements of ``sel2`` and ``sel3`` come from inverters of 0.5u/1.0u,
close to the drive of a register output. With minimum inverters the TG
gates on the inverted side bounce during edges, and the path delay then
depends on the output used by about three times the spread of
section 5.3.

4 fine_stage
------------

The last mux level is a TG tree with ``sel0`` and ``sel1``, followed by a
restoring inverter. The starved stage has a 96u/0.5u PMOS and a 40u/0.5u
NMOS starving device (12 and 10 times ``I_band``) and switches of
5.0u/0.26u and 1.6u/0.26u. Its node ``f`` carries five MIM capacitors,
3.0 fF times 1, 2, 4, 8 and 16, each switched to ``vss`` by an NMOS whose
width follows the capacitor, so every bit has the same RC. Two inverters
drive ``out`` (2.0u/5.0u at the end) into two standard input stages with
5 fF of wire each.

The starving devices have four times the area of a cell's (design review
R6). The switches have the cell's W/L times 1.3 at twice its length.
Switches four times as strong as a cell's make the fine step follow the
current more closely than the cell delay does, and K then falls by a
third from band 0 to band 7. The weaker switches give the fine step the
same share of switch delay as the cell delay, which holds K within the
range of section 5.2. The P starving device carries 20% more current
than the N one, and the first output inverter has a low threshold
(0.8u/1.0u), so the rising and falling steps match at band 0.

5 Measured figures
------------------

All figures are from the schematic netlists in ngspice 45 with
``benches/char/line_cells.sp``. The bench feeds a 16-cell line and a dummy
cell through 200 ohm, a kit buffer and the kit clock gate, with one
``tap_mux`` and one ``fine_stage`` loaded by two standard input stages. The
bias is the pair of diode devices fed by ideal currents with
``I_band = k * 33 uA * 1.3^-b``, where k is 1.0 at tt, 0.8 at ss and 1.2 at
ff. The corners are tt (1.20 V, 25 C), ss (1.14 V, 125 C, cap wcs) and ff
(1.26 V, -40 C, cap bcs). The cell delay tau is the delay from tap 4 to
tap 16 divided by 12, on the second clock edge. Bands 0 to 4 run at 400 MHz and bands 5 to 7 at
300 MHz (section 7.3).

5.1 Cell delay per band
~~~~~~~~~~~~~~~~~~~~~~~

The cell delay per band is listed in the following table (mode ``bands``).
Rise and fall name the edge at the tap, and DCD is the change of the high
time over 16 cells.

==== ======= ======= ======= ======= ======= ======= ======= ======= =======
Band tt rise tt fall tt DCD  ss rise ss fall ss DCD  ff rise ff fall ff DCD
==== ======= ======= ======= ======= ======= ======= ======= ======= =======
0    102.7   103.0   -2      141.8   141.8   -7      76.3    77.3    7
1    112.0   113.0   4       152.0   152.4   -4      84.7    86.1    12
2    125.1   126.8   9       166.2   167.4   1       95.8    97.5    13
3    142.4   144.4   11      185.9   187.8   6       110.2   111.8   12
4    164.7   166.6   6       211.9   214.0   3       129.0   130.2   6
5    193.9   194.8   -5      246.1   248.0   -2      154.4   154.8   -5
6    231.2   230.8   -23     289.2   289.7   -24     188.1   187.3   -19
7    279.3   277.3   -49     344.2   341.5   -75     234.3   231.9   -40
==== ======= ======= ======= ======= ======= ======= ======= ======= =======

All values are in ps. The ratio of adjacent bands is 1.09 to 1.21 at tt,
so adjacent bands overlap by far more than 10%. The fastest band at ss is
141.8 ps against the limit of 141 ps, and the slowest band at ff is
233.1 ps against 229 ps. Neither meets the design values of 130 ps and
245 ps (section 7.1).

5.2 Fine step and K
~~~~~~~~~~~~~~~~~~~

The fine step delta is the delay change from code 0 to code 31 divided by
31, at tap 12, and K is tau/delta. The rising edge sets the loop, because
the phase detector compares rising edges. K is listed in the following
table (mode ``bands``).

==== ======== ======== ======== ======== ======== ========
Band tt rise  tt fall  ss rise  ss fall  ff rise  ff fall
==== ======== ======== ======== ======== ======== ========
0    13.3     13.6     12.4     12.6     14.9     14.5
1    13.5     12.8     12.6     12.6     15.1     13.4
2    13.5     12.0     12.7     12.5     14.8     12.6
3    13.1     11.6     12.6     12.8     14.2     12.1
4    12.6     11.8     12.4     14.2     13.6     11.9
5    12.0     11.0     11.6     12.1     13.3     11.6
6    11.8     12.3     11.4     15.4     13.2     12.1
7    11.9     16.1     11.3     23.1     13.4     14.1
==== ======== ======== ======== ======== ======== ========

On rising edges K lies between 11.3 and 15.1, so the 31 steps span 2.05
to 2.7 coarse steps. The falling values above 15 at bands 6 and 7 come
from the fine node, which at code 31 does not reach the rail within half
a period (section 7.3).

The fine code is monotonic. At band 3, tt, every one of the 31 steps is
positive (mode ``codes``). The steps are given in the following table, with
DNL and INL in LSB.

=============================== ============== ==============
Quantity                        Rising edge    Falling edge
=============================== ============== ==============
Mean step (LSB)                 10.9 ps        12.4 ps
Smallest and largest step       9.5, 13.7 ps   9.9, 15.8 ps
DNL                             -0.13, +0.25   -0.21, +0.27
INL                             -0.98, 0       0, +1.21
=============================== ============== ==============

5.3 Mux paths and coarse steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Mode ``taps`` selects every tap at band 3, tt, code 0. The figures are
given in the following table, in ps.

================================================= ============= =============
Quantity                                          Rising edge   Falling edge
================================================= ============= =============
Tap to ``out`` (mux and fine stage), 16 paths     832 to 835    791 to 793
Spread of the 16 paths                            3.2           2.1
Coarse step, smallest and largest                 139.6, 145.7  140.5, 156.3
INL of the 16 taps against a straight line        -2.4, +1.8    -6.6, +6.3
================================================= ============= =============

The larger falling steps at taps 4 to 5 and 12 to 13 come from a change of
``sel2``, which changes the load on the outputs of the tap inverters and,
through their gate-drain capacitance, the load on half the cells.

5.4 Temperature at a fixed band current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The delays at a fixed ``I_band`` over temperature are listed in the
following table (mode ``temp``, tt process, 1.20 V, code 0, mean of rising
and falling edges).

==== ========== ========== ========== ========== ==========================
Band -40 C      25 C       125 C      Change     Tap to ``out``, -40/25/125
==== ========== ========== ========== ========== ==========================
0    104.2      102.9      102.1      -2.0%      757 / 771 / 795
3    151.3      143.4      133.6      -11.7%     804 / 813 / 829
7    298.6      278.3      260.4      -12.8%     956 / 951 / 947
==== ========== ========== ========== ========== ==========================

All values are in ps. The cell gets faster when hot at a fixed current, so
a current that holds the delay still must fall by about 0.08% per degree at
bands 3 to 7. The tap-to-output delay at code 0 holds the mux and the fine
stage, which are not compensated.

5.5 Supply
~~~~~~~~~~

The supply sensitivity at a fixed ``I_band`` (``vp`` referenced to
``vdd``) is listed in the following table (mode ``supply``, tt,
1.20 V +-20 mV, tap 12, code 12).

==== =============== ========================= =========================
Band Cell, ps/mV     Mux and fine stage, ps/mV Four cells, mux and fine
==== =============== ========================= =========================
0    -0.140          -1.41                     -1.97
3    -0.141          -1.38                     -1.94
7    -0.124          -1.60                     -2.09
==== =============== ========================= =========================

The sensitivity is negative throughout, so the slave path misses the
0.67 ps/mV that the supply ripple budget allows (section 7.2).

5.6 Load on vn and vp
~~~~~~~~~~~~~~~~~~~~~

The capacitance that each cell puts on the bias nodes is listed in the
following table (``benches/char/line_bias_load.sp``, tt, AC at 1 MHz,
static inputs). A starving device at rest has no drain-source voltage, so
these are the full gate capacitances, an upper bound on the load while the
line runs.

============ ============== ============== ============== ==============
Cell         vn, band 0     vp, band 0     vn, band 7     vp, band 7
============ ============== ============== ============== ==============
delay_cell   94 fF          209 fF         69 fF          174 fF
fine_stage   208 fF         554 fF         159 fF         460 fF
============ ============== ============== ============== ==============

Two lines of 17 cells and three fine stages put about 3.8 pF on ``vn`` and
8.8 pF on ``vp``.

5.7 Crossings
~~~~~~~~~~~~~

The crossings at the ends of the ranges are listed in the following table
(mode ``one``, code 0, ``I_band`` scaled as for the process corner).

================================ ====== =========== ==========
Case                             Band   tau, ps     Limit, ps
================================ ====== =========== ==========
ss, 1.14 V, -40 C, cap wcs       0      146.5       141
ss, 1.14 V, -40 C, cap wcs       7      434.6
ff, 1.14 V, 125 C, cap bcs       0      88.2
ff, 1.14 V, 125 C, cap bcs       7      216.7       229
================================ ====== =========== ==========

6 Bias current
--------------

The bands need ``I0 = 33 uA`` (band 0 at typical, into the diode devices
above) and a ratio of 1.3 per band. At ``I0 = 29 uA`` the fastest band at
ss is 146.5 ps, and at ``I0 = 34 uA`` the slowest band at ff falls to
227.2 ps (mode ``one`` with ``iband0`` changed), so 33 uA lies between the
two limits and misses the fast one by 0.8 ps. The band current falls from
33 uA to 5.3 uA at typical. The starving devices of a cell carry 2 and 2.5
times ``I_band``, those of the fine stage 10 (N) and 12 (P) times.

7 Open items
------------

7.1 Range
~~~~~~~~~

With the corner currents assumed here (-20% at ss, +20% at ff, no
temperature dependence), band 0 at ss exceeds 141 ps by 0.8 ps, and the
crossings of section 5.7 miss at both ends. The design values (130 ps and
245 ps) would need a band ratio above the allowed 1.3. The real bias will
change this. Section 5.4 shows that a compensating current falls with
temperature, so it will be higher at -40 C and lower at 125 C than assumed
here. That helps the slow and cold crossing and the fast and hot one, and
it makes the ss and ff corners themselves slightly worse. The table should be run again with
the bias cell in place of the ideal currents.

7.2 Supply sensitivity
~~~~~~~~~~~~~~~~~~~~~~

A lightly starved cell gets faster with supply, and so do the mux and the
output stage. At a fixed ``I_band`` the slave path (four cells, mux and
fine stage at code 12) moves by about -1.9 ps/mV at band 3 against the
0.67 ps/mV of the budget. The mux and the fine stage give 70% of it. A
band current that falls with supply by about 0.4% per mV would cancel it,
which is more than a bias should be asked for. The mux and fine stage are
shared with the replica path, so their part cancels in the quarter shift
but not in the strobe jitter against the clock.

7.3 Fine node settling
~~~~~~~~~~~~~~~~~~~~~~

One node holds up to 2.3 tau of fine delay, and its swing takes about
twice its delay. At code 31 on bands 6 and 7 the node does not reach the
rail within half a period even at 300 MHz, so the falling fine step of
those bands reads short. In lock (C of 9 or more, F below 2K) the node
has time to settle. Splitting the loads over two starved stages would
cure it but needs 33 devices.

7.4 Netlist of tap_mux
~~~~~~~~~~~~~~~~~~~~~~

xschem wraps the long ``.subckt`` line of ``tap_mux`` into a commented
continuation (``*+``), which the build does not restore, so
``build/netlist/tap_mux.spice`` lacks its last ports. ``line_cells.sp``
wraps ``build/xschem/tap_mux.spice`` in its own ``.subckt`` with the port
order above until the build restores continuation lines too.

8 Testbenches
-------------

The decks run by hand from a folder that holds the kit's ``.spiceinit``
with ``set num_threads=1``, for example
``PDK=ihp-sg13g2 ngspice -D mode=taps -b benches/char/line_cells.sp``.
The corner is set by the lines under its corner title. The modes are
listed in the following table.

====== ============================================================ ========
Mode   Sweep                                                        Runs
====== ============================================================ ========
bands  every band at codes 0 and 31, tap 12 (default)               16
one    one run at code 0, tap 12, band from ``-D band=N``           1
taps   every tap at code 0, band 3                                  16
codes  every fine code at tap 12, band 3                            32
temp   bands 0, 3 and 7 at -40, 25 and 125 C                        9
supply bands 0, 3 and 7 at the supply and +-20 mV, code 12          9
====== ============================================================ ========

A run takes about 30 s of CPU on one thread. ``line_bias_load.sp`` prints
the loads of section 5.6 in a few seconds.
