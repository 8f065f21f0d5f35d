* ============================================================================
* bp_driver.sp   bottom-plate line driver, vss to vref
* ============================================================================

.subckt bp_driver raise vdd bp vref vdd_drv vss units=8

* ---------------------------------------------------------------- widths ---
.param w_up = {7*units}
.param w_un = {max(0.42, 0.5*units)}
.param w_uq = {max(0.42, 0.25*units)}

* ---------------------------------------------------------------- pull-up ---
* The pull-up is a PMOS whose n-well sits on vref, driven low to raise. At rest
* its gate is at vdd, vdd/2 above its source, so it draws nothing from vref.
* Its gate inverter runs from vdd, so the pull-up stays off in sleep and
* through the wake ramp. It scales with the group, so every group's line
* rises at the same rate.
XMup   bp      up_b     vref     vref     sky130_fd_pr__pfet_01v8_lvt w={w_up} l=0.35 ad={0.29*w_up} as={0.29*w_up} pd={2*(w_up+0.29)} ps={2*(w_up+0.29)} ; 8-unit line within 0.5 mV of vref 2.6 ns after raise on 0.81 V of drive (sf)
XMun   up_b    raise    vss      vss      sky130_fd_pr__nfet_01v8     w={w_un} l=0.15 ad={0.29*w_un} as={0.29*w_un} pd={2*(w_un+0.29)} ps={2*(w_un+0.29)} ; pull-up gate, 190 fF at 8 units, down in 0.2 ns
XMuq   up_b    raise    vdd      vdd      sky130_fd_pr__pfet_01v8     w={w_uq} l=0.15 ad={0.29*w_uq} as={0.29*w_uq} pd={2*(w_uq+0.29)} ps={2*(w_uq+0.29)} ; pull-up off early on a falling raise

* ------------------------------------------------------- pull-down enable ---
* The inverter trips low, so on a rising raise the pull-down is off before the
* pull-up gate has fallen, and on a falling raise it turns on only once the
* pull-up is off.
XMep   enable  raise   vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so the inverter trips below half swing
XMen   enable  raise   vss      vss      sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-down off within 0.1 ns of raise

* -------------------------------------------------------------- pull-down ---
XMdn   bp      enable  vss      vss      sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; holds the line at vss

.ends bp_driver
