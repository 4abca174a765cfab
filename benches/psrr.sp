BURL psrr: rejection of VDD ripple at VREF and VREFB, DC to 100 kHz, filter in
* Enabled, bypass open (the filter in), AC of 1 V on VDD. The operating
* point comes from the nodesets of benches/settled.inc, and post.py settled
* accepts it (review R29).
.include spice/burl.spice
.param ns_byp=0 ns_code=31
.include benches/settled.inc
vdd vdd 0 dc {vdd} ac 1
vddl vddl 0 {vddl}
ven en_core 0 {vddl}
vbyp byp 0 0
* buffer on at code 31, VREFB loaded by 2, 10 and 20 pF in turn
vlo lo 0 0
xdut vdd vddl 0 en_core byp en_core en_core en_core en_core en_core en_core lo vref vrefb burl
cload vref 0 2p
cloadb vrefb 0 2p
.control
set wr_singlescale
set wr_vecnames
op
set settled_tag = op
.include benches/settled_check.inc
let vrefb = v(vrefb)
wrdata psrr_op.dat vrefb
ac dec 10 0.01 100k
let vref = v(vref)
wrdata psrr.dat vref
foreach load 2p 10p 20p
  alter cloadb = $load
  ac dec 10 0.01 100k
  let vrefb = v(vrefb)
  wrdata psrrb_{$load}.dat vrefb
end
.endc
.end
