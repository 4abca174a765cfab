BURL iq: supply current on, settled, with the bias figures of review R2
* Also the mc bench (signoff's fixed-seed samples, each a fresh run).
* EN_CORE and BYP come as 1.2 V logic through 1 kOhm with 20 ns edges, in the
* sequencer's order: both rise at 50 us, BYP falls 48 sleep-clock cycles later.
.include spice/burl.spice
* supplies rise from 0 in 20 us (the run starts from the all-zero state)
vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
ven ens 0 pwl(0 0 50u 0 50.02u {vddl})
ren ens en_core 1k
vbyp byps 0 pwl(0 0 50u 0 50.02u {vddl} 1.5149m {vddl} 1.51492m 0)
rbyp byps byp 1k
* the macro's logic pins with their route, 10 fF each
cen en_core 0 10f
cbyp byp 0 10f
xdut vdd vddl 0 en_core byp vref burl
* the 2 pF load of the specification
cload vref 0 2p
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.vref_raw) v(xdut.xcore.xbias.s7) i(vdd) @n.xdut.xcore.xbias.xm5.nsg13_hv_nmos[ids]
tran 2u 5m
let vref = v(vref)
let vref_raw = v(xdut.vref_raw)
let s7 = v(xdut.xcore.xbias.s7)
let ib5 = @n.xdut.xcore.xbias.xm5.nsg13_hv_nmos[ids]
wrdata iq.dat vref vref_raw s7 ib5 i(vdd)
.endc
.end
