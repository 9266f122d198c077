.. ------------------------------------------------------------------
.. line.rst    Signal paths: lines, tap mux and fine stage
.. ------------------------------------------------------------------

Signal paths (delay_line, replica_line, tap_mux, tap_load, replica_mux, fine_stage)
===================================================================================

Each of the three paths starts with the kit clock gate (``sg13g2_lgcp_1``)
and one lead cell, a ``delay_cell`` on the shared bias. The master and slave
paths continue with 16 cells, the tap mux and the fine stage. The replica
path is the lead cell into ``replica_mux``, a copy of one input path of the
tap mux with its loads and its select decoder, followed by a fine stage at
code 0. Every mux input
is therefore driven by a cell, and the master at tap C differs from the
replica by exactly C cells and its fine code. The delay cell and the bias
are described in the bias datasheet (section 1.6).

Every figure below comes from the xschem netlists in ngspice 45 with kit
junction areas and the wire loads drawn in the schematics, at the corners
of the following table. The line figures are from the command bench
``line`` through ``signoff sim`` on 2026-12-21. The mismatch figures of the
second cut are from ``benches/mismatch.py`` run one sample at a time with
the sample headers that ``signoff sim`` writes (seeds 1 to 60).

====== ===== ====== ====== =====================
Corner MOS   VDD    Temp   rppd, cap_cmim, npn
====== ===== ====== ====== =====================
tt     tt    1.20 V 25 C   typ
ss     ss    1.14 V 125 C  wcs
ff     ff    1.26 V -40 C  bcs
====== ===== ====== ====== =====================

1 Design
--------

1.1 Lines and replica
~~~~~~~~~~~~~~~~~~~~~

``delay_line`` (``spice/delay_line.spice``) is the lead cell, 16 cells and
a dummy cell after tap 16. The lead cell's output carries a
``replica_mux`` with its output open, so the lead cells of the lines and of
the replica carry exactly the same load.
``replica_line`` is a lead cell whose output drives ``replica_mux`` and a
dummy cell, as a tap drives its mux input and the next cell. The analog top
feeds the replica's output to input 0 of its fine stage with the selects
at 0.

1.2 Ports
~~~~~~~~~

The ports are listed in the following table, in the order of the
``.subckt`` line. Every cell also has ``vdd vss`` last.

============= ===========================================================================
Cell          Ports
============= ===========================================================================
delay_line    ``in``, ``tap1`` to ``tap16``, ``vn vp``
replica_line  ``in out vn vp``
tap_mux       ``tap1`` to ``tap16``, ``sel2 sel3 out0 out1 out2 out3``
tap_load      ``in``
replica_mux   ``in out``
fine_stage    ``in0 in1 in2 in3 sel0 sel1 fine0 fine1 fine2 fine3 fine4 vn vp out``
============= ===========================================================================

With ``s = 2*sel3 + sel2``, ``out_j`` of ``tap_mux`` carries tap
``4s+j+1``, and ``fine_stage`` passes ``in_(2*sel1+sel0)``, so the code
``{sel3..sel0}`` is C-1 for tap C. Selects and fine bits are full-swing
register outputs of true polarity.

1.3 Tap mux
~~~~~~~~~~~

Each tap drives one inverter (0.4u/0.13u N, 0.8u/0.13u P, about 2 fF),
whatever the select, so every cell of a line carries the same load. The
inverter outputs pass one level of transmission gates, enabled by a 2-to-4
decoder of ``sel3`` and ``sel2``, onto four nodes, and an inverter on each
restores the edge for the fine stage. ``replica_mux`` holds one such path
with the three deselected gates on its node, and drives its gate through a
copy of the decoder whose enable also carries the gates of the other three
taps. The selected gate's channel charge bounces its enable by a few ps of
delay, so a replica gate tied to the rails would be faster than the
master's (design failures, section 8.11). The tap inverter is the
smallest device that the slow tap edge meets. Its gate area sets the tap
load, and a larger one slowed the fastest band at ss past the 533 MHz
limit (design failures, section 8.2), so it is drawn at minimum length, which gives the most
drive for its area.

1.4 Fine stage
~~~~~~~~~~~~~~

The last mux level is four transmission gates with a decoded select. Two
equal inverting starved stages follow, each starving on 32 bias units a
side (8 times ``I_band``), and each output node (``f1``, ``f2``) carries
half of the switched load. Each output edge therefore holds one rising and
one falling starved transition, and the rising and falling fine steps match
without any P/N trim. A pair of inverters between the stages gives stage 2
a sharp input edge whatever the code, and the output inverter pair sees
``f2`` through an inverter of the same size, so both nodes carry the same
fixed load.

