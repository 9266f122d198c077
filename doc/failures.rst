.. ------------------------------------------------------------------
.. failures.rst    Design failures of segtap and their fixes
.. ------------------------------------------------------------------

=======================
segtap design failures
=======================

1 Scope
=======

Each entry is a failure met while the first cut was designed or brought up,
with its cause and the fix. Entries that are still open say so and stand in
``signoff/pending``.

2 Loop bring-up
===============

The loop was first closed with behavioural stand-ins for every analog leaf
(XSPICE delays and flip-flops, B-source muxes and a ramp fine stage) around
the co-simulated logic, run through ``benches/loop.py`` with the stand-in
netlist in place of the leaves. The stand-ins were then replaced by the
transistor leaves. The stand-ins were scratch files and are not part of the
project.

2.1 Stand-in fine stage would not find an operating point
   Cause: the ramp node of the stand-in had only a capacitor and a current
   source, so the matrix was singular at DC. Fix: a 1 Gohm resistor to
   ground on the ramp node.

2.2 The logic was never reset
   Cause: the power-on reset was preset released, so ``rst_n`` was high from
   the first time point and the co-simulated logic started from Verilator's
   zero state without a reset. Fix: the bench ANDs ``por_n`` with its own
   3 ns reset pulse in the digital domain, and checks that ``por_n`` is high
   before that pulse ends.

2.3 Preset writes were lost
   Cause: the logic releases its reset through a two-flop synchroniser and
   ignores writes in the two cycles after release, and the first writes fell
   there. Fix: the bench writes three logic cycles after its reset pulse.

2.4 Codes above bit 31 of the co-simulated output were wrong
   Cause: the Verilator shim that ngspice 45 installs for d_cosim tests
   output bits with an ``int`` shift (``1 << i``), so bits 32 to 40 of
   ``dout`` (band, mode, master_on, the top of ``m_code``) read back as bits
   0 to 8. Fix: ``make cosim`` builds from a copy of the shim with a 64-bit
   shift, placed ahead of the installed one, and still uses ``ngspice
   vlnggen``.

2.5 Transient operating point failed on the transistor bias
   Cause: ``optran``, which had cut the operating point of the whole deck to
   a third of the iterations, stopped on a timestep too small in an npn13G2
   of the bias. Fix: the loop deck uses the default operating point (gmin
   and then source stepping), which converges.

3 Code registers
================

3.1 A register clocked every period caught codes in transit
   Cause: the plan clocked each code register by a tap on every input
   period, while the logic's outputs change once a logic cycle with up to
   3 ns of skew. The ``register`` bench, run on a copy with the load enable
   removed, counted 64 mixed loads in 40 logic cycles at 533 MHz. Fix: the
   register samples ``clk_logic`` with its own clock and loads through a kit
   clock gate on one defined edge a logic cycle (0 mixed loads).

3.2 Two loads a cycle left a hold race
   Cause: the first fix loaded on the second and third edges after
   ``clk_logic`` was seen high. The ``register`` bench, run on a copy,
   showed two or three loads a cycle, one of them 50 ps after the next
   ``clk_logic`` edge. Fix: a third flip-flop and a kit ``nor2b`` make the
   load enable a single edge, 2T to 3T after ``clk_logic`` (loads 3.97 to
   5.76 ns after it at 533 MHz, typical corner).

3.3 Register outputs floated and were pulled by the mux
   Cause: ``code_flop`` is a C2MOS flop whose output stage drives ``q`` only
   while its clock is high. A register's gated clock is low for all but one
   period a logic cycle, and the select lines of the tap mux and the fine
   stage couple to the clock passing through their transmission gates. In
   the ``slave_carry`` bench at the fast corner ``ssel0`` swung between
   -0.33 and 0.54 V between loads. The cell's own glitch and retention
   decks had loaded ``q`` with a plain capacitor and missed it. Fix: a weak
   keeper (a sense inverter and a 0.5 um feedback inverter) on ``q``.

4 Clocking cells
================

4.1 A stopped simulation hid behind a stale measure
   Cause: with maximum steps of 1 and 2 ps ngspice sometimes stopped at a
   source breakpoint with "timestep too small", and the failed ``.meas``
   kept its old value, so a bisection of the detector threshold reported a
   false -7.5 ps. Fix: maximum steps of 0.9, 1.9 and 4.7 ps, and every
   characterisation deck checks that each transient reached its stop time.

4.2 The detector remembered its last decision
   Cause: the first StrongARM reset only its outputs, so its two internal
   nodes kept 40 to 60 mV of the previous decision. Fix: an equalising NMOS
   in reset, with a matching dummy on the ``fb`` side.

4.3 Standard-size bench drivers could not drive the detector input
   Cause: each detector input stage loads its driver with 28 to 32 fF, so
   two inverters of the standard input size gave 1 ns edges that did not
   settle in half a period at 400 MHz. Fix: the bench drives ``ref`` and
   ``fb`` like a fine stage output (63 to 97 ps edges), and a fine stage must
   drive about 60 fF plus wire with edges near 100 ps.

5 Receiver, strobe buffer and power-on reset
============================================

5.1 A two-stage strobe buffer was too slow
   Cause: behind the standard input stage, two stages gave 10-90% edges of
   220 ps or more into 100 fF at the slow corner, and three stages invert.
   Fix: four stages (8 transistors).

5.2 The strobe buffer's rise and fall delays differ (open)
   Cause: the long-channel input stage trips at 0.42 VDD and is 40 to 55 ps
   faster on one edge. Short-channel compensation tracks process poorly and
   leaves +12 ps at ss and -14 ps at ff. The difference is common to
   ``clk_out`` and ``dqs_out``, so it leaves the rising-edge quarter error
   alone but shifts the falling edges of both.

5.3 The power-on reset released during slow ramps
   Cause: below the device thresholds the Schmitt output sat near mid-supply
   at cold corners and could settle released before VDD reached 90%. Fix: a
   300 fF cap_cmim from ``vdd`` to the reset node, an upper trip point of
   0.74 to 0.84 VDD, and an RC of 4.5 us (rppd, 1.5 Mohm). Ramps slower than
   15 us and supply dips shorter than 1 us are not covered.

6 Closed loop on transistors
============================

6.1 The first closed-loop run did not lock: the preset was 12 steps off
   Cause: the preset came from a line probe whose replica fine stage drove
   one strobe-buffer load while each master fine stage drove two, so the
   replica path was fast and the preset code sat 12 fine steps from the lock
   point. The run (613 ns, 2613 s) ended walking. Fix: the probe gives the
   replica's mux a twin fine stage, so that both paths carry the loop's
   loads.

6.2 Bias presets at the preset band were undone by the reset band
   Cause: the bench preset the bias nodes with ``.ic`` at the preset band,
   but the logic leaves reset at band 0 and holds it until the forced write,
   about 40 ns later. In those 40 ns the master path moved by 560 ps, and
   the bias took 250 ns to return (run ``loop``, typical corner, bench of
   the first cut with bias presets: 598 ns, 2471 s, no lock; the walk
   reached the lock point at 510 ns and the calibration had not finished).
   A line-and-bias deck with the same band sequence gave the same recovery
   with and without the presets. Fix: no bias presets; the bias starts at
   band 0 and steps with the forced write, and the budget of the run
   includes the band step. The band-step settling itself is still too slow
   for the 50 ns of the plan (section 6.4).

6.3 A line probe at the operating point gave a preset 9 steps off
   Cause: a switching line pulls its bias lines away from their operating
   point with no clock: ``vp`` rose 12 mV and the master path slowed by
   3.4% over 150 ns at band 5, typical corner. The five-period probe read
   the delays before that, so the loop found its lock point 9 fine steps
   beyond the preset. Fix: the preset band is probed again after 150 ns of
   switching, and the preset is taken there.

6.4 A band step settles in 113 to 226 ns (open)
   Cause: a band step settles with the 7.45 pF of gate load on ``vp``
   against the diode's transconductance, and ``vn`` follows ``vp``; the
   plan allows 50 ns. The logic waits 8 cycles after a one-band step and
   9 after a jump. Not fixed in the first cut: the ``loop`` bench budgets
   the step, and the bias bench of a later issue must show the step.

6.5 The loop bench misses its CPU budget of 15 minutes (open)
   Cause: the deck holds about 1225 PSP103 devices at 9 us of model
   evaluation each per Newton iteration, and edges through the two lines
   and three paths come every 16 ps or so, so a simulated nanosecond costs
   about 3.5 s of CPU. The preset, the band step and the K calibration
   before lock (finding R5) need 500 to 700 ns. Three attempts on a 40 ns
   window of the loop deck at the typical corner, against a reference run
   at reltol=1e-3 and a 5 ps maximum step (368 s of transient analysis),
   six runs at once on eight cores:

   ============================================ ========== ========== ============
   Options                                      Transient  Rest       fb error
   ============================================ ========== ========== ============
   reltol=3e-3, 20 ps step (the first cut)      146 s      91 s       10.4 ps
   attempt 1: abstol=1e-10, vntol=1e-4 added    135 s      23 s       6.8 ps
   attempt 2: maximum step 50 ps                150 s      27 s       18.0 ps
   attempt 3: reltol=5e-3                       122 s      20 s       28.9 ps
   Gear integration                             211 s      73 s       not read
   trtol=14                                     171 s      83 s       10.4 ps
   ============================================ ========== ========== ============

   "Rest" is the rest of the analysis time, mostly the operating point.
   "fb error" is the largest difference of the last six fb edges from the
   reference. The steps are bounded by the maximum step and not by the
   truncation error, since trtol=14 changed no edge. Attempt 1 is kept.
   Larger steps and a looser reltol trade accuracy for little time, and
   Gear is slower. The budget needs fewer devices or a shorter run: the
   model of a later issue takes the settling, as the specification allows
   where a transistor run exceeds 30 minutes.

6.6 The operating point failed on the bias npn at the slow and fast corners
   Cause: with no bias presets, the operating point of the whole loop deck
   (gmin stepping, then source stepping, then a transient operating point)
   stopped on a timestep too small in npn13G2 Q1 of the bias at the slow
   and fast corners, and so did the slave-carry deck at the slow corner.
   Fix: a deck of the bias alone finds its operating point first, and the
   loop and slave-carry decks preset every bias node to it with ``.ic``
   (at band 0 in ``loop``, where the logic leaves reset, and at the bench's
   band in ``slave_carry``).

6.7 The strobe sits 45 ps late at the slow corner (open)
   Cause: the replica path goes from the gate straight into its mux, while
   each master and slave tap is driven by a cell. The gate's edge is much
   sharper than a tap edge, so the replica's mux and the first cell of each
   line are faster, and the master locks with ``C*tau + F*delta + eps =
   T``. The slave, set to a quarter of the master position, then sits at
   ``T/4 + 3*eps/4``. Runs of ``loop`` (2026-12-20) gave quarter errors of
   +7.3 ps at tt, +45.1 ps at ss and -12.6 ps at ff, against 35 ps.
   Attempt 1: the replica path becomes one delay cell loaded like a tap (a
   dummy cell and the mux input), and each line starts with a lead cell
   whose output carries ``tap_load``, a copy of a tap's load in the mux, so
   every cell of the three paths is driven by a cell and sees the same
   load; the logic is unchanged. Its runs gave +10.6 ps at ss (locked at
   542 ns, jitter 2.7 ps, K 13 against 13.04) and -12.4 ps at tt (locked,
   jitter 1.4 ps, K 13 against 13.13, 3391 s). Its first run at ff stopped
   in the line probe of band 3: the operating point failed on npn13G2 Q1 of
   the bias, as in section 6.6, so the branch's line probe presets the bias
   too; the ff run then gave -29.7 ps (locked, jitter 1.4 ps, K 13 against
   14.01, 3750 s). All three corners are inside 35 ps on the branch, ff
   with little margin; the negative part at tt and ff follows the K that
   reads low (section 6.8). It is held on the branch ``lead-cell`` until a
   whole CI run takes it with the quarter-error row off the pending list.

6.8 The calibrated K sits up to 2.2 steps below tau/delta (open)
   The logic's K against tau/delta of the settled probe (tau from taps 4 to
   16, delta from fine codes 0 and 31) in the ``loop`` runs: 11 against
   13.18 at tt, 13 against 12.91 at ss, 12 against 14.18 at ff. The
   calibration measures the fine codes that span one tap near the lock
   point (fine codes 8 to 22 in these runs), so a fine step that is larger
   there than its average over the range would give this, and a noiseless
   detector resolves K to whole steps only (the listed logic misses). Not
   yet traced: a fine-stage bench of the step at each code is needed. The
   quarter errors at tt and ff (+7.3 and -12.6 ps) include its effect.

