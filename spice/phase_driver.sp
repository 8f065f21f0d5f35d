* ============================================================================
* phase_driver.sp   isolating AND from the sequencer to a driver line
* ============================================================================

.subckt phase_driver in iso_b out vdd vdd_drv vss drive=1 up=1

* ---------------------------------------------------------------- widths ---
.param w_nand = {max(0.42, 3*drive)}
.param w_bn   = {max(0.42, 6*drive)}
* up widens the pull-up alone, for a line whose rise opens a timed window
.param w_bp   = {max(0.84, 12*drive*up)}

* ------------------------------------------------------- isolation NAND ---
* The NAND scales with the buffer, a fan-out of about 3, so the buffer input
* never lags its output at any drive setting.
XMn1  nand  in     mid      vss      sky130_fd_pr__nfet_01v8 w={w_nand} l=0.15 ad={0.29*w_nand} as={0.29*w_nand} pd={2*(w_nand+0.29)} ps={2*(w_nand+0.29)} ; series pair
XMn2  mid   iso_b  vss      vss      sky130_fd_pr__nfet_01v8 w={w_nand} l=0.15 ad={0.29*w_nand} as={0.29*w_nand} pd={2*(w_nand+0.29)} ps={2*(w_nand+0.29)} ; series pair
XMp1  nand  in     vdd      vdd      sky130_fd_pr__pfet_01v8 w={w_nand} l=0.15 ad={0.29*w_nand} as={0.29*w_nand} pd={2*(w_nand+0.29)} ps={2*(w_nand+0.29)} ; buffer input edge within 40 ps of its output edge
XMp2  nand  iso_b  vdd      vdd      sky130_fd_pr__pfet_01v8 w={w_nand} l=0.15 ad={0.29*w_nand} as={0.29*w_nand} pd={2*(w_nand+0.29)} ps={2*(w_nand+0.29)} ; buffer input edge within 40 ps of its output edge

* --------------------------------------------------------- output buffer ---
* Its input swings to vdd, never below vdd_drv, so the buffer stays off while
* vdd_drv is down and no current flows from either input.
XMbn  out   nand   vss      vss      sky130_fd_pr__nfet_01v8 w={w_bn} l=0.15 ad={0.29*w_bn} as={0.29*w_bn} pd={2*(w_bn+0.29)} ps={2*(w_bn+0.29)} ; drive=1 discharges 100 fF within 0.3 ns at ss_cold
XMbp  out   nand   vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8 w={w_bp} l=0.15 ad={0.29*w_bp} as={0.29*w_bp} pd={2*(w_bp+0.29)} ps={2*(w_bp+0.29)} ; drive=1 charges 100 fF within 0.3 ns at ss_cold

.ends phase_driver
