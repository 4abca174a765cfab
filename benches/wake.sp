BURL wake: the whole macro with its sequencer, loaded by 2 pF on VREF and 10 pF on VREFB
* burl_seq runs in d_cosim (Icarus); its outputs reach burl through the kit's
* sg13g2_buf_1 on VDDL. The 32.768 kHz clock, reset, en and en_buf come
* through 1 kOhm with 20 ns edges; reset is released at 30 us, once VDDL is
* up. en and en_buf are synchronous: they rise 1 us after clock edge 3, so
* edge 0 is clock edge 4 (132.07 us); READY and READYB are due at edge 64
* (2.085 ms). en_buf falls 1 us after clock edge 98 and rises 1 us after
* edge 114, so READYB rises again at clock edge 179 (5.473 ms). The code is
* 32. The run lasts 3.9 ms past READY (review R5).
.include spice/burl.spice
* supplies rise from 0 in 20 us (the run starts from the all-zero state)
vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
vclk clks 0 pulse(0 {vddl} 10u 20n 20n 15.2388u 30.517578u)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 30u 0 30.02u {vddl})
rrst rsts rst_n 1k
ven ens 0 pwl(0 0 102.55u 0 102.57u {vddl})
ren ens en 1k
venbuf enbufs 0 pwl(0 0 102.55u 0 102.57u {vddl} 3.001723m {vddl} 3.001743m 0 3.490004m 0 3.490024m {vddl})
renbuf enbufs en_buf_in 1k
* the code, 32, held
vtrim5 trim5 0 {vddl}
vtrimlo trimlo 0 0
* small input loads of the sequencer's pins
cclk clk 0 5f
crst rst_n 0 5f
cen en 0 5f
cenbuf en_buf_in 0 5f
* d_cosim takes a vector port's bits most significant first
aadc [clk rst_n en en_buf_in trim5 trimlo trimlo trimlo trimlo trimlo] [dclk drst_n den denbuf dt5 dt4 dt3 dt2 dt1 dt0] seq_in
.model seq_in adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=1n fall_delay=1n
aseq [dclk drst_n den denbuf dt5 dt4 dt3 dt2 dt1 dt0] [den_core dbyp dready den_buf dq5 dq4 dq3 dq2 dq1 dq0 dreadyb] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/burl_seq.vvp"] delay=1n
adac [den_core dbyp dready den_buf dq5 dq4 dq3 dq2 dq1 dq0 dreadyb] [en_core_d byp_d ready_d en_buf_d t5_d t4_d t3_d t2_d t1_d t0_d readyb_d] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddl} t_rise=5n t_fall=5n
* the kit's buffers on VDDL drive the macro's logic inputs, READY and READYB
xben en_core en_core_d vddl 0 sg13g2_buf_1
xbbyp byp byp_d vddl 0 sg13g2_buf_1
xbenbuf en_buf en_buf_d vddl 0 sg13g2_buf_1
xbt0 t0 t0_d vddl 0 sg13g2_buf_1
xbt1 t1 t1_d vddl 0 sg13g2_buf_1
xbt2 t2 t2_d vddl 0 sg13g2_buf_1
xbt3 t3 t3_d vddl 0 sg13g2_buf_1
xbt4 t4 t4_d vddl 0 sg13g2_buf_1
xbt5 t5 t5_d vddl 0 sg13g2_buf_1
xbrdy ready ready_d vddl 0 sg13g2_buf_1
xbrdyb readyb readyb_d vddl 0 sg13g2_buf_1
cready ready 0 5f
creadyb readyb 0 5f
xdut vdd vddl 0 en_core byp en_buf t0 t1 t2 t3 t4 t5 vref vrefb burl
cload vref 0 2p
cloadb vrefb 0 10p
.control
set wr_singlescale
set wr_vecnames
set filetype=binary
save all @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
tran 2u 6m
let vref = v(vref)
let vrefb = v(vrefb)
let vref_raw = v(xdut.vref_raw)
let icopy = @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
let en_core = v(en_core)
let en_buf = v(en_buf)
let ready = v(ready)
let readyb = v(readyb)
let vddl_final = 0*time + vecmax(v(vddl))
let venlb = v(xdut.enlb)
wrdata wake.dat vref vrefb vref_raw icopy en_core en_buf ready readyb vddl_final venlb
* every node, for the gate voltages of every device (review R12)
write wake.raw
.endc
.end
