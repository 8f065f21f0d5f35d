# Charge-domain MAC column for SKY130

This IP multiplies 16 four-bit inputs by 16 four-bit weights held in 6T
bits and returns a 5-bit code every 16 cycles of a 100 MHz clock. All
arithmetic is charge sharing on cap_mim_m3_1 units: each row's input charges
a binary-weighted row DAC whose shorted voltage lands on the row's four
weight cells, cells whose weight bit is 0 discharge, each bit column shares
its charge, and a regrouping network puts 1, 2, 4 and 8 cells of the four bit
columns on the node X. Those groups are then the capacitive DAC of a
monotonic up-switching SAR against a matched reference column on Y. The
column draws no bias current, and its drivers are power-gated between frames
without losing the weights.

```
 x[63:0] ──► 16 row DACs ──► row lines ─┐
                                        ▼
 wl, wdata ──► bit lines ──► 16 x 4 weight cells + reference column
                                        │ column share, regroup
                                        ▼
                         X ──► comparator ◄── Y (reference group at vref)
                         ▲        │
        bottom-plate drivers ◄── SAR and phase sequencer ──► code[4:0], done
                         ▲
   boosters ─── phase drivers (gated rail vdd_drv, power gate, isolation)
```

The ideal transfer is D = floor(S / 128) + 1 with S = Σ x_i w_i, and the
code is ratiometric to vdd. The design, its ports, timing and results are in
doc/column.rst; the blocks have their own documents in doc/, and the review
of the plan with the test that covers each finding is doc/design_review.rst.

## Results

The table lists the specification's figures as last simulated, in ngspice
with the kit's models and the sequencer co-simulated in Icarus Verilog.
Figures marked extracted come from the drawn 16 x 4 array (with its
reference column and balance) as extracted by `signoff extract` and
simulated in place of the schematic array, with every other block a
schematic; figures marked schematic come from schematic netlists with
estimated wire loads. The model does not exist yet. Each open row stands in
signoff/pending with its reason.

