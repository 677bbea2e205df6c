Nipcast sequencer through d_cosim driving the kit buffers

* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* parameters
.temp 27
.param vdd=1.8
.param t_release=3u
* hold in the middle of clock 18 of column 1
* ivlng cannot be restarted by a second tran in the same process, so the hold
* check follows the column 0 checks in one run
.param t_hold=60.5u
.csparam vdd={vdd}

* supply
Vsupply supply 0 PWL(0 0 2u {vdd})
Rsupply supply vdd 0.5
Vss vss 0 0

* clock, rising edges at 125 ns + k * 250 ns, and its level through a buffer like the outputs
Aclock 0 clk_d clock
Aclock_level [clk_d] [clk_a] seq_out
Xbuf_clk clk_a vss vss vdd vdd clk sky130_fd_sc_hd__buf_1
Cw_clk clk vss 10f
.model clock d_osc cntl_array=[-1 1] freq_array=[4e6 4e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-10 fall_delay=1e-10

* reset and hold
Vrst_n rst_n_src 0 PWL(0 0 {t_release} 0 {t_release+2n} {vdd})
Rrst_n rst_n_src rst_n_a 1k
Vhold hold_src 0 PWL(0 0 {t_hold} 0 {t_hold+2n} {vdd})
Rhold hold_src hold_a 1k

* sequencer logic
.model sequencer d_cosim simulation="ivlng" sim_args=["../../build/sequencer.vvp"]
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}

Ainputs [rst_n_a hold_a] [rst_n_d hold_d] seq_in

Asequencer [clk_d rst_n_d hold_d]
+ [row_sel0_d row_sel1_d row_sel2_d row_sel3_d row_rst0_d row_rst1_d row_rst2_d row_rst3_d
+ load_en_d vcms_en_d shs_top_d shs_bus_d shs_d shr_top_d shr_bus_d shr_d xfer0_d xfer1_d xfer2_d
+ xfer3_d xfer4_d xfer5_d xfer6_d xfer7_d xfer8_d xfer9_d xfer10_d
+ xfer11_d xfer12_d xfer13_d xfer14_d xfer15_d amp_rst_d fb_d fb_n_d cfr_d pha_d phb_d smp_d smp_rst_d] sequencer

* logic levels to the buffer inputs
Adrivers
+ [row_sel0_d row_sel1_d row_sel2_d row_sel3_d row_rst0_d row_rst1_d row_rst2_d row_rst3_d
+ load_en_d vcms_en_d shs_top_d shs_bus_d shs_d shr_top_d shr_bus_d shr_d xfer0_d xfer1_d xfer2_d
+ xfer3_d xfer4_d xfer5_d xfer6_d xfer7_d xfer8_d xfer9_d xfer10_d
+ xfer11_d xfer12_d xfer13_d xfer14_d xfer15_d amp_rst_d fb_d fb_n_d cfr_d pha_d phb_d smp_d smp_rst_d]
+ [row_sel0_a row_sel1_a row_sel2_a row_sel3_a row_rst0_a row_rst1_a row_rst2_a row_rst3_a
+ load_en_a vcms_en_a shs_top_a shs_bus_a shs_a shr_top_a shr_bus_a shr_a xfer0_a xfer1_a xfer2_a
+ xfer3_a xfer4_a xfer5_a xfer6_a xfer7_a xfer8_a xfer9_a xfer10_a
+ xfer11_a xfer12_a xfer13_a xfer14_a xfer15_a amp_rst_a fb_a fb_n_a cfr_a pha_a phb_a smp_a smp_rst_a] seq_out

