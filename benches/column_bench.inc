* ============================================================================
* column_bench.inc   supplies, clock, sequencer and readout of column decks
* ============================================================================
* The including deck drives en (node en), supplies the inputs, the weight
* writes and its measures, and defines the model `sequencer` (its path needs
* $ROOT, which only a deck's own lines receive).

* ------------------------------------------------------------ solver
.options klu

* ------------------------------------------------------------ supplies
Vvdd vdd 0 {vdd}
Vvdd_mem vdd_mem 0 {vdd}
Vvref vref_drive 0 {vref}
Rvref vref_drive vref 100 ; bench reference, 100 ohm source

* ------------------------------------------------------------ clock and reset
* The clock feeds only the logic, so it stays a digital signal: 100 MHz,
* first rising edge at 10 ns. An analog clock would put some 25 time points
* into every period of a long sleep.
Vclock_control clock_control 0 0
Aclock clock_control d_clk clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1p fall_delay=1p)
Vrst rst_drive 0 pwl(0 0 15n 0 15.1n {vdd})
Rrst rst_drive rst_n 1k
Vre re_drive 0 0
Rre re_drive re 1k

* ------------------------------------------------------------ sequencer
Ccmp_bridge cmp 0 5f ; input of the bridge
.model bridge_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model bridge_read dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)

Ain [rst_n en cmp] [d_rst_n d_en d_cmp] bridge_in
Aseq [d_clk d_rst_n d_en d_cmp]
+ [d_rst d_row d_drv d_short d_mul d_col d_grp d_cmp_clk
+  d_rx3 d_rx2 d_rx1 d_rx0 d_ry3 d_ry2 d_ry1 d_ry0
+  d_sleep d_iso_b d_code4 d_code3 d_code2 d_code1 d_code0 d_done] sequencer
Aout [d_rst d_row d_drv d_short d_mul d_col d_grp d_cmp_clk
+  d_rx3 d_rx2 d_rx1 d_rx0 d_ry3 d_ry2 d_ry1 d_ry0 d_sleep d_iso_b]
+ [s_rst s_row s_drv s_short s_mul s_col s_grp s_cmp_clk
+  s_rx3 s_rx2 s_rx1 s_rx0 s_ry3 s_ry2 s_ry1 s_ry0 s_sleep s_iso_b] bridge_out

* a small standard cell's output resistance between the logic and the column
Rs_rst   s_rst   rst_ph   2k
Rs_row   s_row   row_ph   2k
Rs_drv   s_drv   drv_ph   2k
Rs_short s_short short_ph 2k
Rs_mul   s_mul   mul_ph   2k
Rs_col   s_col   col_ph   2k
Rs_grp   s_grp   grp_ph   2k
Rs_cmp   s_cmp_clk cmp_clk 2k
Rs_rx3   s_rx3   raise_x3 2k
Rs_rx2   s_rx2   raise_x2 2k
Rs_rx1   s_rx1   raise_x1 2k
Rs_rx0   s_rx0   raise_x0 2k
Rs_ry3   s_ry3   raise_y3 2k
Rs_ry2   s_ry2   raise_y2 2k
Rs_ry1   s_ry1   raise_y1 2k
Rs_ry0   s_ry0   raise_y0 2k
Rs_sleep s_sleep sleep    2k
Rs_iso   s_iso_b iso_b    2k

* ------------------------------------------------------------ column
Xcolumn vdd 0 vdd_mem vref
+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ x16 x17 x18 x19 x20 x21 x22 x23 x24 x25 x26 x27 x28 x29 x30 x31
+ x32 x33 x34 x35 x36 x37 x38 x39 x40 x41 x42 x43 x44 x45 x46 x47
+ x48 x49 x50 x51 x52 x53 x54 x55 x56 x57 x58 x59 x60 x61 x62 x63
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wdata0 wdata1 wdata2 wdata3 we re rdata0 rdata1 rdata2 rdata3
+ rst_ph row_ph drv_ph short_ph mul_ph col_ph grp_ph cmp_clk
+ raise_x0 raise_x1 raise_x2 raise_x3 raise_y0 raise_y1 raise_y2 raise_y3
+ sleep iso_b cmp mac_column
Crdata0 rdata0 0 5f ; next stage input
Crdata1 rdata1 0 5f ; next stage input
Crdata2 rdata2 0 5f ; next stage input
Crdata3 rdata3 0 5f ; next stage input

* ------------------------------------------------------------ readout of code and done
Aread [d_code4 d_code3 d_code2 d_code1 d_code0 d_done] [c4 c3 c2 c1 c0 done] bridge_read
Bcode code 0 V = 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)
.meas tran frame_start when v(drv_ph)={vdd/2} rise=1
.meas tran frame_start_ns param='frame_start * 1e9'
