.. ------------------------------------------------------------------
.. bias.rst    PTAT and CTAT bias with band DAC
.. ------------------------------------------------------------------

Bias (bias)
===========

The bias sets the starving current of every delay-line cell. It sums a PTAT
and a CTAT current taken from npn13G2 transistors and rppd resistors, scales
the sum by a 3-bit band code in steps of 1.2, and hands it to the line as the
gate voltages ``vn`` and ``vp`` of two diode-connected devices that the cells
mirror. In compensated mode the sum falls with temperature in the ratio that
holds a cell's delay still at the typical corner. In fallback mode it is
constant over temperature. The cell holds 27 MOS transistors, 3 npn13G2,
7 rppd resistors and 3 cap_cmim capacitors.

Every figure below is a schematic figure. It comes from the xschem netlist
(``make build/netlist/bias.spice``) simulated in ngspice 45 with the deck
named beside it, using kit junction areas, the wire loads drawn in the
schematic and no extracted parasitics. The line cells in the decks are the
``delay_cell`` netlist as drawn when the runs were made, whose starving
devices are 2 and 2.5 times the interface diodes.

The corners are listed in the following table. The last two are the
headroom cases, with the highest VBE of the HBT model and the lowest
resistance, which gives the most current.

====== ===== ====== ====== ==============================================
Name   MOS   VDD    Temp   rppd, cap_cmim, npn13G2
====== ===== ====== ====== ==============================================
tt     tt    1.20 V 25 C   typ
ss     ss    1.14 V 125 C  wcs
ff     ff    1.26 V -40 C  bcs
sscold ss    1.14 V -40 C  wcs
ffhot  ff    1.14 V 125 C  bcs
hrss   ss    1.14 V -40 C  rppd bcs, cap_cmim typ, npn13G2 wcs
hrff   ff    1.14 V -40 C  rppd bcs, cap_cmim typ, npn13G2 wcs
====== ===== ====== ====== ==============================================

A deck is run from a folder that holds the kit's ``.spiceinit`` with
``set num_threads=1`` appended, as ``PDK=ihp-sg13g2 ngspice -b
<path>/benches/char/<deck>``. The corner is part of each deck's name. The
decks that sweep temperature keep the corner's process and supply.

1 Design
--------

1.1 Core
~~~~~~~~

MP1 and MP2 feed the collector-base nodes ``va`` and ``vb``. Node ``va``
holds Q1 with one emitter, and ``vb`` holds Q2 with eight emitters in series
with R1 to ground. Resistors RC from both nodes to ground carry VBE/RC. The
amplifier MA1 to MA4 drives the mirror gate ``pg`` until ``va`` equals
``vb``, so each branch carries Delta-VBE/R1 through its transistor and
VBE/RC through its resistor. The sum is formed in current at the two nodes.
VBE is divided by a resistor instead of being added to a scaled Delta-VBE,
so no branch stacks more than one VBE and the saturation voltage of its
PMOS. The amplifier has no room for a tail transistor and uses the resistor
RT.

MA1, the non-inverting input, sits on ``vb``. That node sees the higher
impedance because R1 lies in series with Q2, so the negative loop through
``vb`` outweighs the positive loop through ``va``. CPG (1.5 pF from ``pg``
to ``vdd``) sets the dominant pole and holds the gate-source voltage of the
mirror through supply steps.

1.2 Mode switch
~~~~~~~~~~~~~~~

The mode changes R1 and RC. The switches sit at the ground end of their
resistors, where an NMOS has full gate drive. MS2 and MS3 connect RC2 in
compensated mode, and MS1 shorts R1b in fallback, driven through the
inverter MS4, MS5. In compensated mode no switch lies in series with R1,
and MS2 and MS3 add a fraction of a percent to RC2. The core values and
the currents per branch at 25 C (``bias_tt.sp``) are listed in the following
table.

=========== ============ ============ =========== ===========
Mode        R1           RC           Q1 current  RC current
=========== ============ ============ =========== ===========
compensated 37.7 kohm    81.0 kohm    1.44 uA     8.48 uA
fallback    15.1 kohm    113 kohm     3.59 uA     6.31 uA
=========== ============ ============ =========== ===========

