.. ------------------------------------------------------------------
.. bias.rst    Bias, band DAC and delay cell
.. ------------------------------------------------------------------

Bias and delay cell (bias, delay_cell)
======================================

The bias sets the starving current of every delay-line cell and fine stage.
It sums a PTAT and a CTAT current taken from npn13G2 transistors and rppd
resistors, scales the sum by a 3-bit band code in eight geometric steps of
about 1.29, and hands it to the lines as the gate voltages ``vp`` and ``vn``
of two diodes built from bias units. A bias unit is one starving finger,
and every cell and fine stage starves on a whole number of units, so the
current of each stage is the diode current scaled by its unit count. The
delay cell is two current-starved inverters whose delay follows the starving
current closely, because its starving fingers are short and leave little
charge on the internal nodes. In compensated mode the band current falls
slightly with temperature to cancel what is left of the cell's own
temperature coefficient. In fallback mode the current is constant over
temperature.

Every figure below is a schematic figure from the xschem netlists simulated
in ngspice 45, with kit junction areas, the wire loads drawn in the
schematics and no extracted parasitics. The signoff benches ``bias`` and
``drift`` (``signoff sim signoff/segtap.toml BENCH --corner NAME``) made the
figures of section 4 on 2026-12-21 at the three corners of the following
table, unless a figure names another deck.

====== ===== ====== ====== ==============================
Corner MOS   VDD    Temp   rppd, cap_cmim, npn13G2
====== ===== ====== ====== ==============================
tt     tt    1.20 V 25 C   typ
ss     ss    1.14 V 125 C  wcs
ff     ff    1.26 V -40 C  bcs
====== ===== ====== ====== ==============================

1 Design
--------

1.1 Core
~~~~~~~~

MP1 and MP2 feed the collector-base nodes ``va`` and ``vb``. Node ``va``
holds Q1 with one emitter, and ``vb`` holds Q2 with eight emitters in series
with R1 to ground. The resistors RC1a and RC1b from both nodes to ground
carry VBE/RC. The amplifier MA1 to MA4 drives the mirror gate ``pg`` until
``va`` equals ``vb``, so each branch carries Delta-VBE/R1 through its
transistor and VBE/RC through its resistor. VBE is divided by a resistor
instead of being added to a scaled Delta-VBE, so no branch stacks more than
one VBE and the saturation voltage of its PMOS. The amplifier has no room
for a tail transistor and uses the resistor RT. MA1, the non-inverting
input, sits on ``vb``, whose impedance is the higher because R1 lies in
series with Q2, so the negative loop outweighs the positive one. CPG
(1.5 pF from ``pg`` to ``vdd``) sets the dominant pole.

1.2 Mode switch
~~~~~~~~~~~~~~~

The mode changes R1 only. MS1 shorts R1b in fallback mode and sits at the
ground end, where an NMOS has full gate drive, through the inverter MS4,
MS5. In compensated mode R1 is R1a + R1b, so the PTAT share is smaller and
the sum falls with temperature. The two modes do not give the same current
at 25 C, because the logic restarts the band search on a mode change. The
core values and currents at 25 C (tt, operating point of the bias alone)
are listed in the following table.

=========== =========== ========= ============ ============ ===========
Mode        R1          RC        PTAT current CTAT current PTAT share
=========== =========== ========= ============ ============ ===========
compensated 25.1 kohm   113 kohm  2.20 uA      6.10 uA      27%
fallback    15.1 kohm   113 kohm  3.63 uA      6.21 uA      37%
=========== =========== ========= ============ ============ ===========

1.3 Start-up
~~~~~~~~~~~~

With no current the core sits at ``va`` = ``vb`` = 0, which the amplifier
cannot leave. MU1, a 40 um long PMOS, then holds node ``su`` high and MU3
pulls ``pg`` low. Q3, a copy of Q1 with its base on ``va``, pulls ``su`` low
once Q1 conducts more than the pull-up current, so the release tracks VBE
over temperature and process. In operation ``su`` stays below 8 mV, so MU3
is off.

1.4 Band DAC
~~~~~~~~~~~~

