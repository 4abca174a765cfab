# BURL datasheet

BURL is a power-gated nanoamp voltage reference macro for the always-on
domain of a coin-cell SoC, on IHP SG13G2 (the open kit ihp-sg13g2). It gives
VREF near 1.0 V from a 2.0 to 3.6 V supply over 0 to 70 C, draws about
140 nA while on and well under 1 nA while off, and raises READY 64 cycles of
the 32.768 kHz sleep clock after enable. VREF itself is not trimmed. A second
output, VREFB, buffers VREF with a gain set by a 6-bit code, so that it can be
trimmed to 1.200 V, and READYB tells when it has settled. The reference is
a subthreshold PTAT bias generator with a clamp OTA, mirrored into a
12:12:12:1:1:1:1 stack of subthreshold NMOS whose gate-source differences add
a PTAT sum to the CTAT gate-source voltage of the base device. A start-up
circuit, an rhigh and cap_cmim low-pass with bypass gates, level shifters, the
VREFB buffer with its tapped rhigh divider and a small SystemVerilog wake
sequencer complete the macro.

## Pins

The SoC sees the analog macro (spice/burl.spice) together with the wake
sequencer (rtl/burl_seq.sv).

| pin | direction | domain | function |
|---|---|---|---|
| VDD | supply | 2.0 to 3.6 V | macro supply (sg13_hv devices only) |
| VDDL | supply | 1.2 V, always on | sequencer and level-shifter inputs; may come after VDD |
| VSS | ground | | common ground and substrate |
| CLK | input | VDDL | 32.768 kHz sleep clock |
| RST_N | input | VDDL | asynchronous reset, active low; release it in step with CLK |
| EN | input | VDDL | enable, synchronous to CLK |
| READY | output | VDDL | high from edge 64 after EN is sampled high; VREF is then settled at the nominal corners (see the error when READY rises) |
| VREF | output | VDD | reference voltage, for a load of up to 2 pF (no DC load) |
| EN_BUF | input | VDDL | enables VREFB, synchronous to CLK; taken only while EN is high |
| TRIM[5:0] | input | VDDL | VREFB's gain code, synchronous to CLK; 0 is the lowest gain |
| READYB | output | VDDL | high from edge 64 after EN_BUF is taken or the code changes; VREFB is then settled |
| VREFB | output | VDD | buffered, trimmed reference, 1.200 V after trim, for 2 to 20 pF and up to 100 nA sourced |

The sequencer drives the macro's EN_CORE and BYP pins. EN_CORE and BYP rise
at edge 0, the first rising CLK edge that samples EN high. BYP falls at edge
48, which releases the filter's bypass, and READY rises at edge 64 (1.953 ms)
and stays high. EN low clears all three outputs at the next edge, and a new
EN restarts at edge 0. EN_BUF and TRIM are registered on the same clock:
the buffer runs while both EN and EN_BUF are high, READYB rises 64 edges
after the edge that took EN_BUF, and a new code clears READYB and counts 64
edges again. While EN is low the code is held, and EN_BUF low turns the
buffer off and pulls VREFB to VSS. If VDD rises while VDDL is absent, the
buffer stays off and the code is 0; if VDDL falls while the macro is on, the
level shifters keep their state (see Using the macro).

## Trim

VREFB = G x VREF, with G = 370 / (327 - code) from the divider's 370 equal
rhigh units, plus the buffer's offset (about 1 mV). VREF is not changed by
the code.

| code | G | VREFB for VREF 0.9625 V (tt) |
|---|---|---|
| 0 | 1.1315 | 1.089 V |
| 16 | 1.1897 | 1.145 V |
| 31 | 1.2500 | 1.203 V |
| 32 | 1.2542 | 1.207 V |
| 48 | 1.3262 | 1.276 V |
| 63 | 1.4015 | 1.349 V |

Each code raises G by one unit of 370 in the tap's fraction, 0.31 to 0.38 %
of VREFB. To trim a part, enable it with EN_BUF, wait for READYB, measure
VREFB, and take the code whose VREFB lies nearest 1.200 V, stepping the code
and waiting for READYB each time, or compute it from one reading as
code = 327 - 370 x VREF / 1.200 with VREF = VREFB / G at the first code and
check the neighbours. Store the code in the SoC's non-volatile memory and
apply it with EN_BUF.

