injection bench: opening charge of the row and mul switches on one cell
* ============================================================================
* injection.sp   opening charge of the row and mul switches on one cell
* ============================================================================

* Weight-1 cells sit at several row levels and one weight-0 cell discharges
* from 15/16 vdd, the slowest case.
* Time 0 is the start of cycle 1: g_row opens at 15 ns, mul_ph rises at 20 ns
* and falls at 25 ns. The row booster is stood for by a ramp through 300 ohm.
* g_mul comes from the column's own phase driver with the whole line as its
* load, so its edges follow the corner as they do in the column.
* A charge is counted on the whole node that later shares with the column,
* so the weight-0 cell includes its mid node.

.param vrow={vref}
.param boost={1.9*vdd}
.param fall=1.25n
.param kick_row_fc=0
.param kick_mul_fc=0
.param kick_low_fc=0
.param kick_high_fc=0

* ------------------------------------------------------------ supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvref vref_source 0 {vref}
Rvref vref_source vref 100
Cvref vref vss 2p

* ------------------------------------------------------------ gate lines
* A linear fall of 1.25 ns has a 10-90 % time of 1 ns, as the booster gives.
Vg_row g_row_drive 0 PWL(0 {boost} 15n {boost} {15n+fall} 0)
Rg_row g_row_drive g_row 300
Vg_off g_off 0 0
Vwl wl 0 0

* mul phase from the sequencer bridge, 100 ps edges behind 2 kohm
Vmul_ph mul_drive 0 PWL(0 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0)
Rmul_ph mul_drive mul_ph 2k
Viso iso_b 0 {vdd}
Xph_mul mul_ph iso_b g_mul vdd vdd vss phase_driver drive=0.75 up=3

* the rest of the line: 58 mul gates and the wire of the column
XMmul_rest vss g_mul vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.83 l=0.5 ad=0.415 as=0.415 pd=2.66 ps=2.66 m=58 ; the other cells' mul devices, drains held at vss
Cwire_g_mul g_mul vss 189.6f ; the drawn line (signoff extract, mactools.extracted: g_mul 189.6 fF)

* ------------------------------------------------------------ cells
* Row side: row line and 12 row-DAC units, floating. Column side: column
* line and the 15 other cells of the bit column, floating at vref.
Xrow  row_r col_r vref vss wl vdd vdd g_row g_off g_off g_mul vdd vss mac_cell
Xmul  row_m col_m vref vss wl vdd vdd g_row g_off g_off g_mul vdd vss mac_cell
Xlow  row_0 col_0 vref vss wl vdd vdd g_row g_off g_off g_mul vdd vss mac_cell
Xl5   row_5 col_5 vref vss wl vdd vdd g_row g_off g_off g_mul vdd vss mac_cell
Xl10  row_a col_a vref vss wl vdd vdd g_row g_off g_off g_mul vdd vss mac_cell
Xhigh row_f col_f vref vss wl vdd vdd g_row g_off g_off g_mul vdd vss mac_cell
Crow_r row_r vss 380f
Crow_m row_m vss 380f
Crow_0 row_0 vss 380f
Crow_5 row_5 vss 380f
Crow_a row_a vss 380f
Crow_f row_f vss 380f
Ccol_r col_r vss 485f
Ccol_m col_m vss 485f
Ccol_0 col_0 vss 485f
Ccol_5 col_5 vss 485f
Ccol_a col_a vss 485f
Ccol_f col_f vss 485f

.ic v(row_r)={vrow}       v(xrow.top)={vrow}        v(xrow.q)={vdd}  v(xrow.qb)=0
.ic v(row_m)={15*vdd/16}  v(xmul.top)={15*vdd/16}   v(xmul.q)=0      v(xmul.qb)={vdd}
.ic v(row_0)=0            v(xlow.top)=0             v(xlow.q)={vdd}  v(xlow.qb)=0
.ic v(row_5)={5*vdd/16}   v(xl5.top)={5*vdd/16}     v(xl5.q)={vdd}   v(xl5.qb)=0
.ic v(row_a)={10*vdd/16}  v(xl10.top)={10*vdd/16}   v(xl10.q)={vdd}  v(xl10.qb)=0
.ic v(row_f)={15*vdd/16}  v(xhigh.top)={15*vdd/16}  v(xhigh.q)={vdd} v(xhigh.qb)=0
.ic v(col_r)={vref} v(col_m)={vref} v(col_0)={vref} v(col_5)={vref} v(col_a)={vref} v(col_f)={vref}

* ------------------------------------------------------------ planted charge
* Known charges for tests, each as a 1 ns current pulse after the opening.
Ikick_row  0 xrow.top  PWL(0 0 17n 0 17.1n {kick_row_fc*1u}  18n {kick_row_fc*1u}  18.1n 0)
Ikick_low  0 xlow.top  PWL(0 0 17n 0 17.1n {kick_low_fc*1u}  18n {kick_low_fc*1u}  18.1n 0)
Ikick_high 0 xhigh.top PWL(0 0 17n 0 17.1n {kick_high_fc*1u} 18n {kick_high_fc*1u} 18.1n 0)
Ikick_mul  0 xmul.top  PWL(0 0 27n 0 27.1n {kick_mul_fc*1u}  28n {kick_mul_fc*1u}  28.1n 0)

