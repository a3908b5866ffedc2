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
L 4 -50 -40 50 -40 {}
L 4 50 -40 50 40 {}
L 4 50 40 -50 40 {}
L 4 -50 40 -50 -40 {}
L 4 -70 -20 -50 -20 {}
L 4 50 0 70 0 {}
L 4 -70 20 -50 20 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=vl dir=inout}
B 5 67.5 -2.5 72.5 2.5 {name=vref dir=out}
B 5 -72.5 17.5 -67.5 22.5 {name=vss dir=inout}
T {vl} -45 -26 0 0 0.2 0.2 {}
T {vref} 45 -6 0 1 0.2 0.2 {}
T {vss} -45 14 0 0 0.2 0.2 {}
T {@symname} 0 -60 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
