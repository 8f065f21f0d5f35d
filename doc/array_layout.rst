=========================
MAC cell array, layout
=========================

1. Design
=========

The array ``mac_array`` and the bit-line periphery ``bitline`` are drawn by
two Magic Tcl scripts, ``layout/mac_array.tcl`` and ``layout/bitline.tcl``,
which share the drawing procedures of ``layout/draw.tcl``. The MIM units and
the 5 V and 1.8 V devices of the array come from the kit's device generators
(the sky130 procs of the Magic technology). The discharge chain, the strips
of the balance and every device of the periphery are drawn as rectangles.
There is no router. ``make layout`` writes ``build/layout/mac_array.gds``
and ``build/layout/bitline.gds``, and nothing generated is committed.

``mac_array.tcl`` draws one cell and places it 16 times in each of five
columns (four bit columns and the reference column). It surrounds the 80
cells with a ring of 46 dummy units and adds the X and Y trunks with their
resets, the gate lines and their straps, and at the top end of each column
line its reset and its balance of top-plate copies. ``bitline.tcl`` draws
one bit column's periphery, which is placed four times below the array.
Every device size and every count is a variable at the top of its script.

The figures in this document come from the drawn layout as extracted by
``signoff extract signoff/mac_array.toml`` (Magic, capacitance only) and
read by ``mactools.extracted``, unless a table says otherwise. Every
simulated figure names its bench and corner.

2. Cell and floorplan
=====================

The cell pitch is 6.72 um along a row and 7.9 um along a column
(53.1 um²). Even rows are mirrored, so rows 2k and 2k+1 share a gate channel
on their common edge and rows 2k+1 and 2k+2 share an n-well with its vdd
rail. The eight gate channels lie on the edges between rows 0 and 1, 2 and
3, and so on up to rows 14 and 15.

From the gate channel upward the cell holds three bands. The 5 V band holds,
from left to right, the regroup switch, the twin's 5 V copy of the mul
device, the mul device, and the column and row switches, which share their
drain on the top plate. The 1.8 V n band holds the 6T's access and pull-down
devices on the left, under the X and Y bundle, where only static nodes pass
beneath X and Y. On the right it holds the discharge chain tw18, twin, dis
and clamp on one diffusion, whose inner contacts are the twin node, the top
plate and the mid node. A low-Vt gate keeps 0.415 um from the others. The p
band at the top holds the 6T's pull-ups and, over the chain's twin and dis
devices, the PMOS pair twinp and disp, which shares its top-plate diffusion.
Every shared diffusion of the cell netlist is drawn as such, and the
netlist's ad, as, pd and ps are the drawn values.

The cap_mim_m3_1 unit (3.5 um by 3.5 um) covers the cell's left part. The
generator's plate contact is replaced by one contact of 0.4 um by 0.6 um near
the plate's upper edge, because the generator's square contact would put
metal4 0.8 um from the gate lines. The top plate lands on metal3 1.34 um
above the unit, as the kit requires of any other metal3, and reaches the
cell's top bus through a riser. The bottom plate has its vias on a metal3
tab above the unit, because no via2 may lie under the MIM.

3. Group and reference placement
================================

The rows of each SAR group are those of ``mactools/array_netlist.py``,
symmetric about the edge between rows 7 and 8. Group k of X is the cells of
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
the units of X centre on the reference column in x, and the symmetric rows
centre both sides in y, so a linear gradient in either direction shifts X and
Y alike.

4. Gate lines
=============

The boosted lines g_row, g_col and g_grp run on metal4 along the eight gate
channels, one set to a channel, with g_grp on the channel edge and g_row and
g_col 1.8 um above and below it. The gates of the two rows of a channel meet
on poly in the channel. g_grp climbs from its own gate on a straight stack,
and g_row and g_col climb through one metal2 window at the pair's shared
drain, then jog on metal3 to 0.9 um and on metal4 to their line. Each line
is strapped once, g_row on metal3 and g_col on metal4 left of the array and
g_grp on metal4 right of it. g_mul runs on metal1 along each row to a metal2
strap on the right.

