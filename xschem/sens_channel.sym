v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 -60 140 60 140 {}
L 4 -60 -140 -60 140 {}
L 4 60 -140 60 140 {}
B 5 -62.5 -122.5 -57.5 -117.5 {name=VDD dir=inout}
B 5 -62.5 -102.5 -57.5 -97.5 {name=VSS dir=inout}
B 5 -62.5 -82.5 -57.5 -77.5 {name=LSEN dir=inout}
B 5 -62.5 -62.5 -57.5 -57.5 {name=LREF dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=PH1 dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=PH2 dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=TRIM5 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=TRIM4 dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=TRIM3 dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=TRIM2 dir=in}
B 5 -62.5 77.5 -57.5 82.5 {name=TRIM1 dir=in}
B 5 -62.5 97.5 -57.5 102.5 {name=TRIM0 dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=OAP dir=out}
B 5 57.5 -22.5 62.5 -17.5 {name=OAN dir=out}
B 5 57.5 -122.5 62.5 -117.5 {name=VOSP dir=out}
B 5 57.5 -102.5 62.5 -97.5 {name=VOSN dir=out}
B 5 57.5 -82.5 62.5 -77.5 {name=VCM dir=in}
B 5 57.5 -62.5 62.5 -57.5 {name=IB dir=in}
T {VDD} -55 -127 0 0 0.15 0.15 {}
T {VSS} -55 -107 0 0 0.15 0.15 {}
T {LSEN} -55 -87 0 0 0.15 0.15 {}
T {LREF} -55 -67 0 0 0.15 0.15 {}
T {PH1} -55 -47 0 0 0.15 0.15 {}
T {PH2} -55 -27 0 0 0.15 0.15 {}
T {TRIM5} -55 -7 0 0 0.15 0.15 {}
T {TRIM4} -55 13 0 0 0.15 0.15 {}
T {TRIM3} -55 33 0 0 0.15 0.15 {}
T {TRIM2} -55 53 0 0 0.15 0.15 {}
T {TRIM1} -55 73 0 0 0.15 0.15 {}
T {TRIM0} -55 93 0 0 0.15 0.15 {}
T {VOSP} 55 -127 0 1 0.15 0.15 {}
T {VOSN} 55 -107 0 1 0.15 0.15 {}
T {VCM} 55 -87 0 1 0.15 0.15 {}
T {IB} 55 -67 0 1 0.15 0.15 {}
T {OAP} 55 -47 0 1 0.15 0.15 {}
T {OAN} 55 -27 0 1 0.15 0.15 {}
T {@symname} -30 110 0 0 0.2 0.2 {}
T {@name} -30 -160 0 0 0.2 0.2 {}
