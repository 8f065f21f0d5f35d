==============================
Design review of the MAC column
==============================

1. Scope
========

The plan of the column was reviewed before design from the specification and
the plan alone. A second review of the plan added cases C1 to C3, a review
of the column as built added A1 to A8, and a review of the phase timing
that moved the row drive into cycle 0 added T1 to T3. Each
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
     - row ``injection_mismatch`` (bench ``injection``) at all five
       corners: 0.044 to 0.092 LSB against 0.1 LSB, schematic cells
   * - R4
     - A header sized only for wake lets the gated rail collapse during the
       DAC phase.
     - critical
     - Header of at most 90 ohm at ss_cold with decoupling.
     - row ``header_resistance`` (bench ``power_gate``) at ss_cold, and
       row ``gated_rail_droop`` (bench ``column``, zero vector then full
       scale, vdd less vdd_drv as the row drivers stop) at all five corners.
       With the array drawn, a 600 um header left 3.38 mV at ss_cold against
       3 mV; the header is now 800 um and the rail 1.98 mV below vdd there
       (``column``, ss_cold, extracted array)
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
     - row ``peak_overstress`` (bench ``peak``, ``mactools.peak``) at
       ff_hot against the ratings of the SkyWater SKY130 PDK documentation,
       Device Details. It stays unmet in signoff/pending: the kit rates its
       1.8 V devices to 1.95 V, below the specification's 1.98 V supply, so
       devices on vdd are over it whatever the design
   * - C3
     - Holding Y at vref until its group switches close erases the injection
       that should cancel X's.
     - major
     - Y's vref switch opens in cycle 0 together with X's; the reference
       cells join a floating Y in cycle 5.
     - bench ``mac`` at tt; the reference cells also open their row switches
       into a floating line of a signal row's impedance
   * - A1
     - The SAR's unit step was counted smaller on X's range (0.23 to 0.81 V)
       than on Y's (0.84 to 1.45 V), 4.7 % apart at tt and 5.4 % at ss_cold,
       because the junctions on the top plates, X and Y shrink with reverse
       bias.
     - critical
     - Flat top plate: the nodes that join it are held by low-Vt NMOS and
       PMOS pairs, diffusions on the plate shared; Y carries X's switch and
       wire load; Y is drawn as the mirror of X and the reference cells sit
       in the common-centroid block.
     - row ``step_difference`` (bench ``column``) at all five corners within
       0.6 %; extracted C_X and C_Y 0.03 % apart (``mactools.extracted``)
   * - A2
     - Column gain over the corners ran from -3.15 % (ss_cold) to +1.56 %
       (ff_hot) and the offset from -0.20 to +0.45 LSB.
     - critical
     - Each column line carries copies of a weight-1 top plate without its
       unit, the same devices in their frame states, so the line's load is
       a ratio of like elements; the count is set on the extracted array.
     - rows ``column_gain`` and ``column_offset`` at all five corners; both
       stay in signoff/pending with their best figures (doc/column.rst,
       section 6)
   * - A3
     - The reference row line's switch XMrref has no counterpart on a signal
       row and leaves Y 6.5 to 20 mV low when drv falls.
     - major
     - A native of half its width on rref, gated by the complement of drv,
       takes the charge back.
     - row ``column_offset``; note "Reference row line left low by its own
       switch"
   * - A4
     - The energy with drawn gate lines reaches 25.1 to 27.2 pJ against
       25 pJ; 17 pJ is spent at zero input.
     - critical
     - g_mul is driven from a phase driver, not boosted; gate-line and X, Y
       wiring is taken from the drawn array; energy by domain in the column
       datasheet, section 7.
     - row ``energy`` on the extracted array; unmet (28.00 pJ at tt) and in
       signoff/pending
   * - A5
     - On wake at ss_cold the boot node falls 1.12 V below vdd_drv and
       forward-biases the booster's p+ junction in its n-well.
     - major
     - The booster wells are held at vdd and join boot only while the
       booster fires.
     - row ``boot_well_forward_bias`` at all five corners: 0.149 to 0.276 V
       against 0.3 V, schematic
   * - A6
     - Native bottom-plate pull-ups leak 1.4 uA each from vref at ff_hot.
     - major
     - PMOS pull-ups, off with their gate at vdd; soft drivers for the 1-,
       2- and 4-unit groups.
     - row ``vref_idle_current`` at ff_hot, against 0.2 uA
   * - A7
     - Extracted corners beside the schematic ones would add at least
       62 CPU-minutes.
     - major
     - The extracted array replaces the schematic in the column's sign-off
       configuration through its layout key; ``make signoff`` prints the
       run's wall time and CPU minutes.
     - the CI log; README, run time
   * - A8
     - The code error accepted both neighbours at a tie, so a tie could
       read 2 LSB away and count as 1.
     - major
     - ``mactools.metrics`` takes the distance from D = floor(S / 128) + 1
       and nothing else.
     - tests/test_metrics.py (a tie read one low is 1 LSB, two low is 2)
   * - T1
     - With the resets in cycle 0, the fall of drv at the end of the row
       drive kicked the floating column lines, X and Y.
     - major
     - The resets act in cycle 1, after the row drive.
     - rows ``column_offset`` and ``code_error``
   * - T2
     - Comments and documents still gave the old phase table after the
       timing change.
     - minor
     - The column netlist's comments and the column datasheet's timing
       table were rewritten; this table's R1 text keeps the plan's wording.
     - reading of spice/mac_column.sp and doc/column.rst, section 4
   * - T3
     - A trapezoidal run with ``xtrtol`` raised lost a comparator decision
       at ss_cold.
     - major
     - Gear integration in every run.
     - note "Comparator decision lost to the step"

