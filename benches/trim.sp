BURL trim: code search from VREFB at code 31, VREFB at the searched code and its neighbours, VREF on each code change
* The enabled macro with the buffer on is found as an operating point from
* the nodesets of benches/settled.inc at code 31. Its VREFB there gives the
* code by burl_trim's law (the datasheet's procedure); a transient then
* starts settled at that code less one and steps to the code and to the code
* plus one.
.include spice/burl.spice
.param ns_buf=1 ns_byp=0 ns_code=31
.include benches/settled.inc
.csparam vddl_cs={vddl}

* supplies and enables
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ven ens 0 {vddl}
xben en_core ens vddl 0 sg13g2_buf_1
xbbuf en_buf ens vddl 0 sg13g2_buf_1
vbyp byps 0 0
xbbyp byp byps vddl 0 sg13g2_buf_1

* code pins through the kit's buffers on VDDL, at code 31 until the search
* writes its codes into these sources
.param t_code=20u t_plus={t_code+0.5m} t_end={t_plus+0.5m} t_edge=20n
.csparam t_code={t_code} t_plus={t_plus} t_end={t_end} t_edge={t_edge}
vt0 t0s 0 pwl(0 {vddl} 1 {vddl})
vt1 t1s 0 pwl(0 {vddl} 1 {vddl})
vt2 t2s 0 pwl(0 {vddl} 1 {vddl})
vt3 t3s 0 pwl(0 {vddl} 1 {vddl})
vt4 t4s 0 pwl(0 {vddl} 1 {vddl})
vt5 t5s 0 pwl(0 0 1 0)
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

* loads of the specification
cload vref 0 2p
cloadb vrefb 0 10p

.control
set wr_singlescale
set wr_vecnames

* settled start at code 31
op
set settled_tag = first
.include benches/settled_check.inc
let vref0 = v(vref)
let vrefb0 = v(vrefb)
let idd0 = -i(vdd)

* code for 1.200 V from VREFB at code 31: G = 370/(327 - code)
let vref_est = vrefb0*(327 - 31)/370
let pick = floor(327 - 370*vref_est/1.2 + 0.5)
if pick < 1
  let pick = 1
end
if pick > 62
  let pick = 62
end

* settled start at the code less one, the code from t_code, the code plus
* one from t_plus (0.5 ms each); the readings pass to the transient's plot as
* variables
set pick = $&pick
set vref0 = $&vref0
set vrefb0 = $&vrefb0
set idd0 = $&idd0
let start = pick - 1
alterparam ns_code = $&start
reset
foreach bit 0 1 2 3 4 5
  let w = 2^$bit
  let l1 = (floor((pick - 1)/w) - 2*floor((pick - 1)/(2*w)))*vddl_cs
  let l2 = (floor(pick/w) - 2*floor(pick/(2*w)))*vddl_cs
  let l3 = (floor((pick + 1)/w) - 2*floor((pick + 1)/(2*w)))*vddl_cs
  let e1 = t_code + t_edge
  let e2 = t_plus + t_edge
  alter @vt{$bit}[pwl] = [ 0 $&l1 $&t_code $&l1 $&e1 $&l2 $&t_plus $&l2 $&e2 $&l3 ]
end
.include benches/settled_save.inc
save v(vref) v(vrefb)
tran 1u $&t_end 0 50u
set settled_tag = op
.include benches/settled_check.inc
let t_last = time[length(time) - 1]
let pick = $pick
let vref0 = $vref0
let vrefb0 = $vrefb0
let idd0 = $idd0

* VREFB at the start, at the end of each code and 0.1 ms before it, and
* VREF's largest step after each change against its level at the change
let ends = vector(3)
let early = vector(3)
let ends[0] = v(vrefb)[0]
let early[0] = v(vrefb)[0]
let changes = vector(3)
let changes[0] = t_code
let changes[1] = t_plus
let changes[2] = t_end
let steps = vector(2)
let vref_ok = 1
let k = 0
while k < 2
  let ta = changes[k]
  let te = changes[k + 1]
  let th = te - 0.1m
  let level = -1
  let before = -1
  let ref = -1
  let top = -1
  let bottom = -1
  meas tran level find v(vrefb) at=$&te > /dev/null
  meas tran before find v(vrefb) at=$&th > /dev/null
  meas tran ref find v(vref) at=$&ta > /dev/null
  meas tran top max v(vref) from=$&ta to=$&te > /dev/null
  meas tran bottom min v(vref) from=$&ta to=$&te > /dev/null
  let ends[k + 1] = level
  let early[k + 1] = before
  if (ref lt 0.5) or (top lt 0.5) or (bottom lt 0.5)
    let vref_ok = 0
  end
  let steps[k] = abs(top - ref)
  if abs(bottom - ref) gt steps[k]
    let steps[k] = abs(bottom - ref)
  end
  let steps[k] = steps[k]/abs(ref)*100
  let k = k + 1
end

* searched code: the one of the three whose VREFB lies nearest 1.200 V
let errs = abs(ends - 1.2)
let best = 0
if errs[1] lt errs[best]
  let best = 1
end
if errs[2] lt errs[best]
  let best = 2
end
let code = pick - 1 + best
let vrefb_v = ends[best]
let err_pct = errs[best]/1.2*100

* figures only from a whole run, a buffer that follows the code, levels that
* have settled and VREF read at every change
let whole = t_last gt t_end - 1u
let buffer_ok = (vecmin(ends) gt 0.8*1.2) and (vecmax(ends) lt 1.25*1.2) and (abs(vrefb0/vref0*296/370 - 1) lt 0.02)
let still = vecmax(abs(ends - early)/ends) lt 2e-5
let rising = (ends[1] gt ends[0]) and (ends[2] gt ends[1])
if whole and buffer_ok and still and rising and vref_ok
  let vref_step = vecmax(steps)
  let idd_na = idd0*1e9
  echo "vref_v = $&vref0"
  echo "vrefb_first_v = $&vrefb0"
  echo "code = $&code"
  echo "vrefb_v = $&vrefb_v"
  echo "vrefb_err_pct = $&err_pct"
  echo "vref_code_step_pct = $&vref_step"
  echo "idd_buf_na = $&idd_na"
else
  echo "trim: no figure (whole run $&whole, buffer $&buffer_ok, settled $&still, rising $&rising, VREF read $&vref_ok)"
end
.endc
.end
