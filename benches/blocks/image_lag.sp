image lag: soft reset of the pixel after a dark and after a full-scale frame

* corner and circuits
.include corner.spice
.include ../../circuits/pixel3t.spice
.include ../../circuits/column_load.spice
.include ../../circuits/sc_array.spice
.include ../../circuits/vcms_buffer.spice
.include ../../circuits/ota.spice
.include ../../circuits/cmfb.spice
.include ../../circuits/bias.spice

* parameters
* Row 0 is read in line 0 and again one frame (four lines) later.
.param line=2u
.param frame=400u
.param iph=0
.param edge=0.5n

* supply and reference current
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Rref vdd iref 100meg
Vidle idle_source 0 {vdd - 1.0}
Ridle idle_source idle 10k

* amplifier in unity-gain reset, its cmfb refreshed every 8 clocks
Vamp_rst amp_rst_source 0 {vdd}
Ramp_rst amp_rst_source amp_rst 300
Vfb fb_source 0 {vdd}
Rfb fb_source fb 300
Vfb_n fb_n_source 0 0
Rfb_n fb_n_source fb_n 300
Vcfr cfr_source 0 0
Rcfr cfr_source cfr 300
* Phase b is also closed in the operating point, so the cmfb starts from charged capacitors.
Vpha pha_source 0 pulse(0 {vdd} 2u {edge} {edge} {750n-edge} 2u)
Rpha pha_source pha 300
Vphb phb_train 0 pulse(0 {vdd} 1u {edge} {edge} {750n-edge} 2u)
Vphb_start phb_source phb_train pwl(0 {vdd} 100n {vdd} {100n+edge} 0)
Rphb phb_source phb 300

* row controls of both frames
Vsel sel_source 0 pwl(0 0 {line} 0 {line+edge} {vdd} {line+14.5u} {vdd} {line+14.5u+edge} 0
+ {line+frame} 0 {line+frame+edge} {vdd} {line+frame+14.5u} {vdd} {line+frame+14.5u+edge} 0)
Rsel sel_source sel 300
Vload load_source 0 pwl(0 0 {line} 0 {line+edge} {vdd} {line+14.5u} {vdd} {line+14.5u+edge} 0
+ {line+frame} 0 {line+frame+edge} {vdd} {line+frame+14.5u} {vdd} {line+frame+14.5u+edge} 0)
Rload load_source load_en 300
Vvcms_en vcms_en_source 0 pwl(0 0 {line-250n} 0 {line-250n+edge} {vdd} {line+14.5u} {vdd}
+ {line+14.5u+edge} 0 {line+frame-250n} 0 {line+frame-250n+edge} {vdd} {line+frame+14.5u} {vdd}
+ {line+frame+14.5u+edge} 0)
Rvcms_en vcms_en_source vcms_en 300
Vrst rst_source 0 pwl(0 0 0.5u 0 {0.5u+edge} {vdd} 1.5u {vdd} {1.5u+edge} 0
+ {line+6.5u} 0 {line+6.5u+edge} {vdd} {line+7.5u} {vdd} {line+7.5u+edge} 0
+ {line+frame+6.5u} 0 {line+frame+6.5u+edge} {vdd} {line+frame+7.5u} {vdd} {line+frame+7.5u+edge} 0)
Rrst rst_source rst 300

