v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 0 {name=MB l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -630 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -320 -600 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} -280 -570 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} -280 -600 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -600 0 0 {name=MT l=0.5u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -120 -630 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -160 -600 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} -120 -570 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} -120 -600 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -600 0 0 {name=MP1 l=0.5u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 -630 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 0 -600 0 0 {name=l10 lab=LREF}
C {devices/lab_pin.sym} 40 -570 0 0 {name=l11 lab=LSEN}
C {devices/lab_pin.sym} 40 -600 0 0 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -600 0 0 {name=MP2 l=0.5u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 160 -600 0 0 {name=l14 lab=LSEN}
C {devices/lab_pin.sym} 200 -570 0 0 {name=l15 lab=LREF}
C {devices/lab_pin.sym} 200 -600 0 0 {name=l16 lab=TAIL}
C {sg13g2_pr/cap_cmim.sym} 340 -600 0 0 {name=CW1 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -630 0 0 {name=l17 lab=LSEN}
C {devices/lab_pin.sym} 340 -570 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 -600 0 0 {name=CW2 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -630 0 0 {name=l19 lab=LREF}
C {devices/lab_pin.sym} 500 -570 0 0 {name=l20 lab=VSS}
T {IB diode, 10 uA} -340 -670 0 0 0.15 0.15 {}
T {tail 40:1, 0.4 mA, V_dsat 0.12 V at slow_cold} -180 -670 0 0 0.15 0.15 {}
T {own well at TAIL: lower |V_T|, V_SG 0.48 V at slow_cold} -20 -670 0 0 0.15 0.15 {}
T {cw_lsen 20 fF} 300 -670 0 0 0.15 0.15 {}
T {cw_lref 20 fF} 460 -670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -380 0 0 {name=MN1 l=0.5u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -410 0 0 {name=l21 lab=LSEN}
C {devices/lab_pin.sym} -320 -380 0 0 {name=l22 lab=LREF}
C {devices/lab_pin.sym} -280 -350 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -280 -380 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -380 0 0 {name=MN2 l=0.5u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -120 -410 0 0 {name=l25 lab=LREF}
C {devices/lab_pin.sym} -160 -380 0 0 {name=l26 lab=LSEN}
C {devices/lab_pin.sym} -120 -350 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -120 -380 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -380 0 0 {name=MS l=1u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 -410 0 0 {name=l29 lab=LSEN}
C {devices/lab_pin.sym} 0 -380 0 0 {name=l30 lab=SW}
C {devices/lab_pin.sym} 40 -350 0 0 {name=l31 lab=LREF}
C {devices/lab_pin.sym} 40 -380 0 0 {name=l32 lab=VSS}
T {V_GS sets the tank common mode; 28u keeps its 2 f_exc part small} -340 -450 0 0 0.15 0.15 {}
T {tank short while EN low: L 1u for low V_T, 110 ohm at slow_cold} -20 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -160 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -190 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -320 -160 0 0 {name=l34 lab=EN}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l35 lab=ENB}
C {devices/lab_pin.sym} -280 -160 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -160 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -120 -190 0 0 {name=l37 lab=ENB}
C {devices/lab_pin.sym} -160 -160 0 0 {name=l38 lab=EN}
C {devices/lab_pin.sym} -120 -130 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} -120 -160 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -160 0 0 {name=MI2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 -190 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l42 lab=ENB}
C {devices/lab_pin.sym} 40 -130 0 0 {name=l43 lab=ENI}
C {devices/lab_pin.sym} 40 -160 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -160 0 0 {name=MI2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 -190 0 0 {name=l45 lab=ENI}
C {devices/lab_pin.sym} 160 -160 0 0 {name=l46 lab=ENB}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 200 -160 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -160 0 0 {name=MI3P l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -190 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l50 lab=ENI}
C {devices/lab_pin.sym} 360 -130 0 0 {name=l51 lab=SW}
C {devices/lab_pin.sym} 360 -160 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -160 0 0 {name=MI3N l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -190 0 0 {name=l53 lab=SW}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l54 lab=ENI}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 520 -160 0 0 {name=l56 lab=VSS}
T {EN buffer} -340 -230 0 0 0.15 0.15 {}
T {switch gate driver} 300 -230 0 0 0.15 0.15 {}
C {devices/iopin.sym} -500 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -780 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -500 -760 0 0 {name=p3 lab=LSEN}
C {devices/iopin.sym} -500 -740 0 0 {name=p4 lab=LREF}
C {devices/ipin.sym} -500 -720 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} -500 -700 0 0 {name=p6 lab=IB}
