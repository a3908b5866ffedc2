# Ellsi

Ellsi is a low-swing on-chip link macro for SKY130. It carries one bit at 50 Mb/s over a 5 mm
met3 route with a swing of 0.35 V. The transmitter drives the line between ground and a
low-swing rail VL through NMOS devices. The receiver compares the line end with VL/2 from its
own resistor divider in a clocked PMOS-input StrongARM, so no block draws static bias current.
A PRBS7 self-test for production testers will sit at both ends (see doc/self_test.md).

The link is built as first-cut transistors. The four leaf cells are xschem schematics, the
blocks above them are hand SPICE, and every figure below comes from the schematic. Nothing is
drawn yet.

## Block diagram

```
              TX end                          route                     RX end
 din ──►┌──────┐   ┌─────────┐   ┌──────────────┐   ┌──────────────────────────────────┐
        │ flop │──►│ driver  │──►│ 5 mm met3 RC │──►│ StrongARM ──► SR latch ──► dout  │──► dout
        └──────┘   │ NMOS pp │   └──────────────┘   │    ▲                             │
          ▲ clk_tx └─────────┘                      │  vref ◄── divider + MIM ◄── VL   │
                        ▲ VL                        └────────────▲ clk_rx ────────────┘
```

| Block | Source | Content |
|---|---|---|
| ellsi_driver | xschem/ellsi_driver.sch | break-before-make predriver on VDD, NMOS pull-up to VL, NMOS pull-down to ground |
| ellsi_ref | xschem/ellsi_ref.sch | res_high_po divider from VL, vref at its midpoint, cap_mim_m3_1 decoupling |
| ellsi_sa | xschem/ellsi_sa.sch | clock buffer and PMOS-input StrongARM, outputs low in reset |
| ellsi_srlatch | xschem/ellsi_srlatch.sch | inverters, NAND SR latch and output buffer |
| ellsi_tx | spice/ellsi_tx.spice | kit flop launching din on the rising edge of clk_tx, then the driver |
| ellsi_rx_core | spice/ellsi_rx_core.spice | reference, StrongARM and SR latch |
| ellsi_rx | spice/ellsi_rx.spice | receiver core |
| ellsi_route | spice/ellsi_route.spice | 20 RC sections of met3 for the benches, values from scripts/route_caps.py |

The receiver samples on the rising edge of clk_rx, the inverted 50 MHz clock, so the sample
falls 10 ns after launch. dout holds through the StrongARM's reset, and the system registers it
on the falling edge of clk_rx.

## Results

Every row of the specification, as printed by `signoff run signoff/ellsi.toml` in one run of
CI on a clean clone. All figures come from the schematic, and each is the worst over the row's
corners, VL values and mismatch samples. The planted fault (the StrongARM outputs crossed into
the SR latch) makes errors_typical fail, as it must.

| Row | Limit | Figure | Where | Status | Run |
|---|---|---|---|---|---|
| errors_typical | at most 0 bits | 0 | tt, VL 0.35 V | met | signoff run, schematic |
| errors | at most 0 bits | 0 | every corner, VL 0.35 and 0.60 V | met | signoff run, schematic |
| errors_vl030 | at most 0 bits | 0 | tt, VL 0.30 V | met | signoff run, schematic |
| errors_vl025 (stretch) | at most 0 bits | 0 | tt, VL 0.25 V | met | signoff run, schematic |
| offset_sigma | at most 12 mV | 8.82 mV | tt, 100 samples | met | signoff run, schematic |
| offset_sigma_stretch (stretch) | at most 8 mV | 8.82 mV | tt, 100 samples | missed, listed in signoff/pending | signoff run, schematic |
| decision | at most 0 decisions | 0 | ss_cold, 100 samples | met | signoff run, schematic |
| clock_to_output | at most 5 ns | 1.73 ns | ss_cold | met | signoff run, schematic |
| energy_per_bit | at most 750 fJ | 337.9 fJ | tt, VL 0.40 V | met | signoff run, schematic |
| reference_current | at most 2 uA | 1.48 uA | ff_hot, VL 0.60 V | met | signoff run, schematic |
| idle_vdd_current | at most 1 uA | 0.18 uA | ff_hot, VL 0.60 V | met | signoff run, schematic |
| model_energy | at most 15 % | none | tt | pending, the model is not built | signoff run, not measured |
| logic_bench | at most 0 checks | none | | pending, the self-test logic is not built | signoff run, not measured |
| flow_violations | at most 0 violations | none | | pending, the self-test logic is not built | signoff run, not measured |
| flow_slack | at least 0 ns | none | | pending, the self-test logic is not built | signoff run, not measured |

Rows still pending stand in signoff/pending with their reasons, and design runs outside CI
are recorded in doc/design_notes.md.

## Running it

The project needs ngspice, xschem, the SKY130 kit under $PDK_ROOT, Python 3 (`make test`
installs pytest with pip), and `signoff`, the sign-off command that judges every row. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make link    # the link bench at typical, VL 0.35 V
make test    # the tests and the whole sign-off
```

`make link` builds the netlists and runs the main job. `make test` runs the measurement tests,
prints signoff/pending and runs the whole sign-off. CI runs .ci/run, which installs what is
missing and calls `make test`. On this 8-core machine the whole of CI took 1240 s and
1318 s (about 21 and 22 minutes) in two runs on clean clones, against an aim of 30 minutes.
In the second the sign-off's rows took 1151 s and the planted fault 162 s.

## Documents

| File | Content |
|---|---|
| doc/design_review.rst | findings of the plan's review, their fixes and what covers them |
| doc/design_notes.md | design failures met on the way, and one-off design runs |
| doc/self_test.md | rules for the self-test logic and the tester procedure |