Each bit switches one segment of one mirror, so the three ratios multiply
and the steps are geometric. MD1 copies MP1 into the NMOS diode MD3 on node
``nd``, and MD5 drains the ``vp`` diode. A 1 on a bit lowers the current, so
band 0 is the fastest. The segments are listed in the following table.

====== =========== ========== ===== ========== ================
Bit    Segment     Switch     Drawn Nominal    A 1 on the bit
====== =========== ========== ===== ========== ================
band0  MD2 by MD1  MB0, PMOS  1.39  1.29       removes MD2
band1  MD4 by MD3  MB1, NMOS  1.91  1.29^2     adds MD4 to MD3
band2  MD6 by MD5  MB2, NMOS  3.37  1.29^4     removes MD6
====== =========== ========== ===== ========== ================

The drawn ratios sit 8 to 22% above the nominal ones, because MD5 has its
drain on ``vp`` (0.3 to 0.7 V) while MD3 has its drain on its gate, and the
kit's NMOS, even at 1 um, compresses every step through its output
conductance. The mirrors are 1 um long, not longer, so that ``nd`` settles
in about 2 ns after a band step. MB2 needs the complement of band2 and has
its own inverter (MB3, MB4).

1.5 Outputs and bias units
~~~~~~~~~~~~~~~~~~~~~~~~~~

A bias unit is one PMOS finger (w = 1.2 um, l = 0.2 um) on ``vp`` or one
NMOS finger (w = 1 um, l = 0.52 um) on ``vn``. The ``vp`` diode MO1 is four
PMOS units and carries I_band, so every four-unit starving PMOS carries
I_band. MO2, seven PMOS units on ``vp``, feeds 1.75 I_band into the ``vn``
diode MO3 of eight NMOS units, so every four-unit starving NMOS carries
7/8 of I_band. The NMOS side is set a little weaker because at the slowest
band it otherwise ran 17% above the PMOS side at ff and made the falling
edges faster than the rising ones.

The diodes are sized for a band step, not only for the mirror ratio. A
band step settles with the gate load of every starving unit on a line
against the transconductance of its diode. The gate load of the master
and slave lines, the replica line and the three fine stages (496 units a
side) is about 1.4 pF on ``vp`` and 3.0 pF on ``vn`` (tt, from the unit
capacitances of section 1.6), so the units are short
(0.2 um P, to raise the transition frequency of the diode) and the ``vn``
diode runs at 1.75 I_band. Driving ``vn`` from a copy of ``vp`` puts the two
poles in series, which the larger ``vn`` current keeps short. CVP and CVN
(0.1 pF each, cap_cmim) tie ``vp`` to ``vdd`` and ``vn`` to ``vss``. They are
small because the starving gates already tie each line to its own rail, and
any added capacitance slows the band step.

1.6 Delay cell
~~~~~~~~~~~~~~

The cell holds two equal current-starved inverters, so it is non-inverting
and every coarse step holds one rising and one falling transition. Each
stage starves on four units a side (MPS 4.8u/0.2u, MNS 4u/0.52u, four
fingers each), with the starving devices at the rails and switches of
1.0u/0.13u (P) and 0.5u/0.13u (N) in stage 1 and 1.2u/0.13u and
0.6u/0.13u in stage 2, which drives the tap load. The first cut's starving
devices were 16u to 20u wide at 0.5 um and carried charge on the node
between starving device and switch that the output took at once, so a
large part of the delay did not follow the current (about I^-0.56). The short fingers leave
that node small. The NMOS fingers are 0.52 um long because the NMOS
starving devices set most of the cell's mismatch (section 4.7).

A cell adds eight units to each line, which is 22 fF on ``vp`` and 49 fF on
``vn`` (tt, idle cell, AC at 1 MHz).

1.7 Ports
~~~~~~~~~

The ports of the bias are listed in the following table, in the order of
the ``.subckt`` line. The delay cell has ``in out vn vp vdd vss``.

