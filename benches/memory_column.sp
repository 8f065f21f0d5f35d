memory_column bench: write and read a pattern down one bit column
* ============================================================================
* memory_column.sp   write and read a pattern down one bit column
* ============================================================================

* A checkerboard is written into 16 cells that hold its inverse and read back,
* then the inverse is written and read back. Each operation takes 5 ns: we or
* re high for 4.4 ns, a 4 ns word-line pulse inside it, and precharge in the
* gap. Cell k holds k mod 2 after the first write pass and the inverse after
* the second.

* ------------------------------------------------------------ supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* ------------------------------------------------------------ bit column
Xbitline bl blb wdata we re rdata vdd vss bitline
Cwire_bl    bl    vss 20f ; wire estimate, bit line along the array
Cwire_blb   blb   vss 20f ; wire estimate, bit line along the array
Cload_rdata rdata vss 10f ; sequencer input bridge and wire

* Analog ports are parked at vss with every switch open.
X0  vss vss vss vss wl0  bl blb vss vss vss vss vdd vss mac_cell
X1  vss vss vss vss wl1  bl blb vss vss vss vss vdd vss mac_cell
X2  vss vss vss vss wl2  bl blb vss vss vss vss vdd vss mac_cell
X3  vss vss vss vss wl3  bl blb vss vss vss vss vdd vss mac_cell
X4  vss vss vss vss wl4  bl blb vss vss vss vss vdd vss mac_cell
X5  vss vss vss vss wl5  bl blb vss vss vss vss vdd vss mac_cell
X6  vss vss vss vss wl6  bl blb vss vss vss vss vdd vss mac_cell
X7  vss vss vss vss wl7  bl blb vss vss vss vss vdd vss mac_cell
X8  vss vss vss vss wl8  bl blb vss vss vss vss vdd vss mac_cell
X9  vss vss vss vss wl9  bl blb vss vss vss vss vdd vss mac_cell
X10 vss vss vss vss wl10 bl blb vss vss vss vss vdd vss mac_cell
X11 vss vss vss vss wl11 bl blb vss vss vss vss vdd vss mac_cell
X12 vss vss vss vss wl12 bl blb vss vss vss vss vdd vss mac_cell
X13 vss vss vss vss wl13 bl blb vss vss vss vss vdd vss mac_cell
X14 vss vss vss vss wl14 bl blb vss vss vss vss vdd vss mac_cell
X15 vss vss vss vss wl15 bl blb vss vss vss vss vdd vss mac_cell

* ------------------------------------------------------------ start state
.ic v(x0.q)={vdd} v(x0.qb)=0 v(x1.q)=0 v(x1.qb)={vdd} v(x2.q)={vdd} v(x2.qb)=0 v(x3.q)=0 v(x3.qb)={vdd}
.ic v(x4.q)={vdd} v(x4.qb)=0 v(x5.q)=0 v(x5.qb)={vdd} v(x6.q)={vdd} v(x6.qb)=0 v(x7.q)=0 v(x7.qb)={vdd}
.ic v(x8.q)={vdd} v(x8.qb)=0 v(x9.q)=0 v(x9.qb)={vdd} v(x10.q)={vdd} v(x10.qb)=0 v(x11.q)=0 v(x11.qb)={vdd}
.ic v(x12.q)={vdd} v(x12.qb)=0 v(x13.q)=0 v(x13.qb)={vdd} v(x14.q)={vdd} v(x14.qb)=0 v(x15.q)=0 v(x15.qb)={vdd}

