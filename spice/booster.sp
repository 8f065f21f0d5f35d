* ============================================================================
* booster.sp   gate-line booster to about 1.9 vdd from vdd_drv
* ============================================================================

.subckt booster in g vdd vdd_drv vss units=19

* ---------------------------------------------------------------- widths ---
.param w_pc   = {1.5*units}
.param w_op   = {max(0.84, 0.7*units)}
.param w_oc   = {max(0.42, 0.22*units)}
.param w_on   = {max(0.42, 0.3*units)}
.param w_lp   = {max(0.42, 0.3*units)}
.param w_ln   = {max(0.42, 0.1*units)}
.param w_kp   = {max(0.84, 0.7*units)}
.param w_kn   = {max(0.42, 0.4*units)}
.param w_ks   = {max(0.42, 0.2*units)}
.param w_kh   = {max(0.42, 0.06*units)}
.param w_en   = {max(0.42, 0.15*units)}
.param w_ep   = {max(0.84, 0.2*units)}
.param w_in   = {max(0.42, 0.1*units)}
.param w_ik   = {max(0.42, 0.05*units)}
.param w_ip   = {max(0.84, 0.4*units)}
.param w_wb   = {max(0.42, 0.4*units)}
.param w_wv   = {max(0.42, 0.15*units)}
.param w_xn   = {max(0.42, 0.04*units)}
.param w_xp   = {max(0.84, 0.08*units)}

* ------------------------------------------------------------------ idle ---
* idle is high between firings and falls with in. It rises again only once
* the kick is nearly down, so g hands its charge back to the boost capacitor
* before the pull-down takes it. The NOR runs from vdd, so idle stays high in
* sleep and keeps g, lock and the kick low while vdd_drv is down.
XMin   idle    in      vss      vss      sky130_fd_pr__nfet_01v8      w={w_in} l=0.15 ad={0.29*w_in} as={0.29*w_in} pd={2*(w_in+0.29)} ps={2*(w_in+0.29)} ; idle down in 0.1 ns, starts the rise
XMik   idle    kick    vss      vss      sky130_fd_pr__nfet_01v8      w={w_ik} l=0.15 ad={0.29*w_ik} as={0.29*w_ik} pd={2*(w_ik+0.29)} ps={2*(w_ik+0.29)} ; weak, trips late on the falling kick
XMip   idle_p  in      vdd      vdd      sky130_fd_pr__pfet_01v8      w={w_ip} l=0.15 ad={0.29*w_ip} as={0.29*w_ip} pd={2*(w_ip+0.29)} ps={2*(w_ip+0.29)} ; series pull-up
XMik_p idle    kick    idle_p   vdd      sky130_fd_pr__pfet_01v8      w={w_ip} l=0.15 ad={0.29*w_ip} as={0.29*w_ip} pd={2*(w_ip+0.29)} ps={2*(w_ip+0.29)} ; hands over to the pull-down without a step in the fall

* ------------------------------------------------------------------ lock ---
XMlp   lock    idle    boot     well     sky130_fd_pr__pfet_g5v0d10v5 w={w_lp} l=0.5 ad={0.5*w_lp} as={0.5*w_lp} pd={2*(w_lp+0.5)} ps={2*(w_lp+0.5)} ; lock within 0.75 V of boot through the kick
XMln   lock    idle    vss      vss      sky130_fd_pr__nfet_g5v0d10v5 w={w_ln} l=0.5 ad={0.5*w_ln} as={0.5*w_ln} pd={2*(w_ln+0.5)} ps={2*(w_ln+0.5)} ; opens the precharge after the fall

* ------------------------------------------------------------ kick enable ---
* The native input holds the kick until lock has started to rise, so the
* precharge device is turning off before boot goes above vdd_drv. On vdd, as
* the NOR is.
XMen_l kick_b  lock    kick_n   vss      sky130_fd_pr__nfet_05v0_nvt  w={w_en} l=0.9 ad={0.5*w_en} as={0.5*w_en} pd={2*(w_en+0.5)} ps={2*(w_en+0.5)} ; native, 5 V gate for lock
XMen_i kick_n  in      vss      vss      sky130_fd_pr__nfet_01v8      w={w_en} l=0.15 ad={0.29*w_en} as={0.29*w_en} pd={2*(w_en+0.29)} ps={2*(w_en+0.29)} ; series pull-down
XMep_l kick_b  lock    vdd      vdd      sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; minimum, holds kick_b while lock is low
XMep_i kick_b  in      vdd      vdd      sky130_fd_pr__pfet_01v8      w={w_ep} l=0.15 ad={0.29*w_ep} as={0.29*w_ep} pd={2*(w_ep+0.29)} ps={2*(w_ep+0.29)} ; kick fall starts 0.1 ns after in

