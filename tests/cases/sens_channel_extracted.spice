* sens_channel, extracted by Magic
* a small netlist in the form of signoff's C-only extraction, with a known sum of capacitance on each net:
* S 22.0 fF (18.2 to VSS of which 0.2 from an unnamed piece, 3.0 to LSEN, 0.5 to PH1, 0.3 to TRIM5),
* INP 12.7 fF (11.9 to VSS of which 0.4 from a net inside the OTA, 0.8 to INN), INN 12.8 fF,
* OAP and OAN 10.0 fF (1.0 of it to VOSN and VOSP), VOSP and VOSN 15.0 fF
.subckt sens_channel VDD VSS LSEN LREF PH1 PH2 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OAP OAN VOSP VOSN VCM IB
XC0 LSEN S cap_cmim w=3.6e-06 l=3.6e-06 m=1
XC1 LREF S cap_cmim w=3.6e-06 l=3.6e-06 m=1
XM0 S PH1 INN VSS sg13_lv_nmos w=1.2e-05 l=2.5e-07 ng=1 m=1
XM1 S PH2 INP VSS sg13_lv_nmos w=1.2e-05 l=2.5e-07 ng=1 m=1
XM2 x3_x1_D1 INP x3_x1_TAIL x3_x1_TAIL sg13_lv_pmos w=1e-05 l=1e-06 ng=1 m=1
XR0 INP OAN VSS rppd w=5e-07 l=0.0001165 m=1 b=0
Cw0 INN VSS 1.2e-14
Cw1 INP VSS 1.15e-14
Cw2 INN INP 8e-16
Cw3 LSEN S 3e-15
Cw4 PH1 S 5e-16
Cw5 S VSS 1.8e-14
Cw6 INP x3_x1_D1 4e-16
Cw7 OAP VSS 9e-15
Cw8 OAN VSS 9e-15
Cw9 OAP VOSN 1e-15
Cw10 VOSN VSS 1.4e-14
Cw11 VOSP VSS 1.4e-14
Cw12 OAN VOSP 1e-15
Cw13 LREF VSS 2e-14
Cw14 S TRIM5 3e-16
Cw15 S net_3_5_12_7 2e-16
Rfloat0 net_3_5_12_7 0 1e15
.ends sens_channel
