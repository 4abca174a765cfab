* burl_ota: five-transistor clamp OTA of the BURL bias generator.
* Ports: VDD VSS INP INN OUT ENLB
*   INP   non-inverting input (VP, MN6's drain)
*   INN   inverting input (VN, MN5's diode node); it also gates the tail, so
*         the tail is a mirror of MN5 (W/L 1/16: about 1.7 nA at typical)
*   OUT   output, drives VB (the PMOS mirror gate)
*   ENLB  VDDL-level off signal, high while off: pulls INP to VSS, so the input
*         is defined while off and the output heads down on enable
* NMOS input pair in weak inversion, PMOS mirror load, NMOS tail gated by VN.
* The tail is 1:16 rather than 1:4: VB carries CDD (6 pF), so the loop's second
* pole is gm11/C_VB (about 13 kHz) and the OTA's gm must stay near
* gm11*Cm/C_VB/2 for 60 deg (unity gain gm/Cm about 3.5 kHz at typical).
* Budget: tail at most 10 nA (1.2 to 2.3 nA over corners); no current while off
* (VN, hence the tail, at VSS).
.subckt burl_ota VDD VSS INP INN OUT ENLB
* input pair: W/L 32 = 32x MN5's at 1/30 of its current, so the common source CS
* sits UT*ln(32*30)-ish above VSS: 124 mV at slow and 0 C (aim at least 100 mV)
XM1 VD INP CS VSS sg13_hv_nmos w=16u l=0.5u ng=2 $ non-inverting side, drain on the mirror diode; short L keeps VD and VP light
XM2 OUT INN CS VSS sg13_hv_nmos w=16u l=0.5u ng=2 $ inverting side, drain on OUT; matched to XM1
* PMOS mirror load, W/L 1/8 of MP10's: at about 1/30 of its current its VSG is
* near MP10's, so the balanced output sits near the mirror gate level
XM3 VD VD VDD VDD sg13_hv_pmos w=0.5u l=4u $ mirror diode; small, keeps the VD pole far above 3.5 kHz
XM4 OUT VD VDD VDD sg13_hv_pmos w=0.5u l=4u $ mirror output, matched to XM3
* tail: a quarter of MN5's W, 4x its L, gate on VN
XM0 CS INN VSS VSS sg13_hv_nmos w=1u l=16u $ tail, W/L 1/16 of MN5: about I_B/15, sets gm and slew (I/Cm)
* off switch (VGS at most VDDL, review R7)
XMS1 INP ENLB VSS VSS sg13_hv_nmos w=0.5u l=1u $ pulls INP (VP) low while off; small, leakage only
Cw_VD VD VSS 2f $ estimated wire load
Cw_CS CS VSS 2f $ estimated wire load
.ends burl_ota
