# Design notes

Short records of what went wrong on the way and how it was mended, of the one-off design runs
that sit outside CI, of the drawn cells and of CI's runs. Figures are from the schematic unless a
note says otherwise.

## Failures met

### Repeated time points in wrdata tables
The first link run at tt failed in its measurement with "time does not increase". ngspice
places breakpoints at the source edges and can print two points with the same time at the
precision of wrdata. The table reader now keeps the later of two points with equal times and
still refuses time that runs backwards (tests/test_waveform.py).

### Route resistance 1% high
res_generic_m3 carries tref = 30 in the kit, which ngspice does not recognise (it warns and
uses tnom, 27 C). Every section came out about 1% high (836 ohm in place of 828 ohm at tt).
Each section now has dtemp = -3, so the kit's reference temperature holds again. The hand
runs then gave 827.8, 954.7, 1496.6 and 680.2 ohm at tt, ss_cold, ss_hot and ff_hot.

### Mismatch switch ignored in hand runs
A hand run with `.param MC_MM_SWITCH=1` ahead of `.lib ... tt` gave the same offset for four
seeds, because the library section sets the switch back to 0. Hand runs now set it after the
.lib line, or call the tt_mm section. signoff sets its own switch and is not affected.

### Neutralising capacitors made the line kick worse
MOS capacitors from clkb to both inputs cancelled part of the kick on vref but not on the line
end, which the route absorbs less well. At ff_hot the line kick grew from 18.2 mV to 21 mV
with 1 um² and to 52 mV with 3 um². They were dropped. Instead the last clock inverter has a
minimum NMOS, which slows the falling edge of clkb and so the turn-on of the tail. That took
the line kick at ff_hot from 18.2 mV to 14.5 mV (the budget is 15 mV) for about 0.1 ns of
delay.

### Latch PMOS sized by area alone
Sizing the latch PMOS for gate area alone was not enough. Each gate was shifted by 10 mV in
turn and the shift of the trip point read back. At equal area (2.4 um²) a 2/1.2 latch PMOS
passed 3.65 times its shift to the input and an 8/0.3 one 0.75 times, so the channel length
matters as much as the area here. The latch PMOS is 4/0.25 (two fingers), which passes about
0.6 times its shift. With the kit's threshold mismatch that puts the latch pair's share near
5 mV against its 7 mV budget.

### Link bench stalled on a clock edge
The first whole sign-off run gave no figure for the link at ss_cold, at either VL. ngspice
stopped with "timestep too small" 3.92 us into the run, on an edge where the clk_tx source
rises and the clk_rx source falls. The two edge times are computed from different sums, so
they differ by rounding alone, and the step between them shrank to 2.5e-23 s. Gear
integration cured ss_cold but then stopped ss_hot the same way, and a 100 ohm resistor after
each source helped with the trapezoidal rule but not with Gear, so neither treated the cause.
The clk_rx source now sits 10 ps past the half bit, and every corner runs with the default
trapezoidal rule. The phase is still the same at every corner, and 10 ps is small against the
8 ns or more between dout settling and the system edge.

### StrongARM outputs unbalanced in the first layout
The first drawing of the StrongARM region showed about -130 mV of systematic offset in a
scratch deck with an ideal vref (the schematic gives 0 mV there). outn ran about 8 um further
than outp to the SR latch, which left 1.25 fF more on outn and 0.4 fF more on xn. The trip
point moves about 40 mV for 1 fF on outn and about 48 mV for 1 fF on xn, so a small wiring
difference is a large offset. The region was redrawn mirror-symmetric about the StrongARM's
axis, with the set and reset inverters on either side, each line passing only its own net, the
other output or a supply, and a dummy clkb stub to balance the clock riser. The two outputs now
differ by 0.07 fF and xp and xn by 0.10 fF.

### Old layout under the new one
The second `make layout` gave 40 DRC errors and an LVS mismatch in a region that was clean on
its own. Magic's `load` reads an existing ellsi_rx_core.mag from the working folder, so the
script drew the new core over the old one. The layout target now empties build/layout before
Magic runs.

### Extracted core slower than the schematic
On the extracted core, clock to output at ss_cold went from 1.73 ns (schematic with estimated
wire loads) to 2.91 ns. Removing the extracted capacitors one group at a time in a hand run
showed that outp and outn, each about 10 fF of wiring against the 3 fF estimate, cost most of
it (the output crossed 90% at 2.36 ns with every capacitor, 1.30 ns without those on outp and
outn, 1.64 ns without those on xp and xn). Part of it is inside the latch PMOS, whose drain and
source strips lie side by side. The row still has 2 ns of margin, so the layout was kept.

### Offset spread wider on the extracted core
The offset bench on the first extracted core gave 11.07 mV sigma over 99 samples, and sample 47
fell below the -50 mV end of the ramp, so the row gave no figure. A hand run with each gate
shifted by 10 mV in turn showed why: the latch PMOS now passes 0.9 times its shift to the input,
against 0.6 on the schematic, and the latch NMOS 0.2 against 0.1. The ramp now spans
+-75 mV at the same 1 mV per decision, and the pair sizes were raised (see the offset attempts
below).

### CI over 30 minutes with the test logic
The first CI run with the test logic in both ends (clean clone of 32b9687) signed both
configurations off but took 2224 s. Its run folders show why. signoff starts the runs in the
order of the rows, so the energy run at VL 0.40 V and the model bench began only at 1033 s,
after two waves of link runs and the offset and decide samples, and the model bench then ran its
block simulations (210 s) and its own transistor link (about 480 s) one after the other, ending
the spec check at 1729 s. The faults took 468 s more. A link run with the logic costs about 480
s beside seven others: ngspice's rusage on a 2.6 us copy of the tt deck gave 60 s of subcircuit
and parameter expansion for the kit transistors and 70% of the analysis in device loading. The
model bench now runs its transistor link beside its block simulations, each ngspice on one
thread, and benches/link.sp lets the step grow to 20 ns. With these two, CI on a clean clone of
a679728 took 1806 s, the energy run starting at 909 s and the faults taking 455 s.
benches/link.sp now also sets ngspice's bypass, which cut the device loading of the 2.6 us copy
from 41.7 s to 30.3 s of analysis at the same 2302 time points, and CI on a clean clone of
6778ec1 then took 1689 s: the spec check ended at 1263 s and the faults took 396 s. The bench's
comment gives the figures with and without each change. The KLU solver (142.6 s against 138.8 s
on the 2.6 us copy) and Gear integration (324 s against 271 s for the whole run, and 577.89 fJ
against 586.06 fJ) were tried on the same deck and not kept.

