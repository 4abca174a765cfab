BURL trim: VREFB at every code, one run a sample, buffer on
* The macro wakes as in bench iq with EN_BUF high from the start, code 0,
* 10 pF on VREFB. From 3.5 ms, once VREF has settled at slow too, the code
* steps through 0 to 63, 30 us a code. The core never sees the code, so VREF
* must hold still while it steps.
.include spice/burl.spice
* supplies rise from 0 in 20 us (the run starts from the all-zero state)
vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
ven ens 0 pwl(0 0 50u 0 50.02u {vddl})
xben en_core ens vddl 0 sg13g2_buf_1
xbbuf en_buf ens vddl 0 sg13g2_buf_1
vbyp byps 0 pwl(0 0 50u 0 50.02u {vddl} 1.5149m {vddl} 1.51492m 0)
xbbyp byp byps vddl 0 sg13g2_buf_1
* code k from 3.5 ms + k x 30 us: bit b first rises at code 2^b; the code
* pins come through the kit's buffers on VDDL, as the sequencer's would (a
* 10 kOhm source on a 10 fF pin was the stiffest node of the run, and the
* timestep collapsed there on a code edge)
vt0 t0s 0 pulse(0 {vddl} 3530u 20n 20n 29.98u 60u)
vt1 t1s 0 pulse(0 {vddl} 3560u 20n 20n 59.98u 120u)
vt2 t2s 0 pulse(0 {vddl} 3620u 20n 20n 119.98u 240u)
vt3 t3s 0 pulse(0 {vddl} 3740u 20n 20n 239.98u 480u)
vt4 t4s 0 pulse(0 {vddl} 3980u 20n 20n 479.98u 960u)
vt5 t5s 0 pulse(0 {vddl} 4460u 20n 20n 959.98u 1920u)
xbt0 t0 t0s vddl 0 sg13g2_buf_1
xbt1 t1 t1s vddl 0 sg13g2_buf_1
xbt2 t2 t2s vddl 0 sg13g2_buf_1
xbt3 t3 t3s vddl 0 sg13g2_buf_1
xbt4 t4 t4s vddl 0 sg13g2_buf_1
xbt5 t5 t5s vddl 0 sg13g2_buf_1
* the macro's logic pins with their route, 10 fF each
cen en_core 0 10f
cbyp byp 0 10f
cenbuf en_buf 0 10f
ct0 t0 0 10f
ct1 t1 0 10f
ct2 t2 0 10f
ct3 t3 0 10f
ct4 t4 0 10f
ct5 t5 0 10f
xdut vdd vddl 0 en_core byp en_buf t0 t1 t2 t3 t4 t5 vref vrefb burl
cload vref 0 2p
cloadb vrefb 0 10p
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vrefb) v(xdut.vref_raw) i(vdd) @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
tran 1u 5.42m
let vref = v(vref)
let vrefb = v(vrefb)
let vref_raw = v(xdut.vref_raw)
let icopy = @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
let t_code0 = 0*time + 3.5m
let t_code = 0*time + 30u
wrdata trim.dat vref vrefb vref_raw icopy i(vdd) t_code0 t_code
.endc
.end
