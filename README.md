# BURL: a power-gated nanoamp voltage reference on IHP SG13G2

BURL is a voltage reference macro for the always-on domain of a coin-cell
sensor SoC, on IHP SG13G2 (the open kit ihp-sg13g2). It gives a VREF near
1.0 V from a 2.0 to 3.6 V supply over 0 to 70 C for under 400 nA on and
10 nA off, and raises READY 64 cycles of the 32.768 kHz sleep clock after
enable, once VREF has settled. A second output, VREFB, buffers VREF and
scales it by a gain trimmed in 64 codes to 1.200 V, and raises READYB 64
cycles after it is enabled or its code changes. Its bias generator is a subthreshold PTAT
cell: two NMOS in a 1:8 ratio put UT ln 8 across a deep-triode NMOS gated by
VREF, and a five-transistor OTA clamps the two branches. Four PMOS mirrors
feed a 12:12:12:1:1:1:1 stack of subthreshold NMOS whose gate-source
differences add a PTAT sum to a CTAT gate-source voltage.

The analog macro is hand-written SPICE on sg13_hv devices, the kit's rhigh
and cap_cmim (spice/, one block a file, the reason for every size beside the
device). The reference core (bias generator, OTA, mirrors and stack) is
drawn by a klayout.db script (layout/burl_core.py) from the kit's own PCells,
and every macro bench simulates its extracted netlist inside the otherwise
schematic macro. The only logic is a SystemVerilog wake sequencer on the
1.2 V rail (rtl/burl_seq.sv), which runs inside ngspice through d_cosim
(Icarus) in the wake bench.

A real-number SystemVerilog model (model/burl_model.sv) gives VREF and the
supply current against enable, bypass, supply and temperature, with
parameters that the model bench fits to the transistors at each corner. The
sequencer has its own self-checking testbench and reset test in Icarus
(tb/), and goes through the stock OpenROAD flow on sg13g2_stdcell (flow/).
The datasheet is doc/datasheet.md; signoff/pending lists all that is open.

## Block diagram

```
 VDDL domain (1.2 V)            |  VDD domain (2.0-3.6 V, sg13_hv only)
                                |
 CLK, RST_N, EN --> burl_seq ---+--> burl_ls (en)  --> ENH, ENHB, ENLB ---------+
    (SystemVerilog)   |  en_core|                                               |
                      |  byp ---+--> burl_ls (byp) --> BYPH, BYPHB --+          |
                      v         |                                    |          |
                    READY       |  +----------- burl_core (drawn) ------------+ |
                                |  | burl_bias: MN5 (1x) MN6 (8x) MN7 (triode)| |
                                |  |   MP10/MP11 mirror, burl_ota (5T clamp)  |<+
                                |  |   VB (mirror gate), VP (clamp input)     | |
                                |  | burl_stack: MP16-19 legs, MN12-MN18      | |
                                |  |   12:12:12:1:1:1:1 -> VREF_RAW ----------+-+--+
                                |  +------------------------------------------+ |  |
                                |  burl_start: senses VREF_RAW, the clamp's     |  |
                                |    balance and the mirror current; pulls VB   |  |
                                |    down and VN up (SUA high)                  |  |
                                |  burl_filt: VREF_RAW -[rhigh]- VREF, cap_cmim to VSS;
                                |    bypass across Rf while BYPH or SUA; VREF to VSS when off --> VREF
 EN_BUF, TRIM[5:0] --> burl_seq +--> burl_ls x 7 --> EBH, EBHB, EBLB, T0H..T5H
    en_buf_core, trim_q |       |  burl_buf: VREF -[50 MOhm, 2 pF]- OTA, output PMOS --> VREFB
                      v         |              ^ FB                         |
                    READYB      |  burl_trim: 370 rhigh units VREFB..VSS, tap of code T[5:0]
```

| block | file | what |
|---|---|---|
| burl | spice/burl.spice | the macro: VDD VDDL VSS EN_CORE BYP EN_BUF T0 T1 T2 T3 T4 T5 VREF VREFB |
| burl_core | spice/burl_core.spice, layout/burl_core.py | bias generator and stack, drawn |
| burl_bias, burl_ota | spice/burl_bias.spice, spice/burl_ota.spice | PTAT bias with the 5T clamp, Miller compensation |
| burl_stack | spice/burl_stack.spice | four PMOS legs, seven subthreshold NMOS |
| burl_start | spice/burl_start.spice | start-up from any state: VREF_RAW, clamp balance and mirror-current sense |
| burl_filt | spice/burl_filt.spice | rhigh and cap_cmim low-pass, two bypass gates, off clamp |
| burl_ls | spice/burl_ls.spice | cross-coupled level shifter: comes up off from VDD alone, keeps its state if VDDL falls |
| burl_buf | spice/burl_buf.spice | VREFB buffer: input low-pass, split-length OTA, output PMOS, indirect compensation |
| burl_trim | spice/burl_trim.spice, scripts/gen_trim.py | 370-unit rhigh divider, 64 taps selected by a six-level NMOS tree (generated) |
| burl_seq | rtl/burl_seq.sv | wake sequencer: byp falls at edge 48, ready rises at edge 64; en_buf and trim registered, readyb 64 edges after en_buf_core or a code change |
| burl_model | model/burl_model.sv | real-number model of the macro, one parameter file a corner |

