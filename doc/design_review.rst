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
     - The window opens at a reversal and is dropped on a third move in
       the same direction (X2); lock comes after the second window.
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
     - ``loop.tran_iterations`` against the project's row ``loop_work``
       (the work of 900 CPU s), with ``loop.cpu_s`` printed.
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

6 Review of the first cut
=========================

The first cut that closed the loop at 400 MHz was reviewed by a fresh
reviewer who ran short decks on its cells at the three corners, beside a
line probe of every band and a robustness run of the logic against its own
loop model. The findings and the second cut's answer to each are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Band 7 reaches only about 385 to 407 MHz at ff (tau 150.5 ps), so
       300 MHz finds no band; the bands spanned 1.9 in delay against a
       process and supply spread of 1.9.
     - blocking
     - Band currents span about 5.9 in steps of 1.28 to 1.30; the logic's
       band tables come from the line bench (``make band-tables``).
     - ``line.f_low_mhz`` and ``line.f_high_mhz`` at every corner;
       ``model_lock_300``, ``model_range_300``, ``model_lock_533`` and
       ``model_range_533`` at every corner.
   * - F2
     - Slave mismatch about 29 ps sigma (87 ps 3 sigma) from near-minimum
       mux and fine-stage devices.
     - blocking
     - Tap inverters, mux and fine stage resized for mismatch, the fine
       stage's switches scaled with their capacitors.
     - ``mismatch.slave_error_ps`` (30 samples) with each block's share.
   * - F3
     - Supply ripple moves the strobe about 2.4 ps/mV against ``clk_in``.
     - serious
     - The ripple row is taken against ``clk_out``; bias lines decoupled
       to their own rails.
     - ``ripple.added_jitter_pp_ps`` at 1, 10, 30 and 100 MHz at every
       corner, with the figure against ``clk_in`` printed.
   * - F4
     - The falling strobe edge is 22 to 55 ps later than the rising one.
     - serious
     - Edge-symmetric fine stage of two inverting starved stages, each
       with half the switched load.
     - ``loop.quarter_error_fall_ps`` (own row ``quarter_error_fall``);
       the line bench's fine step on both edges (``fine_inl``).
   * - F5
     - A band step settles in 150 to 200 ns while the logic waits 7 to 9
       cycles.
     - serious
     - Stiffer bias lines (band step 49.4 ns at ss); the logic's wait
       follows the bias bench through ``BAND_STEP_PS``.
     - ``bias.band_step_ns`` (own row ``band_step``, 52.5 ns); logic case
       ``sample_validity`` and the planted fault
       ``logic_band_wait_short``; the model's cold start
       (``lock_time``, ``model_lock_300``, ``model_lock_533``).
   * - F6
     - The strobe sits 45 ps late at ss, and K reads up to 2.2 steps low.
     - blocking
     - A lead cell in every path and a replica of lead cell and one mux
       input; a fine stage with the same step at every code.
     - ``loop.quarter_error_ps`` at every corner, ``line.path_offset_ps``
       and ``line.fine_inl_lsb`` (own rows), ``loop.k_logic`` beside
       ``loop.k_measured``.
   * - F7
     - Compensated drift at ff reaches 10.8% on the band chosen at lock.
     - blocking
     - A strongly starved cell whose delay follows the starving current,
       PTAT share 27% chosen once at typical.
     - ``drift.drift_pct`` and ``drift.drift_fallback_pct`` at every
       corner.
   * - F8
     - The loop bench takes 40 to 65 CPU minutes a corner.
     - serious
     - The loop starts from preset codes with K and the bias at the preset
       band; cold start, search and calibration moved to the model.
     - ``loop.tran_iterations`` (own row ``loop_work``, the work of 900
       CPU s) and the CPU total of the last whole CI run in the README.
   * - F9
     - A clock jump to 2x or 3x while locked is tracked at 2T or 3T with
       lock held.
     - blocking
     - A harmonic probe at 11/16 of the lock delay in tracking drops lock
       and restarts the search.
     - Logic cases ``F9_jump_*``, ``S2_jump_ff_*`` and the sweep
       ``sweep_harmonic``; model rows ``model_jump_2x`` and
       ``model_jump_3x``.
   * - F10
     - A dead detector line leaves the logic parked in its no-range state.
     - serious
     - With auto relock on, a no-range or failed-calibration state retries
       after 32 cycles and the flag clears on success.
     - Logic cases ``F10_stuck_*``, ``F10_range_retry`` and
       ``F10_range_hold``.
   * - F11
     - At k = 15 with the master running the vote tally wraps, and a new
       interval waits for the old one.
     - serious
     - Only the last 31 cycles before an update vote; an INTERVAL write
       applies in the next cycle.
     - Logic cases ``F11_k15_running``, ``F11_k15_asleep`` and
       ``F11_k15_to_k0``; model rows ``model_sleep_k4`` and
       ``model_sleep_k15``.