Each node carries five cap_cmim strips of length 1.29 um, switched at the
top plate by a transmission gate. The unit strip is 1.56 um wide (3.24 fF
at typical), which keeps K inside the 8 to 15.5 that the step calibration
accepts on the bands that serve 300 to 533 MHz, at the corners and at their
crossings (section 4.4). An open gate leaves no plate floating on
the node, so an unselected bit adds only the gate's junction. The switch of
bit k has 2^(k+1) fingers of the bit-0 finger pair, so its drain grows
exactly with the bit. Its outer source diffusions do not, and each strip is
widened by 0.10 unit for every unit above one to make up the junction its
switch lacks. The switches have five times the delay cell's W/L at eight
times its current, so the fine step follows the cell's delay over the bands
(section 5.2).

1.5 Device counts
~~~~~~~~~~~~~~~~~

The device counts are listed in the following table.

============ =========== === ==========
Cell         Transistors MIM Wire loads
============ =========== === ==========
tap_mux      100         0   24
tap_load     4           0   1
replica_mux  24          0   3
fine_stage   82          10  4
============ =========== === ==========

2 Line bench
------------

2.1 Method
~~~~~~~~~~

``benches/line.py`` runs one deck for each band: the bias, the receiver,
the kit gates, the master line with the tap mux at tap 16 and its fine
stage at code 0, and two replica paths with their fine stages at codes 0
and 31, each fine stage loaded by a detector input and a strobe buffer as
in the analog top. The bias starts from its operating point at that band
(``.nodeset``), and the line switches for 8 ns (bands 0 to 3, 400 MHz) or
12 ns (bands 4 and 5 at 300 MHz, bands 6 and 7 at 200 MHz) before the read
edge leaves the receiver. Each band runs near the clocks it locks, so its
fine nodes settle within half a period.
The read edge is followed cell by cell along the line and through every
path, on both edges. The fine step is read on the replica pair, so no code
changes during the read.

The figures of one band are defined as follows. The path delay at tap C is
``D_C = D16 - (t16 - tC)``, where D16 is the master output less the replica
output and tC the tap's own delay. tau is the mean step from tap 4 to tap
16, and delta is the difference of the two replica outputs divided by 31.

2.2 Lock range of a band
~~~~~~~~~~~~~~~~~~~~~~~~

A band locks a period T when the search accepts it and some code of taps 9
to 16 and fine 0 to 31 gives D = T. The search accepts a band where tap 16
reads late and tap 10 early, both read on the detector's window of T/2 to
3T/2 (architecture, section 6), so a band locks the periods

    max(D10, D16 / 1.5) < T < D16

at fine 0. Taps 9 to 16 with the fine range cover that interval, because
D9 lies below D10 and D16 + 31 delta above D16. The clock range and the
overlap follow from these intervals.

====================== =======================================================================
Figure                 Definition
====================== =======================================================================
``f_low_mhz``          1 / (longest D16 of any band)
``f_high_mhz``         1 / (shortest lower bound of any band)
``band_overlap_pct``   least period range that two adjacent bands both lock, as a share of the
                       narrower band's range (negative for a gap)
``fine_span_steps``    least 31 delta / tau over the bands and both edges
``fine_inl_lsb``       largest INL over codes 0 to 31, both edges, band 3
``path_offset_ps``     D16 less the 16 cells from the lead cell's output to tap 16, largest of
                       the bands and edges
====================== =======================================================================

The INL deck holds the bias, a replica path and one fine stage whose code
steps through 0 to 31, two clock periods a code at 400 MHz, with each code
change placed after the previous falling edge has left the stage. The delay
from the fine stage input to its output is read in the second period of
every code, and the INL is taken against the line through codes 0 and 31.

3 Mismatch bench
----------------

``benches/mismatch.py`` runs one mismatch sample with the header that
signoff writes for it. The master path is at tap 15 and fine 8, the slave at
tap 3 and fine 10 (K - 1 at the design K of 11) and the replica at code 0,
all from one bias at band 3 and 400 MHz. Lines are cut after the cell that
follows the selected tap, and ``replica_mux`` stands in for the selected
path of each tap mux, since it holds the same devices and loads. Every
path's edges are read at the gate, the lead cell, the selected tap, the mux
and the fine stage output, on the first rising edge of the clock and on the
falling edge that follows it, and the slave error of each edge is

    S - M/4 - 3R/4

