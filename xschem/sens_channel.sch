v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1400 -1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1400 -980 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -1400 -960 0 0 {name=p3 lab=LSEN}
C {devices/iopin.sym} -1400 -940 0 0 {name=p4 lab=LREF}
C {devices/ipin.sym} -1400 -920 0 0 {name=p5 lab=PH1}
C {devices/ipin.sym} -1400 -900 0 0 {name=p6 lab=PH2}
C {devices/ipin.sym} -1400 -880 0 0 {name=p7 lab=TRIM5}
C {devices/ipin.sym} -1400 -860 0 0 {name=p8 lab=TRIM4}
C {devices/ipin.sym} -1400 -840 0 0 {name=p9 lab=TRIM3}
C {devices/ipin.sym} -1400 -820 0 0 {name=p10 lab=TRIM2}
C {devices/ipin.sym} -1400 -800 0 0 {name=p11 lab=TRIM1}
C {devices/ipin.sym} -1400 -780 0 0 {name=p12 lab=TRIM0}
C {devices/opin.sym} -1400 -760 0 0 {name=p13 lab=VOSP}
C {devices/opin.sym} -1400 -740 0 0 {name=p14 lab=VOSN}
C {devices/opin.sym} -1400 -680 0 0 {name=p17 lab=OAP}
C {devices/opin.sym} -1400 -660 0 0 {name=p18 lab=OAN}
C {devices/ipin.sym} -1400 -720 0 0 {name=p15 lab=VCM}
C {devices/ipin.sym} -1400 -700 0 0 {name=p16 lab=IB}
C {sg13g2_pr/cap_cmim.sym} -1200 -1200 0 0 {name=CIN1 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1200 -1230 0 0 {name=l1 lab=S}
C {devices/lab_pin.sym} -1200 -1170 0 0 {name=l2 lab=LSEN}
T {C_in 0.976 pF: 50 units of 3.56 x 3.55 um (19.5 fF), 2.5% smaller in area than the trim array's 3.6 um cell: with the drawn S strap's 23 fF to LSEN the whole C_in is 1.0 pF, and with the tank's own gain term a 2.5 fF trim step is 0.25 nH of coil; S on the top plate, which has the least capacitance to substrate} -1240 -1270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1160 -1200 0 0 {name=CIN2 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1160 -1230 0 0 {name=l3 lab=S}
C {devices/lab_pin.sym} -1160 -1170 0 0 {name=l4 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -1120 -1200 0 0 {name=CIN3 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1120 -1230 0 0 {name=l5 lab=S}
C {devices/lab_pin.sym} -1120 -1170 0 0 {name=l6 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -1080 -1200 0 0 {name=CIN4 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -1230 0 0 {name=l7 lab=S}
C {devices/lab_pin.sym} -1080 -1170 0 0 {name=l8 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -1040 -1200 0 0 {name=CIN5 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1040 -1230 0 0 {name=l9 lab=S}
C {devices/lab_pin.sym} -1040 -1170 0 0 {name=l10 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -1000 -1200 0 0 {name=CIN6 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1000 -1230 0 0 {name=l11 lab=S}
C {devices/lab_pin.sym} -1000 -1170 0 0 {name=l12 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -960 -1200 0 0 {name=CIN7 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -960 -1230 0 0 {name=l13 lab=S}
C {devices/lab_pin.sym} -960 -1170 0 0 {name=l14 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -920 -1200 0 0 {name=CIN8 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -920 -1230 0 0 {name=l15 lab=S}
C {devices/lab_pin.sym} -920 -1170 0 0 {name=l16 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -880 -1200 0 0 {name=CIN9 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -880 -1230 0 0 {name=l17 lab=S}
C {devices/lab_pin.sym} -880 -1170 0 0 {name=l18 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -840 -1200 0 0 {name=CIN10 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -840 -1230 0 0 {name=l19 lab=S}
C {devices/lab_pin.sym} -840 -1170 0 0 {name=l20 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -800 -1200 0 0 {name=CIN11 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 -1230 0 0 {name=l21 lab=S}
C {devices/lab_pin.sym} -800 -1170 0 0 {name=l22 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -760 -1200 0 0 {name=CIN12 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -760 -1230 0 0 {name=l23 lab=S}
C {devices/lab_pin.sym} -760 -1170 0 0 {name=l24 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -720 -1200 0 0 {name=CIN13 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -720 -1230 0 0 {name=l25 lab=S}
C {devices/lab_pin.sym} -720 -1170 0 0 {name=l26 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -680 -1200 0 0 {name=CIN14 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -680 -1230 0 0 {name=l27 lab=S}
C {devices/lab_pin.sym} -680 -1170 0 0 {name=l28 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -640 -1200 0 0 {name=CIN15 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -640 -1230 0 0 {name=l29 lab=S}
C {devices/lab_pin.sym} -640 -1170 0 0 {name=l30 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -600 -1200 0 0 {name=CIN16 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 -1230 0 0 {name=l31 lab=S}
C {devices/lab_pin.sym} -600 -1170 0 0 {name=l32 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -560 -1200 0 0 {name=CIN17 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -560 -1230 0 0 {name=l33 lab=S}
C {devices/lab_pin.sym} -560 -1170 0 0 {name=l34 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -520 -1200 0 0 {name=CIN18 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -520 -1230 0 0 {name=l35 lab=S}
C {devices/lab_pin.sym} -520 -1170 0 0 {name=l36 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -480 -1200 0 0 {name=CIN19 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 -1230 0 0 {name=l37 lab=S}
C {devices/lab_pin.sym} -480 -1170 0 0 {name=l38 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -440 -1200 0 0 {name=CIN20 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -440 -1230 0 0 {name=l39 lab=S}
C {devices/lab_pin.sym} -440 -1170 0 0 {name=l40 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -400 -1200 0 0 {name=CIN21 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -1230 0 0 {name=l41 lab=S}
C {devices/lab_pin.sym} -400 -1170 0 0 {name=l42 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -360 -1200 0 0 {name=CIN22 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -360 -1230 0 0 {name=l43 lab=S}
C {devices/lab_pin.sym} -360 -1170 0 0 {name=l44 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -320 -1200 0 0 {name=CIN23 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -320 -1230 0 0 {name=l45 lab=S}
C {devices/lab_pin.sym} -320 -1170 0 0 {name=l46 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -280 -1200 0 0 {name=CIN24 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -280 -1230 0 0 {name=l47 lab=S}
C {devices/lab_pin.sym} -280 -1170 0 0 {name=l48 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -240 -1200 0 0 {name=CIN25 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 -1230 0 0 {name=l49 lab=S}
C {devices/lab_pin.sym} -240 -1170 0 0 {name=l50 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -1200 -1080 0 0 {name=CIN26 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1200 -1110 0 0 {name=l51 lab=S}
C {devices/lab_pin.sym} -1200 -1050 0 0 {name=l52 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -1160 -1080 0 0 {name=CIN27 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1160 -1110 0 0 {name=l53 lab=S}
C {devices/lab_pin.sym} -1160 -1050 0 0 {name=l54 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -1120 -1080 0 0 {name=CIN28 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1120 -1110 0 0 {name=l55 lab=S}
C {devices/lab_pin.sym} -1120 -1050 0 0 {name=l56 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -1080 -1080 0 0 {name=CIN29 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -1110 0 0 {name=l57 lab=S}
C {devices/lab_pin.sym} -1080 -1050 0 0 {name=l58 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -1040 -1080 0 0 {name=CIN30 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1040 -1110 0 0 {name=l59 lab=S}
C {devices/lab_pin.sym} -1040 -1050 0 0 {name=l60 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -1000 -1080 0 0 {name=CIN31 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1000 -1110 0 0 {name=l61 lab=S}
C {devices/lab_pin.sym} -1000 -1050 0 0 {name=l62 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -960 -1080 0 0 {name=CIN32 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -960 -1110 0 0 {name=l63 lab=S}
C {devices/lab_pin.sym} -960 -1050 0 0 {name=l64 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -920 -1080 0 0 {name=CIN33 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -920 -1110 0 0 {name=l65 lab=S}
C {devices/lab_pin.sym} -920 -1050 0 0 {name=l66 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -880 -1080 0 0 {name=CIN34 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -880 -1110 0 0 {name=l67 lab=S}
C {devices/lab_pin.sym} -880 -1050 0 0 {name=l68 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -840 -1080 0 0 {name=CIN35 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -840 -1110 0 0 {name=l69 lab=S}
C {devices/lab_pin.sym} -840 -1050 0 0 {name=l70 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -800 -1080 0 0 {name=CIN36 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 -1110 0 0 {name=l71 lab=S}
C {devices/lab_pin.sym} -800 -1050 0 0 {name=l72 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -760 -1080 0 0 {name=CIN37 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -760 -1110 0 0 {name=l73 lab=S}
C {devices/lab_pin.sym} -760 -1050 0 0 {name=l74 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -720 -1080 0 0 {name=CIN38 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -720 -1110 0 0 {name=l75 lab=S}
C {devices/lab_pin.sym} -720 -1050 0 0 {name=l76 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -680 -1080 0 0 {name=CIN39 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -680 -1110 0 0 {name=l77 lab=S}
C {devices/lab_pin.sym} -680 -1050 0 0 {name=l78 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -640 -1080 0 0 {name=CIN40 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -640 -1110 0 0 {name=l79 lab=S}
C {devices/lab_pin.sym} -640 -1050 0 0 {name=l80 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -600 -1080 0 0 {name=CIN41 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 -1110 0 0 {name=l81 lab=S}
C {devices/lab_pin.sym} -600 -1050 0 0 {name=l82 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -560 -1080 0 0 {name=CIN42 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -560 -1110 0 0 {name=l83 lab=S}
C {devices/lab_pin.sym} -560 -1050 0 0 {name=l84 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -520 -1080 0 0 {name=CIN43 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -520 -1110 0 0 {name=l85 lab=S}
C {devices/lab_pin.sym} -520 -1050 0 0 {name=l86 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -480 -1080 0 0 {name=CIN44 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 -1110 0 0 {name=l87 lab=S}
C {devices/lab_pin.sym} -480 -1050 0 0 {name=l88 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -440 -1080 0 0 {name=CIN45 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -440 -1110 0 0 {name=l89 lab=S}
C {devices/lab_pin.sym} -440 -1050 0 0 {name=l90 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -400 -1080 0 0 {name=CIN46 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -1110 0 0 {name=l91 lab=S}
C {devices/lab_pin.sym} -400 -1050 0 0 {name=l92 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -360 -1080 0 0 {name=CIN47 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -360 -1110 0 0 {name=l93 lab=S}
C {devices/lab_pin.sym} -360 -1050 0 0 {name=l94 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -320 -1080 0 0 {name=CIN48 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -320 -1110 0 0 {name=l95 lab=S}
C {devices/lab_pin.sym} -320 -1050 0 0 {name=l96 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -280 -1080 0 0 {name=CIN49 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -280 -1110 0 0 {name=l97 lab=S}
C {devices/lab_pin.sym} -280 -1050 0 0 {name=l98 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -240 -1080 0 0 {name=CIN50 model=cap_cmim w=3.56e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 -1110 0 0 {name=l99 lab=S}
C {devices/lab_pin.sym} -240 -1050 0 0 {name=l100 lab=LSEN}
C {sg13g2_pr/cap_cmim.sym} -1200 -800 0 0 {name=CDR1 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1200 -830 0 0 {name=l101 lab=S}
C {devices/lab_pin.sym} -1200 -770 0 0 {name=l102 lab=LREF}
T {C_drr fixed part 0.894 pF: 28 units of 3.55 um and 18 of 3.55 x 3.54 um (the drawn array's rows 1 and 5 and one pair of row 3, point-symmetric), 19.4 fF on average; with S's 23 fF to LREF and the bit 5 node's coupling, code 32 balances the whole C_in on the drawn channel} -1240 -870 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1160 -800 0 0 {name=CDR2 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1160 -830 0 0 {name=l103 lab=S}
C {devices/lab_pin.sym} -1160 -770 0 0 {name=l104 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -1120 -800 0 0 {name=CDR3 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1120 -830 0 0 {name=l105 lab=S}
C {devices/lab_pin.sym} -1120 -770 0 0 {name=l106 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -1080 -800 0 0 {name=CDR4 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -830 0 0 {name=l107 lab=S}
C {devices/lab_pin.sym} -1080 -770 0 0 {name=l108 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -1040 -800 0 0 {name=CDR5 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1040 -830 0 0 {name=l109 lab=S}
C {devices/lab_pin.sym} -1040 -770 0 0 {name=l110 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -1000 -800 0 0 {name=CDR6 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1000 -830 0 0 {name=l111 lab=S}
C {devices/lab_pin.sym} -1000 -770 0 0 {name=l112 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -960 -800 0 0 {name=CDR7 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -960 -830 0 0 {name=l113 lab=S}
C {devices/lab_pin.sym} -960 -770 0 0 {name=l114 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -920 -800 0 0 {name=CDR8 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -920 -830 0 0 {name=l115 lab=S}
C {devices/lab_pin.sym} -920 -770 0 0 {name=l116 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -880 -800 0 0 {name=CDR9 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -880 -830 0 0 {name=l117 lab=S}
C {devices/lab_pin.sym} -880 -770 0 0 {name=l118 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -840 -800 0 0 {name=CDR10 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -840 -830 0 0 {name=l119 lab=S}
C {devices/lab_pin.sym} -840 -770 0 0 {name=l120 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -800 -800 0 0 {name=CDR11 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 -830 0 0 {name=l121 lab=S}
C {devices/lab_pin.sym} -800 -770 0 0 {name=l122 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -760 -800 0 0 {name=CDR12 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -760 -830 0 0 {name=l123 lab=S}
C {devices/lab_pin.sym} -760 -770 0 0 {name=l124 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -720 -800 0 0 {name=CDR13 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -720 -830 0 0 {name=l125 lab=S}
C {devices/lab_pin.sym} -720 -770 0 0 {name=l126 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -680 -800 0 0 {name=CDR14 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -680 -830 0 0 {name=l127 lab=S}
C {devices/lab_pin.sym} -680 -770 0 0 {name=l128 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -640 -800 0 0 {name=CDR15 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -640 -830 0 0 {name=l129 lab=S}
C {devices/lab_pin.sym} -640 -770 0 0 {name=l130 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -600 -800 0 0 {name=CDR16 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 -830 0 0 {name=l131 lab=S}
C {devices/lab_pin.sym} -600 -770 0 0 {name=l132 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -560 -800 0 0 {name=CDR17 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -560 -830 0 0 {name=l133 lab=S}
C {devices/lab_pin.sym} -560 -770 0 0 {name=l134 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -520 -800 0 0 {name=CDR18 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -520 -830 0 0 {name=l135 lab=S}
C {devices/lab_pin.sym} -520 -770 0 0 {name=l136 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -480 -800 0 0 {name=CDR19 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 -830 0 0 {name=l137 lab=S}
C {devices/lab_pin.sym} -480 -770 0 0 {name=l138 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -440 -800 0 0 {name=CDR20 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -440 -830 0 0 {name=l139 lab=S}
C {devices/lab_pin.sym} -440 -770 0 0 {name=l140 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -400 -800 0 0 {name=CDR21 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -830 0 0 {name=l141 lab=S}
C {devices/lab_pin.sym} -400 -770 0 0 {name=l142 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -360 -800 0 0 {name=CDR22 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -360 -830 0 0 {name=l143 lab=S}
C {devices/lab_pin.sym} -360 -770 0 0 {name=l144 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -320 -800 0 0 {name=CDR23 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -320 -830 0 0 {name=l145 lab=S}
C {devices/lab_pin.sym} -320 -770 0 0 {name=l146 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -280 -800 0 0 {name=CDR24 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -280 -830 0 0 {name=l147 lab=S}
C {devices/lab_pin.sym} -280 -770 0 0 {name=l148 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -240 -800 0 0 {name=CDR25 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 -830 0 0 {name=l149 lab=S}
C {devices/lab_pin.sym} -240 -770 0 0 {name=l150 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -1200 -680 0 0 {name=CDR26 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1200 -710 0 0 {name=l151 lab=S}
C {devices/lab_pin.sym} -1200 -650 0 0 {name=l152 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -1160 -680 0 0 {name=CDR27 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1160 -710 0 0 {name=l153 lab=S}
C {devices/lab_pin.sym} -1160 -650 0 0 {name=l154 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -1120 -680 0 0 {name=CDR28 model=cap_cmim w=3.55e-6 l=3.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1120 -710 0 0 {name=l155 lab=S}
C {devices/lab_pin.sym} -1120 -650 0 0 {name=l156 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -1080 -680 0 0 {name=CDR29 model=cap_cmim w=3.55e-6 l=3.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -710 0 0 {name=l157 lab=S}
C {devices/lab_pin.sym} -1080 -650 0 0 {name=l158 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -1040 -680 0 0 {name=CDR30 model=cap_cmim w=3.55e-6 l=3.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1040 -710 0 0 {name=l159 lab=S}
C {devices/lab_pin.sym} -1040 -650 0 0 {name=l160 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -1000 -680 0 0 {name=CDR31 model=cap_cmim w=3.55e-6 l=3.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1000 -710 0 0 {name=l161 lab=S}
C {devices/lab_pin.sym} -1000 -650 0 0 {name=l162 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -960 -680 0 0 {name=CDR32 model=cap_cmim w=3.55e-6 l=3.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -960 -710 0 0 {name=l163 lab=S}
C {devices/lab_pin.sym} -960 -650 0 0 {name=l164 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -920 -680 0 0 {name=CDR33 model=cap_cmim w=3.55e-6 l=3.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -920 -710 0 0 {name=l165 lab=S}
C {devices/lab_pin.sym} -920 -650 0 0 {name=l166 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -880 -680 0 0 {name=CDR34 model=cap_cmim w=3.55e-6 l=3.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -880 -710 0 0 {name=l167 lab=S}
C {devices/lab_pin.sym} -880 -650 0 0 {name=l168 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -840 -680 0 0 {name=CDR35 model=cap_cmim w=3.55e-6 l=3.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -840 -710 0 0 {name=l169 lab=S}
C {devices/lab_pin.sym} -840 -650 0 0 {name=l170 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -800 -680 0 0 {name=CDR36 model=cap_cmim w=3.55e-6 l=3.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 -710 0 0 {name=l171 lab=S}
C {devices/lab_pin.sym} -800 -650 0 0 {name=l172 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -760 -680 0 0 {name=CDR37 model=cap_cmim w=3.55e-6 l=3.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -760 -710 0 0 {name=l173 lab=S}
C {devices/lab_pin.sym} -760 -650 0 0 {name=l174 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -720 -680 0 0 {name=CDR38 model=cap_cmim w=3.55e-6 l=3.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -720 -710 0 0 {name=l175 lab=S}
C {devices/lab_pin.sym} -720 -650 0 0 {name=l176 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -680 -680 0 0 {name=CDR39 model=cap_cmim w=3.55e-6 l=3.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -680 -710 0 0 {name=l177 lab=S}
C {devices/lab_pin.sym} -680 -650 0 0 {name=l178 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -640 -680 0 0 {name=CDR40 model=cap_cmim w=3.55e-6 l=3.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -640 -710 0 0 {name=l179 lab=S}
C {devices/lab_pin.sym} -640 -650 0 0 {name=l180 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -600 -680 0 0 {name=CDR41 model=cap_cmim w=3.55e-6 l=3.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 -710 0 0 {name=l181 lab=S}
C {devices/lab_pin.sym} -600 -650 0 0 {name=l182 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -560 -680 0 0 {name=CDR42 model=cap_cmim w=3.55e-6 l=3.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -560 -710 0 0 {name=l183 lab=S}
C {devices/lab_pin.sym} -560 -650 0 0 {name=l184 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -520 -680 0 0 {name=CDR43 model=cap_cmim w=3.55e-6 l=3.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -520 -710 0 0 {name=l185 lab=S}
C {devices/lab_pin.sym} -520 -650 0 0 {name=l186 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -480 -680 0 0 {name=CDR44 model=cap_cmim w=3.55e-6 l=3.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 -710 0 0 {name=l187 lab=S}
C {devices/lab_pin.sym} -480 -650 0 0 {name=l188 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -440 -680 0 0 {name=CDR45 model=cap_cmim w=3.55e-6 l=3.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -440 -710 0 0 {name=l189 lab=S}
C {devices/lab_pin.sym} -440 -650 0 0 {name=l190 lab=LREF}
C {sg13g2_pr/cap_cmim.sym} -400 -680 0 0 {name=CDR46 model=cap_cmim w=3.55e-6 l=3.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -710 0 0 {name=l191 lab=S}
C {devices/lab_pin.sym} -400 -650 0 0 {name=l192 lab=LREF}
C {trim_array.sym} -1000 -300 0 0 {name=x1}
C {devices/lab_pin.sym} -1060 -390 0 0 {name=l193 lab=LREF}
C {devices/lab_pin.sym} -940 -390 0 0 {name=l194 lab=S}
C {devices/lab_pin.sym} -1060 -370 0 0 {name=l195 lab=VSS}
C {devices/lab_pin.sym} -1060 -350 0 0 {name=l196 lab=VDD}
C {devices/lab_pin.sym} -1060 -330 0 0 {name=l197 lab=TRIM5}
C {devices/lab_pin.sym} -1060 -310 0 0 {name=l198 lab=TRIM4}
C {devices/lab_pin.sym} -1060 -290 0 0 {name=l199 lab=TRIM3}
C {devices/lab_pin.sym} -1060 -270 0 0 {name=l200 lab=TRIM2}
C {devices/lab_pin.sym} -1060 -250 0 0 {name=l201 lab=TRIM1}
C {devices/lab_pin.sym} -1060 -230 0 0 {name=l202 lab=TRIM0}
T {code 32 gives 80 fF: C_drr = C_in} -1080 -430 0 0 0.15 0.15 {}
C {mixer.sym} -600 -300 0 0 {name=x2}
C {devices/lab_pin.sym} -660 -340 0 0 {name=l203 lab=S}
C {devices/lab_pin.sym} -540 -340 0 0 {name=l204 lab=INN}
C {devices/lab_pin.sym} -540 -320 0 0 {name=l205 lab=INP}
C {devices/lab_pin.sym} -660 -320 0 0 {name=l206 lab=PH1}
C {devices/lab_pin.sym} -660 -300 0 0 {name=l207 lab=PH2}
C {devices/lab_pin.sym} -660 -280 0 0 {name=l208 lab=VSS}
T {outputs crossed: D_out > 0 for dL > 0} -680 -380 0 0 0.15 0.15 {}
C {tia.sym} -200 -300 0 0 {name=x3}
C {devices/lab_pin.sym} -260 -360 0 0 {name=l209 lab=VDD}
C {devices/lab_pin.sym} -260 -340 0 0 {name=l210 lab=VSS}
C {devices/lab_pin.sym} -260 -320 0 0 {name=l211 lab=INP}
C {devices/lab_pin.sym} -260 -300 0 0 {name=l212 lab=INN}
C {devices/lab_pin.sym} -140 -360 0 0 {name=l213 lab=VOSP}
C {devices/lab_pin.sym} -140 -340 0 0 {name=l214 lab=VOSN}
C {devices/lab_pin.sym} -140 -300 0 0 {name=l223 lab=OAP}
C {devices/lab_pin.sym} -140 -280 0 0 {name=l224 lab=OAN}
C {devices/lab_pin.sym} -260 -280 0 0 {name=l215 lab=VCM}
C {devices/lab_pin.sym} -260 -260 0 0 {name=l216 lab=IB}
