==========
Comparator
==========

1. Design
=========

The block ``comparator`` is a StrongARM latch with an NMOS input pair,
followed by a NAND set-reset latch. It is powered from vdd_drv alone and
draws no static current in either clock state. While clk is low every
internal node is precharged to vdd_drv. When clk rises the tail device
discharges the pair's common source, the pair discharges its two drains at a
rate set by inp and inn, and the cross-coupled latch regenerates. The latch
output on the side of the larger input falls, which sets or resets the NAND
latch, so ``out`` is 1 when inp > inn and holds the last decision through
reset.

Two choices differ from the textbook circuit. The tail node has its own
precharge device, so at the end of every reset the pair's source and drains
are both at vdd_drv and the gate charge of each input device depends on its
input level alone. A floating input therefore gets back after each cycle
exactly the charge that evaluation took from it. Without this device the tail
floats at a level that depends on the length of the previous reset. In the
decision bench at tt, 1.6 mV was then left on a 500 fF input after the first
cycle of a frame, 35 uV more on one side than on the other. The device costs
26 fJ per decision. The second choice is that each latch output drives the
lower NMOS of its NAND, whose gate sees the same load whatever the state of
the set-reset latch. On the upper NMOS the trip point moved with the previous
decision by 5 mV at tt and 10 mV at ff_hot.

All figures below are schematic, from ngspice with the kit models, and name
the bench and corner that made them.

2. Ports
========

The ports are listed below in subcircuit order.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Port
     - Function
   * - inp
     - input, node X of the SAR
   * - inn
     - input, node Y of the SAR
   * - clk
     - low resets, high evaluates, from a phase driver on vdd_drv
   * - out
     - 1 when inp > inn at the last rising clk edge, held through reset
   * - vdd_drv
     - gated supply
   * - vss
     - ground

3. Operation
============

The comparator evaluates in the high half of cycles 6 to 10 of a frame and
is in reset for the rest of the frame. Its inputs must lie between vref and
0.9 vdd, the range over which the figures of section 5 hold. No device sees
more than vdd across any two terminals in that range. The monotonic
up-switching SAR raises both inputs, so the later decisions of a frame are
taken above vref; the highest common mode is the fifth decision on a
full-scale vector, X at 1.414 V and Y at 1.410 V in the mac bench at tt
(extracted array, seed-7 vectors), 0.785 vdd.
The SAR raises a group's bottom plates at the falling clk edge, while the
comparator resets, and the input capacitance in reset is what the DAC sees.

During evaluation the pair's channels take charge from both inputs. On a
floating 500 fF node this is a common-mode dip of 16 mV at vref and 33 mV at
0.9 vdd, equal on both sides within 0.1 mV, and it returns when the latch
resets (decision bench, tt).

After wake, vdd_drv rises with clk low, so every node is precharged before
the first frame. The set-reset latch powers up in either state, and the first
decision of the frame sets it.

4. Devices
==========

The sizes and the reason for each are listed below. Every device is drawn as
its own instance so that it mismatches independently.

.. list-table::
   :header-rows: 1
   :widths: 22 22 14 42

   * - Device
     - Type
     - W / L (um)
     - Reason
   * - Xpair_p, Xpair_n
     - nfet_01v8
     - 4 / 0.5
     - offset sigma 2.8 mV per device; a larger pair adds input
       capacitance on X and Y and channel charge removed in every reset
   * - Xtail
     - nfet_01v8
     - 1 / 0.15
     - limits the current, so the pair's overdrive stays low when the
       common mode is high; the decision takes 2.05 ns at ss_cold
   * - Xlatch_np, Xlatch_nn
     - nfet_01v8
     - 3 / 0.3
     - wide, because their mismatch dominates the offset at a high common
       mode, where the pair integrates for a shorter time
   * - Xlatch_pp, Xlatch_pn
     - pfet_01v8
     - 0.6 / 0.15
     - only restore the high side, mismatch divided by 80
   * - Xpre_set, Xpre_reset, Xpre_dp, Xpre_dn, Xpre_tail
     - pfet_01v8
     - 0.42 / 0.15
     - minimum, every node is within 10 mV of vdd_drv 1 ns into reset at
       ss_cold
   * - NAND latch, 8 devices
     - nfet_01v8, pfet_01v8
     - 0.6 / 0.15
     - drives the 15 fF of adc_bridge input and wire

Wire estimates of 0.5 fF to 1 fF are placed on every internal node.

5. Performance
==============

