* ============================================================================
* row_step_measure.inc   step error of one row over X = 0 to 15
* ============================================================================
* v(cell) is read 9 ns into cycle 2 of every period, after the row switch has
* opened. A step is the change from X - 1 to X in units of the mean step
* (v15 - v0) / 15; step_error_lsb is the largest departure of a step from 1,
* and inl_lsb the largest departure of a level from the line through v0 and v15.
.meas tran v0 find v(cell) at={t0 + 0*period + 29n}
.meas tran v1 find v(cell) at={t0 + 1*period + 29n}
.meas tran v2 find v(cell) at={t0 + 2*period + 29n}
.meas tran v3 find v(cell) at={t0 + 3*period + 29n}
.meas tran v4 find v(cell) at={t0 + 4*period + 29n}
.meas tran v5 find v(cell) at={t0 + 5*period + 29n}
.meas tran v6 find v(cell) at={t0 + 6*period + 29n}
.meas tran v7 find v(cell) at={t0 + 7*period + 29n}
.meas tran v8 find v(cell) at={t0 + 8*period + 29n}
.meas tran v9 find v(cell) at={t0 + 9*period + 29n}
.meas tran v10 find v(cell) at={t0 + 10*period + 29n}
.meas tran v11 find v(cell) at={t0 + 11*period + 29n}
.meas tran v12 find v(cell) at={t0 + 12*period + 29n}
.meas tran v13 find v(cell) at={t0 + 13*period + 29n}
.meas tran v14 find v(cell) at={t0 + 14*period + 29n}
.meas tran v15 find v(cell) at={t0 + 15*period + 29n}
.meas tran mean_step param='(v15 - v0) / 15'
.meas tran dnl1 param='abs((v1 - v0) / mean_step - 1)'
.meas tran dnl2 param='abs((v2 - v1) / mean_step - 1)'
.meas tran dnl3 param='abs((v3 - v2) / mean_step - 1)'
.meas tran dnl4 param='abs((v4 - v3) / mean_step - 1)'
.meas tran dnl5 param='abs((v5 - v4) / mean_step - 1)'
.meas tran dnl6 param='abs((v6 - v5) / mean_step - 1)'
.meas tran dnl7 param='abs((v7 - v6) / mean_step - 1)'
.meas tran dnl8 param='abs((v8 - v7) / mean_step - 1)'
.meas tran dnl9 param='abs((v9 - v8) / mean_step - 1)'
.meas tran dnl10 param='abs((v10 - v9) / mean_step - 1)'
.meas tran dnl11 param='abs((v11 - v10) / mean_step - 1)'
.meas tran dnl12 param='abs((v12 - v11) / mean_step - 1)'
.meas tran dnl13 param='abs((v13 - v12) / mean_step - 1)'
.meas tran dnl14 param='abs((v14 - v13) / mean_step - 1)'
.meas tran dnl15 param='abs((v15 - v14) / mean_step - 1)'
.meas tran inl1 param='abs((v1 - v0) / mean_step - 1)'
.meas tran inl2 param='abs((v2 - v0) / mean_step - 2)'
.meas tran inl3 param='abs((v3 - v0) / mean_step - 3)'
.meas tran inl4 param='abs((v4 - v0) / mean_step - 4)'
.meas tran inl5 param='abs((v5 - v0) / mean_step - 5)'
.meas tran inl6 param='abs((v6 - v0) / mean_step - 6)'
.meas tran inl7 param='abs((v7 - v0) / mean_step - 7)'
.meas tran inl8 param='abs((v8 - v0) / mean_step - 8)'
.meas tran inl9 param='abs((v9 - v0) / mean_step - 9)'
.meas tran inl10 param='abs((v10 - v0) / mean_step - 10)'
.meas tran inl11 param='abs((v11 - v0) / mean_step - 11)'
.meas tran inl12 param='abs((v12 - v0) / mean_step - 12)'
.meas tran inl13 param='abs((v13 - v0) / mean_step - 13)'
.meas tran inl14 param='abs((v14 - v0) / mean_step - 14)'
.meas tran step_error_lsb param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(dnl1, dnl2), dnl3), dnl4), dnl5), dnl6), dnl7), dnl8), dnl9), dnl10), dnl11), dnl12), dnl13), dnl14), dnl15)'
.meas tran inl_lsb param='max(max(max(max(max(max(max(max(max(max(max(max(max(inl1, inl2), inl3), inl4), inl5), inl6), inl7), inl8), inl9), inl10), inl11), inl12), inl13), inl14)'
.meas tran mean_step_mv param='mean_step * 1000'
