* ============================================================================
* row_dac.sp   row input DAC: groups, drivers and short switches
* ============================================================================
* Group 4 is the row line with the four cells behind their row switches, so
* it is not in this block. Every other group carries the load that four cells
* and the row line put on group 4, scaled to its size: the cells' junctions
* as 5 V and 1.8 V drains, and the row line's share of switch junctions.

.subckt row_dac x0 x1 x2 x3 drv clear g_short row vdd_drv vss

* ------------------------------------------------------------ enable
XMen_p drv_b drv vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 4 stacked PMOS gates
XMen_n drv_b drv vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; falls before drv reaches the NMOS stack

* ------------------------------------------------------------ bit 0, group of 1
XMi0_p x0_b x0 vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; input inverter, static during drv
XMi0_n x0_b x0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; input inverter
XMd0_p1 p0 x0_b vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 ; 1/8 of the bit 3 stack, equal time constants
XMd0_p2 n1 drv_b p0 vdd_drv sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 ; enable
XMd0_n2 n1 drv q0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; enable
XMd0_n1 q0 x0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; pull-down
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; unit

* ------------------------------------------------------------ bit 1, group of 2
XMi1_p x1_b x1 vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; input inverter
XMi1_n x1_b x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; input inverter
XMd1_p1 p1 x1_b vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1/4 of bit 3
XMd1_p2 n2 drv_b p1 vdd_drv sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; enable
XMd1_n2 n2 drv q1 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 ; enable
XMd1_n1 q1 x1_b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 ; pull-down
XC2a n2 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; unit
XC2b n2 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; unit

* ------------------------------------------------------------ bit 2, the row line
XMi2_p x2_b x2 vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; input inverter
XMi2_n x2_b x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; input inverter
XMd2_p1 p2 x2_b vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.522 as=1.522 pd=11.08 ps=11.08 ; 7/8 of bit 3: the row line reaches its cells through their row switches, settles at ss 1.62 V 85 C
XMd2_p2 row drv_b p2 vdd_drv sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.522 as=1.522 pd=11.08 ps=11.08 ; enable
XMd2_n2 row drv q2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; enable
XMd2_n1 q2 x2_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; pull-down

* ------------------------------------------------------------ bit 3, group of 8
XMi3_p x3_b x3 vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; input inverter
XMi3_n x3_b x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; input inverter
XMd3_p1 p3 x3_b vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 300 fF to within 1 mV in 4 ns at ss_cold
XMd3_p2 n8 drv_b p3 vdd_drv sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; enable
XMd3_n2 n8 drv q3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; enable
XMd3_n1 q3 x3_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pull-down
XC8a n8 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; unit
XC8b n8 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; unit
XC8c n8 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; unit
XC8d n8 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; unit
XC8e n8 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; unit
XC8f n8 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; unit
XC8g n8 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; unit
XC8h n8 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; unit

* ------------------------------------------------------------ grounded unit
XMclear n0 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; resets 30 fF to vss in 5 ns
XC0 n0 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; unit

* ------------------------------------------------------------ short switches
XMs1 n1 g_short row vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; as the cell switches
XMs2 n2 g_short row vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; as the cell switches
XMs8 n8 g_short row vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; as the cell switches
XMs0 n0 g_short row vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; as the cell switches

* ------------------------------------------------------------ proportional load
* Per unit: what a cell and its share of the row line put on group 4 (switch
* drains, the discharge and twin devices, wire), less what the group has. The
* 5 V width per unit was set at tt by the row_step bench: 3.0 um from the
* drains alone left group 4 9 % heavy, 6.9 um brings every step within 0.07
* of a row step.
XMj1_h n1 vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.3 l=0.5 ad=3.15 as=3.15 pd=13.6 ps=13.6 ; 1 x 6.9 um less the short switch, set by the row_step bench
XMj1_l n1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 1 qb drain
XMj2_h n2 vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13.2 l=0.5 ad=6.6 as=6.6 pd=27.4 ps=27.4 ; 2 x 6.9 um less the short switch
XMj2_l n2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; 2 qb drains
XMj8_h n8 vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=54.6 l=0.5 ad=27.3 as=27.3 pd=110.2 ps=110.2 ; 8 x 6.9 um less the short switch
XMj8_l n8 vss vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 ; 8 qb drains
XMj0_h n0 vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.3 l=0.5 ad=3.15 as=3.15 pd=13.6 ps=13.6 ; 1 x 6.9 um less the short switch
XMj0_p n0 vdd_drv vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=2.06 l=0.15 ad=0.5974 as=0.5974 pd=4.7 ps=4.7 ; a 1-unit driver's drains, which the others have, and 0.56 um as XMj1_p
XMj1_p n1 vdd_drv vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 ; 0.56 um a unit, the row line's enable drain beyond 1/2 of bit 3, over 4 units
XMj2_p n2 vdd_drv vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; 2 x 0.56 um
XMj8_p n8 vdd_drv vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; 8 x 0.56 um
* The drawn array gives each cell 4.35 fF of top-plate wiring, 1.1 fF on its
* twin or mid node and a quarter of a 9.1 fF row line, all of which group 4
* carries. A unit's wire load of 7.35 fF (2.25 fF of its own wire and 5.1 fF
* for that wiring) was set with the row_step bench, worst 0.084 of a row step
* over the five corners (ss_cold).
Cwire_n1 n1 vss 7.35f ; wire estimate and drawn cell wiring, 1 unit
Cwire_n2 n2 vss 14.7f ; wire estimate and drawn cell wiring, 2 units
Cwire_n8 n8 vss 58.8f ; wire estimate and drawn cell wiring, 8 units
Cwire_n0 n0 vss 7.35f ; wire estimate and drawn cell wiring, 1 unit

.ends row_dac