* ------------------------------------------------------------ controls
* Word lines through 1 kohm, controls through 2 kohm as from the sequencer.
Vwl0 wl0_drive 0 PWL(0 0 0.3n 0 0.4n {vdd} 4.3n {vdd} 4.4n 0 80.3n 0 80.4n {vdd} 84.3n {vdd}
+ 84.4n 0 160.3n 0 160.4n {vdd} 164.3n {vdd} 164.4n 0 240.3n 0 240.4n {vdd} 244.3n {vdd}
+ 244.4n 0)
Rwl0 wl0_drive wl0 1k
Vwl1 wl1_drive 0 PWL(0 0 5.3n 0 5.4n {vdd} 9.3n {vdd} 9.4n 0 85.3n 0 85.4n {vdd} 89.3n {vdd}
+ 89.4n 0 165.3n 0 165.4n {vdd} 169.3n {vdd} 169.4n 0 245.3n 0 245.4n {vdd} 249.3n {vdd}
+ 249.4n 0)
Rwl1 wl1_drive wl1 1k
Vwl2 wl2_drive 0 PWL(0 0 10.3n 0 10.4n {vdd} 14.3n {vdd} 14.4n 0 90.3n 0 90.4n {vdd} 94.3n {vdd}
+ 94.4n 0 170.3n 0 170.4n {vdd} 174.3n {vdd} 174.4n 0 250.3n 0 250.4n {vdd} 254.3n {vdd}
+ 254.4n 0)
Rwl2 wl2_drive wl2 1k
Vwl3 wl3_drive 0 PWL(0 0 15.3n 0 15.4n {vdd} 19.3n {vdd} 19.4n 0 95.3n 0 95.4n {vdd} 99.3n {vdd}
+ 99.4n 0 175.3n 0 175.4n {vdd} 179.3n {vdd} 179.4n 0 255.3n 0 255.4n {vdd} 259.3n {vdd}
+ 259.4n 0)
Rwl3 wl3_drive wl3 1k
Vwl4 wl4_drive 0 PWL(0 0 20.3n 0 20.4n {vdd} 24.3n {vdd} 24.4n 0 100.3n 0 100.4n {vdd} 104.3n {vdd}
+ 104.4n 0 180.3n 0 180.4n {vdd} 184.3n {vdd} 184.4n 0 260.3n 0 260.4n {vdd} 264.3n {vdd}
+ 264.4n 0)
Rwl4 wl4_drive wl4 1k
Vwl5 wl5_drive 0 PWL(0 0 25.3n 0 25.4n {vdd} 29.3n {vdd} 29.4n 0 105.3n 0 105.4n {vdd} 109.3n {vdd}
+ 109.4n 0 185.3n 0 185.4n {vdd} 189.3n {vdd} 189.4n 0 265.3n 0 265.4n {vdd} 269.3n {vdd}
+ 269.4n 0)
Rwl5 wl5_drive wl5 1k
Vwl6 wl6_drive 0 PWL(0 0 30.3n 0 30.4n {vdd} 34.3n {vdd} 34.4n 0 110.3n 0 110.4n {vdd} 114.3n {vdd}
+ 114.4n 0 190.3n 0 190.4n {vdd} 194.3n {vdd} 194.4n 0 270.3n 0 270.4n {vdd} 274.3n {vdd}
+ 274.4n 0)
Rwl6 wl6_drive wl6 1k
Vwl7 wl7_drive 0 PWL(0 0 35.3n 0 35.4n {vdd} 39.3n {vdd} 39.4n 0 115.3n 0 115.4n {vdd} 119.3n {vdd}
+ 119.4n 0 195.3n 0 195.4n {vdd} 199.3n {vdd} 199.4n 0 275.3n 0 275.4n {vdd} 279.3n {vdd}
+ 279.4n 0)
Rwl7 wl7_drive wl7 1k
Vwl8 wl8_drive 0 PWL(0 0 40.3n 0 40.4n {vdd} 44.3n {vdd} 44.4n 0 120.3n 0 120.4n {vdd} 124.3n {vdd}
+ 124.4n 0 200.3n 0 200.4n {vdd} 204.3n {vdd} 204.4n 0 280.3n 0 280.4n {vdd} 284.3n {vdd}
+ 284.4n 0)
Rwl8 wl8_drive wl8 1k
Vwl9 wl9_drive 0 PWL(0 0 45.3n 0 45.4n {vdd} 49.3n {vdd} 49.4n 0 125.3n 0 125.4n {vdd} 129.3n {vdd}
+ 129.4n 0 205.3n 0 205.4n {vdd} 209.3n {vdd} 209.4n 0 285.3n 0 285.4n {vdd} 289.3n {vdd}
+ 289.4n 0)
Rwl9 wl9_drive wl9 1k
Vwl10 wl10_drive 0 PWL(0 0 50.3n 0 50.4n {vdd} 54.3n {vdd} 54.4n 0 130.3n 0 130.4n {vdd} 134.3n {vdd}
+ 134.4n 0 210.3n 0 210.4n {vdd} 214.3n {vdd} 214.4n 0 290.3n 0 290.4n {vdd} 294.3n {vdd}
+ 294.4n 0)
Rwl10 wl10_drive wl10 1k
Vwl11 wl11_drive 0 PWL(0 0 55.3n 0 55.4n {vdd} 59.3n {vdd} 59.4n 0 135.3n 0 135.4n {vdd} 139.3n {vdd}
+ 139.4n 0 215.3n 0 215.4n {vdd} 219.3n {vdd} 219.4n 0 295.3n 0 295.4n {vdd} 299.3n {vdd}
+ 299.4n 0)
Rwl11 wl11_drive wl11 1k
Vwl12 wl12_drive 0 PWL(0 0 60.3n 0 60.4n {vdd} 64.3n {vdd} 64.4n 0 140.3n 0 140.4n {vdd} 144.3n {vdd}
+ 144.4n 0 220.3n 0 220.4n {vdd} 224.3n {vdd} 224.4n 0 300.3n 0 300.4n {vdd} 304.3n {vdd}
+ 304.4n 0)
Rwl12 wl12_drive wl12 1k
Vwl13 wl13_drive 0 PWL(0 0 65.3n 0 65.4n {vdd} 69.3n {vdd} 69.4n 0 145.3n 0 145.4n {vdd} 149.3n {vdd}
+ 149.4n 0 225.3n 0 225.4n {vdd} 229.3n {vdd} 229.4n 0 305.3n 0 305.4n {vdd} 309.3n {vdd}
+ 309.4n 0)
Rwl13 wl13_drive wl13 1k
Vwl14 wl14_drive 0 PWL(0 0 70.3n 0 70.4n {vdd} 74.3n {vdd} 74.4n 0 150.3n 0 150.4n {vdd} 154.3n {vdd}
+ 154.4n 0 230.3n 0 230.4n {vdd} 234.3n {vdd} 234.4n 0 310.3n 0 310.4n {vdd} 314.3n {vdd}
+ 314.4n 0)
Rwl14 wl14_drive wl14 1k
Vwl15 wl15_drive 0 PWL(0 0 75.3n 0 75.4n {vdd} 79.3n {vdd} 79.4n 0 155.3n 0 155.4n {vdd} 159.3n {vdd}
+ 159.4n 0 235.3n 0 235.4n {vdd} 239.3n {vdd} 239.4n 0 315.3n 0 315.4n {vdd} 319.3n {vdd}
+ 319.4n 0)
Rwl15 wl15_drive wl15 1k
Vwe we_drive 0 PWL(0 0 0.1n 0 0.2n {vdd} 4.5n {vdd} 4.6n 0 5.1n 0 5.2n {vdd} 9.5n {vdd}
+ 9.6n 0 10.1n 0 10.2n {vdd} 14.5n {vdd} 14.6n 0 15.1n 0 15.2n {vdd} 19.5n {vdd}
+ 19.6n 0 20.1n 0 20.2n {vdd} 24.5n {vdd} 24.6n 0 25.1n 0 25.2n {vdd} 29.5n {vdd}
+ 29.6n 0 30.1n 0 30.2n {vdd} 34.5n {vdd} 34.6n 0 35.1n 0 35.2n {vdd} 39.5n {vdd}
+ 39.6n 0 40.1n 0 40.2n {vdd} 44.5n {vdd} 44.6n 0 45.1n 0 45.2n {vdd} 49.5n {vdd}
+ 49.6n 0 50.1n 0 50.2n {vdd} 54.5n {vdd} 54.6n 0 55.1n 0 55.2n {vdd} 59.5n {vdd}
+ 59.6n 0 60.1n 0 60.2n {vdd} 64.5n {vdd} 64.6n 0 65.1n 0 65.2n {vdd} 69.5n {vdd}
+ 69.6n 0 70.1n 0 70.2n {vdd} 74.5n {vdd} 74.6n 0 75.1n 0 75.2n {vdd} 79.5n {vdd}
+ 79.6n 0 160.1n 0 160.2n {vdd} 164.5n {vdd} 164.6n 0 165.1n 0 165.2n {vdd} 169.5n {vdd}
+ 169.6n 0 170.1n 0 170.2n {vdd} 174.5n {vdd} 174.6n 0 175.1n 0 175.2n {vdd} 179.5n {vdd}
+ 179.6n 0 180.1n 0 180.2n {vdd} 184.5n {vdd} 184.6n 0 185.1n 0 185.2n {vdd} 189.5n {vdd}
+ 189.6n 0 190.1n 0 190.2n {vdd} 194.5n {vdd} 194.6n 0 195.1n 0 195.2n {vdd} 199.5n {vdd}
+ 199.6n 0 200.1n 0 200.2n {vdd} 204.5n {vdd} 204.6n 0 205.1n 0 205.2n {vdd} 209.5n {vdd}
+ 209.6n 0 210.1n 0 210.2n {vdd} 214.5n {vdd} 214.6n 0 215.1n 0 215.2n {vdd} 219.5n {vdd}
+ 219.6n 0 220.1n 0 220.2n {vdd} 224.5n {vdd} 224.6n 0 225.1n 0 225.2n {vdd} 229.5n {vdd}
+ 229.6n 0 230.1n 0 230.2n {vdd} 234.5n {vdd} 234.6n 0 235.1n 0 235.2n {vdd} 239.5n {vdd}
+ 239.6n 0)
Rwe we_drive we 2k
Vre re_drive 0 PWL(0 0 80.1n 0 80.2n {vdd} 84.5n {vdd} 84.6n 0 85.1n 0 85.2n {vdd} 89.5n {vdd}
+ 89.6n 0 90.1n 0 90.2n {vdd} 94.5n {vdd} 94.6n 0 95.1n 0 95.2n {vdd} 99.5n {vdd}
+ 99.6n 0 100.1n 0 100.2n {vdd} 104.5n {vdd} 104.6n 0 105.1n 0 105.2n {vdd} 109.5n {vdd}
+ 109.6n 0 110.1n 0 110.2n {vdd} 114.5n {vdd} 114.6n 0 115.1n 0 115.2n {vdd} 119.5n {vdd}
+ 119.6n 0 120.1n 0 120.2n {vdd} 124.5n {vdd} 124.6n 0 125.1n 0 125.2n {vdd} 129.5n {vdd}
+ 129.6n 0 130.1n 0 130.2n {vdd} 134.5n {vdd} 134.6n 0 135.1n 0 135.2n {vdd} 139.5n {vdd}
+ 139.6n 0 140.1n 0 140.2n {vdd} 144.5n {vdd} 144.6n 0 145.1n 0 145.2n {vdd} 149.5n {vdd}
+ 149.6n 0 150.1n 0 150.2n {vdd} 154.5n {vdd} 154.6n 0 155.1n 0 155.2n {vdd} 159.5n {vdd}
+ 159.6n 0 240.1n 0 240.2n {vdd} 244.5n {vdd} 244.6n 0 245.1n 0 245.2n {vdd} 249.5n {vdd}
+ 249.6n 0 250.1n 0 250.2n {vdd} 254.5n {vdd} 254.6n 0 255.1n 0 255.2n {vdd} 259.5n {vdd}
+ 259.6n 0 260.1n 0 260.2n {vdd} 264.5n {vdd} 264.6n 0 265.1n 0 265.2n {vdd} 269.5n {vdd}
+ 269.6n 0 270.1n 0 270.2n {vdd} 274.5n {vdd} 274.6n 0 275.1n 0 275.2n {vdd} 279.5n {vdd}
+ 279.6n 0 280.1n 0 280.2n {vdd} 284.5n {vdd} 284.6n 0 285.1n 0 285.2n {vdd} 289.5n {vdd}
+ 289.6n 0 290.1n 0 290.2n {vdd} 294.5n {vdd} 294.6n 0 295.1n 0 295.2n {vdd} 299.5n {vdd}
+ 299.6n 0 300.1n 0 300.2n {vdd} 304.5n {vdd} 304.6n 0 305.1n 0 305.2n {vdd} 309.5n {vdd}
+ 309.6n 0 310.1n 0 310.2n {vdd} 314.5n {vdd} 314.6n 0 315.1n 0 315.2n {vdd} 319.5n {vdd}
+ 319.6n 0)
Rre re_drive re 2k
Vwdata wdata_drive 0 PWL(0 0 5n 0 5.1n {vdd} 9.9n {vdd} 10n 0 15n 0 15.1n {vdd} 19.9n {vdd}
+ 20n 0 25n 0 25.1n {vdd} 29.9n {vdd} 30n 0 35n 0 35.1n {vdd} 39.9n {vdd}
+ 40n 0 45n 0 45.1n {vdd} 49.9n {vdd} 50n 0 55n 0 55.1n {vdd} 59.9n {vdd}
+ 60n 0 65n 0 65.1n {vdd} 69.9n {vdd} 70n 0 75n 0 75.1n {vdd} 79.9n {vdd}
+ 80n 0 160n 0 160.1n {vdd} 164.9n {vdd} 165n 0 170n 0 170.1n {vdd} 174.9n {vdd}
+ 175n 0 180n 0 180.1n {vdd} 184.9n {vdd} 185n 0 190n 0 190.1n {vdd} 194.9n {vdd}
+ 195n 0 200n 0 200.1n {vdd} 204.9n {vdd} 205n 0 210n 0 210.1n {vdd} 214.9n {vdd}
+ 215n 0 220n 0 220.1n {vdd} 224.9n {vdd} 225n 0 230n 0 230.1n {vdd} 234.9n {vdd}
+ 235n 0)
Rwdata wdata_drive wdata 2k

