BURL ioff: macro supply current off (VDD), and the VDDL current (review R6)
* The macro is first enabled and must come alive (review R4), then EN_CORE
* falls at 3 ms and the off currents are the means of the last 0.5 ms.
.include spice/burl.spice
* supplies rise from 0 in 20 us (the run starts from the all-zero state)
vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
ven ens 0 pwl(0 0 50u 0 50.02u {vddl} 3m {vddl} 3.00002m 0)
ren ens en_core 1k
vbyp byps 0 pwl(0 0 50u 0 50.02u {vddl} 1.5149m {vddl} 1.51492m 0)
rbyp byps byp 1k
* the macro's logic pins with their route, 10 fF each
cen en_core 0 10f
cbyp byp 0 10f
xdut vdd vddl 0 en_core byp vref burl
cload vref 0 2p
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.vref_raw) i(vdd) i(vddl) @n.xdut.xcore.xbias.xm5.nsg13_hv_nmos[ids]
tran 2u 7m
let vref = v(vref)
let vref_raw = v(xdut.vref_raw)
let ib5 = @n.xdut.xcore.xbias.xm5.nsg13_hv_nmos[ids]
let t_off = 0*time + 3m
wrdata ioff.dat vref vref_raw ib5 i(vdd) i(vddl) t_off
.endc
.end
