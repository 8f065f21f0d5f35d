==================================
Soft lines late when slow and hot
==================================

The booster bench read a soft-line settling time of 2.83 ns (the 1-unit
line; 2.79 ns for 2 units) at ss, 1.62 V, 85 C against 2.8 ns, a crossing of
the specification's ranges run outside sign-off. The other corners and
crossings settled within 2.65 ns.

Cause: the soft driver's bypass closes after a delay set by a gate capacitor
that a native device discharges. At the slow, hot crossing the delay is
long and the bypass PMOS is slow, so the line reached 4 mV of vref late.

Fix: the delay's gate capacitor is 10 % narrower (4.86 um less 0.675 um a
unit, from 5.4 um less 0.75 um), so the bypass closes earlier. Runs
(booster, schematic): 2.68 ns at ss 85 C, 2.56 ns at ss_cold, 2.54 ns at sf,
1.97 ns at tt. A bypass PMOS 30 % wider with the old delay read 2.80 ns at
ss 85 C, and was not taken. The earlier bypass leaves a slightly larger step
to the bypass, which the signal_junction_bias row (peak) covers.

The settling time is now a row at ss, 1.62 V, 85 C
(soft_line_settling_slow_hot).
