BURL mc: settled VREF of one mismatch sample
* signoff's fixed-seed samples, each a fresh run. The enabled, released
* macro is found as an operating point from the nodesets of
* benches/settled.inc and accepted by post.py settled. The buffer is on:
* VREF's DC level does not depend on it, since the buffer's input and its
* tail's gate on VN draw no current, and with the buffer off its pair's
* common source floats on leakage, which cost Newton up to 1000 iterations
* a sample.
.include spice/burl.spice
.param ns_byp=0 ns_code=0
.include benches/settled.inc
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ven ens 0 {vddl}
xben en_core ens vddl 0 sg13g2_buf_1
xbbuf en_buf ens vddl 0 sg13g2_buf_1
vbyp byps 0 0
xbbyp byp byps vddl 0 sg13g2_buf_1
* the macro's logic pins with their route, 10 fF each; code 0
cen en_core 0 10f
cbyp byp 0 10f
cenbuf en_buf 0 10f
vlo lo 0 0
xdut vdd vddl 0 en_core byp en_buf lo lo lo lo lo lo vref vrefb burl
cloadb vrefb 0 10p
* the 2 pF load of the specification
cload vref 0 2p
.control
set wr_singlescale
set wr_vecnames
op
set settled_tag = op
.include benches/settled_check.inc
let vref_v = v(vref)
echo "vref_v = $&vref_v"
.endc
.end
