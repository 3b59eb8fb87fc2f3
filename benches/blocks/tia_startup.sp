tia start-up with ibias late, from inputs and outputs at vdd
.include build/xschem/bias.spice
.include build/xschem/ota.spice
.include build/xschem/tia.spice

vdd vdd 0 {vdd}
* ibias arrives after the supply: zero at the operating point, ramps in from 10 ns to 1 us
ibias vdd bref pwl(0 0 10n 0 1u 10u)
rbias vdd bref 10meg
xbias vdd 0 bref nc_osc nc_cmp ib nc_otr vcm bias
xtia vdd 0 inp inn outp outn outp outn vcm ib tia
* mixer held in ph1: summing node on inp
xsw_p s vdd inp 0 sg13_lv_nmos w=12u l=0.25u ng=1 m=1
xsw_n s 0 inn 0 sg13_lv_nmos w=12u l=0.25u ng=1 m=1
xcs s 0 cap_cmim w=36.46e-6 l=36.46e-6 m=1
clp outp 0 1p
cln outn 0 1p

* the stuck state: leakage has taken outputs and, through r_f, inputs to vdd
.ic v(inp)={vdd} v(inn)={vdd} v(outp)={vdd} v(outn)={vdd}
.option method=gear reltol=1e-4

.control
save v(outp) v(outn) v(inp) v(vcm)
tran 5n 10u
let vo_start = -1
let vo_end = -1
let vn_end = -1
let vcm_end = -1
meas tran vo_start find v(outp) at=10n
meas tran vo_end find v(outp) at=9.9u
meas tran vn_end find v(outn) at=9.9u
meas tran vcm_end find v(vcm) at=9.9u
if vo_end > 0 and vn_end > 0 and vcm_end > 0
  let cm_err_mv = ((vo_end + vn_end)/2 - vcm_end)*1e3
  let dm_mv = (vo_end - vn_end)*1e3
  if abs(cm_err_mv) < 30 and abs(dm_mv) < 5
    let settled = 1
  else
    let settled = 0
  end
  echo "settled = $&settled"
  echo "cm_err_mv = $&cm_err_mv"
  echo "dm_mv = $&dm_mv"
else
  echo "tia_startup: a measurement failed, no figures"
end
.endc
.end