7 Bias and delay cell, second cut
=================================

The second cut was designed with hand-run scratch decks (ideal currents
into bias-unit diodes for the cell, the bias netlist for the DAC) and then
with the ``bias`` and ``drift`` benches, all on 2026-12-21.

7.1 The first cut's cell delay did not follow the starving current
   Cause: the starving devices were 16u to 20u wide at 0.5 um, and the node
   between a starving device and its switch held enough charge that the
   output took a large part of its swing from it at once. The delay went as
   about I^-0.56, the bands spanned only 1.9 in delay, and the fixed-current
   temperature coefficient moved with process (finding F7). Fix: starving
   devices of short fingers in bias units (4.8u/0.2u P, 4u/0.52u N, four
   fingers), so the charge of that node is small and the compensated
   current needs to fall only a little with temperature.

7.2 The band steps came out at 1.21 instead of 1.28
   Cause: MD5 has its drain on ``vp`` while MD3 is a diode, and with the
   mirrors shortened from 4 um to 1 um (for a fast ``nd``) their output
   conductance compressed each segment ratio. The first sizing, at the
   nominal ratios, gave steps of 1.20 to 1.29 and a span of 4.1 (tt). Fix:
   the segments are drawn 8 to 30% above the nominal ratios, which gives
   steps of 1.27 to 1.30 and a span of 5.8 to 6.0 at the three corners.

7.3 A band step took 59 ns at tt
   Cause: the ``vn`` diode was four units fed from a four-unit copy of
   ``vp``, so the two poles were in series, and the NMOS units lengthened
   to 0.52 um for mismatch (section 7.7) doubled the gate load on ``vn``.
   The jump from band 0 to band 7
   took 59 ns and the step from 6 to 7 took 46 ns at tt. Fix: PMOS units
   at 0.2 um instead of 0.26 um (a higher transition frequency of the
   ``vp`` diode), the ``vn`` diode fed at 1.75 I_band into eight units,
   and the decoupling capacitors cut from 0.25 to 0.1 pF. The jump then
   took 38 ns at tt and 49 ns at ss.

7.4 The NMOS units lost their headroom at band 0 on the slow corner
   Cause: NMOS units of 0.5u/0.52u put ``vn`` at 0.86 V at band 0 (ss), so
   MO2, which feeds the ``vn`` diode, left saturation, and the band 0 step
   fell to 1.20. Fix: NMOS units of 1u/0.52u.

7.5 The slowest band's falling edges at ff missed 229 ps
   Cause: with the ``vn`` diode fed at twice I_band the NMOS side carried
   17% more than the PMOS side at band 7 (ff), so tau was 238 ps rising and
   226 ps falling. Fix: MO2 of seven units instead of eight, which gives
   246 and 240 ps.

7.6 A temperature set with option temp was ignored
   Cause: a scratch sweep that ran ``option temp=...``, ``alterparam`` and
   ``reset`` in a control block gave equal delays at every temperature.
   Without the ``reset``, ``option temp`` takes effect (checked on the VBE
   of an npn13G2 and the gate voltage of a PMOS diode). Fix: the drift bench
   sets ``option temp`` without a reset, in one deck for each temperature.

7.7 Four-cell mismatch misses its budget (open)
   Cause: the NMOS starving devices (sigma VT of 3.9 mV um over a small
   area, at a high gm/I) set most of the cell's mismatch. The four-cell
   sigma budget is 4.8 ps. Three attempts, 16 seeds each at 60 uA and
   400 MHz (tt, ``mos_tt_mismatch``), rising and falling:

   ============================================ ============ ============
   Cell                                         Rising       Falling
   ============================================ ============ ============
   first sizing, NMOS units 0.5u/0.26u          11.1 ps      14.4 ps
   attempt 1: NMOS units 1u/0.52u               8.5 ps       6.8 ps
   attempt 2: NMOS units 0.5u/0.52u             8.8 ps       7.2 ps
   attempt 3: attempt 1 and switches 1u/0.26u   10.7 ps      11.6 ps
   drawn cell (PMOS units 0.2 um), 20 seeds      8.5 ps       7.6 ps
   drawn cell, PMOS starving 4x area            8.0 ps       7.4 ps
   ============================================ ============ ============

   Attempt 1 is kept. Attempt 3 slowed the cell by 40% and raised the sigma
   with it. A larger starving area slows the band step at the same diode
   current (section 7.3), so the remaining factor needs more diode current
   or a buffer on ``vp`` and ``vn``.

7.8 The band current rises with supply (open)
   Cause: MD5 has its drain on ``vp`` and MO2 its drain on ``vn``, and both
   follow ``vdd``, so their output conductance adds 60 to 90 %/V. The cell
   delay then falls about 0.22 ps/mV a cell at ss, band 0. An operating
   point at tt, band 2, 1.17 and 1.23 V split it: MD5 and MD6 together
   +40 %/V, MO2 another +18 %/V on the ``vn`` side, and a starving device's
   own drain voltage the rest. A cascode on MD5 has no headroom at band 0
   on the slow corner (``vp`` at 0.31 V); a diode MD3 whose drain follows
   ``vp`` would remove the largest term.

7.9 The PTAT share that suits tt overcompensates ff
   Cause: with the strongly starved cell the delay at a fixed current still
   falls with temperature, by 4% at tt (band 4) and less at ff (band 6), so
   a share that holds tt still makes the ff delay rise. Drift on the chosen
   band, compensated: 33% gave 4.66% tt, 0.98% ss and 2.27% ff; 22% gave
   0.70% tt and 4.60% ff. Fix: a share of 27% (R1b of 10.0 kohm), chosen
   once for every corner, which gives 1.72% at tt, 0.63% at ss and 2.05%
   at ff.

7.10 The smaller PTAT share sped the slowest band at ff below 229 ps
   Cause: the share of 27%, with the DAC output raised to restore the band
   currents at 25 C, raised band 7 at -40 C (ff), and the falling tau fell
   to 228.4 ps. Fix: MD5 and MD6 4% narrower.

7.11 The fastest band at ss missed 533 MHz with the path's tap loads
   Cause: the path's tap inverters (1.6u/0.8u at 0.13 um on every cell
   output, on the lead cells and in the replica mux) and fine stages of 32
   units made the cells about 25% slower than in the scratch decks. In the
   line bench's band deck (400 MHz, 2026-12-21) band 0 at ss gave D16 of
   2832 ps against 2814 ps, 1.5 T at 533 MHz. A DAC output 30% wider for
   every band (MD5 and MD6, probe currents 21 to 26% higher) brought it
   only to 2700 ps, because at ss band 0 the cell's switches and the tap
   load set most of the delay, not the starving current. Fix: tap inverters of 0.8u/0.4u at 0.13 um (path),
   which give 2449 ps (1.31 T) at ss band 0 and keep tau of 258 ps at ff
   band 7 (falling edge), with the band table unchanged. The bias and drift
   benches now load the bias with the cells and fine stages of the analog
   top.

7.12 The strobe's supply slope at the slow corner is mostly the paths' own (open)
   The bias lines were taken out of the question first. Scratch decks
   (2026-12-21) ran the ripple bench's cut paths with the bias replaced by
   ideal lines, at the lock codes of the ``ripple`` bench at each corner, and
   gave ``vdd - vp`` and ``vn`` a set supply coefficient: zero (lines held),
   the bias's own (from the bench's small-signal run) or a negative one. The
   quasi-static slope of ``dqs_out`` against ``clk_out`` is listed in the
   following table in ps/mV, rising edge then falling edge.

   ====== ==== ============= ========================== ============= =============
   Corner Band Lines held    Bias's own coefficient     -0.1 V/V      -0.3 V/V
   ====== ==== ============= ========================== ============= =============
   ss     1    -0.78/-0.81   -0.86/-0.90 (0.080/0.119)  not run       -0.55/-0.56
   tt     4    -0.26/-0.24   -0.39/-0.42 (0.038/0.054)  +0.06/+0.12   +0.72/+0.84
   ff     5    -0.03/+0.03   -0.17/-0.22 (0.031/0.043)  +0.44/+0.51   +1.37/+1.48
   ====== ==== ============= ========================== ============= =============

   The bias's own coefficients (``vdd - vp`` then ``vn``, V/V) are in
   parentheses. At ss the bias lines carry a tenth of the slope, shared
   about equally: ``vdd - vp`` alone at its own coefficient gives
   -0.82/-0.83 ps/mV and ``vn`` alone -0.82/-0.88 ps/mV. Every
   block of both paths, the gates and buffers included, runs 0.13 to
   0.17 %/mV faster with supply when its starving gates are held, because
   at ss band 1 the cells' switches and tap loads set most of the delay, as
   the line bench found at band 0 (section 7.11). The same decks give the
   slope's sensitivity to both lines together: 0.8 ps/mV per V/V at ss, 3.2
   at tt and 4.7 at ff, so a coefficient that turns ss around turns ff over.

   Five bias targets were run with the lines following the supply at once
   (ideal, 30 mV pk-pk at 100 MHz and the pair of extremes, same decks):

   ============================================ ======= ======= =======
   Lines                                        ss      tt      ff
   ============================================ ======= ======= =======
   bias as drawn (``ripple`` bench)             28.8 ps 17.5 ps 11.1 ps
   attempt 1: held                              27.0 ps 15.3 ps 9.5 ps
   attempt 2: -0.1 V/V                          25.8 ps 15.3 ps 18.7 ps
   attempt 3: -0.3 V/V at ss, -0.2 V/V tt, ff   23.9 ps 21.6 ps 31.2 ps
   attempt 4: -2 times the bias's own           24.7 ps 15.3 ps 14.0 ps
   attempt 5: -3 times the bias's own           24.0 ps 18.0 ps 18.9 ps
   ============================================ ======= ======= =======

   Attempt 1 is the best that a cascoded DAC and a ``vn`` diode fed at a
   matched drain voltage could give, and it misses at ss. Attempt 3 meets
   ss and misses ff. No single supply coefficient of the lines meets 25 ps
   at ss and ff together (ss needs about -0.15 V/V or less, ff about
   -0.13 V/V or more). Attempts 4 and 5 scale each corner's coefficient
   with the bias's own (0.080/0.119 V/V at ss, 0.038/0.054 at tt,
   0.031/0.043 at ff), which is largest where the mirrors' output
   conductance is, and meet all three corners, ss with 0.3 and 1.0 ps of
   margin. A circuit for them, a current proportional to the DAC mirrors'
   own drain-voltage term subtracted two to three times over, was not built
   in this cut, because the band tables, the line bench and the loop's
   preset would all have to be run again on it, so the bias was left as
   drawn. The other fix lies in the paths: cells whose delay follows the
   starving current at ss band 1 as it does at tt and ff (stronger
   switches), after which holding the lines (attempt 1) would leave little.

7.13 Stronger switches did not cut the cell's own supply slope at ss (open)
   Cause: at the lock the strobe's delay beyond the replica is fixed (three
   cells and ten fine steps at a tau of about 164 ps), so the slope falls
   only if the switches' share of that delay falls. Wider switches load the
   stage before them as well, so the cell slows, the band search takes the
   next faster band (1.28 times the current) at the same tau, and most of
   the gain is lost. Three attempts on the cell alone, with the bias as
   drawn, were run through ``signoff sim ... ripple`` at ss on 2026-12-21
   (the cell as drawn on the same commit for reference):

   ========================================= ======== ====== ============= ========= =========
   Cell                                      Ripple   Lock   Slave line    Band 0    Band 3
                                             (ps)     band   (ps/mV)       D16 probe tap 1
   ========================================= ======== ====== ============= ========= =========
   as drawn                                  27.07    1      -0.94/-0.87   2440 ps   358 ps
   attempt 1: switches at the rails          stopped  none   not run       not run   1672 ps
   attempt 2: switches 1.5 times as wide     25.94    0      -0.91/-0.84   2649 ps   431 ps
   attempt 3: switches twice as wide         26.31    0      -0.92/-0.86   2921 ps   515 ps
   ========================================= ======== ====== ============= ========= =========

   The probe columns come from the ripple bench's line probe (tap 16 path
   at band 0, and ``tap1`` less ``line_in`` at band 3). The reference gives
   27.07 ps at 1 and 10 MHz and 26.3 ps at 30 and 100 MHz (tt 13.3 ps at
   band 4, ff 8.4 ps at band 5, same bench and date), below the 28.8 ps of
   section 9.12, which was run on an earlier commit.

   Attempt 1 moved every switch to the rail and put the starving device on
   the output, sizes unchanged. A conducting starving device then hangs its
   channel (4u/0.52u NMOS, 4.8u/0.2u PMOS) on the output, and a cell at
   band 3 took about 840 ps against 180 ps. The line probe lost the
   full-code fine path within its 3.5 ns window and the bench stopped. Not
   kept.

   Attempt 2 (1.5u/0.75u in stage 1, 1.8u/0.9u in stage 2) met the CPU
   budget (103.5 s) and came closest, locking at band 0 with the same
   slave code (tap 3, fine 10). The slave line's slope fell by about 3%.
   The line bench at ss stopped with "fb shows no edge after 14.22 ns" at
   band 3 (114 CPU s), because band 3 ran about 20% slower and its path no
   longer passes within the band deck's two periods at 400 MHz. Not kept.

   Attempt 3 (2.0u/1.0u, 2.4u/1.2u) reached 24.1 ps at 1 and 10 MHz but
   26.3 ps at 100 MHz. Band 0 at ss is 20% slower, so the master locks at
   tap 13 (tau 182.8 ps), and the line bench was not run. Not kept.

   Starving devices wider at the same length were not tried. Such a device
   mirrors its bias units, so at the same gate voltage it has the same
   overdrive and Vdsat and only carries more current, which would move
   every band faster with band 7 at ff already near its 229 ps limit. The
   cell was left as drawn. A lower slope needs a lower switch time
   constant against the cell's own load, or a share taken out of the ten
   fine steps and the bias lines (section 7.12), not a larger cell.

