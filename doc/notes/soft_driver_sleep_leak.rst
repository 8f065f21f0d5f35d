============================================
Soft driver's delay inverter leaked in sleep
============================================

With the first soft bottom-plate drivers the column drew 1.05 uA in sleep at
ff_hot, against 0.73 uA on the commit before them (standby bench,
schematic). The limit is 2 uA.

Cause: the delay node sits at vdd through sleep, so the PMOS of the
inverter that reads it has its gate and source at vdd and its drain at vss.
That pfet_01v8, 1 um wide, leaked 52 nA at ff_hot (a one-driver bench in
sleep, outside the project benches), and there are six soft drivers.

Fix: the inverter's PMOS is a pfet_01v8_hvt, 1.5 um wide, which leaks 25 pA
there. The column then drew 0.72 uA in sleep at ff_hot (standby bench,
schematic).
