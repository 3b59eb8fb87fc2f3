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
C {devices/opin.sym} -800 -440 0 0 {name=p9 lab=OAP}
C {devices/opin.sym} -800 -420 0 0 {name=p10 lab=OAN}
C {devices/opin.sym} -800 -500 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -800 -480 0 0 {name=p7 lab=VCM}
C {devices/ipin.sym} -800 -460 0 0 {name=p8 lab=IB}
T {two-stage Miller: outputs OAP, OAN, joined to OUTP, OUTN one level up} -460 -430 0 0 0.2 0.2 {}
C {ota_core.sym} -400 -300 0 0 {name=x1}
C {devices/lab_pin.sym} -460 -380 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} -460 -360 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} -460 -340 0 0 {name=l103 lab=INP}
C {devices/lab_pin.sym} -460 -320 0 0 {name=l104 lab=INN}
C {devices/lab_pin.sym} -340 -380 0 0 {name=l105 lab=OAP}
C {devices/lab_pin.sym} -340 -360 0 0 {name=l106 lab=OAN}
C {devices/lab_pin.sym} -460 -300 0 0 {name=l107 lab=VCM}
C {devices/lab_pin.sym} -460 -280 0 0 {name=l108 lab=IB}
C {devices/lab_pin.sym} -460 -260 0 0 {name=l109 lab=PD}
C {devices/lab_pin.sym} -460 -240 0 0 {name=l110 lab=NR}
T {CMFB senses the network side, so a probe between OAx and OUTx opens it too} 0 -430 0 0 0.2 0.2 {}
C {ota_cmfb.sym} 60 -300 0 0 {name=x2}
C {devices/lab_pin.sym} 0 -360 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 0 -340 0 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l113 lab=OUTP}
C {devices/lab_pin.sym} 0 -300 0 0 {name=l114 lab=OUTN}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l115 lab=VCM}
C {devices/lab_pin.sym} 0 -260 0 0 {name=l116 lab=IB}
C {devices/lab_pin.sym} 120 -360 0 0 {name=l117 lab=PD}
C {devices/lab_pin.sym} 120 -340 0 0 {name=l118 lab=NR}
T {R_f 60k: 448 sq + 140 ohm heads} -260 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -300 0 0 {name=R1 w=0.5e-6 l=116.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -330 0 0 {name=l9 lab=INP}
C {devices/lab_pin.sym} -200 -270 0 0 {name=l10 lab=OUTN}
T {R_f 60k} -60 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R2 w=0.5e-6 l=116.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l11 lab=INN}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l12 lab=OUTP}
T {C_f 2.4 pF: 1.1 MHz with R_f} 140 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=C1 model=cap_cmim w=39.95e-6 l=39.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l13 lab=INP}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l14 lab=OUTN}
T {C_f 2.4 pF} 340 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=C2 model=cap_cmim w=39.95e-6 l=39.95e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l15 lab=INN}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l16 lab=OUTP}
T {C_s 1 pF: damps the input node} 540 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=C3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l17 lab=INP}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l18 lab=VSS}
T {C_s 1 pF} -460 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -100 0 0 {name=C4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -130 0 0 {name=l19 lab=INN}
C {devices/lab_pin.sym} -400 -70 0 0 {name=l20 lab=VSS}