## Electrical characteristics

Each row names the run that made it. Run C3 is `bash .ci/run` on a clean
clone of commit 2e8658a; run C5 is the benches that start from the settled
operating point (iq, mc, tc, psrr, noise, stab, stab_buf, bufload, ioff,
trim, blk_trim, trim_macro, model) as they stand on commit dda25b5 (`signoff
sim` on that tree, and `bash .ci/run` on a clean clone of it); runs D1
(bench trim, ten samples a corner), D2 (D1's worst sample at fast, its
operating point with VDDL's current split by pin) and D3 (benches
ramp_novddl, bias and blk_start) are `signoff sim` on the tree of commit
a7784e4. The circuit is the same in all of them, and run C6 (`bash .ci/run`
on a clean clone of commit 6d236b3) gave the same figures for every row that
CI judges and the same currents as run D1. Every macro bench simulates the
drawn burl_core, extracted with its capacitances, inside the otherwise
schematic macro, with burl_buf and burl_trim as schematics. The corners are
tt (3.3 V, 27 C), ss with worst-case resistors and capacitors (slow: 2.0 V,
0 C) and ff with best-case passives (fast: 3.6 V, 70 C), with VDDL at 1.2,
1.08 and 1.32 V. Min and max are the extremes over those three corners.
Mismatch figures use fixed-seed samples of the kit's mismatch models.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| VREF, settled | whole macro with sequencer, 2 pF load | 0.9225 | 0.9625 | 1.0003 | V | extracted core, run C3, bench wake |
| VREF spread under mismatch | one sigma over mean, 30 samples, tt, operating points | | 1.24 | | % | extracted core, run C5, bench mc |
| VREF under mismatch | 30 samples at tt, 10 at slow and fast | 0.9158 | | 1.0096 | V | extracted core, run C5, benches mc (tt) and trim (slow and fast) |
| VREF temperature coefficient | box method, 0 to 70 C | 147.6 | 160.9 | 177.0 | ppm/C | extracted core, run C5, bench tc |
| VREF line regulation | 2.0 to 3.6 V, 27 C | 0.016 | 0.016 | 0.049 | mV/V | model fitted to the extracted core, make model-params on the tree of commit dda25b5 |
| Supply rejection | worst from DC to 100 kHz | 28.07 | 30.36 | 32.17 | dB | extracted core, run C5, bench psrr |
| Supply rejection at DC | 10 mHz | 80.5 | 87.3 | 87.3 | dB | extracted core, make datasheet-plots |
| Output noise | 10 Hz to 100 kHz, filter in | 68.5 | 72.5 | 78.8 | uVrms | .noise estimate, extracted core, run C5, bench noise |
| Supply current, on | settled, buffer off | | 139.9 | | nA | extracted core, run C5, bench iq (tt only) |
| Supply current, on | 3.3 V, 27 C, at each process corner | 130.9 | 139.5 | 156.6 | nA | model fitted to the extracted core, make model-params on the tree of commit dda25b5 |
| Supply current, off | EN low after a power-down from the buffer on, 70 C | 0.012 | 0.054 | 0.396 | nA | extracted core, run C5, bench ioff |
| Supply current, VDDL absent | after a VDD ramp | 0.38 | 0.65 | 0.85 | nA | extracted core, run D3, bench ramp_novddl |
| Bias current (MN5) | settled | 18.98 | 22.18 | 26.34 | nA | extracted core, run D3, bench bias |
| Recovery from a held state | slowest of the bench's 31 held states of VB, VN, VP, VREF_RAW and VREF, to 1 % of final | 0.76 | 1.07 | 1.81 | ms | extracted core, run C3, bench anystate |
| READY edge | after edge 0 | 64 | 64 | 64 | cycles | run C3, bench wake |
| Clamp loop phase margin | worst of bypass on and off | 56.2 | 60.7 | 64.6 | deg | schematic open-loop copy, run C5, bench stab |
| Filter time constant | Rf 12.5 MOhm, Cf 11.4 pF plus the 2 pF load | 113.2 | 178.1 | 255.4 | us | model fitted to the extracted core, make model-params on the tree of commit dda25b5 |
| Start-up released current | start-up's own static draw | 3.05 | 4.75 | 21.6 | nA | schematic, run D3, bench blk_start |
| Core area | burl_core as drawn | | 37495 | | um2 | layout/burl_core.py, signoff run signoff/burl_core.toml |
| Sequencer area | standard cells, routed, with EN_BUF and TRIM | | 2413 | | um2 | OpenROAD flow, run C3, bench flow |
| Sequencer leakage, with EN_BUF and TRIM | slow corner, 1.08 V, 125 C (an upper bound) | | 128 | | nW | OpenROAD flow, run C3, bench flow |
| VREF error when READY rises | against its settled value, nominal corners only (see below) | 0.016 | 0.019 | 0.187 | % | extracted core, run C3, bench wake |
| Start-up time | VDD from 0 in 10 us, to 1 % of final | 0.71 | 1.07 | 1.81 | ms | extracted core, run C3, bench ramp_fast |
| Start-up time under mismatch | 10 samples a corner at 2.0 and 3.6 V | | | 1.96 | ms | extracted core, run C3, bench ramp_mc |
| Supply at which VREF has settled | VDD from 0 in 10 ms, VREF within 1 % from then on | 1.64 | 1.81 | 1.70 (slow) | V | extracted core, run C3, bench ramp_slow (vdd_settled_v) |

