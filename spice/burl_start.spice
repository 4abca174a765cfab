* burl_start: dual-output start-up of the BURL core.
* Ports: VDD VSS ENH ENHB VREF_RAW VB VN SUA SUAB
*   VDD      macro supply, 2.0 to 3.6 V
*   VSS      ground
*   ENH      enable at VDD level (en level shifter's Y), high while on
*   ENHB     its inverse at VDD level (the shifter's YB), low while on
*   VREF_RAW the core's output; sensed by one gate only (MN2)
*   VB       the core's PMOS mirror gate: pulled down while the start-up is active
*   VN       MN5's diode node: pulled up while the start-up is active
*   SUA      start-up active, VDD level: high while it pulls (closes the filter's second bypass)
*   SUAB     its inverse
* Sense: X is a ratioed node between MP3, about 1/10 of the core's unit
*   mirror PMOS (gate VB), and MN2, a 30 um long NMOS gated by VREF_RAW.
*   X high (VREF_RAW low) requests the pull. MN4/MP5 form a second ratioed
*   stage (gain, and no crowbar beyond MP5's nA), Y low = pull.
* Hysteresis comes from the pull itself: while pulling, the clamp sets VB so
*   that each core unit carries 1/4 of the sink (2 to 10x I_B), so MP3
*   carries 2 to 10x its released current and VREF_RAW must pass the rising
*   threshold (0.85 V at typical) for MN2 to win. Once released VB returns to
*   its live level, MP3 drops to about 2.5 nA and VREF_RAW must fall to the
*   falling threshold (0.63 V at typical) to fire again. Since VB can only
*   rise after a release, MP3's current only falls and a release cannot
*   undo itself (no chatter, review R8).
* SUA = NOR(Y, ENHB, not ENH): the pull needs ENH high and ENHB low (review
*   R3); off means SUA low, SUAB high.
* Pulls: VB through MN10 (a 120 um long NMOS gated by SUA, 0.22 uA at 2.0 V,
*   1.0 uA at 3.6 V) into the diode MP10 (four core units, switched onto VB
*   by MP11), so the legs' VSG stops at 0.65 to 0.85 V, far from full VDD
*   (review R7). VN through the 40 um long PMOS string MP12/MP13 (0.21 uA at
*   2.0 V, 0.93 uA at 3.6 V) into MN5.
* Off: MP4 presets X high while ENH is low, so an enable fires at once from
*   any state (VB at VDD and zero current, a slow supply ramp with the enable
*   high, or a re-enable while the core still discharges).
* Budget: released, only MP3's copy of the bias flows (2.5 to 3 nA at every
*   corner, aim 5 nA); off, leakage only (ENH low opens MN3, ENHB high MP2).
.subckt burl_start VDD VSS ENH ENHB VREF_RAW VB VN SUA SUAB
* local inverse of ENH (ENHB alone is not trusted, review R3)
XMP1 ENHN ENH VDD VDD sg13_hv_pmos w=0.5u l=0.5u ; small logic inverter, drives two gates
XMN1 ENHN ENH VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; small logic inverter
* sense branch
XMP2 E1 ENHB VDD VDD sg13_hv_pmos w=0.5u l=0.5u ; enable switch in series with the sense load, open while ENHB is high
XMP3 X VB E1 VDD sg13_hv_pmos w=0.3u l=4u ; about 1/10 of the core's unit (4u/4u): 2.5 nA released, 2 to 10x that while VB is pulled
XMN2A X VREF_RAW S0 VSS sg13_hv_nmos w=0.3u l=15u ; half of a 30 um long sense NMOS (W/L 0.01): 19 nA at VGS 0.8 V, MP3's pull-state current
XMN2B S0 VREF_RAW S1 VSS sg13_hv_nmos w=0.3u l=15u ; other half of the sense NMOS
XMN3 S1 ENH VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; enable foot of the sense branch, open while ENH is low
XMP4 X ENH VDD VDD sg13_hv_pmos w=0.5u l=0.5u ; preset: X high while off, so the next enable pulls at once
* second ratioed stage: gain, so that X need only pass MN4's threshold, with
* no crowbar current beyond MP5's copy of the bias (Y low while pulling)
XMN4 Y X VSS VSS sg13_hv_nmos w=0.3u l=2u ; turns on as X rises past 0.5 V; sinks far more than MP5
XMP5 Y VB E1 VDD sg13_hv_pmos w=0.3u l=4u ; load, as MP3: restores Y high once X is low; no current then
* SUA = NOR(Y, ENHB, ENHN)
XMP8 P1 ENHB VDD VDD sg13_hv_pmos w=1u l=0.5u ; series pull-up, ENHB low
XMP9 P2 ENHN P1 VDD sg13_hv_pmos w=1u l=0.5u ; series pull-up, ENH high
XMP14 SUA Y P2 VDD sg13_hv_pmos w=0.5u l=2u ; series pull-up, pull requested; long: little crowbar while Y slews
XMN8 SUA ENHB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; SUA low while ENHB high
XMN9 SUA ENHN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; SUA low while ENH low
XMN14 SUA Y VSS VSS sg13_hv_nmos w=0.3u l=2u ; SUA low once released; long: little crowbar while Y slews
* SUAB = not SUA; drives the filter TG's PMOS and the pull switches
XMP15 SUAB SUA VDD VDD sg13_hv_pmos w=1u l=0.5u ; output inverter
XMN15 SUAB SUA VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; output inverter
* VB pull: current-limited sink (four 30 um segments gated by SUA) into a
* diode-connected PMOS, so that VB stops 0.65 to 0.85 V below VDD
XMN10A VB SUA Q1 VSS sg13_hv_nmos w=0.3u l=30u ; segment 1 of 4 of a 120 um long sink: 0.22 uA at 2.0 V, 1.0 uA at 3.6 V
XMN10B Q1 SUA Q2 VSS sg13_hv_nmos w=0.3u l=30u ; segment 2 of 4
XMN10C Q2 SUA Q3 VSS sg13_hv_nmos w=0.3u l=30u ; segment 3 of 4
XMN10D Q3 SUA VSS VSS sg13_hv_nmos w=0.3u l=30u ; segment 4 of 4
XMP10 K VB VDD VDD sg13_hv_pmos w=16u l=4u ; clamp diode (via MP11), 4 core units: each leg then carries 1/4 of the sink, 55 to 250 nA (2 to 10x I_B)
XMP11 VB SUAB K VDD sg13_hv_pmos w=1u l=0.5u ; closes the clamp diode onto VB while pulling; open when released
* VN pull: long PMOS string gated by SUAB
XMP12 R1 SUAB VDD VDD sg13_hv_pmos w=0.3u l=20u ; segment 1 of 2 of a 40 um long source: 0.21 uA at 2.0 V, 0.93 uA at 3.6 V (VN 0.69 V)
XMP13 VN SUAB R1 VDD sg13_hv_pmos w=0.3u l=20u ; segment 2 of 2
* estimated wire loads
Cw_ENHN ENHN VSS 2f ; estimated wire load
Cw_E1 E1 VSS 1f ; estimated wire load
Cw_S0 S0 VSS 1f ; estimated wire load
Cw_S1 S1 VSS 1f ; estimated wire load
Cw_X X VSS 2f ; estimated wire load
Cw_Y Y VSS 2f ; estimated wire load
Cw_P1 P1 VSS 1f ; estimated wire load
Cw_P2 P2 VSS 1f ; estimated wire load
Cw_Q1 Q1 VSS 1f ; estimated wire load
Cw_Q2 Q2 VSS 1f ; estimated wire load
Cw_Q3 Q3 VSS 1f ; estimated wire load
Cw_K K VSS 2f ; estimated wire load
Cw_R1 R1 VSS 1f ; estimated wire load
.ends burl_start
