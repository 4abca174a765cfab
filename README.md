# BURL: a power-gated nanoamp voltage reference on IHP SG13G2

BURL is a voltage reference macro for the always-on domain of a coin-cell
sensor SoC, on IHP SG13G2 (the open kit ihp-sg13g2). It gives a VREF near
1.0 V from a 2.0 to 3.6 V supply over 0 to 70 C for under 400 nA on and
10 nA off, and raises READY 64 cycles of the 32.768 kHz sleep clock after
enable, once VREF has settled. Its bias generator is a subthreshold PTAT
cell: two NMOS in a 1:8 ratio put UT ln 8 across a deep-triode NMOS gated by
VREF, and a five-transistor OTA clamps the two branches; four PMOS mirrors
feed a 12:12:12:1:1:1:1 stack of subthreshold NMOS whose gate-source
differences add a PTAT sum to a CTAT gate-source voltage.

The analog macro is hand-written SPICE on sg13_hv devices, the kit's rhigh
and cap_cmim (spice/, one block a file, the reason for every size beside the
device). The only logic is a SystemVerilog wake sequencer on the 1.2 V rail
(rtl/burl_seq.sv), which runs inside ngspice through d_cosim (Icarus) in the
wake bench.

This is a first cut: every block is on transistors and the whole macro does
its job at typical, slow and fast corners on the schematic. Nothing is drawn
yet; the model, the sequencer's own bench and flow, and the datasheet are
not built (signoff/pending lists all that is open).

## Block diagram

```
 VDDL domain (1.2 V)            |  VDD domain (2.0-3.6 V, sg13_hv only)
                                |
 CLK, RST_N, EN --> burl_seq ---+--> burl_ls (en)  --> ENH, ENHB, ENLB ---------+
    (SystemVerilog)   |  en_core|                                               |
                      |  byp ---+--> burl_ls (byp) --> BYPH, BYPHB --+          |
                      v         |                                    |          |
                    READY       |  +-------------- burl_core -----------------+ |
                                |  | burl_bias: MN5 (1x) MN6 (8x) MN7 (triode)| |
                                |  |   MP10/MP11 mirror, burl_ota (5T clamp)  |<+
                                |  |        | VB (mirror gate)    ^ VREF_RAW  | |
                                |  | burl_stack: MP16-19 legs, MN12-MN18      | |
                                |  |   12:12:12:1:1:1:1 -> VREF_RAW ----------+-+--+
                                |  +------------------------------------------+ |  |
                                |  burl_start: senses VREF_RAW; pulls VB down,  |  |
                                |    VN up while VREF_RAW is low (SUA high)     |  |
                                |  burl_filt: VREF_RAW -[rhigh 10 M]- VREF, 9 pF cap_cmim;
                                |    bypass across Rf while BYPH or SUA; VREF to VSS when off --> VREF
```

| block | file | what |
|---|---|---|
| burl | spice/burl.spice | the macro: VDD VDDL VSS EN_CORE BYP VREF |
| burl_core | spice/burl_core.spice | bias generator and stack |
| burl_bias, burl_ota | spice/burl_bias.spice, spice/burl_ota.spice | PTAT bias with the 5T clamp, Miller compensation |
| burl_stack | spice/burl_stack.spice | four PMOS legs, seven subthreshold NMOS |
| burl_start | spice/burl_start.spice | dual-output start-up |
| burl_filt | spice/burl_filt.spice | rhigh and cap_cmim low-pass, two bypass gates, off clamp |
| burl_ls | spice/burl_ls.spice | cross-coupled level shifter, off from VDD alone |
| burl_seq | rtl/burl_seq.sv | wake sequencer: byp falls at edge 48, ready rises at edge 64 |

## Results

Every row of signoff/burl.toml (the locked limits and the project's own
rows), its limit, and its figure at each corner: tt (3.3 V, 27 C), slow (ss,
2.0 V, 0 C, res/cap wcs) and fast (ff, 3.6 V, 70 C, res/cap bcs). All figures
come from the schematic (no layout exists yet), from the run named in the
last column: run 1 is `make test` (signoff run signoff/burl.toml, verdict
SIGNOFF OPEN) at commit f463ab1, on 2026-12-25. The table is typed out by
scripts/results_table.py from that run's spec/values.csv.

