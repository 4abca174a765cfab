blk_trim: burl_trim gain at each of the 64 codes, steps and string current, DC
.include spice/burl_trim.spice

* TOP held at 1.200 V in place of the buffer's output
Vtop top 0 1.2
Vdd vdd 0 {vdd}

* code lines from the swept code, at VDD as the level shifters give them
.func bit_of(x, w) {floor(floor(x + 0.5)/w) - 2*floor(floor(x + 0.5)/(2*w))}
Vcode code 0 0
Bt0 t0h 0 v={vdd}*bit_of(v(code), 1)
Bt1 t1h 0 v={vdd}*bit_of(v(code), 2)
Bt2 t2h 0 v={vdd}*bit_of(v(code), 4)
Bt3 t3h 0 v={vdd}*bit_of(v(code), 8)
Bt4 t4h 0 v={vdd}*bit_of(v(code), 16)
Bt5 t5h 0 v={vdd}*bit_of(v(code), 32)
Bt0b t0hb 0 v={vdd} - v(t0h)
Bt1b t1hb 0 v={vdd} - v(t1h)
Bt2b t2hb 0 v={vdd} - v(t2h)
Bt3b t3hb 0 v={vdd} - v(t3h)
Bt4b t4hb 0 v={vdd} - v(t4h)
Bt5b t5hb 0 v={vdd} - v(t5h)
XDUT vdd 0 t0h t0hb t1h t1hb t2h t2hb t3h t3hb t4h t4hb t5h t5hb top fb burl_trim

.control
save v(fb) v(top) v(vdd) v(code) i(Vtop) v(t0h) v(t1h) v(t2h) v(t3h) v(t4h) v(t5h)
dc Vcode 0 63 1

* gain at each code, its steps, and its error against the law 370/(327 - code)
let fb = v(fb)
let vt = v(top)
let code = v(code)
let gain = vt/fb
let ideal_err = fb/(vt*(327 - code)/370) - 1
let step = gain[1,63]/gain[0,62] - 1
let wrong = mean(step le 0)*length(step)

* every code must be there, with its lines, and FB must follow
let lines = (v(t0h) + 2*v(t1h) + 4*v(t2h) + 8*v(t3h) + 16*v(t4h) + 32*v(t5h))/v(vdd)
let ok = (length(fb) eq 64) and (vecmax(abs(lines - code)) lt 0.01) and (gain[0] gt 1) and (gain[63] gt gain[0])
if ok
  let i_top = abs(i(Vtop)[32])
  let rt = vt[32]/i_top*1e-6
  let gmin = gain[0]
  let gmax = gain[63]
  let smax = vecmax(step)*100
  let smin = vecmin(step)*100
  let lk = vecmax(abs(ideal_err))*100
  let ina = i_top*1e9
  echo "r_total_mohm = $&rt"
  echo "gain_min = $&gmin"
  echo "gain_max = $&gmax"
  echo "step_max_pct = $&smax"
  echo "step_min_pct = $&smin"
  echo "wrong_way = $&wrong"
  echo "leak_err_pct = $&lk"
  echo "i_top_na = $&ina"
else
  echo "blk_trim: FB did not follow the code"
end
.endc
.end
