* burl_stack: output stack of BURL, four PMOS legs and the seven-NMOS stack.
* Ports: VDD VSS VB ENLB VREF_RAW
*   VDD       macro supply, 2.0 to 3.6 V
*   VSS       ground, the shared p-substrate (body of every NMOS)
*   VB        PMOS mirror gate from burl_bias (1:1 to MP10/MP11); at VDD while off
*   ENLB      VDDL-level enable inverse (1.08 to 1.32 V), high while off
*   VREF_RAW  the reference, before the filter; it also gates MN7 in burl_bias
*
* Topology: three stacked self-cascode stages and a base device, all bodies at VSS.
*   MP16 feeds A:  MN12 (12 units, diode, gate A) sits on B; MN18 (the base, gate A)
*                  is the base device, B to VSS, and sinks all four legs (4 I_B).
*   MP17 feeds C:  MN14 (12 units, diode, gate C) sits on D; MN13 (1 unit, gate C)
*                  D to B, carries 3 I_B.
*   MP18 feeds E:  MN16 (12 units, diode, gate E) sits on F; MN15 (1 unit, gate E)
*                  F to D, carries 2 I_B.
*   MP19 feeds VREF_RAW: MN17 (1 unit, diode) VREF_RAW to F, carries I_B.
* Every device's current is set by the legs through KCL; every leg ends in a diode.
* Taking the pairs that share a source (MN12/MN13 on B, MN14/MN15 on D, MN16/MN17
* on F), the gate moves with the body at VSS, so each difference is eta*UT*ln(12 k):
*   VREF_RAW = VGS18(4 I_B) + [VGS13(3I) - VGS12(I)] + [VGS15(2I) - VGS14(I)]
*                           + [VGS17(I) - VGS16(I)]
*            = VGS18 + eta*UT*ln(12*3 * 12*2 * 12*1) = VGS18 + 9.25 eta*UT
* (equivalently B, D, F are self-cascode taps, UT*ln(1 + 12 k) apart, and MN17's
* body effect scales their sum by eta). At typical, with MN18 a unit like the
* others: VGS18 about 0.57 V (CTAT), PTAT sum about 0.32 V, VREF_RAW about
* 0.89 V with I_B rising as in burl_bias, and a flat TC (blk_stack: 71 ppm/C).
* The flat-TC level of any such stack is, to first order, the base device's
* extrapolated (0 K) threshold: along the chain every other gate-source drop
* is cancelled by one at the same source voltage. With a unit base device
* that level is near 0.89 V on this kit. So the base device MN18 is not a
* unit: a large device of many narrow (0.3 um) fingers and long L at W/L 0.3,
* whose narrow-width and long-channel thresholds sit higher, and whose higher
* VGS lifts VREF_RAW to about 0.96 V at typical for the function rows, at
* 150 to 175 ppm/C over the corners (bench tc; see the design notes). The
* 12:1 pairs (MN12/MN13 on B, MN14/MN15 on D, MN16/MN17 on F) keep their units.
* Unit NMOS: W 2.4 um in 8 fingers of 0.3 um, L 1.5 um (W/L 1.6, 3.6 um2 of gate).
*   The narrow fingers raise the threshold (narrow-width effect), which lifts the
*   flat-TC VREF by about 30 mV; W/L 1.6 keeps the units in weak inversion.
*   3.6 um2 gives sigma(VTH) = 7 mV/sqrt(3.6) = 3.7 mV a unit; VREF sees the
*   three one-unit devices MN13, MN15, MN17 with unity weight (MN18, 307 um2,
*   adds 0.4 mV), so sigma(VREF) about 6.5 mV (0.7 %).
* PMOS unit: W 4 um, L 4 um, the same unit as MP10/MP11 in burl_bias.
* Budget: 4 x I_B (100 nA at typical) from VDD; off: leakage only (under 1 nA).
.subckt burl_stack VDD VSS VB ENLB VREF_RAW
* ---- legs: four equal PMOS mirrors of MP10 (I_B each)
XMP16 A VB VDD VDD sg13_hv_pmos w=4u l=4u $ leg 1, unit of MP10: feeds MN12 (node A)
XMP17 C VB VDD VDD sg13_hv_pmos w=4u l=4u $ leg 2, unit of MP10: feeds MN14 (node C)
XMP18 E VB VDD VDD sg13_hv_pmos w=4u l=4u $ leg 3, unit of MP10: feeds MN16 (node E)
XMP19 VREF_RAW VB VDD VDD sg13_hv_pmos w=4u l=4u $ leg 4, unit of MP10: feeds MN17 (VREF_RAW)
* ---- base device at 4 I_B, source at VSS: the CTAT VGS18
XMN18 B A VSS VSS sg13_hv_nmos w=9.6u l=32u ng=32 $ the base device, 4 I_B, not a unit: 32 fingers of 0.3 um, L 32 um (W/L 0.3, 307 um2); its higher extrapolated threshold lifts the flat-TC level (VREF 0.96 V at about 160 ppm/C)
* ---- stage 1: MN12 (12 units, diode on A) over MN18; pair MN12/MN13 on B
XMN12_01 A A B VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN12 unit 1 of 12: 12:1 to MN13
XMN12_02 A A B VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN12 unit 2 of 12
XMN12_03 A A B VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN12 unit 3 of 12
XMN12_04 A A B VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN12 unit 4 of 12
XMN12_05 A A B VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN12 unit 5 of 12
XMN12_06 A A B VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN12 unit 6 of 12
XMN12_07 A A B VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN12 unit 7 of 12
XMN12_08 A A B VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN12 unit 8 of 12
XMN12_09 A A B VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN12 unit 9 of 12
XMN12_10 A A B VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN12 unit 10 of 12
XMN12_11 A A B VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN12 unit 11 of 12
XMN12_12 A A B VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN12 unit 12 of 12
XMN13 D C B VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ 1 unit at 3 I_B: VGS13 - VGS12 = eta UT ln 36
* ---- stage 2: MN14 (12 units, diode on C) over MN13; pair MN14/MN15 on D
XMN14_01 C C D VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN14 unit 1 of 12: 12:1 to MN15
XMN14_02 C C D VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN14 unit 2 of 12
XMN14_03 C C D VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN14 unit 3 of 12
XMN14_04 C C D VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN14 unit 4 of 12
XMN14_05 C C D VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN14 unit 5 of 12
XMN14_06 C C D VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN14 unit 6 of 12
XMN14_07 C C D VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN14 unit 7 of 12
XMN14_08 C C D VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN14 unit 8 of 12
XMN14_09 C C D VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN14 unit 9 of 12
XMN14_10 C C D VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN14 unit 10 of 12
XMN14_11 C C D VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN14 unit 11 of 12
XMN14_12 C C D VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN14 unit 12 of 12
XMN15 F E D VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ 1 unit at 2 I_B: VGS15 - VGS14 = eta UT ln 24
* ---- stage 3: MN16 (12 units, diode on E) over MN15; pair MN16/MN17 on F
XMN16_01 E E F VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN16 unit 1 of 12: 12:1 to MN17
XMN16_02 E E F VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN16 unit 2 of 12
XMN16_03 E E F VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN16 unit 3 of 12
XMN16_04 E E F VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN16 unit 4 of 12
XMN16_05 E E F VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN16 unit 5 of 12
XMN16_06 E E F VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN16 unit 6 of 12
XMN16_07 E E F VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN16 unit 7 of 12
XMN16_08 E E F VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN16 unit 8 of 12
XMN16_09 E E F VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN16 unit 9 of 12
XMN16_10 E E F VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN16 unit 10 of 12
XMN16_11 E E F VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN16 unit 11 of 12
XMN16_12 E E F VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ MN16 unit 12 of 12
XMN17 VREF_RAW VREF_RAW F VSS sg13_hv_nmos w=2.4u l=1.5u ng=8 $ 1 unit at I_B: VGS17 - VGS16 = eta UT ln 12
* ---- power-down: VREF_RAW to VSS while off (ENLB high); A, C, E bleed through their diodes
XMNOFF VREF_RAW ENLB VSS VSS sg13_hv_nmos w=0.5u l=1u $ small: VGS at most VDDL, pA leakage when on
Cw_A A VSS 3f $ estimated wire load (12-unit group)
Cw_B B VSS 3f $ estimated wire load (12-unit group)
Cw_C C VSS 3f $ estimated wire load (12-unit group)
Cw_D D VSS 3f $ estimated wire load (12-unit group)
Cw_E E VSS 3f $ estimated wire load (12-unit group)
Cw_F F VSS 3f $ estimated wire load (12-unit group)
.ends burl_stack