VREF's error when READY rises is given at the three nominal corners only:
the wake bench runs no mismatch samples, and under mismatch at slow VREF can
still be more than 0.5 % from its settled value when READY rises. The
recovery figure covers the bench's 31 held states; states outside them, such
as VB held at VSS with VREF_RAW and VREF at VDD, were not run.

### VREFB, the buffered output

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| VREFB after the code search | ten mismatch samples a corner, error against 1.200 V | | | 0.174 | % | extracted core, run C5, bench trim |
| Searched code | ten samples a corner | 17 | 28 to 33 (tt) | 45 | | run C5, bench trim |
| Gain range | code 0 to code 63, VREFB/VREF of the macro | 1.1321 | | 1.4034 | | run C5, bench trim_macro |
| Trim step | between adjacent codes, divider alone, largest of ten samples a corner | | | 0.397 | % | schematic, run C5, bench blk_trim |
| Trim step, macro | between adjacent codes, nominal | 0.3067 | | 0.3788 | % | run C5, bench trim_macro |
| Steps the wrong way | ten samples a corner, and the macro nominal | | 0 | | | run C5, benches blk_trim and trim_macro |
| VREF's step on a code change | ten samples a corner | | | 0.0006 | % | run C5, bench trim |
| VREFB temperature coefficient | box, 0 to 70 C, at the code for 1.200 V | 152.3 | 165.6 | 184.2 | ppm/C | extracted core, run C5, bench tc |
| Load regulation | 0 to 100 nA sourced, DC | 0.010 | 0.010 | 0.016 | % | run C5, bench bufload |
| Kick recovery | 1 pF discharged joined, 10 pF load, back within 0.1 % | 41.5 | 55.9 | 74.0 | us | run C5, bench bufload (limit 50 us, missed) |
| Loop phase margin | 2 and 20 pF, worse of the two | 61.7 | 62.8 | 64.9 | deg | run C5, bench stab_buf |
| Supply rejection at VREFB | DC to 100 kHz, worst of 2, 10, 20 pF | 27.1 | 27.5 | 28.4 | dB | run C5, bench psrr |
| Noise at VREFB | 10 Hz to 100 kHz, 10 pF | 150.0 | 157.7 | 170.1 | uVrms | .noise estimate, run C5, bench noise |
| Macro supply current, buffer on | code 31, settled | 219.2 | 270.2 | 367.1 | nA | run C5, bench bufload |
| Macro supply current, EN_BUF alone low | 0.1 ms after EN_BUF falls, EN high | | 141.3 | | nA | run C5, bench ioff (tt only) |
| Macro supply current, buffer on, mismatch | code 31, settled, ten samples a corner, from VDD (see below) | 203.8 | | 371.9 | nA | run D1, bench trim |
| VREFB error when READYB rises | EN_BUF with EN, and EN_BUF raised after READY | 0.025 | 0.031 | 0.309 | % | run C3, bench wake |
| VREF's step when EN_BUF moves | EN_BUF falls and rises while enabled | 0.015 | 0.015 | 0.020 | % | run C3, bench wake |
| READYB edge | after the edge that takes EN_BUF | 64 | 64 | 64 | cycles | run C3, bench wake |
| Model against transistors | VREFB at 2.7 V, 45 C, code 37, held out of the fit | 0.16 | 0.21 | 0.69 | mV | run C5, bench model |



