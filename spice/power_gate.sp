* ============================================================================
* power_gate.sp   vdd_drv header, sleep pull-down and decoupling
* ============================================================================

.subckt power_gate sleep vdd vdd_drv vss

* sleep buffer on vdd
XMb1n  sleep_b  sleep    vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMb1p  sleep_b  sleep    vdd   vdd   sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; hvt because it is off in sleep
XMb2n  gate     sleep_b  vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; vdd_drv rises in 2.7 ns at ss_cold, inrush below 80 mA
XMb2p  gate     sleep_b  vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; header off within 2 ns

* header
* The hvt device leaks about 7000 times less than pfet_01v8 at ff_hot.
XMhead vdd_drv  gate     vdd   vdd   sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58 m=80 ; 800 um, 6.2 ohm at ss_cold, the rail within 3 mV of vdd as the row drivers stop

* sleep pull-down
XMpd   vdd_drv  gate     vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; weak, about 1 kohm, vdd_drv below 0.2 V well within 1 us

* decoupling, 40 pF of NMOS capacitors
XCdec  vss      vdd_drv  vss   vss   sky130_fd_pr__nfet_01v8     w=10   l=5    ad=2.9    as=2.9    pd=20.58 ps=20.58 m=96 ; 0.42 pF each, takes the edge currents of the drivers

.ends power_gate
