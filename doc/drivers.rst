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
vdd_drv. A ``bp_driver`` raises one SAR group's bottom-plate line from vss to
vref through a PMOS whose n-well sits on vref.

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
every corner (first_level_v above). The whole column's first code after 10 us
of sleep equals its steady code at tt, ff_hot, sf and fs, and is 1 LSB apart
at ss_cold, where the steady frame reads 14 and the first frame after sleep
15 for a vector of S = 1856, half an LSB from both thresholds (wake bench,
schematic).

3. Bottom-plate driver
======================

The pull-up is a PMOS, pfet_01v8_lvt at L = 0.35 um, from vref to bp. Its
n-well sits on vref and its gate is driven low to raise. At rest its gate is
at vdd, vdd/2 above its source, so it draws no current from vref. Its width is
7 um a unit of the group, so every group's line rises at the same rate: 56 um
for 8 units, down to 7 um for 1. A PMOS from vref has no more gate drive than
vref, 0.81 V at the 1.62 V corners, so the low-threshold device is needed
(doc/notes/bp_pullup_drive.rst). The pull-down is a 1.8 V NMOS, 2 um wide,
which only ever sees vref. Two inverters from raise drive the two gates. The
pull-down's inverter trips low, so on a rising raise the pull-down is off
before the pull-up's gate has fallen, and on a falling raise it turns on only
after the pull-up is off.