8 Signal paths, second cut
==========================

8.1 A 10 fF tap input slowed the lines and broke the cell's balance
   Cause: the first second-cut mux had long-channel tap inverters (1.2u/0.26u
   N, 2.4u/0.26u P, about 10 fF) for mismatch. On the first-cut cell tau
   rose from 142 to 273 ps at band 3 (tt), and on the second-cut cell, whose
   two stages carry equal currents, the extra load on stage 2 made the
   rising edge 30 to 60 ps a cell slower than the falling one at the slow
   bands, so the clock pulse died along the line (the model bench's line
   probe, 2026-12-21).
   Fix: a tap inverter of about 2 fF (section 8.2).

8.2 A tap inverter at 0.8u/0.13u put the fastest band at ss beyond 533 MHz
   Cause: the same gate area at minimum length (0.8u/0.13u N, 1.6u/0.13u P)
   drives the mux harder but has twice the overlap capacitance. Band 0 at
   ss reached D16 of 2870 ps (model bench), beyond 1.5T = 2814 ps at
   533 MHz, so the search flags the clock as too fast. Fix: 0.4u/0.13u N,
   0.8u/0.13u P, which gives D16 of 2449 ps at ss (line bench).

8.3 The top bits of the fine stage were light
   Cause: the switch of bit k has 2^(k+1) fingers, so its drain grows
   exactly with the bit, but the two outer source diffusions do not. The
   switched junction of the large bits fell short of their share, and the
   step from code 15 to 16 was 21.3 ps against 29 to 31 ps elsewhere (band
   7, tt, fine stage on a fixed bias). Fix: each MIM strip is widened by
   0.10 unit for every unit above one; the steps are then 29 to 32 ps.

8.4 A fine-code change moved the bias for about 10 ns
   Cause: the switched load changes how long the starving devices' drains
   sit away from the rails, and through their gate-drain capacitance the
   level of ``vn`` and ``vp``. A change from code 0 to 31 on the master
   moved D16 by 40 ps at band 7 (tt), recovering over about 10 ns, and a
   deck in which one fine stage stepped through every code two periods
   apart read a bowed INL of -1.09 LSB (steps 21 to 29 ps); the same stage
   on a fixed bias read 0.14 and 0.34 LSB. Fix in the line bench: the
   fine step is read on two replica paths at codes 0 and 31, with no code
   change, and the INL deck keeps the bias of the whole deck. Open for the
   design: the effect is real in the loop, where the master's code moves
   one step at a time.

8.5 The band decks spent 17 s in the operating point
   Cause: with every bias node forced by ``.ic``, the transient's operating
   point failed in dynamic and true gmin stepping and ended in source
   stepping (1882 iterations), and the open fine bits' capacitors had no DC
   path. Fix: ``.nodeset`` on the bias nodes and 1 Tohm to ground
   (``rshunt``), which gives the same delays within 0.1 ps in 2.5 s.

8.6 The line bench misses its CPU budget of 240 s (open)
   Attempt 1: one deck a band with the master's fine code changed from 0
   to 31 after 20 ns: 417 s at tt, and it read the fine step during the
   disturbance of section 8.4. Attempt 2: the fine step on a replica pair,
   12 ns of settling: 403 s at tt. Attempt 3: ``.nodeset`` (section 8.5),
   8 ns of settling at 400 MHz and 12 ns at 300 and 200 MHz, the read
   edges only:
   369 s at tt, 440 s at ss and 385 s at ff (line bench, 2026-12-21). A
   maximum step of 40 ps instead of 20 ps saved 20% but moved
   D16 by 22 ps and the path offset by 3.6 ps, so it was not taken. About
   90% of the time is device evaluation of the 700 transistors of a band
   deck, and each band needs its own settling. Attempt 4: the read edges
   pass every path within 2 periods at 300 MHz and 1.6 periods at 200 MHz
   (3 and 2 before), and the band decks skip gmin stepping, which at ss
   failed in both methods after about 1500 iterations before source
   stepping converged. A copy of the ss band-7 deck took 4626 iterations
   against 6542 (38.5 to 29.2 CPU s), with every figure equal to the last
   digit, and at tt band 3 source stepping costs 150 iterations more than
   gmin stepping (4056 against 3907). The line bench then took 335 s (tt,
   was 360 s), 305 s (ss, was 358 s) and 351 s (ff, was 363 s), every
   figure unchanged (line bench, 2026-12-21, with other simulations on the
   machine). Kept, still above 240 s.

8.7 The slave mismatch is above 8.33 ps (open)
   Attempt 1 (first-cut cell, 10 fF tap inverters, 8 samples, tt): slave
   error 23 ps sigma, mux and fine stage 11 ps, cells 17 ps. Attempt 2
   (second-cut cell, 3 fF tap inverters at 0.26u, 12 samples): 11.5 ps, of
   which mux 7.1, fine 5.3 and cells 6.1 ps. Attempt 3 (tap inverters and
   mux output inverters at minimum length, buffered stage 2, 12 samples):
   9.5 ps, of which cells 7.5, fine 7.5, mux 4.6, gate 2.8 and lead 2.1 ps.
   Attempt 4, the design as it stands (tap inverters at 0.4u/0.13u for the
   clock range, section 8.2, 30 samples at tt): 14.4 ps, of which cells 7.8,
   mux 8.8, fine 5.5, gate 2.8 and lead 2.6 ps. The cells' share alone is
   near the limit (bias datasheet, section 4.7), and the fine stage's share comes mostly from its starving
   and switch devices on the slow nodes. The mismatch bench also takes
   about 13 CPU s a sample against the 4 s that 30 samples in 120 s
   allow.

8.8 The zero-code offset of the master path is above 5 ps (open)
   The master path at fine 0, less its 16 cells, is 10.6 ps (tt), 5.3 ps
   (ss) and 13.0 ps (ff) longer than the replica (line bench, 2026-12-21). The lead cells see equal loads by
   construction, so the difference lies in the mux and fine stage inputs:
   the master's fine stage has three mux outputs switching on its other
   inputs and the replica's has them tied low, and the two fine outputs
   drive different detector inputs. Traced in sections 8.10 to 8.12.

8.9 The slave carry's line probe failed its operating point at ss
   Cause: the whole CI run of 2026-12-21 (commit 562ec70) stopped the
   ``slave_carry`` bench at the slow corner with "timestep too small" in
   the operating point of its band-5 line probe, the failure that the loop
   bench had met on the bias npn at ss and retried in its own copy of the
   probe. Fix: the retry with every bias node preset to the bias's own
   operating point moved into the shared probe
   (``spicebench.line_delays``), which both benches now call.

8.10 The path offset comes from bias ripple at the master's edge (open)
   Cause: scratch copies of the line bench's band deck with probes on
   every node of both paths (lead cell, tap inverter, mux node, mux output,
   fine stage input, both starved stages, output) showed that the master's
   other mux inputs and the detector loads take no share. With the
   master's fine inputs 0 to 2 tied low the offset at band 6 (tt) was
   10.57 ps against 10.59 ps, and both fine outputs drive one detector
   input and one strobe buffer. With ``vn`` and ``vp`` held by ideal
   sources (an experiment only) it fell to 2.74 ps. Each fine stage starves
   on 64 bias units, and its edges put 11 mV (``vn``) and 14 mV (``vp``)
   peak to peak on the lines at band 6. The master's tap 16 and fine stage
   switch D16 after the replica's, at another phase of that ripple. The
   ripple moved the starved stages of the fine stage by up to 5 ps, and
   the slope of tap 16, and with it the tap inverter, by up to 5 ps. The
   bench clocks each band away from its lock point. At a clock of 1/D16
   (242.3 MHz, band 6, tt, with the fix of section 8.11), where the
   master's rising edge meets the next replica edge as in lock, the rising
   offset was 2.3 ps, and the falling one, whose edge lands 37 ps from its
   replica edge, 6.5 ps. The slave edge sits at T/4 in the loop, so the
   phase difference is real there. The attempts on the ripple are listed
   in section 8.12.

8.11 The replica mux had its gate tied to the rails
   Cause: the channel charge of the selected transmission gate bounces
   its enable line, which the tap mux drives from a NOR2. The replica's
   gate was tied to the rails and did not bounce. With ideal bias lines
   the tap inverter, mux node and mux output of the master were 1.3, -1.9
   and 0.9 ps slower than the replica's at band 6 (tt), and 0.6, -0.2 and
   0.15 ps with the master's enables tied to the rails. The lead cells
   differed as well: the master's lead carried a ``tap_load`` (deselected
   gate) and the replica's a selected path, whose tap inverter has less
   Miller charge, so the replica's lead edge was 20 ps sharper and 0.2 to
   1.4 ps earlier. Fix: ``replica_mux`` drives its gate through a copy of
   the tap mux decoder and carries the gates of the other three taps on
   its enable, and the line's lead cell carries a ``replica_mux`` in place
   of ``tap_load``. With ideal bias lines the offset at band 6 (tt) is then
   1.69 ps, and the lead cells agree within 0.03 ps.

8.12 Attempts on the bias ripple
   The attempts are listed in the following table, from the scratch decks
   of section 8.10 (worst band of those run, rising / falling edge) and the
   line bench (worst band and edge), 2026-12-21. A filter is a rppd
   resistor in each bias line of a fine stage, in front of its starving
   gates, and a MIM behind it to the line's rail. Line decoupling is MIM
   from ``vn`` to ``vss`` and from ``vp`` to ``vdd``.

   ======================================= =============== ================= ====
   Attempt                                 Deck, band      Offset, ps        Kept
   ======================================= =============== ================= ====
   none (section 8.10)                     scratch, tt 6   10.59 / 7.79      no
   filter 2 kohm, 0.5 pF                   scratch, tt 6   6.50 / 5.37       no
   2 pF line decoupling                    scratch, tt 6   5.60 / 4.71       no
   8.11, filter 2 kohm, 0.5 pF             scratch, ff 7   6.86 / 5.11       no
   8.11, 2 pF line decoupling              scratch, ff 7   7.05 / 7.29       no
   8.11, 4 pF line decoupling              scratch, ff 7   3.44 / 3.85       no
   8.11, filter 2 kohm, 0.5 pF, 1 pF line  line bench, ss  4.90              no
   8.11, filter 2 kohm, 0.5 pF, 2 pF line  line bench      2.38 tt, 3.67 ss, no
                                                           1.77 ff
   8.11, filter 9.5 kohm, no capacitor     line bench      4.76 tt, 6.46 ff  no
   8.11 alone                              line bench      9.21 tt, -5.17    yes
                                                           ss, 12.34 ff
   ======================================= =============== ================= ====

   The filter alone leaves the ripple that the cells put on the lines,
   which still moves the slope of tap 16, and the decoupling alone leaves
   the fine stages' own kicks. Together (2 pF on each line, 0.66 pF in each
   of three fine stages, and the filters) they met the row at every
   corner, with the ripple at band 7 (ss) down to 2.5 mV (``vn``) and
   2.1 mV (``vp``). They were not kept because the bias settles through
   every capacitor on its lines: a copy of the bias bench's 6 to 7 band
   step at ss (scratch deck) settled in 39.6 ns as drawn, 54.4 ns with the
   filters, 55.6 ns with the line decoupling and not within 67 ns with
   both, against the band_step row's 52.5 ns. The filter without a
   capacitor adds no load, but each fine stage then takes its own kick
   back on its starving gates, and the fine step at the slow bands fell by
   up to 20% (tt band 7 28.2 to 22.5 ps, fine span 1.93 at ff). A stiffer
   bias line needs a lower output impedance of the bias, not more
   capacitance on it.