====== ===== ================================================================
Port   Dir   Function
====== ===== ================================================================
band0  in    band code, LSB, full-swing logic
band1  in    band code
band2  in    band code, MSB (band 0 fastest, band 7 slowest)
mode   in    1 compensated, 0 fallback
vn     out   gate and drain of the NMOS diode, 8 units, 1.75 I_band
vp     out   gate and drain of the PMOS diode, 4 units, I_band
vdd    inout supply
vss    inout ground
====== ===== ================================================================

A deck that presets the bias with ``.ic`` takes every ``xbias.*`` node of an
operating point of the bias alone (``benches/spicebench.py``,
``bias_operating_point``). The internal nodes are ``pg va vb e2 m2 od ot su
nd d1 d2 d3 b2n moden``.

2 Devices
---------

The devices and the reasons for their sizes are listed in the following
table. All MOS are sg13_lv devices with junction areas computed by the kit.

========== ================================= =============================================
Device     Size                              Reason
========== ================================= =============================================
MP1, MP2   PMOS 8u/1u, 5 fingers             matching, saturated at 1.14 V and -40 C
Q1, Q2     npn13G2, Nx 1 and 8               Delta-VBE of 55 mV at 25 C
R1a, R1b   rppd 1u, 15.1 and 10.0 kohm       PTAT current of each mode
RC1a, b    rppd 0.5u, 113 kohm               CTAT current, both modes
MS1        NMOS 4u/0.13u                     shorts R1b in fallback
MS4, MS5   inverter                          complement of mode
MA1, MA2   NMOS 2u/2u                        input pair, small gate load on ``vb``
MA3, MA4   PMOS 4u/2u                        load near the current density of MP1
RT         rppd 0.5u, 60 kohm                amplifier tail
CPG        cap_cmim 1.5 pF                   dominant pole of the core loop
MU1        PMOS 0.15u/40u                    start-up pull-up
Q3         npn13G2, Nx 1                     releases the start-up once Q1 conducts
MU3        NMOS 1u/0.5u                      pulls ``pg`` low at start-up
MD1, MD2   PMOS 8u/1u (5), 3.13u/1u (2)      copy of MP1 and band0 segment
MB0        PMOS 1u/0.13u                     band0 switch
MD3, MD4   NMOS 4u/1u (8), 3.65u/1u (7)      diode on ``nd`` and band1 segment
MB1        NMOS 1u/0.13u                     band1 switch
MD5, MD6   NMOS 18.2u/1u (38), 43.3u/1u (90) output and band2 segment, set I_band
MB2        NMOS 4u/0.13u (2)                 band2 switch, carries up to 150 uA
MB3, MB4   inverter                          complement of band2
MO1        PMOS 4.8u/0.2u (4)                ``vp`` diode, four units
MO2        PMOS 8.4u/0.2u (7)                feeds the ``vn`` diode
MO3        NMOS 8u/0.52u (8)                 ``vn`` diode, eight units
CVP, CVN   cap_cmim 0.1 pF                   ``vp`` to ``vdd``, ``vn`` to ``vss``
========== ================================= =============================================

Finger counts are in parentheses. The schematic also holds 3 fF of wire on
``pg`` and 2 fF on ``nd``.

3 Temperature compensation
--------------------------

The cell delay at a nearly constant starving current changes little with
temperature: in fallback mode it falls by 0.9 to 4.6% from -40 C to 125 C
on the bands chosen at 400 MHz (section 4.4). The compensated current must
therefore fall only slightly, by 7% in the core from -40 C to 125 C (tt).
The PTAT share was swept with the drift bench at the three corners. The
compensated drift on the band chosen at lock for each share tried is
listed in the following table, in %.

============ ======= ======= =======
PTAT share   tt      ss      ff
============ ======= ======= =======
33%          4.66    0.98    2.27
30%          3.34    0.49    not run
22%          0.70    not run 4.60
27%, drawn   1.72    0.63    2.05
============ ======= ======= =======

The sweep ran with the bias benches' earlier load (three lines of 18
cells and fine stages of 16 units a side), so its bands differ from those
of section 4.4. The 22% runs had the DAC output before its last scaling
(band currents about 14% lower). At tt the delay falls with temperature down to a share of
about 22%, while at ff it rises with temperature below about 29%, so no
share gives zero drift at both. The drawn share of 27% lies between the two
and was chosen once for all corners.

