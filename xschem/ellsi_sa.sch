v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ellsi_sa: clock buffer and PMOS-input StrongARM} -400 -400 0 0 0.3 0.3 {}
T {clk high: tail on, decide; clk low: NMOS resets pull xp, xn, outp, outn to ground.} -400 -370 0 0 0.3 0.3 {}
T {outp rises when inp > inn. Inputs near VL/2 (0.125 to 0.30 V).} -400 -340 0 0 0.3 0.3 {}
C {ipin.sym} -360 -240 0 0 {name=p_inp lab=inp}
C {ipin.sym} -360 -200 0 0 {name=p_inn lab=inn}
C {ipin.sym} -360 -160 0 0 {name=p_clk lab=clk}
C {opin.sym} -360 -120 0 0 {name=p_outp lab=outp}
C {opin.sym} -360 -80 0 0 {name=p_outn lab=outn}
C {iopin.sym} -360 -40 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -360 0 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MCKP1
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
N 220 -170 220 -150 {lab=ck1}
C {lab_pin.sym} 220 -150 1 0 {name=l_ck1_220_-150 sig_type=std_logic lab=ck1}
N 180 -200 160 -200 {lab=clk}
C {lab_pin.sym} 160 -200 0 0 {name=l_clk_160_-200 sig_type=std_logic lab=clk}
N 220 -200 240 -200 {lab=vdd}
C {lab_pin.sym} 240 -200 2 0 {name=l_vdd_240_-200 sig_type=std_logic lab=vdd}
T {clock buffer stage 1 pull-up: minimum width, the least load on clk} 260 -210 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MCKN1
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
N 220 -30 220 -50 {lab=ck1}
C {lab_pin.sym} 220 -50 3 0 {name=l_ck1_220_-50 sig_type=std_logic lab=ck1}
N 220 30 220 50 {lab=vss}
C {lab_pin.sym} 220 50 1 0 {name=l_vss_220_50 sig_type=std_logic lab=vss}
N 180 0 160 0 {lab=clk}
C {lab_pin.sym} 160 0 0 0 {name=l_clk_160_0 sig_type=std_logic lab=clk}
N 220 0 240 0 {lab=vss}
C {lab_pin.sym} 240 0 2 0 {name=l_vss_240_0 sig_type=std_logic lab=vss}
T {clock buffer stage 1 pull-down: minimum width, the least load on clk} 260 -10 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MCKP2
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
N 220 170 220 150 {lab=vdd}
C {lab_pin.sym} 220 150 3 0 {name=l_vdd_220_150 sig_type=std_logic lab=vdd}
N 220 230 220 250 {lab=ck2}
C {lab_pin.sym} 220 250 1 0 {name=l_ck2_220_250 sig_type=std_logic lab=ck2}
N 180 200 160 200 {lab=ck1}
C {lab_pin.sym} 160 200 0 0 {name=l_ck1_160_200 sig_type=std_logic lab=ck1}
N 220 200 240 200 {lab=vdd}
C {lab_pin.sym} 240 200 2 0 {name=l_vdd_240_200 sig_type=std_logic lab=vdd}
T {clock buffer stage 2 pull-up: twice stage 1, drives the 1.42 um of stage 3 gates} 260 190 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MCKN2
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
N 220 370 220 350 {lab=ck2}
C {lab_pin.sym} 220 350 3 0 {name=l_ck2_220_350 sig_type=std_logic lab=ck2}
N 220 430 220 450 {lab=vss}
C {lab_pin.sym} 220 450 1 0 {name=l_vss_220_450 sig_type=std_logic lab=vss}
N 180 400 160 400 {lab=ck1}
C {lab_pin.sym} 160 400 0 0 {name=l_ck1_160_400 sig_type=std_logic lab=ck1}
N 220 400 240 400 {lab=vss}
C {lab_pin.sym} 240 400 2 0 {name=l_vss_240_400 sig_type=std_logic lab=vss}
T {clock buffer stage 2 pull-down: minimum width, it only starts the reset, which has half a cycle} 260 390 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MCKP3
W=1.0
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
N 220 630 220 650 {lab=clkb}
C {lab_pin.sym} 220 650 1 0 {name=l_clkb_220_650 sig_type=std_logic lab=clkb}
N 180 600 160 600 {lab=ck2}
C {lab_pin.sym} 160 600 0 0 {name=l_ck2_160_600 sig_type=std_logic lab=ck2}
N 220 600 240 600 {lab=vdd}
C {lab_pin.sym} 240 600 2 0 {name=l_vdd_240_600 sig_type=std_logic lab=vdd}
T {clock buffer stage 3 pull-up: 1 um turns the resets on and the tail off well inside the half cycle; wider only costs clock charge} 260 590 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MCKN3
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
N 220 770 220 750 {lab=clkb}
C {lab_pin.sym} 220 750 3 0 {name=l_clkb_220_750 sig_type=std_logic lab=clkb}
N 220 830 220 850 {lab=vss}
C {lab_pin.sym} 220 850 1 0 {name=l_vss_220_850 sig_type=std_logic lab=vss}
N 180 800 160 800 {lab=ck2}
C {lab_pin.sym} 160 800 0 0 {name=l_ck2_160_800 sig_type=std_logic lab=ck2}
N 220 800 240 800 {lab=vss}
C {lab_pin.sym} 240 800 2 0 {name=l_vss_240_800 sig_type=std_logic lab=vss}
T {clock buffer stage 3 pull-down: minimum width on purpose: slows the clkb fall and the tail turn-on, which cuts the line kick (ff_hot 18 to 14.5 mV) for 0.1 ns} 260 790 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MTAIL
W=2
L=0.15
nf=2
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
N 920 -230 920 -250 {lab=vdd}
C {lab_pin.sym} 920 -250 3 0 {name=l_vdd_920_-250 sig_type=std_logic lab=vdd}
N 920 -170 920 -150 {lab=tail}
C {lab_pin.sym} 920 -150 1 0 {name=l_tail_920_-150 sig_type=std_logic lab=tail}
N 880 -200 860 -200 {lab=clkb}
C {lab_pin.sym} 860 -200 0 0 {name=l_clkb_860_-200 sig_type=std_logic lab=clkb}
N 920 -200 940 -200 {lab=vdd}
C {lab_pin.sym} 940 -200 2 0 {name=l_vdd_940_-200 sig_type=std_logic lab=vdd}
T {tail: on while clk is high; 2 um (two fingers) keeps clock to output near 3.2 ns at ss_cold, and a wider one costs clkb charge and a harder kick} 960 -210 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MINP
W=8
L=0.3
nf=4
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
N 920 -30 920 -50 {lab=tail}
C {lab_pin.sym} 920 -50 3 0 {name=l_tail_920_-50 sig_type=std_logic lab=tail}
N 920 30 920 50 {lab=xn}
C {lab_pin.sym} 920 50 1 0 {name=l_xn_920_50 sig_type=std_logic lab=xn}
N 880 0 860 0 {lab=inp}
C {lab_pin.sym} 860 0 0 0 {name=l_inp_860_0 sig_type=std_logic lab=inp}
N 920 0 940 0 {lab=vdd}
C {lab_pin.sym} 940 0 2 0 {name=l_vdd_940_0 sig_type=std_logic lab=vdd}
T {input pair, inp side: 2.4 um2 (four 2 um fingers), about 5.7 mV of pair sigma; more current into xn pulls outn up} 960 -10 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MINN
W=8
L=0.3
nf=4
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
N 920 170 920 150 {lab=tail}
C {lab_pin.sym} 920 150 3 0 {name=l_tail_920_150 sig_type=std_logic lab=tail}
N 920 230 920 250 {lab=xp}
C {lab_pin.sym} 920 250 1 0 {name=l_xp_920_250 sig_type=std_logic lab=xp}
N 880 200 860 200 {lab=inn}
C {lab_pin.sym} 860 200 0 0 {name=l_inn_860_200 sig_type=std_logic lab=inn}
N 920 200 940 200 {lab=vdd}
C {lab_pin.sym} 940 200 2 0 {name=l_vdd_940_200 sig_type=std_logic lab=vdd}
T {input pair, inn side: matches MINP; inp > inn gives xp more current, so outp rises} 960 190 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MLPP
W=4
L=0.25
nf=2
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
N 920 370 920 350 {lab=xp}
C {lab_pin.sym} 920 350 3 0 {name=l_xp_920_350 sig_type=std_logic lab=xp}
N 920 430 920 450 {lab=outp}
C {lab_pin.sym} 920 450 1 0 {name=l_outp_920_450 sig_type=std_logic lab=outp}
N 880 400 860 400 {lab=outn}
C {lab_pin.sym} 860 400 0 0 {name=l_outn_860_400 sig_type=std_logic lab=outn}
N 920 400 940 400 {lab=vdd}
C {lab_pin.sym} 940 400 2 0 {name=l_vdd_940_400 sig_type=std_logic lab=vdd}
T {latch PMOS, outp side: 1 um2 (two 2 um fingers), wide and short; its gate is most of the load on outn, so it was halved for energy, and the offset row bounds it (doc/design_notes.md)} 960 390 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MLPN
W=4
L=0.25
nf=2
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
N 920 570 920 550 {lab=xn}
C {lab_pin.sym} 920 550 3 0 {name=l_xn_920_550 sig_type=std_logic lab=xn}
N 920 630 920 650 {lab=outn}
C {lab_pin.sym} 920 650 1 0 {name=l_outn_920_650 sig_type=std_logic lab=outn}
N 880 600 860 600 {lab=outp}
C {lab_pin.sym} 860 600 0 0 {name=l_outp_860_600 sig_type=std_logic lab=outp}
N 920 600 940 600 {lab=vdd}
C {lab_pin.sym} 940 600 2 0 {name=l_vdd_940_600 sig_type=std_logic lab=vdd}
T {latch PMOS, outn side: matches MLPP} 960 590 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MLNP
W=1
L=0.3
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
N 920 770 920 750 {lab=outp}
C {lab_pin.sym} 920 750 3 0 {name=l_outp_920_750 sig_type=std_logic lab=outp}
N 920 830 920 850 {lab=vss}
C {lab_pin.sym} 920 850 1 0 {name=l_vss_920_850 sig_type=std_logic lab=vss}
N 880 800 860 800 {lab=outn}
C {lab_pin.sym} 860 800 0 0 {name=l_outn_860_800 sig_type=std_logic lab=outn}
N 920 800 940 800 {lab=vss}
C {lab_pin.sym} 940 800 2 0 {name=l_vss_940_800 sig_type=std_logic lab=vss}
T {latch NMOS, outp side: 0.3 um2 its Vt mismatch reaches the input x0.1; pulls the loser down} 960 790 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MLNN
W=1
L=0.3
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
N 1620 -230 1620 -250 {lab=outn}
C {lab_pin.sym} 1620 -250 3 0 {name=l_outn_1620_-250 sig_type=std_logic lab=outn}
N 1620 -170 1620 -150 {lab=vss}
C {lab_pin.sym} 1620 -150 1 0 {name=l_vss_1620_-150 sig_type=std_logic lab=vss}
N 1580 -200 1560 -200 {lab=outp}
C {lab_pin.sym} 1560 -200 0 0 {name=l_outp_1560_-200 sig_type=std_logic lab=outp}
N 1620 -200 1640 -200 {lab=vss}
C {lab_pin.sym} 1640 -200 2 0 {name=l_vss_1640_-200 sig_type=std_logic lab=vss}
T {latch NMOS, outn side: matches MLNP} 1660 -210 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MRP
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
N 1620 -30 1620 -50 {lab=outp}
C {lab_pin.sym} 1620 -50 3 0 {name=l_outp_1620_-50 sig_type=std_logic lab=outp}
N 1620 30 1620 50 {lab=vss}
C {lab_pin.sym} 1620 50 1 0 {name=l_vss_1620_50 sig_type=std_logic lab=vss}
N 1580 0 1560 0 {lab=clkb}
C {lab_pin.sym} 1560 0 0 0 {name=l_clkb_1560_0 sig_type=std_logic lab=clkb}
N 1620 0 1640 0 {lab=vss}
C {lab_pin.sym} 1640 0 2 0 {name=l_vss_1640_0 sig_type=std_logic lab=vss}
T {reset: outp to ground while clk is low (SR latch holds)} 1660 -10 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MRN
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
N 1620 170 1620 150 {lab=outn}
C {lab_pin.sym} 1620 150 3 0 {name=l_outn_1620_150 sig_type=std_logic lab=outn}
N 1620 230 1620 250 {lab=vss}
C {lab_pin.sym} 1620 250 1 0 {name=l_vss_1620_250 sig_type=std_logic lab=vss}
N 1580 200 1560 200 {lab=clkb}
C {lab_pin.sym} 1560 200 0 0 {name=l_clkb_1560_200 sig_type=std_logic lab=clkb}
N 1620 200 1640 200 {lab=vss}
C {lab_pin.sym} 1640 200 2 0 {name=l_vss_1640_200 sig_type=std_logic lab=vss}
T {reset: outn to ground while clk is low, same as MRP for balance} 1660 190 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MRXP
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
N 1620 370 1620 350 {lab=xp}
C {lab_pin.sym} 1620 350 3 0 {name=l_xp_1620_350 sig_type=std_logic lab=xp}
N 1620 430 1620 450 {lab=vss}
C {lab_pin.sym} 1620 450 1 0 {name=l_vss_1620_450 sig_type=std_logic lab=vss}
N 1580 400 1560 400 {lab=clkb}
C {lab_pin.sym} 1560 400 0 0 {name=l_clkb_1560_400 sig_type=std_logic lab=clkb}
N 1620 400 1640 400 {lab=vss}
C {lab_pin.sym} 1640 400 2 0 {name=l_vss_1640_400 sig_type=std_logic lab=vss}
T {reset: xp to ground, clears the memory of the last decision} 1660 390 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MRXN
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
N 1620 570 1620 550 {lab=xn}
C {lab_pin.sym} 1620 550 3 0 {name=l_xn_1620_550 sig_type=std_logic lab=xn}
N 1620 630 1620 650 {lab=vss}
C {lab_pin.sym} 1620 650 1 0 {name=l_vss_1620_650 sig_type=std_logic lab=vss}
N 1580 600 1560 600 {lab=clkb}
C {lab_pin.sym} 1560 600 0 0 {name=l_clkb_1560_600 sig_type=std_logic lab=clkb}
N 1620 600 1640 600 {lab=vss}
C {lab_pin.sym} 1640 600 2 0 {name=l_vss_1640_600 sig_type=std_logic lab=vss}
T {reset: xn to ground, same as MRXP} 1660 590 0 0 0.2 0.2 {layer=4}
