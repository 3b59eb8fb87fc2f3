v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -600 0 0 {name=MB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -630 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -320 -600 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} -280 -570 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} -280 -600 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -600 0 0 {name=MBP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -120 -630 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -160 -600 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} -120 -570 0 0 {name=l7 lab=NB}
C {devices/lab_pin.sym} -120 -600 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -600 0 0 {name=MBN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 -630 0 0 {name=l9 lab=NB}
C {devices/lab_pin.sym} 0 -600 0 0 {name=l10 lab=NB}
C {devices/lab_pin.sym} 40 -570 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 40 -600 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 180 -600 0 0 {name=CC model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 -630 0 0 {name=l13 lab=IN}
C {devices/lab_pin.sym} 180 -570 0 0 {name=l14 lab=X}
C {sg13g2_pr/cap_cmim.sym} 340 -600 0 0 {name=CW1 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -630 0 0 {name=l15 lab=X}
C {devices/lab_pin.sym} 340 -570 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 -600 0 0 {name=CW2 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -630 0 0 {name=l17 lab=Y}
C {devices/lab_pin.sym} 500 -570 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 660 -600 0 0 {name=CW3 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -630 0 0 {name=l19 lab=G2}
C {devices/lab_pin.sym} 660 -570 0 0 {name=l20 lab=VSS}
T {IB diode, 10 uA} -340 -670 0 0 0.15 0.15 {}
T {NMOS reference for the loop amplifier} -20 -670 0 0 0.15 0.15 {}
T {C_comp 0.2 pF} 140 -670 0 0 0.15 0.15 {}
T {cw_x 5 fF} 300 -670 0 0 0.15 0.15 {}
T {cw_y 5 fF} 460 -670 0 0 0.15 0.15 {}
T {cw_g2 5 fF} 620 -670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -380 0 0 {name=M1P l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -410 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -320 -380 0 0 {name=l22 lab=X}
C {devices/lab_pin.sym} -280 -350 0 0 {name=l23 lab=YA}
C {devices/lab_pin.sym} -280 -380 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -380 0 0 {name=M1N l=0.2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -120 -410 0 0 {name=l25 lab=YA}
C {devices/lab_pin.sym} -160 -380 0 0 {name=l26 lab=X}
C {devices/lab_pin.sym} -120 -350 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -120 -380 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/rppd.sym} 20 -380 0 0 {name=RF w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l29 lab=Y}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l30 lab=X}
C {sg13g2_pr/cap_cmim.sym} 180 -380 0 0 {name=CL model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 -410 0 0 {name=l31 lab=Y}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l32 lab=G2}
C {sg13g2_pr/rppd.sym} 340 -380 0 0 {name=RB w=0.5e-6 l=42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 340 -410 0 0 {name=l33 lab=VC}
C {devices/lab_pin.sym} 340 -350 0 0 {name=l34 lab=G2}
T {input inverter, self-biased through RF} -340 -450 0 0 0.15 0.15 {}
T {L 0.2u: lower V_T, more current at slow_cold} -180 -450 0 0 0.15 0.15 {}
T {about 21 kohm: 0.3 V peak at Y} -20 -450 0 0 0.15 0.15 {}
T {lead: RB, CL put G2 ahead of Y by about the delay of the chain} 140 -450 0 0 0.15 0.15 {}
T {threshold set by the duty loop} 300 -450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -160 0 0 {name=M2P l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -190 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} -320 -160 0 0 {name=l36 lab=G2}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l37 lab=Z2}
C {devices/lab_pin.sym} -280 -160 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -160 0 0 {name=M2N l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -120 -190 0 0 {name=l39 lab=Z2}
C {devices/lab_pin.sym} -160 -160 0 0 {name=l40 lab=G2}
C {devices/lab_pin.sym} -120 -130 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} -120 -160 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -160 0 0 {name=M3P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 -190 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l44 lab=Z2}
C {devices/lab_pin.sym} 40 -130 0 0 {name=l45 lab=Z3}
C {devices/lab_pin.sym} 40 -160 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -160 0 0 {name=M3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 -190 0 0 {name=l47 lab=Z3}
C {devices/lab_pin.sym} 160 -160 0 0 {name=l48 lab=Z2}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 200 -160 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -160 0 0 {name=M4P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -190 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l52 lab=Z3}
C {devices/lab_pin.sym} 360 -130 0 0 {name=l53 lab=A}
C {devices/lab_pin.sym} 360 -160 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -160 0 0 {name=M4N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -190 0 0 {name=l55 lab=A}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l56 lab=Z3}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 520 -160 0 0 {name=l58 lab=VSS}
T {gain stages} -340 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 60 0 0 {name=N1PA l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 30 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} -320 60 0 0 {name=l60 lab=A}
C {devices/lab_pin.sym} -280 90 0 0 {name=l61 lab=N1}
C {devices/lab_pin.sym} -280 60 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 60 0 0 {name=N1PB l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -120 30 0 0 {name=l63 lab=N1}
C {devices/lab_pin.sym} -160 60 0 0 {name=l64 lab=Q2}
C {devices/lab_pin.sym} -120 90 0 0 {name=l65 lab=Q1}
C {devices/lab_pin.sym} -120 60 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 60 0 0 {name=N1NA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 30 0 0 {name=l67 lab=Q1}
C {devices/lab_pin.sym} 0 60 0 0 {name=l68 lab=A}
C {devices/lab_pin.sym} 40 90 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 40 60 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 60 0 0 {name=N1NB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 30 0 0 {name=l71 lab=Q1}
C {devices/lab_pin.sym} 160 60 0 0 {name=l72 lab=Q2}
C {devices/lab_pin.sym} 200 90 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 200 60 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 60 0 0 {name=N2PA l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 30 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 320 60 0 0 {name=l76 lab=Z3}
C {devices/lab_pin.sym} 360 90 0 0 {name=l77 lab=N2}
C {devices/lab_pin.sym} 360 60 0 0 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 0 {name=N2PB l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 0 {name=l79 lab=N2}
C {devices/lab_pin.sym} 480 60 0 0 {name=l80 lab=Q1}
C {devices/lab_pin.sym} 520 90 0 0 {name=l81 lab=Q2}
C {devices/lab_pin.sym} 520 60 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 60 0 0 {name=N2NA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 30 0 0 {name=l83 lab=Q2}
C {devices/lab_pin.sym} 640 60 0 0 {name=l84 lab=Z3}
C {devices/lab_pin.sym} 680 90 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 680 60 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 60 0 0 {name=N2NB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 30 0 0 {name=l87 lab=Q2}
C {devices/lab_pin.sym} 800 60 0 0 {name=l88 lab=Q1}
C {devices/lab_pin.sym} 840 90 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 840 60 0 0 {name=l90 lab=VSS}
T {cross-coupled NOR: a phase falls only after the other has risen} -340 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 280 0 0 {name=D1P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 250 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} -320 280 0 0 {name=l92 lab=Q1}
C {devices/lab_pin.sym} -280 310 0 0 {name=l93 lab=PH1}
C {devices/lab_pin.sym} -280 280 0 0 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 280 0 0 {name=D1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -120 250 0 0 {name=l95 lab=PH1}
C {devices/lab_pin.sym} -160 280 0 0 {name=l96 lab=Q1}
C {devices/lab_pin.sym} -120 310 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} -120 280 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 280 0 0 {name=D2P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 40 250 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 0 280 0 0 {name=l100 lab=Q2}
C {devices/lab_pin.sym} 40 310 0 0 {name=l101 lab=PH2}
C {devices/lab_pin.sym} 40 280 0 0 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 280 0 0 {name=D2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 250 0 0 {name=l103 lab=PH2}
C {devices/lab_pin.sym} 160 280 0 0 {name=l104 lab=Q2}
C {devices/lab_pin.sym} 200 310 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 200 280 0 0 {name=l106 lab=VSS}
T {drivers: 2 mixer gates and 50 fF each} -340 210 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -300 500 0 0 {name=RA1 w=0.5e-6 l=180e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 470 0 0 {name=l107 lab=PH1}
C {devices/lab_pin.sym} -300 530 0 0 {name=l108 lab=F1}
C {sg13g2_pr/cap_cmim.sym} -140 500 0 0 {name=CA1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 470 0 0 {name=l109 lab=F1}
C {devices/lab_pin.sym} -140 530 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/rppd.sym} 20 500 0 0 {name=RA2 w=0.5e-6 l=180e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 470 0 0 {name=l111 lab=PH2}
C {devices/lab_pin.sym} 20 530 0 0 {name=l112 lab=F2}
C {sg13g2_pr/cap_cmim.sym} 180 500 0 0 {name=CA2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 470 0 0 {name=l113 lab=F2}
C {devices/lab_pin.sym} 180 530 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 500 0 0 {name=MT l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 470 0 0 {name=l115 lab=NT}
C {devices/lab_pin.sym} 320 500 0 0 {name=l116 lab=NB}
C {devices/lab_pin.sym} 360 530 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 360 500 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MOA l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l119 lab=OD}
C {devices/lab_pin.sym} 480 500 0 0 {name=l120 lab=F1}
C {devices/lab_pin.sym} 520 530 0 0 {name=l121 lab=NT}
C {devices/lab_pin.sym} 520 500 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 500 0 0 {name=MOB l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 470 0 0 {name=l123 lab=VC}
C {devices/lab_pin.sym} 640 500 0 0 {name=l124 lab=F2}
C {devices/lab_pin.sym} 680 530 0 0 {name=l125 lab=NT}
C {devices/lab_pin.sym} 680 500 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 500 0 0 {name=MLA l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 470 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 800 500 0 0 {name=l128 lab=OD}
C {devices/lab_pin.sym} 840 530 0 0 {name=l129 lab=OD}
C {devices/lab_pin.sym} 840 500 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 500 0 0 {name=MLB l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 960 500 0 0 {name=l132 lab=OD}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l133 lab=VC}
C {devices/lab_pin.sym} 1000 500 0 0 {name=l134 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1140 500 0 0 {name=CI model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 470 0 0 {name=l135 lab=VC}
C {devices/lab_pin.sym} 1140 530 0 0 {name=l136 lab=VSS}
T {averages of PH1 and PH2, 95 ns} -340 430 0 0 0.15 0.15 {}
T {duty loop: 1.2 uA, long devices for a slow integrator} 300 430 0 0 0.15 0.15 {}
T {integrator 2 pF} 1100 430 0 0 0.15 0.15 {}
C {devices/iopin.sym} -500 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -780 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -760 0 0 {name=p3 lab=IN}
C {devices/ipin.sym} -500 -740 0 0 {name=p4 lab=IB}
C {devices/opin.sym} -500 -720 0 0 {name=p5 lab=PH1}
C {devices/opin.sym} -500 -700 0 0 {name=p6 lab=PH2}
C {devices/opin.sym} -500 -680 0 0 {name=p7 lab=YA}
C {devices/iopin.sym} -500 -660 0 0 {name=p8 lab=Y}
