* Ellsi link circuit, stimulus and run, shared by benches/link.sp and benches/energy.sp

.include $ROOT/spice/ellsi_tx.spice
.include $ROOT/spice/ellsi_rx_core.spice
.include $ROOT/spice/ellsi_rx.spice
.include $ROOT/spice/ellsi_route.spice

* macro supplies, both ends, ramped with the clocks stopped
vvdd vdd 0 pwl(0 0 100n {vdd})
vvl vl 0 pwl(0 0 100n {vl})

.include $ROOT/benches/link_stimulus.inc

* link in mission mode, test logic held in reset with its clock gates shut
xtx din clk_tx 0 0 line_tx vdd vl 0 ellsi_tx
xroute line_tx line_rx ellsi_route
xrx line_rx clk_rx 0 0 dout err_0 err_1 err_2 err_3 err_4 err_5 err_6 err_7 done pass vdd vl 0 ellsi_rx

* system register on dout
xload clk_tx dout 0 0 vdd_bench vdd_bench q_load sky130_fd_sc_hd__dfxtp_1

* Each deck sets max_step and bypass (ngspice leaves bypass off by default), and a run can
* override both, as in --at max_step=50p --at bypass=0. doc/design_notes.md gives the runs that
* validate each deck's values.
.options bypass={bypass}
* KLU in place of ngspice's default Sparse solver: at the same time points, 8% less CPU time on
* the whole test logic's 8661 equations and 10% less on the mission netlists (doc/design_notes.md)
.options klu
.tran 200p {tfinal} 2u {max_step}

* Each deck also sets coarse_wait. With coarse_wait = 1 the power-up and the reference's settling
* wait, which carry no edge, run without the largest step: the truncation-error control alone
* sets the step there, up to (tfinal - 2 us) / 50. The run pauses at 2 us, before the first clock
* edge, and on resuming ngspice takes max_step as its largest step again for every bit. The
* print step is then max_step, since a largest step on the tran line would hold in the wait too.
* With fine > 0 the bits run at max_step only in windows around the clock edges as well. A
* window opens lead before each clock source edge, clk_tx's rise (with clk_rx's fall 10 ps later)
* and its fall at the half bit (with clk_rx's rise 10 ps later and the data change), and closes
* fine after it; between windows, where the line and vref only settle, the truncation-error
* control sets the step again. Each window is a pause and a resume, and the pause at a time
* lands on it exactly. The windows follow the default clk_rx phase, so a run at another phase
* (scripts/phase_sweep.py) sets fine = 0.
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
save v(clk_tx) v(din) v(q_load) v(vdd) v(vl) i(vvdd) i(vvl) v(clk_rx) v(line_rx) v(dout)
if coarse_wait
  set nostepsizelimit
  if fine > 0
    let edge = tedge0 - 50p - lead
    stop when time = $&edge
    tran $&max_step $&tfinal 2u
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
    stop when time = 2u
    tran $&max_step $&tfinal 2u
    unset nostepsizelimit
    resume
  end
else
  run
end
wrdata link.txt v(clk_tx) v(din) v(q_load) v(vdd) v(vl) i(vvdd) i(vvl) v(clk_rx) v(line_rx) v(dout)
.endc
