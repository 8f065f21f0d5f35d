* ============================================================================
* mac_column.sp   charge-domain MAC column, top level
* ============================================================================

.subckt mac_column vdd vss vdd_mem vref
+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ x16 x17 x18 x19 x20 x21 x22 x23 x24 x25 x26 x27 x28 x29 x30 x31
+ x32 x33 x34 x35 x36 x37 x38 x39 x40 x41 x42 x43 x44 x45 x46 x47
+ x48 x49 x50 x51 x52 x53 x54 x55 x56 x57 x58 x59 x60 x61 x62 x63
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wdata0 wdata1 wdata2 wdata3 we re rdata0 rdata1 rdata2 rdata3
+ rst_ph row_ph drv_ph short_ph mul_ph col_ph grp_ph cmp_clk
+ raise_x0 raise_x1 raise_x2 raise_x3 raise_y0 raise_y1 raise_y2 raise_y3
+ sleep iso_b cmp

* ------------------------------------------------------------ array
Xarray row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 xs ys
+ bpx0 bpx1 bpx2 bpx3 bpy0 bpy1 bpy2 bpy3
+ g_row g_col g_grp g_mul g_rst rref vref vdd vss mac_array

* ------------------------------------------------------------ reference row line
* Charged to vref with the row drivers and floating from the end of cycle 0,
* so a reference cell's row switch opens into the load that a signal cell's
* opens into: a row line with 12 DAC units shared by 4 cells, 95 fF a cell.
XMrref rref drv vref vss sky130_fd_pr__nfet_05v0_nvt w=40 l=0.9 ad=20 as=20 pd=81 ps=81 ; native, settles rref and 16 cells in the 5 ns of cycle 0
XMrref_dummy rref drv_b rref vss sky130_fd_pr__nfet_05v0_nvt w=20 l=0.9 ad=10 as=10 pd=41 ps=41 ; half of XMrref, takes back what XMrref leaves on rref
XMdrv_n drv_b drv vss     vss     sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 60 fF of dummy gate in 0.2 ns
XMdrv_p drv_b drv vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 60 fF of dummy gate in 0.2 ns
XCrref rref vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 ; 1.45 pF, 16 cells x 95 fF less their own wire
Cwire_rref rref vss 10f ; wire estimate

* ------------------------------------------------------------ row DACs
Xrow0  x0  x1  x2  x3  drv clear g_short row0  vdd_drv vss row_dac
Xrow1  x4  x5  x6  x7  drv clear g_short row1  vdd_drv vss row_dac
Xrow2  x8  x9  x10 x11 drv clear g_short row2  vdd_drv vss row_dac
Xrow3  x12 x13 x14 x15 drv clear g_short row3  vdd_drv vss row_dac
Xrow4  x16 x17 x18 x19 drv clear g_short row4  vdd_drv vss row_dac
Xrow5  x20 x21 x22 x23 drv clear g_short row5  vdd_drv vss row_dac
Xrow6  x24 x25 x26 x27 drv clear g_short row6  vdd_drv vss row_dac
Xrow7  x28 x29 x30 x31 drv clear g_short row7  vdd_drv vss row_dac
Xrow8  x32 x33 x34 x35 drv clear g_short row8  vdd_drv vss row_dac
Xrow9  x36 x37 x38 x39 drv clear g_short row9  vdd_drv vss row_dac
Xrow10 x40 x41 x42 x43 drv clear g_short row10 vdd_drv vss row_dac
Xrow11 x44 x45 x46 x47 drv clear g_short row11 vdd_drv vss row_dac
Xrow12 x48 x49 x50 x51 drv clear g_short row12 vdd_drv vss row_dac
Xrow13 x52 x53 x54 x55 drv clear g_short row13 vdd_drv vss row_dac
Xrow14 x56 x57 x58 x59 drv clear g_short row14 vdd_drv vss row_dac
Xrow15 x60 x61 x62 x63 drv clear g_short row15 vdd_drv vss row_dac

