decision bench: comparator decision time, energy, kickback residue, input capacitance
* ============================================================================
* decision.sp   comparator decision time, energy, kickback residue, input capacitance
* ============================================================================

* The main comparator sees -overdrive at the rising edges at 5 and 15 ns,
* +overdrive at 25 ns and -overdrive at 35 ns, so out rises after the edge at
* 25 ns and falls after the edge at 35 ns. Its inputs float on the array load
* from 1 ns before each edge to 3 ns after it, as the SAR nodes do. skew_test
* is an input offset that adds to the overdrive of the rising decision and
* takes from the falling one.
*
* Two more comparators sit in reset with floating inputs at vref and at
* 0.9 vdd, see one clock cycle from 50 ns and are then measured for the
* voltage left on their inputs and for their input capacitance in reset.

.param overdrive=5m
.param skew_test=0
.param period=10n
.param first_edge=5n
.param test_charge=10f

.csparam vdd_v={vdd}
.csparam half_v={vdd/2}
.csparam period_s={period}
.csparam test_charge_c={test_charge}

.model hold_switch sw vt=0.5 vh=0.1 ron=2k roff=1e15

* ------------------------------------------------------------ supplies
* Separate sources so that each comparator and the clock drivers can be
* metered alone.
Vvss      vss       0 0
Vvdd_main vdd_main  0 {vdd}
Vvdd_clk  vdd_clk   0 {vdd}
Vvdd_rest vdd_rest  0 {vdd}

* ------------------------------------------------------------ clocks
* Stand-ins for the phase driver: an inverter of 1 um / 2 um behind a small
* one, from a 100 ps edge.
Vclock clock_source 0 PULSE(0 {vdd} {first_edge} 100p 100p {period/2-100p} {period})
Xpre_n  clock_b clock_source vss      vss      sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpre_p  clock_b clock_source vdd_rest vdd_rest sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xdrv_n  clk     clock_b      vss      vss      sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xdrv_p  clk     clock_b      vdd_clk  vdd_clk  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
Cwire_clk clk vss 5f ; wire estimate

Vclock_rest rest_source 0 PULSE(0 {vdd} 50n 100p 100p {period/2-100p} 1)
Xrest_pre_n rest_b   rest_source vss      vss      sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrest_pre_p rest_b   rest_source vdd_rest vdd_rest sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xrest_drv_n clk_rest rest_b      vss      vss      sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xrest_drv_p clk_rest rest_b      vdd_rest vdd_rest sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* ------------------------------------------------------------ main comparator
Vsource_p source_p 0 PWL(0 {vref-overdrive/2} 17n {vref-overdrive/2} 17.1n {vref+overdrive/2} 27n {vref+overdrive/2} 27.1n {vref-overdrive/2})
Vsource_n source_n 0 PWL(0 {vref+overdrive/2} 17n {vref+overdrive/2} 17.1n {vref-overdrive/2} 27n {vref-overdrive/2} 27.1n {vref+overdrive/2})
Vskew     shifted_p source_p {skew_test}
Vhold     hold 0 PULSE(1 0 {first_edge-1n} 10p 10p 4n {period})
Shold_p   shifted_p inp hold 0 hold_switch
Shold_n   source_n  inn hold 0 hold_switch
Carray_p  inp vss 500f
Carray_n  inn vss 500f

Xcomparator inp inn clk out vdd_main vss comparator
Cbridge_out out vss 5f  ; adc_bridge input
Cwire_out   out vss 10f ; wire estimate

* ------------------------------------------------------------ residue comparators
* Inputs float from 40 ns. A current pulse of test_charge in reset, into inp at
* 62 ns and into inn at 66 ns, gives the capacitance of each input.
Vrelease  release 0 PWL(0 1 40n 1 40.01n 0)
Vlow_p    low_source_p  0 {vref+overdrive/2}
Vlow_n    low_source_n  0 {vref-overdrive/2}
Vhigh_p   high_source_p 0 {0.9*vdd+overdrive/2}
Vhigh_n   high_source_n 0 {0.9*vdd-overdrive/2}
Slow_p    low_source_p  low_p  release 0 hold_switch
Slow_n    low_source_n  low_n  release 0 hold_switch
Shigh_p   high_source_p high_p release 0 hold_switch
Shigh_n   high_source_n high_n release 0 hold_switch
Carray_low_p  low_p  vss 500f
Carray_low_n  low_n  vss 500f
Carray_high_p high_p vss 500f
Carray_high_n high_n vss 500f
Itest_low_p  0 low_p  PWL(0 0 62n 0 62.01n {test_charge/1n} 63n {test_charge/1n} 63.01n 0)
Itest_low_n  0 low_n  PWL(0 0 66n 0 66.01n {test_charge/1n} 67n {test_charge/1n} 67.01n 0)
Itest_high_p 0 high_p PWL(0 0 62n 0 62.01n {test_charge/1n} 63n {test_charge/1n} 63.01n 0)
Itest_high_n 0 high_n PWL(0 0 66n 0 66.01n {test_charge/1n} 67n {test_charge/1n} 67.01n 0)

