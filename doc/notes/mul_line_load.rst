======================================
Mul line driven as if it were lighter
======================================

The injection bench loaded g_mul with a 75 fF wire estimate, where the drawn
line carries 189.6 fF (``signoff extract``, ``mactools.extracted``). At ss,
1.62 V, 85 C (a crossing of the specification's ranges, run outside sign-off)
the bench read a weight-0 residue of 0.134 mV against 0.1 with the estimate,
and 0.255 mV with the drawn wire: the phase driver (drive=0.5) raised the
heavier line slowly and left the mul device less of its 5 ns window. The
booster bench carried the same estimate on its mul line.

Cause: the two benches kept the line's wire estimate after the array was
drawn, and the crossing's slow, hot devices had no margin left.

Fix: both benches carry the drawn 189.6 fF. The phase driver takes a
parameter ``up`` that widens its pull-up alone, and g_mul's driver is
drive=0.75 with up=3 (a 27 um PMOS, a 4.5 um NMOS): the fall, which sets the
mul device's opening charge, stays near what it was, and the rise is fast.
Runs (injection, schematic cells, drawn g_mul load), residue at ss 85 C and
worst mismatch over tt, ss_cold, ff_hot, sf, fs and ss 85 C:

.. list-table::
   :header-rows: 1

   * - drive, up
     - residue (mV)
     - worst mismatch (LSB)
   * - 0.5, 1 (before)
     - 0.255
     - 0.087
   * - 0.75, 1
     - 0.154
     - 0.083
   * - 1, 1
     - 0.120
     - 0.099 (ff_hot)
   * - 1, 2
     - 0.088
     - 0.094 (ff_hot)
   * - 0.75, 2
     - 0.100
     - 0.079
   * - 0.75, 2.5
     - 0.094
     - 0.080
   * - 0.75, 3 (taken)
     - 0.091
     - 0.081

The residue is now a row at ss, 1.62 V, 85 C (mul_discharge_slow_hot).
