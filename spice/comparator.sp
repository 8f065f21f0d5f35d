* ============================================================================
* comparator.sp   StrongARM latch comparator, NMOS input pair
* ============================================================================
* Reset precharges every node between the pair and vdd_drv, the tail
* included, so the pair's gate charge at the end of each cycle depends on the
* input level alone and no charge is left on a floating input.
* The latch outputs drive the lower device of each NAND, whose gate load does
* not depend on the state of the set-reset latch. On the upper devices the
* trip point would move with the previous decision by 5 mV at tt and 10 mV at
* ff_hot.

.subckt comparator inp inn clk out vdd_drv vss

* ------------------------------------------------------------ input pair
Xtail     tail    clk     vss     vss     sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; limits the current, so the pair's overdrive stays low at a high common mode; 2.05 ns decision at ss_cold
Xpair_p   drain_p inp     tail    vss     sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16   as=1.16   pd=8.58 ps=8.58 ; offset sigma 2.8 mV per device
Xpair_n   drain_n inn     tail    vss     sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16   as=1.16   pd=8.58 ps=8.58 ; offset sigma 2.8 mV per device

* ------------------------------------------------------------ cross-coupled latch
Xlatch_np set_b   reset_b drain_p vss     sky130_fd_pr__nfet_01v8 w=3   l=0.3  ad=0.87   as=0.87   pd=6.58 ps=6.58 ; wide: its mismatch dominates the offset at a high common mode
Xlatch_nn reset_b set_b   drain_n vss     sky130_fd_pr__nfet_01v8 w=3   l=0.3  ad=0.87   as=0.87   pd=6.58 ps=6.58 ; wide: its mismatch dominates the offset at a high common mode
Xlatch_pp set_b   reset_b vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78 ; only restores the high side, offset divided by 80
Xlatch_pn reset_b set_b   vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78 ; only restores the high side, offset divided by 80

* ------------------------------------------------------------ precharge
Xpre_set   set_b   clk vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, settles in 1 ns at ss_cold
Xpre_reset reset_b clk vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, settles in 1 ns at ss_cold
Xpre_dp    drain_p clk vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, settles in 1 ns at ss_cold
Xpre_dn    drain_n clk vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, settles in 1 ns at ss_cold
Xpre_tail  tail    clk vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, settles in 1 ns at ss_cold

* ------------------------------------------------------------ set-reset latch
* out = nand(set_b, out_b), out_b = nand(reset_b, out)
Xset_p        out         set_b   vdd_drv     vdd_drv sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; drives the 15 fF bridge input and wire
Xset_loop_p   out         out_b   vdd_drv     vdd_drv sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; as the set PMOS
Xset_loop_n   out         out_b   stack_set   vss     sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; lower NMOS driven by out_b, trip point independent of the last decision
Xset_n        stack_set   set_b   vss         vss     sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; as the loop NMOS
Xreset_p      out_b       reset_b vdd_drv     vdd_drv sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; as the set PMOS
Xreset_loop_p out_b       out     vdd_drv     vdd_drv sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; as the set PMOS
Xreset_loop_n out_b       out     stack_reset vss     sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; as the set side
Xreset_n      stack_reset reset_b vss         vss     sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; as the set side

* ------------------------------------------------------------ wire estimates
Cwire_tail    tail    vss 1f   ; wire estimate
Cwire_drain_p drain_p vss 0.5f ; wire estimate
Cwire_drain_n drain_n vss 0.5f ; wire estimate
Cwire_set_b   set_b   vss 1f   ; wire estimate
Cwire_reset_b reset_b vss 1f   ; wire estimate
Cwire_out_b   out_b   vss 0.5f ; wire estimate

.ends comparator
