.. ------------------------------------------------------------------
.. design_review.rst    Findings of the segtap design reviews
.. ------------------------------------------------------------------

==========================
segtap design review table
==========================

1 Reviews
=========

The plan was reviewed before any design work by reviewers who were given
only the specification and the plan. They worked concrete cases through it
and reported faults that they could show. A second reading of the plan
added three cases, and the changes made while the first cut was drawn were
reviewed once more by a reviewer given only the specification, the plan and
the list of changes. Every finding is listed below with its failing case,
its severity, the fix, and the test or run that covers it. "Not built yet"
means that the test belongs to later work and stands in ``signoff/pending``.

2 Review of the plan
====================

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A clock gate in the master path only makes the slave (T - t_gate)/4,
       so the strobe is 26 to 47 ps early.
     - blocking
     - The same kit gate (sg13g2_lgcp_1), tied enabled, heads the reference
       and slave paths.
     - ``loop.quarter_error_ps`` at typical. The zero-code difference of the
       three paths in the ``line`` bench and the slow corner of ``loop``:
       not built yet.
   * - R2
     - The slowest band misses 300 MHz at the fast corner.
     - blocking
     - Slowest band tau of 229 ps or more at the fast corner, fastest band
       D16 at most 1.2T at 533 MHz on the slow corner, band steps of at
       most 1.3.
     - ``line.f_low_mhz`` and ``line.f_high_mhz``: not built yet.
   * - R3
     - A 100 ps period step needs 9 to 13 updates in one direction and
       tripped an 8-update loss-of-lock rule.
     - blocking
     - Loss of lock only on a carry out of taps 9 to 16 or a run of more
       than 2K + 8 updates; re-acquisition from the current band.
     - Logic bench cases ``R3_step_plus100``, ``R3_step_minus100`` and
       ``R3_step_plus165``, and ``sweep_step``. The model's period step at
       every corner: not built yet.
   * - R4
     - A sleeping master casts votes and walks the code.
     - blocking
     - Only samples taken after the refill and the detector latency count.
     - Logic bench cases ``R4_sleep_k4`` and ``R4_sleep_k15``.
   * - R5
     - Preset-and-track never measures K, so the slave is up to 30 ps late.
     - blocking
     - Preset-and-track carries K (OVERRIDE bits 2 and 8:3) and then needs
       no calibration. Without K it runs the K calibration before it
       declares lock, which a noiseless detector resolves to a whole step
       (``doc/failures.rst``, section 11.1).
     - ``loop.k_logic`` beside ``loop.k_measured``; logic bench cases
       ``preset_k`` and ``table_preset``, and ``R5_preset_plus4`` and
       ``R5_preset_minus4``, listed misses.
   * - R6
     - The slave fine stage and the buffer input were left out of the
       mismatch budget.
     - serious
     - Fine stage devices four times the cell area, buffer and detector
       inputs at sigma VT of 4 mV or less.
     - ``mismatch.slave_error_ps``: not built yet.
   * - R7
     - The CPU budget of the benches did not close.
     - serious
     - ``loop`` 15 minutes a corner, short benches for the faults.
     - ``loop.cpu_s``. The other benches' budgets: not built yet.
   * - R8
     - The slave wraps from tap 3 to tap 4 while a select launched at the
       receiver edge settles, so ``dqs_out`` gets a runt.
     - serious
     - The slave register is clocked when the taps that it can select are
       low. Now from the strobe's falling edge (findings P3 and C1 below).
     - The slave-carry transistor run (section 3).
   * - R9
     - A K off by one step gives up to 11 ps of slave error.
     - serious
     - K is averaged to a quarter step.
     - Logic bench cases ``R9_k_error_12.5``, ``R9_k_error_14.5`` and
       ``K_resolution``; ``loop.quarter_error_ps``.

3 Second reading of the plan
============================

