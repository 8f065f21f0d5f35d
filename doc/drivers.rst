===============================================================
Drivers: booster, bottom-plate driver, phase driver, power gate
===============================================================

1. Design
=========

Every driver of the column runs from the gated rail vdd_drv, which the
``power_gate`` header connects to vdd while the column is awake. A
``phase_driver`` passes one sequencer phase onto vdd_drv through an AND whose
NAND stage is on vdd, so the phase is held low while isolation is asserted.
Each boosted gate line has its own ``booster``, which lifts a line of 5 V cell
switches from 0 V to about 1.9 vdd with charge from vdd_drv alone. A
``bp_driver`` raises one SAR group's bottom-plate line from vss to vref
through a 5 V NMOS whose gate is driven by a booster.

All figures below are schematic, from ngspice with the kit models, and name
the bench and corner that made them. The benches are run with
``python3 -m mactools.ngrun benches/NAME.sp --corner CORNER``.

2. Booster
==========

2.1 Operation
-------------

A boost capacitor of ``units`` MIM squares (cap_mim_m3_1, 10 um by 10 um,
206 fF each) has its top plate, boot, precharged to vdd_drv while in is low.
When in rises, the output PMOS joins boot to g and the pull-down releases g.
Once the precharge PMOS is off, the kick driver lifts the bottom plate from
vss to vdd_drv, and boot and g settle at about 1.9 vdd. The
level is fixed by the ratio of the boost capacitor to the line and its
parasitics. It cannot exceed 2 vdd.

The output PMOS and the pull-down are driven from a level shifter supplied by
boot, so the pull-down gate sits at the boosted level during the fall and the
fall time changes by less than 0.15 ns over the corners. When in falls, g is
discharged first. The kick falls only when g is below about 0.5 V, and the
precharge PMOS turns on only after the kick has fallen, so no boost charge is
returned to vdd_drv.

The precharge PMOS has its gate at 0 V while idle and its well switched
between vdd_drv and boot. A 5 V NMOS connected as a diode takes boot to
vdd_drv minus a threshold during a wake. From 0 V on every node and a 1 ns
vdd_drv ramp, a firing 20 ns later is within 0.05 % of the steady level
(first_level_v below). Every device that touches boot, g or a node that follows them is a
5 V device. The 1.8 V logic sees at most vdd plus 0.12 V, during edges only
(booster bench, ff_hot).

2.2 Ports
---------

The ports are listed below in subcircuit order.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Port
     - Function
   * - in
     - firing input, vdd_drv level, from a phase driver
   * - g
     - boosted gate line
   * - vdd_drv
     - gated supply, the only source of boost charge
   * - vss
     - ground
   * - units
     - parameter, number of boost capacitor squares (default 28)

2.3 Size for each load
----------------------

The parameter ``units`` scales the boost capacitor, the kick driver, the
output devices and the precharge devices. The values below hold the level at
1.91 vdd at ss_cold for each load.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 18

   * - Lines
     - Load
     - units
     - Boost capacitor
   * - g_row, g_col, g_grp
     - 150 fF
     - 28
     - 5.8 pF
   * - g_short, g_mul
     - 120 fF
     - 23
     - 4.7 pF
   * - g_rst
     - 30 fF
     - 8
     - 1.6 pF
   * - raise (one bottom-plate pull-up)
     - 20 fF
     - 6
     - 1.2 pF

2.4 Figures
-----------

The figures of the 150 fF booster are listed below. The level and the first
level are read 8 ns after the input edge, the first one 20 ns after vdd_drv
starts from 0 V. Edges are 10 % to 90 % of the level. The droop is taken over
60 ns, and the energy is the charge from vdd_drv over one 160 ns frame times
vdd.

.. list-table::
   :header-rows: 1
   :widths: 26 16 16 16 26

   * - Figure (schematic)
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - level_v
     - 3.427 V
     - 3.095 V
     - 3.758 V
     - booster.sp
   * - level over vdd
     - 1.904
     - 1.910
     - 1.898
     - booster.sp
   * - first_level_v
     - 3.427 V
     - 3.094 V
     - 3.758 V
     - booster.sp
   * - rise_ns
     - 0.64
     - 0.70
     - 0.61
     - booster.sp
   * - fall_ns
     - 1.07
     - 1.07
     - 1.08
     - booster.sp
   * - droop_mv
     - 0.00
     - 0.00
     - 0.01
     - booster.sp
   * - energy_pj
     - 4.60
     - 3.55
     - 6.27
     - booster.sp

