vcms step: top-plate reference through a uniform full-scale row

* corner and circuits
.include corner.spice
.include ../../circuits/vcms_buffer.spice
.include ../../circuits/sc_array.spice

* parameters
.param line=3u
.param edge=0.5n
.param dark=0.6
.param bright=0.3

* supplies and references
Vdd vdd 0 {vdd}
Vdd_buffer vdd_buffer 0 {vdd}
Iref_n vdd vbn 1u
XM1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Iref_p vbp 0 1u
XM2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vvcm vcm_source 0 0.75
Rvcm vcm_source vcm 1k

* amplifier side held at VCM through its reset
Vamp amp_source 0 0.75
Rbusp amp_source busp 1k
Rbusn amp_source busn 1k
Routp amp_source outp 1k
Routn amp_source outn 1k

* columns
* Every plate is first charged with the columns at the bright level, so that SHR closing moves
* all 16 Crst bottom plates by the full 300 mV. The light ramp ends 0.5 us before SHS_TOP opens,
* about as late as the light of the readout bench.
Vcolumn column 0 pwl(0 {bright} 2u {bright} 2.2u {dark} {line+1u} {dark} {line+3u} {bright}
+ {line+6.5u} {bright} {line+7.5u} {dark})
Rcol0 column col0 10k
Rcol1 column col1 10k
Rcol2 column col2 10k
Rcol3 column col3 10k
Rcol4 column col4 10k
Rcol5 column col5 10k
Rcol6 column col6 10k
Rcol7 column col7 10k
Rcol8 column col8 10k
Rcol9 column col9 10k
Rcol10 column col10 10k
Rcol11 column col11 10k
Rcol12 column col12 10k
Rcol13 column col13 10k
Rcol14 column col14 10k
Rcol15 column col15 10k

* switch gates
Ven en_source 0 pwl(0 {vdd} 1.5u {vdd} {1.5u+edge} 0 {line} 0 {line+edge} {vdd} {line+14.5u} {vdd} {line+14.5u+edge} 0)
Ren en_source en 300
Vshs_top shs_top_source 0 pwl(0 {vdd} 1u {vdd} {1u+edge} 0 {line} 0 {line+edge} {vdd} {line+3.5u} {vdd} {line+3.5u+edge} 0)
Rshs_top shs_top_source shs_top 300
Vshs_bus shs_bus_source 0 pwl(0 0 {line+3.75u} 0 {line+3.75u+edge} {vdd} {line+6.0u} {vdd} {line+6.0u+edge} 0)
Rshs_bus shs_bus_source shs_bus 300
Vshs shs_source 0 pwl(0 {vdd} 1.25u {vdd} {1.25u+edge} 0 {line} 0 {line+edge} {vdd} {line+6.25u} {vdd} {line+6.25u+edge} 0)
Rshs shs_source shs 300
Vshr_top shr_top_source 0 pwl(0 {vdd} 1u {vdd} {1u+edge} 0 {line} 0 {line+edge} {vdd} {line+11.5u} {vdd} {line+11.5u+edge} 0)
Rshr_top shr_top_source shr_top 300
Vshr_bus shr_bus_source 0 pwl(0 0 {line+11.75u} 0 {line+11.75u+edge} {vdd} {line+14.0u} {vdd} {line+14.0u+edge} 0)
Rshr_bus shr_bus_source shr_bus 300
Vshr shr_source 0 pwl(0 {vdd} 1.25u {vdd} {1.25u+edge} 0 {line+7.75u} 0 {line+7.75u+edge} {vdd} {line+14.25u} {vdd} {line+14.25u+edge} 0)
Rshr shr_source shr 300
Vamp_rst amp_rst_source 0 {vdd}
Ramp_rst amp_rst_source amp_rst 300
Vfb fb_source 0 {vdd}
Rfb fb_source fb 300
Vfb_n fb_n_source 0 0
Rfb_n fb_n_source fb_n 300
Vcfr cfr_source 0 0
Rcfr cfr_source cfr 300

* device under test
Xbuffer vcm vcms en vbn vbp vdd_buffer 0 vcms_buffer
Xarray col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ shs_top shs_bus shs shr_top shr_bus shr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ amp_rst fb fb_n cfr busp busn outp outn vcms vdd 0 sc_array

* saves
.save v(vcms) i(vdd_buffer)

* control
* VCMS is read at the opening edges of SHS_TOP (line + 3.5 us) and SHR_TOP (line + 11.5 us),
* where the top plates leave it for the buses.
.control
set num_threads=1
tran 2n 28u
meas tran vcms_sig find v(vcms) at=6.5u
meas tran vcms_rst find v(vcms) at=14.5u
meas tran current_on avg i(vdd_buffer) from=8.0u to=8.9u
meas tran current_off avg i(vdd_buffer) from=22u to=28u
let vcms_residue_mv = 1000*(vcms_rst - vcms_sig)
let vcms_offset_mv = 1000*(vcms_sig - 0.75)
let supply_on_ua = -1e6*current_on
let supply_off_na = -1e9*current_off
echo "vcms_residue_mv = $&vcms_residue_mv"
echo "vcms_offset_mv = $&vcms_offset_mv"
echo "supply_on_ua = $&supply_on_ua"
echo "supply_off_na = $&supply_off_na"
.endc

.end