A longer row drive, the DRV window opened in cycle 15 of the frame before,
was reviewed as a fix for the column gain at ss_cold and not taken. The
review worked the sequencer, the row DAC and the benches through it with an
Icarus run of the sequencer and copies of the row_step bench (schematic,
not committed), and found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 40

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
   * - D1
     - The window opens only when the current frame is active, so the
       first frame after reset and after every wake gets no row drive, no
       grounded-unit clear and no reference-line charge; after 10 us of
       sleep the wake vector (D = 15) could read at most 9.
     - critical
     - DRV would have to start on the next frame's activity, with the wake
       sequence changed.
   * - D2
     - The 15 ns drive leaves the row levels as they are (under 0.3 mV at
       ss_cold); wider drivers raise the row step by 0.71 to 0.82 % at every
       corner whatever the drive's length, so the ss_cold gain does not come
       from an unsettled drive.
     - major
     - none in the window; the change was dropped
   * - D3
     - The benches take the frame start from the first rise of drv_ph,
       which would move by a cycle and void every mac and hold run.
     - major
     - frame start from another phase, if the window ever moves
   * - D4
     - x is stable from cycle 15, the same edge that would open the drive,
       so it has no set-up margin and each changing group is first driven
       to its old bit (about 2.2 pJ a result at tt).
     - minor
     - x stable from cycle 14, if the window ever moves
   * - D5
     - Before sleep the window would pulse into an inactive frame, blocked
       by isolation.
     - minor
     - removed with D1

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
   * - The column-line balance was set on schematic cells and read +10.2 % of gain on the first extracted array.
     - The count is set on the extracted array (29 copies).
     - balance_count.rst
   * - Booster wells sagged in sleep and forward-biased on wake.
     - The idle NOR and kick-enable NAND run from vdd; the well joins boot only while the booster fires.
     - boot_well_sleep.rst, boot_well_join.rst
   * - The PMOS bottom-plate pull-up was too weak at 1.62 V.
     - pfet_01v8_lvt at 0.35 um, 56 um for 8 units.
     - bp_pullup_drive.rst
   * - A trapezoidal run lost a comparator decision at ss_cold.
     - Gear integration in every run.
     - comparator_timestep.rst
   * - The peak deck simulated twice.
     - ``quit`` after ``write``.
     - control_rerun.rst
   * - The bit lines coupled 14.5 fF into three column lines on the drawn array, -0.43 LSB of offset and 3 LSB of code error at fs.
     - Column lines two slots from the neighbouring bit line.
     - extracted_offset.rst
   * - The first drawn gate lines carried 110 to 118 fF of wiring.
     - Shared gate channels for mirrored rows; lines on metal4.
     - gate_line_load.rst, gate_line_metal4.rst
   * - The first top plate lost its twin node above mid-rail.
     - Low-Vt NMOS and PMOS pairs on the plate.
     - plate_capacitance.rst
   * - The memory bench could not find the reference bits in the extracted netlist.
     - Labels on each reference cell's q and qb.
     - reference_bit_names.rst
   * - The reference row line was left low by its own switch.
     - Half-width native dummy on the complement of drv.
     - reference_line.rst
   * - The row was not settled when the row switches opened, at ss_cold and when slow and hot.
     - Row drive in cycle 0, short from cycle 1.
     - row_settling.rst, row_short_settling.rst
   * - The soft driver's inner nodes passed the rails, and its delay inverter leaked in sleep.
     - Keeper on the NAND's inner node; high-Vt PMOS in the inverter.
     - soft_driver_inner_node.rst, soft_driver_sleep_leak.rst
   * - A multiplier on a subcircuit call was ignored.
     - m on each device line of the balance.
     - subcircuit_multiplier.rst
   * - Offset sigma at the column's highest common mode, 0.785 vdd, read 9.93 mV against 10.
     - Latch NMOS 3 um wide, tail 1 um: 5.29 mV.
     - comparator_common_mode.rst
   * - A SAR raise kicked a top plate above vdd.
     - Soft drivers for the 1-, 2- and 4-unit groups.
     - top_plate_kick.rst
   * - The top-plate landing beside the unit broke the kit's metal3 rule.
     - Landing above the unit on a metal4 strap.
     - top_plate_landing.rst
   * - The wake deck was voided by a time reversal in the logic shim.
     - The pull-up's gate inverter runs from vdd.
     - wake_time_reversal.rst
   * - X and Y were unequal on the first drawn array, and the column lines coupled into Y.
     - Mirrored trunks, stubs in all five columns, vss shields beside X and Y.
     - xy_balance.rst, y_column_coupling.rst
   * - ``make mac`` on the schematic array read codes one off at midpoints at ss_cold, because the balance is set against drawn wiring.
     - Make targets simulate the extracted array.
     - schematic_array_runs.rst
   * - At ss, 1.62 V, 85 C, a crossing outside the locked corners, the mul line rose too slowly on its drawn load to empty a weight-0 plate in its window; the benches still carried the line's wire estimate.
     - Benches carry the drawn line; its phase driver has a pull-up three times wider (up=3) at drive=0.75.
     - mul_line_load.rst
   * - At the same crossing the soft lines settled in 2.83 ns against 2.8.
     - The soft driver's delay capacitor is 10 % narrower.
     - soft_line_slow_hot.rst
   * - At the same crossing the row line's group was still charging when the row drivers let go.
     - The row line's driver is 7/8 of bit 3's width, with a matching PMOS drain dummy on every other group.
     - row_drive_slow_hot.rst
   * - At the same crossing a boosted cell switch read 20.58 kohm at 15/16 vdd against 20.
     - Not mended: boosters of 20 to 22 units and a wider switch were tried on the bench, and the one that meets the row costs energy while the energy row is open. The row stays open.
     - switch_ron_slow_hot.rst
   * - The share bench read the column-line gain 3 to 5 % low, against the whole column, and followed the boosted level of g_grp; the mac bench read its energy 1.3 % low the same way.
     - Charge meters that the simulator integrates, in place of currents integrated in a measure, in both benches; 50 ps steps in the share bench.
     - share_charge_measure.rst
   * - The wake deck at ff_hot was voided again by a time reversal in the logic shim, after the mul line's driver changed.
     - A step guide source in the wake deck, on a node of its own, around the first clock edges after the header closes.
     - wake_time_reversal.rst
