.. ------------------------------------------------------------------
.. io.rst    Clock receiver, strobe buffer and power-on reset
.. ------------------------------------------------------------------

Clock receiver, strobe buffer and power-on reset
================================================

These three leaf cells sit at the edges of the analog top. The receiver
squares the incoming clock for the clock gates and the divider, the strobe
buffer drives ``dqs_out`` and ``clk_out``, and the power-on reset holds the
logic in reset until the supply has settled. Every figure below is a
schematic figure. It comes from the xschem netlist (``make
build/netlist/<cell>.spice``) simulated in ngspice 45 with the deck named in
the table, using kit junction areas and no extracted parasitics.

The corners used in the tables are listed in the following table. Passive
corners matter only for the power-on reset, which holds the only kit
resistor and capacitors of the three cells.

============= ======= ====== ======= ================
Name          MOS     VDD    Temp    rppd, cap_cmim
============= ======= ====== ======= ================
tt            tt      1.20 V 25 C    typ
ss            ss      1.14 V 125 C   wcs
ff            ff      1.26 V -40 C   bcs
ss cold       ss      1.14 V -40 C   wcs
ss cold high  ss      1.26 V -40 C   wcs
ff hot low    ff      1.14 V 125 C   bcs
ff hot high   ff      1.26 V 125 C   bcs
============= ======= ====== ======= ================

A deck is run from a folder that holds the kit's ``.spiceinit`` with
``set num_threads=1`` appended, as ``PDK=ihp-sg13g2 ngspice -b
<path>/benches/char/<deck>``. The decks are set to tt. Another corner is run
by editing the lines under the corner title of the deck.

1 Clock receiver (receiver)
---------------------------

1.1 Design
~~~~~~~~~~

The receiver is two static inverters, so ``out`` has the polarity of
``in``. The first stage has a P/N width ratio of 2, which puts its trip
point at 0.51 to 0.52 VDD at tt, ss and ff, so the 150 ps input edges cross
it nearly half a period apart. The output stage is sized for about
30 ps edges into its load, so it adds little duty error of its own. The
input presents 8 to 9 fF at either rail, or 2 ps with the 200 ohm source.

The ports are listed in the following table.

====== ===== =============================================================
Port   Dir   Function
====== ===== =============================================================
in     in    received clock, 0 to VDD
out    out   clock to the three clock gates and the divider
vdd    inout supply
vss    inout ground
====== ===== =============================================================

The devices are listed in the following table. Every device is
``sg13_lv``, with junction areas left to the kit.

====== ====== ======= ====== ===========================================
Device Type   W       L      Reason
====== ====== ======= ====== ===========================================
MP1    pmos   4 um    0.13   trip point at VDD/2
MN1    nmos   2 um    0.13   small input load on the 200 ohm source
MP2    pmos   8 um    0.13   two fingers, 36 fF of gates, divider and wire
MN2    nmos   4 um    0.13   edges matched to MP2
====== ====== ======= ====== ===========================================

1.2 Measured figures
~~~~~~~~~~~~~~~~~~~~

The deck ``receiver_duty.sp`` drives ``in`` from an ideal pulse through
200 ohm with 150 ps edges (0 to VDD, 50% at the source) and loads ``out``
with three ``sg13g2_lgcp_1`` clock inputs, 3 fF for the divider and 20 fF of
wire. Duty is taken at VDD/2 after five cycles. Delays run from ``in`` to
``out`` at VDD/2. The supply sensitivity is the change of the mean delay
for the cell supply 20 mV above and below nominal, with the source left at
nominal. Power is taken at 400 MHz from the cell supply, which also feeds
the three gates.

The results are listed in the following table.

============= ======= ======= ======= ========= ======== ======== ====== ======
Corner        Duty    Duty    Duty    Delay     Delay    Edge     Supply Power
              300 MHz 400 MHz 533 MHz rise (ps) fall     20-80    ps/mV  uW
============= ======= ======= ======= ========= ======== ======== ====== ======
tt            50.07   50.10   50.13   94.8      97.3     32.6     -0.087 90
ss            50.11   50.14   50.19   118.8     122.5    44.7     -0.114 80
ff            49.99   49.98   49.98   77.6      77.3     24.8     -0.068 102
ss cold       50.12   50.16   50.21   119.0     123.0    38.7     -0.137 81
ss cold high  50.10   50.14   50.18   100.6     104.0    32.0     -0.094 98
ff hot low    49.96   49.95   49.93   88.0      86.7     32.3     -0.072 85
ff hot high   49.96   49.95   49.93   77.9      76.7     29.4     -0.055 106
============= ======= ======= ======= ========= ======== ======== ====== ======

