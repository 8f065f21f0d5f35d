================================
Grounded unit left at its charge
================================

The first whole-column run at tt read code 31 for full scale (ideal 29). The
row line settled at 1.79 V after shorting where 15/16 vdd is 1.69 V, because
the grounded unit of every row still held the charge of the start-up
operating point.

Cause: the grounded units' reset line was named ``gnd``. ngspice takes that
name as the global ground node, so the reset device's gate was tied to 0 V
and never turned on.

Fix: the line is named ``clear`` in the row DAC and the column. Run: the
same two-frame tt run after the rename read full scale as 30 (see
``gain_balance.rst`` for the rest of that error).