The macro's supply currents in both tables are those of its VDD pin. In the
worst mismatch sample at fast (371.9 nA from VDD at code 31, run D1), the
macro's VDDL pin draws 0.03 nA, and the bench's nine kit buffers that drive
EN_CORE, EN_BUF, BYP and the code pins draw 29.4 nA from VDDL at ff,
1.32 V, 70 C (run D2), so VDD and VDDL together reach 401.3 nA. With the
buffer on at fast, mismatch can thus take the current of the macro and its
pin drivers over 400 nA.

The supply rejection's worst point sits near the clamp loop's crossover at 3
to 5 kHz, where the filter has only begun to act. The sequencer's leakage is
drawn from VDDL, not VDD, and comes from the flow's slow Liberty corner at
125 C, so it overstates the leakage over 0 to 70 C.

## Curves

![VREF against temperature](vref_temp.png)

VREF against temperature at the three corners, from `make datasheet-plots`
(bench tc at 10 C steps on the extracted core). The real-number model gives
the same curve at 1 C steps: its box-method coefficient is 160.3, 147.7 and
175.7 ppm/C at tt, slow and fast (bench model).

![Supply rejection against frequency](psrr.png)

![Output noise density](noise.png)

Supply rejection and output noise density at VREF, from `make
datasheet-plots` (benches psrr and noise on the extracted core). The noise is
a .noise estimate around the operating point. The devices are silent in
ngspice's transient, so no transient noise figure is given.

![Wake-up at typical](wake.png)

The wake-up at typical with the sequencer running in the simulation
(`make wake-plot` on the tree of commit 61d23ed, then `make pictures`, bench
wake on the extracted core). VREF follows VREF_RAW through the bypass until
BYP falls at edge 48 and is settled when READY rises at edge 64. VREFB, at
code 32 and with EN_BUF taken with EN, overshoots after the start-up's
release and has settled when READYB rises at edge 64. EN_BUF then falls at
3.0 ms and rises at 3.5 ms, and READYB rises again 64 edges later.

![VREFB against the code](vrefb_code.png)

VREFB against the code, one mismatch sample a corner, from `make
datasheet-plots` (bench trim on the extracted core, on the tree of commit
61d23ed, whose staircase started at 2.2 ms; at slow VREF then still moved by
up to 0.13 %, well under one step).

![VREFB against temperature](vrefb_temp.png)

VREFB against temperature at the code that the tc bench picks for 1.200 V
from its own 30 C run, from `make datasheet-plots` (bench tc).

![The drawn core](burl_core.png)

burl_core as drawn by layout/burl_core.py, 275.2 x 136.2 um.

## Using the macro

Gate every consumer of VREFB with READYB. Trim each part once (see Trim),
store its code, and apply the code with EN_BUF. A code change or EN_BUF
raised while enabled clears READYB for 64 cycles; VREF is not disturbed by
more than 0.02 %. VREFB sources up to 100 nA into loads of 2 to 20 pF.

Gate every consumer of VREF with READY. Before READY, VREF may still be
moving by more than 1 %, and while EN is low VREF is held at VSS. VREF has no
drive for a DC load: it comes through the 12.5 MOhm filter resistor, so any
load must be a capacitance or a high-impedance input.