The worst duty is 50.21% (ss cold, 533 MHz) against the limit of 45 to 55%.
The skewed process corners at 25 C and 1.20 V give 49.90% (sf) and 50.34%
(fs) at 533 MHz from the same deck.

2 Strobe buffer (strobe_buffer)
-------------------------------

2.1 Design
~~~~~~~~~~

The strobe buffer is four inverters, so it does not invert. The first is
the standard input stage that the phase detector also uses, so every fine
stage output sees the same load. It is slow (about 110 to 150 ps at tt),
and its trip point sits at 0.42 VDD, with a weak long-channel PMOS. Together
these make its output fall 40 to 55 ps sooner after a rising input than it
rises after a falling input, at tt, ss and ff.

The three stages behind it are skewed to cancel that difference. The second
stage has a low trip point and a weak pull-up, so it sees the slow rise of
``in_b`` early, and the third has a strong pull-down. The output stage
drives 100 fF with 10-90% edges under 100 ps at ss. The compensation is
made of short-channel devices, whose skew grows with their own delay, while
the skew of the long-channel input stage hardly changes with process. The
rise and fall delays are therefore matched at tt and part again by 12 to 14
ps at ss and ff (section 2.3).

The ports are listed in the following table.

====== ===== =============================================================
Port   Dir   Function
====== ===== =============================================================
in     in    fine stage output
out    out   ``dqs_out`` or ``clk_out``, 100 fF
vdd    inout supply
vss    inout ground
====== ===== =============================================================

The devices are listed in the following table.

====== ====== ======= ====== ====== ======================================
Device Type   W       L      Finger Reason
====== ====== ======= ====== ====== ======================================
MP1    pmos   2.4 um  0.8    1      standard input stage, sized for
                                    sigma VT under 4 mV
MN1    nmos   1.2 um  0.8    1      standard input stage
MP2    pmos   0.9 um  0.13   1      low trip point
MN2    nmos   1.5 um  0.13   1      light load on the input stage
MP3    pmos   6.4 um  0.13   2      rise and fall matched at tt
MN3    nmos   5.4 um  0.13   2      strong pull-down offsets the input
                                    stage skew
MP4    pmos   18 um   0.13   4      100 fF with edges under 100 ps at ss
MN4    nmos   13 um   0.13   2      100 fF with edges under 100 ps at ss
====== ====== ======= ====== ====== ======================================

2.2 Measured figures
~~~~~~~~~~~~~~~~~~~~

The deck ``strobe_buffer_delay.sp`` drives ``in`` from two inverters on
their own supply that stand in for the fine stage output, and loads ``in``
with a second standard input stage (the detector) and 3 fF of wire. The
input edges are 47 to 87 ps (20-80%) over the corners. ``out`` carries
100 fF. Delays run from ``in`` to ``out`` at VDD/2, and the difference is
the rise delay less the fall delay. The supply sensitivity and power are
taken as for the receiver, at 400 MHz.

The results are listed in the following table.

============= ======== ======== ====== ========== ========== ====== =====
Corner        Rise     Fall     Diff   Edge 10-90 Edge 10-90 Supply Power
              (ps)     (ps)     (ps)   rise (ps)  fall (ps)  ps/mV  uW
============= ======== ======== ====== ========== ========== ====== =====
tt            323.5    327.3    -3.8   58.7       41.8       -0.40  134
ss            470.9    458.7    12.1   82.0       59.1       -0.59  119
ff            229.4    243.7    -14.3  42.0       31.4       -0.25  152
ss cold       391.5    384.4    7.1    71.0       50.6       -0.66  119
ss cold high  316.1    308.7    7.4    58.3       41.2       -0.42  145
ff hot low    338.1    347.2    -9.1   56.4       44.4       -0.34  128
ff hot high   296.5    302.1    -5.6   49.6       39.2       -0.24  160
============= ======== ======== ====== ========== ========== ====== =====

The 20-80% output edges are 27.8 to 54.6 ps over the same corners. The
skewed process corners at 25 C give a difference of -12.4 ps (sf) and
4.4 ps (fs).

2.3 Limits
~~~~~~~~~~

The rise and fall delays differ by 12.1 ps at ss and 14.3 ps at ff, which
is more than the few picoseconds aimed for. A second stage of long-channel
devices (L of 0.5 um) that mirrors the input stage held the difference
within 6.1 ps at tt, ss and ff in the sizing runs, but it raised the delay
to about 520 ps, the supply sensitivity to 0.58 ps/mV at tt and the 10-90%
rise at ss to 115 ps, so it was not taken.

