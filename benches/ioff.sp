BURL ioff: macro supply current off (VDD), and the VDDL current (review R6)
* The macro is first enabled and must come alive (review R4), then EN_CORE
* falls at 3 ms and the off currents are the means of the last 0.5 ms.
.include spice/burl.spice
* supplies rise from 0 in 20 us (the run starts from the all-zero state)
vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
* the drivers' own VDDL, so that the macro's VDDL current is measured alone
vddlb vddlb 0 pwl(0 0 20u {vddl})
ven ens 0 pwl(0 0 50u 0 50.02u {vddl} 3m {vddl} 3.00002m 0)
xben en_core ens vddlb 0 sg13g2_buf_1
vbyp byps 0 pwl(0 0 50u 0 50.02u {vddl} 1.5149m {vddl} 1.51492m 0)
xbbyp byp byps vddlb 0 sg13g2_buf_1
* the macro's logic pins with their route, 10 fF each
cen en_core 0 10f
cbyp byp 0 10f
* the buffered output off, code 0, its pins held low; VREFB with 10 pF
vlo lo 0 0
xdut vdd vddl 0 en_core byp lo lo lo lo lo lo lo vref vrefb burl
cloadb vrefb 0 10p
cload vref 0 2p
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.vref_raw) i(vdd) i(vddl) @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
tran 2u 7m
let vref = v(vref)
let vref_raw = v(xdut.vref_raw)
let icopy = @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
let t_off = 0*time + 3m
wrdata ioff.dat vref vref_raw icopy i(vdd) i(vddl) t_off
.endc
.end
