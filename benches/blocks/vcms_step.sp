vcms step: top-plate reference started in the last clock of the line before, through a full-scale row

* corner and circuits
.include corner.spice
.include ../../circuits/ota.spice
.include ../../circuits/cmfb.spice
.include ../../circuits/bias.spice
.include ../../circuits/vcms_buffer.spice
.include ../../circuits/sc_array.spice

* Start-up figures of a few microvolts need a tighter tolerance than the default.
.options reltol=1e-4

* parameters
* The line starts at 20 us. VCMS_EN rises lead before it: one clock (clock 19 of slot 19)
* in the run judged, 15 us in the reference run, as the follower was started before.
.param tclk=250n
.param edge=0.5n
.param line=20u
.param lead=250n
.param dark={vdd - 1.0}
.param bright={vdd - 1.3}
.csparam line={line}
.csparam tclk={tclk}

* supplies and reference current
vdd vdd 0 {vdd}
vdd_buffer vdd_buffer 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg

* columns
* Every column falls by 300 mV from line + 0.25 us to line + 1.7 us, as under the bench light,
* and returns to the dark level with the pixel reset at line + 6.5 us.
vcolumn column 0 pwl(0 {dark} {line+0.25u} {dark} {line+1.7u} {bright} {line+6.5u} {bright}
+ {line+7.5u} {dark})
rcol0 column col0 10k
rcol1 column col1 10k
rcol2 column col2 10k
rcol3 column col3 10k
rcol4 column col4 10k
rcol5 column col5 10k
rcol6 column col6 10k
rcol7 column col7 10k
rcol8 column col8 10k
rcol9 column col9 10k
rcol10 column col10 10k
rcol11 column col11 10k
rcol12 column col12 10k
rcol13 column col13 10k
rcol14 column col14 10k
rcol15 column col15 10k

* follower enable, off at line clock 58 as in the line before
ven en_source 0 pwl(0 {vdd} 1.5u {vdd} {1.5u+edge} 0 {line-lead} 0 {line-lead+edge} {vdd}
+ {line+58*tclk} {vdd} {line+58*tclk+edge} 0)
ren en_source en 300

* plate windows
* The plates are charged once on VCMS in the first microsecond and float until the line, as
* after the transfers of the line before. In the line, SHS_TOP closes in line clocks 0 to 10,
* SHS_BUS in 12 to 23, SHS in 0 to 24, SHR_TOP in 0 to 42, SHR_BUS in 44 to 55 and SHR in
* 31 to 56.
vshs_top shs_top_source 0 pwl(0 {vdd} 1u {vdd} {1u+edge} 0 {line} 0 {line+edge} {vdd}
+ {line+11*tclk} {vdd} {line+11*tclk+edge} 0)
rshs_top shs_top_source shs_top 300
vshs_bus shs_bus_source 0 pwl(0 0 {line+12*tclk} 0 {line+12*tclk+edge} {vdd}
+ {line+24*tclk} {vdd} {line+24*tclk+edge} 0)
rshs_bus shs_bus_source shs_bus 300
vshs shs_source 0 pwl(0 {vdd} 1.25u {vdd} {1.25u+edge} 0 {line} 0 {line+edge} {vdd}
+ {line+25*tclk} {vdd} {line+25*tclk+edge} 0)
rshs shs_source shs 300
vshr_top shr_top_source 0 pwl(0 {vdd} 1u {vdd} {1u+edge} 0 {line} 0 {line+edge} {vdd}
+ {line+43*tclk} {vdd} {line+43*tclk+edge} 0)
rshr_top shr_top_source shr_top 300
vshr_bus shr_bus_source 0 pwl(0 0 {line+44*tclk} 0 {line+44*tclk+edge} {vdd}
+ {line+56*tclk} {vdd} {line+56*tclk+edge} 0)
rshr_bus shr_bus_source shr_bus 300
vshr shr_source 0 pwl(0 {vdd} 1.25u {vdd} {1.25u+edge} 0 {line+31*tclk} 0 {line+31*tclk+edge} {vdd}
+ {line+57*tclk} {vdd} {line+57*tclk+edge} 0)
rshr shr_source shr 300

* amplifier in unity-gain reset, Cf shorted through FB
vamp_rst amp_rst_source 0 {vdd}
ramp_rst amp_rst_source amp_rst 300
vfb fb_source 0 {vdd}
rfb fb_source fb 300
vfb_n fb_n_source 0 0
rfb_n fb_n_source fb_n 300
vcfr cfr_source 0 0
rcfr cfr_source cfr 300
vlow low_source 0 0
rlow low_source low 300