Three more cases were found by reading the plan. Each was checked by the
shortest run that could show it, and the table gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With 55% duty, tap 8 samples high at D16 = 0.97T (slow corner,
       fastest band, 430 MHz), the pattern of D16 above 1.5T, so the flag
       is raised although the next band locks. With 45% duty at 300 MHz the
       slowest band is refused.
     - blocking
     - A band is accepted on tap 16 low and tap 10 high, confirmed by tap 4
       (and tap 3) low. On band 0, taps 16 and 6 high flag a clock that is
       too fast.
     - Logic bench, band search at 45% and 55% duty at 300, 400 and
       533 MHz with the slow and fast band tables (``make logic-test``).
   * - P2
     - The logic changes a code once a logic cycle and a tap-clocked
       register captures every period, so a code in transit can be loaded
       half old, half new.
     - blocking
     - Each register samples ``clk_logic`` with its own clock and loads
       through a kit clock gate on one defined edge, 2T to 3T after the
       ``clk_logic`` edge (sections 4, D3).
     - ``register`` bench, rows ``register_clean_load``,
       ``register_single_load`` and ``register_every_cycle``. A copy with the
       enable removed, run once outside CI, gave 64 mixed loads in 40
       cycles at the typical corner. The flow's output constraint on the
       logic: not built yet.
   * - P3
     - At 300 MHz (T about 16 tau) the slave carries between taps 3 and 4,
       and tap 12 rises while tap 4, with 55% duty, is still high, so the
       mux can switch from a low tap to a high one.
     - serious
     - The slave register is clocked from the falling edge of the slave's
       own strobe (finding D1), which places the switch after both taps of
       a carry have fallen at every ratio of T to tau.
     - ``slave_carry`` bench at 300 MHz and 55% duty, rows
       ``slave_carry_edges`` and ``slave_carry_runts``.

4 Review of the changes
=======================

The changes made while the first cut was drawn (the probes of P1, the
register load of P2, the register clocks of P3, the flip-flop leaf cell for
the registers, the loads of the fine stage outputs, preset-and-track and the
scalar port names) were reviewed once more. The findings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With the slave register on slave tap 13, the tap-to-select delay
       must stay under tau (156 ps at 533 MHz) at T = 12 tau, where taps 2
       and 3 carry, or the mux output gets a runt of about 0.8 tau.
     - serious
     - Both registers are clocked from the slave's dummy strobe buffer:
       the slave on its falling edge, the master on its rising edge. The
       switch then follows T/tau and the fine stage is settled.
     - ``slave_carry`` bench at 300 MHz (T about 16 tau). The case at
       533 MHz and T = 12 tau: not built yet.
   * - D2
     - A carry that changes two select bits passes through a third tap for
       the skew between them.
     - serious
     - With the registers clocked from the strobe's falling edge, every tap
       of the group is low at the switch at T = 12 tau and T = 16 tau, so no
       Gray code is needed.
     - ``slave_carry`` bench (carry 3 to 4); the carry 2 to 3: not built
       yet.
   * - D3
     - Loading on the second and third edges after ``clk_logic`` left the
       second load near the next logic edge, a hold race.
     - serious
     - One load a cycle: a third flip-flop and a kit ``nor2b`` make the
       enable a single edge.
     - ``register`` bench. A copy with two loads, run once outside CI,
       showed two or three loads a cycle, one 50 ps after the next
       ``clk_logic`` edge.
   * - D4
     - At 975 MHz on the slow corner the band search accepted band 3 and
       locked at D = 3T with no flag.
     - serious
     - On band 0, every outcome but acceptance also probes taps 6, 5 and 3
       and flags on any high one; acceptance needs tap 3 low.
     - Logic bench case at 975 MHz, and the sweep over D16/T from 1.5 to 6
       at 45% and 55% duty.
   * - D5
     - Buffer loads on slave taps 4 and 13 only would make the coarse steps
       uneven.
     - serious
     - The register clocks come from the dummy strobe buffer, so no tap
       carries an extra load.
     - No test needed: every tap carries the same load by construction.
   * - D6
     - At K = 15.5 the second calibration run could leave the fine range.
     - serious
     - The second window goes one tap down or up by the lower window code,
       and a code of 15 probes the next tap first.
     - Logic bench at K = 15.5 with lock at F = 15, 0 and 1, and the sweep of
       lock points from K = 12 to 15.5. A margin of two codes from the ends
       can't be kept at a span of exactly two coarse steps.
   * - D7
     - Four reversals can't fit in an eight-update window, and a window
       that starts before the loop has converged gives a wrong K.
     - minor
     - The window opens at a reversal and is dropped on any second move in
       the same direction; lock comes after the second window.
     - Logic bench presets of -8, -4, +4 and +8 steps (35 to 45 cycles to
       lock).
   * - D8
     - Five cycles after a band step are 37.5 ns at 533 MHz against a
       50 ns settling budget.
     - minor
     - The wait follows the parameter ``BAND_STEP_PS`` of the logic, set from
       the bias bench's ``band_step_ns`` (49.1 ns at ss on the second-cut
       bias): 8 cycles after a one-band step and 9 after a jump.
     - Logic bench case ``sample_validity`` and the sweep, with the model's
       bias settling taken from the same parameter; ``bias.band_step_ns``.
   * - D9
     - The 15-minute budget of the loop bench was not shown to close.
     - serious
     - Measured, and not closed: the typical run takes CPU_TT s, for
       about 3.5 s of CPU a simulated nanosecond and a band step, a walk and
       the K calibration before lock. Three attempts on the solver options
       are in ``doc/failures.rst`` (section 6.5); the model's settling run
       of a later issue is the way out that the specification gives.
     - ``loop.cpu_s`` against the project's row ``loop_cpu`` (900 s), open
       in ``signoff/pending``.
   * - D10
     - Bus ports of the mux and fine stage would fail in ngspice too.
     - minor
     - Every leaf port is scalar; ``out_j`` of ``tap_mux`` carries taps
       j+1, j+5, j+9 and j+13.
     - Every bench netlists the leaves with xschem and runs them.

