BURL loopstep: the clamp loop's closed-loop step on the macro as simulated
* The enabled macro starts from its operating point, found from the
* nodesets of benches/settled.inc, with the buffer on, since with it off its
* pair's common source floats and no sound operating point was found at
* slow. A 0.5 nA current step, with a 1 us edge, is injected into VB (the
* OTA's output and the mirror gates) at 0.2 ms, with the filter in. Nothing
* switches in the run, so it steps at up to 5 us (a tenth of the loop's
* time constant). VB's overshoot over its new settled level
* shows the loop's damping on the extracted core (review R25).
.include spice/burl.spice
.param ns_byp=0 ns_code=0
.include benches/settled.inc
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ven ens 0 {vddl}
xben en_core ens vddl 0 sg13g2_buf_1
xbbuf en_buf ens vddl 0 sg13g2_buf_1
cenbuf en_buf 0 10f
vbyp byps 0 0
xbbyp byp byps vddl 0 sg13g2_buf_1
* the macro's logic pins with their route, 10 fF each
cen en_core 0 10f
cbyp byp 0 10f
* the buffered output on, code 0, its code pins held low; VREFB with 10 pF
vlo lo 0 0
xdut vdd vddl 0 en_core byp en_buf lo lo lo lo lo lo vref vrefb burl
cloadb vrefb 0 10p
cload vref 0 2p
* the step into VB
iinj 0 xdut.vb pwl(0 0 0.2m 0 0.201m 0.5n)
.control
set wr_singlescale
set wr_vecnames
.include benches/settled_save.inc
save v(vref) v(xdut.vb)
tran 5u 1.0m
set settled_tag = op
.include benches/settled_check.inc
let vref = v(vref)
let vref_raw = v(xdut.vref_raw)
let vb = v(xdut.vb)
let icopy = @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
let t_step = 0*time + 0.2m
wrdata loopstep.dat vref vref_raw vb icopy t_step
.endc
.end
