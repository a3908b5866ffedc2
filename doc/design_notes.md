# Design notes

Short records of what went wrong on the way and how it was mended, and of the one-off design
runs that sit outside CI. Figures are from the schematic unless a note says otherwise.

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
