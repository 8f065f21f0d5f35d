===============================================================
Drivers: booster, bottom-plate driver, phase driver, power gate
===============================================================

1. Design
=========

Every driver of the column runs from the gated rail vdd_drv, which the
``power_gate`` header connects to vdd while the column is awake. A
``phase_driver`` passes one sequencer phase onto vdd_drv through an AND whose
NAND stage is on vdd, so the phase is held low while isolation is asserted.
Each gate line of mid-rail switches has its own ``booster``, which lifts the
line from 0 V to about 1.9 vdd with charge from vdd_drv alone and takes about
half of the line's charge back when the line falls. The boosted lines are
g_rst, g_row, g_short, g_col and g_grp. g_mul needs no boost, because the mul
device only ever passes vss, so its phase driver drives the line directly at
vdd_drv. A bottom-plate driver raises one SAR group's line from vss to vref
through a PMOS whose n-well sits on vref. The 8-unit groups use the fast
``bp_driver``. The 1-, 2- and 4-unit groups use ``bp_driver_soft``, whose
slower edge lets the cell top plates on the line follow it.

All figures below are schematic, from ngspice with the kit models and the
corner's resistor and capacitor sets, and name the bench and corner that made
them. The benches are run with ``signoff sim signoff/mac_column.toml BENCH
--corner CORNER`` or ``python3 -m mactools.ngrun benches/BENCH.sp --corner
CORNER``, which give the same figures.

2. Booster
==========

2.1 Operation
-------------

A boost capacitor of ``units`` MIM squares (cap_mim_m3_1, 10 um by 10 um,
206 fF each) has its top plate, boot, precharged to vdd_drv between firings
by a 5 V PMOS whose gate, lock, is at 0 V. Its bottom plate, kick, is held at
vss.

When in rises, the NOR output idle falls. This turns on the output PMOS, so g
starts to share boot's charge, turns off the pull-down of g, and pulls lock up
from boot, which turns the precharge PMOS off. The kick enable NAND has a
native input on lock, so the kick rises only once lock has started to rise.
The kick lifts the bottom plate to vdd_drv, and boot and g settle together at
about 1.9 vdd. lock follows boot through the kick, so the precharge PMOS stays
off. The level is set by the ratio of the boost capacitor to the line and the
parasitics of boot and of the well. It cannot exceed 2 vdd.

When in falls, the kick falls first while g is still joined to boot. The line
gives about half of its charge back to the boost capacitor and falls to about
vdd. The kick falls through a native NMOS with its gate at vdd_drv, whose
current changes by less than 10 % over the corners. idle rises when the kick
is nearly down. It turns the output PMOS off and the pull-down on, and the
pull-down takes g to vss through a second native NMOS with its gate at
vdd_drv. This device sets the rest of the fall and keeps the 1.8 V switch
below it under vdd. Last, lock falls and the precharge PMOS refills boot.

The idle NOR and the kick enable NAND run from vdd, the always-on supply, and
their inputs come from vdd_drv. In sleep idle is therefore high and kick_b is
high, so the output PMOS and the lock driver are off, lock and g are held at
vss, and the kick is held low. The boost charge itself still comes from
vdd_drv alone.

2.2 Well
--------

The five PMOS of a booster share one n-well, the node well, which is neither
boot nor a supply. Two PMOS set it:

- XMwv joins the well to vdd while lock is low. This covers sleep, the wake
  ramp and the time between firings. vdd is never below vdd_drv, so the
  source of the precharge PMOS cannot forward bias while vdd_drv rises
  through the header.
- XMwb joins the well to boot while in is high. An inverter on vdd drives its
  gate from in, so the join is made before the kick rises and broken as the
  kick starts to fall. Through the rest of the fall the well stays near
  vdd_drv plus a threshold, above boot, g and lock, which run up to 0.4 V
  above boot while the line gives its charge back.

The p+ terminals in the well are vdd_drv, boot, g, lock and vdd. The largest
forward bias of any of them comes while boot rises and the well follows it
through XMwb, and while g and lock first load boot before the kick rises. The
choice of these two gates is in doc/notes (boot_well_sleep.rst,
boot_well_join.rst).

2.3 Ports
---------

The ports are listed below in subcircuit order.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Port
     - Function
   * - in
     - firing input, vdd_drv level, from a phase driver, about 20 fF at
       units=19
   * - g
     - boosted gate line
   * - vdd
     - always-on supply for the well, the idle NOR and the kick enable NAND
   * - vdd_drv
     - gated supply, the only source of boost charge
   * - vss
     - ground
   * - units
     - parameter, number of boost capacitor squares (default 19)

2.4 Devices
-----------

