plate bench: top-plate capacitance of one cell against its level
* ============================================================================
* plate.sp   top-plate capacitance of one cell against its level
* ============================================================================
* Each cell's top plate is ramped from 0 to vdd in 200 ns by a source on the
* plate itself, and the source current over the ramp rate is its capacitance.
* Cells of weight 1 and weight 0 sit with every switch open, as during the
* column share, and a weight-1 cell with its regroup switch closed, as on X or
* Y during the SAR. The capacitance, unit included, is read at 1, 5, 8, 11
* and 15 sixteenths of vdd, and spread_pct is its range against the value at
* vdd/2.

.param boost={1.9*vdd}
.param ramp=200n

* ------------------------------------------------------------ supplies
Vvdd vdd 0 {vdd}
Vbp bp 0 0
Vwl wl 0 {vdd}
Vbl_one bl_one 0 {vdd}
Vblb_one blb_one 0 0
Vbl_zero bl_zero 0 0
Vblb_zero blb_zero 0 {vdd}
Vg_on g_on 0 {boost}
Vlevel level 0 {vref}

* ------------------------------------------------------------ cells
Xone  level level level bp wl bl_one  blb_one  0 0 0    0 vdd 0 mac_cell
Xzero level level level bp wl bl_zero blb_zero 0 0 0    0 vdd 0 mac_cell
Xon   level level on    bp wl bl_one  blb_one  0 0 g_on 0 vdd 0 mac_cell
Vone  xone.top  0 pwl(0 0 {ramp} {vdd})
Vzero xzero.top 0 pwl(0 0 {ramp} {vdd})
Von   on        0 pwl(0 0 {ramp} {vdd})

.tran 0.5n {ramp}

* ------------------------------------------------------------ figures
.meas tran one_1   find i(vone)  at={ramp*1/16}
.meas tran one_5   find i(vone)  at={ramp*5/16}
.meas tran one_8   find i(vone)  at={ramp*8/16}
.meas tran one_11  find i(vone)  at={ramp*11/16}
.meas tran one_15  find i(vone)  at={ramp*15/16}
.meas tran zero_1  find i(vzero) at={ramp*1/16}
.meas tran zero_5  find i(vzero) at={ramp*5/16}
.meas tran zero_8  find i(vzero) at={ramp*8/16}
.meas tran zero_11 find i(vzero) at={ramp*11/16}
.meas tran zero_15 find i(vzero) at={ramp*15/16}
.meas tran on_1    find i(von)   at={ramp*1/16}
.meas tran on_8    find i(von)   at={ramp*8/16}
.meas tran on_15   find i(von)   at={ramp*15/16}
.meas tran c_one_ff   param='-one_8 * ramp / vdd * 1e15'
.meas tran c_zero_ff  param='-zero_8 * ramp / vdd * 1e15'
.meas tran c_on_ff    param='-on_8 * ramp / vdd * 1e15'
.meas tran spread_one_pct param='(max(max(max(max(one_1, one_5), one_8), one_11), one_15) - min(min(min(min(one_1, one_5), one_8), one_11), one_15)) / one_8 * -100'
.meas tran spread_zero_pct param='(max(max(max(max(zero_1, zero_5), zero_8), zero_11), zero_15) - min(min(min(min(zero_1, zero_5), zero_8), zero_11), zero_15)) / zero_8 * -100'
.meas tran spread_on_pct param='(max(max(on_1, on_8), on_15) - min(min(on_1, on_8), on_15)) / on_8 * -100'
.meas tran weight_pct param='(zero_8 / one_8 - 1) * 100'
.end
