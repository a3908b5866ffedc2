v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=clk dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=out}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vdd dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=vss dir=inout}
L 7 -100 -60 -80 -60 {}
T {inp} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -40 -80 -40 {}
T {inn} -75 -46 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
T {clk} -75 -26 0 0 0.2 0.2 {}
L 7 80 -60 100 -60 {}
T {outp} 75 -66 0 1 0.2 0.2 {}
L 7 80 -40 100 -40 {}
T {outn} 75 -46 0 1 0.2 0.2 {}
L 7 -20 -100 -20 -80 {}
T {vdd} -25 -76 0 0 0.2 0.2 {}
L 7 -20 80 -20 100 {}
T {vss} -25 56 0 0 0.2 0.2 {}
T {ellsi_sa} -70 -110 0 0 0.25 0.25 {}
T {@name} 90 -60 0 0 0.2 0.2 {}
