booster bench: four line loads, cold start, steady firing, hold, drivers
* ============================================================================
* booster.sp   boosters for every line load, with their real drivers and loads
* ============================================================================
* vdd_drv is an ideal 1 ns ramp from 0 V at t = 0, standing for the power gate,
* while vdd is up from the start. Each booster draws both through sources of
* its own, so its energy is integrated alone. The plain line capacitors stand
* for the switch gates and their wire: 150 fF (80 switches), 120 fF (64
* switches), 30 fF (reset) and 20 fF (a small line). The mul line is its phase
* driver on 64 mul gates and the column's wire estimate. The bottom-plate
* driver runs an 8-unit line from its phase driver, with vref behind 100 ohm
* and 2 pF of decoupling, and each soft driver a 1-, 2- or 4-unit line the
* same way, with a vref source of its own. Three more phase drivers have their
* own supplies:
* the one feeding the 150 fF booster, one on a 500 fF line (the row-DAC
* enable) and one on a 20 fF line (comparator clock). A phase driver at
* drive=1 runs a 100 fF line for the delay.

.csparam supply={vdd}
.csparam vref_nominal={vref}

* The 150 fF line and the 30 fF line take other loads and sizes through
* these, for the drawn array's lines.
.param load150=150f units150=19 load30=30f units30=4

* ---------------------------------------------------------------- supplies ---
Vvdd     vdd       0  {vdd}
Vphase   drv_pd    0  pwl 0 0 1n {vdd}
Vb150    drv_150   0  pwl 0 0 1n {vdd}
Vb120    drv_120   0  pwl 0 0 1n {vdd}
Vb30     drv_30    0  pwl 0 0 1n {vdd}
Vb20     drv_20    0  pwl 0 0 1n {vdd}
Va150    vdd_150   0  {vdd}
Va120    vdd_120   0  {vdd}
Va30     vdd_30    0  {vdd}
Va20     vdd_20    0  {vdd}
Vpb_a    vdd_pb    0  {vdd}
Vpb_d    drv_pb    0  pwl 0 0 1n {vdd}
Vp500_a  vdd_p500  0  {vdd}
Vp500_d  drv_p500  0  pwl 0 0 1n {vdd}
Vp20_a   vdd_p20   0  {vdd}
Vp20_d   drv_p20   0  pwl 0 0 1n {vdd}
Vmul_a   vdd_mul   0  {vdd}
Vmul_d   drv_mul   0  pwl 0 0 1n {vdd}
Vbp_a    vdd_bp    0  {vdd}
Vbp_d    drv_bp    0  pwl 0 0 1n {vdd}
Vs1_a    vdd_s1    0  {vdd}
Vs1_d    drv_s1    0  pwl 0 0 1n {vdd}
Vs2_a    vdd_s2    0  {vdd}
Vs2_d    drv_s2    0  pwl 0 0 1n {vdd}
Vs4_a    vdd_s4    0  {vdd}
Vs4_d    drv_s4    0  pwl 0 0 1n {vdd}
Viso     iso_b     0  {vdd}
Vref     vref_src  0  {vref}
Rref     vref_src  vref  100
Cref     vref      0  2p
Vref1    vref1_src 0  {vref}
Rref1    vref1_src vref1 100
Cref1    vref1     0  2p
Vref2    vref2_src 0  {vref}
Rref2    vref2_src vref2 100
Cref2    vref2     0  2p
Vref4    vref4_src 0  {vref}
Rref4    vref4_src vref4 100
Cref4    vref4     0  2p

* ------------------------------------------------------------------ stimulus ---
* Firings at 20 ns (cold), 180 ns (steady) and 340 ns (held 70 ns), 100 ps
* edges behind the 2 kohm sequencer bridge, one bridge for each driver.
Vseq     seq       0  pwl 0 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0
+                         180n 0 180.1n {vdd} 190n {vdd} 190.1n 0
+                         340n 0 340.1n {vdd} 410n {vdd} 410.1n 0
Rseq150  seq  in_150  2k
Rseq120  seq  in_120  2k
Rseq30   seq  in_30   2k
Rseq20   seq  in_20   2k
Rseqbp   seq  in_bp   2k
Rseq100  seq  in_100  2k
Rseq500  seq  in_500  2k
Rseq20l  seq  in_20l  2k
Rseqmul  seq  in_mul  2k
Rseqs1   seq  in_s1   2k
Rseqs2   seq  in_s2   2k
Rseqs4   seq  in_s4   2k