| row | limit | tt | slow | fast | from |
|---|---|---|---|---|---|
| iq_on | at most 400 nA | 137.9 | - | - | schematic, run 1 |
| tc | at most 200 ppm/C | 160.6 | 147.6 | 175.5 | schematic, run 1 |
| vref_sigma | at most 0.02 | 0.00988 | - | - | schematic, run 1 |
| psrr | at least 25 dB | 28.6 | 30.02 | 26.68 | schematic, run 1 |
| noise | at most 200 uVrms | 80.35 | 75.82 | 87.65 | schematic, run 1 |
| ready_settle | at most 0.5 % | 0.003498 | 0.003203 | 0.001538 | schematic, run 1 |
| ioff | at most 10 nA | 0.02683 | 0.003542 | 0.2792 | schematic, run 1 |
| tc_typ | at most 100 ppm/C (stretch) | 160.6 | - | - | schematic, run 1 |
| iq_on_typ | at most 200 nA (stretch) | 137.9 | - | - | schematic, run 1 |
| function_tt | at least 0.95, at most 1.05 V | 0.9625 | - | - | schematic, run 1 |
| function | at least 0.85, at most 1.15 V | 0.9625 | 1 | 0.9224 | schematic, run 1 |
| stability | at least 45 deg | 62.51 | 66.28 | 58.11 | schematic, run 1 |
| startup_fast | at most 2 ms | 0.4491 | 1.26 | 0.3617 | schematic, run 1 |
| startup_slow | at most 2 ms | 0 | 0 | 0 | schematic, run 1 |
| model | at most 2 mV | not measured | not measured | not measured | not built, run 1 |
| logic_bench | at most 0 | not measured | - | - | not built, run 1 |
| logic_reset | at most 0 | not measured | - | - | not built, run 1 |
| slack_setup | at least 0 ns | not measured | - | - | not built, run 1 |
| slack_hold | at least 0 ns | not measured | - | - | not built, run 1 |
| routed | at most 0 | not measured | - | - | not built, run 1 |
| bias_current | at least 12, at most 45 nA | 22.18 | 18.98 | 26.33 | schematic, run 1 |
| bias_vds7 | at least 44, at most 66 mV | 56.17 | 51.15 | 64.12 | schematic, run 1 |
| ready_edge | at least 63.9, at most 64.1 cycles | 64 | 64 | 64 | schematic, run 1 |
| gate_oxide | at most 1 | 1.037 | 1.052 | 1.036 | schematic, run 1 |
| enlb_swing | at most 1.32 V | 1.238 | 1.11 | 1.365 | schematic, run 1 |
| startup_once_fast | at most 1 | 1 | 1 | 1 | schematic, run 1 |
| startup_once_slow | at most 1 | 1 | 1 | 1 | schematic, run 1 |
| novddl_current | at most 10 nA | 0.3937 | 0.3634 | 0.6452 | schematic, run 1 |
| novddl_current_late | at most 10 nA | 0.3937 | 0.3634 | 0.6452 | schematic, run 1 |
| novddl_enh | at most 0.2 V | 0.02634 | 0.02642 | 0.02295 | schematic, run 1 |
| novddl_enh_late | at most 0.2 V | 0.02634 | 0.02642 | 0.02295 | schematic, run 1 |
| novddl_then_alive | at least 0.85, at most 1.15 V | 0.9625 | 1 | 0.9224 | schematic, run 1 |
| rhigh_4ktr | at least 0.9, at most 1.1 | 1 | 1 | 1 | schematic, run 1 |
| startup_released_current | at most 5 nA | 2.797 | - | - | schematic, run 1 |
| ls_novddl | at most 0.2 V | 0.01589 | 0.01614 | 0.01419 | schematic, run 1 |

Rows marked 'not measured' have no bench yet (model, sequencer bench, flow);
every unmet row stands in signoff/pending with its reason. Missed now:
gate_oxide and enlb_swing (nanosecond edge overshoots in the level shifters,
the project's own rows of review R7) and the tc_typ stretch row. VREF sits at
0.96 V at typical rather than 1.0 V: on this kit the stack's flat-TC level is
near 0.89 V, and the base device MN18 is sized to lift it (docs/design-notes.md,
entry 5). tc and psrr are judged on the schematic until the core is drawn.

![wake-up at typical](docs/wake.png)

## Commands

    make wake-plot    # the whole macro's wake-up at typical (tt), with the
                      # sequencer in d_cosim: writes docs/wake.png (VREF, READY)
    make test         # the test command: unit tests of the benches' measures,
                      # the dead-core test, then signoff run on each
                      # configuration in signoff/, then prints signoff/pending

`make` builds what the benches need from source: the sequencer compiled for
d_cosim (build/rtl/burl_seq.vvp) and the stab bench's break-point copy of
the macro (build/stab/burl_open.spice, from scripts/open_loop.py).
`make wake-plot` installs matplotlib from PyPI into build/venv.

## Sign-off

The project needs the machine's sign-off command `signoff` (with ngspice 45,
Icarus 13 and the ihp-sg13g2 kit under $PDK_ROOT). `signoff run
signoff/burl.toml` runs every bench at every corner of the locked limits,
the mismatch samples and the planted faults, and ends with one verdict line.
Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on
the pending list (signoff/pending), which is where this first cut stands.

## Layout of the project

- spice/: the macro's blocks, hand-written SPICE subcircuits
- rtl/: the wake sequencer
- benches/: plain ngspice decks, one a row group; benches/post.py reads each
  run's tables and prints its figures, with the aliveness, window and drift
  checks of the design review; blk_*.sp are the block benches
- signoff/: the configuration, the locked limits (a copy, never edited) and
  the pending list
- scripts/: generators (the open-loop copy, the results table, the plot)
- tests/: unit tests of the measures (tests/cases/ holds their inputs), the
  dead-core test, and tests/faults/ with the planted bugs
- docs/: design notes (each failure met, its cause and fix) and the project's
  design review table
