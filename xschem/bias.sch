v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {IBIAS reference diode: 10 uA, L 2u for mirror matching} -260 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -250 0 0 {name=M0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -280 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -220 -250 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} -180 -220 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -180 -250 0 0 {name=l4 lab=VSS}
T {1:1 sinks, 10 uA each into the blocks' own PMOS diodes} -60 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l5 lab=IB_OSC}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -250 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l9 lab=IB_CMP}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l13 lab=IB_OTS}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l17 lab=IB_OTR}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l20 lab=VSS}
T {V_CM = 0.37 VDD: same width, lengths 68.3u:40u with 140 ohm of heads each; 21 uA at 1.2 V} -260 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -60 0 0 {name=R1 w=0.5e-6 l=68.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -90 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l22 lab=VCM}
C {sg13g2_pr/rppd.sym} -100 -60 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 -90 0 0 {name=l23 lab=VCM}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l24 lab=VSS}
T {1 pF: VCM corner near 12 MHz against 13 kohm} 20 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 50 -60 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 50 -90 0 0 {name=l25 lab=VCM}
C {devices/lab_pin.sym} 50 -30 0 0 {name=l26 lab=VSS}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=IB_OSC}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=IB_CMP}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=IB_OTS}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=IB_OTR}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=VCM}
