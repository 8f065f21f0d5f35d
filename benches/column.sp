column bench: transfer of the whole column at X and Y, and the gated rail
* ============================================================================
* column.sp   column transfer at X and Y, gated rail
* ============================================================================
.include $ROOT/spice/mac_array.sp
.include $ROOT/spice/mac_column.sp
.include $ROOT/benches/column_bench.inc
.include $ROOT/benches/column_stimulus.inc
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mac_sequencer.vvp"]

* ------------------------------------------------------------ run control
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Exs xs 0 xcolumn.xs 0 1
Eys ys 0 xcolumn.ys 0 1
Evdd_drv vdd_drv 0 xcolumn.vdd_drv 0 1
Edrv drv 0 xcolumn.drv 0 1
.param frame0=171n
.include $ROOT/benches/column_measure.inc

* The last reading is 89.5 ns into the full-scale frame, so the run stops
* there and skips the SAR's last two steps.
.tran 1n 430n
.end
