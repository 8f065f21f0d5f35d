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
| worst code error, seed-7 vectors | ≤ 1 LSB | 1 LSB at tt | `mac`, tt | met at tt |
| energy per result | ≤ 25 pJ | 24.5 pJ | `mac`, tt | met |
| memory pattern errors | 0 | 0 at all five corners | `memory` | met |
| comparator offset sigma | ≤ 10 mV | 4.51 mV, 30 seeds | `offset`, tt | met |
| comparator decision at 5 mV | ≤ 3 ns | 1.30 ns (-40 C), 0.97 ns (85 C) | `decision`, ss_cold | met |
| standby current | ≤ 2 uA | 0.72 uA | `standby`, ff_hot | met |
| first result after 10 us of sleep | ≤ 1 LSB | 0 LSB at tt | `wake`, tt | met at tt |
| model against transistors | ≤ 1 LSB | not built | | open |
| logic bench, reset test, flow | 0, 0, slack ≥ 0 | not built | | open |

The figures at ss_cold, ff_hot, sf and fs of the code error and wake rows
are made by the sign-off run that CI performs; the last one is quoted in the
closing section below.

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

Each column deck is one ngspice thread. Measured on this machine with other
runs beside it: `mac` 13 minutes at tt (8 frames, 1,450 ns), `wake` 8.4
minutes at tt (3 frames around 10 us of sleep at a 2 ns maximum step),
`standby` 7.5 minutes at ff_hot, `column` 4 minutes, `memory` 2.5 minutes a
corner, `row_step` 12 seconds.
