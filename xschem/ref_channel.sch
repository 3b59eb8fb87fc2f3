v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1400 -1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1400 -980 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -1400 -960 0 0 {name=p3 lab=LREF}
C {devices/ipin.sym} -1400 -940 0 0 {name=p4 lab=PH1}
C {devices/ipin.sym} -1400 -920 0 0 {name=p5 lab=PH2}
C {devices/opin.sym} -1400 -900 0 0 {name=p6 lab=VORP}
C {devices/opin.sym} -1400 -880 0 0 {name=p7 lab=VORN}
C {devices/opin.sym} -1400 -820 0 0 {name=p10 lab=OAP}
C {devices/opin.sym} -1400 -800 0 0 {name=p11 lab=OAN}
C {devices/ipin.sym} -1400 -860 0 0 {name=p8 lab=VCM}
C {devices/ipin.sym} -1400 -840 0 0 {name=p9 lab=IB}
C {sg13g2_pr/cap_cmim.sym} -1200 -1200 0 0 {name=CREF1 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1200 -1230 0 0 {name=l1 lab=LREF}
C {devices/lab_pin.sym} -1200 -1170 0 0 {name=l2 lab=S}
T {C_ref 0.10 pF: 5 units of the trim array's 3.6 um cell, a tenth of the sensor's whole C_in (0.976 pF drawn and S's 23 fF of wiring to LSEN)} -1240 -1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1160 -1200 0 0 {name=CREF2 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1160 -1230 0 0 {name=l3 lab=LREF}
C {devices/lab_pin.sym} -1160 -1170 0 0 {name=l4 lab=S}
C {sg13g2_pr/cap_cmim.sym} -1120 -1200 0 0 {name=CREF3 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1120 -1230 0 0 {name=l5 lab=LREF}
C {devices/lab_pin.sym} -1120 -1170 0 0 {name=l6 lab=S}
C {sg13g2_pr/cap_cmim.sym} -1080 -1200 0 0 {name=CREF4 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -1230 0 0 {name=l7 lab=LREF}
C {devices/lab_pin.sym} -1080 -1170 0 0 {name=l8 lab=S}
C {sg13g2_pr/cap_cmim.sym} -1040 -1200 0 0 {name=CREF5 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1040 -1230 0 0 {name=l9 lab=LREF}
C {devices/lab_pin.sym} -1040 -1170 0 0 {name=l10 lab=S}
C {sg13g2_pr/cap_cmim.sym} -900 -1200 0 0 {name=CDUM model=cap_cmim w=36.29e-6 l=36.29e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -900 -1230 0 0 {name=l11 lab=S}
C {devices/lab_pin.sym} -900 -1170 0 0 {name=l12 lab=VSS}
T {C_dummy 1.98 pF, one device: the summing node matches the sensor's at code 32 with its trim switches} -940 -1270 0 0 0.15 0.15 {}
C {mixer.sym} -600 -300 0 0 {name=x2}
C {devices/lab_pin.sym} -660 -340 0 0 {name=l13 lab=S}
C {devices/lab_pin.sym} -540 -340 0 0 {name=l14 lab=INP}
C {devices/lab_pin.sym} -540 -320 0 0 {name=l15 lab=INN}
C {devices/lab_pin.sym} -660 -320 0 0 {name=l16 lab=PH1}
C {devices/lab_pin.sym} -660 -300 0 0 {name=l17 lab=PH2}
C {devices/lab_pin.sym} -660 -280 0 0 {name=l18 lab=VSS}
T {outputs straight} -680 -380 0 0 0.15 0.15 {}
C {tia.sym} -200 -300 0 0 {name=x3}
C {devices/lab_pin.sym} -260 -360 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} -260 -340 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -260 -320 0 0 {name=l21 lab=INP}
C {devices/lab_pin.sym} -260 -300 0 0 {name=l22 lab=INN}
C {devices/lab_pin.sym} -140 -360 0 0 {name=l23 lab=VORP}
C {devices/lab_pin.sym} -140 -340 0 0 {name=l24 lab=VORN}
C {devices/lab_pin.sym} -140 -300 0 0 {name=l31 lab=OAP}
C {devices/lab_pin.sym} -140 -280 0 0 {name=l32 lab=OAN}
C {devices/lab_pin.sym} -260 -280 0 0 {name=l25 lab=VCM}
C {devices/lab_pin.sym} -260 -260 0 0 {name=l26 lab=IB}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=cw_s model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l27 lab=S}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l28 lab=VSS}
T {wire estimate 30 fF} 160 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=cw_lref model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l29 lab=LREF}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l30 lab=VSS}
T {wire estimate 20 fF} 260 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=cw_inp model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l33 lab=INP}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l34 lab=VSS}
T {wire estimate 20 fF} 360 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 -300 0 0 {name=cw_inn model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l35 lab=INN}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l36 lab=VSS}
T {wire estimate 20 fF} 460 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=cw_outp model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l37 lab=VORP}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l38 lab=VSS}
T {wire estimate 30 fF} 560 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 -300 0 0 {name=cw_outn model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l39 lab=VORN}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l40 lab=VSS}
T {wire estimate 30 fF} 660 -370 0 0 0.15 0.15 {}
