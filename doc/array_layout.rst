=========================
MAC cell array, layout
=========================

1. Design
=========

The array ``mac_array`` is drawn by one Magic Tcl script,
``layout/mac_array.tcl``, with the kit's device generators (the sky130 procs
of the Magic technology) and no router. ``make layout`` writes
``build/layout/mac_array.gds``; nothing generated is committed. The script
draws one cell, places it 16 times in each of five columns (four bit columns
and the reference column), surrounds the 80 cells with a ring of 46 dummy MIM
units and adds the column-line resets and balance loads, the X and Y trunks
with their resets, and the straps of the gate lines. Every device size of the
cell and of the balance is a variable at the top of the script.

The figures in this document come from the drawn layout as extracted by
``signoff extract signoff/mac_array.toml mac_array`` (Magic, capacitance
only), read by ``mactools.extracted``, unless a row says otherwise.

2. Cell and floorplan
=====================

The cell pitch is 6.72 um along a row and 7.83 um along a column (52.6 um²).
Odd rows are mirrored, so each pair of rows shares a gate channel on one edge
and an n-well with its vdd rail on the other. Inside the cell the 5 V
switches sit in one band above the gate channel, with the column and row
switches sharing their top-plate diffusion, then the regroup switch and the
twin's and the discharge stack's 5 V devices. Above them run the top bus and
the row, pad, word-line and vss2 levels of metal1. The weight bit lies on the
left above that, the discharge stack and its weight-1 twin on the right, and
the pull-ups in the shared n-well at the top.

The cap_mim_m3_1 unit (3.5 um by 3.5 um) covers the cell's left 3.9 um. Its
top plate lands on metal3 above the unit and comes down to the top bus on a
metal2 riser, because any other metal3 must stay 1.2 um from a bottom plate.
The bottom plate has a metal3 tab below the unit for its via to the group
track, because no via2 may sit under the MIM.

The mul device and its copy in the twin stand on the same bottom edge as the
switches and grow upward into room left below the discharge stack. Both were
drawn at 2.0 um once, and DRC and LVS passed unchanged.

3. Group and reference placement
================================

The rows of each SAR group are those of ``mactools/array_netlist.py``,
mirrored about the edge between rows 7 and 8. Group k of X is the cells of
bit column k in the group's rows, and group k of Y is the reference cells in
the same rows. The rows are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 42 20 20

   * - Group (units)
     - Rows
     - X cells
     - Y cells
   * - 3 (8)
     - 1, 2, 5, 6, 9, 10, 13, 14
     - bit column 3
     - reference
   * - 2 (4)
     - 3, 4, 11, 12
     - bit column 2
     - reference
   * - 1 (2)
     - 0, 15
     - bit column 1
     - reference
   * - 0 (1)
     - 7
     - bit column 0
     - reference
   * - spare
     - 8
     - none
     - reference cell regrouped to vref

From left to right the columns are bit columns 0 and 3, the reference column,
and bit columns 1 and 2. With 1, 8, 2 and 4 units at positions 0, 1, 3 and 4,
the units of X centre on the reference column in x, and the mirrored rows
centre both sides in y, so a linear gradient in either direction shifts X and
Y alike.

4. Lines and layers
===================

Every line runs straight along its row or column. The layers are listed
below with the place where each port is labelled in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Lines
     - Layer and route
     - Port label
   * - row0 to row15, wl0 to wl15
     - metal1 along each row
     - left end of the track
   * - g_row, g_col, g_grp, g_mul
     - metal1 in the 9 channels between mirrored rows, 1 um apart; metal2
       straps inside the ring's left column
     - lower end of the strap
   * - g_rst
     - metal1 over the column-line resets, metal2 strap on the right
     - strap
   * - col0 to col3, colr
     - metal2 along each column, metal3 spine up to the reset and balance
     - none (inner nets)
   * - bl0 to bl3, blb0 to blb3
     - metal2 along each bit column
     - lower end
   * - bpx0 to bpx3
     - metal2 under the plates of bit column k
     - lower end
   * - bpy0 to bpy3, rref
     - metal2 in the reference column
     - lower end
   * - xs, ys
     - metal2 stub in all five columns, between vref and a vss shield;
       metal3 trunk above the array for X and its mirror image below for Y
     - left end of the trunk
   * - vref
     - metal2 between X and Y in every column, metal3 trunks at both ends
     - left end of the upper trunk
   * - vdd, vss
     - metal1 rails along the rows, metal2 straps left of the ring
     - lower end of the strap

The reference cells differ from the signal cells only in their vias: the row
switch goes to rref, the word line and bl to vdd, blb and the mul gate to vss.
Their bl track carries vdd, tied to every vdd rail.

5. Dummy ring and X, Y balance
==============================

The 46 dummy units of the ring have both plates on vss, so LVS drops them as
shorted capacitors; the match in section 8 is with the ring in place. X and Y
are mirror images about the array centre, each with a stub in every column,
a trunk of the same length and the same crossings, and a reset device at the
same place on its trunk. In every column X and Y lie on either side of vref,
0.2 um from it, each with a vss shield 0.4 um outside it, because X and Y
float from their reset in cycle 0 to the regroup in cycle 5 while the column
lines near them move with the signal. The ring carries a vss track where a neighbouring column's shield
would be, so that col0 has the same neighbours as the other column lines.

The end of each cell's top bus lies under X and not under Y. To make up for
it, Y's stubs and shields run on 4.6 um below the array (``Y_TRIM`` in the
script), which brings C_Y within 0.15 % of C_X.