8.13 The mismatch bench read the rising edge only
   Cause: the deck stopped at the master's first rising edge, so the
   falling edge, which the strobe uses as well, was never read. A stop on
   the falling edge alone meets its condition at once, because the master
   output starts low. Fix: the run stops at the master's rising edge,
   moves the stop to its falling edge and resumes, and the bench prints
   ``slave_error_fall_ps`` and the falling shares beside the rising
   figures, which are unchanged to the last printed digit on seeds 1 to 4
   (mismatch bench, tt, 2026-12-21). The run holds 4.73 ns against
   3.52 ns (seed 1), and its transient takes 1079 iterations against 809.
   Over seeds 1 to 30 the falling edge reads 9.00 ps sigma against 13.70 ps
   on the rising edge (line datasheet, section 4.3).

8.14 The mismatch bench takes about 12 CPU s a sample (open)
   Cause: in the deck of seed 1 at tt (2026-12-21, run by hand with
   ngspice's ``rusage``) the netlist took 2.4 s to expand and parse,
   because each transistor carries its own model card under mismatch, the
   operating point 495 iterations (about 2.8 s), where Newton's direct
   method fails and dynamic gmin stepping finishes, and the transient
   809 iterations (about 3 s). Fix: KLU takes the operating point in
   369 iterations, and every figure of seeds 5 and 6 stayed within
   0.001 ps and 1.4 to 1.8 CPU s lower. That saving pays for the longer
   run of section 8.13. In pairs run side by side on seeds 5 to 7 the
   previous bench took 9.1, 9.7 and 12.4 s and the present one 8.8, 11.8
   and 12.4 s. The signoff run of the 30 samples took 12.1 s a sample on
   average (362 s), against 13 s (390 s) before, both with other
   simulations on the machine. The cuts tried on seed 1 with KLU and not
   taken are listed in the following table.

   ====================================== =================== ===================
   Cut                                    Iterations, op/tran Largest change, ps
   ====================================== =================== ===================
   initial step 1 ps to 10 ps             369 / 1071          0.05 (lead share)
   skip the direct method (noopiter)      366 / 1079          0
   save only the probes                   369 / 1079          0, no CPU saved
   rshunt 1 Tohm                          523 (op, sparse)
   gminfactor 100 and 1000                409 and 512 (op)
   rshunt 1 Tohm, source stepping         661 (op)
   reltol 3e-3, abstol 1e-10, vntol 1e-4  369 / 964           0.25 (falling fine)
   maximum step 30 ps                     369 / 864           3.1 (fine share)
   maximum step 40 ps                     369 / 776           7.5 (fine share)
   ====================================== =================== ===================

   With every node preset from the deck's own operating point the
   operating point took 7 iterations, so a preset from the rest state of
   one copy of each block could save about 1.5 s. It was not built,
   because a small deck of the three fine stages and one copy of each
   other block holds about half the devices, whose expansion would cost
   most of the saving. Presets of the top-level nodes alone, or of any one
   block group, left the count at 393 to 494.

8.15 The 20 ps maximum step carries about 1 ps of error a sample
   Cause: the deck of seed 1 with a 10 ps maximum step read the rising
   error 0.25 ps and the falling error 1.03 ps away from the 20 ps run,
   and single shares up to 0.94 ps away, at 1.6 times the transient's
   iterations (2026-12-21, by hand). The step was kept, since a scatter
   of 1 ps a sample adds under 0.1 ps to a sigma of 9 to 14 ps.

9 Ripple and power benches
==========================

The ripple bench (``benches/ripple.py``) cuts the strobe and replica paths out
of the analog top and runs five copies of them side by side, each on its own
supply. The power bench (``benches/power.py``) runs the whole analog top with a
zero-volt meter on the supply of each block group. The entries below were met
while both were built on the first cut and rerun on the second.

9.1 One run a ripple frequency missed the CPU budget
   Cause: 45 ns of the strobe and replica paths took 64 CPU s at tt, and a
   ripple-free run beside a rippled run for each frequency would have taken
   over 300 s against 120 s. Fix: the copies share one run of about 9 ns,
   every strobe edge is compared with the ripple-free reference of the same
   run, which shares its time steps, and the swing at each frequency is the
   sine at that frequency that fits the changes. The reference is the mean
   of the two copies at the supply's extremes, which stood within 0.4 ps of
   a copy at the nominal supply (first cut, tt), and saves a sixth copy.

9.2 A 40 ps time step let the solver's noise into the 10 MHz figure
   Cause: with a 40 ps maximum step the 10 MHz figure read 31.0 ps against
   17.2 ps at 20 ps (first cut, tt), because a window of 9 ns holds under a
   tenth of a 10 MHz period and the fit magnifies the noise of each edge.
   Fix: the 20 ps step of the loop bench.

9.3 A window at the ripple's zero crossing saw its slope only
   Cause: the ripple sources started at their zero crossing, so the 10 and
   30 MHz copies swept a short stretch of the sine around zero and the fit
   rested on the slope, which moved the 10 MHz figure by 3 ps with the choice
   of reference. Fix: each ripple's crest falls mid-way through the strobe
   edges. The four frequencies then agreed within 2.5 ps (first cut, tt).

9.4 A measure that finds no edge stopped the band search
   Cause: on a slow band tap 16 had not switched by the end of the probe,
   and ngspice reports the failed measure as an error. Fix: tap 16 is
   measured only where its waveform has crossed half the supply, and a band
   whose tap 16 has not switched counts as later than one period.

9.5 The small-signal run's operating point took 29 CPU s
   Cause: dynamic and true gmin stepping failed on the paths and source
   stepping finished the job, 4072 iterations without KLU. Fix: KLU, with
   which dynamic gmin stepping converged in 922 iterations (7 s at tt).

9.6 At the slow corner the strobe lies more than a period after clk_in
   Cause: each clk_in edge was paired with the next strobe edge, which at ss
   is the one launched a period earlier, so the figures against clk_in read
   2.8 to 8.2 ns. Fix: the run starts from rest, so the k-th strobe edge of a
   direction is paired with the k-th clock edge.

9.7 The power bench's code inputs floated
   Cause: a slice one character short left ``m_code`` and ``s_code``
   unconnected, so the registers loaded 0.7 V, the first result (1.47 mW) was
   wrong and a later run stalled for 10 minutes. An earlier deck also lacked
   its sleep source, so ``master_on`` floated in the window meant to be
   gated off. Fix: the codes come from tie cells on the logic's supply at the
   registers' inputs, and the gated-off power is the running power less the
   master path's own meter, read in the same window (1.364 mW and 0.993 mW,
   first cut, tt).

9.8 The operating point of the power bench failed on the bias npn13G2
   Cause: .nodeset from a lone bias did not carry the bias of the whole top
   to a solution (as in 6.6). Fix: .ic from a lone bias in each mode, which
   the ripple bench also uses for each copy's bias at its starting supply.

9.9 Zero-volt meters slowed KLU's transient sevenfold
   Cause: with a zero-volt source in series with each block group's supply,
   KLU needed about 28 Newton iterations a time point after the first
   nanosecond of the whole top (second cut, tt), and a 15 ns run did not
   finish in 10 minutes; without KLU the transient was normal but the
   operating point took about 100 s. Fix: a 0.1 ohm meter for each group,
   whose drop gives the group's share, and the total from the supply source.

9.10 The second cut's bias lines do not follow 1 MHz in phase
   Cause: with the 0.1 pF decoupling of the bias lines, the transfer from the
   supply to ``vdd - vp`` at 1 MHz lies 8 to 15% from its 1 kHz value, nearly
   all in quadrature, so the first rule (5% in all) refused the pair of
   supply extremes for 1 MHz at every corner. Fix: the strobe's swing depends
   on the in-phase change to first order and on the quadrature change to
   second order, so the rule asks 10% in phase and 30% in all (0.8 to 4.7%
   in phase was read at the three corners).

9.11 The copies' operating point took gmin stepping at the slow and fast corners (open)
   Cause: five copies of the paths, guessed from one copy's operating point,
   still needed dynamic gmin stepping at ss (about 80 s of CPU against 68 s
   of transient). A start from the guessed voltages without an operating
   point (uic) was tried twice: with the models' internal nodes left out the
   copies started 100 ps apart, and with them the bias's npn13G2 stopped the
   first time point. The bench stays on the operating point, and its CPU
   misses 120 s where the gmin stepping comes.

9.12 The strobe moves 28.8 ps pk-pk against clk_out at the slow corner (open)
   Cause: at ss the strobe path's starved delay beyond the replica's (three
   cells and ten fine steps) moves about 0.9 ps/mV with the supply, because
   the bias lines follow the supply by 0.08 (``vdd - vp``) and 0.12 (``vn``)
   V/V. Not fixed in this cut: the slopes of each block are in the analog top
   document, and the bias's supply rejection is the lever.

9.13 Node guesses made the copies' operating point four times dearer at ss
   Cause: at ss the copies' operating point fails its direct attempt
   whatever the starting voltages, and gmin stepping with ``.nodeset`` in
   place costs several times as much an iteration as without. Hand runs of
   the bench's ss deck (2026-12-21, figures equal to the last digit in
   every run) took 350 iterations and 56 CPU s with the guesses of the
   small-signal run, the same with the copies' own converged voltages as
   guesses, and 247 iterations and 13 s without guesses. At tt and ff the
   guesses let the direct attempt converge in 8 and 15 iterations, against
   437 and 345 iterations of gmin stepping without them. A lone bias preset
   by ``.ic`` shows the same split: its transient starts without stepping
   at tt and ff and fails at ss (a NaN in the npn13G2's temperature
   limiting, then a singular matrix on ``m2``). Fix: a lone-bias start of that kind
   decides whether the copies get the guesses (tt, ff), and where they do
   not (ss) the copies start by source stepping, which took 102 iterations
   against 247 of gmin stepping. The small-signal run computes its
   operating point twice only where the guesses are used. The bench then
   took 105.6 s at ss, 105.7 and 117.1 s at tt and 114.2 and 130.0 s at ff
   in two runs (2026-12-21, load average 5 to 8 on 8 cores), so ff still
   misses its 120 s on a loaded machine (section 9.11 stays open). Tried and dropped, at ss: ``noopiter`` with
   the guesses (249 iterations, 21 s), ``itl1=25`` (no change), ``rshunt``
   of 1 Tohm (346 iterations), ``gminfactor=100`` (498 iterations) and
   guesses on the nodes at a rail only (350 iterations); source stepping
   from no guesses took 440 iterations at tt, so it serves ss alone.

10 Behavioural model
====================

10.1 Two Verilator libraries in one ngspice run crashed it
   Cause: the logic (``segtap_cosim.so``) and the path model were first
   loaded as two d_cosim instances. Both libraries are built by vlnggen with
   the same class prefix and entry points and are opened with global
   symbols, so the second instance ran the first one's code: ngspice warned
   of a duplicate ``cm_irreversible`` value and stopped with a segmentation
   fault. Fix: ``model/model_top.sv`` holds the logic wrapper and the path
   model, built into one library (``make model``).

10.2 The stock d_cosim shim frees the Verilator context it goes on using
   Cause: ``Cosim_setup`` keeps the Verilator context in a
   ``std::unique_ptr`` that goes out of scope at the end of the set-up. A
   model with delays that reads ``$realtime`` then read freed memory, and
   the first run stopped with ``double free detected``. The stock example
   with delays does not read the time and runs. Fix: ``model/model.mk``
   builds with a copy of the shim that keeps the context, and tests output
   bits with a 64-bit shift as ``rtl/rtl.mk`` does.

10.3 A delayed assignment in a loop lost its index in Verilator
   Cause: ``tap[i] <= #(d) 1`` inside a ``for`` loop scheduled every edge
   onto the last index, so ``fb`` toggled at every tap's time. Fix: a
   ``generate`` loop with one delayed assignment for each tap and edge.

10.4 Outputs came up to 11 ps late with a 1 ps d_cosim delay
   Cause: d_cosim hands an output on ``delay`` after the Verilog event only
   if ngspice's current step has not passed it by more than that; else it
   cuts the step or, failing that, places the output at the step's end with
   a warning (``output scheduled with impossible delay``). With 1 ps the
   detector saw ``fb`` up to 11 ps late, and the first runs raised the range
   flag on band 7 at 400 MHz. Fix: a d_cosim delay of 200 ps, twice the
   longest step of the run, which every output of the library carries alike.

