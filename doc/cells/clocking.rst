Clocking cells (pd, div4, code_flop)
====================================

The three cells in this section handle the timing side of the loop. ``pd``
compares the replica path (``ref``) with the master path (``fb``) and hands
its decision to the logic as ``early``. ``div4`` divides the received clock
by 4 to make ``clk_logic``. ``code_flop`` holds one bit of the code
registers of the analog top. All three are xschem leaves of kit transistors
with estimated wire loads.

Every figure below is from the schematic netlist (``build/netlist``),
simulated in ngspice 45 with the decks in ``benches/char``. The corners are
tt (1.20 V, 25 C), ss (1.14 V, 125 C), ff (1.26 V, -40 C) and, where listed,
the crossings sc (ss, 1.14 V, -40 C) and fh (ff, 1.14 V, 125 C).

1 Phase detector (pd)
---------------------

1.1 Design
~~~~~~~~~~

Each of ``ref`` and ``fb`` enters through one standard input stage, an
inverter of sg13_lv_nmos 1.2/0.8 um and sg13_lv_pmos 2.4/0.8 um, so the two
fine stages see equal loads. The inverted signals ``refb`` and ``fbb`` drive
a StrongARM sense amplifier with a PMOS input pair and a PMOS tail. The tail
is switched by ``refb`` itself, so the amplifier evaluates on the rising
edge of ``ref`` and rests in reset while ``ref`` is low. Its two inputs are
``refb`` and ``fbb``. When ``fb`` rose first, ``fbb`` is lower than
``refb`` throughout the edge and the fb side wins (``early`` = 1). When
``fb`` is still low, ``fbb`` stays high and the ref side wins (``early`` =
0). At zero skew the two inputs fall together, so the decision point needs
no reference voltage and moves little with edge rate and corner (section
1.4). The cell therefore holds no resistor divider.

The balance of the two input stages sets the offset, so ``fbb`` carries
dummies of the devices that ``refb`` drives beyond the input pair: a copy of
the tail and one NMOS of three fingers for the two output resets and the
equalizer. In reset the outputs are pulled low and an NMOS shorts the two
internal nodes ``xr`` and ``xf``, which removes most of the memory of the
previous decision. A NOR SR latch holds the decision through the reset
phase, and a C2MOS flop (the ``code_flop`` circuit) clocked by the rising
edge of ``clk_logic`` gives ``early``.

1.2 Ports
~~~~~~~~~

The ports are listed in the following table.

=========== ===== ==========================================================
Port        Dir   Function
=========== ===== ==========================================================
ref         in    replica path output, decision at its rising edge
fb          in    master path output
clk_logic   in    logic clock, ``early`` changes after its rising edge
early       out   1 when ``fb`` rose before ``ref``
vdd         inout supply
vss         inout ground
=========== ===== ==========================================================

1.3 Devices
~~~~~~~~~~~

The cell holds 34 transistors, the budget. The groups are listed in the
following table (all lengths 0.13 um unless stated).

===================== ===== ==========================================================
Group                 Count Sizes
===================== ===== ==========================================================
input stages          4     NMOS 1.2/0.8, PMOS 2.4/0.8
tail and input pair   3     tail 1.5, inputs 1.0
regeneration          4     PMOS 0.6, NMOS 0.5
resets, equalizer     3     NMOS 0.3
fbb dummies           2     PMOS 1.5, NMOS 0.9 in 3 fingers
SR latch              8     NOR2, PMOS 0.8, NMOS 0.4
retiming flop         10    as ``code_flop``
===================== ===== ==========================================================

1.4 Decision offset
~~~~~~~~~~~~~~~~~~~

The offset is the fb-ref skew at which the decision flips, positive when
``fb`` is late. ``benches/char/pd_offset.sp`` finds it by bisection over
14 runs at 400 MHz. Each run holds two test cycles, one after a forced
``early`` = 0 (fb 200 ps late) and one after a forced ``early`` = 1 (fb 200
ps early), and the offset is the mean of the two thresholds. Half their
difference is the memory of the previous decision, which in every run moved
the threshold towards the opposite decision. ``ref`` and ``fb`` come
from ideal sources through two inverters sized as a fine stage output
(NMOS 4 um, PMOS 8 um in the second stage), and each also loads a second
standard input stage for the strobe buffer and 3 fF of wire. The results
are given in the following table.

====== ============ ========= ========= ========= ============
Corner ref 10-90%   Offset    Memory    Latch     Deck
       (ps)         (ps)      (ps)      (ps)
====== ============ ========= ========= ========= ============
tt     78           -0.73     +/-1.03   300       pd_offset.sp
ss     97           -1.56     +/-0.65   451       pd_offset.sp
ff     63           -0.27     +/-1.12   209       pd_offset.sp
sc     92           -1.12     +/-0.99   374       pd_offset.sp
fh     71           -0.22     +/-0.84   317       pd_offset.sp
====== ============ ========= ========= ========= ============

The latch column is the time from ``ref`` at 50% to the SR latch output at
50% for a 200 ps skew. The specification allows +/-10 ps.

