* energy window of the energy split tests, in the mac bench's form
.meas tran charge_vdd integ i(Vvdd) from=0n to=100n
.meas tran charge_vref integ i(Vvref) from=0n to=100n
.meas tran energy_pj param='-(charge_vdd*vdd + charge_vref*vref) / 2 * 1e12'