Xlow  low_p  low_n  clk_rest out_low  vdd_rest vss comparator
Xhigh high_p high_n clk_rest out_high vdd_rest vss comparator
Cload_low  out_low  vss 15f ; adc_bridge input and wire
Cload_high out_high vss 15f ; adc_bridge input and wire

* The default reltol leaves a few uV of numerical error on a floating node,
* more than the residue itself, so it is tightened.
.option reltol=1e-5
.tran 5p 70n

.control
run

* decision time from the comparator's clk pin
meas tran edge_rise when v(clk)=$&half_v rise=3 > /dev/null
meas tran edge_fall when v(clk)=$&half_v rise=4 > /dev/null
meas tran out_rise  when v(out)=$&half_v rise=1 td=$&edge_rise > /dev/null
meas tran out_fall  when v(out)=$&half_v fall=1 td=$&edge_fall > /dev/null
let rise_ns = (out_rise - edge_rise)*1e9
let fall_ns = (out_fall - edge_fall)*1e9
let worst_ns = fall_ns
if rise_ns > fall_ns
  let worst_ns = rise_ns
end

* energy of the two decisions and their resets
let start = edge_rise - 1n
let stop = edge_rise + 2*period_s - 1n
meas tran charge_main  integ i(vvdd_main) from=$&start to=$&stop > /dev/null
meas tran charge_clock integ i(vvdd_clk)  from=$&start to=$&stop > /dev/null
let energy = -charge_main*vdd_v/2*1e15
let clock_energy = -charge_clock*vdd_v/2*1e15

* residue after one cycle
meas tran low_p_before  find v(low_p)  at=49.5n > /dev/null
meas tran low_p_after   find v(low_p)  at=59.5n > /dev/null
meas tran low_n_before  find v(low_n)  at=49.5n > /dev/null
meas tran low_n_after   find v(low_n)  at=59.5n > /dev/null
meas tran high_p_before find v(high_p) at=49.5n > /dev/null
meas tran high_p_after  find v(high_p) at=59.5n > /dev/null
meas tran high_n_before find v(high_n) at=49.5n > /dev/null
meas tran high_n_after  find v(high_n) at=59.5n > /dev/null
let residue_low_p = (low_p_after - low_p_before)*1e6
let residue_low_n = (low_n_after - low_n_before)*1e6
let residue_high_p = (high_p_after - high_p_before)*1e6
let residue_high_n = (high_n_after - high_n_before)*1e6

* input capacitance in reset
meas tran low_p_step  find v(low_p)  at=65n > /dev/null
meas tran low_n_step  find v(low_n)  at=69n > /dev/null
meas tran high_p_step find v(high_p) at=65n > /dev/null
meas tran high_n_step find v(high_n) at=69n > /dev/null
meas tran low_p_ref   find v(low_p)  at=61.5n > /dev/null
meas tran low_n_ref   find v(low_n)  at=65n > /dev/null
meas tran high_p_ref  find v(high_p) at=61.5n > /dev/null
meas tran high_n_ref  find v(high_n) at=65n > /dev/null
let cin_low_p = (test_charge_c/(low_p_step - low_p_ref) - 500f)*1e15
let cin_low_n = (test_charge_c/(low_n_step - low_n_ref) - 500f)*1e15
let cin_high_p = (test_charge_c/(high_p_step - high_p_ref) - 500f)*1e15
let cin_high_n = (test_charge_c/(high_n_step - high_n_ref) - 500f)*1e15

echo "delay_ns = $&worst_ns"
echo "delay_rise_ns = $&rise_ns"
echo "delay_fall_ns = $&fall_ns"
echo "energy_fj = $&energy"
echo "clock_energy_fj = $&clock_energy"
echo "residue_low_p_uv = $&residue_low_p"
echo "residue_low_n_uv = $&residue_low_n"
echo "residue_high_p_uv = $&residue_high_p"
echo "residue_high_n_uv = $&residue_high_n"
echo "cin_low_p_ff = $&cin_low_p"
echo "cin_low_n_ff = $&cin_low_n"
echo "cin_high_p_ff = $&cin_high_p"
echo "cin_high_n_ff = $&cin_high_n"
.endc

.end