10.5 A d_source edge at 0.1 ns was lost and the clock never started
   Cause: with the first clock edge at 0.1 ns the ``d_source`` output stayed
   low for the whole run, with no message; the same table from 1 ns works.
   Fix: the model's clock starts at 1 ns (``CLOCK_START``).

10.6 The band-step constant came out negative on the second-cut bias
   Cause: the constant was first the area of the normalised remaining
   error. The second-cut bias overshoots on some steps, and the step into
   band 4 gave -1.6 ns at the typical corner, which made the model's bias
   weights grow without bound and stopped Verilator (``Missed a time
   slot``). The same bias settles to 1% in 43 to 74 ns while the area gave
   8 to 17 ns, so the area also hid a slow tail. Fix: ``t_bias`` is the 1%
   settling time over ln(100), and the table refuses a constant that is not
   positive.

10.7 The line probe took 42 CPU s a band
   Cause: the first probe carried the slave path as a second switching load
   on the bias and ran 5 periods at a 20 ps step to fit the line's pull of
   its own bias, 380 CPU s for the nine states against 240 s for the whole
   bench. Fix: the probe reads the first edge, without the slave path, at a
   40 ps step (10 to 11 CPU s a state). The pull (about 3% over 150 ns in the
   first cut) is left out of the model, as section 1.2 of the model's
   document says.

10.8 The second-cut cell with the first-cut fine stage never locked
   Cause: with the first second-cut bias and cell (branch ``core``) and the
   fine stage of the first cut, the model's line probe at tt gave a fine
   step of 6.5 to 8.5 ps rising against a cell delay of 106 to 276 ps, so K
   was 16 to 32 steps and the fine stage spanned 1.0 to 1.9 steps. The
   logic's K calibration failed (K above 16), the logic restarted the search
   after 32 cycles, and the model cycled through CAL_FAIL with no lock at
   300 and 400 MHz (run ``model``, typical corner, 2026-12-21). Fix: the
   second-cut fine stage (branch ``path``), with which the model's probe
   gives K of 12.9 to 15.0 on band 0 at the three corners.

10.9 Path edges from d_cosim fell behind above 1 GHz
   Cause: d_cosim takes one output change of its library a call, and is
   called once a step. With ``ref``, ``fb`` and the strobe as outputs, six
   changes a period came faster than the 100 ps steps at 1.2 GHz, so the
   library's time fell behind ngspice's and the edges reached ngspice up to
   a period late and out of spacing (``ref`` periods of 0.8 to 1.67 ns
   against 0.833 ns). The detector then read a 3x clock jump as locked at
   D = 3T, which the harmonic check catches in the fixed model. Fix: the
   detector's sampling is part of the library, which hands ngspice only its
   decision (one change a period at most) and writes the path edges to a
   file (``model_edges.txt``).

10.10 Pulses died in the line on the slow bands
   Cause: in the first second-cut line (first cut of the ``core`` cell with
   the ``path`` leaves) the rising edge ran 30 to 60 ps a cell slower than
   the falling one on the slow bands, so a high pulse shrank along the line.
   At tt and 400 MHz the 1.24 ns pulse was 0.25 ns wide at tap 11 of band 6
   and gone at tap 12, and band 7 lost it before tap 8 (run ``model``,
   2026-12-21). Fix: the cell's later cut (``vn`` fed by 7 units), after
   which the rising edge is still the slower one, by 20 ps a cell on band 7
   at tt, and a 1.5 ns pulse reaches tap 16 on every band. The model's probe
   widens its pulse for the imbalance that it finds, so it measures a band
   that would lose a short pulse too; the model then keeps the pulse, which
   is a limit of the model noted in its document.

10.11 The model's settle time for the loop bench cost too much CPU
   Cause: ``settle_from_preset`` measured the band-step constant (a
   transistor deck of its own) although the loop run starts on the preset
   band and never steps it, and ran the whole behavioural loop once for each
   of the divider's four phases to find the hand-over. The loop bench
   counted about 200 CPU s for the call, which left it above its CPU row.
   Fix: the call leaves the band-step deck out and freezes the bias in the
   model's table, and a band or mode change after the hand-over stops the
   call with an error. Short runs up to just past the set-up find each
   phase's hand-over, and only the nearest phase is run in full. Called on
   its own at tt (band 2, tap 14, fine 12, K 14.75, 100 ps phase error,
   2026-12-21) the call took 37.2 CPU s before and 20.8 CPU s after, with
   the same settle time of 109.5 ns (43 fb edges) and the same hand-over.

11 Logic, second cut
====================

Each entry is a failure of the logic met in its bench on the loop model
(``make logic-bench``, ``make logic-sweep``) or in the review of the first
cut, with its cause and fix.

11.1 Calibration from a preset reads K a whole step off (open, listed)
   The cases R5_preset_plus4 and R5_preset_minus4 preset the loop without K
   and get K 13.00 for a tau/delta of 13.50. Traced: the first window at
   tap 14 holds codes 16 and 17 around the lock point 16.59 and the second
   at tap 15 codes 3 and 4 around 3.09, so K is (132 - 28)/8 = 13.00. The
   arithmetic is exact. A noiseless detector dithers evenly between the two
   codes around each lock point, so two windows one tap apart resolve K to
   a whole step. Windows two taps apart would halve that, but the fine
   range holds them for few lock points only. Fix for the transistor loop:
   OVERRIDE carries K (bit 2, bits 8:3), and a preset with K enters lock
   detection with no calibration (cases preset_k, lock 19 to 31 cycles
   after the write). The two cases stay listed misses.

11.2 The preset band reached the outputs about 40 ns after reset
   Cause: register writes in the two cycles after the reset release were
   lost behind the sequencer's synchroniser, so the loop bench wrote MCODE,
   force and preset from the third edge, and band 0 drove the bias until
   then (section 6.2). Fix: the register file is released by ``rst_n``
   itself, and a preset written during the synchroniser is kept and taken
   at the third edge. MCODE at the first edge and OVERRIDE at the second put
   band, codes and K out after the third (case preset_k_at_reset).

11.3 A clock at two or three times its rate was tracked at 2T or 3T
   Cause: once tracking began, nothing checked the harmonic, and the carry
   rule never fired because the code stayed in taps 9 to 16 (review finding
   F9). Fix: a probe of 11/16 of the master delay every 1024 cycles in
   lock, which samples early only at D = T, and a restart of the search
   when it samples late. The six F9_jump cases end locked at D = T or with
   the range flag after one probe.

11.4 A dead detector line left the loop stopped for good
   Cause: a detector output held for 140 cycles or more drove the code to
   an end, the search then failed and NO_RANGE waited for a restart through
   CTRL (review finding F10). Fix: with auto relock on, NO_RANGE and
   CAL_FAIL start the search again after 32 cycles, and the range flag
   clears when a band is accepted. In the ten F10_stuck cases (8 to 600
   cycles) lock holds up to 40 cycles and returns 107 to 149 cycles after
   recovery where it was lost.

11.5 A new interval waited for the old one to run out
   Cause: the interval counter was reloaded only at an update, so a return
   from k = 15 to 0 acted up to 32767 cycles later (by reading the first-cut
   RTL). The review also saw the 6-bit tally wrap with the master running
   through a long interval (finding F11). On this RTL the bench could not
   make the master run through one, because it is gated at k of 5 and more
   in compensated mode and fallback mode updates every cycle. Fix: a write of
   INTERVAL makes the next cycle an update, and only the last 31 cycles
   before an update vote, so the tally cannot wrap. Cases F11_k15_to_k0,
   F11_k15_running and F11_k15_asleep move toward T, one step at a time.

11.6 A clock jump of 1.6 to 1.78 in lock walks the master to 2T
   The review of the second cut found that the detector reads D and D + T
   alike, so after a jump of 1.6 to 1.78 the master samples early and
   walks up to 2T. Confirmed on the loop model: on the fast table with
   band 7 at 240 ps and K 13, locked at 300 MHz (tap 12, F 24.6), a jump
   to 533 MHz walks the tracked delay to 2.007T in runs of 23 updates
   against the limit of 34, with no carry past tap 16 and no loss of lock
   (case S2_jump_ff_300_r178). A jump to 480 MHz ends its first run at the
   limit, and the fine search of the relock then finds 2T again
   (S2_jump_ff_300_r160). Probes at fixed tap offsets below the lock code
   would pass at 2T. The RTL probe is not such a probe: it is 11/16 of the
   lock delay ``C*K + F``, which sits at 0.69T for D = T and 1.38T for
   D = 2T, so the first probe after the walk samples late and the search
   starts again. The three S2_jump cases end locked at D = T (D/T 0.995
   to 1.007), and sweep_harmonic (432 runs with jumps of 1.6, 1.78, 2 and
   3) has no miss. No fix was needed. The probe is taken outside tracking,
   so none of its samples votes (0 in both benches) and the slave block
   average is cleared across it (no slave code change over the probes at
   a steady clock in sweep_harmonic). Note that the walk to 2T is caught
   only at the next probe, up to 1024 cycles after lock.

11.7 K is measured to a whole step, not a quarter step (open, budget)
   The review of the second cut found that a noiseless bang-bang detector
   resolves each lock point to ``floor(x)``, so the calibrated K is off by
   up to a step, and expected a further quarter step from a window that is
   not a whole number of dither periods and a second rounding in the slave
   split. The first part is confirmed (11.1, and K errors up to 0.90 in
   sweep_slave_error over K of 13.7 to 14.4). The other two are refuted on
   this RTL. The dither at the shortest interval has a period of four
   updates (two at each code), and a window of eight updates from a
   reversal holds two whole periods, so every window sum is ``8a + 4``
   (0 of 51940 windows otherwise). The slave rounds once, ``F_s =
   round((C*K + F)/4 - C_s*K)`` with ``C_s`` picked by one exact compare,
   so the mapping error against a quarter of the master's four-update
   mean in the logic's own K stays at 0.38 steps. The slave error then is
   ``(K_measured - K)(C/4 - C_s)`` plus the rounding and a quarter of the
   dither's half step. Measured in sweep_slave_error (6293 presets without
   K, taps 10 to 16, lock points an eighth of a step apart) it is 0.94
   steps at most, and in sweep_slave_drift (1464 runs with K within 0.05
   of whole steps from 13.01 to 14.99, the clock drifting over two coarse
   steps after lock, K errors up to 0.98) 1.23 steps at tap 15, where
   ``C/4 - C_s`` reaches 0.75. Both stay within 1.25 steps, with little
   margin at taps 11 and 15. No fix: the
   error of K must be budgeted as under one step, not half a step. A
   carry rule that keeps the master off taps 11 and 15 with F below K
   would cap ``C/4 - C_s`` at 0.5, but for K above about 14.5 the code one
   tap down runs past 31 and the two carries chase each other, so it was
   not built. A
   preset that carries K, as the transistor loop uses, avoids it.

11.8 A wrong decision at fine 31 in the second calibration window failed the calibration
   The review of the second cut expected the calibration dither to span
   three codes, so that it reached -1 at tap C for a lock point in the
   first step and 32 at tap C - 1 for K above 15.0. Refuted on the loop
   model: the dither holds the two codes around the lock point, and the
   window never leaves 0 to 31 for lock points 0.0 to 0.95 at K 13.5 and
   15.3, nor for 14.5 to 15.2 at K 15.3 (cases S4_cross, codes 0 to 17 and
   14 to 31), nor in 153 runs a tenth of a step apart at K 15.3 in
   sweep_k_span. Both ends are reached with no margin, though, so one
   wrong decision steps past an end. In the first window this carries by
   the reset K and restarts the window one tap away, which measures K
   afresh (S4_cross_K13.5_x0.30_glitch and S4_cross_K15.3_x0.60_glitch
   lock with K within 0.5). In the second window it failed the calibration,
   and case S4_cross_K15.3_x15.20_glitch locked only after CAL_FAIL and a
   new search, 280 cycles from reset (3.7 us at 300 MHz). Cause: the
   second window took every step past an end as a failure, although its
   lock point lies inside the range by construction. Fix: the second
   window holds the code at the end and waits for the next reversal. Two
   such events are allowed per calibration, counted together with the
   restarts of the first window, and a third fails it. The case now locks after 129 cycles with no
   calibration failure, and calibration_fail_35 and calibration_fail_7
   still fail as before.

