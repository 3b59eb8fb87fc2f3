v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -800 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -800 -560 0 0 {name=p3 lab=OUTP}
C {devices/ipin.sym} -800 -540 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -800 -520 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -800 -500 0 0 {name=p6 lab=IB}
C {devices/opin.sym} -800 -480 0 0 {name=p7 lab=PD}
C {devices/opin.sym} -800 -460 0 0 {name=p8 lab=NR}
T {200k output average} -460 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -300 0 0 {name=RS1 w=0.5e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 -330 0 0 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} -400 -270 0 0 {name=l2 lab=CMS}
T {200k output average} -200 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -140 -300 0 0 {name=RS2 w=0.5e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -140 -330 0 0 {name=l3 lab=OUTN}
C {devices/lab_pin.sym} -140 -270 0 0 {name=l4 lab=CMS}
T {0.3 pF: keeps the sense fast} 60 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 -300 0 0 {name=CS1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l6 lab=CMS}
T {0.3 pF} 320 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 380 -300 0 0 {name=CS2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 -330 0 0 {name=l7 lab=OUTN}
C {devices/lab_pin.sym} 380 -270 0 0 {name=l8 lab=CMS}
T {20 uA} 580 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -300 0 0 {name=M8 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -330 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 660 -270 0 0 {name=l11 lab=TCM}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l12 lab=VDD}
T {sense side} 840 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M12 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l13 lab=TCM}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l14 lab=CMS}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l15 lab=CMA}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l16 lab=TCM}
T {reference side} -460 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -80 0 0 {name=M13 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -110 0 0 {name=l17 lab=TCM}
C {devices/lab_pin.sym} -420 -80 0 0 {name=l18 lab=VCM}
C {devices/lab_pin.sym} -380 -50 0 0 {name=l19 lab=CMD}
C {devices/lab_pin.sym} -380 -80 0 0 {name=l20 lab=TCM}
T {dump} -200 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -80 0 0 {name=M14 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -120 -110 0 0 {name=l21 lab=CMA}
C {devices/lab_pin.sym} -160 -80 0 0 {name=l22 lab=CMA}
C {devices/lab_pin.sym} -120 -50 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -120 -80 0 0 {name=l24 lab=VSS}
T {mirror in} 60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -80 0 0 {name=M15 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -110 0 0 {name=l25 lab=CMD}
C {devices/lab_pin.sym} 100 -80 0 0 {name=l26 lab=CMD}
C {devices/lab_pin.sym} 140 -50 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 140 -80 0 0 {name=l28 lab=VSS}
T {1:1} 320 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -80 0 0 {name=M18 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -110 0 0 {name=l29 lab=PD}
C {devices/lab_pin.sym} 360 -80 0 0 {name=l30 lab=CMD}
C {devices/lab_pin.sym} 400 -50 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l32 lab=VSS}
T {M5B is 3.2x: centres the cmfb} 580 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -80 0 0 {name=M19 l=1u w=9.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -110 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l34 lab=PD}
C {devices/lab_pin.sym} 660 -50 0 0 {name=l35 lab=PD}
C {devices/lab_pin.sym} 660 -80 0 0 {name=l36 lab=VDD}
T {rescue detector} 840 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -80 0 0 {name=M20 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -110 0 0 {name=l37 lab=NR}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l38 lab=CMD}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l40 lab=VSS}
T {15 uA: trips at a 75:25 split} -460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 140 0 0 {name=M21 l=1u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 110 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -420 140 0 0 {name=l42 lab=IB}
C {devices/lab_pin.sym} -380 170 0 0 {name=l43 lab=NR}
C {devices/lab_pin.sym} -380 140 0 0 {name=l44 lab=VDD}
