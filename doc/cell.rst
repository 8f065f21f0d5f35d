===========================
MAC cell and bit line
===========================

1. Design
=========

The cell ``mac_cell`` holds one weight bit in a 6T latch on vdd and one MIM
unit (cap_mim_m3_1, 3.5 um by 3.5 um, 26.6 fF). Its top plate is the
floating signal node. Three 5 V NMOS switches connect it to the row line, the
column line and the regroup line, each with its own boosted gate line. In
cycle 3 a weight-0 cell discharges its top plate to vss through a 1.8 V NMOS
gated by qb and the 5 V mul device gated by g_mul. A weight-1 cell keeps the
charge it took from the row line.

The block ``bitline`` serves one bit column of 16 cells on vdd. It precharges
bl and blb to vdd whenever we and re are both low, drives bl to wdata and blb
to its complement while we is high, and senses blb with an inverter, so rdata
follows q of the cell whose word line is high during a read.

All figures below are schematic, from ngspice with the kit models, and name
the bench and corner that made them.

2. Ports
========

The cell's ports are listed below in subcircuit order.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Port
     - Function
   * - row
     - row line, input charge through the row switch
   * - col
     - column line, charge sharing through the column switch
   * - grp
     - regroup line (X, Y or vref) through the regroup switch
   * - bp
     - bottom plate of the unit, a driven line
   * - wl
     - word line, vdd level
   * - bl, blb
     - bit lines
   * - g_row, g_col, g_grp
     - boosted gate lines, 0 V to about 1.9 vdd
   * - g_mul
     - mul gate line, 0 V to vdd_drv, from a phase driver
   * - vdd, vss
     - always-on supply and ground

The bit line's ports are listed below in subcircuit order.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Port
     - Function
   * - bl, blb
     - bit lines of the column
   * - wdata
     - data to write
   * - we
     - write enable, high for a write
   * - re
     - read enable, high for a read
   * - rdata
     - read data, equal to q of the selected cell
   * - vdd, vss
     - always-on supply and ground

3. Devices
==========

The cell contains the devices below. Every switch touching a boosted line is
an nfet_g5v0d10v5, and every 1.8 V device sees at most vdd.

.. list-table::
   :header-rows: 1
   :widths: 16 22 14 48

   * - Instance
     - Device
     - W / L (um)
     - Reason
   * - XMpu_q, XMpu_qb
     - pfet_01v8
     - 0.42 / 0.15
     - pull-up weaker than the access device, so writes succeed at fs
   * - XMpd_q, XMpd_qb
     - nfet_01v8
     - 0.84 / 0.15
     - cell ratio 2 against the access device, so reads do not flip
   * - XMax_q, XMax_qb
     - nfet_01v8
     - 0.42 / 0.15
     - minimum, about 100 uA of read current at ss_cold
   * - XC
     - cap_mim_m3_1
     - 3.5 / 3.5
     - unit capacitor
   * - XMrow, XMcol, XMgrp
     - nfet_g5v0d10v5
     - 0.6 / 0.5
     - project switch size; XMrow and XMcol share their top-plate diffusion
   * - XMdis, XMtwin
     - nfet_01v8_lvt
     - 0.42 / 0.15
     - minimum; low Vt keeps the mid or twin node on the plate up to
       15/16 vdd (section 5)
   * - XMdisp, XMtwinp
     - pfet_01v8
     - 0.42 / 0.15
     - minimum; joins the node above mid-rail, in the 6T's n-well
   * - XMmul
     - nfet_g5v0d10v5
     - 0.83 / 0.5
     - opening charge equal to that of the row switch (section 4)
   * - XMclamp
     - nfet_01v8
     - 0.42 / 0.15
     - holds the mid node of a weight-1 cell at vss (section 6)
   * - Cwire_top
     - capacitor
     - 1.5 fF
     - wire estimate of the top plate

The bit line contains the devices below. Every device is a 1.8 V device at
L = 0.15 um.

.. list-table::
   :header-rows: 1
   :widths: 30 18 52

   * - Group
     - W (um)
     - Reason
   * - we and wdata inverters
     - 0.42 N, 0.84 P
     - local complements
   * - NOR of we and re, with inverter
     - 0.42 N, 1.0 P stack, then 0.84 N and P
     - precharge is on only while both are low
   * - precharge XMpc_bl, XMpc_blb
     - 1.0 P
     - a bit line written to 0 V is back within 0.1 V of vdd when the next
       word line rises, at ss_cold
   * - equalizer XMpc_eq
     - 0.42 P
     - leaves bl and blb equal before a read
   * - write drivers, tri-state inverters
     - 1.0 N and P, stacks of 2
     - overpower a cell pull-up at fs within a fraction of the word-line pulse
   * - sense inverter
     - 0.42 N, 0.84 P
     - trips near vdd/2 (0.70 V at sf to 0.91 V at fs, 1.62 V)