* row and sample lines, 16 gates and 50 fF each
Xbuf_row_sel0 row_sel0_a vss vss vdd vdd row_sel0 sky130_fd_sc_hd__buf_2
Xbuf_row_sel1 row_sel1_a vss vss vdd vdd row_sel1 sky130_fd_sc_hd__buf_2
Xbuf_row_sel2 row_sel2_a vss vss vdd vdd row_sel2 sky130_fd_sc_hd__buf_2
Xbuf_row_sel3 row_sel3_a vss vss vdd vdd row_sel3 sky130_fd_sc_hd__buf_2
Xbuf_row_rst0 row_rst0_a vss vss vdd vdd row_rst0 sky130_fd_sc_hd__buf_2
Xbuf_row_rst1 row_rst1_a vss vss vdd vdd row_rst1 sky130_fd_sc_hd__buf_2
Xbuf_row_rst2 row_rst2_a vss vss vdd vdd row_rst2 sky130_fd_sc_hd__buf_2
Xbuf_row_rst3 row_rst3_a vss vss vdd vdd row_rst3 sky130_fd_sc_hd__buf_2
Xbuf_load_en load_en_a vss vss vdd vdd load_en sky130_fd_sc_hd__buf_2
Xbuf_vcms_en vcms_en_a vss vss vdd vdd vcms_en sky130_fd_sc_hd__buf_1
Xbuf_shs_top shs_top_a vss vss vdd vdd shs_top sky130_fd_sc_hd__buf_2
Xbuf_shs_bus shs_bus_a vss vss vdd vdd shs_bus sky130_fd_sc_hd__buf_2
Xbuf_shs shs_a vss vss vdd vdd shs sky130_fd_sc_hd__buf_2
Xbuf_shr_top shr_top_a vss vss vdd vdd shr_top sky130_fd_sc_hd__buf_2
Xbuf_shr_bus shr_bus_a vss vss vdd vdd shr_bus sky130_fd_sc_hd__buf_2
Xbuf_shr shr_a vss vss vdd vdd shr sky130_fd_sc_hd__buf_2

* column and amplifier lines, a few gates each
Xbuf_xfer0 xfer0_a vss vss vdd vdd xfer0 sky130_fd_sc_hd__buf_1
Xbuf_xfer1 xfer1_a vss vss vdd vdd xfer1 sky130_fd_sc_hd__buf_1
Xbuf_xfer2 xfer2_a vss vss vdd vdd xfer2 sky130_fd_sc_hd__buf_1
Xbuf_xfer3 xfer3_a vss vss vdd vdd xfer3 sky130_fd_sc_hd__buf_1
Xbuf_xfer4 xfer4_a vss vss vdd vdd xfer4 sky130_fd_sc_hd__buf_1
Xbuf_xfer5 xfer5_a vss vss vdd vdd xfer5 sky130_fd_sc_hd__buf_1
Xbuf_xfer6 xfer6_a vss vss vdd vdd xfer6 sky130_fd_sc_hd__buf_1
Xbuf_xfer7 xfer7_a vss vss vdd vdd xfer7 sky130_fd_sc_hd__buf_1
Xbuf_xfer8 xfer8_a vss vss vdd vdd xfer8 sky130_fd_sc_hd__buf_1
Xbuf_xfer9 xfer9_a vss vss vdd vdd xfer9 sky130_fd_sc_hd__buf_1
Xbuf_xfer10 xfer10_a vss vss vdd vdd xfer10 sky130_fd_sc_hd__buf_1
Xbuf_xfer11 xfer11_a vss vss vdd vdd xfer11 sky130_fd_sc_hd__buf_1
Xbuf_xfer12 xfer12_a vss vss vdd vdd xfer12 sky130_fd_sc_hd__buf_1
Xbuf_xfer13 xfer13_a vss vss vdd vdd xfer13 sky130_fd_sc_hd__buf_1
Xbuf_xfer14 xfer14_a vss vss vdd vdd xfer14 sky130_fd_sc_hd__buf_1
Xbuf_xfer15 xfer15_a vss vss vdd vdd xfer15 sky130_fd_sc_hd__buf_1
Xbuf_amp_rst amp_rst_a vss vss vdd vdd amp_rst sky130_fd_sc_hd__buf_1
Xbuf_fb fb_a vss vss vdd vdd fb sky130_fd_sc_hd__buf_1
Xbuf_fb_n fb_n_a vss vss vdd vdd fb_n sky130_fd_sc_hd__buf_1
Xbuf_cfr cfr_a vss vss vdd vdd cfr sky130_fd_sc_hd__buf_1
Xbuf_pha pha_a vss vss vdd vdd pha sky130_fd_sc_hd__buf_1
Xbuf_phb phb_a vss vss vdd vdd phb sky130_fd_sc_hd__buf_1
Xbuf_smp smp_a vss vss vdd vdd smp sky130_fd_sc_hd__buf_1
Xbuf_smp_rst smp_rst_a vss vss vdd vdd smp_rst sky130_fd_sc_hd__buf_1

