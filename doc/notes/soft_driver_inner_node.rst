==========================================
Soft driver's inner nodes beyond the rails
==========================================

The peak bench at tt, where the supply is 1.8 V, put 2.01 V across the upper
NMOS of the bypass NAND in the 1- and 2-unit soft drivers (schematic). Its
inner node fell to -0.18 V about 1 ns after raise fell. With the native
sink moved above its switch, the delay node rose to 2.04 V at tt as raise
rose (a one-line bench outside the project benches).

Cause: once raise falls the NAND's upper NMOS is off and the inner node
floats, and the recharge of the delay node then drops the lower NMOS's gate,
which pulls the floating node down through its overlap and channel charge.
With the two NMOS the other way round, the rising bypass gate pushed the
delayed input 0.2 V above vdd instead, and 0.32 V at ss_cold. The native
above its switch sat nearly off with its source at 1.6 V between raises, and
the channel that formed when the switch closed drew its charge partly from
the delay node.

Fix: a minimum NMOS whose gate is the pull-up's gate, which rises as raise
falls, holds the NAND's inner node at vss, and the delay node recharges
through a minimum PMOS, after that keeper is on. The switch sits above the
native again and is 1 um wide, so its own channel charge moves the delay
node less. No inner node then passes a rail by more than 0.09 V at tt,
ff_hot or ss_cold (same one-line bench).
