=====================================================
Row not settled when the row switches open at ss_cold
=====================================================

In the column bench at ss_cold the row line of a full-scale row was still
rising when the row switches opened in cycle 2, and the cells kept 14 mV
less than 15/16 vdd before the opening charge (``row_step``, ss_cold,
schematic, 24.5 ns into the conversion). At X = 8 the shortfall was 40 mV.

Cause: the 8-unit group, about 300 fF, shares with the row line through one
short switch of 0.6 um, about 20 kohm at 15/16 vdd at ss_cold, which gives a
time constant near the 4 ns that the short phase leaves before the row
switches open.

Not fixed. A short switch of 1.2 um on the 8-unit group brought the
shortfall to +6.8 mV at X = 15 and +7.7 mV at X = 8, and the step error at
ss_cold from 0.15 to 0.05 of a row step (a copy of ``row_step``), but it adds
about 20 fF to the boosted g_short line, near 0.34 pJ a frame. Widening every
short switch in proportion to its group (7.2 um a row) settled every level
but raised the row 57 mV at X = 0 through the g_short edge, which the
reference row does not see, and cost about 2.5 pJ. This shortfall is the
largest cause of the column gain of -2 % at ss_cold.