5 Review of the lead-cell change
================================

A change of the replica path, from the gate straight into the mux to one
delay cell loaded like a tap, with a lead cell in every line that carries a
copy of a tap's mux load (``doc/failures.rst``, section 6.7), is held on the
branch ``lead-cell`` until a whole CI run takes it. A fresh reviewer given
only the specification, the plan and the change reported the findings
below; the reviewer's delays are estimates from the plan, not simulations.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - None: the change cancels the offset of the gate's sharp edge; the
       reviewer expects under 5 ps to remain.
     - none
     - A line bench should fit master minus replica at taps 9 to 16 to
       j*tau + eps at every band and corner, |eps| under 5 ps.
     - ``loop.quarter_error_ps`` on the branch: -12.4 ps at tt, +10.6 ps at
       ss, -29.7 ps at ff; the line bench: not built yet.
   * - L2
     - The three lead cells mismatch independently: the slave error gains
       1.27 sigma_cell, about 3 ps, so the mismatch total rises from 6.7
       to 7.4 ps against 8.33 ps.
     - serious
     - One gate and one lead cell shared by the slave and the replica.
     - ``mismatch.slave_error_ps``: not built yet (open).
   * - L3
     - The slave path has one more starved cell, so the supply sensitivity
       rises by about 0.16 ps/mV and the ripple budget loses its margin.
     - serious
     - Re-budget per-cell supply sensitivity and re-run the ripple bench.
     - ``ripple`` bench: not built yet (open).
   * - L4
     - The lead-cell delay is 110 to 280 ps over the band range, not 150 to
       230 ps as the change stated.
     - minor
     - Use 110 to 280 ps in every timing check.
     - Text corrected here.
   * - L5
     - Against ``clk_logic`` the code registers now load one cell later;
       about 120 ps after a receiver edge at 533 MHz, slow corner, with
       margin left.
     - minor
     - A timing row for the logic-to-register crossing at 300 and 533 MHz.
     - ``register`` bench (loads 2T to 3T after ``clk_logic``); the flow's
       constraint: not built yet.
   * - L6
     - The plan clocks the slave register from slave tap 12, the design
       from the slave's dummy strobe buffer; an extra load on the slave
       fine stage would offset the slave.
     - minor
     - Every fine stage output drives two standard input stages, the slave
       its strobe buffer and a dummy that stands in for a detector input,
       so no output carries an extra load (findings D1, D5).
     - No test needed: the loads are equal by construction.
   * - L7
     - None: the band probes and the range rows hold, since D_j = j*tau now
       matches the plan's arithmetic.
     - none
     - The line bench must time D16 as master minus replica.
     - The line bench: not built yet.
   * - L8
     - None: latency rises by one cell on both outputs, power by about
       0.1 mW.
     - none
     - None.
     - ``power`` bench: not built yet.
   * - L9
     - The specification names a master line of 16 cells and a zero-code
       replica of the mux and fine stage; the lead cell is each path's
       input stage, and taps and codes stay as they are.
     - minor
     - Documented as the input stage of each path in the branch's
       datasheet.
     - No test needed.
