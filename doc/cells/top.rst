.. ------------------------------------------------------------------
.. top.rst    Analog top: supply ripple and power
.. ------------------------------------------------------------------

Analog top (segtap_analog)
==========================

1 Design
--------

The analog top (``spice/segtap_analog.spice``) joins every analog leaf on one
supply, ``vdd``: the receiver, the divide-by-4, the bias, the power-on reset,
three clock gates, the replica path (lead cell, replica mux and a fine stage
at code 0), the master and slave paths (lead cell, 16-tap line, tap mux and
fine stage), the detector, the two strobe buffers with their dummies, and the
two code registers. The logic sits on a supply of its own. This section gives
the two figures that belong to the top as a whole: the strobe's shift under
ripple on ``vdd`` and the power drawn from ``vdd``.

1.1 Ports
~~~~~~~~~

The ports are listed in the following table, in the order of the
``.subckt`` line.

=================== ====== =====================================================
Port                Dir    Function
=================== ====== =====================================================
clk_in              in     input clock, from the PHY through 200 ohm
dqs_out             out    strobe, 100 fF load
clk_out             out    replica output, the clock that the strobe is timed to
clk_logic           out    divided clock to the logic
por_n               out    power-on reset, low while held
pd_early            out    detector decision, fb early against ref
band2 .. band0      in     band code from the logic
mode                in     1 compensated, 0 fallback
master_on           in     master clock gate enable
m_code8 .. m_code0  in     master code {C-1, F} from the logic
s_code8 .. s_code0  in     slave code {C-1, F} from the logic
vdd, vss            supply analog supply and ground
=================== ====== =====================================================

2 Supply ripple
---------------

2.1 Bench
~~~~~~~~~

``benches/ripple.py`` cuts the strobe and replica paths out of the analog top
and drops the master line, the divider, the reset, the detector and the code
registers. A strobe buffer stands in for the detector's input stage on
``ref``, which is the same stage, and the master gate stays as the receiver's
load. Kit tie cells on each copy's supply hold the slave code, as the
registers would, and tie cells on a separate logic supply hold the band and
the mode. Every block of the paths (receiver, gates, lead cells, lines, muxes,
fine stages, buffers and bias) draws from the rippled supply. The clock comes
from an ideal source through 200 ohm with 150 ps edges, and both outputs carry
100 fF.

The lock code comes from a band search at 400 MHz with the line probe of
``spicebench.line_deck`` in one ngspice session (first edges, KLU). The band is
the fastest whose tap 16 lies more than one period after the replica, the
master code is the latest tap from 9 on within the period plus the fine code
that fills it, and the slave code is the quarter that the logic maps from it,
with K = tau/delta.

Five copies of the paths then run side by side for three strobe edges each
way (about 9 ns), each on its own supply. Three carry 30 mV pk-pk of ripple
at 100, 30 and 10 MHz, with each crest mid-way through the strobe edges, and
two sit at the supply's extremes, 15 mV above and below nominal. Each copy's
bias starts from the operating point of a lone bias at that copy's starting
supply. Every strobe edge of a rippled copy is compared, edge by edge, with
the mean of the two extremes, which shares the run's time steps, so the
bias's start-up drift and the solver's noise drop out. The swing at each
frequency is twice the amplitude of the sine at that frequency that fits the
changes, each edge direction alone, and the worse direction is kept. The swing
at 1 MHz is the difference of the two extremes, edge by edge: the pair stands
for 1 MHz where each bias line's small-signal transfer from the supply at
1 MHz lies within 10% of its 1 kHz transfer in phase and 30% in all (an .ac
run of one copy), and the bench fails otherwise. ``added_jitter_pp_ps`` is
the worst of the four swings of ``dqs_out`` against ``clk_out``, the replica
output that the PHY captures with. The swings against ``clk_in`` are printed
beside them. The extremes also give each block's quasi-static slope.

The run ends half a nanosecond after the third falling strobe edge, placed
from the replica's first edge in the band search. Each copy's bias starts
from the operating point of a lone bias at that copy's starting supply
(.ic). Every other node is guessed from the operating point of the
small-signal run (.nodeset) only where a lone bias, preset in the same way,
starts a transient without gmin or source stepping (``guessed`` = 1). At ss
it does not, the copies' operating point steps whatever it is given, and
there the guesses made each iteration dearer, so the copies start by source
stepping from no guesses. The maximum step is 20 ps.

