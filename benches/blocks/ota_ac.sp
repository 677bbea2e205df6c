ota open-loop gain over the output range, unity-gain frequency and phase margin

* corner and circuits
.include corner.spice
.include ../../circuits/ota.spice
.include ../../circuits/cmfb.spice
.include ../../circuits/bias.spice

* parameters
.param out_diff=0

* sources
* Each block has its own supply source, so that its current can be read.
vdd vdd 0 {vdd}
vdd_bias vdd vdd_bias 0
vdd_ota vdd vdd_ota 0
iref vdd_bias iref 1u
rref vdd_bias iref 100meg
vhigh high_src 0 {vdd}
rhigh high_src high 300
vlow low_src 0 0
rlow low_src low 300

* device under test
xbias iref vbn vbp vbpc vbnc vbcm vcm vdd_bias 0 bias
xota inp inn outp outn cmfb vbp vbpc vbnc vdd_ota 0 ota

* common-mode loop, the cmfb held in phase b
* The held cmfb node gets a dc path through 1 GH to VBCM plus the output common-mode
* error, as in the stability bench, so the outputs sit at the slice's VCM.
xcmfb outp outn cmfb vcm vbcm low high vdd 0 cmfb
ecmfb cmfb_held 0 vol='v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)'
lcmfb cmfb_held cmfb 1g

* dc feedback through 1 GH, ac drive through 1 F
* The offset sources set the differential output and keep both inputs at the output
* common mode.
lfbp outn fbp 1g
lfbn outp fbn 1g
vswp fbp inp dc 0
vswn fbn inn dc 0
cinp inp srcp 1
cinn inn srcn 1
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac -0.5

* loads per side: next stage, cf in series with the input node
cloadp outp 0 0.5p
cloadn outn 0 0.5p
cfp outp busn 0.246p
cfn outn busp 0.246p
cbusp busp 0 0.79p
cbusn busn 0 0.79p
lbusp busp 0 1g
lbusn busn 0 1g

* saves
.save v(vdd) v(outp) v(outn) v(inp) v(inn) v(vcm) v(cmfb) v(vbcm) v(xota.tail)
+ v(xota.foldp) v(xota.foldn)
+ i(vdd_bias) i(vdd_ota)

.control
set num_threads=1

* operating point at VCM
op
let tail_vsd = v(vdd) - v(xota.tail)
let out_cm = (v(outp) + v(outn)) / 2
let bias_ua = i(vdd_bias) * 1e6
let ota_ua = i(vdd_ota) * 1e6
let cmfb_v = v(cmfb)
let vbcm_v = v(vbcm)
echo "vcm_v = $&v(vcm)"
echo "out_cm_v = $&out_cm"
echo "cmfb_v = $&cmfb_v"
echo "vbcm_v = $&vbcm_v"
echo "tail_vsd_v = $&tail_vsd"
let gm_pair = @m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let gm_sinks = 4 * @m.xota.xm5.msky130_fd_pr__nfet_01v8[gm] * 1e6
echo "gm_pair_us = $&gm_pair"
echo "gm_sinks_us = $&gm_sinks"
echo "ota_supply_ua = $&ota_ua"
echo "bias_supply_ua = $&bias_ua"

* loop gain at VCM
ac dec 20 1 1g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
meas ac gain_0 find vdb(gain) at=10
meas ac ugf_hz when vdb(gain)=0
let ugf_mhz = ugf_hz / 1e6
let phase_deg = cph(gain) * 180 / pi
meas ac phase_low find phase_deg at=10
meas ac phase_ugf find phase_deg at=$&ugf_hz
let phase_margin_deg = 180 + phase_ugf - phase_low
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* dc gain and saturation over the output range
* Points at 0, +300 and -300 mV of differential output are judged, and the full scale of
* +600 and -600 mV is printed beside them.
setplot const
set names = ( 0 p300 m300 p600 m600 )
set levels = ( 0 0.3 -0.3 0.6 -0.6 )
let index = 1
repeat 5
  set name = $names[$&index]
  set level = $levels[$&index]
  let half = $level / 2
  alter vswp dc = -$&half
  alter vswn dc = $&half
  op
  let swing = v(outp) - v(outn)
  let margin = 1
  let margin = min(margin, abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
  let margin = min(margin, abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8[vdsat]))
  let margin = min(margin, abs(@m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let margin = min(margin, abs(@m.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  let margin = min(margin, @m.xota.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xm5.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = min(margin, @m.xota.xm9.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = min(margin, @m.xota.xm13.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xm13.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = min(margin, @m.xota.xm14.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xm14.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = min(margin, abs(@m.xota.xm15.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm15.msky130_fd_pr__pfet_01v8[vdsat]))
  let margin = min(margin, abs(@m.xota.xm16.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm16.msky130_fd_pr__pfet_01v8[vdsat]))
  let margin = min(margin, abs(@m.xota.xm17.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm17.msky130_fd_pr__pfet_01v8[vdsat]))
  let margin = min(margin, abs(@m.xota.xm19.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm19.msky130_fd_pr__pfet_01v8[vdsat]))
  let fold_low = min(v(xota.foldp), v(xota.foldn))
  let out_low = min(v(outp), v(outn))
  set op_plot = $curplot
  ac lin 1 10 10
  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let point_db = vdb(gain)
  set ac_plot = $curplot
  setplot const
  let gain_{$name}_db = {$ac_plot}.point_db
  let out_diff_{$name}_v = {$op_plot}.swing
  let sat_{$name}_v = {$op_plot}.margin
  let fold_{$name}_v = {$op_plot}.fold_low
  let out_low_{$name}_v = {$op_plot}.out_low
  let index = index + 1
end
let dc_gain_db = min(gain_0_db, min(gain_p300_db, gain_m300_db))
let sat_margin = min(sat_0_v, min(sat_p300_v, sat_m300_v))
let sat_margin_fs = min(sat_p600_v, sat_m600_v)
let dc_gain_fs_db = min(gain_p600_db, gain_m600_db)
foreach name 0 p300 m300 p600 m600
  let value = out_diff_{$name}_v
  echo "out_diff_{$name}_v = $&value"
  let value = gain_{$name}_db
  echo "dc_gain_{$name}_db = $&value"
  let value = sat_{$name}_v
  echo "sat_margin_{$name}_v = $&value"
  let value = out_low_{$name}_v
  echo "out_low_{$name}_v = $&value"
  let value = fold_{$name}_v
  echo "fold_low_{$name}_v = $&value"
end
echo "dc_gain_db = $&dc_gain_db"
echo "dc_gain_fs_db = $&dc_gain_fs_db"
echo "sat_margin_v = $&sat_margin"
echo "sat_margin_fs_v = $&sat_margin_fs"
.endc

.end
