================================================
Top plate that lost its twin node above mid-rail
================================================

The column bench counted X's unit step at S = 0 and Y's at full scale 4.7 %
apart at tt and 4 to 5.7 % apart at the other corners (schematic).

Cause: the bench ``plate`` on the cell of that time showed the top plate
falling from 32.75 fF near 0 V to 30.3 fF at vdd at tt, a spread of 7.7 %
(7.3 % at ss_cold, 8.2 % at ff_hot). Most of it was one step of about 1.5 fF.
The mid node of a weight-0 cell and the twin node of a weight-1 cell joined
the plate through a 1.8 V NMOS with its gate at vdd, which let go of its
node above about 1 V at tt and right at vref at ss_cold and fs. The rest was
the junctions of three 5 V drains of 0.3 um2 each.

Fix: each of those nodes joins the plate through a low-Vt NMOS and a
regular PMOS in parallel, and the diffusions on the plate are drawn shared
in pairs at the device generator's dimensions. The spread became 0.5 to
1.2 % over the five corners, and the step difference 0.4 % or less
(``plate`` and ``column``, schematic).

A first try with a low-Vt PMOS left no dead band, but with its gate at vdd
it leaked 40 nA from a weight-1 plate at 15/16 vdd at ff_hot (an operating
point of the device alone), which would drain X by over a unit step during
the SAR. The regular PMOS leaks 0.27 nA there. With a regular NMOS beside
it, the pair left a dead band at vref at ss_cold, where the plate read
0.8 fF low on a 200 ns ramp.
