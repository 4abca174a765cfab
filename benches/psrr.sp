BURL psrr: rejection of VDD ripple at VREF, DC to 100 kHz, filter in
* Enabled, bypass open (the filter in), AC of 1 V on VDD. The operating
* point comes from a transient start (optran), and the run checks that the
* core is alive there (review R4).
.include spice/burl.spice
vdd vdd 0 dc {vdd} ac 1
vddl vddl 0 {vddl}
ven en_core 0 {vddl}
vbyp byp 0 0
xdut vdd vddl 0 en_core byp vref burl
cload vref 0 2p
.control
set wr_singlescale
set wr_vecnames
* the operating point from an 8 ms transient at full supply (ngspice's optran),
* as from a power-up, since Newton from a guess does not converge here
optran 0 0 0 5u 8m 20u
op
let vref_raw = v(xdut.vref_raw)
let icopy = @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
wrdata psrr_op.dat vref_raw icopy
ac dec 10 0.01 100k
let vref = v(vref)
wrdata psrr.dat vref
.endc
.end
