v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=d dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=line dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vdd dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=vl dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {d} -55 -5 0 0 0.2 0.2 {}
T {line} 55 -5 0 1 0.2 0.2 {}
T {vdd} -25 -35 0 0 0.2 0.2 {}
T {vl} 15 -35 0 0 0.2 0.2 {}
T {vss} -5 25 0 0 0.2 0.2 {}
T {@name} -60 -55 0 0 0.2 0.2 {}
T {@symname} -40 45 0 0 0.2 0.2 {}
