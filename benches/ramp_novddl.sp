BURL ramp_novddl: VDD comes up while VDDL is absent, or 1 ms late (review R3)
* VDD rises from 0 in 10 us. Case 'absent': VDDL stays at 0 V (and with it
* the sequencer's en). Case 'late': VDDL rises 1 ms after the ramp, with en
* tied to it, and the macro must then start. While VDDL is absent the level
* shifters must hold the macro off: I(VDD) at most 10 nA once the ramp's
* displacement current has passed (from 0.3 ms), and ENH below 0.2 V.
.include spice/burl.spice
.param tvddl=1.01m
vdd vdd 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 {tvddl} 0 {tvddl+10u} {vddl})
xben en_core vddl vddl 0 sg13g2_buf_1
vbyp byp 0 0
* the macro's logic pins with their route, 10 fF each
cen en_core 0 10f
cbyp byp 0 10f
* EN_BUF and the code's pins are asked high too, through kit buffers on VDDL,
* so that with VDDL absent only the level shifters keep the buffer off at code 0
xbbuf en_buf vddl vddl 0 sg13g2_buf_1
xbtrim tcode vddl vddl 0 sg13g2_buf_1
cenbuf en_buf 0 10f
ctcode tcode 0 60f
xdut vdd vddl 0 en_core byp en_buf tcode tcode tcode tcode tcode tcode vref vrefb burl
cload vref 0 2p
cloadb vrefb 0 10p
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vrefb) v(xdut.vref_raw) v(xdut.enh) v(xdut.ebh) v(xdut.t0h) v(xdut.t5h) i(vdd) @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
* case absent: VDDL never rises within the run
alterparam tvddl=10
reset
tran 2u 1.01m
let enh = v(xdut.enh)
let ebh = v(xdut.ebh)
let t0h = v(xdut.t0h)
let t5h = v(xdut.t5h)
let vrefb = v(vrefb)
let t_vddl = 0*time + 1.01m
let t_quiet = 0*time + 0.3m
wrdata novddl_absent.dat enh ebh t0h t5h vrefb i(vdd) t_vddl t_quiet
* case late: VDDL 1 ms after the ramp; then the macro must come alive
alterparam tvddl=1.01m
reset
tran 2u 5.1m
let enh = v(xdut.enh)
let ebh = v(xdut.ebh)
let t0h = v(xdut.t0h)
let t5h = v(xdut.t5h)
let vrefb = v(vrefb)
let vref = v(vref)
let vref_raw = v(xdut.vref_raw)
let icopy = @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
let t_vddl = 0*time + 1.01m
let t_quiet = 0*time + 0.3m
wrdata novddl_late.dat enh ebh t0h t5h vrefb i(vdd) vref vref_raw icopy t_vddl t_quiet
.endc
.end
