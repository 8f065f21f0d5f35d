power_gate bench: header resistance, recovery after a 10 pC draw, sleep level, leakage, wake
* ============================================================================
* power_gate.sp   header, recovery, sleep discharge and standby current
* ============================================================================
* The drivers on vdd_drv are lumped: 20 pF direct, and 36 pF of boost
* capacitors behind 150 ohm of precharge devices. vdd is ideal.
* Sequence: asleep until 10 ns, a 10 pC draw over 5 ns at 150 ns, a 1 mA
* static load from 200 ns to 240 ns, sleep from 300 ns.

.csparam supply={vdd}

* ---------------------------------------------------------------- supplies ---
Vvdd     vdd      0  {vdd}

* ------------------------------------------------------------------ stimulus ---
Vseq     seq      0  pwl 0 {vdd} 10n {vdd} 10.1n 0 300n 0 300.1n {vdd}
Rseq     seq      sleep 2k

* ------------------------------------------------------------------- circuit ---
Xgate    sleep  vdd  vdd_drv  0  power_gate
Cdomain  vdd_drv  0  20p
Rboost   vdd_drv  boost  150
Cboost   boost    0  36p
Idraw    vdd_drv  0  pwl 0 0 150n 0 150.1n 2m 155n 2m 155.1n 0
+                        200n 0 200.1n 1m 240n 1m 240.1n 0

.control
tran 20p 2.3u

let lo = 0.1*supply
let hi = 0.9*supply
let i_supply = -i(Vvdd)
meas tran t_lo    when v(vdd_drv)=lo rise=1 > /dev/null
meas tran t_hi    when v(vdd_drv)=hi rise=1 > /dev/null
meas tran i_peak  max i_supply from=10n to=40n > /dev/null
meas tran v_dip   find v(vdd_drv) at=160.05n > /dev/null
meas tran v_load  find v(vdd_drv) at=239n > /dev/null
meas tran v_sleep find v(vdd_drv) at=1.3u > /dev/null
meas tran i_leak  find i(Vvdd) at=2.3u > /dev/null

let ron_ohm = (supply - v_load)/1m
let dip_mv = (supply - v_dip)*1e3
let sleep_v = v_sleep
let leak_ua = -i_leak*1e6
let wake_ns = (t_hi - t_lo)*1e9
let inrush_ma = i_peak*1e3
print ron_ohm dip_mv sleep_v leak_ua wake_ns inrush_ma
.endc
.end