* ------------------------------------------------------------ checks
* Each cell's flag is 1 while it holds the wrong value. Expected values flip
* at 160 ns, where the inverse pattern starts.
Bwrong0  wrong0  0 V='(v(x0.q) > vdd/2) != (time > 160n)'
Bwrong1  wrong1  0 V='(v(x1.q) > vdd/2) == (time > 160n)'
Bwrong2  wrong2  0 V='(v(x2.q) > vdd/2) != (time > 160n)'
Bwrong3  wrong3  0 V='(v(x3.q) > vdd/2) == (time > 160n)'
Bwrong4  wrong4  0 V='(v(x4.q) > vdd/2) != (time > 160n)'
Bwrong5  wrong5  0 V='(v(x5.q) > vdd/2) == (time > 160n)'
Bwrong6  wrong6  0 V='(v(x6.q) > vdd/2) != (time > 160n)'
Bwrong7  wrong7  0 V='(v(x7.q) > vdd/2) == (time > 160n)'
Bwrong8  wrong8  0 V='(v(x8.q) > vdd/2) != (time > 160n)'
Bwrong9  wrong9  0 V='(v(x9.q) > vdd/2) == (time > 160n)'
Bwrong10 wrong10 0 V='(v(x10.q) > vdd/2) != (time > 160n)'
Bwrong11 wrong11 0 V='(v(x11.q) > vdd/2) == (time > 160n)'
Bwrong12 wrong12 0 V='(v(x12.q) > vdd/2) != (time > 160n)'
Bwrong13 wrong13 0 V='(v(x13.q) > vdd/2) == (time > 160n)'
Bwrong14 wrong14 0 V='(v(x14.q) > vdd/2) != (time > 160n)'
Bwrong15 wrong15 0 V='(v(x15.q) > vdd/2) == (time > 160n)'
Bwrong_cells wrong_cells 0 V='v(wrong0)+v(wrong1)+v(wrong2)+v(wrong3)+
+ v(wrong4)+v(wrong5)+v(wrong6)+v(wrong7)+
+ v(wrong8)+v(wrong9)+v(wrong10)+v(wrong11)+
+ v(wrong12)+v(wrong13)+v(wrong14)+v(wrong15)'

