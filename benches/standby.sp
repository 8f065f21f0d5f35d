standby bench: supply current asleep with weights held, whole column
* ============================================================================
* standby.sp   supply current asleep with weights held, whole column
* ============================================================================
.include $ROOT/spice/mac_array.sp
.include $ROOT/spice/mac_column.sp
.include $ROOT/benches/column_bench.inc
.include $ROOT/benches/wake_stimulus.inc
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mac_sequencer.vvp"]

* ------------------------------------------------------------ sleep
* One frame converts, en falls in its cycle 7, the header opens at 320 ns.
Ven en_drive 0 pwl(0 {vdd} 242n {vdd} 242.1n 0)
Ren en_drive en 1k

* ------------------------------------------------------------ current
* The sequencer has no supply here, so vdd, vdd_mem and vref carry all of it.
.meas tran charge_vdd integ i(Vvdd) from=1500n to=2500n
.meas tran charge_mem integ i(Vvdd_mem) from=1500n to=2500n
.meas tran charge_vref integ i(Vvref) from=1500n to=2500n
.meas tran standby_ua param='-(charge_vdd + charge_mem + charge_vref) / 1000n * 1e6'
.meas tran vdd_drv_sleep_v find v(xcolumn.vdd_drv) at=1500n

.tran 2n 2500n 0 2n
.end
