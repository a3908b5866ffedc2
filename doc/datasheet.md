# Ellsi datasheet

Ellsi carries one data bit at 50 Mb/s across a 5 mm met3 route on SKY130 with a wire swing of
0.35 V. The transmitter (ellsi_tx) launches din on the rising edge of clk_tx from a kit flop and
drives the line between ground and the low-swing rail VL through NMOS devices. The receiver
(ellsi_rx) compares the line end with VL/2 from its own res_high_po divider in a clocked
PMOS-input StrongARM on the rising edge of clk_rx, and an SR latch holds the decision on dout
until the next one. Neither end draws bias current, so the divider is the macro's only static
load. A PRBS7 generator at the transmitter and a checker at the receiver let a production tester
prove the part through test_en.

The receiver core (divider, StrongARM and SR latch) and the driver are drawn in Magic. Every
figure below marked "extracted core" comes from a run that simulated the core's extracted layout
beside the kit flop, the kit cells of the test logic and the route model; the figures of CI
16d1cfe and 9b76986 had the driver's schematic beside it, and those marked "extracted core and
driver" simulated the driver's extracted layout as well. The test logic has no drawn layout
yet.

## Pins

Transmitter end, ellsi_tx:

| Pin | Direction | Description |
|---|---|---|
| din | in | data bit, taken by the launch flop on the rising edge of clk_tx when test_en is low |
| clk_tx | in | 50 MHz system clock |
| test_en | in | 1 replaces din with the PRBS7 generator and clocks the generator |
| test_rst_n | in | low sets the generator to 7'h7F (asynchronous) |
| line | out | low-swing line, 0 to VL, to the route |
| vdd | supply | 1.8 V core supply, predriver, flop and test logic |
| vl | supply | low-swing rail, pull-up of the driver |
| vss | ground | |

Receiver end, ellsi_rx:

| Pin | Direction | Description |
|---|---|---|
| line | in | end of the route |
| clk_rx | in | clk_tx inverted, the StrongARM decides on its rising edge |
| test_en | in | 1 clocks the checker |
| test_rst_n | in | low clears the checker, err, done and pass (asynchronous) |
| dout | out | received bit, full swing, held from one decision to the next, drives a nearby flop |
| err[7:0] | out | bits that differed from the sequence since reset, saturating at 255 |
| done | out | 1 once the checker has compared 127 bits |
| pass | out | done and err = 0 |
| vdd | supply | 1.8 V core supply, StrongARM, SR latch and test logic |
| vl | supply | low-swing rail, top of the reference divider |
| vss | ground | |

In mission mode test_en and test_rst_n are held low. Each end's clock gate (one kit AND or NOR
cell) then holds its test flops' clock low, din passes the test mux, and err, done and pass stay
at 0. test_en may change only ahead of a test reset or after the result has been read, because
the plain gate can clip one clock pulse when it changes (doc/self_test.md).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| VL, every corner | 0.35 | 0.35 | 0.60 | V |
| VL, typical process, 1.80 V and 27 C only | 0.30 | | | V |
| Data rate | | 50 | | Mb/s |
| clk_tx | | 50 | | MHz |
| clk_rx | | clk_tx inverted | | |
| Settling after VDD and VL are up, before the first bit counts | 2 | | | us |

VL must come from a supply that the system provides. It feeds the driver's pull-up and the
reference divider, and the receiver's threshold follows it (VL/2). No trim is applied, so every
offset figure is untrimmed.

## Timing

A bit launched on the rising edge k of clk_tx settles at the line end before the rising edge of
clk_rx half a period later, where the StrongARM decides it. dout then settles within the clock
to output delay below, and the system registers it on edge k + 1 of clk_tx, which is the falling
edge of clk_rx. The latency from din to the system register is therefore one clock cycle. dout
holds its value through the StrongARM's reset, so the system register sees a stable level for
the rest of the period.

