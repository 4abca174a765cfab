* vectors of benches/settled_check.inc, for a deck that sweeps or steps
save v(vdd) v(vddl) v(xdut.sua) v(xdut.suab) v(xdut.xstart.x) v(xdut.xstart.y) v(xdut.vref_raw) @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
save v(xdut.enh) v(xdut.enhb) v(xdut.enlb) v(xdut.byph) v(xdut.byphb) v(xdut.bypl) v(xdut.ebh) v(xdut.ebhb) v(xdut.eblb)
save v(xdut.t0h) v(xdut.t0hb) v(xdut.t0l) v(xdut.t1h) v(xdut.t1hb) v(xdut.t1l) v(xdut.t2h) v(xdut.t2hb) v(xdut.t2l)
save v(xdut.t3h) v(xdut.t3hb) v(xdut.t3l) v(xdut.t4h) v(xdut.t4hb) v(xdut.t4l) v(xdut.t5h) v(xdut.t5hb) v(xdut.t5l)
