boot well bench: forward bias of every boot-well junction through sleep and wake
* ============================================================================
* boot_well.sp   booster-well forward bias through sleep and wake
* ============================================================================
* The column's five boosters, each behind its phase driver and loaded by its
* line, run from vdd_drv as the power gate gives it. The column starts awake
* and fires every booster at 20 ns. Isolation is asserted at 100 ns and the
* header opens at 110 ns, as in cycles 14 and 15 of the sequencer. After
* 10 us of sleep the header closes, isolation is released 10 ns later, and
* the boosters fire 30 ns and 110 ns after the header closed. All five fire
* together, which loads the gated rail harder than the sequencer does.
* A figure is the largest voltage of a p+ terminal over the n-well it sits
* in, from 0 to the end, for every PMOS in a booster well.

* ---------------------------------------------------------------- supplies ---
Vvdd     vdd       0  {vdd}

* ------------------------------------------------------------------ sequence ---
Vsleep   sleep_src 0  pwl(0 0 110n 0 110.1n {vdd} 10110n {vdd} 10110.1n 0)
Rsleep   sleep_src sleep  2k
Viso     iso_src   0  pwl(0 {vdd} 100n {vdd} 100.1n 0 10120n 0 10120.1n {vdd})
Riso     iso_src   iso_b  2k
Vfire    fire_src  0  pwl(0 0 20n 0 20.1n {vdd} 35n {vdd} 35.1n 0
+                         10140n 0 10140.1n {vdd} 10155n {vdd} 10155.1n 0
+                         10220n 0 10220.1n {vdd} 10235n {vdd} 10235.1n 0)

* ---------------------------------------------------------------- power gate ---
Xgate    sleep  vdd  vdd_drv  0  power_gate

* ------------------------------------------------------------------ boosters ---
Rfire_rst   fire_src  fire_rst  2k
Xph_rst     fire_rst  iso_b  in_rst  vdd  vdd_drv  0  phase_driver drive=0.25
Xbst_rst    in_rst  g_rst  vdd  vdd_drv  0  booster units=4
Cline_rst   g_rst  0  30f ; 7 resets and wire

Rfire_row   fire_src  fire_row  2k
Xph_row     fire_row  iso_b  in_row  vdd  vdd_drv  0  phase_driver drive=0.25
Xbst_row    in_row  g_row  vdd  vdd_drv  0  booster units=19
Cline_row   g_row  0  150f ; 80 row switches and wire

Rfire_short fire_src  fire_short  2k
Xph_short   fire_short  iso_b  in_short  vdd  vdd_drv  0  phase_driver drive=0.25
Xbst_short  in_short  g_short  vdd  vdd_drv  0  booster units=23
Cline_short g_short  0  180f ; 64 short switches and 60 fF of wire

Rfire_col   fire_src  fire_col  2k
Xph_col     fire_col  iso_b  in_col  vdd  vdd_drv  0  phase_driver drive=0.25
Xbst_col    in_col  g_col  vdd  vdd_drv  0  booster units=19
Cline_col   g_col  0  150f ; 80 column switches and wire

Rfire_grp   fire_src  fire_grp  2k
Xph_grp     fire_grp  iso_b  in_grp  vdd  vdd_drv  0  phase_driver drive=0.25
Xbst_grp    in_grp  g_grp  vdd  vdd_drv  0  booster units=19
Cline_grp   g_grp  0  150f ; 80 regroup switches and wire

* 2 ns steps through the sleep
.tran 10p 10300n 0 2n

* ------------------------------------------------------------------ figures ---
.meas tran rst_pc_source_v    max par('v(vdd_drv)-v(xbst_rst.well)')
.meas tran rst_pc_drain_v     max par('v(xbst_rst.boot)-v(xbst_rst.well)')
.meas tran rst_op_source_v    max par('v(xbst_rst.boot)-v(xbst_rst.well)')
.meas tran rst_op_drain_v     max par('v(g_rst)-v(xbst_rst.well)')
.meas tran rst_lp_source_v    max par('v(xbst_rst.boot)-v(xbst_rst.well)')
.meas tran rst_lp_drain_v     max par('v(xbst_rst.lock)-v(xbst_rst.well)')
.meas tran rst_wb_source_v    max par('v(xbst_rst.boot)-v(xbst_rst.well)')
.meas tran rst_wv_source_v    max par('v(vdd)-v(xbst_rst.well)')