Clock to output runs from clk_rx at 50% of VDD to dout at 90% of VDD rising or 10% falling,
with 60 mV of input either side of VL/2 and one kit flop (sky130_fd_sc_hd__dfxtp_1) on dout with
no wire. A wire on dout adds to it, so the system register should sit beside the receiver.

### Sampling window

`make phase-sweep` moves the clk_rx edge over the whole 20 ns period at every corner and at VL
0.35 and 0.60 V, on the extracted core, and a phase passes when both VL values count no error in
127 bits. Each edge is located to 0.1 ns at a 50 ps largest step and confirmed at 25 ps
(doc/phase_sweep.md, which names the runs). The nominal phase of clk_rx is 10.01 ns after
clk_tx, and each margin runs from there to the last passing point.

| Corner | Window, last passing points | Margin, early / late |
|---|---|---|
| tt | 1.01 to 18.51 ns | 9.00 / 8.50 ns |
| ss_cold | 1.01 to 17.01 ns | 9.00 / 7.00 ns |
| ss_hot | 1.51 to 17.81 ns | 8.50 / 7.80 ns |
| ff_hot | 0.81 to 19.01 ns | 9.20 / 9.00 ns |

The sweep ran with the driver's schematic. With the drawn driver the early edge comes later: at
ss_cold and VL 0.35 V a clk_rx edge 1.01 ns after clk_tx fails.

![sampling window at ss_cold](phase_window_ss_cold.png)

The window opens once the new bit's line end has crossed VL/2 at the decision and closes when
dout no longer reaches the system register before the next clk_tx edge. The late edge is
earliest at ss_cold, where clock to output is longest. At tt and VL 0.35 V the last passing point of each edge ran again over 20 fixed-seed mismatch
samples at 50 ps. At 18.51 ns every sample passed. At 1.01 ns two of the 20 counted 32 errors,
and at 1.11 ns every sample passed, so the window that all 20 samples pass at tt is 1.11 to
18.51 ns, with margins of 8.90 and 8.50 ns.

## Specification

The table gives every row of the specification with its figure over the corners where it is
judged. Typ is the figure at tt (1.80 V, 27 C), and Min and Max span the row's corners, VL values
and samples. A row that is one figure at tt alone (a sigma, or the energy) has only Typ. Every
figure comes from CI 829a1d6, `signoff run` of signoff/ellsi.toml and signoff/ellsi_core.toml in
CI on a clean clone of commit 829a1d6 held to two cores: the redrawn core and the driver,
extracted, with the self-test logic of both ends synthesised on transistors in mission mode. The
link bench there carries each end's mission netlist and the energy bench each end's whole logic.
Every row but energy_per_bit and model_energy gave the figure of CI 16d1cfe, whose driver was
its schematic.

| Row | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|
| errors_typical, tt, VL 0.35 V | 0 | 0 | 0 | at most 0 bits | extracted core and driver |
| errors, every corner, VL 0.35 and 0.60 V | 0 | 0 | 0 | at most 0 bits | extracted core and driver |
| errors_vl030, tt, VL 0.30 V | 0 | 0 | 0 | at most 0 bits | extracted core and driver |
| errors_vl025 (stretch), tt, VL 0.25 V | 0 | 0 | 0 | at most 0 bits | extracted core and driver |
| offset_sigma, tt, 100 samples | | 9.73 mV | | at most 12 mV | extracted core |
| offset_sigma_stretch (stretch) | | 9.73 mV | | at most 8 mV, missed | extracted core |
| decision, ss_cold, 100 samples, VL 0.35 and 0.60 V | 0 | not run at tt | 0 | at most 0 wrong decisions | extracted core |
| clock_to_output, ss_cold and ss_hot (link configuration) | 2.19 ns | not run at tt | 3.17 ns | at most 5 ns | extracted core |
| clock_to_output, ss_cold and ss_hot (core configuration) | 2.21 ns | not run at tt | 3.20 ns | at most 5 ns | extracted core |
| energy_per_bit, tt, VL 0.40 V, test logic in mission mode | | 464.19 fJ | | at most 750 fJ | extracted core and driver |
| reference_current, VL 0.60 V | 1.19 uA | 1.35 uA | 1.48 uA | at most 2 uA | extracted core and driver |
| idle_vdd_current, VL 0.60 V, test logic in mission mode | 0.005 uA | 0.006 uA | 0.112 uA | at most 1 uA | extracted core and driver |
| model_energy, tt, VL 0.40 V | | 0.37 % | | at most 15 % | model against the whole macro with the extracted core and driver |
| logic_bench | | 0 | | at most 0 failed checks | logic simulation (Icarus) of the RTL around the model, reset test on RTL and gates |
| flow_violations | | 0 | | at most 0 violations | stock flow on sky130_fd_sc_hd |
| flow_slack, slow and fast corners, 5% derate | | 0.135 ns | | at least 0 ns | stock flow on sky130_fd_sc_hd, hold at ff_n40C_1v95 |

