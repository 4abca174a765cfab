BURL anystate: recovery of the enabled macro from a grid of held states
* The nets that hold the core's state (VB, VN, VP, VREF_RAW and VREF) are
* held at the levels below for 50 us, so that every other net, the
* start-up's among them, settles where those levels put it, and then let go
* over 5 us.
* States 0 to 26 are an orthogonal array over three levels of each net (every
* pair of levels of any two nets appears exactly three times) and state 0 is
* the all-zero state. State 27 is the collapse of review R9 (VB at VDD, the
* bias half discharged, VREF_RAW and VREF still at 0.95 V), state 28 the
* zero-current state with VREF_RAW half way, and states 29 and 30 a core
* starved to about 0.1 nA (VB 0.5 V below VDD, VP at VSS), whose OTA tail is
* too weak to bring it back alone (review R13). Each run lasts 4.05 ms after the
* release. Each run takes one state, by its index 'state', so that a run's
* numerics never depend on the states before it.
.include spice/burl.spice

* held levels, by index, for the state of this run
.param kvb=0 kvn=0 kvp=0 kvr=0 kvo=0
.param state=0
.csparam state_cs={state}
.param vb0={kvb == 0 ? 0 : (kvb == 1 ? vdd - 0.7 : (kvb == 2 ? vdd : vdd - 0.5))}
.param vn0={0.3 * kvn}
.param vp0={0.3 * kvp}
.param vr0={kvr == 3 ? 0.95 : 0.5 * kvr}
.param vo0={kvo == 3 ? 0.95 : 0.5 * kvo}

* supplies and logic, all settled: the macro is enabled, the bypass open;
* the kit's buffers on VDDL drive the logic pins, as the sequencer's would
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ven ens 0 {vddl}
vbyp byps 0 0
xben en_core ens vddl 0 sg13g2_buf_1
xbbyp byp byps vddl 0 sg13g2_buf_1
cen en_core 0 10f
cbyp byp 0 10f

* macro and load
* the buffered output off, code 0, its pins held low; VREFB with 10 pF
vlo lo 0 0
xdut vdd vddl 0 en_core byp lo lo lo lo lo lo lo vref vrefb burl
cloadb vrefb 0 10p
cload vref 0 2p

* bench-only holds: each held net is tied to its level through 10 ohm until
* 50 us, then let go over 5 us (a switch whose resistance rises smoothly to
* 1e14 ohm, so that the release itself is no step); recovery counts from 55 us
vhold hold 0 pwl(0 1 50u 1 55u 0)
.model swhold aswitch(cntl_off=0 cntl_on=1 r_off=1e14 r_on=10 log=true)
vhb hb 0 {vb0}
ahb hold %gd(xdut.vb hb) swhold
vhn hn 0 {vn0}
ahn hold %gd(xdut.vn hn) swhold
vhp hp 0 {vp0}
ahp hold %gd(xdut.vp hp) swhold
vhr hr 0 {vr0}
ahr hold %gd(xdut.vref_raw hr) swhold
vho ho 0 {vo0}
aho hold %gd(vref ho) swhold

.control
set wr_singlescale
set wr_vecnames
compose gvb values 0 1 2 0 1 2 0 1 2 0 1 2 0 1 2 0 1 2 0 1 2 0 1 2 0 1 2 2 2 3 3
compose gvn values 0 0 0 1 1 1 2 2 2 0 0 0 1 1 1 2 2 2 0 0 0 1 1 1 2 2 2 1 0 1 0
compose gvp values 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2 2 1 0 0 0
compose gvr values 0 1 2 1 2 0 2 0 1 1 2 0 2 0 1 0 1 2 2 0 1 0 1 2 1 2 0 3 1 3 1
compose gvo values 0 1 2 2 0 1 1 2 0 1 2 0 0 1 2 2 0 1 2 0 1 1 2 0 0 1 2 3 1 3 1
let k = state_cs
if k >= length(gvb)
  echo "anystate: no state $&k in the grid"
  quit 1
end
let kk = gvb[k]
alterparam kvb = $&kk
let kk = gvn[k]
alterparam kvn = $&kk
let kk = gvp[k]
alterparam kvp = $&kk
let kk = gvr[k]
alterparam kvr = $&kk
let kk = gvo[k]
alterparam kvo = $&kk
reset
save v(vref) v(xdut.vref_raw) v(xdut.sua) @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
tran 2u 4.11m
let vref = v(vref)
let vref_raw = v(xdut.vref_raw)
let sua = v(xdut.sua)
let icopy = @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
let t_release = 0*time + 55u
set state = $&k
wrdata anystate_{$state}.dat vref vref_raw sua icopy t_release
.endc
.end
