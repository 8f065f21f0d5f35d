hold bench: whole column with the vectors that hold switches across phases
* ============================================================================
* hold.sp   whole column with the vectors that hold switches across phases
* ============================================================================
.include $ROOT/spice/mac_array.sp
.include $ROOT/spice/mac_column.sp
.include $ROOT/benches/column_bench.inc
.include $ROOT/benches/hold_stimulus.inc
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mac_sequencer.vvp"]

* ------------------------------------------------------------ run control
Ven en_drive 0 {vdd}
Ren en_drive en 1k

.end
