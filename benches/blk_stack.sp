blk_stack: burl_stack alone, VB from a bench diode PMOS fed by a bench I_B
* The bias generator is not in this bench: one bench-only diode PMOS, the same
* unit as the legs (W 4 um, L 4 um), carries I_B and sets VB. I_B(T) is 25 nA at
* 27 C with the temperature law estimated from the kit: one triode hv NMOS
* (W 0.5 um, L 48 um) at VGS = 1.0 V and VDS = UT ln 8, which gives
* I(T)/I(27 C) = 1 + 2.774e-3 (T - 27) - 5.82e-6 (T - 27)^2 (0.921 at 0 C,
* 1.109 at 70 C). Node ktf scales that law: 1 = estimated, 0 = flat 25 nA.
.include spice/burl_stack.spice
.param ib0=25n
VVDD vdd 0 {vdd}
VSTK vdd vdds 0
VIB vdd vddb 0
* enable: ENLB (VDDL level) falls at 20 us, ENH (VDD level) rises; 1 kOhm, 1 us edges
VEN enlb_s 0 dc 0 pwl(0 {vddl} 20u {vddl} 21u 0)
REN enlb_s enlb 1k
VENH enh_s vdd dc 0 pwl(0 {-vdd} 20u {-vdd} 21u 0)
RENH enh_s enh 1k
Vkt ktf 0 dc 1
* bench stand-in for burl_bias: diode PMOS, I_B sink (on with ENH), VB pull-up while off
XMPB vb vb vddb vddb sg13_hv_pmos w=4u l=4u
BIB vb 0 I = {ib0}*(1+v(ktf)*(2.774e-3*(temper-27)-5.82e-6*(temper-27)*(temper-27)))*min(max(v(enh,vdd)/{vdd}+1,0),1)
IDEL vb 0 dc 0
XMPU vb enh vdd vdd sg13_hv_pmos w=0.5u l=1u
XDUT vdds 0 vb enlb vref_raw burl_stack
CW vref_raw 0 20f
.control
save v(vref_raw) i(vstk) i(vib) v(xdut.a) v(xdut.c) v(xdut.e) v(vdd)
tran 0.2u 300u
let ioff_avg_a = -1
meas tran ioff_avg_a avg i(vstk) from=10u to=19u
let vref_t250us_v = -1
meas tran vref_t250us_v find v(vref_raw) at=250u
let nt = length(time) - 1
let x1 = v(vref_raw)[nt]
let x2 = i(vib)[nt]
let x3 = i(vstk)[nt]
let x4 = v(vdd)[0]
set s_vend = "$&x1"
set s_ib = "$&x2"
set s_iq = "$&x3"
set s_vdd = "$&x4"
set s_ioff = "$&ioff_avg_a"
set s_l1 = "$&vref_t250us_v"
* temperature sweep with the estimated I_B(T), then with a flat I_B
dc temp 0 70 1
let vr = v(vref_raw)
let tcest = (vecmax(vr) - vecmin(vr)) / (mean(vr) * 70) * 1e6
let top = vecmax(v(xdut.a))
let top = top > vecmax(v(xdut.c)) ? top : vecmax(v(xdut.c))
let top = top > vecmax(v(xdut.e)) ? top : vecmax(v(xdut.e))
let top = top > vecmax(vr) ? top : vecmax(vr)
let x5 = vr[27]
let x6 = vecmin(i(vib))
let x7 = vecmax(i(vib))
set s_v27 = "$&x5"
set s_tc = "$&tcest"
set s_top = "$&top"
set s_ibmin = "$&x6"
set s_ibmax = "$&x7"
alter Vkt dc = 0
dc temp 0 70 1
let vrf = v(vref_raw)
let tcflat = (vecmax(vrf) - vecmin(vrf)) / (mean(vrf) * 70) * 1e6
set s_tcf = "$&tcflat"
alter Vkt dc = 1
* sensitivity to I_B at the run temperature: +-1 nA on the bench I_B
dc IDEL -1n 1n 1n
let vs = v(vref_raw)
let dvdi = (vs[2] - vs[0]) / 2 * 1e3
set s_dvdi = "$&dvdi"
* DC supply rejection: VDD +-0.1 V (VB follows VDD through the bench diode)
let vlo = $s_vdd - 0.1
let vhi = $s_vdd + 0.1
dc VVDD $&vlo $&vhi 0.1
let vp = v(vref_raw)
let psrrdc = 20 * log10(0.2 / abs(vp[2] - vp[0]))
set s_psrr = "$&psrrdc"
* aliveness and validity checks, then the figures
let vend = $s_vend
let ibend = $s_ib
let ioff_avg_a = $s_ioff
let drift = abs($s_vend - $s_l1)
let ok = 1
if vend < 0.85 | vend > 1.15
  let ok = 0
end
if ibend < 10n | ibend > 60n
  let ok = 0
end
if $s_ibmin < 10n | $s_ibmax > 60n
  let ok = 0
end
if ioff_avg_a < 0 | drift > 1m
  let ok = 0
end
if ok = 1
  let vds_mv = ($s_vdd - $s_top) * 1e3
  let iq_na = $s_iq * 1e9
  let ioff_pa = ioff_avg_a * 1e12
  let ib_na = ibend * 1e9
  echo "vref_v = $s_v27"
  echo "vref_run_v = $s_vend"
  echo "tc_ppm = $s_tc"
  echo "tc_flat_ppm = $s_tcf"
  echo "dvref_di_mv_per_na = $s_dvdi"
  echo "vds_leg_min_mv = $&vds_mv"
  echo "iq_stack_na = $&iq_na"
  echo "ib_na = $&ib_na"
  echo "ioff_stack_pa = $&ioff_pa"
  echo "psrr_dc_db = $s_psrr"
else
  echo "blk_stack: core not alive or a measure failed, no figures"
  echo "debug vend=$s_vend ib=$s_ib ioff=$s_ioff l1=$s_l1"
end
.endc
.end