The stretch row on offset sigma is missed on the kept core (doc/design_notes.md) and gates
nothing. One energy attempt met it at 7.70 mV for 68 fJ a bit more, and was not kept. The flow
row's slack is the worst of setup and hold over the flow's four timing corners; setup has more
than 5 ns of slack at 50 MHz everywhere.

### Lowest VL with no error

The lowest-VL runs are link bench runs (127 PRBS7 bits after the preamble, each end's mission
netlist, extracted redrawn core) with no mismatch, `signoff sim signoff/ellsi.toml link --corner
C --at vl=...`, run outside CI on commit f5b32f0. VL went down from 0.04 V (0.14 V at ss_cold) in
steps of 0.01 or 0.02 V until a run counted errors, 22 runs in all.

| Corner | Lowest VL with no error | First failing VL | VL run |
|---|---|---|---|
| tt | 0.02 V | 0.01 V, 63 errors in 127 | 0.04, 0.03, 0.02, 0.01 V |
| ss_cold | 0.01 V | 0.005 V, 58 errors in 127 | 0.14, 0.12, 0.10, 0.08, 0.06, 0.04, 0.03, 0.02, 0.01, 0.005 V |
| ss_hot | 0.02 V | 0.01 V, 63 errors in 127 | 0.04, 0.03, 0.02, 0.01 V |
| ff_hot | 0.03 V | 0.02 V, 63 errors in 127 | 0.04, 0.03, 0.02 V |

The failing points are consistent with VL/2 falling to about the corner's offset without
mismatch (-8 to -9 mV at tt, ss_hot and ff_hot and -5 mV at ss_cold in the model record at VL
0.25 V), and there about half the bits are wrong (PRBS7 has 64 ones and 63 zeros). This reading
was not checked against the waveforms. The first drawn core, when the link bench still carried
the whole test logic (commits a679728 and 6778ec1), held only to 0.15 V at ss_cold and counted
18 errors at 0.10 V, where the redrawn core counts none. At the other corners it was run down to
0.04 V only, with no error.

These runs hold the nominal receiver, so its offset is only the systematic part. A real part
adds its own mismatch, 9.73 mV sigma at tt on the redrawn core (CI 16d1cfe), so the usable floor is set by
the offset spread: a swing of VL has VL/2 of input either side of the threshold. The model record
(doc/model_record.md, `make model-record` on f5b32f0) counted no error from VL 0.25 to 0.60 V at
every corner over 100 parts with 12 mV sigma of offset, with a worst margin of 85 mV at 0.25 V.
Below 0.25 V that record was not run.
The link bench no longer prints the energy, so these runs give none. On the first drawn core
energy per bit rose again at the lowest VL. The likely cause, not separated by a
run, is the PMOS input pair turning harder on when the line sits near ground: at ff_hot it went
from 731.63 fJ at 0.20 V to 761.12 fJ at 0.04 V, and at tt from 557.10 fJ at 0.15 V to 566.10 fJ
at 0.04 V.

