# BURL design notes: failures met, their causes and fixes

Each entry is a design failure met while building BURL, with its cause and
the fix (or why it stands). Figures name the bench and whether they come from
the schematic; nothing here is from a drawn layout yet.

## Bias generator (burl_bias, burl_ota)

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

## Output stack (burl_stack)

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

## Filter, level shifters and start-up (burl_filt, burl_ls, burl_start)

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
   1.052 x VDD; still over VDD (signoff/pending).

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
13. **Open: a core that collapses while enabled does not recover.** The
   start-up fires from an enable edge (its preset) or a supply ramp, and then
   senses VREF_RAW only; its sense load is a copy of the core's mirror, so it
   reads 'released' once the mirror is off. A scratch run at tt (not a CI
   bench) held VB at VDD for 0.5 ms through a bench switch while enabled:
   VREF_RAW sagged only to 0.944 V (the stack's current falls exponentially
   with its voltage), stayed above the start-up's falling threshold, and was
   still drifting, at 0.921 V, 7.4 ms after the release, as the OTA slews VB
   back on a starved tail. Cause: nothing in the start-up senses the bias
   current itself. Fix not built (signoff/pending, startup-collapse).

## Benches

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

## Crossings run outside CI

Each block bench and the iq and ramp_fast benches were run once with
`signoff sim signoff/burl.toml BENCH --corner slow --at vdd=3.6` (ss, 3.6 V,
0 C) and `--corner fast --at vdd=2.0` (ff, 2.0 V, 70 C), on the schematic.
All worked; nothing failed there. The figures that move most: the start-up's
rising threshold is 0.95 V at ss and 3.6 V (VREF_RAW 1.00 V there, a 50 mV
margin) and 0.63 V at ff and 2.0 V; the level shifter's rising edge takes
58 ns at ff and 2.0 V; ramp_fast starts in 0.61 ms (ss, 3.6 V) and 0.68 ms
(ff, 2.0 V); iq is 118 nA and 163 nA there. Not run: sf, fs, and res bcs
with ss (signoff/pending, crossings).
