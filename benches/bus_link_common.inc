* Ellsi bus circuit, stimulus and run, shared by benches/bus_link.sp and benches/bus_energy.sp

.include $ROOT/spice/ellsi_bus_tx.spice
.include $ROOT/spice/ellsi_lane.spice
.include $ROOT/spice/ellsi_bus_rx_core.spice
.include $ROOT/spice/ellsi_bus_rx.spice
.include $ROOT/spice/ellsi_bus_route.spice

* macro supplies, both ends, ramped with the clocks stopped
vvdd vdd 0 pwl(0 0 100n {vdd})
vvl vl 0 pwl(0 0 100n {vl})

.include $ROOT/benches/bus_stimulus.inc

* bus in mission mode, test logic held in reset with its clock gates shut
xtx din_0 din_1 din_2 din_3 clk_tx 0 0 line_tx_0 line_tx_1 line_tx_2 line_tx_3 vdd vl 0 ellsi_bus_tx
xroute line_tx_0 line_tx_1 line_tx_2 line_tx_3 line_rx_0 line_rx_1 line_rx_2 line_rx_3 ellsi_bus_route
xrx line_rx_0 line_rx_1 line_rx_2 line_rx_3 clk_rx 0 0 dout_0 dout_1 dout_2 dout_3
+ err_0 err_1 err_2 err_3 err_4 err_5 err_6 err_7 lane_err_0 lane_err_1 lane_err_2 lane_err_3 done pass
+ vdd vl 0 ellsi_bus_rx

* system registers on dout
xload0 clk_tx dout_0 0 0 vdd_bench vdd_bench q_load_0 sky130_fd_sc_hd__dfxtp_1
xload1 clk_tx dout_1 0 0 vdd_bench vdd_bench q_load_1 sky130_fd_sc_hd__dfxtp_1
xload2 clk_tx dout_2 0 0 vdd_bench vdd_bench q_load_2 sky130_fd_sc_hd__dfxtp_1
xload3 clk_tx dout_3 0 0 vdd_bench vdd_bench q_load_3 sky130_fd_sc_hd__dfxtp_1

* The 8 us wait before the first clock edge is six time constants of vref (110 kOhm and 12 pF).
* Each deck sets max_step, bypass, coarse_wait, fine and lead, as benches/link_common.inc
* describes.
.options bypass={bypass}
.options klu
.tran 200p {tfinal} 8u {max_step}

.csparam coarse_wait = {coarse_wait}
.csparam max_step = {max_step}
.csparam tfinal = {tfinal}
.csparam fine = {fine}
.csparam lead = {lead}
.csparam tedge0 = {tedge0}
.csparam tbit = {tbit}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_tx) v(clk_rx) v(vdd) v(vl) i(vvdd) i(vvl) v(xrx.xcore.vref)
+ v(din_0) v(din_1) v(din_2) v(din_3) v(q_load_0) v(q_load_1) v(q_load_2) v(q_load_3)
+ v(line_rx_0) v(line_rx_1) v(line_rx_2) v(line_rx_3) v(dout_0) v(dout_1) v(dout_2) v(dout_3)
+ v(xrx.xcore.xlane0.xsa_clkb) v(xrx.xcore.xlane1.xsa_clkb) v(xrx.xcore.xlane2.xsa_clkb)
+ v(xrx.xcore.xlane3.xsa_clkb)
if coarse_wait
  set nostepsizelimit
  if fine > 0
    let edge = tedge0 - 50p - lead
    stop when time = $&edge
    tran $&max_step $&tfinal 8u
    while edge < tfinal
      unset nostepsizelimit
      let edge = edge + lead + fine
      if edge < tfinal
        stop when time = $&edge
      end
      resume
      set nostepsizelimit
      let edge = edge - lead - fine + tbit / 2
      if edge < tfinal
        stop when time = $&edge
        resume
      end
    end
  else
    stop when time = 8u
    tran $&max_step $&tfinal 8u
    unset nostepsizelimit
    resume
  end
else
  run
end
wrdata bus.txt v(clk_tx) v(clk_rx) v(vdd) v(vl) i(vvdd) i(vvl) v(xrx.xcore.vref)
+ v(din_0) v(din_1) v(din_2) v(din_3) v(q_load_0) v(q_load_1) v(q_load_2) v(q_load_3)
+ v(line_rx_0) v(line_rx_1) v(line_rx_2) v(line_rx_3) v(dout_0) v(dout_1) v(dout_2) v(dout_3)
+ v(xrx.xcore.xlane0.xsa_clkb) v(xrx.xcore.xlane1.xsa_clkb) v(xrx.xcore.xlane2.xsa_clkb)
+ v(xrx.xcore.xlane3.xsa_clkb)
.endc