## Energy and static current

Energy per bit is the energy drawn from the macro's VDD and VL pins over the 127 PRBS7 bits,
divided by 127. It contains the predriver, the line swing on VL, the reference divider, the
StrongARM and its clock buffer, the SR latch and its output buffer, the launch flop and the
stopped test logic. It leaves out the system's drivers of din, clk_tx and clk_rx and
the system register on dout, which the benches supply from a separate bench supply.

The energy bench (benches/energy.sp) runs the whole macro, each end's whole test logic
included, in mission mode. At tt and VL 0.40 V, where the specification judges it, it gave
464.19 fJ per bit in CI 829a1d6 with the extracted driver, at its 20 ns largest step, against
750 fJ. With the driver's schematic it gave 451.21 fJ (CI 16d1cfe and 9b76986), and the corner
table, plot and split below were run with that schematic and have not been run again on the
drawn driver, which adds about 13 fJ at tt.

`make energy-corners` runs the same bench at every corner and at VL 0.35, 0.40 and 0.60 V, at a
20 ns largest step, the bench's own, which reads 0.084% above a 50 ps run without bypass at tt
(doc/design_notes.md).
The run was made on a clean clone of commit 7e6774d (the same figures as an earlier run on the
circuits of 0066c47), and every one of its runs counted no bit error.

| Corner | VL 0.35 V | VL 0.40 V | VL 0.60 V |
|---|---|---|---|
| tt, 1.80 V, 27 C | 440.93 fJ | 451.21 fJ | 511.75 fJ |
| ss_cold, 1.62 V, -40 C | 342.29 fJ | 353.42 fJ | 409.24 fJ |
| ss_hot, 1.62 V, 85 C | 365.79 fJ | 376.59 fJ | 437.79 fJ |
| ff_hot, 1.98 V, 85 C | 560.59 fJ | 570.42 fJ | 621.54 fJ |

Every corner stays below 750 fJ. A fast part at 1.98 V and 85 C costs about 27% more than a
typical one, and VL 0.60 V adds about 60 fJ to the figure at 0.40 V.

![energy per bit against VL](datasheet_energy.png)

`make energy-split` puts each part of the macro on its own supply (benches/energy_split.sp), at
tt and VL 0.40 V and the same 20 ns step (run at commit 54d300b, the same circuits):

| Part | Supply | Energy per bit |
|---|---|---|
| receiver core: clock buffer, StrongARM, SR latch, output buffer | VDD | 334.81 fJ |
| launch flop and the driver's predriver | VDD | 52.60 fJ |
| line | VL | 47.48 fJ |
| reference divider | VL | 7.18 fJ |
| transmitter test logic, stopped | VDD | 4.28 fJ |
| receiver test logic, stopped | VDD | 4.86 fJ |
| total, no bit error | | 451.21 fJ |

The receiver core's clock buffer, tail, xp and xn, the winning output and the SR latch's
inputs are charged to VDD on every cycle, so the core takes most of the energy, while the
line, which the low swing exists for, takes about 48 fJ.

In test mode (test_en high) the 33 flops of the generator and checker are clocked. `make
test-mode` (benches/test_mode.toml at tt and ss_cold, VL 0.35 and 0.60 V, whole test logic of both
ends, extracted core, 50 ps largest step without bypass) ran outside CI on commit 7e6774d.

| Corner | VL | err | done | pass | Energy per bit |
|---|---|---|---|---|---|
| tt | 0.35 V | 0 | 1 | 1 | 1580.63 fJ |
| ss_cold | 0.35 V | 0 | 1 | 1 | 1189.09 fJ |
| tt | 0.60 V | 0 | 1 | 1 | 1652.08 fJ |
| ss_cold | 0.60 V | 0 | 1 | 1 | 1256.42 fJ |

The self-test passes at both tester VL values at both corners. An earlier run of the same deck
at a 1 ns largest step counted 69 false errors at ss_cold and VL 0.60 V, which the 50 ps run of
the same point does not (doc/design_notes.md, "Self-test errors at ss_cold and VL 0.60 V").