The pull-up's gate inverter runs from vdd, so the pull-up stays off while
vdd_drv is down. Every line is dropped to vss before the header opens (the
phase drivers' outputs fall with isolation, one cycle ahead), floats there
through sleep and does not move at wake. The pull-down's inverter stays on
vdd_drv. The port list changed for this: vdd takes the place of g_up, which
was unused and tied to raise. With the inverter on vdd_drv the pull-up was on
in sleep and held the lines at vref, and at wake the lines fell back to vss
with both devices conducting for about 1 ns (0.14 mA and 75 fC on vref for an
8-unit driver at ff_hot, a one-driver bench outside the project benches). The
wake deck at ff_hot was voided in that version (doc/notes/wake_time_reversal.rst).

The ports are listed below in subcircuit order.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Port
     - Function
   * - raise
     - vdd_drv level, gates of both inverters, about 8 fF at 8 units
   * - vdd
     - always-on supply of the pull-up's gate inverter
   * - bp
     - bottom-plate line of one group
   * - vref
     - reference level, source and n-well of the pull-up
   * - vdd_drv, vss
     - gated supply of the pull-down's inverter, ground
   * - units
     - parameter, units in the group (default 8)

The settling time is measured on 8 units (their corner capacitance plus
32 fF of wire), with vref behind 100 ohm and 2 pF, from raise at half swing
to bp within 0.5 mV of the nominal vref. bp_energy_pj is the charge of the
phase driver and the driver's own gates over one raise and drop, from vdd and
vdd_drv, times vdd. The vref current is the bank of eight drivers, awake and
idle after one raise, with the column's 1.8 pF on vref (vref_idle.sp).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 10

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
     - Limit
   * - bp_settle_ns (booster.sp)
     - 1.71
     - 2.38
     - 1.61
     - 2.54
     - 1.69
     - 2.8
   * - bp_energy_pj (booster.sp)
     - 0.35
     - 0.25
     - 0.53
     - 0.25
     - 0.28
     -
   * - vref_idle_ua (vref_idle.sp)
     -
     -
     - 0.0004
     -
     -
     - 0.2

A 1-unit group settles in 2.14 ns at sf (a one-driver bench outside the
project benches). In that bench the native pull-up that this driver replaces
leaked 1.4 uA a driver from vref at ff_hot with its gate at 0 V, 11 uA for
eight, and drew 0.06 pJ a raise and drop from vdd_drv at tt, against 0.33 pJ
for the 8-unit PMOS driver. The bank's idle current is 0.4 nA in magnitude and
flows into vref, which the bench's figure counts as load all the same. The
limit of 0.2 uA is the whole column's.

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

The mul line is 64 mul gates (nfet_g5v0d10v5, 0.83 um by 0.5 um) and 75 fF of
wire, 155 fF in all. The wire is 400 um of met2, the length of a line through
64 cells on a drawn pitch of about 10 um, at 0.18 fF/um with neighbours on
both sides. drive=0.5 gives it a fall of about 0.2 ns at every corner, which
the mul device's opening charge is matched to (doc/cell.rst, section 4).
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
     - 0.5
     - 0.58
     - 0.46
     - 0.80
     - 0.47
     - 0.46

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

With the changes of this document the column's standby current is 0.71 uA at
ff_hot and vdd_drv sits at 0.73 mV in sleep (standby bench, schematic).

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
prints, for every MOSFET and MIM capacitor, the largest magnitude of V_GS,
V_GD, V_DS and V_GB and the largest junction reverse bias against the ratings
above. Its log
gives the count and worst margin of each device type and names the devices
with the highest peaks. The results at ff_hot are listed below (schematic).

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 16 44

   * - Type
     - Count
     - Over
     - Worst margin (V)
     - Worst device and quantity
   * - nfet_01v8
     - 1075
     - 985
     - -0.379
     - V_DS of XMdis in cell r7 c0 (2.33 V)
   * - pfet_01v8
     - 540
     - 540
     - -0.300
     - V_GD of the pull-down inverter in the 1-unit X driver (2.25 V)
   * - pfet_01v8_hvt
     - 2
     - 2
     - -0.120
     - V_DS of the power gate's sleep buffer (2.07 V)
   * - pfet_01v8_lvt
     - 8
     - 8
     - -0.084
     - V_GD of the 2-unit X pull-up (2.03 V)
   * - nfet_g5v0d10v5
     - 560
     - 0
     - 1.519
     - junction of XMln in the g_row booster
   * - pfet_g5v0d10v5
     - 30
     - 0
     - 1.524
     - V_GD of XMlp in the g_row booster
   * - nfet_05v0_nvt
     - 11
     - 0
     - 1.519
     - V_GB of XMen_l in the g_row booster
   * - nfet_03v3_nvt
     - 5
     - 0
     - 1.164
     - V_GD of XMks in the g_rst booster
   * - cap_mim_m3_1
     - 279
     - 0
     - 2.979
     - a row-DAC unit

peak.overstress_count is 1535 of 2510 devices and peak.worst_margin_v is
-0.379 V. Every 5 V device, native device and MIM capacitor is within its
range, the boosted lines included. Every device over its range is a 1.8 V
device, and nearly all of them see the supply plus switching overshoot of up
to about 0.1 V. The largest excursion past the supply,
peak.overstress_above_supply_v, is 0.35 V. It is on the top plate of the one
group-1 cell on X (r7 c0), which reaches 2.33 V when the last SAR step raises
its bottom plate with X near full scale: the bottom plate rises faster than
the regroup switch, passing 1.7 V, lets the top plate share with X. XMdis and
the twin device of that cell, 1.8 V devices with their drains on the top
plate, then see 2.33 V. The same top plate reached 2.36 V with the native
pull-up that the bottom-plate driver had before (the same bench on the commit
before these changes). The reference cells r0 and r15 reach 2.23 V the same
way on Y. The raise line of a small group overshoots vdd_drv by up to 0.12 V
as it rises, which puts 2.25 V across the pull-down's inverter of the 1-unit
driver.

The row peak_overstress (count 0 at ff_hot) is not met and stands in
signoff/pending with this reason.

7. Notes
========

The runner and the sign-off command take the MIM capacitance of the corner's
capacitor set, 26.6 fF a unit at tt, 31.3 fF at ss_cold and 22.5 fF at ff_hot
(cu_ff of the injection bench). A larger boost capacitor raises the level, so
the levels at ss_cold above include the high MIM corner and those at ff_hot
the low one.

The wake inrush peaks at 78 mA for about 1 ns at ff_hot. A slower header
buffer lowers it, at the cost of booster cold-start margin.
