* ============================================================================
* mac_cell.sp   weight bit with unit capacitor and switches
* ============================================================================
* The top plate carries 3.4 fF of parasitic at tt (weight 1). A weight-0 cell
* adds 1.6 fF more, because its discharge device is on and joins the mid node
* to the top plate.

.subckt mac_cell row col grp bp wl bl blb g_row g_col g_grp g_mul vdd vss

* ------------------------------------------------------------ weight bit
XMpu_q  q   qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weaker than the access device, writes at fs
XMpd_q  q   qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; cell ratio 2 against the access device
XMpu_qb qb  q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weaker than the access device, writes at fs
XMpd_qb qb  q  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; cell ratio 2 against the access device
XMax_q  bl  wl q   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, reads 100 uA at ss_cold
XMax_qb blb wl qb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, reads 100 uA at ss_cold

* ------------------------------------------------------------ unit capacitor
XC top bp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; project unit, 26.6 fF at tt
Cwire_top top vss 1.5f ; wire estimate

* ------------------------------------------------------------ switches
XMrow top g_row row vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; project switch size, 20 kohm at 15/16 vdd at ss_cold
XMcol top g_col col vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; as the row switch
XMgrp top g_grp grp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; as the row switch

* ------------------------------------------------------------ discharge
XMdis   top qb    mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, its channel loads a weight-0 top plate
XMmul   mid g_mul vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.83 l=0.5 ad=0.415 as=0.415 pd=2.66 ps=2.66 ; opening charge equal to the row switch's at every corner, gate at vdd_drv
XMclamp mid q     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds mid of a weight-1 cell at vss

* ------------------------------------------------------------ weight-1 twin
XMtwin  top q     twin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the discharge device, on for weight 1
XMtw5   twin vss  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.83 l=0.5 ad=0.415 as=0.415 pd=2.66 ps=2.66 ; drain of an off mul device
XMtw18  twin vss  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drain of an off clamp

* The mul device is wider than the row switch because the row switch opens
* between two floating nodes and leaves more of its charge on the top plate
* than a device of the same size opening against vss. g_mul swings only to
* vdd_drv, but its phase driver drops it in 0.2 ns against the booster's 1 ns,
* so more of the smaller channel charge stays on the mid node. At W = 0.6 um
* the mul device leaves 0.67 fC against 0.86 to 0.95 fC from the row switch
* at tt.
*
* Without the clamp, the mul opening charge would take the floating mid node
* of a weight-1 cell to about -0.3 V. The discharge device would then conduct
* and drain that cell's top plate for the rest of the frame.
*
* A weight-0 cell carries the mid node on its top plate through the discharge
* device. The twin gives a weight-1 cell the same node, so that the top plate's
* capacitance, and with it the column and SAR gain, does not follow the weights.

.ends mac_cell
