* full-scale column drop of the bench light
.param full_scale_drop=0.275

* bench light of one pixel, line 0 starting near 30.9 us and line 1 near 130.9 us
* The photocurrent stops once the photodiode has fallen from its level at the end of its
* row's flush reset by the drop seen through a follower gain of 0.85, so leakage since the
* flush counts toward the drop. The flush resets rows 0 to 3 in turn, row 0 until near
* 11.9 us and each row after it 5 us later, so a light on row 1 takes flush=17.2u. The
* light fades out as the photodiode nears 0 V, as a saturated photodiode does, so a drop
* out of reach saturates the pixel.
* The stop is judged on the photodiode and not on the column. At 0.25 uA of column load the
* column lags its photodiode by tens of millivolts while it falls, and a uniform row drags
* VCMS down and every column with it, by an amount that depends on the column's place in
* the array.
* The light ends 1.7 us into the line, so that a saturated column, falling at 0.45 V/us, has
* come down before the top plates leave VCMS at line + 2.75 us.
.subckt light PD COL params: start=31.15u drop=0 current=5n flush=12.2u width=1.45u
bflush flushed 0 i=1m * (v(flushed) - v(PD)) * 0.5 * (1 - tanh((time - {flush}) / 2n))
cflush flushed 0 1p
bphoto PD 0 i={current} * 0.25 * (1 + tanh((time - {start}) / 5n)) * (1 - tanh((time - {start} - {width}) / 5n))
+ * 0.5 * (1 + tanh((0.85 * (v(PD) - v(flushed)) + {drop}) / 3m))
+ * 0.5 * (1 + tanh((v(PD) - 0.1) / 20m))
.ends light

* supply ramp and source impedance
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 0.5

* reference current, 100 MEG output resistance and 1 pF of pad
iref vdd iref pwl(0 0 2u 1u)
riref vdd iref 100meg
cpad iref 0 1p

* reset release and hold
vreset reset_source 0 pwl(0 0 3u 0 3.002u {vdd})
rreset reset_source rst_n 1k
vhold hold_source 0 pwl(0 0 {t_hold} 0 {t_hold + 2n} {vdd})
rhold hold_source hold 1k

