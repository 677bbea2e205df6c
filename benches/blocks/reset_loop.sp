reset loop: buses settling after the Csig top plates move from VCMS onto them

* corner and circuits
.include corner.spice
.include ../../circuits/ota.spice
.include ../../circuits/cmfb.spice
.include ../../circuits/bias.spice
.include ../../circuits/vcms_buffer.spice
.include ../../circuits/sc_array.spice

* The default reltol of 1e-3 scatters the settling figures by 0.05 mV between time steps,
* half the target, and 1e-5 makes the bus level jitter by as much again.
.options reltol=1e-4

* parameters
.param tclk=250n
.param edge=0.5n
.param line=48u
.param bus_clocks=12
.param offset=0
.csparam line={line}
.csparam tclk={tclk}
.csparam offset={offset}

* supply and reference current
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg

* columns at a dark level, sampled with SHS closed
vcolumn column_source 0 {vdd - 1.0}
rcol0 column_source col0 10k
rcol1 column_source col1 10k
rcol2 column_source col2 10k
rcol3 column_source col3 10k
rcol4 column_source col4 10k
rcol5 column_source col5 10k
rcol6 column_source col6 10k
rcol7 column_source col7 10k
rcol8 column_source col8 10k
rcol9 column_source col9 10k
rcol10 column_source col10 10k
rcol11 column_source col11 10k
rcol12 column_source col12 10k
rcol13 column_source col13 10k
rcol14 column_source col14 10k
rcol15 column_source col15 10k

* signal window, line clocks 0 to 10 on VCMS and 12 to 23 on the bus
vshs_top shs_top_source 0 pwl(0 {vdd} {line+11*tclk} {vdd} {line+11*tclk+edge} 0)
rshs_top shs_top_source shs_top 300
vshs_bus shs_bus_source 0 pwl(0 0 {line+12*tclk} 0 {line+12*tclk+edge} {vdd}
+ {line+(12+bus_clocks)*tclk} {vdd} {line+(12+bus_clocks)*tclk+edge} 0)
rshs_bus shs_bus_source shs_bus 300
vshs shs_source 0 pwl(0 {vdd} {line+(13+bus_clocks)*tclk} {vdd} {line+(13+bus_clocks)*tclk+edge} 0)
rshs shs_source shs 300
ven en_source 0 {vdd}
ren en_source load_en 300

* amplifier in unity-gain reset, Cf shorted through FB
vamp_rst amp_rst_source 0 {vdd}
ramp_rst amp_rst_source amp_rst 300
vfb fb_source 0 {vdd}
rfb fb_source fb 300
vfb_n fb_n_source 0 0
rfb_n fb_n_source fb_n 300
vcfr cfr_source 0 0
rcfr cfr_source cfr 300

* reset window and transfer switches open
vlow low_source 0 0
rlow low_source low 300

* cmfb phases, a in clocks 0 to 2 and b in 4 to 6 of every 8, 24 times before the line
* In the line phase a runs in clocks 0 to 2 and phase b in 4 to 6, then phase b is held from
* clock 8 to one clock past the bus phase, as the sequencer does. Phase b is also closed in the
* operating point, so the cmfb starts from charged capacitors and not from a rail. At ss_cold
* that operating point still leaves the output common mode 0.5 V high, and the refreshes take
* about 25 us to bring it within 0.2 mV, so the line starts at 48 us as a later line would.
vpha pha_train 0 pulse(0 {vdd} 0 {edge} {edge} {3*tclk-edge} {8*tclk} 24)
vpha_line pha_source pha_train pwl(0 0 {line} 0 {line+edge} {vdd} {line+3*tclk} {vdd} {line+3*tclk+edge} 0)
rpha pha_source pha 300
vphb phb_train 0 pulse(0 {vdd} {4*tclk} {edge} {edge} {3*tclk-edge} {8*tclk} 24)
vphb_start phb_start phb_train pwl(0 {vdd} 100n {vdd} {100n+edge} 0)
vphb_line phb_source phb_start pwl(0 0 {line+4*tclk} 0 {line+4*tclk+edge} {vdd}
+ {line+7*tclk} {vdd} {line+7*tclk+edge} 0 {line+8*tclk} 0 {line+8*tclk+edge} {vdd}
+ {line+(13+bus_clocks)*tclk} {vdd} {line+(13+bus_clocks)*tclk+edge} 0)
rphb phb_source phb 300

