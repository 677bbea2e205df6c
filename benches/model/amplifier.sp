Nipcast model parameters: amplifier, common-mode feedback and references
.include @header@
.include @netlist@
@temp@
.options sparse

* sources
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg
vhigh high 0 {vdd}
vlow low 0 0

* device under test
xbias iref vbn vbp vbpc vbnc vbcm vcm vdd 0 bias
xvcms vcm vcms high vbn vbp vdd 0 vcms_buffer
xota inp inn outp outn cmfb vbp vbpc vbnc vdd 0 ota
xcmfb outp outn cmfb vcm vbcm low high vdd 0 cmfb

* loads a side: next stage, and Cf from the output to the other input
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
xcf_p1 inn outp sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xcf_p2 inn outp sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xcf_n1 inp outn sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xcf_n2 inp outn sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7

* unity gain at dc through 1 GH, differential drive through 1 F
lfb_p outn fb_p 1g
lfb_n outp fb_n 1g
vfb_p fb_p inp dc 0
vfb_n fb_n inn dc 0
cin_p inp source_p 1
cin_n inn source_n 1
vsource source_p source_n dc 0 ac 1
rsource source_n 0 1

* held phase b, the cmfb node on 1 GH to the level that puts the outputs on vcm
ecmfb cmfb_held 0 vol='v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)'
lcmfb cmfb_held cmfb 1g

.control
set num_threads=1
op
let vos = v(inp) - v(inn)
let cm_error = (v(outp) + v(outn))/2 - v(vcm)
let vcms_offset = v(vcms) - v(vcm)
let vcm_level = v(vcm)
echo "ota_vos = $&vos"
echo "cm_error = $&cm_error"
echo "vcms_offset = $&vcms_offset"
echo "vcm = $&vcm_level"
ac dec 20 10 1g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
meas ac gain_db find vdb(gain) at=10
meas ac ugf when vdb(gain)=0
echo "ota_gain_db = $&gain_db"
echo "ota_ugf = $&ugf"
noise v(outp, outn) vsource dec 10 100 10meg
setplot noise1
let low = inoise_spectrum[10]
let high = inoise_spectrum[40]
echo "density_1k = $&low"
echo "density_1meg = $&high"
rusage time
.endc
.end
