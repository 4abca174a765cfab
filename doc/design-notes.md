# BURL design notes

These notes explain how each block works and why it is sized as it is, and
then list every design failure met while building BURL, with its cause and
the fix (or why it stands). Each figure names the bench and whether it comes
from the schematic or from the extracted core (burl_core drawn by
layout/burl_core.py and extracted by signoff with parasitics "c").

## How the blocks work

**Bias generator (burl_bias, burl_ota).** MN5 (one 4/4 um unit, diode, drain
VN) and MN6 (eight units, gate VN, drain VP, source on MN7) carry equal
currents from MP10 and MP11 (gate VB). The clamp OTA (in+ VP, in- VN, out VB)
forces VP = VN. MN5 and MN6 share gate and body, and in weak inversion a
source offset acts with unity slope, so VDS(MN7) = UT ln 8 (54 mV at 27 C).
MN7 is a deep-triode string gated by VREF_RAW (W 0.5 um, 45 um in four
segments), so I_B = UT ln 8 x K7 uCox (VREF_RAW - VTH), about 22 nA at
typical. The OTA closes loop 2 (MP11, MN6, MN7, negative) over loop 1 (MP10,
MN5, positive). The 6 pF CDD from VB to VDD makes VB the heavy node, so the
second pole is gm11/C_VB (about 13 kHz). A 1 pF Miller cap with a 10 MOhm
rhigh nulling resistor, above 1/gm11, puts a left-half-plane zero near that
pole. The OTA's pair is 16/0.5 um (two fingers), so its common source sits
124 mV above VSS at slow and cold. Its tail is 1:16 of MN5, about 1.7 nA.
XMCL clamps VP to one threshold above VN during a start-up pull, since the
Miller loop would otherwise slew VP back at I_tail/Cm for over 2 ms; it
carries nothing once VP = VN.

**Output stack (burl_stack).** Four PMOS legs (units of MP10) feed three
stacked self-cascode stages and a base device, all with their bodies on VSS:

| leg | node | diode | its pair | base |
|---|---|---|---|---|
| MP16 | A | MN12 (12 units) on B | MN13 (1 unit, 3 I_B) from D to B | MN18 from B to VSS, 4 I_B |
| MP17 | C | MN14 (12 units) on D | MN15 (1 unit, 2 I_B) from F to D | |
| MP18 | E | MN16 (12 units) on F | MN17 (1 unit diode, I_B) from VREF_RAW to F | |

VREF_RAW = VGS18 + eta UT ln(12x3 x 12x2 x 12x1), a PTAT sum near 0.33 V on
the CTAT VGS18. The flat-TC level of such a stack is, to first order, the
base device's extrapolated threshold, since every other gate-source drop is
cancelled by one at the same source voltage. With a unit base device that
level is near 0.89 V on this kit, so MN18 is a large device of 32 fingers of
0.3 um at L 32 um (W/L 0.3), whose higher threshold lifts VREF_RAW to about
0.96 V (entry 5). The unit NMOS is 2.4 um in eight 0.3 um fingers at L 1.5 um:
the narrow fingers lift the flat-TC level by about 30 mV, W/L 1.6 keeps the
units in weak inversion, and 3.6 um2 of gate gives about 3.7 mV of threshold
sigma per unit, so VREF sees about 6.5 mV (0.7 %) from the three single units.

**Start-up (burl_start).** Two detectors request a pull, and either is
enough. The first senses VREF_RAW: node X sits between MP3, a 0.3/4 um copy
of the mirror (about 3 nA released), and MN2, a 30 um long NMOS gated by
VREF_RAW for half its length and by VREF for the other half, in series
with MN2C, an 8/1 um NMOS gated by VP. X high (VREF_RAW or VREF low, or VP
far under VN with the clamp loop out of balance) pulls Y low through MN4. Hysteresis comes from the pull itself: while pulling, each core
unit carries 2 to 10 x I_B, so VREF_RAW must pass 0.86 V at typical to
release, and then fall to about 0.60 V to fire again. The second detector
senses the mirror current: node Z sits between MP6 (two core units, 40 to
50 nA live) and a reference sink of six 0.3/10 um NMOS gated by VDDL over a
2/1 um diode, switched by EN_CORE. The sink carries 0.05 nA at slow, 1.9 nA
at typical and 19 nA at fast. While the mirror carries less than that, Z is
low and ZB pulls Y low too. SUA = NOR(Y, ENHB, ENHN), so the pull needs ENH
high and ENHB low. The pulls are current-limited: VB through a 120 um NMOS
string (0.22 to 1.0 uA) into a four-unit PMOS diode, so the legs' VSG stops at
0.65 to 0.85 V, and VN through a 40 um PMOS string (0.21 to 0.93 uA). The long
strings keep their gates on a rail, and short switches on SUA and SUAB do the
switching (entry 20). Released, the start-up draws the copy through MP3 and
the sink current, 4.8 nA at typical on bench blk_start.

