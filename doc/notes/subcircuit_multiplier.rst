=======================================
Multiplier on a subcircuit call ignored
=======================================

A balance built as one subcircuit of the cell's top-plate devices, called
with m=4, loaded its line with 2.35 times one copy instead of 4.

Cause: in ngspice 45 with this kit, m on the call of a user subcircuit is
not passed to the kit's nfet_01v8 and nfet_01v8_lvt devices inside it (it
was for nfet_g5v0d10v5 and plain capacitors). An operating-point probe with
one device of each kind inside a subcircuit called with m=4 read the same
current as with m=1. m on the device line itself works, also inside a
subcircuit and as a parameter.

Fix: the column-line balance carries m on each device line
(``mactools/array_netlist.py``).