Every width scales with ``units`` down to the kit minimum. The sizes at
units=19 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 30 18 36

   * - Device
     - Type
     - W / L (um)
     - Role
   * - XMpc
     - pfet_g5v0d10v5
     - 28.5 / 0.5
     - precharge, sized for the cold start
   * - XMop
     - pfet_g5v0d10v5
     - 13.3 / 0.5
     - output switch, boot to g
   * - XMlp, XMln
     - pfet_g5v0d10v5, nfet_g5v0d10v5
     - 5.7, 1.9 / 0.5
     - lock driver, supplied from boot
   * - XMwv
     - pfet_g5v0d10v5
     - 2.85 / 0.5
     - well to vdd while lock is low
   * - XMwb
     - pfet_g5v0d10v5
     - 7.6 / 0.5
     - well to boot while in is high
   * - XMxn, XMxp
     - nfet_01v8, pfet_01v8
     - 0.76, 1.52 / 0.15
     - inverter of in on vdd, gate of XMwb
   * - XMoc
     - nfet_05v0_nvt
     - 4.2 / 0.9
     - sets the second half of the fall
   * - XMon
     - nfet_01v8
     - 5.7 / 0.15
     - pull-down switch
   * - XMkp, XMkn
     - pfet_01v8, nfet_01v8
     - 13.3, 7.6 / 0.15
     - kick driver
   * - XMks
     - nfet_03v3_nvt
     - 3.8 / 0.5
     - sets the first half of the fall
   * - XMkh
     - nfet_01v8
     - 1.14 / 0.15
     - holds the kick low between firings and in sleep
   * - XMen_l, XMen_i, XMep_l, XMep_i
     - nfet_05v0_nvt, nfet_01v8, pfet_g5v0d10v5, pfet_01v8
     - 2.85, 2.85, 0.42, 3.8
     - kick enable NAND, on vdd
   * - XMin, XMik, XMip, XMik_p
     - nfet_01v8, pfet_01v8
     - 1.9, 0.95, 7.6, 7.6
     - idle NOR, on vdd

The booster has 22 MOSFETs, the boost capacitor and three wire estimates.
Cwire_kick takes the bottom plate as one merged met3 plate over field oxide,
with the kit's extraction values of 12.4 aF/um2 and 41 aF/um to substrate for
a pitch of 11 um a unit, plus 5 fF of wire (41 fF at units=19). Nothing may be
routed under the boost capacitor. Cwire_boot holds 5 fF of wire, and
Cwire_well 0.5 fF per um of PMOS width for the shared n-well.

2.5 Size for each load
----------------------

A line of C fF needs units = C / 8, rounded up, for about 1.89 vdd at
ss_cold, sf and fs. The values used in the booster bench are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 18

   * - Lines
     - Load
     - units
     - Boost capacitor
   * - g_row, g_col, g_grp
     - 150 fF
     - 19
     - 3.9 pF
   * - g_short
     - 120 fF
     - 15
     - 3.1 pF
   * - g_rst
     - 30 fF
     - 4
     - 0.82 pF
   * - small line
     - 20 fF
     - 3
     - 0.62 pF
   * - g_row, g_col, g_grp, drawn array
     - 190 fF
     - 24
     - 4.9 pF
   * - g_row, g_col, g_grp, drawn array
     - 240 fF
     - 30
     - 6.2 pF
   * - g_rst, drawn array
     - 42 fF
     - 6
     - 1.2 pF

The drawn array puts 110 to 118 fF of wiring and about 80 fF of gates on
each of g_row, g_col and g_grp, and 32 fF of wiring and 10 fF of gates on
g_rst. The column keeps units=19 and units=4 on these lines while it
simulates the schematic array, and takes the drawn sizes with the drawn
array.

2.6 Figures
-----------

The figures of the 150 fF booster are listed below. The level and the first
level are read 8 ns after the input edge, the first one 20 ns after vdd_drv
starts from 0 V with a 1 ns ramp. Edges are 10 % to 90 % of the level. The
droop is taken over 60 ns, and the energy is the charge from vdd_drv and vdd
over one 160 ns frame times vdd.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure (booster.sp)
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
     - Limit
   * - level_v
     - 3.407
     - 3.083
     - 3.725
     - 3.062
     - 3.065
     -
   * - level over vdd
     - 1.893
     - 1.903
     - 1.881
     - 1.890
     - 1.892
     - below 2
   * - first_level_v
     - 3.403
     - 3.068
     - 3.723
     - 3.053
     - 3.063
     - within 2 %
   * - rise_ns
     - 0.85
     - 1.11
     - 0.73
     - 1.06
     - 0.89
     - 1.5
   * - fall_ns
     - 1.06
     - 1.11
     - 1.04
     - 0.98
     - 1.03
     - about 1
   * - droop_mv
     - 0.09
     - 0.07
     - 0.13
     - 0.06
     - 0.08
     - 20
   * - energy_pj
     - 2.73
     - 2.15
     - 3.59
     - 2.16
     - 2.15
     -

Against the booster whose wells sat on boot (the same bench on the commit
before the well change), the level is 0.23 % to 0.27 % lower, the rise 2.8 %
to 4.8 % slower, the fall 0.2 % to 2.3 % faster and the energy 4.2 % to 4.3 %
higher, at every corner. The rise and the energy pay for the charge of the
well, which now swings from vdd to 1.9 vdd and back at each firing. The level
over vdd at ff_hot was 1.886 before the change.