7 Review of the second cut
==========================

The second cut (lead cells, replica mux, one-level tap mux, edge-symmetric
fine stage, the wider band DAC and the logic's preset with K, harmonic probe,
retry and vote window) was reviewed by a fresh reviewer given only the
specification, the plan and the list of changes. The reviewer worked its
cases by calculation from the plan's figures and ran no circuit. The
findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Without a time reference the line locks from about 163 MHz at ss
       and up to about 1.04 GHz at ff, so the flag cannot rise at 250 MHz
       at tt and ss, nor at 650 MHz at tt and ff.
     - serious
     - None in the circuit: the flag marks the line's lockable range at
       each corner, as the plan states. The model prints its own lockable
       range at each corner beside the flag rows, which stay in
       ``signoff/pending`` with that analysis.
     - ``model_flag_250`` and ``model_flag_650`` (pending where not met);
       ``model.range_low_mhz`` and ``model.range_high_mhz`` printed.
   * - S2
     - A harmonic probe at a fixed code offset cannot tell D = T from
       D = 2T; a jump of 1.6 to 1.78 inside the range walks to 2T.
     - blocking as written
     - Refuted for the design: the probe is at 11/16 of the lock delay
       C·K + F, which samples early at D = T and late at D = 2T. A walk
       to 2T is caught at the next probe, up to 1024 cycles later.
     - Logic cases ``S2_jump_ff_300_r178``, ``S2_jump_ff_300_r160``,
       ``S2_jump_ff_333_r160`` and ``sweep_harmonic`` (1.6, 1.78, 2 and
       3 times).
   * - S3
     - A noiseless detector resolves K to a whole step only; the window
       and a double rounding of the slave split would add more.
     - serious
     - Partly confirmed: K is off by up to 0.98 steps; the window holds
       two whole dither periods and the slave rounds once (at most 0.38
       steps). The quarter-error budget carries the K error as under one
       step (up to about 10 ps at taps 11 and 15).
     - Logic sweeps ``sweep_slave_error`` (worst 0.94 steps) and
       ``sweep_slave_drift`` (worst 1.23 steps, limit 1.25); the listed
       misses ``R5_preset_plus4`` and ``R5_preset_minus4``.
   * - S4
     - The calibration dither could leave the fine range near F = 0 or at
       K above 15.
     - serious
     - Refuted for a two-code dither, but one wrong decision at an end of
       the second window failed the calibration; the window now holds the
       code at the end and waits for the next reversal, twice at most. A
       three-code dither's far code past an end is held there (X2).
     - Logic cases ``S4_cross_K*`` (nine lock points at K 13.5 and 15.3,
       one with a glitch) and the sweep ``sweep_k_span``.
   * - S5
     - The loop bench stopped 2 logic cycles after lock, shorter than the
       master's dither period, so the jitter window could miss the slave's
       code toggle.
     - serious
     - ``jitter_pp_ps`` is read from the settling instant to the end
       (about 36 strobe edges at tt), with the edge count and the slave
       code changes printed beside it.
     - ``loop.jitter_pp_ps``, ``loop.jitter_edges`` and
       ``loop.slave_changes`` at every corner.
   * - S6
     - The mismatch budget left out the lead cells and the gates.
     - minor
     - The mismatch bench prints each path's share, lead cells and gates
       included.
     - ``mismatch.slave_error_ps`` and its printed shares.
   * - S7
     - The power bench may not fit its two CPU minutes.
     - minor
     - The bench prints its CPU time.
     - ``power.cpu_s`` at every corner.

8 Review of the third set of changes
====================================

