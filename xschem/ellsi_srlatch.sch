v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ellsi_srlatch: input inverters, NAND SR latch, output buffer} -400 -400 0 0 0.3 0.3 {}
T {outp high sets q = 1, outn high clears it; both low (StrongARM reset) holds.} -400 -370 0 0 0.3 0.3 {}
T {setb = not outp, rstb = not outn; qi = nand(setb, qbi), qbi = nand(rstb, qi); q = not qbi.} -400 -340 0 0 0.3 0.3 {}
C {ipin.sym} -360 -240 0 0 {name=p_outp lab=outp}
C {ipin.sym} -360 -200 0 0 {name=p_outn lab=outn}
C {opin.sym} -360 -160 0 0 {name=p_q lab=q}
C {iopin.sym} -360 -120 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -360 -80 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MISP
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
model=pfet_01v8
spiceprefix=X
}
N 220 -230 220 -250 {lab=vdd}
C {lab_pin.sym} 220 -250 3 0 {name=l_vdd_220_-250 sig_type=std_logic lab=vdd}
N 220 -170 220 -150 {lab=setb}
C {lab_pin.sym} 220 -150 1 0 {name=l_setb_220_-150 sig_type=std_logic lab=setb}
N 180 -200 160 -200 {lab=outp}
C {lab_pin.sym} 160 -200 0 0 {name=l_outp_160_-200 sig_type=std_logic lab=outp}
N 220 -200 240 -200 {lab=vdd}
C {lab_pin.sym} 240 -200 2 0 {name=l_vdd_240_-200 sig_type=std_logic lab=vdd}
T {input inverter on outp, gives active-low set; minimum width, the least load on outp} 260 -210 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MISN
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
N 220 -30 220 -50 {lab=setb}
C {lab_pin.sym} 220 -50 3 0 {name=l_setb_220_-50 sig_type=std_logic lab=setb}
N 220 30 220 50 {lab=vss}
C {lab_pin.sym} 220 50 1 0 {name=l_vss_220_50 sig_type=std_logic lab=vss}
N 180 0 160 0 {lab=outp}
C {lab_pin.sym} 160 0 0 0 {name=l_outp_160_0 sig_type=std_logic lab=outp}
N 220 0 240 0 {lab=vss}
C {lab_pin.sym} 240 0 2 0 {name=l_vss_240_0 sig_type=std_logic lab=vss}
T {input inverter on outp} 260 -10 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MIRP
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
model=pfet_01v8
spiceprefix=X
}
N 220 170 220 150 {lab=vdd}
C {lab_pin.sym} 220 150 3 0 {name=l_vdd_220_150 sig_type=std_logic lab=vdd}
N 220 230 220 250 {lab=rstb}
C {lab_pin.sym} 220 250 1 0 {name=l_rstb_220_250 sig_type=std_logic lab=rstb}
N 180 200 160 200 {lab=outn}
C {lab_pin.sym} 160 200 0 0 {name=l_outn_160_200 sig_type=std_logic lab=outn}
N 220 200 240 200 {lab=vdd}
C {lab_pin.sym} 240 200 2 0 {name=l_vdd_240_200 sig_type=std_logic lab=vdd}
T {input inverter on outn, same size: equal StrongARM loads} 260 190 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MIRN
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
N 220 370 220 350 {lab=rstb}
C {lab_pin.sym} 220 350 3 0 {name=l_rstb_220_350 sig_type=std_logic lab=rstb}
N 220 430 220 450 {lab=vss}
C {lab_pin.sym} 220 450 1 0 {name=l_vss_220_450 sig_type=std_logic lab=vss}
N 180 400 160 400 {lab=outn}
C {lab_pin.sym} 160 400 0 0 {name=l_outn_160_400 sig_type=std_logic lab=outn}
N 220 400 240 400 {lab=vss}
C {lab_pin.sym} 240 400 2 0 {name=l_vss_240_400 sig_type=std_logic lab=vss}
T {input inverter on outn} 260 390 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MN1PA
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
model=pfet_01v8
spiceprefix=X
}
N 220 570 220 550 {lab=vdd}
C {lab_pin.sym} 220 550 3 0 {name=l_vdd_220_550 sig_type=std_logic lab=vdd}
N 220 630 220 650 {lab=qi}
C {lab_pin.sym} 220 650 1 0 {name=l_qi_220_650 sig_type=std_logic lab=qi}
N 180 600 160 600 {lab=setb}
C {lab_pin.sym} 160 600 0 0 {name=l_setb_160_600 sig_type=std_logic lab=setb}
N 220 600 240 600 {lab=vdd}
C {lab_pin.sym} 240 600 2 0 {name=l_vdd_240_600 sig_type=std_logic lab=vdd}
T {NAND, q side: setb low sets qi high} 260 590 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MN1PB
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
model=pfet_01v8
spiceprefix=X
}
N 220 770 220 750 {lab=vdd}
C {lab_pin.sym} 220 750 3 0 {name=l_vdd_220_750 sig_type=std_logic lab=vdd}
N 220 830 220 850 {lab=qi}
C {lab_pin.sym} 220 850 1 0 {name=l_qi_220_850 sig_type=std_logic lab=qi}
N 180 800 160 800 {lab=qbi}
C {lab_pin.sym} 160 800 0 0 {name=l_qbi_160_800 sig_type=std_logic lab=qbi}
N 220 800 240 800 {lab=vdd}
C {lab_pin.sym} 240 800 2 0 {name=l_vdd_240_800 sig_type=std_logic lab=vdd}
T {NAND, q side: feedback from qbi} 260 790 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MN1NA
W=0.64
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
N 920 -230 920 -250 {lab=qi}
C {lab_pin.sym} 920 -250 3 0 {name=l_qi_920_-250 sig_type=std_logic lab=qi}
N 920 -170 920 -150 {lab=n1}
C {lab_pin.sym} 920 -150 1 0 {name=l_n1_920_-150 sig_type=std_logic lab=n1}
N 880 -200 860 -200 {lab=setb}
C {lab_pin.sym} 860 -200 0 0 {name=l_setb_860_-200 sig_type=std_logic lab=setb}
N 920 -200 940 -200 {lab=vss}
C {lab_pin.sym} 940 -200 2 0 {name=l_vss_940_-200 sig_type=std_logic lab=vss}
T {NAND, q side: series pull-down, top} 960 -210 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN1NB
W=0.64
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
N 920 -30 920 -50 {lab=n1}
C {lab_pin.sym} 920 -50 3 0 {name=l_n1_920_-50 sig_type=std_logic lab=n1}
N 920 30 920 50 {lab=vss}
C {lab_pin.sym} 920 50 1 0 {name=l_vss_920_50 sig_type=std_logic lab=vss}
N 880 0 860 0 {lab=qbi}
C {lab_pin.sym} 860 0 0 0 {name=l_qbi_860_0 sig_type=std_logic lab=qbi}
N 920 0 940 0 {lab=vss}
C {lab_pin.sym} 940 0 2 0 {name=l_vss_940_0 sig_type=std_logic lab=vss}
T {NAND, q side: series pull-down, bottom} 960 -10 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MN2PA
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
model=pfet_01v8
spiceprefix=X
}
N 920 170 920 150 {lab=vdd}
C {lab_pin.sym} 920 150 3 0 {name=l_vdd_920_150 sig_type=std_logic lab=vdd}
N 920 230 920 250 {lab=qbi}
C {lab_pin.sym} 920 250 1 0 {name=l_qbi_920_250 sig_type=std_logic lab=qbi}
N 880 200 860 200 {lab=rstb}
C {lab_pin.sym} 860 200 0 0 {name=l_rstb_860_200 sig_type=std_logic lab=rstb}
N 920 200 940 200 {lab=vdd}
C {lab_pin.sym} 940 200 2 0 {name=l_vdd_940_200 sig_type=std_logic lab=vdd}
T {NAND, qb side: rstb low sets qbi high} 960 190 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MN2PB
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
model=pfet_01v8
spiceprefix=X
}
N 920 370 920 350 {lab=vdd}
C {lab_pin.sym} 920 350 3 0 {name=l_vdd_920_350 sig_type=std_logic lab=vdd}
N 920 430 920 450 {lab=qbi}
C {lab_pin.sym} 920 450 1 0 {name=l_qbi_920_450 sig_type=std_logic lab=qbi}
N 880 400 860 400 {lab=qi}
C {lab_pin.sym} 860 400 0 0 {name=l_qi_860_400 sig_type=std_logic lab=qi}
N 920 400 940 400 {lab=vdd}
C {lab_pin.sym} 940 400 2 0 {name=l_vdd_940_400 sig_type=std_logic lab=vdd}
T {NAND, qb side: feedback from qi} 960 390 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MN2NA
W=0.64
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
N 920 570 920 550 {lab=qbi}
C {lab_pin.sym} 920 550 3 0 {name=l_qbi_920_550 sig_type=std_logic lab=qbi}
N 920 630 920 650 {lab=n2}
C {lab_pin.sym} 920 650 1 0 {name=l_n2_920_650 sig_type=std_logic lab=n2}
N 880 600 860 600 {lab=rstb}
C {lab_pin.sym} 860 600 0 0 {name=l_rstb_860_600 sig_type=std_logic lab=rstb}
N 920 600 940 600 {lab=vss}
C {lab_pin.sym} 940 600 2 0 {name=l_vss_940_600 sig_type=std_logic lab=vss}
T {NAND, qb side: series pull-down, top} 960 590 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MN2NB
W=0.64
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
N 920 770 920 750 {lab=n2}
C {lab_pin.sym} 920 750 3 0 {name=l_n2_920_750 sig_type=std_logic lab=n2}
N 920 830 920 850 {lab=vss}
C {lab_pin.sym} 920 850 1 0 {name=l_vss_920_850 sig_type=std_logic lab=vss}
N 880 800 860 800 {lab=qi}
C {lab_pin.sym} 860 800 0 0 {name=l_qi_860_800 sig_type=std_logic lab=qi}
N 920 800 940 800 {lab=vss}
C {lab_pin.sym} 940 800 2 0 {name=l_vss_940_800 sig_type=std_logic lab=vss}
T {NAND, qb side: series pull-down, bottom} 960 790 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MBP
W=0.64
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
N 1620 -230 1620 -250 {lab=vdd}
C {lab_pin.sym} 1620 -250 3 0 {name=l_vdd_1620_-250 sig_type=std_logic lab=vdd}
N 1620 -170 1620 -150 {lab=q}
C {lab_pin.sym} 1620 -150 1 0 {name=l_q_1620_-150 sig_type=std_logic lab=q}
N 1580 -200 1560 -200 {lab=qbi}
C {lab_pin.sym} 1560 -200 0 0 {name=l_qbi_1560_-200 sig_type=std_logic lab=qbi}
N 1620 -200 1640 -200 {lab=vdd}
C {lab_pin.sym} 1640 -200 2 0 {name=l_vdd_1640_-200 sig_type=std_logic lab=vdd}
T {output inverter from qbi: q = not qbi = qi, drives the flop D and wire; 0.64/0.42 is enough for 4 ns at ss_cold} 1660 -210 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MBN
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
N 1620 -30 1620 -50 {lab=q}
C {lab_pin.sym} 1620 -50 3 0 {name=l_q_1620_-50 sig_type=std_logic lab=q}
N 1620 30 1620 50 {lab=vss}
C {lab_pin.sym} 1620 50 1 0 {name=l_vss_1620_50 sig_type=std_logic lab=vss}
N 1580 0 1560 0 {lab=qbi}
C {lab_pin.sym} 1560 0 0 0 {name=l_qbi_1560_0 sig_type=std_logic lab=qbi}
N 1620 0 1640 0 {lab=vss}
C {lab_pin.sym} 1640 0 2 0 {name=l_vss_1640_0 sig_type=std_logic lab=vss}
T {output inverter from qbi} 1660 -10 0 0 0.2 0.2 {layer=4}