The other loads are listed below from the same bench. energy_overhead_pj is
the energy per firing on the 20 fF line, which is mostly fixed overhead.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13

   * - Figure (booster.sp)
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - level_120_v
     - 3.405
     - 3.081
     - 3.722
     - 3.060
     - 3.063
   * - fall_120_ns
     - 1.08
     - 1.14
     - 1.05
     - 1.00
     - 1.05
   * - energy_120_pj
     - 2.18
     - 1.72
     - 2.87
     - 1.72
     - 1.72
   * - level_30_v
     - 3.403
     - 3.080
     - 3.718
     - 3.059
     - 3.062
   * - fall_30_ns
     - 1.09
     - 1.23
     - 1.00
     - 1.04
     - 1.11
   * - energy_30_pj
     - 0.60
     - 0.48
     - 0.80
     - 0.48
     - 0.48
   * - level_20_v
     - 3.411
     - 3.087
     - 3.728
     - 3.067
     - 3.069
   * - fall_20_ns
     - 1.04
     - 1.21
     - 0.93
     - 1.01
     - 1.08
   * - energy_overhead_pj
     - 0.44
     - 0.35
     - 0.59
     - 0.35
     - 0.35

The drawn lines are listed below, first with the sizes of the estimated
loads and then with the sizes of section 2.5 (booster bench with
``--param load150=190f --param units150=19 --param load30=42f --param
units30=4``, and so on). Their rise is not read on the 42 fF line. energy_pj
is one firing of the line.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 12 14

   * - Line, units, figure
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
     - Limit
   * - 190 fF, 19, level over vdd
     - 1.875
     - 1.887
     - 1.861
     - 1.872
     - 1.874
     - about 1.89
   * - 190 fF, 19, rise_ns
     - 0.91
     - 1.15
     - 0.79
     - 1.09
     - 0.94
     - 1.5
   * - 190 fF, 19, fall_ns
     - 1.25
     - 1.29
     - 1.24
     - 1.14
     - 1.21
     - about 1
   * - 190 fF, 19, energy_pj
     - 3.14
     - 2.48
     - 4.08
     - 2.49
     - 2.47
     -
   * - 240 fF, 19, level over vdd
     - 1.853
     - 1.867
     - 1.836
     - 1.850
     - 1.852
     - about 1.89
   * - 240 fF, 19, rise_ns
     - 0.97
     - 1.19
     - 0.86
     - 1.12
     - 1.00
     - 1.5
   * - 240 fF, 19, fall_ns
     - 1.50
     - 1.52
     - 1.50
     - 1.34
     - 1.43
     - about 1
   * - 240 fF, 19, energy_pj
     - 3.64
     - 2.88
     - 4.69
     - 2.89
     - 2.87
     -
   * - 42 fF, 4, level over vdd
     - 1.865
     - 1.879
     - 1.849
     - 1.863
     - 1.864
     - about 1.89
   * - 42 fF, 4, fall_ns
     - 1.36
     - 1.49
     - 1.28
     - 1.26
     - 1.36
     - about 1
   * - 42 fF, 4, energy_pj
     - 0.73
     - 0.57
     - 0.94
     - 0.58
     - 0.58
     -
   * - 190 fF, 24, level over vdd
     - 1.893
     - 1.903
     - 1.881
     - 1.890
     - 1.892
     - about 1.89
   * - 190 fF, 24, rise_ns
     - 0.85
     - 1.10
     - 0.73
     - 1.04
     - 0.89
     - 1.5
   * - 190 fF, 24, fall_ns
     - 1.06
     - 1.11
     - 1.04
     - 0.98
     - 1.03
     - about 1
   * - 190 fF, 24, energy_pj
     - 3.43
     - 2.71
     - 4.51
     - 2.72
     - 2.71
     -
   * - 240 fF, 30, level over vdd
     - 1.893
     - 1.903
     - 1.881
     - 1.890
     - 1.892
     - about 1.89
   * - 240 fF, 30, rise_ns
     - 0.84
     - 1.09
     - 0.73
     - 1.04
     - 0.89
     - 1.5
   * - 240 fF, 30, fall_ns
     - 1.06
     - 1.10
     - 1.04
     - 0.98
     - 1.03
     - about 1
   * - 240 fF, 30, energy_pj
     - 4.30
     - 3.40
     - 5.65
     - 3.41
     - 3.39
     -
   * - 42 fF, 6, level over vdd
     - 1.898
     - 1.907
     - 1.886
     - 1.895
     - 1.897
     - about 1.89
   * - 42 fF, 6, fall_ns
     - 1.02
     - 1.12
     - 0.96
     - 0.96
     - 1.02
     - about 1
   * - 42 fF, 6, energy_pj
     - 0.84
     - 0.67
     - 1.10
     - 0.67
     - 0.67
     -

With the estimated sizes the level falls 1 % to 2 % short at every corner,
and the fall stretches to 1.5 ns, so the drawn lines need the larger sizes.
At C / 8 units every level, rise and fall returns to that of the 150 fF line.
The level matters most at fs, where the cell switch is close to its
threshold at 15/16 vdd (below). At tt, the three lines then cost 2.1 pJ a
frame more than on the estimated loads at 190 fF and 4.7 pJ more at 240 fF,
and g_rst 0.24 pJ more. If the wiring is cut to 60 fF, the lines carry
140 fF and C / 8 gives units=18 (not simulated).