* ------------------------------------------------------------ calibration
* After the openings every cell gets 2 fC, which gives the capacitance of its
* node at its own level. The weight-0 cell's node includes the mid node.
Ical_row  0 xrow.top  PWL(0 0 30n 0 30.1n 2u 31n 2u 31.1n 0)
Ical_mul  0 xmul.top  PWL(0 0 30n 0 30.1n 2u 31n 2u 31.1n 0)
Ical_low  0 xlow.top  PWL(0 0 30n 0 30.1n 2u 31n 2u 31.1n 0)
Ical_l5   0 xl5.top   PWL(0 0 30n 0 30.1n 2u 31n 2u 31.1n 0)
Ical_l10  0 xl10.top  PWL(0 0 30n 0 30.1n 2u 31n 2u 31.1n 0)
Ical_high 0 xhigh.top PWL(0 0 30n 0 30.1n 2u 31n 2u 31.1n 0)

* ------------------------------------------------------------ top plate capacitance
* 10 fC into an isolated top plate of each weight, and into a bare unit.
Xcap1 vss vss vss vss wl vdd vdd g_off g_off g_off g_off vdd vss mac_cell
Xcap0 vss vss vss vss wl vdd vdd g_off g_off g_off g_off vdd vss mac_cell
XCunit unit vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Icap1 0 xcap1.top PWL(0 0 2n 0 2.1n 1u 12n 1u 12.1n 0)
Icap0 0 xcap0.top PWL(0 0 2n 0 2.1n 1u 12n 1u 12.1n 0)
Iunit 0 unit      PWL(0 0 2n 0 2.1n 1u 12n 1u 12.1n 0)
.ic v(xcap1.top)={vref-0.17} v(xcap1.q)={vdd} v(xcap1.qb)=0
.ic v(xcap0.top)={vref-0.17} v(xcap0.q)=0 v(xcap0.qb)={vdd} v(xcap0.mid)={vref-0.17}
.ic v(unit)={vref-0.17}

.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17
.tran 5p 32.5n 0 10p

* ------------------------------------------------------------ figures
.meas tran cap1_start find v(xcap1.top) at=1.9n
.meas tran cap1_end   find v(xcap1.top) at=13n
.meas tran cap0_start find v(xcap0.top) at=1.9n
.meas tran cap0_end   find v(xcap0.top) at=13n
.meas tran unit_start find v(unit) at=1.9n
.meas tran unit_end   find v(unit) at=13n
.meas tran ctop_ff    param='10/(cap1_end-cap1_start)'
.meas tran ctop_w0_ff param='10/(cap0_end-cap0_start)'
.meas tran cu_ff      param='10/(unit_end-unit_start)'
.meas tran cpc_ff     param='ctop_ff-cu_ff'

* Weight-1 charges run from before the row opening to after the mul pulse,
* so any coupling of g_mul into a weight-1 cell is counted too.
.meas tran row_before  find v(xrow.top)  at=14.9n
.meas tran row_after   find v(xrow.top)  at=19.9n
.meas tran row_end     find v(xrow.top)  at=29.9n
.meas tran row_cal     find v(xrow.top)  at=32n
.meas tran mul_before  find v(xmul.top)  at=24.9n
.meas tran mul_end     find v(xmul.top)  at=29.9n
.meas tran mul_cal     find v(xmul.top)  at=32n
.meas tran low_before  find v(xlow.top)  at=14.9n
.meas tran low_end     find v(xlow.top)  at=29.9n
.meas tran low_cal     find v(xlow.top)  at=32n
.meas tran l5_before   find v(xl5.top)   at=14.9n
.meas tran l5_end      find v(xl5.top)   at=29.9n
.meas tran l5_cal      find v(xl5.top)   at=32n
.meas tran l10_before  find v(xl10.top)  at=14.9n
.meas tran l10_end     find v(xl10.top)  at=29.9n
.meas tran l10_cal     find v(xl10.top)  at=32n
.meas tran high_before find v(xhigh.top) at=14.9n
.meas tran high_end    find v(xhigh.top) at=29.9n
.meas tran high_cal    find v(xhigh.top) at=32n

.meas tran c_row_ff  param='2/(row_cal-row_end)'
.meas tran c_mul_ff  param='2/(mul_cal-mul_end)'
.meas tran q_row_fc  param='(row_end-row_before)*c_row_ff'
.meas tran q_low_fc  param='(low_end-low_before)*2/(low_cal-low_end)'
.meas tran q_l5_fc   param='(l5_end-l5_before)*2/(l5_cal-l5_end)'
.meas tran q_l10_fc  param='(l10_end-l10_before)*2/(l10_cal-l10_end)'
.meas tran q_high_fc param='(high_end-high_before)*2/(high_cal-high_end)'

.meas tran discharge_mv   param='mul_before*1e3'
.meas tran row_open_mv    param='(row_after-row_before)*1e3'
.meas tran mul_open_mv    param='(mul_end-mul_before)*1e3'
.meas tran mul_open_fc    param='(mul_end-mul_before)*c_mul_ff'
.meas tran mismatch_fc    param='q_row_fc-mul_open_fc'
.meas tran mismatch_0_fc  param='q_low_fc-mul_open_fc'
.meas tran mismatch_5_fc  param='q_l5_fc-mul_open_fc'
.meas tran mismatch_10_fc param='q_l10_fc-mul_open_fc'
.meas tran mismatch_15_fc param='q_high_fc-mul_open_fc'
.meas tran mismatch_worst_fc param='max(max(abs(mismatch_0_fc),abs(mismatch_5_fc)),
+ max(max(abs(mismatch_10_fc),abs(mismatch_15_fc)),abs(mismatch_fc)))'

* In LSB at X: one LSB is Cu vref, and the SAR node holds 15 cells.
.meas tran vref_v find v(vref) at=29.9n
.meas tran mismatch_lsb param='15*mismatch_worst_fc/(cu_ff*vref_v)'

.end