over the path delays from the receiver output. The same weights on each
block's delay give its share (gate, lead, cells, mux and fine), and the
shares add up to the error. The transient stops at the master's first
falling edge, the last edge read.

The bench prints the figures listed in the following table. The
``slave_mismatch`` row takes the sigma of ``slave_error_ps`` over its 30
samples, so the row reads the rising edge as before.

=========================== ======= ===============================================
Figure                      Edge    Meaning
=========================== ======= ===============================================
``slave_error_ps``          rising  Slave error S - M/4 - 3R/4, in ps
``<block>_share_ps``        rising  Share of gate, lead, cells, mux or fine, in ps
``slave_error_fall_ps``     falling Slave error S - M/4 - 3R/4, in ps
``<block>_share_fall_ps``   falling Share of gate, lead, cells, mux or fine, in ps
``cpu_s``                           CPU time of the sample, in s
=========================== ======= ===============================================

4 Measured figures
------------------

4.1 First cut
~~~~~~~~~~~~~

The first cut's figures in the following table are those of the design
review of the first cut (findings F1, F2 and F4) and of this document's
first issue (``benches/char/line_cells.sp``, ideal band currents). They
were not rerun on the line and mismatch benches, whose replica and lead
cells the first cut lacks.

=================================== ==================== ==================
Quantity                            First cut            Source
=================================== ==================== ==================
Lowest clock some band locks        385 to 407 MHz ff,   review F1
                                    311 MHz tt
Fine step, rising / falling         12.69 / 15.81 ps tt  review F4
                                    (band 6)
Fine INL, rising / falling          -0.98 / +1.21 LSB    first issue 5.2
Mux and fine stage, sigma           20.7 ps              review F2
Four cells, sigma                   11.7 ps              review F2
Slave error, sigma                  about 29 ps          review F2
=================================== ==================== ==================

4.2 Second cut
~~~~~~~~~~~~~~

The band figures of the second cut are listed in the following table, from
the line bench at the three corners on 2026-12-22 (``signoff sim``), with
the decoded replica mux, the lead cells loaded by it and the fine unit of
section 1.4. tau and D16 are in ps, and delta is the rising and falling fine
step in ps.

====== ===== ===== ===== =========== ===== ===== ===== =========== ===== ===== ===== ===========
Corner tt                            ss                            ff
------ ----------------------------- ----------------------------- -----------------------------
Band   tau   D16   K     delta       tau   D16   K     delta       tau   D16   K     delta
====== ===== ===== ===== =========== ===== ===== ===== =========== ===== ===== ===== ===========
0      112.3 1799  11.80 9.52/9.32   152.6 2445  11.01 13.86/13.58 84.1  1348  12.57 6.69/6.62
1      121.5 1947  11.90 10.21/10.04 163.2 2614  11.16 14.62/14.32 92.2  1476  12.71 7.25/7.18
2      133.9 2146  11.88 11.28/11.17 177.3 2840  11.28 15.71/15.42 103.0 1647  12.56 8.20/8.25
3      152.3 2442  11.56 13.18/13.19 197.3 3161  11.25 17.53/17.20 118.7 1901  11.94 9.94/9.99
4      176.5 2829  10.95 16.11/16.15 223.3 3581  10.93 20.43/20.36 140.8 2255  11.25 12.52/12.53
5      212.4 3398  10.34 20.53/20.58 263.0 4212  10.30 25.52/25.31 170.9 2747  10.60 16.12/16.06
6      256.8 4127  9.84  26.10/25.98 314.2 5030  9.70  32.40/32.49 209.1 3349  10.44 20.03/19.96
7      319.5 5104  9.57  33.37/33.40 382.6 6131  9.30  41.15/40.78 262.4 4219  10.18 25.78/25.48
====== ===== ===== ===== =========== ===== ===== ===== =========== ===== ===== ===== ===========

K lies between 9.3 and 12.7, and the rising and falling fine steps agree
within 3% at every band and corner. The figures against their rows are
listed in the following table.

===================== ======= ======= ======= ============= ======
Figure                tt      ss      ff      Limit         Met
===================== ======= ======= ======= ============= ======
``f_low_mhz``         195.9   163.1   237.0   300 at most   yes
``f_high_mhz``        833.6   613.5   1112.0  533 at least  yes
``band_overlap_pct``  52.7    56.2    48.0    10 at least   yes
``fine_span_steps``   2.588   2.705   2.439   2.0 at least  yes
``fine_inl_lsb``      0.33    0.38    0.44    0.5 at most   yes
``path_offset_ps``    10.36   -7.97   12.66   -5 to 5       no
``tran_iterations``   67053   63510   71161   82000 at most yes
``cpu_s``             199     165     216     (printed)
===================== ======= ======= ======= ============= ======