* ------------------------------------------------------------ phase drivers
* drive=0.25 is enough for a booster input, the comparator clock and a
* bottom-plate driver. g_mul needs no boost, because the mul device only ever
* passes vss, so its phase driver drives the line itself. The grounded units
* clear with the row drivers in cycle 0, and the resets of X, Y and the column
* lines follow in cycle 1, so that the fall of drv never meets a reset that is
* still closed.
Xph_rst   rst_ph   iso_b rst_in   vdd vdd_drv vss phase_driver drive=0.25
Xph_clear drv_ph   iso_b clear    vdd vdd_drv vss phase_driver drive=0.5 ; 16 clear devices and 60 fF of wire
Xph_row   row_ph   iso_b row_in   vdd vdd_drv vss phase_driver drive=0.25
Xph_drv   drv_ph   iso_b drv      vdd vdd_drv vss phase_driver drive=1 ; 500 fF of row-driver enables
Xph_short short_ph iso_b short_in vdd vdd_drv vss phase_driver drive=0.25
Xph_mul   mul_ph   iso_b g_mul    vdd vdd_drv vss phase_driver drive=0.75 up=3 ; 64 mul gates and 190 fF of drawn wire; the fall sets the mul opening charge, the rise the 5 ns discharge at ss 85 C
Xph_col   col_ph   iso_b col_in   vdd vdd_drv vss phase_driver drive=0.25
Xph_grp   grp_ph   iso_b grp_in   vdd vdd_drv vss phase_driver drive=0.25
Xph_cmp   cmp_clk  iso_b cmp_clk_l vdd vdd_drv vss phase_driver drive=0.25
Xph_rx0   raise_x0 iso_b up_x0    vdd vdd_drv vss phase_driver drive=0.25
Xph_rx1   raise_x1 iso_b up_x1    vdd vdd_drv vss phase_driver drive=0.25
Xph_rx2   raise_x2 iso_b up_x2    vdd vdd_drv vss phase_driver drive=0.25
Xph_rx3   raise_x3 iso_b up_x3    vdd vdd_drv vss phase_driver drive=0.25
Xph_ry0   raise_y0 iso_b up_y0    vdd vdd_drv vss phase_driver drive=0.25
Xph_ry1   raise_y1 iso_b up_y1    vdd vdd_drv vss phase_driver drive=0.25
Xph_ry2   raise_y2 iso_b up_y2    vdd vdd_drv vss phase_driver drive=0.25
Xph_ry3   raise_y3 iso_b up_y3    vdd vdd_drv vss phase_driver drive=0.25
Cwire_drv drv vss 60f ; wire estimate, 16 row DACs
Cwire_clear clear vss 60f ; wire estimate, 16 row DACs
Cwire_cmp_clk_l cmp_clk_l vss 5f ; wire estimate

* ------------------------------------------------------------ boosted gate lines
Xbst_rst   rst_in   g_rst   vdd vdd_drv vss booster units=4  ; 7 resets and wire, about 30 fF
Xbst_row   row_in   g_row   vdd vdd_drv vss booster units=19 ; 80 row switches and wire, about 150 fF
Xbst_short short_in g_short vdd vdd_drv vss booster units=23 ; 64 short switches and 60 fF of wire
Xbst_col   col_in   g_col   vdd vdd_drv vss booster units=19 ; 80 column switches and wire, about 150 fF
Xbst_grp   grp_in   g_grp   vdd vdd_drv vss booster units=19 ; 80 regroup switches and wire, about 150 fF
Cwire_g_short g_short vss 60f ; wire estimate, 16 row DACs

* ------------------------------------------------------------ SAR bottom plates
* The 8-unit groups are raised first, on the lower side, which is never above
* vref then, so their lines may rise fast. The later groups may be raised
* with their side near vdd, and their soft edge keeps the top plates from
* being kicked above it.
Xbp_x0 up_x0 vdd bpx0 vref vdd_drv vss bp_driver_soft units=1
Xbp_x1 up_x1 vdd bpx1 vref vdd_drv vss bp_driver_soft units=2
Xbp_x2 up_x2 vdd bpx2 vref vdd_drv vss bp_driver_soft units=4
Xbp_x3 up_x3 vdd bpx3 vref vdd_drv vss bp_driver units=8
Xbp_y0 up_y0 vdd bpy0 vref vdd_drv vss bp_driver_soft units=1
Xbp_y1 up_y1 vdd bpy1 vref vdd_drv vss bp_driver_soft units=2
Xbp_y2 up_y2 vdd bpy2 vref vdd_drv vss bp_driver_soft units=4
Xbp_y3 up_y3 vdd bpy3 vref vdd_drv vss bp_driver units=8

* ------------------------------------------------------------ comparator
Xcmp xs ys cmp_clk_l cmp vdd_drv vss comparator

* ------------------------------------------------------------ weight read and write
Xbl0 bl0 blb0 wdata0 we re rdata0 vdd_mem vss bitline
Xbl1 bl1 blb1 wdata1 we re rdata1 vdd_mem vss bitline
Xbl2 bl2 blb2 wdata2 we re rdata2 vdd_mem vss bitline
Xbl3 bl3 blb3 wdata3 we re rdata3 vdd_mem vss bitline

* ------------------------------------------------------------ supplies
Xgate sleep vdd vdd_drv vss power_gate
XCvref vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, holds vref through each bottom-plate step

.ends mac_column
