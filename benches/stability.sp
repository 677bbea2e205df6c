Nipcast loop stability with the switches held in the transfer phase of column 15

* sources
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg
vhigh high_src 0 {vdd}
rhigh high_src high 300
vlow low_src 0 0
rlow low_src low 300
vcol col_src 0 0.55
rcol col_src col 300

* device under test
xbias iref vbn vbp vbpc vbnc vbcm vcm vdd 0 bias
xota busp busn xoutp xoutn cmfb vbp vbpc vbnc vdd 0 ota
xcmfb outp outn cmfb vcm vbcm low high vdd 0 cmfb
xarray col col col col col col col col col col col col col col col col
+ low low low low low low low low low low low low low low low low low low low high
+ low busp busn outp outn vcms 0 sc_array

* next-stage load, 4 units a side
xloadp1 outp 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xloadp2 outp 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xloadp3 outp 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xloadp4 outp 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xloadn1 outn 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xloadn2 outn 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xloadn3 outn 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xloadn4 outn 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7

* held-phase dc paths
* The buses and the top-plate line go to VCM. The cmfb node goes to the value its stored
* charge gives, VBCM plus the output common-mode error, so the output common mode stays defined.
* The crowbar node of column 15 goes to the mean column level.
lbusp busp vcm 1g
lbusn busn vcm 1g
lvcms vcms vcm 1g
ecmfb cmfb_held 0 vol='v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)'
lcmfb cmfb_held cmfb 1g
lcrowbar xarray.xcolumn15.sig_bot col 1g

* loop probes at the amplifier outputs
vprobep xoutp outp dc 0 ac 0
vproben xoutn outn dc 0 ac 0
iprobep 0 xoutp dc 0 ac 0
iproben 0 xoutn dc 0 ac 0

* saves
.save v(vdd) v(vcm) v(busp) v(busn) v(xoutp) v(xoutn) v(outp) v(outn) v(xota.tail)
+ i(vprobep) i(vproben)

.control
set num_threads=1
op
let bus_cm = (v(busp) + v(busn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
let out_diff = v(outp) - v(outn)
let tail_vsd = v(vdd) - v(xota.tail)
let bus_cm_error = abs(bus_cm - v(vcm))
let out_cm_error = abs(out_cm - v(vcm))
echo "vcm_v = $&v(vcm)"
echo "bus_cm_v = $&bus_cm"
echo "out_cm_v = $&out_cm"
echo "out_diff_v = $&out_diff"
echo "tail_vsd_v = $&tail_vsd"
set bias_ok = 0
if (bus_cm_error < 0.02) & (out_cm_error < 0.02)
  set bias_ok = 1
end

* differential injection
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 180
ac dec 40 1k 1g
let vd1 = (v(xoutp) - v(xoutn)) / 2
let id1 = (i(vprobep) - i(vproben)) / 2
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 40 1k 1g
let vd2 = (v(xoutp) - v(xoutn)) / 2
let id2 = (i(vprobep) - i(vproben)) / 2
let tdiff = -1 / (1 - 1 / (2 * (ac1.id1 * vd2 - ac1.vd1 * id2) + ac1.vd1 + id2))
let phase_diff = cph(tdiff) * 180 / pi
meas ac ugf_diff when vdb(tdiff)=0 fall=1
meas ac phase_diff_ugf find phase_diff when vdb(tdiff)=0 fall=1
let ugf_diff_mhz = ugf_diff / 1e6
* the crossover phase is wrapped into (-360, 0], so a loop that crosses with a
* positive phase, as a positive-feedback loop does, gets a negative margin
let pm_diff = 180 + phase_diff_ugf
if phase_diff_ugf > 0
  let pm_diff = pm_diff - 360
end
set ugf_diff_text = "$&ugf_diff_mhz"
set pm_diff_text = "$&pm_diff"

* common-mode injection
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @iproben[acphase] = 0
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 0
ac dec 40 1k 1g
let vc1 = (v(xoutp) + v(xoutn)) / 2
let ic1 = (i(vprobep) + i(vproben)) / 2
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 40 1k 1g
let vc2 = (v(xoutp) + v(xoutn)) / 2
let ic2 = (i(vprobep) + i(vproben)) / 2
let tcm = -1 / (1 - 1 / (2 * (ac3.ic1 * vc2 - ac3.vc1 * ic2) + ac3.vc1 + ic2))
let phase_cm = cph(tcm) * 180 / pi
meas ac ugf_cmfb when vdb(tcm)=0 fall=1
meas ac phase_cm_ugf find phase_cm when vdb(tcm)=0 fall=1

let ugf_cmfb_mhz = ugf_cmfb / 1e6
let pm_cmfb = 180 + phase_cm_ugf
if phase_cm_ugf > 0
  let pm_cmfb = pm_cmfb - 360
end
echo "ugf_diff_mhz = $ugf_diff_text"
echo "ugf_cmfb_mhz = $&ugf_cmfb_mhz"
if $bias_ok
  echo "pm_diff_deg = $pm_diff_text"
  echo "pm_cmfb_deg = $&pm_cmfb"
else
  echo "operating point off: bus or output common mode more than 20 mV from VCM, no phase margin reported"
end
rusage time
.endc

.end