11.9 The first probe after a mode change read a bias still on its way
   The bias settles a change between compensated and fallback mode to 1%
   in up to 111.6 ns at tt, 261.8 ns at ss and 59.1 ns at ff (section
   11.11). The restart that a mode change starts waited only the fill
   wait, which at 533 MHz leaves the bias 8 cycles (60 ns) before the
   compare behind the first probe. A mode written while the sequencer was
   idle or forced got the fill wait of the later restart, counted from that
   restart, and one followed by a preset got only the preset's band wait.
   The loop model gave a mode change the settling of a band jump (8
   cycles), so the logic bench could not see it. Fix: the parameter
   ``MODE_CHANGE_PS`` (261800) sets ``MODE_WAIT`` as ``BAND_STEP_PS`` sets
   ``STEP_WAIT`` (36 cycles, 35 for the bias). Every write that changes
   the mode starts it beside the register file, and no sample counts until
   it has run out. The loop model now settles a mode change in 35 cycles.
   The mode_wait cases (both ways in lock, with enable cleared, under force
   and before a preset) read the first sample after 35 cycles with a
   settled answer. With the wait held at 0 the first probe came after 8
   cycles with a random answer (mode_wait_fill_alone), and on a patched
   copy without the wait the random probes raised the range flag on band 0
   16 and 24 cycles after a mode change in lock. A restart to fallback in
   lock now relocks 27 cycles later in the logic bench (148 against 121
   cycles at 400 MHz), and in ``signoff sim ... model`` at tt (2026-12-21)
   ``model.mode_relock_us`` went from 1.33 to 1.60 us against 3 us. The
   loop bench's set-up table writes no mode, so its timing is unchanged
   (same outputs every cycle in Icarus with the logic before and after,
   through the table and 200000 cycles of random writes that keep the
   mode).

11.10 The model settled a mode change as fast as a band step
   The model's table holds one bias time constant for a step into each
   band and mode, and took it from the band steps alone. Band 0 of
   fallback mode, which a restart to fallback enters, therefore settled
   with the band 0 to 1 step (8.4 ns at tt), while the mode change on band
   0 settles with 40.1 ns in the same loads (model bench at tt,
   2026-12-21). Fix: the model's block measurements include a short bias
   deck with the change to fallback on band 0 (``model_blocks.mode_step``,
   13.1 CPU s at tt), and that state takes its constant. The deck holds the
   change for 800 ns, because at ss it settles to 1% of its step only
   after about 400 ns (85.8 ns constant, 22.1 ns at ff, the deck run by
   hand). Every other state keeps the band step, because the model's runs
   enter it by band steps, and band 0 of compensated mode also by the
   jumps back to band 0. A change back to compensated mode is therefore
   still tabled with a band step, and no run of the model makes one.

11.11 The bias bench read the mode change short at ss
   ``bias.mode_change_ns`` holds each mode for 200 ns and takes the final
   value from the last 10 ns. At ss the change is still moving then, so the
   bench reads 147 to 165 ns (165.3 ns worst). The bench's own screen run
   by hand at ss with each mode held 0.8 and 1.5 us gave 249.8 and 261.8
   ns to fallback (bands 0 and 7) and 191.8 and 198.3 ns back, the same to
   0.5 ns for both holds. Held 0.8 us, tt gave 106.2 to 111.6 ns (the bench
   108.6) and ff 38.9 to 59.1 ns (the bench 59.1). A restart's combined
   change from band 7 or 4 compensated to band 0 fallback took 245.4 and
   249.2 ns at ss. ``MODE_CHANGE_PS`` takes the settled 261.8 ns. The row
   ``mode_change`` (262.5 ns) passes on the short reading too, so it
   guards the wait only once the bias bench holds each mode long enough to
   settle at ss (0.8 us did). Fix: the bias bench holds each mode of its
   screen 800 ns and reads 261.3 ns at ss (``signoff sim bias``,
   2026-12-21).

11.12 A lock point on a code never locked after a preset
   Cause: after a preset the logic declared lock only at three reversals
   in a row (codes a, a+1, a, a+1), which one wrong decision in a walk
   cannot give. In the whole CI run of 2026-12-21 at commit fe8ca0b the
   transistor loop at ff settled in 103.2 ns (the model 103.4 ns) and then
   walked fine 6, 7, 6, 5, 6, 7 until the run ended at 305 ns, with no lock
   (``loop.locked`` 0). The lock point lay on fine 6, and the first vote
   after each move still read the step short, because a fine-code move
   pulls the bias for some nanoseconds (section 8.4), so each vote at
   fine 6 repeated the move before it. The reversals of such a three-code
   dither never come in a row. Fix: after a preset the fourth reversal
   declares lock as well, as it does after a search. The logic bench's
   loop model can make the first vote after a move read short
   (``kick_ps``, ``kick_cycles``), and the cases
   ``preset_k_on_code_plus8`` and ``preset_k_on_code_minus8`` (lock point
   on a code, 0.6 steps short for two cycles) lock 33 cycles after the
   write, where the previous rule ran 200 cycles with no lock.

12 Loop bench from preset
=========================

The ``loop`` bench starts at the preset band with the codes of the lock
point plus a phase error of 100 ps. The band search, the K calibration and
the cold start are left to the behavioural model.

12.1 The logic leaves reset at band 0, which undoes any bias preset
   Cause: a run from reset passes through band 0 before the preset write,
   and in the first cut that band step took 150 to 250 ns to settle
   (section 6.2). Fix: the logic is brought to its preset state by a
   set-up table of its own on a 0.25 ns set-up clock in the first 5 ns
   (reset, MCODE, a force write that moves the band and carries K, twelve
   idle cycles in which the reset's fill wait runs out, and the preset
   write with K, so that tracking starts with no bias wait), while d_dlatch
   models hold every analog-side output of the logic at the values that
   a run of the logic alone through the same table gave. A d_dff on the
   falling edge of clk_logic arms the hand-over, after which the logic
   runs on clk_logic and the latches are transparent. Both code
   registers start with those codes by ``.ic`` on each bit's output,
   keeper and master node, and the bias nodes start at the operating
   point of the preset band. The detector input of the logic is held low
   until the hand-over, so the run of the logic alone and the loop deck
   see the same inputs.

12.2 The logic alone read its outputs before the preset reached them
   Cause: d_cosim hands its outputs on 1 ns after the Verilog event unless
   told otherwise, longer than the 0.25 ns set-up cycle, so the outputs
   read at the end of the table were those of the force write: K at its
   reset value and the slave code at 0. Fix: ``delay`` of the d_cosim
   model is set to 100 ps, twice the maximum step, in both decks.

12.3 The first-cut bias drifts under switching
   Cause: the bias nodes start at the operating point of the bias alone,
   and a switching line pulls them away with a time constant of about
   45 ns. A line probe of band 5 at the typical corner, run by hand over
   150 ns, gave ``vp`` 5 mV up, ``vn`` 5 mV down and D16 117 ps longer at
   the end than after the first periods. In the ``loop`` run at the
   typical corner on the first cut (2026-12-21), the fb error rose from
   117 ps after the hand-over to 146 ps at 46 ns while the code moved one
   step, and lock was not reached in 255 ns. A settled probe of 150 ns
   costs 178 s of CPU and cannot fit the budget. Fix: the second-cut
   bias. With it the fb error stayed within 121 to 138 ps while the code
   was held for 25 ns at the typical corner, so the bench presets the
   bias at its operating point with no pre-settling under a switching
   line.

12.4 The start error is larger than the written phase error
   The preset is the lock point of the line probe plus round(100 ps /
   delta) fine steps. At the typical corner on the second cut the probe
   put the lock point at fine 3 of tap 13, while the loop locked between
   fine 0 and 1, so the logic started from 128 ps (six steps of 16 ps
   written). The probe loads each fine stage with two strobe buffers,
   while the loop's fb carries the detector and one dummy buffer. The
   bench therefore prints the start error it measured over the logic
   cycle after the hand-over (``phase_error_ps``) and gives that error to
   the model, which trims its master path to start from it.

12.5 The line probe's operating point failed at the slow corner
   Cause: the probe deck of the preset search has no bias presets, and
   its operating point stopped on npn13G2 Q1 of the bias at the slow
   corner (2026-12-21, second-cut bias), as the loop deck did in section
   6.6. Fix: a probe whose operating point fails runs again with every
   bias node preset to the operating point of the bias alone at its band.
   The presets cost 16 s of source stepping a probe at the typical
   corner, so they are not used first.

12.6 K outside the logic's range on a mixed cut
   With the second-cut cell and a fine stage that had not yet followed
   it, tau/delta came to 22 steps at the typical corner and 16.8 at the
   slow corner, beyond the 15.75 that SLAVE holds. The bench holds the K
   it writes to 10 to 15.75 steps and says so on its error output, and
   prints tau/delta beside the logic's K, so a K outside the range shows
   in ``k_measured``.

12.7 A lock point at fine 0 dithered across a carry
   Cause: at the slow corner (2026-12-21, core e19e8d4, path efb27c0) the
   preset tap 15 had its lock point at fine 1, so the walk from fine 9
   reached fine 0 and carried to tap 14 at fine 12. The vote taken as the
   carry reached fb still said late, and the gear doubled it, so the
   code overshot two steps, the fb error reached -43 ps, and the run
   settled only at 169 ns and did not lock in 255 ns. Fix: the preset
   takes the last tap whose lock point lies at fine 2 or above with the
   walk inside the tap (tap 14 at fine 13 or 14 in that case).

12.8 Solver options of the loop deck
   The loop deck runs with ``.option reltol=3e-3 abstol=1e-10 vntol=1e-4
   klu`` and a maximum step of 50 ps. Its operating point with KLU, the
   bias and both code registers preset, took about 28 s of CPU at the
   typical corner and about 3 s of CPU went to each simulated nanosecond
   (2026-12-21). A run of the same deck without KLU was not made here.
   A reltol of 5e-3 moved the fb edges by up to 29 ps in the first cut
   (section 6.5) and is not used.

12.9 The walk from a 100 ps error costs more than the CPU budget (open)
   The logic moves the code once every two logic cycles, because the
   vote after a move still sees the old code, and the gear gives steps
   of 1, 2, 2, 2 and so on. With the fine stage of path efb27c0 (delta
   11.9 ps at tt) the preset was 8 steps and lock came at 181 ns (732 s).
   On main after path 34ca4b7 the probe gave delta 10.7 ps and a preset
   of 9 steps, but one step near the lock point moves fb by only about
   8.5 ps and one fb edge in every four (the same phase of clk_logic in
   each cycle) lands 8 to 28 ps later than the other three. The walk was
   11.5 steps, lock came at 241 ns and the run took 1172 s at the
   typical corner, of which about 200 s was the model's settling run.
   The same two effects make the transistors settle later than the
   model (166.0 against 89.5 ns at tt). The lock budget is 28 logic
   cycles so that a lock within it is held for the two cycles that end
   the run.

12.10 The probe puts the lock point about two steps too high (open)
   The lock point that the line probe predicts lay 2 to 2.5 fine steps
   above the one the loop found (fine 13 against 10.5 at tt, fine 2
   against 0 at ss, main after path 34ca4b7, 2026-12-21). At the slow
   corner the walk therefore reached fine 0 again and carried to tap 13,
   the gear overshot two steps, and lock came at 288 ns, after the
   budget, so the run shows no lock held (settle 263.8 ns, 1072 s). The
   lowest lock fine of the preset was raised from 2 to 6 after that run
   to absorb the probe's offset; the three corners have not been run
   with it.

12.11 One fb edge in four landed 15 to 30 ps late
   Cause: the code flop drove its output only while the gated register
   clock was high, once a logic cycle, and held it otherwise with a
   keeper of 0.15/0.5 um. The fine stage's switching coupled into the
   select lines through the switch gates every period, and in an
   open-loop deck of the analog top at fixed codes (band 4, typical
   corner, clocks running) ``mfine1`` moved between 1.13 and 1.29 V. Each
   load drove the lines back to the rails, so the fb edge after a load
   came 6 to 8 ps later than the other three in that deck, and 15 to
   30 ps later in the loop run (typical corner, main 97cfa72,
   2026-12-21). The strobe showed the same pattern through the slave
   register (25 to 33 ps). The detector is read once a logic cycle, and
   in that run the logic walked two steps past the point where three
   edges in four were already centred (fine 14 to 12). The same
   coupling made the step from fine 16 to 14 only 7 ps. Fix: the flop
   drives ``q`` from a static inverter (1.2/0.6 um) on the keeper's
   sense node, and the slave stage and keeper move to an internal node.
   The open-loop deck then shows no pattern in the fb edges, and the
   loop's steps from fine 23 to 12 came to 11.5 to 15 ps (mean 14.0 ps
   against 13.67 ps from the line probe).

