Logic (segtap_logic)
====================

1 Design
--------

``segtap_logic`` closes the loop of the DLL. It runs from ``clk_logic``, the
received clock divided by 4 (75 to 133 MHz), reads the retimed phase
detector decision ``early`` once a cycle and drives the bias band, the mode,
the master clock gate and the master and slave codes. A code is
``{C-1, F}``, with C the tap (1 to 16) and F the fine code (0 to 31), so the
master delay is ``C*tau + F*delta`` and K is ``tau/delta``. The logic is one
SystemVerilog file, ``rtl/segtap_logic.sv``. Yosys maps it to 2471 generic
cells, of which 208 are flip-flops (``make logic-lint``, 2026-12-21).

The power-on reset ``rst_n`` is applied asynchronously to every flop. The
register file is released with ``rst_n`` itself and takes writes from the
first clock edge after the release, because each of its flops holds its
reset value until it is written. The sequencer is released through a
two-flop synchroniser and starts at the third edge.

1.1 Ports
~~~~~~~~~

The ports are listed in the following table.

============== ===== ====== ====================================================
Port           Dir   Width  Function
============== ===== ====== ====================================================
clk            in    1      ``clk_logic``
rst_n          in    1      power-on reset, active low
early          in    1      detector decision, 1 when the master is short of T
band           out   3      bias band, 0 fastest to 7 slowest
mode           out   1      1 compensated, 0 fallback
master_on      out   1      enable of the master clock gate
m_code         out   9      master ``{C-1, F}``
s_code         out   9      slave ``{C_s-1, F_s}``
lock           out   1      lock
out_of_range   out   1      the clock lies outside what the line can lock
reg_addr       in    3      register address
reg_wdata      in    16     write data
reg_we         in    1      write enable, sampled at ``clk``
reg_rdata      out   16     read data of ``reg_addr``, combinational
============== ===== ====== ====================================================

1.2 Sample validity
~~~~~~~~~~~~~~~~~~~

The logic assumes the latency of the detector path. A code set at edge n
is seen in the sample of edge n+2, and the sample of edge n+1 is
unreliable. After ``master_on`` rises at edge n the line refills in one
cycle and the first valid sample arrives at edge n+3. A sample counts as a
vote only when the code did not change at the previous edge and the master
ran through the two cycles behind it. At the shortest interval the master
therefore moves at most every second cycle, and in lock its code
alternates between the two codes on either side of the lock point, or
dithers over three where the lock point lies closer to a code than the
error of the first vote after a move (section 1.5).

The wait after a band step follows from the parameter ``BAND_STEP_PS``, the
time that the bias takes to settle a band step to 1% at the slowest corner.
It is 49.1 ns, the worst of the adjacent steps and the jump from band 0 to 7
in the bias bench at ss (``bias.band_step_ns``, 2026-12-21). The wait is
counted in cycles of the fastest logic clock (7.5 ns at 533 MHz). Because a
sample reflects the compare of the cycle before last, the first sample after
a one-band step is taken ``STEP_WAIT = ceil(BAND_STEP_PS / 7.5 ns) + 1``
cycles after it (8), which leaves the bias the whole band step, and one
cycle later after a jump of more than one band (``JUMP_WAIT``, 9). A jump is
a restart, the return to band 0 after a failed re-acquisition or a harmonic
probe, or a preset to a distant band. Line fill after reset takes the same
9 cycles.

A change between compensated and fallback mode settles far more slowly
than a band step, and has a wait of its own. It follows from the parameter
``MODE_CHANGE_PS``, the time that the bias takes to settle a mode change to
1%. It is 261.8 ns, the worst change of the bias bench's screen (each way
on bands 0 and 7, cells idle), which is band 7 to fallback at ss. That
figure comes from the bench's own screen run by hand with each mode held
1.5 us (2026-12-21), because the bench holds each mode for 200 ns, which
ends before the change has settled at ss, and ``bias.mode_change_ns`` then
reads 165.3 ns (section 11.11 of *segtap design failures*). Held 0.8 us
at tt and ff, the screen gives 111.6 and 59.1 ns. The wait is counted in
the same way as the band step, so ``MODE_WAIT = ceil(MODE_CHANGE_PS /
7.5 ns) + 1`` cycles (36) leave the bias 35 cycles (262.5 ns at 533 MHz)
before the compare behind the first counted sample.

Every write of CTRL that changes the mode starts ``MODE_WAIT``, whatever
the sequencer does at that edge, and no sample counts as a probe or a vote
until it has run out. The mode wait is kept with the registers, so a mode
written while the sequencer waits for its synchroniser, is idle or is
forced, or one followed at once by a preset, is waited for as well. The
restart that a mode change starts leaves FILL after the fill wait, and
BAND_SEARCH then holds its first probe until the mode wait has run out,
so the first sample counts 37 cycles after the write. Reset, the restart
bit, enable and the release of force keep their own waits. The row
``mode_change`` holds ``bias.mode_change_ns`` to the 262.5 ns that the
wait leaves the bias.

1.3 State machine
~~~~~~~~~~~~~~~~~

