* burl_core: the reference core of BURL, bias generator plus output stack.
* Ports: VDD VSS ENH ENLB VB VN VREF_RAW
*   VDD      macro supply, 2.0 to 3.6 V
*   VSS      ground, the shared p-substrate
*   ENH      enable at VDD level, high while on
*   ENLB     enable inverse at VDDL level (1.08 to 1.32 V), high while off
*   VB       PMOS mirror gate (the clamp OTA's output); the start-up pulls it down
*   VN       MN5's diode node; the start-up pulls it up
*   VREF_RAW the stack's output, before the filter; it also gates MN7
* The two halves close loop 3: VREF_RAW sets MN7's resistance, which sets the
* bias current I_B, which the four stack legs copy into the stack.
.subckt burl_core VDD VSS ENH ENLB VB VN VREF_RAW
* PTAT bias generator with its 5T clamp OTA (MN5, MN6, MN7, MP10, MP11)
XBIAS VDD VSS ENH ENLB VB VN VREF_RAW burl_bias
* four PMOS legs and the 12:12:12:1:1:1:1 subthreshold NMOS stack
XSTACK VDD VSS VB ENLB VREF_RAW burl_stack
.ends burl_core