12.12 A 50 ps maximum step scattered the fb edges by 4 ps
   In the open-loop deck above (static flop, 40 ns), the fb error of
   successive edges at fixed codes read 11.8 to 19.7 ps with a 50 ps
   maximum step, 5.5 to 9.3 ps with 30 ps and 2.9 to 6.8 ps with 20 ps,
   smooth within 1 ps at 30 and 20 ps. A cubic fit through the points
   around each crossing gave the same scatter, so it comes from the
   solution and not from the crossing's interpolation. In the whole
   loop deck most steps are already set by events and the truncation
   error: 30 ps gave 12024 points against 11390 at 50 ps for the same
   run at the typical corner, and 839 against 821 CPU s, within the
   machine's load. The loop deck now runs with a 30 ps maximum step and
   a d_cosim output delay of 60 ps, twice the step.

12.13 The transistors' start error grew after the hand-over
   Cause: the bias starts at the operating point of the bias alone, and
   the switching lines pull it to their own within about 15 ns. The fb
   error rose from 117 to 136 ps in the first 20 ns at the typical
   corner and from 101 to 148 ps at the fast corner (none at the slow
   corner), while the start error given to the model is read over the
   logic cycle after the hand-over (119 and 123 ps). The model therefore
   walked one or two moves fewer: settle 89.5 against 108.6 ns at tt
   (-17.6%) and 109.5 against 158.4 ns at ff (-30.9%), both with the
   static flop (2026-12-21). Fix: the set-up table starts after 10 ns
   with the logic in reset and the codes held, so the bias settles
   under the switching lines before the hand-over, and both settle times
   count from the hand-over instead of time 0. The typical corner then
   gave 103.3 ns on transistors and 103.4 ns in the model (+0.1%), at
   897 CPU s.

12.14 The master code loaded while the sampled fb edge was in the fine stage
   Cause: the master register was clocked from the strobe's dummy
   buffer and loaded about 1.13 ns after the strobe's rising edge at the
   slow corner (552 ps to ``master_clk``, 580 ps more to the fine bits),
   which is 1.75 ns after the fb edge. The next fb edge enters the fine
   stage about 0.72 ns before it reaches fb, so the load fell on its way
   through. In an open-loop deck at the slow corner (band 1, fine 16 to
   14) that edge read -2.0 ps between the old 11.8 and the new -8.4 ps.
   The logic votes on exactly that edge, the first after each move, and
   in the loop at the slow corner it walked from fine 14 (-11.6 ps) on
   to 12 (-37.9 ps), where the model turned back (settle 148.9 against
   89.5 ns, -39.9%, 2026-12-21). Fix: the master register is clocked from
   fb's own dummy buffer and loads 1.13 ns after the fb edge, about
   0.65 ns before the next edge enters the mux at 400 MHz on the slow
   corner; the same deck then read -10.1 ps on that edge. At 533 MHz on
   the slow corner the estimated margin is 35 ps. The model loads its
   master code on fb as well.

12.15 A slave carry delays one strobe edge by 155 to 185 ps (open)
   The rising strobe edge that sat 135 ps late near 127 ns in the
   earlier lock plot (typical corner, a slave carry during the walk) is
   real and comes from the slave register. The
   register loads about 680 ps after the strobe's falling edge at the
   typical corner (336 ps through the dummy strobe buffer, 50 ps in the
   inverter and 293 ps through the gate and flop), while both taps of a
   carry are low and the fine stage idle for only about 570 ps after that
   edge at 400 MHz. In an open-loop deck at the typical corner (slave tap
   4 fine 1 to tap 3 fine 14) the select line fell 100 ps after tap 3
   had risen and before tap 4 rose, so the fine stage's input rose only
   as the selection changed, and the rising strobe edge came 183 ps late
   (155 ps with the static flop of section 12.11). The window shrinks by
   half the period change, to about 260 ps at 533 MHz, so no register of
   this form clocked from the strobe meets it. Carries of the slave code
   come once in K master codes, and the row ``strobe_jitter`` reads the
   dither in lock, where no carry fell in the runs of section 12.16. The
   fix belongs to the register timing of segtap architecture, section 6:
   a slave load within about 200 ps of the strobe's falling edge, or
   a carry split into a select change while both taps are low and a
   fine change while the stage is idle.

12.16 Agreement and CPU time after the fixes (open at ff)
   The ``loop`` bench was run at the three corners after each step below
   (2026-12-21, each corner with two other runs of its kind on the
   machine). Settle times count from time 0 in the first three rows and
   from each run's hand-over in the last two. The rows are given in the
   following table as settle on transistors, settle in the model,
   ``settle_error_pct`` and ``cpu_s``.

   ======================================= ========================= ========================= =========================
   Run                                     tt                        ss                        ff
   ======================================= ========================= ========================= =========================
   main 97cfa72                            148.6, 69.5, -53.2%, 787  not run                   not run
   static flop (12.11)                     108.6, 89.5, -17.6%, 821  not run                   not run
   and 30 ps step (12.12)                  108.6, 89.5, -17.6%, 839  148.9, 89.5, -39.9%, 807  158.4, 109.5, -30.9%, 1219
   and bias settling (12.13)               103.3, 103.4, +0.1%, 897  not run                   not run
   and master clocked from fb (12.14)      103.3, 103.4, +0.1%, 891  83.5, 83.4, -0.2%, 638    158.1, 123.4, -22.0%, 1180
   ======================================= ========================= ========================= =========================

   In the last runs the loop locked at every corner with quarter errors
   of 2.4, 3.0 and -1.0 ps (rising) and -4.9, -3.3 and -10.4 ps
   (falling), and a strobe jitter of 29.3, 13.8 and 15.5 ps (tt, ss, ff).
   The start errors were 128.8, 97.9 and 145.4 ps, because the probe's
   lock point lies 2.5 and 3.5 fine steps above the loop's at tt and ff.
   The mean fine step of the walk came to 14.0, 12.4 and 13.7 ps, against
   13.67, 13.49 and 13.32 ps from the probe and 13.29, 13.33 and 13.19 ps
   in the model. No walk crossed a carry. Near the lock point every run
   made the gear's two-step overshoot and walked back one step a move,
   as the logic's rule gives, in the model at the same instants.

   At ff the two runs make the same moves at the same instants, and both
   overshoot by the gear's two steps from fine 6 to 4 before they dither
   between 5 and 6. The mean errors at fine 6 and 4 were 2.1 and -25.2 ps
   on transistors (13.7 ps a step) and 0.3 and -26.1 ps in the model
   (13.19 ps a step), but the transistors' edges scatter by about 3 ps
   around their mean, partly as one edge in four about 5 ps early, and
   one edge at fine 4 read -27.0 ps against a band of two fine steps of
   26.6 ps. The transistors therefore settled two moves later. The
   overshoot ends near two fine steps from the lock point by the gear's
   rule, so the figure at ff turns on about 1 ps. A fine-code curve in
   the model would not remove it: an open-loop deck at ff, band 5, with
   one fine stage a code on its own replica line gave steps of 11.1 to
   13.5 ps rising with the code. The residual pattern at ff was not
   traced. ``model_agreement`` stays listed for ff after three attempts:
   the whole CI run at commit 6be0f9a (-46.9%) and the third and last
   rows of the table.

   ``loop_cpu`` misses at ff after three attempts (1204 s in the whole CI
   run at commit 6be0f9a, 1219 and 1180 s in the table) and at tt lies
   within 1% of the limit. At ff the run
   holds 265 ns at about 4.3 CPU s a simulated nanosecond against 3.5 s
   at tt, and the preset starts 11 fine steps from lock. A preset closer
   to 100 ps (a probe settled under the switching lines) would save about
   two moves, 40 ns, which is not enough alone.

   In the whole CI run of 2026-12-21 at commit fe8ca0b, after the decoded
   replica mux and the replica mux on every lead cell (section 8.11), the
   lock point at ff moved onto fine 6, the gear's overshoot ended inside
   the band of two fine steps, and the transistors settled in 103.2 ns
   against the model's 103.4 ns (``settle_error_pct`` 0.08, -0.20 and
   0.24% at tt, ss and ff), so ``model_agreement`` is met at every corner.
   That run did not lock at ff (section 11.12); with the logic's fix,
   ``signoff sim loop`` at commit 75c3918 locked at ff with the same
   settling, quarter errors of -5.7 and -14.2 ps and a jitter of 30.4 ps,
   in 1159 CPU s.

12.17 The slave carry bench took three to five times its CPU budget
   Cause: the ``slave_carry`` bench searched the band by bisection with
   three line probes and then ran a carry deck of 72 periods at 300 MHz
   (six logic cycles of fill and six code changes two logic cycles
   apart), so it took 371 s (tt), 499 s (ss) and 586 s (ff) against 120 s
   in ``signoff sim`` on a loaded machine, and 321.4 s at tt on an idle one
   (main fd79029, 2026-12-21). Its carry deck's operating point spent
   27 s at tt in two gmin steppings that fail from the bias presets before
   source stepping converges, and at ff every plain probe failed its
   operating point and ran again with the presets. Fix: five changes.

   - The search probes band 4, then the band that a delay step of 1.15 a
     band (the band current step of about 1.28) predicts, and a third band
     only where the step measured between the two puts a neighbour nearer
     to one period. Every run below took two probes.
   - The probes carry no replica path, which this bench does not read.
     At tt, band 5, the probe without it read D16 3565.9 ps and K 12.23
     against 3556.8 ps and 12.34 with it, so the carry's fine code
     (round(K) - 1 = 11) is the same.
   - The probes and the carry deck start from the bias presets and go to
     source stepping at once (``.option noopiter gminsteps=0``). The carry
     deck's operating point then took 5.2 s at tt, and a preset probe
     read the same D16 as the plain one within 0.01 ps. The carry deck
     also runs with KLU, whose waveforms matched the default solver's in
     a hand run at tt (105 against 112 CPU s).
   - The code changes once every logic cycle instead of every two. The
     register loads once a logic cycle, so every load in the window is a
     carry and each carry is followed by three periods at a steady code.
   - One logic cycle of fill (the first load sets the code at 10.3 to
     11.3 ns), five code changes and one period after them make 25
     periods instead of 72. Each corner showed five carries in the
     window, the bench's minimum.

   The maximum time step stays 25 ps. Every strobe edge of the bench's
   run at tt lay within 0.011 ps of a hand run of the same deck over 28
   periods with the default solver and the first operating point, and
   within 0.2 ps of the 72-period run of main fd79029 up to the first
   code change, where the two stimuli part. The bench's figures on
   branch carry (``signoff sim slave_carry``, 2026-12-21) are listed in
   the following table.

   ====================== ============= ============= =============
   Figure                 tt            ss            ff
   ====================== ============= ============= =============
   band (probes)          5 (4, 5)      3 (4, 3)      6 (4, 6)
   tau, K                 212.1 ps,     197.5 ps,     210.0 ps,
                          12.23         12.52         12.36
   carries in window      5             5             5
   edges a period         1             1             1
   runts                  0             0             0
   narrowest pulse        1465 ps       1395 ps       1471 ps
   cpu_s, commit 2a3b389  117.6         101.9         166.0
   cpu_s, commit b083df0  129.1, 107.1  121.1, 101.2  100.1, 113.0
   ====================== ============= ============= =============

   Commit 2a3b389 had the plain probes, which cost ff a failed run per
   probe. Each corner of b083df0 was run twice, and the two runs of the
   same work came out 12 to 20% apart in CPU seconds. The first runs at
   tt and ss shared the machine with five other carry decks and a whole
   ``signoff run`` (load average 8 to 10 on 8 cores). At ff (100.1 s) the two probes with their bias operating
   points took about 34 s of wall time and the carry deck the rest.
   ``slave_carry_cpu`` stays listed, because a loaded machine still
   takes tt and ss past 120 s. The strobe edge after the last load comes
   1.1 to 1.3 periods before the end of the fifth cycle at each corner,
   so the period after that cycle was left out in one trial run. It gave
   108.4 s at tt and 105.9 s at ss with the same figures, inside the
   spread of the runs, and the bench keeps that period.

12.18 The slave carry bench now reads the shift of each strobe edge
   Counting edges and runts misses the late strobe edge of section 12.15.
   The bench therefore prints ``edge_shift_ps``, the larger of
   ``edge_shift_rise_ps`` and ``edge_shift_fall_ps``. Each is the largest
   displacement, over the window, of a strobe edge from the clk_in edge
   of the same type before it plus the median delay of that edge type
   (``delay_rise_ps``, ``delay_fall_ps``), taken modulo the period. The
   two codes of a carry differ by about one fine step, so a clean carry
   reads one or two fine steps and a glitch or a late edge reads far
   more. The figure has no row yet, because the row comes with the
   register fix of section 12.15. Its known-answer tests are in
   ``tests/test_carry_register.py`` (a rising edge 155 ps late, both
   orders of a worse rising and falling edge, a glitch, delays that
   straddle a whole period, missing and garbled inputs).

