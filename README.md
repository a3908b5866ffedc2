# Ellsi

Ellsi is a low-swing on-chip link macro for SKY130. It carries one bit at 50 Mb/s over a 5 mm
met3 route with a swing of 0.35 V. The transmitter drives the line between ground and a
low-swing rail VL through NMOS devices. The receiver compares the line end with VL/2 from its
own resistor divider in a clocked PMOS-input StrongARM, so no block draws static bias current.
A PRBS7 generator at the transmitter and a checker at the receiver let a production tester
prove every part (doc/self_test.md). doc/datasheet.md describes the macro for an integrator.

The four leaf cells are xschem schematics and the blocks above them are hand SPICE. The
receiver core (reference, StrongARM and SR latch) is drawn in Magic by a Tcl script, and every
bench that holds it simulates its extracted layout. The driver, the launch flop and the route
are still simulated from their schematics. The self-test logic is SystemVerilog, synthesised on
sky130_fd_sc_hd by `make logic`, and both ends include its gate netlist as kit cells. The link
bench carries each end's mission netlist (the cells on din, d, clk_tx, clk_rx and dout, the rest
tied at their mission-mode levels), the energy bench the whole logic, and the equivalence bench
runs the two at one setting and compares every bit's line and dout delay. A real-number model of
the link (model/ellsi_link.sv) takes its parameters from block simulations at the same corner.
The four-lane bus (section "Four-lane bus") places the same cells four times on one clock, one
VL and one reference, with a configuration of its own.

## Block diagram

```
              TX end                                route                     RX end
 din ──►┌─────┐   ┌──────┐   ┌─────────┐   ┌──────────────┐   ┌──────────────────────────────────┐
        │ mux │──►│ flop │──►│ driver  │──►│ 5 mm met3 RC │──►│ StrongARM ──► SR latch ──► dout  │──► dout
 PRBS7 ►└─────┘   └──────┘   │ NMOS pp │   └──────────────┘   │    ▲                             │   │
 gen       ▲ test_en  ▲ clk_tx└─────────┘                     │  vref ◄── divider + MIM ◄── VL   │   ▼
                                  ▲ VL                        └────────────▲ clk_rx ────────────┘ checker ──► err[7:0], done, pass
```

| Block | Source | Content |
|---|---|---|
| ellsi_driver | xschem/ellsi_driver.sch | break-before-make predriver on VDD, NMOS pull-up to VL, NMOS pull-down to ground |
| ellsi_ref | xschem/ellsi_ref.sch | res_high_po divider from VL, vref at its midpoint, cap_mim_m3_1 decoupling |
| ellsi_sa | xschem/ellsi_sa.sch | clock buffer and PMOS-input StrongARM, outputs low in reset |
| ellsi_srlatch | xschem/ellsi_srlatch.sch | inverters, NAND SR latch and output buffer |
| ellsi_tx | spice/ellsi_tx.spice | test logic, kit flop launching its output on the rising edge of clk_tx, then the driver |
| ellsi_rx_core | spice/ellsi_rx_core.spice | reference, StrongARM and SR latch |
| ellsi_rx | spice/ellsi_rx.spice | receiver core and test logic |
| ellsi_tx_logic | rtl/ellsi_tx_logic.sv, rtl/ellsi_prbs7.sv | clock gate, PRBS7 generator and test mux |
| ellsi_rx_logic | rtl/ellsi_rx_logic.sv, rtl/ellsi_checker.sv | clock gate on the inverted clk_rx and checker |
| ellsi_test_logic | rtl/ellsi_test_logic.sv | both ends in one top, for the stock flow (flow/) |
| ellsi_link | model/ellsi_link.sv | real-number model from the launch flop's D input to dout |
| ellsi_route | spice/ellsi_route.spice | 20 RC sections of met3 for the benches, values from scripts/route_caps.py |
| ellsi_rx_core layout | layout/ellsi_rx_core.tcl | the drawn core, placing the lane cell of layout/ellsi_lane.tcl (from layout/ellsi_sa.tcl and layout/ellsi_srlatch.tcl) and the reference cell of layout/ellsi_ref.tcl, which share the drawing helpers of layout/ellsi_draw.tcl |

The receiver samples on the rising edge of clk_rx, the inverted 50 MHz clock, so the sample
falls 10 ns after launch. dout holds through the StrongARM's reset, and the system registers it
on the falling edge of clk_rx.

## Drawn receiver core

![ellsi_rx_core](doc/ellsi_rx_core.png)

The picture is made from build/layout/ellsi_rx_core.gds by scripts/layout_png.py
(`make layout-picture`). `make layout` draws two Magic cells with the kit's own device
procedures and explicit wires, the lane (ellsi_lane: the StrongARM, its clock buffer and the SR
latch) and the reference (ellsi_ref), and a top cell ellsi_rx_core that places them and draws
the wires between them. Each cell is written as its own GDS into build/layout, with the .mag
files and the core's LEF abstract (ellsi_rx_core.lef). The lane keeps line, vref, clk_rx, dout,
vdd and vss on its edges, so that a receiver of several lanes can place it again.

The lane sits beside the MIM array, north of it in the drawing, and right of the resistor
column. Between the column and the MIM array runs a channel that carries vss up from the
bottom edge, vref up from the MIM top plates and the divider's midpoint, and the line down from
the top edge to the lane.

