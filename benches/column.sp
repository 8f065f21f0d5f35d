column bench: gain and offset of the whole column at X and Y before the SAR
* ============================================================================
* column.sp   gain and offset of the whole column at X and Y before the SAR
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
.param frame0=171n
.include $ROOT/benches/column_measure.inc
.end
