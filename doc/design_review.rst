==============================
Design review of the MAC column
==============================

1. Scope
========

The plan of the column was reviewed before design from the specification and
the plan alone. A second review of the plan added cases C1 to C3. Each
finding is kept below with its failing case, its severity, the fix taken and
the test or run that covers it. Results quoted here name the run that made
them; all are from schematic simulation unless marked otherwise.

2. Findings
===========

The table lists every finding and where it is covered.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Phase pulses of 5 ns cannot hold a switch that spans phases: the row
       switch opened at the end of the DAC phase and the regroup switches
       before the first comparison.
     - critical
     - The sequencer holds the row switches from cycle 1 to the falling edge
       of cycle 2 and the regroup switches from cycle 5 to cycle 10
       (section 3 of the column datasheet).
     - bench ``hold`` (all X = 8, W = 15 and all X = 13, W = 12) at tt, a
       row of the sign-off configuration
   * - R2
     - Transmission gates are off around vref at ss, sf and fs, 1.62 V,
       -40 C.
     - critical
     - Mid-rail switches are 5 V NMOS whose gates swing to a fixed boosted
       level of about 1.85 vdd (C1, C2).
     - bench ``switch_ron`` at ss_cold, sf and fs: 15.5, 8.5 and 18.5 kohm
       from 0 to 15/16 vdd against 20 kohm (doc/drivers.rst)
   * - R3
     - Transmission-gate injection depends on the level.
     - critical
     - One NMOS type for every mid-rail switch, row switches open into the
       large row side, the discharge switch injects what the row switch
       leaves on a cell, and the reference column repeats every opening.
     - bench ``injection``; injection over corners comes with the corners
       work
   * - R4
     - A header sized only for wake lets the gated rail collapse during the
       DAC phase.
     - critical
     - Header of at most 90 ohm at ss_cold with decoupling.
     - bench ``power_gate``: 8.3 ohm at ss_cold. A copy of the ``column``
       bench (zero vector, then full scale) with two measures added read
       vdd_drv 0.5 mV (tt) and 1.7 mV (ss_cold) below vdd at the end of the
       DAC phase, and a 63 mV and 49 mV dip during it. That copy is not
       committed; the row comes with the corners work and stands in
       signoff/pending
   * - R5
     - The cell's top-plate parasitic raises the gain and the column line
       lowers it.
     - major
     - Column lines carry a junction balance load reset to vref.
     - bench ``column`` at tt: gain error -0.45 % with 112 um of balance
       junction a column line
   * - R6
     - The row line loads group 4 alone.
     - major
     - Every row-DAC group and the grounded unit carry load in proportion to
       their size.
     - bench ``row_step`` at tt: largest step error 0.07 of a row step;
       the all-fours case in tests/cases
   * - R7
     - Clamps on driver outputs back-power the gated rail.
     - major
     - Isolation at the drivers' inputs on the always-on supply; en is acted
       on only at a frame boundary.
     - benches ``standby`` (ff_hot) and ``wake`` (tt) with en falling in
       cycle 7: vdd_drv 0.8 mV and 0.08 mV in sleep
   * - R8
     - CI run time over 30 minutes.
     - major
     - Sleep simulated at a 2 ns maximum step; faults aimed at short benches.
     - CPU time of each bench and CI wall time in the README; the wake
       deck's clock became a digital source after an analog one cost 27
       minutes at tt
   * - R9
     - The LSB at the comparator is about 48 mV, not 60 mV.
     - minor
     - The model will use the extracted Cu vref / C_X.
     - comes with the model, which stands in signoff/pending
   * - C1
     - A booster referenced to a floating node takes its charge from that
       node, about 4 % gain error.
     - major
     - Boost charge comes from the gated rail alone: each gate line has a
       capacitive doubler to about 1.9 vdd and 5 V NMOS switches.
     - bench ``booster`` (level 1.895 to 1.900 vdd at every corner) and
       bench ``column``
   * - C2
     - A gate at node plus vdd puts up to 2 vdd across 1.8 V oxide.
     - major
     - Every device touching a boosted node is a 5 V device.
     - the peak-voltage bench is not built yet and stands in
       signoff/pending
   * - C3
     - Holding Y at vref until its group switches close erases the injection
       that should cancel X's.
     - major
     - Y's vref switch opens in cycle 0 together with X's; the reference
       cells join a floating Y in cycle 5.
     - bench ``mac`` at tt; the reference cells also open their row switches
       into a floating line of a signal row's impedance

3. Cases found during design
============================

Design runs found the cases below, each with a short note in doc/notes.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Case
     - Fix
     - Note
   * - The grounded unit's reset line was named gnd, which ngspice takes as
       ground.
     - Renamed clear.
     - ground_name.rst
   * - Rejected time steps replay clock edges into the co-simulated logic.
     - Digital clock source, and a 1 ns level filter in the bench wrapper.
     - cosim_clock.rst
   * - A weight-0 cell carried more top-plate capacitance than a weight-1
       cell.
     - Weight-1 twin of the discharge device; reference bits held at 1.
     - weight_capacitance.rst
   * - XSPICE devices lower trtol to 1 and double the run time.
     - ``set xtrtol=7``.
     - trtol.rst
   * - The first boosters and phase drivers drew 44 pJ a frame.
     - Leaner boosters returning charge, native bottom-plate pull-ups,
       phase drivers sized to their loads.
     - energy.rst