* device under test
xbias iref vbn vbp vbpc vbnc vbcm vcm vdd 0 bias
xvcms vcm vcms load_en vbn vbp vdd 0 vcms_buffer
xarray col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ shs_top shs_bus shs low low low low low low low low low low low low low low low low low low low
+ amp_rst fb fb_n cfr busp busn outp outn vcms vdd 0 sc_array
xota busp busn outp outn cmfb vbp vbpc vbnc vdd 0 ota
xcmfb outp outn cmfb vcm vbcm pha phb vdd 0 cmfb

* next-stage load, 0.5 pF a side
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

.save v(busp) v(busn) v(vcm) v(vcms) v(xarray.xcolumn15.sig_top)

.control
set num_threads=1

* amplifier offset
* The offset is applied as a threshold shift of one input device, so the amplifier stays
* as drawn. `ngspice -D amp_offset=0.009 -b reset_loop.sp` runs it at 3 sigma. The kit
* sets the device's own delvto, so the shift is added to it, and it is put back after
* every reset, which rebuilds the circuit.
let vos = offset
if $?amp_offset
  let vos = $amp_offset
end
let delvto = @m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[delvto] + vos
let offset_mv = 1000 * vos
echo "offset_mv = $&offset_mv"

let t_close = line + 12*tclk
let t_edge = line + 24*tclk
let t_cycle = line + 64*tclk
let t_final = line + 72*tclk
let stop_final = t_final + 50n
let stop_edge = line + 26*tclk

* final value
* The bus phase, with phase b, is held 50 clocks longer and read 48 clocks past the edge.
alterparam bus_clocks=62
reset
alter @m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&delvto
tran 5n $&stop_final
let bus_diff = v(busp) - v(busn)
meas tran busp_final find v(busp) at=$&t_final
meas tran diff_final find bus_diff at=$&t_final
meas tran busp_cycle find v(busp) at=$&t_cycle
set busp_final_text = "$&busp_final"
set diff_final_text = "$&diff_final"
set busp_cycle_text = "$&busp_cycle"

* bus phase of 12 clocks
alterparam bus_clocks=12
reset
alter @m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&delvto
tran 5n $&stop_edge
let bus_diff = v(busp) - v(busn)
let bus_cm = (v(busp) + v(busn)) / 2
let plate_step = v(xarray.xcolumn15.sig_top) - v(busp)
meas tran step_close find plate_step at=$&t_close
let t_early = t_close + 0.5u
let t_late = t_close + 1.5u
meas tran busp_early find v(busp) at=$&t_early
meas tran busp_late find v(busp) at=$&t_late
meas tran diff_early find bus_diff at=$&t_early
meas tran diff_late find bus_diff at=$&t_late
meas tran busp_edge find v(busp) at=$&t_edge
meas tran diff_edge find bus_diff at=$&t_edge
meas tran cm_edge find bus_cm at=$&t_edge
meas tran vcm_edge find v(vcm) at=$&t_edge
let busp_final = $busp_final_text
let diff_final = $diff_final_text
let busp_cycle = $busp_cycle_text
let step_mv = 1000 * step_close
let busp_settling_mv = 1000 * abs(busp_edge - busp_final)
let diff_settling_mv = 1000 * abs(diff_edge - diff_final)
let busp_final_drift_mv = 1000 * abs(busp_cycle - busp_final)
let bus_cm_error_mv = 1000 * (cm_edge - vcm_edge)
let bus_offset_mv = 1000 * diff_final
let error_early = abs(busp_early - busp_final)
let error_late = abs(busp_late - busp_final)
let diff_error_early = abs(diff_early - diff_final)
let diff_error_late = abs(diff_late - diff_final)
echo "step_mv = $&step_mv"
echo "busp_settling_mv = $&busp_settling_mv"
echo "diff_settling_mv = $&diff_settling_mv"
echo "busp_final_drift_mv = $&busp_final_drift_mv"
echo "bus_cm_v = $&cm_edge"
echo "bus_cm_error_mv = $&bus_cm_error_mv"
echo "bus_offset_mv = $&bus_offset_mv"
* time constants of the BUSP and BUSP - BUSN errors, 0.5 to 1.5 us after the plates join
if error_late > 1e-6 & error_early > error_late
  let reset_tau_us = 1 / ln(error_early / error_late)
  echo "reset_tau_us = $&reset_tau_us"
else
  echo "BUSP error under 1 uV or not decaying 1.5 us after the step, no time constant reported"
end
if diff_error_late > 1e-6 & diff_error_early > diff_error_late
  let reset_tau_diff_us = 1 / ln(diff_error_early / diff_error_late)
  echo "reset_tau_diff_us = $&reset_tau_diff_us"
else
  echo "bus difference error under 1 uV or not decaying 1.5 us after the step, no time constant reported"
end
.endc

.end