* ------------------------------------------------------------------ boosters ---
Xp150    in_150  iso_b  fire_150  vdd_pb  drv_pb  0  phase_driver drive=0.25
Xb150    fire_150  g150  vdd_150  drv_150  0  booster units={units150}
Cline150 g150  0  {load150}

Xp120    in_120  iso_b  fire_120  vdd  drv_pd  0  phase_driver drive=0.25
Xb120    fire_120  g120  vdd_120  drv_120  0  booster units=15
Cline120 g120  0  120f

Xp30     in_30   iso_b  fire_30   vdd  drv_pd  0  phase_driver drive=0.25
Xb30     fire_30   g30   vdd_30   drv_30   0  booster units={units30}
Cline30  g30   0  {load30}

Xp20     in_20   iso_b  fire_20   vdd  drv_pd  0  phase_driver drive=0.25
Xb20     fire_20   g20   vdd_20   drv_20   0  booster units=3
Cline20  g20   0  20f

* ------------------------------------------------------------------ mul line ---
Xpmul    in_mul  iso_b  g_mul  vdd_mul  drv_mul  0  phase_driver drive=0.75 up=3
XMmul    0  g_mul  0  0  sky130_fd_pr__nfet_g5v0d10v5 w=0.83 l=0.5 ad=0.415 as=0.415 pd=2.66 ps=2.66 m=64 ; the 64 mul devices of the column
Cwire_g_mul g_mul  0  189.6f  ; the drawn line (signoff extract, mactools.extracted)

* --------------------------------------------------------- bottom-plate line ---
Xpbp     in_bp   iso_b  raise     vdd_bp  drv_bp  0  phase_driver drive=0.25
Xbp      raise   vdd_bp  bp  vref  drv_bp  0  bp_driver
Xunits   bp  0  sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=8
Cwire_bp bp    0  32f  ; wire estimate, 15 % bottom-plate parasitic

* ---------------------------------------------------- soft bottom-plate lines ---
Xpbps1   in_s1   iso_b  raise_s1  vdd_s1  drv_s1  0  phase_driver drive=0.25
Xbps1    raise_s1  vdd_s1  bp_s1  vref1  drv_s1  0  bp_driver_soft units=1
Xunits1  bp_s1  0  sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Cwire_s1 bp_s1  0  4f
Xpbps2   in_s2   iso_b  raise_s2  vdd_s2  drv_s2  0  phase_driver drive=0.25
Xbps2    raise_s2  vdd_s2  bp_s2  vref2  drv_s2  0  bp_driver_soft units=2
Xunits2  bp_s2  0  sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=2
Cwire_s2 bp_s2  0  8f
Xpbps4   in_s4   iso_b  raise_s4  vdd_s4  drv_s4  0  phase_driver drive=0.25
Xbps4    raise_s4  vdd_s4  bp_s4  vref4  drv_s4  0  bp_driver_soft units=4
Xunits4  bp_s4  0  sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=4
Cwire_s4 bp_s4  0  16f

* ------------------------------------------------------------- phase drivers ---
Xp100    in_100  iso_b  line100   vdd  drv_pd  0  phase_driver drive=1
Cline100 line100  0  100f

Xp500    in_500  iso_b  line500   vdd_p500  drv_p500  0  phase_driver drive=1
Cline500 line500  0  500f

Xp20l    in_20l  iso_b  line20    vdd_p20   drv_p20   0  phase_driver drive=0.25
Cline20l line20   0  20f

.control
tran 20p 430n

* levels of the 150 fF line
meas tran first_v find v(g150) at=28n > /dev/null
meas tran level   find v(g150) at=188n > /dev/null
meas tran held    find v(g150) at=348n > /dev/null
meas tran late    find v(g150) at=408n > /dev/null

* edges of the steady firing
let lo = 0.1*level
let hi = 0.9*level
meas tran t_lo_r when v(g150)=lo rise=1 from=175n > /dev/null
meas tran t_hi_r when v(g150)=hi rise=1 from=175n > /dev/null
meas tran t_hi_f when v(g150)=hi fall=1 from=185n > /dev/null
meas tran t_lo_f when v(g150)=lo fall=1 from=185n > /dev/null

* one frame of supply charge around the steady firing
meas tran charge integ i(Vb150) from=175n to=335n > /dev/null
meas tran charge_a integ i(Va150) from=175n to=335n > /dev/null

