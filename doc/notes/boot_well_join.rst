=====================================
When to join the booster well to boot
=====================================

The well must be joined to boot before boot rises and parted from it before
g and lock give their charge back. Three timings were tried on the boot well
bench (schematic, all five corners):

- Joined by kick_b: largest forward bias 0.26 V (ff_hot), but the gate of the
  joining device loads the kick-enable NAND, so the 150 fF line rose 11 %
  slower (booster bench, ff_hot 0.79 ns against 0.71 ns). Widening the NAND
  to win the time back cost 7 to 11 % more energy a firing.
- Joined by a NAND of in and kick that trips low: the join came after boot
  had started to rise, and boot ran 0.40 V over the well at ff_hot.
- Joined by the complement of in (kept): the well also follows the dip of
  boot while g and lock first load it, which puts the vdd and vdd_drv
  junctions 0.20 V forward at ff_hot. A joining device 0.4 um wide and a
  vdd device 0.15 um wide for each unit hold the worst junction to 0.28 V
  (ff_hot), with the rise 2.8 % to 4.8 % slower and 4.3 % more energy a
  firing than with the wells on boot.
