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
