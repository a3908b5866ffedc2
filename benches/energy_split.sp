* Ellsi energy split: the whole macro in mission mode, each part on its own supply

.include $ROOT/build/logic/ellsi_tx_logic.spice
.include $ROOT/build/logic/ellsi_rx_logic.spice
.include $ROOT/spice/ellsi_rx_core.spice
.include $ROOT/spice/ellsi_route.spice

* one source per part, all ramped together with the clocks stopped
vcore vdd_core 0 pwl(0 0 100n {vdd})
vtx vdd_tx 0 pwl(0 0 100n {vdd})
vline vl_line 0 pwl(0 0 100n {vl})
vref vl_ref 0 pwl(0 0 100n {vl})
vtxlogic vdd_tx_logic 0 pwl(0 0 100n {vdd})
vrxlogic vdd_rx_logic 0 pwl(0 0 100n {vdd})

.include $ROOT/benches/link_stimulus.inc

* ellsi_tx taken apart: test logic, launch flop with the driver's predriver, line from VL
xtxlogic clk_tx din 0 0 d_next vdd_tx_logic 0 ellsi_tx_logic
xlaunch clk_tx d_next 0 0 vdd_tx vdd_tx d sky130_fd_sc_hd__dfxtp_1
xdriver d line_tx vdd_tx vl_line 0 ellsi_driver
xroute line_tx line_rx ellsi_route

* ellsi_rx taken apart: receiver core with its reference on its own VL, test logic
xcore line_rx clk_rx dout vdd_core vl_ref 0 ellsi_rx_core
xrxlogic clk_rx dout 0 0 err_0 err_1 err_2 err_3 err_4 err_5 err_6 err_7 done pass vdd_rx_logic 0
+ ellsi_rx_logic

* system register on dout
xload clk_tx dout 0 0 vdd_bench vdd_bench q_load sky130_fd_sc_hd__dfxtp_1

* the energy bench's step (benches/energy.sp)
.param max_step = 50p
.param bypass = 1
.options bypass={bypass}
.tran 200p {tfinal} 2u {max_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_tx) v(din) v(q_load) v(vdd_core) v(vdd_tx) v(vl_line) v(vl_ref) v(vdd_tx_logic)
+ v(vdd_rx_logic) i(vcore) i(vtx) i(vline) i(vref) i(vtxlogic) i(vrxlogic)
run
wrdata energy_split.txt v(clk_tx) v(din) v(q_load) v(vdd_core) v(vdd_tx) v(vl_line) v(vl_ref)
+ v(vdd_tx_logic) v(vdd_rx_logic) i(vcore) i(vtx) i(vline) i(vref) i(vtxlogic) i(vrxlogic)
.endc

.end
