Nipcast top plates settling onto the buses through their bus switches, one dark line

* parameters
.param tclk=250n
.param edge=0.5n
.param line=48u
.csparam line={line}
.csparam tclk={tclk}

* supply and reference current
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg

* dark columns, held through the pixel follower's impedance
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

* row sampling, line clocks as the sequencer drives them
* Signal plates on VCMS in 0 to 11 and on BUSP in 12 to 24, reset plates on VCMS in 0 to 43
* and on BUSN in 44 to 56, bottom plates on the column in 0 to 25 and 31 to 57.
vshs_top shs_top_source 0 pwl(0 0 {line} 0 {line+edge} {vdd} {line+11*tclk} {vdd} {line+11*tclk+edge} 0)
rshs_top shs_top_source shs_top 300
vshs_bus shs_bus_source 0 pwl(0 0 {line+12*tclk} 0 {line+12*tclk+edge} {vdd}
+ {line+24*tclk} {vdd} {line+24*tclk+edge} 0)
rshs_bus shs_bus_source shs_bus 300
vshs shs_source 0 pwl(0 0 {line} 0 {line+edge} {vdd} {line+25*tclk} {vdd} {line+25*tclk+edge} 0)
rshs shs_source shs 300
vshr_top shr_top_source 0 pwl(0 0 {line} 0 {line+edge} {vdd} {line+43*tclk} {vdd} {line+43*tclk+edge} 0)
rshr_top shr_top_source shr_top 300
vshr_bus shr_bus_source 0 pwl(0 0 {line+44*tclk} 0 {line+44*tclk+edge} {vdd}
+ {line+56*tclk} {vdd} {line+56*tclk+edge} 0)
rshr_bus shr_bus_source shr_bus 300
vshr shr_source 0 pwl(0 0 {line+31*tclk} 0 {line+31*tclk+edge} {vdd}
+ {line+57*tclk} {vdd} {line+57*tclk+edge} 0)
rshr shr_source shr 300

* vcms follower from clock 399 of the line before to clock 58
ven en_source 0 pwl(0 0 {line-tclk} 0 {line-tclk+edge} {vdd} {line+58*tclk} {vdd} {line+58*tclk+edge} 0)
ren en_source vcms_en 300

* amplifier in unity-gain reset, Cf shorted through FB
vamp_rst amp_rst_source 0 {vdd}
ramp_rst amp_rst_source amp_rst 300
vfb fb_source 0 {vdd}
rfb fb_source fb 300
vfb_n fb_n_source 0 0
rfb_n fb_n_source fb_n 300
vcfr cfr_source 0 0
rcfr cfr_source cfr 300

* transfer switches open
vlow low_source 0 0
rlow low_source low 300

* cmfb phases, a in clocks 0 to 2 and b in 4 to 6 of every 8, 24 times before the line
* Phase b is also closed in the operating point and held from clock 8 of the line to clock
* 57, as the sequencer does. At ss_cold the refreshes take about 25 us to bring the output
* common mode within 0.2 mV, so the line starts at 48 us as a later line would.
vpha pha_train 0 pulse(0 {vdd} 0 {edge} {edge} {3*tclk-edge} {8*tclk} 24)
vpha_line pha_source pha_train pwl(0 0 {line} 0 {line+edge} {vdd} {line+3*tclk} {vdd} {line+3*tclk+edge} 0)
rpha pha_source pha 300
vphb phb_train 0 pulse(0 {vdd} {4*tclk} {edge} {edge} {3*tclk-edge} {8*tclk} 24)
vphb_start phb_start phb_train pwl(0 {vdd} 100n {vdd} {100n+edge} 0)
vphb_line phb_source phb_start pwl(0 0 {line+4*tclk} 0 {line+4*tclk+edge} {vdd}
+ {line+7*tclk} {vdd} {line+7*tclk+edge} 0 {line+8*tclk} 0 {line+8*tclk+edge} {vdd}
+ {line+57*tclk} {vdd} {line+57*tclk+edge} 0)
rphb phb_source phb 300

* device under test
xbias iref vbn vbp vbpc vbnc vbcm vcm vdd 0 bias
xvcms vcm vcms vcms_en vbn vbp vdd 0 vcms_buffer
xarray col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ shs_top shs_bus shs shr_top shr_bus shr low low low low low low low low low low low low low low low low
+ amp_rst fb fb_n cfr busp busn outp outn vcms vdd 0 sc_array
xota busp busn outp outn cmfb vbp vbpc vbnc vdd 0 ota
xcmfb outp outn cmfb vcm vbcm pha phb vdd 0 cmfb

