v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 -60 110 60 110 {}
L 4 -60 -110 -60 110 {}
L 4 60 -110 60 110 {}
B 5 -62.5 -92.5 -57.5 -87.5 {name=TOP dir=inout}
B 5 57.5 -92.5 62.5 -87.5 {name=S dir=inout}
B 5 -62.5 -72.5 -57.5 -67.5 {name=VSS dir=inout}
B 5 -62.5 -52.5 -57.5 -47.5 {name=VDD dir=inout}
B 5 -62.5 -32.5 -57.5 -27.5 {name=TRIM5 dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=TRIM4 dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=TRIM3 dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=TRIM2 dir=in}
B 5 -62.5 47.5 -57.5 52.5 {name=TRIM1 dir=in}
B 5 -62.5 67.5 -57.5 72.5 {name=TRIM0 dir=in}
T {TOP} -55 -97 0 0 0.15 0.15 {}
T {S} 55 -97 0 1 0.15 0.15 {}
T {VSS} -55 -77 0 0 0.15 0.15 {}
T {VDD} -55 -57 0 0 0.15 0.15 {}
T {TRIM5} -55 -37 0 0 0.15 0.15 {}
T {TRIM4} -55 -17 0 0 0.15 0.15 {}
T {TRIM3} -55 3 0 0 0.15 0.15 {}
T {TRIM2} -55 23 0 0 0.15 0.15 {}
T {TRIM1} -55 43 0 0 0.15 0.15 {}
T {TRIM0} -55 63 0 0 0.15 0.15 {}
T {@symname} -30 80 0 0 0.2 0.2 {}
T {@name} -30 -130 0 0 0.2 0.2 {}
