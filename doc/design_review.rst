Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked
concrete cases through the plan by hand and by arithmetic on the kit's data. A second reading
of the plan and the specification added three cases (R8 to R10), and a review of the plan's
test mode, crossings and drawn core added three more (R11 to R13). A review of the plan's
sections on the drawn core's energy, the mission path, the window and the bus added five
(R14 to R18), and a review of the plan's sections on CI's cost, the drawn driver, the views for
the integrator's flow and the 100 Mb/s mode added six (R19 to R24). A fifth review, of the drawn
driver, the lane's wire and the bus's cost, added R25 to R27. Its findings on the lane's redraw
wait for that step. The table keeps each finding that held, how the plan changed, and the run or
test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A good part in test mode reads err = 64 and pass = 0 for half of the generator seeds
       (7'h7F among them), because the checker's seed picks up a bit sent before reset was
       released. Two registers sit between generator and checker, and the ends may leave reset
       one edge apart.
     - serious
     - Superseded by R9: the checker starts from the generator's known state at the designed
       latency instead of seeding itself.
     - The logic bench around the model (tb/ellsi_logic_tb.sv, row logic_bench in CI) releases
       both ends together 5, 7.5, 10, 12.5 and 15 ns after an edge, and each passes. The
       transistor test-mode runs of `make test-mode` pass at tt and ss_cold (design notes).
   * - R2
     - With XOR feedback an all-zero generator state locks up. With XNOR the lock-up state is
       all ones, so a line stuck high seeds ones and passes a dead part.
     - serious
     - XOR form, reset to 7'h7F, and pass needs a nonzero seed.
     - The reset test in Icarus, on the RTL and on the gate netlists, checks that d follows
       PRBS7 from 7'h7F after reset. The logic bench reads 64, 63 and 127 errors with pass = 0
       for dout stuck at 0, stuck at 1 and inverted. Both run in the logic bench in CI.
   * - R3
     - About 32 free-running test flops cost about 1.5 pJ per bit, twice the 750 fJ limit, so
       energy_per_bit would fail once the test logic lands.
     - serious
     - Each end's test logic is clocked through a clock gate enabled by test_en, and the
       energy row is taken in mission mode. The gate was first a latch-based kit clock gate
       (sky130_fd_sc_hd__dlclkp_1) and is now one kit AND or NOR cell, which clocks nothing
       behind it in mission mode (doc/self_test.md).
     - energy_per_bit in CI, now with both ends' gate netlists in mission mode: 586.10 fJ at
       tt and VL 0.40 V in the CI run of 6778ec1 against 537.85 fJ before the logic (design
       notes). `make test-mode`
       gives 1580.63 fJ per bit at tt and VL 0.35 V with test_en high on the redrawn core
       (7e6774d, 50 ps step), 1707.5 fJ on the first drawn core.
   * - R4
     - Through a lumped source resistance the StrongARM's kickback on the input is about
       twice what the line end sees, so decide at ss_cold with 60 mV of input reads wrong
       decisions that the real route would not make.
     - serious
     - The offset and decide benches feed the input through the same 20-section route as the
       link, from a driver-like source.
     - benches/offset.sp and benches/decide.sp, and the ss_cold runs with a lumped source and
       with the route in the design notes.
   * - R5
     - With a near-minimum latch pair (0.42/0.15) the latch PMOS mismatch reaches the input
       almost undivided, because the input pair runs near 1 V of overdrive, and offset sigma
       exceeds 12 mV.
     - minor
     - The offset budget is split into 8 mV for the input pair and 7 mV for the latch pair, and
       the latch pair is sized for it.
     - offset bench, 100 samples, with a minimum and with the sized latch pair (design notes).
   * - R6
     - A tester that releases reset right after VL comes up samples the seed while vref is
       still 20 to 60 mV off, and about one part in 40 fails.
     - minor
     - The tester waits 2 us after VDD and VL are up before the test reset.
     - `make test-mode` (benches/test_mode.sp) releases test_rst_n 2 us after the supplies and
       two cycles into the test, at ss_cold and tt, VL 0.35 and 0.60 V. Every run ends with
       err = 0 and pass = 1 on 7e6774d at the deck's 50 ps step (design notes, "Test mode on
       transistors"); at the earlier 1 ns step ss_cold with VL 0.60 V counted 69 false errors.
   * - R7
     - Waiting 2 us for vref in every offset and decide sample costs seven times all the link
       cycles, and a fault aimed at a sampled row would take most of an hour.
     - minor
     - offset and decide start from the operating point, the link holds its clocks while vref
       settles (and its deck lets the step grow there), the offset ramp brackets every sample's
       trip points (it starts 9.5 mV below the lowest, turns 20 decisions above each sample's
       rising trip point and at VL/2 + 22 mV at the latest, 9.5 mV above the highest, and stops
       4.5 decisions after the falling one), and circuit faults aim at rows with one run per
       corner.
     - The time of one run of each bench (design notes) and CI's wall time (README).
   * - R8
     - decide runs only at VL 0.35 V, the fastest end of the VL range. At VL 0.60 V the PMOS
       pair has less headroom and the latch is slower, so a receiver that needs 7 ns there
       still passes both decide rows while the user loses half of the setup time.
     - serious
     - decide makes its decisions at VL 0.35 V and at 0.60 V in one run, each with vref
       settled, and reports the total of wrong decisions and the longest delay.
     - benches/decide.sp and tests/test_decide.py. The case holds in direction on this
       design, but far inside the limit: the sign-off run gives 1.46 ns at VL 0.35 V and
       1.73 ns at 0.60 V at ss_cold (schematic).
   * - R9
     - A part whose dout arrives a whole bit late passes test mode, because the self-seeding
       checker simply seeds itself one bit later. In mission mode the system receives every bit
       one cycle late.
     - serious
     - test_rst_n is released midway between system clock edges so both ends start on the
       same edge, and the checker starts from the generator's known state at the designed
       latency.
     - The logic bench drives a dout one bit late and reads 63 errors and pass = 0. The
       planted fault checker_latency_short (the checker one edge early) is caught by
       logic_bench in CI.
   * - R10
     - One tester run at an unstated VL proves nothing: a part with 200 mV of offset passes at
       VL 0.60 V, and a part with a weak pull-up passes at 0.35 V.
     - serious
     - The tester procedure runs the pattern twice at VDD 1.62 V and 50 MHz, once at VL 0.35 V
       and once at 0.60 V, each after 2 us of settling and a test reset. Both must pass.
     - The tester procedure in doc/self_test.md and doc/datasheet.md. `make test-mode` runs it
       on transistors at both VL values.
   * - R11
     - The only circuit fault (StrongARM outputs crossed into the SR latch, a patch on the core's
       hand SPICE) is no longer caught once the core has its layout key. The extracted layout is
       simulated, so the patched file only feeds LVS, and the link configuration runs no LVS.
       errors_typical stays at 0 in the faulted copy and CI fails.
     - serious
     - The crossed latch becomes a slip in the layout script, caught by LVS in the core's own
       configuration (the layout fault). The circuit faults sit where schematics are still
       simulated (ellsi_tx or ellsi_driver), and the one that comes with the model moves the
       energy.
     - The [[fault]] entries of signoff/ellsi_core.toml and signoff/ellsi.toml, run in CI. Since
       the driver is drawn, both circuit faults sit in spice/ellsi_tx.spice (R20).
   * - R12
     - The logic-bench cases first written for R1 expected pass = 1 with the checker released
       one edge early or late. Against the fixed-latency checker of R9 that compares bit k with
       bit k + 1 or k - 1 (64 or 63 errors), so a correct design would fail the bench, and a
       checker that forgave one bit would pass a part whose dout is a whole bit late.
     - serious
     - Both ends are released together at several instants within the half period, each
       expecting pass = 1. The checker alone is released one edge early and one edge late, each
       expecting about 64 errors and pass = 0. No seed sweep, since the generator always starts
       from 7'h7F.
     - The logic bench around the model: the checker alone released one edge early reads 63
       errors and one edge late 64, each with pass = 0.
   * - R13
     - A phase sweep in whole nanoseconds puts a clk_rx edge at 0 and 10 ns, two breakpoints
       apart from a clk_tx edge by rounding alone, the case that already stopped ngspice at the
       slow corners. The sweep would give no figure right at the fixed phase.
     - minor
     - Every sweep point sits at least 10 ps off a clk_tx edge and off the half period, and a
       run that gives no figure is recorded as a failure.
     - make phase-sweep and its table, doc/phase_sweep.md.
   * - R14
     - energy_per_bit at tt and VL 0.40 V once the link deck holds only the mission path. The
       row would find no figure, or measure clock gates with no flops behind them, so a wrong
       gate enable that clocks the 32 test flops (about 1.5 pJ per bit, R3) would read about
       300 fJ and pass.
     - serious
     - The energy bench holds the whole macro with each end's whole gate netlist, and the
       locked row reads energy.energy_fj. The model bench's transistor link is the whole macro.
     - energy_per_bit on the energy bench in CI, and the planted fault driver_vl_on_vdd, which
       fails it.
   * - R15
     - A mission-path deck built from its own kit cells, ellsi_driver and ellsi_rx_core misses
       every slip in the shipped ellsi_tx or ellsi_rx. With the launch flop's D taken from the
       stopped generator instead of the test mux, the whole macro counts about 64 errors at
       every corner while every error row reads 0.
     - serious
     - The link deck instantiates ellsi_tx and ellsi_rx as shipped and gives only each end's
       test logic as its mission netlist, written by the same generator from the same
       synthesis. A row of our own reads energy.errors at tt.
     - The error rows on the link bench, the row energy_errors, and the planted fault
       launch_flop_pins_swapped, caught by errors_typical in CI.
   * - R16
     - An equivalence check of the two decks within 1% of absolute crossing times cannot fail,
       because the crossings lie between 2.16 and 4.70 us and 1% is more than a bit. Comparing
       errors at tt and ss_cold, VL 0.35 V compares 0 with 0 where both have margin.
     - serious
     - The equivalence bench compares each of the 127 bits' line delay from its clk_tx edge
       and dout delay from its clk_rx edge between the two decks to 20 ps, with each deck's
       errors, at ss_cold with VL 0.35 V and at ss_hot with VL 0.60 V.
     - The equivalence bench and its rows in CI.
   * - R17
     - Bus decide at ss_cold with 60 mV on every lane. On minimum met3 space about 211 of each
       line's 230 aF/um is sidewall to its neighbours, so against four StrongARMs kicking at
       once an inner lane keeps about 0.1 pF to ground, and its end rises about 50 mV instead of
       16 mV.
     - serious
     - A grounded met3 shield on both sides of every lane, so that each lane keeps the single
       link's capacitance to ground.
     - The bus route (spice/ellsi_bus_route.spice, generated by scripts/route_caps.py) gives
       every lane 1.150 pF to ground at tt, the single link's, with the coupling to the next
       lane beyond a shield kept as an upper bound. The bus configuration's rows decision_lane0
       to decision_lane3 (ss_cold, VL 0.35 V, 100 samples, 60 mV on every lane, each lane
       against both neighbours) and its link rows at every corner cover it, with the line kick
       printed by the bus decide bench and the coupled disturbance by the bus link bench, in
       the CI run that the README's bus section names.
   * - R18
     - Bus reference: four kicks put about 24 fC on vref. A MIM grown to 12 pF gives a time
       constant near 1.3 us with the 110 kOhm midpoint, so after the single link's 2 us wait
       vref is still 37 mV short at VL 0.35 V.
     - serious
     - Every bus bench and the bus tester procedure wait at least six time constants of vref
       for the MIM chosen. The lanes take the generator's state bits 0, 2, 4 and 6.
     - The bus reference is 12 pF (spice/ellsi_bus_rx_core.spice), and every bus deck that
       ramps its supplies waits 8 us, six time constants, before the first clock edge; the
       decide and offset decks start at the operating point. The bus link bench prints vref's
       error at the sampling edges, and the bus's error rows at VL 0.30, 0.35 and 0.60 V and
       the datasheet's bus tester procedure (8 us wait) cover it. The generator's taps are
       rtl/ellsi_bus_prbs7.sv, checked by the bus cases of the logic bench.
   * - R19
     - The receiver end hardened in the stock flow. buffer_ports puts a kit buffer on the core's
       line input, which switches near 0.8 V while the line never exceeds 0.60 V, so dout
       sticks low. The stock power grid reaches only VPWR, VGND, VDD and VSS on met4 and met5,
       so the core's vdd, vss and vl stay open. Every check that compares the flow with its own
       netlist still passes.
     - serious
     - DONT_BUFFER_PORTS = 1, a dont_touch on the line net, a power grid of our own that reaches
       vdd, vss and vl, and one run of the hardened end's extraction through the link bench at
       tt and ss_cold.
     - Not built yet. The hardened receiver end is a later step, and its link runs at tt and
       ss_cold will cover this.
   * - R20
     - Drawing ellsi_driver voids the energy fault planted in its schematic (the pull-up's drain
       on VDD). Once the driver has its layout key, signoff simulates the extracted layout, the
       patched schematic moves nothing, the energy stays near 451 fJ, the fault is missed and CI
       fails on every landing.
     - serious
     - Before the driver got its layout key, the energy fault moved into hand SPICE that is
       still simulated: driver_vl_on_vdd, the driver's vl pin tied to vdd in
       spice/ellsi_tx.spice. The driver's drawn slips go to LVS in its own analog
       configuration, signoff/ellsi_driver.toml.
     - The faults of both configurations in the CI run of 829a1d6: driver_vl_on_vdd fails
       energy_per_bit at 967.3 fJ, and the output pull-up's gate on pd in
       layout/ellsi_driver.tcl is caught by LVS.
   * - R21
     - A cheaper offset deck checked with each trip point within 0.1 mV. Trip points lie on the
       ramp's 1 mV grid, so a 10 uV shift of one threshold moves a trip point by 1 mV and the
       check fails while sigma moves by 0.01 mV.
     - serious
     - Each trip point within one ramp step (1 mV), and the sigma and mean of the 100 samples
       within 0.1 mV.
     - The offset deck's sample-by-sample checks in doc/design_notes.md ("Time step of the
       offset and decide benches on the redrawn core", and "Settling wait, solver and trip
       search" for the trip search), and offset_sigma in CI.
   * - R22
     - The link deck validated on the figures its rows read. Those are errors, and at the fixed
       phase every setting tried counts none, 20 ns with bypass included, where dout sits
       322 ps off the reference. The equivalence bench took its step from the link deck, so at
       20 ns its decks sat 181 ps apart and its rows would fail; given a step of its own,
       nothing would check the link deck's delays again.
     - serious
     - The link deck keeps a setting only where every bit's line and dout delays stay within
       10 ps of the reference at its rows' points. The equivalence bench takes a setting of its
       own, validated on its difference figure.
     - The link deck's step comparison in doc/design_notes.md ("Time step of the link bench on
       the redrawn core", and "Settling wait, solver and trip search" for the settling wait at
       large steps, every bit within 2.4 ps of the reference at all ten points), and the
       equivalence rows in CI at the setting validated in "Time step of the equivalence bench".
   * - R23
     - The bus at 120 core-minutes. A bus offset or decide sample carries four StrongARMs,
       latches and routes, so its 202 sampled runs would take about 290 core-minutes at the
       single link's decks, past the two-core limit before any bus link run.
     - serious
     - The bus times one offset and one decide sample before its rows are written, keeps 100
       samples a row, carries in each sampled deck only what its row needs, and stays within
       120 core-minutes on 8 cores and 100 minutes on two.
     - Partly met. The bus's samples were timed before its rows were written (design notes,
       "CI time with the four-lane bus"), each row keeps 100 samples, and the decide samples run
       at a tolerance that keeps every decision while clock to output comes from four runs at
       the kept one. The CI run of 9b76986 took 28.6 minutes on 8 cores, within 30, and 185.5
       core-minutes, over 120 after eight recorded attempts (signoff/pending,
       ci_time_with_bus); the two-core wall time of that content was not measured. With the
       drawn driver, the CI run of 829a1d6 held to two cores took 7806 s (130.1 min) and
       249.1 core-minutes (README, "CI time").
   * - R24
     - The equivalence bench's planted fault "the mission netlist leaves out the checker's cell
       on dout" removes about 1.8 fF from a weak output buffer and moves dout by about 16 to
       21 ps at the slow corners, right at the 20 ps row, so even the reference setting may pass
       the faulted netlist.
     - minor
     - The setting is validated with 5 fF added to dout in a one-off patch on a copy, and the
       fault in CI is a slip in the mission netlist's generator, caught by an equivalence row.
     - The one-off 5 fF runs in doc/design_notes.md ("Time step of the equivalence bench"), and
       the planted fault mission_pins_reversed, caught by equivalence_errors_ss_cold in CI.
   * - R25
     - The bus built from ellsi_sa and ellsi_srlatch as schematics. Those carry no wire loads
       since the core was drawn, so each bus lane misses about 53 fF of switching wire (about
       170 fJ at 1.8 V if all of it swung). The bus's energy row and clock to output would pass
       on unwired lanes, and a redrawn lane could move no bus figure.
     - serious
     - The bus lists ellsi_lane and ellsi_ref as drawn cells, each with its GDS, a hand SPICE
       netlist and capacitance extraction, so it simulates drawn lanes from the start, and now
       the drawn ellsi_driver as well. The README says that the wires between the lanes and the
       reference are not extracted until the bus core is drawn.
     - scripts/check_extracted.py in `make signoff`, which reads every bus run's netlist and
       fails unless it simulated the extracted ellsi_lane and ellsi_ref (every bus run since
       the CI run of 72812a0) and ellsi_driver (since the CI run of 829a1d6).
   * - R26
     - The bus inside 120 core-minutes. The single link takes 74 to 81, leaving about 40, while
       the bus's ten link runs (nine error rows and a fault) at four times a 2.2-minute run
       would take about 88 before its 202 sampled runs. The budget cannot be seen to hold or
       fail until the bus's decks are timed.
     - serious
     - The bus times one link run, one offset sample and one decide sample before its rows are
       written, states its share from those timings, records a miss of 120 core-minutes as an
       attempt, and keeps the two wall-time bounds.
     - The README's CI-time table with the bus: the wall time on 8 cores and held to two, the
       core-minutes and each bus bench's time, in the CI runs of 9b76986 and 829a1d6. The
       timings before the rows were written and the attempts are in doc/design_notes.md ("CI
       time with the four-lane bus"). The 120 core-minutes are missed (signoff/pending,
       ci_time_with_bus).
   * - R27
     - The driver's row read the residue 9 ns after d, at most 15 mV. The schematic's note gives
       10% of 0.60 V left 4.4 ns after d at ss_hot, about 3 to 5 mV at 9 ns, so a
       capacitance-only extraction of the drawing cannot move it near 15 mV, and the row cannot
       fail on anything the drawing changes.
     - serious
     - The row reads the timing budget: the line end within 10% of its final level at most
       5.0 ns after d, at ss_cold and ss_hot, VL 0.35 and 0.60 V (about 0.6 ns to lose). The
       residue at 9 ns is printed beside it.
     - The row line_settle of signoff/ellsi_driver.toml on the extracted driver,
       4.298 ns in the CI run of 829a1d6, and the driver's layout fault
       (the output pull-up's gate on pd in layout/ellsi_driver.tcl), caught by LVS.
