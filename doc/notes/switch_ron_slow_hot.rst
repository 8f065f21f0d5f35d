=====================================
Boosted switch weak when slow and hot
=====================================

The switch_ron bench read 20.58 kohm at ss, 1.62 V, 85 C against 20, at a
passed level of 15/16 vdd (a crossing of the specification's ranges; the row
switch_on_resistance_slow_hot). At ss_cold the same bench reads 17.16 kohm.

Cause: the boosted gate sits at 3.067 V (1.893 vdd) at this crossing, as it
does when cold, so the gate drive is the same. At 15/16 vdd the source is at
1.52 V and the body at vss, so the body-biased threshold leaves about 0.45 V of
overdrive, and the mobility is lowest when hot. A probe of the bench held the
gate at 3.067 V from 30 ns to 359 ns, so leakage does not lower the boost.
In a mac run at the same crossing (ngrun, extracted array, first two frames)
g_row peaked at 3.086 V, so the bench's 150 fF line is not lighter than the
drawn one.

Attempts (switch_ron, ss_cold at 85 C, schematic, ngrun):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gate level
     - On-resistance
   * - as built, booster of 19 units
     - 3.067 V
     - 20.58 kohm
   * - booster of 20 units
     - 3.072 V
     - 20.35 kohm
   * - booster of 21 units
     - 3.077 V
     - 20.15 kohm
   * - booster of 22 units
     - 3.081 V
     - 19.97 kohm
   * - cell switch 0.65 um wide (bench only)
     - 3.067 V
     - 19.05 kohm

Not taken. A booster of 22 units meets the row by 0.15 %, but the booster
bench at tt reads 2.91 pJ a firing on 150 fF against 2.73 pJ at 19 units,
about 0.55 pJ a result over the row, column and group boosters, which fire
once a frame (an estimate from that bench, not a mac run), while the energy per result is already 3.3 pJ over the
specification's limit. It also raises the boosted level at ff_hot, where the
peak-voltage row is open. A wider cell switch changes every matched load of
the array (the top plates, the column lines' balance copies and the three
boosted gate lines) and the drawn cell, and adds gate load to every boosted
line, so it waits for a redraw of the cell.

The row stays open in signoff/pending with its best figure as built.