The same deck with the drivers at half strength (104 to 177 ps edges) gave
-0.78 ps at tt, -1.60 ps at ss and -0.30 ps at ff. With drivers of the
standard input size instead (NMOS 1.2/0.8, PMOS 2.4/0.8), the edges into
the two input stages take about 1 ns at tt and 1.2 ns at ss and do not
settle within half a period at 400 MHz. The threshold then follows the
previous cycle by +/-27 ps at tt and by more than +/-60 ps at ss. The fine
stage output must therefore drive the load of section 1.5 with edges of
the order of 100 ps, as the two stronger drivers do.

1.5 Input load
~~~~~~~~~~~~~~

Each of ``ref`` and ``fb`` draws the charge of 29.4 fF at tt, 28.1 fF at
ss and 31.6 fF at ff from its fine stage, Miller charge included
(``pd_input_load.sp``, 60 ps edges). A strobe buffer input of the same
stage adds as much again.

1.6 Retiming
~~~~~~~~~~~~

``benches/char/pd_retime.sp`` runs the received clock through the real
``div4`` (loaded as in the analog top) into ``clk_logic``, and delays
``ref`` by 0.3 or 0.7 ns from the received edge at the pins. ``fb`` runs
100 ps early, late, late, so the latch changes next to every phase of
``clk_logic``. For each rising edge of ``clk_logic`` the deck measures the
time from the last change of the latch output to the edge (before) and from
the edge to the next change (after), and checks that ``early`` takes the
latch value. The smallest windows over 300 and 533 MHz and both ``ref``
delays are given in the following table, beside the setup and hold of the
flop from section 3.3.

====== ========= ========= ========= ========= ==================== ==============
Corner Before    After     Setup     Hold      ``early`` clock-to-q Wrong samples
       (ps)      (ps)      (ps)      (ps)      (ps)
====== ========= ========= ========= ========= ==================== ==============
tt     884       552       154       59        128                  0
ss     776       646       214       77        182                  0
ff     1000      448       106       9         89                   0
sc     789       615       not run   not run   183                  0
fh     889       562       not run   not run   111                  0
====== ========= ========= ========= ========= ==================== ==============

The least margin at tt, ss and ff is 439 ps on the hold side at ff, so the
flop never samples the latch while it changes. The windows at the two
crossings lie between those of the corners. Note that ``early`` changes 89
to 183 ps after ``clk_logic`` at the pd pin, which the logic must hold
against its own clock insertion delay.

2 Divide-by-4 (div4)
--------------------

2.1 Design
~~~~~~~~~~

Two true single-phase clocked flops, both clocked by ``in``, form a two-bit
Johnson counter. Each flop is the nine-transistor positive-edge type and
gives the inverse of its input. Flop A takes the output of flop B, and flop
B takes ``out``, the output of flop A through an inverter that also drives
the load. All four states of the counter lie on the cycle, so the divider
needs no reset and divides by 4 from the first edges after power-up, with a
duty cycle of 50%.

The stage 3 output of this flop type dips while it should stay high,
because stage 2 discharges at the same edge. The dip is kept small by
making stage 2 strong (1 um) and stage 3 weaker (0.6 um). It reaches at
most 223 mV on the output of flop A, and ``out`` sees it only as a bump of
a few millivolts. The flops are dynamic.
When ``in`` stops, the state leaks away, and the divider restarts in an
arbitrary phase.

2.2 Ports and devices
~~~~~~~~~~~~~~~~~~~~~

The ports are listed in the following table.

====== ===== ==============================================================
Port   Dir   Function
====== ===== ==============================================================
in     in    received clock, 300 to 533 MHz
out    out   ``clk_logic``, 75 to 133 MHz
vdd    inout supply
vss    inout ground
====== ===== ==============================================================

The cell holds 20 transistors (budget 22): nine in each flop and two in the
output inverter (PMOS 2 um and NMOS 1 um in two fingers, for about 40 fF).

2.3 Measured figures
~~~~~~~~~~~~~~~~~~~~

``benches/char/div4_count.sp`` ramps the supply from 0 in 20 ns with the
clock already running, then runs 72 input cycles. The clock comes through
200 ohm and a kit buffer and also drives a kit clock gate. ``out`` drives
the real ``pd``, two ``code_flop`` data inputs, a kit buffer for the logic
clock and 20 fF. Every output period after the supply reaches 90% must last
4 input periods. The results are given in the following table.

====== ========== ========== ============ ========= ============= ============
Corner Miscounts  Miscounts  Delay        Duty      Bump on out   Deck
       300 MHz    533 MHz    (ns)         (%)       (mV)
====== ========== ========== ============ ========= ============= ============
tt     0          0          0.157        50.2      4.2           div4_count.sp
ss     0          0          0.218        50.3      3.8           div4_count.sp
ff     0          0          0.115        50.1      4.9           div4_count.sp
sc     0          0          0.222        50.2      4.0           div4_count.sp
fh     0          0          0.143        50.2      4.2           div4_count.sp
====== ========== ========== ============ ========= ============= ============

