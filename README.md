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
clk_in ─ receiver ─┬─ gate(on) ─ replica mux+fine (code 0) ──┬──────── PD ref
                   │                                         └─ buffer ─ clk_out
                   ├─ gate(master_on) ─ master line(16) ─ mux ─ fine ─── PD fb
                   ├─ gate(on) ─ slave line(16) ─ mux ─ fine ─┬─ strobe buffer ─ dqs_out (100 fF)
                   │                                          └─ dummy buffer ─ register clocks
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
| `bias.settle_ns` | 173.5, 323.5, 92.5 | 400 ns | tt, ss, ff | `bias`, 2026-12-21 (doc/cells/bias.rst) | schematic |
| `bias.band_step_ns` | 38.4, 49.4, 30.7 (wait 7, 8, 6 cycles) | 52.5 ns (own row, finding F5) | tt, ss, ff | `bias`, 2026-12-21 (doc/cells/bias.rst) | schematic |
| `drift.drift_pct` | 1.72, 0.63, 2.05 (fallback 4.77, 0.91, 4.49) | 5% | tt, ss, ff | `drift`, 2026-12-21 (doc/cells/bias.rst) | schematic |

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

Both commands do all the set-up on a fresh machine (Python packages, the
xschem netlists and the co-simulation library) before they run.

| Command | What it does |
|---|---|
| `make loop` | runs the closed loop on transistors at the typical corner |
| `make test` | runs the unit and logic tests and `signoff run` on each configuration in `signoff/` (the command that `.ci/run` calls) |

The tools come with the machine: ngspice 45, xschem, Verilator, Icarus
Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. `make cosim`
builds the d_cosim library with `ngspice vlnggen` from a copy of the
installed Verilator shim with a 64-bit bit mask (the installed one loses
output bits above 31). `make band-tables` rewrites the logic benches' band
table, `tests/cases/band_tables.txt`, from the line bench's runs at the
three corners (`signoff sim signoff/segtap.toml line --corner NAME` for
each); until the line bench prints the band figures the table is a hand
table.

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
