ota offset sigma from the kit's mismatch coefficients
.include build/xschem/bias.spice
.include build/xschem/ota.spice

vdd vdd 0 {vdd}
ibias vdd bref 10u
rbias vdd bref 10meg
xbias vdd 0 bref nc_osc nc_cmp ib nc_otr vcm bias

vd d 0 0
einp inp vcm d 0 0.5
einn inn vcm d 0 -0.5
xota vdd 0 inp inn outp outn vcm ib ota
xrfp outp vcm 0 rppd w=0.5e-6 l=116.5e-6 m=1 b=0
xrfn outn vcm 0 rppd w=0.5e-6 l=116.5e-6 m=1 b=0

.control
* sigma(dvt) = a_vt/sqrt(w l), sigma(dbeta/beta) = a_beta/sqrt(w l), w l in um2
* (sg13g2_moslv_mismatch.lib: delvto_mm and factuo_mm of sg13_lv_nmos and sg13_lv_pmos)
let avt_n = 3.9e-3
let avt_p = 2.2e-3
let ab_n = 0.005
let ab_p = 0.0033

* first-stage gain to x1 - x2, for the second stage's share
dc vd -1m 1m 20u
let a1v = deriv(v(xota.x1.x1) - v(xota.x1.x2))
let a1 = abs(a1v[50])
set a1s = $&a1

op
let a1 = $a1s
let gm1 = @n.xota.x1.xm1.nsg13_lv_pmos[gm]
let id1 = @n.xota.x1.xm1.nsg13_lv_pmos[ids]
let wl1 = @n.xota.x1.xm1.nsg13_lv_pmos[w]*@n.xota.x1.xm1.nsg13_lv_pmos[l]*1e12
let gm3 = @n.xota.x1.xm3.nsg13_lv_nmos[gm]
let id3 = @n.xota.x1.xm3.nsg13_lv_nmos[ids]
let wl3 = @n.xota.x1.xm3.nsg13_lv_nmos[w]*@n.xota.x1.xm3.nsg13_lv_nmos[l]*1e12
let gm6 = @n.xota.x1.xm6.nsg13_lv_nmos[gm]
let wl6 = @n.xota.x1.xm6.nsg13_lv_nmos[w]*@n.xota.x1.xm6.nsg13_lv_nmos[l]*1e12
let gm10 = @n.xota.x1.xm10.nsg13_lv_pmos[gm]
let id10 = @n.xota.x1.xm10.nsg13_lv_pmos[ids]
let wl10 = @n.xota.x1.xm10.nsg13_lv_pmos[w]*@n.xota.x1.xm10.nsg13_lv_pmos[l]*1e12

* input-referred variance of each matched pair (two devices); the cascodes' share is neglected
let v1 = 2*((avt_p^2 + (id1/gm1*ab_p)^2)/wl1)
let v3 = 2*((gm3/gm1*avt_n)^2 + (id3/gm1*ab_n)^2)/wl3
let v6 = 2*(avt_n^2/wl6)/a1^2
let v10 = 2*((gm10/gm6*avt_p)^2 + (id10/gm6*ab_p)^2)/wl10/a1^2
let sigma = sqrt(v1 + v3 + v6 + v10)
if a1 > 10
  let offset_sigma_mv = sigma*1e3
  let pair_mv = sqrt(v1)*1e3
  let load_mv = sqrt(v3)*1e3
  echo "offset_sigma_mv = $&offset_sigma_mv"
  echo "input pair $&pair_mv mV, loads $&load_mv mV, first-stage gain $&a1"
else
  echo "ota_offset: first-stage gain not found, no figures"
end
.endc
.end