* signal and reset windows of both frames
Vshs_top shs_top_source 0 pwl(0 0 {line} 0 {line+edge} {vdd} {line+2.75u} {vdd} {line+2.75u+edge} 0
+ {line+frame} 0 {line+frame+edge} {vdd} {line+frame+2.75u} {vdd} {line+frame+2.75u+edge} 0)
Rshs_top shs_top_source shs_top 300
Vshs_bus shs_bus_source 0 pwl(0 0 {line+3.0u} 0 {line+3.0u+edge} {vdd} {line+6.0u} {vdd} {line+6.0u+edge} 0
+ {line+frame+3.0u} 0 {line+frame+3.0u+edge} {vdd} {line+frame+6.0u} {vdd} {line+frame+6.0u+edge} 0)
Rshs_bus shs_bus_source shs_bus 300
Vshs shs_source 0 pwl(0 0 {line} 0 {line+edge} {vdd} {line+6.25u} {vdd} {line+6.25u+edge} 0
+ {line+frame} 0 {line+frame+edge} {vdd} {line+frame+6.25u} {vdd} {line+frame+6.25u+edge} 0)
Rshs shs_source shs 300
Vshr_top shr_top_source 0 pwl(0 0 {line} 0 {line+edge} {vdd} {line+10.75u} {vdd} {line+10.75u+edge} 0
+ {line+frame} 0 {line+frame+edge} {vdd} {line+frame+10.75u} {vdd} {line+frame+10.75u+edge} 0)
Rshr_top shr_top_source shr_top 300
Vshr_bus shr_bus_source 0 pwl(0 0 {line+11.0u} 0 {line+11.0u+edge} {vdd} {line+14.0u} {vdd} {line+14.0u+edge} 0
+ {line+frame+11.0u} 0 {line+frame+11.0u+edge} {vdd} {line+frame+14.0u} {vdd} {line+frame+14.0u+edge} 0)
Rshr_bus shr_bus_source shr_bus 300
Vshr shr_source 0 pwl(0 0 {line+7.75u} 0 {line+7.75u+edge} {vdd} {line+14.25u} {vdd} {line+14.25u+edge} 0
+ {line+frame+7.75u} 0 {line+frame+7.75u+edge} {vdd} {line+frame+14.25u} {vdd} {line+frame+14.25u+edge} 0)
Rshr shr_source shr 300

* light in the first frame only, from line + 0.25 us to line + 1.7 us
.ic v(pd)=0.3
Iph pd 0 pwl(0 0 {line+0.25u} 0 {line+0.25u+edge} {iph} {line+1.7u} {iph} {line+1.7u+edge} 0)
Xpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12

* device under test, column 0 of the array with the slice's amplifier in reset
Xbias iref vbn vbp vbpc vbnc vbcm vcm vdd 0 bias
Xpixel col sel rst pd vdd 0 pixel3t
Xload col vbn load_en 0 column_load
Xbuffer vcm vcms vcms_en vbn vbp vdd 0 vcms_buffer
Xarray col idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ shs_top shs_bus shs shr_top shr_bus shr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ amp_rst fb fb_n cfr busp busn outp outn vcms vdd 0 sc_array
Xota busp busn outp outn cmfb vbp vbpc vbnc vdd 0 ota
Xcmfb outp outn cmfb vcm vbcm pha phb vdd 0 cmfb
Xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
Xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* saves
.save v(col) v(pd)

* control
* The column is read 10 ns ahead of the falling SHS_BUS and SHR_BUS edges of each frame.
.control
set num_threads=1

* dark frame, then dark
alterparam iph=0
reset
tran 10n 420u
meas tran dark_sig1 find v(col) at=7.99u
meas tran dark_rst1 find v(col) at=15.99u
meas tran dark_sig2 find v(col) at=407.99u
meas tran dark_rst2 find v(col) at=415.99u
meas tran dark_pd1 find v(pd) at=15.99u

* full-scale frame, about 300 mV at the column, then dark
alterparam iph=3.3n
reset
tran 10n 420u
meas tran full_sig1 find v(col) at=7.99u
meas tran full_rst1 find v(col) at=15.99u
meas tran full_sig2 find v(col) at=407.99u
meas tran full_rst2 find v(col) at=415.99u
meas tran full_pd1 find v(pd) at=15.99u

* figures, at the column and at the output (gain 2)
let full_drop = 1000 * (tran1.dark_rst1 - full_sig1)
let reset_lag = 1000 * (tran1.dark_rst1 - full_rst1)
let reset_lag_pd = 1000 * (tran1.dark_pd1 - full_pd1)
let full_read = 1000 * (full_rst1 - full_sig1)
let dark_next = 1000 * (tran1.dark_rst2 - tran1.dark_sig2)
let full_next = 1000 * (full_rst2 - full_sig2)
let ghost_out = 2 * (full_next - dark_next)
let ghost_pct = 100 * ghost_out / 600
echo "column_drop_full_frame_mv = $&full_drop"
echo "column_difference_full_frame_mv = $&full_read"
echo "reset_level_lag_column_mv = $&reset_lag"
echo "reset_level_lag_photodiode_mv = $&reset_lag_pd"
echo "next_frame_dark_difference_after_dark_mv = $&dark_next"
echo "next_frame_dark_difference_after_full_mv = $&full_next"
echo "next_frame_ghost_output_mv = $&ghost_out"
echo "next_frame_ghost_pct = $&ghost_pct"
rusage time
.endc

.end
