v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=VDD dir=inout}
B 5 -62.5 -32.5 -57.5 -27.5 {name=VSS dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=LREF dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=PH1 dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=PH2 dir=in}
B 5 57.5 27.5 62.5 32.5 {name=OAP dir=out}
B 5 57.5 47.5 62.5 52.5 {name=OAN dir=out}
B 5 57.5 -52.5 62.5 -47.5 {name=VORP dir=out}
B 5 57.5 -32.5 62.5 -27.5 {name=VORN dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=VCM dir=in}
B 5 57.5 7.5 62.5 12.5 {name=IB dir=in}
T {VDD} -55 -57 0 0 0.15 0.15 {}
T {VSS} -55 -37 0 0 0.15 0.15 {}
T {LREF} -55 -17 0 0 0.15 0.15 {}
T {PH1} -55 3 0 0 0.15 0.15 {}
T {PH2} -55 23 0 0 0.15 0.15 {}
T {VORP} 55 -57 0 1 0.15 0.15 {}
T {VORN} 55 -37 0 1 0.15 0.15 {}
T {VCM} 55 -17 0 1 0.15 0.15 {}
T {IB} 55 3 0 1 0.15 0.15 {}
T {OAP} 55 23 0 1 0.15 0.15 {}
T {OAN} 55 43 0 1 0.15 0.15 {}
T {@symname} -30 40 0 0 0.2 0.2 {}
T {@name} -30 -90 0 0 0.2 0.2 {}
