.. ------------------------------------------------------------------
.. model.rst    Behavioural loop model of segtap
.. ------------------------------------------------------------------

Behavioural loop model (bench ``model``)
========================================

1 Design
--------

The model closes the loop of segtap in ngspice with the real logic and
tabled paths. The clock and the divide-by-4 are XSPICE primitives
(``d_source``, ``d_fdiv``), and so is the detector's retiming flop
(``d_dff`` on ``clk_logic``). The logic (``rtl/segtap_logic.sv`` through its
wrapper ``rtl/segtap_cosim.sv``) and the path model
(``model/line_model.sv``, which holds the detector's sampling as well) are
built by Verilator into one d_cosim library, ``build/model/model_top.so``
(``make model``). Two Verilator libraries in one ngspice run share their
symbols, so the two parts cannot be loaded separately (failure note 10.1).
The library hands ngspice only the detector's decision and the logic's
outputs, and writes the rising edges of ``ref`` and ``fb`` to a file
(failure note 10.9).

Every delay of the model comes from transistor runs that the bench makes at
its own corner before the loop runs, through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``. No figure of another bench is read.

1.1 Equations
~~~~~~~~~~~~~

The master path output ``fb`` follows the replica output ``ref`` by

::

    D(C, F) = P_b(C) + F * delta_b - offset

where ``P_b(C)`` is the measured master path at tap C and fine code 0
against the replica path on band b (it holds ``C * tau`` and the mux and
fine-stage difference of the two paths), ``delta_b`` the fine step and
``offset`` the detector's decision offset. Rising and falling edges have
their own tables. The model keeps all 16 master taps as delayed copies of
the gated clock, so a code change while an edge is in the line acts as in
the mux. The slave path is the same table at the slave's selected tap and
code and gives the strobe. The code registers are clocked as in the analog
top and load on the second edge after the first that sees ``clk_logic``
high, the master on the rising edge of ``fb`` and the slave on the falling
edge of the strobe.

A band or mode change moves every delay as a first-order step. With
``tau_b`` standing for any tabled delay,

::

    tau_b(t) = tau_new + (tau_old - tau_new) * exp(-t / t_bias)

where ``t_bias`` is the constant of the step into the new band. A step
that comes before the last has settled starts from where that one stood.

The fallback mode takes the compensated tables scaled by the ratio of the
two modes' cell delays, measured at band 3. The band DAC scales the core
current in both modes, so one ratio serves every band.

1.2 Block measurements
~~~~~~~~~~~~~~~~~~~~~~

The bench measures the blocks in the following decks, each with its real
neighbours as loads.

=============== ============================================================ ===================================
Deck            Circuit                                                      Result
=============== ============================================================ ===================================
model_line      one clock pulse through the receiver and the clock gates     ``P_b(C)`` and ``delta_b`` on both
                into the bias, master line, tap_mux and fine stage at code   edges at bands 0, 3 and 7, and
                0, and the replica line and its fine stage, each fine stage  band 3 in fallback mode
                loaded by two strobe-buffer inputs; a second replica line
                drives a fine-stage pair at codes 0 and 31
model_step      bias with the idle master and slave lines, the replica line  ``t_bias`` of each one-band step
                and three idle fine stages on ``vn`` and ``vp``, bands 0 to
                7 in turn, 120 ns each
model_offset    detector driven through strobe buffers, fb skewed from       ``offset``
                -9 to +9 ps in 3 ps steps after a forced opposite
                decision
model_divider   receiver, divide-by-4, with detector and code register       delay from the received clock to
                loads                                                        ``clk_logic``
=============== ============================================================ ===================================

The line deck times the first rising and the first falling edge of one
pulse. The pulse is made wide enough that the line's rise-fall imbalance
leaves it alive at tap 16 (the rising edge is the slower one, by 20 ps a
cell on band 7 at tt) and that the fine stage at code 31 passes it.
Bands 1, 2, 4, 5 and 6 are interpolated: each tabled delay's logarithm is a
quadratic in the band index through bands 0, 3 and 7, which meets the
measured bands exactly. Against all eight bands measured (first runs of the
second cut at tt) the interpolated D16 lay within 1.5%. The first edge after
the operating point runs about 0.8% slower than later ones, and the
switching lines pull their bias by about 3% over 150 ns (first cut, typical
corner). Neither is in the model, which therefore runs slightly fast
against a line that has switched for a while. The model's taps are
transport delays, so a pulse that the line would lose to its rise-fall
imbalance at a short clock period is kept. ``t_bias`` is the first-order
constant that settles to 1% in the same time as the slower of ``vn`` and
``vp``, so the tail of the step, which decides the band search, is not
understated.

2 Runs
------

Each run starts from reset with the bias settled on band 0 and the clock at
1 ns, and reads the logic's outputs from an event dump (``eprvcd``) and the
``ref`` and ``fb`` edges from the library's file. The runs are listed in the following
table.

=============== ==========================================================================
Run             Stimulus and figures
=============== ==========================================================================
cold start      400 MHz from reset: ``lock_time_us``, from reset release to lock
range           300 and 533 MHz: ``locked_300``, ``locked_533``, ``range_300``,
                ``range_533`` (the flag raised at any time); 250 and 650 MHz: ``flag_250``,
                ``flag_650`` (the flag at the end)
lockable range  bisection on the clock (four halvings) from a range end that locks:
                ``range_low_mhz``, ``range_high_mhz``, the lowest and highest clock
                that ends locked at D = T
period step     locked at 400 MHz, the period steps by +100 ps and 200 logic cycles later back:
                ``step_longest_run`` (master moves in one direction), ``step_losses``
sleep           locked, compensated, interval exponent k = 4 for 32 intervals and k = 15
                for one: ``sleep_k4_steps``, ``sleep_k15_steps`` (net master move in fine
                steps), ``sleep_k15_losses``
mode change     locked, CTRL writes fallback mode: ``mode_relock_us``, ``mode_locked``
clock jump      typical corner only, locked at 400 MHz, the clock jumps to 2x and 3x:
                ``jump2_ok``, ``jump3_ok`` (lock at D = T within two fine steps, or the
                range flag), with the final error
=============== ==========================================================================

The k = 15 case covers one interval of 32768 logic cycles, which takes
about 27 CPU s. Thirty-two intervals would take about 15 CPU minutes.

3 Results
---------

The second cut as merged on 2026-12-21 at 13:40 (bias and cell of branch
``core``, paths of branch ``path`` at 02859e0, logic of branch ``logic``)
gives the figures of the following table, from ``signoff sim
signoff/segtap.toml model`` at each corner on 2026-12-21. Every figure is a
model figure, with delays tabled from the schematics.

======================== ============== ============== ============== ================
Figure                   tt             ss             ff             Limit
======================== ============== ============== ============== ================
``lock_time_us``         1.331          1.001          1.441          3 or less
``locked_300``           1              1              1              1
``lock_time_300_us``     1.951          1.778          2.325
``locked_533``           1              1              1              1
``range_533``            0              0              0              0
``lock_time_533_us``     0.757          0.599          0.922
``flag_250``             **0**          **0**          **0**          1
``flag_650``             **0**          1              **0**          1
``range_low_mhz``        212.8          173.2          244.2
``range_high_mhz``       799.7          589.9          1031
``step_longest_run``     9              8              9              28 or less
``step_losses``          0              0              0              0
``sleep_k4_steps``       1              1              1              1 or less
``sleep_k15_steps``      1              1              1              1 or less
``sleep_k15_losses``     0              0              0              0
``mode_locked``          1              1              1              1
``mode_relock_us``       1.33           1.11           1.44           3 or less
``jump2_ok``             1                                            1
``jump3_ok``             1                                            1
``cpu_s``                129.0          133.2          112.3          240 or less
======================== ============== ============== ============== ================

The tabled line gives D16 of 1855, 2497 and 1424 ps on band 0 and 5015,
6055 and 4115 ps on band 7 at tt, ss and ff, with K = tau/delta of 13.3,
12.3 and 15.6 on band 0. The range flags at 250 and 650 MHz cannot rise
where the line locks those clocks: without a time reference the flag marks
the line's lockable range, which ``range_low_mhz`` and ``range_high_mhz``
give. These two rows stand in ``signoff/pending`` with that analysis. After
a jump to 2x the loop locks again at D = T (8 ps from the period at the
final code), since the line reaches 800 MHz at tt; after a jump to 3x it
ends with the range flag. The CPU figures were taken on a shared machine
and vary by about a third with its load (runs of this bench at tt on
2026-12-21 took 96 to 189 s).

The planted fault ``bias_band2_switch_tied`` (``tests/faults/``) wires the
gate of the bias's band2 switch to ``vdd``, so bands 4 to 7 repeat bands 0
to 3. Run on a copy of the project it turned ``locked_300`` to 0, with the
range flag, at tt (core e19e8d4, path efb27c0) and at ff (the cut of the
table), where 300 MHz needs one of bands 4 to 7.

4 Use by the loop bench
-----------------------

``benches.model_loop.settle_from_preset`` gives the loop bench the model's
settling time from the transistor run's start. The model starts with the
bias settled on the preset band, the code registers at the preset, and the
logic clocked through the loop bench's own set-up table with hand-over on a
falling ``clk_logic``. Short runs up to just past the set-up give the
hand-over of each of the divider's four phases, and the phase nearest the
transistor run's hand-over is run in full. The master path is trimmed so
that the preset lies the same phase error from the lock point as on
transistors. Settle is the time from the model's own hand-over to the
first ``fb`` edge after which the error stays within two fine steps to the
end, with four edges after it. The loop bench reads its transistor run the
same way from its hand-over, which comes after 10 ns in which the bias
settles under the switching lines.

Only the preset band's line, the detector offset and the divider delay are
measured for this run. The band never changes in it, so the band-step deck
is left out and the table holds the bias where it starts (a constant of
1 s). A band or mode change after the hand-over stops the call with an
error. At tt the call takes 20.8 CPU s (37.2 s with the band-step deck and
four full runs) and gives the same settle time, 109.5 ns for band 2, tap
14, fine 12, K 14.75 and a 100 ps phase error (2026-12-21).
