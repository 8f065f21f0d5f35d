=====================================
Top-plate capacitance that followed the weight
=====================================

The column bench at tt measured an X-side LSB 6 % smaller at S = 0 (every
weight 0) than the Y-side LSB at full scale: 44.8 mV against 47.7 mV.

Cause: a weight-0 cell's discharge device is on, so its top plate carries
the middle node of the discharge stack (about 1.6 fF at vref and 2.2 fF at
0 V at tt). A weight-1 cell does not. The capacitance of X, and the share of
every column, therefore depended on the weights. The reference cells' own
bits were left at whatever the start-up gave them, so Y varied the same way.

Fix: a twin device gated by q joins a copy of the middle node (the drains of
an off mul device and an off clamp) to the top plate of a weight-1 cell, so
every cell carries the same capacitance. The reference cells' word lines are
tied high with bl at vdd and blb at vss, which holds every reference bit at 1
without any static current.
