* burl_bias: PTAT bias generator of BURL with its 5T clamp OTA.
* Ports: VDD VSS ENH ENLB VB VN VREF_RAW
*   VB        PMOS mirror gate (OTA output); drives MP10, MP11 and the stack legs
*   VN        MN5's diode node (the OTA's inverting input and tail gate)
*   VREF_RAW  gates MN7, the deep-triode degeneration
*   ENH       VDD-level enable, high while on; ENLB VDDL-level, high while off
* MN5 (1 unit) and MN6 (8 units) share gate and body, carry equal currents from
* MP10/MP11 and sit in weak inversion, so VDS(MN7) = UT ln 8 (54 mV at 27 C,
* review R2) and I_B = UT ln8 * K7 uCox (VREF_RAW - VTH), K7 = 0.5/45.
* The OTA (in+ VP, in- VN, out VB) closes loop 2 (MP11, MN6, MN7, negative)
* over loop 1 (MP10, MN5, positive). Miller Cm with nulling Rz from VB to VP
* compensates it (review R1); CDD from VB to VDD holds the legs' VSG.
* A small clamp (XMCL) bounds VP during start-up; it carries nothing when settled.
* Budget: 2 x 25 nA branches + OTA tail about 1.7 nA (52 nA) at typical;
* off: leakage only (under 0.1 nA at ff, 3.6 V, 70 C).
.subckt burl_bias VDD VSS ENH ENLB VB VN VREF_RAW
* PMOS mirror, unit device shared with the stack legs MP16-MP19
XM10 VN VB VDD VDD sg13_hv_pmos w=4u l=4u $ W/L 1: moderate inversion at 25 nA (1/gm11 about 2 MOhm); VSG 0.70 V at slow leaves the legs headroom
XM11 VP VB VDD VDD sg13_hv_pmos w=4u l=4u $ matched to MP10
* MN5: one unit; W/L 1 keeps it in weak inversion (IC about 0.07) at 25 nA
XM5 VN VN VSS VSS sg13_hv_nmos w=4u l=4u $ unit, 16 um2 for mismatch
* MN6: 8 units of MN5: VDS(MN7) = UT ln 8
XM6A VP VN S7 VSS sg13_hv_nmos w=4u l=4u $ MN6 unit 1 of 8
XM6B VP VN S7 VSS sg13_hv_nmos w=4u l=4u $ MN6 unit 2 of 8
XM6C VP VN S7 VSS sg13_hv_nmos w=4u l=4u $ MN6 unit 3 of 8
XM6D VP VN S7 VSS sg13_hv_nmos w=4u l=4u $ MN6 unit 4 of 8
XM6E VP VN S7 VSS sg13_hv_nmos w=4u l=4u $ MN6 unit 5 of 8
XM6F VP VN S7 VSS sg13_hv_nmos w=4u l=4u $ MN6 unit 6 of 8
XM6G VP VN S7 VSS sg13_hv_nmos w=4u l=4u $ MN6 unit 7 of 8
XM6H VP VN S7 VSS sg13_hv_nmos w=4u l=4u $ MN6 unit 8 of 8
* MN7: deep-triode string, W 0.5 um, total L 45 um (K7 = 1/90) for 25 nA at VREF_RAW 1.0 V
XM7A S7 VREF_RAW S7B VSS sg13_hv_nmos w=0.5u l=11.25u $ MN7 segment 1 of 4
XM7B S7B VREF_RAW S7C VSS sg13_hv_nmos w=0.5u l=11.25u $ MN7 segment 2 of 4
XM7C S7C VREF_RAW S7D VSS sg13_hv_nmos w=0.5u l=11.25u $ MN7 segment 3 of 4
XM7D S7D VREF_RAW VSS VSS sg13_hv_nmos w=0.5u l=11.25u $ MN7 segment 4 of 4
* 5T clamp OTA: in+ VP, in- VN, out VB
XOTA VDD VSS VP VN VB ENLB burl_ota
* compensation (review R1): Miller Cm across MP11 with nulling Rz. CDD makes VB
* the heavy node, so p2 = gm11/C_VB (about 13 kHz), not gm11/C_VP; Rz above
* 1/gm11 puts the zero 1/(Cm (Rz - 1/gm11)) in the left half plane near p2.
XCM VB VZ cap_cmim w=26u l=26u $ Cm 1 pF: with CDD at 6x Cm it is a seventh of C_VB, hence Rz
XRZ VZ VP VSS rhigh w=0.5u l=100u b=33 $ Rz about 10 MOhm (7400 squares): above 1/gm11 (2 MOhm), its LHP zero sits near p2 = gm11/C_VB
* VB to VDD: holds the legs' VSG against supply ripple, at least 5x Cm
XCDD1 VDD VB cap_cmim w=45u l=45u $ 3 pF, half of CDD
XCDD2 VDD VB cap_cmim w=45u l=45u $ 3 pF, half of CDD
* start-up aid: while the start-up pulls VB down, MP11 drives VP far above VN
* and the Miller loop slews it back only at I_tail/Cm (1 to 2 mV/us), for over
* 2 ms from VDD; this clamp holds VP within one VTH of VN (settling 0.5-1.2 ms). At the operating point VP = VN, so VDS = 0
* and it carries nothing.
XMCL VP VP VN VSS sg13_hv_nmos w=0.5u l=1u $ VP clamp to VN + VTH; small, only its capacitance loads VP
* power-down switches
XMP1 VB ENH VDD VDD sg13_hv_pmos w=0.5u l=1u $ VB to VDD while off (ENH low): mirror and legs off
XMN1 VN ENLB VSS VSS sg13_hv_nmos w=0.5u l=1u $ VN to VSS while off: MN5, MN6 and the OTA tail off
Cw_VP VP VSS 2f $ estimated wire load
Cw_VZ VZ VSS 2f $ estimated wire load
Cw_S7 S7 VSS 2f $ estimated wire load
Cw_S7B S7B VSS 1f $ estimated wire load
Cw_S7C S7C VSS 1f $ estimated wire load
Cw_S7D S7D VSS 1f $ estimated wire load
.ends burl_bias