How each block works and why it is sized as it is stands in
doc/design-notes.md, with every design failure met and its fix. The design
review's findings and the test that covers each are in
doc/design_review.rst.

## Results

The benches whose rows judge a settled macro (iq, mc, tc, bufload, psrr,
noise, stab, stab_buf, loopstep, ioff, the trim search and the model's
settled terms) start from an operating point found with nodesets on every
net, and accept it only without ngspice's transient fallback, with the
start-up released and every level shifter at its rails (design notes,
entry 43). The trim search reads VREFB at code 31 and computes the code as
the datasheet's procedure does; the 64-code staircase under mismatch runs
on the divider alone, and one macro staircase a corner shows the same
steps (entry 44). The model's settled terms come from DC sweeps, and one
short wake gives its dynamics (entry 45). The start-up benches (wake,
ramp_fast, ramp_slow, ramp_mc, anystate, ramp_novddl) still power up from
zero and wait about 4 ms for the release's slow tail; they are the next
change (signoff/pending).

The figures below come from run C6, `env time -v bash .ci/run` on a clean
clone of commit 6d236b3 with an empty HOME, alone on 8 cores; its circuits
and benches are the same as in this tree. For every row that CI judges it gave
the same figures as the earlier runs on the same circuit that the datasheet
names (C3 and C5). The full characteristics, with min, typ and max, are in
doc/datasheet.md.

Run C6 took 310 core-minutes of CPU time (18405 s user, 209 s system) and
45 minutes of wall time, against 409 and 57 for commit 33e4000. It ended
SIGNOFF OPEN for signoff/burl.toml (61 of 64 rows met, the three misses on
the pending list, all four planted faults caught) and SIGNOFF PASS for
signoff/burl_core.toml, so CI was green. The start-up benches (anystate,
ramp_mc, wake, ramp_slow, ramp_fast, ramp_novddl) took 262 core-minutes of
run time, which is why the whole run stays over the 150 core-minutes that
a 2-core machine allows (signoff/pending); the settled benches, mc and the
trim rows took about 24. The design notes (entry 46) list the core-minutes
of every bench beside the plan's budget.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| iq_on | at most 400 nA | 139.9 | - | - |
| vref_sigma | at most 2 % | 1.24 | - | - |
| tc | at most 200 ppm/C | 160.9 | 147.6 | 177.0 |
| psrr | at least 25 dB | 30.36 | 32.17 | 28.07 |
| noise | at most 200 uVrms | 72.5 | 68.5 | 78.8 |
| ready_settle | at most 0.5 % | 0.019 | 0.187 | 0.016 |
| ioff (70 C), after a power-down from the buffer on | at most 10 nA | 0.054 | 0.012 | 0.40 |
| function | 0.85 to 1.15 V | 0.9625 | 1.0003 | 0.9225 |
| stability | at least 45 deg | 60.7 | 64.6 | 56.2 |
| clamp_loop_ringing (extracted, buffer on) | at most 23 % | 11.4 | 8.1 | 15.3 |
| startup_fast | at most 2 ms | 1.07 | 1.81 | 0.71 |
| startup_mismatch | at most 2 ms | 1.46 | 1.96 | 1.04 |
| startup_any_state, the bench's 31 held states | at most 2 ms | 1.07 | 1.81 | 0.76 |
| model (err_mv) | at most 2 mV | 0.0018 | 0.0031 | 0.0126 |
| ready_edge | 63.9 to 64.1 cycles | 64 | 64 | 64 |
| logic_bench, logic_reset | 0 | 0, 0 | - | - |
| slack_setup, slack_hold (flow) | at least 0 ns | 29516, 0.183 | - | - |
| routed (flow) | 0 violations | 0 | - | - |
| gate_oxide (out of reach) | at most 1 (x VDD) | 1.018 | 1.025 | 1.018 |
| enlb_swing (out of reach) | at most 1.32 V | 1.212 | 1.089 | 1.334 |

The buffered output VREFB, with its own limits and aims:

