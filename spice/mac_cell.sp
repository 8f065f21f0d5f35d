* ============================================================================
* mac_cell.sp   weight bit with unit capacitor and switches
* ============================================================================
* Areas and perimeters are those of the drawn cell. Diffusions on the top
* plate are shared in pairs: XMrow with XMcol, XMdis with XMtwin, XMdisp with
* XMtwinp. XMdis and XMtwin share mid and twin with XMclamp and XMtw18 across
* 0.415 um, the kit's distance between a low-Vt gate and a regular one, and
* XMmul and XMtw5 share their vss diffusion. The top plate's wiring comes from
* the extracted array.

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

* ------------------------------------------------------------ switches
XMrow top g_row row vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.087 as=0.174 pd=0.89 ps=1.78 ; project switch size, 20 kohm at 15/16 vdd at ss_cold
XMcol top g_col col vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.087 as=0.174 pd=0.89 ps=1.78 ; as the row switch, top diffusion shared with it
XMgrp top g_grp grp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; as the row switch

* ------------------------------------------------------------ discharge
XMdis   top qb    mid  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.08715 pd=0.71 ps=0.835 ; low Vt, keeps mid on the top plate up to 15/16 vdd
XMdisp  top q     mid  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 ; takes over from XMdis above mid-rail
XMmul   mid g_mul vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.83 l=0.5 ad=0.2407 as=0.12035 pd=2.24 ps=1.12 ; opening charge equal to the row switch's at every corner, gate at vdd_drv
XMclamp mid q     vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.08715 as=0.1218 pd=0.835 ps=1.42 ; holds mid of a weight-1 cell at vss

* ------------------------------------------------------------ weight-1 twin
XMtwin  top q     twin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0609 as=0.08715 pd=0.71 ps=0.835 ; as XMdis, on for weight 1
XMtwinp top qb    twin vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 ; as XMdisp
XMtw5   twin vss  vss  vss sky130_fd_pr__nfet_g5v0d10v5 w=0.83 l=0.5 ad=0.2407 as=0.12035 pd=2.24 ps=1.12 ; drain of an off mul device
XMtw18  twin vss  vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.08715 as=0.1218 pd=0.835 ps=1.42 ; drain of an off clamp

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
*
* Each of mid and twin joins the top plate through an NMOS and a PMOS in
* parallel. An NMOS alone, gated at vdd, lets go of its node above about 1 V
* at tt and near vref at ss_cold, and the plate then loses 1.5 fF. The NMOS
* is low Vt so that the PMOS takes over before it lets go at ss_cold. The
* PMOS stays regular Vt, because a low-Vt PMOS with its gate at vdd leaks
* 40 nA from a weight-1 plate at 15/16 vdd at ff_hot.

.ends mac_cell
