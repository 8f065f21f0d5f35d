vref idle bench: current drawn from vref by the bottom-plate driver bank while awake and idle
* ============================================================================
* vref_idle.sp   vref current of the awake, idle bottom-plate driver bank
* ============================================================================
* The eight bottom-plate drivers of the column, each behind its phase driver,
* drive their SAR groups (1, 2, 4 and 8 units on each side) from the column's
* vref node, which the bench feeds through 100 ohm as the column benches do.
* vdd_drv comes through the power gate, awake. Every group is raised at 20 ns
* and dropped at 60 ns, as the SAR and cycle 0 do, and the bank then idles.
* The figure is the size of vref's mean current from 160 ns to 460 ns. It is
* taken in either direction, because a current into vref loads the reference
* as much as one drawn from it.

* ---------------------------------------------------------------- supplies ---
Vvdd     vdd        0  {vdd}
Vsleep   sleep      0  0
Viso     iso_b      0  {vdd}
Vvref    vref_drive 0  {vref}
Rvref    vref_drive vref  100
Vtop     top        0  {vref}
Xgate    sleep  vdd  vdd_drv  0  power_gate
XCvref   vref  0  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; the column's vref decoupling, 1.8 pF

* ------------------------------------------------------------------ raises ---
Vraise   raise_src  0  pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
Rrx0 raise_src raise_x0 2k
Rrx1 raise_src raise_x1 2k
Rrx2 raise_src raise_x2 2k
Rrx3 raise_src raise_x3 2k
Rry0 raise_src raise_y0 2k
Rry1 raise_src raise_y1 2k
Rry2 raise_src raise_y2 2k
Rry3 raise_src raise_y3 2k

* ------------------------------------------------------------ driver bank ---
* As in the column: phase drivers at drive=0.25, soft drivers for the 1-, 2-
* and 4-unit groups and the fast driver for the 8-unit ones.
Xph_rx0 raise_x0 iso_b up_x0 vdd vdd_drv 0 phase_driver drive=0.25
Xph_rx1 raise_x1 iso_b up_x1 vdd vdd_drv 0 phase_driver drive=0.25
Xph_rx2 raise_x2 iso_b up_x2 vdd vdd_drv 0 phase_driver drive=0.25
Xph_rx3 raise_x3 iso_b up_x3 vdd vdd_drv 0 phase_driver drive=0.25
Xph_ry0 raise_y0 iso_b up_y0 vdd vdd_drv 0 phase_driver drive=0.25
Xph_ry1 raise_y1 iso_b up_y1 vdd vdd_drv 0 phase_driver drive=0.25
Xph_ry2 raise_y2 iso_b up_y2 vdd vdd_drv 0 phase_driver drive=0.25
Xph_ry3 raise_y3 iso_b up_y3 vdd vdd_drv 0 phase_driver drive=0.25
Xbp_x0 up_x0 vdd bpx0 vref vdd_drv 0 bp_driver_soft units=1
Xbp_x1 up_x1 vdd bpx1 vref vdd_drv 0 bp_driver_soft units=2
Xbp_x2 up_x2 vdd bpx2 vref vdd_drv 0 bp_driver_soft units=4
Xbp_x3 up_x3 vdd bpx3 vref vdd_drv 0 bp_driver units=8
Xbp_y0 up_y0 vdd bpy0 vref vdd_drv 0 bp_driver_soft units=1
Xbp_y1 up_y1 vdd bpy1 vref vdd_drv 0 bp_driver_soft units=2
Xbp_y2 up_y2 vdd bpy2 vref vdd_drv 0 bp_driver_soft units=4
Xbp_y3 up_y3 vdd bpy3 vref vdd_drv 0 bp_driver units=8

* ------------------------------------------------------------- group units ---
* The top plates sit at vref on a source of their own, which is not measured.
Xux0 top bpx0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=1
Xux1 top bpx1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=2
Xux2 top bpx2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=4
Xux3 top bpx3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=8
Xuy0 top bpy0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=1
Xuy1 top bpy1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=2
Xuy2 top bpy2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=4
Xuy3 top bpy3 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=8
Cwire_bpx0 bpx0 0 4f  ; wire estimate, 15 % of the group
Cwire_bpx1 bpx1 0 8f  ; wire estimate, 15 % of the group
Cwire_bpx2 bpx2 0 16f ; wire estimate, 15 % of the group
Cwire_bpx3 bpx3 0 32f ; wire estimate, 15 % of the group
Cwire_bpy0 bpy0 0 4f  ; wire estimate, 15 % of the group
Cwire_bpy1 bpy1 0 8f  ; wire estimate, 15 % of the group
Cwire_bpy2 bpy2 0 16f ; wire estimate, 15 % of the group
Cwire_bpy3 bpy3 0 32f ; wire estimate, 15 % of the group

.tran 1n 460n

* ------------------------------------------------------------------ figures ---
.meas tran raised_mv find par('v(bpx3)*1e3') at=55n
.meas tran charge_idle integ i(Vvref) from=160n to=460n
.meas tran vref_idle_ua param='abs(charge_idle)/300n*1e6'
.end
