BURL op_dump: every node of the settled macro, buffer on at code 31 and off at code 0
* The macro powers up from zero as in bench iq and settles for 3.5 ms; the
* node voltages at the end are the source of benches/settled.inc
* (scripts/gen_nodesets.py). One run with the buffer on, one with it off.
.include spice/burl.spice
.param bufon=1
.csparam vddl_cs={vddl}
* supplies rise from 0 in 20 us
vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
ven ens 0 pwl(0 0 50u 0 50.02u {vddl})
xben en_core ens vddl 0 sg13g2_buf_1
vbufs bufs 0 pwl(0 0 50u 0 50.02u {bufon*vddl})
xbbuf en_buf bufs vddl 0 sg13g2_buf_1
vbyp byps 0 pwl(0 0 50u 0 50.02u {vddl} 1.5149m {vddl} 1.51492m 0)
xbbyp byp byps vddl 0 sg13g2_buf_1
* code 31 with the buffer on, 0 with it off
vlo lo 0 0
xbcode code bufs vddl 0 sg13g2_buf_1
cen en_core 0 10f
cbyp byp 0 10f
cenbuf en_buf 0 10f
ccode code 0 50f
xdut vdd vddl 0 en_core byp en_buf code code code code code lo vref vrefb burl
cload vref 0 2p
cloadb vrefb 0 10p
.control
set filetype=binary
save all
tran 1u 3.5m
meas tran vref_on find v(vref) at=3.5m
write op_dump_on.raw
alterparam bufon=0
reset
tran 1u 3.5m
meas tran vref_off find v(vref) at=3.5m
write op_dump_off.raw
.endc
.end