Because ``clk_out`` passes through an identical buffer, the difference
moves both falling edges together and leaves the quarter shift between
them unchanged.

The buffer uses eight transistors. A non-inverting buffer needs an even
number of stages, and with the standard input stage two stages gave 10-90%
edges of 220 ps or more at ss in the sizing runs. Three stages fit in six
transistors but invert, which the code registers cannot take because they
are clocked on known edges of the strobe copy, and the three-stage sizes
tried gave 10-90% edges of 101 to 115 ps at ss.

The supply sensitivity reaches 0.66 ps/mV at ss cold, close to the whole
0.67 ps/mV allowed for the slave path. It is common to ``dqs_out`` and
``clk_out``.

3 Power-on reset (por)
----------------------

3.1 Design
~~~~~~~~~~

The reset follows the RC and Schmitt trigger arrangement of the thesis
"Design of Slew-Rate Controlled Differential Output Driver" (section 3.5.2),
with the charging current taken from a resistor instead of a mirrored bias,
so no current flows once the capacitor is charged. ``rc`` charges from
``vdd`` through R1 (rppd, 1.5 Mohm) into C1 (cap_cmim, 2.9 pF), and a
six-transistor Schmitt trigger drives ``reset``, which an inverter turns
into ``por_n``. The capacitor node keeps the name ``rc`` so that a
closed-loop bench can start the cell released with ``.ic v(<instance>.rc)``
at VDD.

Because a plain RC follows a slow supply ramp with a lag of only the ramp
rate times RC, the upper trip point of the Schmitt trigger is raised to
0.74 to 0.84 VDD (at 1.14 to 1.26 V) by a weak NMOS stack and a strong
feedback NMOS (MN3), and RC is 4.5 us. The rppd resistor is used for its small temperature
coefficient, because the worst case is a 10 us ramp at the low end of the
passive spread. CH ties ``reset`` to ``vdd``, so the Schmitt trigger starts
in the reset state while the supply is still below the device thresholds.
Without it, ``reset`` sat near mid-supply during slow ramps at the cold
corners, and the trigger could resolve to the released state before VDD
reached 90%. MD drains ``rc`` to one threshold above ``vdd`` when the
supply falls.

The ports are listed in the following table.

====== ===== =============================================================
Port   Dir   Function
====== ===== =============================================================
por_n  out   reset to the logic, low while asserted
vdd    inout supply
vss    inout ground
====== ===== =============================================================

The devices are listed in the following table.

====== ======== ============ ====== =======================================
Device Type     W            L      Reason
====== ======== ============ ====== =======================================
R1     rppd     0.5 um       200 um 15 segments (b=14), 1.5 Mohm
C1     cap_cmim 44 um        44 um  2.9 pF, RC of 4.5 us
CH     cap_cmim 14 um        14 um  300 fF, holds ``reset`` up at low VDD
MD     pmos     0.5 um       0.13   drains ``rc`` when the supply falls
MP1    pmos     2 um         0.5    pull-up stack
MP2    pmos     2 um         0.5    pull-up stack
MN1    nmos     0.3 um       2      weak stack, upper trip near 0.75 VDD
MN2    nmos     0.3 um       2      weak stack, upper trip near 0.75 VDD
MN3    nmos     8 um (2 f.)  0.13   upper trip feedback
MP3    pmos     0.5 um       0.13   lower trip feedback
MPO    pmos     1 um         0.13   output to the logic reset
MNO    nmos     0.5 um       0.13   output to the logic reset
====== ======== ============ ====== =======================================

The cell holds ten transistors. Its area is set by C1 (1940 um2) and by the
3 mm of rppd in R1.

3.2 Measured figures
~~~~~~~~~~~~~~~~~~~~

The deck ``por_ramp.sp`` ramps ``vdd`` linearly from 0 V in 1 us and in
10 us and loads ``por_n`` with 5 fF. The delay runs from VDD at 90% to
``por_n`` at VDD/2. The deck also checks that ``por_n`` stays under 0.3 V
before the release and under VDD/2 once VDD passes 0.6 V, and takes the
static current over the last 2 us of a 30 us run. The deck
``por_preset.sp`` starts the cell with ``rc`` preset to VDD and checks
that ``por_n`` stays high.

The results are listed in the following table. The passive corner is given
where it differs from the table at the top.

