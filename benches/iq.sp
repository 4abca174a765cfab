BURL iq: supply current on, settled
* The enabled, released macro with the buffer off is found as an operating
* point from the nodesets of benches/settled_off.inc; post.py settled
* accepts it only without ngspice's transient fallback, with the start-up
* released and every level shifter at its rails. EN_CORE comes as 1.2 V
* logic through the kit's sg13g2_buf_1.
.include spice/burl.spice
.param ns_byp=0 ns_code=0
.include benches/settled_off.inc
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ven ens 0 {vddl}
xben en_core ens vddl 0 sg13g2_buf_1
vbyp byps 0 0
xbbyp byp byps vddl 0 sg13g2_buf_1
* the buffered output off, code 0, its pins held low; VREFB with 10 pF
vlo lo 0 0
xdut vdd vddl 0 en_core byp lo lo lo lo lo lo lo vref vrefb burl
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
let iq_na = -i(vdd)*1e9
echo "vref_v = $&vref_v"
echo "iq_na = $&iq_na"
.endc
.end
