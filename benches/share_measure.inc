* ============================================================================
* share_measure.inc   column-line gain from charge meters
* ============================================================================
* The including deck holds the sense sources Vsense_zero, _low, _ref and
* _full, whose columns regroup between 25 and 44 ns, and Vsense_unit, whose
* unit's bottom plate steps by vref between 44 and 60 ns.

* ------------------------------------------------------------ charge meters
* Each meter integrates its sense source's current on 1 pF (1 V a pC) with
* the simulator's own integration. Integrating the current in a measure
* instead (trapezoids over gear steps) read the charges 4 to 7 % apart at
* the default tolerances at ss_cold (note "Column-line gain misread by the share bench").
Fmeter_zero 0 meter_zero Vsense_zero 1
Cmeter_zero meter_zero 0 1p
Rmeter_zero meter_zero 0 1G
Fmeter_low  0 meter_low  Vsense_low  1
Cmeter_low  meter_low  0 1p
Rmeter_low  meter_low  0 1G
Fmeter_ref  0 meter_ref  Vsense_ref  1
Cmeter_ref  meter_ref  0 1p
Rmeter_ref  meter_ref  0 1G
Fmeter_full 0 meter_full Vsense_full 1
Cmeter_full meter_full 0 1p
Rmeter_full meter_full 0 1G
Fmeter_unit 0 meter_unit Vsense_unit 1
Cmeter_unit meter_unit 0 1p
Rmeter_unit meter_unit 0 1G
.ic v(meter_zero)=0 v(meter_low)=0 v(meter_ref)=0 v(meter_full)=0 v(meter_unit)=0

* ------------------------------------------------------------ figures
.meas tran zero_start find v(meter_zero) at=25n
.meas tran zero_end   find v(meter_zero) at=44n
.meas tran low_start  find v(meter_low)  at=25n
.meas tran low_end    find v(meter_low)  at=44n
.meas tran ref_start  find v(meter_ref)  at=25n
.meas tran ref_end    find v(meter_ref)  at=44n
.meas tran full_start find v(meter_full) at=25n
.meas tran full_end   find v(meter_full) at=44n
.meas tran unit_start find v(meter_unit) at=44n
.meas tran unit_end   find v(meter_unit) at=60n
.meas tran q_zero param='(zero_end - zero_start) * 1e-12'
.meas tran q_low  param='(low_end - low_start) * 1e-12'
.meas tran q_ref  param='(ref_end - ref_start) * 1e-12'
.meas tran q_full param='(full_end - full_start) * 1e-12'
.meas tran q_unit param='(unit_end - unit_start) * 1e-12'
.meas tran unit_ff param='q_unit / vref * 1e15'
.meas tran gain_zero param='(q_zero - q_ref) / 16 / (q_unit * (0 - vref) / vref)'
.meas tran gain_low  param='(q_low - q_ref) / 16 / (q_unit * (3 * vdd / 16 - vref) / vref)'
.meas tran gain_full param='(q_full - q_ref) / 16 / (q_unit * (15 * vdd / 16 - vref) / vref)'
.meas tran gain_error_pct param='((q_full - q_zero) / 16 / (q_unit * 15 * vdd / 16 / vref) - 1) * 100'