let level_v = level
let first_level_v = first_v
let rise_ns = (t_hi_r - t_lo_r)*1e9
let fall_ns = (t_lo_f - t_hi_f)*1e9
let droop_mv = (held - late)*1e3
let energy_pj = -(charge + charge_a)*supply*1e12
print level_v first_level_v rise_ns fall_ns droop_mv energy_pj

* the other loads: level, fall and energy
meas tran level120 find v(g120) at=188n > /dev/null
meas tran level30  find v(g30)  at=188n > /dev/null
meas tran level20  find v(g20)  at=188n > /dev/null
let hi120 = 0.9*level120
let lo120 = 0.1*level120
let hi30 = 0.9*level30
let lo30 = 0.1*level30
let hi20 = 0.9*level20
let lo20 = 0.1*level20
meas tran f_hi120 when v(g120)=hi120 fall=1 from=185n > /dev/null
meas tran f_lo120 when v(g120)=lo120 fall=1 from=185n > /dev/null
meas tran f_hi30  when v(g30)=hi30   fall=1 from=185n > /dev/null
meas tran f_lo30  when v(g30)=lo30   fall=1 from=185n > /dev/null
meas tran f_hi20  when v(g20)=hi20   fall=1 from=185n > /dev/null
meas tran f_lo20  when v(g20)=lo20   fall=1 from=185n > /dev/null
meas tran q120 integ i(Vb120) from=175n to=335n > /dev/null
meas tran q30  integ i(Vb30)  from=175n to=335n > /dev/null
meas tran q20  integ i(Vb20)  from=175n to=335n > /dev/null
meas tran q120_a integ i(Va120) from=175n to=335n > /dev/null
meas tran q30_a  integ i(Va30)  from=175n to=335n > /dev/null
meas tran q20_a  integ i(Va20)  from=175n to=335n > /dev/null
let level_120_v = level120
let level_30_v = level30
let level_20_v = level20
let fall_120_ns = (f_lo120 - f_hi120)*1e9
let fall_30_ns = (f_lo30 - f_hi30)*1e9
let fall_20_ns = (f_lo20 - f_hi20)*1e9
let energy_120_pj = -(q120 + q120_a)*supply*1e12
let energy_30_pj = -(q30 + q30_a)*supply*1e12
let energy_20_pj = -(q20 + q20_a)*supply*1e12
let energy_overhead_pj = energy_20_pj
print level_120_v fall_120_ns energy_120_pj
print level_30_v fall_30_ns energy_30_pj
print level_20_v fall_20_ns energy_20_pj energy_overhead_pj

* bottom-plate line: held level, then the time from raise to within 0.5 mV
* of the nominal vref
let half = supply/2
meas tran bp_low find v(bp) at=179n > /dev/null
meas tran t_raise when v(raise)=half rise=1 from=175n > /dev/null
let bp_error = abs(v(bp) - vref_nominal)
meas tran t_settled when bp_error=0.5m fall=LAST from=175n to=188n > /dev/null
meas tran bp_end find bp_error at=188n > /dev/null
if bp_end >= 0.5m
  echo "error: the bottom-plate line is not within 0.5 mV of vref at 188 ns"
  quit 1
end
let bp_low_mv = bp_low*1e3
let bp_settle_ns = (t_settled - t_raise)*1e9
print bp_low_mv bp_settle_ns

* soft lines: each within its share of the 8-unit line's error, 4 mV over
* the units in the group, the same charge on X
meas tran t_raise_s1 when v(raise_s1)=half rise=1 from=175n > /dev/null
meas tran t_raise_s2 when v(raise_s2)=half rise=1 from=175n > /dev/null
meas tran t_raise_s4 when v(raise_s4)=half rise=1 from=175n > /dev/null
let s1_error = abs(v(bp_s1) - vref_nominal)
let s2_error = abs(v(bp_s2) - vref_nominal)
let s4_error = abs(v(bp_s4) - vref_nominal)
meas tran t_s1 when s1_error=4m fall=LAST from=175n to=188n > /dev/null
meas tran t_s2 when s2_error=2m fall=LAST from=175n to=188n > /dev/null
meas tran t_s4 when s4_error=1m fall=LAST from=175n to=188n > /dev/null
meas tran s1_end find s1_error at=188n > /dev/null
meas tran s2_end find s2_error at=188n > /dev/null
meas tran s4_end find s4_error at=188n > /dev/null
if s1_end >= 4m
  echo "error: the 1-unit soft line is not within 4 mV of vref at 188 ns"
  quit 1