The wiring and total load of each gate line are listed below. Wiring is the
extracted capacitance of the net, coupling included. The gate load is the
charge that 80 switches (nfet_g5v0d10v5, 0.6/0.5) draw over the boosted swing
of 0 V to 3.42 V, with source and drain at 0.9 V, divided by the swing
(ngspice, tt, schematic devices).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Line
     - Wiring (fF)
     - Gates (fF)
     - Total (fF)
     - Largest parts of the wiring
   * - g_row
     - 88.0
     - 65.3
     - 153.3
     - 38.1 fF to vss, 15.5 to g_grp, 10.1 to g_col
   * - g_col
     - 86.7
     - 65.3
     - 152.0
     - 36.9 fF to vss, 15.2 to g_grp, 10.1 to g_row
   * - g_grp
     - 74.3
     - 65.3
     - 139.6
     - 30.2 fF to vss, 15.5 to g_row, 15.2 to g_col
   * - g_mul
     - 189.5
     - not boosted
     -
     - 58.8 fF to vss, 51.2 to the row lines, 49.1 to the word lines

The first cut carried 110, 116 and 118 fF of wiring on g_row, g_col and
g_grp, on metal1. The lines are above their target of 60 fF of wiring each,
for the reasons given in section 12.

5. Lines and layers
===================

Every other line runs straight along its row or column. The layers are
listed below with the place where each port is labelled in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Lines
     - Layer and route
     - Port label
   * - row0 to row15, wl0 to wl15
     - metal1 along each row
     - left end
   * - g_row, g_col, g_grp
     - metal4 along the gate channels, straps as in section 4
     - lower end of the strap
   * - g_mul
     - metal1 along each row, metal2 strap right of the array
     - lower end of the strap
   * - g_rst
     - metal1 across the column-line resets, metal2 strap left of the array
     - strap
   * - col0 to col3, colr
     - metal2 along each column, two slots from the bl track of the column
       to its right with a vss track between them, then a jog above the
       array to the reset and balance
     - none (inner nets)
   * - bl0 to bl3, blb0 to blb3
     - metal2 along each bit column
     - lower end
   * - bpx0 to bpx3
     - metal2 along bit column k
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
     - metal1 rails along the rows, metal2 straps right of the array
     - lower end of the strap

The metal2 tracks of a column lie 0.36 um apart, so that a via2 on one
clears the next. The reference cells differ from the signal cells only in
their vias: the row switch goes to rref, the word line and bl to vdd, blb and
the mul gate to vss. Their bl track carries vdd and is tied to the vdd strap
below the array.

6. Dummy ring and X, Y balance
==============================

The 46 dummy units of the ring have both plates on vss, so LVS drops them as
shorted capacitors. The side columns of the ring stand 2.5 um and 2.8 um
further out, to make room for the straps. X and Y are mirror images about the
array centre, each with a stub in every column, a trunk of the same length
and the same crossings, and a reset device at the same place on its trunk.
In every column X and Y lie on either side of vref, 0.2 um from it, each with
a vss shield 0.3 um outside it (edge to edge), because X and Y float from
their reset to the regroup while the column lines near them move with the
signal.

Y's stubs stop 1.8 um short of the top of the ring (``Y_TRIM`` in the
script), which makes up for the cells' top-plate wiring that passes under X
and not under Y. C_X and C_Y then differ by 0.03 % (section 10).

7. Column-line balance
======================

Each column line ends above the X trunk in its reset and its balance. The
balance is the top plate of a weight-1 cell without its unit, drawn
``BALANCE_COPIES`` times over as real devices, with every gate tied to its
static level and the copies' twin node shared. Each device of the copy is a
finger of a strip of its own kind, and the strips are stacked up the column
within its pitch, sharing their straps where the nets agree. The strips of
one column line are listed below for 29 copies.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Devices of the copies
     - Fingers
     - Fingers a strip
     - Strips
   * - row, column and regroup switches (5 V, 0.6/0.5)
     - 87
     - 6
     - 15
   * - twin's copy of the mul device (5 V, 0.83/0.5)
     - 29
     - 6
     - 5
   * - tw18, dis and twin (1.8 V, 0.42/0.15)
     - 3 x 29
     - 12
     - 9
   * - disp, twinp (PMOS, 0.42/0.15)
     - 2 x 29
     - 12
     - 6