* next-stage load, 0.5 pF a side
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* plate distances from their buses, probes only
bsig0 sig0 0 v=v(xarray.xcolumn0.sig_top)-v(busp)
bsig1 sig1 0 v=v(xarray.xcolumn1.sig_top)-v(busp)
bsig2 sig2 0 v=v(xarray.xcolumn2.sig_top)-v(busp)
bsig3 sig3 0 v=v(xarray.xcolumn3.sig_top)-v(busp)
bsig4 sig4 0 v=v(xarray.xcolumn4.sig_top)-v(busp)
bsig5 sig5 0 v=v(xarray.xcolumn5.sig_top)-v(busp)
bsig6 sig6 0 v=v(xarray.xcolumn6.sig_top)-v(busp)
bsig7 sig7 0 v=v(xarray.xcolumn7.sig_top)-v(busp)
bsig8 sig8 0 v=v(xarray.xcolumn8.sig_top)-v(busp)
bsig9 sig9 0 v=v(xarray.xcolumn9.sig_top)-v(busp)
bsig10 sig10 0 v=v(xarray.xcolumn10.sig_top)-v(busp)
bsig11 sig11 0 v=v(xarray.xcolumn11.sig_top)-v(busp)
bsig12 sig12 0 v=v(xarray.xcolumn12.sig_top)-v(busp)
bsig13 sig13 0 v=v(xarray.xcolumn13.sig_top)-v(busp)
bsig14 sig14 0 v=v(xarray.xcolumn14.sig_top)-v(busp)
bsig15 sig15 0 v=v(xarray.xcolumn15.sig_top)-v(busp)
brst0 rst0 0 v=v(xarray.xcolumn0.rst_top)-v(busn)
brst1 rst1 0 v=v(xarray.xcolumn1.rst_top)-v(busn)
brst2 rst2 0 v=v(xarray.xcolumn2.rst_top)-v(busn)
brst3 rst3 0 v=v(xarray.xcolumn3.rst_top)-v(busn)
brst4 rst4 0 v=v(xarray.xcolumn4.rst_top)-v(busn)
brst5 rst5 0 v=v(xarray.xcolumn5.rst_top)-v(busn)
brst6 rst6 0 v=v(xarray.xcolumn6.rst_top)-v(busn)
brst7 rst7 0 v=v(xarray.xcolumn7.rst_top)-v(busn)
brst8 rst8 0 v=v(xarray.xcolumn8.rst_top)-v(busn)
brst9 rst9 0 v=v(xarray.xcolumn9.rst_top)-v(busn)
brst10 rst10 0 v=v(xarray.xcolumn10.rst_top)-v(busn)
brst11 rst11 0 v=v(xarray.xcolumn11.rst_top)-v(busn)
brst12 rst12 0 v=v(xarray.xcolumn12.rst_top)-v(busn)
brst13 rst13 0 v=v(xarray.xcolumn13.rst_top)-v(busn)
brst14 rst14 0 v=v(xarray.xcolumn14.rst_top)-v(busn)
brst15 rst15 0 v=v(xarray.xcolumn15.rst_top)-v(busn)

.save v(busp) v(busn) v(vcms)
+ v(sig0) v(sig1) v(sig2) v(sig3) v(sig4) v(sig5) v(sig6) v(sig7)
+ v(sig8) v(sig9) v(sig10) v(sig11) v(sig12) v(sig13) v(sig14) v(sig15)
+ v(rst0) v(rst1) v(rst2) v(rst3) v(rst4) v(rst5) v(rst6) v(rst7)
+ v(rst8) v(rst9) v(rst10) v(rst11) v(rst12) v(rst13) v(rst14) v(rst15)

.control
set num_threads=1
let t_shs_top = line + 11*tclk
let t_shs_bus = line + 24*tclk
let t_shr_top = line + 43*tclk
let t_shr_bus = line + 56*tclk
let stop = line + 58*tclk
tran 5n $&stop

* plates read where their bus switch starts to open, ahead of its charge injection
* The step is each plate's distance from its bus as it leaves VCMS.
let worst = 0
let worst_column = -1
let worst_signal = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran step_sig$k find v(sig$k) at=$&t_shs_top
  meas tran left_sig$k find v(sig$k) at=$&t_shs_bus
  let step_mv = 1000 * step_sig$k
  let left_mv = 1000 * left_sig$k
  echo "column $k signal plate: $&step_mv mV from BUSP as it leaves VCMS, $&left_mv mV at the SHS_BUS edge"
  if abs(left_mv) > worst_signal
    let worst_signal = abs(left_mv)
  end
  if abs(left_mv) > worst
    let worst = abs(left_mv)
    let worst_column = $k
  end
end
let worst_reset = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran step_rst$k find v(rst$k) at=$&t_shr_top
  meas tran left_rst$k find v(rst$k) at=$&t_shr_bus
  let step_mv = 1000 * step_rst$k
  let left_mv = 1000 * left_rst$k
  echo "column $k reset plate: $&step_mv mV from BUSN as it leaves VCMS, $&left_mv mV at the SHR_BUS edge"
  if abs(left_mv) > worst_reset
    let worst_reset = abs(left_mv)
  end
  if abs(left_mv) > worst
    let worst = abs(left_mv)
    let worst_column = $k
  end
end
echo "worst plate in column $&worst_column"
echo "signal_plate_mv = $&worst_signal"
echo "reset_plate_mv = $&worst_reset"
echo "worst_plate_mv = $&worst"
rusage time
.endc
.end