end
if s2_end >= 2m
  echo "error: the 2-unit soft line is not within 2 mV of vref at 188 ns"
  quit 1
end
if s4_end >= 1m
  echo "error: the 4-unit soft line is not within 1 mV of vref at 188 ns"
  quit 1
end
let soft1_settle_ns = (t_s1 - t_raise_s1)*1e9
let soft2_settle_ns = (t_s2 - t_raise_s2)*1e9
let soft4_settle_ns = (t_s4 - t_raise_s4)*1e9
let soft_settle_ns = max(soft1_settle_ns, max(soft2_settle_ns, soft4_settle_ns))
print soft1_settle_ns soft2_settle_ns soft4_settle_ns soft_settle_ns

* soft driver energy for one raise, the phase driver included
meas tran qs1_a integ i(Vs1_a) from=175n to=335n > /dev/null
meas tran qs1_d integ i(Vs1_d) from=175n to=335n > /dev/null
meas tran qs2_a integ i(Vs2_a) from=175n to=335n > /dev/null
meas tran qs2_d integ i(Vs2_d) from=175n to=335n > /dev/null
meas tran qs4_a integ i(Vs4_a) from=175n to=335n > /dev/null
meas tran qs4_d integ i(Vs4_d) from=175n to=335n > /dev/null
let soft1_energy_pj = -(qs1_a + qs1_d)*supply*1e12
let soft2_energy_pj = -(qs2_a + qs2_d)*supply*1e12
let soft4_energy_pj = -(qs4_a + qs4_d)*supply*1e12
print soft1_energy_pj soft2_energy_pj soft4_energy_pj

* bottom-plate driver energy for one raise, drivers and gates only
meas tran qbp_a integ i(Vbp_a) from=175n to=335n > /dev/null
meas tran qbp_d integ i(Vbp_d) from=175n to=335n > /dev/null
let bp_energy_pj = -(qbp_a + qbp_d)*supply*1e12
print bp_energy_pj

* mul line: 10-90 % edges and the energy of one frame
let hi_mul = 0.9*supply
let lo_mul = 0.1*supply
meas tran m_lo_r when v(g_mul)=lo_mul rise=2 > /dev/null
meas tran m_hi_r when v(g_mul)=hi_mul rise=2 > /dev/null
meas tran m_hi_f when v(g_mul)=hi_mul fall=2 > /dev/null
meas tran m_lo_f when v(g_mul)=lo_mul fall=2 > /dev/null
meas tran qm_a integ i(Vmul_a) from=175n to=335n > /dev/null
meas tran qm_d integ i(Vmul_d) from=175n to=335n > /dev/null
let mul_rise_ps = (m_hi_r - m_lo_r)*1e12
let mul_fall_ps = (m_lo_f - m_hi_f)*1e12
let energy_mul_pj = -(qm_a + qm_d)*supply*1e12
print mul_rise_ps mul_fall_ps energy_mul_pj

* phase driver at drive=1: input half swing to 90 % of the 100 fF line
let hi_100 = 0.9*supply
let lo_100 = 0.1*supply
meas tran t_in_r  when v(seq)=half rise=1 from=175n > /dev/null
meas tran t_out_r when v(line100)=hi_100 rise=1 from=175n > /dev/null
meas tran t_in_f  when v(seq)=half fall=1 from=185n > /dev/null
meas tran t_out_f when v(line100)=lo_100 fall=1 from=185n > /dev/null
let phase_rise_ps = (t_out_r - t_in_r)*1e12
let phase_fall_ps = (t_out_f - t_in_f)*1e12
print phase_rise_ps phase_fall_ps

* phase driver energy per output transition, both supplies, one pulse
meas tran qb_a integ i(Vpb_a)   from=175n to=335n > /dev/null
meas tran qb_d integ i(Vpb_d)   from=175n to=335n > /dev/null
meas tran q5_a integ i(Vp500_a) from=175n to=335n > /dev/null
meas tran q5_d integ i(Vp500_d) from=175n to=335n > /dev/null
meas tran q2_a integ i(Vp20_a)  from=175n to=335n > /dev/null
meas tran q2_d integ i(Vp20_d)  from=175n to=335n > /dev/null
let phase_booster_pj = -(qb_a + qb_d)*supply*1e12/2
let phase_500_pj = -(q5_a + q5_d)*supply*1e12/2
let phase_20_pj = -(q2_a + q2_d)*supply*1e12/2
print phase_booster_pj phase_500_pj phase_20_pj
.endc
.end