12.19 A slave carry moves the next rising strobe edge by about 100 ps at ss (open)
   The ``slave_carry`` bench (branch carry, commit b083df0, 2026-12-21)
   and one hand run of its deck at 400 MHz at tt gave the figures of the
   following table. The 400 MHz run took its band from the same two-probe
   search (band 3, tau 152.3 ps, T/tau 16.4, K 13.18) and carried between
   tap 3 fine 12 and tap 4 fine 0, as a 400 MHz lock does (103 CPU s).

   ========== ============ =============== =============== ===============
   Clock      Corner       rising shift    falling shift   steady codes
   ========== ============ =============== =============== ===============
   300 MHz    tt           35.4 ps         22.1 ps         2277, 2252 ps
   300 MHz    ss           125.9 ps        12.6 ps         2621, 2611 ps
   300 MHz    ff           26.3 ps         18.7 ps         1995, 1976 ps
   400 MHz    tt           105.2 ps        15.5 ps         1917, 1903 ps
   ========== ============ =============== =============== ===============

   The steady codes are the rising-edge delays from clk_in at tap 3 (fine
   K - 1) and at tap 4 (fine 0). At tt and ff at 300 MHz the rising edge
   after a load differs from its new code by 8 to 25 ps, about one fine
   step (17 ps). At ss at 300 MHz and at tt at 400 MHz the rising edge after a
   carry from tap 3 to 4 came 98 to 119 ps late, and the one after a carry
   from tap 4 to 3 came 102 to 127 ps early, while the falling edges
   moved by no more than a fine step. This is the effect of section
   12.15, which a hand deck with other codes put at 155 to 185 ps. No
   edge was added or lost, so the rows ``slave_carry_edges``,
   ``slave_carry_runts`` and ``slave_carry_every_period`` pass at all
   three corners. The fix is still the register timing of section 12.15.

13 Corner crossings
===================

13.1 The fine span fell below two coarse steps with ss transistors and bcs MIM, cold
   At ss with rppd, cap_cmim and npn13G2 at bcs, -40 C and 1.14 V, the
   DLL did not lock at 300 MHz. Open loop on the analog top, band 4 put
   the lock point at tap 15, code 15.25, and its counterpart one tap
   away beyond the fine range on both sides (code 32.2 at tap 14, whose
   31 codes spanned 1.90 coarse steps). Closed loop on transistors, from
   a preset without K, the second window stepped past code 31 three
   times and the logic entered CAL_FAIL 459 ns after the reset release.

   Cause: the fine step follows the MIM capacitance, smallest at bcs,
   while the coarse step follows the transistors and the temperature, so
   tau/delta is largest with slow, cold transistors and bcs MIM and
   smallest with fast, hot transistors and wcs MIM. The line, logic and
   loop benches ran only at the three corners, which pair ss with wcs and
   ff with bcs, so neither end was ever run. The crossing bench (section
   4.4 of the line datasheet) ran on the shipped design (``signoff sim
   ... crossing`` at ss, commit 2c06544 with the bench added,
   2026-12-22) gave tau/delta of 15.23 to 16.95 over bands 0 to 6, which
   serve 300 to 533 MHz there, a fine span of 1.83 coarse steps against
   the 2 of the step calibration, and no lock at 300 MHz in the model
   (band 4, tap 15, still in FINE after 600 logic cycles). At the other
   end (ff, wcs, 125 C, 1.26 V) tau/delta was 10.33 to 11.92. A spread
   of 1.64 cannot fit between the logic's least K of 10 and the 15.5 at
   which the second window still fits in codes 0 to 31 (a ratio of
   1.55), so the fine step alone could not mend it.

   Attempts, in exploration runs of the line bench's band deck on edited
   copies of the fine-stage netlist at both ends (2026-12-21 and 22, not
   kept): starving each fine stage on 27 units in place of 32 gave 15.21
   and 15.70 on band 0 at the cold end, still above 15.5; MIM strips 1.25
   and 1.30 times as large widened the spread to 1.69 and 1.71; switches
   twice as wide scaled K by 0.80 to 0.83 with a spread of 1.61; mixes of
   smaller MIM and wider switches gave 1.53 to 1.56; a third starved
   stage with the buffer pair removed gave 1.45 but a fine INL of 0.505
   LSB at ff.

   Fix: every MIM strip and its switch are 1.2 times as large (a unit of
   3.24 fF at typical, the switch junctions made up as before), which
   puts tau/delta at 12.67 to 14.77 at the cold end and 8.70 to 10.22 at
   the hot end in the same exploration runs, and the logic accepts K from
   8 (was 10) to 16. Over the bands that serve the range the crossing
   bench now gives 13.13 to 14.77 (ss, cold) and 8.51 to 10.34 (tt, hot),
   and the model locks at 300 and 533 MHz at every crossing (``signoff
   sim ... crossing`` at each corner, 2026-12-22). A K of 8 still leaves
   a run limit 2K + 8 of 24 steps, above the longest run of 8 to 13 that
   the model and the sweep show on 100 ps period steps. The crossing bench
   is kept as rows at every corner (fine span, least K, and the model's
   lock and range flag at 300 and 533 MHz), and the logic sweep now covers
   K from 8.5 to 15.5. One sweep run misses there, a -600 ps step at 531
   MHz with K 8.5 on the slow table, which takes the clock beyond that
   table's range; the master reaches the run limit, lock drops and the
   search raises the range flag. It is a listed miss.

13.2 The line bench lost fb at band 7 at ss after the fine unit grew
   With the larger unit the line bench stopped at ss with "fb shows no
   edge after 21.75 ns" (``signoff sim ... line``, 2026-12-22). The
   mux and fine stage at code 0 take about 1.25 ns at band 7 there, and
   the fb edge of the read clock edge fell just after the transient's
   end. Fix: the band deck runs 1.8 periods past the launch at 200 MHz
   (was 1.6).

13.3 The crossing bench's band-step deck found no operating point at the cold end
   The model's band-step deck (the bias with idle lines and fine stages)
   stopped on the bias npn at the cold crossings. At ss, nodesets from
   the bias's own operating point helped with the old fine stage only,
   and 1 Tohm to ground on every node (a DC path for the capacitors
   behind the open fine switches, as in the line bench's decks) helped
   with the new one. That fix alone then failed at tt in the whole CI run
   at commit 2ba450b, where the nodesets alone help. Fix: where the plain
   deck fails, the crossing bench runs it again with both, which found
   the operating point at ss and at tt (hand runs of the failed decks,
   2026-12-22, and the whole CI run at commit 40a92bf). The model bench
   at the three corners runs the deck as before.

13.4 The CPU rows moved with the machine's load
   The rows ``line_cpu``, ``loop_cpu``, ``ripple_cpu``, ``power_cpu``,
   ``model_cpu`` and ``slave_carry_cpu`` held CPU seconds, so their
   verdict moved with whatever else ran on the machine (loop at ff 1124 s
   in one whole CI run and 843 s in the next, section 12.16). Fix: every
   ngspice run of the benches reports its transient iterations (``rusage
   traniter`` after each ``tran``), each bench prints their sum as
   ``tran_iterations`` beside ``cpu_s``, and the rows (``line_work`` and
   so on) hold that count. Each limit is the bench's former CPU budget
   times the slowest iterations per CPU second among the three corners of
   the whole CI run at dba7ea3 (for example 240 s at 345 a second for the
   line bench, 82000), rounded down. A run that prints no iteration count
   for a transient fails.

13.5 K calibration never left CAL_FIRST at 300 MHz at the cold crossing
   At ss with rppd, cap_cmim and npn13G2 at bcs, -40 C and 1.14 V, the
   closed loop on transistors from a preset without K (band 4, tap 15,
   fine 11) locked at 301 MHz but not at 300 MHz: the fine code cycled
   12, 13, 14, 13 at tap 15 with no CAL_FAIL and no lock, also with 2 ps
   rms of clock jitter (the run that found the fault, on commit d4e78e4).

   Cause: a calibration window opened at a reversal and was dropped on a
   second move in one direction, so it completed only on a two-code
   dither. The calibration bench (``make calibration-loop``,
   ``benches/calibration.py``, bench of commit 9f03f7f with the logic of
   commit d4e78e4) showed the fault and where the three-code dither comes
   from. At 301 MHz the fine code cycled 11, 12, 13, 12 at tap 15 for all
   47 logic cycles of the run, with no CAL_FAIL and no lock; at 533 MHz
   the second window cycled 15, 16, 17, 16 at tap 12 to the end. At 300
   MHz the dither held two codes in both windows and the loop locked, the
   other way round from the issue's deck, whose timing differs. The vote
   after a move is cast on the first fb edge that carries the new code,
   2.2 ns before the next logic edge at 301 MHz (0.65 to 1 ns at 533
   MHz), so it never sees the previous code. That first edge lay 1.19 ps
   short of the move on average over 23 one-step moves (the bias
   disturbance of the step, line datasheet section 5.4), well inside the
   master path's edge-to-edge jitter of 3.6 ps rms (17.9 ps pk-pk over
   168 edges at held codes), about a quarter of the 14.5 ps fine step.
   The detector read fb - ref down to -2.55 ps as late and from -2.88 ps
   as early. Code 12 lay at -1.99 ps on average, under a picosecond from
   that threshold, so it read either way, and each second move in one
   direction dropped the window.
   The logic bench's loop model showed the same with the first vote after
   a move 0.2 steps short and the lock point 0.1 steps above code 13
   (``calibration_kick_K14.4_x13.10``: fine 11 to 14, no lock in 400
   cycles), and 3082 of 3744 runs from reset missed lock with a 0.3-step
   kick (``sweep_acquire_kick``).

   Fix: two moves in one direction belong to the dither and only a third
   drops the window (``window_run``). A first attempt with that alone
   left 22 of the 3744 kicked sweep runs without lock, all at K 15 and
   15.5, where the second window's far code lay past 31; the code stepped
   past the end three times and the loop entered CAL_FAIL again and again.
   A step past 0 or 31 inside an open window is now held at the end and
   the window goes on (``window_clamp``). With both, every kicked sweep
   run locks (61 of them with a held end code, worst lock 203 cycles,
   worst K error 0.50), the kick cases lock 32 to 52 cycles after the
   write, and every case and sweep run that ran before gives the same
   figures, but for the sample counts that the new runs add. On
   transistors each of the eleven calibration cases calibrates and locks
   (``make calibration-loop`` at commits 9f03f7f, 0d6da78 and fd4add0,
   README): at the cold crossing on ss at 300, 301, 400 and 533 MHz with K
   15.0, 14.5, 15.0 and 15.0 for tau/delta of 14.42, 14.42, 14.60 and
   14.04, 206.3 to 313.3 ns after the hand-over; on tt at 300 and 533 MHz
   with K 12.0 and 14.0 for 12.46 and 13.32, 340.0 and 161.3 ns after it;
   and at the hot crossing on ff at 300, 400 and 533 MHz and on tt at 300
   and 533 MHz with K 8.5 to 11.0 for 9.02 to 10.33, 191.3 to 500.0 ns
   after it. The runs at 301 and 533
   MHz on ss held one and two runs of two moves in their windows; at 300
   MHz the new logic gives the same run as the old.

   One new case misses: ``calibration_jitter_K8.5`` (decisions moved by
   0.3 steps rms) reads K 7.50 for 8.5 in one of 15 runs, below the least
   K of 8, and locks only after a new search. A window may now read half
   a step off in either direction, so K may read a whole step off, the
   budget of section 1.5 of the logic datasheet, while the least K at the
   crossings is 8.51. Lowering the least K to 7.5 (an exploration run, not
   kept) made that run lock with K 7.50, a step off; the case stays a
   listed miss.

13.6 The calibration bench lost fine-code changes at 533 MHz
   The first version of the calibration bench switched the logic's read
   address between STATUS and SLAVE at fixed times from its set-up table.
   At 533 MHz at the cold crossing the logic moved its fine code 17, 16,
   15 in two cycles while its outputs held 17 and then jumped to 15, and
   the record read a two-step move at lock. Replaying the RTL in Verilator
   with the run's detector samples at each clock edge gave the moves one
   at a time. An address change came 60 ps after the clock edge of the
   first lost change, within the co-simulation's output delay, and the
   outputs then stayed behind the logic until the next state change; how
   the co-simulation drops the change was not traced further. Fix:
   after the hand-over, bit 0 of the read address follows ``clk_logic``
   1 ns late (STATUS while it is high, SLAVE while it is low), so no read
   change comes near a clock edge. Every record in ``doc/runs`` comes from
   the bench with that fix, and the bench now fails where the master
   register does not hold the code that the logic set in the period after
   the next logic edge (``register_lags``; the eleven records hold). The loop bench's own runs hold the read
   address still after the set-up and were not affected.
