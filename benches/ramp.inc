* Shared body of the ramp_fast and ramp_slow benches (the deck sets tramp).
* VDD rises from 0 in tramp with VDDL already up and en held high, so the
* level shifters raise ENH as VDD comes; the sequencer is idle, so BYP is low
* and the filter is in (review R8). The run lasts 4.05 ms past the ramp. t_start
* counts from the moment VDD passes 2.0 V, the lowest supply of the
* specification (review R10), until VREF stays within 1 % of its final value
* (the mean of the last 0.5 ms); the start-up's firings are counted.
.include spice/burl.spice
.csparam tramp={tramp}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddl vddl 0 {vddl}
ven ens 0 {vddl}
xben en_core ens vddl 0 sg13g2_buf_1
vbyp byps 0 0
xbbyp byp byps vddl 0 sg13g2_buf_1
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
save v(vref) v(vdd) v(xdut.vref_raw) v(xdut.sua) @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
* the ramp's corners are breakpoints, so a 1 us step resolves the 10 us ramp; a
* 2 us step left the start-up's release to the solver in one jump for some
* mismatch samples
let tstop = tramp + 4.05m
tran 1u $&tstop
let vref = v(vref)
let vref_raw = v(xdut.vref_raw)
let icopy = @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
let sua = v(xdut.sua)
let t_ramp_end = 0*time + tramp
let vdd = v(vdd)
wrdata ramp.dat vref vref_raw icopy sua vdd t_ramp_end
.endc
