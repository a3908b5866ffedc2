v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -900 0 0 {name=p1 lab=d}
C {devices/opin.sym} -200 -860 0 0 {name=p2 lab=line}
C {devices/iopin.sym} -200 -820 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 -780 0 0 {name=p4 lab=vl}
C {devices/iopin.sym} -200 -740 0 0 {name=p5 lab=vss}
T {Break-before-make driver: NOR A drives the pull-up gate pu, NOR B the pull-down gate pd.
Each NOR also takes the other's output, so a gate rises only after the other has fallen.} 0 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -40 -700 -20 -700 {lab=d}
C {devices/lab_pin.sym} -40 -700 0 0 {name=l_M1_d_g lab=d}
N 20 -670 40 -670 {lab=db}
C {devices/lab_pin.sym} 40 -670 0 1 {name=l_M1_db_-670 lab=db}
N 20 -730 40 -730 {lab=vdd}
C {devices/lab_pin.sym} 40 -730 0 1 {name=l_M1_vdd_-730 lab=vdd}
N 20 -700 40 -700 {lab=vdd}
C {devices/lab_pin.sym} 40 -700 0 1 {name=l_M1_vdd_-700 lab=vdd}
T {inverter for NOR A's data input,
small: the flop's Q drives it} 150 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -40 -560 -20 -560 {lab=d}
C {devices/lab_pin.sym} -40 -560 0 0 {name=l_M2_d_g lab=d}
N 20 -590 40 -590 {lab=db}
C {devices/lab_pin.sym} 40 -590 0 1 {name=l_M2_db_-590 lab=db}
N 20 -530 40 -530 {lab=vss}
C {devices/lab_pin.sym} 40 -530 0 1 {name=l_M2_vss_-530 lab=vss}
N 20 -560 40 -560 {lab=vss}
C {devices/lab_pin.sym} 40 -560 0 1 {name=l_M2_vss_-560 lab=vss}
T {inverter pull-down, minimum width} 150 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -760 0 0 {name=M3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 660 -760 680 -760 {lab=db}
C {devices/lab_pin.sym} 660 -760 0 0 {name=l_M3_db_g lab=db}
N 720 -730 740 -730 {lab=xa}
C {devices/lab_pin.sym} 740 -730 0 1 {name=l_M3_xa_-730 lab=xa}
N 720 -790 740 -790 {lab=vdd}
C {devices/lab_pin.sym} 740 -790 0 1 {name=l_M3_vdd_-790 lab=vdd}
N 720 -760 740 -760 {lab=vdd}
C {devices/lab_pin.sym} 740 -760 0 1 {name=l_M3_vdd_-760 lab=vdd}
T {NOR A series PMOS (db): two in series
charge pu, the pull-up's 4 um gate} 850 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -640 0 0 {name=M4
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 660 -640 680 -640 {lab=pd}
C {devices/lab_pin.sym} 660 -640 0 0 {name=l_M4_pd_g lab=pd}
N 720 -610 740 -610 {lab=pu}
C {devices/lab_pin.sym} 740 -610 0 1 {name=l_M4_pu_-610 lab=pu}
N 720 -670 740 -670 {lab=xa}
C {devices/lab_pin.sym} 740 -670 0 1 {name=l_M4_xa_-670 lab=xa}
N 720 -640 740 -640 {lab=vdd}
C {devices/lab_pin.sym} 740 -640 0 1 {name=l_M4_vdd_-640 lab=vdd}
T {NOR A series PMOS (pd): pu may rise
only once pd has fallen} 850 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=M5
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 660 -500 680 -500 {lab=db}
C {devices/lab_pin.sym} 660 -500 0 0 {name=l_M5_db_g lab=db}
N 720 -530 740 -530 {lab=pu}
C {devices/lab_pin.sym} 740 -530 0 1 {name=l_M5_pu_-530 lab=pu}
N 720 -470 740 -470 {lab=vss}
C {devices/lab_pin.sym} 740 -470 0 1 {name=l_M5_vss_-470 lab=vss}
N 720 -500 740 -500 {lab=vss}
C {devices/lab_pin.sym} 740 -500 0 1 {name=l_M5_vss_-500 lab=vss}
T {NOR A NMOS (db): pulls pu down
first when d falls} 850 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -380 0 0 {name=M6
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 660 -380 680 -380 {lab=pd}
C {devices/lab_pin.sym} 660 -380 0 0 {name=l_M6_pd_g lab=pd}
N 720 -410 740 -410 {lab=pu}
C {devices/lab_pin.sym} 740 -410 0 1 {name=l_M6_pu_-410 lab=pu}
N 720 -350 740 -350 {lab=vss}
C {devices/lab_pin.sym} 740 -350 0 1 {name=l_M6_vss_-350 lab=vss}
N 720 -380 740 -380 {lab=vss}
C {devices/lab_pin.sym} 740 -380 0 1 {name=l_M6_vss_-380 lab=vss}
T {NOR A NMOS (pd): holds pu low
while pd is above its threshold} 850 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -760 0 0 {name=M7
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1360 -760 1380 -760 {lab=d}
C {devices/lab_pin.sym} 1360 -760 0 0 {name=l_M7_d_g lab=d}
N 1420 -730 1440 -730 {lab=xb}
C {devices/lab_pin.sym} 1440 -730 0 1 {name=l_M7_xb_-730 lab=xb}
N 1420 -790 1440 -790 {lab=vdd}
C {devices/lab_pin.sym} 1440 -790 0 1 {name=l_M7_vdd_-790 lab=vdd}
N 1420 -760 1440 -760 {lab=vdd}
C {devices/lab_pin.sym} 1440 -760 0 1 {name=l_M7_vdd_-760 lab=vdd}
T {NOR B series PMOS (d): the pull-down
gate is half the pull-up's} 1550 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -640 0 0 {name=M8
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1360 -640 1380 -640 {lab=pu}
C {devices/lab_pin.sym} 1360 -640 0 0 {name=l_M8_pu_g lab=pu}
N 1420 -610 1440 -610 {lab=pd}
C {devices/lab_pin.sym} 1440 -610 0 1 {name=l_M8_pd_-610 lab=pd}
N 1420 -670 1440 -670 {lab=xb}
C {devices/lab_pin.sym} 1440 -670 0 1 {name=l_M8_xb_-670 lab=xb}
N 1420 -640 1440 -640 {lab=vdd}
C {devices/lab_pin.sym} 1440 -640 0 1 {name=l_M8_vdd_-640 lab=vdd}
T {NOR B series PMOS (pu): pd may rise
only once pu has fallen} 1550 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=M9
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1360 -500 1380 -500 {lab=d}
C {devices/lab_pin.sym} 1360 -500 0 0 {name=l_M9_d_g lab=d}
N 1420 -530 1440 -530 {lab=pd}
C {devices/lab_pin.sym} 1440 -530 0 1 {name=l_M9_pd_-530 lab=pd}
N 1420 -470 1440 -470 {lab=vss}
C {devices/lab_pin.sym} 1440 -470 0 1 {name=l_M9_vss_-470 lab=vss}
N 1420 -500 1440 -500 {lab=vss}
C {devices/lab_pin.sym} 1440 -500 0 1 {name=l_M9_vss_-500 lab=vss}
T {NOR B NMOS (d): pulls pd down
first when d rises} 1550 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -380 0 0 {name=M10
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1360 -380 1380 -380 {lab=pu}
C {devices/lab_pin.sym} 1360 -380 0 0 {name=l_M10_pu_g lab=pu}
N 1420 -410 1440 -410 {lab=pd}
C {devices/lab_pin.sym} 1440 -410 0 1 {name=l_M10_pd_-410 lab=pd}
N 1420 -350 1440 -350 {lab=vss}
C {devices/lab_pin.sym} 1440 -350 0 1 {name=l_M10_vss_-350 lab=vss}
N 1420 -380 1440 -380 {lab=vss}
C {devices/lab_pin.sym} 1440 -380 0 1 {name=l_M10_vss_-380 lab=vss}
T {NOR B NMOS (pu): holds pd low
while pu is above its threshold} 1550 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -700 0 0 {name=M11
W=4
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2060 -700 2080 -700 {lab=pu}
C {devices/lab_pin.sym} 2060 -700 0 0 {name=l_M11_pu_g lab=pu}
N 2120 -730 2140 -730 {lab=vl}
C {devices/lab_pin.sym} 2140 -730 0 1 {name=l_M11_vl_-730 lab=vl}
N 2120 -670 2140 -670 {lab=line}
C {devices/lab_pin.sym} 2140 -670 0 1 {name=l_M11_line_-670 lab=line}
N 2120 -700 2140 -700 {lab=vss}
C {devices/lab_pin.sym} 2140 -700 0 1 {name=l_M11_vss_-700 lab=vss}
T {pull-up from VL: NMOS, so the gate at VDD
stays far above a 0.35-0.60 V line. 4 um keeps
the far end within 10% 4.4 ns after d at
ss_hot, VL 0.60 V, VDD 1.62 V, despite body effect} 2250 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -520 0 0 {name=M12
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2060 -520 2080 -520 {lab=pd}
C {devices/lab_pin.sym} 2060 -520 0 0 {name=l_M12_pd_g lab=pd}
N 2120 -550 2140 -550 {lab=line}
C {devices/lab_pin.sym} 2140 -550 0 1 {name=l_M12_line_-550 lab=line}
N 2120 -490 2140 -490 {lab=vss}
C {devices/lab_pin.sym} 2140 -490 0 1 {name=l_M12_vss_-490 lab=vss}
N 2120 -520 2140 -520 {lab=vss}
C {devices/lab_pin.sym} 2140 -520 0 1 {name=l_M12_vss_-520 lab=vss}
T {pull-down to ground: full VDD drive,
so half the pull-up's width settles
the falling line about as fast} 2250 -540 0 0 0.2 0.2 {}