* wire estimates, not designed capacitors
Cw_row_sel0 row_sel0 vss 50f
Cw_row_sel1 row_sel1 vss 50f
Cw_row_sel2 row_sel2 vss 50f
Cw_row_sel3 row_sel3 vss 50f
Cw_row_rst0 row_rst0 vss 50f
Cw_row_rst1 row_rst1 vss 50f
Cw_row_rst2 row_rst2 vss 50f
Cw_row_rst3 row_rst3 vss 50f
Cw_load_en load_en vss 50f
Cw_vcms_en vcms_en vss 10f
Cw_shs_top shs_top vss 50f
Cw_shs_bus shs_bus vss 50f
Cw_shs shs vss 50f
Cw_shr_top shr_top vss 50f
Cw_shr_bus shr_bus vss 50f
Cw_shr shr vss 50f
Cw_xfer0 xfer0 vss 10f
Cw_xfer1 xfer1 vss 10f
Cw_xfer2 xfer2 vss 10f
Cw_xfer3 xfer3 vss 10f
Cw_xfer4 xfer4 vss 10f
Cw_xfer5 xfer5 vss 10f
Cw_xfer6 xfer6 vss 10f
Cw_xfer7 xfer7 vss 10f
Cw_xfer8 xfer8 vss 10f
Cw_xfer9 xfer9 vss 10f
Cw_xfer10 xfer10 vss 10f
Cw_xfer11 xfer11 vss 10f
Cw_xfer12 xfer12 vss 10f
Cw_xfer13 xfer13 vss 10f
Cw_xfer14 xfer14 vss 10f
Cw_xfer15 xfer15 vss 10f
Cw_amp_rst amp_rst vss 10f
Cw_fb fb vss 10f
Cw_fb_n fb_n vss 10f
Cw_cfr cfr vss 10f
Cw_pha pha vss 10f
Cw_phb phb vss 10f
Cw_smp smp vss 10f
Cw_smp_rst smp_rst vss 10f

* switch gates, 1.5 fF each (nfet_01v8 W 1 L 0.15 at 1.8 V)
Cgate_row_sel0 row_sel0 vss 24f
Cgate_row_sel1 row_sel1 vss 24f
Cgate_row_sel2 row_sel2 vss 24f
Cgate_row_sel3 row_sel3 vss 24f
Cgate_row_rst0 row_rst0 vss 24f
Cgate_row_rst1 row_rst1 vss 24f
Cgate_row_rst2 row_rst2 vss 24f
Cgate_row_rst3 row_rst3 vss 24f
Cgate_load_en load_en vss 24f
Cgate_vcms_en vcms_en vss 1.5f
Cgate_shs_top shs_top vss 24f
Cgate_shs_bus shs_bus vss 16f
Cgate_shs shs vss 24f
Cgate_shr_top shr_top vss 24f
Cgate_shr_bus shr_bus vss 16f
Cgate_shr shr vss 24f
Cgate_xfer0 xfer0 vss 4.5f
Cgate_xfer1 xfer1 vss 4.5f
Cgate_xfer2 xfer2 vss 4.5f
Cgate_xfer3 xfer3 vss 4.5f
Cgate_xfer4 xfer4 vss 4.5f
Cgate_xfer5 xfer5 vss 4.5f
Cgate_xfer6 xfer6 vss 4.5f
Cgate_xfer7 xfer7 vss 4.5f
Cgate_xfer8 xfer8 vss 4.5f
Cgate_xfer9 xfer9 vss 4.5f
Cgate_xfer10 xfer10 vss 4.5f
Cgate_xfer11 xfer11 vss 4.5f
Cgate_xfer12 xfer12 vss 4.5f
Cgate_xfer13 xfer13 vss 4.5f
Cgate_xfer14 xfer14 vss 4.5f
Cgate_xfer15 xfer15 vss 4.5f
Cgate_amp_rst amp_rst vss 6f
Cgate_fb fb vss 3f
Cgate_fb_n fb_n vss 12f
Cgate_cfr cfr vss 1f
Cgate_pha pha vss 6f
Cgate_phb phb vss 6f

* next-stage load switches, two transmission gates and an inverter each
Cgate_smp smp vss 8f
Cgate_smp_rst smp_rst vss 4f

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10n 71u
wrdata sequencer_cosim.txt v(vdd) v(clk) v(rst_n_a) v(hold_a)
+ v(row_sel0) v(row_sel1) v(row_sel2) v(row_sel3) v(row_rst0) v(row_rst1) v(row_rst2) v(row_rst3)
+ v(load_en) v(vcms_en) v(shs_top) v(shs_bus) v(shs) v(shr_top) v(shr_bus) v(shr)
+ v(xfer0) v(xfer1) v(xfer2) v(xfer3) v(xfer4) v(xfer5) v(xfer6) v(xfer7)
+ v(xfer8) v(xfer9) v(xfer10) v(xfer11) v(xfer12) v(xfer13) v(xfer14) v(xfer15)
+ v(amp_rst) v(fb) v(fb_n) v(cfr) v(pha) v(phb) v(smp) v(smp_rst)
.endc

.end
