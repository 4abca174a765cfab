blk_filt: burl_filt, Rf, tau with 2 pF, Cf, bypass Ron, charge injection, noise
.include spice/burl_filt.spice
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vz z 0 0
* A: Rf from a DC current, all switches open (VOUT held 0.1 V below VIN)
Vina ina 0 1.0
Vouta outa 0 0.9
XA vdd 0 z hi z hi z ina outa burl_filt
* B: step response, VIN 0 -> 1.0 V at 10 us, 2 pF load, switches open
Vinb inb 0 pwl(0 0 10u 0 10.001u 1.0)
XB vdd 0 z hi z hi z inb outb burl_filt
Clb outb 0 2p
* C: Cf from an AC current at VOUT (VIN at AC ground)
Vinc inc 0 1.0
Voutc outc 0 dc 1.0 ac 1
XC vdd 0 z hi z hi z inc outc burl_filt
* D, E: bypass TG resistance (VOUT 10 mV below VIN), BYP and SUA; VIN swept
* 0.85 to 1.15 V by Vind, VOUT follows it through the unity VCVS
Vind ind 0 1.0
Eoutd outdx 0 ind 0 1
Voutd outd outdx -0.01
XD vdd 0 hi z z hi z ind outd burl_filt
Eoute outex 0 ind 0 1
Voute oute outex -0.01
XE vdd 0 z hi hi z z ind oute burl_filt
* F: charge injection: BYPH opens at 20 us with 5 ns edges (level-shifter class)
Vinf inf 0 1.0
Vbf bf 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
Vbbf bbf 0 pwl(0 0 20u 0 20.005u {vdd})
XF vdd 0 bf bbf z hi z inf outf burl_filt
Clf outf 0 2p
* I: off clamp: at 20 us the core goes off (VIN to 0 in 1 us, as the core's
* own switch does) and ENLB rises to VDDL; VOUT must follow to VSS
Vini ini 0 pwl(0 1.0 20u 1.0 21u 0)
Vlbi lbi 0 pwl(0 0 20u 0 20.01u {vddl})
Vddi vddi 0 {vdd}
XI vddi 0 z hi z hi lbi ini outi burl_filt
Cli outi 0 2p
* G: output noise of the filter fed by an ideal VIN, 2 pF load
Ving ing 0 dc 1.0 ac 0
XG vdd 0 z hi z hi z ing outg burl_filt
Clg outg 0 2p
* H: one rhigh alone (one Rf segment) for the 4kTR check
Ih 0 h dc 0 ac 1
XRH h 0 0 rhigh w=0.5u l=76.5u b=4
* circuit temperature in kelvin, for 4kT
Btk tk 0 v=temper+273.15
.control
op
let rf = 0.1/i(Vouta)
set s_rf = "$&rf"
set s_tk = "$&v(tk)"
* bypass TG resistance at VIN 0.85, 1.0 and 1.15 V (Rf's current removed)
dc Vind 0.85 1.15 0.15
let rbyp = 1/(i(Voutd)/0.01 - 1/$s_rf)
let rsua = 1/(i(Voute)/0.01 - 1/$s_rf)
let rb1 = rbyp[1]
let rs1 = rsua[1]
set s_rbyp = "$&rb1"
set s_rsua = "$&rs1"
let rmx = max(vecmax(rbyp), vecmax(rsua))
let rmn = min(vecmin(rbyp), vecmin(rsua))
set s_rmx = "$&rmx"
set s_rmn = "$&rmn"
ac lin 1 1k 1k
let cf = abs(imag(i(Voutc)))/(2*pi*1k)
let rh = abs(v(h))
set s_cf = "$&cf"
set s_rh = "$&rh"
* integrated output noise 10 Hz to 100 kHz, ideal VIN (no KLU)
noise v(outg) Ving dec 20 10 100k
set s_vn = "$&onoise_total"
* one rhigh alone: measured PSD against 4kTR at the circuit temperature
noise v(h) Ih lin 1 1k 1k
setplot noise3
let psd = onoise_spectrum^2
set s_psd = "$&psd"
save v(outb) v(outf) v(outi) i(Vddi)
tran 10n 2000u 0 0.5u
meas tran v10 find v(outb) at=9u > /dev/null
meas tran t10 when v(outb)=0.1 rise=1 > /dev/null
meas tran t90 when v(outb)=0.9 rise=1 > /dev/null
meas tran vend find v(outb) at=1999u > /dev/null
meas tran vfb find v(outf) at=19.9u > /dev/null
meas tran vfa find v(outf) at=21u > /dev/null
meas tran voff find v(outi) at=25u > /dev/null
meas tran ileak avg i(Vddi) from=10u to=19u > /dev/null
let tau = (t90 - t10)/2.2
* the filter did its job: VOUT settled on VIN (step and injection cases)
let okb = (abs(vend - 1.0) lt 1e-3) and (abs(v10) lt 1e-3)
let okf = (abs(vfb - 1.0) lt 1e-3) and ($s_rmn gt 0)
if okb and okf
  let r_m = $s_rf*1e-6
  let tau_u = tau*1e6
  let c_p = $s_cf*1e12
  let rb = $s_rbyp*1e-3
  let rs = $s_rsua*1e-3
  let rmxk = $s_rmx*1e-3
  let vinj = (vfa - vfb)*1e3
  let vn_u = $s_vn*1e6
  let ratio = $s_psd/(4*1.380649e-23*$s_tk*$s_rh)
  echo "r_mohm = $&r_m"
  echo "tau_us = $&tau_u"
  echo "c_pf = $&c_p"
  echo "ron_byp_kohm = $&rb"
  echo "ron_sua_kohm = $&rs"
  echo "ron_max_kohm = $&rmxk"
  echo "vinj_mv = $&vinj"
  echo "rhigh_noise_ratio = $&ratio"
  echo "vn_uvrms = $&vn_u"
  let voffm = voff*1e3
  let ilk = abs(ileak)*1e9
  echo "v_off_mv = $&voffm"
  echo "i_leak_na = $&ilk"
else
  echo "blk_filt: VOUT did not reach VIN: vend=$&vend vfb=$&vfb"
end
.endc
.end