The INL is 0.29, 0.22 and 0.44 LSB on rising edges and 0.33, 0.38 and
0.42 LSB on falling edges (tt, ss, ff). With the fine unit 1.2 times smaller
(2026-12-21) the INL was 0.22, 0.30 and 0.33 LSB and the path offset 9.21,
-5.17 and 12.34 ps, so the larger unit costs about 0.1 LSB at ff and moves
the path offset by 1.2, -2.8 and 0.3 ps. Before the decoded replica mux and
the lead load the path offset was 10.6 ps (tt), 5.3 ps (ss) and 13.0 ps
(ff). The CPU times were taken with other simulations on the machine, which
moves them by up to a quarter.

4.3 Mismatch
~~~~~~~~~~~~

The mismatch figures are listed in the following table, as sigma over the
samples of the mismatch bench at tt on 2026-12-21: the second cut with the
decoded replica mux over seeds 1 to 30, 31 to 60 and both, the same cut
before that change over seeds 1 to 30, and the last sample set of the third
sizing attempt (tap inverters of 0.8u/0.13u N, 12 samples). The shares add
up to the error in every sample.

=================== ======= ======= ======= ======== ================= ========
Share, sigma in ps  1-30    31-60   1-60    Before   Tap inverter 0.8u Budget
=================== ======= ======= ======= ======== ================= ========
Gates               2.78    2.03    2.45    2.79     2.78
Lead cells          2.60    3.03    2.80    2.61     2.05
Cells               6.23    7.22    6.71    7.76     7.52              5.4
Mux                 9.41    7.47    8.53    8.83     4.59              3.8 with
Fine stage          5.76    5.62    5.65    5.54     7.48              the mux
Slave error         13.70   11.67   12.62   14.40    9.49              8.33
=================== ======= ======= ======= ======== ================= ========

These columns were taken with the fine unit 1.2 times smaller and the
slave at fine 12. With the unit of section 1.4 and the slave at fine 10
the whole CI run at commit 40a92bf gives 13.83 ps over seeds 1 to 30
(gates 2.78, lead cells 2.60, cells 6.24, mux 9.41 and fine stage 5.71 ps)
and 9.11 ps on the falling edge.

The devices added to ``replica_mux`` change the order in which a sample
draws its parameters, so the columns before and after are different sample
sets of the same signal-path devices. Two sets of 30 seeds of one design
differ by 1.9 ps in the mux share, and the 60 samples put the mux and fine
stage shares at 8.5 and 5.7 ps against 8.8 and 5.5 ps before.

Before the change the same bench gave 21.4 ps at ss over 30 samples, of
which gates 3.5, lead cells 3.8, cells 10.4, mux 13.4 and fine stage 7.2 ps (15.8 CPU s a
sample), and at ff 9.96 ps, of which gates 1.4, lead cells 2.0, cells 5.9,
mux 6.0 and fine stage 4.3 ps (12.5 CPU s a sample).

The budget of the cells holds the four slave cells (4.8 ps) and the
master's share (2.4 ps), and that of the mux and fine stage three blocks of
3 ps with the weights 1, 3/4 and 1/4. The smaller tap inverter that range_high
needs at ss (design failures, section 8.2) nearly doubled the mux share, so
the tap load trades the clock range against the slave mismatch.

The falling edge is read in the same run as the rising one. Its figures
are listed in the following table beside the rising edge of the same
samples (mismatch bench, tt, seeds 1 to 30, 2026-12-21, with KLU for the
operating point). The rising column equals the 1-30 column above.

=================== ======= ======= ========
Share, sigma in ps  Rising  Falling Budget
=================== ======= ======= ========
Gates               2.78    1.81
Lead cells          2.60    3.19
Cells               6.23    6.53    5.4
Mux                 9.41    6.67    3.8 with
Fine stage          5.76    4.55    the mux
Slave error         13.70   9.00    8.33
=================== ======= ======= ========

The falling edge misses the budget by less than the rising edge, mostly
because its mux share is 2.7 ps lower, but it misses as well. The two
errors of one sample differ by up to 44 ps (seed 3 reads 36.8 ps rising
and -7.6 ps falling), and their difference has a sigma of 16.7 ps, about
what two unrelated errors would give, so each edge needs its own figure. The bench takes
12.1 CPU s a sample on average (8.7 to 15.3 s, 362 s for the 30 samples,
with other simulations on the machine).