The states and their codes, as read in STATUS, are listed in the following
table.

==== ============ ===============================================================
Code State        Action and exit
==== ============ ===============================================================
0    IDLE         CTRL enable is 0. Codes held, ``master_on`` low.
1    FILL         Line fill and bias wait after reset or a restart.
2    BAND_SEARCH  Probes each band from 0 to 7 (section 1.4). After a mode
                  change the first probe waits for ``MODE_WAIT``.
3    COARSE       Binary search over taps 9 to 16 at fine 0.
4    FINE         Successive approximation of F at tap C.
5    CAL_FIRST    Tracks at tap C and averages a window of eight updates.
6    CAL_SECOND   Tracks one tap away and averages again, then sets K.
7    LOCK_DETECT  Tracks until four direction reversals are counted.
8    LOCKED       Tracks at the interval of INTERVAL, ``lock`` high.
9    HOLD         Loss of lock with auto relock off. Codes held.
10   NO_RANGE     ``out_of_range`` high, the search stopped. With auto
                  relock on, the search starts again after 32 cycles.
11   CAL_FAIL     K could not be measured. Tracks within the fine range,
                  never declares lock. With auto relock on, the search
                  starts again after 32 cycles.
12   FORCED       OVERRIDE force set. Codes from MCODE and SCODE.
13   CAL_PROBE    Probes the next tap at fine 0 to place the second window.
14   HARMONIC     Probes 11/16 of the master delay in lock (section 1.7).
==== ============ ===============================================================

Acquisition runs FILL, BAND_SEARCH, COARSE, FINE, CAL_FIRST, CAL_SECOND and,
when fewer than four reversals were seen in CAL_SECOND, LOCK_DETECT. A
preset that carries K enters LOCK_DETECT at once. A restart (CTRL restart
bit, a change of CTRL mode, enable set again, or force released) returns to
FILL.

1.4 Search
~~~~~~~~~~

A probe applies a tap at fine 0 and decides by the majority of three valid
samples. A sample of delay x is high when x modulo T lies above
``(1-d)T``, with d the duty cycle. At each band the logic probes tap 16,
tap 10, tap 4 and tap 3 in turn, and accepts the band when tap 16 is low,
tap 10 high and taps 4 and 3 low. It stops at the first probe that fails.
A failed band moves the search to the next slower band, and rejecting band
7 raises ``out_of_range``. The flag stays high through the searches that
follow with auto relock on, and clears when a band is accepted.

On band 0 every outcome other than acceptance is followed by probes of
taps 6, 5 and 3, and a high one raises ``out_of_range``, because the clock
is then faster than the line follows. On a band that is early (D16 < T)
these taps all lie below 0.375T and sample low. Tap 3 in the acceptance
rule rejects the aliases that taps 16, 10 and 4 pass with D16 near 4.3T,
for example 975 MHz on the slow corner with band steps of 1.25.

Band 0 is accepted, and the loop locks at D = T, up to D16 = (2-d)T, since
tap 16 still samples low there. The flag therefore rises from D16 = 1.5T at
duty cycles from 50%, and from 1.55T at 45%. Above D16 = 6T, which is
2.7 GHz on the slow corner, duty cycles below 50% open alias windows again
(D16 of 6.0 to 6.2T and near 6.4T and 8T at 45%). Those clocks lie far
beyond what the receiver passes.

The coarse search then finds the largest tap C in 9 to 16 whose master path
is still early, and the fine search finds the largest F that is early at
tap C. The lock point then lies in the range 0 to K of the fine code at tap C.

1.5 K calibration
~~~~~~~~~~~~~~~~~

The loop tracks at tap C from the fine result, and the codes of eight
updates are summed in a window. A window opens at a reversal, where the two
updates before it count as the first two because that code was held
through them. The master dithers over the two codes around the lock point,
or over three (a-1, a, a+1, a) where the lock point lies closer to code a
than the error of the first vote after a move into it. That vote is cast
on the first fb edge that carries the new code. Its error is the master
path's edge-to-edge jitter (3.6 ps rms, a quarter step, at the cold
crossing) and the fine-code step's disturbance of the bias (line
datasheet, section 5.4; design failures 13.5). Two moves in one direction
therefore belong to the dither, and a third drops the window, which then waits for the next
reversal, so a window never averages codes taken before the loop
converged.

The second window tracks the same delay one tap away. The lower code a of
the first window picks the side. Since the lock point moves by K, which is
15.5 steps at most, the second window goes to tap C-1 for a up to 14 and to
tap C+1 for a of 16 or more. For a of 15 the logic probes tap C+1 at fine 0
(CAL_PROBE), and an early result puts the lock point on tap C+1. The second
window starts at a plus or minus the current K and tracks to its lock
point. K in quarter steps is half the difference of the two window sums.