2.2 Results
~~~~~~~~~~~

The lock code and the swings of each corner are listed in the following
table. Codes are tap/fine, the swings of ``dqs_out`` against ``clk_out`` are
pk-pk for 30 mV pk-pk of ripple, the column clk_in holds the worst swing
against ``clk_in``, and "in phase" is the larger of the two bias lines'
in-phase change at 1 MHz.

====== ==== ====== ===== ===== ====== ====== ======= ======= ======== =======
Corner Band Master Slave 1 MHz 10 MHz 30 MHz 100 MHz clk_in  In phase CPU
                         (ps)  (ps)   (ps)   (ps)    (ps)    (%)      (s)
====== ==== ====== ===== ===== ====== ====== ======= ======= ======== =======
tt     4    14/5   3/8   13.6  13.7   14.1   17.5    70.5    2.1      106-117
ss     1    15/4   3/10  27.2  27.3   27.2   28.8    114.5   4.7      106
ff     5    15/0   3/10  7.7   7.8    7.9    11.1    43.0    0.8      114-130
====== ==== ====== ===== ===== ====== ====== ======= ======= ======== =======

``added_jitter_pp_ps`` is 17.5 ps at tt and 11.1 ps at ff, within the 25 ps
row, and 28.8 ps at ss, which misses it. The swing hardly changes with the
ripple's frequency, so it is the supply sensitivity of the paths at DC. The
strobe path holds three cells and the slave's fine steps more delay than the
replica path, and at ss that delay falls with supply mostly by itself, not
through the bias lines (section 2.4). The swing against ``clk_in`` is three to four times larger and cancels
in ``clk_out``. The CPU column holds two runs where they differ. The runs
shared the machine at a load average of 5 to 8 on 8 cores, which moves the
CPU time of the band search alone between 21 and 34 s, so ff met the 120 s
of the former ``ripple_cpu`` row in one run and missed it in the other. The
rows now hold the benches' transient iterations (``ripple_work`` and
``power_work``), which do not move with the load, and the CPU time is
printed.

2.3 Block slopes
~~~~~~~~~~~~~~~~

The quasi-static slope of each block, from the pair of supply extremes, is
listed in the following table in ps/mV, rising edge then falling edge. The
slave line runs from the gate's output to the slave's tap through the lead
cell, and the replica line through the lead cell and the replica mux.

================ =========== =========== ===========
Block            tt          ss          ff
================ =========== =========== ===========
receiver         -0.02/-0.13 -0.04/-0.16 -0.01/-0.12
slave gate       -0.14/-0.08 -0.20/-0.16 -0.08/-0.14
slave line       -0.56/-0.47 -0.94/-0.86 -0.37/-0.13
tap mux, fine    -1.08/-1.15 -1.88/-1.85 -0.59/-0.71
dqs buffer       -0.45/-0.52 -0.68/-0.79 -0.27/-0.33
replica gate     -0.14/-0.08 -0.20/-0.16 -0.08/-0.14
replica line     -0.54/-0.52 -0.93/-0.79 -0.34/-0.20
replica fine     -0.64/-0.65 -1.00/-1.02 -0.38/-0.40
clk buffer       -0.45/-0.52 -0.71/-0.79 -0.26/-0.32
================ =========== =========== ===========

The strobe side less the replica side is about -0.5 ps/mV at tt and
-0.9 ps/mV at ss, nearly all from the tap mux and fine stage at the slave's
code against the replica's fine stage at code 0.

2.4 Share of the bias lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Scratch decks of the bench's cut paths, with the bias replaced by ideal
lines at the bench's lock codes (2026-12-21), split the quasi-static slope
of ``dqs_out`` against ``clk_out`` into the paths' own part (``vdd - vp`` and
``vn`` held) and the part that the bias lines add. The slopes and the
sensitivity of the slope to both lines moving together are listed in the
following table, rising edge then falling edge.

====== ============= ============= =================
Corner Lines held    Bias as drawn Line sensitivity
       (ps/mV)       (ps/mV)       (ps/mV per V/V)
====== ============= ============= =================
ss     -0.78/-0.81   -0.86/-0.90   0.8
tt     -0.26/-0.24   -0.39/-0.42   3.2
ff     -0.03/+0.03   -0.17/-0.22   4.7
====== ============= ============= =================

