v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=VDD dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=VSS dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=INP dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=INN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=OAP dir=out}
B 5 57.5 17.5 62.5 22.5 {name=OAN dir=out}
B 5 57.5 -62.5 62.5 -57.5 {name=OUTP dir=out}
B 5 57.5 -42.5 62.5 -37.5 {name=OUTN dir=out}
B 5 -62.5 17.5 -57.5 22.5 {name=VCM dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=IB dir=in}
T {VDD} -55 -67 0 0 0.15 0.15 {}
T {VSS} -55 -47 0 0 0.15 0.15 {}
T {INP} -55 -27 0 0 0.15 0.15 {}
T {INN} -55 -7 0 0 0.15 0.15 {}
T {OUTP} 55 -67 0 1 0.15 0.15 {}
T {OUTN} 55 -47 0 1 0.15 0.15 {}
T {VCM} -55 13 0 0 0.15 0.15 {}
T {IB} -55 33 0 0 0.15 0.15 {}
T {OAP} 55 -7 0 1 0.15 0.15 {}
T {OAN} 55 13 0 1 0.15 0.15 {}
T {@symname} -30 50 0 0 0.2 0.2 {}
T {@name} -30 -100 0 0 0.2 0.2 {}
