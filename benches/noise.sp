* Ellsi StrongARM input noise: .noise while it evaluates, and one decision for its integration time

.include $ROOT/spice/ellsi_route.spice

.param rsource = 300
.param tbit = 20n
.param tfirst = 20n
.param step = 2m

* supplies
vvdd vdd 0 {vdd}
vvl vl 0 {vl}
vbench vdd_bench 0 {vdd}

* StrongARM held in evaluation
* A clocked latch has no operating point while it decides, so clk is held high and outp and outn
* are held at ground, where the reset leaves them. The tail and the input pair then carry their
* evaluation current into the outputs through the latch PMOS, as they do until the latch NMOS
* turns on. The difference of the two output currents is the signal.
vin source 0 dc {vl/2} ac 1
rsource source line_tx {rsource}
xroute line_tx line ellsi_route
xref vl vref 0 ellsi_ref
xsa line vref vdd held_p held_n vdd 0 ellsi_sa
vheldp held_p 0 0
vheldn held_n 0 0
hsensep sense_p 0 vheldp 1k
hsensen sense_n 0 vheldn 1k

* one decision 2 mV above VL/2, with its own reference and the SR latch as load
vdecide source_decide 0 {vl/2 + step}
rdecide source_decide line_decide_tx {rsource}
xroutedecide line_decide_tx line_decide ellsi_route
xrefdecide vl vref_decide 0 ellsi_ref
vclk clock_source 0 pulse(0 {vdd} {tfirst - 0.05n} 0.1n 0.1n {tbit/2 - 0.1n} {tbit})
xclk1 clock_source 0 0 vdd_bench vdd_bench clock_b sky130_fd_sc_hd__inv_2
xclk2 clock_b 0 0 vdd_bench vdd_bench clk_rx sky130_fd_sc_hd__inv_4
xdecide line_decide vref_decide clk_rx outp outn vdd 0 ellsi_sa
xlatch outp outn dout vdd 0 ellsi_srlatch

* KLU breaks .noise, so the default solver is kept.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sense_p, sense_n) vin dec 100 1k 100g
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
save v(clk_rx) v(xdecide.clkb) v(outp) v(outn) v(vdd)
tran 5p 50n
wrdata decision.txt v(clk_rx) v(xdecide.clkb) v(outp) v(outn) v(vdd)
.endc

.end
