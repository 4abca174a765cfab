* Shared body of the ramp_fast and ramp_slow benches (the deck sets tramp).
* VDD rises from 0 in tramp with VDDL already up and en held high, so the
* level shifters raise ENH as VDD comes; the sequencer is idle, so BYP is low
* and the filter is in (review R8). The run lasts 4 ms past the ramp; t_start
* is the time after the ramp until VREF stays within 1 % of its final value
* (the mean of the last 0.5 ms), and the start-up's firings are counted.
.include spice/burl.spice
.csparam tramp={tramp}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddl vddl 0 {vddl}
ven ens 0 {vddl}
ren ens en_core 1k
vbyp byps 0 0
rbyp byps byp 1k
* the macro's logic pins with their route, 10 fF each
cen en_core 0 10f
cbyp byp 0 10f
xdut vdd vddl 0 en_core byp vref burl
cload vref 0 2p
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) v(xdut.vref_raw) v(xdut.sua) @n.xdut.xcore.xbias.xm5.nsg13_hv_nmos[ids]
let tstop = tramp + 4m
let tstep = tramp / 50
if tstep > 2u
  let tstep = 2u
end
tran $&tstep $&tstop
let vref = v(vref)
let vref_raw = v(xdut.vref_raw)
let ib5 = @n.xdut.xcore.xbias.xm5.nsg13_hv_nmos[ids]
let sua = v(xdut.sua)
let t_ramp_end = 0*time + tramp
let vdd = v(vdd)
wrdata ramp.dat vref vref_raw ib5 sua vdd t_ramp_end
.endc