.meas tran row_pc_source_v    max par('v(vdd_drv)-v(xbst_row.well)')
.meas tran row_pc_drain_v     max par('v(xbst_row.boot)-v(xbst_row.well)')
.meas tran row_op_source_v    max par('v(xbst_row.boot)-v(xbst_row.well)')
.meas tran row_op_drain_v     max par('v(g_row)-v(xbst_row.well)')
.meas tran row_lp_source_v    max par('v(xbst_row.boot)-v(xbst_row.well)')
.meas tran row_lp_drain_v     max par('v(xbst_row.lock)-v(xbst_row.well)')
.meas tran row_wb_source_v    max par('v(xbst_row.boot)-v(xbst_row.well)')
.meas tran row_wv_source_v    max par('v(vdd)-v(xbst_row.well)')

.meas tran short_pc_source_v  max par('v(vdd_drv)-v(xbst_short.well)')
.meas tran short_pc_drain_v   max par('v(xbst_short.boot)-v(xbst_short.well)')
.meas tran short_op_source_v  max par('v(xbst_short.boot)-v(xbst_short.well)')
.meas tran short_op_drain_v   max par('v(g_short)-v(xbst_short.well)')
.meas tran short_lp_source_v  max par('v(xbst_short.boot)-v(xbst_short.well)')
.meas tran short_lp_drain_v   max par('v(xbst_short.lock)-v(xbst_short.well)')
.meas tran short_wb_source_v  max par('v(xbst_short.boot)-v(xbst_short.well)')
.meas tran short_wv_source_v  max par('v(vdd)-v(xbst_short.well)')

.meas tran col_pc_source_v    max par('v(vdd_drv)-v(xbst_col.well)')
.meas tran col_pc_drain_v     max par('v(xbst_col.boot)-v(xbst_col.well)')
.meas tran col_op_source_v    max par('v(xbst_col.boot)-v(xbst_col.well)')
.meas tran col_op_drain_v     max par('v(g_col)-v(xbst_col.well)')
.meas tran col_lp_source_v    max par('v(xbst_col.boot)-v(xbst_col.well)')
.meas tran col_lp_drain_v     max par('v(xbst_col.lock)-v(xbst_col.well)')
.meas tran col_wb_source_v    max par('v(xbst_col.boot)-v(xbst_col.well)')
.meas tran col_wv_source_v    max par('v(vdd)-v(xbst_col.well)')

.meas tran grp_pc_source_v    max par('v(vdd_drv)-v(xbst_grp.well)')
.meas tran grp_pc_drain_v     max par('v(xbst_grp.boot)-v(xbst_grp.well)')
.meas tran grp_op_source_v    max par('v(xbst_grp.boot)-v(xbst_grp.well)')
.meas tran grp_op_drain_v     max par('v(g_grp)-v(xbst_grp.well)')
.meas tran grp_lp_source_v    max par('v(xbst_grp.boot)-v(xbst_grp.well)')
.meas tran grp_lp_drain_v     max par('v(xbst_grp.lock)-v(xbst_grp.well)')
.meas tran grp_wb_source_v    max par('v(xbst_grp.boot)-v(xbst_grp.well)')
.meas tran grp_wv_source_v    max par('v(vdd)-v(xbst_grp.well)')

* the worst junction of each booster, then of all five
.meas tran rst_worst_v param='max(max(max(rst_pc_source_v,rst_pc_drain_v),max(rst_op_source_v,rst_op_drain_v)),max(max(rst_lp_source_v,rst_lp_drain_v),max(rst_wb_source_v,rst_wv_source_v)))'
.meas tran row_worst_v param='max(max(max(row_pc_source_v,row_pc_drain_v),max(row_op_source_v,row_op_drain_v)),max(max(row_lp_source_v,row_lp_drain_v),max(row_wb_source_v,row_wv_source_v)))'
.meas tran short_worst_v param='max(max(max(short_pc_source_v,short_pc_drain_v),max(short_op_source_v,short_op_drain_v)),max(max(short_lp_source_v,short_lp_drain_v),max(short_wb_source_v,short_wv_source_v)))'
.meas tran col_worst_v param='max(max(max(col_pc_source_v,col_pc_drain_v),max(col_op_source_v,col_op_drain_v)),max(max(col_lp_source_v,col_lp_drain_v),max(col_wb_source_v,col_wv_source_v)))'
.meas tran grp_worst_v param='max(max(max(grp_pc_source_v,grp_pc_drain_v),max(grp_op_source_v,grp_op_drain_v)),max(max(grp_lp_source_v,grp_lp_drain_v),max(grp_wb_source_v,grp_wv_source_v)))'
.meas tran forward_bias_v param='max(max(max(rst_worst_v,row_worst_v),max(short_worst_v,col_worst_v)),grp_worst_v)'

* wake ramp of the gated rail, 10 to 90 %
.meas tran wake_start when v(vdd_drv)={0.1*vdd} rise=1 from=10110n
.meas tran wake_end   when v(vdd_drv)={0.9*vdd} rise=1 from=10110n
.meas tran wake_ns param='(wake_end-wake_start)*1e9'
.end
