* burl_ota: five-transistor clamp OTA
.subckt burl_ota VDD VSS INP INN OUT ENLB
* input pair
XM1 VD INP CS VSS sg13_hv_nmos w=16u l=0.5u ng=2 $ non-inverting side, drain on the mirror diode; short L keeps VD and VP light
XM2 OUT INN CS VSS sg13_hv_nmos w=16u l=0.5u ng=2 $ inverting side, drain on OUT; matched to XM1
* mirror load
XM3 VD VD VDD VDD sg13_hv_pmos w=0.5u l=4u $ mirror diode; small, keeps the VD pole far above 3.5 kHz
XM4 OUT VD VDD VDD sg13_hv_pmos w=0.5u l=4u $ mirror output, matched to XM3
* tail
XM0 CS INN VSS VSS sg13_hv_nmos w=1u l=16u $ tail, W/L 1/16 of MN5: about I_B/15, sets gm and slew (I/Cm)
* off switch
XMS1 INP ENLB VSS VSS sg13_hv_nmos w=0.5u l=1u $ pulls INP (VP) low while off; small, leakage only
.ends burl_ota
