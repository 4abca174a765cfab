BURL trim_macro: VREFB/VREF at each of the 64 codes of the whole macro, steps between adjacent codes, DC
* The enabled macro with the buffer on starts as an operating point from the
* nodesets of benches/settled.inc at code 0, and a DC sweep then takes it
* through the 64 codes in Gray order, two points a code. Newton alone does
* not follow a level shifter's flip together with the tap that it moves (the
* sweep fell back to gmin stepping and a transient operating point), so the
* first point of each code holds the six code level shifters' outputs at the
* code's rails through 100 Ohm, and the second point releases them. Only the
* released points, where the macro is exactly as drawn, are read. In binary
* order the hold did not carry slow through 31 to 32, where all six flip.
.include spice/burl.spice
.param ns_buf=1 ns_byp=0 ns_code=0
.include benches/settled.inc
.func count_of(s) {floor(s/2 + 0.25)}
.func binary_bit(n, w) {floor(n/w) - 2*floor(n/(2*w))}
.func bit_of(s, w) {abs(binary_bit(count_of(s), w) - binary_bit(count_of(s), 2*w))}
.func held(s) {1 - floor(s + 0.5) + 2*floor(s/2 + 0.25)}

* supplies and enables
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ven ens 0 {vddl}
xben en_core ens vddl 0 sg13g2_buf_1
xbbuf en_buf ens vddl 0 sg13g2_buf_1
vbyp byps 0 0
xbbyp byp byps vddl 0 sg13g2_buf_1

* code pins through the kit's buffers on VDDL, the Gray code of the count
vsweep sweep 0 0
bt0 t0s 0 v={vddl}*bit_of(v(sweep), 1)
bt1 t1s 0 v={vddl}*bit_of(v(sweep), 2)
bt2 t2s 0 v={vddl}*bit_of(v(sweep), 4)
bt3 t3s 0 v={vddl}*bit_of(v(sweep), 8)
bt4 t4s 0 v={vddl}*bit_of(v(sweep), 16)
bt5 t5s 0 v={vddl}*bit_of(v(sweep), 32)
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

* level shifter holds: 10 mS to the code's rails on the first point of a
* code, nothing on the second
bh0 0 xdut.t0h i=0.01*held(v(sweep))*({vdd}*bit_of(v(sweep), 1) - v(xdut.t0h))
bh1 0 xdut.t1h i=0.01*held(v(sweep))*({vdd}*bit_of(v(sweep), 2) - v(xdut.t1h))
bh2 0 xdut.t2h i=0.01*held(v(sweep))*({vdd}*bit_of(v(sweep), 4) - v(xdut.t2h))
bh3 0 xdut.t3h i=0.01*held(v(sweep))*({vdd}*bit_of(v(sweep), 8) - v(xdut.t3h))
bh4 0 xdut.t4h i=0.01*held(v(sweep))*({vdd}*bit_of(v(sweep), 16) - v(xdut.t4h))
bh5 0 xdut.t5h i=0.01*held(v(sweep))*({vdd}*bit_of(v(sweep), 32) - v(xdut.t5h))
bhb0 0 xdut.t0hb i=0.01*held(v(sweep))*({vdd}*(1 - bit_of(v(sweep), 1)) - v(xdut.t0hb))
bhb1 0 xdut.t1hb i=0.01*held(v(sweep))*({vdd}*(1 - bit_of(v(sweep), 2)) - v(xdut.t1hb))
bhb2 0 xdut.t2hb i=0.01*held(v(sweep))*({vdd}*(1 - bit_of(v(sweep), 4)) - v(xdut.t2hb))
bhb3 0 xdut.t3hb i=0.01*held(v(sweep))*({vdd}*(1 - bit_of(v(sweep), 8)) - v(xdut.t3hb))
bhb4 0 xdut.t4hb i=0.01*held(v(sweep))*({vdd}*(1 - bit_of(v(sweep), 16)) - v(xdut.t4hb))
bhb5 0 xdut.t5hb i=0.01*held(v(sweep))*({vdd}*(1 - bit_of(v(sweep), 32)) - v(xdut.t5hb))
bhl0 0 xdut.t0l i=0.01*held(v(sweep))*({vddl}*(1 - bit_of(v(sweep), 1)) - v(xdut.t0l))
bhl1 0 xdut.t1l i=0.01*held(v(sweep))*({vddl}*(1 - bit_of(v(sweep), 2)) - v(xdut.t1l))
bhl2 0 xdut.t2l i=0.01*held(v(sweep))*({vddl}*(1 - bit_of(v(sweep), 4)) - v(xdut.t2l))
bhl3 0 xdut.t3l i=0.01*held(v(sweep))*({vddl}*(1 - bit_of(v(sweep), 8)) - v(xdut.t3l))
bhl4 0 xdut.t4l i=0.01*held(v(sweep))*({vddl}*(1 - bit_of(v(sweep), 16)) - v(xdut.t4l))
bhl5 0 xdut.t5l i=0.01*held(v(sweep))*({vddl}*(1 - bit_of(v(sweep), 32)) - v(xdut.t5l))

.control
set wr_singlescale
set wr_vecnames

* settled start at code 0, then two points a code
.include benches/settled_save.inc
save v(vref) v(vrefb) v(sweep)
dc vsweep 0 127 1
set settled_tag = sweep
.include benches/settled_check.inc

* the released points in code order: VREFB/VREF, and the code that the
* level shifters hold
let n = length(v(sweep))
let whole = n eq 128
let gain = vector(64)*0 - 1
let lines = vector(64)*0 - 1
let codes = vector(64)
if whole
  let ls_code = (v(xdut.t0h) + 2*v(xdut.t1h) + 4*v(xdut.t2h) + 8*v(xdut.t3h) + 16*v(xdut.t4h) + 32*v(xdut.t5h))/v(vdd)
  let ratio = v(vrefb)/v(vref)
  let k = 0
  while k < 64
    let code = 0
    let w = 1
    while w < 64
      let code = code + w*abs(floor(k/w) - 2*floor(k/(2*w)) - floor(k/(2*w)) + 2*floor(k/(4*w)))
      let w = 2*w
    end
    let gain[code] = ratio[2*k + 1]
    let lines[code] = ls_code[2*k + 1]
    let k = k + 1
  end
end

* figures only from the whole sweep, with every code read once and held by
* its level shifters once released
let alive = (vecmin(gain) gt 1) and (vecmax(gain) lt 1.5)
let followed = vecmax(abs(lines - codes)) lt 0.02
if whole and alive and followed
  let step = gain[1,63]/gain[0,62] - 1
  let wrong = mean(step le 0)*length(step)
  let gmin = gain[0]
  let gmax = gain[63]
  let smax = vecmax(step)*100
  let smin = vecmin(step)*100
  echo "gain_min = $&gmin"
  echo "gain_max = $&gmax"
  echo "step_max_pct = $&smax"
  echo "step_min_pct = $&smin"
  echo "wrong_way = $&wrong"

  * the curve for the datasheet, in lines that carry no figure
  let vref0 = v(vref)[1]
  echo "trim_macro: vref $&vref0"
  let k = 0
  while k < 64
    let g = gain[k]
    echo "trim_macro: code $&k gain $&g"
    let k = k + 1
  end
else
  echo "trim_macro: no figure (whole sweep $&whole, gain in range $&alive, code lines $&followed)"
end
.endc
.end
