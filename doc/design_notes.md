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