| Region | Content | Matching |
|---|---|---|
| reference (left and bottom) | ten res_high_po_0p35 bars of 55 um in one column inside a substrate ring, four 19.4 um cap_mim_m3_1 squares right of it, their bottom plates on vss | bars in the order dummy, U L L U U L L U, dummy, so both halves share one centroid; dummies on vss |
| lane, StrongARM (left half of the lane) | input pair, latch pairs, tail, resets and clock buffer in one n-well with an n-tap ring, and a substrate ring round the lane | input pair as a common-centroid quad of four fingers each (A B B A / B A A B) with a dummy at each row end; latch PMOS pair A B B A; latch NMOS pair A B B A; line and vref enter the quad on equal met2 tracks; the StrongARM is mirror-symmetric about its axis |
| lane, SR latch | set and reset inverters on either side of the StrongARM's outputs, NAND latch and output buffer beside the clock buffer | none |

| Figure | Value | Run |
|---|---|---|
| size | 59.86 x 70.10 um (4200.7 um²) | `signoff run signoff/ellsi_core.toml` on e75e3b1, and the CI runs of 2ad5399, 7e6774d and 16d1cfe |
| wiring capacitance, extracted (C only) | 280.3 fF in all | the same run |
| wiring capacitance by net | 147.5 fF vref to vss, mostly around the MIM squares, 55.6 fF vdd to vss, 10.1 and 10.0 fF on outp and outn, 9.0 fF on each of xn and xp, 8.8 fF on clkb | summed from build/extracted/ellsi_rx_core.spice of `signoff extract signoff/ellsi_core.toml ellsi_rx_core` on the same GDS |
| DRC (KLayout deck and Magic's full rules) | no error | the same run |
| LVS | 43 devices and 6 ports match | the same run |
| LEF abstract | pins on their own metal, the rest as obstructions, passes signoff's lef check | the same run |
| clock to output, core configuration | 3.215 ns at ss_cold | the same runs |
| planted fault (outputs crossed into the SR latch) | caught by LVS | the same run |

The lane measures 31.4 by 25.3 um, and the MIM array with its top-plate bar 44.6 um in height,
so the core is 70.1 um high. Right of the lane, above the MIM array, about 13 by 25 um is still
empty.

The clock buffer, the tail, the latch PMOS pair and the SR latch's inverters were made smaller
for energy after the redraw, in four recorded attempts (doc/design_notes.md, "Energy attempts
on the redrawn core"). The figures above are those of the kept attempt, and so are those of the
Results table below.

| Pin | Core (ellsi_rx_core) | Lane (ellsi_lane) |
|---|---|---|
| line | met3, top edge | met2, left edge |
| vref | inside the core | met2, left edge |
| clk_rx | met2, top edge | met2, top edge |
| vdd | met2, top edge | met2, top edge |
| vl | met3, top edge | |
| dout | met2, right edge | met2, right edge |
| vss | met2, bottom edge | met2, left edge |

In the LEF abstract line and clk_rx are inputs (clk_rx of use clock), dout an output, and vdd,
vl and vss inout pins of use power and ground.

## Results

Every row of the specification and every row of our own, from `signoff run` on both
configurations in one run of CI (.ci/run, empty HOME) on a clean clone. The earlier column is
the CI run of 2ad5399, the first on the redrawn core with the sizes of the fourth energy attempt
and single-gate clock gates. The new column is the CI run of 16d1cfe on 8 cores, on the same
circuits, after the equivalence, offset and decide benches took cheaper settings, the link
deck's settling wait ran at large steps, the link and energy decks took the KLU solver and the
offset bench became a trip search (section "Running it", CI time). Both simulate the extracted core with the synthesised test logic on
transistors in mission mode, the link bench on each end's mission netlist and the energy bench
on each end's whole logic. Each figure is the worst over the row's corners, VL values and
mismatch samples, and the margin is that of the new run. The circuits and benches of the link
configuration have not changed since; the CI run of 72812a0, held to two cores with the bus
added, and the CI run of 9b76986 on 8 cores, with the link deck's 50 ps step held only in windows
at the clock edges (doc/design_notes.md, "Windows at the clock edges"), gave every figure of this
table and the same caught faults again.

signoff prints the link configuration's figures as "on the schematic", because the driver, the
launch flop and the kit cells in each run are schematics. `make signoff` reads every run's
netlist to confirm that it simulated the Magic-extracted ellsi_rx_core and no schematic of its
leaf cells (scripts/check_extracted.py, 220 runs in the CI run of 16d1cfe).

| Row | Limit | CI 2ad5399 | CI 16d1cfe | Margin | Where | Status |
|---|---|---|---|---|---|---|
| errors_typical | at most 0 bits | 0 | 0 | | tt, VL 0.35 V | met |
| errors | at most 0 bits | 0 | 0 | | every corner, VL 0.35 and 0.60 V | met |
| errors_vl030 | at most 0 bits | 0 | 0 | | tt, VL 0.30 V | met |
| errors_vl025 (stretch) | at most 0 bits | 0 | 0 | | tt, VL 0.25 V | met |
| offset_sigma | at most 12 mV | 10.18 mV | 9.73 mV | 2.27 mV | tt, 100 samples | met |
| offset_sigma_stretch (stretch) | at most 8 mV | 10.18 mV | 9.73 mV | -1.73 mV | tt, 100 samples | missed, listed in signoff/pending |
| decision | at most 0 decisions | 0 | 0 | | ss_cold, 100 samples | met |
| clock_to_output (link configuration) | at most 5 ns | 3.181 ns | 3.168 ns | 1.83 ns | ss_cold | met |
| clock_to_output (core configuration) | at most 5 ns | 3.215 ns | 3.202 ns | 1.80 ns | ss_cold | met |
| energy_per_bit | at most 750 fJ | 450.93 fJ | 451.21 fJ | 299 fJ | tt, VL 0.40 V, energy bench, 20 ns step | met |
| reference_current | at most 2 uA | 1.478 uA | 1.478 uA | 0.52 uA | ff_hot, VL 0.60 V | met |
| idle_vdd_current | at most 1 uA | 0.112 uA | 0.112 uA | 0.89 uA | ff_hot, VL 0.60 V | met |
| model_energy | at most 15 % | 0.059 % | 0.005 % | 15.0 % | tt, VL 0.40 V, the model against the whole macro | met |
| logic_bench | at most 0 checks | 0 | 0 | | RTL around the model and gate netlists in Icarus, no corner | met |
| flow_violations | at most 0 violations | 0 | 0 | | stock flow, no corner | met |
| flow_slack | at least 0 ns | 0.135 ns | 0.135 ns | 0.135 ns | hold at fast_cold | met |
| energy_errors (ours) | at most 0 bits | 0 | 0 | | tt, VL 0.40 V, whole macro | met |
| equivalence_delay_ss_cold (ours) | at most 20 ps | 0.27 ps | 1.42 ps | 18.6 ps | ss_cold, VL 0.35 V | met |
| equivalence_errors_ss_cold (ours) | at most 0 bits | 0 | 0 | | ss_cold, VL 0.35 V, both decks 0 | met |
| equivalence_delay_ss_hot (ours) | at most 20 ps | 0.13 ps | 2.21 ps | 17.8 ps | ss_hot, VL 0.60 V | met |
| equivalence_errors_ss_hot (ours) | at most 0 bits | 0 | 0 | | ss_hot, VL 0.60 V, both decks 0 | met |
| drawn core: DRC, LVS, LEF | clean, match, pass | clean, 43 devices and 6 ports match, pass | clean, 43 devices and 6 ports match, pass | | signoff/ellsi_core.toml | met |

Between the two runs no circuit changed; the figures moved with the benches' settings. The
offset deck runs at a 5 ns largest step with reltol 1e-4 over a narrower ramp, where the old
deck's default tolerance let single decisions go against the ramp and read sigma about 0.4 mV
high, and now as a trip search that turns 20 decisions past each sample's rising trip point and
stops 4.5 past its falling one, every trip point within one 1 mV step of the ramp over the
whole span (doc/design_notes.md). The decide deck runs at a 2 ns step with reltol 1e-5, within 1% of
the old deck's delays. The energy bench is back at its 20 ns step, 0.084% above a 50 ps run. The
equivalence bench's own setting (20 ns, bypass, reltol 1e-4) puts the decks 1.4 and 2.2 ps apart
against 0.01 and 0.02 ps at 50 ps without bypass, validated within 5 ps of that reference with
and without 5 fF on dout (doc/design_notes.md). The model bench's parameters in the run of
16d1cfe were an offset of -9.01 mV, a line of 1.198 pF settling in 2.27 ns rising and 2.76 ns
falling, 77.4 and 78.6 fJ per line rise and fall, 17.3 fJ per clk_tx cycle and 317.8 fJ per
clk_rx cycle. The StrongARM's kick on the line end, which the decide bench prints, was 9.27 mV
at ss_cold and 13.86 mV at ss_hot.

The five planted faults are caught in the CI run of 16d1cfe: the launch flop's CLK and D
swapped in spice/ellsi_tx.spice fails errors_typical on the link bench (64 errors), the driver's
pull-up drain moved from VL to VDD in xschem/ellsi_driver.sch fails energy_per_bit on the energy
bench (954.10 fJ), the checker's warm-up one register short in rtl/ellsi_checker.sv fails
logic_bench (15 failed checks), the kept cells' first two pins written in reverse by the mission
netlist's generator (scripts/netlist_spice.py) fail equivalence_errors_ss_cold (64 errors on the
mission deck against 0 on the whole logic), and the StrongARM outputs sent to the wrong SR latch
inputs in layout/ellsi_sa.tcl fails LVS.

signoff/pending holds the stretch row on offset sigma, a row of our own for the "on the
schematic" label above (which covers the bus configuration too), and two rows of the bus: its
energy per lane above the single link's, and CI's time with the bus (section "Four-lane bus"). Design runs outside CI are recorded in doc/design_notes.md.

## Energy

At tt and VL 0.40 V the whole macro takes 451.21 fJ a bit (CI of 16d1cfe, 20 ns step), against 586.1 fJ
on the first drawn core and 750 fJ in the specification. `make energy-split` gives the parts
(20 ns largest step, commit 54d300b): the receiver core 334.81 fJ, the launch flop and
predriver 52.60 fJ, the line 47.48 fJ, the reference 7.18 fJ and the stopped test logic of the
two ends 4.28 and 4.86 fJ, 451.21 fJ in all. `make energy-corners` gives 342 to 622 fJ over
every corner and VL 0.35 to 0.60 V, the most at ff_hot and VL 0.60 V, with the table in
doc/datasheet.md.

The goal for this core was 400 fJ or less. Four recorded attempts on the receiver core's sizes
and the single-gate clock gates took it from 586 to 451 fJ, and it stops there: the receiver
core is still 335 fJ against its 200 fJ budget, because the offset rows bound the pairs,
clock_to_output bounds the tail, and about 57 fF of wiring on the nets that switch every cycle
is half of its load. doc/design_notes.md records each attempt with its energy, offset sigma,
clock to output and line kick.

## Sampling window

`make phase-sweep` (scripts/phase_sweep.py) finds the clk_rx phases at which the link passes, on
the extracted core at every corner, through the link bench with the mission netlists. A phase
passes when the link bench counts no error at both VL 0.35 and 0.60 V, and a run that gives no
figure counts as a failure. The sweep has four stages:

1. A coarse sweep over the whole 20 ns period in 1 ns steps (0.51 to 19.51 ns) plus the fixed
   phase of 10.01 ns, at the link bench's old 20 ns largest step with bypass. Every point is at
   least 10 ps off a clk_tx edge and off the half period. This stage only brackets each edge.
2. Both ends of each bracket are run again at a 50 ps largest step without bypass. An end that
   does not hold there sends every coarse point beyond it to the next round, and the first of
   them to fail, counting from the fixed phase, becomes the failing end. Each edge is then
   bisected to 0.1 ns at that step.
3. The last passing and first failing point of each edge run again at a 25 ps largest step, and
   the table says whether they agreed. At 20 ps ngspice stops at the first clk_tx edge of every
   run (doc/design_notes.md).
4. At tt and VL 0.35 V the last passing point of each edge runs over 20 fixed-seed mismatch
   samples, and moves 0.1 ns inward, at most three times, until every sample passes.

The fine steps are needed near the edges, where dout moves while the system register's clock is
high or close to its rising edge. There a coarse step gives false errors: the coarse stage of
the run below counted one or two errors at several phases between 2.51 and 6.51 ns at tt that
the 50 ps runs did not count. Each margin is taken from the fixed phase to the last passing
point. A corner with less than 3 ns either side, an edge that was not located or a confirmation
that disagreed fails the target, and doc/phase_sweep.md says which.

The table below is from the sweep recorded in doc/phase_sweep.md, on the extracted redrawn core
with the mission netlists (runs at the commits that the table names, all with the circuits of
2ad5399). Each edge lies between its last passing and first failing point, 0.1 ns apart.

| Corner | Window, last passing points | First failing points | Margin, early / late |
|---|---|---|---|
| tt | 1.01 to 18.51 ns | 0.91 and 18.61 ns | 9.00 / 8.50 ns |
| ss_cold | 1.01 to 17.01 ns | 0.91 and 17.11 ns | 9.00 / 7.00 ns |
| ss_hot | 1.51 to 17.81 ns | 1.41 and 17.91 ns | 8.50 / 7.80 ns |
| ff_hot | 0.81 to 19.01 ns | 0.71 and 19.11 ns | 9.20 / 9.00 ns |

Every last passing and first failing point ran again at 25 ps and agreed. The fixed phase of 10.01 ns sits at least 7 ns inside every edge, so nothing
needed mending. The early edge is where the decision meets the new bit's line just as it
crosses VL/2, which the line end does 1.1 to 1.3 ns after clk_tx (the model bench's line
delays); clk_rx reaches the StrongARM through its own buffers, so the edge sits a little
earlier. The first failing points count 32 errors, as many as the pattern has transitions of
one direction. The late edge is where
dout no longer reaches the system register before the next clk_tx edge. The case that the first
sweep's window missed, ss_cold at 17.51 ns, fails here as well (64 errors at VL 0.35 V and 32 at
0.60 V at 50 ps), 0.4 ns beyond the last passing point.

