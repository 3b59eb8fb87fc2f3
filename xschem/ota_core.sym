v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=VDD dir=inout}
B 5 -62.5 -62.5 -57.5 -57.5 {name=VSS dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=INP dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=INN dir=in}
B 5 57.5 -82.5 62.5 -77.5 {name=OUTP dir=out}
B 5 57.5 -62.5 62.5 -57.5 {name=OUTN dir=out}
B 5 -62.5 -2.5 -57.5 2.5 {name=VCM dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=IB dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=PD dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=NR dir=in}
T {VDD} -55 -87 0 0 0.15 0.15 {}
T {VSS} -55 -67 0 0 0.15 0.15 {}
T {INP} -55 -47 0 0 0.15 0.15 {}
T {INN} -55 -27 0 0 0.15 0.15 {}
T {OUTP} 55 -87 0 1 0.15 0.15 {}
T {OUTN} 55 -67 0 1 0.15 0.15 {}
T {VCM} -55 -7 0 0 0.15 0.15 {}
T {IB} -55 13 0 0 0.15 0.15 {}
T {PD} -55 33 0 0 0.15 0.15 {}
T {NR} -55 53 0 0 0.15 0.15 {}
T {@symname} -30 70 0 0 0.2 0.2 {}
T {@name} -30 -120 0 0 0.2 0.2 {}
