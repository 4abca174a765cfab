BURL tc: VREF over 0 to 70 C, box method
* One transient start at each temperature (a self-biased core never starts
* from a bare operating point); the settled VREF is the mean of each run's
* last 0.5 ms. The corner sets process and supply; the sweep sets the
* temperature.
.include spice/burl.spice
* supplies rise from 0 in 20 us (the run starts from the all-zero state)
vdd vdd 0 pwl(0 0 20u {vdd})
vddl vddl 0 pwl(0 0 20u {vddl})
ven ens 0 pwl(0 0 50u 0 50.02u {vddl})
xben en_core ens vddl 0 sg13g2_buf_1
vbyp byps 0 pwl(0 0 50u 0 50.02u {vddl} 1.5149m {vddl} 1.51492m 0)
xbbyp byp byps vddl 0 sg13g2_buf_1
* the macro's logic pins with their route, 10 fF each
cen en_core 0 10f
cbyp byp 0 10f
xdut vdd vddl 0 en_core byp vref burl
cload vref 0 2p
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.vref_raw) @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
foreach tc 0 10 20 30 40 50 60 70
  option temp=$tc
  tran 2u 3m
  let vref = v(vref)
  let vref_raw = v(xdut.vref_raw)
  let icopy = @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
  wrdata tc_{$tc}.dat vref vref_raw icopy
  destroy all
end
.endc
.end
