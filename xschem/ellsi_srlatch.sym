v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=outp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=outn dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=q dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=vss dir=inout}
L 7 -100 -40 -80 -40 {}
T {outp} -75 -46 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
T {outn} -75 -26 0 0 0.2 0.2 {}
L 7 80 -40 100 -40 {}
T {q} 75 -46 0 1 0.2 0.2 {}
L 7 -20 -80 -20 -60 {}
T {vdd} -25 -56 0 0 0.2 0.2 {}
L 7 -20 60 -20 80 {}
T {vss} -25 36 0 0 0.2 0.2 {}
T {ellsi_srlatch} -70 -90 0 0 0.25 0.25 {}
T {@name} 90 -60 0 0 0.2 0.2 {}
