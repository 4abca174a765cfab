BURL stab_buf: the buffer's loop phase margin, loop broken at the tap, 2 and 20 pF
* Tian's method at the FB net of a generated copy of the macro (make builds
* build/stab/burl_tap_open.spice with scripts/open_loop.py --tap): the
* divider's tap (FB, the driver side) is joined to the buffer's input (FBB)
* by vi, and ii injects into FBB. Enabled, buffer on, code 31, filter in, from
* the operating point found with the nodesets of benches/settled.inc.
.include build/stab/burl_tap_open.spice
.param ns_byp=0 ns_code=31
.include benches/settled_tap.inc
* the break's two sides, at the tap's level
.nodeset v(fb)={ns_fb} v(fbb)={ns_fb}
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ven en_core 0 {vddl}
vbyp byp 0 0
vlo lo 0 0
xdut vdd vddl 0 en_core byp en_core en_core en_core en_core en_core en_core lo vref vrefb fb fbb burl_tap_open
cload vref 0 2p
cloadb vrefb 0 2p
vi fbb fb dc 0 ac 0
ii 0 fbb dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
op
set settled_tag = op
.include benches/settled_check.inc
let vrefb = v(vrefb)
wrdata stab_buf_op.dat vrefb
foreach load 2p 20p
  alter cloadb c=$load
  alter @vi[acmag]=1
  alter @ii[acmag]=0
  ac dec 20 1m 10meg
  let vx = v(fbb)
  let ix = i(vi)
  wrdata stab_buf_{$load}_v.dat vx ix
  alter @vi[acmag]=0
  alter @ii[acmag]=1
  ac dec 20 1m 10meg
  let vx = v(fbb)
  let ix = i(vi)
  wrdata stab_buf_{$load}_i.dat vx ix
end
.endc
.end
