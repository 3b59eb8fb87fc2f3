v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=VDD dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=VSS dir=inout}
B 5 57.5 -32.5 62.5 -27.5 {name=LSEN dir=inout}
B 5 57.5 -12.5 62.5 -7.5 {name=LREF dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=EN dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=IB dir=in}
T {VDD} -55 -37 0 0 0.15 0.15 {}
T {VSS} -55 -17 0 0 0.15 0.15 {}
T {LSEN} 55 -37 0 1 0.15 0.15 {}
T {LREF} 55 -17 0 1 0.15 0.15 {}
T {EN} -55 3 0 0 0.15 0.15 {}
T {IB} -55 23 0 0 0.15 0.15 {}
T {@symname} -30 30 0 0 0.2 0.2 {}
T {@name} -30 -70 0 0 0.2 0.2 {}
