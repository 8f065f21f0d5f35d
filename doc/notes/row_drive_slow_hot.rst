===================================
Row line undriven when slow and hot
===================================

The row_step bench read a step error of 0.107 row LSB at ss, 1.62 V, 85 C
against 0.1, at the step from x = 3 to x = 4 (a crossing of the
specification's ranges, run outside sign-off): x = 4 read 13 mV low, and so,
less, did x = 7 and 12, the levels that the row line's own group carries.

Cause: the group of 4 is the row line with its four cells behind their row
switches, and its driver pulls it to vdd_drv in the 5 ns high half of cycle
0. Slow, hot PMOS drive less current than slow, cold ones, and the group was
still charging when the drivers let go. A copy of the bench with a 9 ns drive
read 0.033, so the drive, not the ratio, was short.

Fix: the row line's driver stack (XMd2_p1, XMd2_p2) goes from 3 um to 5.25
um, 7/8 of bit 3's where it was 1/2, because the row line reaches its cells
through the row switches. The wider enable's drain adds 0.56 um of PMOS drain
a unit to the row line, and every other group now carries that as a dummy
(XMj1_p, XMj2_p, XMj8_p, and XMj0_p 0.56 um wider), so the ratios stay.
Runs (row_step, schematic), step error before and after:

.. list-table::
   :header-rows: 1

   * - Corner
     - before
     - after
   * - tt
     - 0.038
     - 0.045
   * - ss_cold
     - 0.084
     - 0.024
   * - ff_hot
     - 0.062
     - 0.076
   * - sf
     - 0.067
     - 0.082
   * - fs
     - 0.054
     - 0.038
   * - ss, 1.62 V, 85 C
     - 0.107
     - 0.049

The stack at 4.5 um without the dummies read 0.101 at sf (row_step,
schematic), because the row line's group had grown heavier than four units.
Widening every group's driver in proportion would keep the ratios without
dummies; by an estimate from the drivers' gate and drain capacitance, not a
run, it would cost about 0.5 pJ a result on the drv line and the drains.

The step error is now a row at ss, 1.62 V, 85 C (row_steps_slow_hot).
