===============================
Energy of the first driver set
===============================

The first whole-column run at tt drew 68 pJ for one full-scale frame, against
a limit of 25 pJ per result averaged over the vectors. Measured by supply
domain (a copy of the column with a 0 V source on each domain): row DACs
21.6 pJ, the 17 phase-driver buffers 21.6 pJ, the six large boosters
19.3 pJ, the eight bottom-plate boosters 3.4 pJ, comparator 0.8 pJ.

Causes: every booster held a boost capacitor 39 times its load, whose
bottom-plate parasitic, wide precharge PMOS and boot-supplied level shifter
cost as much as the line itself (4.6 pJ a firing on 150 fF, where an ideal
doubler costs 1.85 pJ); each phase driver was sized for a 100 fF line
whatever it drove; and each bottom-plate line had its own booster.

Fix: the booster was rebuilt with 18 devices and gives half the line's charge
back to its capacitor on the fall (2.6 pJ a firing on 150 fF); the
bottom-plate pull-ups are native NMOS gated by the raise line itself, so
those eight boosters are gone; the phase drivers run at drive 0.25 on light
loads. The seed-7 vectors then averaged 24.2 pJ per result at tt, and
24.5 pJ after the reference row line was added (``mac`` bench). The margin
is small; the row DACs' share follows the vectors.
