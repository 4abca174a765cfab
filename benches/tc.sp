BURL tc: VREF and VREFB over 0 to 70 C, box method
* One transient start at each temperature (a self-biased core never starts
* from a bare operating point); the settled VREF is the mean of each run's
* last 0.5 ms. The corner sets process and supply; the sweep sets the
* temperature. The buffer is on. The run at 30 C comes first, at code 31,
* and its VREF picks the code that the divider's nominal law gives for
* 1.200 V; the other seven temperatures run at that code, which is written
* into each table.
.include spice/burl.spice
.param t0v=0 t1v=0 t2v=0 t3v=0 t4v=0 t5v=0
.csparam vddl_cs={vddl}
* tap fraction at code 0 and its step a code, burl_trim's nominal law
.csparam frac0=0.883784 frac_step=0.0027027
* supplies rise from 0 in 20 us (the run starts from the all-zero state)
vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
ven ens 0 pwl(0 0 50u 0 50.02u {vddl})
xben en_core ens vddl 0 sg13g2_buf_1
xbbuf en_buf ens vddl 0 sg13g2_buf_1
vbyp byps 0 pwl(0 0 50u 0 50.02u {vddl} 1.5149m {vddl} 1.51492m 0)
xbbyp byp byps vddl 0 sg13g2_buf_1
* the code, held for the whole run
vt0 t0 0 {t0v}
vt1 t1 0 {t1v}
vt2 t2 0 {t2v}
vt3 t3 0 {t3v}
vt4 t4 0 {t4v}
vt5 t5 0 {t5v}
* the macro's logic pins with their route, 10 fF each
cen en_core 0 10f
cbyp byp 0 10f
cenbuf en_buf 0 10f
xdut vdd vddl 0 en_core byp en_buf t0 t1 t2 t3 t4 t5 vref vrefb burl
cload vref 0 2p
cloadb vrefb 0 10p
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vrefb) v(xdut.vref_raw) @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
* first run at code 31
alterparam t0v=$&vddl_cs
alterparam t1v=$&vddl_cs
alterparam t2v=$&vddl_cs
alterparam t3v=$&vddl_cs
alterparam t4v=$&vddl_cs
reset
set codeset = 31
foreach tc 30 0 10 20 40 50 60 70
  option temp=$tc
  tran 2u 3.5m
  let vref = v(vref)
  let vrefb = v(vrefb)
  let vref_raw = v(xdut.vref_raw)
  let icopy = @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
  let code = 0*time + $codeset
  wrdata tc_{$tc}.dat vref vrefb vref_raw icopy code
  if $tc = 30
    * pick the code for 1.200 V from this run's VREF
    meas tran vref30 avg v(vref) from=3m to=3.5m
    let pick = floor((frac0 - vref30/1.2)/frac_step + 0.5)
    if pick < 0
      let pick = 0
    end
    if pick > 63
      let pick = 63
    end
    set codeset = $&pick
    let b0 = pick - 2*floor(pick/2)
    let b1 = floor(pick/2) - 2*floor(pick/4)
    let b2 = floor(pick/4) - 2*floor(pick/8)
    let b3 = floor(pick/8) - 2*floor(pick/16)
    let b4 = floor(pick/16) - 2*floor(pick/32)
    let b5 = floor(pick/32)
    let v0 = b0*vddl_cs
    let v1 = b1*vddl_cs
    let v2 = b2*vddl_cs
    let v3 = b3*vddl_cs
    let v4 = b4*vddl_cs
    let v5 = b5*vddl_cs
    alterparam t0v=$&v0
    alterparam t1v=$&v1
    alterparam t2v=$&v2
    alterparam t3v=$&v3
    alterparam t4v=$&v4
    alterparam t5v=$&v5
    reset
  end
  destroy all
end
.endc
.end