The other loads are listed below from the same bench.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Figure (schematic)
     - tt
     - ss_cold
     - ff_hot
   * - level_120_v
     - 3.427 V
     - 3.095 V
     - 3.758 V
   * - fall_120_ns
     - 1.04
     - 1.04
     - 1.04
   * - energy_120_pj
     - 3.81
     - 2.95
     - 5.21
   * - level_30_v
     - 3.428 V
     - 3.095 V
     - 3.760 V
   * - fall_30_ns
     - 0.95
     - 0.99
     - 0.91
   * - energy_30_pj
     - 1.46
     - 1.13
     - 2.05
   * - level_20_v
     - 3.434 V
     - 3.100 V
     - 3.767 V
   * - fall_20_ns
     - 0.74
     - 0.74
     - 0.73
   * - energy_20_pj
     - 1.14
     - 0.88
     - 1.61

The resistance of one cell switch (nfet_g5v0d10v5, 0.6 um by 0.5 um) on a
150 fF line held by the booster is listed below. The largest value is taken
over passed levels from 0 to 15/16 vdd.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Figure (schematic)
     - ss_cold
     - sf
     - fs
     - Bench
   * - ron_max_kohm
     - 14.2
     - 8.1
     - 17.0
     - switch_ron.sp
   * - ron_vdd_kohm
     - 22.1
     - 10.0
     - 32.5
     - switch_ron.sp

2.5 Energy
----------

Each firing draws about twice the line charge at the boosted level, the
charge of the kick bottom plate, and the charge that the precharge PMOS gate
and the level shifter take from boot. One conversion fires g_row, g_col,
g_grp, g_short, g_mul, g_rst and four raise lines, about 27 pJ at tt with the
figures above. This is more than the column's energy limit of 25 pJ before
the row drivers are counted.

3. Bottom-plate driver
======================

The pull-up is a 5 V NMOS, 4 um by 0.5 um, from vref to bp with its gate on a
booster output (units=6). The pull-down is a 1.8 V NMOS, which only ever sees
vref. Its gate is a NOR of raise and g_up, so the pull-down stays off until
g_up has fallen below about 0.6 V and vref is never shorted to vss through
both devices.

The ports are listed below in subcircuit order.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Port
     - Function
   * - raise
     - vdd_drv level, also the input of the booster beside the driver
   * - g_up
     - boosted gate of the pull-up, from that booster
   * - bp
     - bottom-plate line of one group
   * - vref
     - reference level
   * - vdd_drv, vss
     - gated supply and ground

The settling time is measured on 8 units (26.6 fF each plus 15 %), with vref
behind 100 ohm and 2 pF, from raise at half swing to bp within 0.5 mV of the
nominal vref. It must be below 4 ns at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Figure (schematic)
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - bp_settle_ns
     - 2.57
     - 2.73
     - 2.51
     - booster.sp

4. Phase driver
===============

A NAND on vdd takes in and iso_b, and an inverter on vdd_drv drives out. The
NAND output never falls below vdd_drv, so with vdd_drv down and either input
high the buffer draws no current. The parameter ``drive`` scales the output
inverter (12 um PMOS and 6 um NMOS at drive=1). A booster input needs
drive=0.25.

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

The delay below runs from the input source at half swing, 100 ps edges behind
2 kohm, to 90 % (rising) or 10 % (falling) of a 100 fF line at drive=1.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Figure (schematic)
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - phase_rise_ps
     - 199
     - 271
     - 168
     - booster.sp
   * - phase_fall_ps
     - 193
     - 251
     - 168
     - booster.sp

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
10 % to 90 % of vdd_drv.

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

6. Notes
========

The runner takes cap_mim_m3_1 at its nominal value at every corner, because
the rescap files it includes hold resistor parameters only. With the boost
capacitor scaled to the kit's high and low MIM values, the level of the
150 fF booster moves by +0.5 % at ss_cold and by -0.7 % at ff_hot (schematic,
the booster.sp circuit with one booster), so the limits of section 2 still
hold.

The wake inrush peaks at 78 mA for about 1 ns at ff_hot. A slower header
buffer lowers it, at the cost of booster cold-start margin.
