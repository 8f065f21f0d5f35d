========================================
Unequal X and Y in the first drawn array
========================================

The first array that passed LVS carried 174 fF of wiring on X and 157 fF on
Y, 11 % apart (``signoff extract``, read by ``mactools.extracted``), against
the 1 % that the SAR's equal unit steps need.

Cause: in every column the X track ran 0.3 um from the vias that take the
cell's top plate down, which Y did not have beside it. Once the vias moved,
0.9 % remained, because each Y stub had the next column's line beside it and
the last one had nothing, while col0 had a gate strap in the place of a Y
stub.

Fix: X and Y have a stub in all five columns and trunks that are mirror
images about the array centre; the top-plate riser moved 1.6 um away from X;
the trunks reach past col0. X and Y then carried 156.1 fF and 155.9 fF,
0.14 % apart, same run. Once vss shields stood beside X and Y (see the note
on column lines coupling into Y), X ran 2.0 % above Y, because the end of
each cell's top bus lies under X alone. Y's stubs and shields now run on
4.6 um below the array, which gives 177.6 fF on X and 177.4 fF on Y, 0.15 %
apart, same run.
