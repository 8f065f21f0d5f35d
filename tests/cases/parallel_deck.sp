parallel deck: the current of one probe netlist, PROBE, with its drain at half the supply
.include PROBE
Vvdd vdd 0 {vdd}
Vg g 0 {vdd}
Vd d 0 {vdd/2}
Xp d g vdd 0 probe
.meas tran id find i(Vd) at=1n
.tran 0.1n 2n
.end
