column path: pixel, column load and capacitor array into the slice's own amplifier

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
* The line starts at 20 us, after ten cmfb refresh cycles, and column 0 is read in the
* slot from line + 20 us.
.param tclk=250n
.param line=20u
.param iph=0
.param edge=0.5n
.csparam line={line}
.csparam tclk={tclk}

* supply and reference current
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Rref vdd iref 100meg
Vidle idle_source 0 {vdd - 1.0}
Ridle idle_source idle 10k

* row controls
Vsel sel_source 0 pwl(0 0 {line} 0 {line+edge} {vdd} {line+14.5u} {vdd} {line+14.5u+edge} 0)
Rsel sel_source sel 300
Vload load_source 0 pwl(0 0 {line} 0 {line+edge} {vdd} {line+14.5u} {vdd} {line+14.5u+edge} 0)
Rload load_source load_en 300
Vvcms_en vcms_en_source 0 pwl(0 0 {line-tclk} 0 {line-tclk+edge} {vdd} {line+14.5u} {vdd}
+ {line+14.5u+edge} 0)
Rvcms_en vcms_en_source vcms_en 300
Vrst rst_source 0 pwl(0 0 0.5u 0 {0.5u+edge} {vdd} 1.5u {vdd} {1.5u+edge} 0 {line+6.5u} 0
+ {line+6.5u+edge} {vdd} {line+7.5u} {vdd} {line+7.5u+edge} 0)
Rrst rst_source rst 300

* signal and reset windows, top plates on VCMS then on the buses
Vshs_top shs_top_source 0 pwl(0 0 {line} 0 {line+edge} {vdd} {line+11*tclk} {vdd} {line+11*tclk+edge} 0)
Rshs_top shs_top_source shs_top 300
Vshs_bus shs_bus_source 0 pwl(0 0 {line+12*tclk} 0 {line+12*tclk+edge} {vdd} {line+24*tclk} {vdd}
+ {line+24*tclk+edge} 0)
Rshs_bus shs_bus_source shs_bus 300
Vshs shs_source 0 pwl(0 0 {line} 0 {line+edge} {vdd} {line+25*tclk} {vdd} {line+25*tclk+edge} 0)
Rshs shs_source shs 300
Vshr_top shr_top_source 0 pwl(0 0 {line} 0 {line+edge} {vdd} {line+43*tclk} {vdd} {line+43*tclk+edge} 0)
Rshr_top shr_top_source shr_top 300
Vshr_bus shr_bus_source 0 pwl(0 0 {line+44*tclk} 0 {line+44*tclk+edge} {vdd} {line+56*tclk} {vdd}
+ {line+56*tclk+edge} 0)
Rshr_bus shr_bus_source shr_bus 300
Vshr shr_source 0 pwl(0 0 {line+31*tclk} 0 {line+31*tclk+edge} {vdd} {line+57*tclk} {vdd}
+ {line+57*tclk+edge} 0)
Rshr shr_source shr 300

* column 0 slot from line + 20 us: far plates joined in clocks 1 to 3, transfer in 5 to 18
Vamp_rst amp_rst_source 0 pwl(0 {vdd} {line+20u} {vdd} {line+20u+edge} 0 {line+20u+tclk} 0
+ {line+20u+tclk+edge} {vdd} {line+20u+4*tclk} {vdd} {line+20u+4*tclk+edge} 0)
Ramp_rst amp_rst_source amp_rst 300
Vcfr cfr_source 0 pwl(0 0 {line+20u+tclk} 0 {line+20u+tclk+edge} {vdd} {line+20u+4*tclk} {vdd}
+ {line+20u+4*tclk+edge} 0)
Rcfr cfr_source cfr 300
Vfb fb_source 0 pwl(0 {vdd} {line+20u} {vdd} {line+20u+edge} 0 {line+20u+5*tclk} 0
+ {line+20u+5*tclk+edge} {vdd})
Rfb fb_source fb 300
Vfb_n fb_n_source 0 pwl(0 0 {line+20u} 0 {line+20u+edge} {vdd} {line+20u+5*tclk} {vdd}
+ {line+20u+5*tclk+edge} 0)
Rfb_n fb_n_source fb_n 300
Vxfer xfer_source 0 pwl(0 0 {line+20u+5*tclk} 0 {line+20u+5*tclk+edge} {vdd} {line+20u+19*tclk} {vdd}
+ {line+20u+19*tclk+edge} 0)
Rxfer xfer_source xfer0 300

