* burl_filt: output low-pass of BURL, VREF_RAW - Rf - VREF with Cf to VSS,
* two bypass transmission gates across Rf and an off clamp on VREF.
* Ports: VDD VSS BYPH BYPHB SUA SUAB ENLB VIN VOUT
*   VDD    macro supply, 2.0 to 3.6 V (PMOS bodies)
*   VSS    ground
*   BYPH   bypass from the sequencer, VDD level, high for its 48 cycles
*   BYPHB  its inverse, VDD level
*   SUA    start-up active, VDD level, high while the start-up pulls
*   SUAB   its inverse, VDD level
*   ENLB   enable inverse on VDDL (1.08 to 1.32 V), high while off
*   VIN    VREF_RAW, the core's output, about 1.0 V
*   VOUT   VREF, the filtered output (2 pF load outside)
* Rf: rhigh, 8 series serpentines of 5 legs of 76.5 um, w 0.5 um (weff
*   0.42 um in the model): 10 MOhm at typical, 13.3 MOhm at slow, 6.8 MOhm
*   at fast. Twice the plan's 5 MOhm: the corner near 1.4 kHz, not 2.9 kHz,
*   lifts the worst supply rejection (at the clamp loop's crossover, about
*   3 kHz) by about 6 dB (bench psrr; see the design notes).
* Cf: cap_cmim, two 55 x 55 um plates, 9.1 pF (10.1 pF at cap wcs).
* tau = Rf (Cf + 2 pF) = 10 M x 11.1 p = 110 us typical; at slow (res and cap
*   wcs: rsh 1700 ohm/sq, +6 % at 0 C from tc1 -2300 ppm/K, Cf +10 %)
*   13.3 M x 12.0 p = 160 us. kT/C over 11 pF: 19 uVrms. Cf is charged
*   through the bypass (BYPH for 48 cycles, SUA while the start-up pulls), so
*   tau does not add to the wake-up.
* Bypass: small complementary TGs (2 um / 0.5 um each side): 1.2 kOhm at
*   typical, at most 48 kOhm at slow (2.0 V) over VIN 0.85 to 1.15 V, where
*   the NMOS has VGS = VDD - VIN; the step each leaves on Cf when it opens is
*   0.35 mV at typical, 0.46 mV at fast (limit 1 mV).
* Budget: no static current; leakage at most 1 nA.
.subckt burl_filt VDD VSS BYPH BYPHB SUA SUAB ENLB VIN VOUT
* Rf, 10 MOhm as eight equal segments (each b=4: five 76.5 um legs, four bends)
XR1 VIN R1 VSS rhigh w=0.5u l=76.5u b=4 ; 1.25 MOhm: 5 legs of 76.5 um + 4 bends
XR2 R1 R2 VSS rhigh w=0.5u l=76.5u b=4 ; 1.25 MOhm, as XR1
XR3 R2 R3 VSS rhigh w=0.5u l=76.5u b=4 ; 1.25 MOhm, as XR1
XR4 R3 R4 VSS rhigh w=0.5u l=76.5u b=4 ; 1.25 MOhm, as XR1
XR5 R4 R5 VSS rhigh w=0.5u l=76.5u b=4 ; 1.25 MOhm, as XR1
XR6 R5 R6 VSS rhigh w=0.5u l=76.5u b=4 ; 1.25 MOhm, as XR1
XR7 R6 R7 VSS rhigh w=0.5u l=76.5u b=4 ; 1.25 MOhm, as XR1
XR8 R7 VOUT VSS rhigh w=0.5u l=76.5u b=4 ; 1.25 MOhm, as XR1
* Cf, 9.1 pF: with the 2 pF load, tau 110 us at typical
XC1 VOUT VSS cap_cmim w=55u l=55u ; 4.55 pF, half of Cf (55 x 55 um at 1.5 fF/um2)
XC2 VOUT VSS cap_cmim w=55u l=55u ; 4.55 pF, the other half
* bypass TG closed while BYPH is high (sequencer's 48 cycles)
XMN1 VIN BYPH VOUT VSS sg13_hv_nmos w=2u l=0.5u ; VGS = VDD - VIN, weakest at slow; 1 um2 gate keeps the injection step under 0.5 mV
XMP1 VIN BYPHB VOUT VDD sg13_hv_pmos w=2u l=0.5u ; VSG 1.0 V at VIN 1.0 V, covers low VIN where MN1 fades; equal to MN1 so their charges cancel
* bypass TG closed while SUA is high (start-up pulling, review R8)
XMN2 VIN SUA VOUT VSS sg13_hv_nmos w=2u l=0.5u ; as MN1
XMP2 VIN SUAB VOUT VDD sg13_hv_pmos w=2u l=0.5u ; as MP1
* off clamp: VREF to VSS while ENLB (VDDL level, VGS at most 1.32 V) is high
XMN3 VOUT ENLB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; discharges 11 pF in about 1 us at VGS 1.08 V
* estimated wire loads of the internal Rf nodes
Cw_R1 R1 VSS 2f ; estimated wire load
Cw_R2 R2 VSS 2f ; estimated wire load
Cw_R3 R3 VSS 2f ; estimated wire load
Cw_R4 R4 VSS 2f ; estimated wire load
Cw_R5 R5 VSS 2f ; estimated wire load
Cw_R6 R6 VSS 2f ; estimated wire load
Cw_R7 R7 VSS 2f ; estimated wire load
.ends burl_filt