R1 is R1a + R1b in compensated mode and R1a in fallback. RC is RC1 in
parallel with RC2 in compensated mode and RC1 in fallback. Both modes give
9.9 uA per branch at 25 C, so a mode change leaves the band current at
25 C unchanged. The fallback values were solved for equal current at -40 C
and 125 C and for the compensated current at 25 C.

1.3 Start-up
~~~~~~~~~~~~

With no current the core sits at ``va`` = ``vb`` = 0, which the amplifier
cannot leave. MU1, a 40 um long PMOS that passes a small fraction of the
current of Q1, then holds node ``su`` high, and MU3 pulls ``pg`` low. Q3 is
a copy of Q1 with its base on ``va``. It pulls ``su`` low only once Q1
conducts more than the pull-up current, that is once the transistors
rather than the resistors carry the core. The release therefore tracks VBE
over temperature and process. In operation ``su`` stays below 8 mV at
every corner, so MU3 is off.

1.4 Band DAC
~~~~~~~~~~~~

Each bit switches one segment of one mirror, so the three ratios multiply
and the steps are geometric. MD1 copies MP1 into the NMOS diode MD3 on node
``nd``, and MD5 drains the ``vp`` diode. The segments are listed in the
following table.

====== =========== ========== ====== ======== ==========================
Bit    Segment     Switch     Drawn  1.2^k    A 1 on the bit
====== =========== ========== ====== ======== ==========================
band0  MD2 by MD1  MB0, PMOS  1.22   1.2      removes MD2
band1  MD4 by MD3  MB1, NMOS  1.489  1.44     adds MD4 to the diode
band2  MD6 by MD5  MB2, NMOS  2.154  2.074    removes MD6
====== =========== ========== ====== ======== ==========================

The drawn ratios sit 1.5 to 4% above 1.2^k. The drain of MD5 sits at
``vp``, above the gate voltage on ``nd``, and the high output conductance
of the kit's NMOS, even at 2 to 4 um length, compresses every step. The
4 um length of MD3 to MD6 keeps that error small and brings ``nd`` close
to ``vp``. MB2 needs the complement of band2 and has its own inverter
(MB3, MB4).

I0 scales with the width of MD5 and MD6. Both have a finger width of
0.359 um, which gives 29.07 uA at band 0 (tt). To rescale I0, scale the
widths of MD5 and MD6 by the same factor.

1.5 Outputs
~~~~~~~~~~~

MO1 is the ``vp`` diode and MO3 the ``vn`` diode, both of the interface
size. MO2, a copy of MO1, feeds MO3, so both diodes carry I_band. CVP and
CVN (0.25 pF each) tie ``vp`` to ``vdd`` and ``vn`` to ``vss``. They are
small because a band step settles with the diode gm against the load, and
the gates of 36 line cells already put 7.45 pF on ``vp`` and 3.33 pF on
``vn`` (``bias_load.sp``, tt).

1.6 Ports
~~~~~~~~~

The ports are listed in the following table, in the order of the
``.subckt`` line.

====== ===== ================================================================
Port   Dir   Function
====== ===== ================================================================
band0  in    band code, LSB, full-swing logic
band1  in    band code
band2  in    band code, MSB (band 0 fastest, band 7 slowest)
mode   in    1 compensated, 0 fallback
vn     out   gate and drain of the NMOS diode (w=4u l=0.5u ng=2), carrying I_band
vp     out   gate and drain of the PMOS diode (w=8u l=0.5u ng=2), carrying I_band
vdd    inout supply
vss    inout ground
====== ===== ================================================================

2 Devices
---------

The devices and the reasons for their sizes are listed in the following
table. All MOS are sg13_lv devices with junction areas computed by the kit.