* clock in the digital domain, rising edges at 125 ns + k 250 ns
aclock 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[4e6 4e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-10 fall_delay=1e-10

* slice
xnipcast clk rst_n hold iref outp outn smp smp_rst
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17 pd18 pd19 pd20
+ pd21 pd22 pd23 pd24 pd25 pd26 pd27 pd28 pd29 pd30 pd31 pd32 pd33 pd34 pd35 pd36 pd37 pd38 pd39 pd40
+ pd41 pd42 pd43 pd44 pd45 pd46 pd47 pd48 pd49 pd50 pd51 pd52 pd53 pd54 pd55 pd56 pd57 pd58 pd59 pd60
+ pd61 pd62 pd63
+ vdd 0 nipcast

* next-stage sampling load, 0.5 pF a side
* Each output is sampled like the input of a column-parallel converter. Its capacitor is
* on the output from clock 0 to the sampling edge and joined to the other side in clock 19,
* so it starts every column at the output common mode of the column before. Through the
* flush and the row sampling it stays on the outputs and the reset stays open. The switch
* drivers of the next stage have a supply of their own, so the slice's supply current
* holds only the charge that the outputs give to the load.
vnext_supply next_vdd 0 pwl(0 0 2u {vdd})
xsmp_inv smp 0 0 next_vdd next_vdd smp_n sky130_fd_sc_hd__inv_1
xsmp_rst_inv smp_rst 0 0 next_vdd next_vdd smp_rst_n sky130_fd_sc_hd__inv_1
xsample_p_n outp smp load_p 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_p_p outp smp_n load_p next_vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample_n_n outn smp load_n 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_n_p outn smp_n load_n next_vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xjoin_n load_p smp_rst load_n 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjoin_p load_p smp_rst_n load_n next_vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_p load_p 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
xload_n load_n 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* photodiodes, 3 um by 3 um
xd0 0 pd0 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd1 0 pd1 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd2 0 pd2 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd3 0 pd3 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd4 0 pd4 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd5 0 pd5 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd6 0 pd6 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd7 0 pd7 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd8 0 pd8 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd9 0 pd9 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd10 0 pd10 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd11 0 pd11 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd12 0 pd12 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd13 0 pd13 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd14 0 pd14 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd15 0 pd15 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd16 0 pd16 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd17 0 pd17 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd18 0 pd18 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd19 0 pd19 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd20 0 pd20 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd21 0 pd21 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd22 0 pd22 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd23 0 pd23 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd24 0 pd24 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd25 0 pd25 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd26 0 pd26 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd27 0 pd27 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd28 0 pd28 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd29 0 pd29 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd30 0 pd30 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd31 0 pd31 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd32 0 pd32 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd33 0 pd33 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd34 0 pd34 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd35 0 pd35 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd36 0 pd36 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd37 0 pd37 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd38 0 pd38 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd39 0 pd39 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd40 0 pd40 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd41 0 pd41 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd42 0 pd42 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd43 0 pd43 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd44 0 pd44 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd45 0 pd45 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd46 0 pd46 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd47 0 pd47 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd48 0 pd48 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd49 0 pd49 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd50 0 pd50 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd51 0 pd51 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd52 0 pd52 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd53 0 pd53 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd54 0 pd54 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd55 0 pd55 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd56 0 pd56 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd57 0 pd57 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd58 0 pd58 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd59 0 pd59 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd60 0 pd60 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd61 0 pd61 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd62 0 pd62 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
xd63 0 pd63 sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12

* saves
* Every sequencer line is saved after its buffer, with RST_N and HOLD, so that each bench
* can compare the run's edges with a standalone run of the logic.
.save v(vdd) i(vsupply) v(outp) v(outn) v(load_p) v(load_n) v(rst_n) v(hold)
+ v(xnipcast.vcms) v(xnipcast.vcm)
+ v(xnipcast.busp) v(xnipcast.busn) v(xnipcast.cmfb) v(xnipcast.xarray.far_p) v(xnipcast.xarray.far_n)
+ v(xnipcast.col0) v(xnipcast.col1) v(xnipcast.col2) v(xnipcast.col3) v(xnipcast.col4)
+ v(xnipcast.col5) v(xnipcast.col6) v(xnipcast.col7) v(xnipcast.col8) v(xnipcast.col9)
+ v(xnipcast.col10) v(xnipcast.col11) v(xnipcast.col12) v(xnipcast.col13) v(xnipcast.col14)
+ v(xnipcast.col15)
+ v(xnipcast.row_sel0) v(xnipcast.row_sel1) v(xnipcast.row_sel2) v(xnipcast.row_sel3)
+ v(xnipcast.row_rst0) v(xnipcast.row_rst1) v(xnipcast.row_rst2) v(xnipcast.row_rst3)
+ v(xnipcast.load_en) v(xnipcast.vcms_en) v(xnipcast.shs_top) v(xnipcast.shs_bus) v(xnipcast.shs)
+ v(xnipcast.shr_top) v(xnipcast.shr_bus) v(xnipcast.shr)
+ v(xnipcast.xfer0) v(xnipcast.xfer1) v(xnipcast.xfer2) v(xnipcast.xfer3) v(xnipcast.xfer4)
+ v(xnipcast.xfer5) v(xnipcast.xfer6) v(xnipcast.xfer7) v(xnipcast.xfer8) v(xnipcast.xfer9)
+ v(xnipcast.xfer10) v(xnipcast.xfer11) v(xnipcast.xfer12) v(xnipcast.xfer13) v(xnipcast.xfer14)
+ v(xnipcast.xfer15)
+ v(xnipcast.amp_rst) v(xnipcast.fb) v(xnipcast.fb_n) v(xnipcast.cfr) v(xnipcast.pha) v(xnipcast.phb)
+ v(smp) v(smp_rst)