### Divider bars written without their RPM layer
The first build of the core as a lane cell and a reference cell wrote ellsi_lane.gds and
ellsi_ref.gds before ellsi_rx_core.gds, in one Magic session. LVS of the core then found two
res_generic_po in place of two res_high_po, and vref and vl unmatched, although the reference
cell itself had not changed. Writing the core's GDS first, and its two cells after it, gave a
clean match. That order then cost the reference's own GDS its RPM layer when the bus needed it,
so the two cells are now written in a Magic of their own ("Reference cell's GDS without its
resistor layer" below).

### Narrow tail against its gate contacts
With the tail at 1 um a finger, its source and drain vias stayed 0.5 um from the row centre,
which put their met1 within 0.14 um of the gate contacts (18 Magic and 2 KLayout met1 spacing
errors). The vias now sit at half the finger width less 0.18 um, or 0.5 um for wider fingers.

### Dout edges unresolved at the link bench's coarse step
The first step comparison on the mission netlists ran the link bench at its old settings (20
ns largest step, bypass) and at 50 ps without bypass, at tt and VL 0.25, 0.30, 0.35 and 0.60 V.
Errors matched and line delays stayed within 15.3 ps, but dout delays moved by 47 to 97 ps.
ngspice crossed dout's edge in a single step of about 220 ps, so the edge time came from the
solver's own coarse points. The link bench now runs at a 50 ps largest step with bypass, which
held every delay to 1.2 ps of the 50 ps runs without bypass (a later section).

### Link runs stopped at the first clock edge with a 100 ps step
A 100 ps largest step without bypass, tried as a middle ground, stopped every run in which it
was used (tt at all four VL values and ss_cold at both) with "timestep too small" at 2.11995 us,
where the first clk_tx source edge begins. The cause was not analysed further, and 100 ps is
not used.

### Energy run at 50 ps beyond the bench's time limit
The energy bench's reference run at 50 ps without bypass (tt, VL 0.40 V) passed the bench's
20 minutes and was stopped by signoff. It was repeated with ngspice alone on the deck that
signoff had written, with no time limit.

### Stray errors in the phase sweep's coarse stage
The coarse stage of the sweep on the redrawn core runs at the link bench's old 20 ns step. At tt
it counted one or two errors at 2.51 to 6.51 ns (at one VL or the other) and at ss_hot likewise,
so the run of passing phases around the fixed phase began at 7.51 ns, although the true edge
lies near 1 ns. Each bracket end is checked at 50 ps before the bisection, and the first rule
moved a failing end that passed there outward by one coarse step a round, at most twice, which
would have left both edges unresolved after two 50 ps rounds of about 25 minutes each. The
check now sends every coarse point beyond such an end to one round, and takes the first that
fails, counting from the fixed phase, as the new failing end. At tt and ss_hot every point from
1.51 to 5.51 ns then passed at 50 ps, and 0.51 ns counted 64 errors.

### Confirmation runs stopped at the first clock edge at 20 ps
The phase sweep first confirmed each edge at a 20 ps largest step without bypass. Every one of
those runs, at every corner and phase, stopped with "timestep too small" at 2.11995 us, where
the clk_tx source's first edge begins, as the 100 ps runs of the step comparison had. Both 20
and 100 ps leave the last quiet step before that breakpoint a fraction of a step short of it,
while 50 ps lands on it, and we take that to be the cause; it was not traced in ngspice. The
confirmation now runs at 25 ps, which lands on the edge as 50 ps does, and the sweep's table
names the step.

### Energy split beyond its time limit at 50 ps
The energy split carries both ends' whole test logic like the energy bench. At the energy
bench's 50 ps step, beside the phase sweep and a CI run, it ran past its 60-minute limit and
was stopped by signoff. `make energy-split` and `make energy-corners` now run at a 20 ns largest
step, which the energy bench's step comparison put 0.2% above 50 ps at tt on the first drawn
core, and the documents say which step each figure comes from.

### Self-test errors at ss_cold and VL 0.60 V
`make test-mode` on f5b32f0, the redrawn core with both ends' whole test logic, ended at
ss_cold and VL 0.60 V with err at 69, done high and pass low. The other three points passed, and
the first drawn core had passed all four. The link bench counts no error at that corner and VL,
so the mission path alone does not explain it. The cause has not been separated by a run. The
test-mode deck runs at a 1 ns largest step, and near a flop's clock edge the link bench gave
false errors at coarse steps (section "Stray errors in the phase sweep's coarse stage"), so the
next check is the same point at a 50 ps largest step without bypass.

That check ran on a copy of 2d81b51 (the circuits of f5b32f0) with only the deck's `.tran` line
set to a 50 ps largest step (ngspice's bypass is off by default), by `signoff sim
benches/test_mode.toml test_mode --corner ss_cold --at vl=0.60`, in 32 minutes on one core. It
ended with err = 0, done and pass high, and 1256.42 fJ a bit, so the 69 errors came from the
1 ns step and not from the circuit. benches/test_mode.sp now runs at 50 ps without bypass, and
all four points pass there (section "Test mode on transistors").

### Model record named its own output as a change
The model record regenerated on f5b32f0 says it ran on "the work tree of f5b32f0 with uncommitted
changes". The run's tree had no change. scripts/model_record.py opened and emptied
doc/model_record.md before it read git status for the table, so its own output always counted as
a change. The script now builds the table first. The record was not run again after the fix,
because its circuits and figures would not change. The run took 39 minutes of wall time on two
cores (75 CPU-minutes), and every one of its 32 points counted no bit error.

### Offset trip points off at the default tolerance
The offset bench ran at a 200 ps largest step with ngspice's default reltol (1e-3). Against a
run at reltol 1e-5, 38 of its 100 samples had a trip point more than one ramp step off, by up to
3 mV, and its sigma read 0.36 mV high. On 4 samples single decisions a few mV before the trip
point went against the ramp. We did not trace which node carries the error. The deck now runs
at reltol 1e-4 with a 5 ns largest step (section "Time step of the offset and decide benches on the redrawn core").

### Trip search armed at the operating point
The first trip-search offset deck failed every sample with "dout never changed on the ramp up":
the armed state sat at 1 V from the operating point, so the ramp turned at once. In a
behavioural source ngspice misread `u(time - {tstart + tramp})`, a brace with spaces inside, and
gave 1 where the same term with a plain number gave 0. The deck now names such values as
parameters (`{tspan_top}`, `{vmid}`) and writes no brace with spaces in a behavioural source.

### Trip search turning on the sample
Turned at the first clk_rx edge after the trip, the ramp changed slope on the sample itself, and
sample 52's next decision went the other way, so its falling ramp began at 0 and the measurement
failed. The deck turns at a falling edge of clk_rx, midway between samples, and 20 decisions
past the trip, since the falling trip point depends on the decisions of 1 before it (section
"Settling wait, solver and trip search").

### Bus reference short by its whole budget at 3 pF
The first bus link run (tt, VL 0.35 V, extracted lanes and reference) had the reference's MIM at
the single link's 3 pF and counted no errors, but vref sat 9.6 mV below VL/2 at the sampling
edges, the whole 10 mV reference budget. The divider holds vref's mean over a bit, and the four
latches lift it during each evaluation, so at each sample vref sits low by about half the lift,
which falls as 1/C. The bus core (spice/ellsi_bus_rx_core.spice) adds 12 squares of
cap_mim_m3_1 beside ellsi_ref's to make 12 pF, and every bus bench waits 8 us, six time
constants of 110 kOhm and 12 pF, before the first clock edge. At 12 pF the same run read
-2.34 mV at the sampling edges and a kick of 4.66 mV. The added squares are not drawn yet.

### Reference cell's GDS without its resistor layer
layout/ellsi_rx_core.tcl first wrote the lane's and the reference's GDS in the same Magic session
as the core's. The reference's GDS then lost the poly resistor's implant layer (RPM), and its
extraction found no res_high_po. The cells are now written by layout/ellsi_cells.tcl in a second
Magic session (Makefile target layout), and `signoff extract signoff/ellsi_bus.toml ellsi_lane
ellsi_ref` matches both cells.

### Driver's first drawing against Magic's DRC
The first drawing of layout/ellsi_driver.tcl had 19 errors in Magic's own DRC, in three places.
Via landings on the thin met1 bridges between the 0.5 um NMOS drains left notches in met1, so
each of those junctions is now one solid met1 block. The via that takes pd down to the
pull-down's gate sat 0.1 um from the pull-down's source strip and moved 0.22 um to the left. A
met3 corner at pd's jog lacked its outer square, so wire ends now run half a width past a corner.

### Driver pins on a shared rail
vdd (met1) and vl (met2) share the width of the driver's top rail. With both labels under one
box, Magic's `port make` stopped with "Exactly one label may be present under the cursor box".
Each label now sits on its own half of the rail.

### Driver drawn over its old layout
The driver's rule runs in build/layout after the core's rule has emptied the folder, but a
rebuild of the driver alone found its old ellsi_driver.mag there, and Magic loaded it and drew
over it. The rule now deletes the driver's own .mag first.

### Pull-up's two gate fingers joined round the device
At L 0.15 um the kit contacts the two gates of the pull-up (W 4 um, nf 2) at alternate ends,
and nothing joins them. The first drawing looped met1 round the device's right side, as the
StrongARM's tail does, which cost pu 0.4 fF and ran it beside the vl terminal. The fingers are
now joined by a poly bridge below the diffusion and pu enters at the lower contact: pu fell from
5.20 to 4.82 fF, the cell narrowed from 8.2 to 7.7 um, and the worst line_settle went from 4.303
to 4.298 ns (`signoff run signoff/ellsi_driver.toml`, before and after).

### Driver tests that read the script's own band
The first tests of benches/measure/driver.py computed their expected settle times from the
script's own 10% band, so a band halved in the script failed only 2 of 18 tests. The expected
values are now written out (ln 10 time constants, and 9 ns), and the same change fails 8.

### Magic's port command under its qualified name
When the three pin procedures of the core, lane and driver scripts became one,
ellsi_draw::pin_label, a first version named ellsi_draw::port called Magic's command as
`::port make` to get past its own name. Magic then failed with an empty message, and a small
script showed that `::port make` fails even outside any namespace while `port make` works. The
procedure now has a name of its own and calls `port` plainly. The four GDS files and both LEF
abstracts came out unchanged.

## Design runs outside CI

These runs answer findings R4, R5 and R7 of doc/design_review.rst. The lumped-source and
minimum-latch runs were made once with `signoff sim` on a copy of the project carrying only
the change named, and CI does not repeat them. The other figures come from a whole sign-off
run, as each section says. The kick was read from the decide waveforms by a short one-off
script that is not kept in the project.

### Kickback through a lumped source and through the route (R4)
decide ran at ss_cold (VL 0.35 V and 0.60 V in each run) over 100 mismatch samples, once as
it stands, with the input through the 20-section route from 300 ohm, and once with the route
replaced by a lumped 955 ohm source. The kick is the highest line voltage within 3 ns after a
rising edge of clk_rx less the line voltage just before it, taken over every decision of every
sample. The route row is the sign-off run's own decision row.

| Input | Kick at VL 0.35 V, mean / max | Kick at VL 0.60 V, mean / max | Wrong decisions | Delay |
|---|---|---|---|---|
| through the route | 6.1 / 8.0 mV | 4.8 / 6.6 mV | 0 | 1.33 to 1.73 ns |
| lumped 955 ohm | 31.5 / 44.2 mV | 23.9 / 35.3 mV | 0 | 1.61 to 1.86 ns |

The lumped source shows about five times the kick that the line end sees, so a bench with one
would overstate the disturbance, as the review expected. With this StrongARM (slowed tail
turn-on, offset sigma near 9 mV) both forms still make no wrong decision at 60 mV. The line
end stays well inside its 15 mV budget at ss_cold. The largest line kick seen so far is at
ff_hot (14.5 mV, see above).

### Offset with a minimum latch pair (R5)
offset ran at tt over 100 mismatch samples with all four latch devices cut to 0.42/0.15
(one finger), and compared with the sized StrongARM (latch PMOS 4/0.25 in two fingers, latch
NMOS 1/0.3) from the sign-off run.

| Latch pair | Offset sigma | Mean | Samples outside the ±50 mV ramp |
|---|---|---|---|
| sized | 8.82 mV | −5.6 mV | 0 |
| minimum 0.42/0.15 | 18.8 mV over the 95 inside | −5.0 mV | 5 |

The minimum pair fails the 12 mV row by a wide margin, and since five samples fell outside
the ramp its true sigma is higher still. The mean of about −5 mV is systematic. It comes from
the line kick, which the offset bench sees through the route as the link does.

### Time of one run of each bench (R7)
Times are wall seconds of single ngspice runs inside one whole CI run on a clean clone, with
eight runs in parallel on this 8-core machine.

| Bench | Runs | Median | Range |
|---|---|---|---|
| link | 11 | 158 s | 148 to 179 s |
| offset | 100 | 38 s | 32 to 52 s |
| decide (both VL values) | 102 | 18 s | 15 to 22 s |
| idle | 4 | 1 s | 1 to 2 s |

That is about 2 CPU hours for the sign-off rows, which took 1080 s of wall time, and the
planted fault added 154 s. The two mismatch rows take three quarters of the CPU time.

### Crossings (schematic)
Before the corners were closed, each block's shortest bench ran once at the crossings that the
specification's ranges allow: decide for the receiver (no mismatch, at the corner's VL and at
0.60 V), idle for the reference and the leakage (VL 0.60 V) and the link for the driver (VL 0.35
and 0.60 V). The corners are in benches/crossings.toml, which sits outside signoff/ so that CI
does not run it, and `make crossings` repeats the runs. The figures come from the schematic with
its estimated wire loads, on commit 625a4a4, before the core was drawn.

For slow transistors with low passives we took -40 C, because the kit's logic at 1.62 V is
slower cold and the divider draws most when res_high_po is lowest. For fast transistors with
high passives we took 85 C, where the route resistance and the leakage are highest. One run at
the opposite temperature of each confirmed the choice (ss low passives at 85 C: 1.34 ns, 1.58 uA;
ff high passives at -40 C: 0.63 ns, 1.18 uA, both with no error).

| Crossing | decide: wrong, delay | idle: VL, VDD current | link: errors at VL 0.35 / 0.60 V |
|---|---|---|---|
| ff, 1.62 V, 85 C, low passives | 0, 0.909 ns | 1.478 uA, 0.094 uA | 0 / 0 |
| ss, 1.62 V, -40 C, high passives (ss_cold) | 0, 1.727 ns | 1.262 uA, 0.001 uA | 0 / 0 |
| ss, 1.62 V, -40 C, low passives | 0, 1.727 ns | 1.680 uA, 0.001 uA | 0 / 0 |
| ff, 1.98 V, 85 C, high passives | 0, 0.624 ns | 1.114 uA, 0.183 uA | 0 / 0 |
| tt, 1.8 V, 27 C, low passives | 0, 0.896 ns | 1.580 uA, 0.003 uA | 0 / 0 |
| tt, 1.8 V, 27 C, high passives | 0, 0.894 ns | 1.189 uA, 0.003 uA | 0 / 0 |

The limits are those of the rows: no wrong decision and 5 ns, 2 uA from VL and 1 uA from VDD,
and no bit error. Every crossing meets every row, so no block needed mending and no crossing
became a row of its own. The highest reference current of the whole range, 1.68 uA, comes from
slow transistors with low passives at -40 C.

### Crossings (redrawn core)
The same three calls as `make crossings` ran on f5b32f0 outside CI, on the redrawn core
extracted with each end's mission netlist in the link, at `-j 2` in place of the target's
`-j 3`, with --out under a run folder outside the tree. They took 633 s of wall time in all.
decide runs without mismatch (`--samples 0`), so only its clock_to_output row is judged there,
and every run also made no wrong decision. scripts/check_extracted.py confirmed that all 24 runs
simulated the extracted core.

| Crossing | decide: wrong, delay, line kick | idle: VL, VDD current | link: errors at VL 0.35 / 0.60 V |
|---|---|---|---|
| ff, 1.62 V, 85 C, low passives | 0, 1.411 ns, 12.33 mV | 1.478 uA, 0.069 uA | 0 / 0 |
| ss, 1.62 V, -40 C, high passives (ss_cold) | 0, 3.181 ns, 9.28 mV | 1.264 uA, 0.015 uA | 0 / 0 |
| ss, 1.62 V, -40 C, low passives | 0, 3.187 ns, 6.93 mV | 1.680 uA, 0.016 uA | 0 / 0 |
| ff, 1.98 V, 85 C, high passives | 0, 0.971 ns, 27.55 mV | 1.116 uA, 0.112 uA | 0 / 0 |
| tt, 1.8 V, 27 C, low passives | 0, 1.460 ns, 12.72 mV | 1.580 uA, 0.006 uA | 0 / 0 |
| tt, 1.8 V, 27 C, high passives | 0, 1.465 ns, 17.15 mV | 1.190 uA, 0.006 uA | 0 / 0 |

Every crossing meets every row that ran, so no crossing misses a row. The delay at ss_cold
equals the kept core's clock to output in the section "Energy attempts on the redrawn core"
(3.181 ns). The schematic runs of 625a4a4 gave far shorter delays (1.73 ns at the slow
crossings), and the two were not compared further. The reference currents are unchanged.
The line kick (kick_mv of benches/measure/decide.py, the worse of both VL values) reaches
27.55 mV with fast transistors and high passives, above the 20.6 mV seen at ff_hot and above
the 15 mV line of the signal budget. No row judges the kick, and it
caused no wrong decision or bit error here.

### Phase sweep (schematic)
`make phase-sweep` moved the clk_rx source over the whole period at every corner and at VL 0.35
and 0.60 V (168 link runs in 25 minutes on three cores), on the schematic with its estimated
wire loads, on commit 625a4a4. doc/phase_sweep.md holds the table and doc/phase_window_*.png the
plots. The window opens once the line has settled (latest at ss_hot, through the 1497 ohm
route) and closes when dout no longer reaches the system register in time (earliest at
ss_cold). Just outside the window 64 of 127 bits are wrong, and at an edge point where only one
direction of transition fails, 32.

| Corner | Passing phases | Margin of the 10.01 ns phase, early / late |
|---|---|---|
| tt | 1.5 to 18.5 ns | 8.51 / 8.49 ns |
| ss_cold | 1.5 to 17.5 ns | 8.51 / 7.49 ns |
| ss_hot | 2.5 to 18.5 ns | 7.51 / 8.49 ns |
| ff_hot | 1.5 to 18.5 ns | 8.51 / 8.49 ns |

The margins are taken to the last passing point, so each true edge lies up to 1 ns further out.
Every corner keeps more than the 3 ns that the fixed phase needs on either side.

### Time step of the link, offset and decide benches
With no maximum step, ngspice takes the smaller of the print step and a fiftieth of the run as
its largest step, so the old print steps (20 ps for the link, 50 ps for offset, 10 ps for
decide) forced that step through every quiet nanosecond. Each bench ran once at its old step
and once at a coarser one, from `signoff sim` on a copy of the project at commit af9962b with
the change alone, on the schematic. A coarser step was kept only where every figure held
(errors equal, delay within 2%, energy and offset within 1%).

| Bench | Step | Figure | Wall time of one run |
|---|---|---|---|
| link, tt, VL 0.35 V | 20 ps | 0 errors, 326.67 fJ | 156.8 s |
| link, tt, VL 0.35 V | 200 ps (kept) | 0 errors, 325.83 fJ (-0.26%) | 24.5 s |
| link, tt, VL 0.40 V | 20 ps | 0 errors, 337.9 fJ (CI run of af9962b) | |
| link, tt, VL 0.40 V | 200 ps (kept) | 0 errors, 336.97 fJ (-0.28%) | 24.4 s |
| offset, tt, 100 samples | 50 ps | 8.82 mV sigma (CI run of af9962b) | 34.6 s |
| offset, tt, 100 samples | 200 ps (kept) | 8.775 mV sigma (-0.5%) | 12.4 s |
| decide, ss_cold / ss_hot | 10 ps | 0 wrong, 1.727 / 1.334 ns | 17.2 s |
| decide, ss_cold / ss_hot | 25 ps (kept) | 0 wrong, 1.734 / 1.341 ns (+0.4%, +0.5%) | 8.6 s |
| decide, ss_cold / ss_hot | 50 ps | 0 wrong, 1.756 / 1.357 ns (+1.7%) | 5.6 s |

At 200 ps every link run at every corner and at VL 0.35, 0.40 and 0.60 V still counted no error.
Two offset samples run at both steps gave the same trip points to 0.01 mV. For decide, 50 ps
held too, but by 1.7% it came close to the 2% bound, so 25 ps was kept. The decision row at 25
ps was not run apart from CI; at 50 ps it counted no wrong decision over 100 samples at ss_cold
and at ss_hot. The times are wall seconds of single runs with two to four runs in parallel.

### Offset attempts on the extracted core (offset_sigma_stretch)
The stretch row asks for 8 mV of offset sigma. Each attempt below changed the drawn pair sizes
(schematic and layout together, through the finger counts at the top of layout/ellsi_sa.tcl),
rebuilt the core, passed DRC and LVS, and ran the offset bench over its 100 fixed-seed samples
at tt on the extracted core with `signoff sim` on a copy of the working tree. Clock to output
is the worse of VL 0.35 and 0.60 V at ss_cold, from one decide run without mismatch.

| Attempt | Input pair, each | Latch PMOS, each | Offset sigma | Mean | Clock to output | Ramp |
|---|---|---|---|---|---|---|
| 1 | 4/0.3, 2 fingers | 4/0.25, 2 fingers | 11.07 mV over 99, one sample below -50 mV | -7.0 mV | 2.91 ns | +-50 mV |
| 2 | 8/0.3, 4 fingers | 4/0.25, 2 fingers | 11.20 mV | -13.7 mV | 2.78 ns | +-75 mV |
| 3 (kept) | 8/0.3, 4 fingers | 8/0.25, 4 fingers | 8.79 mV | -7.1 mV | 3.08 ns | +-75 mV |

Doubling the input pair alone did not help. Its larger tail current and the heavier xp and xn
nodes left the latch PMOS as the main contributor, and the layout's systematic offset grew to
-13.7 mV. Doubling the latch PMOS as well brought the spread back to where the schematic was.
Attempt 3 is what the core now carries. It costs energy: energy_per_bit at tt and VL 0.40 V rose
to 537.9 fJ on the extracted core (one `signoff sim` run), against 750 fJ. After three attempts
the stretch row stays listed with 8.79 mV. A further gain would need lower capacitance on outp
and outn or a lower latch gain, not more area, and that was not tried.

### Line kick on the extracted core
With the larger pairs of attempt 3 the StrongARM kicks the line end harder. A decide run without
mismatch on the extracted core (`signoff sim`, commit 90457b0) gave a largest kick of 24.1 mV at
ff_hot and VL 0.35 V (20.5 mV at 0.60 V) and 11.8 mV at ss_cold, read as before from the highest
line voltage within 3 ns after a rising clk_rx edge less the line just before it, by a one-off
script that is not kept. That is over the 15 mV line of the signal budget. The budget as a whole
still closes at VL 0.30 V, because the offset also fell: 15 mV of residue, 10 mV of reference
error, 24 mV of kick and 6 sigma of 8.8 mV (53 mV) leave 48 mV of the 150 mV input, against 38 mV
in the plan. The sign-off run of 90457b0 on the extracted core saw no wrong decision and no bit error.

### Energy attempts on the redrawn core
The redrawn core (lane north of the MIM array) met every row but still took about 432 fJ a bit in
its receiver core, against a budget of 200 fJ. Each attempt below changed the sizes named, in
the schematic and the layout together, passed DRC and LVS, and was run with `signoff sim` on a
copy of the working tree: `signoff sim signoff/ellsi.toml link --corner tt --at vl=0.40` for
the whole macro with the test logic in mission mode, `signoff sim signoff/ellsi.toml offset
--corner tt --samples 100`, and `signoff sim signoff/ellsi.toml decide --corner
ss_cold,ss_hot,ff_hot --samples 0` for clock to output and the line kick (kick_mv of
benches/measure/decide.py, the worse of VL 0.35 and 0.60 V). Attempt 4 also ran decide at
ss_cold over 100 mismatch samples. Attempt 1 is the tree of a376f78 and attempt 4 that of
51527b1. Attempts 2 and 3 were never committed.

The receiver core's own share was measured with a scratch copy of benches/decide.sp, not kept,
that runs once at VL 0.40 V at tt on the extracted core and integrates the current of the
core's VDD source (the bench's clock inverters and register have their own supply) over ten
decisions. Its data alternate, so the SR latch switches every bit, where the link's PRBS7
switches it on about half of them. It reads a little above the link's share (457 fJ against
the review's 432 fJ for the same sizes), and it moved by the same amount as the link's energy
from attempt 1 to attempt 4 (102 against 99 fJ).

| Attempt | Sizes changed | Energy per bit, macro | Receiver core, alternating data | Offset sigma (mean) | Clock to output, ss_cold / ss_hot | Wrong decisions, ss_cold, 100 samples | Line kick, ss_cold / ff_hot |
|---|---|---|---|---|---|---|---|
| 1 | none (redrawn core, sizes as before) | 587.6 fJ | 457.0 fJ | not run | 3.100 / 2.111 ns | not run | 11.8 / 24.1 mV |
| 2 | clock buffer stages from 0.84/0.42, 1.68/0.84 and 3.0/0.42 to 0.42/0.42, 0.84/0.42 and 1.5/0.42; tail from 4 to 3 um; SR latch input inverters' PMOS from 0.64 to 0.42 | 556.8 fJ | 425.6 fJ | 7.70 mV (-6.9 mV) | 3.284 / 2.176 ns | not run | 10.9 / 22.0 mV |
| 3 | as 2, and latch PMOS from 8/0.25 (four fingers) to 4/0.25 (two fingers) | 498.6 fJ | 367.2 fJ | 11.45 mV (-9.7 mV) | 2.924 / 2.051 ns | not run | 11.1 / 24.1 mV |
| 4 (kept) | as 3, and clock buffer stage 3 PMOS 1.0, tail 2 um, output buffer from 1.0/0.5 to 0.64/0.42 | 488.7 fJ | 355.1 fJ | 10.18 mV (-8.3 mV) | 3.181 / 2.193 ns (3.654 ns worst of the 100 samples at ss_cold) | 0 | 9.3 / 20.6 mV |

Halving the latch PMOS saved the most, about 58 fJ, because its gate is most of the load on the
other output. It moved the offset sigma from 8.79 mV to 11.45 mV, close to the 12 mV row, and
the smaller tail of attempt 4 brought it back to 10.18 mV, since the input pair then runs at
a lower overdrive. The smaller tail and clock buffer also slow the tail's turn-on, so the kick
at ff_hot fell from 24.1 to 20.6 mV. With 15 mV of residue, 10 mV of reference error, 20.6 mV of
kick and 6 sigma of 10.18 mV (61 mV), 43 mV of the 150 mV input at VL 0.30 V is left.

Attempt 2 gave 7.70 mV, which also meets the 8 mV stretch row, against 8.79 mV with the
earlier 4 um tail and the same pairs. The lower tail current is the likely reason, as in
attempt 4. Attempt 4 was kept all the same, because it meets every locked row for 68 fJ a bit
less, and the stretch row gates nothing. A tail of 2 um with the latch PMOS back at 8/0.25 may
meet the stretch row at an energy between the two, but it was not run.

Attempt 4 is what the core now carries. Its receiver core is near 333 fJ a bit on the link's
data (the review's 432 fJ less the 99 fJ that the link lost), still well over the 200 fJ
budget. The extracted wiring of the nets that switch every cycle is now about 57 fF (xp and xn
9.0 fF each, outp and outn 10 fF each, clkb 8.8 fF, tail 5.9 fF, and setb or rstb, ck1 and
ck2), which is about half of what the core charges. The next step is the StrongARM's own
routing: the xp and xn lines run on met3 from the input quad past both latch rows to their
resets at the bottom of the lane, and the latch rows carry four full-width met2 tracks at
minimum pitch. That was not tried.


### Energy per bit against the 400 fJ goal
The goal for the redrawn core was 400 fJ a bit or less for the whole macro at tt and VL 0.40 V.
After the four attempts on the core above and the single-gate clock gates of the test logic
(the next section), the whole macro takes 451.21 fJ (`make energy-corners`, 20 ns largest step,
circuits of commit 0066c47), so the goal is missed by about 51 fJ. The energy bench itself, at
its 20 ns step, gave 451.21 fJ in the CI runs of 16d1cfe and 9b76986, against 586.1 fJ on the
first drawn core, and `make energy-corners` gives 342 to 622 fJ over every corner and VL 0.35
to 0.60 V, the most at ff_hot and VL 0.60 V (doc/datasheet.md). What is left is
mostly the receiver core, 334.81 fJ a bit (the split below): the offset rows hold the input and latch pairs at
their present area, clock_to_output (3.18 ns at ss_cold, against the 4 ns we keep as margin)
holds the tail and clock buffer, and about 57 fF of extracted wiring on the nets that switch
every cycle is half of what the core charges. Shorter xp and xn routes inside the lane are the
next step, and they were not tried. The line (48 fJ), the launch flop and predriver (52 fJ) and
the reference (7 fJ) are within their budgets.

The drawn driver added 12.98 fJ: the energy bench gave 464.19 fJ in the CI run of 829a1d6, the
first with the extracted driver, against 451.21 fJ with its schematic, so the goal is now missed
by about 64 fJ. The driver's extraction gives 18.77 fF of wiring (pu 4.82, pd 3.87, d 3.06, line
2.51 and db 2.20 fF) where the schematic carried 3 fF of estimated loads on db, pu and pd. pu,
pd and db each swing the full 1.8 V on 32 of 127 bits, so by arithmetic their 7.9 fF more cost
about 6 fJ, and d, which the launch flop drives, about 2.5 fJ; the rest was not split out (the
energy-split bench was not run on the drawn driver).

### Time step of the energy bench on the redrawn core
The energy bench first ran at a 50 ps largest step with bypass, because on the first drawn core
with the latch-based clock gates the 20 ns step read 0.2% above 50 ps. Each of its runs then
took 44 to 48 CPU-minutes, and CI on a clean clone of 2ad5399 took 6566 s, most of it five such
runs, one of them the pull-up fault's, which starts after the spec check. On the redrawn core
with the single-gate clock gates the same comparison at tt and VL 0.40 V (circuits of 2ad5399,
`signoff sim signoff/ellsi.toml energy --corner tt --at vl=0.40` with the step and bypass set on
the command line) gave:

| Step | Errors | Energy | Against the reference | Run |
|---|---|---|---|---|
| 50 ps, no bypass (reference) | 0 | 450.83 fJ | | `--at max_step=50p --at bypass=0` on the tree of 2d42da8 |
| 50 ps, bypass | 0 | 450.93 fJ | +0.022% | the energy bench in the CI run of 2ad5399 |
| 20 ns, bypass | 0 | 451.21 fJ | +0.084% | `make energy-corners` at tt, circuits of 0066c47 |

The 20 ns step is within 0.1% with the same errors, so the energy bench runs at 20 ns again.
The equivalence bench still runs both decks at the link bench's 50 ps step.

### Energy split and the test logic's clock gates
`make energy-split` runs the whole macro at tt and VL 0.40 V with each part on its own supply
(benches/energy_split.sp): the receiver core from VDD, the launch flop with the driver's
predriver from VDD, the line from VL, the reference from VL, and each end's whole test logic
from VDD. On the first drawn core, at the link bench's old 20 ns step (commit ee11719), it gave:

| Part | dlclkp_1 clock gates | One kit gate at each end |
|---|---|---|
| receiver core | 432.31 fJ | 431.89 fJ |
| launch flop and predriver | 52.55 fJ | 52.36 fJ |
| line from VL | 47.52 fJ | 47.51 fJ |
| reference | 7.18 fJ | 7.18 fJ |
| transmitter test logic | 16.67 fJ | 4.24 fJ |
| receiver test logic | 29.88 fJ | 5.08 fJ |
| total | 586.10 fJ | 548.25 fJ |

The first column matches the plan's split. A latch-based clock gate toggles its own latch and
clock buffers every cycle, and the receiver's sat behind a clock inverter that toggled too, so
the stopped logic still cost 47 fJ a bit. Each gate is now one kit cell (an and2_1 of clk_tx
and test_en, and a nor2b_1 of clk_rx and the inverted test_en), which moves only its own input
in mission mode, and the stopped logic costs 9 fJ, mostly leakage. The logic bench passed on the
new gates, and the flow bench gave no violation and 0.135 ns of hold slack at fast_cold
(0.205 ns before, because the new gate adds less clock latency).

On the redrawn core with the kept sizes of attempt 4 and the new gates, `make energy-split` at
commit 54d300b (20 ns step) gave 334.81 fJ for the receiver core, 52.60 fJ for the launch flop
and predriver, 47.48 fJ for the line, 7.18 fJ for the reference and 4.28 and 4.86 fJ for the
two ends' stopped logic, 451.21 fJ in all with no bit error. Against the first drawn core the
receiver core fell by 97 fJ and the test logic by 37 fJ.

### Link energy before and after the test logic (R3)
`signoff sim signoff/ellsi.toml link --corner tt --at vl=0.40` on the extracted core gave
537.85 fJ per bit before the logic was in ellsi_tx and ellsi_rx, and 586.14 fJ with the gate
netlists of both ends in mission mode (test_en and test_rst_n low). The 48 fJ is the test mux,
the two clock gates and their clock inverter, and the leakage of about 1600 more transistors,
inside the plan's 90 fJ line. Both runs used the 200 ps step. With the step allowed to grow to
1 ns the same run gave 586.12 fJ in 456 s instead of 723 s, and benches/link.sp now does that.
The logic made one link run about 15 times slower, because ngspice evaluates every stopped
transistor at every step, so `make phase-sweep` and `make crossings` now take hours and were
not run again.
Since the link bench carries only the mission netlists, both have run again on the redrawn core
(sections "Crossings (redrawn core)" and "Phase sweep trial on the extracted core").

### Test mode on transistors (R3, R6)
`make test-mode` runs benches/test_mode.sp as the tester procedure has it: VDD and VL up for
2 us, test_en set, test_rst_n low through two clk_tx edges and released midway between edges
(the earliest time the procedure allows), then 152 cycles, at both of the tester's VL values.
The energy is taken from the macro's VDD and VL pins over the 127 cycles after release.

The present figures come from `make test-mode` run outside CI on a clean clone of commit
7e6774d (the redrawn core, extracted, with both ends' whole logic), at the deck's 50 ps largest
step without bypass, four runs at once on four cores. Each took 2911 to 3009 s of wall time.
The middle column is the same target at the deck's earlier 1 ns step on f5b32f0 (the same
circuits, one run at a time, 714 to 762 s a run), and the last the first drawn core.

| Corner | VL | err | done | pass | Energy per bit, 50 ps (7e6774d) | At 1 ns (f5b32f0): err, energy | First core |
|---|---|---|---|---|---|---|---|
| tt | 0.35 V | 0 | 1 | 1 | 1580.63 fJ | 0, 1597.2 fJ | 1707.5 fJ |
| ss_cold | 0.35 V | 0 | 1 | 1 | 1189.09 fJ | 0, 1172.0 fJ | 1302.9 fJ |
| tt | 0.60 V | 0 | 1 | 1 | 1652.08 fJ | 0, 1667.8 fJ | 1783.3 fJ |
| ss_cold | 0.60 V | 0 | 1 | 1 | 1256.42 fJ | 69, 1288.3 fJ | 1366.4 fJ |

All four runs end with err at 0 and done and pass high, as on the first core. At the 1 ns step
the run at ss_cold and VL 0.60 V counted 69 errors (section "Self-test errors at ss_cold and VL
0.60 V"), and the energies moved by up to 2.5%. The ss_cold runs at 0.35 V are the case of R6:
vref had its 2 us, and no bit was lost. Against the first core the energy fell by 110 to 131 fJ
a bit, close to the 99 fJ that the energy attempts took from the link. On the first core the two VL values were run by two calls of `signoff sim
benches/test_mode.toml test_mode`, one for each VL, and each run took about 20 minutes on one
core.

### Lowest VL at each corner
`signoff sim signoff/ellsi.toml link --corner C --at vl=...` on f5b32f0, the redrawn core
extracted with each end's mission netlist, outside CI. The first round ran tt, ss_hot and ff_hot
at 0.04, 0.03 and 0.02 V and ss_cold at 0.14, 0.12 and 0.10 V. Later rounds went on in 0.01 V
steps at the corners that still passed, and ss_cold from 0.08 V in 0.02 V steps, then 0.01 V,
then 0.005 V. That was 22 runs of 93 to 190 s each, two or three at a time.

| Corner | Lowest VL with no error | First failing VL |
|---|---|---|
| tt | 0.02 V | 0.01 V, 63 errors |
| ss_cold | 0.01 V | 0.005 V, 58 errors |
| ss_hot | 0.02 V | 0.01 V, 63 errors |
| ff_hot | 0.03 V | 0.02 V, 63 errors |

On the first drawn core, with the whole test logic still in the link bench, the same command ran
tt at 0.20, 0.15 and 0.10 V on a679728, then on 6778ec1 tt at 0.08, 0.06 and 0.04 V, ss_cold at
0.20, 0.15 and 0.10 V, and ss_hot and ff_hot at 0.20 down to 0.04 V. Every run counted no error
except ss_cold at 0.10 V (18 errors). The redrawn core counts none at ss_cold down to 0.01 V, so
the slow cold failure of the first core is gone. The failing points now sit where VL/2 meets
about the corner's offset without mismatch. doc/datasheet.md gives the table.

### Model bench with the pull-up drain on VDD (planted circuit fault)
tests/faults/pullup_drain_on_vdd.patch moves the drain of the driver's NMOS pull-up from VL to
VDD in xschem/ellsi_driver.sch. signoff's fault check runs energy_per_bit alone on the faulted
copy, which fails at 1085.23 fJ in the CI run of 6778ec1. The model bench was run once by hand
on a copy of b6564e7 with the patch applied and the netlists rebuilt (`signoff sim
signoff/ellsi.toml model --corner tt`) to see which of its figures move:

| Figure | Design (CI 6778ec1) | With the fault |
|---|---|---|
| rise_fj | 76.267 | 2122.1 |
| line_pf (charge drawn from VL on a rising edge, over VL) | 1.1978 | 0 |
| rise_settle_ns | 2.253 | 5.5814 |
| clock_tx_fj | 29.474 | 58.354 |
| leakage_ua | 0.0060279 | 0.22004 |
| link_energy_fj | 586.10 | 1085.2 |
| model_energy_fj | 584.38 | 1084.4 |
| energy_error_pct | 0.294 | 0.079 |

The model follows the faulted transistors, as it should, so model_energy stays met; the fault
shows in the parameters (the line now charges from VDD, to about 1 V) and fails energy_per_bit.

When the driver was drawn, the fault moved to spice/ellsi_tx.spice. signoff now simulates the
extracted driver, so a patch on its schematic would move no figure. The energy fault is now
driver_vl_on_vdd (tests/faults/driver_vl_on_vdd.patch), which ties the driver's vl pin to VDD in
the transmitter, so the pull-up again lifts the line towards VDD less its threshold. It fails
energy_per_bit at 967.3 fJ in the CI run of 829a1d6. The figures
above, and every earlier CI run's, are those of pullup_drain_on_vdd.

### Phase sweep trial on the extracted core
The rewritten scripts/phase_sweep.py was tried at ss_cold on the extracted core, with the test
logic still in the link and at most two runs at a time. The link deck was given the parameters
max_step and bypass in an uncommitted working copy (`.param max_step=20n bypass=1`,
`.options bypass={bypass}`, `.tran 200p {tfinal} 2u {max_step}`), whose defaults are the
committed deck's step and bypass. The coarse call was started by hand at 8142214 with the
command line that the script issues, and the script (at 3c62b02) read it again with --reuse:

```
python3 scripts/phase_sweep.py --corner ss_cold --phases 1.51,10.01,16.51,17.51 --edge late \
    --vl 0.35 --bisect-steps 1 --stages locate --reuse --doc build/phase/trial
```

The coarse points at the bench's own step (8 runs, 29 min 48 s on two cores, about 7.4
CPU-minutes a run) gave these errors in 127 bits:

| Phase | VL 0.35 V | VL 0.60 V |
|---|---|---|
| 1.51 ns | 0 | 1 |
| 10.01 ns | 0 | 0 |
| 16.51 ns | 0 | 0 |
| 17.51 ns | 32 | 2 |

The late edge at ss_cold therefore lies between 16.51 and 17.51 ns at this step, inside the
schematic's window (which passed 17.5 ns). The single error at 1.51 ns and VL 0.60 V sits where
the coarse step gave false errors at ss_hot, and was not run again at 50 ps.

The check of the late bracket at 50 ps without bypass (16.51 and 17.51 ns, VL 0.35 V) gave no
figure: both runs stopped at signoff's 30-minute time-out (the call took 1802 s). The script
first counted that as a failure and moved the passing end to 15.51 ns, a run that was stopped
after 10 minutes because it would have timed out too. We changed the script so that a run
without a figure at the fine step leaves the edge undecided, which fails the target without
further runs. Read again, the trial reports the late edge as not located (no figure at 16.51
ns) and fails. The bisection, the confirmation at 20 ps and the mismatch samples at 50 ps were
not run on the link, because each run would exceed the time-out for as long as the link
carries the stopped test logic. The link bench keeps the default time-out in
signoff/ellsi.toml.

How signoff gives the samples was checked on the link at the bench's own step, at the fixed
phase, where no flop input moves near its clock edge: `signoff sim signoff/ellsi.toml link
--corner ss_cold --at vl=0.35 --at clk_rx_phase=10.01n --samples 2 --seed 0 -j 2 --out
build/phase/sample_probe` made one plain run and two sampled runs (12 min on two cores). values.csv
holds only the plain run, and each sample's own post.log its count, which the script's reader
gave as 0 and 0 errors (443.61 and 444.03 fJ). scripts/check_extracted.py found the extracted
core in all three runs.

The whole sweep is meant for the mission-path link bench, where a run takes about 12 s at the
coarse step and about 90 s at 50 ps (review runs, tt, extracted core). A 20 ps run was not
timed, and we take it as 2.5 times a 50 ps run (225 s). With no bracket widened and at most four
bisection steps of two runs per edge, the sweep takes about 338 runs: 168 coarse (34
CPU-minutes), 96 at 50 ps to locate the edges (144), 32 at 20 ps to confirm them (120) and 42
sampled at 50 ps (63), so about 6 CPU-hours, or 3 hours at two runs at a time. The script
prints its own bound before it starts (560 runs with every widening and bisection step used).

### Mission netlists and the time step of the link and energy benches
`make logic` writes each end's mission netlist beside its whole gate netlist. It keeps the cells
with a pin on din, d, clk_tx, clk_rx or dout and ties every net that a dropped cell drove, and
every output port, with its own sky130_fd_sc_hd__conb_1. The level of each tie comes from a
logic run of the whole netlist on the kit's Verilog models in Icarus, with test_en and
test_rst_n low and every other input walked through all its values twice. A net that moves or
stays unknown in that run stops the generator. With the first clock gates (a dlclkp_1 at each
end, and a clock inverter ahead of the receiver's) the netlists held:

| End | Kept cells | Tied nets, all low |
|---|---|---|
| ellsi_tx_logic | the test mux (mux2_1) and the clock gate (dlclkp_1), 2 of 10 | the generator's output into the mux |
| ellsi_rx_logic | the clock inverter (clkinv_1) and the checker's flop on dout (dfrtp_1), 2 of 89 | the flop's gated clock, err[7:0], done and pass |

That receiver's clock gate had no pin on a mission port (its clock was the inverter's output),
so it was dropped and the flop's clock tied low, the level the gate holds with test_en low.
Since the clock gates became single kit gates (a later section), the transmitter keeps the
mux and its and2_1 gate (2 of 10 cells, the generator's output tied low), and the receiver its
nor2b_1 gate on clk_rx and the flop on dout (2 of 84 cells, err[7:0], done and pass tied low),
so the gated clock now reaches the flop as it does in the whole netlist.

Every error row's runs were made on the link bench at the old step (20 ns largest step,
bypass), at 50 ps with bypass, and at 50 ps without bypass, the reference. Each run was one
`signoff sim signoff/ellsi.toml link -j 1 --corner C --at vl=... --at max_step=... --at
bypass=...` call on 26d7239, mission netlists and extracted core. The delay columns give the
largest difference over the 127 bits against the reference (benches/measure/delays.py), and the
times are wall seconds of one run, with one or two other runs of this comparison and about four
of other work on the machine.

| Corner | VL | Errors, reference / 50 ps with bypass | Line delay | Dout delay | Time, reference / 50 ps with bypass |
|---|---|---|---|---|---|
| tt | 0.25 V | 0 / 0 | 0.08 ps | 0.25 ps | 135 / 122 s |
| tt | 0.30 V | 0 / 0 | 0.10 ps | 0.30 ps | 119 / 132 s |
| tt | 0.35 V | 0 / 0 | 0.11 ps | 0.12 ps | 132 / 115 s |
| tt | 0.60 V | 0 / 0 | 0.05 ps | 0.19 ps | 118 / 114 s |
| ss_cold | 0.35 V | 0 / 0 | 0.03 ps | 1.14 ps | 129 / 116 s |
| ss_cold | 0.60 V | 0 / 0 | 0.03 ps | 0.89 ps | 121 / 111 s |
| ss_hot | 0.35 V | 0 / 0 | 0.10 ps | 0.23 ps | 126 / 118 s |
| ss_hot | 0.60 V | 0 / 0 | 0.10 ps | 0.46 ps | 119 / 118 s |
| ff_hot | 0.35 V | 0 / 0 | 0.08 ps | 0.05 ps | 126 / 136 s |
| ff_hot | 0.60 V | 0 / 0 | 0.11 ps | 0.16 ps | 131 / 127 s |

At the old step the four tt runs also counted no error, but their dout delays moved by 96.65,
49.65, 47.02 and 50.38 ps (VL 0.25, 0.30, 0.35 and 0.60 V) and their line delays by up to 15.28
ps, in about 20 s a run. That step was therefore not run at the other corners, and the link
bench keeps 50 ps with bypass. Bypass saves little on the mission path, where few devices
stand still.

The energy bench was compared in the same way at tt and VL 0.40 V (`signoff sim
signoff/ellsi.toml energy --corner tt --at vl=0.40 ...`, whole test logic). The reference ran past
the bench's 20-minute limit and was finished by ngspice alone on the deck that signoff wrote.

| Step | Errors | Energy | Wall time |
|---|---|---|---|
| 50 ps, no bypass (reference) | 0 | 584.93 fJ | 1806 s |
| 20 ns, bypass (old) | 0 | 586.10 fJ (+0.20%) | 446 s |
| 50 ps, bypass (kept) | 0 | 585.08 fJ (+0.026%) | 2297 s |

The old step misses the 0.1% bound, so the energy deck runs at 50 ps with bypass as well, and
the energy, equivalence and model benches now allow 60 minutes. The first run at 50 ps with
bypass was stopped by signoff at the old 20-minute limit, and the figure above is its repeat.
With the whole logic at 50 ps, each of the four runs that carry it in CI (energy, the two
equivalence runs and the model bench's link) takes about 35 to 40 minutes beside other work,
against about 7.5 minutes at 20 ns.

The equivalence bench runs both decks at the link bench's step, one ngspice each. At ss_cold
and VL 0.35 V (`signoff sim signoff/ellsi.toml equivalence --corner ss_cold --at vl=0.35` on
04bbf47) both decks counted no error, and the largest differences over the 127 bits were
0.07 ps in line delay and 3.06 ps in dout delay, against the 20 ps bound. The run took 2157 s,
nearly all of it the energy deck. The ss_hot run at VL 0.60 V was not made.

Both planted circuit faults were run once on a copy of the project at 3711549 with the patch
applied (and `make -B netlists` for the driver), one bench at one corner. With the launch
flop's CLK and D swapped (tests/faults/launch_flop_pins_swapped.patch), `signoff sim
signoff/ellsi.toml link --corner tt --at vl=0.35` counted 64 errors on the link bench at its
shipped step, so errors_typical still fails. With the pull-up drain on VDD
(tests/faults/pullup_drain_on_vdd.patch), `signoff sim signoff/ellsi.toml energy --corner tt
--at vl=0.40 --at max_step=20n` gave 1085.23 fJ and no error, so energy_per_bit fails. That
run used the old 20 ns step to save time, and the fault was not run at the energy deck's new
50 ps step.

### Time step of the equivalence bench
The equivalence bench ran both decks at the link bench's 50 ps step, about 29 CPU-minutes for
each whole-logic deck, and now takes a setting of its own: a 20 ns largest step with bypass
and reltol 1e-4 (benches/equivalence/equivalence.py, SETTING). Its figure is the difference
between two decks that take nearly the same steps, so the setting was judged on that difference
against a reference of 50 ps without bypass at ngspice's default reltol of 1e-3, at both of the
bench's points, as the netlists stand and with 5 fF added from dout to ground in the mission deck
(a one-off line in a copy of benches/link.sp, never committed). The loaded mission deck was run
as the link bench, whose deck is the same as the equivalence bench's link deck (the two gave
0.00 ps apart at ss_cold), and compared with the same setting's whole-logic deck by
benches/measure/delays.py. All runs were on the tree of f5b32f0 with benches/equivalence changed
as above, beside six to eight other ngspice runs on the 8-core machine.

| Point | Deck pair | Reference, 50 ps without bypass | 20 ns, bypass, reltol 1e-4 | Change |
|---|---|---|---|---|
| ss_cold, VL 0.35 V | as they stand | 0.01 ps (dout) | 1.42 ps (dout), 0.26 ps (line) | 1.41 ps |
| ss_cold, VL 0.35 V | 5 fF on the mission deck's dout | 76.46 ps | 74.52 ps | 1.94 ps |
| ss_hot, VL 0.60 V | as they stand | 0.02 ps (dout) | 2.21 ps (dout), 0.15 ps (line) | 2.19 ps |
| ss_hot, VL 0.60 V | 5 fF on the mission deck's dout | 63.47 ps | 63.91 ps | 0.44 ps |

Every difference stays within 5 ps of the reference's, and each deck counted no error at both
settings. One run of the bench (both decks) took 8.8 CPU-minutes at ss_cold and 7.9 at ss_hot,
against 30.0 CPU-minutes at the reference (28 minutes of wall time, set by the whole-logic
deck). The 5 fF load moves dout by 63 to 76 ps, so a slip that moves dout by the row's 20 ps is
well inside what this setting resolves. The runs were
`signoff sim signoff/ellsi.toml equivalence -j 1 --corner ss_cold --at vl=0.35` (and ss_hot at
0.60) with `--at max_step=50p --at bypass=0` for the reference, whose reltol was then ngspice's
default, and `signoff sim signoff/ellsi.toml link -j 1 --corner C --at vl=V --at max_step=...
--at bypass=...` on the loaded copy, with `.options reltol=1e-4` beside the load for the cheap
setting. A reference run of the bench as it now stands needs `--at reltol=1e-3` as well.

The planted fault mission_pins_reversed (tests/faults/mission_pins_reversed.patch) writes each
kept cell's first two pins in the reverse of the kit's order in the mission netlists only, so
the test mux takes the tied generator output in place of din. On a patched copy (`make -B
logic`, then the bench at ss_cold and VL 0.35 V at the setting above) the mission deck counted
64 errors and the whole-logic deck none, so equivalence_errors_ss_cold read 64 bits, and the
bench gave no delay figure, since dout moves in one deck and holds in the other (9.8
CPU-minutes).

### Time step of the link bench on the redrawn core
We looked for a cheaper transient setting for the link bench than its 50 ps largest step with
bypass. A setting is kept only where every bit's line and dout delays stay within 10 ps of the
reference (50 ps, no bypass) at all ten points of the link rows, with the same errors. The
reference ran on f5b32f0 (mission netlists, extracted core), one call per corner:

```
signoff sim signoff/ellsi.toml link --corner C --at vl=V --at max_step=50p --at bypass=0 -j 2 --out FOLDER
python3 benches/measure/delays.py REFERENCE_RUN CANDIDATE_RUN
```

Every reference run counted no error and took 99 to 113 CPU-seconds, with 5 to 10 other ngspice
runs on the 8-core machine. The present setting took 117 CPU-seconds at tt and VL 0.35 V and
stayed within 0.06 ps of it.

Each candidate was first run at tt and VL 0.35 V. Tolerances were set by an `.options reltol=
trtol= chgtol=` line, and method=gear by the same line, in a copy of the tree of f5b32f0 that was
not committed. CPU times are of one run, with 0 to 6 other ngspice runs on the machine.

| Setting | Line | Dout | CPU |
|---|---|---|---|
| 75 ps, bypass | 6.14 ps | 10.74 ps | 80 s |
| 75 ps, no bypass | 6.15 ps | 10.90 ps | 85 s |
| 70 ps, bypass | 3.47 ps | 9.23 ps | 80 s |
| 75 ps, bypass, reltol 1e-4 | 19.17 ps | 8.08 ps | 79 s |
| 75 ps, bypass, gear | 19.69 ps | 8.53 ps | 56 s |
| 150 ps, bypass, chgtol 1e-16 | 17.89 ps | 16.22 ps | 72 s |
| 150 ps, bypass, trtol 1 | 16.62 ps | 23.88 ps | 61 s |
| 150 ps, bypass, reltol 1e-4 | 17.87 ps | 15.40 ps | 68 s |
| 150 ps, bypass, gear | 24.90 ps | 52.47 ps | 36 s |
| 450 ps, bypass, chgtol 1e-16 and trtol 1 | 18.91 ps | 15.81 ps | 97 s |
| 1.05 ns, bypass, step guide of 0.4 ns | 2.61 ps | 6.55 ps | 42 s |
| 1.05 ns, bypass, step guide of 0.3 ns | 4.94 ps | 6.75 ps | 52 s |

Every run counted no error. The larger steps with tighter tolerances moved the line by about
15 ps in the same direction in every bit, while both clock edges moved by less than 1.5 ps, so
the line itself comes out earlier and it is not an interpolation effect in delays.py. A tighter
reltol at 75 ps moved the line further from the reference than 75 ps alone did.

The step guide is a behavioural source on a 1 pF dummy capacitor (bguide and cguide) that gives
a 1 V sine burst for 4 ns after every clk_tx and clk_rx source edge and nothing in between. The
truncation-error control on the dummy capacitor holds the step near 50 ps in those windows,
and between them the step grows to the 1.05 ns largest step. The burst starts on the source
edge, because that breakpoint cuts the step. On a test deck with the guide alone and a 20 ns
largest step, with no source edges, ngspice stepped over the bursts (8 points in 100 ns). With
the two clock pulse sources added and a 1.05 ns largest step it took steps of 52 ps median and
73 ps at most in the windows. The 1.05 ns and 70 ps steps both
fit the 2119.95 ns up to the first clk_tx source edge a whole number of times, like 50 and 25 ps.

The two best settings ran at all ten points (tree of f5b32f0, runs of 70 ps as one call per corner
with `--at max_step=70p --at bypass=1`, and runs of the guide from the uncommitted copy with
`--at max_step=1.05n --at bypass=1 --at guide_period=0.4n`). Every run counted no error. The
largest differences from the reference, line / dout:

| Corner | VL | 70 ps, bypass | CPU | 1.05 ns with the step guide | CPU |
|---|---|---|---|---|---|
| tt | 0.25 V | 2.84 / 11.93 ps | 82 s | 3.88 / 6.53 ps | 40 s |
| tt | 0.30 V | 3.18 / 11.75 ps | 80 s | 3.11 / 4.22 ps | 40 s |
| tt | 0.35 V | 3.47 / 9.23 ps | 72 s | 2.61 / 6.55 ps | 40 s |
| tt | 0.60 V | 7.02 / 3.74 ps | 75 s | 1.89 / 5.62 ps | 40 s |
| ss_cold | 0.35 V | 27.48 / 9.10 ps | 81 s | 10.59 / 7.42 ps | 41 s |
| ss_cold | 0.60 V | 26.18 / 10.63 ps | 83 s | 14.31 / 6.02 ps | 41 s |
| ss_hot | 0.35 V | 18.20 / 12.88 ps | 82 s | 2.46 / 2.08 ps | 40 s |
| ss_hot | 0.60 V | 20.51 / 11.33 ps | 81 s | 3.52 / 6.35 ps | 40 s |
| ff_hot | 0.35 V | 5.93 / 20.20 ps | 91 s | 2.18 / 8.38 ps | 39 s |
| ff_hot | 0.60 V | 4.94 / 15.56 ps | 98 s | 4.43 / 5.18 ps | 39 s |

The 70 ps runs shared the machine with 2 to 6 other ngspice runs, and the guide runs with none.
Neither setting holds. 70 ps misses the bound at eight points, and the guide misses it on the
line at ss_cold (10.59 and 14.31 ps), although it takes about a third of the reference's CPU
time. A third setting was not run at the ten points, so the link bench keeps 50 ps with bypass.

The equivalence bench has a setting of its own ("Time step of the equivalence bench"), but it
builds its link deck from this deck, while its energy deck would have no guide, so a guide here
would also have to be validated there. The phase sweep sets max_step and bypass at every stage
(scripts/phase_sweep.py), so a new step value alone would not change it, but a guide source in
the deck would act in all its stages.

### Time step of the offset and decide benches on the redrawn core
Each offset sample took about 29 s in CI at a 200 ps largest step, and each decide sample about
14 s at 25 ps, so we tried larger steps with tighter tolerances, and a narrower offset ramp.
Both benches ran their whole rows with `signoff sim signoff/ellsi.toml BENCH -j N --out DIR`
on the extracted core: once as they stood, on a clean checkout of f5b32f0, and once for each
setting, on 0727b33 with the step, reltol and span as deck parameters (the form committed
since), each set with `--at`, for example `--at span=0.05 --at max_step=5n --at reltol=1e-4`.
Settings were first screened on samples 1 and 2 (`--samples 2`). Every sample was compared at
its own seed by a one-off script outside the project, which reads each run's waveforms through
benches/measure/offset.py and decide.py. CPU times are of one sample's deck run again by
ngspice alone, with two other such runs and the other work on the machine beside it (load
about 3 to 4).

For decide, every setting counted no wrong decision, so the delay decided. The 25 ps deck is
converged: at 10 ps and reltol 1e-5 its delays moved by 0.05% at most.

| Setting (largest step, reltol) | Wrong, 100 samples and both corners | Clock to output, ss_cold / ss_hot | Largest delay difference from the 25 ps deck | CPU of one sample |
|---|---|---|---|---|
| 25 ps, 1e-3 (the old deck) | 0 | 3.181 / 2.193 ns | | 9.6 s |
| 2 ns, 1e-5 (kept) | 0 | 3.168 / 2.187 ns (-0.39%, -0.27%) | 0.75% (sample 80, VL 0.35 V) | 4.9 s |

Screened on samples 1 and 2 and the two corner runs, and dropped: 100 ps at the default
reltol (up to +2.4%), 500 ps and 2 ns at the default reltol (+11% at ss_hot), reltol 1e-4 at
200 ps, 500 ps, 1 ns and 2 ns (up to -1.4%, in about 2.6 s), and trtol 1 at
500 ps (-1.1%). A whole decide sample now takes 2800 time points in place of 9800, and each
delay at both VL values of every sample stays within 1% of the old deck.

For offset, the 100 samples of the old deck trip between -33.5 and +12.5 mV, so the ramp was
narrowed from VL/2 +-75 mV to +-50 mV, which removes a third of the decisions. The step and
tolerance then mattered more than expected. On samples 1 and 2, steps of 1 to 10 ns at the
default reltol moved the rising trip point of sample 2 by 9 to 12 mV. At reltol 1e-4 the 200
ps, 2, 5 and 10 ns runs gave the same trip points to 1 uV, and at reltol 3e-4 sample 2 still
moved by 2 mV. A largest step of 5 ns with reltol 1e-4 costs about what the old deck costs at
+-75 mV (20.1 against 20.4 s), and two thirds of it at +-50 mV.

| Ramp, largest step, reltol | Sigma | Mean | Largest trip-point difference from the old deck | Samples beyond one ramp step | CPU of one sample |
|---|---|---|---|---|---|
| +-75 mV, 200 ps, 1e-3 (the old deck) | 10.176 mV | -8.288 mV | | | 20.4 to 24.6 s |
| +-50 mV, 200 ps, 1e-3 | 10.127 mV | -8.158 mV | 6.0 mV (sample 48) | 1 | 15.4 s |
| +-75 mV, 200 ps, 1e-4 | 9.852 mV | -8.197 mV | 4.0 mV (sample 52) | 39 | 29.2 s |
| +-50 mV, 5 ns, 1e-4 (kept) | 9.776 mV | -8.192 mV | 4.0 mV (sample 52) | 37 | 15.2 s |
| +-50 mV, 5 ns, 1e-5 | 9.819 mV | -8.207 mV | 3.0 mV (sample 36) | 38 | 29.5 s |

No setting meets the old deck's trip points within one ramp step, not even the narrower ramp
at the old step and tolerance, whose mean also moves by 0.13 mV. The old deck is the one that
is off. At the default reltol single decisions go against the ramp a few mV before the trip
point (4 of its samples, up to 6 decisions wide, for example 0000001000001111 on sample 48's
way up), and any change of time points moves them, so its sigma reads 0.3 to 0.4 mV high. We
therefore checked the kept setting against runs at tighter tolerances instead. Against the
+-75 mV, 200 ps, reltol 1e-4 run it keeps sigma within 0.08 mV and the mean within 0.01 mV,
and 99 samples keep both trip points within one ramp step. Sample 74 moved by 2.0 mV, because
that run still had a stray decision on 3 samples, that one among them. Against the +-50 mV, 5 ns, reltol 1e-5 run, which
had no stray decision, the kept setting keeps sigma within 0.05 mV (9.776 against 9.819 mV)
and the mean within 0.02 mV, and 99 of the 100 samples keep both trip points within one ramp
step. Sample 52's rising trip point moved by 2.0 mV, so the one-step check is not met on that
sample, against this run or against the old deck. Hand runs of samples 2, 48, 52 and 74 at
reltol 1e-5 gave the same trip points at +-75 mV and 200 ps as at +-50 mV and 5 ns, except
sample 52's rising one, 1 mV apart, so that sample sits close to a step at any tolerance.
Reltol 1e-5 costs 29.5 s a sample, more than the old deck, so it was not kept.

The kept offset deck's sigma of 9.78 mV still meets offset_sigma (12 mV) and still misses the
stretch row (8 mV). These runs were made on the extracted core. The kept settings were run
once more from the committed decks, which gave the same figures: decide with `--samples 3` on
61dfbca, and offset with `--samples 3` on b1ee20f.

The whole rows then ran in CI on a clean clone of 2aeefce (8 cores): offset sigma 9.776 mV and
mean -8.192 mV, every trip point between -30.5 and +12.5 mV, 16.3 s of run time a sample
(mean, 8 runs at once), and decide 5 s a sample. So the ramp was narrowed once more and moved
to the samples: from VL/2 - 40 mV to VL/2 + 22 mV (centre -9 mV, span +-31 mV), which leaves
9.5 mV beyond the lowest and the highest trip point, at the same 1 mV a decision, 5 ns and
reltol 1e-4. `signoff sim signoff/ellsi.toml offset --corner tt -j 8 --out DIR` on the new deck,
compared sample by sample with the CI run by a one-off script outside the project:

| Ramp | Sigma | Mean | Largest trip-point difference | Samples beyond one ramp step | Run time a sample |
|---|---|---|---|---|---|
| VL/2 +-50 mV (CI run of 2aeefce) | 9.776 mV | -8.192 mV | | | 16.3 s |
| VL/2 - 40 to + 22 mV (kept) | 9.735 mV | -8.112 mV | 1.0 mV | none | 12.2 s |

Sigma moves by 0.04 mV and the mean by 0.08 mV, both within 0.1 mV, and no trip point moves by
more than one ramp step. 24 trip points on 24 samples moved by exactly one step (16 rising
and 8 falling), 20 of them upwards, and the others by 1 uV at most. We did not trace why the
moves lean upwards; the ramp now starts 10 mV nearer the trip points, so each sample sees
fewer decisions before its rising trip.
A sample that trips outside the span fails the measurement ("does not span the trip point"),
so a design change that moves the offset widens the ramp rather than passing.

### CI time against the budget
The budget is 60 core-minutes and 20 minutes on 8 cores, with 90 core-minutes and an hour on
two cores held. Each attempt below was measured by a whole .ci/run on a clean clone (README,
"CI time"); the review run of f5b32f0 took 162 core-minutes and 2822 s on 8 cores.

| Attempt | Change | Commit of the CI run | Core-minutes | Wall time |
|---|---|---|---|---|
| 1 | equivalence bench at its own 20 ns, reltol 1e-4 setting, in place of 50 ps | 2aeefce (with attempt 2) | | |
| 2 | decide at 2 ns and reltol 1e-5; offset at 5 ns and reltol 1e-4 over VL/2 +-50 mV | 2aeefce | 117.0 | 1746 s on 8 cores |
| 3 | offset ramp from VL/2 - 40 to + 22 mV | 7e6774d | 111.5 | 1586 s on 8 cores |
| 3 | the same CI content held to two cores | 25fc863 | 98.2 | 3021 s on 2 cores |
| 4 | link deck's settling wait at large steps, KLU for the link and energy decks, offset trip search | 16d1cfe | 79.5 | 1083 s on 8 cores |
| 4 | the same CI content held to two cores | 9431f02 | 83.0 | 2603 s on 2 cores |
| 4 | the same CI content again | 3481bfa | 73.8 | 960 s on 8 cores |

Attempts 1 and 2 were first measured together, so the CI run gives no figure for attempt 1
alone; its decks took about 8 to 9 CPU-minutes a point against about 30 before (section "Time
step of the equivalence bench"). After attempt 3 the best figures were 98.2 core-minutes on two
cores and 111.5 on eight, above both 60 and 90; the same runs take more CPU time when eight share
the machine. Attempt 4 (section "Settling wait, solver and trip search" below) brings them to
79.5 and 73.8 in two runs on eight cores and 83.0 on two: within 90, and above 60. On two cores the energy and
model benches' whole-logic decks took 418 and 386 s, against 239 and 245 s on eight (side by
side in both runs), and two cores counted more this time; the cause was not looked into.

What the runs showed of the rest after attempt 3. A link run took about 110 CPU-seconds at 50 ps with bypass:
the same deck stopped at 2.1 us, before the first clk_tx edge, took 32 s and 42009 time points,
all of them in the 2 us that vref is given to settle, because the 50 ps largest step applies
there too. ngspice holds one largest step through a run that is not paused (attempt 4 pauses
it at 2 us), and the cheaper settings tried
for the link (section "Time step of the link bench on the redrawn core") did not hold. A run of
the whole test logic stopped at 2.42 us (the equivalence deck at ss_cold, 15 bits) took 91 to 95 s, of
which 43 to 47 s were ngspice's "Subckt and Param expansion" of the kit cells and 44 to 52 s
the analysis (2238 accepted time points, 5.2 iterations each). With KLU in place of the default
solver the analysis took 9% less on the same 15 bits (the two runs side by side on their own
cores, with a CI run and the energy corners on four others); that
was not enough to try it on the whole decks, whose validation it would reopen. Six such runs of
the whole logic are in CI (energy, the model bench's link, two equivalence points, the pull-up
fault and the generator fault), 5 to 10 minutes each.

Not tried: starting the link decks from the operating point with the supplies up, which would
drop most of the 2 us wait but changes the stimulus that the energy and equivalence decks share
and so reopens their validation (attempt 4 runs the wait at large steps instead); and sharing the whole-logic energy run between the energy and
model benches, which run the same deck but are separate benches of signoff.

### Settling wait, solver and trip search (CI time, attempt 4)
Three changes to how the link, whole-logic and offset decks spend their time, each checked on the
figures that its rows read. All runs were made on 126a8e9 with the change in the working tree,
through `signoff sim signoff/ellsi.toml BENCH ... --out DIR` on the extracted core.

**Settling wait of the link deck.** The 2 us of power-up and vref settling before the first clock
edge carry no edge, yet ngspice held the link deck's 50 ps largest step there: 42009 of a run's
103503 time points. ngspice sets its largest step again each time a run resumes, from the tran
line, and without a fourth value on that line it takes the print step, or (tfinal - tstart)/50
when the variable nostepsizelimit is set. So benches/link_common.inc, where a deck sets
coarse_wait = 1, runs `tran max_step tfinal 2u` with nostepsizelimit set and a stop at 2 us,
then unsets it and resumes: the wait runs at up to 57.6 ns as the truncation-error control
allows, and every bit at 50 ps as before. The link deck sets coarse_wait = 1; the energy deck
and both decks of the equivalence bench keep coarse_wait = 0 and run exactly as validated. At
tt and VL 0.35 V, the old and the new link deck side by side took 116.5 and 82.7 CPU-seconds,
103503 and 63553 time points. Against the 50 ps reference without bypass (f5b32f0, section
"Time step of the link bench on the redrawn core"), largest differences, line / dout, with KLU
(below) and no error in any run:

| Corner | VL | Present deck (CI run of 7e6774d) | Settling wait at large steps, with KLU |
|---|---|---|---|
| tt | 0.25 V | 0.07 / 0.22 ps | 0.07 / 0.27 ps |
| tt | 0.30 V | 0.06 / 0.15 ps | 0.06 / 0.29 ps |
| tt | 0.35 V | 0.06 / 0.06 ps | 0.06 / 0.14 ps |
| tt | 0.60 V | 0.04 / 0.28 ps | 0.04 / 0.40 ps |
| ss_cold | 0.35 V | 0.04 / 1.11 ps | 0.04 / 1.11 ps |
| ss_cold | 0.60 V | 0.07 / 1.59 ps | 0.08 / 2.37 ps |
| ss_hot | 0.35 V | 0.07 / 0.17 ps | 0.07 / 0.26 ps |
| ss_hot | 0.60 V | 0.11 / 0.42 ps | 0.11 / 0.40 ps |
| ff_hot | 0.35 V | 0.11 / 0.05 ps | 0.13 / 0.05 ps |
| ff_hot | 0.60 V | 0.08 / 0.85 ps | 0.08 / 0.82 ps |

Every bit stays within 2.4 ps of the reference, against 10 ps allowed. The same runs with the
default solver were within 0.03 ps of these. The phase sweep and the crossings run the link deck too (outside CI); their recorded figures
come from runs before this change.

**KLU.** ngspice solved with Sparse by default. With `.options klu` in benches/link_common.inc
the energy deck at tt and VL 0.40 V took 226.7 in place of 245.5 CPU-seconds and the link deck
98.7 in place of 109.6 (old settling wait; each pair side by side with other runs on the
machine), at the same 12546 and 103503 time points. The energy read 451.21 fJ with no error with
either solver, and the link's delays moved by 0.05 ps at most. The equivalence bench with KLU
at ss_cold and VL 0.35 V read 0.26 ps on the line and 1.42 ps on dout with no error in either
deck, the figures of the CI run of 7e6774d. The offset deck's matrix is small: KLU gave the same
trip points there and saved nothing, so the offset and decide decks keep Sparse.

**Trip search on the offset bench.** The ramp over the whole span spent most of its decisions
where the outcome was already known: after the rising trip point up to VL/2 + 22 mV and back,
and after the falling one down to VL/2 - 40 mV. First the run was stopped 4.5 decisions after
the first decision of 0 on the way down (ideal elements that watch dout, placed after every kit
device so that each sample's draws stay as they were): 99 samples gave the same trip points
within 10 uV, and sample 48's falling trip point moved by 1.0 mV. Then the ramp was made to turn
a number of decisions after the first decision of 1. The falling trip point depends on how many
decisions of 1 came before it: turned at once, a third of the samples fell one step (a few two)
higher than after the whole span, so the ramp turns only 20 decisions after the trip. Compared
sample by sample with the CI run of 7e6774d (the deck as it stood), 100 samples each:

| Deck | Sigma | Mean | Largest trip-point difference | Samples moved | CPU, 100 samples |
|---|---|---|---|---|---|
| whole-span ramp (CI run of 7e6774d) | 9.735 mV | -8.112 mV | | | 24.2 core-minutes in CI, 8 at once |
| whole-span ramp, stopped after the falling trip | 9.731 mV | -8.107 mV | 1.0 mV | 1 | 16.3 minutes, 7 at once |
| turn at the first clk_rx edge after the trip | | | | sample 52 unmeasured, 38 moved | 8.3 minutes, 7 at once |
| turn 1 decision after the trip | 9.643 mV | -7.931 mV | 2.0 mV | 35 | 7.5 minutes, 7 at once |
| turn 10 decisions after the trip | 9.712 mV | -8.026 mV | 2.0 mV (sample 10) | 21 | 11.0 minutes, 7 at once |
| turn 15 decisions after the trip | 9.734 mV | -8.071 mV | 2.0 mV (sample 10) | 14 | 12.3 minutes, 5 at once |
| turn 20 decisions after the trip (kept) | 9.733 mV | -8.066 mV | 1.0 mV | 14 | 12.6 minutes, 7 at once |

Samples moved are those with a trip point more than 0.05 mV from the whole-span ramp's. The kept
deck keeps every trip point within one ramp step, sigma within 0.002 mV and the mean within
0.05 mV; of the 14 samples that moved, 13 moved a falling trip point by one step (10 up, 3 down)
and sample 31 its rising one by one step, as the stopped whole-span ramp did not. Turned at the
first clk_rx edge after the trip, the turn fell on the sample itself and sample 52's next
decision went the other way, so its falling ramp began at 0 and the measurement failed; the
kept deck turns at a falling edge of clk_rx, midway between samples, so that every later sample
meets a level of the whole ramp's way down (the same grid within 10 uV). A sample that has not
tripped at VL/2 + 22 mV turns there all the same and fails the measurement, as before.

### Four-lane bus: the link deck's setting on the bus
The bus link deck (benches/bus_link.sp with benches/bus_link_common.inc) takes the single link
deck's setting: 50 ps largest step with bypass, KLU, and the settling wait at large steps with
the clocks stopped, here 8 us. It was checked as the single deck was, against a reference at a
50 ps largest step without bypass and with the whole wait at 50 ps, at all nine points of the
bus's error rows, every lane's line and dout delay of the 127 counted bits compared by
`python3 benches/measure/delays.py --bus REFERENCE_RUN RUN` (tree of 7687382 with the extracted
lane and reference cells, one call per corner):

```
signoff sim signoff/ellsi_bus.toml link --corner C --at max_step=50p --at bypass=0 --at coarse_wait=0 -j 2 --out FOLDER
signoff sim signoff/ellsi_bus.toml link --corner C --at vl=0.35,0.6 -j 2 --out FOLDER
```

Largest difference over the four lanes, line / dout, and each run's wall time with 8 to 10
ngspice runs on the 8-core machine:

| Corner | VL | Line | Dout | Reference | Bench setting |
|---|---|---|---|---|---|
| tt | 0.30 V | 0.04 ps | 0.25 ps | 836 s | 303 s |
| tt | 0.35 V | 0.08 ps | 0.43 ps | 969 s | 414 s |
| tt | 0.60 V | 0.10 ps | 0.54 ps | 987 s | 431 s |
| ss_cold | 0.35 V | 0.17 ps | 1.27 ps | 965 s | 405 s |
| ss_cold | 0.60 V | 0.11 ps | 2.43 ps | 976 s | 414 s |
| ss_hot | 0.35 V | 0.06 ps | 0.69 ps | 913 s | 437 s |
| ss_hot | 0.60 V | 0.08 ps | 0.60 ps | 1000 s | 421 s |
| ff_hot | 0.35 V | 0.07 ps | 0.15 ps | 990 s | 399 s |
| ff_hot | 0.60 V | 0.06 ps | 0.31 ps | 931 s | 412 s |

Every run of both settings counted no error on any lane, and every bit is within 2.43 ps of the
reference against the 10 ps bound, so the bus link deck keeps the setting. An earlier run of the
same deck at tt and VL 0.35 V with few other runs on the machine took 305 s (tree of 96d3e41).

The single link's step guide (section "Time step of the link bench on the redrawn core": 1.05
ns largest step, a 0.4 ns sine burst on a dummy capacitor after each clock edge), widened to 6
ns after clk_tx and 5 ns after clk_rx, was run on the bus at its worst single-link point,
ss_cold and VL 0.35 V, from a copy of the tree that was not committed. It counted no error but
put every lane's line 18.7 ps and dout 5.3 ps off the reference, and took 4 min 16 s with 8
other runs on the machine, so it was not run at the other points.

### Windows at the clock edges (link and bus link decks)
The link decks spent their time at their 50 ps largest step: a bus run at ss_cold and VL 0.35 V
took 63727 time points, none rejected, at 3.3 iterations each, and 212 of its 317 s in loading
the devices (ngspice's `rusage all` added to a copy of that CI run's deck, tree of 72812a0, run
by hand with few other runs on the machine). Between the clock edges the line and vref only
settle. So benches/link.sp and benches/bus_link.sp now hold the 50 ps step only in a window
around each clock source edge, from `lead` before it to `fine` after it: clk_tx's rise (clk_rx
falls 10 ps later) and clk_tx's fall at the half bit (clk_rx rises 10 ps later and the data
source changes). Between windows the truncation-error control sets the step, which doubled from
80 ps to about 2.4 ns before the next window in a run at tt and VL 0.35 V. Each window edge is a
pause and a resume of the run, `stop when time = T` (ngspice lands on T exactly, as a check on a
small RC deck showed) with `nostepsizelimit` unset inside the windows and set outside them, the
mechanism of the settling wait ("Settling wait, solver and trip search"). The energy and
equivalence decks keep coarse_wait = 0 and so run without windows, and the phase sweep, whose
clk_rx phase moves away from the windows, sets fine = 0.

The windows must hold the line's crossing and dout's. In the 50 ps references the line crossed
VL/2 at most 2.09 ns after clk_tx on the single link and 3.68 ns on the bus (ss_hot, VL 0.60 V),
and dout crossed VDD/2 at most 2.70 ns after clk_rx (ss_cold, VL 0.35 V). The candidates ran
from a copy of the tree of 8647d54 with the windows as deck parameters, not committed, each point
as

```
signoff sim signoff/ellsi_bus.toml link --corner C --at vl=V --at fine=F --at lead=L -j N --out FOLDER
python3 benches/measure/delays.py --bus REFERENCE_RUN FOLDER
```

against the bus references of "Four-lane bus: the link deck's setting on the bus". Screened at
ss_cold and VL 0.35 V with lead 0: fine 6 ns put every lane within 1.21 ps and fine 4 ns within
2.11 ps, but 4 ns closes before the line's latest crossing at ss_hot. Fine 5 ns with lead 0 ran
at all nine points: every bit within 2.26 ps, no error, and about 36700 output rows a bus run
against about 63600. It moved the bench's printed coupled_mv by up to 1.07 mV from the
reference, -2.88 against -3.95 mV at tt and VL 0.60 V: the quiet line's settling between windows
is read at the next sampling instant. At that point lead 1 ns gave -3.65 mV (42006 rows) and lead
2 ns -3.82 mV (47546 rows). The decks keep fine 5 ns and lead 1 ns. Largest difference from the
reference over the four lanes, and the bench's printed figures:

| Corner | VL | Line | Dout | coupled_mv, reference / windows | vref_error_mv, reference / windows | Output rows |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.30 V | 0.07 ps | 0.30 ps | -1.58 / -1.44 | -2.22 / -2.21 | 42006 |
| tt | 0.35 V | 0.08 ps | 0.46 ps | -1.89 / -1.72 | -2.32 / -2.35 | 42006 |
| tt | 0.60 V | 0.10 ps | 0.51 ps | -3.95 / -3.65 | -2.24 / -2.33 | 42006 |
| ss_cold | 0.35 V | 0.11 ps | 1.23 ps | -3.10 / -2.88 | -1.55 / -1.54 | 41869 |
| ss_cold | 0.60 V | 0.12 ps | 2.35 ps | 30.85 / 30.60 | -2.50 / -2.17 | 41869 |
| ss_hot | 0.35 V | 0.13 ps | 0.85 ps | -14.91 / -14.69 | -2.03 / -2.03 | 41869 |
| ss_hot | 0.60 V | 0.17 ps | 0.76 ps | 47.59 / 47.46 | -3.29 / -2.88 | 41869 |
| ff_hot | 0.35 V | 0.07 ps | 0.16 ps | -0.30 / -0.23 | -3.44 / -3.55 | 42019 |
| ff_hot | 0.60 V | 0.08 ps | 0.16 ps | -0.59 / -0.47 | -3.31 / -3.46 | 42019 |

Every run counted no error on any lane. The earlier setting, 50 ps throughout the bits, also put
vref_error_mv off the reference by up to 0.36 mV (-2.93 against -3.29 mV at ss_hot, VL 0.60 V,
CI run of 72812a0).

The single link's references were run again on 8647d54 (`signoff sim signoff/ellsi.toml link
--at max_step=50p --at bypass=0 --at coarse_wait=0 -j 4 --out FOLDER`, all ten points, every run
without error), and the windows at fine 5 ns and lead 1 ns were compared with them by
`python3 benches/measure/delays.py REFERENCE_RUN RUN`:

| Corner | VL | Line | Dout | Output rows, windows / 50 ps throughout |
| --- | --- | --- | --- | --- |
| tt | 0.25 V | 0.03 ps | 0.29 ps | 41627 / 63324 |
| tt | 0.30 V | 0.04 ps | 0.54 ps | 41627 / 63324 |
| tt | 0.35 V | 0.04 ps | 0.16 ps | 41627 / 63324 |
| tt | 0.60 V | 0.06 ps | 0.33 ps | 41627 / 63324 |
| ss_cold | 0.35 V | 0.03 ps | 1.06 ps | 41491 / 63187 |
| ss_cold | 0.60 V | 0.06 ps | 1.72 ps | 41491 / 63187 |
| ss_hot | 0.35 V | 0.08 ps | 0.29 ps | 41490 / 63187 |
| ss_hot | 0.60 V | 0.13 ps | 0.44 ps | 41490 / 63187 |
| ff_hot | 0.35 V | 0.06 ps | 0.05 ps | 41764 / 63461 |
| ff_hot | 0.60 V | 0.10 ps | 0.54 ps | 41764 / 63461 |

Every run of both counted no error. Both decks take about a third fewer time points. The output
rows count the time points from the end of the settling wait (2 us on the single link, 8 us on
the bus); the wait itself runs at large steps in both settings. The CPU time of the runs above
is not given, because they shared the machine with 8 to 12 other runs; CI's time by bench gives
it ("CI time with the four-lane bus").

### Four-lane bus: decisions and clock to output
Each bus decide sample took about 12 s at the single lane's setting, 2 ns largest step and
reltol 1e-5, which the single lane keeps because reltol 1e-4 moved its clock to output by up to
1.4% ("Time step of the offset and decide benches on the redrawn core"). The bus's decision rows
read only the wrong decisions of the 100 samples at ss_cold, with 60 mV on every lane against an
offset sigma of about 9 mV, and its clock-to-output rows read only the four runs at ss_cold and
ss_hot, VL 0.35 and 0.60 V, without samples. The bus decide bench ran whole at reltol 1e-4 on
8647d54 (`signoff sim signoff/ellsi_bus.toml decide --at reltol=1e-4 -j 5 --out FOLDER`) and was
compared run by run with the CI run of 72812a0 by a one-off script outside the project:

- every decision of every lane in all 104 runs was the same (no wrong decision in either);
- the four clock-to-output runs moved by 0.75% at most (2.161 against 2.145 ns, ss_hot, VL 0.60
  V), and the worst of them, 3.154 ns at ss_cold and VL 0.60 V, read 3.151 ns;
- the samples' delays moved by up to 2.0% (sample 83, lane 2, 3.101 to 3.039 ns), beyond the 1%
  that a decide deck keeps;
- a sample took 1400 time points against about 3400, and 6.2 s of run time (mean of the 104,
  five runs at once beside other runs) against 12.1 s for sample 1 at tt run by hand.

At reltol 1e-3 (samples 1 to 3 and the ss_cold runs) a sample took 700 points and its delays
moved by up to 9%. The bus's decide rows were therefore split: the decide bench
(benches/bus_decide.sp) runs the samples at reltol 1e-4 for the decision rows, and the clock
bench (benches/bus_clock.sp) runs the four corner runs at the kept 1e-5 for the clock-to-output
rows, both from benches/bus_decide_common.inc. The samples still print their delay, which no
row reads: signoff takes a sampled row whose samples all print the same count as unmeasured
unless an analog figure beside it shows the mismatch acting, as a trial with decisions alone
showed ("all 2 samples at ss_cold gave the same, so nothing shows that mismatch acts"). The
single link's decide rows are locked to one bench and keep one deck.

### Four-lane bus: the trapezoidal rule against Gear in the sampled decks
A copy of the bus offset and decide decks with `.options method=gear` added, not committed,
ran the first four samples of each (offset at tt, decide at ss_cold and ss_hot) on 8647d54. Both
took more time points than the trapezoidal rule: offset sample 1 took 9410 against 7047 and
40 s, decide sample 1 at ss_cold 4728 against 3385. Offset samples 1 and 2 moved their rising
trip point by one ramp step (-18.56 against -17.58 mV on sample 1). Gear was dropped.

### Four-lane bus: crossed lanes and lane coupling
The planted fault bus_lanes_crossed (tests/faults/bus_lanes_crossed.patch: line_1 and line_2
swapped into lanes 1 and 2 at the receiver) was applied by hand to a copy of the tree of
7687382 and its link bench run at tt and VL 0.35 V: 64 errors on lanes 1 and 2, none on lanes 0
and 3. CI plants it through signoff's fault check, aimed at errors_typical_lane1.

The bus link bench prints coupled_mv, the largest change of a quiet line end (one that has held
its level for three bits) from one sample to the next while a neighbour switched. In the runs
of the bench setting above it was -1.89 mV at tt and VL 0.35 V, -3.96 mV at tt and 0.60 V,
-14.91 and +47.81 mV at ss_hot and 0.35 and 0.60 V, -3.10 and +31.10 mV at ss_cold, and -0.30
and -0.59 mV at ff_hot. No row judges it; no run counted an error. The figure holds two
effects. Read from the same ss_hot, VL 0.60 V run by a one-off script that is not kept, quiet
bits with no switching neighbour changed by up to 14.0 mV (the line still creeping to its level
through the pull-up), and quiet bits held for four bits or more with a switching neighbour by up
to 25.0 mV. The coupling in spice/ellsi_bus_route.spice is the rules' upper bound, the
capacitance of two wires 0.90 um apart with no shield between, so these figures overstate what a
shielded route couples. Against the 15 mV residue budget of the plan they are over it at the
slow corners at VL 0.60 V, where the input is 300 mV either side of VL/2.

### Four-lane bus: energy per lane and the lane coupling
With the route's upper-bound coupling the bus takes more energy per lane than the single link
(462.15 fJ against 451.21 fJ at tt and VL 0.40 V, energy bench, tree of 96d3e41), where the plan
expects less, since the reference's static current is shared by four lanes. Each lane keeps the
clock buffer drawn in its own StrongARM, so the clock driver is not shared. The energy bench was
run once more on a copy of the tree of 7687382, not committed, in which a parameter scaled every
lane-to-lane capacitor of spice/ellsi_bus_route.spice:

```
signoff sim signoff/ellsi_bus.toml energy --corner tt --at lane_scale=0.11,0 -j 2 --out FOLDER
```

At 11% of the upper bound, near what a two-dimensional field estimate made while choosing the
route gave for a shielded pair (the estimate is not part of the project), the bus took 444.35
fJ per lane; with no coupling, 442.14 fJ; no error in either run. The 18 fJ above that come from
charging the coupling between lanes that switch the other way. The bus's energy row (at most 750
fJ) is met either way; the bus undercuts the single link only once the coupling is known better
than its bound, which the drawn bus route's extraction will give. signoff/pending keeps the
comparison as a row of the project's own.

### CI time with the four-lane bus
The plan's budget with the bus is 120 core-minutes and 30 minutes on 8 cores, and 100 minutes
held to two cores. Before its rows were written, one run of each bus bench was timed on the tree
of 96d3e41 with few other runs on the machine: a link run 305 s, an energy run 390 s, an idle run
74 s, an offset sample 23 s (with the reference at 3 pF) and a decide sample 12 s. At those
timings the bus alone needs about 140 core-minutes (ten link runs about 51, 100 offset samples
about 38, 104 decide runs about 21, the two equivalence points, energy, idle, flow and the
crossed-lane fault the rest), on top of the single link's 74 to 83, so 120 core-minutes cannot
hold with every row, sample and fault kept. The attempts on the bus's share:

1. The bus decks start from the single link's cheaper settings: the settling wait at large steps
   with the clocks stopped, KLU, the offset trip search, and steady neighbours in the offset deck
   (a quarter fewer time points than neighbours that switch every bit, and 5 uV on the nominal
   sample's offset).
2. The single link's step guide on the bus link deck, which would have cut its run to about two
   thirds: it missed the 10 ps bound by 8.7 ps at ss_cold (section "Four-lane bus: the link
   deck's setting on the bus"), and was dropped.
3. The bus's rows are ordered so that signoff starts the longest runs first (the equivalence
   points and the energy run on the whole test logic) and the short sampled runs fill the cores
   at the end.

The CI run of 72812a0 (whole .ci/run on a clean clone, held to two cores with `taskset -c 0,1`,
README "CI time") measured the result: 7652 s (127.5 minutes) and 244.8 core-minutes, SIGNOFF
PASS on all three configurations. The bus took 159.6 core-minutes of it: link 45.6 (304 s a
run), offset 37.3 (22 s a sample), equivalence 31.6 (947 s a point, its whole-logic deck about 15
minutes), decide 25.7 (15 s a run, where the timing beforehand gave 12), energy 6.3, idle 5.2,
the two faults 6.2 and flow 1.7. The equivalence points cost about twice what was estimated.
Both the 120 core-minute bound and the two-core bound of 100 minutes are missed after the three
attempts above, and the two-core run is past the two hours in which CI must end to land. The
8-core wall time was not measured.

What was not tried, each because it needs its own validation against the 50 ps reference or
changes what a deck carries: a bus offset deck without lane 3, which is not a neighbour of lane
1 but kicks the shared vref (about a quarter of the offset's 37 core-minutes); a cheaper setting
for the bus equivalence decks, whose whole-logic deck now costs most per run; and for the link
deck, a setting between the step guide and 50 ps.

After that run, five more attempts, each checked on the figures its rows read:

4. Windows at the clock edges for the link and bus link decks ("Windows at the clock edges"):
   50 ps only from 1 ns before each clock source edge to 5 ns after it, a third fewer time
   points, every bit within 2.35 ps of the reference at all nineteen points of both decks' rows.
5. Gear in the bus offset and decide decks ("Four-lane bus: the trapezoidal rule against Gear in
   the sampled decks"): more time points, dropped.
6. The bus's decide rows split ("Four-lane bus: decisions and clock to output"): the 100
   samples at reltol 1e-4, every decision kept, and clock to output from four runs at the kept
   1e-5.
7. The equivalence bench runs its two decks one after the other. signoff counts it as one run
   on one core; in the two-core CI run of 72812a0 the bus's two equivalence points started
   together, four ngspice runs on the two cores.
8. With four cores or more, `make signoff` runs the bus's configuration on five eighths of the
   cores beside the link's and the drawn core's on the rest. Run one after another, each
   configuration's faults, which signoff runs after its spec check, left most cores idle: the
   two-core run of 72812a0 spent 437 s on the link's faults and 361 s on the bus's with one
   long run each.

The CI run of 9b76986 (whole .ci/run on a clean clone, empty HOME, 8 cores, nothing else
running, README "CI time") measured the result: 1714 s (28.6 minutes) and 185.5 core-minutes,
SIGNOFF PASS on all three configurations, every row's figure and every fault as in the run of
72812a0. The bus took 123.7 core-minutes of it: link 34.0 (227 s a run, with five runs at once),
offset 32.8, equivalence 29.2 (876 s a point), decide 10.7 and clock 0.6, energy 6.9, idle 5.0,
faults 3.1 and flow 1.3; the link configuration 60.8. The 8-core wall time is within the plan's
30 minutes. The 120 core-minutes are missed after the eight attempts above, with 185.5 the best
figure. The two-core wall time of this content was not measured, since the run was made once,
on 8 cores; at the 1.92 cores that the two-core run of 72812a0 kept busy, 185.5 core-minutes
would take about 97 minutes, an estimate and not a measurement, against the bound of 100.

What remains is in the decks that no attempt here made cheaper: the bus offset's 100 samples
(four extracted lanes, about 20 s a sample at reltol 1e-4, which the trip points need), the bus
equivalence's whole-logic deck (about 10 minutes a point), and the link decks' 50 ps windows.
Not tried: a bus offset deck without lane 3, a cheaper setting for the bus equivalence decks
(validating it needs 50 ps runs of the whole bus logic, an estimated hour each), and windows in the
idle decks.

The estimate did not hold. The CI run of 829a1d6, which adds the drawn driver and its own
configuration (1.6 minutes of runs), was held to two cores and took 7806 s (130.1 minutes) and
249.1 core-minutes, SIGNOFF PASS on all four configurations: past the plan's 100 minutes and past
the 120 within which a CI run must finish to land. The bus took 164.3 of the core-minutes and the
link configuration 81.7. Each run took 1.0 to 1.8 times its time in 9b76986 on the same decks
(bus link 310 s against 227 s, bus offset 27 s against 20 s a sample, the single link's energy
and model decks 413 and 404 s against 245 and 247 s), with two ngspice runs at once in place of
up to eight. Two bus offset samples run by hand on core 5 during the run took 26.5 s of CPU each
against 22 and 19 s in 9b76986, so the machine ran slower that day than in the earlier runs, but
the two-core run of 9431f02 (the CI content of 16d1cfe) had already shown its energy and model
decks at 1.75 and 1.6 times their 8-core time while its core-minutes grew only 4%. The two effects were not separated, and a two-core run
of the same content at another time was not made. The two-core bound stays with the core-minutes
in signoff/pending (ci_time_with_bus).

### Link and equivalence settings with the extracted driver
Once the driver had its layout key, the link deck's setting (50 ps windows at the clock edges,
bypass) and the equivalence bench's (20 ns largest step, bypass, reltol 1e-4) were checked once
more against the 50 ps reference without bypass, at one point each: ss_cold and VL 0.35 V,
where the sampling window closes late. The runs were on the tree of 6f860af, the first with the
drawn driver, with up to four ngspice runs on the 8-core machine:

```
signoff sim signoff/ellsi.toml link --corner ss_cold --at vl=0.35 --at max_step=50p --at bypass=0 --at coarse_wait=0 -j 1 --out REFERENCE
signoff sim signoff/ellsi.toml link --corner ss_cold --at vl=0.35 -j 1 --out RUN
python3 benches/measure/delays.py REFERENCE/spec/link/POINT RUN/spec/link/POINT
signoff sim signoff/ellsi.toml equivalence --corner ss_cold --at vl=0.35 --at max_step=50p --at bypass=0 --at reltol=1e-3 -j 1 --out REFERENCE
signoff sim signoff/ellsi.toml equivalence --corner ss_cold --at vl=0.35 -j 1 --out RUN
```

| Deck | Figure | Reference | Bench's setting | Rule |
|---|---|---|---|---|
| link | largest line / dout delay difference from the reference over 127 bits | | 0.06 / 1.07 ps, no error in either | within 10 ps |
| equivalence | dout delay difference, mission against whole logic | 0.01 ps | 1.41 ps (line 0.04 ps), no error difference | within 5 ps of the reference's |

Both settings hold with the extracted driver. The equivalence bench's figure is the one it gave
with the schematic driver (1.42 ps, CI 9b76986).

At the bench's other point, ss_hot and VL 0.60 V, the CI run of 829a1d6 then read 4.29 ps (dout;
line 0.21 ps), against 2.21 ps with the schematic driver. Its reference (`--corner ss_hot --at
vl=0.60` and the reference's settings above, started on core 7 during that CI run, 32 minutes) gave
0.02 ps (line 0.01 ps) and no error difference. The change of 4.27 ps is within the 5 ps rule, with
0.73 ps to spare, so the setting holds at both points but is near its bound at ss_hot. The 5 fF
load on dout was not run again. The link runs took 106 s at the reference and 60 s at the bench's setting
(41491 output rows against 63188), the equivalence runs 31.4 and 6.4 minutes of wall time.

The driver's own bench (benches/driver.sp) runs at a 20 ps largest step, under the 50 ps of the
reference. A copy with `.options bypass=0` added gave the same settle_ns and residue_mv to the
last printed digit at all four points of line_settle (`signoff sim signoff/ellsi_driver.toml
driver --corner ss_cold,ss_hot --at vl=0.35,0.60`).

The energy fault in its new place, driver_vl_on_vdd, was applied by hand to a copy of the tree
of d2a05a9, whose driver was still its schematic, and the energy bench gave 954.1 fJ at tt and
VL 0.40 V (`signoff sim signoff/ellsi.toml energy --corner tt --at vl=0.40`), the figure that
pullup_drain_on_vdd gave in the driver's schematic. The driver's vl pin feeds only the pull-up's
drain, so the two slips are the same circuit. CI runs it on the extracted driver.

### Offset trip search: the falling trip point and vref's memory
While the StrongARM evaluates, its input pair lifts vref by about 4.3 mV, and reset takes the
lift back. During the 10 ns of evaluation the divider pulls vref down by about 0.1 mV, so every
decision leaves vref a little lower than it found it. While the clock runs, vref settles about
half the lift below its quiet value at each sampling edge. This is the effect met on the bus
(section "Bus reference short by its whole budget at 3 pF").

The offset bench starts from the operating point with vref quiet. During the trip search vref
walks down towards its clocked level, keeping 0.956 of its remaining distance at each decision,
a time constant of 22 decisions (443 ns). The StrongARM compares the line with vref, so each
trip point is read low by vref's drop at that decision. The falling trip point comes 42
decisions after the rising one, so it is read lower still.

The value of each decision matters little. A decision of 1 lifts vref by 4.42 mV and a decision
of 0 by 4.27 mV (run without mismatch), so a run of 1s settles vref only about 0.08 mV lower
than a run of 0s. The dependence on the turn recorded in "Settling wait, solver and trip search"
therefore comes mostly from how many decisions of either value came before the falling trip
point.

We ran the offset bench at tt on the extracted core of d2a05a9. Each run used a copy of the tree
outside the project that carries only the deck change named below, without mismatch and over its
100 fixed-seed samples, with `signoff sim signoff/ellsi.toml offset --corner tt --samples 0 -j 1
--out DIR` and `signoff sim signoff/ellsi.toml offset --corner tt --samples 100 -j 2 --out DIR`.
A one-off script outside the project read vref 0.5 ns before each rising clk_rx edge, less its
operating point, and took the trip points through benches/measure/offset.py.

| Run | Change to benches/offset.sp |
|---|---|
| probe | also saves v(xrx.vref) and writes it with the bench's columns to probe.txt |
| clamp | probe, plus a behavioural current of 10 mS times (v(xrx.vref) - v(quiet)), on for 2 ns ending 1 ns before each rising clk_rx edge, where quiet holds vref's operating point on 1 uF |
| settled | probe, with tstart 200 decisions later, so the clock runs 200 decisions at the start level before the ramp |

The clamp removes vref's memory from one decision to the next and leaves each decision's own
lift as it was. With it, vref sits within 5 uV of its operating point at every edge.

Without mismatch (probe run), vref falls by 0.115 mV at the second decision and by less as it
nears its clocked level. It reaches -0.83 mV after 10 decisions, -1.36 mV after 20 and -1.76 mV
at the rising trip point (decision 36), and falls on to -2.13 mV at the falling trip point. With
the clamp, both trip points move up by exactly two ramp steps. The line end moves by 1 mV within
2 uV from each decision to the next on every sample, so the line carries no memory of its own.
The samples that trip first and last show how vref's drop follows the number of decisions before
the trip:

| Sample | Decisions before the rising trip | vref at the rising / falling trip | Trip points, rising / falling | Same with the clamp |
|---|---|---|---|---|
| no mismatch | 35 | -1.76 / -2.13 mV | -8.55 / -9.46 mV | -6.55 / -7.46 mV |
| 56 (first to trip) | 15 | -1.13 / -2.08 mV | -28.55 / -30.46 mV | -27.55 / -28.46 mV |
| 3 (last to trip) | 56 | -1.98 / -2.15 mV | 12.45 / 11.54 mV | 14.45 / 13.54 mV |

Over the 100 samples (CPU time of the whole run, two samples at once):

| Run | Mean | Sigma | Rising trip, mean | Falling trip, mean | vref at the rising / falling trip | CPU |
|---|---|---|---|---|---|---|
| probe (the bench as it stands) | -8.066 mV | 9.733 mV | -7.400 mV | -8.732 mV | -1.73 (-1.13 to -1.98) / -2.13 mV | 10.8 min |
| clamp (no memory) | -6.126 mV | 9.800 mV | -5.660 mV | -6.592 mV | 0.00 / 0.00 mV | 13.0 min |
| settled | -8.296 mV | 9.858 mV | -7.760 mV | -8.832 mV | -2.08 / -2.16 mV | 38.9 min |

The probe run gives the bench's own figures (9.733 and -8.066 mV, as in "Settling wait, solver
and trip search").

So offset_mv is biased by vref's memory. Against the StrongARM with a quiet vref (clamp), it
reads 1.94 mV low on average, with a standard error of 0.03 mV over the 100 samples, and each
sample moves by 1.0 to 2.5 mV on the 1 mV grid. vref's drop at the two trip decisions predicts
1.93 mV (0.11 mV spread across samples), so the memory accounts for the whole shift. Against
vref at the level it keeps while the clock runs (settled), the bench reads 0.23 mV high
(standard error 0.03 mV), because the rising trip point comes before vref has settled. In the
macro the clock runs, so the settled case is the one a part sees; the bench's mean sits between
the two.

Sigma is affected much less. A sample that trips early is read with less of vref's drop than one
that trips late, which narrows the spread by about 1%. The bench gives 9.733 mV, against 9.800 mV
with the clamp (95% bootstrap interval of the difference, fixed seed, -0.01 to 0.13 mV) and
9.858 mV settled (0.06 to 0.18 mV). With any of the three, offset_sigma (12 mV) is met and the
stretch row (8 mV) is missed.

The earlier turns fit the same picture. Turned one decision after the trip, the falling trip
point comes about 40 decisions earlier, with vref about 0.34 mV higher. That would raise the
mean by about 0.17 mV, and the recorded runs moved it by 0.135 mV (-7.931 against -8.066 mV). A
0.34 mV shift on the 1 mV grid moves about a third of the falling trip points, as was seen. The
bench was left as it is.

### Four-lane bus: figures that no row judges
The bus's rows are in the README. The offset row's deck ramps lane 1 through its route while
lanes 0 and 2 decide a steady 60 mV above VL/2 and lane 3 60 mV below. The decision rows' deck
puts 60 mV on every lane, each lane against both neighbours, at VL 0.35 V, the rows' VL, and not
at 0.60 V. The equivalence bench takes the single link's setting (20 ns, bypass, reltol 1e-4).
It was not validated again against a 50 ps reference on the bus, because that needs 50 ps runs
of the whole bus logic (section "CI time with the four-lane bus"), and its differences in the CI
run of 9b76986, 9.42 and 9.93 ps, are larger than the single link's 1.42 and 2.21 ps in the
same run.

The bus benches also print figures that no row judges. In the CI run of 829a1d6 (extracted lanes,
reference and driver) they were as below. Against the run of 9b76986, with the driver's
schematic, the drawn driver moved the coupled figure by up to 1.68 mV (-13.01 against -14.69 mV
at ss_hot, VL 0.35 V) and vref's error by 0.01 mV; the link bench's windows had moved them by up
to 0.50 and 0.10 mV from the run of 72812a0.

| Figure | Bench | Value | Where |
|---|---|---|---|
| vref kick of the four lanes at a sampling edge | link | 2.18 to 7.08 mV | 7.08 mV at ff_hot, VL 0.35 V |
| vref's error from VL/2 at the sampling edges | link | -1.55 to -3.56 mV | against the 10 mV reference budget |
| coupled disturbance on a quiet lane between samples | link | -13.01 to +47.37 mV | +47.37 mV at ss_hot, +31.53 mV at ss_cold, both VL 0.60 V; -1.06 mV at tt, VL 0.35 V |
| skew between the lanes' clock edges at the StrongARM tails | link | 0.06 to 0.22 ps | against 0.1 ns |
| line kick, nominal sample | clock | 8.60 to 15.51 mV | 15.51 mV at ss_hot, VL 0.35 V |
| vref kick, nominal sample | clock | 2.05 to 3.59 mV | |

The coupled figure is the largest change of a line end that has held its level for three bits,
from one sample to the next, while a neighbour switched. At the slow corners and VL 0.60 V it is
above the plan's 15 mV residue budget. Part of it is the line still creeping to its level
through the pull-up (14.0 mV on quiet bits with no switching neighbour at ss_hot, VL 0.60 V),
and the route's coupling between lanes is the kit rules' upper bound (section "Four-lane bus:
crossed lanes and lane coupling"). No run counted an error, and at VL 0.60 V the input is 300 mV
either side of VL/2.

The wiring between the four lanes and the reference is not extracted, because it is drawn only
with the bus's own core. Until then the 9 pF added to the reference is twelve MIM squares of the
reference's own size in hand SPICE, not drawn.

### Four-lane bus: equivalence with the extracted driver
With the extracted driver, the bus's equivalence_delay_ss_cold read 18.02 ps in the CI run of
829a1d6, against 9.42 ps with the driver's schematic (CI 9b76986), 2 ps from its 20 ps row. The
figure is now a line delay, not a dout delay. Read bit by bit from that run's two decks (a
one-off script over benches/measure/delays.py's bit_delays, not in the project), the line delays
of the two decks differ by a median of 0.02 ps on every lane, and by more than 5 ps only on
three bits: 18.02 and 11.53 ps on lane 1 (bits 16 and 114) and 6.41 ps on lane 3 (bit 114). Against the same run's bus link bench at ss_cold and VL 0.35 V, whose setting
sits within 2.35 ps of the 50 ps reference, both decks' line delays are off by a median of 1.4
to 3.0 ps and by up to 15.2 ps on a lane, and their dout delays by up to 39.1 ps. So the two
decks agree with each other far better than either agrees with the fine run, and the 18 ps is
the setting placing single line crossings differently in the two decks, not a difference of the
netlists. The setting (20 ns largest step, bypass, reltol 1e-4) still has not been judged against
a 50 ps reference on the bus, and it now leaves the row 2 ps of room. A tighter setting for the
bus's decks, checked against that reference, is the next step; it was not run, since the bus's
whole-logic deck at 50 ps takes well over an hour.

### Sampling window on the redrawn core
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
   run (section "Confirmation runs stopped at the first clock edge at 20 ps").
4. At tt and VL 0.35 V the last passing point of each edge runs over 20 fixed-seed mismatch
   samples, and moves 0.1 ns inward, at most three times, until every sample passes.

The fine steps are needed near the edges, where dout moves while the system register's clock is
high or close to its rising edge. There a coarse step gives false errors: the coarse stage
counted one or two errors at several phases between 2.51 and 6.51 ns at tt that the 50 ps runs
did not count. Each margin is taken from the fixed phase to the last passing point. A corner
with less than 3 ns either side, an edge that was not located or a confirmation that disagreed
fails the target, and doc/phase_sweep.md says which.

The sweep recorded in doc/phase_sweep.md ran on the extracted redrawn core with the mission
netlists, at the commits that file names, all with the circuits of 2ad5399 and the driver's
schematic. It has not been run again on the extracted driver. Each edge lies between its last
passing and first failing point, 0.1 ns apart.

| Corner | Window, last passing points | First failing points | Margin, early / late |
|---|---|---|---|
| tt | 1.01 to 18.51 ns | 0.91 and 18.61 ns | 9.00 / 8.50 ns |
| ss_cold | 1.01 to 17.01 ns | 0.91 and 17.11 ns | 9.00 / 7.00 ns |
| ss_hot | 1.51 to 17.81 ns | 1.41 and 17.91 ns | 8.50 / 7.80 ns |
| ff_hot | 0.81 to 19.01 ns | 0.71 and 19.11 ns | 9.20 / 9.00 ns |

Every last passing and first failing point ran again at 25 ps and agreed. The fixed phase of
10.01 ns sits at least 7 ns inside every edge. The early edge is where the decision meets the
new bit's line just as it crosses VL/2, which the line end does 1.1 to 1.3 ns after clk_tx (the
model bench's line delays). clk_rx reaches the StrongARM through its own buffers, so the edge
sits a little earlier. The first failing points count 32 errors, as many as the pattern has
transitions of one direction. The late edge is where dout no longer reaches the system register
before the next clk_tx edge. The case that the first sweep's window missed, ss_cold at 17.51 ns,
fails here as well (64 errors at VL 0.35 V and 32 at 0.60 V at 50 ps), 0.4 ns beyond the last
passing point.

At tt and VL 0.35 V the last passing point of each edge ran again over 20 fixed-seed mismatch
samples at 50 ps. At 18.51 ns every sample passed. At 1.01 ns two of the 20 counted 32 errors,
and at 1.11 ns every sample passed, so the window that all 20 samples pass at tt is 1.11 to
18.51 ns, with margins of 8.90 and 8.50 ns.

### Make targets
Every target builds what it needs first. `make link` and `make test` are described in the
README, and the run times below are those of the recorded runs. Every target that starts
several ngspice runs takes their number from JOBS, the machine's core count unless it is given
(`make crossings JOBS=3`).

| Target | What it does | In CI |
|---|---|---|
| make logic | synthesises each end's test logic, build/logic/*.v, the kit-cell subcircuits *.spice and the link bench's mission netlists *_mission.spice | yes |
| make layout | draws the core, build/layout/ellsi_rx_core.mag, .gds and .lef, ellsi_lane and ellsi_ref as their own .mag and .gds, and the driver ellsi_driver with its LEF abstract | yes |
| make layout-picture | doc/ellsi_rx_core.png and doc/ellsi_driver.png from their GDS | no |
| make phase-sweep | the clk_rx phase sweep on the extracted core, doc/phase_sweep.md and its plots (306 runs without the mismatch samples, 63 with them; about two and a half hours on 8 cores beside a CI run) | no |
| make crossings | each block's shortest bench at the crossings of benches/crossings.toml | no |
| make test-mode | the self-test on transistors as the tester runs it, at tt and ss_cold, VL 0.35 and 0.60 V, at a 50 ps step (about 50 minutes a run, four at once) | no |
| make model-record | errors against VL at every corner from the model, 100 x 127 bits with 12 mV sigma of offset, doc/model_record.md (about 50 minutes on 2 cores) | no |
| make noise | the StrongARM's input noise, an estimate from .noise, at every corner | no |
| make energy-split | the whole macro at tt and VL 0.40 V with each part on its own supply (benches/energy_split.sp) | no |
| make energy-corners | the energy bench at every corner and at VL 0.35, 0.40 and 0.60 V, twelve runs | no |
| make datasheet-plots | the datasheet's plots from named runs | no |

## Cells and layout

### Blocks and their sources
The four leaf cells are xschem schematics and the blocks above them are hand SPICE. The receiver
core's lane and reference and the driver are drawn in Magic by Tcl scripts, and every bench
that holds them simulates their extracted layout. The self-test logic is SystemVerilog,
synthesised on sky130_fd_sc_hd by `make logic`, and both ends include its gate netlist as kit
cells. The link bench carries each end's mission netlist (the cells on din, d, clk_tx, clk_rx
and dout, the rest tied at their mission-mode levels), the energy bench the whole logic, and
the equivalence bench runs the two at one setting and compares every bit's line and dout delay.
The real-number model takes its parameters from block simulations at the same corner.

| Block | Source | Content |
|---|---|---|
| ellsi_driver | xschem/ellsi_driver.sch, layout from layout/ellsi_driver.tcl | break-before-make predriver on VDD, NMOS pull-up to VL, NMOS pull-down to ground |
| ellsi_ref | xschem/ellsi_ref.sch, layout from layout/ellsi_ref.tcl | res_high_po divider from VL, vref at its midpoint, cap_mim_m3_1 decoupling |
| ellsi_sa | xschem/ellsi_sa.sch | clock buffer and PMOS-input StrongARM, outputs low in reset |
| ellsi_srlatch | xschem/ellsi_srlatch.sch | inverters, NAND SR latch and output buffer |
| ellsi_tx | spice/ellsi_tx.spice | test logic, kit flop launching its output on the rising edge of clk_tx, then the driver |
| ellsi_lane | spice/ellsi_lane.spice, layout from layout/ellsi_lane.tcl | StrongARM with its clock buffer, and SR latch |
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

### Drawn receiver core: floorplan and extraction
`make layout` draws two Magic cells with the kit's own device procedures and explicit wires, the
lane (ellsi_lane: the StrongARM, its clock buffer and the SR latch) and the reference
(ellsi_ref), and a top cell ellsi_rx_core that places them and draws the wires between them.
Each cell is written as its own GDS into build/layout, with the .mag files and the core's LEF
abstract (ellsi_rx_core.lef). The lane keeps line, vref, clk_rx, dout, vdd and vss on its edges,
so that a receiver of several lanes can place it again. The picture in the README is made from
build/layout/ellsi_rx_core.gds by scripts/layout_png.py (`make layout-picture`).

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
| size | 59.86 x 70.10 um (4200.7 um²) | `signoff run signoff/ellsi_core.toml` on e75e3b1, and the CI runs of 2ad5399, 7e6774d, 16d1cfe and 9b76986 |
| wiring capacitance, extracted (C only) | 280.3 fF in all | the same runs |
| wiring capacitance by net | 147.5 fF vref to vss, mostly around the MIM squares, 55.6 fF vdd to vss, 10.1 and 10.0 fF on outp and outn, 9.0 fF on each of xn and xp, 8.8 fF on clkb | summed from build/extracted/ellsi_rx_core.spice of `signoff extract signoff/ellsi_core.toml ellsi_rx_core` on the GDS of e75e3b1 |
| DRC (KLayout deck and Magic's full rules) | no error | the same runs |
| LVS | 43 devices and 6 ports match | the same runs |
| LEF abstract | pins on their own metal, the rest as obstructions, passes signoff's lef check | the same runs |
| clock to output, core configuration | 3.215 ns at ss_cold in the CI run of 2ad5399, 3.202 ns in those of 16d1cfe and 9b76986 | |
| planted fault (outputs crossed into the SR latch) | caught by LVS | the same runs |

The lane measures 31.4 by 25.3 um, and the MIM array with its top-plate bar 44.6 um in height,
so the core is 70.1 um high. Right of the lane, above the MIM array, about 13 by 25 um is still
empty. The clock buffer, the tail, the latch PMOS pair and the SR latch's inverters were made
smaller for energy after the redraw, in four recorded attempts (section "Energy attempts on the
redrawn core"), and the figures above are those of the kept attempt. In the LEF abstract line
and clk_rx are inputs (clk_rx of use clock), dout an output, and vdd, vl and vss inout pins of
use power and ground.

### Drawn driver: line settling
layout/ellsi_driver.tcl draws ellsi_driver, the break-before-make predriver and the NMOS output
stage, in the manner of the lane: the kit's device procedures and explicit wires, no router. The
line pin sits on met3 at the edge that faces the route, and d, vdd, vl and vss on the cell's
edges, so that the bus's transmitter can place the cell four times. The line's own wire is kept
short because it is charged from VL together with the route's 1.15 pF, and pu and pd are kept
short because each is charged from VDD on every edge of its own direction (32 of 127 bits). The
vl and vss wires carry the line's charge, under 1 mA at the edge, and the predriver's
cross-coupled pair is kept compact so that its break-before-make gap stays as simulated. No
matching is needed.

With its layout key set, every bench that carries ellsi_tx or ellsi_bus_tx simulates the
extracted driver, and the driver's schematic carries no estimated wire load. Its own
configuration, signoff/ellsi_driver.toml, judges DRC, LVS, extraction, the LEF abstract and one
row on the driver alone. The row line_settle comes from the timing budget: the line end must be
within 10% of its final level at most 5.0 ns after d switches (6.0 ns after launch less the
launch flop's 1.0 ns), through the 20-section route at ss_cold and ss_hot, VL 0.35 and 0.60 V.
The note in xschem/ellsi_driver.sch gives 4.4 ns at ss_hot and VL 0.60 V for the schematic, so
the row has about 0.6 ns to lose, and any capacitance that the drawing adds to pu, pd or the
line shows in it. The bench prints the line end's residue at the sampling instant, 9 ns after d,
beside it. No row judges the residue, because a capacitance-only extraction cannot move it near
the 15 mV residue budget (R27 in doc/design_review.rst).

CI run of 829a1d6, extracted driver:

| Corner | VL | Line end within 10% of its final level, after d | Residue 9 ns after d |
|---|---|---|---|
| ss_cold | 0.35 V | 2.935 ns | 0.03 mV |
| ss_cold | 0.60 V | 3.420 ns | 1.70 mV |
| ss_hot | 0.35 V | 3.970 ns | 0.69 mV |
| ss_hot | 0.60 V | 4.298 ns | 4.34 mV |

The driver measures 7.70 x 9.20 um (70.84 um²), with 18.77 fF of extracted wiring, and DRC,
LVS and the LEF check give no DRC error, 12 devices and 5 ports match, 18.77 fF of wiring, LEF pass in the same run. The planted layout fault,
the output pull-up's gate on pd in layout/ellsi_driver.tcl, changes pd's fan-out, and LVS
catches it (caught, pd carries three NMOS gates in the layout). The energy fault moved out of the driver's
schematic at the same time (section "Model bench with the pull-up drain on VDD (planted circuit
fault)").

## CI history

### CI runs and their time
.ci/run prints its wall time, its core-minutes (the user and system time of every process that
it waited for, from the shell's `times`) and, from the run folders' file times, the run time of
each bench and fault (scripts/ci_times.py). Each run below is the whole .ci/run on a clean clone
with an empty HOME, on the 8-core machine, or held to two cores with `taskset -c 0,1`.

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
| the driver drawn and simulated extracted in every bench that carries it, signoff/ellsi_driver.toml added, held to two cores, a one-minute run of two bus offset samples on core 5 and an equivalence reference on core 7 in its last 19 minutes | 829a1d6 | 2 | 7806 s (130.1 min) | 249.1 | SIGNOFF PASS on all four configurations |

fb9ea73, 7e6774d and 25fc863 run the same CI (7e6774d changed only the test-mode deck, which CI
does not run), as do 16d1cfe, 9431f02 and 3481bfa (9431f02 changed only documents, 3481bfa
documents and a comment in benches/link.sp). The run of 3481bfa gave every figure and fault of
the run of 16d1cfe, in 960 s and 73.8 core-minutes, so two runs of the same content on this
machine differed by about 6 core-minutes.

The single link's budget was 20 minutes and 60 core-minutes on 8 cores, with 90 core-minutes
and the two-core hour held. The 8-core wall time (18.0 and 16.0 minutes), the 90 core-minute
bound and the two-core hour were met by the runs of 16d1cfe, 3481bfa and 9431f02. The 60
core-minute aim was missed after four recorded attempts (section "CI time against the budget"),
with 73.8 core-minutes on eight cores and 83.0 on two the best figures. With the bus the budget
is 30 minutes and 120 core-minutes on 8 cores and 100 minutes on two (section "CI time with the
four-lane bus").

### Time by bench in the CI runs of 7e6774d and 16d1cfe
The time from each run's start to its log's end, with up to eight runs at once, so the times add
up to about the core-minutes. Both runs on 8 cores.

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
360 s of faults in the run of 16d1cfe. Three changes made the difference from 7e6774d (section
"Settling wait, solver and trip search"). The link deck lets the step grow in the 2 us of
power-up and settling before the first clock edge, which held 42009 of a run's 103503 time
points at 50 ps, and keeps every bit within 2.4 ps of the 50 ps reference at all ten points. The
link and energy decks take the KLU solver at the same time points, with the energy and
equivalence figures unchanged. The offset bench stops its ramp 20 decisions past each sample's
rising trip point and 4.5 past its falling one, every trip point within one 1 mV step of the
ramp over the whole span. The whole-logic decks also ran faster than KLU alone explains, with
fewer memory-heavy runs beside them.

The same CI content held to two cores (9431f02) took 2603 s (43.4 minutes) and 83.0
core-minutes, spec 2144 s and faults 425 s. There the energy and model benches' whole-logic
decks took 418 and 386 s, against 239 and 245 s on eight cores (side by side in both runs), so
two cores counted more core-minutes than eight this time, where the runs of 7e6774d and 25fc863
had it the other way round. The cause was not looked into. What is left of the single link's
time is mostly work that no setting tried here removes: six runs of the whole test logic on
transistors (the energy and model benches, both equivalence points and two faults), 4 to 6
minutes each, of which about 40 s is ngspice's subcircuit expansion of the kit cells, the link
bench's 50 ps step over the 127 bits, and 202 sampled offset and decide runs.

### Time by bench in the CI run of 9b76986
The CI run of 72812a0, held to two cores, added the bus configuration: 244.8 core-minutes and
7652 s, the bus 159.6 core-minutes of it (link 45.6, offset 37.3, equivalence 31.6, decide
25.7), past the plan's bounds and past the two hours in which a CI run must finish to land. Five
changes followed (section "CI time with the four-lane bus", attempts 4 to 8), and the CI run of
9b76986 on 8 cores measured them. Time by bench, from each run's start to its log's end, with up
to eight runs at once:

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
9 s after it. The bus took 1508 s of spec and 180 s of faults on five, and set the wall time of
1714 s (28.6 minutes), within the 30 minutes on 8 cores. The 185.5 core-minutes are over 120,
and the bus's 123.7 alone exceed the 40 or so that the plan left it. The two-core wall time of
this content was not measured, since only one whole CI run was made, on 8 cores.

The CI run of 829a1d6 added the drawn driver (signoff/ellsi_driver.toml, and the extracted
driver in every bench that carries it). It adds runs, so it was timed held to two cores and not
on 8: 7806 s (130.1 min) and 249.1 core-minutes, the bus 164.3 of
them. The README's "CI time" gives each bus bench's share.

### Link figures from 2ad5399 to 9b76986
The table gives every row of the link configuration in the CI run of 2ad5399, the first on the
redrawn core with the sizes of the fourth energy attempt and single-gate clock gates, and in the
CI run of 16d1cfe on 8 cores, on the same circuits after the equivalence, offset and decide benches took cheaper
settings, the link deck's settling wait ran at large steps, the link and energy decks took the
KLU solver and the offset bench became a trip search. Both simulate the extracted core and the
driver's schematic, with the synthesised test logic on transistors in mission mode. The margin
is that of 16d1cfe. The CI run of 72812a0, held to two cores with the bus added, and the CI run
of 9b76986 on 8 cores, with the link deck's 50 ps step held only in windows at the clock edges,
gave every figure of the later column and the same caught faults again.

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

Between the two runs no circuit changed, and the figures moved with the benches' settings. The
offset deck runs at a 5 ns largest step with reltol 1e-4 over a narrower ramp, where the old
deck's default tolerance let single decisions go against the ramp and read sigma about 0.4 mV
high, and now as a trip search, every trip point within one 1 mV step of the ramp over the whole
span (section "Settling wait, solver and trip search"). The decide deck runs at a 2 ns step with
reltol 1e-5, within 1% of the old deck's delays. The energy bench is back at its 20 ns step,
0.084% above a 50 ps run. The equivalence bench's own setting (20 ns, bypass, reltol 1e-4) puts
the decks 1.4 and 2.2 ps apart against 0.01 and 0.02 ps at 50 ps without bypass, within 5 ps of
that reference with and without 5 fF on dout (section "Time step of the equivalence bench").

The model bench's parameters in the run of 16d1cfe were an offset of -9.01 mV, a line of
1.198 pF settling in 2.27 ns rising and 2.76 ns falling, 77.4 and 78.6 fJ per line rise and
fall, 17.3 fJ per clk_tx cycle and 317.8 fJ per clk_rx cycle. The StrongARM's kick on the line
end, which the decide bench prints, was 9.27 mV at ss_cold and 13.86 mV at ss_hot.

The five planted faults of that time were caught in the CI run of 16d1cfe: the launch flop's CLK
and D swapped in spice/ellsi_tx.spice failed errors_typical (64 errors), the driver's pull-up
drain moved from VL to VDD in xschem/ellsi_driver.sch (pullup_drain_on_vdd) failed
energy_per_bit (954.10 fJ), the checker's warm-up one register short failed logic_bench (15
failed checks), the kept cells' first two pins written in reverse by scripts/netlist_spice.py
failed equivalence_errors_ss_cold (64 errors on the mission deck against 0 on the whole logic),
and the StrongARM outputs sent to the wrong SR latch inputs in layout/ellsi_sa.tcl failed LVS.
The CI run of 9b76986 caught the same five with the same figures.
