* ============================================================================
* bitline.sp   precharge, write driver and sense for one bit column
* ============================================================================

.subckt bitline bl blb wdata we re rdata vdd vss
* Areas and perimeters are those of the drawn cell (layout/bitline.tcl).

* ------------------------------------------------------------ control
XMwe_p    we_b   we     vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; enable inverter, P/N 2
XMwe_n    we_b   we     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; enable inverter
XMdat_p   data_b wdata  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; data inverter, P/N 2
XMdat_n   data_b wdata  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data inverter
XMidle_p1 idle_p we     vdd    vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.425 as=0.29 pd=1.85 ps=2.58 ; stacked pair of the NOR
XMidle_p2 idle   re     idle_p vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.425 pd=2.58 ps=1.85 ; stacked pair of the NOR
XMidle_n1 idle   we     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1785 as=0.1218 pd=1.27 ps=1.42 ; NOR pull-down, minimum
XMidle_n2 idle   re     vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1785 as=0.1218 pd=1.27 ps=1.42 ; NOR pull-down, minimum
XMpre_p   pre_b  idle   vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives 2.4 um of precharge gate
XMpre_n   pre_b  idle   vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; releases the precharge ahead of the word line

* ------------------------------------------------------------ precharge
XMpc_bl   bl     pre_b  vdd    vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; within 0.1 V of vdd by the next word line, ss_cold
XMpc_blb  blb    pre_b  vdd    vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; within 0.1 V of vdd by the next word line, ss_cold
XMpc_eq   bl     pre_b  blb    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equalizer

* ------------------------------------------------------------ write drivers
* Tri-state inverters: bl follows wdata and blb its complement while we = 1.
XMwbl_p1  bl_p   data_b vdd    vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.205 as=0.29 pd=1.41 ps=2.58 ; pull-up stack, as the pull-down
XMwbl_p2  bl     we_b   bl_p   vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.205 pd=2.58 ps=1.41 ; pull-up stack, as the pull-down
XMwbl_n2  bl     we     bl_n   vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.205 pd=2.58 ps=1.41 ; stack of 2 overpowers a cell pull-up at fs
XMwbl_n1  bl_n   data_b vss    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.205 as=0.29 pd=1.41 ps=2.58 ; stack of 2 overpowers a cell pull-up at fs
XMwblb_p1 blb_p  wdata  vdd    vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.205 as=0.29 pd=1.41 ps=2.58 ; pull-up stack, as the pull-down
XMwblb_p2 blb    we_b   blb_p  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.205 pd=2.58 ps=1.41 ; pull-up stack, as the pull-down
XMwblb_n2 blb    we     blb_n  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.205 pd=2.58 ps=1.41 ; stack of 2 overpowers a cell pull-up at fs
XMwblb_n1 blb_n  wdata  vss    vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.205 as=0.29 pd=1.41 ps=2.58 ; stack of 2 overpowers a cell pull-up at fs

* ------------------------------------------------------------ sense
XMsense_p rdata  blb    vdd    vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; P/N 2, trips 0.70 to 0.91 V at 1.62 V
XMsense_n rdata  blb    vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, sets the trip point with the PMOS

.ends bitline
