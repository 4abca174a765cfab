* burl_filt: output low-pass and bypass
.subckt burl_filt VDD VSS BYPH BYPHB SUA SUAB ENLB VIN VOUT
* Rf, ten segments
XR1 VIN R1 VSS rhigh w=0.5u l=76.5u b=4 ; 1.25 MOhm: 5 legs of 76.5 um + 4 bends; ten in series make 12.5 MOhm
XR2 R1 R2 VSS rhigh w=0.5u l=76.5u b=4 ; 1.25 MOhm, as XR1
XR3 R2 R3 VSS rhigh w=0.5u l=76.5u b=4 ; 1.25 MOhm, as XR1
XR4 R3 R4 VSS rhigh w=0.5u l=76.5u b=4 ; 1.25 MOhm, as XR1
XR5 R4 R5 VSS rhigh w=0.5u l=76.5u b=4 ; 1.25 MOhm, as XR1
XR6 R5 R6 VSS rhigh w=0.5u l=76.5u b=4 ; 1.25 MOhm, as XR1
XR7 R6 R7 VSS rhigh w=0.5u l=76.5u b=4 ; 1.25 MOhm, as XR1
XR8 R7 R8 VSS rhigh w=0.5u l=76.5u b=4 ; 1.25 MOhm, as XR1
XR9 R8 R9 VSS rhigh w=0.5u l=76.5u b=4 ; 1.25 MOhm, as XR1
XR10 R9 VOUT VSS rhigh w=0.5u l=76.5u b=4 ; 1.25 MOhm, as XR1
* Cf, two plates
XC1 VOUT VSS cap_cmim w=61.5u l=61.5u ; 5.7 pF, half of Cf: with Rf the corner sits near 1 kHz, under the clamp loop's crossover; Cf hangs on VREF_RAW through the bypass, so more would slow the start-up
XC2 VOUT VSS cap_cmim w=61.5u l=61.5u ; 5.7 pF, the other half
* bypass for the sequencer
XMN1 VIN BYPH VOUT VSS sg13_hv_nmos w=2u l=0.5u ; VGS = VDD - VIN, weakest at slow; 1 um2 gate keeps the injection step under 0.5 mV
XMP1 VIN BYPHB VOUT VDD sg13_hv_pmos w=2u l=0.5u ; VSG 1.0 V at VIN 1.0 V, covers low VIN where MN1 fades; equal to MN1 so their charges cancel
* bypass for the start-up
XMN2 VIN SUA VOUT VSS sg13_hv_nmos w=2u l=0.5u ; as MN1
XMP2 VIN SUAB VOUT VDD sg13_hv_pmos w=2u l=0.5u ; as MP1
* off clamp
XMN3 VOUT ENLB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; discharges 11 pF in about 1 us at VGS 1.08 V
* estimated wire loads
Cw_R1 R1 VSS 2f ; estimated wire load
Cw_R2 R2 VSS 2f ; estimated wire load
Cw_R3 R3 VSS 2f ; estimated wire load
Cw_R4 R4 VSS 2f ; estimated wire load
Cw_R5 R5 VSS 2f ; estimated wire load
Cw_R6 R6 VSS 2f ; estimated wire load
Cw_R7 R7 VSS 2f ; estimated wire load
Cw_R8 R8 VSS 2f ; estimated wire load
Cw_R9 R9 VSS 2f ; estimated wire load
.ends burl_filt
