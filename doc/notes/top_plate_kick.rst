=========================================
Top plate kicked above vdd by a SAR raise
=========================================

In the peak bench at ff_hot the top plate of the 1-unit cell on X (r7 c0)
reached 2.46 V, 0.48 V above vdd, for about a nanosecond after the last SAR
step raised its bottom plate, and the 2-unit reference cells on Y reached
2.35 V. At ss_cold the same plate stood 0.36 V above vdd (peak bench,
schematic, on the integrated design before the fix). The p+ drains of XMdisp
and XMtwinp sit on that plate in an n-well at vdd, so the junctions were
forward biased, and the 1.8 V devices on the plate saw up to 2.46 V.

Cause: the bottom-plate line rose from vss to vref in about 0.2 ns, while a
cell's top plate shares its charge with X only through its regroup switch,
with a time constant of 0.3 ns at ff_hot and about 0.7 ns at ss_cold, where
the switch is nearly off with its source close to vdd. A late SAR step raises
a small group while its side is near full scale, so the plate jumped by about
two thirds of vref before it settled.

Fix: the 1-, 2- and 4-unit groups get a soft driver (bp_driver_soft), which
raises the line through a poly resistor and closes a bypass to vref 0.9 to
1.4 ns later (tt). The 8-unit groups keep the fast driver, because the first
SAR step raises the lower side, which is never above vref then. The largest
forward bias of a junction on a top plate, X or Y is now 0.042 V at ff_hot,
0.077 V at ss_cold and 0.083 V at fs, the worst corner (peak bench,
schematic), and the row signal_junction_bias holds it to 0.1 V at every
corner.