With both clocks stopped the macro draws only the divider current from VL and leakage from
VDD. The reference_current and idle_vdd_current rows above give them at VL 0.60 V, where they
are largest. The divider draws about VL / 450 kOhm, and at the low-resistance corner of
res_high_po it reached 1.68 uA with slow transistors at -40 C, both on the schematic of 625a4a4
and on the extracted redrawn core of f5b32f0 (`make crossings`, doc/design_notes.md). Every
crossing met every row that ran on the redrawn core.

## Receiver offset and noise

The receiver's input offset over 100 fixed-seed mismatch samples at tt, untrimmed, from the
offset bench on the extracted core:

| Figure | Value | Run |
|---|---|---|
| mean | -8.07 mV | CI 16d1cfe |
| sigma (n - 1) | 9.73 mV | CI 16d1cfe |
| least and greatest sample | -29.506 and 11.995 mV | CI 16d1cfe |

![offset histogram](datasheet_offset.png)

The 100 sample logs of the offset bench in CI 16d1cfe were read for the table. The offset deck
there runs at a 5 ns largest step with reltol 1e-4, as a trip search: the line rises 1 mV a
decision from VL/2 - 40 mV, turns 20 decisions after the first decision of 1, and the run stops
4.5 decisions after the first decision of 0 on the way down. Against the ramp over the whole
span (CI 7e6774d: sigma 9.74 mV, mean -8.11 mV) every trip point stays within one 1 mV step;
the older deck of CI 2ad5399 (200 ps, default tolerance) read 10.18 mV, about 0.4 mV high
(doc/design_notes.md). The mean of
about -8 mV is systematic. The design notes trace it to the StrongARM's kick on the line end, which the
bench sees through the route as the link does.

The input-referred noise is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient. benches/noise.sp holds the StrongARM
(schematic of ellsi_sa) in its evaluation state, with clk high and both outputs held at ground
where the reset leaves them. The tail and the input pair then carry their evaluation current
through the latch PMOS into the outputs, and .noise gives the noise of the output current
difference. It is referred to the line by the low-frequency gain, because the line has settled
when the latch samples it. A transient of the same StrongARM gives the integration time, from
clkb falling to the first output reaching 0.4 V, near where the latch NMOS turns on.

The decision averages the input over its integration time T, so the noise is integrated from
1/(127 x 20 ns) = 394 kHz up to the noise bandwidth of that average, 1/(2T). Noise slower than
one PRBS7 pattern acts as a shift of the trip point over the whole pattern and is left out.

The noise run is `make noise` (`signoff sim benches/noise.toml noise` at every corner), and the
same bench at tt and ff_hot with `--at vl=0.30,0.60`, both on commit f5b32f0 outside CI. The
bench holds the schematics of ellsi_sa, ellsi_srlatch and ellsi_ref at the sizes of the redrawn
core, not its extraction.

| Corner | Integration time | Noise bandwidth | Input noise | Run |
|---|---|---|---|---|
| tt, VL 0.35 V | 282.2 ps | 1.77 GHz | 0.75 mV rms | noise run |
| tt, VL 0.30 V | 281.2 ps | 1.78 GHz | 0.84 mV rms | noise run at VL 0.30 and 0.60 V |
| tt, VL 0.60 V | 296.5 ps | 1.69 GHz | 0.46 mV rms | noise run at VL 0.30 and 0.60 V |
| ss_cold, VL 0.35 V | 598.6 ps | 0.84 GHz | 0.34 mV rms | noise run |
| ss_hot, VL 0.35 V | 408.5 ps | 1.22 GHz | 0.76 mV rms | noise run |
| ff_hot, VL 0.35 V | 173.2 ps | 2.89 GHz | 1.24 mV rms | noise run |
| ff_hot, VL 0.30 V | 173.5 ps | 2.88 GHz | 1.35 mV rms | noise run at VL 0.30 and 0.60 V |
| ff_hot, VL 0.60 V | 175.0 ps | 2.86 GHz | 0.80 mV rms | noise run at VL 0.30 and 0.60 V |

