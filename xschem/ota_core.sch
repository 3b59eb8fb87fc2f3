v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -800 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -800 -560 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -800 -540 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -800 -520 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -800 -500 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -800 -480 0 0 {name=p7 lab=VCM}
C {devices/ipin.sym} -800 -460 0 0 {name=p8 lab=IB}
C {devices/ipin.sym} -800 -440 0 0 {name=p9 lab=PD}
C {devices/ipin.sym} -800 -420 0 0 {name=p10 lab=NR}
T {input pair: 1/f, weak inversion} -460 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=M1 l=1u w=800u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l3 lab=D1}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l4 lab=TAIL}
T {input pair} -200 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -300 0 0 {name=M2 l=1u w=800u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -120 -330 0 0 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} -160 -300 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} -120 -270 0 0 {name=l7 lab=D2}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l8 lab=TAIL}
T {cascode for first-stage gain} 60 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -300 0 0 {name=M1C l=0.5u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -330 0 0 {name=l9 lab=D1}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l10 lab=VPC}
C {devices/lab_pin.sym} 140 -270 0 0 {name=l11 lab=X1}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l12 lab=D1}
T {cascode} 320 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -300 0 0 {name=M2C l=0.5u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l13 lab=D2}
C {devices/lab_pin.sym} 360 -300 0 0 {name=l14 lab=VPC}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l15 lab=X2}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l16 lab=D2}
T {load cascode} 580 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -300 0 0 {name=M3C l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -330 0 0 {name=l17 lab=X1}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l18 lab=VNC}
C {devices/lab_pin.sym} 660 -270 0 0 {name=l19 lab=S1}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l20 lab=VSS}
T {load cascode} 840 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=M4C l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l21 lab=X2}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l22 lab=VNC}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l23 lab=S2}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l24 lab=VSS}
T {load: L 8u for 1/f, 9 units} -460 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -80 0 0 {name=M3 l=8u w=180u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -110 0 0 {name=l25 lab=S1}
C {devices/lab_pin.sym} -420 -80 0 0 {name=l26 lab=NB}
C {devices/lab_pin.sym} -380 -50 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -380 -80 0 0 {name=l28 lab=VSS}
T {load: 9 units} -200 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -80 0 0 {name=M4 l=8u w=180u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -120 -110 0 0 {name=l29 lab=S2}
C {devices/lab_pin.sym} -160 -80 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} -120 -50 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -120 -80 0 0 {name=l32 lab=VSS}
T {fixed tail, 30 units} 60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -80 0 0 {name=M5 l=1u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -110 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 100 -80 0 0 {name=l34 lab=IB}
C {devices/lab_pin.sym} 140 -50 0 0 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 140 -80 0 0 {name=l36 lab=VDD}
T {cmfb share of the tail} 320 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -80 0 0 {name=M5B l=1u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -110 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 360 -80 0 0 {name=l38 lab=PD}
C {devices/lab_pin.sym} 400 -50 0 0 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l40 lab=VDD}
T {second stage, 0.43 mA} 580 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -80 0 0 {name=M6 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -110 0 0 {name=l41 lab=OUTP}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l42 lab=X1}
C {devices/lab_pin.sym} 660 -50 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 660 -80 0 0 {name=l44 lab=VSS}
T {second stage} 840 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -80 0 0 {name=M7 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -110 0 0 {name=l45 lab=OUTN}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l46 lab=X2}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l48 lab=VSS}
T {second-stage load} -460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 140 0 0 {name=M10 l=0.5u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 110 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -420 140 0 0 {name=l50 lab=PB}
C {devices/lab_pin.sym} -380 170 0 0 {name=l51 lab=OUTP}
C {devices/lab_pin.sym} -380 140 0 0 {name=l52 lab=VDD}
T {second-stage load} -200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 140 0 0 {name=M11 l=0.5u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -120 110 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} -160 140 0 0 {name=l54 lab=PB}
C {devices/lab_pin.sym} -120 170 0 0 {name=l55 lab=OUTN}
C {devices/lab_pin.sym} -120 140 0 0 {name=l56 lab=VDD}
T {nulling resistor 920 ohm} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 140 0 0 {name=RZ1 w=0.5e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 110 0 0 {name=l57 lab=X1}
C {devices/lab_pin.sym} 120 170 0 0 {name=l58 lab=Z1}
T {nulling resistor} 320 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 140 0 0 {name=RZ2 w=0.5e-6 l=1.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 380 110 0 0 {name=l59 lab=X2}
C {devices/lab_pin.sym} 380 170 0 0 {name=l60 lab=Z2}
T {miller 1.64 pF} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 140 0 0 {name=CC1 model=cap_cmim w=33e-6 l=33e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 110 0 0 {name=l61 lab=Z1}
C {devices/lab_pin.sym} 640 170 0 0 {name=l62 lab=OUTP}
T {miller 1.64 pF} 840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 140 0 0 {name=CC2 model=cap_cmim w=33e-6 l=33e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 110 0 0 {name=l63 lab=Z2}
C {devices/lab_pin.sym} 900 170 0 0 {name=l64 lab=OUTN}
T {rescue: off unless outputs stick high} -460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 360 0 0 {name=M22 l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 330 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} -420 360 0 0 {name=l66 lab=NR}
C {devices/lab_pin.sym} -380 390 0 0 {name=l67 lab=X1}
C {devices/lab_pin.sym} -380 360 0 0 {name=l68 lab=VDD}
T {rescue} -200 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 360 0 0 {name=M23 l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -120 330 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} -160 360 0 0 {name=l70 lab=NR}
C {devices/lab_pin.sym} -120 390 0 0 {name=l71 lab=X2}
C {devices/lab_pin.sym} -120 360 0 0 {name=l72 lab=VDD}
T {IB diode, 10 uA} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 360 0 0 {name=MB l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 330 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 100 360 0 0 {name=l74 lab=IB}
C {devices/lab_pin.sym} 140 390 0 0 {name=l75 lab=QB}
C {devices/lab_pin.sym} 140 360 0 0 {name=l76 lab=VDD}
T {pair replica: MB sees the tail VSD} 320 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 360 0 0 {name=MBC l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 330 0 0 {name=l77 lab=QB}
C {devices/lab_pin.sym} 360 360 0 0 {name=l78 lab=VCM}
C {devices/lab_pin.sym} 400 390 0 0 {name=l79 lab=IB}
C {devices/lab_pin.sym} 400 360 0 0 {name=l80 lab=QB}
T {cascode bias 10 uA} 580 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 360 0 0 {name=M9 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 330 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 620 360 0 0 {name=l82 lab=IB}
C {devices/lab_pin.sym} 660 390 0 0 {name=l83 lab=VNC}
C {devices/lab_pin.sym} 660 360 0 0 {name=l84 lab=VDD}
T {25k: 0.25 V above VB} 840 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 360 0 0 {name=RNC w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 330 0 0 {name=l85 lab=VNC}
C {devices/lab_pin.sym} 900 390 0 0 {name=l86 lab=VB}
T {load unit} -460 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 580 0 0 {name=MVB l=8u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 550 0 0 {name=l87 lab=VB}
C {devices/lab_pin.sym} -420 580 0 0 {name=l88 lab=VB}
C {devices/lab_pin.sym} -380 610 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} -380 580 0 0 {name=l90 lab=VSS}
T {load reference 10 uA} -200 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 580 0 0 {name=M9B l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -120 550 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} -160 580 0 0 {name=l92 lab=IB}
C {devices/lab_pin.sym} -120 610 0 0 {name=l93 lab=Q2}
C {devices/lab_pin.sym} -120 580 0 0 {name=l94 lab=VDD}
T {pair replica} 60 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 580 0 0 {name=MBC2 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 550 0 0 {name=l95 lab=Q2}
C {devices/lab_pin.sym} 100 580 0 0 {name=l96 lab=VCM}
C {devices/lab_pin.sym} 140 610 0 0 {name=l97 lab=NB}
C {devices/lab_pin.sym} 140 580 0 0 {name=l98 lab=Q2}
T {load replica cascode} 320 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 580 0 0 {name=MNC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 550 0 0 {name=l99 lab=NB}
C {devices/lab_pin.sym} 360 580 0 0 {name=l100 lab=VNC}
C {devices/lab_pin.sym} 400 610 0 0 {name=l101 lab=SR}
C {devices/lab_pin.sym} 400 580 0 0 {name=l102 lab=VSS}
T {load unit at the load VDS} 580 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 580 0 0 {name=MNB l=8u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 550 0 0 {name=l103 lab=SR}
C {devices/lab_pin.sym} 620 580 0 0 {name=l104 lab=NB}
C {devices/lab_pin.sym} 660 610 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 660 580 0 0 {name=l106 lab=VSS}
T {own node for M10/M11} 840 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 580 0 0 {name=MB2 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 550 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 880 580 0 0 {name=l108 lab=PB}
C {devices/lab_pin.sym} 920 610 0 0 {name=l109 lab=PB}
C {devices/lab_pin.sym} 920 580 0 0 {name=l110 lab=VDD}
T {load unit} -460 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 800 0 0 {name=MN2 l=8u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 770 0 0 {name=l111 lab=PB}
C {devices/lab_pin.sym} -420 800 0 0 {name=l112 lab=NB}
C {devices/lab_pin.sym} -380 830 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} -380 800 0 0 {name=l114 lab=VSS}
T {20 uA} -200 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 800 0 0 {name=MQ l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -120 770 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} -160 800 0 0 {name=l116 lab=IB}
C {devices/lab_pin.sym} -120 830 0 0 {name=l117 lab=Q3}
C {devices/lab_pin.sym} -120 800 0 0 {name=l118 lab=VDD}
T {pair replica: Q3 tracks TAIL} 60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 800 0 0 {name=MR l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 770 0 0 {name=l119 lab=Q3}
C {devices/lab_pin.sym} 100 800 0 0 {name=l120 lab=VCM}
C {devices/lab_pin.sym} 140 830 0 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 140 800 0 0 {name=l122 lab=Q3}
T {5x cascode density: pair VSD 0.15 V} 320 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 800 0 0 {name=MPD l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 770 0 0 {name=l123 lab=Q3}
C {devices/lab_pin.sym} 360 800 0 0 {name=l124 lab=VPC}
C {devices/lab_pin.sym} 400 830 0 0 {name=l125 lab=VPC}
C {devices/lab_pin.sym} 400 800 0 0 {name=l126 lab=Q3}
T {load unit} 580 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 800 0 0 {name=MPS l=8u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 770 0 0 {name=l127 lab=VPC}
C {devices/lab_pin.sym} 620 800 0 0 {name=l128 lab=NB}
C {devices/lab_pin.sym} 660 830 0 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 660 800 0 0 {name=l130 lab=VSS}
