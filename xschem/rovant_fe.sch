v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias: 10 uA sinks to each block, V_CM = 0.37 VDD} -100 -700 0 0 0.2 0.2 {}
C {bias.sym} 0 -600 0 0 {name=xbias}
C {devices/lab_pin.sym} -60 -660 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -60 -640 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -60 -620 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 60 -660 0 1 {name=l4 lab=IB_OSC}
C {devices/lab_pin.sym} 60 -640 0 1 {name=l5 lab=IB_CMP}
C {devices/lab_pin.sym} 60 -620 0 1 {name=l6 lab=IB_OTS}
C {devices/lab_pin.sym} 60 -600 0 1 {name=l7 lab=IB_OTR}
C {devices/lab_pin.sym} 60 -580 0 1 {name=l8 lab=VCM}
T {LC oscillator: tank nodes LSEN, LREF; EN low shorts the tank} 300 -700 0 0 0.2 0.2 {}
C {osc_lc.sym} 400 -600 0 0 {name=xosc}
C {devices/lab_pin.sym} 340 -630 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 340 -610 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 460 -630 0 1 {name=l11 lab=LSEN}
C {devices/lab_pin.sym} 460 -610 0 1 {name=l12 lab=LREF}
C {devices/lab_pin.sym} 340 -590 0 0 {name=l13 lab=EN}
C {devices/lab_pin.sym} 340 -570 0 0 {name=l14 lab=IB_OSC}
T {clock comparator on LREF through C_comp; its input inverter closes on CMP_Y here} 700 -700 0 0 0.2 0.2 {}
C {comp_clk.sym} 800 -600 0 0 {name=xcmp}
C {devices/lab_pin.sym} 740 -660 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 740 -640 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 740 -620 0 0 {name=l17 lab=LREF}
C {devices/lab_pin.sym} 740 -600 0 0 {name=l18 lab=IB_CMP}
C {devices/lab_pin.sym} 860 -660 0 1 {name=l19 lab=PH1}
C {devices/lab_pin.sym} 860 -640 0 1 {name=l20 lab=PH2}
C {devices/lab_pin.sym} 860 -600 0 1 {name=l76 lab=CMP_Y}
C {devices/lab_pin.sym} 860 -580 0 1 {name=l77 lab=CMP_Y}
T {sensor channel: C_in, C_drr + trim, crossed mixer, TIA; OTA outputs joined to the network here} -100 -180 0 0 0.2 0.2 {}
C {sens_channel.sym} 0 0 0 0 {name=xsen}
C {devices/lab_pin.sym} -60 -120 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -60 -100 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -60 -80 0 0 {name=l23 lab=LSEN}
C {devices/lab_pin.sym} -60 -60 0 0 {name=l24 lab=LREF}
C {devices/lab_pin.sym} -60 -40 0 0 {name=l25 lab=PH1}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l26 lab=PH2}
C {devices/lab_pin.sym} -60 0 0 0 {name=l27 lab=TRIM5}
C {devices/lab_pin.sym} -60 20 0 0 {name=l28 lab=TRIM4}
C {devices/lab_pin.sym} -60 40 0 0 {name=l29 lab=TRIM3}
C {devices/lab_pin.sym} -60 60 0 0 {name=l30 lab=TRIM2}
C {devices/lab_pin.sym} -60 80 0 0 {name=l31 lab=TRIM1}
C {devices/lab_pin.sym} -60 100 0 0 {name=l32 lab=TRIM0}
C {devices/lab_pin.sym} 60 -120 0 1 {name=l33 lab=VOSP}
C {devices/lab_pin.sym} 60 -100 0 1 {name=l34 lab=VOSN}
C {devices/lab_pin.sym} 60 -80 0 1 {name=l35 lab=VCM}
C {devices/lab_pin.sym} 60 -60 0 1 {name=l36 lab=IB_OTS}
C {devices/lab_pin.sym} 60 -40 0 1 {name=l72 lab=VOSP}
C {devices/lab_pin.sym} 60 -20 0 1 {name=l73 lab=VOSN}
T {reference channel: C_ref + C_dummy, straight mixer, TIA; OTA outputs joined here} 300 -180 0 0 0.2 0.2 {}
C {ref_channel.sym} 400 0 0 0 {name=xref}
C {devices/lab_pin.sym} 340 -50 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 340 -10 0 0 {name=l39 lab=LREF}
C {devices/lab_pin.sym} 340 10 0 0 {name=l40 lab=PH1}
C {devices/lab_pin.sym} 340 30 0 0 {name=l41 lab=PH2}
C {devices/lab_pin.sym} 460 -50 0 1 {name=l42 lab=VORP}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l43 lab=VORN}
C {devices/lab_pin.sym} 460 -10 0 1 {name=l44 lab=VCM}
C {devices/lab_pin.sym} 460 10 0 1 {name=l45 lab=IB_OTR}
C {devices/lab_pin.sym} 460 30 0 1 {name=l74 lab=VORP}
C {devices/lab_pin.sym} 460 50 0 1 {name=l75 lab=VORN}
T {LSEN twins: LSEN and LREF each carry 1.5775 pF} 700 -180 0 0 0.2 0.2 {}
T {twin of C_comp on LREF, same device} 700 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 -80 0 0 {name=CTCOMP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -110 0 0 {name=l46 lab=LSEN}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l47 lab=VSS}
T {twin of C_ref: 15 units of 20 fF} 840 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 -80 0 0 {name=CTREF1 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -110 0 0 {name=l48 lab=LSEN}
C {devices/lab_pin.sym} 840 -50 0 0 {name=l49 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 880 -80 0 0 {name=CTREF2 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 -110 0 0 {name=l50 lab=LSEN}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l51 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 920 -80 0 0 {name=CTREF3 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -110 0 0 {name=l52 lab=LSEN}
C {devices/lab_pin.sym} 920 -50 0 0 {name=l53 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 -80 0 0 {name=CTREF4 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -110 0 0 {name=l54 lab=LSEN}
C {devices/lab_pin.sym} 960 -50 0 0 {name=l55 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 -80 0 0 {name=CTREF5 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -110 0 0 {name=l56 lab=LSEN}
C {devices/lab_pin.sym} 1000 -50 0 0 {name=l57 lab=VSS}
T {77.5 fF dummy: the array's 1.052 pF on LREF against C_in's 0.976 pF on LSEN (76 fF; the 1.5 fF over moves D_out about 0.015% FS)} 700 20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 80 0 0 {name=CDUM model=cap_cmim w=7.14e-6 l=7.14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 50 0 0 {name=l58 lab=LSEN}
C {devices/lab_pin.sym} 720 110 0 0 {name=l59 lab=DUM}
T {replica of bit 5's switch junctions: on switch and off switch} 820 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 80 0 0 {name=MDUM1 l=0.25u w=15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 50 0 0 {name=l60 lab=DUM}
C {devices/lab_pin.sym} 820 80 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 860 110 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 860 80 0 0 {name=l63 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 80 0 0 {name=MDUM2 l=0.25u w=7.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 50 0 0 {name=l64 lab=DUM}
C {devices/lab_pin.sym} 940 80 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 980 110 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 980 80 0 0 {name=l67 lab=VSS}
T {estimated wire loads: clock lines to both channels, 50 fF each} 700 160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 220 0 0 {name=Ccw_ph1 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 0 {name=l68 lab=PH1}
C {devices/lab_pin.sym} 720 250 0 0 {name=l69 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 220 0 0 {name=Ccw_ph2 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 190 0 0 {name=l70 lab=PH2}
C {devices/lab_pin.sym} 800 250 0 0 {name=l71 lab=VSS}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -780 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -760 0 0 {name=p3 lab=LSEN}
C {devices/iopin.sym} -400 -740 0 0 {name=p4 lab=LREF}
C {devices/ipin.sym} -400 -720 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} -400 -700 0 0 {name=p6 lab=IBIAS}
C {devices/ipin.sym} -400 -680 0 0 {name=p7 lab=TRIM5}
C {devices/ipin.sym} -400 -660 0 0 {name=p8 lab=TRIM4}
C {devices/ipin.sym} -400 -640 0 0 {name=p9 lab=TRIM3}
C {devices/ipin.sym} -400 -620 0 0 {name=p10 lab=TRIM2}
C {devices/ipin.sym} -400 -600 0 0 {name=p11 lab=TRIM1}
C {devices/ipin.sym} -400 -580 0 0 {name=p12 lab=TRIM0}
C {devices/opin.sym} -400 -560 0 0 {name=p13 lab=VOSP}
C {devices/opin.sym} -400 -540 0 0 {name=p14 lab=VOSN}
C {devices/opin.sym} -400 -520 0 0 {name=p15 lab=VORP}
C {devices/opin.sym} -400 -500 0 0 {name=p16 lab=VORN}
C {sg13g2_pr/cap_cmim.sym} 1100 160 0 0 {name=CTREF6 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 130 0 0 {name=l200 lab=LSEN}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l201 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1140 160 0 0 {name=CTREF7 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 130 0 0 {name=l202 lab=LSEN}
C {devices/lab_pin.sym} 1140 190 0 0 {name=l203 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1180 160 0 0 {name=CTREF8 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 130 0 0 {name=l204 lab=LSEN}
C {devices/lab_pin.sym} 1180 190 0 0 {name=l205 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1220 160 0 0 {name=CTREF9 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l206 lab=LSEN}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l207 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1260 160 0 0 {name=CTREF10 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l208 lab=LSEN}
C {devices/lab_pin.sym} 1260 190 0 0 {name=l209 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 260 0 0 {name=CTREF11 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l210 lab=LSEN}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l211 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1140 260 0 0 {name=CTREF12 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 230 0 0 {name=l212 lab=LSEN}
C {devices/lab_pin.sym} 1140 290 0 0 {name=l213 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1180 260 0 0 {name=CTREF13 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l214 lab=LSEN}
C {devices/lab_pin.sym} 1180 290 0 0 {name=l215 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1220 260 0 0 {name=CTREF14 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l216 lab=LSEN}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l217 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1260 260 0 0 {name=CTREF15 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l218 lab=LSEN}
C {devices/lab_pin.sym} 1260 290 0 0 {name=l219 lab=VSS}