**Filter (burl_filt).** Rf is ten rhigh serpentines of five 76.5 um legs at
W 0.5 um (the model's effective width is 0.42 um): 12.5 MOhm at typical.
Cf is two 61.5 x 61.5 um cap_cmim plates, 11.4 pF. With the 2 pF load, tau
is 168 us at typical (bench blk_filt, schematic), the corner sits near
1 kHz, under the clamp loop's crossover, and kT/C is about 17 uVrms. Cf is
charged through two bypass gates, one closed for the sequencer's 48 cycles
(BYPH) and one while the start-up pulls (SUA), so tau adds little to a
wake-up. Each gate is 2/0.5 um on both sides: at most 48 kOhm at slow over
VIN 0.85 to 1.15 V, and a step of about 0.3 mV on Cf when it opens. Cf
cannot grow much further, because while a bypass is closed it hangs on
VREF_RAW and slows the core's own settling (entry 23).

**Level shifters (burl_ls).** MN1 (gate A) pulls YB down and MN2 (gate AL)
pulls Y down, and the long cross-coupled PMOS restore the other side, so the
pull-downs win at VDDL 1.08 V against VDD 3.6 V. With VDDL absent, A = AL = 0
and neither pull-down conducts, so the pair is made asymmetric: C1 and the
keeper MN3 hold Y at VSS, C2 couples YB to VDD, and MP1 is the stronger PMOS.
The pair comes up with Y low from VDD alone, with only leakage flowing.

## Failures met

### Bias generator (burl_bias, burl_ota)

1. **Clamp loop phase margin 19 deg at the first cut** (Rz 1.6 MOhm, OTA tail
   1:4 of MN5; the first cut of bench blk_bias, schematic, loop broken at VB
   in a hand-made copy of the block with VREF_RAW held; that copy is gone, and
   the stab bench now breaks the loop in a generated copy of the whole macro).
   Cause: the VB-to-VDD cap (6 pF, held against supply ripple) makes VB the
   heavy node, so the second pole is gm11/C_VB (about 13 kHz), not gm11/C_VP.
   Fix: tail cut to 1:16 (about 1.7 nA) and Rz raised to 10 MOhm, which puts a
   left-half-plane zero near that pole; the OTA's pair and load were made
   smaller to move the mirror pole up. 64 to 73 deg over tt, slow and fast
   on the block; 58 to 66 deg on the whole macro with all three loops closed
   (bench stab, worst of bypass on and off).
2. **The bias sat about 10 % low for over 2 ms after a start-up kick.** Cause:
   while VB is pulled down, MP11 drives VP up toward VDD, and the Miller loop
   slews it back only at I_tail/Cm (1 to 2 mV/us). Fix: a small diode clamp
   (XMCL) from VP to VN, which carries nothing at the operating point (VP =
   VN); settling 0.5 to 1.2 ms after the kick.
3. **OTA pair's common source too low (108 mV at slow) after shrinking the
   pair.** Cause: short-channel effects lowered the pair's effective size
   against MN5. Fix: 16/0.5 um with two fingers, 124 mV at slow.
4. **The architecture's two capacitor rules conflict.** "Miller cap at least
   half of VB's capacitance" and "VB-to-VDD cap at least five times the Miller
   cap" cannot both hold. The VDD cap rule (supply rejection) was kept; Cm is
   about a seventh of C_VB and the nulling resistor makes up the margin.

### Output stack (burl_stack)

5. **VREF at a flat temperature coefficient is 0.89 V, not 1.0 V** (bench
   blk_stack, schematic, bias current from a bench source with the kit's
   estimated temperature law). Cause: along the stack's chain of gate-source
   drops every drop but the base device's is cancelled, in its 0 K
   extrapolation, by one at the same source voltage, so the flat-TC level is
   the base device's extrapolated threshold: near 0.9 V for this kit's hv
   NMOS unit (0.92 V at 25 nA from a single device at 0 and 70 C), where the
   specification's paper had 1.145 V on its 0.5 um process. A VREF above
   that level costs a positive TC of about (VREF - level)/T. Attempts, all on
   the schematic:
   (1) unit W/L and finger width swept (blk_stack): flat at 0.893 V,
   71 ppm/C; 0.3 um fingers, the kit's minimum, give +30 to 50 mV through
   the narrow-width effect; all units at L 0.5 um: 0.956 V but about
   180 ppm/C and 3 % mismatch.
   (2) only the base device MN18, as a unit's 8 fingers, L 0.5 to 14 um
   (blk_stack): 0.888 V at 43 ppm/C up to 1.007 V at 258 ppm/C, on the line
   above. MN18 at L 10 um in the macro: 0.971 V, 254 ppm/C at tt, 237 at
   slow, 273 at fast (bench tc): over the 200 ppm/C limit everywhere.
   (3) MN18 as a large device of many 0.3 um fingers at W/L 0.3 (blk_stack):
   the extrapolated threshold rises with the number of fingers and L at the
   same W/L, which moves the line: 8 fingers at L 10 um gave 0.979 V at
   220 ppm/C, 32 fingers at L 28 um 0.963 V at 129 ppm/C. Chosen: 32 fingers,
   L 32 um (307 um2). In the macro (bench tc): 161 ppm/C at tt (VREF 0.957
   to 0.968 V over 0 to 70 C), 148 at slow, 175 at fast, inside the limit;
   the 100 ppm/C stretch row is still missed. MN18 is then not a unit of the
   stack, unlike the plan's 12:12:12:1:1:1:1 of units: the three 12:1 pairs
   keep their units, and the base device is sized for this process.
6. **The stack bench printed nothing on its first runs.** Cause: ngspice
   vectors do not carry across analyses' plots, and `$&vec[expr]` is not
   allowed. Fix: each result is copied into a scalar, then into a `set`
   variable, before the next analysis.

### Filter, level shifters and start-up (burl_filt, burl_ls, burl_start)

7. **Supply rejection 24.1 dB at fast with the planned filter** (bench psrr,
   schematic; limit 25 dB). Cause: the worst rejection sits near the clamp
   loop's crossover (about 3 kHz), where the loop gain is gone and VB follows
   VDD only through the 6:1 divider of its VDD and Miller caps, while the
   planned filter (5 MOhm, 9 pF, corner 2.9 kHz) has barely begun to roll off.
   Tried: the VB-to-VDD cap doubled to 12 pF: +1.5 to +2 dB, but the phase
   margin fell to 46 deg at fast and the optran start failed there; undone.
   Fix: Rf doubled to 10 MOhm (corner 1.4 kHz): 26.6 dB at fast, 28.6 at tt,
   30.0 at slow. Cf is charged through the bypass (48 cycles, and while the
   start-up pulls), so the longer tau (110 us typical) adds nothing to the
   wake-up; it still leaves a thin margin at fast.
8. **Gate-oxide span 1.058 x VDD at typical in the first wake run.** Cause:
   the level shifters' fast edges couple through gate-drain charge (the 6 um
   pull-downs, the 4 um long keeper, the cross-coupled PMOS) and drive their
   outputs up to 190 mV below VSS for nanoseconds. Fix, partial: pull-downs
   2 um, keeper L 1 um, the power-up caps 96 fF instead of 37.5 fF: 1.036 to
   1.052 x VDD; still over VDD (signoff/pending). Since review R12 the
   figure is per device (every MOS's gate against its source, drain and
   bulk, from the run's netlist): 1.036 x VDD at tt and fast and 1.051 x VDD
   at slow, still from these edges.

9. **rhigh came out 9.5 % high** (bench blk_filt: 5.48 MOhm for 5.0). Cause:
   the kit passes w - 0.04 um to the model, which takes off another 0.04 um
   (weff 0.42 um, not 0.46 um). Fix: 76.5 um legs.
10. **Bypass gates of 1 um reached 97 kOhm at slow** at the ends of the VIN
   range (NMOS VGS = VDD - VIN at 2.0 V). Fix: 2 um, 48 kOhm at worst, with an
   injection step of 0.35 mV on Cf.
11. **Start-up clamp diode of 2/4 um pulled the legs to about 1 V VSG**, so the
   sense load ran at about 80 times its released current and the falling
   threshold sank near 0.5 V. Fix: a clamp of four core units, 2 to 10 times
   I_B while pulling.
12. **A Schmitt trigger and a 54 fF cap on the start-up's sense node** drew 2
   to 4 uA of crowbar current and fired about 100 mV late on a 1 V/ms ramp.
   Fix: a second ratioed stage (MN4/MP5) instead, no cap on the sense node.
13. **A core that collapsed while enabled did not recover** (review R9). The
   start-up fired from an enable edge (its preset) or a supply ramp, and then
   sensed VREF_RAW only; its sense load is a copy of the core's mirror, so it
   read 'released' once the mirror was off. A scratch run at tt held VB at VDD
   for 0.5 ms through a bench switch while enabled: VREF_RAW sagged only to
   0.944 V, stayed above the falling threshold, and was still drifting at
   0.921 V 7.4 ms later. A held state with VB at VDD, VN and VP at 0 and
   VREF_RAW and VREF at 0.5 V stayed dead for the whole 4 ms run (scratch
   deck at tt, schematic). Cause: nothing in the start-up sensed the bias
   current itself. Fix: the bias-current sense (MP6 against a reference sink
   gated by VDDL and switched by EN_CORE). Both states then recover within
   1 ms at tt (bench anystate, schematic core).
### Benches

14. **Benches printed ngspice's own measure results as figures.** Cause: every
   `meas` result line has the 'name = number' form that signoff reads. Fix:
   the macro benches write tables with wrdata and benches/post.py prints the
   figures; block benches send their measures to /dev/null.
15. **The sequencer counted 27 clock edges for 48.** Cause: an adc_bridge with
   in_low below in_high passes through the unknown state on every edge, and
   Verilog counts 0 to X and X to 1 as two rising edges. Fix: one threshold,
   half of VDDL, for both.
16. **The macro's operating point did not converge by Newton** (gmin and
   source stepping fail; rhigh warns of voltages past its vmax), and ngspice's
   transient fallback of 10 us landed on the zero-current state, so psrr,
   noise and stab first read a dead core (caught by the aliveness check).
   Fix: those decks set ngspice's optran to a transient of 6 to 8 ms at full
   supply, a power-up, before the operating point; the transient benches ramp
   the supplies from 0 V, so their operating point is the all-zero state.
17. **A transient at 0 C stopped with 'timestep too small'** (bench tc, once
   at tt and once at slow) after a Newton operating point that had converged.
   Fix: as above, every transient bench starts from 0 V supplies.
18. **The start-up fault was not caught.** Cause: with the fault the ramp
   bench printed no figure at all (a dead core), and signoff counts a run
   with no value as an error, not as a failed row. Fix: a macro that never
   starts and settles now gets the run's length after the ramp as its
   start-up time, a lower bound that fails the 2 ms row (review R5), and no
   other figure.

### Second cut: start-up from any state, the drawn core, supply rejection

