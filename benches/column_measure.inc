* ============================================================================
* column_measure.inc   transfer of the column from X and Y, gated rail
* ============================================================================
* Frame 0 holds S = 0 and frame 1 S = 3600. X and Y are read in the low half
* of cycle 5, before the first comparison, and in the low half of cycle 8,
* after the third raise. The first three decisions are certain at both ends:
* at S = 0 they raise X by 8, 4 and 2 LSB, at full scale they raise Y by the
* same, so each frame measures its own LSB over 14 steps. The ideal signal is
* (S - 1920) / 128 LSB: -15 at S = 0 and +13.125 at S = 3600.
* The offset is the signal interpolated to S = 1920, the middle threshold.
.param t_zero={frame0 + 59.5n}
.param t_full={frame0 + 160n + 59.5n}
.meas tran diff_zero find par('v(xs)-v(ys)') at={t_zero}
.meas tran diff_full find par('v(xs)-v(ys)') at={t_full}
.meas tran rise_zero find v(xs) at={t_zero + 30n}
.meas tran start_zero find v(xs) at={t_zero}
.meas tran rise_full find v(ys) at={t_full + 30n}
.meas tran start_full find v(ys) at={t_full}
.meas tran lsb_zero_mv param='(rise_zero - start_zero) / 14 * 1000'
.meas tran lsb_full_mv param='(rise_full - start_full) / 14 * 1000'
.meas tran signal_zero_lsb param='diff_zero / (lsb_zero_mv / 1000)'
.meas tran signal_full_lsb param='diff_full / (lsb_full_mv / 1000)'
.meas tran gain_error_pct param='((signal_full_lsb - signal_zero_lsb) / 28.125 - 1) * 100'
.meas tran offset_lsb param='signal_zero_lsb + (signal_full_lsb - signal_zero_lsb) * 1920 / 3600'
.meas tran step_difference_pct param='(lsb_full_mv / lsb_zero_mv - 1) * 100'
.meas tran transfer_error_lsb param='max(abs(offset_lsb - 15 * gain_error_pct / 100), abs(offset_lsb + 13.125 * gain_error_pct / 100))'

* Gated rail when the row drivers of the full-scale frame stop, the second
* fall of drv. The zero frame before it leaves the row DACs at their lowest.
.meas tran vdd_drv_dac find v(vdd_drv) when v(drv)={vdd/2} fall=2
.meas tran vdd_drv_droop_mv param='(vdd - vdd_drv_dac) * 1000'
