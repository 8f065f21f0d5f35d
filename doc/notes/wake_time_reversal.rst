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
