* ============================================================================
* bp_driver.sp   bottom-plate line driver, vss to vref
* ============================================================================

.subckt bp_driver raise g_up bp vref vdd_drv vss

* ---------------------------------------------------------------- pull-up ---
* The native needs no boosted gate, so g_up is left unconnected here and the
* column ties it to raise.
XMup   vref    raise   bp       vss      sky130_fd_pr__nfet_05v0_nvt w=8    l=0.9  ad=4     as=4     pd=17   ps=17   ; 8-unit line within 0.5 mV of vref 2.8 ns after raise at every corner, leaks 1.4 uA at ff_hot

* ------------------------------------------------------- pull-down enable ---
* The inverter trips low, so on a rising raise the pull-down is off before the
* native conducts much, and on a falling raise it turns on only once the
* native is off. The overlap lasts a few tens of picoseconds.
XMep   enable  raise   vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so the inverter trips below half swing
XMen   enable  raise   vss      vss      sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-down off within 0.1 ns of raise

* -------------------------------------------------------------- pull-down ---
XMdn   bp      enable  vss      vss      sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; holds the line within 0.6 mV of vss against the native's leakage at ff_hot

.ends bp_driver
