======================================================
Wake deck voided by a time reversal in the logic shim
======================================================

With the first PMOS bottom-plate driver, whose gate inverter ran from
vdd_drv, the wake deck at ff_hot logged "Error: time reversal
(1.056e-05->1.055944048e-05) in Icarus Shim VPI!" and the sign-off command
voided the run, although its codes were right (wake bench, ff_hot, schematic).
The commit before the driver changes ran clean on the same deck.

Cause: ngspice rejected a step that ended on the clock edge at 10.56 us, after
the co-simulated sequencer had already been advanced to it. The header had
closed 10 ns earlier. With its gate inverter on vdd_drv the pull-up was on in
sleep, so every bottom-plate line sat at vref and fell to vss during the wake
ramp while the pull-down turned on. This is the likeliest source of the
activity that cut the step, but it is not proven: any change to the circuit
moves the step sequence.

Fix: the pull-up's gate inverter runs from vdd, which takes the place of the
unused g_up port. The pull-up stays off in sleep and through the wake, the
lines stay at vss, and vref sees nothing at wake. The wake deck then ran clean
at ff_hot.

Second occurrence
-----------------

The mul line's phase driver with its wider pull-up (note "Mul line driven as
if it were lighter") brought the same error back at ff_hot, at the same
clock edge (1.056e-05 -> 1.05595808e-05), in the CI run of the commit that
made the sign-off simulate the merged array netlist. The run's own figures
were right (wake_error_lsb 0). Copies of the wake deck at ff_hot (ngrun,
extracted array) showed which change moved the steps: Magic's netlist
unmerged and the earlier row DAC both still failed, and the earlier mul
driver (drive=0.5) alone ran clean.

Fix: rather than take back a driver that a row needs, the wake deck carries a
step guide, a source on a node of its own with a corner every 0.2 ns from
540.05 ns to 575.05 ns after sleep_time, which keeps ngspice's steps small
across the first clock edges after the header closes; it touches no node of
the column. With it the deck ran clean at every corner and read 0 LSB
(ngrun, extracted array, merged). A first guide with its corners on whole
tenths of a nanosecond, some of them on clock and stimulus edges, stopped at
ss_cold with "timestep too small" at 10.551 us. The earlier mul driver
without a guide also ran clean at every corner, but would have left the mul
residue at ss, 1.62 V, 85 C at 0.255 mV. Like the first fix, this one depends on the step sequence, which any
change to the circuit moves; a logic shim that tolerated a rejected step
would not.
