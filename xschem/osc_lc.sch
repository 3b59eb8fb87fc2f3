v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -630 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -320 -600 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} -280 -570 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} -280 -600 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -600 0 0 {name=MBP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -120 -630 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -160 -600 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} -120 -570 0 0 {name=l7 lab=NB}
C {devices/lab_pin.sym} -120 -600 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -600 0 0 {name=MBN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 -630 0 0 {name=l9 lab=NB}
C {devices/lab_pin.sym} 0 -600 0 0 {name=l10 lab=NB}
C {devices/lab_pin.sym} 40 -570 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 40 -600 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -600 0 0 {name=MT l=1u w=107u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 160 -600 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 200 -570 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 200 -600 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 340 -600 0 0 {name=CT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -630 0 0 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 340 -570 0 0 {name=l18 lab=VSS}
T {IB 10 uA out of the pin; 1:1 PMOS, then NMOS diode} -340 -680 0 0 0.15 0.15 {}
T {tail 53.5:1 of 10 uA, 0.55 to 0.72 mA with EN low (its V_DS is below that of the diode): 0.25 to 0.28 V peak per coil node} 140 -695 0 0 0.15 0.15 {}
T {not 55:1, which with the 160u pair gave fast_hot 2% more swing and its PMOS loads less room at the peaks} 140 -680 0 0 0.15 0.15 {}
T {0.6 pF on the tail: 2.7 kohm at 2 f_exc, lowers the tail's swing there (not separated in runs)} 300 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -400 0 0 {name=MN1 l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l19 lab=LSEN}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l20 lab=LREF}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} -280 -400 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -400 0 0 {name=MN2 l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -120 -430 0 0 {name=l23 lab=LREF}
C {devices/lab_pin.sym} -160 -400 0 0 {name=l24 lab=LSEN}
C {devices/lab_pin.sym} -120 -370 0 0 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -400 0 0 {name=MP1 l=0.5u w=100u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 -430 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 0 -400 0 0 {name=l28 lab=CMS}
C {devices/lab_pin.sym} 40 -370 0 0 {name=l29 lab=LSEN}
C {devices/lab_pin.sym} 40 -400 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -400 0 0 {name=MP2 l=0.5u w=100u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 160 -400 0 0 {name=l32 lab=CMS}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l33 lab=LREF}
C {devices/lab_pin.sym} 200 -400 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/rppd.sym} 340 -400 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 340 -430 0 0 {name=l35 lab=LSEN}
C {devices/lab_pin.sym} 340 -370 0 0 {name=l36 lab=CMS}
C {sg13g2_pr/rppd.sym} 420 -400 0 0 {name=R2 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l37 lab=LREF}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l38 lab=CMS}
C {sg13g2_pr/cap_cmim.sym} 500 -400 0 0 {name=CCM model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 500 -370 0 0 {name=l40 lab=CMS}
C {sg13g2_pr/cap_cmim.sym} 580 -400 0 0 {name=CW1 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 -430 0 0 {name=l41 lab=LSEN}
C {devices/lab_pin.sym} 580 -370 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 660 -400 0 0 {name=CW2 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -430 0 0 {name=l43 lab=LREF}
C {devices/lab_pin.sym} 660 -370 0 0 {name=l44 lab=VSS}
T {NMOS pair on a current tail, not a pair with grounded sources: that pair loaded the tank common mode,} -340 -495 0 0 0.15 0.15 {}
T {turned the sensor coil by -4.3 deg (coil R gives +2.9) and put 15 mV of 4 f_exc on both nodes. L 1u: lower V_T} -340 -480 0 0 0.15 0.15 {}
T {160u: a low V_GS leaves the tail V_DS when the common mode is low (ss, 1.08 V, 85 C: tank 0.479 V, 0.449 with 80u); 4 f_exc 3.4 mV at tt} -340 -510 0 0 0.15 0.15 {}
T {its cost: the transistors' INL at slow_cold 0.169% FS (0.045 with 80u), cause not separated} -340 -525 0 0 0.15 0.15 {}
T {PMOS loads 100u: gate at the tank common mode through 2 x 52k, held by 1.35 pF to VDD (pole 4.5 MHz, 11x below f_exc);} -20 -460 0 0 0.15 0.15 {}
T {a diode at DC that sets V_CM = VDD - V_SG (0.46 V at slow_cold, 0.82 V at fast_hot), a current source at f_exc} -20 -445 0 0 0.15 0.15 {}
T {not 200u: at fast_hot it left saturation at each node's peak, a harmonic of that node alone (D_out INL 0.54% FS)} 240 -425 0 0 0.15 0.15 {}
T {cw_lsen, cw_lref 20 fF} 540 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -240 0 0 {name=MS l=1u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 -270 0 0 {name=l45 lab=LSEN}
C {devices/lab_pin.sym} 0 -240 0 0 {name=l46 lab=SW}
C {devices/lab_pin.sym} 40 -210 0 0 {name=l47 lab=LREF}
C {devices/lab_pin.sym} 40 -240 0 0 {name=l48 lab=VSS}
T {tank short while EN low: L 1u for low V_T; 120u since the tank now sits at VDD - V_SG: 103 ohm at slow_cold, 189 at fast_hot} -20 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -120 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -150 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -320 -120 0 0 {name=l50 lab=EN}
C {devices/lab_pin.sym} -280 -90 0 0 {name=l51 lab=ENB}
C {devices/lab_pin.sym} -280 -120 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -120 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l53 lab=ENB}
C {devices/lab_pin.sym} -160 -120 0 0 {name=l54 lab=EN}
C {devices/lab_pin.sym} -120 -90 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} -120 -120 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -120 0 0 {name=MI2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 -150 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l58 lab=ENB}
C {devices/lab_pin.sym} 40 -90 0 0 {name=l59 lab=ENI}
C {devices/lab_pin.sym} 40 -120 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -120 0 0 {name=MI2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l61 lab=ENI}
C {devices/lab_pin.sym} 160 -120 0 0 {name=l62 lab=ENB}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -120 0 0 {name=MI3P l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -150 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l66 lab=ENI}
C {devices/lab_pin.sym} 360 -90 0 0 {name=l67 lab=SW}
C {devices/lab_pin.sym} 360 -120 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -120 0 0 {name=MI3N l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l69 lab=SW}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l70 lab=ENI}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l72 lab=VSS}
T {EN buffer} -340 -190 0 0 0.15 0.15 {}
T {switch gate driver} 300 -190 0 0 0.15 0.15 {}
C {devices/iopin.sym} -500 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -780 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -500 -760 0 0 {name=p3 lab=LSEN}
C {devices/iopin.sym} -500 -740 0 0 {name=p4 lab=LREF}
C {devices/ipin.sym} -500 -720 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} -500 -700 0 0 {name=p6 lab=IB}
