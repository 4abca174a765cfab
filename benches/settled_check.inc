* state of the settled start, for post.py settled (review R29)
* The deck sets settled_tag first (set settled_tag = op); after a transient
* only its first point, the operating point, is judged.
let ck_vdd = v(vdd)
let ck_vddl = v(vddl)
let ck_sua = v(xdut.sua)
let ck_suab = v(xdut.suab)
let ck_x = v(xdut.xstart.x)
let ck_y = v(xdut.xstart.y)
let vref_raw = v(xdut.vref_raw)
let icopy = @n.xdut.xstart.xmp3.nsg13_hv_pmos[ids]
let ls_en = v(xdut.enh) - v(xdut.enhb)
let ls_en_al = v(xdut.enlb)
let ls_byp = v(xdut.byph) - v(xdut.byphb)
let ls_byp_al = v(xdut.bypl)
let ls_buf = v(xdut.ebh) - v(xdut.ebhb)
let ls_buf_al = v(xdut.eblb)
let ls_t0 = v(xdut.t0h) - v(xdut.t0hb)
let ls_t0_al = v(xdut.t0l)
let ls_t1 = v(xdut.t1h) - v(xdut.t1hb)
let ls_t1_al = v(xdut.t1l)
let ls_t2 = v(xdut.t2h) - v(xdut.t2hb)
let ls_t2_al = v(xdut.t2l)
let ls_t3 = v(xdut.t3h) - v(xdut.t3hb)
let ls_t3_al = v(xdut.t3l)
let ls_t4 = v(xdut.t4h) - v(xdut.t4hb)
let ls_t4_al = v(xdut.t4l)
let ls_t5 = v(xdut.t5h) - v(xdut.t5hb)
let ls_t5_al = v(xdut.t5l)
wrdata settled_op_{$settled_tag}.dat ck_vdd ck_vddl ck_sua ck_suab ck_x ck_y vref_raw icopy ls_en ls_en_al ls_byp ls_byp_al ls_buf ls_buf_al ls_t0 ls_t0_al ls_t1 ls_t1_al ls_t2 ls_t2_al ls_t3 ls_t3_al ls_t4 ls_t4_al ls_t5 ls_t5_al
