v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -580 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -700 -560 0 0 {name=p3 lab=IN}
C {devices/ipin.sym} -700 -540 0 0 {name=p4 lab=PB}
C {devices/ipin.sym} -700 -520 0 0 {name=p5 lab=PQ}
C {devices/opin.sym} -700 -500 0 0 {name=p6 lab=X1}
C {devices/ipin.sym} -700 -480 0 0 {name=p7 lab=XF}
C {devices/iopin.sym} -700 -460 0 0 {name=p8 lab=G2}
C {devices/opin.sym} -700 -440 0 0 {name=p9 lab=X2}
T {C_comp 0.2 pF: the only path from IN} -660 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 -340 0 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 -370 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} -600 -310 0 0 {name=l11 lab=X0}
T {feedback 10.6 kohm as a T; 0.1 pF at the middle leads about 60 ps and keeps 60 deg of margin} -500 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -440 -340 0 0 {name=R1 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -440 -370 0 0 {name=l12 lab=XF}
C {devices/lab_pin.sym} -440 -310 0 0 {name=l13 lab=XM}
C {sg13g2_pr/rppd.sym} -340 -340 0 0 {name=R2 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -340 -370 0 0 {name=l14 lab=XM}
C {devices/lab_pin.sym} -340 -310 0 0 {name=l15 lab=X0}
C {sg13g2_pr/cap_cmim.sym} -240 -340 0 0 {name=C2 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 -370 0 0 {name=l16 lab=XM}
C {devices/lab_pin.sym} -240 -310 0 0 {name=l17 lab=VSS}
T {tia: 160 uA, 2u fingers at 40 uA/um} -660 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -120 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -150 0 0 {name=l18 lab=X1}
C {devices/lab_pin.sym} -620 -120 0 0 {name=l19 lab=X0}
C {devices/lab_pin.sym} -580 -90 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -580 -120 0 0 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -180 0 0 {name=M2 l=0.5u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -460 -210 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} -500 -180 0 0 {name=l23 lab=PB}
C {devices/lab_pin.sym} -460 -150 0 0 {name=l24 lab=X1}
C {devices/lab_pin.sym} -460 -180 0 0 {name=l25 lab=VDD}
T {0.5 pF into 68 kohm: the high-pass leads by 1/(w^2 R C), about 0.2 ns} -360 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -140 0 0 {name=C3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -170 0 0 {name=l26 lab=X1}
C {devices/lab_pin.sym} -300 -110 0 0 {name=l27 lab=G2}
C {sg13g2_pr/rppd.sym} -200 -140 0 0 {name=R3 w=0.5e-6 l=130e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -170 0 0 {name=l28 lab=G2}
C {devices/lab_pin.sym} -200 -110 0 0 {name=l29 lab=XR}
T {replica at half size: XR is the first stage's threshold} -100 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -120 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l30 lab=XR}
C {devices/lab_pin.sym} -60 -120 0 0 {name=l31 lab=XR}
C {devices/lab_pin.sym} -20 -90 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -180 0 0 {name=M4 l=0.13u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 -210 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 60 -180 0 0 {name=l35 lab=PQ}
C {devices/lab_pin.sym} 100 -150 0 0 {name=l36 lab=XR}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l37 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 200 -140 0 0 {name=C4 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l38 lab=XR}
C {devices/lab_pin.sym} 200 -110 0 0 {name=l39 lab=VSS}
T {first gain stage, 80 uA; short pmos load keeps its gain and its miller load on X1 low} -100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 100 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 70 0 0 {name=l40 lab=X2}
C {devices/lab_pin.sym} -60 100 0 0 {name=l41 lab=G2}
C {devices/lab_pin.sym} -20 130 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 40 0 0 {name=M6 l=0.13u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 10 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 60 40 0 0 {name=l45 lab=PQ}
C {devices/lab_pin.sym} 100 70 0 0 {name=l46 lab=X2}
C {devices/lab_pin.sym} 100 40 0 0 {name=l47 lab=VDD}
