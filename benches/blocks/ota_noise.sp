ota input-referred noise
.include build/xschem/bias.spice
.include build/xschem/ota.spice

vdd vdd 0 {vdd}
ibias vdd bref 10u
rbias vdd bref 10meg
xbias vdd 0 bref nc_osc nc_cmp ib nc_otr vcm bias

* tia feedback with a noiseless r_f, so that only the amplifier is referred to its input
vn inp fbp dc 0 ac 1
xota vdd 0 inp inn outp outn vcm ib ota
rfp fbp outn 60k noisy=0
rfn inn outp 60k noisy=0
cfp fbp outn 2.4p
cfn inn outp 2.4p
clp outp 0 1p
cln outn 0 1p

.control
noise v(outp,outn) vn dec 10 1 10meg 1
setplot noise1
let f = real(frequency)
* 10 points a decade from 1 hz: index 10 is 10 hz, 50 is 100 khz
if abs(f[10] - 10) < 1e-6 and abs(f[50] - 1e5) < 1e-3
  let vn_10hz_uv = inoise_spectrum[10]*1e6
  let vn_100khz_nv = inoise_spectrum[50]*1e9
  echo "vn_10hz_uv = $&vn_10hz_uv"
  echo "vn_100khz_nv = $&vn_100khz_nv"
else
  echo "ota_noise: frequency grid changed, no figures"
end
.endc
.end
