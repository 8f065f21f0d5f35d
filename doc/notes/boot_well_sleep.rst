==================================
Booster wells that sagged in sleep
==================================

The first separate well for the boot PMOS was held at vdd by a PMOS gated by
lock and joined to boot by a PMOS gated by idle, with the idle NOR and the
kick-enable NAND still on vdd_drv. Through 10 us of sleep at ff_hot the well
fell to 1.40 V, so the p+ source of the vdd device was forward biased by
0.62 V (an early version of the boot well bench, schematic).

Cause: as vdd_drv collapses, idle falls with it. The output PMOS and the lock
driver then join g and lock to boot, which the precharge device has left
charged near 1.4 V, and the high lock turns the vdd device off. The joining
device, gated by idle, is on as well and lets the well follow boot down.

Fix: the idle NOR and the kick-enable NAND run from vdd, so in sleep idle is
high, lock is held at 0 and the vdd device keeps the well at vdd. The well
joins boot only while the booster fires. The boot well bench now reads a
largest forward bias of 0.28 V at ff_hot. A side effect is that g stays low in sleep
instead of floating up to boot.
