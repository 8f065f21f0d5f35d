* energy window of the energy split tests, in the mac bench's form
Fmeter_vdd 0 meter_vdd Vvdd 1
Cmeter_vdd meter_vdd 0 10p
Rmeter_vdd meter_vdd 0 1G
Fmeter_vref 0 meter_vref Vvref 1
Cmeter_vref meter_vref 0 10p
Rmeter_vref meter_vref 0 1G
.ic v(meter_vdd)=0 v(meter_vref)=0
.meas tran vdd_meter_start find v(meter_vdd) at=0n
.meas tran vdd_meter_end find v(meter_vdd) at=100n
.meas tran charge_vdd param='(vdd_meter_end - vdd_meter_start) * 10e-12'
.meas tran vref_meter_start find v(meter_vref) at=0n
.meas tran vref_meter_end find v(meter_vref) at=100n
.meas tran charge_vref param='(vref_meter_end - vref_meter_start) * 10e-12'
.meas tran energy_pj param='-(charge_vdd*vdd + charge_vref*vref) / 2 * 1e12'
