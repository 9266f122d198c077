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

Every figure below is from the schematics (no layout is drawn yet), at the
corners of the locked limits: typical (tt, 1.2 V, 25 C), slow (ss, 1.14 V,
125 C) and fast (ff, 1.26 V, -40 C). A figure names the run that made it:
a bench run by `signoff sim signoff/segtap.toml BENCH` (the same command
that `signoff run` calls in CI) or a characterisation deck in
`benches/char/` run by hand. Rows that are not met, and the parts not
built yet, stand in `signoff/pending`.

| Figure | Value | Limit | Corner | Run | Kind |
|---|---|---|---|---|---|
| `loop.locked` | 1, **0 (lock at 288 ns, after the budget)**, 1 | 1 | tt, ss, ff | `loop` runs of 2026-12-21 | schematic |
| `loop.settle_ns` | 166.0, 263.8, 125.9 | (own figure) | tt, ss, ff | `loop` runs of 2026-12-21 | schematic |
| `loop.settle_error_pct` | **-46.1, -66.1 (not met)**, -13.0 | -20 to 20% | tt, ss, ff | `loop` runs of 2026-12-21 (model settle 89.5, 89.5, 109.5 ns) | model against schematic |
| `loop.quarter_error_ps` | -14.3, not measured (no lock held), -19.0 | -35 to 35 ps | tt, ss, ff | `loop` runs of 2026-12-21 | schematic |
| `loop.quarter_error_fall_ps` | -12.1, not measured, -17.8 | -35 to 35 ps (own row, finding F4) | tt, ss, ff | `loop` runs of 2026-12-21 | schematic |
| `loop.jitter_pp_ps` | 18.1 (38 edges, 1 slave change), not measured, 22.6 (54 edges, 1 change) | 45 ps | tt, ss, ff | `loop` runs of 2026-12-21 | schematic |
| `loop.k_logic` | 14.75, 13.5, 14.75 | (finding R5) | tt, ss, ff | `loop` runs of 2026-12-21 (K written with the preset) | schematic |
| `loop.k_measured` | 14.83, 13.48, 14.86 | (finding R5) | tt, ss, ff | the same runs' line probe (tau/delta) | schematic |
| `loop.cpu_s` | **1172, 1072, 1274 (not met)** | 900 s (own row, finding R7) | tt, ss, ff | `loop` runs of 2026-12-21 | schematic |
| `register.loads_per_cycle` | 1 to 1 | 1 a logic cycle | tt, ss, ff | `register`, 2026-12-20 | schematic |
| `register.mixed_loads` | 0 | 0 | tt, ss, ff | `register`, 2026-12-20 | schematic |
| `register.load_delay_ns` | 3.92 to 5.83 | (2T to 3T at 533 MHz) | tt, ss, ff | `register`, 2026-12-20 | schematic |
| `slave_carry.edges_per_period` | 1 to 1 | 1 | tt, ss, ff | `slave_carry`, 2026-12-20 (ss run by hand in signoff's environment after the fix of doc/failures.rst 6.6) | schematic |
| `slave_carry.runts` | 0 | 0 | tt, ss, ff | `slave_carry`, 2026-12-20 (ss as above) | schematic |
| `logic.failures` | 2 of 98 cases (both listed misses) | 0 | RTL | `make logic-bench`, 2026-12-21 | model (the RTL closed around the behavioural loop model) |
| `logic.unlisted_failures` | 0 | 0 (own row) | RTL | `make logic-bench`, 2026-12-21 | model (as above) |
| logic sweep | 0 misses in 23,352 runs | (own) | RTL | `make logic-sweep`, 2026-12-21 | model (as above) |
| `logic_reset.unknown_outputs` | 0 | 0 | RTL | `make logic-reset`, 2026-12-20 | model (the RTL alone, in Icarus) |
| pd offset | -0.27 to -1.56 ps | -10 to 10 ps | tt, ss, ff | `benches/char/pd_offset.sp` by hand (doc/cells/clocking.rst) | schematic |
| div4 miscounts | 0 at 300 and 533 MHz | 0 | tt, ss, ff | `benches/char/div4_count.sp` by hand (doc/cells/clocking.rst) | schematic |
| receiver duty | worst 50.21% (ss cold, 533 MHz) | 45 to 55% | tt, ss, ff | `benches/char/receiver_duty.sp` by hand (doc/cells/io.rst) | schematic |
| POR delay | 3624 ns or more | 500 ns or more | tt, ss, ff | `benches/char/por_ramp.sp` by hand (doc/cells/io.rst) | schematic |
| `bias.settle_ns` | 173.5, 323.5, 91.5 | 400 ns | tt, ss, ff | `bias`, 2026-12-21 (doc/cells/bias.rst) | schematic |
| `bias.band_step_ns` | 36.6, 47.7, 29.3 (wait 6, 8, 5 cycles) | 52.5 ns (own row, finding F5) | tt, ss, ff | `bias`, 2026-12-21 (doc/cells/bias.rst) | schematic |
| `drift.drift_pct` | 1.80, 2.28, 1.92 (fallback 5.07, 1.07, 3.71) | 5% | tt, ss, ff | `drift`, 2026-12-21 (doc/cells/bias.rst) | schematic |
| `model.lock_time_us` | 1.331, 1.001, 1.441 | 3 us | tt, ss, ff | `model`, 2026-12-21 (doc/cells/model.rst) | model |
| `model.locked_300`, `model.locked_533` | 1, 1, 1 and 1, 1, 1 | 1 (own rows, finding F1) | tt, ss, ff | `model`, 2026-12-21 | model |
| `model.flag_250`, `model.flag_650` | **0, 0, 0** and **0**, 1, **0** (not met, see pending) | 1 (own rows) | tt, ss, ff | `model`, 2026-12-21 | model |
| `model.range_low_mhz` to `range_high_mhz` | 213 to 800, 173 to 590, 244 to 1031 MHz | (printed) | tt, ss, ff | `model`, 2026-12-21 | model |
| `model.step_losses`, `step_longest_run` | 0, 0, 0 and 9, 8, 9 | 0 and 28 (own rows, finding R3) | tt, ss, ff | `model`, 2026-12-21 | model |
| `model.sleep_k4_steps`, `sleep_k15_steps` | 1, 1, 1 and 1, 1, 1 (k = 15 over one interval) | 1 step (own rows, finding R4) | tt, ss, ff | `model`, 2026-12-21 | model |
| `model.mode_relock_us` | 1.33, 1.11, 1.44 | 3 us (own row) | tt, ss, ff | `model`, 2026-12-21 | model |
| `model.jump2_ok`, `jump3_ok` | 1 (locked again at D = T), 1 (range flag) | 1 (own rows, finding F9) | tt | `model`, 2026-12-21 | model |
| `model.cpu_s` | 129.0, 133.2, 112.3 | 240 s (own row) | tt, ss, ff | `model`, 2026-12-21 | model |
| `ripple.added_jitter_pp_ps` | 17.5, **28.8 (not met)**, 11.1 | 25 ps | tt, ss, ff | `ripple`, 2026-12-21 (doc/cells/top.rst) | schematic |
| `ripple.clk_in_pp_ps` | 70.5, 114.5, 43.0 | (printed, finding F3) | tt, ss, ff | `ripple`, 2026-12-21 | schematic |
| `ripple.cpu_s` | 107, **200, 143 (not met)** | 120 s (own row) | tt, ss, ff | `ripple`, 2026-12-21 | schematic |
| `power.running_mw` | 1.832 (ss 1.791, ff 2.052 printed) | 2.4 mW | tt | `power`, 2026-12-21 (doc/cells/top.rst) | schematic |
| `power.asleep_mw` | 1.348 | 1.6 mW (stretch) | tt | `power`, 2026-12-21 | schematic |
| `power.fallback_mw` | 1.869 (estimate, doc/cells/top.rst) | (printed) | tt | `power`, 2026-12-21 | schematic |
| `power.cpu_s` | 109, 91, 120 | 120 s (own row) | tt, ss, ff | `power`, 2026-12-21 | schematic |

The `loop` runs of 2026-12-21 are `signoff sim` runs of `benches/loop.py` on
main after path 34ca4b7, with the lowest preset lock fine at 2 (now 6, not
yet run). The bench starts at the preset band with the codes of the lock
point plus 100 ps and the K of its line probe, and stops two logic cycles
after lock (doc/failures.rst, section 12). `doc/plots/lock_transient.png`,
made by `doc/plots/lock_transient.py` (`make plots`), shows the typical
run from the preset to lock. The first-cut figures of 2026-12-20 came from
runs from reset and are superseded.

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
| `make loop` | the closed loop on transistors at the typical corner | about 15 to 20 CPU minutes |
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
