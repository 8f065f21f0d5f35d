* ============================================================================
* offset.inc   comparator input offset from a slow differential ramp about
*              the common mode centre, which the deck that includes it sets
* ============================================================================

* The difference inp - inn ramps from -span to +span over a fixed number of
* 10 ns cycles, so every decision sees a new value. The offset is taken
* halfway between the last decision that gives 0 and the first that gives 1.
* The ramp lags behind its source by 1 ns through the source impedance, which
* is 0.05 mV at the default span.

.param vos_test=0
.param span=40m
.param cycles=160
.param period=10n
.param first_edge=5n

.csparam span_v={span}
.csparam step_v={2*span/cycles}
.csparam period_s={period}
.csparam first_edge_s={first_edge}
.csparam half_v={vdd/2}

* ------------------------------------------------------------ supplies
Vvdd_drv vdd_drv 0 {vdd}
Vvss     vss     0 0

* ------------------------------------------------------------ clock
* Stand-in for the phase driver: an inverter of 1 um / 2 um on vdd_drv behind
* a small one, from a 100 ps edge. The comparator evaluates from each rising
* edge, the first at first_edge.
Vclock clock_source 0 PULSE(0 {vdd} {first_edge} 100p 100p {period/2-100p} {period})
Xpre_n  clock_b clock_source vss     vss     sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpre_p  clock_b clock_source vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xdrv_n  clk     clock_b      vss     vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xdrv_p  clk     clock_b      vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
Cwire_clk clk vss 5f ; wire estimate

* ------------------------------------------------------------ inputs
* Each side carries the array load of 500 fF behind 2 kohm. vos_test sits in
* series with inp so that the trip point moves by exactly vos_test.
Vramp_p ramp_p 0 PWL(0 {centre-span/2} {cycles*period} {centre+span/2})
Vramp_n ramp_n 0 PWL(0 {centre+span/2} {cycles*period} {centre-span/2})
Vvos    ramp_p shifted_p {vos_test}
Rsource_p shifted_p inp 2k
Rsource_n ramp_n    inn 2k
Carray_p inp vss 500f
Carray_n inn vss 500f

* ------------------------------------------------------------ comparator
Xcomparator inp inn clk out vdd_drv vss comparator
Cbridge_out out vss 5f  ; adc_bridge input
Cwire_out   out vss 10f ; wire estimate

.tran 50p {cycles*period}

.control
run

* The search starts after the first decision, so an output that is already 1
* there, or never turns to 1, fails the measurement.
let search_from = first_edge_s + period_s/2
meas tran flip when v(out)=$&half_v rise=1 td=$&search_from > /dev/null
let edge = floor((flip - first_edge_s)/period_s)
let offset = (-span_v + step_v*edge)*1000
* The common mode is read 0.2 ns before the clock edge that flipped out,
* before evaluation draws the inputs down.
let before_edge = first_edge_s + period_s*edge - 0.2n
meas tran inp_at_edge find v(inp) at=$&before_edge > /dev/null
meas tran inn_at_edge find v(inn) at=$&before_edge > /dev/null
let centre_v = (inp_at_edge + inn_at_edge)/2
echo "offset_mv = $&offset"
echo "centre_v = $&centre_v"
.endc
