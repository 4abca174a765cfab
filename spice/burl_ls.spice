* burl_ls: one-bit cross-coupled level shifter, 1.2 V logic (VDDL) to the
* macro supply VDD (2.0 to 3.6 V), sg13_hv devices only.
* Ports: VDD VDDL VSS A Y YB AL
*   VDD   macro supply, 2.0 to 3.6 V
*   VDDL  logic supply, 1.08 to 1.32 V (may be absent, 0 V, or come up late)
*   VSS   ground
*   A     input, 1.2 V logic on VDDL
*   Y     A at VDD level
*   YB    inverse of A at VDD level
*   AL    inverse of A on VDDL, from the shifter's own input inverter
* Operation: MN1 (gate A) pulls YB down, MN2 (gate AL) pulls Y down; the
* cross-coupled PMOS MP1/MP2 restore the other side to VDD. The pull-downs
* are wide and the PMOS long, so the NMOS win at VDDL 1.08 V against VDD 3.6 V.
* Power-up without VDDL (review R3): A = AL = 0, both pull-downs are off, so
* the pair is made asymmetric: Y is held to VSS by C1 and the keeper MN3,
* YB is coupled to VDD by C2 and MP1 is the stronger PMOS. The pair comes up
* with Y low and YB high from VDD alone; every device then sits at VGS = 0
* or VDS = 0, so only leakage flows.
* Budget: at most 1 nA static (leakage) in either state.
.subckt burl_ls VDD VDDL VSS A Y YB AL
* input inverter on VDDL; its PMOS sits in its own n-well on VDDL (an inverter
* of the VDDL domain: with its body at VDD it would carry 2.5 V of reverse
* body bias and barely turn on at 1.08 V)
XMP0 AL A VDDL VDDL sg13_hv_pmos w=1u l=0.5u ; 2x MN0: symmetric inverter on 1.2 V, drives MN2's 3 um2 gate
XMN0 AL A VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; minimum-class inverter NMOS, AL = 0 whenever VDDL = 0
* pull-downs, driven from VDDL levels
XMN1 YB A VSS VSS sg13_hv_nmos w=2u l=0.5u ; W/L 4: at VGS 1.08 V, ss, it still sinks about twice what MP1 gives at VSG 3.6 V; small, so its gate-drain charge drives YB little below VSS on an edge
XMN2 Y AL VSS VSS sg13_hv_nmos w=2u l=0.5u ; same as MN1 so both edges are driven alike
* cross-coupled PMOS loads, long so that the pull-downs win
XMP1 YB Y VDD VDD sg13_hv_pmos w=0.4u l=4u ; W/L 0.1; the stronger of the pair: favours YB high at power-up
XMP2 Y YB VDD VDD sg13_hv_pmos w=0.3u l=4u ; W/L 0.075; the weaker: Y loses the race at power-up
* keeper: holds Y low while YB is high (power-up and VDDL absent); off once
* MN1 has pulled YB below its threshold, so it never fights MP2 for long
XMN3 Y YB VSS VSS sg13_hv_nmos w=0.3u l=1u ; weak (W/L 0.3): holds Y at power-up, off once YB falls; short, so its gate charge couples YB's edge little into Y
* power-up bias caps: Y to VSS, YB to VDD (96 fF each, over 20x the
* device capacitance that couples Y to VDD: MP2 drain, MP1 gate)
XC1 Y VSS cap_cmim w=8u l=8u ; 96 fF: Y follows VSS while VDD ramps, and dilutes the gate-drain charge that YB's edges couple into Y (no dip below VSS, review R7)
XC2 YB VDD cap_cmim w=8u l=8u ; 96 fF: YB follows VDD while VDD ramps, and dilutes the charge that Y's edges couple into YB
* every net of this cell is a port; their estimated wire loads sit at the top
* level (spice/burl.spice), where the route between blocks is
.ends burl_ls
