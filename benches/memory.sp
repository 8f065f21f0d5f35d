memory bench: checkerboard and its inverse through the whole array
* ============================================================================
* memory.sp   checkerboard writes and reads on the whole array
* ============================================================================
* The start state, word lines, write data, enables and bit checks are
* generated into benches/memory_stimulus.inc.

.include $ROOT/spice/mac_array.sp
.include $ROOT/benches/memory_stimulus.inc

.options klu

* bit column whose write data is inverted, -1 for none (tests plant faults here)
.param invert_wdata_column=-1

* ------------------------------------------------------------ supplies
Vvdd     vdd        0 {vdd}
Vvdd_mem vdd_mem    0 {vdd}
Vvss     vss        0 0
Vvref    vref_drive 0 {vref}
Rvref    vref_drive vref 100 ; bench reference, 100 ohm source

* ------------------------------------------------------------ array
Xarray row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 xs ys
+ bpx0 bpx1 bpx2 bpx3 bpy0 bpy1 bpy2 bpy3
+ g_row g_col g_grp g_mul g_rst rref vref vdd vss mac_array

* ------------------------------------------------------------ bit lines
Xbl0 bl0 blb0 wdata0 we re rdata0 vdd_mem vss bitline
Xbl1 bl1 blb1 wdata1 we re rdata1 vdd_mem vss bitline
Xbl2 bl2 blb2 wdata2 we re rdata2 vdd_mem vss bitline
Xbl3 bl3 blb3 wdata3 we re rdata3 vdd_mem vss bitline

Cload_rdata0 rdata0 vss 10f ; sequencer input bridge and wire
Cload_rdata1 rdata1 vss 10f ; sequencer input bridge and wire
Cload_rdata2 rdata2 vss 10f ; sequencer input bridge and wire
Cload_rdata3 rdata3 vss 10f ; sequencer input bridge and wire

* ------------------------------------------------------------ parked gate lines
* Each resistor stands for a booster's output pull-down.
Rg_row   g_row   vss 2k
Rg_col   g_col   vss 2k
Rg_grp   g_grp   vss 2k
Rg_mul   g_mul   vss 2k
Rg_rst   g_rst   vss 2k

* ------------------------------------------------------------ parked analog lines
* Bottom-plate drivers hold their lines at vss. Row lines, X and Y have no
* driver on while weights are written and keep their last level, so a weak
* tie stands for that level.
Rbpx0 bpx0 vss 2k
Rbpx1 bpx1 vss 2k
Rbpx2 bpx2 vss 2k
Rbpx3 bpx3 vss 2k
Rbpy0 bpy0 vss 2k
Rbpy1 bpy1 vss 2k
Rbpy2 bpy2 vss 2k
Rbpy3 bpy3 vss 2k

Rrow0  row0  vss 100k
Rrow1  row1  vss 100k
Rrow2  row2  vss 100k
Rrow3  row3  vss 100k
Rrow4  row4  vss 100k
Rrow5  row5  vss 100k
Rrow6  row6  vss 100k
Rrow7  row7  vss 100k
Rrow8  row8  vss 100k
Rrow9  row9  vss 100k
Rrow10 row10 vss 100k
Rrow11 row11 vss 100k
Rrow12 row12 vss 100k
Rrow13 row13 vss 100k
Rrow14 row14 vss 100k
Rrow15 row15 vss 100k

Rxs xs vref 100k
Rys ys vref 100k
Rrref rref vref 100k ; reference row line, idle as the rows are

.end