The bit lines' wire (20 fF each) is not in the block. It belongs to the
array, and benches/memory_column.sp carries it as Cwire_bl and Cwire_blb.

4. Opening charge
=================

When g_row falls at the end of cycle 2, the row switch leaves an opening
charge on every top plate while the row side (row line and 12 row-DAC units,
about 380 fF) still floats at the cell's level. A weight-1 cell keeps it. A
weight-0 cell loses it when it discharges in cycle 3 and takes the opening
charge of the mul device instead. The two must be equal, so that every top
plate carries the same charge as the reference column. The charge of a
weight-0 cell is counted on its top plate and mid node together, since both
share with the column afterwards.

g_mul has no booster. Its phase driver (drive=0.75 with its pull-up three
times wider, up=3) swings it to vdd_drv and drops it in 0.24 to 0.33 ns on
the drawn line, while g_row falls from 1.9 vdd in about 1 ns. The mul device's channel charge is smaller at a gate drive of vdd,
but the fast fall leaves a larger share of it on the mid node, and the two
nearly cancel. The mul device therefore stays 0.83 um wide. The twin device
XMtw5 copies its drain. A mul device of the row switch's size leaves only
0.67 fC against 0.86 to 0.95 fC from the row switch (injection, tt). Widths
of 0.82 um and 0.84 um gave a worst mismatch over the corners of 0.073 and
0.078 LSB, against 0.072 LSB at 0.83 um (the same bench with the mul width
changed).

benches/injection.sp drives g_row with a linear fall of 1.25 ns (1 ns from
10 % to 90 %) from 1.9 vdd through 300 ohm, as the booster gives it. g_mul
comes from the column's phase driver, fed through 2 kohm with 100 ps edges and
loaded by the 58 other mul gates and the drawn line's 189.6 fF of wiring. Each cell's
capacitance is found in place from a 2 fC calibration pulse, and the bench
measures the unit (cu_ff) and vref (vref_v) itself. mismatch_worst_fc is the
largest difference over the row levels 0, 5/16, 10/16 and 15/16 vdd and vref.
One LSB at X is Cu vref and X holds 15 cells, so the bench prints the worst
difference as mismatch_lsb = 15 mismatch_worst_fc / (Cu vref). The results
are given below (ngrun, schematic cells, drawn g_mul load, the column's mul
driver; the last column is ss, 1.62 V, 85 C, a crossing run outside
sign-off).

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 11 12

   * - Figure (injection.sp)
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
     - ss 85 C
     - Limit
   * - row_open_mv, row at vref
     - -31.2
     - -24.6
     - -38.7
     - -27.9
     - -28.0
     - -26.2
     -
   * - mul_open_fc
     - -0.870
     - -0.753
     - -0.959
     - -0.781
     - -0.758
     - -0.786
     -
   * - mismatch_fc, row at vref
     - -0.076
     - -0.101
     - -0.051
     - -0.048
     - -0.094
     - -0.133
     -
   * - mismatch_worst_fc
     - 0.085
     - 0.101
     - 0.110
     - 0.059
     - 0.096
     - 0.136
     -
   * - cu_ff
     - 26.6
     - 31.3
     - 22.5
     - 26.6
     - 26.6
     - 31.3
     -
   * - mismatch_lsb
     - 0.053
     - 0.060
     - 0.074
     - 0.041
     - 0.067
     - 0.081
     - 0.1
   * - discharge_mv
     - 0.0001
     - 0.0007
     - 0.0022
     - 0.0000
     - 0.0001
     - 0.091
     - 0.1

In the runs before the mul driver and the line's drawn load were changed,
the worst level was vref at tt, 0 V at ff_hot and sf, 5/16 vdd at ss_cold and
10/16 vdd at fs, because the row switch's own charge changes with the level
by up to 0.16 fC (ff_hot) while the mul device's does not. The match depends
on the mul line's fall. An ideal ramp at vdd level in place of the phase
driver, falling in 0.1 ns or in 0.6 ns from 0 to 100 %, raised the worst
difference at ff_hot to 0.18 fC and 0.17 fC, against 0.10 to 0.13 fC for
falls of 0.2 ns to 0.4 ns (row line from 1.85 vdd, 0.83 um mul device).

discharge_mv is the top plate of a weight-0 cell that starts at 15/16 vdd,
read just before g_mul falls. With its gate at vdd_drv the mul device still
empties the cell within 0.01 mV in the 5 ns window at ss_cold, sf and fs, and
within 0.091 mV at ss, 1.62 V, 85 C, where slow, hot devices leave the least
margin (note "Mul line driven as if it were lighter").

5. Top plate parasitic
======================