At ss the paths' own slope holds nine tenths of the figure, and even held
lines leave 27.0 ps at 100 MHz. A bias whose lines fall with supply by the
same amount at every corner and far enough to meet ss (about -0.15 V/V)
puts ff beyond 25 ps, because the ff cells follow the starving current six
times as strongly. Lines that fall by two to three times the bias's own
coefficient at each corner meet all three in ideal decks (ss 24.7 and
24.0 ps). The bias was left as drawn in this cut. Section 7.12 of *segtap
design failures* lists the targets that were run.

3 Power
-------

3.1 Bench
~~~~~~~~~

``benches/power.py`` runs the whole analog top in compensated mode at
400 MHz from preset codes, with the lock code of the same band search as
the ripple bench. Tie cells on the logic's supply drive ``m_code``,
``s_code``, the band, the mode and ``master_on``, in place of the logic,
and the code registers load them once a logic cycle. Both registers' flops,
the power-on reset and the bias are preset (.ic) so that the run starts in
lock. Each block group draws from ``vdd`` through its own 0.1 ohm meter, and
the total comes from the supply source. The mean power is taken over one
logic cycle (4T) from 5 ns on, which takes in the registers' first loads.

The running power is ``running_mw``. With the master asleep, its path draws
only leakage, so the gated-off power is the running power less the master
path's share, with the detector's fb input stage left in. At the longest
interval (k = 15) the master wakes for wake + 2 = 5 logic cycles of 32768,
and ``asleep_mw`` is the gated-off power plus that share of the running
power. ``fallback_mw`` is the running power with the bias's own power
replaced by its power in fallback mode, from a lone bias in both modes at
the same band. The fallback loop locks the lines to the same delay, so the
other groups draw what they draw in compensated mode. It is printed with
``fallback_bias_shift_mv``, the distance between the two modes' bias lines.

3.2 Results
~~~~~~~~~~~

The power of each corner is listed in the following table, in mW. The rows
apply at tt, and ss and ff are printed beside it.

====== ==== ======= ========= ====== ======== ============= =====
Corner Band Running Gated off Asleep Fallback Bias shift    CPU
                                              (mV)          (s)
====== ==== ======= ========= ====== ======== ============= =====
tt     4    1.832   1.348     1.348  1.869    19.8          109
ss     1    1.791   1.363     1.363  1.865    40.3          91
ff     5    2.052   1.519     1.519  2.079    12.9          120
====== ==== ======= ========= ====== ======== ============= =====

At tt the running power of 1.832 mW meets the 2.4 mW row and the asleep
power of 1.348 mW meets the 1.6 mW stretch row. The wake share at k = 15
(0.015%) adds under 0.1 uW to the gated-off power. The fallback figure
assumes that the fallback loop locks at the same band: the two modes' bias
lines lie 13 to 40 mV apart at the same band, so the fallback loop would
pick another band and the figure is an estimate.

The share of each block group at tt is listed in the following table.

============================================= ======== =====
Group                                         Power    Share
                                              (mW)     (%)
============================================= ======== =====
slave path (gate, line, tap mux, fine, dummy) 0.502    27.4
master path (as the slave's)                  0.485    26.5
buffers (dqs_out and clk_out)                 0.269    14.7
bias                                          0.235    12.8
replica path (gate, lead, replica mux, fine)  0.177    9.7
code registers and their clock cells          0.093    5.1
receiver                                      0.041    2.2
detector                                      0.023    1.3
divider                                       0.008    0.4
power-on reset                                0.000    0.0
============================================= ======== =====

4 Runs
------

Every figure above is a schematic figure of ``signoff sim
signoff/segtap.toml ripple --corner <corner>`` and ``... power --corner
<corner>`` on 2026-12-21, on the second-cut leaves of branches core
(3bf9cba) and path (79f0c8f). The ripple runs were repeated on branch psrr
(from main at 97cfa72) with the same figures, and their CPU times are in
the table of section 2.2. No run was made
with extracted parasitics. The rows that gate these figures are
``supply_jitter`` (25 ps at every corner), ``power`` (2.4 mW at tt),
``power_asleep`` (1.6 mW at tt, stretch) and the project's own
``ripple_work`` and ``power_work`` (the transient iterations that 120 CPU s
held in the whole CI run at dba7ea3).
