blk_bias: BURL bias generator (burl_bias + burl_ota): start-up, settled bias, VREF_RAW sweep
* Transient: off (0-200 us), enable ramp at 200 us, bench-only kick at 220 us
* (stands in for burl_start), settle; VREF_RAW steps 1.0 -> 0.9 -> 1.1 V.
* Prints (only if MN5's current is 10-60 nA and settled): ib_na, ib6_na,
* vds7_mv, vn_v, vb_v, vp_minus_vn_mv, itail_na, iq_bias_na, ileg_na, vcs_mv
* (OTA common source), tsettle_us (kick release to +-1 %), ib_lo_na / ib_hi_na
* (VREF_RAW 0.9 / 1.1 V), ioff_bias_na (before enable). The clamp loop's
* stability is the stab bench's, on the whole macro.
.include spice/burl_ota.spice
.include spice/burl_bias.spice

* ---------------- supplies ----------------
VDD vdd 0 {vdd}                     $ the block's own supply: iq_bias_na, ioff_bias_na
VLEG vddleg 0 {vdd}                 $ bench load legs' supply (not counted in iq_bias)
VDDT vddt 0 {vdd}                   $ supply of the AC test copy (not counted in iq_bias)

* ---------------- stimulus through real source impedances ----------------
VENH enh_s 0 PWL(0 0 200u 0 210u {vdd})
RENH enh_s enh 1k
VENLB enlb_s 0 PWL(0 {vddl} 200u {vddl} 210u 0)
RENLB enlb_s enlb 1k
VREFS vref_s 0 PWL(0 1.0 3m 1.0 3.02m 0.9 4m 0.9 4.02m 1.1 5m 1.1)
RREF vref_s vref_raw 1k

XDUT vdd 0 enh enlb vb vn vref_raw vp burl_bias

* bench-only load on VB: the four stack legs MP16-MP19 (same unit as MP10), drains held at 1 V
XL1 vld vb vddleg vddleg sg13_hv_pmos w=4u l=4u
XL2 vld vb vddleg vddleg sg13_hv_pmos w=4u l=4u
XL3 vld vb vddleg vddleg sg13_hv_pmos w=4u l=4u
XL4 vld vb vddleg vddleg sg13_hv_pmos w=4u l=4u
VLD vld 0 1.0

* bench-only kick (stands in for burl_start): 50 nA into VN and a 2 MOhm pull of VB
* toward VDD - 1 V, both from 220 us to 320 us, then released
IKICK 0 vn PULSE(0 50n 220u 1u 1u 100u 1)
VKC kc 0 PWL(0 0 220u 0 221u 1 320u 1 321u 0)
SKICK vb vkb kc 0 swkick
RKICK vkb vbpull 2meg
VBPULL vbpull 0 {vdd-1.0}
.model swkick sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
save v(vb) v(vn) v(vp) v(xdut.s7) i(vdd) i(vld)
+ @n.xdut.xm5.nsg13_hv_nmos[ids] @n.xdut.xota.xm0.nsg13_hv_nmos[ids]
+ @n.xdut.xm6a.nsg13_hv_nmos[ids] @n.xdut.xm6b.nsg13_hv_nmos[ids]
+ @n.xdut.xm6c.nsg13_hv_nmos[ids] @n.xdut.xm6d.nsg13_hv_nmos[ids]
+ @n.xdut.xm6e.nsg13_hv_nmos[ids] @n.xdut.xm6f.nsg13_hv_nmos[ids]
+ @n.xdut.xm6g.nsg13_hv_nmos[ids] @n.xdut.xm6h.nsg13_hv_nmos[ids]
+ v(vbx) v(vbt) i(vbrk) @n.xtb.xm5.nsg13_hv_nmos[ids] v(xtb.vp) v(xtb.xota.cs) v(xdut.xota.cs)
+ @n.xtb.xm11.nsg13_hv_pmos[gm] @n.xtb.xota.xm1.nsg13_hv_nmos[gm] @n.xtb.xm11.nsg13_hv_pmos[gds] @n.xtb.xm6a.nsg13_hv_nmos[gds]
tran 5u 5m 0 5u
let ib5 = @n.xdut.xm5.nsg13_hv_nmos[ids]
let ib6 = @n.xdut.xm6a.nsg13_hv_nmos[ids] + @n.xdut.xm6b.nsg13_hv_nmos[ids] + @n.xdut.xm6c.nsg13_hv_nmos[ids] + @n.xdut.xm6d.nsg13_hv_nmos[ids] + @n.xdut.xm6e.nsg13_hv_nmos[ids] + @n.xdut.xm6f.nsg13_hv_nmos[ids] + @n.xdut.xm6g.nsg13_hv_nmos[ids] + @n.xdut.xm6h.nsg13_hv_nmos[ids]
let itl = @n.xdut.xota.xm0.nsg13_hv_nmos[ids]
let vpn = v(vp) - v(vn)
let idd = -i(vdd)
let ileg = i(vld)/4
* sentinels: a failed meas leaves these and prints nothing
let m_ib = -1
let m_ib6 = -1
let m_s7 = -1
let m_vn = -1
let m_vb = -1
let m_vpn = -1e3
let m_itl = -1
let m_idd = -1
let m_ioff = -1
let m_ileg = -1
let m_vcs = -1
let m_iblo = -1
let m_ibhi = -1
let m_ibend = -1
meas tran m_ib avg ib5 from=2.5m to=3m > /dev/null
meas tran m_ib6 avg ib6 from=2.5m to=3m > /dev/null
meas tran m_s7 avg v(xdut.s7) from=2.5m to=3m > /dev/null
meas tran m_vn avg v(vn) from=2.5m to=3m > /dev/null
meas tran m_vb avg v(vb) from=2.5m to=3m > /dev/null
meas tran m_vpn avg vpn from=2.5m to=3m > /dev/null
meas tran m_itl avg itl from=2.5m to=3m > /dev/null
meas tran m_idd avg idd from=2.5m to=3m > /dev/null
meas tran m_ileg avg ileg from=2.5m to=3m > /dev/null
meas tran m_vcs avg v(xdut.xota.cs) from=2.5m to=3m > /dev/null
meas tran m_ioff avg idd from=100u to=190u > /dev/null
meas tran m_iblo avg ib5 from=3.7m to=4m > /dev/null
meas tran m_ibhi avg ib5 from=4.7m to=5m > /dev/null
meas tran m_ibend avg ib5 from=2.9m to=3m > /dev/null
let alive = (m_ib ge 10n) & (m_ib le 60n)
* settling after the kick's release (321 us): last exit from a +-1 % band
let b_hi = 1.01*m_ib
let b_lo = 0.99*m_ib
let m_thi = -1
let m_tlo = -1
meas tran m_thi when ib5=$&b_hi cross=last from=321u to=3m > /dev/null
meas tran m_tlo when ib5=$&b_lo cross=last from=321u to=3m > /dev/null
let m_tset = m_thi
if m_tlo gt m_thi
  let m_tset = m_tlo
end
* settled: the last 0.1 ms of the 1.0 V window agrees with the 0.5 ms mean within 0.5 %
let settled = abs(m_ibend - m_ib) le 0.005*m_ib
if alive & settled
  let f_ib = m_ib*1e9
  let f_ib6 = m_ib6*1e9
  let f_s7 = m_s7*1e3
  let f_vpn = m_vpn*1e3
  let f_itl = m_itl*1e9
  let f_idd = m_idd*1e9
  let f_ileg = m_ileg*1e9
  echo "ib_na = $&f_ib"
  echo "ib6_na = $&f_ib6"
  echo "vds7_mv = $&f_s7"
  echo "vn_v = $&m_vn"
  echo "vb_v = $&m_vb"
  echo "vp_minus_vn_mv = $&f_vpn"
  echo "itail_na = $&f_itl"
  echo "iq_bias_na = $&f_idd"
  echo "ileg_na = $&f_ileg"
  let f_vcs = m_vcs*1e3
  echo "vcs_mv = $&f_vcs"
  if m_tset gt 0
    let f_tset = (m_tset - 321u)*1e6
    echo "tsettle_us = $&f_tset"
  end
  if m_iblo gt 0
    let f_lo = m_iblo*1e9
    echo "ib_lo_na = $&f_lo"
  end
  if m_ibhi gt 0
    let f_hi = m_ibhi*1e9
    echo "ib_hi_na = $&f_hi"
  end
  if m_ioff gt -1
    let f_off = m_ioff*1e9
    echo "ioff_bias_na = $&f_off"
  end
else
  echo "blk_bias: core dead or unsettled (ib $&m_ib A), no figure printed"
end

* The clamp loop's phase margin is the stab bench's (benches/stab.sp): the
* whole macro with all three loops closed, broken at VB in a generated copy.
.endc
.end
