BURL bufload: VREFB under DC load and under kicks, supply current with the buffer on
* The enabled macro with the buffer on at code 31 is found as an operating
* point from the nodesets of benches/settled.inc, 10 pF on VREFB. A DC sweep
* of the load from 0 to 100 nA sourced gives the load figure. A transient
* from the operating point then joins a discharged 1 pF cap to VREFB every
* 100 us for 80 us, three times from 20 us; between joins it is shorted. The
* switches are the bench's own.
.include spice/burl.spice
.param ns_byp=0 ns_code=31
.include benches/settled.inc

* supplies, enable and buffer enable
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ven ens 0 {vddl}
xben en_core ens vddl 0 sg13g2_buf_1
xbbuf en_buf ens vddl 0 sg13g2_buf_1
vbyp byps 0 0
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

* DC load sourced from VREFB, swept
iload vrefb 0 dc 0

* kicks: join at 20, 120 and 220 us for 80 us, short from 85 to 98 us after each
vjoin join 0 pwl(0 0 20u 0 20.1u 1 100u 1 100.1u 0 120u 0 120.1u 1 200u 1 200.1u 0 220u 0 220.1u 1 300u 1 300.1u 0)
vdump dump 0 pwl(0 1 19.9u 1 20u 0 105u 0 105.1u 1 118u 1 118.1u 0 205u 0 205.1u 1 218u 1 218.1u 0 305u 0 305.1u 1)
sjoin vrefb kick join 0 swkick
sdump kick 0 dump 0 swkick
.model swkick sw vt=0.5 vh=0.1 ron=1k roff=1e14
ckick kick 0 1p

.control
set wr_singlescale
set wr_vecnames

* operating point: supply current and VREFB unloaded
op
set settled_tag = op
.include benches/settled_check.inc
let idd_buf_na = -i(vdd)*1e9
let vrefb_v = v(vrefb)
echo "idd_buf_na = $&idd_buf_na"
echo "vrefb_v = $&vrefb_v"

* DC load, 0 to 100 nA
.include benches/settled_save.inc
save v(vrefb)
dc iload 0 100n 50n
set settled_tag = load
.include benches/settled_check.inc
let vb = v(vrefb)
let load_pct = abs(vb[2] - vb[0])/vb[0]*100
echo "load_pct = $&load_pct"

* kicks from the operating point
.include benches/settled_save.inc
save v(vrefb) v(vref)
tran 1u 320u
set settled_tag = kick
.include benches/settled_check.inc
let vrefb = v(vrefb)
let t_kick = 0*time + 20u
wrdata bufload.dat vrefb t_kick
.endc
.end