| Figure | Limit | Result | Run | State |
|---|---|---|---|---|
| worst code error, seed-7 vectors | ≤ 1 LSB | 1 LSB at each of tt, ss_cold, ff_hot, sf and fs | `mac`, sign-off run (CI of commit d3f3374) | met, extracted |
| worst code error at tt alone | ≤ 1 LSB | 1 LSB | `mac`, tt, the same run | met, extracted |
| energy per result | ≤ 25 pJ | 28.68 pJ | `mac` with its charge meters, tt, the same run (the CI of commit bc302ab, which integrated the supply currents in a measure, read 28.32 pJ, about 1.3 % low) | open, extracted |
| memory pattern errors | 0 | 0 at all five corners | `memory`, sign-off runs of both configurations, the same CI | met, extracted |
| comparator offset sigma, inputs at vref | ≤ 10 mV | 4.50 mV, 30 seeds | `offset`, tt, the same run | met, schematic |
| comparator offset sigma, inputs at 0.785 vdd (the column's highest common mode) | ≤ 10 mV | 5.29 mV, 80 seeds | `offset_top`, tt, the same run | met, schematic |
| comparator decision at 5 mV | ≤ 3 ns | 2.05 ns (-40 C), 1.50 ns (85 C) | `decision`, ss_cold, the same run | met, schematic |
| standby current | ≤ 2 uA | 0.73 uA | `standby`, ff_hot, the same run | met, extracted |
| first result after 10 us of sleep | ≤ 1 LSB | 0 LSB at all five corners | `wake` with its step guide, the same run (the CI run of commit bc302ab, without the guide, voided ff_hot on a logic-shim time reversal) | met, extracted |
| model against transistors | ≤ 1 LSB | not built | | open |
| logic bench, reset test, flow | 0, 0, slack ≥ 0 | not built | | open |

Over the five corners the codes of the eight vectors were 0 or 1, 28 or
29, 8, 8, 7, 8, 8, 7 or 8 against D = 1, 29, 8, 8, 7, 8, 8, 7 (the same CI
run). S = 0 lies on the threshold between codes 0 and 1, so any negative
error reads 0 there; the other errors are full scale at ss_cold (28) and
S = 884, 0.09 LSB below a threshold, at tt and ff_hot (8). The energy row is
open: the drawn boosted gate lines carry about four times the wiring that
the schematic estimated (doc/column.rst, section 7).

The comparator's figures hold for inputs between vref and 0.9 vdd: its
offset sigma reads 4.23 mV at vref rising to 6.61 mV at 0.9 vdd
(`offset_top` with its centre moved, ngrun, tt, seeds 1 to 80, schematic),
and the column's inputs reach at most 0.785 vdd (doc/comparator.rst).

The array measures 52.34 um by 211.18 um (11,053 um²) and each bit-line
periphery 6.8 um by 10.6 um (72.1 um²), from the drawn layouts
(doc/array_layout.rst).

## Set-up

Two commands do all the set-up on a fresh machine of the project's kind
(ngspice 45, Icarus Verilog, Magic, Netgen, KLayout, the SKY130 kit under
$PDK_ROOT and the `signoff` command are expected on the machine; the Python
packages of requirements.txt are installed by the Makefile):

    make mac      # the column on the seed-7 vectors at tt, codes beside D
    make test     # unit tests, then `signoff run` on every configuration

`make mac`, `make energy` and `make wake` simulate the array as drawn: the
Makefile draws it with Magic and extracts it with `signoff extract` first,
because the balance of the column lines is set against the drawn wiring,
which the schematic array does not carry. `mactools.merge_parallel` then
merges the extraction's identical parallel transistors, the copies of the
balance, into devices of multiplicity m
(build/extracted/mac_array_merged.spice); the sign-off configurations name
that netlist as the array's extracted one, so every column run, in `make`
and in sign-off, simulates the same circuit. Every other block is a
schematic.

`make mac VEC=FILE CORNER=ss VDD=1.62 TEMP=-40` runs any vector file (one
vector a line, 16 inputs then 16 weights, decimal 0 to 15, `#` comments) at
a process corner, supply and temperature. `make wake SLEEP=10u` runs a frame,
puts the column to sleep for SLEEP and converts again. `make layout` draws
the array and the bit-line periphery with Magic under build/layout, and
`make extract` extracts the array and runs the mac bench at tt on it,
printing the codes beside D.

## Sign-off

The project is judged by `signoff`, a tool that the project needs and does
not contain. `make test` runs it on signoff/mac_column.toml, which includes
an unchanged copy of the locked limits. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in
signoff/pending with its reason.

## Run time

Each deck is one ngspice thread. Every column run, in `make` and in
sign-off, simulates the drawn array from Magic's extraction with its
identical parallel transistors merged (`mactools.merge_parallel`): the
balance's copies, about 1,200 of the netlist's 2,672 transistors, become
devices of multiplicity m, 1,472 transistors in all. On the column bench at
tt the merged netlist took 338 s of CPU time against 468 s for Magic's
netlist as it is, with the gain, the offset and the transfer error the same
within 0.0002 % and 0.0001 LSB (ngrun, extracted array, both runs at once). A
column run spends about two thirds of its time evaluating devices, a sixth
factoring the matrix and 48 s reading and expanding the netlist (ngspice's
rusage, column bench, tt). Further cuts were tried and not taken:
grounding the coupling capacitors below 0.05 fF or 0.2 fF saved about 10 %
but moved the gain error by 0.35 % and 0.71 %, and a 5 ns step cap through
the wake deck's sleep voided the run with a time reversal in the logic shim.
Device bypass (``.options bypass=1``) saved 16 % on the column bench at tt
but moved its gain error by 0.12 %, so it was not taken either.

The column deck stops 10 ns after its last reading and the wake deck 29 ns
after the first frame's code is read, which leaves every figure as it was
(column at tt, wake at tt, ss_cold and ff_hot, ngrun, extracted array).

The last `.ci/run` (commit d3f3374, a clean clone, an empty HOME, 8 cores)
took 3,581 s of wall time, of which the sign-off runs took 3,128 s and 342.6
CPU minutes, user and system; the unit tests (221 passed) took 7.3 minutes.
It ended SIGNOFF PASS for the array and SIGNOFF OPEN for the column, with
every failing row in signoff/pending. Summed over its runs, the elapsed time
that ngspice printed was 130 minutes for the mac bench (five corners), 75 for
the column bench (fifteen runs), 59 for wake, 63 for the two memory rows, 5
for hold and 5 for standby (the peak and comparator decks print none). With
eight decks at once each ran slower than alone: the mac bench at tt took 26
minutes there against 14 with four at once.

On a machine with 2 cores CI would take at least half its CPU minutes in
wall time, at least 171 minutes, over the 120 minutes that it is allowed; that
is not brought down yet.
