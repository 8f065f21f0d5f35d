peak bench: terminal voltages of every device in the column, zero then full scale
* ============================================================================
* peak.sp   terminal voltages of every device in the column
* ============================================================================
* The column bench's two frames (zero, then full scale) with the sequencer in
* the loop, from reset and wake. Every node is written to peak.raw, which
* mactools.peak reads against the device ratings.
.include $ROOT/spice/mac_array.sp
.include $ROOT/spice/mac_column.sp
.include $ROOT/benches/column_bench.inc
.include $ROOT/benches/column_stimulus.inc
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mac_sequencer.vvp"]

* ------------------------------------------------------------ run control
Ven en_drive 0 {vdd}
Ren en_drive en 1k
.tran 1n 490n

.control
set filetype=binary
run
write peak.raw
quit
.endc
.end