| row | limit (aim) | tt | slow | fast |
|---|---|---|---|---|
| vrefb_tc, at the code picked for 1.200 V | at most 200 ppm/C (VREF's + 10) | 165.6 | 152.3 | 184.2 |
| vrefb_load, 0 to 100 nA, DC | at most 0.1 % (0.05) | 0.010 | 0.011 | 0.016 |
| vrefb_kick, 1 pF joined, 10 pF load | at most 50 us (30) | 55.9 | 74.0 | 41.5 |
| buffer_stability, 2 and 20 pF | at least 45 deg (60) | 62.8 | 61.7 | 64.9 |
| vrefb_psrr, 2, 10 and 20 pF | at least 25 dB (30) | 27.5 | 28.4 | 27.1 |
| vrefb_noise | at most 200 uVrms (150) | 157.7 | 150.0 | 170.1 |
| iq_buffer, macro with the buffer on | at most 400 nA (280 at tt) | 270.2 | 219.2 | 367.1 |
| iq_after_buffer_off, 0.1 ms after EN_BUF alone falls | at most 200 nA | 141.3 | - | - |
| vrefb_ready_settle | at most 0.5 % (0.1) | 0.031 | 0.309 | 0.025 |
| vref_enbuf_step | at most 0.05 % (0.02) | 0.015 | 0.020 | 0.017 |
| readyb_edge | 63.9 to 64.1 cycles | 64 | 64 | 64 |
| model_vrefb (errb_mv) | at most 2 mV | 0.21 | 0.16 | 0.69 |
| trim_monotonic_block, trim_step_block (%) | 0, at most 0.6 % | 0, 0.379 | 0, 0.379 | 0, 0.379 |
| trim_monotonic_macro, trim_step_macro (%) | 0, at most 0.6 % | 0, 0.379 | 0, 0.379 | 0, 0.379 |
| novddl_buffer_off, novddl_code_zero, novddl_vrefb_low (V) | 0.2, 0.2, 0.05 | 0.018, 0.016, 0.011 | 0.018, 0.017, 0.006 | 0.016, 0.015, 0.013 |

The rows under mismatch, ten fixed-seed samples a corner (thirty at tt for
vref_sigma), worst sample:

| row | limit (aim) | tt | slow | fast |
|---|---|---|---|---|
| vref_mismatch_typical, vref_mismatch_corners | 0.85 to 1.15 V | 0.9418 to 0.9839 | 0.9938 to 1.0096 | 0.9158 to 0.9315 |
| startup_mismatch, 2.0 and 3.6 V | at most 2 ms | 1.46 | 1.96 | 1.04 |
| vrefb_trim_error | at most 0.5 % (0.2) | 0.167 | 0.162 | 0.174 |
| vrefb_trim_step (divider alone) | at most 0.6 % (0.4) | 0.397 | 0.396 | 0.396 |
| vrefb_trim_monotonic | 0 | 0 | 0 | 0 |
| vref_code_step | at most 0.05 % (0.02) | 0.0005 | 0.0006 | 0.0003 |
| iq_buffer at code 31, from VDD (bench trim, printed) | at most 400 nA (280 at tt) | 275.1 | 224.0 | 371.9 |

With the buffer on at fast, mismatch can take the current of the macro and
the drivers of its logic pins on VDDL over 400 nA (datasheet, under the
VREFB table). ready_settle is run at the nominal corners only; under
mismatch at slow VREF can still be more than 0.5 % from its settled value
when READY rises.

The flow's slack is the worst over its slow and fast corners with
a 5 % derate. vrefb_trim_step under mismatch is the divider's own step
(bench blk_trim, DC).

Missed now, and pending with their reasons and three recorded attempts
each: gate_oxide and enlb_swing (out_of_reach, doc/attempts/), and
vrefb_kick (design notes, entry 37). The tc_typ stretch row is missed too;
it is printed and gates nothing. VREF sits at 0.96 V at typical rather than
1.0 V: on this kit the stack's flat-TC level is near 0.89 V, and the base
device MN18 is sized to lift it (entry 5). VREFB gives 1.200 V at the
searched code.

The drawn core alone (signoff run signoff/burl_core.toml): zero DRC errors,
LVS matched, burl_core.area_um2 = 37495 (275.2 x 136.2 um), a live extracted
core at every corner, and zero violations of LU.b and of the wide-line
spacing rules. burl_buf and burl_trim are not drawn yet and run as
schematics.

## The drawn core

![burl_core as drawn](doc/burl_core.png)

layout/burl_core.py places the kit's PCells one at a time and draws their
wiring. The three 12:1 pairs of the stack are each one row of 6 + 1 + 6 units
with the single unit in the middle and dummies at both ends. MN5 sits at the
centre of MN6's eight units, the six PMOS units of the mirror and legs are
interdigitated in one row with dummies, and the OTA's input pair is drawn
1-2-2-1. A substrate tie strip runs under every NMOS row. The core is
275.2 x 136.2 um. signoff/burl_core.toml checks it alone: zero DRC errors in
the kit's deck, an LVS match, a live extracted core at each corner (row
core_alive), and the kit's LU.b and wide-line spacing rules measured by the
project's own script (scripts/kit_rules.py, with known-answer tests in
tests/test_kit_rules.py).