6. Area
=======

The array measures 48.64 um by 173.74 um, 8450.7 um² (``mac_array.area_um2``,
``signoff run signoff/mac_array.toml``). Of that, the 7 by 18 units of the
array and its ring take 47.0 um by 140.9 um. The X trunk, the column-line
resets and the balance loads add 27.2 um above it, and the Y trunk, Y's trim
and the port ends 5.6 um below.

7. Extracted capacitance
========================

The wiring capacitance of each line is listed below. It is the sum of every
extracted capacitor on the net, coupling included; device junctions and gates
are in the device models and not in these figures.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Net
     - Wiring (fF)
     - Note
   * - xs (C_X)
     - 177.6
     - 75.6 fF of it to vref, 64.6 fF to vss
   * - ys (C_Y)
     - 177.4
     - C_X is 0.15 % above C_Y
   * - col1, col2, col3, colr
     - 53.3 to 53.4
     - 15.4 fF of it to the bit line, or to vdd in the reference column
   * - col0
     - 51.8
     - at the array's edge
   * - g_row
     - 109.8
     -
   * - g_col
     - 116.3
     -
   * - g_grp
     - 117.9
     -
   * - g_mul
     - 109.0
     -
   * - g_rst
     - 32.1
     -
   * - rref
     - 43.9
     - 30.2 fF of it to bpy0 and bpy1
   * - row0 to row15
     - 11.0 each
     -

The schematic carried estimates of 30 fF on X and Y, 10 fF on each column
line, 20 fF on each gate line and 5 fF on each row line. The gate lines are
five to six times their estimate. The boosters of g_row, g_col and g_grp
were sized for lines of 150 fF with that estimate, so each now drives about
90 to 98 fF more. At 17 fJ per fF of boosted line and frame (the slope
between the booster's energy at 120 fF and at 150 fF in the drivers
document, section 2.5), the three lines add about 4.9 pJ per result. That is an estimate, not a
simulation; the simulated figure is in section 8.

8. Results
==========

The sign-off figures of the drawn array are listed below, all from
``signoff run signoff/mac_array.toml`` on the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Result
   * - DRC, KLayout deck and Magic full rules
     - no violation
   * - LVS against spice/mac_array.sp and spice/mac_cell.sp
     - 1307 devices and 59 ports match
   * - planted fault, row 11 typed as 10 in the group table
     - caught by lvs
   * - memory.bit_errors (array_memory_pattern)
     - 0 at tt, ss_cold, ff_hot, sf and fs
   * - wiring capacitance of the whole array (mac_array.wiring_fF)
     - 2497 fF

The memory row runs on the extracted array with the schematic of the bench's
bit-line periphery, which is not drawn. Sign-off therefore counts the row as
met on the schematic only, and it stands in signoff/pending with its figure.

The column benches were run once at tt on the extracted array, outside
sign-off, with ``build/extracted/mac_array.spice`` in the place of the
schematic array (the deck composed by ``mactools.ngrun``, see section 9).
Their figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Extracted array
     - Bench
   * - worst code error, seed-7 vectors
     - 1 LSB
     - ``mac``, tt
   * - energy per result
     - 28.9 pJ
     - ``mac``, tt
   * - column gain error
     - -2.61 %
     - ``column``, tt
   * - offset at the middle threshold
     - +0.72 LSB
     - ``column``, tt
   * - LSB on the X side and on the Y side
     - 35.7 mV and 37.4 mV
     - ``column``, tt

The codes of the mac run are listed below beside the ideal code D. Each
1-LSB error lies on a sum within 0.5 LSB below a threshold (S = 1023, 837
and 884).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Frame
     - S
     - D
     - Code
     - Error
   * - 0
     - 0
     - 1
     - 1
     - 0
   * - 1
     - 3600
     - 29
     - 29
     - 0
   * - 2
     - 932
     - 8
     - 8
     - 0
   * - 3
     - 1023
     - 8
     - 9
     - 1
   * - 4
     - 837
     - 7
     - 8
     - 1
   * - 5
     - 916
     - 8
     - 8
     - 0
   * - 6
     - 918
     - 8
     - 8
     - 0
   * - 7
     - 884
     - 7
     - 8
     - 1

9. Open items
=============

The energy per result is 28.9 pJ at tt on the extracted array, against the
specification's 25 pJ (24.4 pJ on the schematic). The gate lines carry five
to six times their wire estimate, and the boosters of g_row, g_col and g_grp,
sized for 150 fF lines, now drive about 240 fF each. Shorter lines need a
narrower cell; a mul gate driven at vdd would take g_mul off the boosters.

The column gain error of -2.61 % and offset of +0.72 LSB at tt (-0.45 % and
+0.17 LSB on the schematic) come with column lines of 51.8 fF to 53.4 fF of
wiring, where the balance load was set for a 10 fF estimate. col0 carries
1.5 fF less wiring than the other column lines.

``make extract`` stops before its mac run. ``mactools.ngrun`` adds every
block in spice/ that a deck does not include, and a deck whose include of
spice/mac_array.sp is swapped no longer includes it, so the schematic array
comes first and ngspice keeps that definition ("redefinition of .subckt
mac_array, ignored"). The target checks the composed deck for this and says
so. The mac and column runs of section 8 used the composed deck with that
one line removed.

The column's own configuration still simulates the schematic array. Its code
error and energy rows judge the extracted array once the array's layout key
is set there.