* ------------------------------------------------------------------ kick ---
* The kick falls through a native device with its gate at vdd_drv, whose
* current hardly moves over the corners, so the fall of g is corner-stable.
XMkp   kick    kick_b  vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8      w={w_kp} l=0.15 ad={0.29*w_kp} as={0.29*w_kp} pd={2*(w_kp+0.29)} ps={2*(w_kp+0.29)} ; kick rise sets the g rise, below 1.1 ns at ss_cold
XMkn   kick    kick_b  kick_s   vss      sky130_fd_pr__nfet_01v8      w={w_kn} l=0.15 ad={0.29*w_kn} as={0.29*w_kn} pd={2*(w_kn+0.29)} ps={2*(w_kn+0.29)} ; switch, twice the native so it never limits
XMks   kick_s  vdd_drv vss      vss      sky130_fd_pr__nfet_03v3_nvt  w={w_ks} l=0.5 ad={0.5*w_ks} as={0.5*w_ks} pd={2*(w_ks+0.5)} ps={2*(w_ks+0.5)} ; native, sets the first half of the g fall
XMkh   kick    idle    vss      vss      sky130_fd_pr__nfet_01v8      w={w_kh} l=0.15 ad={0.29*w_kh} as={0.29*w_kh} pd={2*(w_kh+0.29)} ps={2*(w_kh+0.29)} ; holds the kick down between firings, in sleep and at a cold start

* -------------------------------------------------------- boost capacitor ---
XCb    boot    kick    sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m={units} ; 206 fF a unit, 19 units give 1.895 vdd on 150 fF at ss_cold
Cwire_kick kick    vss     {1.5f*units + 1.8f*sqrt(units) + 5f} ; wire estimate, one merged bottom plate over field oxide
Cwire_boot boot    vss     5f ; wire estimate

* ------------------------------------------------------------------ well ---
* The boot PMOS share one n-well. It sits on vdd while lock is low, which
* covers sleep, the wake ramp and the time between firings, and it is joined
* to boot while in is high. vdd is never below vdd_drv, so the wake ramp
* cannot forward bias the precharge source. Once in falls the well stays near
* vdd_drv plus a threshold, above g and lock as they give their charge back.
XMxn   in_b    in      vss      vss      sky130_fd_pr__nfet_01v8      w={w_xn} l=0.15 ad={0.29*w_xn} as={0.29*w_xn} pd={2*(w_xn+0.29)} ps={2*(w_xn+0.29)} ; joins the well to boot before the kick rises
XMxp   in_b    in      vdd      vdd      sky130_fd_pr__pfet_01v8      w={w_xp} l=0.15 ad={0.29*w_xp} as={0.29*w_xp} pd={2*(w_xp+0.29)} ps={2*(w_xp+0.29)} ; parts them as the kick starts to fall
XMwv   well    lock    vdd      well     sky130_fd_pr__pfet_g5v0d10v5 w={w_wv} l=0.5 ad={0.5*w_wv} as={0.5*w_wv} pd={2*(w_wv+0.5)} ps={2*(w_wv+0.5)} ; well back at vdd within a few ns of the fall
XMwb   well    in_b    boot     well     sky130_fd_pr__pfet_g5v0d10v5 w={w_wb} l=0.5 ad={0.5*w_wb} as={0.5*w_wb} pd={2*(w_wb+0.5)} ps={2*(w_wb+0.5)} ; well within 0.28 V of boot on the rise at ff_hot
Cwire_well well vss {0.5f*(w_pc+w_op+w_lp+w_wb+w_wv)} ; wire estimate, n-well of the five PMOS at 0.5 fF per um of width

* -------------------------------------------------------------- precharge ---
XMpc   boot    lock    vdd_drv  well     sky130_fd_pr__pfet_g5v0d10v5 w={w_pc} l=0.5 ad={0.5*w_pc} as={0.5*w_pc} pd={2*(w_pc+0.5)} ps={2*(w_pc+0.5)} ; cold start, first firing within 0.5 % 20 ns after vdd_drv rises

* ---------------------------------------------------------------- output ---
XMop   g       idle    boot     well     sky130_fd_pr__pfet_g5v0d10v5 w={w_op} l=0.5 ad={0.5*w_op} as={0.5*w_op} pd={2*(w_op+0.5)} ps={2*(w_op+0.5)} ; g follows boot down within 0.4 V
XMoc   g       vdd_drv pd_mid   vss      sky130_fd_pr__nfet_05v0_nvt  w={w_oc} l=0.9 ad={0.5*w_oc} as={0.5*w_oc} pd={2*(w_oc+0.5)} ps={2*(w_oc+0.5)} ; native, sets the second half of the fall and shields XMon from g
XMon   pd_mid  idle    vss      vss      sky130_fd_pr__nfet_01v8      w={w_on} l=0.15 ad={0.29*w_on} as={0.29*w_on} pd={2*(w_on+0.29)} ps={2*(w_on+0.29)} ; switch, never limits the native

.ends booster
