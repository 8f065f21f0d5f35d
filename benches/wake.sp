wake bench: first frame after sleep against a steady frame, whole column
* ============================================================================
* wake.sp   first frame after sleep against a steady frame, whole column
* ============================================================================
.include $ROOT/spice/mac_array.sp
.include $ROOT/spice/mac_column.sp
.include $ROOT/benches/column_bench.inc
.include $ROOT/benches/wake_stimulus.inc
.include $ROOT/benches/wake_measure.inc
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mac_sequencer.vvp"]

* ------------------------------------------------------------ sleep
* en falls in cycle 7 of the steady frame, so that frame must finish; the
* header opens at 480 ns and en returns sleep_time later.
.param sleep_time=10u
Ven en_drive 0 pwl(0 {vdd} 402n {vdd} 402.1n 0 {480n + sleep_time} 0 {480.1n + sleep_time} {vdd})
Ren en_drive en 1k

.meas tran vdd_drv_sleep_v find v(xcolumn.vdd_drv) at={380n + sleep_time}
.meas tran vdd_drv_frame_v find v(xcolumn.vdd_drv) at=200n

* 2 ns steps through the sleep, three frames around it
.tran 2n {sleep_time + 1000n} 0 2n
.end
