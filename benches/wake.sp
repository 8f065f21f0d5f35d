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

* ------------------------------------------------------------ step guide
* A source on a node of its own, with a corner every 0.2 ns from 540.05 ns
* to 575.05 ns after sleep_time, around the first clock edges after the
* header closes and clear of every clock and stimulus edge, so that ngspice
* takes small steps there. Without it, at ff_hot, ngspice rejected a step
* across the clock edge at 560 ns after the co-simulated sequencer had
* already passed that edge, and the logic shim voided the run with "time
* reversal" (note "Wake deck voided by a time reversal in the logic shim").
* The guide touches no node of the column.
Vguide guide 0 PWL(0 0 {sleep_time+540.05n} 0 {sleep_time+540.25n} 1 {sleep_time+540.45n} 0
+ {sleep_time+540.65n} 1 {sleep_time+540.85n} 0 {sleep_time+541.05n} 1 {sleep_time+541.25n} 0
+ {sleep_time+541.45n} 1 {sleep_time+541.65n} 0 {sleep_time+541.85n} 1 {sleep_time+542.05n} 0
+ {sleep_time+542.25n} 1 {sleep_time+542.45n} 0 {sleep_time+542.65n} 1 {sleep_time+542.85n} 0
+ {sleep_time+543.05n} 1 {sleep_time+543.25n} 0 {sleep_time+543.45n} 1 {sleep_time+543.65n} 0
+ {sleep_time+543.85n} 1 {sleep_time+544.05n} 0 {sleep_time+544.25n} 1 {sleep_time+544.45n} 0
+ {sleep_time+544.65n} 1 {sleep_time+544.85n} 0 {sleep_time+545.05n} 1 {sleep_time+545.25n} 0
+ {sleep_time+545.45n} 1 {sleep_time+545.65n} 0 {sleep_time+545.85n} 1 {sleep_time+546.05n} 0
+ {sleep_time+546.25n} 1 {sleep_time+546.45n} 0 {sleep_time+546.65n} 1 {sleep_time+546.85n} 0
+ {sleep_time+547.05n} 1 {sleep_time+547.25n} 0 {sleep_time+547.45n} 1 {sleep_time+547.65n} 0
+ {sleep_time+547.85n} 1 {sleep_time+548.05n} 0 {sleep_time+548.25n} 1 {sleep_time+548.45n} 0
+ {sleep_time+548.65n} 1 {sleep_time+548.85n} 0 {sleep_time+549.05n} 1 {sleep_time+549.25n} 0
+ {sleep_time+549.45n} 1 {sleep_time+549.65n} 0 {sleep_time+549.85n} 1 {sleep_time+550.05n} 0
+ {sleep_time+550.25n} 1 {sleep_time+550.45n} 0 {sleep_time+550.65n} 1 {sleep_time+550.85n} 0
+ {sleep_time+551.05n} 1 {sleep_time+551.25n} 0 {sleep_time+551.45n} 1 {sleep_time+551.65n} 0
+ {sleep_time+551.85n} 1 {sleep_time+552.05n} 0 {sleep_time+552.25n} 1 {sleep_time+552.45n} 0
+ {sleep_time+552.65n} 1 {sleep_time+552.85n} 0 {sleep_time+553.05n} 1 {sleep_time+553.25n} 0
+ {sleep_time+553.45n} 1 {sleep_time+553.65n} 0 {sleep_time+553.85n} 1 {sleep_time+554.05n} 0
+ {sleep_time+554.25n} 1 {sleep_time+554.45n} 0 {sleep_time+554.65n} 1 {sleep_time+554.85n} 0
+ {sleep_time+555.05n} 1 {sleep_time+555.25n} 0 {sleep_time+555.45n} 1 {sleep_time+555.65n} 0
+ {sleep_time+555.85n} 1 {sleep_time+556.05n} 0 {sleep_time+556.25n} 1 {sleep_time+556.45n} 0
+ {sleep_time+556.65n} 1 {sleep_time+556.85n} 0 {sleep_time+557.05n} 1 {sleep_time+557.25n} 0
+ {sleep_time+557.45n} 1 {sleep_time+557.65n} 0 {sleep_time+557.85n} 1 {sleep_time+558.05n} 0
+ {sleep_time+558.25n} 1 {sleep_time+558.45n} 0 {sleep_time+558.65n} 1 {sleep_time+558.85n} 0
+ {sleep_time+559.05n} 1 {sleep_time+559.25n} 0 {sleep_time+559.45n} 1 {sleep_time+559.65n} 0
+ {sleep_time+559.85n} 1 {sleep_time+560.05n} 0 {sleep_time+560.25n} 1 {sleep_time+560.45n} 0
+ {sleep_time+560.65n} 1 {sleep_time+560.85n} 0 {sleep_time+561.05n} 1 {sleep_time+561.25n} 0
+ {sleep_time+561.45n} 1 {sleep_time+561.65n} 0 {sleep_time+561.85n} 1 {sleep_time+562.05n} 0
+ {sleep_time+562.25n} 1 {sleep_time+562.45n} 0 {sleep_time+562.65n} 1 {sleep_time+562.85n} 0
+ {sleep_time+563.05n} 1 {sleep_time+563.25n} 0 {sleep_time+563.45n} 1 {sleep_time+563.65n} 0
+ {sleep_time+563.85n} 1 {sleep_time+564.05n} 0 {sleep_time+564.25n} 1 {sleep_time+564.45n} 0
+ {sleep_time+564.65n} 1 {sleep_time+564.85n} 0 {sleep_time+565.05n} 1 {sleep_time+565.25n} 0
+ {sleep_time+565.45n} 1 {sleep_time+565.65n} 0 {sleep_time+565.85n} 1 {sleep_time+566.05n} 0
+ {sleep_time+566.25n} 1 {sleep_time+566.45n} 0 {sleep_time+566.65n} 1 {sleep_time+566.85n} 0
+ {sleep_time+567.05n} 1 {sleep_time+567.25n} 0 {sleep_time+567.45n} 1 {sleep_time+567.65n} 0
+ {sleep_time+567.85n} 1 {sleep_time+568.05n} 0 {sleep_time+568.25n} 1 {sleep_time+568.45n} 0
+ {sleep_time+568.65n} 1 {sleep_time+568.85n} 0 {sleep_time+569.05n} 1 {sleep_time+569.25n} 0
+ {sleep_time+569.45n} 1 {sleep_time+569.65n} 0 {sleep_time+569.85n} 1 {sleep_time+570.05n} 0
+ {sleep_time+570.25n} 1 {sleep_time+570.45n} 0 {sleep_time+570.65n} 1 {sleep_time+570.85n} 0
+ {sleep_time+571.05n} 1 {sleep_time+571.25n} 0 {sleep_time+571.45n} 1 {sleep_time+571.65n} 0
+ {sleep_time+571.85n} 1 {sleep_time+572.05n} 0 {sleep_time+572.25n} 1 {sleep_time+572.45n} 0
+ {sleep_time+572.65n} 1 {sleep_time+572.85n} 0 {sleep_time+573.05n} 1 {sleep_time+573.25n} 0
+ {sleep_time+573.45n} 1 {sleep_time+573.65n} 0 {sleep_time+573.85n} 1 {sleep_time+574.05n} 0
+ {sleep_time+574.25n} 1 {sleep_time+574.45n} 0 {sleep_time+574.65n} 1 {sleep_time+574.85n} 0
+ {sleep_time+575.05n} 1)
Rguide guide 0 1meg

* 2 ns steps through the sleep. The first frame after sleep runs from 570 ns
* to 730 ns after sleep_time, and its code is read when done falls 1 ns later.
.tran 2n {sleep_time + 760n} 0 2n
.end