========== ================================= =========================================
Device     Size                              Reason
========== ================================= =========================================
MP1, MP2   PMOS 8u/1u, 5 fingers             matching, saturated at 1.14 V and -40 C
Q1, Q2     npn13G2, Nx 1 and 8               Delta-VBE of 55 mV at 25 C
R1a, R1b   rppd 1u, 15.1 and 22.6 kohm       PTAT current of each mode
RC1a, b    rppd 0.5u, 113 kohm               CTAT current in fallback
RC2a, b    rppd 0.5u, 285 kohm               CTAT current added when compensated
MS1        NMOS 4u/0.13u                     shorts R1b in fallback
MS2, MS3   NMOS 1u/0.13u                     connect RC2 at ground
MS4, MS5   inverter                          complement of mode
MA1, MA2   NMOS 2u/2u                        input pair, small gate load on ``vb``
MA3, MA4   PMOS 4u/2u                        load near the current density of MP1
RT         rppd 0.5u, 60 kohm                amplifier tail
CPG        cap_cmim 1.5 pF                   dominant pole of the core loop
MU1        PMOS 0.15u/40u                    start-up pull-up, a tenth of Q1
Q3         npn13G2, Nx 1                     releases the start-up once Q1 conducts
MU3        NMOS 1u/0.5u                      pulls ``pg`` low at start-up
MD1, MD2   PMOS 8u/1u (5), 1.76u/1u          copy of MP1 and band0 segment
MB0        PMOS 1u/0.13u                     band0 switch
MD3, MD4   NMOS 4.5u/4u (9), 2.2u/4u (4)     diode on ``nd`` and band1 segment
MB1        NMOS 1u/0.13u                     band1 switch
MD5, MD6   NMOS 4.67u/4u (13), 5.4u/4u (15)  output and band2 segment, set I0
MB2        NMOS 2u/0.13u                     band2 switch
MB3, MB4   inverter                          complement of band2
MO1, MO2   PMOS 8u/0.5u, 2 fingers           ``vp`` diode and its copy into MO3
MO3        NMOS 4u/0.5u, 2 fingers           ``vn`` diode
CVP, CVN   cap_cmim 0.25 pF                  ``vp`` to ``vdd``, ``vn`` to ``vss``
========== ================================= =========================================

Finger counts are in parentheses. The schematic also holds 3 fF of wire on
``pg`` and 2 fF on ``nd``.

3 PTAT to CTAT ratio
--------------------

The ratio was chosen from the line cell itself. Fed with a fixed ideal band
current through the interface diodes, a chain of ``delay_cell`` gets faster
as it warms, so the compensating current has to fall with temperature and
the sum is mostly CTAT. The change of cell delay from -40 C to 125 C at a
fixed current, relative to the delay at 25 C
(``bias_cell_tc_<corner>.sp``), is listed in the following table.

====== ======= ======= ======= =======
Corner Band 0  Band 3  Band 5  Band 7
====== ======= ======= ======= =======
tt     -4.0%   -11.3%  -14.1%  -14.9%
ss     -2.3%   -10.1%  -15.1%  -18.9%
ff     -4.1%   -8.0%   -7.2%   -2.5%
====== ======= ======= ======= =======

The core was then set at tt so that the band current falls by about 18%
from -40 C to 125 C, and the share of PTAT current in a core branch was
swept around that point with bench-only ideal resistors (a resistor across
R1b adds PTAT current, negative resistors on ``va`` and ``vb`` remove CTAT
current, and the band current at 25 C holds). Drift is taken as the spread
of the cell delay over -40, 0, 25, 75 and 125 C, divided by the delay at
25 C. The bands listed are those a 400 MHz clock selects at each corner
(the first band from band 0 whose 16 cell delays exceed T = 2.5 ns) and
their neighbours. The sweep (``bias_ratio_<corner>.sp``, compensated mode)
gives the drifts in the following table.

============ ================== ============ ============
PTAT share   tt, bands 3/4/5    ss, 0/1      ff, 6/7
============ ================== ============ ============
10.7%        1.3 / 1.5 / 1.8%   3.2 / 1.9%   14.2 / 19.1%
14.5%, drawn 1.4 / 1.8 / 2.2%   1.5 / 0.3%   10.7 / 15.2%
20%          3.9 / 4.5 / 4.9%   0.3 / 2.0%   6.5 / 10.2%
30%          8.0 / 9.2 / 10.0%  2.9 / 5.4%   1.6 / 3.3%
============ ================== ============ ============

At tt the drift stays near its floor, set by the curvature of the cell's
delay, for PTAT shares from 10.7% to 14.5%, and rises beyond. The drawn
core takes 14.5% (1.44 uA of 9.93 uA per branch, ``bias_tt.sp``), the
upper end of that range, because it also lowers the drift at ss and ff. No single share holds
5% at both tt and ff, because the cell's own temperature coefficient at a
fixed current changes with process and supply (table above).

