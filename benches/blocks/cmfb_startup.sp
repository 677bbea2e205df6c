cmfb start-up from either rail with the amplifier in reset and the top plates on the buses

* corner and circuits
.include corner.spice
.include ../../circuits/ota.spice
.include ../../circuits/cmfb.spice
.include ../../circuits/bias.spice
.include ../../circuits/vcms_buffer.spice
.include ../../circuits/sc_array.spice

* parameters
.param tclk=250n
.param edge=0.5n

* slice around the amplifier
* Every top plate sits on its bus and every bottom plate on its column, the amplifier is in
* reset and Cf is shorted through FB, as at the end of a row-sampling window. The bias and
* the amplifier have their own supply pins, so that their currents can be read.
.subckt reset_slice column pha phb high low vdd vdd_bias vdd_ota outp outn vcm cmfb
iref vdd_bias iref 1u
rref vdd_bias iref 100meg
xbias iref vbn vbp vbpc vbnc vbcm vcm vdd_bias 0 bias
xvcms vcm vcms low vbn vbp vdd 0 vcms_buffer
xarray column column column column column column column column column column column column
+ column column column column
+ low high high low high high low low low low low low low low low low low low low low low low
+ high high low low busp busn outp outn vcms vdd 0 sc_array
xota busp busn outp outn cmfb vbp vbpc vbnc vdd_ota 0 ota
xcmfb outp outn cmfb vcm vbcm pha phb vdd 0 cmfb
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
.ends reset_slice

* sources
vdd vdd 0 {vdd}
vdd_bias_low vdd vdd_bias_low 0
vdd_ota_low vdd vdd_ota_low 0
vdd_bias_high vdd vdd_bias_high 0
vdd_ota_high vdd vdd_ota_high 0
vhigh high_source 0 {vdd}
rhigh high_source high 300
vlow low_source 0 0
rlow low_source low 300

* columns at a dark level, one line for all 16
vcolumn column_source 0 {vdd - 1.0}
rcolumn column_source column 1k

* cmfb phases, 3 clocks high and 1 low each
vpha pha_source 0 pulse(0 {vdd} 0 {edge} {edge} {3*tclk-edge} {8*tclk})
vphb phb_source 0 pulse(0 {vdd} {4*tclk} {edge} {edge} {3*tclk-edge} {8*tclk})
rpha pha_source pha 300
rphb phb_source phb 300

* device under test, one copy started from each rail
xlow column pha phb high low vdd vdd_bias_low vdd_ota_low outp_low outn_low vcm_low cmfb_low
+ reset_slice
xhigh column pha phb high low vdd vdd_bias_high vdd_ota_high outp_high outn_high vcm_high
+ cmfb_high reset_slice
.ic v(cmfb_low)=0 v(cmfb_high)={vdd}

* saves
.save v(outp_low) v(outn_low) v(vcm_low) v(cmfb_low) v(outp_high) v(outn_high) v(vcm_high)
+ v(cmfb_high) i(vdd_bias_low) i(vdd_ota_low)

.control
set num_threads=1
op
let vcm_dc = v(vcm_low)
set op_plot = $curplot
tran 2n 30u
let vcm_dc = {$op_plot}.vcm_dc

* read at the end of the fifth, tenth and fifteenth phase b
foreach start low high
  let cm_error = (v(outp_{$start}) + v(outn_{$start})) / 2 - v(vcm_{$start})
  meas tran cm_error_5 find cm_error at=9.7u
  meas tran cm_error_10 find cm_error at=19.7u
  meas tran cm_error_15 find cm_error at=29.7u
  meas tran vcm_15 find v(vcm_{$start}) at=29.7u
  meas tran vcm_min min v(vcm_{$start}) from=0.1u to=29.7u
  meas tran vcm_max max v(vcm_{$start}) from=0.1u to=29.7u
  let error_5_mv = cm_error_5 * 1000
  let error_10_mv = cm_error_10 * 1000
  let error_{$start}_mv = cm_error_15 * 1000
  let error_dc_mv = (cm_error_15 + vcm_15 - vcm_dc) * 1000
  let kick_mv = 1000 * max(vcm_max - vcm_dc, vcm_dc - vcm_min)
  echo "out_cm_error_5_{$start}_mv = $&error_5_mv"
  echo "out_cm_error_10_{$start}_mv = $&error_10_mv"
  let value = error_{$start}_mv
  echo "out_cm_error_{$start}_mv = $&value"
  echo "out_cm_error_dc_{$start}_mv = $&error_dc_mv"
  echo "vcm_kick_{$start}_mv = $&kick_mv"
end
let out_cm_error_mv = error_low_mv
if abs(error_high_mv) > abs(error_low_mv)
  let out_cm_error_mv = error_high_mv
end
meas tran bias_avg avg i(vdd_bias_low) from=26u to=30u
meas tran ota_avg avg i(vdd_ota_low) from=26u to=30u
let bias_supply_ua = bias_avg * 1e6
let ota_supply_ua = ota_avg * 1e6
echo "vcm_dc_v = $&vcm_dc"
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "bias_supply_ua = $&bias_supply_ua"
echo "ota_supply_ua = $&ota_supply_ua"
.endc

.end