=========================== ========== ========== ========== ==========
Corner                      Delay,     Delay,     Release    Static
                            1 us ramp  10 us ramp edge 10-90 current
                            (ns)       (ns)       (ns)       (nA)
=========================== ========== ========== ========== ==========
tt                          7895       5137       5.3        2.6
ss                          10052      7144       10.4       7.7
ff                          6200       3624       4.0        2.6
ss cold                     9521       6634       4.2        3.7
ss cold high                9837       6950       4.3        4.1
ff hot low                  6862       4254       12.6       81
ff hot high                 7140       4533       12.3       89
ss, 125 C, 1.14 V, bcs      6800       4198       8.7        4.1
ss, -40 C, 1.26 V, bcs      6636       4062       3.5        0.6
ss, -40 C, 1.14 V, bcs      6425       3849       3.7        0.5
ff, -40 C, 1.26 V, wcs      9223       6335       4.0        6.0
ff, 125 C, 1.14 V, wcs      10170      7253       15.1       84
fs, 125 C, 1.14 V, bcs      6659       4056       9.7        41
sf, 125 C, 1.14 V, bcs      7013       4408       10.9       10
fs, -40 C, 1.26 V, bcs      6264       3689       3.5        1.6
sf, -40 C, 1.26 V, bcs      6508       3932       3.9        0.7
tt, -40 C, 1.26 V, bcs      6373       3798       3.8        1.0
=========================== ========== ========== ========== ==========

The shortest delay is 3624 ns (ff, 10 us ramp) against the minimum of
500 ns. ``por_n`` never exceeded 0.12 V before the release, and
``por_preset.sp`` held it at VDD at tt, ss, ff, ss cold and ff hot low.

3.3 Margin and slow ramps
~~~~~~~~~~~~~~~~~~~~~~~~~

The release can come early in a slow ramp, when ``rc`` catches up with the
upper trip point before the supply has settled. The change is abrupt, and
the delay falls from microseconds to a release during the ramp within a few
tens of percent of RC. With R1 shortened to segments of 130 um (R 35% below
its bcs value), ``por_ramp.sp`` still gave at least 1328 ns at the cold bcs
corners, while segments of 120 um released during the 10 us ramp at fs,
-40 C, 1.14 V, bcs. Ramps slower than 15 us are not covered. With the ramp
list of ``por_ramp.sp`` changed to 12, 15, 20 and 30 us, a 15 us ramp gave
2675 ns at ss, -40 C, 1.14 V, bcs, while the release came during the ramp
for 20 us there and for 30 us at tt.

3.4 Supply dips
~~~~~~~~~~~~~~~

The deck ``por_dip.sp`` starts released, drops ``vdd`` to 0 V in 100 ns,
holds it there for 1 us or 10 us and brings it back in 1 us. MD leaves
0.14 to 0.39 V on ``rc`` after the 1 us dip, and the reset is asserted
again and released 5181 to 8570 ns after VDD reaches 90% at tt, ss, ff, ss
cold, ss cold high, ff hot low, ff hot high and the bcs crossings. At the
cold corners ``por_n`` keeps up to 0.30 V left from the dip while the
supply returns, and at ss, -40 C, 1.14 V, bcs this came to 0.301 V, 1 mV
above the deck's 0.3 V check. It never rises actively.

Dips shorter than 1 us are not covered. With 100 ns at 0 V (``por_dip.sp``
with its list of dips changed), ``rc`` kept 0.44 V at tt and 0.53 V at ss
cold, and ``por_n`` rose with the returning supply before VDD reached 90%.
The cell is not a brown-out detector.

4 Testbenches
-------------

The decks are listed in the following table, with their CPU time at tt on
one thread.

======================= =========================================== =======
Deck                    Figures                                      CPU
======================= =========================================== =======
receiver_duty.sp        ``duty_pct`` (worst of the three rates),     81 s
                        delays, edges, power, ``supply_ps_per_mv``
strobe_buffer_delay.sp  ``delay_rise_ps``, ``delay_fall_ps``,        11 s
                        ``delay_difference_ps``, edges, power,
                        ``supply_ps_per_mv``
por_ramp.sp             ``delay_ns`` (shorter of the two ramps),     6 s
                        release edge, static current
por_preset.sp           ``released_fraction``                        1 s
por_dip.sp              ``delay_ns`` after a dip, ``rc`` at return   1 s
======================= =========================================== =======

Every deck prints ``failed_measures``, which counts the measures that found
no edge, and an ``error:`` line for each failed check.
