v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1400 -1000 0 0 {name=p1 lab=S}
C {devices/iopin.sym} -1400 -980 0 0 {name=p2 lab=P}
C {devices/iopin.sym} -1400 -960 0 0 {name=p3 lab=N}
C {devices/ipin.sym} -1400 -940 0 0 {name=p4 lab=PH1}
C {devices/ipin.sym} -1400 -920 0 0 {name=p5 lab=PH2}
C {devices/iopin.sym} -1400 -900 0 0 {name=p6 lab=VSS}
T {R_on 230 ohm at slow_cold, V_GS = 0.63 VDD: R_on w C_S = 0.14 with C_S 2 pF} -1200 -1100 0 0 0.2 0.2 {}
T {gate area 3 um2 each: channel charge about 8 fC per edge onto 2 pF} -1200 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -900 0 0 {name=M1 l=0.25u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -930 0 0 {name=l1 lab=S}
C {devices/lab_pin.sym} -980 -870 0 0 {name=l2 lab=P}
C {devices/lab_pin.sym} -1020 -900 0 0 {name=l3 lab=PH1}
C {devices/lab_pin.sym} -980 -900 0 0 {name=l4 lab=VSS}
T {S to P in PH1; L 0.25u: lower V_T than 0.13u at the cold corner} -1040 -970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -900 0 0 {name=M2 l=0.25u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -680 -930 0 0 {name=l5 lab=S}
C {devices/lab_pin.sym} -680 -870 0 0 {name=l6 lab=N}
C {devices/lab_pin.sym} -720 -900 0 0 {name=l7 lab=PH2}
C {devices/lab_pin.sym} -680 -900 0 0 {name=l8 lab=VSS}
T {S to N in PH2, same size} -740 -970 0 0 0.15 0.15 {}
