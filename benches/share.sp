share bench: gain of one bit column from its row level to the charge it regroups
* ============================================================================
* share.sp   bit-column gain through the column line
* ============================================================================
* Four bit columns of 16 cells, each on a column line with the array's load,
* start with their row lines at one level: 0 with weight 0, and 3/16 of vdd,
* vref and 15/16 of vdd with weight 1. The row switches open, the weight-0
* column discharges, each column shares, and the regroup switches then join
* each column's cells to a sense source at vref. Against the reference column,
* the charge a column delivers per cell, over what a unit delivers when its
* bottom plate steps by vref, is the gain that the SAR sees.
* The 16 cells of a column share one row node of 16 x 95 fF, the row side that
* a cell has in the array. Gate lines are ramps behind 300 ohm, as from the
* boosters.
.include $ROOT/spice/mac_array.sp
* Wiring of the drawn array, from its extracted netlist (mactools.extracted:
* col0 68.4 fF, xr5c1_top 4.35 fF, xr5c1_twin 1.10 fF).
.param col_wire=68.4f top_wire=4.35f twin_wire=1.10f

.param boost={1.9*vdd}
.param fall=1.25n
.param rise=1n

* ------------------------------------------------------------ supplies
Vvdd vdd 0 {vdd}
Vvref vref_source 0 {vref}
Rvref vref_source vref 100
Cvref vref 0 2p

* ------------------------------------------------------------ gate lines
Vg_row g_row_drive 0 pwl(0 {boost} 5n {boost} {5n+fall} 0)
Vg_rst g_rst_drive 0 pwl(0 {boost} 5n {boost} {5n+fall} 0)
Vg_mul g_mul_drive 0 pwl(0 0 8n 0 {8n+rise} {boost} 13n {boost} {13n+fall} 0)
Vg_col g_col_drive 0 pwl(0 0 16n 0 {16n+rise} {boost} 21n {boost} {21n+fall} 0)
Vg_grp g_grp_drive 0 pwl(0 0 26n 0 {26n+rise} {boost})
Rg_row g_row_drive g_row 300
Rg_rst g_rst_drive g_rst 300
Rg_mul g_mul_drive g_mul 300
Rg_col g_col_drive g_col 300
Rg_grp g_grp_drive g_grp 300

* ------------------------------------------------------------ weights
* Word lines high hold every bit at its bit-line level.
Vbl_one  bl_one  0 {vdd}
Vblb_one blb_one 0 0
Vbl_zero  bl_zero  0 0
Vblb_zero blb_zero 0 {vdd}

* ------------------------------------------------------------ one bit column
.subckt bit_column row col sense bl blb g_row g_col g_grp g_mul g_rst vref vdd vss
Xc0 row col sense vss vdd bl blb g_row g_col g_grp g_mul vdd vss mac_cell
Xc1 row col sense vss vdd bl blb g_row g_col g_grp g_mul vdd vss mac_cell
Xc2 row col sense vss vdd bl blb g_row g_col g_grp g_mul vdd vss mac_cell
Xc3 row col sense vss vdd bl blb g_row g_col g_grp g_mul vdd vss mac_cell
Xc4 row col sense vss vdd bl blb g_row g_col g_grp g_mul vdd vss mac_cell
Xc5 row col sense vss vdd bl blb g_row g_col g_grp g_mul vdd vss mac_cell
Xc6 row col sense vss vdd bl blb g_row g_col g_grp g_mul vdd vss mac_cell
Xc7 row col sense vss vdd bl blb g_row g_col g_grp g_mul vdd vss mac_cell
Xc8 row col sense vss vdd bl blb g_row g_col g_grp g_mul vdd vss mac_cell
Xc9 row col sense vss vdd bl blb g_row g_col g_grp g_mul vdd vss mac_cell
Xc10 row col sense vss vdd bl blb g_row g_col g_grp g_mul vdd vss mac_cell
Xc11 row col sense vss vdd bl blb g_row g_col g_grp g_mul vdd vss mac_cell
Xc12 row col sense vss vdd bl blb g_row g_col g_grp g_mul vdd vss mac_cell
Xc13 row col sense vss vdd bl blb g_row g_col g_grp g_mul vdd vss mac_cell
Xc14 row col sense vss vdd bl blb g_row g_col g_grp g_mul vdd vss mac_cell
Xc15 row col sense vss vdd bl blb g_row g_col g_grp g_mul vdd vss mac_cell
Xline col g_rst vref vdd vss column_line
Crow row vss 1.52p ; 16 cells x 95 fF of row side
* wiring of the drawn column line, top plates and twin nodes
Cwire_col col vss {col_wire}
Cwire_top0 xc0.top vss {top_wire}
Cwire_top1 xc1.top vss {top_wire}
Cwire_top2 xc2.top vss {top_wire}
Cwire_top3 xc3.top vss {top_wire}
Cwire_top4 xc4.top vss {top_wire}
Cwire_top5 xc5.top vss {top_wire}
Cwire_top6 xc6.top vss {top_wire}
Cwire_top7 xc7.top vss {top_wire}
Cwire_top8 xc8.top vss {top_wire}
Cwire_top9 xc9.top vss {top_wire}
Cwire_top10 xc10.top vss {top_wire}
Cwire_top11 xc11.top vss {top_wire}
Cwire_top12 xc12.top vss {top_wire}
Cwire_top13 xc13.top vss {top_wire}
Cwire_top14 xc14.top vss {top_wire}
Cwire_top15 xc15.top vss {top_wire}
Cwire_twin0 xc0.twin vss {twin_wire}
Cwire_twin1 xc1.twin vss {twin_wire}
Cwire_twin2 xc2.twin vss {twin_wire}
Cwire_twin3 xc3.twin vss {twin_wire}
Cwire_twin4 xc4.twin vss {twin_wire}
Cwire_twin5 xc5.twin vss {twin_wire}
Cwire_twin6 xc6.twin vss {twin_wire}
Cwire_twin7 xc7.twin vss {twin_wire}
Cwire_twin8 xc8.twin vss {twin_wire}
Cwire_twin9 xc9.twin vss {twin_wire}
Cwire_twin10 xc10.twin vss {twin_wire}
Cwire_twin11 xc11.twin vss {twin_wire}
Cwire_twin12 xc12.twin vss {twin_wire}
Cwire_twin13 xc13.twin vss {twin_wire}
Cwire_twin14 xc14.twin vss {twin_wire}
Cwire_twin15 xc15.twin vss {twin_wire}
.ends bit_column