The resistance of one cell switch (nfet_g5v0d10v5, 0.6 um by 0.5 um) with its
gate held by the 150 fF booster at units=19 is listed below. The largest
value is taken over passed levels from 0 to 15/16 vdd.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Figure (schematic)
     - ss_cold
     - sf
     - fs
     - Bench
   * - ron_max_kohm
     - 15.0
     - 8.6
     - 19.1
     - switch_ron.sp, units=19
   * - ron_vdd_kohm
     - 24.1
     - 10.8
     - 41.5
     - switch_ron.sp, units=19

The fs figure was 18.5 kohm with the wells on boot. The lower level costs
0.6 kohm there, because at fs and 15/16 vdd the switch is close to its
threshold.

2.7 Energy
----------

A column frame fires each of the five boosters once. Before g_mul left its
booster, a sixth booster of units=19 and its phase driver cost
2.71 pJ a frame at tt (2.61 pJ for the booster and 0.10 pJ for its phase
driver, booster bench on the commit before the change). The phase driver that
now drives the mul line costs 0.58 pJ a frame (energy_mul_pj, section 4), so
the column saves 2.13 pJ a frame at tt, 1.69 pJ at ss_cold and 2.82 pJ at
ff_hot on the mul line alone. The whole column read 23.74 pJ per result at
tt with every change of this document (mac bench, schematic), against
24.4 pJ before.

2.8 Wake
--------

From sleep every node of a booster is at 0 V except the well, which XMwv holds
at vdd. When the header closes, vdd_drv rises through it and boot follows
through the precharge PMOS, which conducts only once vdd_drv is above its
threshold (about 1 V at ss_cold). Boot lags vdd_drv by up to about 1.1 V
during the ramp, but its junctions are reverse biased against the well at
vdd, so no current flows into the substrate.

benches/boot_well.sp runs the column's five boosters behind their phase
drivers on their lines, from the power gate, through one firing, 10 us of
sleep entered as the sequencer does it, the wake and two firings after it.
Nothing else loads vdd_drv, so its wake ramp is the fastest the header gives
(10 % to 90 % in 1.1 ns at ff_hot and 1.7 ns at ss_cold). The bench prints
the largest forward bias of every p+ junction in every booster well: the
source and drain of XMpc, XMop and XMlp, and the sources of XMwb and XMwv. The
worst junction of each corner is listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (boot_well.sp)
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - forward_bias_v
     - 0.230
     - 0.149
     - 0.276
     - 0.155
     - 0.171
   * - junction
     - boot
     - vdd
     - boot
     - vdd
     - boot
   * - vdd_drv junction (pc_source)
     - 0.158
     - 0.145
     - 0.177
     - 0.151
     - 0.142
   * - g junction (op_drain)
     - 0.017
     - 0.009
     - 0.024
     - 0.015
     - 0.006
   * - lock junction (lp_drain)
     - 0.059
     - 0.040
     - 0.079
     - 0.042
     - 0.042

The row holds forward_bias_v to 0.3 V at every corner. The boot junctions peak
while boot rises faster than XMwb can charge the well. The vdd and vdd_drv
junctions peak as the booster starts to fire, when g and lock take charge from
boot and XMwb joins the well to it. With the wells on boot, the same wake with
20 pF more on vdd_drv put the precharge PMOS's source 1.12 V above its well at
ss_cold and 0.96 V at ff_hot (a run outside the project benches).

The first firing from a cold start reaches the steady level within 0.5 % at
every corner (first_level_v above). The header closes in cycle 14, and the
row booster fires first, in cycle 0 of the next frame, 20 ns after vdd_drv
starts to rise, which is the interval that first_level_v is read at. The
whole column's first code after 10 us of sleep equals its steady code at tt,
ff_hot, sf and fs, and is 1 LSB apart at ss_cold, where the steady frame
reads 14 and the first frame after sleep 15 for a vector of S = 1856, half
an LSB from both thresholds (wake bench, schematic). The wake bench at
ss_cold on the integrated design, with the row switches in cycle 0 and the
soft bottom-plate drivers, reads the same codes, and vdd_drv stands at
0.07 mV before the wake.

3. Bottom-plate drivers
=======================

3.1 Fast driver
---------------

The pull-up is a PMOS, pfet_01v8_lvt at L = 0.35 um, from vref to bp. Its
n-well sits on vref and its gate is driven low to raise. At rest its gate is
at vdd, vdd/2 above its source, so it draws no current from vref. It is
56 um wide for the 8 units of its group. A PMOS from vref has no more gate
drive than vref, 0.81 V at the 1.62 V corners, so the low-threshold device is
needed (note "PMOS bottom-plate pull-up too weak at 1.62 V"). The pull-down is a 1.8 V NMOS, 2 um
wide, which only ever sees vref. Two inverters from raise drive the two gates.
The pull-down's inverter trips low, so on a rising raise the pull-down is off
before the pull-up's gate has fallen, and on a falling raise it turns on only
after the pull-up is off.

