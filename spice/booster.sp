* ============================================================================
* booster.sp   gate-line booster to about 1.9 vdd from vdd_drv
* ============================================================================

.subckt booster in g vdd_drv vss units=28

* input buffer
XMi1n  fire_b       in           vss        vss      sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; holds fire_b against the level-shifter gate it drives
XMi1p  fire_b       in           vdd_drv    vdd_drv  sky130_fd_pr__pfet_01v8       w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; balanced edges
XMi2n  fire         fire_b       vss        vss      sky130_fd_pr__nfet_01v8       w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the level shifter, the delay and the hold gate
XMi2p  fire         fire_b       vdd_drv    vdd_drv  sky130_fd_pr__pfet_01v8       w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; balanced edges

* kick delay, lets the precharge device turn off first
XMd1n  late_b       fire         vss        vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMd1p  late_b       fire         vdd_drv    vdd_drv  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
XMd2n  late         late_b       vss        vss      sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; holds late against the NOR it drives
XMd2p  late         late_b       vdd_drv    vdd_drv  sky130_fd_pr__pfet_01v8       w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; balanced edges

* kick enable, held until g is down
* The g inputs are 5 V devices because g reaches 2 vdd. The kick falls only
* once g is below about 0.5 V, so the output PMOS drain never rises above its well.
XMk1p  kick_stack   late         vdd_drv    vdd_drv  sky130_fd_pr__pfet_g5v0d10v5  w=2 l=0.5 ad=1.0 as=1.0 pd=5.0 ps=5.0 ; series pull-up, 5 V because g couples into kick_stack
XMk2p  kick_b       g            kick_stack vdd_drv  sky130_fd_pr__pfet_g5v0d10v5  w=2 l=0.5 ad=1.0 as=1.0 pd=5.0 ps=5.0 ; series pull-up, g sense
XMk1n  kick_b       late         vss        vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMk2n  kick_b       g            vss        vss      sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; minimum, g sense

* kick driver
XMa1n  kick1        kick_b       vss        vss      sky130_fd_pr__nfet_01v8       w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; taper stage
XMa1p  kick1        kick_b       vdd_drv    vdd_drv  sky130_fd_pr__pfet_01v8       w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; taper stage
XMa2n  kick2        kick1        vss        vss      sky130_fd_pr__nfet_01v8       w={max(0.42,0.1*units)} l=0.15 ad={0.29*max(0.42,0.1*units)} as={0.29*max(0.42,0.1*units)} pd={2*(max(0.42,0.1*units)+0.29)} ps={2*(max(0.42,0.1*units)+0.29)} ; taper stage
XMa2p  kick2        kick1        vdd_drv    vdd_drv  sky130_fd_pr__pfet_01v8       w={max(0.84,0.2*units)} l=0.15 ad={0.29*max(0.84,0.2*units)} as={0.29*max(0.84,0.2*units)} pd={2*(max(0.84,0.2*units)+0.29)} ps={2*(max(0.84,0.2*units)+0.29)} ; taper stage
XMa3n  kick         kick2        vss        vss      sky130_fd_pr__nfet_01v8       w={max(0.42,0.4*units)} l=0.15 ad={0.29*max(0.42,0.4*units)} as={0.29*max(0.42,0.4*units)} pd={2*(max(0.42,0.4*units)+0.29)} ps={2*(max(0.42,0.4*units)+0.29)} ; kick fall after g is down, not timing critical
XMa3p  kick         kick2        vdd_drv    vdd_drv  sky130_fd_pr__pfet_01v8       w={max(0.84,0.8*units)} l=0.15 ad={0.29*max(0.84,0.8*units)} as={0.29*max(0.84,0.8*units)} pd={2*(max(0.84,0.8*units)+0.29)} ps={2*(max(0.84,0.8*units)+0.29)} ; kick rise sets the g rise, 0.65 ns at 150 fF

