BURL stab: clamp loop phase margin, loop broken at VB (review R1)
* Tian's method at the VB net of a generated copy of the macro (make builds
* build/stab/burl_open.spice with scripts/open_loop.py): the OTA's output
* (VBO, the driver side) is joined to VB (the mirror gates, the Miller and VDD
* caps, the start-up) by vi, and ii injects into VB. Loops 1 (MN5), 2 (MN6,
* MN7) and 3 (the stack through VREF_RAW and MN7) stay closed. Bypass on (BYP
* high: Cf hangs on VREF_RAW) and off (filter in); pm_deg is the worse.
.include build/stab/burl_open.spice
.param byp_level=0
.param ns_byp=0 ns_code=0
.include benches/settled_open.inc
* the break's two sides, at the level of VB
.nodeset v(vb)={ns_vb}
.nodeset v(vbo)={ns_vb}
.csparam vddl_cs={vddl}
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ven en_core 0 {vddl}
vbyp byp 0 {byp_level}
* the buffered output off, code 0, its pins held low; VREFB with 10 pF
vlo lo 0 0
xdut vdd vddl 0 en_core byp lo lo lo lo lo lo lo vref vrefb vbo vb burl_open
cloadb vrefb 0 10p
cload vref 0 2p
vi vb vbo dc 0 ac 0
ii 0 vb dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
foreach bypon 0 1
  if $bypon = 1
    alterparam byp_level=$&vddl_cs
    alterparam ns_byp=1
    set state = on
  else
    set state = off
  end
  reset
  op
  set settled_tag = $state
  .include benches/settled_check.inc
  alter @vi[acmag]=1
  alter @ii[acmag]=0
  ac dec 10 10m 100k
  let vx = v(vb)
  let ix = i(vi)
  wrdata stab_{$state}_v.dat vx ix
  alter @vi[acmag]=0
  alter @ii[acmag]=1
  ac dec 10 10m 100k
  let vx = v(vb)
  let ix = i(vi)
  wrdata stab_{$state}_i.dat vx ix
  destroy all
end
.endc
.end
