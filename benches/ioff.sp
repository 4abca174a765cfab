BURL ioff: macro supply current off (VDD) after a power-down from the buffer on, and the VDDL current
* The enabled macro with the buffer on starts from its operating point,
* found from the nodesets of benches/settled.inc. EN_BUF falls alone at
* 10 us, and the supply current with the buffer off is read over the 90 us
* before EN_BUF rises again at 0.2 ms. EN_CORE and EN_BUF then fall together
* at 0.3 ms, as the sequencer drops both on EN, and the off currents are the
* means of the last 0.5 ms, from 1 ms after the power-down.
.include spice/burl.spice
.param ns_byp=0 ns_code=0
.include benches/settled.inc

* supplies; the drivers have their own VDDL, so that the macro's VDDL
* current is measured alone
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vddlb vddlb 0 {vddl}

* enable and buffer enable
ven ens 0 pwl(0 {vddl} 300u {vddl} 300.02u 0)
xben en_core ens vddlb 0 sg13g2_buf_1
venb enbs 0 pwl(0 {vddl} 10u {vddl} 10.02u 0 200u 0 200.02u {vddl} 300u {vddl} 300.02u 0)
xbbuf en_buf enbs vddlb 0 sg13g2_buf_1
vbyp byps 0 0
xbbyp byp byps vddlb 0 sg13g2_buf_1

* the macro's logic pins with their route, 10 fF each; code 0
cen en_core 0 10f
cbyp byp 0 10f
cenbuf en_buf 0 10f
vlo lo 0 0
xdut vdd vddl 0 en_core byp en_buf lo lo lo lo lo lo vref vrefb burl
cloadb vrefb 0 10p
cload vref 0 2p

.control
set wr_singlescale
set wr_vecnames
.include benches/settled_save.inc
save v(vref) v(vrefb) i(vdd) i(vddl)
tran 2u 1.8m
set settled_tag = op
.include benches/settled_check.inc
meas tran idd_bufoff avg i(vdd) from=110u to=200u
meas tran idd_off avg i(vdd) from=1.3m to=1.8m
meas tran iddl_off avg i(vddl) from=1.3m to=1.8m
meas tran vref_off_v avg v(vref) from=1.3m to=1.8m
meas tran vrefb_off_v avg v(vrefb) from=1.3m to=1.8m
let idd_buf_off_na = -idd_bufoff*1e9
let ioff_na = -idd_off*1e9
let iddl_off_na = -iddl_off*1e9
echo "idd_buf_off_na = $&idd_buf_off_na"
echo "ioff_na = $&ioff_na"
echo "iddl_off_na = $&iddl_off_na"
echo "vref_off_v = $&vref_off_v"
echo "vrefb_off_v = $&vrefb_off_v"
.endc
.end
