# Ellsi

Ellsi is a low-swing on-chip link macro for SKY130. It carries one bit at 50 Mb/s over a 5 mm
met3 route with a swing of 0.35 V. The transmitter drives the line between ground and a
low-swing rail VL through NMOS devices. The receiver compares the line end with VL/2 from its
own resistor divider in a clocked PMOS-input StrongARM, so no block draws static bias current.
A PRBS7 generator at the transmitter and a checker at the receiver let a production tester
prove every part. The four-lane bus places the same cells four times on one clock, one VL and
one reference. The receiver core and the driver are drawn in Magic, and every bench that holds
them simulates their extracted layout. doc/datasheet.md describes the macro for an integrator.

## Block diagram

```
              TX end                                route                     RX end
 din ──►┌─────┐   ┌──────┐   ┌─────────┐   ┌──────────────┐   ┌──────────────────────────────────┐
        │ mux │──►│ flop │──►│ driver  │──►│ 5 mm met3 RC │──►│ StrongARM ──► SR latch ──► dout  │──► dout
 PRBS7 ►└─────┘   └──────┘   │ NMOS pp │   └──────────────┘   │    ▲                             │   │
 gen       ▲ test_en  ▲ clk_tx└─────────┘                     │  vref ◄── divider + MIM ◄── VL   │   ▼
                                  ▲ VL                        └────────────▲ clk_rx ────────────┘ checker ──► err[7:0], done, pass
```

## Results

CI (.ci/run on a clean clone, empty HOME) runs `signoff run` on all four configurations. Every
figure below is from the CI run of 829a1d6 held to two cores, the first with the drawn driver in
every bench that carries it (SIGNOFF PASS on all four). Each figure is the worst over the row's
corners, VL values, lanes and samples, and "From" says what was simulated.

