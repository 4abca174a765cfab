BURL iq: supply current on, settled
* Also the mc bench (signoff's fixed-seed samples, each a fresh run).
* EN_CORE and BYP come as 1.2 V logic through the kit's sg13g2_buf_1 on VDDL, in the
* sequencer's order: both rise at 50 us, BYP falls 48 sleep-clock cycles later.
.include spice/burl.spice
* supplies rise from 0 in 20 us (the run starts from the all-zero state)
vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
ven ens 0 pwl(0 0 50u 0 50.02u {vddl})
xben en_core ens vddl 0 sg13g2_buf_1
vbyp byps 0 pwl(0 0 50u 0 50.02u {vddl} 1.5149m {vddl} 1.51492m 0)
xbbyp byp byps vddl 0 sg13g2_buf_1
* the macro's logic pins with their route, 10 fF each
cen en_core 0 10f
cbyp byp 0 10f
* the buffered output off, code 0, its pins held low; VREFB with 10 pF
vlo lo 0 0
xdut vdd vddl 0 en_core byp lo lo lo lo lo lo lo vref vrefb burl
cloadb vrefb 0 10p
* the 2 pF load of the specification
cload vref 0 2p
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.vref_raw) i(vdd) @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
tran 1u 4m
let vref = v(vref)
let vref_raw = v(xdut.vref_raw)
let icopy = @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
wrdata iq.dat vref vref_raw icopy i(vdd)
.endc
.end