VDDL may come up after VDD. If VDD rises while VDDL is absent, every level
shifter holds its output low, so the core and the buffer stay off and the
macro draws under 1 nA from VDD; once VDDL rises, the sequencer can enable
the macro as usual. The shifters keep their state if VDDL falls while the
macro is on, so the macro stays on, with its buffer and code, until VDD
falls: take EN low, and let a CLK edge clear EN_CORE, before VDDL goes.

The start-up senses VREF_RAW, the clamp loop's balance and the mirror
current, so the enabled core recovers from each of the anystate bench's 31
held states, a collapse included, within 1.81 ms at the worst corner (slow,
run C3); other states were not run.

## Deviations from the architecture

- The base device MN18 is 32 fingers of 0.3 um at L 32 um, not a unit. On
  this kit the stack's flat-TC level with a unit base device is near 0.89 V,
  and the larger device's higher threshold lifts VREF to about 0.96 V at
  typical.
- Rf is 12.5 MOhm and Cf 11.4 pF, a filter corner near 1 kHz. A larger
  filter slows the core's settling while a bypass hangs Cf on VREF_RAW and
  missed the start-up and drift rows at slow.
- The start-up has a second detector, a mirror-current sense, so that the
  zero-current state cannot hold while enabled.
- The buffer's input low-pass is 50 MOhm and 2 pF, not about 10 MOhm and
  10 pF: the charge that its cap takes from VREF during the wake slows VREF
  at slow (doc/design-notes.md, entry 38). The buffer takes its bias from
  the core's VN, a port that the plan's list did not give it, and its
  compensation is split-length with its own cascode sinks (entry 37).
- The divider has 370 units and its gain runs from 1.1315 to 1.4015.

## What is not met

| row | limit | worst figure | status |
|---|---|---|---|
| gate_oxide (worst gate voltage over VDD) | at most 1.0 | 1.025 (slow), run C6 | nanosecond overshoots on the level shifters' edges; every DC level stays within the rails |
| enlb_swing (highest ENLB) | at most 1.32 V | 1.334 V (fast), run C6 | a nanosecond overshoot of the en shifter's input inverter |
| vrefb_kick (VREFB back within 0.1 % after a 1 pF kick, 10 pF load) | at most 50 us | 74.0 us (slow), run C6 | three recorded attempts; needs more cascode current or a class-AB output |
| tc_typ (stretch) | at most 100 ppm/C | 160.9 ppm/C (tt), run C6 | printed, gates nothing |

The list of open rows with their reasons is signoff/pending. The design
failures met on the way, with their causes and fixes, are in
doc/design-notes.md.

## Longer runs

`make tc-model` runs the real-number model over 0 to 70 C in 1 C steps at
2.0, 3.3 and 3.6 V with each corner's parameter file (refitted by `make
model-params` on the tree of commit 61d23ed). Its box-method coefficients
are 160.1 to 162.0 ppm/C at tt, 147.4 to 149.6 at slow and 175.4 to
176.7 at fast, and VREF spans 0.9567 to 0.9677 V at tt. The model agrees
with the transistors within 0.013 mV for VREF and 0.69 mV for VREFB at a
point and code outside its fit (bench model, run C5).

`make mc-long` runs 20 mismatch samples of VREF, of the 10 us ramp, of the
trim search and of the divider's staircase at every corner, with the
project's draw and a second one, and the trim search at the crossings. On
the tree of commit dda25b5, whose circuit is the present one, its 10 us
ramps ran for both draws: 239 of the 240 started in 0.058 to 1.959 ms and
fired the start-up once, and one (tt, 2.0 V, sample 17) stopped with
'timestep too small'. Of the rest, mc's 20 samples at tt gave VREF from
0.9418 to 0.9839 V, and the other runs have not been made in full
(signoff/pending; design notes, "Mismatch with more samples").
`make crossings` runs the block benches and the main benches at eight
crossing corners of process, passives, supply and temperature, and `make
model-params` refits the model at each corner. Their results, failures
too, are recorded in doc/design-notes.md.