At tt and VL 0.35 V the last passing point of each edge ran again over 20 fixed-seed mismatch
samples at 50 ps. At 18.51 ns every sample passed. At 1.01 ns two of the 20 counted 32 errors,
and at 1.11 ns every sample passed, so the window that all 20 samples pass at tt is 1.11 to
18.51 ns, with margins of 8.90 and 8.50 ns.

## Four-lane bus

```
 din[3:0] ─► 4 x (mux ─► flop ─► driver) ══ 4 shielded met3 routes ═► 4 x (StrongARM ─► SR latch) ─► dout[3:0]
 PRBS7 gen, lane k = state bit 2k   ▲ clk_tx, VL                         ▲ one vref (divider, 12 pF) ─► checker ─► err[7:0], lane_err[3:0], done, pass
                                                                         ▲ one clk_rx, a buffer in each lane
```

Rows of signoff/ellsi_bus.toml and figures from the CI run of 9b76986 (.ci/run on a clean clone,
empty HOME, 8 cores), which ended in SIGNOFF PASS for all three configurations. Every row gave the
figure of the CI run of 72812a0 (held to two cores) again. Each figure is the worst over the row's
lanes, corners, VL values and samples; every bus run simulates the extracted lane and reference
cells (scripts/check_extracted.py, 220 runs).

