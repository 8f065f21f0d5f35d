============================================
PMOS bottom-plate pull-up too weak at 1.62 V
============================================

The first PMOS pull-up from vref was a pfet_01v8 at L = 0.15 um. At ss_cold,
sf and fs it did not bring the 8-unit line within 0.5 mV of vref in 8 ns,
even at W = 48 um, while tt needed 2.65 ns at that width (a bench of the
driver with its phase driver and 8 units, schematic).

Cause: at -40 C the device's threshold is close to its 0.81 V of gate drive,
and a PMOS from vref has no more drive than vref itself.

Fix: pfet_01v8_lvt at its minimum length of 0.35 um, 56 um wide for 8 units
and 7 um a unit for the smaller groups. It settles in 2.54 ns at sf and
2.38 ns at ss_cold (booster bench). With its inverter it draws 0.33 pJ a
raise and drop from vdd_drv at tt, against 0.06 pJ for the native device it
replaced (the same one-driver bench).
