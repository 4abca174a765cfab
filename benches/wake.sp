BURL wake: the whole macro with its sequencer, loaded by 2 pF
* burl_seq runs in d_cosim (Icarus); its outputs reach burl through the kit's
* sg13g2_buf_1 on VDDL. The 32.768 kHz clock, reset and en come through 1 kOhm
* with 20 ns edges; reset is released at 30 us, once VDDL is up. en is
* synchronous: it rises 1 us after clock edge 3, so edge 0 is clock edge 4
* (132.07 us); READY is due at edge 64 (2.085 ms) and
* the run lasts 3.2 ms past it (review R5).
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
* small input loads of the sequencer's pins
cclk clk 0 5f
crst rst_n 0 5f
cen en 0 5f
aadc [clk rst_n en] [dclk drst_n den] seq_in
.model seq_in adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=1n fall_delay=1n
aseq [dclk drst_n den] [den_core dbyp dready] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/burl_seq.vvp"] delay=1n
adac [den_core dbyp dready] [en_core_d byp_d ready_d] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddl} t_rise=5n t_fall=5n
* the kit's buffers on VDDL drive the macro's logic inputs and READY
xben en_core en_core_d vddl 0 sg13g2_buf_1
xbbyp byp byp_d vddl 0 sg13g2_buf_1
xbrdy ready ready_d vddl 0 sg13g2_buf_1
cready ready 0 5f
xdut vdd vddl 0 en_core byp vref burl
cload vref 0 2p
.control
set wr_singlescale
set wr_vecnames
set filetype=binary
save all @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
tran 2u 5.3m
let vref = v(vref)
let vref_raw = v(xdut.vref_raw)
let icopy = @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
let en_core = v(en_core)
let ready = v(ready)
let vddl_final = 0*time + vecmax(v(vddl))
let venlb = v(xdut.enlb)
wrdata wake.dat vref vref_raw icopy en_core ready vddl_final venlb
* every node, for the gate voltages of every device (review R12)
write wake.raw
.endc
.end