* cmfb phases, a in clocks 0 to 2 and b in 4 to 6 of every 8
* In the line phase a runs in clocks 0 to 2 and phase b in 4 to 6, then phase b is held from
* clock 8 to 56, as the sequencer does. Phase b is also closed in the operating point.
vpha pha_train 0 pulse(0 {vdd} 0 {edge} {edge} {3*tclk-edge} {8*tclk} 10)
vpha_line pha_source pha_train pwl(0 0 {line} 0 {line+edge} {vdd} {line+3*tclk} {vdd} {line+3*tclk+edge} 0)
rpha pha_source pha 300
vphb phb_train 0 pulse(0 {vdd} {4*tclk} {edge} {edge} {3*tclk-edge} {8*tclk} 10)
vphb_start phb_start phb_train pwl(0 {vdd} 100n {vdd} {100n+edge} 0)
vphb_line phb_source phb_start pwl(0 0 {line+4*tclk} 0 {line+4*tclk+edge} {vdd}
+ {line+7*tclk} {vdd} {line+7*tclk+edge} 0 {line+8*tclk} 0 {line+8*tclk+edge} {vdd}
+ {line+57*tclk} {vdd} {line+57*tclk+edge} 0)
rphb phb_source phb 300

* device under test
xbias iref vbn vbp vbpc vbnc vbcm vcm vdd 0 bias
xvcms vcm vcms en vbn vbp vdd_buffer 0 vcms_buffer
xarray col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ shs_top shs_bus shs shr_top shr_bus shr low low low low low low low low low low low low low low low low
+ amp_rst fb fb_n cfr busp busn outp outn vcms vdd 0 sc_array
xota busp busn outp outn cmfb vbp vbpc vbnc vdd 0 ota
xcmfb outp outn cmfb vcm vbcm pha phb vdd 0 cmfb

* next-stage load, 0.5 pF a side
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* saves
.save v(vcm) v(vcms) i(vdd_buffer)

* control
* The top plates leave VCMS at line + 2.75 us (SHS_TOP opens) and the signal is sampled at
* line + 6.0 us. VCM and VCMS of the run judged are held against the reference run there.
.control
set num_threads=1
let t_idle = line - 0.5u
let t_top = line + 11*tclk
let t_bus = line + 24*tclk
let t_reset_top = line + 43*tclk
let t_on = line + 8u
let t_off = line + 30u
let stop = line + 31u

* reference, follower on 15 us ahead
alterparam lead=15u
reset
tran 2n $&stop
meas tran vcm_top find v(vcm) at=$&t_top
meas tran vcms_top find v(vcms) at=$&t_top
meas tran vcm_bus find v(vcm) at=$&t_bus
meas tran vcm_idle find v(vcm) at=$&t_idle
meas tran vcms_idle find v(vcms) at=$&t_idle
set vcm_top_text = "$&vcm_top"
set vcms_top_text = "$&vcms_top"
set vcm_bus_text = "$&vcm_bus"
let offset_mv = 1000 * (vcms_idle - vcm_idle)
set offset_text = "$&offset_mv"

* follower on in the last clock of the line before
alterparam lead=250n
reset
tran 2n $&stop
let t_enable = line - 250n
let t_kick_end = line - 1n
meas tran vcm_before find v(vcm) at=$&t_enable
meas tran vcm_high max v(vcm) from=$&t_enable to=$&t_kick_end
meas tran vcm_low min v(vcm) from=$&t_enable to=$&t_kick_end
meas tran vcm_top find v(vcm) at=$&t_top
meas tran vcms_top find v(vcms) at=$&t_top
meas tran vcm_bus find v(vcm) at=$&t_bus
meas tran vcms_reset_top find v(vcms) at=$&t_reset_top
meas tran current_on avg i(vdd_buffer) from=$&t_on to=$&t_reset_top
meas tran current_off avg i(vdd_buffer) from=$&t_off to=$&stop
let reference_vcm_top = $vcm_top_text
let reference_vcms_top = $vcms_top_text
let reference_vcm_bus = $vcm_bus_text
let vcm_kick_mv = 1000 * max(vcm_high - vcm_before, vcm_before - vcm_low)
let vcm_start_mv = 1000 * abs(vcm_top - reference_vcm_top)
let vcms_start_mv = 1000 * abs(vcms_top - reference_vcms_top)
let vcm_start_bus_mv = 1000 * abs(vcm_bus - reference_vcm_bus)
let vcms_residue_mv = 1000 * (vcms_reset_top - vcms_top)
let vcms_offset_mv = $offset_text
let supply_on_ua = -1e6 * current_on
let supply_off_na = -1e9 * current_off
echo "vcm_kick_mv = $&vcm_kick_mv"
echo "vcm_start_mv = $&vcm_start_mv"
echo "vcms_start_mv = $&vcms_start_mv"
echo "vcm_start_bus_mv = $&vcm_start_bus_mv"
echo "vcms_residue_mv = $&vcms_residue_mv"
echo "vcms_offset_mv = $&vcms_offset_mv"
echo "supply_on_ua = $&supply_on_ua"
echo "supply_off_na = $&supply_off_na"
.endc

.end
