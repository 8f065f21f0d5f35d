============================================
Column-line gain misread by the share bench
============================================

The share bench read a column-line gain error of -5.48 % at ss_cold, -2.89 %
at tt and -0.57 % at ff_hot, while the whole column on the extracted array
read -1.64 %, -0.26 % and +0.89 %. Its figures also followed the boosted
level of g_grp (-2.42 % at ss_cold with g_grp at 2.2 vdd), although the
nodes of every column reached the same voltages at both levels.

Cause: the bench took each charge by integrating its sense source's current
in a measure. The measure adds trapezoids over the time points, while the
simulator integrates the circuit's charges with gear steps of changing
length, so the two disagree wherever the steps change under a large current,
as at the edges of g_grp. The full-scale column read 360.0 fC where the
simulator's own charge was 387.1 fC (ss_cold), and the error grew with the
gate swing. Copies of the bench at reltol 1e-5 and 20 ps steps read the same
charges within 1.5 % and no longer depended on the level of g_grp.

Fix: each sense source drives a charge meter, a current-controlled current
source into 1 pF, which the simulator integrates with its own method, and
the bench reads the meters' voltages. With the meters, steps of at most
50 ps give the gain error within 0.003 % of a run at reltol 1e-5 (tt and
ff_hot); at 0.5 ns steps it still moved by 0.14 to 0.25 %. Runs (share,
schematic cells with the drawn wiring, ngrun):

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - With meters
   * - tt
     - -2.89 %
     - +0.18 %
   * - ss_cold
     - -5.48 %
     - -0.43 %
   * - ff_hot
     - -0.57 %
     - +1.18 %
   * - sf
     - -1.14 %
     - +0.48 %
   * - fs
     - -5.06 %
     - +0.22 %

The remaining spread follows the MIM corner: the unit is 22.5 fF at ff_hot
and 31.3 fF at ss_cold against 26.6 fF, while the top plate's junctions and
the drawn wiring do not follow it. With a the top plate's parasitic over Cu
and b the column line over 16 Cu, the gain is (1 + a)^2 / (1 + a + b). The
balance holds b near a (1 + a) at tt, but b scales with a while a (1 + a)
does not, so a change of Cu by 15 % leaves about a times that change, some
0.6 %, as gain error. ff_hot misses the column_line_gain row by 0.18 %.

The mac bench took its energy the same way. On a copy of it over its first
two frames (170 to 490 ns, tt, extracted array, ngrun), the measure's
integral read 35.57 pC from vdd and 3.668 pC from vref where a meter read
36.07 pC and 3.724 pC; with steps of at most 50 ps the two read 36.03 and
36.04 pC, and 3.726 and 3.724 pC. The energy per result was therefore read
about 1.3 % low. The mac bench's energy and the domain split of ``make
energy`` now read meters too (section 7 of the column document). The
booster and decision benches still integrate currents in measures, for
figures that no row holds; the standby and vref idle benches integrate
steady currents over long windows, where the two methods agree.