On the first drawn core's StrongARM sizes (parent commit cd9d07d) the same runs gave 0.63 mV at
tt and 1.00 mV at ff_hot (VL 0.35 V), with integration times of 212.6 and 128.8 ps. The energy
attempts since then halved the latch PMOS and made the tail and clock buffer smaller. The
integration time is now about a third longer and the estimate about a fifth higher.

A hand run of the noise run's tt deck on the first core's sizes that printed each device's
share at 100 MHz gave about
80% of the noise power to the input pair, 8% to the latch PMOS and most of the rest to the
route and the 300 ohm source. The schematic StrongARM carries no wiring capacitance, while the
extraction puts 13.9 and 13.6 fF on outp and outn, so the real integration time is longer and
the noise lower than this estimate. Against the 60 mV of
input in the decision row the noise is negligible.

## Route

The benches model the route as 5 mm of met3, 0.30 um wide with grounded neighbours at 0.30 um,
in 20 pi sections (spice/ellsi_route.spice, generated by scripts/route_caps.py). The resistance
goes through the kit's res_generic_m3 model and follows the resistance corner and temperature.
The capacitance is the fringe plus the coupling to both neighbours from the kit's OpenRCX
rules.

| Corner | Resistance | Capacitance |
|---|---|---|
| tt | 828 Ohm | 1.150 pF |
| ss_cold | 955 Ohm | 1.157 pF |
| ss_hot | 1497 Ohm | 1.157 pF |
| ff_hot | 680 Ohm | 0.967 pF |

A route that is longer, narrower, or has signal neighbours that switch will move the sampling
window and the energy, and is not covered by these figures.

## Layout

