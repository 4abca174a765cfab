BURL tc: VREF and VREFB over 0 to 70 C, box method, from the settled operating point
* The enabled macro with the buffer on is found as an operating point from
* the nodesets of benches/settled.inc at the corner's own temperature, at
* code 31. Its VREF picks the code that burl_trim's nominal law gives for
* 1.200 V; at that code two DC sweeps of the temperature go from the
* corner's temperature to 70 C and to 0 C, each point starting from the
* last, so that the nodesets are needed only where they are exact.
.include spice/burl.spice
.param t0v=0 t1v=0 t2v=0 t3v=0 t4v=0 t5v=0
.param ns_byp=0 ns_code=31
.include benches/settled.inc
.csparam vddl_cs={vddl}
* tap fraction at code 0 and its step a code, burl_trim's nominal law
.csparam frac0=0.883784 frac_step=0.0027027

* supplies, enable and buffer enable
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ven ens 0 {vddl}
xben en_core ens vddl 0 sg13g2_buf_1
xbbuf en_buf ens vddl 0 sg13g2_buf_1
vbyp byps 0 0
xbbyp byp byps vddl 0 sg13g2_buf_1

* the code, held
vt0 t0 0 {t0v}
vt1 t1 0 {t1v}
vt2 t2 0 {t2v}
vt3 t3 0 {t3v}
vt4 t4 0 {t4v}
vt5 t5 0 {t5v}

* the macro's logic pins with their route, 10 fF each
cen en_core 0 10f
cbyp byp 0 10f
cenbuf en_buf 0 10f
xdut vdd vddl 0 en_core byp en_buf t0 t1 t2 t3 t4 t5 vref vrefb burl
cload vref 0 2p
cloadb vrefb 0 10p

* the run's temperature, read back by the control section
btemp tk 0 v=temper
rtemp tk 0 1meg

.control
set wr_singlescale
set wr_vecnames

* first point at code 31
alterparam t0v=$&vddl_cs
alterparam t1v=$&vddl_cs
alterparam t2v=$&vddl_cs
alterparam t3v=$&vddl_cs
alterparam t4v=$&vddl_cs
reset
op
set settled_tag = code31
.include benches/settled_check.inc
let tcorner = v(tk)
let vref31 = v(vref)
set tcorner = $&tcorner

* pick the code for 1.200 V from this VREF
let pick = floor((frac0 - vref31/1.2)/frac_step + 0.5)
if pick < 0
  let pick = 0
end
if pick > 63
  let pick = 63
end
let v0 = (pick - 2*floor(pick/2))*vddl_cs
let v1 = (floor(pick/2) - 2*floor(pick/4))*vddl_cs
let v2 = (floor(pick/4) - 2*floor(pick/8))*vddl_cs
let v3 = (floor(pick/8) - 2*floor(pick/16))*vddl_cs
let v4 = (floor(pick/16) - 2*floor(pick/32))*vddl_cs
let v5 = floor(pick/32)*vddl_cs
alterparam t0v=$&v0
alterparam t1v=$&v1
alterparam t2v=$&v2
alterparam t3v=$&v3
alterparam t4v=$&v4
alterparam t5v=$&v5
alterparam ns_code=$&pick
set pick = $&pick
reset

* sweep up to 70 C and down to 0 C from the corner's temperature, seven
* steps each
foreach side 70 0
  let t_stop = $side
  let step = (t_stop - $tcorner)/7
  if abs(step) gt 0.01
    .include benches/settled_save.inc
    save v(vref) v(vrefb)
    let t_end = t_stop + step/2
    dc temp $tcorner $&t_end $&step
    set settled_tag = to$side
    .include benches/settled_check.inc
    let vref = v(vref)
    let vrefb = v(vrefb)
    let code = vref*0 + $pick
    wrdata tc_to{$side}.dat vref vrefb code
  end
end
.endc
.end