* Expected read data of the selected cell, 0 when no word line is high.
Bexpect expect 0 V='(v(wl0) > vdd/2)*(time > 160n)+(v(wl1) > vdd/2)*(time < 160n)+
+ (v(wl2) > vdd/2)*(time > 160n)+(v(wl3) > vdd/2)*(time < 160n)+
+ (v(wl4) > vdd/2)*(time > 160n)+(v(wl5) > vdd/2)*(time < 160n)+
+ (v(wl6) > vdd/2)*(time > 160n)+(v(wl7) > vdd/2)*(time < 160n)+
+ (v(wl8) > vdd/2)*(time > 160n)+(v(wl9) > vdd/2)*(time < 160n)+
+ (v(wl10) > vdd/2)*(time > 160n)+(v(wl11) > vdd/2)*(time < 160n)+
+ (v(wl12) > vdd/2)*(time > 160n)+(v(wl13) > vdd/2)*(time < 160n)+
+ (v(wl14) > vdd/2)*(time > 160n)+(v(wl15) > vdd/2)*(time < 160n)'
Bwl_any wl_any 0 V='(v(wl0) > vdd/2)+(v(wl1) > vdd/2)+(v(wl2) > vdd/2)+(v(wl3) > vdd/2)+
+ (v(wl4) > vdd/2)+(v(wl5) > vdd/2)+(v(wl6) > vdd/2)+(v(wl7) > vdd/2)+
+ (v(wl8) > vdd/2)+(v(wl9) > vdd/2)+(v(wl10) > vdd/2)+(v(wl11) > vdd/2)+
+ (v(wl12) > vdd/2)+(v(wl13) > vdd/2)+(v(wl14) > vdd/2)+(v(wl15) > vdd/2)'