The changes made after the second cut (static output of the code flop,
master register clocked from fb's dummy buffer, decoded replica mux and a
replica mux on every lead cell, the logic's wait after a mode change, the
supply-rejection study and the loop bench's settings) were reviewed by a
fresh reviewer given only the specification, the plan and the list of
changes. The reviewer worked its cases by calculation from the figures of
that list and ran no circuit. The list of changes named the slave carry
as tap k fine 0 to tap k-1 fine 31 in error (the carry lands at fine K-1,
as the ``slave_carry`` bench and the deck of design failure 12.15 run it),
which finding T8 rests on. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The slave register loads about 680 ps after the strobe's falling
       edge at tt, while the taps of a carry are low and the fine stage
       idle for about 570 ps at 400 MHz (445 ps at 55% duty) and 260 ps
       at 533 MHz, so a carry delays one rising strobe edge by 155 to
       185 ps. Drift or a period step can put a carry in lock.
     - serious
     - Open. Keep the slave fine code away from the ends in lock, and take
       the load trigger from the slave line ahead of the strobe, or hold
       the new selects until the taps and the fine output are low.
     - Not built yet: ``slave_carry_window`` and ``slave_carry_533`` in
       ``signoff/pending``; the ``slave_carry`` bench runs 300 MHz only.
   * - T2
     - At ss band 1 the strobe moves 0.86 to 0.90 ps/mV with the supply,
       0.78 to 0.81 ps/mV with ideal held bias lines, so no bias change
       alone meets 25 ps for 30 mV.
     - serious
     - Open. A cell whose starving device sets most of tau at the fast
       bands, or a supply feed-forward in the bias nulled at ss. Three
       cell attempts (wider switches, switch at the rail) missed.
     - ``ripple.added_jitter_pp_ps`` at every corner; ``supply_jitter``
       in ``signoff/pending`` with the attempts of design failures 7.12
       and 7.13.
   * - T3
     - The master register loads 1.13 ns after fb at ss; at 533 MHz the
       margin to the next sampled edge is estimated at 26 to 35 ps, and a
       carry down moves that edge tau earlier, so the first edge after a
       carry can be late and cast one wrong vote.
     - moderate
     - Open. Shorten the master clock chain, or discard the first vote
       after a carry.
     - Not built yet: ``master_carry_533`` in ``signoff/pending``.
   * - T4
     - The path offset misses 5 ps (9.2, -5.2 and 12.3 ps) because of the
       ripple on the shared bias lines; when the master sleeps, that
       ripple changes and the slave's delay may move at each wake.
     - moderate
     - Open. A bias with a lower output impedance or a final mirror leg
       and decoupling for each path.
     - ``line.path_offset_ps`` (``path_offset`` in ``signoff/pending``);
       the strobe with the master awake and asleep is not built yet
       (``sleep_strobe_shift`` in ``signoff/pending``).
   * - T5
     - Lock from reset at 300 MHz on the fast corner, counted from the
       plan's probe sequence, takes 220 logic cycles (2.93 us), close to
       3 us.
     - moderate
     - Refuted by the model, which runs the logic itself: 2.33 us at ff
       (1.95 us tt, 1.78 us ss).
     - ``model.lock_time_300_us`` at every corner.
   * - T6
     - The mode wait of 36 cycles leaves 3% over the slowest mode change
       (261.3 ns at ss), taken at the three corners only. A reset that
       returns the mode register to compensated mode while the bias is in
       fallback gets only the fill wait. The model tables the change into
       fallback only.
     - moderate
     - The wait follows the bias bench as the band-step wait does, one
       cycle above the figure; the crossings belong to the crossing runs.
       The logic's reset is ``por_n``, low for microseconds after the
       supply, so the bias settles its mode inside the reset; the
       datasheet asks any other reset to stay low for 300 ns. The
       model's constant for the return to compensated mode is the band
       step's, which is faster than the bias bench's worst change.
     - ``mode_change`` row (``bias.mode_change_ns``, both directions) at
       every corner; ``por_delay`` (pending, hand run 3624 ns).
   * - T7
     - The loop bench's 10 ns pre-settle, its 30 ps maximum step and the
       settle count from the hand-over may skew its figures.
     - moderate
     - Partly refuted: the bias is preset at the operating point of its
       band and no band step falls in the run, so the pre-settle covers
       only the drift under the switching lines (design failure 12.13);
       30 ps held the fb edges to about 1 ps of a 50 ps run's scatter of
       4 ps (12.12). A run at 5 ps was not made.
     - ``loop`` bench figures; design failures 12.12 and 12.13.
   * - T8
     - A carry to fine 31 would move the strobe by 17.5 fine steps.
     - minor
     - Not a fault: the slave maps to fine 0 to K-1 and a carry lands at
       fine K-1 (the list of changes was wrong).
     - ``slave_carry`` bench (tap 3 fine K-1 to tap 4 fine 0).
   * - T9
     - At 300 and 400 MHz ss a master load lands while fb's falling edge
       is in the mux and fine stage.
     - minor
     - Not a fault for the loop: the detector decides on the rising edges
       of ref and fb, and the master register is clocked from fb's rising
       edge. The falling fb edge drives only the dummy buffer.
     - ``pd`` cell (decision at the rising edge of ``ref``); ``loop``
       bench.

9 Faults found at the corner crossings
======================================

Faults found by runs at the crossings of the corners, after the reviews,
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - ss, bcs, -40 C, 1.14 V: K up to 16.95, fine span 1.83, no lock at
       300 MHz.
     - blocking
     - MIM unit and switches 1.2 times; logic accepts K from 8.
     - ``crossing`` rows at every corner.
   * - X2
     - ss, bcs, -40 C, 1.14 V, 300 MHz: three-code dither, window dropped,
       never calibrated.
     - blocking
     - Window keeps two moves in one direction; end code held.
     - ``calibration_kick``, ``sweep_acquire_kick``; ``make
       calibration-loop``.