* boost capacitor
XCb      boot    kick    sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m={units} ; 206 fF a unit, 28 units give 1.91 vdd on 150 fF at ss_cold
Cwire_kick kick  vss     {6f*units}   ; wire estimate, bottom plate (met3) to substrate
Cwire_boot boot  vss     {5f+0.5f*units} ; wire estimate

* precharge hold, fire or delayed kick
XMh1n  kick_late_b  kick         vss        vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMh1p  kick_late_b  kick         vdd_drv    vdd_drv  sky130_fd_pr__pfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum
XMh2n  kick_late    kick_late_b  vss        vss      sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; holds kick_late against the NOR it drives
XMh2p  kick_late    kick_late_b  vdd_drv    vdd_drv  sky130_fd_pr__pfet_01v8       w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; balanced edges
XMh3p  hold_stack   fire         vdd_drv    vdd_drv  sky130_fd_pr__pfet_01v8       w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pull-up
XMh4p  hold_n       kick_late    hold_stack vdd_drv  sky130_fd_pr__pfet_01v8       w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pull-up
XMh3n  hold_n       fire         vss        vss      sky130_fd_pr__nfet_01v8       w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fast hold on the rising edge
XMh4n  hold_n       kick_late    vss        vss      sky130_fd_pr__nfet_01v8       w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMh5n  hold         hold_n       vss        vss      sky130_fd_pr__nfet_01v8       w={max(0.42,0.05*units)} l=0.15 ad={0.29*max(0.42,0.05*units)} as={0.29*max(0.42,0.05*units)} pd={2*(max(0.42,0.05*units)+0.29)} ps={2*(max(0.42,0.05*units)+0.29)} ; taper stage
XMh5p  hold         hold_n       vdd_drv    vdd_drv  sky130_fd_pr__pfet_01v8       w={max(0.84,0.1*units)} l=0.15 ad={0.29*max(0.84,0.1*units)} as={0.29*max(0.84,0.1*units)} pd={2*(max(0.84,0.1*units)+0.29)} ps={2*(max(0.84,0.1*units)+0.29)} ; taper stage
XMh6n  hold_b       hold         vss        vss      sky130_fd_pr__nfet_01v8       w={max(0.42,0.2*units)} l=0.15 ad={0.29*max(0.42,0.2*units)} as={0.29*max(0.42,0.2*units)} pd={2*(max(0.42,0.2*units)+0.29)} ps={2*(max(0.42,0.2*units)+0.29)} ; holds hold_b against the lock swing coupled through the gates it drives
XMh6p  hold_b       hold         vdd_drv    vdd_drv  sky130_fd_pr__pfet_01v8       w={max(0.84,0.4*units)} l=0.15 ad={0.29*max(0.84,0.4*units)} as={0.29*max(0.84,0.4*units)} pd={2*(max(0.84,0.4*units)+0.29)} ps={2*(max(0.84,0.4*units)+0.29)} ; holds hold_b against the lock swing

* output level shifter, supplied from boot
XMs1n  sel_b        fire         vss        vss      sky130_fd_pr__nfet_g5v0d10v5  w=2 l=0.5 ad=1.0 as=1.0 pd=5.0 ps=5.0 ; overrides XMs1p while boot is still at vdd
XMs2n  sel          fire_b       vss        vss      sky130_fd_pr__nfet_g5v0d10v5  w=1 l=0.5 ad=0.5 as=0.5 pd=3.0 ps=3.0 ; overrides XMs2p at full boost
XMs1p  sel_b        sel          boot       boot     sky130_fd_pr__pfet_g5v0d10v5  w=1 l=0.5 ad=0.5 as=0.5 pd=3.0 ps=3.0 ; turns the output PMOS off within 0.2 ns
XMs2p  sel          sel_b        boot       boot     sky130_fd_pr__pfet_g5v0d10v5  w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; weak keeper

