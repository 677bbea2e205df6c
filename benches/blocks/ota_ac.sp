ota open-loop gain, unity-gain frequency and phase margin

* corner and circuits
.include corner.spice
.include ../../circuits/ota.spice
.include ../../circuits/bias.spice

* sources
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg

* device under test
xbias iref vbn vbp vbpc vbnc vbcm vcm vdd 0 bias
xota inp inn outp outn cmfb vbp vbpc vbnc vdd 0 ota

* common-mode loop, ideal stand-in for the held cmfb charge, set to 0.75 V
vcmref cmref 0 0.75
ecm cmfb 0 vol='v(vbcm)+(v(outp)+v(outn))/2-v(cmref)'

* dc feedback through 1 GH, ac drive through 1 F
lfbp outn fbp 1g
lfbn outp fbn 1g
vswp fbp inp dc 0
vswn fbn inn dc 0
cinp inp srcp 1
cinn inn srcn 1
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac -0.5

* loads per side: next stage, cmfb caps, cf in series with the input node
cloadp outp 0 0.57p
cloadn outn 0 0.57p
cfp outp busn 0.246p
cfn outn busp 0.246p
cbusp busp 0 0.79p
cbusn busn 0 0.79p
lbusp busp 0 1g
lbusn busn 0 1g

* saves
.save v(vdd) v(outp) v(outn) v(inp) v(inn) v(vcm) v(xota.tail) i(vdd)

.control
set num_threads=1
op
let tail_vsd = v(vdd) - v(xota.tail)
let out_cm = (v(outp) + v(outn)) / 2
let supply_ua = -i(vdd) * 1e6
echo "vcm_v = $&v(vcm)"
echo "out_cm_v = $&out_cm"
echo "tail_vsd_v = $&tail_vsd"
echo "supply_ua = $&supply_ua"

ac dec 20 1 1g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
meas ac dc_gain_db find vdb(gain) at=10
meas ac ugf_hz when vdb(gain)=0
let ugf_mhz = ugf_hz / 1e6
let phase_deg = cph(gain) * 180 / pi
meas ac phase_low find phase_deg at=10
meas ac phase_ugf find phase_deg at=$&ugf_hz
let phase_margin_deg = 180 + phase_ugf - phase_low
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* swing at 0.6 V differential with both inputs at the common mode
alter vswp dc = 0.3
alter vswn dc = -0.3
op
let swing_low = min(v(outp), v(outn))
let swing_high = max(v(outp), v(outn))
let sat_margin = 1
let sat_margin = min(sat_margin, abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_margin = min(sat_margin, abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_margin = min(sat_margin, abs(@m.xota.xm15.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm15.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_margin = min(sat_margin, abs(@m.xota.xm16.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm16.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_margin = min(sat_margin, abs(@m.xota.xm17.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm17.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_margin = min(sat_margin, abs(@m.xota.xm18.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm18.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_margin = min(sat_margin, abs(@m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_margin = min(sat_margin, abs(@m.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let sat_margin = min(sat_margin, @m.xota.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xm5.msky130_fd_pr__nfet_01v8[vdsat])
let sat_margin = min(sat_margin, @m.xota.xm9.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let sat_margin = min(sat_margin, @m.xota.xm13.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xm13.msky130_fd_pr__nfet_01v8[vdsat])
let sat_margin = min(sat_margin, @m.xota.xm14.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xm14.msky130_fd_pr__nfet_01v8[vdsat])
echo "swing_low_v = $&swing_low"
echo "swing_high_v = $&swing_high"
echo "sat_margin_v = $&sat_margin"
.endc

.end
