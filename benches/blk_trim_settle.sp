blk_trim_settle: burl_trim settling after each code change, TOP held at 1.200 V
.include spice/burl_trim.spice

* TOP held at 1.200 V in place of the buffer's output
Vtop top 0 1.2
Vdd vdd 0 {vdd}

* code lines: the code counts up once, 20 us a code, and wraps to 0 at 1280 us;
* each line repeats from 5 ns, so every edge takes 5 ns
Vt0 t0h 0 pwl(0 0 5n 0 20u 0 20.005u {vdd} 40u {vdd} 40.005u 0 r=5n)
Vt0b t0hb 0 pwl(0 {vdd} 5n {vdd} 20u {vdd} 20.005u 0 40u 0 40.005u {vdd} r=5n)
Vt1 t1h 0 pwl(0 0 5n 0 40u 0 40.005u {vdd} 80u {vdd} 80.005u 0 r=5n)
Vt1b t1hb 0 pwl(0 {vdd} 5n {vdd} 40u {vdd} 40.005u 0 80u 0 80.005u {vdd} r=5n)
Vt2 t2h 0 pwl(0 0 5n 0 80u 0 80.005u {vdd} 160u {vdd} 160.005u 0 r=5n)
Vt2b t2hb 0 pwl(0 {vdd} 5n {vdd} 80u {vdd} 80.005u 0 160u 0 160.005u {vdd} r=5n)
Vt3 t3h 0 pwl(0 0 5n 0 160u 0 160.005u {vdd} 320u {vdd} 320.005u 0 r=5n)
Vt3b t3hb 0 pwl(0 {vdd} 5n {vdd} 160u {vdd} 160.005u 0 320u 0 320.005u {vdd} r=5n)
Vt4 t4h 0 pwl(0 0 5n 0 320u 0 320.005u {vdd} 640u {vdd} 640.005u 0 r=5n)
Vt4b t4hb 0 pwl(0 {vdd} 5n {vdd} 320u {vdd} 320.005u 0 640u 0 640.005u {vdd} r=5n)
Vt5 t5h 0 pwl(0 0 5n 0 640u 0 640.005u {vdd} 1280u {vdd} 1280.005u 0 r=5n)
Vt5b t5hb 0 pwl(0 {vdd} 5n {vdd} 640u {vdd} 640.005u 0 1280u 0 1280.005u {vdd} r=5n)
XDUT vdd 0 t0h t0hb t1h t1hb t2h t2hb t3h t3hb t4h t4hb t5h t5hb top fb burl_trim

* the buffer OTA's gate
Cfb fb 0 50f

.control
* Tighten the tolerances to a third of the 0.01 % band (0.1 mV) and bound the
* step at 1 us, so that the band's crossing is read to about 0.05 us.
option reltol=3e-5 vntol=1e-5
save v(fb) v(top)
tran 20n 1300u 0 1u
linearize v(fb) v(top)
let fb = v(fb)
let vt = v(top)

* settling of each code within 0.01 %: a code is 1000 points of 20 ns, and
* its settled value is read 0.1 us before the next change
let n = 1000
let gain = vector(64)*0 + 1
let settle = vector(65)
let whole = length(fb) ge 65*n
let c = 0
while whole and (c < 65)
  let lo = c*n + 1
  let hi = (c + 1)*n - 5
  let fin = fb[hi]
  let win = fb[lo,hi]
  let out = abs(win - fin) gt 1e-4*fin
  let k = vector(length(win)) + 1
  let settle[c] = vecmax(out*k)*20e-9
  if c < 64
    let gain[c] = vt[hi]/fin
  else
    let e1 = abs(fb[lo + 100] - fin)
    let e2 = abs(fb[lo + 200] - fin)
  end
  let c = c + 1
end
let step = gain[1,63]/gain[0,62] - 1

* worst settling, without the first interval, which starts from the
* operating point, and the time constant of the tail after the 63 to 0
* change, from its error 2 and 4 us on
if whole and (vecmin(step) gt 0) and (gain[0] gt 1)
  let su = vecmax(settle[1,64])*1e6
  let tu = 2/ln(e1/e2)
  echo "settle_us = $&su"
  echo "tau_us = $&tu"
else
  echo "blk_trim_settle: FB did not follow the code"
end
.endc
.end
