BURL core_alone: settled VREF_RAW of burl_core alone, enabled, with a bench start
* Prints vref_raw_v only when VREF_RAW is alive (0.85 to 1.15 V) and settled
* (peak to peak under 0.05 % of its mean over the last 0.5 ms).

* supply rises from 0 in 20 us, so the run starts from the zero-current state;
* ENH follows it and ENLB stays low, both through 1 kOhm
VDD vdd 0 PWL(0 0 20u {vdd})
VENH enh_s 0 PWL(0 0 20u {vdd})
RENH enh_s enh 1k
VENLB enlb_s 0 0
RENLB enlb_s enlb 1k

XDUT vdd 0 enh enlb vb vn vref_raw vp burl_core

* bench-only start (stands in for burl_start): VB pulled low through 5 MOhm
* for the first 100 us, then released
VKICK kick 0 PWL(0 1 100u 1 101u 0)
SKICK vb vbpull kick 0 swkick
RKICK vbpull 0 5meg
.model swkick sw vt=0.5 vh=0.1 ron=1k roff=1e15

* load of the filter (Rf, then Cf with the 2 pF output load)
RF vref_raw vref 10meg
CF vref 0 11p

.control
save v(vref_raw)
tran 2u 3m
* sentinels: a failed measure leaves these and nothing is printed
let m_mean = -1
let m_pp = -1
meas tran m_mean avg v(vref_raw) from=2.5m to=3m > /dev/null
meas tran m_pp pp v(vref_raw) from=2.5m to=3m > /dev/null
let alive = (m_mean ge 0.85) & (m_mean le 1.15)
let settled = (m_pp ge 0) & (m_pp le 5e-4*m_mean)
if alive & settled
  echo "vref_raw_v = $&m_mean"
else
  echo "core_alone: VREF_RAW dead or unsettled (mean $&m_mean V, peak to peak $&m_pp V), no figure printed"
end
.endc
.end
