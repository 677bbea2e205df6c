column path: pixel, column load and capacitor array into an ideal charge amplifier

* corner and circuits
.include corner.spice
.include ../../circuits/pixel3t.spice
.include ../../circuits/column_load.spice
.include ../../circuits/sc_array.spice
.include ../../circuits/vcms_buffer.spice

* parameters
.param line=2u
.param iph=0
.param edge=0.5n

* supply and references
Vdd vdd 0 {vdd}
Iref_n vdd vbn 1u
XM1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Iref_p vbp 0 1u
XM2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vvcm vcm_source 0 0.75
Rvcm vcm_source vcm 1k
Vidle idle_source 0 0.7
Ridle idle_source idle 1k

* row controls
Vsel sel_source 0 pwl(0 0 {line} 0 {line+edge} {vdd} {line+14.5u} {vdd} {line+14.5u+edge} 0)
Rsel sel_source sel 300
Vload load_source 0 pwl(0 0 {line} 0 {line+edge} {vdd} {line+14.5u} {vdd} {line+14.5u+edge} 0)
Rload load_source load_en 300
Vrst rst_source 0 pwl(0 0 0.5u 0 {0.5u+edge} {vdd} 1.5u {vdd} {1.5u+edge} 0 {line+6.5u} 0 {line+6.5u+edge} {vdd} {line+7.5u} {vdd} {line+7.5u+edge} 0)
Rrst rst_source rst 300

* signal and reset windows, top plates on VCMS then on the buses
Vshs_top shs_top_source 0 pwl(0 0 {line} 0 {line+edge} {vdd} {line+3.5u} {vdd} {line+3.5u+edge} 0)
Rshs_top shs_top_source shs_top 300
Vshs_bus shs_bus_source 0 pwl(0 0 {line+3.75u} 0 {line+3.75u+edge} {vdd} {line+6.0u} {vdd} {line+6.0u+edge} 0)
Rshs_bus shs_bus_source shs_bus 300
Vshs shs_source 0 pwl(0 0 {line} 0 {line+edge} {vdd} {line+6.25u} {vdd} {line+6.25u+edge} 0)
Rshs shs_source shs 300
Vshr_top shr_top_source 0 pwl(0 0 {line} 0 {line+edge} {vdd} {line+11.5u} {vdd} {line+11.5u+edge} 0)
Rshr_top shr_top_source shr_top 300
Vshr_bus shr_bus_source 0 pwl(0 0 {line+11.75u} 0 {line+11.75u+edge} {vdd} {line+14.0u} {vdd} {line+14.0u+edge} 0)
Rshr_bus shr_bus_source shr_bus 300
Vshr shr_source 0 pwl(0 0 {line+7.75u} 0 {line+7.75u+edge} {vdd} {line+14.25u} {vdd} {line+14.25u+edge} 0)
Rshr shr_source shr 300

* column 0 slot from line + 20 us: far plates joined in clocks 1 to 3, transfer in 5 to 18
Vamp_rst amp_rst_source 0 pwl(0 {vdd} {line+20u} {vdd} {line+20u+edge} 0 {line+20.25u} 0 {line+20.25u+edge} {vdd}
+ {line+21u} {vdd} {line+21u+edge} 0)
Ramp_rst amp_rst_source amp_rst 300
Vcfr cfr_source 0 pwl(0 0 {line+20.25u} 0 {line+20.25u+edge} {vdd} {line+21u} {vdd} {line+21u+edge} 0)
Rcfr cfr_source cfr 300
Vfb fb_source 0 pwl(0 {vdd} {line+20u} {vdd} {line+20u+edge} 0 {line+21.25u} 0 {line+21.25u+edge} {vdd})
Rfb fb_source fb 300
Vfb_n fb_n_source 0 pwl(0 0 {line+20u} 0 {line+20u+edge} {vdd} {line+21.25u} {vdd} {line+21.25u+edge} 0)
Rfb_n fb_n_source fb_n 300
Vxfer xfer_source 0 pwl(0 0 {line+21.25u} 0 {line+21.25u+edge} {vdd} {line+24.75u} {vdd} {line+24.75u+edge} 0)
Rxfer xfer_source xfer0 300

* light, ends before the signal sample
* The photodiode starts discharged, as after a bright line, and the flush reset before the line
* brings it to its soft-reset level.
.ic v(pd)=0.3
Iph pd 0 pwl(0 0 {line+1u} 0 {line+1u+edge} {iph} {line+3u} {iph} {line+3u+edge} 0)
Xpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=12.25 perim=14

* device under test
Xpixel col sel rst pd vdd 0 pixel3t
Xload col vbn load_en 0 column_load
Xbuffer vcm vcms load_en vbn vbp vdd 0 vcms_buffer
Xarray col idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ shs_top shs_bus shs shr_top shr_bus shr xfer0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ amp_rst fb fb_n cfr busp busn outp outn vcms vdd 0 sc_array

* ideal amplifier, gain 1e4, output common mode held at 0.75 V
Gp 0 outp busp busn 50u
Gn 0 outn busn busp 50u
Ecm cm_sense 0 vol='(v(outp)+v(outn))/2-0.75'
Gcmp outp 0 cm_sense 0 100u
Gcmn outn 0 cm_sense 0 100u
Vcmref cmref 0 0.75
Rop outp cmref 200meg
Ron outn cmref 200meg
Clp outp 0 0.5p
Cln outn 0 0.5p

* saves
.save v(col) v(pd) v(outp) v(outn)

* control
* The column is read at the opening edges of SHS_BUS (line + 6.0 us) and SHR_BUS (line + 14.0 us)
* and the output at the end of XFER0 (line + 24.75 us).
.control
set num_threads=1

* dark
alterparam iph=0
reset
tran 2n 27u
let dark_diff = v(outp) - v(outn)
meas tran dark_sig find v(col) at=8.0u
meas tran dark_rst find v(col) at=16.0u
meas tran dark_out find dark_diff at=26.745u
let dark_err = 1000*(dark_out - 2*(dark_rst - dark_sig))
echo "dark_col_sig_v = $&dark_sig"
echo "dark_col_rst_v = $&dark_rst"
echo "dark_out_diff_v = $&dark_out"
echo "dark_err_mv = $&dark_err"

* full scale, about 300 mV at the column
alterparam iph=2.8n
reset
tran 2n 27u
let full_diff = v(outp) - v(outn)
meas tran full_sig find v(col) at=8.0u
meas tran full_rst find v(col) at=16.0u
meas tran full_out find full_diff at=26.745u
let full_err = 1000*(full_out - 2*(full_rst - full_sig))
echo "full_col_sig_v = $&full_sig"
echo "full_col_rst_v = $&full_rst"
echo "full_out_diff_v = $&full_out"
echo "full_err_mv = $&full_err"
.endc

.end
