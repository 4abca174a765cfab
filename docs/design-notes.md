# BURL design notes: failures met, their causes and fixes

Each entry is a design failure met while building BURL, with its cause and
the fix (or why it stands). Figures name the bench and whether they come from
the schematic; nothing here is from a drawn layout yet.

## Bias generator (burl_bias, burl_ota)

1. **Clamp loop phase margin 19 deg at the first cut** (Rz 1.6 MOhm, OTA tail
   1:4 of MN5; bench blk_bias, schematic, loop broken at VB with VREF_RAW held).
   Cause: the VB-to-VDD cap (6 pF, held against supply ripple) makes VB the
   heavy node, so the second pole is gm11/C_VB (about 13 kHz), not gm11/C_VP.
   Fix: tail cut to 1:16 (about 1.7 nA) and Rz raised to 10 MOhm, which puts a
   left-half-plane zero near that pole; the OTA's pair and load were made
   smaller to move the mirror pole up. 64 to 73 deg over tt, slow and fast.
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
   NMOS (0.92 V at 25 nA from a single device at 0 and 70 C), where the
   specification's paper had 1.145 V on its 0.5 um process. Attempts, all on
   the schematic with the bench bias: (1) unit W/L and finger width swept:
   flat at 0.893 V, 71 ppm/C (0.3 um fingers, the kit's minimum, give +30 to
   50 mV through the narrow-width effect); (2) all units at L 0.5 um: 0.956 V
   but about 180 ppm/C and 3 % mismatch; (3) only the base device MN18
   changed (L 0.5 to 14 um): 0.888 V at 43 ppm/C up to 1.007 V at 258 ppm/C,
   the higher VGS buying VREF at a positive TC of about (VREF - 0.89 V)/T.
   Chosen: MN18 at L 8 um, 0.961 V and 199 ppm/C at typical in blk_stack
   (0.918 V fast, 1.002 V slow), so that the function rows hold; the tc row
   is then at its limit (see signoff/pending).
6. **The stack bench printed nothing on its first runs.** Cause: ngspice
   vectors do not carry across analyses' plots, and `$&vec[expr]` is not
   allowed. Fix: each result is copied into a scalar, then into a `set`
   variable, before the next analysis.

## Benches

7. **Benches printed ngspice's own measure results as figures.** Cause: every
   `meas` result line has the 'name = number' form that signoff reads. Fix:
   the macro benches write tables with wrdata and benches/post.py prints the
   figures; block benches send their measures to /dev/null.
8. **The sequencer counted 27 clock edges for 48.** Cause: an adc_bridge with
   in_low below in_high passes through the unknown state on every edge, and
   Verilog counts 0 to X and X to 1 as two rising edges. Fix: one threshold,
   half of VDDL, for both.
