* burl_stack: PMOS legs and NMOS stack
.subckt burl_stack VDD VSS VB ENLB VREF_RAW
* legs
XMP16 A VB VDD VDD sg13_hv_pmos w=4u l=4u $ leg 1, unit of MP10: feeds MN12 (node A)
XMP17 C VB VDD VDD sg13_hv_pmos w=4u l=4u $ leg 2, unit of MP10: feeds MN14 (node C)
XMP18 E VB VDD VDD sg13_hv_pmos w=4u l=4u $ leg 3, unit of MP10: feeds MN16 (node E)
XMP19 VREF_RAW VB VDD VDD sg13_hv_pmos w=4u l=4u $ leg 4, unit of MP10: feeds MN17 (VREF_RAW)
* base device
XMN18 B A VSS VSS sg13_hv_nmos w=9.6u l=32u ng=32 $ the base device, 4 I_B, not a unit: 32 fingers of 0.3 um, L 32 um (W/L 0.3, 307 um2); its higher extrapolated threshold lifts the flat-TC level (VREF 0.96 V at about 160 ppm/C)
* stage 1, pair on B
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
* stage 2, pair on D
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
* stage 3, pair on F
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
* power-down
XMNOFF VREF_RAW ENLB VSS VSS sg13_hv_nmos w=0.5u l=1u $ small: VGS at most VDDL, pA leakage when on
.ends burl_stack