| Row (one per lane where named _laneK) | Limit | CI 9b76986 | Margin | Where | Status |
|---|---|---|---|---|---|
| errors_typical_lane0 to 3 | at most 0 bits | 0 on every lane | | tt, VL 0.35 V | met |
| errors_lane0 to 3 | at most 0 bits | 0 on every lane | | every corner, VL 0.35 and 0.60 V | met |
| errors_vl030_lane0 to 3 | at most 0 bits | 0 on every lane | | tt, VL 0.30 V | met |
| offset_sigma | at most 12 mV | 9.30 mV (mean -10.14 mV) | 2.70 mV | inner lane 1, neighbours deciding 60 mV, tt, 100 samples | met |
| decision_lane0 to 3 | at most 0 decisions | 0 on every lane | | ss_cold, VL 0.35 V, 100 samples, every lane against both neighbours | met |
| clock_to_output_lane0 to 3 | at most 5 ns | 3.154 ns | 1.85 ns | ss_cold, VL 0.60 V (3.107 ns at 0.35 V; 2.14 to 2.18 ns at ss_hot) | met |
| energy_per_bit_per_lane | at most 750 fJ | 462.15 fJ | 288 fJ | tt, VL 0.40 V, whole bus with its test logic in mission mode | met; above the single link's 451.21 fJ of the same run (below) |
| energy_errors | at most 0 bits | 0 | | tt, VL 0.40 V, whole bus | met |
| reference_current | at most 2 uA | 1.481 uA | 0.52 uA | ff_hot, VL 0.60 V, one divider for four lanes | met |
| idle_vdd_current_per_lane | at most 1 uA | 0.104 uA | 0.90 uA | ff_hot, VL 0.60 V | met |
| logic_bench | at most 0 checks | 0 | | the bus cases of tb/ellsi_bus_tb.sv, RTL and gate netlists | met |
| flow_violations | at most 0 violations | 0 | | stock flow, flow/bus_config.mk | met |
| flow_slack | at least 0 ns | 0.184 ns | 0.184 ns | slow and fast corners of the flow | met |
| equivalence_delay_ss_cold | at most 20 ps | 9.42 ps | 10.6 ps | ss_cold, VL 0.35 V, 127 bits, four lanes | met |
| equivalence_errors_ss_cold | at most 0 bits | 0 | | both decks 0 | met |
| equivalence_delay_ss_hot | at most 20 ps | 9.93 ps | 10.1 ps | ss_hot, VL 0.60 V | met |
| equivalence_errors_ss_hot | at most 0 bits | 0 | | both decks 0 | met |