After the search the lock point x at tap C lies below K. The first window
holds the codes ``floor(x)`` and ``floor(x)+1`` at tap C and the second the
two codes around ``x+K`` at tap C-1, so with a two-code dither neither
reaches past 0 or 31 for any K up to 15.5. A three-code dither reaches one
code further, and where that code lies beyond 0 or 31 the step is held at
the end, as below.
A margin of two codes from the ends cannot be kept for every lock point at
that K. The two windows span K codes and the lock point can sit anywhere in
0 to K, so with a span of exactly two coarse steps the codes reach 0 for F
of 0 and 31 for F of 15.

A step past 0 or 31 inside an open window, by a reversal or by the second
move of a three-code dither, is that dither's far code where the lock point
lies within a step of the end. The code is held at the end and the window
goes on, which moves its mean by half a step at most. A step past an end
with no window open can only come from a preset far from lock or a wrong
detector decision. In the first window the code then steps over by K and
that window starts again. In the second window the lock point lies inside
the range, so the code is held at the end and the window waits for the
next reversal. Both windows together allow two such events. The
calibration fails, and the loop enters CAL_FAIL, on a third, or when K
falls outside 8 to 16. A K of 16 is kept as 15.75, the most that SLAVE
holds. K resets to 13.5.

At the shortest interval a two-code dither repeats every four updates, two
at each code, so a window of eight updates holds two whole periods and its
sum is ``8a + 4``. A three-code dither repeats every eight updates, and a
window holds one whole period with the sum ``8a``. Note that a detector
without noise resolves each lock point only to ``floor(x)``, so the
measured K is the integer below or above tau/delta, and its error stays
below one step (0.98 at most in the sweep). Its budget must be one step,
not half a step. Its effect on the strobe is ``(K_measured - K)(C/4 -
C_s)`` steps (section 1.8).

1.6 Tracking and loss of lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Tracking moves F by one step per update, by the majority of the valid votes
in the interval. Only the last 31 cycles before an update vote, so the
6-bit tally cannot wrap at any interval. Acquisition and lock detection
update every cycle. In lock the interval is ``2^k`` cycles in compensated
mode and one cycle in fallback mode. A write of INTERVAL makes the next
cycle an update, so a new interval applies at once. In compensated mode
the master is gated off for each interval except the last ``wake + 2``
cycles before the update (refill, latency and ``wake`` samples). An
interval shorter than ``wake + 4`` cycles keeps the master running.

A fine code that leaves 0 to 31 carries into C by K rounded. Loss of lock
is declared on a carry beyond tap 16 or below tap 9, or on a run of more
than ``2K + 8`` updates in one direction. With auto relock on, the logic
then runs the fine search at the current band and tap, then the coarse
search, and the full band search only when both end at the edge of their
range. Each success leads to LOCK_DETECT, keeping K. With auto relock off
the loop enters HOLD.

With auto relock on, NO_RANGE and CAL_FAIL start the search again from
band 0 after 32 cycles, and keep doing so until it succeeds. A detector
output that is stuck for a while therefore costs a few searches, and lock
returns within one search of the line's recovery.

1.7 Harmonic check
~~~~~~~~~~~~~~~~~~

Tracking alone cannot tell D = T from D = 2T or 3T, which a clock that
jumps while locked can leave. In lock, at the first update after 1024
cycles, the master is set for one probe (four cycles and three samples) to
a code of 11/16 of its position ``C*K + F``. That delay samples early at
D = T (0.69T) and late at 2T (0.38T past the edge) and at 3T (0.06T past
it), for duty cycles of 32 to 62%. With ``11C = 16m + r`` the probe is tap
m with the fine code ``r*K/16 + 11F/16``, moved to tap m+1 where it
exceeds 31. An early probe returns to tracking with a fresh interval. A
late one drops lock, sets the sticky loss-of-lock bit and starts the band
search from band 0 (HOLD with auto relock off). The probe leaves band and
``s_code`` alone, so the strobe does not move. Its samples are taken
outside tracking, so none of them votes, and the slave's block average
starts again after it.

Because the probe is a fraction of the lock delay and not a fixed tap
offset below it, it also catches a jump of less than 2x. After a jump of
1.6 to 1.78 the master samples early and walks to 2T, in runs that can
stay under the loss-of-lock limit (26 updates against 34 for 300 to
533 MHz with tau of 240 ps). The next probe then sits at 1.38T and samples
late. Such a walk is therefore caught within one probe period.

1.8 Slave mapping
~~~~~~~~~~~~~~~~~

The slave takes a quarter of the master position ``C*K + F``, with F
averaged over blocks of four updates, so master dither does not reach the
strobe. A block that holds a carry is dropped. With ``C = 4q + r`` the
quarter is ``q*K + (r*K + F)/4``, and the second term lies below 2K for K
of 10 or more, so ``C_s`` is q or q+1 after one compare and ``F_s`` is the
rest rounded to a step. The slave code is loaded at the end of each block,
and a new K maps the average of the calibration window at the edge that
sets it. A preset maps its own code at the edge that takes it.

``F_s`` is rounded once, from the exact quarter in the logic's own K, so
the mapping error against a quarter of the four-update mean is at most
half a step (0.38 in the sweep). The slave error against T/4 adds
``(K_measured - K)(C/4 - C_s)`` and a quarter of the master's half-step
dither. The factor ``C/4 - C_s`` lies between -0.25 and 0.75, and is 0.75
at taps 11 and 15 with F below K. With a K error under one step the three
terms add to less than 1.375 steps, but they do not all align, and the
sweep measured 1.23 steps at most, at tap 15 (``sweep_slave_drift``).

