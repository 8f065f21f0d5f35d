============================
Column lines coupling into Y
============================

The column bench on the extracted array at tt read a gain error of -5.45 %
and an offset of +1.26 LSB, against -0.45 % and +0.17 LSB on the schematic
(``benches/column.sp`` with the extracted array in place of the schematic,
a scratch run). The mac bench at tt read codes 1 to 2 LSB high below mid
scale (worst 2 LSB).

Cause: each Y stub ran 0.9 um from the next column's line and coupled about
6 fF to it. The column lines move with the signal in cycle 4, while Y floats
from its reset in cycle 0 to the regroup in cycle 5, so Y took a
signal-dependent charge that X did not.

Fix: a vss shield runs 0.4 um outside X and outside Y in every column, with
vref between them, and a dummy shield stands in the ring beside col0. The
same bench then read -2.61 % and +0.72 LSB. The column lines carry 51.8 fF
to 53.4 fF of wiring where the schematic estimated 10 fF, and the column
balance was set with the estimate, so the remaining gain and offset are left
to the balance and gain work of the column.