* Read data sampled 4.0 to 4.2 ns into every read slot.
Bread_wrong read_wrong 0 V='((time > 80n && time < 160n) || time > 240n)
+ * (time - 5n*floor(time/5n) > 4n) * (time - 5n*floor(time/5n) < 4.2n)
+ * ((v(rdata) > vdd/2) != (v(expect) > 0.5))'

* Write and read times: a 1 pF node charges at 1 mA while the selected
* word line is high and the operation is not yet done (1 V per ns), and is
* discharged while no word line is high. An operation that never completes
* reads as the whole pulse instead of failing a .meas.
Bwrite_busy write_busy 0 V='((time < 80n) || (time > 160n && time < 240n))
+ * ((v(wl0) > vdd/2)*v(wrong0)+(v(wl1) > vdd/2)*v(wrong1)+
+ (v(wl2) > vdd/2)*v(wrong2)+(v(wl3) > vdd/2)*v(wrong3)+
+ (v(wl4) > vdd/2)*v(wrong4)+(v(wl5) > vdd/2)*v(wrong5)+
+ (v(wl6) > vdd/2)*v(wrong6)+(v(wl7) > vdd/2)*v(wrong7)+
+ (v(wl8) > vdd/2)*v(wrong8)+(v(wl9) > vdd/2)*v(wrong9)+
+ (v(wl10) > vdd/2)*v(wrong10)+(v(wl11) > vdd/2)*v(wrong11)+
+ (v(wl12) > vdd/2)*v(wrong12)+(v(wl13) > vdd/2)*v(wrong13)+
+ (v(wl14) > vdd/2)*v(wrong14)+(v(wl15) > vdd/2)*v(wrong15))'
Bread_busy read_busy 0 V='((time > 80n && time < 160n) || time > 240n)
+ * (v(rdata) < vdd/2) * (v(expect) > 0.5)'
Cwrite_time write_time 0 1p
Bwrite_charge 0 write_time I='1m*v(write_busy)'
Bwrite_reset write_time 0 I='0.1*v(write_time)*(v(wl_any) < 0.5)'
Cread_time read_time 0 1p
Bread_charge 0 read_time I='1m*v(read_busy)'
Bread_reset read_time 0 I='0.1*v(read_time)*(v(wl_any) < 0.5)'

.options method=gear
.tran 10p 320n 0 20p

* ------------------------------------------------------------ figures
.meas tran misread_time integ v(read_wrong) from=80n to=320n
.meas tran wrong_before_1 find v(wrong_cells) at=80n
.meas tran wrong_after_1 find v(wrong_cells) at=159.95n
.meas tran wrong_before_3 find v(wrong_cells) at=240n
.meas tran wrong_after_3 find v(wrong_cells) at=319.95n
.meas tran read_flips param='wrong_after_1-wrong_before_1+wrong_after_3-wrong_before_3'
.meas tran bit_errors param='floor(misread_time/0.2n+0.5)+read_flips'
.meas tran write_ns max v(write_time)
.meas tran read_ns max v(read_time)

.end
