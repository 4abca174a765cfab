* burl_core: reference core, bias and stack
.subckt burl_core VDD VSS ENH ENLB VB VN VREF_RAW VP
* bias generator
XBIAS VDD VSS ENH ENLB VB VN VREF_RAW VP burl_bias
* legs and stack
XSTACK VDD VSS VB ENLB VREF_RAW burl_stack
.ends burl_core