The count is one variable of the script and must equal ``BALANCE_COPIES`` of
``mactools/array_netlist.py``. ``make layout`` runs
``python3 -m mactools.array_netlist --check-layout layout/mac_array.tcl``
first and stops if they differ, and ``tests/test_array_netlist.py`` checks
the same.

The count is set on the extracted array with the column bench, because each
drawn top plate carries about 4.3 fF of wiring that the schematic cell does
not. One copy moves the column gain by about 0.5 % at tt. The gain error
with 29, 30 and 35 copies, on the array as now drawn, is listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Copies
     - Gain error at tt
     - Run
   * - 29
     - -0.07 %
     - ``column``, tt, extracted array
   * - 30
     - -0.49 %
     - ``column``, tt, extracted array
   * - 35
     - -3.24 %
     - ``column``, tt, extracted array

8. Bit-line periphery
=====================

The cell ``bitline`` holds the 23 devices of spice/bitline.sp on the logic
rules in 6.8 um by 10.6 um. Its lower band holds the inverters of we and
wdata, the NOR of we and re, the precharge driver and the sense inverter,
and its upper band the precharge and equalizer PMOS and the two write
drivers, with a vdd rail shared by both p rows. The devices whose diffusions
are shared (the NOR's stacked PMOS and the driver stacks) carry the drawn
ad, as, pd and ps in the netlist. bl and blb end on metal2 at the top edge at
the x of the array's tracks (-0.845 um and 2.635 um from the cell origin), so
the cell is placed below a bit column with its origin on the column's and
the tracks run straight into it. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Layer
     - Place
   * - bl, blb
     - metal2
     - top edge, x = -0.845 um and 2.635 um
   * - wdata, we, re, rdata
     - metal2
     - bottom edge, x = 0.25, 1.32, 2.32 and 4.67 um
   * - vdd
     - metal1
     - left end of the middle rail
   * - vss
     - metal1
     - right end of the lower rail

Four instances are placed as the memory bench uses them, one below each bit
column (positions 0, 1, 3 and 4, for bit columns 0, 3, 1 and 2). The cells
of bit columns 0 and 3 abut at the 6.72 um column pitch, their n-wells merged.
Magic's DRC reads no error on that placement.

9. Area
=======

The area of the drawn blocks is listed below (``signoff run
signoff/mac_array.toml``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - Width (um)
     - Height (um)
     - Area (um²)
   * - mac_array
     - 52.34
     - 211.18
     - 11053.2
   * - bitline, one instance
     - 6.8
     - 10.6
     - 72.1

Of the array's height, the units and their ring take 142.2 um. The X trunk,
the column-line resets and the balance add 64.7 um above it, about 60 um of
which is the balance, and the Y trunk and the port ends 4.25 um below.

10. Extracted capacitance
=========================

The wiring capacitance of each line is listed below. It is the sum of every
extracted capacitor on the net, coupling included. Device junctions and gates
are in the device models and not in these figures.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Net
     - Wiring (fF)
     - Note
   * - xs (C_X)
     - 171.8
     - 76.3 fF of it to vref, 72.3 fF to vss
   * - ys (C_Y)
     - 171.8
     - C_X is 0.03 % below C_Y
   * - col0 to col3, colr
     - 68.0 to 68.8
     - 0.2 fF of it to a bit line
   * - g_row, g_col, g_grp, g_mul
     - see section 4
     -
   * - g_rst
     - 30.2
     - 27.0 fF of it to vss
   * - rref
     - 46.5
     - 15.4 fF of it to colr, 16.2 fF to bpy2 and bpy3, none to a bit line
   * - row0 to row15
     - 9.1 each
     - 3.2 fF of it to g_mul
   * - wl0 to wl15
     - 10.6 each
     - 3.1 fF of it to g_mul

11. Results
===========

The sign-off figures of the drawn blocks are listed below, all from one
``signoff run signoff/mac_array.toml`` on the extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Result
   * - DRC, KLayout deck and Magic full rules
     - no violation in mac_array and bitline
   * - LVS of mac_array against spice/mac_array.sp and spice/mac_cell.sp
     - 1492 devices and 59 ports match
   * - LVS of bitline against spice/bitline.sp
     - 23 devices and 8 ports match
   * - planted fault, row 11 typed as 10 in the group table
     - caught by lvs
   * - memory.bit_errors (array_memory_pattern), drawn array and drawn
       bit-line periphery
     - 0 at tt, ss_cold, ff_hot, sf and fs
   * - wiring capacitance (mac_array.wiring_fF, bitline.wiring_fF)
     - 2736 fF and 18 fF
   * - area (mac_array.area_um2, bitline.area_um2)
     - 11053 um² and 72.1 um²

The column's own configuration, signoff/mac_column.toml, gives mac_array its
layout, so every column-level bench (mac, column, hold, wake, standby,
memory, peak) simulates the extracted array, and the cell-level benches keep
the schematic cell. The column bench on the extracted array with 29 copies
read the figures below (``python3 -m mactools.ngrun benches/column.sp
--corner C --swap`` of the extracted netlist).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - column gain error
     - -0.45 %
     - -2.03 %
     - +0.70 %
     - within 1 %
   * - offset
     - -0.01 LSB
     - -0.12 LSB
     - -0.01 LSB
     - within 0.1 LSB
   * - step difference
     - 0.04 %
     - 0.16 %
     - 0.25 %
     - within 0.6 %
   * - LSB at S = 0
     - 34.2 mV
     - 32.8 mV
     - 34.9 mV
     -

The share bench (``python3 -m mactools.ngrun benches/share.sp --corner
tt``), which builds the column line from 16 schematic cells that carry the
drawn wiring of the top plates and twin nodes and the line's own wiring,
reads a line gain error of +0.18 % with 29 copies, from its charge meters
(note "Column-line gain misread by the share bench"; the bench read -2.89 %
before it had them). The count is set on the whole column, whose row stage
the share bench does not hold.

The mac bench on the extracted array (``python3 -m mactools.ngrun
benches/mac.sp --swap`` of the extracted netlist, seed-7 vectors, the run
that ``make extract`` makes at tt) read a worst code error of 1 LSB at tt,
ss_cold, ff_hot and fs, and 27.93 pJ per result at tt against 25 pJ (28.00 pJ
since the comparator's latch was widened, column datasheet, section 7). The
codes at tt are listed below beside the ideal code D. The one error is the
zero vector, whose sum lies on the threshold between codes 0 and 1.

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
     - 0
     - -1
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
     - 8
     - 0
   * - 4
     - 837
     - 7
     - 7
     - 0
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
     - 7
     - 0

12. Open items
==============

The energy per result is 28.00 pJ at tt on the extracted array (section 11)
against 25 pJ. The boosted gate lines carry 88.0, 86.7 and 74.3 fF of
wiring against a target of 60 fF each. At about 17 fJ per fF of boosted line
and frame, bringing all three to 60 fF would save about 1.2 pJ, which alone
would not reach the limit. In one channel the three lines couple 10 to 15 fF
to each other, the 40 stacks from poly to metal4 on each line add about
0.3 fF each, and the poly of the 5 V gates another 14 fF. Moving the outer
lines 0.3 um nearer or farther changed a line by under 2 fF. Shorter
channels need a narrower cell, and the rest of the saving has to come from
the drivers.

The column gain error is -2.03 % at ss_cold against 1 %, and the offset
-0.12 LSB there against 0.1 LSB; the other corners are within both. The
gain spreads by 2.7 % from ss_cold to ff_hot, which the balance count,
set at tt, cannot bring inside a 2 % window.

The cell's top-plate riser lies 0.35 um from the neighbouring column's bl
and carries 0.63 fF to it, through which the data being written can move a
sharing row by a few millivolts (note "Offset of the column on the drawn
array").
