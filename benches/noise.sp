BURL noise: noise at VREF and VREFB, 10 Hz to 100 kHz, filter in (.noise estimate)
* Enabled, bypass open. ngspice has no periodic noise analysis; this is the
* small-signal noise of the settled macro at its operating point, found from
* the nodesets of benches/settled.inc and accepted by post.py settled
* (review R4). No KLU here.
.include spice/burl.spice
.param ns_byp=0 ns_code=31
.include benches/settled.inc
vdd vdd 0 dc {vdd} ac 1
vddl vddl 0 {vddl}
ven en_core 0 {vddl}
vbyp byp 0 0
* buffer on at code 31, 10 pF on VREFB
vlo lo 0 0
xdut vdd vddl 0 en_core byp en_core en_core en_core en_core en_core en_core lo vref vrefb burl
cload vref 0 2p
cloadb vrefb 0 10p
.control
set wr_singlescale
set wr_vecnames
op
set settled_tag = op
.include benches/settled_check.inc
let vrefb = v(vrefb)
wrdata noise_op.dat vrefb
noise v(vref) vdd dec 20 10 100k
setplot noise1
wrdata noise_density.dat onoise_spectrum
setplot noise2
wrdata noise.dat onoise_total
noise v(vrefb) vdd dec 20 10 100k
setplot noise3
wrdata noiseb_density.dat onoise_spectrum
setplot noise4
wrdata noiseb.dat onoise_total
.endc
.end
