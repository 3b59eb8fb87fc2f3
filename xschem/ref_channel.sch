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
T {C_ref 0.30 pF: 15 units of the trim array's 3.6 um cell, three times a tenth of the sensor's whole C_in (0.976 pF drawn and S's 23 fF of wiring to LSEN); three times C_ref with R_f / 3 cuts G_lf and the channel's noise at the same Vo,ref} -1240 -1270 0 0 0.15 0.15 {}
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
C {sg13g2_pr/cap_cmim.sym} -900 -1200 0 0 {name=CDUM model=cap_cmim w=34.40e-6 l=34.40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -900 -1230 0 0 {name=l11 lab=S}
C {devices/lab_pin.sym} -900 -1170 0 0 {name=l12 lab=VSS}
T {C_dummy 1.78 pF, one device: with C_ref the summing node keeps the sensor's 2.0 pF at code 32 with its trim switches} -940 -1270 0 0 0.15 0.15 {}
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
T {wire estimate 0.54 pF: the drawn sensor channel's extracted INP (the same tia)} 360 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 -300 0 0 {name=cw_inn model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l35 lab=INN}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l36 lab=VSS}
T {wire estimate 0.54 pF: as INP} 460 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=cw_outp model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l37 lab=VORP}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l38 lab=VSS}
T {wire estimate 41 fF: the drawn channel's extracted outputs} 560 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 -300 0 0 {name=cw_outn model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l39 lab=VORN}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l40 lab=VSS}
T {wire estimate 41 fF} 660 -370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1200 -1120 0 0 {name=CREF6 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1200 -1150 0 0 {name=l41 lab=LREF}
C {devices/lab_pin.sym} -1200 -1090 0 0 {name=l42 lab=S}
C {sg13g2_pr/cap_cmim.sym} -1160 -1120 0 0 {name=CREF7 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1160 -1150 0 0 {name=l43 lab=LREF}
C {devices/lab_pin.sym} -1160 -1090 0 0 {name=l44 lab=S}
C {sg13g2_pr/cap_cmim.sym} -1120 -1120 0 0 {name=CREF8 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1120 -1150 0 0 {name=l45 lab=LREF}
C {devices/lab_pin.sym} -1120 -1090 0 0 {name=l46 lab=S}
C {sg13g2_pr/cap_cmim.sym} -1080 -1120 0 0 {name=CREF9 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -1150 0 0 {name=l47 lab=LREF}
C {devices/lab_pin.sym} -1080 -1090 0 0 {name=l48 lab=S}
C {sg13g2_pr/cap_cmim.sym} -1040 -1120 0 0 {name=CREF10 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1040 -1150 0 0 {name=l49 lab=LREF}
C {devices/lab_pin.sym} -1040 -1090 0 0 {name=l50 lab=S}
C {sg13g2_pr/cap_cmim.sym} -1200 -1040 0 0 {name=CREF11 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1200 -1070 0 0 {name=l51 lab=LREF}
C {devices/lab_pin.sym} -1200 -1010 0 0 {name=l52 lab=S}
C {sg13g2_pr/cap_cmim.sym} -1160 -1040 0 0 {name=CREF12 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1160 -1070 0 0 {name=l53 lab=LREF}
C {devices/lab_pin.sym} -1160 -1010 0 0 {name=l54 lab=S}
C {sg13g2_pr/cap_cmim.sym} -1120 -1040 0 0 {name=CREF13 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1120 -1070 0 0 {name=l55 lab=LREF}
C {devices/lab_pin.sym} -1120 -1010 0 0 {name=l56 lab=S}
C {sg13g2_pr/cap_cmim.sym} -1080 -1040 0 0 {name=CREF14 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -1070 0 0 {name=l57 lab=LREF}
C {devices/lab_pin.sym} -1080 -1010 0 0 {name=l58 lab=S}
C {sg13g2_pr/cap_cmim.sym} -1040 -1040 0 0 {name=CREF15 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1040 -1070 0 0 {name=l59 lab=LREF}
C {devices/lab_pin.sym} -1040 -1010 0 0 {name=l60 lab=S}
C {sg13g2_pr/rppd.sym} -200 -600 0 0 {name=RF1a w=0.5e-6 l=116.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -630 0 0 {name=l81 lab=INP}
C {devices/lab_pin.sym} -200 -570 0 0 {name=l82 lab=VORN}
C {sg13g2_pr/rppd.sym} 100 -600 0 0 {name=RF2a w=0.5e-6 l=116.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -630 0 0 {name=l83 lab=INN}
C {devices/lab_pin.sym} 100 -570 0 0 {name=l84 lab=VORP}
C {sg13g2_pr/rppd.sym} -140 -600 0 0 {name=RF1b w=0.5e-6 l=116.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -140 -630 0 0 {name=l85 lab=INP}
C {devices/lab_pin.sym} -140 -570 0 0 {name=l86 lab=VORN}
C {sg13g2_pr/rppd.sym} 160 -600 0 0 {name=RF2b w=0.5e-6 l=116.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 160 -630 0 0 {name=l87 lab=INN}
C {devices/lab_pin.sym} 160 -570 0 0 {name=l88 lab=VORP}
T {R_f,ref = R_f / 3: two more of tia's 116.5 um R_f units beside each R_f, so Vo,ref keeps the sensor's scale with 3 C_ref and tracks R_f over corners} -240 -680 0 0 0.15 0.15 {}
