v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=VDD dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VSS dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=PB dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=PQ dir=in}
B 5 57.5 -42.5 62.5 -37.5 {name=X1 dir=out}
B 5 57.5 -22.5 62.5 -17.5 {name=XF dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=G2 dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=X2 dir=out}
T {VDD} -55 -47 0 0 0.15 0.15 {}
T {VSS} -55 -27 0 0 0.15 0.15 {}
T {IN} -55 -7 0 0 0.15 0.15 {}
T {PB} -55 13 0 0 0.15 0.15 {}
T {PQ} -55 33 0 0 0.15 0.15 {}
T {X1} 55 -47 0 1 0.15 0.15 {}
T {XF} 55 -27 0 1 0.15 0.15 {}
T {G2} 55 -7 0 1 0.15 0.15 {}
T {X2} 55 13 0 1 0.15 0.15 {}
T {@symname} -30 30 0 0 0.2 0.2 {}
T {@name} -30 -80 0 0 0.2 0.2 {}