1.9 Preset, track and force
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A write of OVERRIDE with preset set and force clear loads band, C and F
from MCODE at that edge. With the K bit set it also loads K from the same
write, maps the slave code from the preset code at that edge, and enters
LOCK_DETECT with no calibration. Lock is declared there at the third
reversal in a row (codes a, a+1, a, a+1), which one wrong detector
decision in a walk cannot give, since it makes two at most, or at the
fourth reversal since the preset. The second rule is needed for a lock
point that sits on a code: where the first vote after a move still reads
the step short (a fine-code move pulls the bias), the master dithers over
three codes (a-1, a, a+1, a) and its reversals never come in a row. An
acquisition gear doubles each step that follows one in the same
direction, until the first reversal, where the fine code leaves room for
it. A larger gear (1, 2, 4, 8) overshoots an 8-step walk and saves no
moves on average over walks of 4 to 16 steps. Without the K bit the preset enters CAL_FIRST and
declares lock at the end of the second calibration window, never before K
is set. Votes wait for the bias as in section 1.2 when the band changes,
and never less than a wait that is still running.

A preset written while the sequencer is still in its reset synchroniser is
kept and taken at the third edge after the release. A write of MCODE at
the first edge and of OVERRIDE at the second therefore puts the preset
band, codes and K on the outputs after the third edge, before the bias has
seen band 0 for more than three cycles.

With force set, band and ``m_code`` follow MCODE, ``s_code`` follows SCODE,
the loop is frozen and ``master_on`` is high. The K bit loads K here too.

2 Register map
--------------

The registers are listed in the following table. Bits that the field
table leaves out are reserved. They are ignored on a write and read 0.

======= ========== ======= =======================================================
Address Name       Reset   Content
======= ========== ======= =======================================================
0       CTRL       0x0007  enable, mode, auto relock, restart
1       INTERVAL   0x0030  update exponent k, wake samples
2       OVERRIDE   0x0000  force, preset and track, K of the preset
3       MCODE      0x0000  band, C-1 and F to force or preset
4       SCODE      0x0000  C_s-1 and F_s to force
5       CODES      0x01e0  band, C-1 and F now (read only)
6       SLAVE      0xd860  slave code and K (read only)
7       STATUS     --      lock, loss of lock, range, state (read only but bit 1)
======= ========== ======= =======================================================

The fields are listed in the following table. W1 marks a bit that acts on
a write of 1 and reads 0, and W1C a bit that a write of 1 clears.

========== ======= ====== ================================================================
Register   Bits    Access Field
========== ======= ====== ================================================================
CTRL       0       RW     enable. 0 holds the loop in IDLE, 1 again restarts the search
CTRL       1       RW     mode, 1 compensated, 0 fallback. A change restarts the search,
                          and no sample counts for ``MODE_WAIT`` (36) cycles after it
CTRL       2       RW     auto relock after loss of lock
CTRL       3       W1     restart the search
INTERVAL   3:0     RW     k, update interval ``2^k`` cycles in lock, compensated mode
INTERVAL   7:4     RW     wake, valid samples before each update, 3 where set lower
OVERRIDE   0       RW     force codes from MCODE and SCODE, loop frozen
OVERRIDE   1       W1     start preset and track from MCODE, ignored with bit 0 set
OVERRIDE   2       RW     the preset or force carries K from bits 8:3 (no calibration)
OVERRIDE   8:3     RW     K in quarter steps for bit 2, 40 to 63 (a value under 40
                          is taken as 40)
MCODE      4:0     RW     F
MCODE      8:5     RW     C-1
MCODE      11:9    RW     band
SCODE      4:0     RW     F_s
SCODE      8:5     RW     C_s-1
CODES      4:0     RO     F
CODES      8:5     RO     C-1
CODES      11:9    RO     band
SLAVE      8:0     RO     ``s_code``
SLAVE      15:10   RO     K in quarter steps, 54 at reset, 40 to 63 once measured or preset
STATUS     0       RO     lock
STATUS     1       W1C    loss of lock or a late harmonic probe, sticky
STATUS     2       RO     out of range
STATUS     3       RO     last detector sample
STATUS     7:4     RO     state (section 1.3)
STATUS     8       RO     ``master_on``
========== ======= ====== ================================================================

3 Timing
--------

Cycle counts are in ``clk_logic`` cycles and are listed in the following
table, with the figures of ``make logic-bench`` and ``make logic-sweep``
(2026-12-21).

====================================== ===========================================
Step                                   Cycles
====================================== ===========================================
Reset release to the sequencer         2
Line fill after reset or a restart     9 to the first sample
Mode change (35 for the bias, 1)       37 to the first sample
Mode change in lock to lock again      148 (bench, typical table at 400 MHz)
Probe (apply, unreliable sample, 3)    4
Band step (8 for the bias, 3)          11 to decide tap 16
Band accepted (taps 16, 10, 4, 3)      4 probes, 16
Band 0 range checks (taps 6, 5, 3)     12 when band 0 is not accepted
Coarse search                          12
Fine search                            20
Calibration                            two windows of 8 updates from a reversal,
                                       4 more for a side probe