4.4 Corner crossings
~~~~~~~~~~~~~~~~~~~~

The fine step follows the MIM capacitance and the coarse step the
transistors and the temperature, so K is largest with bcs passives, -40 C
and 1.14 V and smallest with wcs passives, 125 C and 1.26 V. The crossing
bench (``benches/crossing.py``) runs the line bench's band deck at every
band with the corner's transistors at those crossings, the slow corner at
the cold one, the fast corner at the hot one and the typical corner at
both. It takes K on both edges over the bands whose lock range (section
2.2) meets 300 to 533 MHz, and runs the behavioural model from reset at
300 and 533 MHz on the band decks' delays with the detector, divider and
band-step time constants of the same crossing. The results are listed in
the following table (``signoff sim ... crossing`` at each corner and the
whole CI run at commit 40a92bf, 2026-12-22, with the same figures). Every
crossing row is met.

============================ ====== =========== ========== ============ ============
Crossing                     Bands  K           Fine span  Lock 300 MHz Lock 533 MHz
============================ ====== =========== ========== ============ ============
ss, bcs, -40 C, 1.14 V       0 to 6 13.13-14.77 2.10       1.78 us      0.58 us
tt, bcs, -40 C, 1.14 V       0 to 6 11.78-13.76 2.25       1.93 us      0.58 us
tt, wcs, 125 C, 1.26 V       1 to 6 8.51-10.34  3.00       2.03 us      0.80 us
ff, wcs, 125 C, 1.26 V       3 to 6 8.70-9.77   3.17       2.31 us      0.97 us
============================ ====== =========== ========== ============ ============

With the fine unit 1.2 times smaller, the same bench at the slow corner
gave K of 15.23 to 16.95 and a fine span of 1.83, and the model did not
lock at 300 MHz (design failures, section 13.1). The bench takes about 200
CPU s a crossing.

5 Open items
------------

5.1 Slave mismatch
~~~~~~~~~~~~~~~~~~

The slave error is 13.8 ps sigma at tt over 30 samples against 8.33 ps on
the rising edge, and 9.1 ps on the falling edge (section 4.3).
The cells' share (6.7 ps) is near the limit by itself, and the mux share comes from the
tap inverter that sees the slow tap edge. A larger tap inverter moves the
fastest band at ss towards the 533 MHz limit and the balance of the cell,
so the next step is a cell whose stage 2 is sized for a larger tap load.

5.2 Path offset
~~~~~~~~~~~~~~~

The master path at fine 0, less its 16 cells, differs from the replica by
up to 12.7 ps (ff) against 5 ps. The mux and detector take under 1.7 ps of
it with ideal bias lines. The rest is the ripple that the fine stages and
cells put on ``vn`` and ``vp``, which the master meets D16 after the
replica (design failures, sections 8.10 to 8.12). Filters and 2 pF of
decoupling on each line met the row at every corner but slowed the bias's
band step at ss past its limit, so the row waits for a bias with a lower
output impedance.

5.3 CPU time
~~~~~~~~~~~~

The mismatch bench takes about 12 CPU s a sample against 4 s with both
edges read (design failures, sections 8.6, 8.7 and 8.14). The line bench
takes 165 to 216 CPU s a corner and stays within the row ``line_work``, the
transient iterations that 240 CPU s held in the whole CI run at dba7ea3
(section 4.2).

5.4 Bias disturbance by the fine code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A fine-code change from 0 to 31 moves D16 by about 40 ps at band 7 (tt)
for about 10 ns, through the starving devices' gate-drain capacitance on
``vn`` and ``vp`` (design failures, section 8.4). In lock the code moves
one step at a time, so the effect is a fraction of a step, but the K
calibration sees it over 13 codes. In the closed loop at the cold crossing
(ss transistors, bcs passives, -40 C, 1.14 V, 301 MHz), the first fb edge
after a one-step move lay 1.19 ps short of the move on average over 23
moves, inside the master path's edge-to-edge jitter of 3.6 ps rms at a
held code (``make calibration-loop CASE=cold_301``, bench of commit
9f03f7f with the logic of commit d4e78e4, design failures 13.5). The
logic's calibration windows allow for both (logic datasheet, section 1.5).

6 Testbenches
-------------

The benches run as ``signoff sim signoff/segtap.toml line --corner NAME``,
``signoff sim signoff/segtap.toml mismatch --corner NAME`` and ``signoff
sim signoff/segtap.toml crossing --corner NAME``. The mismatch bench runs
every sample of the ``slave_mismatch`` row (30 seeds).
