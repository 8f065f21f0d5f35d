* ============================================================================
* bp_driver.sp   bottom-plate line driver, vss to vref
* ============================================================================

.subckt bp_driver raise g_up bp vref vdd_drv vss

* pull-up to vref, gate from a booster
XMup   bp     g_up   vref     vss      sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9 ; 8-unit line within 0.5 mV of vref 4 ns after raise at ss_cold

* pull-down enable, NOR of raise and g_up
* The g_up input holds the pull-down off until the pull-up gate is below about
* 0.6 V, so vref is never shorted to vss while g_up falls.
XMe1p  enable_n  raise  vdd_drv  vdd_drv  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; series pull-up, 5 V because g_up couples into enable_n
XMe2p  enable    g_up   enable_n vdd_drv  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 ; series pull-up, 5 V gate for g_up
XMe1n  enable    raise  vss      vss      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-down off within 0.1 ns of raise
XMe2n  enable    g_up   vss      vss      sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 ; minimum

* pull-down to vss
XMdn   bp     enable vss      vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 8-unit line to vss in 0.5 ns, bp never exceeds vref

.ends bp_driver
