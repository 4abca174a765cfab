blk_ls: burl_ls level shifter, edges, static current, power-up without VDDL
.include spice/burl_ls.spice
* case 1: both supplies up; A from a VDDL logic source through 1 kOhm, 1 ns edges
Vdd1 vdd1 0 pwl(0 0 10u {vdd})
Vddl1 vddl1 0 {vddl}
Vsrc asrc 0 pwl(0 0 20u 0 20.001u {vddl} 40u {vddl} 40.001u 0)
Rsrc asrc a1 1k
X1 vdd1 vddl1 0 a1 y1 yb1 al1 burl_ls
* next-stage load: the gates and TG switches one output drives, about 20 fF
Cl1 y1 0 20f
Clb1 yb1 0 20f
* case 2: VDD ramps 0 to vdd in 10 us, VDDL held at 0 (absent) until 40 us,
* then comes up late (5 us ramp) with A at 0, the logic's reset state
Vdd2 vdd2 0 pwl(0 0 10u {vdd})
Vddl2 vddl2 0 pwl(0 0 40u 0 45u {vddl})
Ra2 a2 0 1k
X2 vdd2 vddl2 0 a2 y2 yb2 al2 burl_ls
Cl2 y2 0 20f
Clb2 yb2 0 20f
.control
save v(a1) v(y1) v(yb1) v(y2) v(yb2) v(al2) i(Vdd1) i(Vdd2) v(vdd1) v(vddl1)
tran 0.1n 60u 0 20n
meas tran vh find v(vdd1) at=38u > /dev/null
meas tran vl find v(vddl1) at=38u > /dev/null
let hl = vl/2
let hh = vh/2
* did it switch: Y high and YB low with A high, the reverse with A low
meas tran yhi find v(y1) at=38u > /dev/null
meas tran ybhi find v(yb1) at=38u > /dev/null
meas tran ylo find v(y1) at=58u > /dev/null
meas tran yblo find v(yb1) at=58u > /dev/null
meas tran ylo0 find v(y1) at=18u > /dev/null
let ok = (yhi gt 0.9*vh) and (ybhi lt 0.1*vh) and (ylo lt 0.1*vh) and (yblo gt 0.9*vh) and (ylo0 lt 0.1*vh)
meas tran tr trig v(a1) val=$&hl rise=1 targ v(y1) val=$&hh rise=1 > /dev/null
meas tran tf trig v(a1) val=$&hl fall=1 targ v(y1) val=$&hh fall=1 > /dev/null
meas tran ihi avg i(Vdd1) from=35u to=39u > /dev/null
meas tran ilo avg i(Vdd1) from=55u to=59u > /dev/null
meas tran ilo0 avg i(Vdd1) from=15u to=19u > /dev/null
meas tran y2max max v(y2) from=0 to=40u > /dev/null
meas tran y2late max v(y2) from=40u to=60u > /dev/null
meas tran yb2end find v(yb2) at=39u > /dev/null
meas tran yb2late find v(yb2) at=59u > /dev/null
meas tran i2 avg i(Vdd2) from=30u to=39u > /dev/null
meas tran al2max max v(al2) from=0 to=40u > /dev/null
let ok2 = (yb2end gt 0.9*vh) and (yb2late gt 0.9*vh)
if ok
  let trn = tr*1e9
  let tfn = tf*1e9
  let iw = max(abs(ihi), max(abs(ilo), abs(ilo0)))*1e9
  echo "t_rise_ns = $&trn"
  echo "t_fall_ns = $&tfn"
  echo "i_static_na = $&iw"
else
  echo "blk_ls: shifter did not switch: yhi=$&yhi ybhi=$&ybhi ylo=$&ylo yblo=$&yblo"
end
if ok2
  let i2n = abs(i2)*1e9
  echo "y_novddl_v = $&y2max"
  echo "i_novddl_na = $&i2n"
  echo "al_novddl_v = $&al2max"
  echo "y_late_v = $&y2late"
else
  echo "blk_ls: no-VDDL power-up did not come up in its off state: yb=$&yb2end"
end
.endc
.end
