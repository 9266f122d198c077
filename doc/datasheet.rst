.. ------------------------------------------------------------------
.. datasheet.rst    Datasheet of the segtap DLL
.. ------------------------------------------------------------------

======================
segtap DLL, datasheet
======================

1 Design
========

segtap places the DQS strobe of an LPDDR PHY a quarter cycle after the
clock, from 300 to 533 MHz, in IHP SG13G2 at 1.2 V. The received clock
feeds three paths, each headed by the same kit clock gate
(``sg13g2_lgcp_1``) and one lead cell, so that every mux input is driven by
a delay cell. The master path is a line of 16 current-starved delay cells,
a one-level 16:1 tap mux with decoded selects and a fine stage of five
binary switched MIM loads. The reference path is the lead cell into a
replica of one mux input and a fine stage at code 0. A sense-amplifier
phase detector compares the two, and the logic moves the master code until
the master path is one clock period longer than the reference. The slave
path, a matched line, mux and fine stage, is set to a quarter of the master
code and drives the strobe buffer, so ``dqs_out`` trails ``clk_out`` (the
reference through a copy of the strobe buffer) by T/4.

The starving current comes from a bias that sums PTAT and CTAT currents
from npn13G2 cores. The ratio is chosen at the typical corner so that the
cell delay holds still over temperature, which lets the master line sleep
between updates (compensated mode). In fallback mode the current is
constant over temperature and the master runs continuously. A 3-bit band
DAC scales the current in eight geometric steps of about 1.29, a span of
about 5.9, and a band step settles within the logic's wait of 8 cycles at
533 MHz.

The master delay is ``D = C*tau + F*delta`` for tap C (1 to 16) and fine
code F (0 to 31). The fine stage is edge-symmetric (two inverting starved
stages, each with half the switched load) and spans more than two coarse
steps (K = tau/delta of 8.5 to 14.8 over the bands that serve 300 to 533
MHz, at the corners and at their crossings), which lets the
logic measure K and map the slave code ``N_s = round((C*K + F)/4)``
without trim. A preset written through the OVERRIDE register can carry K,
so the loop goes from the preset straight to tracking.

1.1 Code registers
------------------

Each code bus enters the analog top through a nine-bit register. The
register samples ``clk_logic`` with its own clock and loads through a kit
clock gate on one edge a logic cycle, 2T to 3T after the ``clk_logic``
edge, so it never catches a code in transit. Both registers are clocked
from the slave's dummy strobe buffer: the master register on the strobe's
rising edge, away from the master edge that the detector samples, and the
slave register on the strobe's falling edge, when every tap that the slave
can select across a carry is low and the fine stage is settled.

1.2 Loads
---------

Each fine stage output drives two identical standard input stages (an
inverter of 1.2/0.8 um and 2.4/0.8 um): the master drives the detector and a
dummy strobe buffer, the slave the strobe buffer and a dummy that stands in
for a detector input, and the reference the detector and the ``clk_out``
buffer. A 17th, dummy cell ends each line so that tap 16 carries the load
of every other tap, and every lead cell carries a replica mux, as the
replica's lead cell does.

2 Ports
=======

The ports of the analog top ``segtap_analog`` are listed in the following
table. The ports and registers of the logic are in its own section below.

============= ===== ===========================================================
Port          Dir   Function
============= ===== ===========================================================
clk_in        in    clock input, driven through 200 ohm with 150 ps edges
dqs_out       out   strobe, T/4 after ``clk_out``, drives 100 fF
clk_out       out   reference clock through a copy of the strobe buffer
clk_logic     out   the received clock divided by 4, clock of the logic
por_n         out   power-on reset, low for at least 500 ns after VDD (1)
pd_early      out   detector decision retimed to ``clk_logic``
band2..band0  in    band of the bias, 0 fastest
mode          in    1 compensated, 0 fallback
master_on     in    enable of the master clock gate
m_code8..0    in    master code ``{C-1, F}``
s_code8..0    in    slave code ``{C_s-1, F_s}``
vdd, vss      --    1.2 V supply
============= ===== ===========================================================

(1) The logic's reset is ``por_n``. A reset of the logic from elsewhere must
stay low for at least 300 ns, because it returns the mode register to
compensated mode and the bias takes up to 261 ns to follow (``mode_change``
row), while the search after reset waits only its fill time.

3 Results
=========

The results with their limits, corners and runs are in the table of the
README, which is kept with every run that changes them. Every figure there
is from the schematics (no layout is drawn yet) and says so.

4 Cells
=======

.. include:: cells/line.rst
.. include:: cells/bias.rst
.. include:: cells/clocking.rst
.. include:: cells/io.rst
.. include:: cells/logic.rst
.. include:: cells/top.rst
.. include:: cells/model.rst
