v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vref = VL/2 divider} 40 -1000 0 0 0.4 0.4 {}
T {Eight equal 0p35 x 55 um segments, four each side, so both halves see the same head resistance and width bias} 40 -960 0 0 0.2 0.2 {}
T {About 223 kohm per half: 1.3 uA at VL 0.60 V, 1.6 uA at the low resistance corner} 40 -935 0 0 0.2 0.2 {}
T {Four equal MIMs, 3.1 pF in all, hold one decision's kickback (about 6 fC) to about 2 mV on vref and settle in 0.34 us} 40 -910 0 0 0.2 0.2 {}
C {devices/iopin.sym} 60 -860 0 0 {name=p1 lab=vl}
C {devices/opin.sym} 60 -830 0 0 {name=p2 lab=vref}
C {devices/iopin.sym} 60 -800 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -740 0 0 {name=R1
L=55
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -770 0 0 {name=p4 lab=vl}
C {devices/lab_pin.sym} 200 -710 0 0 {name=p5 lab=upper1}
C {devices/lab_pin.sym} 180 -740 0 0 {name=p6 lab=vss}
T {upper half, 0.35 um is the narrowest width and the least area for 223 kohm} 220 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -620 0 0 {name=R2
L=55
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -650 0 0 {name=p7 lab=upper1}
C {devices/lab_pin.sym} 200 -590 0 0 {name=p8 lab=upper2}
C {devices/lab_pin.sym} 180 -620 0 0 {name=p9 lab=vss}
T {equal segment} 220 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -500 0 0 {name=R3
L=55
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -530 0 0 {name=p10 lab=upper2}
C {devices/lab_pin.sym} 200 -470 0 0 {name=p11 lab=upper3}
C {devices/lab_pin.sym} 180 -500 0 0 {name=p12 lab=vss}
T {equal segment} 220 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -380 0 0 {name=R4
L=55
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -410 0 0 {name=p13 lab=upper3}
C {devices/lab_pin.sym} 200 -350 0 0 {name=p14 lab=vref}
C {devices/lab_pin.sym} 180 -380 0 0 {name=p15 lab=vss}
T {equal segment} 220 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -740 0 0 {name=R5
L=55
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -770 0 0 {name=p16 lab=vref}
C {devices/lab_pin.sym} 600 -710 0 0 {name=p17 lab=lower1}
C {devices/lab_pin.sym} 580 -740 0 0 {name=p18 lab=vss}
T {lower half, same segment as the upper half so the ratio tracks} 620 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -620 0 0 {name=R6
L=55
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -650 0 0 {name=p19 lab=lower1}
C {devices/lab_pin.sym} 600 -590 0 0 {name=p20 lab=lower2}
C {devices/lab_pin.sym} 580 -620 0 0 {name=p21 lab=vss}
T {equal segment} 620 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -500 0 0 {name=R7
L=55
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -530 0 0 {name=p22 lab=lower2}
C {devices/lab_pin.sym} 600 -470 0 0 {name=p23 lab=lower3}
C {devices/lab_pin.sym} 580 -500 0 0 {name=p24 lab=vss}
T {equal segment} 620 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -380 0 0 {name=R8
L=55
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -410 0 0 {name=p25 lab=lower3}
C {devices/lab_pin.sym} 600 -350 0 0 {name=p26 lab=vss}
C {devices/lab_pin.sym} 580 -380 0 0 {name=p27 lab=vss}
T {equal segment} 620 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -740 0 0 {name=C1 model=cap_mim_m3_1 W=19.4 L=19.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -770 0 0 {name=p28 lab=vref}
C {devices/lab_pin.sym} 1000 -710 0 0 {name=p29 lab=vss}
T {0.76 pF each, well inside the 30 um limit} 1020 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -620 0 0 {name=C2 model=cap_mim_m3_1 W=19.4 L=19.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -650 0 0 {name=p30 lab=vref}
C {devices/lab_pin.sym} 1000 -590 0 0 {name=p31 lab=vss}
T {repeated, not m=, for its own mismatch draw} 1020 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -500 0 0 {name=C3 model=cap_mim_m3_1 W=19.4 L=19.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -530 0 0 {name=p32 lab=vref}
C {devices/lab_pin.sym} 1000 -470 0 0 {name=p33 lab=vss}
T {equal square} 1020 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -380 0 0 {name=C4 model=cap_mim_m3_1 W=19.4 L=19.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -410 0 0 {name=p34 lab=vref}
C {devices/lab_pin.sym} 1000 -350 0 0 {name=p35 lab=vss}
T {equal square} 1020 -400 0 0 0.2 0.2 {}
