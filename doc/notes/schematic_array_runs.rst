==============================================
Column runs on the schematic array after layout
==============================================

The 16 vectors of tests/cases/code_sweep.txt, whose sums lie midway between
thresholds, read one code high from S = 192 to S = 1216 and one code low
from S = 3008 to S = 3525 at ss_cold (``make mac
VEC=tests/cases/code_sweep.txt CORNER=ss_cold`` as it then was, schematic
array, 29 balance copies). A code off by one at a midpoint means more than
0.5 LSB of analog error, where the extracted column reads 0.38 LSB at
ss_cold.

Cause: ``make mac`` still simulated the schematic array. Its cells carry no
wiring, while the count of balance copies on each column line is set on the
extracted array, whose top plates carry 4.35 fF of wiring each. On the
schematic the balance over-corrects, and the share bench, built from the
same schematic cells, read a column-line gain error of -9.4 % at tt.

Fix: ``make mac``, ``make energy`` and ``make wake`` simulate the extracted
array, as the sign-off run does; the Makefile draws and extracts it first
when it is missing or older than the layout script or the array netlist.
The share bench gives its schematic cells the drawn wiring.