The top plate carries its unit and a parasitic Cpc: the drains and overlaps
of the three switches, the mid node (weight 0) or its twin (weight 1) with
the two devices that join it, and Cwire_top. Each of those nodes joins the
plate through a low-Vt NMOS gated at vdd and a regular PMOS gated at 0 in
parallel, so one of them conducts at every level from 0 to 15/16 vdd at every
corner and the plate's capacitance hardly moves with its level. A low-Vt
PMOS is not used because with its gate at vdd it leaks 40 nA from a weight-1
plate at 15/16 vdd at ff_hot. Cpc is 5.25 fF at tt around vref, and the
weight-0 plate equals the weight-1 plate (cpc_ff, ctop_w0_ff,
benches/injection.sp, tt, schematic).

The diffusions on the plate are drawn shared in pairs: XMrow with XMcol,
XMdis with XMtwin, and XMdisp with XMtwinp. Their areas and perimeters are
those of the kit's device generator for two fingers on one diffusion
(0.087 um2 and 0.89 um for a 0.6 um 5 V device, 0.0693 um2 and 0.75 um for a
0.42 um NMOS, 0.0609 um2 and 0.71 um for a 0.42 um PMOS). XMgrp keeps a
diffusion of its own (0.174 um2, 1.78 um), and the sides away from the
plate are unshared. The column-line balance copies these devices, so a
layout that draws them differently must change the cell netlist first.

The table below gives the plate with every switch open at vdd/2, the range
of that capacitance over 1/16 to 15/16 of vdd against its value at vdd/2,
and the same range with the regroup switch closed, as on X or Y during the
SAR (c_one_ff, spread_one_pct and spread_on_pct, benches/plate.sp,
schematic). The weight-0 plate is within 0.08 % of the weight-1 plate at
every corner (weight_pct).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Plate at vdd/2
     - Range, switches open
     - Range, regroup closed
   * - tt
     - 31.91 fF
     - 0.62 %
     - 1.32 %
   * - ss_cold
     - 36.29 fF
     - 1.20 %
     - 2.32 %
   * - ff_hot
     - 27.68 fF
     - 0.50 %
     - 0.84 %
   * - sf
     - 31.32 fF
     - 0.70 %
     - 0.94 %
   * - fs
     - 32.07 fF
     - 0.81 %
     - 3.17 %

With the regroup switch closed the range is wider at ss_cold and fs because
its channel thins out above about 1.45 V, which X and Y do not reach there
(Y ends at 1.43 V at full scale at ss_cold, ``column``). The cell before
these changes, in the same bench, ranged over 7.7 % at tt, 7.3 % at ss_cold
and 8.2 % at ff_hot, mostly a step of 1.5 fF where an NMOS alone let go of
the twin node.

The unit follows the kit's capacitor corner: 26.5 fF at tt, sf and fs,
31.1 fF at ss_cold and 22.4 fF at ff_hot as a bottom-plate step of vref
delivers it (unit_ff, benches/share.sp, schematic).

6. Special cases
================

When g_mul opens, its charge falls on the mid node. In a weight-1 cell that
node is isolated from the top plate and small, and without XMclamp it would
fall to about -0.3 V. XMdis would then conduct with its gate at 0 V and drain
the top plate by up to 1.6 mV (0.05 fC) over the rest of the frame at tt. XMclamp, gated by q,
holds mid at vss in a weight-1 cell and is off in a weight-0 cell.

In this kit the NMOS devices are slow at fs and fast at sf (nfet_01v8
threshold +27 mV at fs, nfet_g5v0d10v5 +45 mV), so fs is the write corner of
the weight bit and the slowest corner of the switches. The row switch's
on-resistance at 15/16 vdd with its gate at 1.85 vdd is 12 kohm at tt,
20 kohm at ss_cold, 9.5 kohm at sf and 27 kohm at fs (DC, schematic), which
is above the 20 kohm target at fs.

7. Weight memory
================

benches/memory_column.sp writes a checkerboard into 16 cells that hold its
inverse, reads all 16 back, writes the inverse and reads again, 5 ns per
operation with a 4 ns word-line pulse. bit_errors counts wrong reads plus
cells that a read pass flipped, sampled before and after each read pass.
Write time runs from the word line at vdd/2 to q at vdd/2, and read time
from the word line at vdd/2 to rdata at vdd/2. Both are resolved to 0.02 ns.
The results are given below (ngrun, schematic cells, drawn g_mul load, the column's mul
driver; the last column is ss, 1.62 V, 85 C, a crossing run outside
sign-off).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - bit_errors
     - write_ns
     - read_ns
   * - tt
     - 0
     - 0.11
     - 0.39
   * - sf
     - 0
     - 0.09
     - 0.43
   * - fs
     - 0
     - 0.19
     - 0.51
   * - ss_cold
     - 0
     - 0.19
     - 0.61
   * - ff_hot
     - 0
     - 0.09
     - 0.29
