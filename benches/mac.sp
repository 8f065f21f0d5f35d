mac bench: whole column on transistors, sequencer in the loop, one code a frame
* ============================================================================
* mac.sp   whole column on transistors, sequencer in the loop, one code a frame
* ============================================================================
.include $ROOT/spice/mac_array.sp
.include $ROOT/spice/mac_column.sp
.include $ROOT/benches/column_bench.inc
.include $ROOT/benches/mac_stimulus.inc
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mac_sequencer.vvp"]

* ------------------------------------------------------------ run control
Ven en_drive 0 {vdd}
Ren en_drive en 1k

.end
