// Rovant front end, behavioural model of the two demodulated outputs.
// Inputs are node voltages: dl and lmis in nH, trim bits at CMOS levels. Outputs vos and vor are the
// differential outputs Vo,sen and Vo,ref; D_out = V(vos) / V(vor).

`include "constants.vams"
`include "disciplines.vams"

module rovant_fe(dl, lmis, t5, t4, t3, t2, t1, t0, vos, vor);
  input dl, lmis, t5, t4, t3, t2, t1, t0;
  output vos, vor;
  electrical dl, lmis, t5, t4, t3, t2, t1, t0, vos, vor;

  // defaults: the typical corner's block runs (model_check at tt on the circuit of commit 1e46106); every bench
  // that judges a corner sets its own

  // coils and tank
  parameter real lref = 100e-9 from (0:inf);
  parameter real rcoil = 1.571 from [0:inf);
  parameter real fexc = 5.09711e+07 from (0:inf);  // excitation at dl = lmis = 0
  parameter real amp = 0.572606 from (0:inf);  // tank, differential peak at dl = lmis = 0
  parameter real cses = 1.70278e-12 from [0:inf);  // LSEN to ground on chip: the netlist's capacitors
  parameter real cser = 1.7235e-12 from [0:inf);  // LREF's, the whole array at every code
  parameter real ycm_re = 0.000463885;  // the tank's common-mode load beyond cses, cser, each node: the oscillator's
  parameter real ycm_im = -0.000112364;

  // input capacitors; rho is C_drr(code) / C_in as the sensor channel sees it, complex
  parameter real cin = 1.0e-12 from (0:inf);
  parameter real cref = 0.3e-12 from (0:inf);
  parameter real rho_re = 0.918042;
  parameter real rho_im = 5.76002e-05;
  parameter real rho5_re = 0.081506;
  parameter real rho5_im = -0.000449274;
  parameter real rho4_re = 0.0405053;
  parameter real rho4_im = -0.000228855;
  parameter real rho3_re = 0.0203713;
  parameter real rho3_im = -0.000102254;
  parameter real rho2_re = 0.0103118;
  parameter real rho2_im = -5.11834e-05;
  parameter real rho1_re = 0.00533734;
  parameter real rho1_im = -2.7116e-05;
  parameter real rho0_re = 0.00283109;
  parameter real rho0_im = -1.66757e-05;

  // channel transfers: g_s at code 32 with a quadratic in the code, g_r; clock lag behind the
  // reference coil's current
  parameter real gs_re = 0.796013;
  parameter real gs_im = -0.152211;
  parameter real gs_lin = -0.000331786;
  parameter real gs_quad = -6.51508e-07;
  parameter real gr_re = 0.800616;
  parameter real gr_im = -0.153092;
  parameter real theta = 0.0824771;
  // the clock's lag against the sensor coil's displacement x = (dl + lmis) / 10 nH: theta + theta1 x + theta2 x^2
  parameter real theta1 = -0.0149653;
  parameter real theta2 = 0.000425789;

  // the tank's harmonics 2 to 9 at each summing node, as each mixer demodulates them with the clock's own
  // harmonics: volts at the TIA's output, quadratics in x. The sensor node's part through C_in from LSEN (hs)
  // and from LREF through C_drr (hr, which rho(code) scales), the reference node's (hf)
  parameter real hs0 = -0.000867092;
  parameter real hs1 = 0.000327518;
  parameter real hs2 = -7.42071e-05;
  parameter real hr0_re = 0.000491747;
  parameter real hr1_re = 0.000248779;
  parameter real hr2_re = -0.000126138;
  parameter real hr0_im = -0.00981379;
  parameter real hr1_im = -0.000735728;
  parameter real hr2_im = -4.91308e-05;
  parameter real hf0 = -7.13371e-05;
  parameter real hf1 = -2.74049e-05;
  parameter real hf2 = 1.26872e-05;

  // transimpedance, compression, offsets, settling
  parameter real rf = 60e3 from (0:inf);
  parameter real rfref = 20e3 from (0:inf);  // the reference TIA: R_f / 3 beside three times C_ref
  parameter real cf = 2.4e-12 from (0:inf);
  parameter real vlim = 10.9611 from (0:inf);
  parameter real k2 = 0.000772083;  // the TIA's even-order term, 1/V: y = vlim tanh(x / vlim) + k2 x^2
  parameter real vos_sen = 0.0;
  parameter real vos_ref = 0.0;
  parameter real vdd = 1.2 from (0:inf);

  real ls, w, w0, code, b5, b4, b3, b2, b1, b0;
  real zs_re, zs_im, zr_re, zr_im, vs_re, vs_im, vr_re, vr_im;
  real z0_re, z0_im, i0, den_re, den_im, mag, cm_re, cm_im, u_re, u_im;
  real rho_c_re, rho_c_im, gsc_re, gsc_im, gscale;
  real us_re, us_im, is_re, is_im, ir_re, ir_im, ck_re, ck_im, ck_mag, c0_re, c0_im;
  real xs, xr, ys, yr, xd, lag;

  analog function real vcoil_re;
    input w, l, r, c;
    real w, l, r, c, d_re, d_im;
    begin
      // (r + jwl) / (1 + jwc (r + jwl))
      d_re = 1 - w * w * l * c;
      d_im = w * c * r;
      vcoil_re = (r * d_re + w * l * d_im) / (d_re * d_re + d_im * d_im);
    end
  endfunction

  analog function real vcoil_im;
    input w, l, r, c;
    real w, l, r, c, d_re, d_im;
    begin
      d_re = 1 - w * w * l * c;
      d_im = w * c * r;
      vcoil_im = (w * l * d_re - r * d_im) / (d_re * d_re + d_im * d_im);
    end
  endfunction

  analog begin
    // trim code
    b5 = V(t5) > vdd / 2 ? 1 : 0;
    b4 = V(t4) > vdd / 2 ? 1 : 0;
    b3 = V(t3) > vdd / 2 ? 1 : 0;
    b2 = V(t2) > vdd / 2 ? 1 : 0;
    b1 = V(t1) > vdd / 2 ? 1 : 0;
    b0 = V(t0) > vdd / 2 ? 1 : 0;
    code = 32 * b5 + 16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0;

    // excitation: the tank follows the series inductance
    ls = lref + (V(dl) + V(lmis)) * 1e-9;
    w0 = `M_TWO_PI * fexc;
    w = w0 * sqrt(2 * lref / (ls + lref));

    // coil voltages for a real tank current i0, each coil with its own node capacitance (P = Z / (1 + jwCZ)):
    // V_sen = +P_s (i0 - y V_cm), V_ref = -P_r (i0 + y V_cm), V_cm = i0 (P_s - P_r) / (2 + y (P_s + P_r));
    // i0 holds amp at dl = lmis = 0
    zs_re = vcoil_re(w, ls, rcoil, cses);
    zs_im = vcoil_im(w, ls, rcoil, cses);
    zr_re = vcoil_re(w, lref, rcoil, cser);
    zr_im = vcoil_im(w, lref, rcoil, cser);
    z0_re = vcoil_re(w0, lref, rcoil, cses) + vcoil_re(w0, lref, rcoil, cser);
    z0_im = vcoil_im(w0, lref, rcoil, cses) + vcoil_im(w0, lref, rcoil, cser);
    i0 = amp / sqrt(z0_re * z0_re + z0_im * z0_im);
    den_re = 2 + ycm_re * (zs_re + zr_re) - ycm_im * (zs_im + zr_im);
    den_im = ycm_re * (zs_im + zr_im) + ycm_im * (zs_re + zr_re);
    mag = den_re * den_re + den_im * den_im;
    cm_re = i0 * ((zs_re - zr_re) * den_re + (zs_im - zr_im) * den_im) / mag;
    cm_im = i0 * ((zs_im - zr_im) * den_re - (zs_re - zr_re) * den_im) / mag;
    u_re = ycm_re * cm_re - ycm_im * cm_im;
    u_im = ycm_re * cm_im + ycm_im * cm_re;
    vs_re = zs_re * (i0 - u_re) + zs_im * u_im;
    vs_im = zs_im * (i0 - u_re) - zs_re * u_im;
    vr_re = -(zr_re * (i0 + u_re) - zr_im * u_im);
    vr_im = -(zr_re * u_im + zr_im * (i0 + u_re));

    // clock: the phase of the comparator's input current jw C V_ref, lagging by theta and more as the tank
    // slows with the sensor coil's inductance
    xd = (V(dl) + V(lmis)) / 10;
    lag = theta + theta1 * xd + theta2 * xd * xd;
    ck_re = -w * vr_im;
    ck_im = w * vr_re;
    ck_mag = sqrt(ck_re * ck_re + ck_im * ck_im);
    c0_re = ck_re / ck_mag;
    c0_im = ck_im / ck_mag;
    ck_re = c0_re * cos(lag) + c0_im * sin(lag);
    ck_im = c0_im * cos(lag) - c0_re * sin(lag);

    // sensor summing node: I_sen = jw C_in (V_sen + rho(code) V_ref) g_s(code)
    rho_c_re = rho_re + b5 * rho5_re + b4 * rho4_re + b3 * rho3_re + b2 * rho2_re + b1 * rho1_re + b0 * rho0_re;
    rho_c_im = rho_im + b5 * rho5_im + b4 * rho4_im + b3 * rho3_im + b2 * rho2_im + b1 * rho1_im + b0 * rho0_im;
    us_re = vs_re + rho_c_re * vr_re - rho_c_im * vr_im;
    us_im = vs_im + rho_c_re * vr_im + rho_c_im * vr_re;
    gscale = 1 + gs_lin * (code - 32) + gs_quad * (code - 32) * (code - 32);
    gsc_re = gs_re * gscale;
    gsc_im = gs_im * gscale;
    is_re = -w * cin * (us_im * gsc_re + us_re * gsc_im);
    is_im = w * cin * (us_re * gsc_re - us_im * gsc_im);

    // reference summing node: I_ref = jw C_ref V_ref g_r
    ir_re = -w * cref * (vr_im * gr_re + vr_re * gr_im);
    ir_im = w * cref * (vr_re * gr_re - vr_im * gr_im);

    // demodulation: (2/pi) R_f Re(I e^-j(clock)); the sensor mixer's outputs are crossed
    xs = -2 / `M_PI * rf * (is_re * ck_re + is_im * ck_im);
    xr = 2 / `M_PI * rfref * (ir_re * ck_re + ir_im * ck_im);

    // the harmonics, through the sensor channel's gain at this code
    xs = xs + gscale * (hs0 + hs1 * xd + hs2 * xd * xd
      + rho_c_re * (hr0_re + hr1_re * xd + hr2_re * xd * xd) - rho_c_im * (hr0_im + hr1_im * xd + hr2_im * xd * xd));
    xr = xr + hf0 + hf1 * xd + hf2 * xd * xd;

    // output compression, even-order term and offset
    ys = vlim * tanh(xs / vlim) + k2 * xs * xs + vos_sen;
    yr = vlim * tanh(xr / vlim) + k2 * xr * xr + vos_ref;

    // first-order settling, tau = R_f C_f in each channel
    I(vos) <+ V(vos) - ys;
    I(vos) <+ ddt(rf * cf * V(vos));
    I(vor) <+ V(vor) - yr;
    I(vor) <+ ddt(rfref * cf * V(vor));
  end
endmodule
