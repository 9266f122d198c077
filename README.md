# segtap

segtap is a master-slave DLL that places the DQS strobe of an LPDDR PHY a
quarter cycle after the clock, for clocks of 300 to 533 MHz, in IHP SG13G2
at 1.2 V (1.14 to 1.26 V, -40 to 125 C). Its delay line is current starved,
and the starving current sums PTAT and CTAT currents in the ratio that holds
the cell delay still over temperature, so that the master line can sleep
between updates. The master line is locked to one clock period against a
zero-code replica of its mux and fine stage; a matched slave line, set to a
quarter of the master code, drives the strobe.

## Block diagram

```
clk_in ─ receiver ─┬─ gate(on) ─ lead cell ─ replica mux ─ fine (code 0) ──┬──────── PD ref
                   │                                                       └─ buffer ─ clk_out
                   ├─ gate(master_on) ─ lead cell ─ master line(16) ─ mux ─ fine ─── PD fb
                   ├─ gate(on) ─ lead cell ─ slave line(16) ─ mux ─ fine ─┬─ strobe buffer ─ dqs_out (100 fF)
                   │                                                      └─ dummy buffer ─ register clocks
                   └─ div4 ─ clk_logic
bias (PTAT+CTAT, band DAC, mode) ─ vn, vp ─ all cells      PD ─ retime ─ logic ─ codes
POR ─ logic reset                                          codes ─ code registers ─ muxes
```

## Results

Every figure below is from the schematics or the model (no layout is drawn
yet), at the corners of the locked limits: typical (tt, 1.2 V, 25 C), slow
(ss, 1.14 V, 125 C) and fast (ff, 1.26 V, -40 C). "CI" is the whole
`.ci/run` of 2026-12-23 on a clean clone in /tmp with an empty HOME at
commit cd3dea1, which ran every bench below through `signoff run`. Every
figure but the CPU seconds, the logic bench's cases and the model's
`range_high_mhz` and work at ff is the same as in the whole run at commit
4a44d36, before the calibration windows of design failure 13.5; the whole
runs at commits f1cf907, 6ed589b and aba6abc gave the same figures as this
one but for the CPU seconds. CPU seconds are printed only; the rows hold each bench's
transient iterations (`tran_iterations`), which are the same in the three
runs but for the model at ff, while this machine took about 1.45 times the
CPU seconds of the one that ran 4a44d36. Figures in bold
miss their limit and stand in `signoff/pending` with their reasons.

