* burl_ls: 1.2 V to VDD level shifter
.subckt burl_ls VDD VDDL VSS A Y YB AL
* input inverter on VDDL
* MP0's well is on VDDL, since with its body at VDD it would barely turn on at 1.08 V.
XMP0 AL A VDDL VDDL sg13_hv_pmos w=1u l=0.5u ; 2x MN0: symmetric inverter on 1.2 V, drives MN2's 3 um2 gate
XMN0 AL A VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; minimum-class inverter NMOS, AL = 0 whenever VDDL = 0
* pull-downs
XMN1 YB A VSS VSS sg13_hv_nmos w=2u l=0.5u ; W/L 4: at VGS 1.08 V, ss, it still sinks about twice what MP1 gives at VSG 3.6 V; small, so its gate-drain charge drives YB little below VSS on an edge
XMN2 Y AL VSS VSS sg13_hv_nmos w=2u l=0.5u ; same as MN1 so both edges are driven alike
* cross-coupled loads
XMP1 YB Y VDD VDD sg13_hv_pmos w=0.4u l=4u ; W/L 0.1; the stronger of the pair: favours YB high at power-up
XMP2 Y YB VDD VDD sg13_hv_pmos w=0.3u l=4u ; W/L 0.075; the weaker: Y loses the race at power-up
* power-up keeper
XMN3 Y YB VSS VSS sg13_hv_nmos w=0.3u l=1u ; weak (W/L 0.3): holds Y at power-up, off once YB falls; short, so its gate charge couples YB's edge little into Y
* power-up bias caps
XC1 Y VSS cap_cmim w=8u l=8u ; 96 fF: Y follows VSS while VDD ramps, and dilutes the gate-drain charge that YB's edges couple into Y (no dip below VSS, review R7)
XC2 YB VDD cap_cmim w=8u l=8u ; 96 fF: YB follows VDD while VDD ramps, and dilutes the charge that Y's edges couple into YB
* Every net here is a port, so the wire loads sit in spice/burl.spice.
.ends burl_ls
