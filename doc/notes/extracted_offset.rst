=======================================
Offset of the column on the drawn array
=======================================

The column bench on the extracted array read an offset of -0.43 LSB at tt,
-0.51 LSB at ss_cold and -0.48 LSB at ff_hot against 0.1 LSB (``signoff sim
signoff/mac_column.toml column --samples 0``, 35 balance copies), where the
schematic read +0.18 LSB at tt. Once the weight writes had moved out of the
comparisons, the same bench read -0.31 LSB at tt and -0.40 LSB at ss_cold,
and the sign-off run read a code error of 3 LSB at fs on the mac bench.

Cause: the column line of each bit column ran on the metal2 track next to
the bl track of the column to its right, 0.36 um apart over the whole
array, so col0, col1 and the reference column's line each carried 14.5 fF
to a bit line (col2 and col3 had vss and vdd neighbours). The bit lines
follow the written data while ``we`` is high and return to vdd when the
write window closes in cycle 2, after the column-line reset has released
them in cycle 1. The step of the bl that was low at the release lands on a
floating column line as 26 fC. It depends on the bits of the row being
written at the release, so it read as offset in one frame and as gain in
another. Moving those couplings to vss in a copy of the extracted netlist
left +0.07 LSB of offset.

Fix: the column line now runs on a track of its own two slots from the
neighbour's bl, with the cell's vss or rref track between them, and jogs to
its reset above the array. In the reference column rref, which floats with
the reference cells from the end of the row drive to the row switches'
opening, then lay 0.72 um from the neighbour's bl with 8.9 fF to it, so it
moved to the far side of the column line, where it carries no bit-line
coupling. The extracted coupling of each column line to a bit line fell
from 14.5 fF to 0.2 fF, and the column bench on the
extracted array read an offset of -0.09 LSB at tt, -0.18 LSB at ss_cold and
-0.13 LSB at fs with the same 35 copies. The balance count was then set
again (note "Column-line balance set on schematics").

The cell's top-plate riser still lies 0.35 um from the neighbour's bl and
carries 0.63 fF to it. While the rows share, from the end of the row drive
in cycle 0 to the row switches' opening in cycle 2, the data of the row
then being written can move a row by up to about 7 mV. By estimate (all
rows moved, every weight 15) that is at most 0.1 LSB at the output; it was
not simulated apart.
