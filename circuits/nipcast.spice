.subckt nipcast CLK RST_N HOLD IREF OUTP OUTN SMP SMP_RST
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 PD16 PD17 PD18 PD19 PD20
+ PD21 PD22 PD23 PD24 PD25 PD26 PD27 PD28 PD29 PD30 PD31 PD32 PD33 PD34 PD35 PD36 PD37 PD38 PD39 PD40
+ PD41 PD42 PD43 PD44 PD45 PD46 PD47 PD48 PD49 PD50 PD51 PD52 PD53 PD54 PD55 PD56 PD57 PD58 PD59 PD60
+ PD61 PD62 PD63
+ VDD VSS

* sequencer logic
* An output delay of 20 ns, above the 10 ns analog step, lets d_cosim hand out a clock
* edge's outputs without cutting back a step that has passed the edge. Icarus cannot be
* stepped back, and with the 1 ns default it reported a time reversal.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=20n
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}

Ainputs [RST_N HOLD] [rst_n_d hold_d] seq_in

Asequencer [CLK rst_n_d hold_d]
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

* next-stage load lines, out to the sampling switches of the next stage
Xbuf_smp smp_a vss vss vdd vdd SMP sky130_fd_sc_hd__buf_1
Xbuf_smp_rst smp_rst_a vss vss vdd vdd SMP_RST sky130_fd_sc_hd__buf_1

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
Cw_smp SMP vss 10f
Cw_smp_rst SMP_RST vss 10f

* pixels
xpixels col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ row_sel0 row_sel1 row_sel2 row_sel3 row_rst0 row_rst1 row_rst2 row_rst3
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 PD16 PD17 PD18 PD19 PD20
+ PD21 PD22 PD23 PD24 PD25 PD26 PD27 PD28 PD29 PD30 PD31 PD32 PD33 PD34 PD35 PD36 PD37 PD38 PD39 PD40
+ PD41 PD42 PD43 PD44 PD45 PD46 PD47 PD48 PD49 PD50 PD51 PD52 PD53 PD54 PD55 PD56 PD57 PD58 PD59 PD60
+ PD61 PD62 PD63
+ VDD VSS pixel_array

* column loads
xload0 col0 vbn load_en VSS column_load
xload1 col1 vbn load_en VSS column_load
xload2 col2 vbn load_en VSS column_load
xload3 col3 vbn load_en VSS column_load
xload4 col4 vbn load_en VSS column_load
xload5 col5 vbn load_en VSS column_load
xload6 col6 vbn load_en VSS column_load
xload7 col7 vbn load_en VSS column_load
xload8 col8 vbn load_en VSS column_load
xload9 col9 vbn load_en VSS column_load
xload10 col10 vbn load_en VSS column_load
xload11 col11 vbn load_en VSS column_load
xload12 col12 vbn load_en VSS column_load
xload13 col13 vbn load_en VSS column_load
xload14 col14 vbn load_en VSS column_load
xload15 col15 vbn load_en VSS column_load

* sampling capacitors, bus and feedback capacitors
xarray col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ shs_top shs_bus shs shr_top shr_bus shr xfer0 xfer1 xfer2 xfer3 xfer4 xfer5 xfer6 xfer7 xfer8 xfer9 xfer10 xfer11 xfer12 xfer13 xfer14 xfer15
+ amp_rst fb fb_n cfr busp busn OUTP OUTN vcms VDD VSS sc_array

* amplifier
xota busp busn OUTP OUTN cmfb vbp vbpc vbnc VDD VSS ota
xcmfb OUTP OUTN cmfb vcm vbcm pha phb VDD VSS cmfb

* references
xbias IREF vbn vbp vbpc vbnc vbcm vcm VDD VSS bias
xvcms vcm vcms vcms_en vbn vbp VDD VSS vcms_buffer

.ends nipcast
