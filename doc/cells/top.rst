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
