blk_start: burl_start against a bench stand-in for the core
.include spice/burl_start.spice
* ---- bench-only stand-in for the core, seen from the start-up's pins ----
* VB: 6 pF to VDD, 1 pF Miller (to an AC ground), the core's off switch
* (burl_bias MP1), and the OTA's output: a weak 3 nA pull-up to VDD; once
* the core is alive (VREF_RAW above 0.3 V) the clamp loop holds VB where a
* unit mirror PMOS (w=4u l=4u) carries I_B = 25 nA (from a replica diode, so
* it follows the corner), with at most 10 nA, as the OTA's tail allows.
* VN: the core's diode-connected unit MN5 (w=4u l=4u), fed I_B by MP10 once
* alive, and 0.2 pF of gates (MN6, OTA tail).
.subckt core_standin vdd enh vb vn vref_raw
Cvb vdd vb 6p
Cmil vb 0 1p
XMPoff vb enh vdd vdd sg13_hv_pmos w=0.5u l=1u
XMPrep vrep vrep vdd vdd sg13_hv_pmos w=4u l=4u
Irep vrep 0 25n
Bota vdd vb I = 3n*tanh((v(vdd)-v(vb))/0.05) + 10n*u(v(vref_raw)-0.3)*tanh((v(vrep)-v(vb))/0.05)
XMN5 vn vn 0 0 sg13_hv_nmos w=4u l=4u
Bmp10 vdd vn I = 25n*u(v(vref_raw)-0.3)
Cvn vn 0 0.2p
.ends core_standin
* ---- case 1: enable after the supply, pull, release, re-trigger, off ----
* supplies: the start-up's own (measured) and the stand-in's
Vdd vdd 0 pwl(0 0 10u {vdd})
Vsu vddsu vdd 0
* enable at VDD level: on at 50 us, off at 2.6 ms, 100 ns edges, 1 kOhm source
Ven ens 0 pwl(0 0 50u 0 50.1u {vdd} 2.6m {vdd} 2.6001m 0)
Venb enbs 0 pwl(0 0 10u {vdd} 50u {vdd} 50.1u 0 2.6m 0 2.6001m {vdd})
Ren ens enh 1k
Renb enbs enhb 1k
* VDDL, and the same enable on VDDL (the macro's EN_CORE pin)
Vddl vddl 0 {vddl}
Venl enls 0 pwl(0 0 50u 0 50.1u {vddl} 2.6m {vddl} 2.6001m 0)
Renl enls enl 1k
* VREF_RAW: 0 while the start-up pulls, slow ramp to 1.0 V (200-700 us),
* hold, fall to 0.5 V (1.5-2.0 ms) to show the re-trigger, then 0 when off
Vref vrs 0 pwl(0 0 200u 0 700u 1.0 1.5m 1.0 2.0m 0.5 2.6m 0.5 2.61m 0)
Rref vrs vref_raw 1k
XC1 vdd enh vb vn vref_raw core_standin
* the start-up, loaded by the filter's SUA TG gates; its VP pin sees VN (the
* clamp loop balanced) and its VREF pin VREF_RAW (the filter charged)
XSU vddsu vddl 0 enh enhb enl vref_raw vref_raw vn vb vn sua suab burl_start
Csua sua 0 10f
Csuab suab 0 10f
* ---- case 2: slow supply ramp (1 ms) with the enable already high ----
Vdd2 vdd2 0 pwl(0 0 1m {vdd})
Ren2 vdd2 enh2 1k
Renb2 enhb2 0 1k
Venl2 enl2 0 {vddl}
Vref2 vrs2 0 pwl(0 0 1.2m 0 1.3m 1.0)
Rref2 vrs2 vref2 1k
XC2 vdd2 enh2 vb2 vn2 vref2 core_standin
XSU2 vdd2 vddl 0 enh2 enhb2 enl2 vref2 vref2 vn2 vb2 vn2 sua2 suab2 burl_start
Csua2 sua2 0 10f
Csuab2 suab2 0 10f
* ---- case 3: re-enable while the core is still discharging: off for 10 us
* at 1.0 ms while VREF_RAW decays (1.0 to 0 V in 20 us), VB still recovering
Vdd3 vdd3 0 pwl(0 0 10u {vdd})
Ven3 ens3 0 pwl(0 0 50u 0 50.1u {vdd} 1m {vdd} 1.0001m 0 1.01m 0 1.0101m {vdd})
Venb3 enbs3 0 pwl(0 0 10u {vdd} 50u {vdd} 50.1u 0 1m 0 1.0001m {vdd} 1.01m {vdd} 1.0101m 0)
Ren3 ens3 enh3 1k
Renb3 enbs3 enhb3 1k
Venl3 enls3 0 pwl(0 0 50u 0 50.1u {vddl} 1m {vddl} 1.0001m 0 1.01m 0 1.0101m {vddl})
Renl3 enls3 enl3 1k
Vref3 vrs3 0 pwl(0 0 200u 0 300u 1.0 1m 1.0 1.02m 0 1.1m 0 1.2m 1.0)
Rref3 vrs3 vref3 1k
XC3 vdd3 enh3 vb3 vn3 vref3 core_standin
XSU3 vdd3 vddl 0 enh3 enhb3 enl3 vref3 vref3 vn3 vb3 vn3 sua3 suab3 burl_start
Csua3 sua3 0 10f
Csuab3 suab3 0 10f
.control
save v(vdd) v(enh) v(sua) v(suab) v(vb) v(vref_raw) i(Vsu) v(vdd2) v(sua2) v(vb2) v(sua3) v(vb3) v(vdd3)
tran 10n 3m 0 1u
meas tran vh find v(vdd) at=100u > /dev/null
let hh = vh/2
meas tran sua_pre find v(sua) at=45u > /dev/null
meas tran sua_pull find v(sua) at=150u > /dev/null
meas tran sua_rel find v(sua) at=1.4m > /dev/null
meas tran sua_re find v(sua) at=2.55m > /dev/null
meas tran sua_off find v(sua) at=2.9m > /dev/null
meas tran suab_off find v(suab) at=2.9m > /dev/null
* case 2: pulling while the supply ramps, released once VREF_RAW is up
meas tran sua2_ramp find v(sua2) at=0.9m > /dev/null
meas tran vdd2_ramp find v(vdd2) at=0.9m > /dev/null
meas tran vb2_ramp find v(vb2) at=0.9m > /dev/null
meas tran sua2_rel find v(sua2) at=2m > /dev/null
* case 3: fired again after the short off, released after VREF_RAW returns
meas tran sua3_rel find v(sua3) at=0.9m > /dev/null
meas tran sua3_re find v(sua3) at=1.05m > /dev/null
meas tran vb3_re min v(vb3) from=1.01m to=1.1m > /dev/null
meas tran sua3_rel2 find v(sua3) at=2m > /dev/null
* it did its job: idle before the enable, fired, released, re-fired, off;
* pulled through a slow ramp; fired again on a re-enable mid-discharge
let ok1 = (sua_pre lt 0.1*vh) and (sua_pull gt 0.9*vh) and (sua_rel lt 0.1*vh) and (sua_re gt 0.9*vh) and (sua_off lt 0.1*vh) and (suab_off gt 0.9*vh)
let ok2 = (sua2_ramp gt 0.9*vdd2_ramp) and (vdd2_ramp - vb2_ramp gt 0.4) and (sua2_rel lt 0.1*vh)
let ok3 = (sua3_rel lt 0.1*vh) and (sua3_re gt 0.9*vh) and (vh - vb3_re gt 0.4) and (sua3_rel2 lt 0.1*vh)
if ok1 and ok2 and ok3
  meas tran ten when v(enh)=$&hh rise=1 > /dev/null
  meas tran tsu when v(sua)=$&hh rise=1 > /dev/null
  meas tran tsf when v(sua)=$&hh fall=1 > /dev/null
  meas tran tsr when v(sua)=$&hh rise=2 > /dev/null
  meas tran vth_r find v(vref_raw) at=$&tsf > /dev/null
  meas tran vth_f find v(vref_raw) at=$&tsr > /dev/null
  meas tran vbmin min v(vb) from=50u to=200u > /dev/null
  meas tran vbp find v(vb) at=190u > /dev/null
  meas tran irel avg i(Vsu) from=1.3m to=1.45m > /dev/null
  meas tran ioff avg i(Vsu) from=2.9m to=3m > /dev/null
  meas tran ipull avg i(Vsu) from=150u to=190u > /dev/null
  let tfire = (tsu - ten)*1e6
  let vsgp = vh - vbp
  let ireln = abs(irel)*1e9
  let ioffn = abs(ioff)*1e9
  let ipullu = abs(ipull)*1e6
  echo "t_fire_us = $&tfire"
  echo "vb_min_v = $&vbmin"
  echo "vsg_pull_v = $&vsgp"
  echo "vth_rise_v = $&vth_r"
  echo "vth_fall_v = $&vth_f"
  echo "i_released_na = $&ireln"
  echo "i_off_na = $&ioffn"
  echo "i_pull_ua = $&ipullu"
else
  echo "blk_start: did not fire and release: case1 $&ok1 case2 $&ok2 case3 $&ok3"
end
.endc
.end
