row_step bench: one row DAC and its four cells, X stepped from 0 to 15 at W = 15
* ============================================================================
* row_step.sp   one row DAC and four cells, X from 0 to 15 at W = 15
* ============================================================================
* Each conversion takes 40 ns: cycle 0 clears the grounded unit and drives
* the groups with the row switches closed, the short closes with cycle 1, and
* the row switches open at the falling edge of cycle 2. The cells' top plates
* are read 4 ns later. Phases come from PWL sources behind 2 kohm into real phase
* drivers and boosters, as the sequencer's bridges feed them in the column.
* The boosted lines carry the gates of the other 15 rows as plain capacitors.

.param period=40n
.param edge=0.1n

* ------------------------------------------------------------ supplies
Vvdd vdd 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Viso iso_b 0 {vdd}

* ------------------------------------------------------------ phases
* A phase high from t_on to t_off in every period, 16 periods from 20 ns.
.param t0=20n
Vclear_s clear_s 0 pulse(0 {vdd} {t0} {edge} {edge} {5n-edge} {period})
Vrow_s   row_s   0 pulse(0 {vdd} {t0} {edge} {edge} {25n-edge} {period})
Vdrv_s   drv_s   0 pulse(0 {vdd} {t0} {edge} {edge} {5n-edge} {period})
Vshort_s short_s 0 pulse(0 {vdd} {t0+10n} {edge} {edge} {25n-edge} {period})
Rclear clear_s clear_ph 2k
Rrow   row_s   row_ph   2k
Rdrv   drv_s   drv_ph   2k
Rshort short_s short_ph 2k
Xph_clear clear_ph iso_b clear    vdd vdd_drv 0 phase_driver drive=0.5
Xph_row   row_ph   iso_b row_in   vdd vdd_drv 0 phase_driver drive=0.25
Xph_drv   drv_ph   iso_b drv      vdd vdd_drv 0 phase_driver drive=1
Xph_short short_ph iso_b short_in vdd vdd_drv 0 phase_driver drive=0.25
Xbst_row   row_in   g_row   vdd vdd_drv 0 booster units=19
Xbst_short short_in g_short vdd vdd_drv 0 booster units=23
Crow_rest   g_row   0 120f ; gates of the other rows' row switches
Cshort_rest g_short 0 110f ; gates of the other rows' short switches and wire
Cdrv_rest   drv     0 440f ; enables of the other 15 row DACs and wire

* ------------------------------------------------------------ inputs
* x counts up by one each period, bit n toggling every 2^n periods.
Vx0 x0_s 0 pulse(0 {vdd} {t0+period-5n} {edge} {edge} {period-edge} {2*period})
Vx1 x1_s 0 pulse(0 {vdd} {t0+2*period-5n} {edge} {edge} {2*period-edge} {4*period})
Vx2 x2_s 0 pulse(0 {vdd} {t0+4*period-5n} {edge} {edge} {4*period-edge} {8*period})
Vx3 x3_s 0 pulse(0 {vdd} {t0+8*period-5n} {edge} {edge} {8*period-edge} {16*period})
Rx0 x0_s x0 1k
Rx1 x1_s x1 1k
Rx2 x2_s x2 1k
Rx3 x3_s x3 1k

* ------------------------------------------------------------ one row
Xdac x0 x1 x2 x3 drv clear g_short row vdd_drv 0 row_dac
* Wiring of the drawn row line and of each cell's top plate and twin node,
* from the extracted array (signoff extract, mactools.extracted: row5
* 9.13 fF, xr5c1_top 4.35 fF, xr5c1_twin 1.10 fF).
.param row_wire=9.13f top_wire=4.35f twin_wire=1.10f
Cwire_row row 0 {row_wire}
Cwire_top0 xc0.top 0 {top_wire}
Cwire_top1 xc1.top 0 {top_wire}
Cwire_top2 xc2.top 0 {top_wire}
Cwire_top3 xc3.top 0 {top_wire}
Cwire_twin0 xc0.twin 0 {twin_wire}
Cwire_twin1 xc1.twin 0 {twin_wire}
Cwire_twin2 xc2.twin 0 {twin_wire}
Cwire_twin3 xc3.twin 0 {twin_wire}
* Weight 15: every bit of the row is 1, held by its word line and bit lines.
Xc0 row col0 vref 0 vdd vdd 0 g_row 0 0 0 vdd 0 mac_cell
Xc1 row col1 vref 0 vdd vdd 0 g_row 0 0 0 vdd 0 mac_cell
Xc2 row col2 vref 0 vdd vdd 0 g_row 0 0 0 vdd 0 mac_cell
Xc3 row col3 vref 0 vdd vdd 0 g_row 0 0 0 vdd 0 mac_cell
Vvref vref 0 {vref}
Ccol0 col0 0 500f ; column line with its other cells
Ccol1 col1 0 500f ; column line with its other cells
Ccol2 col2 0 500f ; column line with its other cells
Ccol3 col3 0 500f ; column line with its other cells

* ------------------------------------------------------------ readout
Ecell cell 0 xc1.top 0 1 ; probe of one cell top plate
.include $ROOT/benches/row_step_measure.inc

.options klu
.save v(xc1.top) v(cell)
.tran 1n {t0 + 16*period} 0 1n
.end