Link, signoff/ellsi.toml (rows marked "ours" are the project's own, the rest are locked):

| Row | Limit | CI 829a1d6 | Margin | Conditions | From | Status |
|---|---|---|---|---|---|---|
| errors_typical | at most 0 bits | 0 | | tt, VL 0.35 V | extracted core and driver | met |
| errors | at most 0 bits | 0 | | every corner, VL 0.35 and 0.60 V | extracted core and driver | met |
| errors_vl030 | at most 0 bits | 0 | | tt, VL 0.30 V | extracted core and driver | met |
| errors_vl025 (stretch) | at most 0 bits | 0 | | tt, VL 0.25 V | extracted core and driver | met |
| offset_sigma | at most 12 mV | 9.73 mV | 2.27 mV | tt, 100 samples | extracted core | met |
| offset_sigma_stretch (stretch) | at most 8 mV | 9.73 mV | -1.73 mV | tt, 100 samples | extracted core | missed, pending |
| decision | at most 0 decisions | 0 | | ss_cold, 100 samples | extracted core | met |
| clock_to_output | at most 5 ns | 3.168 ns | 1.83 ns | ss_cold | extracted core | met |
| energy_per_bit | at most 750 fJ | 464.19 fJ | 286 fJ | tt, VL 0.40 V, whole macro | extracted core and driver | met |
| reference_current | at most 2 uA | 1.478 uA | 0.52 uA | ff_hot, VL 0.60 V | extracted core and driver | met |
| idle_vdd_current | at most 1 uA | 0.112 uA | 0.89 uA | ff_hot, VL 0.60 V | extracted core and driver | met |
| model_energy | at most 15 % | 0.37 % | 14.6 % | tt, VL 0.40 V | model against the whole macro | met |
| logic_bench | at most 0 checks | 0 | | no corner | RTL and gate netlists in Icarus | met |
| flow_violations | at most 0 violations | 0 | | no corner | stock flow on the test logic | met |
| flow_slack | at least 0 ns | 0.135 ns | 0.135 ns | hold at fast_cold | stock flow on the test logic | met |
| energy_errors (ours) | at most 0 bits | 0 | | tt, VL 0.40 V, whole macro | extracted core and driver | met |
| equivalence_delay_ss_cold (ours) | at most 20 ps | 1.41 ps | 18.6 ps | ss_cold, VL 0.35 V | extracted core and driver | met |
| equivalence_errors_ss_cold (ours) | at most 0 bits | 0 | | ss_cold, VL 0.35 V | extracted core and driver | met |
| equivalence_delay_ss_hot (ours) | at most 20 ps | 4.29 ps | 15.7 ps | ss_hot, VL 0.60 V | extracted core and driver | met |
| equivalence_errors_ss_hot (ours) | at most 0 bits | 0 | | ss_hot, VL 0.60 V | extracted core and driver | met |

Drawn receiver core, signoff/ellsi_core.toml, and drawn driver, signoff/ellsi_driver.toml (the
driver's limits are the project's own, from the timing budget):

| Row | Limit | Figure | Margin | Conditions | From | Run | Status |
|---|---|---|---|---|---|---|---|
| clock_to_output (core) | at most 5 ns | 3.202 ns | 1.80 ns | ss_cold | extracted core alone | CI 829a1d6 | met |
| core DRC, LVS, extraction, LEF | no error, match, extracted, pass | no error, 43 devices and 6 ports match, 280.3 fF of wiring, pass | | | ellsi_rx_core GDS | CI 829a1d6 | met |
| line_settle (driver) | at most 5.0 ns after d | 4.298 ns | 0.70 ns | line end within 10% of its final level through the 20-section route, ss_cold and ss_hot, VL 0.35 and 0.60 V, with the residue 9 ns after d printed beside it (4.34 mV at most) | extracted driver | CI 829a1d6 | met |
| driver DRC, LVS, extraction, LEF | no error, match, extracted, pass | no DRC error, 12 devices and 5 ports match, 18.77 fF of wiring, LEF pass | | | ellsi_driver GDS | CI 829a1d6 | met |

Four-lane bus, signoff/ellsi_bus.toml, whose own limits apply the specification's to each lane:

| Row (one per lane where named _laneK) | Limit | CI 829a1d6 | Margin | Conditions | From | Status |
|---|---|---|---|---|---|---|
| errors_typical_lane0 to 3 | at most 0 bits | 0 on every lane | | tt, VL 0.35 V | extracted lanes, reference and driver | met |
| errors_lane0 to 3 | at most 0 bits | 0 on every lane | | every corner, VL 0.35 and 0.60 V | as above | met |
| errors_vl030_lane0 to 3 | at most 0 bits | 0 on every lane | | tt, VL 0.30 V | as above | met |
| offset_sigma | at most 12 mV | 9.30 mV | 2.70 mV | inner lane 1, neighbours deciding, tt, 100 samples | extracted lanes and reference | met |
| decision_lane0 to 3 | at most 0 decisions | 0 on every lane | | ss_cold, VL 0.35 V, 100 samples | extracted lanes and reference | met |
| clock_to_output_lane0 to 3 | at most 5 ns | 3.154 ns | 1.85 ns | ss_cold, VL 0.60 V | extracted lanes and reference | met |
| energy_per_bit_per_lane | at most 750 fJ | 475.56 fJ | 274 fJ | tt, VL 0.40 V, whole bus | extracted lanes, reference and driver | met, above the single link (pending) |
| energy_errors | at most 0 bits | 0 | | tt, VL 0.40 V, whole bus | as above | met |
| reference_current | at most 2 uA | 1.481 uA | 0.52 uA | ff_hot, VL 0.60 V, one divider | extracted lanes, reference and driver | met |
| idle_vdd_current_per_lane | at most 1 uA | 0.104 uA | 0.90 uA | ff_hot, VL 0.60 V | as above | met |
| logic_bench | at most 0 checks | 0 | | no corner | RTL and gate netlists in Icarus | met |
| flow_violations | at most 0 violations | 0 | | no corner | stock flow, flow/bus_config.mk | met |
| flow_slack | at least 0 ns | 0.184 ns | 0.184 ns | slow and fast corners | stock flow | met |
| equivalence_delay_ss_cold | at most 20 ps | 18.02 ps | 1.98 ps | ss_cold, VL 0.35 V | extracted lanes, reference and driver | met |
| equivalence_errors_ss_cold | at most 0 bits | 0 | | ss_cold, VL 0.35 V | as above | met |
| equivalence_delay_ss_hot | at most 20 ps | 9.30 ps | 10.7 ps | ss_hot, VL 0.60 V | as above | met |
| equivalence_errors_ss_hot | at most 0 bits | 0 | | ss_hot, VL 0.60 V | as above | met |

Planted faults, each a patch that signoff applies to a copy:

| Fault | Slip planted | Caught by | Figure | Run |
|---|---|---|---|---|
| launch_flop_pins_swapped | the launch flop's CLK and D swapped in spice/ellsi_tx.spice | errors_typical | 64 bits | CI 829a1d6 |
| driver_vl_on_vdd | the driver's vl pin on VDD in spice/ellsi_tx.spice | energy_per_bit | 967.3 fJ | CI 829a1d6 |
| checker_latency_short | the checker's warm-up one register short in rtl/ellsi_checker.sv | logic_bench | 15 checks | CI 829a1d6 |
| mission_pins_reversed | the kept cells' first two pins reversed by scripts/netlist_spice.py | equivalence_errors_ss_cold | 64 bits | CI 829a1d6 |
| latch_inputs_crossed | the StrongARM outputs crossed into the SR latch in layout/ellsi_sa.tcl | LVS of ellsi_rx_core | caught | CI 829a1d6 |
| driver layout fault | the output pull-up's gate on pd in layout/ellsi_driver.tcl | LVS of ellsi_driver | caught, pd carries three NMOS gates in the layout | CI 829a1d6 |
| bus_lanes_crossed | lanes 1 and 2 crossed in spice/ellsi_bus_rx_core.spice | errors_typical_lane1 | 64 bits | CI 829a1d6 |
| bus_lanes_tapped_wrong | the bus generator's lanes on the wrong state bits in rtl/ellsi_bus_prbs7.sv | logic_bench (bus) | 2 checks | CI 829a1d6 |

### Pending and unmet

signoff/pending lists every row that is known to fail or that stands in for a check, with its
reason. `make test` prints it, and SIGNOFF OPEN means that everything that failed is on it.

| Key | What is unmet |
|---|---|
| offset_sigma_stretch | 9.73 mV against the 8 mV stretch goal on the kept core (CI 829a1d6). An earlier sizing (energy attempt 2) met it at 7.70 mV for 68 fJ a bit more. A stretch row gates nothing. |
| extracted_figure_label | signoff labels the link's and the bus's figures "on the schematic", although every run simulates the drawn cells extracted. scripts/check_extracted.py reads every run's netlist in `make signoff` and stands in for the label. |
| bus_energy_below_single | 475.56 fJ a bit per lane against the single link's 464.19 fJ (CI 829a1d6), where the plan expects less. The route carries the upper bound of the coupling between lanes ([notes](doc/design_notes.md#four-lane-bus-energy-per-lane-and-the-lane-coupling)). |
| ci_time_with_bus | 185.5 core-minutes on 8 cores in CI 9b76986 against 120, and 7806 s held to two cores in CI 829a1d6 against 100 minutes, past the 120 minutes within which a two-core CI run must finish (section "CI time"). |
| no row | the whole macro's 464.19 fJ a bit against the design goal of 400 fJ ([notes](doc/design_notes.md#energy-per-bit-against-the-400-fj-goal)). |
| no row | the sampling window (doc/phase_sweep.md, at least 7.00 ns either side of the fixed phase) was measured with the driver's schematic and has not been run again on the extracted driver ([notes](doc/design_notes.md#sampling-window-on-the-redrawn-core)). With the drawn driver the early edge comes later: at ss_cold and VL 0.35 V a clk_rx edge 1.01 ns after clk_tx fails. |
| no row | the bus's coupled disturbance on a quiet lane reaches +47.37 mV at ss_hot and VL 0.60 V (CI 829a1d6), above the plan's 15 mV residue budget, with no error counted. The bus's equivalence setting was not validated against a 50 ps reference on the bus, and with the extracted driver its ss_cold figure rose from 9.42 to 18.02 ps, 2 ps from the row, on single bits whose line crossing the setting resolves differently in the two decks ([notes](doc/design_notes.md#four-lane-bus-equivalence-with-the-extracted-driver)). The wires between its lanes and reference are not extracted until the bus core is drawn ([notes](doc/design_notes.md#four-lane-bus-figures-that-no-row-judges)). |

## Running it

```
make link    # the link bench at typical, VL 0.35 V
make test    # the tests and the whole sign-off
```

`make link` builds the netlists, the test logic and the layout from a clean clone and runs the
main job. `make test` runs the measurement tests, prints signoff/pending, runs `signoff run` on
every configuration in signoff/ and fails on any FAIL or ERROR. CI runs .ci/run, which installs
what is missing and calls `make test`.

The project needs ngspice, xschem, Magic, Netgen, KLayout with its Python module ($PYTHON_EXE),
Yosys with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, the
SKY130 kit under $PDK_ROOT, Python 3 (`make test` installs pytest with pip, and the plotting
targets install matplotlib), and `signoff`, the sign-off command that judges every row. Only a
last line of SIGNOFF PASS is signed off.

The leaf cells are schematics in xschem/, the blocks above them hand SPICE in spice/, the
layouts Tcl in layout/ and the self-test logic SystemVerilog in rtl/. doc/self_test.md describes
the self-test, doc/design_review.rst the plan's review findings and what covers them, and
doc/design_notes.md the failures met, the one-off design runs, CI's history and every make
target ([Make targets](doc/design_notes.md#make-targets)).

## Drawn cells

![ellsi_rx_core](doc/ellsi_rx_core.png)

The receiver core ellsi_rx_core places the lane (ellsi_lane: StrongARM, its clock buffer and the
SR latch) beside the reference (ellsi_ref: divider and MIM), each its own Magic cell and GDS,
and measures 59.86 x 70.10 um (4200.7 um², CI 829a1d6). The input pair is a common-centroid
quad ([floorplan and extraction](doc/design_notes.md#drawn-receiver-core-floorplan-and-extraction)).

![ellsi_driver](doc/ellsi_driver.png)

The driver ellsi_driver (layout/ellsi_driver.tcl), the predriver and the NMOS output stage,
measures 7.70 x 9.20 um (70.84 um²) with 18.77 fF of extracted wiring (CI 829a1d6). Its
figures at each corner are in [the notes](doc/design_notes.md#drawn-driver-line-settling).
`make layout` writes every GDS and LEF abstract into build/layout, and doc/datasheet.md gives
the pins of the macro's two ends.

| Pin | Core (ellsi_rx_core) | Lane (ellsi_lane) | Driver (ellsi_driver) | LEF direction |
|---|---|---|---|---|
| line | met3, top edge | met2, left edge | met3, top edge | input (core), output (driver) |
| d | | | met2, bottom edge | input |
| vref | inside the core | met2, left edge | | |
| clk_rx | met2, top edge | met2, top edge | | input, use clock |
| dout | met2, right edge | met2, right edge | | output |
| vdd | met2, top edge | met2, top edge | met1, left edge (top rail) | inout, use power |
| vl | met3, top edge | | met2, left edge (on the top rail) | inout, use power |
| vss | met2, bottom edge | met2, left edge | met1, left edge (bottom rail) | inout, use ground |

## Four-lane bus

The bus carries four bits over four shielded 5 mm met3 routes, from four launch flops and four
ellsi_driver cells to four ellsi_lane cells on one ellsi_ref with 9 pF of MIM added in hand
SPICE. One generator (lane k takes state bit 2k) and one checker with lane_err[3:0] serve all
lanes. Every bus run simulates the extracted lane, reference and driver, which
scripts/check_extracted.py confirms. doc/datasheet.md ("Four-lane bus") gives its pins.

## CI time

Each run is the whole .ci/run on a clean clone with an empty HOME, on this 8-core machine or held
to two cores with `taskset -c 0,1`. The budget is the plan's with the bus. 829a1d6 adds the drawn
driver's configuration, so it was timed on two cores and not on 8.

| Figure | Budget | CI 9b76986, 8 cores | CI 829a1d6, two cores |
|---|---|---|---|
| wall time | 30 min on 8 cores, 100 min on two | 1714 s (28.6 min) | 7806 s (130.1 min) |
| core-minutes | 120 | 185.5 | 249.1 |
| bus configuration, core-minutes | about 40, what the link leaves of 120 | 123.7 | 164.3 |
| SIGNOFF | PASS | PASS on all three | PASS on all four |

Time by bench, from each run's start to its log's end (scripts/ci_times.py), with up to eight
runs at once in 9b76986 and two in 829a1d6:

| Configuration or bus bench | Runs | CI 9b76986, time each (s) | CI 9b76986, total (min) | CI 829a1d6, total (min) |
|---|---|---|---|---|
| bus link | 9 | 227 (195 to 256) | 34.0 | 46.5 |
| bus offset | 100 | 20 (13 to 24) | 32.8 | 45.5 |
| bus equivalence (two decks one after the other) | 2 | 876 (826 to 925) | 29.2 | 34.9 |
| bus decide | 100 | 6 (5 to 11) | 10.7 | 13.2 |
| bus clock | 4 | 9 (9 to 10) | 0.6 | 1.0 |
| bus energy | 1 | 416 | 6.9 | 9.2 |
| bus idle | 4 | 76 (70 to 78) | 5.0 | 6.7 |
| bus flow and logic | 2 | 76 and 1 | 1.3 | 1.9 |
| bus faults (bus_lanes_crossed, bus_lanes_tapped_wrong) | 2 | 180 and 7 | 3.1 | 5.5 |
| bus configuration in all | 224 | | 123.7 | 164.3 |
| link configuration in all | 226 | | 60.8 | 81.7 |
| drawn core and drawn driver configurations | | core 9 s of wall time | | 0.3 and 1.3 |

The 30 minutes on 8 cores were met by 9b76986, the last run on 8 cores. The 120 core-minutes
are missed after eight recorded attempts, and held to two cores CI took 130.1 minutes, past the
plan's 100 and past the 120 within which a run must finish to land. Its runs took 1.0 to 1.8
times as long as in 9b76986 on the same decks, and the machine itself ran slower that day; the
two causes were not separated ([CI runs](doc/design_notes.md#ci-runs-and-their-time),
[attempts](doc/design_notes.md#ci-time-with-the-four-lane-bus)).