![wake-up at typical](doc/wake.png)

## Commands

    make wake-plot    # the whole macro's wake-up at typical (tt), with the
                      # sequencer in d_cosim: writes build/wake/wake.png
                      # (VREF, VREFB, READY, READYB) and prints one line
                      # naming the rows of that run that missed
    make test         # the test command: unit tests of the benches' measures
                      # and of the kit-rule script, the dead-core test, then
                      # signoff run on each configuration in signoff/, then
                      # prints signoff/pending

`make` builds what the benches need from source: the sequencer compiled for
d_cosim (build/rtl/burl_seq.vvp), the stab benches' break-point copies of the
macro (build/stab/burl_open.spice and burl_tap_open.spice, from
scripts/open_loop.py) and the drawn core (build/layout/burl_core.gds, from
layout/burl_core.py with the kit's KLayout Python in $PYTHON_EXE). `make
wake-plot` installs matplotlib from PyPI into build/venv. Longer runs, whose
results are recorded in doc/design-notes.md:

    make pictures     # refresh the committed pictures in doc/ (wake-up,
                      # datasheet curves, drawn core)
    make datasheet-plots  # doc/vref_temp.png, psrr.png, noise.png,
                      # vrefb_temp.png, vrefb_code.png
    make model-params # refit the model's parameter files at every corner
    make tc-model     # the model's VREF over 0 to 70 C in 1 C steps
    make mc-long      # mismatch with 20 samples, two draws: VREF at every
                      # corner, the 10 us ramp at 2.0 and 3.6 V, the trim
                      # search and the divider's staircase; then the trim
                      # search at the crossings
    make nodesets     # regenerate the settled benches' nodesets
                      # (benches/settled*.inc) from power-ups at the three
                      # corners; needed after a change of the circuit
    make crossings    # every block bench and iq, ramp_fast and wake at the
                      # eight crossing corners of crossings/burl_crossings.toml
    make layout-plot  # doc/burl_core.png from the drawn core

## Sign-off

The project needs the machine's sign-off command `signoff` (with ngspice 45,
Icarus 13, KLayout, Magic, Netgen, Yosys, OpenROAD with its flow scripts in
$FLOW_HOME, and the ihp-sg13g2 kit under $PDK_ROOT).
`signoff run signoff/burl.toml` runs every bench at every corner of the
locked limits, the mismatch samples and the planted faults, and ends with one
verdict line; `signoff run signoff/burl_core.toml` does the same for the
drawn core alone. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
all that failed is on the pending list (signoff/pending).

## Layout of the project

- spice/: the macro's blocks, hand-written SPICE subcircuits, but for
  burl_trim.spice, which scripts/gen_trim.py types out
- layout/: the klayout.db script that draws burl_core
- rtl/: the wake sequencer; tb/: its testbench and reset test
- model/: the real-number model, its parameter files (generated by
  `make model-params`) and its testbench
- flow/: the sequencer's OpenROAD flow script and its settings
- benches/: plain ngspice decks, one a row group, and three command benches
  (bias.py finds MN5 in the core as simulated; model.py fits the model's
  parameters and checks the model; kit_rules.sh measures the drawn core);
  the settled benches start from an operating point found with the
  nodesets of benches/settled*.inc (generated by scripts/gen_nodesets.py
  from the power-ups of nodesets/op_dump.sp), which `post.py settled`
  accepts only without ngspice's transient fallback;
  the sequencer's bench is tb/run_seq.py and the flow's flow/run_flow.py;
  benches/post.py reads each run's tables and prints its
  figures, with the aliveness, window and drift checks of the design review;
  blk_*.sp are the block benches
- signoff/: the configurations, the locked limits (a copy, never edited) and
  the pending list; crossings/ holds the configuration of the crossings
- scripts/: generators (the trim divider's netlist, the open-loop copies,
  the settled benches' nodesets, the results table, the plots), the
  kit-rule script, and bench_cost.py, which sums the core-minutes of each
  bench of a signoff run
- tests/: unit tests of the measures, the model's fit, the sequencer bench's
  and the flow's report reading, and of the kit-rule script
  (tests/cases/ holds their inputs, typed out by tests/make_rule_cases.py),
  the dead-core test, and tests/faults/ with the planted bugs
- doc/: design notes, the design review table and the pictures