* cmfb phases
* Before the line, a in clocks 0 to 2 and b in 4 to 6 of every 8. In the line, a in clocks
* 0 to 2, b in 4 to 6 and held from 8 to 56. In the column slot, b in clocks 1 to 3 with the
* amplifier reset and a in the transfer. The bench leaves out the refreshes between the
* reset window and column 0.
Vpha pha_train 0 pulse(0 {vdd} 0 {edge} {edge} {3*tclk-edge} {8*tclk} 10)
Vpha_line pha_source pha_train pwl(0 0 {line} 0 {line+edge} {vdd} {line+3*tclk} {vdd}
+ {line+3*tclk+edge} 0 {line+20u+5*tclk} 0 {line+20u+5*tclk+edge} {vdd} {line+20u+19*tclk} {vdd}
+ {line+20u+19*tclk+edge} 0)
Rpha pha_source pha 300
Vphb phb_train 0 pulse(0 {vdd} {4*tclk} {edge} {edge} {3*tclk-edge} {8*tclk} 10)
Vphb_start phb_start phb_train pwl(0 {vdd} 100n {vdd} {100n+edge} 0)
Vphb_line phb_source phb_start pwl(0 0 {line+4*tclk} 0 {line+4*tclk+edge} {vdd}
+ {line+7*tclk} {vdd} {line+7*tclk+edge} 0 {line+8*tclk} 0 {line+8*tclk+edge} {vdd}
+ {line+57*tclk} {vdd} {line+57*tclk+edge} 0 {line+20u+tclk} 0 {line+20u+tclk+edge} {vdd}
+ {line+20u+4*tclk} {vdd} {line+20u+4*tclk+edge} 0)
Rphb phb_source phb 300

* light, from line + 0.25 us to line + 1.7 us
* The photodiode starts discharged, as after a bright line, and the flush reset before the line
* brings it to its soft-reset level.
.ic v(pd)=0.3
Iph pd 0 pwl(0 0 {line+0.25u} 0 {line+0.25u+edge} {iph} {line+1.7u} {iph} {line+1.7u+edge} 0)
Xpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=12.25 perim=14

* device under test
Xbias iref vbn vbp vbpc vbnc vbcm vcm vdd 0 bias
Xpixel col sel rst pd vdd 0 pixel3t
Xload col vbn load_en 0 column_load
Xbuffer vcm vcms vcms_en vbn vbp vdd 0 vcms_buffer
Xarray col idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ shs_top shs_bus shs shr_top shr_bus shr xfer0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ amp_rst fb fb_n cfr busp busn outp outn vcms vdd 0 sc_array
Xota busp busn outp outn cmfb vbp vbpc vbnc vdd 0 ota
Xcmfb outp outn cmfb vcm vbcm pha phb vdd 0 cmfb

* next-stage load, 0.5 pF a side
Xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
Xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* saves
.save v(col) v(pd) v(outp) v(outn) i(vdd)

* control
* The column is read just ahead of the opening edges of SHS_BUS (line + 6.0 us) and SHR_BUS
* (line + 14.0 us), and the output just ahead of the end of XFER0 (line + 24.75 us).
.control
set num_threads=1
let t_signal = line + 24*tclk - 10n
let t_reset = line + 56*tclk - 10n
let t_output = line + 20u + 19*tclk - 5n
let stop = line + 25u

* dark
alterparam iph=0
reset
tran 2n $&stop
let diff = v(outp) - v(outn)
meas tran dark_sig find v(col) at=$&t_signal
meas tran dark_rst find v(col) at=$&t_reset
meas tran dark_out find diff at=$&t_output
let dark_err = 1000*(dark_out - 2*(dark_rst - dark_sig))
echo "dark_col_sig_v = $&dark_sig"
echo "dark_col_rst_v = $&dark_rst"
echo "dark_out_diff_v = $&dark_out"
echo "dark_err_mv = $&dark_err"

* full scale, about 300 mV at the column
alterparam iph=3.9n
reset
tran 2n $&stop
let diff = v(outp) - v(outn)
meas tran full_sig find v(col) at=$&t_signal
meas tran full_rst find v(col) at=$&t_reset
meas tran full_out find diff at=$&t_output
let full_err = 1000*(full_out - 2*(full_rst - full_sig))
echo "full_col_sig_v = $&full_sig"
echo "full_col_rst_v = $&full_rst"
echo "full_out_diff_v = $&full_out"
echo "full_err_mv = $&full_err"
.endc

.end
