v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -480 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -600 -460 0 0 {name=p3 lab=LSEN}
C {devices/iopin.sym} -600 -440 0 0 {name=p4 lab=LREF}
C {devices/ipin.sym} -600 -420 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=IB}
T {tail 40:1 from the 10 uA at IB: 0.40 mA; V_dsat 0.12 V at slow_cold} -560 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -300 0 0 {name=M5 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -330 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l8 lab=IB}
C {devices/lab_pin.sym} -480 -270 0 0 {name=l9 lab=IB}
C {devices/lab_pin.sym} -480 -300 0 0 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -300 0 0 {name=M6 l=0.5u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -360 -330 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} -400 -300 0 0 {name=l12 lab=IB}
C {devices/lab_pin.sym} -360 -270 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} -360 -300 0 0 {name=l14 lab=VDD}
T {20 pF tail cap: the pairs' even-harmonic current returns here, not through the coils (4 f_exc common mode halved)} -270 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -240 -300 0 0 {name=C1 model=cap_cmim w=57.5e-6 l=57.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 -330 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} -240 -270 0 0 {name=l16 lab=TAIL}
C {sg13g2_pr/cap_cmim.sym} -140 -300 0 0 {name=C2 model=cap_cmim w=57.5e-6 l=57.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 -330 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -140 -270 0 0 {name=l18 lab=TAIL}
C {sg13g2_pr/cap_cmim.sym} -40 -300 0 0 {name=C3 model=cap_cmim w=57.5e-6 l=57.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 -330 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} -40 -270 0 0 {name=l20 lab=TAIL}
C {sg13g2_pr/cap_cmim.sym} 60 -300 0 0 {name=C4 model=cap_cmim w=57.5e-6 l=57.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -330 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 60 -270 0 0 {name=l22 lab=TAIL}
T {PMOS 8x the NMOS width: both pairs draw alike at 2 f_exc, least tank common mode} -560 -200 0 0 0.2 0.2 {}
T {wells at TAIL: no body effect in the stack at slow_cold} -560 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -100 0 0 {name=M3 l=0.5u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -130 0 0 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l24 lab=LREF}
C {devices/lab_pin.sym} -480 -70 0 0 {name=l25 lab=LSEN}
C {devices/lab_pin.sym} -480 -100 0 0 {name=l26 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -100 0 0 {name=M4 l=0.5u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -360 -130 0 0 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} -400 -100 0 0 {name=l28 lab=LSEN}
C {devices/lab_pin.sym} -360 -70 0 0 {name=l29 lab=LREF}
C {devices/lab_pin.sym} -360 -100 0 0 {name=l30 lab=TAIL}
T {(g_mn + g_mp)/2 2.5 to 3.2 mS, above 3/R_p = 2.4 mS at every corner; V_GS 0.45 V at slow_cold} -560 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 100 0 0 {name=M1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 70 0 0 {name=l31 lab=LSEN}
C {devices/lab_pin.sym} -520 100 0 0 {name=l32 lab=LREF}
C {devices/lab_pin.sym} -480 130 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} -480 100 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 100 0 0 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -360 70 0 0 {name=l35 lab=LREF}
C {devices/lab_pin.sym} -400 100 0 0 {name=l36 lab=LSEN}
C {devices/lab_pin.sym} -360 130 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} -360 100 0 0 {name=l38 lab=VSS}
T {EN low: tank short, <= 120 ohm at ss (1.08 V, -40 to 85 C) against -310 ohm of the pairs; L 1u, low Vth} -260 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=M7 l=1u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 0 {name=l39 lab=LSEN}
C {devices/lab_pin.sym} -220 100 0 0 {name=l40 lab=ENB}
C {devices/lab_pin.sym} -180 130 0 0 {name=l41 lab=LREF}
C {devices/lab_pin.sym} -180 100 0 0 {name=l42 lab=VSS}
T {EN buffer: ENB = not EN into 0.4 pF of switch gate} -60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 270 0 0 {name=l43 lab=EN1}
C {devices/lab_pin.sym} -60 300 0 0 {name=l44 lab=EN}
C {devices/lab_pin.sym} -20 330 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 220 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 190 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} -60 220 0 0 {name=l48 lab=EN}
C {devices/lab_pin.sym} -20 250 0 0 {name=l49 lab=EN1}
C {devices/lab_pin.sym} -20 220 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 270 0 0 {name=l51 lab=EN2}
C {devices/lab_pin.sym} 60 300 0 0 {name=l52 lab=EN1}
C {devices/lab_pin.sym} 100 330 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 100 300 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 220 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 190 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 60 220 0 0 {name=l56 lab=EN1}
C {devices/lab_pin.sym} 100 250 0 0 {name=l57 lab=EN2}
C {devices/lab_pin.sym} 100 220 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l59 lab=ENB}
C {devices/lab_pin.sym} 180 300 0 0 {name=l60 lab=EN2}
C {devices/lab_pin.sym} 220 330 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 220 300 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 180 220 0 0 {name=l64 lab=EN2}
C {devices/lab_pin.sym} 220 250 0 0 {name=l65 lab=ENB}
C {devices/lab_pin.sym} 220 220 0 0 {name=l66 lab=VDD}
