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

The table lists the specification's figures as last simulated. All are from
schematic netlists in ngspice with the kit's models and estimated wire
loads, with the sequencer co-simulated in Icarus Verilog. None comes from an
extracted layout and the model does not exist yet. Each open row stands in
signoff/pending with its reason.

| Figure | Limit | Result | Run | State |
|---|---|---|---|---|
| worst code error, seed-7 vectors | ≤ 1 LSB | 1 LSB, worst over tt, ss_cold, ff_hot, sf, fs | `mac`, sign-off run | met, schematic |
| worst code error at tt alone | ≤ 1 LSB | 1 LSB | `mac`, sign-off run | met, schematic |
| energy per result | ≤ 25 pJ | 24.4 pJ | `mac`, tt, sign-off run | met, schematic |
| memory pattern errors | 0 | 0 at all five corners | `memory` | met, schematic |
| comparator offset sigma | ≤ 10 mV | 4.51 mV, 30 seeds | `offset`, tt, sign-off run | met, schematic |
| comparator decision at 5 mV | ≤ 3 ns | 1.30 ns (-40 C), 0.97 ns (85 C) | `decision`, ss_cold, sign-off run | met, schematic |
| standby current | ≤ 2 uA | 0.71 uA | `standby`, ff_hot, sign-off run | met, schematic |
| first result after 10 us of sleep | ≤ 1 LSB | 0 LSB at all five corners | `wake`, sign-off run | met, schematic |
| model against transistors | ≤ 1 LSB | not built | | open |
| logic bench, reset test, flow | 0, 0, slack ≥ 0 | not built | | open |

The code error rows are judged on schematic netlists: the array's layout and
its extracted resimulation are not built yet, and stand in signoff/pending.
Over the five corners the codes of the eight vectors were 1, 28 or 29, 8,
8 or 9, 7, 8, 8, 7 or 8 against D = 1, 29, 8, 8, 7, 8, 8, 7; every 1-LSB
error is on a vector whose sum lies within 0.13 LSB of a threshold
(S = 3600, 1023 and 884).

## Set-up

Two commands do all the set-up on a fresh machine of the project's kind
(ngspice 45, Icarus Verilog, the SKY130 kit under $PDK_ROOT and the
`signoff` command are expected on the machine; the Python packages of
requirements.txt are installed by the Makefile):

    make mac      # the column on the seed-7 vectors at tt, codes beside D
    make test     # unit tests, then `signoff run` on every configuration

`make mac VEC=FILE CORNER=ss VDD=1.62 TEMP=-40` runs any vector file (one
vector a line, 16 inputs then 16 weights, decimal 0 to 15, `#` comments) at
a process corner, supply and temperature. `make wake SLEEP=10u` runs a frame,
puts the column to sleep for SLEEP and converts again.

## Sign-off

The project is judged by `signoff`, a tool that the project needs and does
not contain. `make test` runs it on signoff/mac_column.toml, which includes
an unchanged copy of the locked limits. Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in
signoff/pending with its reason.

## Run time

Each deck is one ngspice thread. In the sign-off run of the commit that
added this section (8 cores, other work beside it), each `mac` corner took
12 to 13 minutes (8 frames, 1,450 ns), each `wake` corner 8.5 to 9 minutes
(3 frames around 10 us of sleep at a 2 ns maximum step), `standby` 3
minutes, `column` and `hold` 3.2 minutes, `memory` 2.8 minutes a corner and
`row_step` 12 seconds. The whole `signoff run` took 20 minutes of wall time
for 122 minutes of CPU, and the unit tests 7.5 minutes. `.ci/run` on a clean
clone with an empty HOME took 1,654 s (27.6 minutes) and ended SIGNOFF OPEN.
