* ============================================================================
* phase_driver.sp   isolating AND from the sequencer to a driver line
* ============================================================================

.subckt phase_driver in iso_b out vdd vdd_drv vss drive=1

* isolation NAND on vdd
XMn1  nand  in     mid   vss     sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair sized to match the pull-up
XMn2  mid   iso_b  vss   vss     sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair sized to match the pull-up
XMp1  nand  in     vdd   vdd     sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fast enough for a drive=1 buffer
XMp2  nand  iso_b  vdd   vdd     sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fast enough for a drive=1 buffer

* output buffer on vdd_drv
* Its input swings to vdd, never below vdd_drv, so the buffer stays off while
* vdd_drv is down and no current flows from either input.
XMbn  out   nand   vss      vss      sky130_fd_pr__nfet_01v8 w={max(0.42,6*drive)} l=0.15 ad={0.29*max(0.42,6*drive)} as={0.29*max(0.42,6*drive)} pd={2*(max(0.42,6*drive)+0.29)} ps={2*(max(0.42,6*drive)+0.29)} ; drive=1 discharges 100 fF within 0.3 ns at ss_cold
XMbp  out   nand   vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8 w={max(0.84,12*drive)} l=0.15 ad={0.29*max(0.84,12*drive)} as={0.29*max(0.84,12*drive)} pd={2*(max(0.84,12*drive)+0.29)} ps={2*(max(0.84,12*drive)+0.29)} ; drive=1 charges 100 fF within 0.3 ns at ss_cold

.ends phase_driver
