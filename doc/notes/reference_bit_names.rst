===========================================================
Memory bench on the extracted array: unnamed reference bits
===========================================================

The memory bench stopped at tt on the first extracted array with ngspice's
".ic syntax error" on its line of initial conditions for the reference
cells' q and qb (``signoff sim signoff/mac_array.toml memory --corner tt``).

Cause: the reference cells of one SAR group have the same connections, so
LVS matches them in any order and the extracted netlist keeps positional
names for their inner nodes. Only the cells of group 0 and the spare row,
which are unique, kept xr7ref_q and xr8ref_q.

Fix: the script labels every reference cell's q and qb in the top cell with
the extracted form of the schematic's name (xr0ref_q, xr0ref_qb and so on).
The same run then gave bit_errors = 0 at tt.
