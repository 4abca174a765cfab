* burl_bias: PTAT bias generator with clamp OTA
.subckt burl_bias VDD VSS ENH ENLB VB VN VREF_RAW VP
* PMOS mirror
XM10 VN VB VDD VDD sg13_hv_pmos w=4u l=4u $ W/L 1: moderate inversion at 25 nA (1/gm11 about 2 MOhm); VSG 0.70 V at slow leaves the legs headroom
XM11 VP VB VDD VDD sg13_hv_pmos w=4u l=4u $ matched to MP10
* MN5 diode
XM5 VN VN VSS VSS sg13_hv_nmos w=4u l=4u $ unit, 16 um2 for mismatch
* MN6, eight units
XM6A VP VN S7 VSS sg13_hv_nmos w=4u l=4u $ MN6 unit 1 of 8
XM6B VP VN S7 VSS sg13_hv_nmos w=4u l=4u $ MN6 unit 2 of 8
XM6C VP VN S7 VSS sg13_hv_nmos w=4u l=4u $ MN6 unit 3 of 8
XM6D VP VN S7 VSS sg13_hv_nmos w=4u l=4u $ MN6 unit 4 of 8
XM6E VP VN S7 VSS sg13_hv_nmos w=4u l=4u $ MN6 unit 5 of 8
XM6F VP VN S7 VSS sg13_hv_nmos w=4u l=4u $ MN6 unit 6 of 8
XM6G VP VN S7 VSS sg13_hv_nmos w=4u l=4u $ MN6 unit 7 of 8
XM6H VP VN S7 VSS sg13_hv_nmos w=4u l=4u $ MN6 unit 8 of 8
* MN7 deep-triode string
XM7A S7 VREF_RAW S7B VSS sg13_hv_nmos w=0.5u l=11.25u $ MN7 segment 1 of 4
XM7B S7B VREF_RAW S7C VSS sg13_hv_nmos w=0.5u l=11.25u $ MN7 segment 2 of 4
XM7C S7C VREF_RAW S7D VSS sg13_hv_nmos w=0.5u l=11.25u $ MN7 segment 3 of 4
XM7D S7D VREF_RAW VSS VSS sg13_hv_nmos w=0.5u l=11.25u $ MN7 segment 4 of 4
* clamp OTA
XOTA VDD VSS VP VN VB ENLB burl_ota
* Miller compensation
XCM VB VZ cap_cmim w=26u l=26u $ Cm 1 pF: with CDD at 6x Cm it is a seventh of C_VB, hence Rz
XRZ VZ VP VSS rhigh w=0.5u l=100u b=33 $ Rz about 10 MOhm (7400 squares): above 1/gm11 (2 MOhm), its LHP zero sits near p2 = gm11/C_VB
* VB to VDD
XCDD1 VDD VB cap_cmim w=45u l=45u $ 3 pF, half of CDD
XCDD2 VDD VB cap_cmim w=45u l=45u $ 3 pF, half of CDD
* VP clamp
* Without it VP slews back from a start-up pull at I_tail/Cm for over 2 ms.
* It carries nothing once VP = VN.
XMCL VP VP VN VSS sg13_hv_nmos w=0.5u l=1u $ VP clamp to VN + VTH; small, only its capacitance loads VP
* power-down switches
XMP1 VB ENH VDD VDD sg13_hv_pmos w=0.5u l=1u $ VB to VDD while off (ENH low): mirror and legs off
XMN1 VN ENLB VSS VSS sg13_hv_nmos w=0.5u l=1u $ VN to VSS while off: MN5, MN6 and the OTA tail off
.ends burl_bias
