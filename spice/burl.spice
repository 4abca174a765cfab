* burl: the BURL analog macro (top level, included by every bench deck).
* Power-gated nanoamp voltage reference on IHP SG13G2, VREF near 1.0 V.
* Ports: VDD VDDL VSS EN_CORE BYP VREF
*   VDD      macro supply, 2.0 to 3.6 V (sg13_hv devices only)
*   VDDL     the chip's 1.2 V always-on rail (1.08 to 1.32 V); feeds only the
*            level shifters' input side
*   VSS      ground
*   EN_CORE  enable from burl_seq, 1.2 V logic
*   BYP      filter bypass from burl_seq, 1.2 V logic (high for 48 cycles)
*   VREF     filtered reference output (2 pF load budgeted)
* This level holds only instances of the leaf blocks and the estimated wire
* loads of the nets that join them; it is not a listed cell, so a drawn
* burl_core replaces its schematic here.
.subckt burl VDD VDDL VSS EN_CORE BYP VREF
* enable level shifter: ENH/ENHB at VDD level, ENLB (its own VDDL inverter) for NMOS pull-downs
XLSEN VDD VDDL VSS EN_CORE ENH ENHB ENLB burl_ls
* bypass level shifter: BYPH/BYPHB close the filter's bypass gate; BYPL unused
XLSBYP VDD VDDL VSS BYP BYPH BYPHB BYPL burl_ls
* reference core: bias generator, clamp OTA, output stack
XCORE VDD VSS ENH ENLB VB VN VREF_RAW burl_core
* dual-output start-up: pulls VB down and VN up while VREF_RAW is low
XSTART VDD VSS ENH ENHB VREF_RAW VB VN SUA SUAB burl_start
* output low-pass with its two bypass gates and the off clamp on VREF
XFILT VDD VSS BYPH BYPHB SUA SUAB ENLB VREF_RAW VREF burl_filt
* estimated wire loads of the nets between blocks (about 0.1 fF/um of route)
Cw_enh ENH VSS 5f $ estimated wire load, about 50 um of route
Cw_enhb ENHB VSS 5f $ estimated wire load, about 50 um of route
Cw_enlb ENLB VSS 5f $ estimated wire load, about 50 um of route
Cw_byph BYPH VSS 3f $ estimated wire load, about 30 um of route
Cw_byphb BYPHB VSS 3f $ estimated wire load, about 30 um of route
Cw_bypl BYPL VSS 1f $ estimated wire load, about 10 um of route
Cw_vb VB VSS 5f $ estimated wire load, about 50 um of route
Cw_vn VN VSS 3f $ estimated wire load, about 30 um of route
Cw_vref_raw VREF_RAW VSS 5f $ estimated wire load, about 50 um of route
Cw_sua SUA VSS 3f $ estimated wire load, about 30 um of route
Cw_suab SUAB VSS 3f $ estimated wire load, about 30 um of route
.ends burl
