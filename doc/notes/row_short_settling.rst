=====================================
Row share unsettled when slow and hot
=====================================

The row_step bench read a step error of 0.66 row LSB at ss, 1.62 V, 85 C
(a crossing of the specification's ranges, run outside sign-off) and
0.158 at ss_cold, against 0.1. The step from x = 7 to x = 8 was 34 mV
instead of 100 mV.

Cause: the group of 8 units joins the row line through one short switch of
minimum size (20 kohm at ss, 1.62 V, 85 C). The short closed at the start of
cycle 2 and the row switches opened 5 ns later, which left about one time
constant of the 8-unit group against the row line. The group was 1.00 V,
1 ns before the row switches opened, where 0.81 V was due.

Fix: the row drivers and row switches act in cycle 0 and the short closes at
the start of cycle 1, so the row shares for 15 ns before the row switches
open at the falling edge of cycle 2. Wider short switches would have cost
about 0.8 pJ a frame on the boosted short line. Run: row_step, schematic,
0.092 at ss 1.62 V 85 C, 0.072 at ss_cold and 0.037 at tt. The mac bench at
tt read the same eight codes before and after the change, and the wake bench
at tt read 0 LSB.