The offset row's deck ramps lane 1 through its route while lanes 0 and 2 decide a steady 60 mV
above VL/2 and lane 3 60 mV below; the decision row's deck puts 60 mV on every lane, each lane
against both neighbours. The decision row runs at VL 0.35 V, the row's VL, and not at 0.60 V.
The decision rows read the decide bench's 100 samples at reltol 1e-4, which keeps every decision,
and the clock-to-output rows the clock bench's four runs at 1e-5, the single lane's setting, on
the same circuit (doc/design_notes.md, "Four-lane bus: decisions and clock to output").
The equivalence bench takes the single link's setting (20 ns, bypass, reltol 1e-4); it was not
validated again against a 50 ps reference on the bus, and its differences, 9.4 and 9.9 ps, are
larger than the single link's 1.4 and 2.2 ps of the same run.

The bus benches also print figures that no row judges (same CI run; the link bench's windows
moved the coupled figure by up to 0.50 mV and vref's error by up to 0.10 mV from the run of
72812a0):

| Figure | Bench | Value | Where |
|---|---|---|---|
| vref kick of the four lanes at a sampling edge | link | 2.18 to 7.08 mV | 7.08 mV at ff_hot, VL 0.35 V |
| vref's error from VL/2 at the sampling edges | link | -1.54 to -3.55 mV | against the 10 mV reference budget |
| coupled disturbance on a quiet lane between samples | link | -14.69 to +47.46 mV | +47.46 mV at ss_hot, +30.60 mV at ss_cold, both VL 0.60 V; -1.72 mV at tt, VL 0.35 V |
| skew between the lanes' clock edges at the StrongARM tails | link | 0.06 to 0.22 ps | against 0.1 ns |
| line kick, nominal sample | clock | 8.60 to 15.51 mV | 15.51 mV at ss_hot, VL 0.35 V |
| vref kick, nominal sample | clock | 2.05 to 3.59 mV | |