* output
* The pull-down gate swings to boot, so the fall rate hardly moves with corner.
XMop   g            sel_b        boot       boot     sky130_fd_pr__pfet_g5v0d10v5  w={max(0.84,0.25*units)} l=0.5 ad={0.5*max(0.84,0.25*units)} as={0.5*max(0.84,0.25*units)} pd={2*(max(0.84,0.25*units)+0.5)} ps={2*(max(0.84,0.25*units)+0.5)} ; charge transfer to g well inside the kick edge
XMon   g            sel_b        vss        vss      sky130_fd_pr__nfet_g5v0d10v5  w={max(0.42,0.05*units)} l={0.5*max(1,11.2/units)} ad={0.5*max(0.42,0.05*units)} as={0.5*max(0.42,0.05*units)} pd={2*(max(0.42,0.05*units)+0.5)} ps={2*(max(0.42,0.05*units)+0.5)} ; fall about 1 ns, W/L scales with the load

* precharge gate, an inverter supplied from boot
* hold is low only while boot is at or below vdd_drv, so a vdd_drv-level input
* turns the pull-up off and no level shifter is needed here.
XMlp   lock         hold_b       boot       boot     sky130_fd_pr__pfet_g5v0d10v5  w={max(0.42,0.375*units)} l=0.5 ad={0.5*max(0.42,0.375*units)} as={0.5*max(0.42,0.375*units)} pd={2*(max(0.42,0.375*units)+0.5)} ps={2*(max(0.42,0.375*units)+0.5)} ; lock must track boot through the kick
XMln   lock         hold_b       vss        vss      sky130_fd_pr__nfet_g5v0d10v5  w={max(0.42,0.25*units)} l=0.5 ad={0.5*max(0.42,0.25*units)} as={0.5*max(0.42,0.25*units)} pd={2*(max(0.42,0.25*units)+0.5)} ps={2*(max(0.42,0.25*units)+0.5)} ; turns the precharge on after the kick

* precharge and well switch
* Only a PMOS with its gate at 0 V brings boot to the full vdd_drv from cold
* within 20 ns. Its well is switched to boot before every kick and back to
* vdd_drv after it. No junction is forward biased by more than 0.35 V, except
* during a 1 ns wake ramp, when the well lags vdd_drv by up to 0.7 V for less
* than a nanosecond.
XMpc   boot         lock         vdd_drv    well     sky130_fd_pr__pfet_g5v0d10v5  w={2.5*units} l=0.5 ad={0.5*2.5*units} as={0.5*2.5*units} pd={2*(2.5*units+0.5)} ps={2*(2.5*units+0.5)} ; cold start, boot within 0.5 % 20 ns after the header closes at sf
XMdi   vdd_drv      vdd_drv      boot       vss      sky130_fd_pr__nfet_g5v0d10v5  w={0.5*units} l=0.5 ad={0.5*0.5*units} as={0.5*0.5*units} pd={2*(0.5*units+0.5)} ps={2*(0.5*units+0.5)} ; cold start, takes boot to vdd_drv minus a threshold at no cost per firing
XMw1   well         lock         vdd_drv    well     sky130_fd_pr__pfet_g5v0d10v5  w={max(0.42,0.15*units)} l=0.5 ad={0.5*max(0.42,0.15*units)} as={0.5*max(0.42,0.15*units)} pd={2*(max(0.42,0.15*units)+0.5)} ps={2*(max(0.42,0.15*units)+0.5)} ; well to vdd_drv while idle
XMw2   well         sel_b        boot       well     sky130_fd_pr__pfet_g5v0d10v5  w={max(0.42,0.15*units)} l=0.5 ad={0.5*max(0.42,0.15*units)} as={0.5*max(0.42,0.15*units)} pd={2*(max(0.42,0.15*units)+0.5)} ps={2*(max(0.42,0.15*units)+0.5)} ; well follows boot through the kick

.ends booster
