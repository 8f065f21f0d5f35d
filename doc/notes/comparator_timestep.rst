====================================
Comparator decision lost to the step
====================================

In the column bench at ss_cold the third decision of the full-scale frame
raised X's group 1 where Y's was due. X was 32 mV above Y at the clock edge,
at a common mode of 1.36 V, and the comparator bench decides that case in
0.59 ns at the same corner.

Cause: with the transient tolerance factor at 7 (``set xtrtol=7``) and the
default trapezoidal rule, ngspice took steps of 70 ps to 100 ps through the
latch's regeneration, and the integration error settled the latch the wrong
way. The same deck with ``xtrtol=1`` decided correctly, at 45 % more run
time.

Fix: every bench runs with Gear integration (``.options method=gear`` in the
sign-off configurations and the make runner), which damps the latch's
numerical error. Run: column bench at ss_cold, schematic, raises read back
from the bottom-plate lines at the end of each frame. The trapezoidal run
raised x1 in the full-scale frame (96 s), the Gear run raised y1 as the
comparator bench predicts (111 s), and so did the trapezoidal run at
``xtrtol=1`` (139 s). With Gear the comparator's own benches read an offset
sigma of 4.57 mV (4.51 mV before) and a decision time of 0.59 ns at tt
(0.57 ns before).