The pull-up's gate inverter runs from vdd, so the pull-up stays off while
vdd_drv is down. Every line is dropped to vss before the header opens (the
phase drivers' outputs fall with isolation, one cycle ahead), floats there
through sleep and does not move at wake. The pull-down's inverter stays on
vdd_drv. With the inverter on vdd_drv the pull-up was on in sleep and held the
lines at vref, and at wake the lines fell back to vss with both devices
conducting for about 1 ns (0.14 mA and 75 fC on vref for an 8-unit driver at
ff_hot, a one-driver bench outside the project benches). The wake deck at
ff_hot was voided in that version (note "Wake deck voided by a time reversal
in the logic shim").

The fast driver raises its line in about 0.2 ns. Only the 8-unit groups use
it. They are raised at the first SAR step, always on the lower side, which
then stands at vref or below, so the cells on the line stay far from vdd
however fast their bottom plates rise.

3.2 Soft driver
---------------

A later SAR step raises a smaller group while its side may be close to full
scale. The cell's top plate follows its bottom plate at once and gives the
step's charge to X or Y only through its regroup switch, whose time constant
is 0.3 ns at ff_hot and about 0.7 ns at ss_cold, where the switch has its
source close to vdd and is nearly off. Behind the fast driver the plate of
the 1-unit cell on X stood 0.48 V above vdd at ff_hot and 0.36 V above it at
ss_cold, which forward biased the p+ drains of XMdisp and XMtwinp in their
n-well at vdd (note "Top plate kicked above vdd by a SAR raise").

bp_driver_soft raises the line in two phases. Its pull-up, 3.5 um a unit of
the same device, reaches the line through a p+ poly resistor (res_high_po,
0.35 um wide, one segment a unit of 27.5 kohm at 1 unit, 25 kohm at 2 and 20
kohm at 4). The line first rises with a time constant of 0.6 ns (4 units) to
0.8 ns (1 unit) at tt. A bypass PMOS of 7 um a unit, as wide as the fast
driver's pull-up, then joins the line straight to vref and finishes the
settling. A NAND of raise and a delayed raise drives the bypass gate, so the
bypass opens as soon as raise falls. A minimum NMOS, gated by the pull-up's
gate, holds the NAND's inner node at vss once raise has fallen (note "Soft
driver's inner nodes beyond the rails").

The delay is a gate capacitor (nfet_01v8, 0.6 um long, 4.19 um wide at 1 unit
down to 2.16 um at 4) that a native NMOS (nfet_05v0_nvt, 0.84 um by 4 um, gate
at vdd_drv) discharges from vdd through a 1 um switch, and an inverter whose
NMOS is the stronger, so it trips near the NMOS threshold. The inverter's PMOS
is high-Vt, because its gate sits at vdd through sleep (note "Soft driver's
delay inverter leaked in sleep"). The native's current hardly moves over the
corners, and the trip point is highest where the devices are slowest, which
narrows the spread of the bypass time over the corners. It closes 0.93 ns
after raise at 4 units, 1.23 ns at 2 and 1.37 ns at 1 at tt, 9 % to 14 %
earlier at ff_hot and 26 % to 30 % later at ss_cold (a one-line bench outside
the project benches, with the capacitor 10 % wider than now; those times were
not measured again after it was narrowed, note "Soft lines late when slow and
hot").

The resistor carries up to 50 uA at 4 units, 140 uA a um of its width, for
about 0.2 ns at the start of a raise. That is inside the kit's range for the
device (P+ poly precision resistors, up to 500 uA a um) and above its
preferred 100 uA a um. A driver of 4 units has 18 MOSFETs, one of them the
delay's capacitor, and 4 resistor segments.

In sleep raise is low, so the pull-up and the bypass gates sit at vdd, the
delay node at vdd and the native's switch is off. The bypass gate's NAND, the
delay inverter and the pull-up's gate inverter run from vdd, so nothing moves
at wake, as with the fast driver.

3.3 Ports
---------

Both drivers have the ports listed below, in subcircuit order.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Port
     - Function
   * - raise
     - vdd_drv level, gates of the inverters (and of the soft driver's delay
       and NAND), about 8 fF at 8 units
   * - vdd
     - always-on supply of the pull-up's gate inverter (and of the soft
       driver's delay and NAND)
   * - bp
     - bottom-plate line of one group
   * - vref
     - reference level, source and n-well of the pull-up and the bypass
   * - vdd_drv, vss
     - gated supply of the pull-down's inverter (and gate of the soft
       driver's native), ground
   * - units
     - parameter, units in the group (default 8 for the fast driver, 1 for
       the soft one)

3.4 Figures
-----------

The settling time of the fast driver is measured on 8 units (their corner
capacitance plus 32 fF of wire), with vref behind 100 ohm and 2 pF, from raise
at half swing to bp within 0.5 mV of the nominal vref. A soft line of m units
(m unit capacitors and 4 fF of wire a unit, on a vref source of its own) is
given the same charge error on X, 4 mV / m, so soft_settle_ns is the slowest
of the 1-unit line to 4 mV, the 2-unit line to 2 mV and the 4-unit line to
1 mV. The energies are the charge of the phase driver and the driver's own
gates over one raise and drop, from vdd and vdd_drv, times vdd; the line's own
charge comes from vref and is not counted. The vref current is the bank of
eight drivers, awake and idle after one raise, with the column's 1.8 pF on
vref (vref_idle.sp).

The figures below are from ngrun runs of those benches with schematic
blocks, after the soft driver's delay capacitor was narrowed by 10 % (note
"Soft lines late when slow and hot"); the vref current is from before that
change.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 10

   * - Figure (bench)
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
     - Limit
   * - bp_settle_ns (booster.sp)
     - 1.71
     - 2.38
     - 1.60
     - 2.54
     - 1.69
     - 2.8
   * - soft1_settle_ns (booster.sp)
     - 1.79
     - 2.53
     - 1.59
     - 2.43
     - 1.85
     -
   * - soft2_settle_ns (booster.sp)
     - 1.90
     - 2.56
     - 1.74
     - 2.49
     - 1.94
     -
   * - soft4_settle_ns (booster.sp)
     - 1.97
     - 2.56
     - 1.82
     - 2.54
     - 2.00
     -
   * - soft_settle_ns (booster.sp)
     - 1.97
     - 2.56
     - 1.82
     - 2.54
     - 2.00
     - 2.8
   * - bp_energy_pj, 8 units (booster.sp)
     - 0.35
     - 0.25
     - 0.53
     - 0.25
     - 0.28
     -
   * - soft1_energy_pj (booster.sp)
     - 0.23
     - 0.17
     - 0.38
     - 0.17
     - 0.17
     -
   * - soft2_energy_pj (booster.sp)
     - 0.29
     - 0.21
     - 0.46
     - 0.21
     - 0.22
     -
   * - soft4_energy_pj (booster.sp)
     - 0.41
     - 0.30
     - 0.62
     - 0.30
     - 0.32
     -
   * - vref_idle_ua (vref_idle.sp)
     -
     -
     - 0.0003
     -
     -
     - 0.2

A conversion raises one group of each size, 0.94 pJ a frame at tt for the
three soft drivers and 0.35 pJ for the fast one. The bank's idle current flows into vref, which the bench's
figure counts as load all the same. The limit of 0.2 uA is the whole
column's.

3.5 Top-plate excursion
-----------------------

No junction on a signal node may conduct. The peak bench (section 6) also
gives the largest forward bias of any junction on a cell's top plate, on X
or on Y, from the first frame's start to the end of the run: a p+ diffusion
above its n-well or an n+ diffusion below its p-body, read on each device's
own terminals. The row signal_junction_bias holds it to 0.1 V at every
corner. At 0.1 V a junction passes e^(0.1 V / kT/q) times its leakage,
25 times at 85 C, and the PMOS devices on the plate, whose gates sit at vdd,
stay far below their threshold. The figures are listed below (peak bench,
schematic).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 10

   * - Figure (peak.sp)
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
     - Limit
   * - signal_forward_bias_v
     - 0.035
     - 0.077
     - 0.042
     - 0.037
     - 0.083
     - 0.1
   * - signal_above_supply_v
     - 0.030
     - 0.077
     - 0.032
     - 0.037
     - 0.083
     -
   * - signal_below_ground_v
     - 0.035
     - 0.025
     - 0.042
     - 0.029
     - 0.028
     -

Above vdd the worst plate is that of the 1-unit cell on X (r7 c0) at every
corner. fs binds, where the PMOS pull-up is fast and the NMOS regroup switch
slow. Below ground the worst are top plates of row 15 (c3 or c0), which no
SAR step raises, at their row switch's diffusion. Before the soft drivers
the plate of r7 c0 stood 0.48 V above vdd at ff_hot and 0.36 V at ss_cold
(the same bench, on the commit before them).

Before the power-up reaches the first frame the bench holds X and Y
floating, and they drift down to -0.17 V at ff_hot while vdd_drv decays. The
row leaves that out, because the reset of cycle 1 sets X and Y before any
frame uses them.

The kick depends on how fast the bottom plate rises against the regroup
switch. With an ideal linear ramp of the bottom plate under one cell whose
side settles at 0.94 vdd, the plate went 0.51 V above vdd at ff_hot for a
0.2 ns ramp, 0.12 V for 1 ns and 0.02 V for 2 ns, and at ss_cold 0.56 V,
0.35 V and 0.18 V (a one-cell bench outside the project benches). The
2.8 ns settling of the lines allows no ramp that slow at ss_cold.

4. Phase driver
===============

A NAND on vdd takes in and iso_b, and an inverter on vdd_drv drives out. The
NAND output never falls below vdd_drv, so with vdd_drv down and either input
high the buffer draws no current. The parameter ``drive`` scales the output
inverter (12 um PMOS and 6 um NMOS at drive=1) and the NAND (3 um devices at
drive=1) together. The NAND drives the buffer at a fan-out of about 3 at every
setting, so the buffer's input edge never lags its output edge and no drive
setting draws noticeable crowbar current. Most of a driver's own energy is the
charge of its NAND and of its output drains, which grows with drive.

A second parameter, ``up``, widens the output PMOS alone (12 um times drive
times up). The mul line uses it: its rise opens the 5 ns window in which
weight-0 cells discharge, while its fall, which sets the mul device's
opening charge, should stay as it was (note "Mul line driven as if it were
lighter").

The ports are listed below in subcircuit order.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Port
     - Function
   * - in
     - sequencer phase, vdd level
   * - iso_b
     - isolation, low in sleep
   * - out
     - in and iso_b, vdd_drv level
   * - vdd, vdd_drv, vss
     - always-on supply, gated supply, ground
   * - drive
     - parameter, output strength (default 1)
   * - up
     - parameter, pull-up strength over drive (default 1)

The mul line is 64 mul gates (nfet_g5v0d10v5, 0.83 um by 0.5 um) and the
drawn line's 189.6 fF of wiring (``signoff extract``, ``mactools.extracted``),
where a 75 fF estimate stood before the array was drawn. drive=0.75 with up=3
gives it a fall of 0.24 to 0.33 ns (10 % to 90 %) and a rise of 0.13 to 0.20
ns over the five corners and ss, 1.62 V, 85 C (booster, schematic blocks,
drawn load), and the mul device's opening charge is matched to that fall
(MAC cell and bit line, section 4).
The drive to use for each load is listed below. The energy is per output
transition, from vdd and vdd_drv together and averaged over a rise and a
fall, load included, except for the mul line, which is per frame.

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 12 12 12 12

   * - Load (booster.sp figure)
     - drive
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - booster input, units=19 (phase_booster_pj)
     - 0.25
     - 0.055
     - 0.041
     - 0.092
     - 0.041
     - 0.043
   * - 500 fF line (phase_500_pj)
     - 1
     - 0.89
     - 0.72
     - 1.16
     - 0.71
     - 0.72
   * - 20 fF line (phase_20_pj)
     - 0.25
     - 0.051
     - 0.041
     - 0.084
     - 0.040
     - 0.041
   * - mul line, a frame (energy_mul_pj)
     - 0.75, up=3
     - 1.09
     - 0.86
     - 1.70
     - 0.88
     - 0.86

The edges below are 10 % to 90 %. The delay runs from the input source at
half swing, 100 ps edges behind 2 kohm, to 90 % (rising) or 10 % (falling) of
a 100 fF line at drive=1.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13

   * - Figure (booster.sp)
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - mul_rise_ps
     - 315
     - 451
     - 263
     - 473
     - 339
   * - mul_fall_ps
     - 201
     - 222
     - 188
     - 200
     - 209
   * - phase_rise_ps
     - 205
     - 277
     - 175
     - 264
     - 229
   * - phase_fall_ps
     - 207
     - 271
     - 180
     - 248
     - 227

5. Power gate
=============

The header is 600 um of pfet_01v8_hvt, driven by a two-inverter buffer on vdd.
The hvt device leaks about 7000 times less than pfet_01v8 at ff_hot. A 1 um
NMOS pulls vdd_drv to vss in sleep, and 40 pF of NMOS capacitors (96 devices,
10 um by 5 um) decouple vdd_drv.

The ports are listed below in subcircuit order.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Port
     - Function
   * - sleep
     - high opens the header, vdd level
   * - vdd
     - always-on supply
   * - vdd_drv
     - gated supply to the drivers
   * - vss
     - ground

The bench loads vdd_drv with 20 pF directly and with 36 pF behind 150 ohm,
standing for the boost capacitors behind their precharge devices. The dip is
read 5 ns after a 10 pC draw over 5 ns ends, and the sleep level 1 us into
sleep. The leakage is the current from vdd 2 us into sleep. The wake time is
10 % to 90 % of vdd_drv. These figures were not run again after the changes
of this document, which leave the block alone.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 28

   * - Figure (schematic)
     - ss_cold
     - ff_hot
     - Bench
   * - ron_ohm
     - 8.30
     - 5.68
     - power_gate.sp
   * - dip_mv
     - 0.25
     - 0.11
     - power_gate.sp
   * - sleep_v
     - 0.000
     - 0.000
     - power_gate.sp
   * - leak_ua
     - 0.0001
     - 0.0040
     - power_gate.sp
   * - wake_ns
     - 2.73
     - 1.55
     - power_gate.sp
   * - inrush_ma
     - 35
     - 78
     - power_gate.sp

With the soft bottom-plate drivers the column's standby current is 0.73 uA
at ff_hot, against 0.73 uA on the commit before them, and vdd_drv sits at
0.73 mV in sleep (standby bench, schematic).

6. Peak terminal voltages
=========================

6.1 Ratings
-----------

The SkyWater SKY130 PDK documentation gives, for each device type, the
operating voltages where its SPICE models are valid (Device Details, in the
sections named below). These are the only voltage figures that it gives for
the devices. They are used as the ratings, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 30 12 12 12 12

   * - Device
     - Device Details section
     - V_GS
     - V_DS
     - V_BS reverse
     - plates
   * - nfet_01v8
     - 1.8V NMOS FET
     - 1.95
     - 1.95
     - 1.95
     -
   * - pfet_01v8
     - 1.8V PMOS FET
     - 1.95
     - 1.95
     - 1.95
     -
   * - pfet_01v8_lvt
     - 1.8V low-VT PMOS FET
     - 1.95
     - 1.95
     - 1.95
     -
   * - pfet_01v8_hvt
     - 1.8V high-VT PMOS FET
     - 1.95
     - 1.95
     - 1.95
     -
   * - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 5.0V/10.5V NMOS FET, 5.0V/10.5V PMOS FET
     - 5.5
     - 11.0
     - 5.5
     -
   * - nfet_05v0_nvt
     - 5.0V native NMOS FET
     - 5.5
     - 5.5
     - 5.5
     -
   * - nfet_03v3_nvt
     - 3.0V native NMOS FET
     - 3.3
     - 3.3
     - 3.3
     -
   * - cap_mim_m3_1
     - MiM Capacitor
     -
     -
     -
     - 5.0

The documentation names no figure for the gate to drain or the gate to body,
so the V_GS range is applied to both, and the reverse end of the V_BS range
to both junctions of a device. The documented range of every 1.8 V device is
1.95 V, below the specification's 1.98 V supply. At ff_hot every 1.8 V device
that switches between the rails is therefore outside the kit's documented
range, whatever the design does.

6.2 Results
-----------

benches/peak.sp runs the column bench's two frames (zero, then full scale)
from reset and wake, with the sequencer co-simulated, and writes every node
to peak.raw. ``python3 -m mactools.peak`` flattens the column's netlist and
prints, for every MOSFET, MIM capacitor and poly resistor, the largest
magnitude of V_GS, V_GD, V_DS and V_GB, the largest junction reverse bias,
and the voltage across the plates or the ends, against the ratings above. Its
log gives the count and worst margin of each device type and names the
devices with the highest peaks. It also gives the forward bias of section
3.5. The results at ff_hot are listed below (schematic).

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 16 44

   * - Type
     - Count
     - Over
     - Worst margin (V)
     - Worst device and quantity
   * - nfet_01v8
     - 957
     - 923
     - -0.280
     - V_DS of the comparator's input device (2.23 V)
   * - nfet_01v8_lvt
     - 170
     - 149
     - -0.095
     - V_DS of XMtwin in cell r12 c2 (2.05 V)
   * - pfet_01v8
     - 729
     - 729
     - -0.271
     - V_GD of the comparator's precharge device (2.22 V)
   * - pfet_01v8_hvt
     - 8
     - 8
     - -0.120
     - V_DS of the power gate's sleep buffer (2.07 V)
   * - pfet_01v8_lvt
     - 14
     - 14
     - -0.078
     - V_GD of the bypass in the 4-unit Y driver (2.03 V)
   * - nfet_g5v0d10v5
     - 560
     - 0
     - 1.472
     - V_GD of XMln in the g_rst booster
   * - pfet_g5v0d10v5
     - 30
     - 0
     - 1.472
     - V_GD of XMlp in the g_rst booster
   * - nfet_05v0_nvt
     - 18
     - 0
     - 1.482
     - V_GB of XMen_l in the g_rst booster
   * - nfet_03v3_nvt
     - 5
     - 0
     - 1.174
     - V_GD of XMks in the g_short booster
   * - cap_mim_m3_1
     - 279
     - 0
     - 2.978
     - a row-DAC unit
   * - res_high_po
     - 6
     - 0
     - 3.829
     - the resistor of the 1-unit X driver

peak.overstress_count is 1823 of 2776 devices and peak.worst_margin_v is
-0.280 V. Every 5 V device, native device, MIM capacitor and resistor is
within its range, the boosted lines included. Every device over its range is
a 1.8 V device that sees the 1.98 V supply, 0.03 V above the kit's range,
and most of them see switching overshoot on top of it. The largest excursion
past the supply, peak.overstress_above_supply_v, is 0.25 V, inside the
comparator. The cell top plates, which a SAR raise kicked to 2.46 V before
the soft drivers, now stay within 0.04 V of vdd at ff_hot (section 3.5). At
tt, where the supply is 1.8 V, 37 devices are over 1.95 V, all of them by
overshoot: a PMOS of each row DAC reaches 2.04 V from gate to drain, the
comparator's input device 2.04 V across its drain and source, and the raise
line of the 2-unit Y driver, which overshoots vdd_drv as it rises, puts
2.01 V across its pull-down's inverter.

The row peak_overstress (count 0 at ff_hot) cannot be met by this design or
any other that uses 1.8 V devices on the 1.98 V supply, because the supply
alone is over the range that the kit documents. Meeting it would take a 5 V
device in place of every 1.8 V device that sees the full supply. The row
stands in signoff/pending with its best figure, 1823 devices and a worst
margin of -0.28 V (peak bench, ff_hot, schematic).

With the drawn array in place of the schematic one (``signoff sim
signoff/mac_column.toml peak --corner ff_hot``, extracted array), 2243 of
4082 devices are over their range and the worst margin is -0.33 V: the
junction of the comparator's input pair at 2.28 V, whose drain node rises
0.30 V above the supply as the latch regenerates. The boosters' 1.8 V PMOS
see up to 2.18 V from gate to body. signal_forward_bias_v reads 0.043 V at
tt and 0.052 V at ff_hot there.

7. Notes
========

The runner and the sign-off command take the MIM capacitance of the corner's
capacitor set, 26.6 fF a unit at tt, 31.3 fF at ss_cold and 22.5 fF at ff_hot
(cu_ff of the injection bench). A larger boost capacitor raises the level, so
the levels at ss_cold above include the high MIM corner and those at ff_hot
the low one.

The wake inrush peaks at 78 mA for about 1 ns at ff_hot. A slower header
buffer lowers it, at the cost of booster cold-start margin.
