BURL loopstep: the clamp loop's closed-loop step on the macro as simulated
* The enabled macro settles as in bench iq, then a 0.5 nA current step, with
* a 1 us edge, is injected into VB (the OTA's output and the mirror gates)
* at 3.2 ms, with the filter in. VB's overshoot over its new settled level
* shows the loop's damping on the extracted core (review R25).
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
cload vref 0 2p
* the step into VB
iinj 0 xdut.vb pwl(0 0 3.2m 0 3.201m 0.5n)
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.vref_raw) v(xdut.vb) @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
tran 1u 4.2m
let vref = v(vref)
let vref_raw = v(xdut.vref_raw)
let vb = v(xdut.vb)
let icopy = @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
let t_step = 0*time + 3.2m
wrdata loopstep.dat vref vref_raw vb icopy t_step
.endc
.end
