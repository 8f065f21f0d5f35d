* ============================================================================
* bp_driver_soft.sp   bottom-plate driver with a soft edge, small groups
* ============================================================================

.subckt bp_driver_soft raise vdd bp vref vdd_drv vss units=1

* ---------------------------------------------------------------- sizes ---
* A smaller group settles to a looser share of the 8-unit line's error, so
* its edge is slower and its bypass later.
.param r_unit  = {30 - 2.5*units}
.param l_limit = {(1000*r_unit - 690)/929 - 0.25}
.param w_delay = {4.86 - 0.675*units}
.param w_up    = {3.5*units}
.param w_by    = {7*units}
.param w_un    = {max(0.42, 0.5*units)}
.param w_uq    = {max(0.42, 0.25*units)}
.param w_nand  = {max(0.42, units)}

* ------------------------------------------------------------ soft pull-up ---
* The pull-up reaches the line through r_unit kohm a unit, so the line rises
* with a time constant of 0.6 ns (4 units) to 0.8 ns (1 unit) at tt, slowly
* enough for the cell top plates on it to follow through their regroup
* switches.
XMup   limit   up_b     vref     vref     sky130_fd_pr__pfet_01v8_lvt w={w_up} l=0.35 ad={0.29*w_up} as={0.29*w_up} pd={2*(w_up+0.29)} ps={2*(w_up+0.29)} ; 3.5 um a unit, 2 kohm at 1 unit, small against the resistor
XRlimit limit  bp       vss      sky130_fd_pr__res_high_po w=0.35 l={l_limit} m={units} ; one segment a unit, 27.5 kohm at 1 unit down to 20 kohm at 4
XMun   up_b    raise    vss      vss      sky130_fd_pr__nfet_01v8     w={w_un} l=0.15 ad={0.29*w_un} as={0.29*w_un} pd={2*(w_un+0.29)} ps={2*(w_un+0.29)} ; pull-up on within 0.2 ns of raise
XMuq   up_b    raise    vdd      vdd      sky130_fd_pr__pfet_01v8     w={w_uq} l=0.15 ad={0.29*w_uq} as={0.29*w_uq} pd={2*(w_uq+0.29)} ps={2*(w_uq+0.29)} ; holds the pull-up off at vdd, in sleep too

* ------------------------------------------------------------------ delay ---
* A native sink discharges delay from vdd at a current that hardly moves over
* the corners, and the inverter trips near the NMOS threshold, which is
* highest where the sink is slowest. The bypass closes 0.9 ns (4 units) to
* 1.4 ns (1 unit) after raise at tt, at most 30 % later at ss_cold and 14 %
* earlier at ff_hot.
XMdp   delay   raise    vdd      vdd      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, little charge into delay as raise turns it off, recharges it after the keeper is on
XMds   delay   raise    sink     vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; small, so its channel charge hardly moves delay
XMdk   sink    vdd_drv  vss      vss      sky130_fd_pr__nfet_05v0_nvt w=0.84 l=4    ad=0.42   as=0.42   pd=2.84 ps=2.84 ; native with its gate at vdd_drv, long, so its drain hardly matters
XMdc   vss     delay    vss      vss      sky130_fd_pr__nfet_01v8     w={w_delay} l=0.6 ad={0.29*w_delay} as={0.29*w_delay} pd={2*(w_delay+0.29)} ps={2*(w_delay+0.29)} ; gate capacitor, 9 to 22 fF, sets the delay; 10 % below its first width so the soft lines settle at ss, 1.62 V, 85 C
XMin   delay_b delay    vss      vss      sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; trips near the NMOS threshold
XMip   delay_b delay    vdd      vdd      sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 ; high Vt, its gate sits at vdd through sleep; weaker than the NMOS, drives the NAND

* ----------------------------------------------------------------- bypass ---
* The bypass joins the line to vref once delay has tripped and finishes the
* settling. The NAND opens it as soon as raise falls.
XMby   bp      bypass_b vref     vref     sky130_fd_pr__pfet_01v8_lvt w={w_by} l=0.35 ad={0.29*w_by} as={0.29*w_by} pd={2*(w_by+0.29)} ps={2*(w_by+0.29)} ; as the fast driver's pull-up, 7 um a unit
XMbn2  bypass_b raise   nand_mid vss      sky130_fd_pr__nfet_01v8     w={w_nand} l=0.15 ad={0.29*w_nand} as={0.29*w_nand} pd={2*(w_nand+0.29)} ps={2*(w_nand+0.29)} ; bypass gate down in 0.2 ns
XMbn1  nand_mid delay_b vss      vss      sky130_fd_pr__nfet_01v8     w={w_nand} l=0.15 ad={0.29*w_nand} as={0.29*w_nand} pd={2*(w_nand+0.29)} ps={2*(w_nand+0.29)} ; below the raise input, so the bypass gate does not couple into delay_b
XMbk   nand_mid up_b    vss      vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds nand_mid once raise has fallen
XMbp1  bypass_b delay_b vdd      vdd      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; only holds the bypass off before the trip
XMbp2  bypass_b raise   vdd      vdd      sky130_fd_pr__pfet_01v8     w={w_nand} l=0.15 ad={0.29*w_nand} as={0.29*w_nand} pd={2*(w_nand+0.29)} ps={2*(w_nand+0.29)} ; bypass off before the pull-down turns on

* ------------------------------------------------------- pull-down enable ---
XMep   enable  raise   vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so the inverter trips below half swing
XMen   enable  raise   vss      vss      sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-down off within 0.1 ns of raise

* -------------------------------------------------------------- pull-down ---
XMdn   bp      enable  vss      vss      sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; holds the line at vss

.ends bp_driver_soft