The coupled figure is the largest change of a line end that has held its level for three bits,
from one sample to the next, while a neighbour switched. At the slow corners and VL 0.60 V it is
above the plan's 15 mV residue budget: part of it is the line still creeping to its level
through the pull-up (14.0 mV on quiet bits with no switching neighbour at ss_hot, VL 0.60 V), and
the route's coupling between lanes is an upper bound (below). No run counted an error, and at VL
0.60 V the input is 300 mV either side of VL/2 (doc/design_notes.md, "Four-lane bus: crossed
lanes and lane coupling").

Energy per bit per lane is 462.15 fJ against the single link's 451.21 fJ in the same CI run, so
the bus does not undercut the single link as the plan expects. The reference's static current is
shared by four lanes, but each lane keeps the clock buffer drawn in its own StrongARM, and the
route carries the upper bound of the coupling between lanes. A one-off energy run with that
coupling at 11% of its bound gave 444.35 fJ, and with none 442.14 fJ (doc/design_notes.md,
"Four-lane bus: energy per lane and the lane coupling"); signoff/pending keeps the comparison as
a row of the project's own until the drawn bus route is extracted.

The two planted bus faults are caught in the same run, as in the run of 72812a0: lanes 1 and 2
crossed at the receiver (tests/faults/bus_lanes_crossed.patch) fail errors_typical_lane1 with 64
errors, and the bus generator's lanes tapped from the wrong state bits
(tests/faults/bus_lanes_tapped_wrong.patch) fail logic_bench with 2 failed checks.

The bus's share of CI in the run of 9b76986 on 8 cores: 1508 s of spec and 180 s of faults of
wall time, on five of the eight cores beside the link's and the drawn core's configurations on
the other three, and 123.7 of the run's 185.5 core-minutes (section "CI time"). The whole CI took
1714 s (28.6 minutes), within the plan's 30 minutes on 8 cores; its core-minutes are over the
120 of the plan after the attempts that doc/design_notes.md records ("CI time with the four-lane
bus"), and the two-core wall time of this content was not measured.

The bus carries four bits at 50 Mb/s each over four shielded 5 mm met3 routes, with one clk_tx,
one clk_rx, one VL and one reference for all lanes, and has a configuration of its own,
signoff/ellsi_bus.toml, with its own limits file (signoff/ellsi_bus.limits.toml, the project's,
not locked), whose rows apply the specification's limits to every lane.

| Block | Source | Content |
|---|---|---|
| ellsi_bus_tx | spice/ellsi_bus_tx.spice | bus test logic, four kit launch flops and four ellsi_driver |
| ellsi_bus_route | spice/ellsi_bus_route.spice | four met3 lines and five grounded met3 shields in 20 sections, from `scripts/route_caps.py --bus-spice` |
| ellsi_lane | spice/ellsi_lane.spice, layout from layout/ellsi_lane.tcl | StrongARM with its clock buffer, and SR latch: the drawn core's lane cell |
| ellsi_bus_rx_core | spice/ellsi_bus_rx_core.spice | one drawn ellsi_ref with 9 pF of MIM added (12 pF), and four ellsi_lane on one clk_rx |
| ellsi_bus_rx | spice/ellsi_bus_rx.spice | receiver core and bus test logic |
| ellsi_bus_tx_logic, ellsi_bus_rx_logic | rtl/ellsi_bus_tx_logic.sv, rtl/ellsi_bus_rx_logic.sv, rtl/ellsi_bus_prbs7.sv, rtl/ellsi_bus_checker.sv | one generator whose lanes 0 to 3 take its state bits 0, 2, 4 and 6, and one checker for all lanes |
| ellsi_bus_test_logic | rtl/ellsi_bus_test_logic.sv | both ends in one top, for the stock flow (flow/bus_config.mk) |

The bus simulates the extracted lane and reference cells (ellsi_lane and ellsi_ref are the
configuration's drawn cells, each with the GDS that `make layout` writes), and `make signoff`
reads every bus run's netlist to confirm it. The wiring between the four lanes and the
reference is not extracted yet: it is drawn in the next step, with the bus's own core. The 9 pF
added to the reference is twelve MIM squares of the reference's own size in hand SPICE, not
drawn yet. The driver, the launch flops and the kit cells are schematics, as in the single
link.

Each lane's route, from `scripts/route_caps.py --bus` (the kit's OpenRCX rules, no simulation):

| Corner | Resistance | Capacitance to ground | Coupling to each next lane (upper bound) |
|---|---|---|---|
| tt | 828 Ohm | 1.150 pF | 331.1 fF |
| ss_cold | 955 Ohm | 1.157 pF | 322.3 fF |
| ss_hot | 1497 Ohm | 1.157 pF | 322.3 fF |
| ff_hot | 680 Ohm | 0.967 pF | 278.9 fF |

Every lane has the single route's capacitance to ground. The rules have no table for a line
screened by a grounded wire, so the coupling to the next lane beyond a shield takes the rules'
row for the same 0.90 um edge-to-edge distance with nothing between, which a grounded shield
can only lower; a two-dimensional field estimate, not part of the project, put it at about 11%
of that. Lanes 0 and 3 have one next lane, lanes 1 and 2 two.

## Running it

The project needs ngspice, xschem, Magic, Netgen, KLayout with its Python module ($PYTHON_EXE),
Yosys with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, the
SKY130 kit under $PDK_ROOT, Python 3 (`make test` installs pytest with pip, and the plotting
targets install matplotlib), and `signoff`, the sign-off command that judges every row. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

```
make link    # the link bench at typical, VL 0.35 V
make test    # the tests and the whole sign-off
```

`make link` builds the netlists and the layout and runs the main job. `make test` runs the
measurement tests, prints signoff/pending and runs `signoff run` on every configuration in
signoff/ (signoff/ellsi.toml for the link, signoff/ellsi_bus.toml for the four-lane bus,
signoff/ellsi_core.toml for the drawn core; with four cores or more the bus's beside the
others), and fails if any verdict is FAIL or ERROR. CI runs .ci/run, which installs what is missing, calls
`make test` and prints its wall time and core-minutes (the user and system time of every
process it waited for).

### CI time

.ci/run prints its wall time, its core-minutes (the user and system time of every process that
it waited for, from the shell's `times`) and, from the run folders' file times, the run time of
each bench and fault (scripts/ci_times.py). Each run below is the whole .ci/run on a clean clone
with an empty HOME, on this 8-core machine, or held to two cores with `taskset -c 0,1`.

| Run | Commit | Cores | Wall time | Core-minutes | SIGNOFF |
|---|---|---|---|---|---|
| review run of the plan (its section "Simulation cost"), not repeated here | f5b32f0 | 8 | 2822 s | 162 | PASS |
| the same review run, held to two cores, not repeated here | f5b32f0 | 2 | 4983 s | 155 | PASS |
| equivalence, decide and first offset setting | 2aeefce | 8 | 1746 s | 117.0 | PASS |
| offset ramp narrowed, with other runs on the six other cores | fb9ea73 | 2 | 3527 s | 113.4 | PASS |
| offset ramp narrowed, nothing else running | 7e6774d | 8 | 1586 s | 111.5 | PASS |
| the same CI content, nothing else running on the machine | 25fc863 | 2 | 3021 s | 98.2 | PASS |
| settling wait at large steps, KLU, offset trip search, nothing else running | 16d1cfe | 8 | 1083 s | 79.5 | PASS |
| the same CI content, nothing else running on the machine | 9431f02 | 2 | 2603 s | 83.0 | PASS |
| the same CI content again, nothing else running | 3481bfa | 8 | 960 s | 73.8 | PASS |
| the four-lane bus added (signoff/ellsi_bus.toml), nothing else on cores 0 and 1, a short code scan on others near its start | 72812a0 | 2 | 7652 s | 244.8 | PASS |
| link decks at 50 ps only in windows at the clock edges, bus decide rows split, equivalence decks one after the other, the bus's sign-off beside the others, nothing else running | 9b76986 | 8 | 1714 s | 185.5 | PASS |

fb9ea73, 7e6774d and 25fc863 run the same CI (7e6774d changed only the test-mode deck, which CI
does not run), as do 16d1cfe, 9431f02 and 3481bfa (9431f02 changed only documents, 3481bfa documents and a
comment in benches/link.sp); later commits change only documents. The run of 3481bfa gave every
figure and fault of the run of 16d1cfe, in 960 s and 73.8 core-minutes, so two runs of the same
content on this machine differed by about 6 core-minutes. Run time by bench in the CI run of 16d1cfe on 8 cores
(the time from each run's start to its log's end, with up to eight runs at once, so the times
add up to about the core-minutes), beside the CI run of 7e6774d:

| Bench or fault | Runs | Time each, s (mean, least to most) | Total, minutes | Total in CI 7e6774d, minutes |
|---|---|---|---|---|
| link | 10 | 82 (77 to 86) | 13.6 | 20.2 |
| offset | 100 | 8 (6 to 12) | 14.0 | 24.2 |
| decide | 102 | 6 (5 to 9) | 10.8 | 11.3 |
| energy | 1 | 239 | 4.0 | 5.6 |
| idle | 4 | 38 (37 to 40) | 2.6 | 2.9 |
| model (block decks and its whole-logic link, side by side) | 1 | 245 | 4.1 | 5.2 |
| logic | 1 | 1 | 0.0 | 0.0 |
| flow | 1 | 112 | 1.9 | 1.8 |
| equivalence (two decks side by side at each point) | 2 | 374 (368 to 380) | 12.5 | 16.9 |
| fault launch_flop_pins_swapped (link at tt) | 1 | 81 | 1.3 | 2.0 |
| fault pullup_drain_on_vdd (energy) | 1 | 219 | 3.6 | 5.8 |
| fault mission_pins_reversed (equivalence at ss_cold) | 1 | 359 | 6.0 | 10.1 |
| fault checker_latency_short (logic) | 1 | 1 | 0.0 | 0.0 |
| core configuration (decide on the core alone, and its LVS fault) | 3 | | 0.2 | 0.2 |

signoff starts the spec runs in the order of the specification's rows, so the equivalence
bench's whole-logic decks come last, and the faults run after the spec check: 694 s of spec and
360 s of faults in the run of 16d1cfe. Three changes made the difference from 7e6774d
(doc/design_notes.md, "Settling wait, solver and trip search"): the link deck lets the step grow
in the 2 us of power-up and settling before the first clock edge, which held 42009 of a run's
103503 time points at 50 ps, and keeps every bit within 2.4 ps of the 50 ps reference at all
ten points; the link and energy decks take the KLU solver at the same time points, the energy
and equivalence figures unchanged; and the offset bench stops its ramp 20 decisions past each
sample's rising trip point and 4.5 past its falling one, every trip point within one 1 mV step
of the ramp over the whole span. The whole-logic decks also ran faster than KLU alone explains,
with fewer memory-heavy runs beside them. The same CI content held to two cores took 2603 s
(43.4 minutes) and 83.0 core-minutes, spec 2144 s and faults 425 s. There the energy and model
benches' whole-logic decks took 418 and 386 s, against 239 and 245 s on eight cores (side by
side in both runs), so two cores counted more core-minutes than eight this time, where the runs
of 7e6774d and 25fc863 had it the other way round; the cause was not looked into.

The plan's budget asks for 20 minutes and 60 core-minutes on 8 cores, with 90 core-minutes and
the two-core hour held. The 8-core wall time (18.0 and 16.0 minutes), the 90 core-minute bound and the
two-core hour are met. The 60 core-minute aim is missed after four recorded attempts (the
equivalence setting, the offset and decide settings, the narrower offset ramp, and this one),
with 73.8 core-minutes on eight cores (79.5 in the other run of the same content) and 83.0 on
two the best figures. What is left is mostly
work that no setting tried here removes: six runs of the whole test logic on transistors (the
energy and model benches, both equivalence points and two faults), 4 to 6 minutes each, of
which about 40 s is ngspice's subcircuit expansion of the kit cells, the link bench's 50 ps
step over the 127 bits, and 202 sampled offset and decide runs. doc/design_notes.md ("CI time
against the budget") records each attempt and what was measured and not tried.

The CI run of 72812a0, held to two cores, added the bus configuration: 244.8 core-minutes and
7652 s, the bus 159.6 core-minutes of it (link 45.6, offset 37.3, equivalence 31.6, decide 25.7),
past the plan's bounds and past the two hours in which a CI run must finish to land. Five changes
followed (doc/design_notes.md, "CI time with the four-lane bus"): the link and bus link decks
hold their 50 ps step only in windows around the clock edges, a third fewer time points, every
bit within 2.35 ps of the 50 ps reference at every point of their rows; the bus's decision rows
read 100 samples at reltol 1e-4 (every decision kept, 1400 time points a sample against 3400)
and its clock-to-output rows four runs at the kept 1e-5 (benches/bus_clock.sp); the equivalence
bench runs its two decks one after the other, so that it keeps to the one core that signoff
counts for it; and with four cores or more `make signoff` runs the bus's configuration on five
eighths of them beside the others (`make signoff JOBS=N` sets the count). Run time by bench in
the CI run of 9b76986 on 8 cores (the time from each run's start to its log's end, with up to
eight runs at once):

| Bench or fault | Link configuration: runs, time each (s), total (min) | Bus configuration: runs, time each (s), total (min) |
|---|---|---|
| link | 10, 45 (42 to 49), 7.5 | 9, 227 (195 to 256), 34.0 |
| offset | 100, 8 (5 to 12), 12.5 | 100, 20 (13 to 24), 32.8 |
| equivalence (two decks one after the other at each point) | 2, 329 (317 to 340), 11.0 | 2, 876 (826 to 925), 29.2 |
| decide | 102, 5 (4 to 8), 8.7 | 100, 6 (5 to 11), 10.7 |
| clock (bus only) | | 4, 9 (9 to 10), 0.6 |
| energy | 1, 245, 4.1 | 1, 416, 6.9 |
| model | 1, 247, 4.1 | |
| idle | 4, 30 (28 to 33), 2.0 | 4, 76 (70 to 78), 5.0 |
| flow | 1, 113, 1.9 | 1, 76, 1.3 |
| logic | 1, 2, 0.0 | 1, 1, 0.0 |
| faults | 4: mission_pins_reversed 337 s, pullup_drain_on_vdd 162 s, launch_flop_pins_swapped 40 s, checker_latency_short 2 s; 9.0 | 2: bus_lanes_crossed 180 s, bus_lanes_tapped_wrong 7 s; 3.1 |
| all | 226 runs, 60.8 | 224 runs, 123.7 |

The link configuration took 1140 s of spec and 338 s of faults on three cores and the drawn core
9 s after it; the bus took 1508 s of spec and 180 s of faults on five, and set the wall time.
Against the plan's budget with the bus: the 8-core wall time, 28.6 minutes, is within 30; the
core-minutes, 185.5, are over 120, after the attempts recorded in doc/design_notes.md, and the
bus's 123.7 alone exceed what the plan left it (about 40); the two-core wall time of this
content was not measured, since only one whole CI run was made, on 8 cores. signoff/pending
keeps the row.

| Target | What it does | In CI |
|---|---|---|
| make logic | synthesises each end's test logic, build/logic/*.v, the kit-cell subcircuits *.spice and the link bench's mission netlists *_mission.spice | yes |
| make layout | draws the core, build/layout/ellsi_rx_core.mag, .gds and .lef, and ellsi_lane and ellsi_ref as their own .mag and .gds | yes |
| make layout-picture | doc/ellsi_rx_core.png from the GDS | no |
| make phase-sweep | the clk_rx phase sweep on the extracted core, doc/phase_sweep.md and its plots (306 runs without the mismatch samples, 63 with them; about two and a half hours on 8 cores beside a CI run) | no |
| make crossings | each block's shortest bench at the crossings of benches/crossings.toml | no |
| make test-mode | the self-test on transistors as the tester runs it, at tt and ss_cold, VL 0.35 and 0.60 V, at a 50 ps step (about 50 minutes a run, four at once) | no |
| make model-record | errors against VL at every corner from the model, 100 x 127 bits with 12 mV sigma of offset, doc/model_record.md (about 50 minutes on 2 cores) | no |
| make noise | the StrongARM's input noise, an estimate from .noise, at every corner | no |
| make energy-split | the whole macro at tt and VL 0.40 V with each part on its own supply (benches/energy_split.sp) | no |
| make energy-corners | the energy bench at every corner and at VL 0.35, 0.40 and 0.60 V, twelve runs | no |
| make datasheet-plots | the datasheet's plots from named runs | no |

## Documents

| File | Content |
|---|---|
| doc/design_review.rst | findings of the plan's review, their fixes and what covers them |
| doc/design_notes.md | design failures met on the way, and one-off design runs |
| doc/datasheet.md | the macro for an integrator: pins, conditions, figures, tester procedure |
| doc/self_test.md | the self-test logic, its timing and the tester procedure |
| doc/model_record.md | the model's long record against VL, generated by scripts/model_record.py |
| doc/phase_sweep.md | the clk_rx phase sweep, generated by scripts/phase_sweep.py |