The table below gives the figures of the benches. The offset benches ramp
inp - inn from -40 mV to +40 mV in 0.5 mV steps, one per 10 ns cycle, with
500 fF behind 2 kohm on each input, about a common mode that the deck sets:
vref in ``offset`` and 0.785 vdd, the column's highest, in ``offset_top``.
The decision bench releases each input on 500 fF from 1 ns before every
clock edge to 3 ns after it, takes 5 mV of overdrive in both polarities at
vref, and clocks the comparator through an inverter of 1 um / 2 um. All load
out with 15 fF. Rows marked sign-off come from ``signoff sim``; the others
from ``python3 -m mactools.ngrun`` on the same decks, whose mismatch seeds
draw the same values as the sign-off runs'.

.. list-table::
   :header-rows: 1
   :widths: 34 18 12 22 14

   * - Figure
     - Value
     - Limit
     - Bench
     - Corner
   * - offset sigma at vref, 30 seeds (1 to 30)
     - 4.50 mV
     - 10 mV
     - offset, mismatch, sign-off
     - tt
   * - offset sigma at 0.785 vdd, 80 seeds (1 to 80)
     - 5.29 mV
     - 10 mV
     - offset_top, mismatch, sign-off
     - tt
   * - offset mean, at vref (30 seeds) and at 0.785 vdd (80 seeds)
     - 1.03 mV, 1.07 mV
     -
     - offset, offset_top, mismatch
     - tt
   * - offset sigma, 80 seeds, at 0.5 / 0.7 / 0.785 / 0.8 / 0.85 / 0.9 vdd
     - 4.23 / 4.68 / 5.29 / 5.55 / 6.05 / 6.61 mV
     -
     - offset_top with its centre set, mismatch
     - tt
   * - offset without mismatch
     - 0 mV
     -
     - offset, sign-off
     - tt, ss_cold, sf, fs
   * - offset without mismatch
     - 0.5 mV
     -
     - offset, sign-off
     - ff_hot
   * - decision time at 5 mV
     - 2.05 ns
     - 3 ns
     - decision, sign-off
     - ss_cold, -40 C
   * - decision time at 5 mV
     - 1.50 ns
     - 3 ns
     - decision, sign-off
     - ss_cold, 85 C
   * - decision time at 5 mV
     - 0.85 ns
     -
     - decision
     - tt
   * - decision time at 5 mV
     - 0.56 / 1.31 / 2.00 ns
     -
     - decision
     - ff_hot / sf / fs
   * - energy per decision from vdd_drv
     - 172 fJ
     -
     - decision
     - tt
   * - clock line energy per decision
     - 37 fJ
     -
     - decision
     - tt
   * - residue on a floating input after one cycle
     - 0.4 uV at vref, 0 at 0.9 vdd
     -
     - decision
     - tt
   * - input capacitance in reset, each side
     - 4.56 fF at vref, 4.11 fF at 0.9 vdd
     -
     - decision
     - tt

The offset grows with the common mode because a higher common mode gives
the pair more overdrive when evaluation starts: its gain over the short
integration falls, and the latch's mismatch reaches the input less divided.
The wide latch NMOS and the current-limiting tail keep it within 6.61 mV up
to 0.9 vdd.

The residue is at most 1 uV at every corner, which is 0.5 aC on 500 fF. The
bench reads it with 0.1 uV resolution and a tightened reltol. The input
capacitance of inp and inn agrees within 0.03 fF at every corner. The offset
bench reads 0 mV when the true trip point lies within 0.25 mV of zero.

6. Energy
=========

The energy per decision includes half a rising edge of out, because the bench
meters one rising and one falling decision. A rising edge of out costs about
75 fJ and a falling one almost nothing, so a decision costs about 135 fJ plus
75 fJ for each rising output. A frame of five decisions therefore takes
0.67 pJ to 1.05 pJ from the comparator's supply. The clock line adds 0.19 pJ
per frame, drawn by the phase driver. It contains the clock pin of the
comparator (tail gate and five precharge gates), the driver's own drains and
a wire estimate of 5 fF. The plan's estimate of 1 pJ per frame holds for the
comparator alone unless out rises five times in one frame (1.05 pJ), and
with the clock line only while out rises at most once (0.94 pJ; 1.01 pJ at
two rises).

7. Hysteresis
=============

The set-reset latch still loads the latch outputs a little differently after
a 0 and after a 1. With the offset bench ramped upward and downward in
0.1 mV steps about vref (its body with the ramp reversed for the downward
run, a deck kept outside the project) the trip points are +0.1 mV and
-0.2 mV at tt, +0.2 mV and -0.4 mV at ff_hot, and 0 at ss_cold.
