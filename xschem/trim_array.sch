v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1400 -1000 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -1400 -980 0 0 {name=p2 lab=S}
C {devices/iopin.sym} -1400 -960 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} -1400 -940 0 0 {name=p4 lab=VDD}
C {devices/ipin.sym} -1400 -920 0 0 {name=p5 lab=TRIM5}
C {devices/ipin.sym} -1400 -900 0 0 {name=p6 lab=TRIM4}
C {devices/ipin.sym} -1400 -880 0 0 {name=p7 lab=TRIM3}
C {devices/ipin.sym} -1400 -860 0 0 {name=p8 lab=TRIM2}
C {devices/ipin.sym} -1400 -840 0 0 {name=p9 lab=TRIM1}
C {devices/ipin.sym} -1400 -820 0 0 {name=p10 lab=TRIM0}
T {unit 20.0 fF: 3.6 um square, 1.5 fF/um2 area + 0.04 fF/um perimeter} -1200 -1100 0 0 0.2 0.2 {}
T {top plates on TOP at every code: LREF load does not move with code} -1200 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1200 -900 0 0 {name=C5a model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1200 -930 0 0 {name=l1 lab=B5}
C {devices/lab_pin.sym} -1200 -870 0 0 {name=l2 lab=TOP}
T {bit 5: 4 units of 20 fF, own instances} -1240 -970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1140 -900 0 0 {name=C5b model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1140 -930 0 0 {name=l3 lab=B5}
C {devices/lab_pin.sym} -1140 -870 0 0 {name=l4 lab=TOP}
C {sg13g2_pr/cap_cmim.sym} -1080 -900 0 0 {name=C5c model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -930 0 0 {name=l5 lab=B5}
C {devices/lab_pin.sym} -1080 -870 0 0 {name=l6 lab=TOP}
C {sg13g2_pr/cap_cmim.sym} -1020 -900 0 0 {name=C5d model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1020 -930 0 0 {name=l7 lab=B5}
C {devices/lab_pin.sym} -1020 -870 0 0 {name=l8 lab=TOP}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -700 0 0 {name=MS5 l=0.25u w=15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1180 -730 0 0 {name=l9 lab=B5}
C {devices/lab_pin.sym} -1180 -670 0 0 {name=l10 lab=S}
C {devices/lab_pin.sym} -1220 -700 0 0 {name=l11 lab=TRIM5}
C {devices/lab_pin.sym} -1180 -700 0 0 {name=l12 lab=VSS}
T {to S: width with the bit, R_on C w 0.008 at slow_cold} -1240 -770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -550 0 0 {name=MG5 l=0.25u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1180 -580 0 0 {name=l13 lab=B5}
C {devices/lab_pin.sym} -1180 -520 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -1220 -550 0 0 {name=l15 lab=TB5}
C {devices/lab_pin.sym} -1180 -550 0 0 {name=l16 lab=VSS}
T {to VSS: half width, V_GS = VDD keeps R_on below the S side} -1240 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -400 0 0 {name=MIP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1180 -430 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -1180 -370 0 0 {name=l18 lab=TB5}
C {devices/lab_pin.sym} -1220 -400 0 0 {name=l19 lab=TRIM5}
C {devices/lab_pin.sym} -1180 -400 0 0 {name=l20 lab=VDD}
T {complement of the bit} -1240 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -300 0 0 {name=MIN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1180 -330 0 0 {name=l21 lab=TB5}
C {devices/lab_pin.sym} -1180 -270 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -1220 -300 0 0 {name=l23 lab=TRIM5}
C {devices/lab_pin.sym} -1180 -300 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -800 -900 0 0 {name=C4a model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 -930 0 0 {name=l25 lab=B4}
C {devices/lab_pin.sym} -800 -870 0 0 {name=l26 lab=TOP}
T {bit 4: 2 units} -840 -970 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -740 -900 0 0 {name=C4b model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -740 -930 0 0 {name=l27 lab=B4}
C {devices/lab_pin.sym} -740 -870 0 0 {name=l28 lab=TOP}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -700 0 0 {name=MS4 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -730 0 0 {name=l29 lab=B4}
C {devices/lab_pin.sym} -780 -670 0 0 {name=l30 lab=S}
C {devices/lab_pin.sym} -820 -700 0 0 {name=l31 lab=TRIM4}
C {devices/lab_pin.sym} -780 -700 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -550 0 0 {name=MG4 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -580 0 0 {name=l33 lab=B4}
C {devices/lab_pin.sym} -780 -520 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -820 -550 0 0 {name=l35 lab=TB4}
C {devices/lab_pin.sym} -780 -550 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -400 0 0 {name=MIP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -430 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} -780 -370 0 0 {name=l38 lab=TB4}
C {devices/lab_pin.sym} -820 -400 0 0 {name=l39 lab=TRIM4}
C {devices/lab_pin.sym} -780 -400 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -300 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -780 -330 0 0 {name=l41 lab=TB4}
C {devices/lab_pin.sym} -780 -270 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} -820 -300 0 0 {name=l43 lab=TRIM4}
C {devices/lab_pin.sym} -780 -300 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -400 -900 0 0 {name=C3 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -930 0 0 {name=l45 lab=B3}
C {devices/lab_pin.sym} -400 -870 0 0 {name=l46 lab=TOP}
T {bit 3: 1 unit} -440 -970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -700 0 0 {name=MS3 l=0.25u w=4.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -730 0 0 {name=l47 lab=B3}
C {devices/lab_pin.sym} -380 -670 0 0 {name=l48 lab=S}
C {devices/lab_pin.sym} -420 -700 0 0 {name=l49 lab=TRIM3}
C {devices/lab_pin.sym} -380 -700 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -550 0 0 {name=MG3 l=0.25u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -580 0 0 {name=l51 lab=B3}
C {devices/lab_pin.sym} -380 -520 0 0 {name=l52 lab=VSS}
C {devices/lab_pin.sym} -420 -550 0 0 {name=l53 lab=TB3}
C {devices/lab_pin.sym} -380 -550 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=MIP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -430 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} -380 -370 0 0 {name=l56 lab=TB3}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l57 lab=TRIM3}
C {devices/lab_pin.sym} -380 -400 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l59 lab=TB3}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l61 lab=TRIM3}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -900 0 0 {name=C2 model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -930 0 0 {name=l63 lab=B2}
C {devices/lab_pin.sym} 0 -870 0 0 {name=l64 lab=TOP}
T {10.0 fF: 2.53 um square, unit/2 with perimeter} -40 -970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=MS2 l=0.25u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l65 lab=B2}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l66 lab=S}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l67 lab=TRIM2}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -550 0 0 {name=MG2 l=0.25u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -580 0 0 {name=l69 lab=B2}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l71 lab=TB2}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MIP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l74 lab=TB2}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l75 lab=TRIM2}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l77 lab=TB2}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l79 lab=TRIM2}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 -900 0 0 {name=C1 model=cap_cmim w=1.775e-6 l=1.775e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -930 0 0 {name=l81 lab=B1}
C {devices/lab_pin.sym} 400 -870 0 0 {name=l82 lab=TOP}
T {5.0 fF: 1.775 um square, unit/4} 360 -970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=MS1 l=0.25u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 0 {name=l83 lab=B1}
C {devices/lab_pin.sym} 420 -670 0 0 {name=l84 lab=S}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l85 lab=TRIM1}
C {devices/lab_pin.sym} 420 -700 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -550 0 0 {name=MG1 l=0.25u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -580 0 0 {name=l87 lab=B1}
C {devices/lab_pin.sym} 420 -520 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 380 -550 0 0 {name=l89 lab=TB1}
C {devices/lab_pin.sym} 420 -550 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MIP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l92 lab=TB1}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l93 lab=TRIM1}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l95 lab=TB1}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l97 lab=TRIM1}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 -900 0 0 {name=C0 model=cap_cmim w=1.24e-6 l=1.24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -930 0 0 {name=l99 lab=B0}
C {devices/lab_pin.sym} 800 -870 0 0 {name=l100 lab=TOP}
T {2.5 fF LSB: 1.24 um square, unit/8} 760 -970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -700 0 0 {name=MS0 l=0.25u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -730 0 0 {name=l101 lab=B0}
C {devices/lab_pin.sym} 820 -670 0 0 {name=l102 lab=S}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l103 lab=TRIM0}
C {devices/lab_pin.sym} 820 -700 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -550 0 0 {name=MG0 l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -580 0 0 {name=l105 lab=B0}
C {devices/lab_pin.sym} 820 -520 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 780 -550 0 0 {name=l107 lab=TB0}
C {devices/lab_pin.sym} 820 -550 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MIP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l110 lab=TB0}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l111 lab=TRIM0}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l113 lab=TB0}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l115 lab=TRIM0}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l116 lab=VSS}
