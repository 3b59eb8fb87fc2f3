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
T {amplifier and bias} -460 -430 0 0 0.2 0.2 {}
C {ota_core.sym} -400 -300 0 0 {name=x1}
C {devices/lab_pin.sym} -460 -380 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -460 -360 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -460 -340 0 0 {name=l3 lab=INP}
C {devices/lab_pin.sym} -460 -320 0 0 {name=l4 lab=INN}
C {devices/lab_pin.sym} -340 -380 0 0 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} -340 -360 0 0 {name=l6 lab=OUTN}
C {devices/lab_pin.sym} -460 -300 0 0 {name=l7 lab=VCM}
C {devices/lab_pin.sym} -460 -280 0 0 {name=l8 lab=IB}
C {devices/lab_pin.sym} -460 -260 0 0 {name=l9 lab=PD}
C {devices/lab_pin.sym} -460 -240 0 0 {name=l10 lab=NR}
T {common-mode feedback to the tail} 0 -430 0 0 0.2 0.2 {}
C {ota_cmfb.sym} 60 -300 0 0 {name=x2}
C {devices/lab_pin.sym} 0 -360 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 0 -340 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 0 -320 0 0 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 0 -300 0 0 {name=l14 lab=OUTN}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l15 lab=VCM}
C {devices/lab_pin.sym} 0 -260 0 0 {name=l16 lab=IB}
C {devices/lab_pin.sym} 120 -360 0 0 {name=l17 lab=PD}
C {devices/lab_pin.sym} 120 -340 0 0 {name=l18 lab=NR}