The delay runs from the received edge to the rising edge of ``out``, both
at 50%, and is the same at both frequencies within 1 ps. The duty cycle
column holds the larger value of the two frequencies.

3 Code register flop (code_flop)
--------------------------------

3.1 Design
~~~~~~~~~~

The flop is a C2MOS master-slave pair with a local clock inverter and a
static output stage, fourteen transistors in all. The master is transparent
while ``clk`` is low and the slave while it is high. In both clocked
inverters the clocked devices sit next to the output, so a change of ``d``
while the master is closed does not couple onto the held node. The slave
drives an internal node ``s``, held between clock pulses by a weak keeper,
and ``q`` is driven from the keeper's sense node by a static inverter. An
earlier version drove ``q`` from the slave itself, so the mux and fine
selects floated between the register's loads, once a logic cycle, and rode
up to 80 mV on the fine stage's switching (failure notes, section 12.11).

3.2 Ports and devices
~~~~~~~~~~~~~~~~~~~~~

The ports are listed in the following table.

====== ===== ==============================================================
Port   Dir   Function
====== ===== ==============================================================
d      in    data
clk    in    clock, from a kit clock gate or a buffered line tap
q      out   data out, drives one mux select (about 10 fF)
vdd    inout supply
vss    inout ground
====== ===== ==============================================================

The master uses PMOS 0.6 and NMOS 0.3 um, the slave PMOS 1.2 and NMOS 0.6
um, the clock inverter PMOS 0.6 and NMOS 0.3 um, the keeper's sense
inverter PMOS 0.3 and NMOS 0.15 um and the output inverter PMOS 1.2 and
NMOS 0.6 um for the 10 fF on ``q``. The clock pin draws the charge of
3.3 fF (``code_flop_clock_load.sp``, tt).

3.3 Timing
~~~~~~~~~~

In ``benches/char/code_flop_setup_hold.sp`` the flop is clocked at 400 MHz
by a kit ``sg13g2_lgcp_1`` whose output also carries eight more flops
(lumped as 26 fF) and 5 fF of wire. ``d`` comes through a kit buffer, and
``q`` drives a kit inverter and 7 fF. Setup and hold are found by bisection
and measured between ``d`` and ``clk`` at the pins, both at 50%. A time
passes when ``q`` reaches its new value within 1.1 times the clock-to-q of
an early change and, for hold, stays within 10% of the rail until the next
edge. The results are given in the following table.

====== =========== =========== ========== ========== ========== ==========
Corner Clock-to-q  Clock-to-q  Setup      Setup      Hold       Hold
       rise (ps)   fall (ps)   rise (ps)  fall (ps)  rise (ps)  fall (ps)
====== =========== =========== ========== ========== ========== ==========
tt     175         154         56         154        59         19
ss     250         222         81         214        77         29
ff     120         110         45         106        -57        9
====== =========== =========== ========== ========== ========== ==========

Rise and fall name the edge of ``q``. A negative hold means that ``d`` may
already change before the edge. The table and section 3.4 were measured on
the flop without its output stage and have not been run again. The stage
adds two inverter delays to clock-to-q. In the analog top at the slow
corner the register took 580 ps from its clock input, through the clock
gate, to the fine bits (open-loop deck, 2026-12-21).

3.4 Runts and retention
~~~~~~~~~~~~~~~~~~~~~~~

``benches/char/code_flop_glitch.sp`` clocks a register of nine real flops
from the clock gate at 300 and 533 MHz. ``d`` changes while ``clk`` is
high, ``q`` is held through continuous clocking and through three bursts
with the clock low for 3.5 periods, and the third burst opens with ``d``
already different from ``q``. ``q`` crosses mid-supply exactly once for
each of its four captures. Its largest excursion from the rail between
captures is 26.3 mV at ss, 26.8 mV at tt and 26.8 mV at ff. It occurs at
the rising edges of ``clk``, where the clocked devices of the slave switch.

``benches/char/code_flop_retention.sp`` holds the clock low at ss and flips
``d`` of two flops (one holding 0, one holding 1) 20 ns later. ``q`` moves
by 10% of the supply after 3.1 us and by half the supply after 23 us, far
beyond the 10 ns gap of a clock burst.

4 Running the decks
-------------------

Each deck runs from a folder holding a copy of the kit's ngspice
``.spiceinit`` with ``set num_threads=1`` appended::

    PDK=ihp-sg13g2 ngspice -b /path/to/segtap/benches/char/pd_offset.sp

The decks read the netlists from ``build/netlist`` (``make netlists``). The
corner is set by the three lines under the corner heading of each deck
(model section, ``vsupply`` and ``.temp``), which run at tt as committed.
Every deck stops with an error when a transient ends early.

5 Limits of this data
---------------------

No mismatch run was made, so the offset above is systematic only. The
random offset of the detector has not been estimated. The ``pd`` offset
was measured at 400 MHz only. ``code_flop`` setup and hold were measured at
tt, ss and ff only, with a clock from the kit clock gate and not from a
buffered line tap. Nothing here has been drawn or extracted.
