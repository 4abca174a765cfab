BURL bufload: VREFB under DC load and under kicks, supply current with the buffer on
* The macro wakes as in bench iq with EN_BUF high, code 31, 10 pF on VREFB.
* At 3.5 ms a 100 nA DC load is drawn from VREFB for 0.4 ms. From 4.0 ms
* a 1 pF cap, discharged, is joined to VREFB every 100 us for 80 us, three
* times; between joins it is shorted. The switches are the bench's own.
.include spice/burl.spice
* supplies rise from 0 in 20 us (the run starts from the all-zero state)
vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
ven ens 0 pwl(0 0 50u 0 50.02u {vddl})
xben en_core ens vddl 0 sg13g2_buf_1
xbbuf en_buf ens vddl 0 sg13g2_buf_1
vbyp byps 0 pwl(0 0 50u 0 50.02u {vddl} 1.5149m {vddl} 1.51492m 0)
xbbyp byp byps vddl 0 sg13g2_buf_1
* code 31: T0 to T4 high, T5 low
vlo lo 0 0
xbcode code ens vddl 0 sg13g2_buf_1
* the macro's logic pins with their route, 10 fF each
cen en_core 0 10f
cbyp byp 0 10f
cenbuf en_buf 0 10f
ccode code 0 50f
xdut vdd vddl 0 en_core byp en_buf code code code code code lo vref vrefb burl
cload vref 0 2p
cloadb vrefb 0 10p
* DC load, 100 nA sourced from VREFB over 1 us edges
iload vrefb 0 pwl(0 0 3.5m 0 3.501m 100n 3.9m 100n 3.901m 0)
* kicks: join at 4.0, 4.1 and 4.2 ms for 80 us, short from 85 to 98 us
vjoin join 0 pwl(0 0 4m 0 4.0001m 1 4.08m 1 4.0801m 0 4.1m 0 4.1001m 1 4.18m 1 4.1801m 0 4.2m 0 4.2001m 1 4.28m 1 4.2801m 0)
vdump dump 0 pwl(0 1 3.999m 1 3.9991m 0 4.085m 0 4.0851m 1 4.098m 1 4.0981m 0 4.185m 0 4.1851m 1 4.198m 1 4.1981m 0 4.285m 0 4.2851m 1)
sjoin vrefb kick join 0 swkick
sdump kick 0 dump 0 swkick
.model swkick sw vt=0.5 vh=0.1 ron=1k roff=1e14
ckick kick 0 1p
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vrefb) v(xdut.vref_raw) i(vdd) @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
tran 1u 4.3m
let vref = v(vref)
let vrefb = v(vrefb)
let vref_raw = v(xdut.vref_raw)
let icopy = @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
let t_load = 0*time + 3.5m
let t_unload = 0*time + 3.9m
let t_kick = 0*time + 4.0m
wrdata bufload.dat vref vrefb vref_raw icopy i(vdd) t_load t_unload t_kick
.endc
.end
