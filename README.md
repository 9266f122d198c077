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

RESULTS_TABLE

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
Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. `make cosim`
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