| Figure | tt | ss | ff | Limit | Run | Kind |
|---|---|---|---|---|---|---|
| `loop.locked` | 1 | 1 | 1 | 1 | CI | schematic |
| `loop.quarter_error_ps` | -2.83 | 2.94 | -2.80 | -35 to 35 ps | CI | schematic |
| `loop.quarter_error_fall_ps` | -8.01 | -1.21 | -10.8 | -35 to 35 ps (own row, finding F4) | CI | schematic |
| `loop.jitter_pp_ps` (strobe edges, slave code changes) | 19.0 (37, 1) | 15.8 (53, 1) | 17.0 (37, 1) | 45 ps (**failing with a slave carry in lock**) | CI | schematic |
| `loop.settle_ns`, model's | 83.3, 83.4 | 83.5, 83.4 | 83.2, 83.5 | (printed, from the hand-over) | CI | schematic, model |
| `loop.settle_error_pct` | 0.09 | -0.21 | 0.28 | -20 to 20% | CI | model against schematic |
| `loop.k_logic`, `k_measured` | 11, 11.10 | 10.75, 10.63 | 11, 10.88 | (finding F6) | CI | schematic |
| `loop.tran_iterations` | 90511 | 91376 | 105552 | 164000, the work of 900 CPU s (own row `loop_work`) | CI | schematic |
| `loop.cpu_s` | 599 | 584 | 716 | (printed) | CI | schematic |
| `line.f_low_mhz` | 195.9 | 163.1 | 237.0 | 300 MHz at most | CI | schematic |
| `line.f_high_mhz` | 834 | 614 | 1112 | 533 MHz at least | CI | schematic |
| `line.band_overlap_pct` | 52.7 | 56.2 | 48.0 | 10% at least | CI | schematic |
| `line.fine_span_steps` | 2.59 | 2.71 | 2.44 | 2 at least | CI | schematic |
| `line.fine_inl_lsb` (both edges) | 0.33 | 0.38 | 0.44 | 0.5 LSB (own row, finding F6) | CI | schematic |
| `line.path_offset_ps` | **10.36** | **-7.97** | **12.66** | -5 to 5 ps (own row, finding R1, not met) | CI | schematic |
| `line.tran_iterations` | 67053 | 63510 | 71161 | 82000, the work of 240 CPU s (own row `line_work`) | CI | schematic |
| `line.cpu_s` | 258 | 246 | 278 | (printed) | CI | schematic |
| `crossing.fine_span_steps` (tt: cold and hot crossings, ss: cold, ff: hot) | 2.25 | 2.10 | 3.17 | 2 at least (own row) | CI | schematic |
| `crossing.k_min` | 8.51 | 13.13 | 8.70 | 8, the least K of the logic (own row) | CI | schematic |
| `crossing.locked_300`, `locked_533` | 1, 1 | 1, 1 | 1, 1 | 1 (own rows, model on the crossing's delays) | CI | schematic, model |
| `crossing.range_300`, `range_533` | 0, 0 | 0, 0 | 0, 0 | 0 (own rows) | CI | schematic, model |
| `crossing.cpu_s` | 458 | 244 | 218 | (printed) | CI | schematic |
| `mismatch.slave_error_ps` (sigma, 30 samples, rising) | **13.83** | | | 8.33 ps (not met) | CI | schematic |
| `mismatch.slave_error_fall_ps` (sigma, falling) | 9.11 | | | (printed; above 8.33 ps) | CI (sigma of the 30 printed samples) | schematic |
| `drift.drift_pct` (band at 400 MHz; eight cells on a short line, the master path at a fixed code not measured) | 1.79 (band 4) | 2.31 (band 1) | 1.90 (band 5) | 5% | CI | schematic |
| `drift.drift_fallback_pct` | 5.07 | 1.09 | 3.73 | (printed) | CI | schematic |
| `bias.settle_ns` | 173.5 | 323.5 | 91.5 | 400 ns | CI | schematic |
| `bias.band_step_ns` (wait in cycles at 533 MHz) | 36.6 (6) | 47.7 (8) | 29.3 (5) | 52.5 ns (own row, finding F5) | CI | schematic |
| `bias.mode_change_ns` | 111.6 | 261.3 | 59.1 | 262.5 ns, the logic's mode wait (own row) | CI | schematic |
| `ripple.added_jitter_pp_ps` (dqs_out against clk_out) | 17.3 | **28.3** | 10.2 | 25 ps (not met at ss) | CI | schematic |
| `ripple.clk_in_pp_ps` (dqs_out against clk_in) | 70.3 | 115.3 | 43.1 | (printed, finding F3) | CI | schematic |
| `ripple.tran_iterations` | 4733 | 4379 | 4989 | 7500, the work of 120 CPU s (own row `ripple_work`) | CI | schematic |
| `ripple.cpu_s` | 91.2 | 94.9 | 106.2 | (printed) | CI | schematic |
| `power.running_mw` | 1.886 | 1.840 | 2.112 | 2.4 mW at tt | CI | schematic |
| `power.asleep_mw` | 1.378 | 1.391 | 1.553 | 1.6 mW at tt (stretch) | CI | schematic |
| `power.fallback_mw` | 1.923 | 1.914 | 2.139 | (printed; an estimate, doc/cells/top.rst) | CI | schematic |
| `power.tran_iterations` | 5947 | 5643 | 6376 | 13000, the work of 120 CPU s (own row `power_work`) | CI | schematic |
| `power.cpu_s` | 75.6 | 66.6 | 75.2 | (printed) | CI | schematic |
| `model.lock_time_us` (400 MHz) | 1.371 | 1.041 | 1.481 | 3 us | CI | model |
| `model.lock_time_300_us`, `lock_time_533_us` | 1.98, 0.77 | 1.83, 0.61 | 2.46, 0.94 | (own rows: lock with no flag, finding F1) | CI | model |
| `model.flag_250`, `flag_650` | **0**, **0** | **0**, 1 | **0**, **0** | 1 (own rows, not met: see pending) | CI | model |
| `model.range_low_mhz` to `range_high_mhz` | 213 to 800 | 173 to 590 | 244 to 980 | (printed, finding S1) | CI | model |
| `model.step_losses`, `step_longest_run` | 0, 8 | 0, 8 | 0, 8 | 0 and 24 (own rows, finding R3) | CI | model |
| `model.sleep_k4_steps`, `sleep_k15_steps` | 1, 1 | 1, 1 | 1, 1 | 1 step (own rows, finding R4; k = 15 over one interval) | CI | model |
| `model.mode_relock_us` | 1.60 | 1.38 | 1.71 | 3 us (own row) | CI | model |
| `model.jump2_ok`, `jump3_ok` | 1, 1 |  |  | 1 (own rows, finding F9) | CI | model |
| `model.tran_iterations` | 9184616 | 9194405 | 8748651 | 18000000, the work of 240 CPU s (own row `model_work`) | CI | model |
| `model.cpu_s` | 137.7 | 101.8 | 143.2 | (printed) | CI | model |
| `register.loads_per_cycle`, `mixed_loads` | 1, 0 | 1, 0 | 1, 0 | 1 and 0 (own rows) | CI | schematic |
| `slave_carry.edges_per_period_min`, `runts` | 1, 0 | 1, 0 | 1, 0 | 1 and 0 (own rows) | CI | schematic |
| `slave_carry.edge_shift_ps` (300 MHz) | 42.6 | 125.8 | 35.8 | (printed; a carry moves one strobe edge, see pending) | CI | schematic |
| `slave_carry.tran_iterations` | 22705 | 21878 | 24148 | 28000, the work of 120 CPU s (own row `slave_carry_work`) | CI | schematic |
| `slave_carry.cpu_s` | 105.1 | 89.8 | 98.0 | (printed) | CI | schematic |
| `logic.failures`, `unlisted_failures` | 3, 0 |  |  | 0 (3 listed misses of 126 cases, see pending) | CI | model (the RTL around its loop model) |
| `reset.unknown_outputs` | 0 |  |  | 0 (every clock edge from reset on) | CI | model (the RTL in Icarus) |

A slave carry moves one strobe edge by about 100 to 185 ps at 400 MHz and
at ss at 300 MHz, because the slave register loads after the window in which
both taps of the carry are low and the fine stage idle (doc/failures.rst
12.15 and 12.19). The jitter of the loop runs above holds no carry; the
register timing is open in `signoff/pending` (`slave_carry_window`).

The loop bench starts at the preset band with the bias at its operating
point, the codes of the lock point plus about 100 ps and the K of its line
probe, and stops two logic cycles after lock (doc/failures.rst, section 12).
`doc/plots/lock_transient.png`, made by `doc/plots/lock_transient.py` (`make
plots`), shows a typical `signoff sim` run of 2026-12-22 from the preset to
lock, with the fine unit of design failure 13.1. `doc/plots/tuning_curves.png`, made by
`doc/plots/tuning_curves.py` (`make tuning-plot`), shows the cell delay of
every band at the three corners from `signoff sim` runs of the line bench on
commit 4a3f206.

### K calibration at the corner crossings

The closed loop on transistors from a preset without K, so that it
calibrates K before it locks, at the crossings of the crossing bench: bcs
passives, -40 C and 1.14 V (cold) on ss and tt transistors, where K is
largest, and wcs passives, 125 C and 1.26 V (hot) on ff and tt
transistors, where it is least. Each row is one run of `make
calibration-loop CASE=NAME` (outside CI) at the commit named in its record,
`doc/runs/calibration_NAME.txt`, which holds the state, fine code and vote
at each logic edge and the fb error of each fb edge. Every figure is from
the schematics of the analog top on the kit's transistors with the RTL
co-simulated (kind: schematic). The bench fails where the master register
does not hold the code that the logic set in the period after the next
logic edge; the eleven records were checked against that rule afterwards
with the same function (`register_lags`), and all hold. The preset of the
cold cases at 300 and 301 MHz is the code that the fine search left in the
run that found the fault of design failures, section 13.5; the others are
two steps below the lock point that the crossing's band decks give. With
the logic of commit d4e78e4, before the windows kept a three-code dither
(design failures 13.5), the cases `cold_301` and `cold_533` never
calibrated in their runs (bench of commit 9f03f7f). Every case
calibrates and locks.

| Case | Corner and crossing | Clock | Preset (band, tap, fine) | tau/delta | K read | Lock after the hand-over | Run |
|---|---|---|---|---|---|---|---|
| `cold_300` | ss, bcs, -40 C, 1.14 V | 300 MHz | 4, 15, 11 | 14.42 | 15.00 | 313.3 ns | 9f03f7f |
| `cold_301` | ss, bcs, -40 C, 1.14 V | 301 MHz | 4, 15, 11 | 14.42 | 14.50 | 285.7 ns | 9f03f7f |
| `cold_400` | ss, bcs, -40 C, 1.14 V | 400 MHz | 2, 15, 0 | 14.60 | 15.00 | 234.9 ns | fd4add0 |
| `cold_533` | ss, bcs, -40 C, 1.14 V | 533 MHz | 0, 13, 0 | 14.04 | 15.00 | 206.3 ns | 9f03f7f |
| `hot_300` | ff, wcs, 125 C, 1.26 V | 300 MHz | 6, 13, 1 | 9.02 | 10.00 | 366.6 ns | 9f03f7f |
| `hot_400` | ff, wcs, 125 C, 1.26 V | 400 MHz | 4, 15, 1 | 9.31 | 9.00 | 315.0 ns | fd4add0 |
| `hot_533` | ff, wcs, 125 C, 1.26 V | 533 MHz | 3, 14, 0 | 9.77 | 9.00 | 206.4 ns | 9f03f7f |
| `tt_hot_300` | tt, wcs, 125 C, 1.26 V | 300 MHz | 5, 15, 0 | 9.03 | 8.50 | 500.0 ns | 0d6da78 |
| `tt_hot_533` | tt, wcs, 125 C, 1.26 V | 533 MHz | 1, 15, 4 | 10.33 | 11.00 | 191.3 ns | 0d6da78 |
| `tt_cold_300` | tt, bcs, -40 C, 1.14 V | 300 MHz | 5, 15, 5 | 12.46 | 12.00 | 340.0 ns | fd4add0 |
| `tt_cold_533` | tt, bcs, -40 C, 1.14 V | 533 MHz | 0, 15, 8 | 13.32 | 14.00 | 161.3 ns | fd4add0 |

tau/delta is the mean cell delay over the fine step of the preset band's
band deck, so K read may differ from it by the window resolution (a whole
step at most, logic datasheet section 1.5) and by the difference between
the mean cell and the cells at the lock point. tt runs at 300 and 533 MHz
only, and no case runs between 400 and 533 MHz; the logic sweep covers 300
to 533 MHz in 3 MHz steps on its loop model.

### Last CI run

The whole `.ci/run` at commit cd3dea1 (2026-12-23, `git clone . /tmp/clean`,
empty HOME, nothing else running) took 1282 s of wall time on 8 cores and
6356 s (106 minutes) of CPU, user and system, within the 150 CPU minutes
that a 2-core machine needs to finish in CI's 120 minutes. It ended
SIGNOFF OPEN, with every failing item on the pending list, and all three
planted faults were caught. In /tmp there is no `../shared/lock`, so the
lock check was not applicable there; the whole run at commit aba6abc, in a
clone under /work, passed it (1282 s and 6615 s), and the locked files
have not changed since. The whole runs at commits 6ed589b (1385 s and
6952 s) and f1cf907 (1380 s and 6064 s, with eight calibration runs sharing
the cores) ended the same way, and the one at commit 4a44d36 took 922 s
and 4569 s on the machine of the previous session, with the same transient
iterations but for the model at ff.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the
machine (`signoff help`), which the project needs. It runs every bench of
`signoff/segtap.toml` at the typical, slow and fast corners and holds each
figure to the limits of the specification. Only a last line of
`SIGNOFF PASS` means signed off. Every row that is not met yet, and every
part of the specification that is not built yet, stands with its reason in
`signoff/pending`, which CI prints.

## Commands

Every command does its own set-up on a fresh machine (Python packages, the
xschem netlists, the co-simulation libraries). The first three are the fast
path while working; the last two are the long ones.

| Command | What it does | Time |
|---|---|---|
| `make` | xschem netlists, the logic's d_cosim library and the model's library | about a minute |
| `make unit` | unit tests of the measurement code | seconds after `make` |
| `make logic-test` | logic bench, sweep and reset test of the RTL | about 2 CPU minutes |
| `make loop` | the closed loop on transistors at the typical corner | about 8 CPU minutes |
| `make calibration-loop CASE=NAME` | K calibration of the closed loop on transistors from a preset without K at a corner crossing (cases `cold_300`, `cold_301`, `cold_400`, `cold_533`, `hot_300`, `hot_400`, `hot_533`, `tt_cold_300`, `tt_cold_533`, `tt_hot_300`, `tt_hot_533`); writes `doc/runs/calibration_NAME.txt` | 10 to 25 CPU minutes a case |
| `make test` | unit and logic tests, then `signoff run` on each configuration in `signoff/` (the command that `.ci/run` calls) | see the last CI run below |

One bench at one corner runs with `signoff sim signoff/segtap.toml BENCH
--corner NAME` (corners `tt_1p20V_25C`, `ss_1p14V_125C`, `ff_1p26V_m40C`).
`make band-tables` rewrites the logic benches' band table,
`tests/cases/band_tables.txt`, and `make tuning-plot` redraws
`doc/plots/tuning_curves.png`, both from the line bench's runs at the three
corners (run `signoff sim signoff/segtap.toml line --corner NAME` for each
first). `make plots` draws the lock transient from a `make loop` run.

The tools come with the machine: ngspice 45, xschem, Verilator, Icarus
Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. `make cosim`
builds the d_cosim library with `ngspice vlnggen` from a copy of the
installed Verilator shim with a 64-bit bit mask (the installed one loses
output bits above 31).

## Layout of the repository

| Path | Content |
|---|---|
| `xschem/` | leaf cells, schematic and symbol each |
| `spice/` | the levels above the leaves: delay line, code register, analog top |
| `rtl/` | the logic `segtap_logic` and its d_cosim wrapper |
| `benches/` | command benches run by `signoff`, their measurement code, and `char/` with the cell characterisation decks |
| `tests/` | unit tests of the measurement code, logic benches, test inputs in `tests/cases/` |
| `doc/` | datasheet sections of the cells, design review, design failures |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