Lock from reset, model                 76 to 181 (bench), 193 at most (sweep),
                                       2.55 us at 300 MHz
Range flag from reset                  16 (800 MHz), 20 (975 MHz), 30 at most
                                       for D16/T of 1.5 to 6
Preset with K to lock, 8 steps         19 to 29 after the write (bench and
                                       sweep), 27 to 31 from the reset release
Preset without K to lock, 4 steps      35 and 37 (bench, K 13.5), 47 at most
                                       at tap C for K of 8.5 to 15.5 (sweep)
Preset without K to lock, 8 steps      43 and 45 (bench, K 13.5), 61 at most
                                       (sweep)
Harmonic probe                         every 1024 cycles in lock, 4 cycles
Retry after NO_RANGE or CAL_FAIL       32
Slave code after a block, K or preset  1
Master awake per interval, k >= 3      ``wake + 2``
====================================== ===========================================

The worst lock from reset is on the fast table at 300 MHz, where the
search steps through all eight bands. The sweep bounds each preset run
without K by a budget of 32 cycles, plus 2 for every step walked to the
first lock point and from the start of the second window to its own, plus
4 for a side probe, and each preset with K by 40 cycles.

4 Co-simulation wrapper
-----------------------

``rtl/segtap_cosim.sv`` wraps the logic for ``d_cosim`` in one input and
one output vector, because vlnggen orders separate ports by name. The first
node of each list in the instance is the most significant bit. The input
bits are listed in the following table.

========== =====================
din bits   Signal
========== =====================
22         rst_n
21         clk
20         early
19         reg_we
18:16      reg_addr[2:0]
15:0       reg_wdata[15:0]
========== =====================

The output bits are listed in the following table.

========== =====================
dout bits  Signal
========== =====================
40:38      band[2:0]
37         mode
36         master_on
35:27      m_code[8:0]
26:18      s_code[8:0]
17         lock
16         out_of_range
15:0       reg_rdata[15:0]
========== =====================

``make cosim`` builds ``build/cosim/segtap_cosim.so`` with ``ngspice
vlnggen``. The Verilator shim installed with ngspice 45 tests output bits
with an ``int`` shift, so dout bits 32 to 40 read back as bits 0 to 8. The
build places a copy with a 64-bit shift ahead of the installed one.
``make cosim-test`` runs ``tests/logic/cosim.sp``, which reads the codes
during the fill and after the range flag and prints ``cosim_errors``. With
the stock shim it prints 6.

5 Verification
--------------

5.1 Benches
~~~~~~~~~~~

The bench ``tests/logic/logic_tb.sv`` closes the loop around a behavioural
model (``tests/logic/loop_model.sv``) of the line, the sampling detector with
its two-cycle latency, band settling and master refill. The model gives a
random answer for a sample right after a code change, for a stopped master,
after a band step for ``ceil(BAND_STEP_PS / 7.5 ns)`` cycles (7), one more
after a larger band jump, and after a mode change for
``ceil(MODE_CHANGE_PS / 7.5 ns)`` cycles (35). A change that comes before the
last one has settled keeps what is left of that one's settling. The model
takes the band step and the mode change from the logic's parameters but not
the logic's own waits, and it marks each such
sample, and the bench counts every one that the logic uses. The bench can
also invert single detector decisions, hold the detector output high or
low, and make the first votes after a move read short against the move by
a set fraction of a step, as the bias disturbance of a fine-code step does
on transistors. Most cases use geometric band tables in steps of 1.2, where band 0 is
141 ps on the slow table, band 7 is 229 ps on the fast table, and the
typical table starts at 95 ps. The cases named ``table_`` use the band
table of section 5.2 with each band's own K. The sweep
``tests/logic/sweep_tb.sv`` runs the same model over corners, clocks, duty
cycles, K, presets, period steps and the band table.