* ------------------------------------------------------------ columns
Vsense_zero sense_zero 0 {vref}
Xzero row_zero col_zero sense_zero bl_zero blb_zero g_row g_col g_grp g_mul g_rst vref vdd 0 bit_column
Vsense_low sense_low 0 {vref}
Xlow row_low col_low sense_low bl_one blb_one g_row g_col g_grp g_mul g_rst vref vdd 0 bit_column
Vsense_ref sense_ref 0 {vref}
Xref row_ref col_ref sense_ref bl_one blb_one g_row g_col g_grp g_mul g_rst vref vdd 0 bit_column
Vsense_full sense_full 0 {vref}
Xfull row_full col_full sense_full bl_one blb_one g_row g_col g_grp g_mul g_rst vref vdd 0 bit_column

.ic v(row_zero)=0 v(col_zero)={vref}
.ic v(xzero.xc0.top)=0 v(xzero.xc1.top)=0 v(xzero.xc2.top)=0 v(xzero.xc3.top)=0 v(xzero.xc4.top)=0 v(xzero.xc5.top)=0 v(xzero.xc6.top)=0 v(xzero.xc7.top)=0 v(xzero.xc8.top)=0 v(xzero.xc9.top)=0 v(xzero.xc10.top)=0 v(xzero.xc11.top)=0 v(xzero.xc12.top)=0 v(xzero.xc13.top)=0 v(xzero.xc14.top)=0 v(xzero.xc15.top)=0
.ic v(row_low)={3*vdd/16} v(col_low)={vref}
.ic v(xlow.xc0.top)={3*vdd/16} v(xlow.xc1.top)={3*vdd/16} v(xlow.xc2.top)={3*vdd/16} v(xlow.xc3.top)={3*vdd/16} v(xlow.xc4.top)={3*vdd/16} v(xlow.xc5.top)={3*vdd/16} v(xlow.xc6.top)={3*vdd/16} v(xlow.xc7.top)={3*vdd/16} v(xlow.xc8.top)={3*vdd/16} v(xlow.xc9.top)={3*vdd/16} v(xlow.xc10.top)={3*vdd/16} v(xlow.xc11.top)={3*vdd/16} v(xlow.xc12.top)={3*vdd/16} v(xlow.xc13.top)={3*vdd/16} v(xlow.xc14.top)={3*vdd/16} v(xlow.xc15.top)={3*vdd/16}
.ic v(row_ref)={vref} v(col_ref)={vref}
.ic v(xref.xc0.top)={vref} v(xref.xc1.top)={vref} v(xref.xc2.top)={vref} v(xref.xc3.top)={vref} v(xref.xc4.top)={vref} v(xref.xc5.top)={vref} v(xref.xc6.top)={vref} v(xref.xc7.top)={vref} v(xref.xc8.top)={vref} v(xref.xc9.top)={vref} v(xref.xc10.top)={vref} v(xref.xc11.top)={vref} v(xref.xc12.top)={vref} v(xref.xc13.top)={vref} v(xref.xc14.top)={vref} v(xref.xc15.top)={vref}
.ic v(row_full)={15*vdd/16} v(col_full)={vref}
.ic v(xfull.xc0.top)={15*vdd/16} v(xfull.xc1.top)={15*vdd/16} v(xfull.xc2.top)={15*vdd/16} v(xfull.xc3.top)={15*vdd/16} v(xfull.xc4.top)={15*vdd/16} v(xfull.xc5.top)={15*vdd/16} v(xfull.xc6.top)={15*vdd/16} v(xfull.xc7.top)={15*vdd/16} v(xfull.xc8.top)={15*vdd/16} v(xfull.xc9.top)={15*vdd/16} v(xfull.xc10.top)={15*vdd/16} v(xfull.xc11.top)={15*vdd/16} v(xfull.xc12.top)={15*vdd/16} v(xfull.xc13.top)={15*vdd/16} v(xfull.xc14.top)={15*vdd/16} v(xfull.xc15.top)={15*vdd/16}

* ------------------------------------------------------------ unit
* One cell whose bottom plate steps from 0 to vref with its top held at vref.
Vsense_unit sense_unit 0 {vref}
Vbp_unit bp_unit 0 pwl(0 0 45n 0 45.5n {vref})
Xunit row_unit col_unit sense_unit bp_unit vdd bl_one blb_one g_row 0 g_grp 0 vdd 0 mac_cell
Crow_unit row_unit 0 95f
Cwire_unit_top xunit.top 0 {top_wire}
Cwire_unit_twin xunit.twin 0 {twin_wire}
Ccol_unit col_unit 0 500f
.ic v(row_unit)={vref} v(xunit.top)={vref} v(col_unit)={vref}

* Steps of at most 50 ps: at 0.5 ns the gain error still moved by 0.14 to
* 0.25 %, at 50 ps it reads within 0.003 % of a run at reltol 1e-5.
.options klu
.tran 1n 60n 0 0.05n

.include $ROOT/benches/share_measure.inc
.end