4 Measured figures
------------------

4.1 Band currents
~~~~~~~~~~~~~~~~~

The band currents in the ``vn`` diode at each corner's own temperature
(``bias_<corner>.sp``) are listed in the following table, in uA, with the
smallest and largest step between adjacent bands.

====== ==== ===== ===== ===== ===== ===== ===== ===== ===== =============
Corner Mode 0     1     2     3     4     5     6     7     Steps
====== ==== ===== ===== ===== ===== ===== ===== ===== ===== =============
tt     comp 29.07 24.27 20.20 16.89 13.91 11.61 9.66  8.07  1.196 - 1.214
tt     fall 29.05 24.26 20.19 16.88 13.90 11.61 9.66  8.07  1.196 - 1.214
ss     comp 22.08 18.38 15.24 12.69 10.55 8.77  7.27  6.05  1.201 - 1.207
ss     fall 24.88 20.71 17.17 14.30 11.89 9.89  8.20  6.82  1.201 - 1.207
ff     comp 37.16 31.19 26.14 21.99 17.85 14.98 12.55 10.56 1.189 - 1.232
ff     fall 34.65 29.10 24.39 20.53 16.64 13.98 11.72 9.86  1.188 - 1.233
====== ==== ===== ===== ===== ===== ===== ===== ===== ===== =============

Over all seven corners and both modes the steps lie between 1.188 and
1.234, and band 0 spans 3.52 to 3.66 times band 7. The ``vp`` diode carries
0 to 7% less than the ``vn`` diode, because MO2 sees a larger drain
voltage than MO1 (``vp`` lies about 0.2 V above ``vn``).

The band-0 current over temperature, at each corner's process and supply
(``bias_<corner>.sp``), is listed in the following table, in uA.

====== ==== ====== ===== ===== ===== ===== ==============
Corner Mode -40 C  0 C   25 C  75 C  125 C Change
====== ==== ====== ===== ===== ===== ===== ==============
tt     comp 31.14  29.89 29.07 27.36 25.64 -17.7%
tt     fall 28.97  29.04 29.05 29.01 28.98 within 0.3%
ss     comp 26.23  25.34 24.74 23.45 22.08 -15.8%
ss     fall 24.31  24.55 24.66 24.81 24.88 +2.3%
ff     comp 37.16  35.44 34.35 32.16 30.15 -18.9%
ff     fall 34.65  34.49 34.37 34.13 34.13 -1.5%
====== ==== ====== ===== ===== ===== ===== ==============

4.2 Drift
~~~~~~~~~

The cell delay from the bias over -40 to 125 C at fixed band
(``bias_drift_<corner>.sp``) is listed in the following table as drift in
%. The chain holds 8 active and 28 idle cells, each active cell loaded by a
tap-mux input inverter and 1.5 fF, and the delay is taken from cell 2 to
cell 6 at a 200 MHz clock, averaged over both edges. The band that a
400 MHz clock selects at 25 C is band 4 at tt (band 3 gives 16 delays of
2497 ps, just short of T), band 0 at ss and band 6 at ff.

====== ==== ====== ====== ====== ====== ======
Corner Mode Band 0 Band 3 Band 5 Band 6 Band 7
====== ==== ====== ====== ====== ====== ======
tt     comp 2.73   1.45   2.18   2.38   2.03
ss     comp 1.46   4.23   6.72   8.32   9.37
ff     comp 5.74   4.49   7.64   10.75  15.17
tt     fall 4.06   11.44  13.88  14.65  14.57
ss     fall 5.02   14.31  18.30  20.54  22.08
ff     fall 1.54   6.25   6.51   5.30   3.27
====== ==== ====== ====== ====== ====== ======

Band 4 at tt drifts 1.84% (``bias_ratio_tt.sp``). On the selected band the
compensated drift is 1.8% at tt, 1.5% at ss and 10.8% at ff, so ff misses
the specification's 5% limit (section 5).

4.3 Start-up and settling
~~~~~~~~~~~~~~~~~~~~~~~~~

