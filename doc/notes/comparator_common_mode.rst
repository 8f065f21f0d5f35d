==============================================
Comparator offset at the column's common mode
==============================================

Every offset run of the comparator had both inputs at vref, where the offset
sigma read 4.51 mV over seeds 1 to 30. The monotonic up-switching SAR raises
both X and Y, so the comparator takes its later decisions above vref: on the
full-scale vector the fifth decision is taken with X at 1.414 V and Y at
1.410 V (mac bench, tt, extracted array, seed-7 vectors), 0.785 vdd. The
offset bench moved to that common mode (``offset_top``) read 9.93 mV over
seeds 1 to 80 (``signoff sim``, tt) with the latch NMOS at 1 um / 0.3 um and
the tail at 3 um, and with ``python3 -m mactools.ngrun`` over seeds 1 to 80
7.59 mV at 0.7 vdd, 13.5 mV at 0.85 vdd and 15.4 mV at 0.9 vdd, where one
to three seeds fell outside the ramp's +-40 mV and are not counted. A deck
kept outside the project that drives the comparator as the column does
(phase driver at drive 0.25, inputs set through 500 ohm and floating while
it evaluates) read 12.7 mV at 0.785 vdd over seeds 1 to 80.

Cause: at a higher common mode the pair has more overdrive when evaluation
starts, integrates for a shorter time with less gain, and the latch NMOS
mismatch reaches the input less divided. At 0.785 vdd (offset deck outside
the project with the sizes as parameters, seeds 1 to 80) doubling the pair
to 8 um read 9.2 mV and 4 um / 1 um 8.7 mV, while the latch NMOS at
2 um / 0.5 um read 6.2 mV: the latch, not the pair, set the figure.

Fix: latch NMOS 3 um / 0.3 um and tail 1 um / 0.15 um, which limits the
current and so the pair's overdrive. ``offset_top`` reads 5.29 mV over seeds
1 to 80 (``signoff sim``, tt) and 6.61 mV at 0.9 vdd (ngrun); the column-like
deck reads 6.61 mV. The decision at 5 mV takes 2.05 ns at ss_cold, -40 C
(1.30 ns before, limit 3 ns), and a decision costs 13 fJ more with its clock
line: the mac bench reads 28.00 pJ per result at tt against 27.93 pJ, and the
column bench -2.03 % of gain and -0.116 LSB of offset at ss_cold as before
(ngrun, extracted array). The row ``comparator_offset_top`` holds the
comparator to 10 mV at 0.785 vdd.