4 Measured figures
------------------

4.1 Band currents
~~~~~~~~~~~~~~~~~

The band currents are those of a probe of four NMOS units (one cell stage)
with its drain at VDD/2, compensated mode, at each corner's temperature.
They are listed in the following table in uA, with the smallest and largest
step between adjacent bands.

====== ===== ===== ===== ===== ===== ===== ===== ===== ===========
Corner 0     1     2     3     4     5     6     7     Steps
====== ===== ===== ===== ===== ===== ===== ===== ===== ===========
tt     148.1 114.6 89.1  68.8  53.8  41.4  32.2  24.9  1.281-1.299
ss     116.2 90.9  71.0  55.0  43.1  33.1  25.8  20.0  1.276-1.299
ff     187.5 145.0 113.3 87.8  67.8  52.4  41.1  32.0  1.277-1.294
====== ===== ===== ===== ===== ===== ===== ===== ===== ===========

Band 0 spans 5.81 to 5.95 times band 7.

A probe of four PMOS units carries 13 to 21% more than the NMOS probe at
band 0 and -3 to +2% at band 7 (the NMOS units run at 7/8 by design).

4.2 Cell delay and clock range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ends of the band table are set by the path's loads. The path bench
``line`` runs every band on the master path at tap 16 and fine code 0
against the replica path, with the bias at its operating point and the
loads of the analog top (tap inverters of 0.8u/0.4u at 0.13 um, fine
stages of 32 units a side). Its tau is the mean step from tap 4 to tap 16
(taps 1 to 3 see the gate's sharper edge), and D16 is the master path's delay minus the
replica path's. Its figures at the two corners that set the ends
(``signoff sim signoff/segtap.toml line``, 2026-12-21, rising edges) are
listed in the following table.

====== ============= ============== ============= ============== =========== ==========
Corner tau, band 0   D16, band 0    tau, band 7   D16, band 7    f_high      f_low
====== ============= ============== ============= ============== =========== ==========
ss     152.6 ps      2449 ps        380.3 ps      6111 ps        612.5 MHz   163.6 MHz
ff     84.2 ps       1350 ps        263.3 ps      4231 ps        1111 MHz    236.4 MHz
====== ============= ============== ============= ============== =========== ==========

The bench reads the first edges after 8 ns (bands 0 to 3) or 12 ns (bands
4 to 7) of switching. The same deck run by hand for one band with 60 ns
of switching (scratch runs, 2026-12-21) gives the figures of the
following table against what the loop needs.

========================== ======= ================= ================= =======================
Case                       Clock   tau, rise/fall    D16, rise/fall    Need
========================== ======= ================= ================= =======================
ss, band 0 (fastest)       533 MHz 152.7/153.1 ps    2449/2453 ps      D16 of 2626 ps or less
ff, band 7 (slowest)       300 MHz 263.8/258.7 ps    4240/4139 ps      tau of 229 ps or more
========================== ======= ================= ================= =======================

Band 0 at ss reaches 533 MHz with D16 of 1.31 T, inside the detector's
window of 1.5 T, and band 7 at ff keeps its falling tau 13% above what
300 MHz needs. The 60 ns runs lie within 0.5% of the bench's figures.

At ss band 0 the starving current is a weak lever. With the earlier tap
inverters (1.6u/0.8u) the band deck gave D16 of 2832 ps, and a DAC output
30% wider for every band (MD5 and MD6), which raised the probe currents
by 21% (NMOS) and 26% (PMOS), gave 2700 ps, only 4.7% less. There the
cell's switches and the tap load set most of the delay, so the band
currents were left as drawn (section 7.11 of *segtap design failures*).

4.3 Band steps and power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A band step is timed with one line switching at 533 MHz (a receiver, a lead
cell with its tap load and 17 cells with a tap mux) and the gate load of
the other line, the replica line and the three fine stages as unit devices
on ``vp`` and ``vn``, as the analog top holds them. The bias is preset at the first band, the band changes 5 ns
later, and the run ends 67 ns after the step. The settle time is the time
until the probe currents, averaged over one clock period, stay within 1%
of their final value (the mean of the last 10 ns). The step that a switching
line is run on is picked by a screen first: with every cell idle, the bias
takes each adjacent step from band 0 to band 7, the return from 7 to 0, the
jump from 0 to 7 and the two mode changes at bands 0 and 7, and the adjacent
step that settles last in the screen (3 to 4 at ss, 5 to 6 at tt and ff) is
then run under the switching line with the jump from 0 to 7, which a preset
can ask for. A jump up settles faster than the jump down, because the
diodes then run at the higher current (24.4 against 45.6 ns idle at ss).
Each mode of the screen is held 800 ns, because a mode change settles far
slower than a band step. At power-up the supply ramps from 0 in 200 ns with band 0, compensated
mode and every cell and fine stage idle, and the settle time is counted from the end
of the ramp. The results are listed in the following table.

====== ========== ========== ========== ============== ============ ======
Corner Power-up   Step 6-7   Jump 0-7   band_step_ns   Wait cycles  CPU
====== ========== ========== ========== ============== ============ ======
tt     173.5 ns   29.1 ns    36.6 ns    36.6 ns        6            100 s
ss     323.5 ns   39.6 ns    47.7 ns    47.7 ns        8            98 s
ff     91.5 ns    22.9 ns    29.3 ns    29.3 ns        5            103 s
====== ========== ========== ========== ============== ============ ======

Every corner meets the 400 ns of the ``bias_settle`` row and the 52.5 ns of
the ``band_step`` row.

The logic waits ceil(band_step_ns / 7.5 ns) + 1 logic cycles after a band
step (``wait_cycles_533``), 8 cycles with the slow corner's figure. The
slowest step is the slow corner's, where band 7 carries the least current.

4.4 Drift
~~~~~~~~~

The drift bench finds the band that a 400 MHz clock selects at the corner
(the first band whose D16 exceeds 2.5 ns, D16 taken as twice the delay of
8 cells on a switching line with the full gate load) and sweeps that band
over -40, 0, 25, 75 and 125 C in compensated mode and over -40, 25 and
125 C in fallback mode, at the corner's process and supply. Drift is the
spread of the delay divided by the delay at 25 C. The results are listed in
the following table.

====== ==== =========== ======== ============= ======
Corner Band Compensated Fallback tau at 25 C   CPU
====== ==== =========== ======== ============= ======
tt     4    1.80%       5.07%    175.6 ps      95 s
ss     1    2.28%       1.07%    160.9 ps      102 s
ff     5    1.92%       3.71%    169.8 ps      100 s
====== ==== =========== ======== ============= ======

The figures are of eight cells on a short line with their own bias. The
drift of the analog top's master path at a fixed code has not been
measured. The tau column is the compensated delay of one cell at 25 C. Fallback
mode is swept at three temperatures to keep the bench within its CPU
budget. Its delay was monotonic in temperature in every run (it falls at
tt and ff and rises at ss), and an earlier sweep over all five
temperatures gave the same fallback figures as the three-point sweep.

4.5 Power and supply
~~~~~~~~~~~~~~~~~~~~

Power is that of the bias alone, both diodes included and the line cells
excluded. Supply sensitivity is the change of the band current over 60 mV
around the corner's supply. The results are listed in the following table.

====== ============ ================= ============ =================
Corner Power band 0 Power, 400 MHz    Power band 7 Supply, bands 0/3/7
====== ============ ================= ============ =================
tt     0.615 mW     0.235 mW (band 4) 0.121 mW     +70/+71/+75 %/V
ss     0.471 mW     0.365 mW (band 1) 0.094 mW     +84/+74/+74 %/V
ff     0.798 mW     0.236 mW (band 5) 0.156 mW     +62/+66/+71 %/V
====== ============ ================= ============ =================

The middle column is the power on the band that 400 MHz selects at the
corner (section 4.4).

The band current rises with supply, mostly because MD5 has its drain on
``vp``, which follows ``vdd``, and MO2 has its drain on ``vn``, so the output
conductance of both mirrors adds current. The strongly starved cell slows
with supply at a fixed current, so the two partly cancel, but the current
wins: a line at ss, band 0, 533 MHz, runs 148.3, 141.2 and 134.9 ps a cell
at 1.11, 1.14 and 1.17 V (hand run of the drift deck with the DAC output
4% above the drawn one, 2026-12-21), which is -0.22 ps/mV a cell. Most of
that is the cell's own, not the current's. With ``vdd - vp`` and ``vn``
held, the strobe's slope against ``clk_out`` at ss is still -0.78 ps/mV
rising and -0.81 ps/mV falling, against -0.86 and -0.90 ps/mV with the bias
as drawn, because at ss band 1 the cells' switches set most of the delay
(section 2.4 of the analog top document).

4.6 Headroom and start-up
~~~~~~~~~~~~~~~~~~~~~~~~~

The headroom cases hold the supply at 1.14 V and the temperature at -40 C
with the highest VBE of the HBT model (wcs) and the lowest resistance (rppd
bcs), which gives the most current. The decks ``benches/char/bias_hrss.sp``
(MOS ss) and ``bias_hrff.sp`` (MOS ff) ramp the supply in 1 us with 36 idle
cells as load and were run by hand on 2026-12-21. Their results at band 0
are listed in the following table.

====== ===== ============ ============== ============== ========
Case   Mode  VBE of Q1    MP1 beyond sat MD1 beyond sat Start-up
====== ===== ============ ============== ============== ========
hrss   comp  0.776 V      0.214 V        0.519 V        yes
hrss   fall  0.786 V      0.197 V        0.503 V        yes
hrff   comp  0.777 V      0.214 V        0.630 V        yes
hrff   fall  0.787 V      0.198 V        0.615 V        yes
====== ===== ============ ============== ============== ========

No branch stacks more than one VBE and the saturation voltage of its PMOS,
and the start-up node ``su`` sits below 9 mV once the core runs.

4.7 Mismatch
~~~~~~~~~~~~

Four cells with tap loads, fed by ideal currents through diodes of the bias
units at 60 uA, were run with the kit's mismatch models (``mos_tt_mismatch``,
400 MHz, hand-run scratch deck, 2026-12-21, the NMOS diode at 0.93 of the
PMOS diode's current as at band 4). The sigma of the four-cell delay is
listed in the following table.

============================================ ============ ============
Cell                                         Rising       Falling
============================================ ============ ============
first sizing (units 1.6u/0.26u, 0.5u/0.26u)  11.1 ps      14.4 ps
drawn cell (units 1.2u/0.2u, 1u/0.52u)       8.5 ps       7.6 ps
drawn cell, PMOS starving devices 9.6u/0.4u   8.0 ps       7.4 ps
============================================ ============ ============

The drawn cell had 20 seeds and the others 16.

The mean four-cell delay of the drawn cell is 643 ps rising and 630 ps
falling in that run. Section 7.7 of *segtap design failures* lists the
other sizings tried.

The NMOS starving devices set most of the mismatch. Enlarging the switches
slowed the cell more than it reduced the sigma.

5 Open items
------------

The following items are known and not closed.

* Mismatch. Four cells give a sigma of 8.5 ps rising and 7.6 ps falling
  against the 4.8 ps of the mismatch budget. A larger starving area slows
  the band step with the same diode current, so the budget needs either
  more diode current or a buffer that drives ``vp`` and ``vn`` from a small
  diode.
* Supply. The band current rises 60 to 90 %/V, so the cell delay falls
  with supply. A cascode on MD5 and MO2 would hold it, but it has no
  headroom at band 0 on the slow corner, where ``vp`` sits at 0.31 V. Held
  lines would still leave 27.0 ps at ss against the 25 ps of the ripple
  row, and no supply coefficient of the lines meets ss and ff together
  (section 7.12 of *segtap design failures*), so the remaining fix lies
  in the cells.
* Power. The bias takes 0.235 mW at tt on band 4, the band that
  400 MHz selects, against about 0.2 mW, because both diodes carry a cell
  stage's current so that a band step settles within the logic's wait.
* Not run with these cells: noise, mismatch of the core and of the DAC,
  and ``bias_sscold.sp`` and ``bias_ffhot.sp``.