Only the receiver core is drawn (layout/ellsi_rx_core.tcl, `make layout`). It is built from
two cells, the lane (ellsi_lane: the StrongARM, its clock buffer and the SR latch) and the
reference (ellsi_ref: the divider and its MIM decoupling), each written as its own GDS, and
`make layout` also writes the core's LEF abstract (build/layout/ellsi_rx_core.lef), with each
pin on its own metal and the rest as obstructions. The core measures 59.86 by 70.10 um
(4200.7 um²). The resistor column takes the left side, the four MIM squares the bottom right
and the lane sits above them. The input pair is a common-centroid quad. DRC (KLayout deck and
Magic's full rules), LVS (43 devices and 6 ports) and signoff's check of the LEF abstract pass
in signoff/ellsi_core.toml (CI 16d1cfe).

| Pin | Metal | Edge | LEF direction |
|---|---|---|---|
| line | met3 | top | input |
| clk_rx | met2 | top | input, use clock |
| vdd | met2 | top | inout, use power |
| vl | met3 | top | inout, use power |
| dout | met2 | right | output |
| vss | met2 | bottom | inout, use ground |

![drawn receiver core](ellsi_rx_core.png)

The driver (ellsi_driver, layout/ellsi_driver.tcl) is drawn as its own cell of 7.70 x 9.20 um,
with line on met3 at its top edge, d on met2 at its bottom edge, and vdd and vss on met1 rails
along its top and bottom edges with vl on met2 over the top rail. The supply pins sit at the
rails' left ends, so four cells placed side by side join their rails. The launch flop and the self-test logic of both ends are
not drawn, so the macro's total area is not known yet.

![drawn driver](ellsi_driver.png)

## Production test

The tester runs the PRBS7 pattern twice at VDD 1.62 V and 50 MHz, once at VL 0.35 V and once at
VL 0.60 V (doc/self_test.md gives the logic's timing):

1. Hold VDD and VL up for 2 us, so that vref has settled.
2. Set test_en, and hold test_rst_n low for two clock cycles.
3. Release test_rst_n midway between two rising edges of clk_tx.
4. Run at least 150 cycles, then read done, pass and err[7:0].

A part is good only when both runs end with done and pass high and err at 0. One VL alone is
not enough, because a receiver offset of 200 mV is hidden by the 300 mV input at VL 0.60 V, and
a weak pull-up is hidden by the extra gate drive at VL 0.35 V. On the edge where done rises,
err tells the failure apart: a dout one bit late gives 63, a line stuck at 0 or 1 gives 64 or
63, and an inverted line gives 127. err keeps counting after done, so the read of step 4 is
larger and tells only pass from fail.

## Start-up and stability

The macro contains no feedback amplifier and no self-biased block, so no stability or start-up
figure applies. The StrongARM and the SR latch are clocked and reset on every cycle, and the
divider is a plain resistor string. Every link run ramps VDD and VL from zero with the clocks
stopped and then counts its bits, which shows that the reference and the latches come up by
themselves. vref settles with a time constant near 0.35 us, hence the 2 us wait.

## Four-lane bus

ellsi_bus_tx and ellsi_bus_rx carry four bits at 50 Mb/s each over four parallel shielded routes,
with one clk_tx, one clk_rx, one VL and one reference for all lanes. Each lane is the single
link's: the kit launch flop and ellsi_driver at the transmitter, and the drawn lane cell
(ellsi_lane: StrongARM with its own clock buffer and SR latch) at the receiver. The receiver
places one drawn ellsi_ref and adds 9 pF of MIM to its 3 pF. The figures below come from the
bus configuration (signoff/ellsi_bus.toml), which simulates the extracted lane, reference and
driver cells. The wires between the four lanes and the reference, and the 9 pF added to the
reference, are not drawn or extracted yet, and the launch flops are the kit's schematics.

### Pins

Transmitter end, ellsi_bus_tx: din[3:0], clk_tx, test_en, test_rst_n, line[3:0], vdd, vl, vss.
Receiver end, ellsi_bus_rx: line[3:0], clk_rx, test_en, test_rst_n, dout[3:0], err[7:0],
lane_err[3:0], done, pass, vdd, vl, vss.

Each din[k], line[k] and dout[k] works as the single link's din, line and dout, and the clocks,
test_en and test_rst_n as the single link's. The pins that differ:

| Pin | Direction | Description |
|---|---|---|
| err[7:0] | out | wrong bits over all four lanes since reset, saturating at 255 |
| lane_err[k] | out | 1 from the first wrong bit on lane k until reset |
| done | out | 1 once the checker has compared 127 bit times on every lane |
| pass | out | done and err = 0 |

In test mode the one PRBS7 generator drives the four lanes from its state bits 0, 2, 4 and 6,
so lane k carries the sequence 2k bits later than lane 0, and every inner lane sees each of the
64 patterns of its own and its neighbours' last two bits in 127 bits.

### Route

The bus assumes four met3 lines, 5 mm long and 0.30 um wide, with a grounded met3 shield 0.30
um wide at 0.30 um on both sides of every lane (five shields: S L0 S L1 S L2 S L3 S), each
shield tied to ground at both ends. The benches model it in 20 pi sections per line
(spice/ellsi_bus_route.spice, generated by `scripts/route_caps.py --bus-spice` from the kit's
OpenRCX rules; `scripts/route_caps.py --bus` prints the table below). Each lane keeps the single
link's capacitance to ground. The rules have no table for a line screened by a grounded wire,
so the coupling to the next lane beyond a shield takes the rules' row for the same distance
with nothing between, an upper bound; the benches carry it as a capacitor between the lanes.

| Corner | Resistance per lane | Capacitance to ground per lane | Coupling to each next lane (upper bound) |
|---|---|---|---|
| tt | 828 Ohm | 1.150 pF | 331.1 fF |
| ss_cold | 955 Ohm | 1.157 pF | 322.3 fF |
| ss_hot | 1497 Ohm | 1.157 pF | 322.3 fF |
| ff_hot | 680 Ohm | 0.967 pF | 278.9 fF |

Lanes 0 and 3 have one next lane, lanes 1 and 2 two. Bare minimum space between lanes, with no
shield, would leave an inner lane about 0.1 pF to ground and is not covered.

### Settling

vref's time constant is 110 kOhm times 12 pF, about 1.3 us, so the bus waits 8 us (six time
constants) after VDD and VL are up before the first counted bit, where the single link waits
2 us. The bus link, energy and idle benches ramp VDD and VL from zero with the clocks stopped
and give the first clock edge 8 us or more later; the offset and decide benches start from the
operating point, where vref has settled.

### Figures

From `signoff run signoff/ellsi_bus.toml` in the CI run of 829a1d6 (clean clone, held to two
cores): the extracted lane, reference and driver cells, the kit cells as schematics, the test
logic synthesised on transistors. Every figure but the energy per lane and vref's error gave the
figure of the CI run of 9b76986, whose driver was its schematic. Each figure is the worst over
the four lanes.

| Figure | Min | Typ | Max | Limit | Where |
|---|---|---|---|---|---|
| bit errors per lane, 127 bits, every corner at VL 0.35 and 0.60 V, tt at 0.30 V | 0 | 0 | 0 | 0 | link bench, mission netlists |
| offset sigma of inner lane 1, neighbours deciding | | 9.30 mV | | at most 12 mV | tt, 100 samples; mean -10.14 mV |
| wrong decisions, 60 mV on every lane against both neighbours | 0 | not run at tt | 0 | 0 | ss_cold, VL 0.35 V, 100 samples |
| clock to output per lane | 2.14 ns | not run at tt | 3.15 ns | at most 5 ns | ss_cold and ss_hot, VL 0.35 and 0.60 V |
| energy per bit per lane | | 475.56 fJ | | at most 750 fJ | tt, VL 0.40 V, whole bus, test logic in mission mode; single link 464.19 fJ in the same run |
| reference current, whole bus | 1.19 uA | 1.35 uA | 1.48 uA | at most 2 uA | VL 0.60 V, every corner |
| VDD current with the clocks stopped, per lane | 0.0025 uA | 0.0027 uA | 0.104 uA | at most 1 uA | VL 0.60 V, every corner |
| vref error from VL/2 at the sampling edges | -3.56 mV | -2.34 mV | -1.55 mV | | link bench, every corner; typ at tt, VL 0.35 V |
| skew between the lanes' clock edges | 0.06 ps | 0.10 ps | 0.22 ps | under 0.1 ns | link bench |

Energy per lane is above the single link's because the route model carries the kit rules' upper
bound for the coupling between lanes beyond a shield (above); a one-off run at 11% of that bound
gave 444.35 fJ. A quiet lane's end moved by up to 47.4 mV between samples while a neighbour
switched at ss_hot and VL 0.60 V (13.0 mV at VL 0.35 V, 1.1 mV at tt), with the same upper
bound; no run counted an error.

### Production test of the bus

The tester runs the bus's PRBS7 pattern twice at VDD 1.62 V and 50 MHz, once at VL 0.35 V and
once at VL 0.60 V, for the same reasons as the single link's:

1. Hold VDD and VL up for 8 us, so that vref has settled.
2. Set test_en, and hold test_rst_n low for two clock cycles.
3. Release test_rst_n midway between two rising edges of clk_tx.
4. Run at least 150 cycles, then read done, pass, err[7:0] and lane_err[3:0].

A part is good only when both runs end with done and pass high, err at 0 and lane_err at 0.
lane_err names the failing lanes: in the bus logic bench (tb/ellsi_bus_tb.sv) a lane stuck at
0 or at 1 sets only its own flag, two lanes crossed set both, and one injected error gives err
= 1 with its lane's flag. The bus's self-test has been simulated on the RTL and gate netlists
(logic bench), not on transistors as the tester runs it.