Each case has a name, and ``tests/logic/known_misses.txt`` lists the cases
that fail with the reason. Each bench prints ``failures`` (every failing
case), ``unlisted_failures`` and ``listed_passes`` (listed cases that pass
or did not run). ``make logic-test`` fails when either of the last two is
not 0, when the reset or co-simulation checks fail, or when a tool or a
result line is missing, and it ends by printing the listed misses. The
sign-off rows are ``logic.failures`` (0, the specification's) and
``logic.unlisted_failures`` (0, the project's own).

5.2 Band table
~~~~~~~~~~~~~~

``tests/cases/band_tables.txt`` holds tau, delta and K of every band at the
three corners. ``make band-tables`` writes it with
``tests/logic/band_tables.py`` from the figures ``tau_band<b>_ps``,
``delta_band<b>_ps`` and ``k_band<b>`` that the line bench prints, read
from the ``command.log`` of each corner under
``build/signoff/segtap.sim.line`` (left by ``signoff sim
signoff/segtap.toml line --corner NAME``) or ``build/signoff/segtap`` (a
whole run). It fails, and leaves the table alone, when a corner, a figure
or a number is missing or when K differs from tau/delta by more than 2%.
The committed table names the line runs it was written from in its first
lines.

5.3 Results
~~~~~~~~~~~

The results of ``make logic-bench`` (2026-12-22, 126 cases) are listed in
the following table.

========================= ====== ==============================================================
Case                      Result Figures
========================= ====== ==============================================================
reset_values              PASS   every register at its reset value
register_fields           PASS   INTERVAL, OVERRIDE (with K), MCODE and SCODE read back as
                                 written
band_search (13)          PASS   right band at 45% and 55% duty, 300, 400 and 533 MHz, slow and
                                 fast tables, no range flag, lock in 76 to 181 cycles (2.41 us
                                 at 300 MHz)
out_of_range (4)          PASS   flag at 250 MHz (fast table) and 800 MHz (slow table)
out_of_range_slow_975_50  PASS   slow table in steps of 1.25, D16/T 2.2 on band 0, flag after 20
                                 cycles on band 0, no lock
R3_step (3)               PASS   longest run 8 and 9 for +100 and -100 ps, 14 for +165 ps, limit
                                 34, no loss of lock, lock kept
relock (2)                PASS   +450 ps relocks from the fine search in 29 cycles, +700 ps from a
                                 full search in 198 cycles
loss_clear (2)            PASS   sticky bit cleared by a write of 1
hold                      PASS   auto relock off parks the loop in HOLD
R5_preset (2)             MISS   preset without K, lock 37 and 39 cycles after the write, only
                                 after K was set, but K 13.00 against tau/delta 13.50
preset_after_step         PASS   preset to the band that the search stepped to a cycle before, no
                                 unreliable sample used, lock after 28 cycles
preset_k (5)              PASS   preset with K 4 and 8 steps from lock at three corners, codes and
                                 K out at the write edge, no calibration, lock 23 to 29 cycles
                                 after the write, slave error 0.02 to 0.54 steps
preset_k_at_reset (2)     PASS   MCODE and OVERRIDE at the first two edges after reset, codes,
                                 slave code and K out after the third edge, band never 0 after
                                 it, lock 27 and 31 cycles after the release
preset_k_glitch (2)       PASS   preset with K 8 steps off, one wrong decision at each of cycles
                                 10 to 20 after the write, lock only with the code 0.59 steps
                                 from T at most, 37 cycles after the write at most
preset_k_on_code (2)      PASS   preset with K 8 steps off, lock point on fine 16 of tap 14, the
                                 first vote after a move 0.6 steps short for two cycles: lock 33
                                 cycles after the write, on the lock point
preset_glitch             PASS   8 steps off with two wrong decisions in the walk, window codes
                                 within 0.8 steps of T, lock after 47 cycles, K 13.00
preset_error (4)          PASS   -8, -4, +4 and +8 steps at tap 15, 8 reversals before lock, lock
                                 after 45, 37, 35 and 43 cycles, window codes within 0.8 steps
                                 of T, K 13.00 against 13.50
K_span (3)                PASS   K 15.5, lock points 15.25, 0.25 and 1.25 at tap 15, fine codes
                                 15 to 31, 0 to 16 and 1 to 17, no leave, K 15.00
K_span_preset (2)         PASS   K 15.5, preset at tap 14 with lock points 15.25 and 15.75, side
                                 probe to tap 13 and tap 15, no leave, K 15.00, lock after 35
                                 and 33 cycles
S4_cross (9)              PASS   lock points 0.0 to 0.95 at tap 15 for K 13.5 and 15.3, and
                                 14.5 to 15.2 for K 15.3: calibration codes 0 to 17 and 14 to
                                 31, no leave, lock after 121 to 127 cycles
S4_cross glitch (3)       PASS   one wrong decision past an end: at fine 0 in the first window
                                 (carry and restart, lock after 123 and 131 cycles) and at fine
                                 31 in the second (code held, lock after 129 cycles), no
                                 calibration failure, K within 0.5
R9_k_error (2)            PASS   model K 12.5 and 14.5 measured as 13 and 14, slave error -0.09
                                 and -0.71 steps
K_resolution (2)          PASS   worst K error 0.50 (K 13.5) and 0.80 (K 13.2) over 12 lock points
calibration_kick (3)      PASS   preset without K two steps below the lock point at tap 15, the
                                 first vote after a move 0.2 steps short (K 14.4) or 0.3 (K
                                 8.5): lock point 13.10 as on transistors at the cold crossing,
                                 and 12 lock points over a step at each K, master over three
                                 codes where the lock point lies within the kick of a code; lock
                                 32 to 52 cycles after the write, no CAL_FAIL, worst K error 0.50
calibration_jitter_K14.4  PASS   as calibration_kick with each decision moved by 0.22 steps rms
                                 (the master path's edge-to-edge jitter on transistors at the
                                 cold crossing) and a 0.05-step kick, lock points 12.9, 13.0 and
                                 13.1, five seeds each: lock within 36 cycles, worst K error 0.60
calibration_jitter_K8.5   MISS   the same at K 8.5 with 0.3 steps rms, lock points 5.9 to 6.1:
                                 one run of 15 reads K 7.50, below the least K of 8, enters
                                 CAL_FAIL and locks after a new search, 205 cycles after the
                                 write; the other 14 lock within 48 cycles
R4_sleep (2)              PASS   k = 4 and 15, 32 intervals, net change 0 and 1 steps, no loss of
                                 lock, master awake 30.9% and 0.03% of cycles
calibration_fail (2)      PASS   fine span of 0.89 and 4.43 coarse steps, no lock in 2000
                                 cycles, 12 failures each tried again, K left at 13.5
F10_stuck (10)            PASS   detector held high or low for 8, 40, 140, 300 and 600 cycles in
                                 lock: lock kept up to 40 cycles, else lock again 107 to 149
                                 cycles after recovery (limit 300, 3 us at 400 MHz) on the
                                 right band
F10_range_retry           PASS   flag at 800 MHz (slow table), clock back to 400 MHz, lock and
                                 flag clear 127 cycles later
F10_range_hold            PASS   the same with auto relock off, NO_RANGE held for 1000 cycles
F9_jump (6)               PASS   clock jumps of 2x and 3x in lock from 300, 400 (typical table)
                                 and 533 MHz (slow table), one harmonic probe each, then lock at
                                 D/T of 0.994 to 0.996 (600, 800 and 900 MHz) or the range flag
                                 (1066, 1200 and 1599 MHz)
S2_jump (3)               PASS   fast table: 300 to 533 MHz walks to 2.003T in runs of 21
                                 (limit 30) with no lock drop until a late probe, 333 to 533
                                 MHz walks to 2.002T in runs of 29 with one lock drop and a late
                                 probe, 300 to 480 MHz tracks up to 1.875T with no late probe,
                                 then lock at D/T of 0.997 to 0.999
table (9)                 PASS   band table, three corners at 300, 400 and 533 MHz, right band,
                                 lock in 0.60 to 2.27 us, K error 0.56 at most, slave error 0.71
                                 steps at most
table_preset (6)          PASS   band table, preset with the band's K 8 steps from lock at
                                 400 MHz, lock 24 to 29 cycles after the write
F11_k15_to_k0             PASS   k = 15 for 5000 cycles, a 3-step period step, k = 0: first move
                                 8 cycles after the write (after a harmonic probe), toward T
F11_k15_running           PASS   fallback (master running), k = 15, 3-step period step: first move
                                 2 cycles later, toward T, one step
F11_k15_asleep            PASS   compensated, k = 15, 3-step period step: first move at the next
                                 update, toward T, one step, tally at most 2
force                     PASS   codes held for 100 cycles, lock 122 cycles after release
restart_mode              PASS   restart bit and mode change restart the search (lock in 121
                                 and 148 cycles), fallback mode keeps the master running at k = 4
enable                    PASS   enable 0 gives IDLE with the master off, enable 1 relocks
mode_wait (2)             PASS   mode change in lock to fallback and back: first probe after 35
                                 cycles of bias (the model's mode change is 35), settled answer,
                                 no unreliable sample to lock, lock 148 cycles after the write
mode_wait paths (3)       PASS   mode written with enable cleared then enable set, under force
                                 then force released, and followed at once by a preset with K:
                                 first sample after 35 cycles of bias, settled answer, lock 148,
                                 148 and 51 cycles after the mode write
sample_validity           PASS   0 of 43052 counted samples unreliable, least bias settling 7
                                 cycles after a one-band step and 8 after a jump, 0 votes from
                                 harmonic probe codes
mode_wait_fill_alone      PASS   the same mode change with the mode wait held at 0 in the bench:
                                 first probe after 8 cycles of bias, random answer, so the fill
                                 wait alone reads a bias still on its way
========================= ====== ==============================================================

The two R5 cases preset without K and fail on K alone, and are listed
misses. The windows were traced: at tap 14 the codes 16 and 17 around the
lock point 16.59 (sum 132), at tap 15 the codes 3 and 4 around 3.09 (sum
28), so K is (132 - 28)/8 = 13.00. A noiseless detector dithers evenly
between the two codes around each lock point, so K comes out as the
integer next to tau/delta (section 1.5) and lies within a quarter step only
when tau/delta does. The other cases allow half a step of K error, and the
resolution, kick and jitter cases and the sweep less than one step. A
preset that carries K needs no calibration, and the transistor loop bench
uses it. ``calibration_jitter_K8.5`` is the third listed miss: under
jitter each window may read half a step off, so K may read a whole step
off, and the least K at the crossings (8.51) lies within a step of the
least K that the logic accepts (8).

The results of ``make logic-sweep`` (2026-12-22) are listed in the
following table.

===================== ====== =================================================================
Case                  Result Figures
===================== ====== =================================================================
sweep_acquire         PASS   7488 runs from reset, 3 corners with band steps of 1.2 and 1.25,
                             300 to 533 MHz in 3 MHz steps, duty 45, 50 and 55%, K 8.5 to
                             15.5. No range flag, no band change after lock, no leave in
                             calibration. Worst lock 193 cycles (2.55 us), worst K error
                             0.70, worst slave error 0.84 steps, of which the mapping 0.56
sweep_acquire_kick    PASS   3744 runs from reset as sweep_acquire at 50% duty, the first vote
                             after a move 0.3 steps short: no miss, 61 with a step past an
                             end of the fine range in calibration, worst lock 203 cycles,
                             worst K error 0.50
sweep_fast_clock      PASS   1804 runs with D16/T of 1.5 to 6 on band 0 of the slow table,
                             band steps of 1.2 and 1.25, duty 45 and 55%. 1792 flagged within
                             30 cycles, 12 locked at D = T (D16/T up to 1.55 at 45%)
sweep_k_span          PASS   1551 runs with lock points a quarter step apart, K 8.5 to 15.5,
                             from reset and from a preset with the lock point anywhere in 0
                             to 31, and a tenth apart for K 15.3 from reset. No leave, least
                             distance from an end 0 codes, worst K error 0.70
sweep_preset          PASS   14688 runs, presets without K up to 8 steps from lock at taps C
                             and C-1, every run within its cycle budget (least slack 3),
                             worst lock 47 cycles from 4 steps at tap C, 61 in all
sweep_step            FAIL   1584 runs with period steps of 100, 300 and 600 ps, no loss of
                             lock and a longest run of 13 on 100 ps steps. One run misses,
                             reported also as its own case ``sweep_step_slow_531_K8.5_-600``
                             (both listed): a -600 ps step at 531 MHz with K 8.5 on the slow
                             table drops lock at the run limit and raises the range flag
sweep_harmonic        PASS   432 runs, 3 corners, 300 to 533 MHz, duty 45 and 55%: at least
                             one harmonic probe in lock with no false alarm and no slave code
                             change, then a clock jump of 1.6x, 1.78x, 2x or 3x, after which
                             290 locked again at D = T and 142 raised the range flag, 0 votes
                             from probe codes
sweep_slave_error     PASS   6293 presets without K at taps 10 to 16, K 13.7 to 14.4, lock
                             points an eighth of a step apart: worst slave error 0.94 steps
                             (limit 1.25), worst K error 0.90, worst mapping error 0.38, each
                             of the 12586 windows of these runs two whole dither periods
sweep_slave_drift     PASS   1464 presets without K, K 13.01 to 14.99 within 0.05 of whole
                             steps, the clock then drifting over two coarse steps: worst
                             slave error 1.23 steps at tap 15, 0.98 at tap 14 (limit 1.25),
                             worst K error 0.98
sweep_table           PASS   702 runs from reset on the band table, 300 to 533 MHz in 3 MHz
                             steps, duty 45, 50 and 55%, worst lock 2.30 us, worst K error
                             0.95
sweep_table_preset    PASS   1734 presets with K on the band table, up to 8 steps from lock,
                             300 to 533 MHz in 7 MHz steps, worst lock 29 cycles after the
                             write
sweep_sample_validity PASS   0 of 11381432 counted samples unreliable
===================== ====== =================================================================

The other checks are listed in the following table.

=================== ===========================================================================
Command             Result
=================== ===========================================================================
make logic-reset    ``unknown_outputs = 0`` in Icarus 13, during and after reset
make cosim-test     ``cosim_errors = 0``
make logic-lint     Verilator ``-Wall`` clean, Yosys ``read_slang``, ``check -assert`` and no
                    latch, 2471 generic cells
make logic-test     all of the above, passes with the two R5 cases, ``sweep_step`` and its run
                    ``sweep_step_slow_531_K8.5_-600`` as listed misses
=================== ===========================================================================

5.4 Planted faults
~~~~~~~~~~~~~~~~~~

The logic has two ``[[fault]]`` entries, each of which fails the row
``logic_unlisted``. They are listed in the following table with what
``make logic-bench`` printed on a patched copy (2026-12-21).

================================ ==============================================================
Patch (tests/faults)             Result on a patched copy
================================ ==============================================================
logic_band_wait_short.patch      ``STEP_WAIT`` loses the pipeline cycle, so the first sample
                                 after a one-band step sees a bias one cycle short.
                                 ``sample_validity`` fails (466 of 42115 counted samples
                                 unreliable, least settling 6 cycles), and so do the four
                                 mode_wait cases that search after the change.
                                 ``unlisted_failures = 5``
logic_mode_wait_missing.patch    samples no longer wait for ``MODE_WAIT``. The five mode_wait
                                 cases fail (first sample after 8 to 13 cycles of bias, random
                                 answers, and in lock the range flag on band 0 16 and 24 cycles
                                 after the write), and so do ``restart_mode``,
                                 ``F11_k15_running`` and ``sample_validity`` (81 of 41594
                                 counted samples unreliable). ``unlisted_failures = 8``
================================ ==============================================================

The sign-off fault check itself was not run here, because it reruns the
whole specification on a clean copy first.
