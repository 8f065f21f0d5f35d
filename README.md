# Charge-domain MAC column for SKY130

This IP multiplies 16 four-bit inputs by 16 four-bit weights held in 6T
bits and returns a 5-bit code every 16 cycles of a 100 MHz clock. All
arithmetic is charge sharing on 272 cap_mim_m3_1 units: each row's input
charges a binary-weighted row DAC whose shorted voltage lands on the row's
four weight cells, cells whose weight bit is 0 discharge, each bit column
shares its charge, and a regrouping network puts 1, 2, 4 and 8 cells of the
four bit columns on the node X. Those groups are then the capacitive DAC of a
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
code is ratiometric to vdd. The design, its ports and its timing are in
doc/, starting with doc/column.rst.

## Results

The table lists every figure of the specification as last simulated. All
are from schematic netlists in ngspice with the kit's models and estimated
wire loads; none comes from an extracted layout yet, and the model does not
exist yet. Rows marked open stand in signoff/pending with their reason.

| Figure | Limit | Result | Run | State |
|---|---|---|---|---|
| mac.code_error_lsb, tt | ≤ 1 LSB | see below | `make mac` at tt | schematic |

## Set-up

Two commands do all the set-up on a fresh machine of the project's kind
(ngspice 45, Icarus Verilog, the SKY130 kit under $PDK_ROOT and the
`signoff` command are expected on the machine; Python packages are
installed by the Makefile):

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