In ``bias_<corner>.sp`` the supply, ``mode`` and the band inputs ramp from
0 to VDD in 1 us with band 0 and compensated mode, loaded by 36 idle line
cells. The bands then step from 1 to 7 every 300 ns with 100 ps edges, and
a 0.2 uA current step into ``pg`` checks the core loop at the end. Settling
is the last time the ``vn`` diode current lies outside 1% of its final
value. The results are listed in the following table.

====== ======== ========== ===================== ===============
Corner Started  Power-up   Band steps 1 to 7     Loop overshoot
====== ======== ========== ===================== ===============
tt     yes      0 ns       113 to 189 ns         0.0%
ss     yes      134 ns     131 to 226 ns         0.4%
ff     yes      0 ns       92 to 155 ns          1.1%
sscold yes      32 ns      97 to 179 ns          0.0%
ffhot  yes      0 ns       129 to 208 ns         0.0%
hrss   yes      19 ns      88 to 164 ns          0.0%
hrff   yes      0 ns       92 to 155 ns          0.2%
====== ======== ========== ===================== ===============

Power-up settling is counted from the time VDD reaches its final value, and
0 ns means the current was within 1% before that. Every corner meets the
400 ns of the specification's row. No band step meets the 50 ns that the
search allows. A band step settles with the time constant of the gate load
(7.45 pF on ``vp``) against the diode transconductance, which falls with
the band current, and ``vn`` follows ``vp``.

4.4 Power, headroom and supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The remaining figures of ``bias_<corner>.sp`` are listed in the following
table. Power is that of the bias alone, both diodes included and the line
cells excluded. Headroom is the drain-source voltage of MP1 beyond its
saturation voltage at band 0. Supply sensitivity is the change of the band
current over 60 mV around the corner's supply, at bands 0, 3 and 7.

====== ============ ============ ============= ============= ===============
Corner Power band 0 Power band 7 Headroom comp Headroom fall Supply
====== ============ ============ ============= ============= ===============
tt     0.114 mW     0.061 mW     0.35 V        0.32 V        +19 to +21 %/V
ss     0.083 mW     0.044 mW     0.38 V        0.34 V        +20 to +21 %/V
ff     0.150 mW     0.080 mW     0.35 V        0.33 V        +17 to +19 %/V
sscold 0.102 mW     0.056 mW     0.23 V        0.21 V        +23 to +25 %/V
ffhot  0.109 mW     0.059 mW     0.39 V        0.35 V        +18 to +20 %/V
hrss   0.124 mW     0.068 mW     0.21 V        0.20 V        +23 to +24 %/V
hrff   0.136 mW     0.073 mW     0.21 V        0.20 V        +18 to +19 %/V
====== ============ ============ ============= ============= ===============

In the two headroom cases (1.14 V, -40 C, npn13G2 wcs) VBE of Q1 is 0.77 V
compensated and 0.79 V in fallback, and MP1 keeps 0.20 V beyond saturation
with MOS at ss and at ff. The band current rises with VDD, as the line
needs, mostly because the drain of MD5 follows ``vp`` and the kit's NMOS has
a high output conductance.

5 Open items
------------

The following items are known and not closed.

* Drift at ff. With the present ``delay_cell`` no PTAT share holds 5% at
  both tt and ff on the selected bands, because at a fixed current the
  cell's delay falls from -40 C to 125 C by 14.9% at tt and by 2.5% at ff
  (band 7, relative to the delay at 25 C). The drawn share gives 10.8% on
  band 6 at ff. The specification's limit needs a cell whose temperature
  coefficient moves less with process and supply.
* Band-step settling. A band step settles in 88 to 226 ns against the
  50 ns that the search allows. The diode gm is fixed by the interface, so
  a faster step needs a smaller gate load per unit of diode current (a
  lower starving ratio in the cells with I0 raised in proportion) or a
  longer wait in the logic.
* I_band spread. Band 0 is 22.1 uA at ss (125 C) and 37.2 uA at ff (-40 C)
  against 29.1 uA at tt, that is -24% and +28%, partly by design because
  the compensated current falls with temperature.
* Not run: mismatch of the core and of the DAC, noise, and the bias with
  the fine stage as part of its load.