19. **A starved core at slow still did not recover** (review R13). With the
   core at about 0.1 nA a unit (VB 0.5 to 0.6 V under VDD, VP at VSS,
   VREF_RAW near 0.95 V), the current sense's trip at slow (46 pA of sink)
   was lower still, and the VREF_RAW sense is ratiometric, so neither fired;
   three of five such states were still dead after 4 ms (a scratch grid on
   bench anystate at slow, extracted core). Cause: the clamp loop is out of
   balance there (VP near VSS while VN sits at MN5's VGS) and the OTA's tail,
   1:16 of a starved MN5, cannot slew VB. Fix: MN2C, an NMOS gated by VP, in
   series with the VREF_RAW sense, so that the sense's sink is cut while VP
   sits far under VN and the mirror copy requests a pull. VP became a port of
   burl_core for it. All five states then recover in 0.50 to 0.54 ms.
20. **Inner nodes of the long current limiters swung far beyond the rails**
   (bench wake at fast, first per-device gate voltages): the mid node of the
   VN pull's PMOS string reached -8.3 V and the VB pull's NMOS string +7.8 V
   within 5 ns of SUA's edges, and the new reference sink kicked its own gate
   line EN_CORE hard. Cause: the strings were switched at their gates, and the model
   hands a 20 to 30 um long channel's whole charge to its floating inner
   nodes at once (the hv model is specified for L up to 10 um only). Fix: the
   long strings keep their gates on a rail (VDD, VSS or VDDL) and are cut in
   segments of 10 um at most, and short 1/0.5 um switches on SUA, SUAB and
   EN_CORE do the switching. That left a 0.19 V bump past VDD on the VN
   string's inner node as its switch turned, gone once SUAB's edges were
   slowed (entry 28). The worst gate voltage is then 1.036 x VDD at tt and
   fast, on the level shifters' edges (entry 8).
21. **The start-up chattered at its release on bench blk_start** (five SUA
   edges at tt) once MN2C was 4/2 um. Cause: after the pull, VN falls back
   to MN5's level and the stand-in ties VP to VN, so a 2x unit in series
   with the sense limited X's pull-down while VB was still low. Fix: MN2C at
   8/1 um, so that it limits the sense only once VP sits about 140 mV under
   VN. Rising threshold 0.847 V and falling 0.625 V at tt, no chatter.
22. **Bench blk_start stopped with 'timestep too small' in its re-enable
   case** at tt (node enh3). Cause: the bench's stand-in core leaves nodes
   that only leakage defines. Fix: a 1e15 ohm shunt on every node (ngspice's
   rshunt), which adds under 4 fA a node; since entry 28 the sign-off
   configuration sets it for every bench.
23. **Supply rejection 25.1 dB at fast on the first extraction** (bench psrr,
   extracted core, Rf 10 MOhm, Cf 9.1 pF), 0.1 dB from the limit, against
   26.7 dB on the schematic. Cause: extraction adds capacitance from VDD on
   VB's route and the PMOS wells, and the worst point stays at the clamp
   loop's crossover near 4 kHz, where the filter's corner (2.1 kHz at fast)
   has barely begun to act. Attempts, each with benches psrr (fast), ramp_fast
   (slow) and wake (slow) on the extracted core:
   (1) Cf 18.2 pF: 29.5 dB, but the start-up at slow took 1.75 ms and the
   error at READY rose to 0.25 % at slow, since Cf hangs on VREF_RAW through
   the bypass and slows the core's settling.
   (2) Rf 20 MOhm: 28.5 dB, but after a 10 us ramp at slow VREF was still
   moving 0.056 % over the run's last 0.5 ms, and the row failed.
   (3) Rf 10 MOhm with Cf 13.65 pF: 27.5 dB, 1.50 ms, 0.09 %; Rf 15 MOhm with
   9.1 pF: 26.9 dB, 1.42 ms, 0.02 %; Rf 12.5 MOhm with 13.65 pF: 28.6 dB, but
   the 10 us ramp at slow again left VREF moving past the drift limit.
   Chosen: Rf 12.5 MOhm, Cf 11.4 pF. Supply rejection at fast is 28.99 dB on
   the schematic (4.0 dB of margin) and 27.35 dB on the extracted core
   (2.35 dB), with the start-up at slow in 1.47 ms. The slow tail that limits
   a larger filter is the stack's node A: MN18's 307 um2 gate on the diode of
   MN12 gives a time constant near 1 ms at slow (0.5 pF over 0.54 uS).
24. **The benches could not see the drawn core's devices.** The extracted
   netlist is flat and its devices carry Magic's numbers, which change from
   one layout edit to the next, so the probes of MN5's current
   (@n.xdut.xcore.xbias.xm5...) read nothing. Fix: the aliveness check reads
   the start-up's mirror copy MP3, a schematic device, which carries 0.13 to
   0.17 of the bias current over the corners (3.38 nA for 22.2 nA at tt, 3.24
   for 19.0 at slow, 3.37 for 26.3 at fast); the window is 1.5 to 9 nA. The
   bias figures come from bench bias, a command bench that finds MN5 and MN7's
   top node in the netlist as simulated (drawn or not) and probes them.
25. **The extracted core simulates about six times slower than the
   schematic** (each finger of a unit is its own device, about 500 MOS in
   the core): bench anystate took 30 s a state at tt and 45 s at slow, the
   ramp benches up to 290 s a run with their old 0.2 us step. Fix: the ramp
   benches step at 2 us (the ramp's corners are breakpoints) and run
   3.05 ms past the ramp, the anystate runs last 3.05 ms at a 2 us step, and
   the iq bench runs 4 ms.
26. **Bench anystate stopped with 'timestep too small' at slow** (nodes
   en_core and ENLB) in three of 31 states, when the states ran one after
   another in one ngspice process with reset between them; the same states
   alone ran clean. Fix: one state a run (the row's at = {state = [...]}),
   so that no run's numerics depend on the states before it, and the runs go
   side by side.
27. **A discharged filter held the core starved at slow** (bench anystate,
   state 25: VREF_RAW 1.0 V, VREF 0.5 V). Cf drew about 40 nA through Rf, so
   VREF_RAW sank to 0.65 V, MN7's overdrive and with it the bias fell to a
   tenth, and the VREF_RAW sense, ratiometric to that bias, stayed quiet; the
   core crawled back over 1.5 ms and VREF was still moving at the end of the
   run. Fix: half of the sense NMOS MN2 is gated by VREF, so that a Cf left
   far under VREF_RAW fires the pull, whose bypass then charges Cf directly.
   While a bypass is closed VREF equals VREF_RAW, so the thresholds are
   unchanged (0.837 V rising and 0.622 V falling at tt on bench blk_start).
28. **The timestep collapsed at the start-up's release** at slow (bench
   anystate, states 2, 5, 8, 16 and 28 alone; 'trouble with node en_core'
   or ENLB). Cause: the release is a regenerative edge (X, Y, SUA, the VB
   and VN pulls), which the 5 us step and nanosecond SUAB edges left the
   solver to cross in one jump; a 1 kOhm source on the 10 fF EN_CORE pin made
   the stiffest node. The same collapse then met single mismatch samples of
   benches mc, mc_corners and ramp_mc, and the optran starts of psrr, noise
   and stab at tt (a full signoff run). Fix: SUAB's inverter is 0.5/2 and
   0.3/2 um and SUA and SUAB each carry a 96 fF cap_cmim, so that the release
   takes hundreds of ns; every macro bench drives EN_CORE and BYP through
   the kit's sg13g2_buf_1 on VDDL, as the sequencer does (ioff gives the
   drivers their own VDDL source, so that the macro's VDDL current is
   measured alone); bench anystate steps at 2 us and lets its held nets go
   over 5 us through smooth switches (XSPICE aswitch), since an ideal
   switch's step at the release collapsed the timestep in two states at
   fast. Two mismatch samples of the iq bench at tt (seeds 3 and 16) still
   collapsed at the release with a 2 us step and ran clean at 1 us, so the
   iq and ramp benches step at 1 us. A clean-clone run then still lost
   three mismatch samples of bench mc at tt and the transient starts of
   psrr and noise at slow, stab at fast and one temperature of tc at slow
   to the same collapse; each of them ran clean with a 1e15 ohm shunt on
   every node (ngspice's rshunt), and with 96 fF raised to 0.5 pF on SUA and
   SUAB two of them still failed. So the sign-off configuration sets
   rshunt=1e15 for every bench. It adds 1 fS to each node: under 4 pA in
   all at 3.6 V, 1 % of the off current at fast. The next clean-clone run
   (commit b885b0e) still lost three other mc samples at tt (seeds 7, 15
   and 19), tc at tt and fast, stab at tt, two ramp_mc samples at 3.6 V,
   one mc_corners sample at tt and fast, and ramp_novddl at tt. Cause,
   found by wrapping the kit's compiled PSP model so that it reports the
   first instance that returns a non-finite residual: a Newton iterate runs
   away to hundreds of kilovolts (the SUA bypass PMOS of burl_filt with its
   terminals near -3.6e5 V in mc sample 7 at 115.95 us, a level shifter's
   PMOS near 2.4e7 V at the first solve of stab's optran), the model returns
   NaN there, and every later step inherits it, so the step is cut to 1e-18
   s. The PSP code has no limiting of its Newton steps, and with the
   default VNTOL of 1 uV the nodes that sit near 0 V (EN_CORE's buffer,
   ENLB) rarely meet their tolerance, so the solver iterates on until a
   step runs away; the node that ngspice names is only the first of the
   NaN nodes. Fix: VNTOL of 50 uV in every bench (signoff/burl.toml [spice];
   a 1 V node already converges to 100 uV through RELTOL, so the settled
   figures do not move). All eleven failed runs then ran clean from their
   own decks. Stab's bypass-on start, whose first solve at full supply still
   diverged at tt with a 5 us optran step (and at fast with 8 to 10 us),
   takes a 6 us step, clean at tt, slow and fast. Runs of ngspice are
   deterministic, so a deck that is clean stays clean until the circuit or
   the deck changes. Tried before and left out: the reference sink's foot
   switch on ENH (cured stab at tt, broke tc at fast), a 1e12 to 1e14 ohm
   shunt, CHGTOL 1e-16, ITL4 50, KLU, nodesets and gmin or source stepping
   ahead of optran. The next clean-clone run (run A, commit 59dd3c8) lost
   mismatch sample 10 at tt (benches mc and mc_corners) and sample 4 at
   fast to the same runaway at the release, so the VNTOL change had only
   moved the failures. Cause: X and Y sit between two saturated current
   sources, so their only conductance is a few femtofarads over the step.
   When X falls 1.3 V within one 1 us step, a Newton update there is the
   current imbalance over that tiny conductance, volts at a time, and the
   iterate leaves the model's range. Fix: a 25 fF cap_cmim on X and on Y,
   which makes their edges at the release take microseconds and each update
   a fifth of the size. In scratch decks of the mismatch bench cut at
   250 us, 52 runs with the caps (seeds 1 to 20 at tt and fast, 1 to 12 at
   slow) ran clean, against 2 failures in 24 runs without them (seeds 1 to
   12 at tt and fast), at 4 % more time steps. Backward Euler (MAXORD 1)
   also ran 24 of 24 clean, but with 3.4 times the time steps. With the
   caps the start-up releases at 0.862 V and fires again at 0.604 V at tt
   (bench blk_start, schematic), against 0.837 and 0.622 V before, and its
   released current is unchanged at 4.75 nA.
29. **Two block benches fell behind the design.** blk_bias still
   instantiated burl_bias without its new VP port, and blk_filt checked that
   VOUT reached VIN within 1.2 ms, under six time constants of the larger
   filter at cold (found by the crossings). Fix: VP on the bench, and a 2 ms
   run.

30. **No single slip in the start-up leaves the dead state standing**, so
   no anystate fault is planted. With the reference sink's enable switch
   gated by ENHB (the sink dead), the zero-current state with VREF_RAW at
   0.5 V still recovered in 0.87 ms at tt, 1.35 ms at slow and 0.60 ms at
   fast, and the collapse state in 0.74 ms at slow (bench anystate on a
   patched copy): with the mirror off, VP falls under VN, MN2C cuts the
   VREF_RAW sense, and MP3's leakage lifts X. With MN2C gated by VN (the
   balance sense dead), the starved states 29 and 30 at slow recovered in
   0.33 and 1.32 ms through the current sense. The two detectors cover each
   other, which is the intent. The circuit fault that moves a figure of the
   model is a top-level slip instead: burl_filt's VIN and VOUT swapped in
   spice/burl.spice (tests/faults/filter_ports_swapped.patch), which puts Cf
   on VREF_RAW and drops the model's filter time constant to 28, 37 and 18 us
   at tt, slow and fast, under the 60 us of row model_filter.

31. **Gate voltages a few percent past VDD, and ENLB past VDDL, on logic
   edges** (rows gate_oxide and enlb_swing, bench wake, extracted core).
   The worst device is the bypass shifter's MN2 at every corner: when BYP
   falls, the kit buffer's 0.1 ns edge drives BYPL 0.10 to 0.13 V under VSS
   through MP0's and MN0's gate-drain charge while BYPH still sits at VDD
   (1.051 x VDD at slow, 1.036 at tt and fast). ENLB peaks at 1.3375 V at
   fast on the enable edge. Three attempts, each on the wake bench:
   (1) a 1.25 MOhm rhigh and 96 fF cap_cmim ahead of the shifter's input
   inverter (130 ns edges): 1.021 x VDD at slow, the worst now VREF_RAW 42 mV
   under VSS at the enable edge, and ENLB 1.3203 V at fast in a scratch deck;
   (2) a 5 MOhm and 0.6 pF input filter with MN0 at 0.3/4 um: 1.011 at slow
   and 1.003 at fast (SUAB 11 mV over VDD at the start of the pull), ENLB
   1.32003 V at fast;
   (3) as (2) with C1 and C2 at 0.6 pF and MP0 at 4/0.5 um: 1.0107 at slow,
   1.0072 at tt, 1.0026 at fast, ENLB 1.32001 V at fast (12 uV over), with
   blk_ls and ramp_novddl still met and A to Y in 2.3 to 6.9 us.
   None meets either row, so burl_ls is unchanged. What is left lies
   outside the shifters: VREF_RAW dips 21 to 74 mV under VSS when the core's
   off switch lets go of it (the drawn core couples it to the OTA's inner
   drain and to ENLB), SUAB rises about 10 mV over VDD as the pull starts,
   and X and Z move 3 to 9 mV past the rails as their presets let go. Both
   rows allow no excursion at all, and with VNTOL at 50 uV even a quiet
   shifter's YB rests 20 uV under VSS at fast. The rows stay open with these
   attempts; the best figures are 1.0107 x VDD and 1.32001 V (attempt 3).

### Third cut: the buffered output, and the repairs of the second review

32. **gate_oxide and enlb_swing are out of reach as written** (review R24).
   Both rows allow no excursion at all past a rail. The three attempts of
   entry 31 brought the worst gate voltage from 1.051 to 1.0107 x VDD and
   ENLB from 1.3375 V to 1.32001 V. What is left of gate_oxide is no longer
   in the level shifters: VREF_RAW dips 21 to 74 mV under VSS when the
   core's off switch lets go of it, SUAB rises about 10 mV over VDD as the
   pull starts, and the presets of X and Z move 3 to 9 mV past the rails.
   Each of these is a gate-drain or junction charge moved by a nanosecond
   edge, so none can be brought to zero without slowing edges that the
   start-up and the off clamps rely on. ENLB's DC level is VDDL exactly, and
   its best figure is 12 uV over it. The solver accepts a node to 50 uV
   (VNTOL, entry 28), and a quiet shifter's YB already rests 20 uV under VSS
   at fast, so a row whose bound is the rail itself cannot be told apart
   from the solver's own floor. Both rows carry `out_of_reach` in
   signoff/burl.toml with the records of the three attempts and stay in
   signoff/pending with their best figures.
33. **A second draw of mismatch samples collapsed the timestep** (review
   R27). `signoff sim signoff/burl.toml ramp_mc --corner slow --at
   vdd=2.0 --seed N` for N = 1 to 12 (120 runs of the 10 us ramp on the
   extracted core, commit 7cd789b) lost two runs to 'timestep too small' at
   2.42 and 2.47 us into the ramp, with VDD near 0.49 V (seed 5 sample 5,
   node en_core; seed 10 sample 1, node xben.net1), as the review saw. With
   the buffered output, the tc bench at tt then stopped the same way at
   10 C, 115 us after the enable (node ENLB, and EBH once P1 and P2 had
   caps). Cause: the failing steps are the ones where a whole group of
   nodes that carry only femtofarads moves at once (the start-up's series
   nodes P1 and P2 as VDD passes the devices' thresholds, the level
   shifters' outputs at the release), so a Newton update there is a current
   imbalance over a femtofarad-sized conductance and leaves the PSP model's
   range, as in entry 28. 20 fF on P1 and P2 alone cured both ramp runs but
   not the tc run. Fix: a 10 fF floor on every node (ngspice's `cshunt`, in
   signoff/burl.toml [spice] for every bench), a pessimistic wire load.
   Evidence: all three failing runs ran clean with it, and a rerun of
   seeds 4, 5, 6, 10, 12, 13, 16 and 21 to 25 at slow and 2.0 V (120 runs,
   every earlier failure among them) had no failure. Its cost: the tap
   string of burl_trim settles in 15.5 us at tt instead of 4.7 us (bench
   blk_trim), since every tap node carries 10 fF more than its wire.
34. **Some samples at slow still crept past the drift bound after a 10 us
   ramp.** In the same second-draw runs, five of 200 samples at slow and
   2.0 V (seeds 4, 6, 12, 13, 16) moved 0.052 % over the run's last 0.5 ms,
   3.05 ms after the ramp, so the row read the run's length. The release
   leaves VREF_RAW about 1 % low with the bias 12 % low (seed 4 sample 2:
   VREF_RAW 0.9825 V and the mirror copy 2.35 nA for 1 ms), the starved
   OTA tail slews VB back, and VREF follows through the filter with a
   0.3 ms time constant. This is the landing of the release that review
   R26 asks to mend with the low-TC mode's start-up change. Until then the
   ramp benches run 4.05 ms past the ramp, and the same 120 runs of entry 33
   settled within the bound.
35. **The clamp loop on the extracted core** (review R25). Bench loopstep
   injects a 0.5 nA step into VB of the settled macro and prints how far
   VB swings back past its settled level after its first excursion. A
   two-pole loop swings back exp(-pi z / sqrt(1 - z^2)): 23 % at 45 deg of
   phase margin and 9.5 % at 60 deg, so row clamp_loop_ringing takes 23 %
   as its bound. First runs on the extracted core: 10.2 % at tt, 7.1 % at
   slow and 13.7 % at fast, beside 61.5, 65.3 and 57.0 deg of the schematic
   copy's phase margin, in the same order.

36. **The trim divider** (burl_trim, typed out by scripts/gen_trim.py). One
   run of 370 equal rhigh units (0.5 x 9.9 um, 32.4 kOhm each), 12.0 MOhm at
   tt: 43 units above the code 0 tap, 63 tap segments and 264 units under
   the code 63 tap, so the gain runs from 1.1315 to 1.4015 in equal steps of
   one unit (0.31 to 0.38 % of VREFB) at every corner, since every piece is
   the same rhigh. A six-level tree of 126 hv NMOS (0.5/0.5 um) selects the
   tap. NMOS alone pass the top tap at slow (about 250 kOhm a switch at
   1.06 V with a 2.0 V gate); a PMOS with its well at VDD was about
   8 MOhm there. Off switches sit at a VGS of about -0.9 V, so their leakage
   moves the tap by 0.0002 % at fast. Wider units (1 um) matched better but
   settled slower (7.1 us against 4.7 us at tt, before the 10 fF floor of
   entry 33). Block bench blk_trim: worst step 0.38 % nominal, 0.39 to
   0.41 % under mismatch at tt, no step the wrong way.
37. **The buffer's first cut was not stable enough, and the kick still
   misses** (row vrefb_kick, three attempts). The buffer is a split-length
   NMOS pair with a PMOS mirror, an output PMOS sourcing the divider's
   100 nA, indirect compensation from VOUT into the split node of the VREF
   side, and a cap from the output gate to VDD (review R18).
   (1) First cut: pair at 11 nA a side, Cc 2 pF. Block bench: phase margin
   54 and 36 deg at 20 pF (tt, slow), gain margin only 5 to 7 dB from a
   resonance near 100 kHz, supply rejection 21 to 28 dB, and the kick never
   settled within 90 us. Cause: the split node's conductance is the
   cascode's gm at 11 nA, so the compensation path's pole gm/Cc fell near
   the crossover, and the kick coupled about 150 mV onto the output gate.
   A plain Miller cap with a nulling resistor gave about 0 dB of supply
   rejection, since the output PMOS is diode-connected through Cc above the
   crossover.
   (2) Second cut, kept: the pair's lower parts are 1/20 um (moderate
   inversion, low gm1), the tail 2.6/4 um on VN (about 14 nA), each split
   node carries about 8 nA more from its own rhigh sink, so its conductance
   is about five times gm1; Cc 2.2 pF, 1.0 pF from the output gate to VDD
   and 2.4 pF from VOUT to VSS. Block bench (tt, slow, fast): phase margin
   94, 93, 96 deg at 2 pF and 77, 73, 80 deg at 20 pF, gain margin 13 to
   19 dB, supply rejection 31 to 34 dB, noise 103 to 134 uVrms, 24 to 44 nA;
   kick 66, 82 and 48 us.
   (3) Cc 1.9 pF: 47, 82, 33 us; Cc 1.6 pF: 47, 57, 35 us with the noise at
   fast 158 uVrms, over the buffer's 150 uVrms budget.
   After the dip the output gate sits about 100 mV low, the cascode can
   only stop sinking, and the gate comes back at the mirror's 15 nA, so
   VREFB overshoots 47 to 65 mV and rings near the crossover. Meeting 50 us
   at slow needs more cascode current or a class-AB output; the row stays
   pending.
38. **The buffer's input filter slowed VREF's wake at slow.** With 20 MOhm
   and 5 pF at the buffer's input, VREF's error when READY rises at slow
   was 0.25 % (bench wake), against 0.066 % without the buffered output,
   and the tc bench's runs at slow still moved 0.058 % over their last
   0.5 ms. The error was 0.245 % with the filter's bypass removed, 0.15 %
   with 2 pF and 0.09 % with no cap at all, and the same with the buffer
   never enabled: the charge that the cap takes from VREF_RAW during the
   start-up delays the release, and the core's slow tail at slow (entry 34)
   then shows at READY. Fix: 50 MOhm and 2 pF, the same 1.6 kHz corner at
   less than half the charge; the tc bench's runs last 3.5 ms, and the
   model bench settles each run for 4.5 ms before EN_BUF rises. With it,
   VREF's error at READY at slow is 0.19 % and VREFB's at READYB 0.31 %
   (bench wake at slow, build/pre of commit 61d23ed's tree), inside the
   0.5 % rows but above the 0.066 % that VREF had before. The cap's
   charge also dips VREF by about 30 mV just after the release at tt, which
   a first-order filter does not follow, so the model bench fits the
   filter's time constant from 0.5 ms after the release, and the model's
   release is a time after EN_CORE (t_release_us), since the transistors
   now release with VREF_RAW above its final level.
39. **The AC benches' operating point with the buffer on.** Benches psrr
   and noise (and stab_buf) take their operating point from optran, a
   transient from power-up; with the buffer on, its 5 us steps let the
   first solve run away (noise at tt) or failed on the third of five
   operating points (psrr at tt). With 2 us steps over 4 ms all of them
   converged, and each operating point costs about 17 s at tt.
40. **The code for VREFB's TC row.** Bench tc runs 30 C first at code 31,
   picks from that run's VREF the code that burl_trim's nominal law
   (fraction 327/370 at code 0, one unit of 370 a code) gives for
   1.200 V, and runs the other seven temperatures at it; VREFB's box TC
   comes from those seven runs (0 to 70 C), and each table carries its
   code. No run is added for the row.

41. **Run C2 found two more benches too short for VREF's slower settling.**
   The clean-clone run of commit 61d23ed (run C2) read startup_any_state as
   3.055 ms at slow in 25 of 31 states, each with VREF still moving 0.05 to
   0.11 % over the run's last 0.5 ms, 3.05 ms after the release, and 17 of
   the 30 trim runs at slow and fast gave no figure, because VREF still
   moved more than 0.05 % over the 0.5 ms before the code began to step at
   2.2 ms (at slow it moved 0.13 % more up to 4 ms). Both come from the
   buffer's input cap (entry 38), which hangs on VREF in every mode. The
   anystate runs now last 4.05 ms past the release (run V1, `signoff sim
   signoff/burl.toml anystate --corner slow`: every state recovers, the
   worst in 1.81 ms, against 1.46 ms before the buffered output), and the
   trim staircase starts at 3.5 ms (run V2, `signoff sim signoff/burl.toml
   trim --corner slow,fast --samples 10`). The same cap puts the start-up
   after a 10 us ramp at slow at 1.81 ms and the slowest mismatch sample at
   1.96 ms (run C2), close to the 2 ms row. Moving the cap off VREF in the
   default mode needs a way to keep it charged while the buffer is off, so
   that EN_BUF does not kick VREF; that is left for the next change of the
   buffer.

42. **CI's wall time, and what a larger timestep costs.** The clean-clone
   run of commit 0690a1b took 3588 s on 8 cores, against an aim of 30
   minutes. Its spec stage is bound by throughput (about 7.7 cores busy),
   and a run's time goes into the device models: a 1.5 ms piece of a trim
   run at tt spent 21 of 28 s loading the matrix, for about 650 MOS (430 of
   them the extracted core's fingers and dummies) and 445 rhigh. Tried,
   each on scratch copies of the benches with `signoff sim`:
   - A larger bound on the step of the settle-type benches. On bench mc at
     tt (samples 1 and 2), bounds of 1, 2, 5 and 10 us took 61, 37, 26 and
     24 s a run for the same VREF to six digits. A clean-clone run with a
     5 us bound on every transient bench (commit 2dd0deb) took 35.9 minutes,
     1814 s of them in the spec stage, but 5 of its 260 runs stopped with
     'timestep too small' at a logic net (ENH, ENLB, a code pin T0): tc at
     slow, three trim runs (tt sample 5, slow samples 3 and 7) and ramp_mc
     at fast and 3.6 V, sample 1. The
     ramp_mc case ran clean with a 4 us bound or with trapezoidal
     integration, and collapsed at ENH or EBLB with a smaller ABSTOL, GMIN
     or a larger ITL4, so the collapse is not a property of one net. The
     benches that stepped at 1 us then took steps of up to 2 us, and those
     at 2 us stayed there, with `make mc-long` (below) as the check of that
     bound over two draws. Its first attempt lost trim at fast, sample 7, at a
     code edge (4.70 ms, node T0): the trim bench drove its code pins from
     ideal sources through 10 kOhm onto 10 fF, a 0.1 ns node and the
     stiffest of the run, the same trap as EN_CORE's 1 kOhm source in entry
     28. The code pins now come through the kit's buffers on VDDL, as in
     the wake bench.
   - KLU in place of Sparse 1.3 took 13 % off a trim run and collapsed at
     T0 in another sample. Trim code pins with 2 ns edges in place of
     0.2 us saved nothing. `option noopac` did not spare bench psrr its
     transient starts. The 370 rhigh units of burl_trim cost 17 % of a
     run's matrix load.
   - The trim staircase in Gray order, so that one level shifter switches
     a code instead of two on average: a jump of up to 32 codes between
     slots left VREFB up to 1.3 % short of its level within the 30 us of a
     code (steps read as 1.46 %, three the wrong way), so the staircase
     steps in binary order again.
   Bench mc_corners is gone: slow's and fast's settled VREF under mismatch
   is read from the trim runs, the same samples before the code steps.
   With the 2 us bound and the buffered code pins, run C3 (`bash .ci/run`
   on a clean clone of commit 2e8658a) took 51 minutes, 44 of them in the
   spec stage and 5 in the faults, with no collapse in any run. `make
   mc-long` on the same commit then ran its first draw clean (200 runs),
   but in the second draw (`--seed 2`) trim at slow, sample 18, stopped
   with 'timestep too small' at the start-up's release (0.367 ms, node
   xben.net1, the EN_CORE driver's inner net). The same deck ran through
   the release with a 1 us bound. So the benches that stepped at 1 us step
   at 1 us again, and no bench keeps the 2 us bound; run C4 (commit
   a61f6bf) took 64 minutes with them, 53 in the spec stage. What is left of the
   gap is the length of the runs. VREF settles slowly (entries
   34 and 41), so the ramp, anystate, iq and trim runs last 4 to 5.4 ms,
   and a trim run's 120 level-shifter edges take two thirds of it; thirty
   trim runs alone are a third of the spec stage. The runs can end sooner
   only once the release lands near VREF's final level (review R26) and
   the buffer's input cap no longer slows VREF.

### Benches sized by what they show

43. **Settled rows start settled** (review R29). The benches whose rows
   judge a settled macro (iq, mc, tc, bufload, psrr, noise, stab,
   stab_buf, loopstep, ioff) no longer power the macro up. Each starts from
   an operating point found from nodesets on every net of the macro:
   benches/settled.inc (buffer on) and settled_off.inc (buffer off), with
   settled_open.inc and settled_tap.inc for the stab benches' copies, are
   generated by scripts/gen_nodesets.py from the last point of a 3.5 ms
   power-up at each corner (`make nodesets`, bench op_dump in
   nodesets/burl_nodesets.toml). Each level is interpolated in VDDL, which
   tells the three corners apart, and a VDD-referred net follows VDD; the
   code's level shifters and the divider follow the parameter ns_code, the
   bypass ns_byp. `post.py settled` accepts the point only without
   ngspice's transient fallback, with a live core, SUA low, the start-up's
   sense X low and Y high, and each of the nine level shifters with Y and
   YB at the rails that its input inverse AL asks for; a DC sweep is judged
   at every point, a transient at its operating point. What failed first:
   - Nodesets on the seven core nodes alone fell back to the transient
     operating point at every corner, as the plan said. Rough levels on
     every net (one value a net for all corners) converged at tt and fast
     but at slow went to a state with the start-up still pulling (SUA
     1.26 V); only levels exact at each corner converged there.
   - With the buffer off, the operating point at slow went the same way
     even from the exact levels of all 605 nets, unless Newton had more
     than its 100 iterations. The buffer's pair has its common source
     floating while off (review R19), and the level that a transient leaves
     there is no DC solution, so a nodeset on it pulls Newton away. The
     off file leaves the buffer's inner nets to Newton, and every file sets
     ITL1 to 1000. Newton still needed up to about 1000 iterations for the
     floating nets (up to a minute a run at tt), and in bench loopstep at
     slow, whose netlist differs from iq's only by the injecting source,
     it missed the released state again. So only iq (one run at tt) starts
     with the buffer off; mc and loopstep start with it on, since VREF's
     DC level does not depend on it, and stab's copy converged at every
     corner.
   - The temperature sweeps of tc and the model bench start at the
     corner's own temperature, where the levels are exact, and go on by
     DC sweeps, each point from the last; ioff at 70 C converged from the
     levels of 27 and 0 C at tt and slow.
   On the tree of this change at tt, slow and fast, every figure that
   the power-up benches gave in run C4 came back within the drift they
   had then: tc 160.89, 147.58 and 176.96 ppm/C; psrr 30.36, 32.17 and
   28.07 dB; noise 72.5, 68.5 and 78.8 uVrms; stab 60.7, 64.6 and
   56.2 deg; stab_buf 62.8, 61.7 and 64.9 deg; ioff at 70 C 0.054, 0.012
   and 0.40 nA; VREFB's kick 55.9, 74.0 and 41.5 us and the buffer's
   current 270.2, 219.2 and 367.1 nA (runs S1 to S10, `signoff sim` on
   scratch folders). vref_sigma reads 1.24 % from the operating points,
   against 1.19 % from the power-ups of run C4, whose slowest samples had
   not quite reached their DC level within 4 ms; VREF's range at tt is
   0.9418 to 0.9839 V. loopstep with the buffer on reads 11.4, 8.1 and
   15.3 % against 11.2, 7.8 and 14.9 % with it off.
   A transition that a row is about is made in the run: ioff starts with
   the buffer on, lets EN_BUF fall alone at 10 us (row iq_after_buffer_off
   at tt, 141 nA, against 140 nA for iq), raises it again, and drops
   EN_CORE and EN_BUF together at 0.3 ms, as the sequencer does on EN.

44. **The trim search as the datasheet gives it, the staircase on the
   block** (review R31). Bench trim took 110 of CI's 409 core-minutes: thirty
   3.5 ms power-ups, each followed by a 64-code staircase whose six level
   shifters switch every 30 us. Now:
   - Bench trim is one run a sample that starts settled at code 31, reads
     VREF and VREFB there and computes the code as the datasheet's
     procedure does (VREF = VREFB x 296/370, code = 327 - 370 x VREF /
     1.200, rounded, held to 1 to 62). After a reset with ns_code at the
     code less one, a transient starts settled there and steps to the code
     and the code plus one through the kit's buffers on VDDL. Every figure
     comes from the deck's own measures, each from a sentinel, and none is
     printed unless VREFB moved less than 20 uV over the last 0.1 ms of
     each code, the three levels rise and every read of VREF is valid.
   - Bench blk_trim sweeps the 64 codes of burl_trim alone at DC (TOP held
     at 1.200 V), at every corner with ten samples, for vrefb_trim_step
     and vrefb_trim_monotonic; about 1.7 s a run. The settling after a code
     change stays a transient on the nominal block (blk_trim_settle), with
     the tolerances that the 0.01 % band needs (reltol 3e-5, vntol 1e-5,
     1 us): 31 to 37 s a corner instead of 193 s, and 15.46 us at tt
     instead of 15.52 us; a 2 us bound read 15.28 us.
   - Bench trim_macro shows that the macro gives the block's steps: the
     macro settled at code 0, then a DC sweep through the 64 codes in Gray
     order, two points a code. A DC sweep alone did not follow a level
     shifter's flip together with the tap that it moves (gmin stepping,
     source stepping, then the transient fallback), so the first point of
     each code holds the six code shifters' outputs at the code's rails
     through bench-only 10 mS pulls, and the second point releases them;
     only the released points, where the macro is as drawn, are read. In
     binary order the hold did not carry slow through 31 to 32, where all
     six bits flip: gmin stepping landed with SUA at 1.26 V, and the
     settled check caught it. The macro's steps match the block's within
     0.0005 %.
   - What else failed: changing the code pins and taking a new operating
     point without a reset fell back to the transient operating point
     (VREFB/VREF about 0.12), so the nodesets must follow the code; with
     relaxed error control (trtol 1000) or 1 ns code edges a run cost 9 to
     18 s but collapsed at a level-shifter or buffer edge in one of thirty
     samples, with Gear and with backward Euler, and a Newton failure on a
     large step across such an edge was never recovered; `alter` of a PWL
     after `stop` and `resume` registered no breakpoints, so the steps
     jumped over code edges; pulse sources with long periods missed
     breakpoints.
   Figures (runs fin2 and final_n, `signoff sim`): searched codes 28 to 33
   at tt, 17 to 21 at slow and 40 to 45 at fast, VREFB's error at most
   0.174 % (fast sample 10), VREF's step on a code change at most
   0.0006 %; blk_trim's largest step 0.382 to 0.397 % under mismatch, none
   the wrong way; trim_macro's steps 0.3067 to 0.3788 % at every corner.
   Cost: trim 768 core-seconds (25.6 s a run: the operating point about
   6 s, the reset and the second one about 4 s, each code change through a
   buffer and a level shifter about 5 s), blk_trim 57, blk_trim_settle 95
   and trim_macro 49, about 16 core-minutes in all against the plan's 10.
   The run that reads the neighbours by the DC hold and release and keeps
   one transient code change for VREF's step would cost about 11; it is
   not built. Run C6 (entry 46), alone on the machine, read 9.5
   core-minutes for the same rows, trim 15.4 s a run, within the budget.

45. **The model bench from DC sweeps and one short wake** (review R33).
   The bench made eight power-ups a corner (5.5 to 7 ms each) and remade a
   collapsed run at a 0.5 us step. Now every run is made once at one step,
   and an ngspice error or collapse fails the bench. The settled terms come
   from DC sweeps of the temperature from the corner's own point, where
   the nodesets of benches/settled.inc are exact, to 0 and 70 C in steps of
   at most 2.5 C; a B source moves the supply between 2.0 and 3.6 V at
   0.1 V/C along the sweep, so one sweep covers both ranges, and another
   sweep with the supply linear in temperature reaches the check point
   (2.7 V, 45 C, code 37), held out of the fit. Every point passes
   `post.py settled`. The runs are all made with the buffer on: VREF with
   the buffer on is within nanovolts of VREF with it off, and the
   buffer-off supply current is the macro's less the current of the
   buffer's four VDD devices (XM3A, XM4A, XM5, XMP0). At tt that matched
   buffer-off sweeps within 2 pA at codes 0 to 37, and a test checks the
   device list against burl_buf and burl_trim. A buffer-off operating point
   took 97, 343 and 73 Newton iterations at tt, slow and fast, and at fast
   with the folded supply it went into gmin stepping and had not finished
   after 5 minutes (entry 43). At code 63 at tt the macro less the buffer
   draws 0.6 nA less than at codes 0 to 37 with VREF_RAW unchanged, a
   leakage outside those four devices whose source was not found; the
   sweeps use codes 0 and 31, and the bench fails if the remainder moves
   by more than 1 nA between codes. The wake starts from 0 V with a 1 us
   bound and lasts 1.41 ms (EN at 50 us, EN_BUF at 0.6 ms, power-down at
   1.11 ms). The filter's time constant comes from a two-term fit that
   takes the buffer's input filter (50 MOhm to VF) as a load of its own on
   VREF, from 50 us after the release to 0.6 ms; a one-term fit on that
   short window read the buffer's input filter as a slower Rf and caught
   the filter fault at fast only (135, 218 and 39 us under the fault). Bench
   model_wake is the same wake stopped at 0.6 ms and prints only
   tau_filt_us, for row model_filter and its fault. Figures (runs M6,
   `signoff sim` at tt, slow and fast): err_mv 0.0018, 0.0031 and 0.0126;
   errb_mv 0.21, 0.16 and 0.69; tau_filt_us 178.1, 255.4 and 113.2 (35.8,
   46.5 and 25.2 under the filter fault). The refitted parameters (`make
   model-params` on this tree) differ from the power-up fit where the
   method changed: tau_filt is now the filter's own (233.8 to 178.1 us at
   tt), ioff is read 0.2 to 0.3 ms after the power-down while the off
   current still falls (0.027 nA at tt, an upper bound), and the supply
   terms iq_line and line_tc are noisier, since the sweeps tie the supply
   to the temperature; the fit holds iq within 0.8 nA and VREF within
   0.05 mV at every point. Cost: about 350 core-seconds for the model bench
   and 150 for model_wake over the three corners.

46. **What a run costs now** (review R31). Run C5 is `env time -v bash
   .ci/run` on a clean clone of commit dda25b5 with an empty HOME, on 8
   cores; for its first 40 minutes it shared the machine with the ramp runs
   of `make mc-long`, which makes each run's time longer than CI's alone.
   A bench's share below is the time from each run's run.log.cmd to the
   last file of its folder under build/signoff/burl (scripts/bench_cost.py;
   the command benches from their folders' first and last files), summed
   over its runs, beside the plan's budget:

   | bench group (run C5) | runs | core-minutes | run of 33e4000 | budget |
   |---|---|---|---|---|
   | trim, blk_trim, blk_trim_settle, trim_macro | 69 | 17.7 | 110 | 10 |
   | model, model_wake | 6 | 12.9 | about 40 | 8 |
   | mc | 30 | 4.7 | 28 | 6 |
   | iq, tc, bufload, psrr, noise, stab, stab_buf, loopstep, ioff | 26 | 27.1 | part of 50 | 15 (with the rest) |
   | anystate | 93 | 210.4 | 67 | 20 |
   | ramp_mc | 60 | 155.6 | 53 | 20 |
   | wake, ramp_slow | 6 | 101.0 | 43 (with tc) | 15 |
   | ramp_fast, ramp_novddl, bias, flow, seq, block benches | 18 | 36.2 | part of 50 | |

   The benches that this change sized fell from about 200 to about 62
   core-minutes, with trim and the model over their budgets (entries 44
   and 45) and stab's two operating points and four AC sweeps on the
   schematic copy the largest of the settled benches (about 4 core-minutes
   a corner; an AC point costs 0.15 s there against 0.025 s in stab_buf's
   copy, a difference that was not traced). The start-up benches, which
   this change left alone, now dominate: under the shared load they read
   about three times their 33e4000 figures, so most of the whole run's
   time is theirs until they end a fixed time after a landed release.

   Run C6, `env time -v bash .ci/run` on a clean clone of commit 6d236b3
   with an empty HOME and nothing else on the 8-core machine, took 310
   core-minutes and 45 minutes. By the same measure: trim, blk_trim,
   blk_trim_settle and trim_macro 9.5 (budget 10), mc 2.1 (6), the settled
   benches 12.3 (stab 5.2, ioff 2.9), anystate 119.0 (20), ramp_mc 87.1
   (20), wake and ramp_slow 44.2 (15), ramp_fast and ramp_novddl 11.9, and
   the start-up fault's three runs 3.8. The model benches run several
   ngspice processes at once within a corner, so this measure does not give
   their core-minutes, and they were not measured otherwise.

47. **The 1 us step bound and reltol 1e-4, measured again** (review R31).
   Both were set against collapses at logic edges and at the release,
   whose cause the 10 fF node floor removed (entry 33). Measured on the
   settled benches at tt and slow (runs BL, `signoff sim` on scratch copies
   of bench bufload): with 2 us steps VREFB's kick read 58.0 and 74.5 us,
   with 5 us 61.9 and 74.9 us, against 55.9 and 74.0 us at 1 us, since the
   kick's recovery into a 0.1 % band is resolved by the step; with reltol
   1e-3 the kick at slow never came back within the band inside its 80 us
   (the window's length, a lower bound), and the DC load figure moved from
   0.0104 to 0.0109 %. The run cost 30 s instead of 38 s. Both settings
   stay for every bench that switches logic or judges a settling band.
   Bench loopstep, whose run switches nothing once it starts settled and
   whose loop has a time constant near 50 us, steps at up to 5 us: it reads
   11.4, 8.1 and 15.3 % (buffer on, 5 us) against 11.2, 7.8 and 14.9 % in
   run C3 (buffer off, 1 us, from the power-up); the two changes were not
   measured apart. A run costs about 11 s instead of 88 s. The start-up benches keep 1 us until their runs end at the
   release's landing.

## Crossings run outside CI

The crossings are eight more corners in crossings/burl_crossings.toml, which
includes the sign-off configuration: sf and fs at 2.0 V and 0 C
(sf_cold_low, fs_cold_low) and at 3.6 V and 70 C (sf_hot_high, fs_hot_high),
ss with res, cap and hbt bcs at 2.0 V (ss_bcs_cold at 0 C, ss_bcs_hot at
70 C), and ff with wcs at 3.6 V (ff_wcs_cold, ff_wcs_hot), each with the
drawn core extracted. `make crossings` runs every block bench and iq,
ramp_fast and wake there. Two runs were made, both with
`signoff sim crossings/burl_crossings.toml BENCHES --corner <the eight> -j 3`
(or -j 2):

- Run A, all eight benches, before the start-up's VREF sense and the last
  filter change (Rf was then 20 MOhm). Its iq, blk_stack and blk_ls figures
  stand for the final design, since neither change touches them: VREF
  0.911 V (ff_wcs_cold) to 1.011 V (ss_bcs_hot) and iq 118 to 182 nA;
  blk_stack alive at every crossing; blk_ls rises in 26 to 74 ns and holds
  its output under 20 mV with VDDL absent.
- Run B, blk_bias, blk_start, blk_filt, ramp_fast and wake, with the final
  filter and the start-up's VREF sense, before the 96 fF caps on SUA and
  SUAB and before the benches drove EN_CORE through the kit's buffers.
  blk_bias: 19.0 to 32.8 nA of bias and 51 to 65 mV on MN7 at every
  crossing. blk_filt: tau 105 to 242 us, rhigh's noise at 4kTR. blk_start:
  fires and releases at seven crossings, rising thresholds 0.70 to 0.86 V,
  released current 3.0 to 21.6 nA (the 5 nA budget is typical's only).
  ramp_fast: 0.18 to 1.24 ms, firing once. wake: settled VREF 0.911 to
  1.011 V, error at READY at most 0.015 %, READY at edge 64.

What failed there: three runs of run B stopped with 'timestep too small'
(ramp_fast at fs_cold_low and ff_wcs_cold, blk_start at fs_hot_high), the
numerical collapse at the start-up's release of entry 28, and at
ff_wcs_cold blk_start read its falling threshold at 0.865 V, above its
rising one (0.860 V), so that a release could chatter. After the fixes of
entry 28 (96 fF on SUA and SUAB, the benches' logic drivers), run C
(`signoff sim crossings/burl_crossings.toml blk_start ramp_fast --corner
ff_wcs_cold,fs_hot_high,fs_cold_low -j 2`) ran clean: ramp_fast starts in
0.64, 0.35 and 1.13 ms, firing once, and blk_start's thresholds are 0.860
and 0.610 V at ff_wcs_cold, 0.779 and 0.540 V at fs_hot_high, 0.738 and
0.632 V at fs_cold_low. The gate_oxide row (1.036 to
1.053 x VDD) and enlb_swing (1.338 V at the 1.32 V crossings) miss there as
at the corners (signoff/pending). function_tt, a typical-only row, reads
0.911 V at ff_wcs_cold, outside its 0.95 V bound; the every-corner row
function (0.85 to 1.15 V) holds at every crossing. The earlier crossings of
the first cut (ss at 3.6 V, ff at 2.0 V) are superseded by these.

## Mismatch with more samples (make mc-long)

`make mc-long` runs benches mc, ramp_mc and trim with 20 fixed-seed samples
(CI takes 10, and 30 of mc), on the extracted core, with the project's draw
and a second one (`--seed 2`), and then the trim search at the crossings
with 2 samples. Before the buffered output it ran benches mc_corners and
ramp_mc alone; that full run, on commit 6a308e0, made all 180 runs with no
failed simulation:

| bench, corner | samples | figure | min | max | mean, sigma |
|---|---|---|---|---|---|
| mc_corners, tt | 20 | VREF (V) | 0.9409 | 0.9853 | 0.9646, 1.19 % |
| mc_corners, slow | 20 | VREF (V) | 0.9787 | 1.0234 | 1.0026, 1.16 % |
| mc_corners, fast | 20 | VREF (V) | 0.9009 | 0.9447 | 0.9242, 1.22 % |
| ramp_mc, tt, 2.0 / 3.6 V | 20 each | start-up (ms) | 0.476 | 1.171 | |
| ramp_mc, slow, 2.0 / 3.6 V | 20 each | start-up (ms) | 0.640 | 1.536 | |
| ramp_mc, fast, 2.0 / 3.6 V | 20 each | start-up (ms) | 0.350 | 0.837 | |

Every sample keeps VREF inside 0.85 to 1.15 V, starts within 2 ms after a
10 us ramp and fires the start-up exactly once.

Second draws (review R27), before the buffered output: `signoff sim
signoff/burl.toml ramp_mc --corner slow --at vdd=2.0 --seed N` for N = 1 to
20, ten samples each on the extracted core. With the options of commit
7cd789b, two of the 200 runs stopped with 'timestep too small' (seeds 5 and
10) and five read 3.05 ms because VREF still moved 0.052 % over the run's
last 0.5 ms (seeds 4, 6, 12, 13, 16); every other run started in 0.63 to
1.63 ms and fired once. With the 10 fF node floor and runs of 4.05 ms past
the ramp (entries 33 and 34), seeds 4, 5, 6, 10, 12, 13, 16 and 21 to 25
(120 runs) had no failure: start-up 0.63 to 1.63 ms, VREF 0.973 to
1.030 V, one firing each. An earlier, partial run (42 runs, before the 1 us
step and the caps on X and Y) lost samples 3 and 16 at tt to the release
runaway of entry 28.

With the buffered output, `make mc-long` ran on commit 2e8658a, whose
benches stepped at up to 2 us (entry 42). The first draw made all 200 runs
with no failed simulation:

| bench, corner | samples | figure | min | max |
|---|---|---|---|---|
| mc, tt | 20 | VREF (V), sigma 1.34 % of the mean | 0.9441 | 0.9822 |
| ramp_mc, tt, 2.0 / 3.6 V | 20 each | start-up (ms) | 0.212 | 1.458 |
| ramp_mc, slow, 2.0 / 3.6 V | 20 each | start-up (ms) | 0.287 | 1.960 |
| ramp_mc, fast, 2.0 / 3.6 V | 20 each | start-up (ms) | 0.058 | 1.044 |
| trim, tt / slow / fast | 20 each | VREFB's error after the search (%) | 0.00001 | 0.179 |
| trim, tt / slow / fast | 20 each | largest step (%) | 0.382 | 0.494 |
| trim, slow and fast | 20 each | VREF (V) | 0.9001 | 1.0151 |

Every ramp fired the start-up once, no trim step went the wrong way, and
VREF's largest step on a code change was 0.0012 %. The slowest start-up,
1.960 ms at slow and 2.0 V (sample 3), is 40 us inside the 2 ms row. The
second draw made mc's 20 samples (VREF 0.9455 to 0.9866 V) and 24 trim
runs at slow and fast (error at most 0.156 %, steps at most 0.478 %, none
the wrong way), and lost trim at slow, sample 18, to the collapse at the
release of entry 42; the run was stopped there, and its ramp_mc runs and
the crossings were not made. The benches went back to a 1 us step, at
which that sample runs clean through the release. Both draws at the
committed 1 us step have not been run in full yet; signoff/pending keeps
that open.

On commit dda25b5's tree (the settled benches of entries 43 to 45), the
ramp runs of `make mc-long` were made for both draws, in two `signoff sim
signoff/burl.toml ramp_mc --samples 20` runs (the second with `--seed 2`)
on a copy of the tree, beside CI's clean-clone run; the ramp benches did
not change with the settled starts. The project's draw lost one of its 120
runs: tt at 2.0 V, sample 17, stopped with 'timestep too small' 245.9 us
into the run at node en_core, the EN_CORE driver's net where entries 28
and 42 saw the same collapse. The other 119 started in 0.058 to 1.959 ms
and fired the start-up once. The second draw made all 120 runs: 0.670 to
1.877 ms, one firing each. The mismatch part of the target (mc, trim and
blk_trim with 20 samples, both draws, and the trim search at the
crossings) was started after them and stopped when the clean-clone CI run
needed the cores: it had made mc's 20 samples (VREF 0.9418 to 0.9839 V)
and 12 of the first draw's 60 trim runs (error at most 0.162 %), and no
run failed. The target stays open in signoff/pending with the collapse
and the runs not made.
