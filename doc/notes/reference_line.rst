=============================================
Reference row line left low by its own switch
=============================================

The column bench put the reference row line rref 20 mV below vref at tt,
13 mV at ss_cold and 28 mV at ff_hot when drv fell at the end of cycle 1
(schematic, full-scale frame).

Cause: XMrref, the native that charges rref from vref, had no counterpart on
a signal row. Its overlap and channel charge stayed on rref and on the 16
reference cells behind their row switches, so Y sat low by about 0.4 LSB.

Fix: a native of half its width, with source and drain on rref, is gated by
the complement of drv from a small inverter. It turns on after XMrref is off
and takes back the charge that XMrref leaves on its rref side. rref then
sits 0.3 mV (tt), 0.5 mV (ss_cold) and 0.3 mV (ff_hot) from vref when the
reference cells' row switches open (``column``, schematic).

In the first frame after start-up, rref starts near 0.2 V and is still
2.1 mV low at ss_cold when the row switches open; every later frame settles.
