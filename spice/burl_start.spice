* burl_start: dual-output start-up
.subckt burl_start VDD VDDL VSS ENH ENHB ENL VREF_RAW VREF VP VB VN SUA SUAB
* local inverse of ENH
XMP1 ENHN ENH VDD VDD sg13_hv_pmos w=0.5u l=0.5u ; small logic inverter, drives two gates
XMN1 ENHN ENH VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; small logic inverter
* VREF_RAW and balance sense
XMP2 E1 ENHB VDD VDD sg13_hv_pmos w=0.5u l=0.5u ; enable switch in series with the sense load, open while ENHB is high
XMP3 X VB E1 VDD sg13_hv_pmos w=0.3u l=4u ; about 1/10 of the core's unit (4u/4u): 2.5 nA released, 2 to 10x that while VB is pulled
XMN2A X VREF_RAW S0 VSS sg13_hv_nmos w=0.3u l=7.5u ; segment 1 of 4 of a 30 um long sense NMOS (W/L 0.01): 19 nA at VGS 0.8 V, MP3's pull-state current
XMN2B S0 VREF_RAW S0B VSS sg13_hv_nmos w=0.3u l=7.5u ; segment 2 of 4
XMN2D S0B VREF S0C VSS sg13_hv_nmos w=0.3u l=7.5u ; segment 3 of 4, on VREF: a Cf left far under VREF_RAW (which drags VREF_RAW and the bias down) fires the pull too
XMN2E S0C VREF S1 VSS sg13_hv_nmos w=0.3u l=7.5u ; segment 4 of 4, on VREF
XMN2C S1 VP S4 VSS sg13_hv_nmos w=8u l=1u ; clamp balance: 8x a core unit's W/L at VGS = VP, so it limits the sense only once VP sits 140 mV or more under VN (clamp loop out of balance), and X rises
XMN3 S4 ENH VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; enable foot of the sense branch, open while ENH is low
XMP4 X ENH VDD VDD sg13_hv_pmos w=0.5u l=0.5u ; preset: X high while off, so the next enable pulls at once
XCX X VSS cap_cmim w=4u l=4u ; 25 fF: X swings at nA rates, so its fall at the release takes microseconds and each solver step sees a small move (design notes entry 28)
* second ratioed stage
XMN4 Y X VSS VSS sg13_hv_nmos w=0.3u l=2u ; turns on as X rises past 0.5 V; sinks far more than MP5
XMP5 Y VB E1 VDD sg13_hv_pmos w=0.3u l=4u ; load, as MP3: restores Y high once X is low; no current then
XCY Y VSS cap_cmim w=4u l=4u ; 25 fF, as on X: Y's rise at the release takes a few microseconds
* bias-current sense
XMP6 Z VB E1 VDD sg13_hv_pmos w=8u l=4u ; two core units: 40 to 50 nA live, at least 2x the reference at every corner
XMN6A Z VDDL S2A VSS sg13_hv_nmos w=0.3u l=10u ; reference sink, gate on VDDL: 0.05 nA at slow, 1.9 nA typical, 19 nA at fast
XMN6B S2A VDDL S2B VSS sg13_hv_nmos w=0.3u l=10u ; sink segment 2 of 6 (the model holds to L 10 um)
XMN6E S2B VDDL S2C VSS sg13_hv_nmos w=0.3u l=10u ; sink segment 3 of 6
XMN6F S2C VDDL S2D VSS sg13_hv_nmos w=0.3u l=10u ; sink segment 4 of 6
XMN6G S2D VDDL S2E VSS sg13_hv_nmos w=0.3u l=10u ; sink segment 5 of 6
XMN6H S2E VDDL S3 VSS sg13_hv_nmos w=0.3u l=10u ; sink segment 6 of 6
XMN6C S3 S3 S5 VSS sg13_hv_nmos w=2u l=1u ; diode under the sink: its VGS sets the sink's overdrive off VDDL
XMN6S S5 ENL VSS VSS sg13_hv_nmos w=1u l=0.5u ; enable switch at the foot; the long gates stay still, so their channel charge never kicks the string
XMN6D Z ENHN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; Z low while off, so the next enable pulls at once
* ZB = not Z
XMP7 ZB Z VDD VDD sg13_hv_pmos w=0.3u l=10u ; long inverter: Z moves at nA rates
XMN7 ZB Z VSS VSS sg13_hv_nmos w=0.3u l=10u ; long inverter
XMN4B Y ZB VSS VSS sg13_hv_nmos w=0.3u l=2u ; pull request from the current sense, as MN4
* SUA = NOR(Y, ENHB, ENHN)
XMP8 P1 ENHB VDD VDD sg13_hv_pmos w=1u l=0.5u ; series pull-up, ENHB low
XMP9 P2 ENHN P1 VDD sg13_hv_pmos w=1u l=0.5u ; series pull-up, ENH high
XMP14 SUA Y P2 VDD sg13_hv_pmos w=0.5u l=2u ; series pull-up, pull requested; long: little crowbar while Y slews
XMN8 SUA ENHB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; SUA low while ENHB high
XMN9 SUA ENHN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; SUA low while ENH low
XMN14 SUA Y VSS VSS sg13_hv_nmos w=0.3u l=2u ; SUA low once released; long: little crowbar while Y slews
* SUAB = not SUA
XMP15 SUAB SUA VDD VDD sg13_hv_pmos w=0.5u l=2u ; output inverter, long: slow edges on the switches and bypass gates it drives
XMN15 SUAB SUA VSS VSS sg13_hv_nmos w=0.3u l=2u ; output inverter, long
XCSUA SUA VSS cap_cmim w=8u l=8u ; 96 fF: the release, a regenerative edge, then takes hundreds of ns, not one
XCSUAB SUAB VSS cap_cmim w=8u l=8u ; 96 fF, as on SUA
* VB pull
* The long limiters keep their gates on a rail and short switches do the
* switching: a long channel's charge, dumped at once on a gate edge, drove
* their inner nodes far beyond the rails.
XMN10 VB SUA Q0 VSS sg13_hv_nmos w=1u l=0.5u ; pull switch, short: little charge on SUA's edges
XMN10A Q0 VDD Q1 VSS sg13_hv_nmos w=0.3u l=10u ; segment 1 of 12 of a 120 um long limiter: 0.22 uA at 2.0 V, 1.0 uA at 3.6 V
XMN10B Q1 VDD Q2 VSS sg13_hv_nmos w=0.3u l=10u ; segment 2 of 12
XMN10C Q2 VDD Q3 VSS sg13_hv_nmos w=0.3u l=10u ; segment 3 of 12
XMN10D Q3 VDD Q4 VSS sg13_hv_nmos w=0.3u l=10u ; segment 4 of 12
XMN10E Q4 VDD Q5 VSS sg13_hv_nmos w=0.3u l=10u ; segment 5 of 12
XMN10F Q5 VDD Q6 VSS sg13_hv_nmos w=0.3u l=10u ; segment 6 of 12
XMN10G Q6 VDD Q7 VSS sg13_hv_nmos w=0.3u l=10u ; segment 7 of 12
XMN10H Q7 VDD Q8 VSS sg13_hv_nmos w=0.3u l=10u ; segment 8 of 12
XMN10I Q8 VDD Q9 VSS sg13_hv_nmos w=0.3u l=10u ; segment 9 of 12
XMN10J Q9 VDD Q10 VSS sg13_hv_nmos w=0.3u l=10u ; segment 10 of 12
XMN10K Q10 VDD Q11 VSS sg13_hv_nmos w=0.3u l=10u ; segment 11 of 12
XMN10L Q11 VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ; segment 12 of 12
XMP10 K VB VDD VDD sg13_hv_pmos w=16u l=4u ; clamp diode (via MP11), 4 core units: each leg then carries 1/4 of the sink, 55 to 250 nA (2 to 10x I_B)
XMP11 VB SUAB K VDD sg13_hv_pmos w=1u l=0.5u ; closes the clamp diode onto VB while pulling; open when released
* VN pull
XMP12A R1 VSS VDD VDD sg13_hv_pmos w=0.3u l=10u ; segment 1 of 4 of a 40 um long limiter: 0.21 uA at 2.0 V, 0.93 uA at 3.6 V (VN 0.69 V)
XMP12B R2 VSS R1 VDD sg13_hv_pmos w=0.3u l=10u ; segment 2 of 4
XMP12C R3 VSS R2 VDD sg13_hv_pmos w=0.3u l=10u ; segment 3 of 4
XMP12D R4 VSS R3 VDD sg13_hv_pmos w=0.3u l=10u ; segment 4 of 4
XMP13 VN SUAB R4 VDD sg13_hv_pmos w=1u l=0.5u ; pull switch, short
* estimated wire loads
Cw_ENHN ENHN VSS 2f ; estimated wire load
Cw_E1 E1 VSS 1f ; estimated wire load
Cw_S0 S0 VSS 1f ; estimated wire load
Cw_S1 S1 VSS 1f ; estimated wire load
Cw_X X VSS 2f ; estimated wire load
Cw_Y Y VSS 2f ; estimated wire load
Cw_P1 P1 VSS 1f ; estimated wire load
Cw_P2 P2 VSS 1f ; estimated wire load
Cw_Q0 Q0 VSS 1f ; estimated wire load
Cw_K K VSS 2f ; estimated wire load
Cw_R1 R1 VSS 1f ; estimated wire load
.ends burl_start
