* burl: BURL analog macro, top level
.subckt burl VDD VDDL VSS EN_CORE BYP VREF
* enable level shifter
XLSEN VDD VDDL VSS EN_CORE ENH ENHB ENLB burl_ls
* bypass level shifter
XLSBYP VDD VDDL VSS BYP BYPH BYPHB BYPL burl_ls
* reference core
XCORE VDD VSS ENH ENLB VB VN VREF_RAW VP burl_core
* start-up
XSTART VDD VDDL VSS ENH ENHB EN_CORE VREF_RAW VREF VP VB VN SUA SUAB burl_start
* output filter
XFILT VDD VSS BYPH BYPHB SUA SUAB ENLB VREF_RAW VREF burl_filt
* estimated wire loads, about 0.1 fF/um of route
Cw_enh ENH VSS 5f $ estimated wire load, about 50 um of route
Cw_enhb ENHB VSS 5f $ estimated wire load, about 50 um of route
Cw_enlb ENLB VSS 5f $ estimated wire load, about 50 um of route
Cw_byph BYPH VSS 3f $ estimated wire load, about 30 um of route
Cw_byphb BYPHB VSS 3f $ estimated wire load, about 30 um of route
Cw_bypl BYPL VSS 1f $ estimated wire load, about 10 um of route
Cw_vb VB VSS 5f $ estimated wire load, about 50 um of route
Cw_vn VN VSS 3f $ estimated wire load, about 30 um of route
Cw_vp VP VSS 3f $ estimated wire load, about 30 um of route
Cw_vref_raw VREF_RAW VSS 5f $ estimated wire load, about 50 um of route
Cw_sua SUA VSS 3f $ estimated wire load, about 30 um of route
Cw_suab SUAB VSS 3f $ estimated wire load, about 30 um of route
.ends burl
