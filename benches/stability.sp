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
vdrive bus_drive 0 dc 0

* device under test
xbias iref vbn vbp vbpc vbnc vbcm vcm vdd 0 bias
xota busp busn xoutp xoutn cmfb vbp vbpc vbnc vdd 0 ota
xcmfb outp outn cmfb vcm vbcm high low vdd 0 cmfb
xarray col col col col col col col col col col col col col col col col
+ low low low low low low
+ low low low low low low low low low low low low low low low high
+ low high low low busp busn outp outn vcms vdd 0 sc_array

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
* The buses return to VCM, apart by the bench drive bus_drive, which is zero at the VCM
* point and set for a 600 mV output at the full-scale point. The cmfb node goes to VBCM
* plus the output common-mode error, the top-plate line to VCM and the crowbar node of
* column 15 to the column level. The Cf far plates need no path, because FB drives them.
ebusp busp_held 0 vol='v(vcm) + 0.5 * v(bus_drive)'
ebusn busn_held 0 vol='v(vcm) - 0.5 * v(bus_drive)'
lbusp busp busp_held 1g
lbusn busn busn_held 1g
lvcms vcms vcm 1g
ecmfb cmfb_held 0 vol='v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)'
lcmfb cmfb_held cmfb 1g
lcrowbar xarray.xcolumn15.sig_bot col 1g

* parked columns 0 to 14, transferred earlier in the line
* Their plates hang on open switches only. Left alone, leakage puts them between 0 and
* 0.1 V depending on the corner, so each top plate goes to the level of its bus and each
* bottom plate to the column level, where the transfer left them.
.subckt parked_plates sig_top rst_top sig_bot rst_bot busp busn col
lsig_top sig_top busp 1g
lrst_top rst_top busn 1g
lsig_bot sig_bot col 1g
lrst_bot rst_bot col 1g
.ends parked_plates
xparked0 xarray.xcolumn0.sig_top xarray.xcolumn0.rst_top xarray.xcolumn0.sig_bot xarray.xcolumn0.rst_bot busp_held busn_held col parked_plates
xparked1 xarray.xcolumn1.sig_top xarray.xcolumn1.rst_top xarray.xcolumn1.sig_bot xarray.xcolumn1.rst_bot busp_held busn_held col parked_plates
xparked2 xarray.xcolumn2.sig_top xarray.xcolumn2.rst_top xarray.xcolumn2.sig_bot xarray.xcolumn2.rst_bot busp_held busn_held col parked_plates
xparked3 xarray.xcolumn3.sig_top xarray.xcolumn3.rst_top xarray.xcolumn3.sig_bot xarray.xcolumn3.rst_bot busp_held busn_held col parked_plates
xparked4 xarray.xcolumn4.sig_top xarray.xcolumn4.rst_top xarray.xcolumn4.sig_bot xarray.xcolumn4.rst_bot busp_held busn_held col parked_plates
xparked5 xarray.xcolumn5.sig_top xarray.xcolumn5.rst_top xarray.xcolumn5.sig_bot xarray.xcolumn5.rst_bot busp_held busn_held col parked_plates
xparked6 xarray.xcolumn6.sig_top xarray.xcolumn6.rst_top xarray.xcolumn6.sig_bot xarray.xcolumn6.rst_bot busp_held busn_held col parked_plates
xparked7 xarray.xcolumn7.sig_top xarray.xcolumn7.rst_top xarray.xcolumn7.sig_bot xarray.xcolumn7.rst_bot busp_held busn_held col parked_plates
xparked8 xarray.xcolumn8.sig_top xarray.xcolumn8.rst_top xarray.xcolumn8.sig_bot xarray.xcolumn8.rst_bot busp_held busn_held col parked_plates
xparked9 xarray.xcolumn9.sig_top xarray.xcolumn9.rst_top xarray.xcolumn9.sig_bot xarray.xcolumn9.rst_bot busp_held busn_held col parked_plates
xparked10 xarray.xcolumn10.sig_top xarray.xcolumn10.rst_top xarray.xcolumn10.sig_bot xarray.xcolumn10.rst_bot busp_held busn_held col parked_plates
xparked11 xarray.xcolumn11.sig_top xarray.xcolumn11.rst_top xarray.xcolumn11.sig_bot xarray.xcolumn11.rst_bot busp_held busn_held col parked_plates
xparked12 xarray.xcolumn12.sig_top xarray.xcolumn12.rst_top xarray.xcolumn12.sig_bot xarray.xcolumn12.rst_bot busp_held busn_held col parked_plates
xparked13 xarray.xcolumn13.sig_top xarray.xcolumn13.rst_top xarray.xcolumn13.sig_bot xarray.xcolumn13.rst_bot busp_held busn_held col parked_plates
xparked14 xarray.xcolumn14.sig_top xarray.xcolumn14.rst_top xarray.xcolumn14.sig_bot xarray.xcolumn14.rst_bot busp_held busn_held col parked_plates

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

* full-scale drive
* The bus difference for a 600 mV output is found by secant steps on the open-loop
* operating point rather than by a servo, because a servo turns into positive feedback
* when the amplifier gain changes sign and then latches the output.
let drive_old = 0
alter vdrive dc = 0
op
let swing = v(outp) - v(outn)
set search_plot = $curplot
setplot const
let swing_old = {$search_plot}.swing
let drive = 1e-5
repeat 6
  alter vdrive dc = $&drive
  op
  let swing = v(outp) - v(outn)
  set search_plot = $curplot
  setplot const
  let swing_new = {$search_plot}.swing
  let step = 0
  if abs(swing_new - swing_old) > 1e-9
    let step = (0.6 - swing_new) * (drive - drive_old) / (swing_new - swing_old)
  end
  let drive_old = drive
  let swing_old = swing_new
  let drive = drive + step
end

set points = ( vcm fs )
set targets = ( 0 0.6 )
let drives = vector(2)
let drives[1] = drive
let index = 1

repeat 2
  set point = $points[$&index]
  let drive = drives[index - 1]
  alter vdrive dc = $&drive
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
  alter @vproben[acphase] = 0
  alter @iproben[acphase] = 0

  * operating point
  op
  let bus_cm = (v(busp) + v(busn)) / 2
  let out_cm = (v(outp) + v(outn)) / 2
  let out_diff = v(outp) - v(outn)
  let tail_vsd = v(vdd) - v(xota.tail)
  let bias_ok = abs(bus_cm - v(vcm)) lt 0.02 & abs(out_cm - v(vcm)) lt 0.02
  let bias_ok = bias_ok & abs(out_diff - $targets[$&index]) lt 0.02
  set op_plot = $curplot

  * differential injection
  alter @vprobep[acmag] = 1
  alter @vproben[acmag] = 1
  alter @vproben[acphase] = 180
  ac dec 40 1k 1g
  let vd1 = (v(xoutp) - v(xoutn)) / 2
  let id1 = (i(vprobep) - i(vproben)) / 2
  set voltage_plot = $curplot
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 1
  alter @iproben[acmag] = 1
  alter @iproben[acphase] = 180
  ac dec 40 1k 1g
  let vd2 = (v(xoutp) - v(xoutn)) / 2
  let id2 = (i(vprobep) - i(vproben)) / 2
  let vd1 = {$voltage_plot}.vd1
  let id1 = {$voltage_plot}.id1
  let tdiff = -1 / (1 - 1 / (2 * (id1 * vd2 - vd1 * id2) + vd1 + id2))
  let phase_diff = cph(tdiff) * 180 / pi
  * A failed meas leaves its vector as it was, so a zero left here means no crossover.
  let ugf_diff = 0
  let phase_diff_ugf = 0
  meas ac ugf_diff when vdb(tdiff)=0 fall=1
  meas ac phase_diff_ugf find phase_diff when vdb(tdiff)=0 fall=1
  set diff_plot = $curplot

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
  set voltage_plot = $curplot
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 1
  alter @iproben[acmag] = 1
  ac dec 40 1k 1g
  let vc2 = (v(xoutp) + v(xoutn)) / 2
  let ic2 = (i(vprobep) + i(vproben)) / 2
  let vc1 = {$voltage_plot}.vc1
  let ic1 = {$voltage_plot}.ic1
  let tcm = -1 / (1 - 1 / (2 * (ic1 * vc2 - vc1 * ic2) + vc1 + ic2))
  let phase_cm = cph(tcm) * 180 / pi
  let ugf_cmfb = 0
  let phase_cm_ugf = 0
  meas ac ugf_cmfb when vdb(tcm)=0 fall=1
  meas ac phase_cm_ugf find phase_cm when vdb(tcm)=0 fall=1
  set cm_plot = $curplot

  * margins of this point
  * The crossover phase is wrapped into (-360, 0], so a loop that crosses with a
  * positive phase, as a positive-feedback loop does, gets a negative margin.
  setplot const
  let bus_cm_{$point} = {$op_plot}.bus_cm
  let out_cm_{$point} = {$op_plot}.out_cm
  let out_diff_{$point} = {$op_plot}.out_diff
  let tail_vsd_{$point} = {$op_plot}.tail_vsd
  let ugf_diff_{$point} = {$diff_plot}.ugf_diff / 1e6
  let ugf_cmfb_{$point} = {$cm_plot}.ugf_cmfb / 1e6
  let crossing = {$diff_plot}.phase_diff_ugf
  let pm_diff_{$point} = 180 + crossing
  if crossing > 0
    let pm_diff_{$point} = pm_diff_{$point} - 360
  end
  let crossing = {$cm_plot}.phase_cm_ugf
  let pm_cmfb_{$point} = 180 + crossing
  if crossing > 0
    let pm_cmfb_{$point} = pm_cmfb_{$point} - 360
  end
  let diff_ok_{$point} = {$diff_plot}.ugf_diff gt 0
  let cm_ok_{$point} = {$cm_plot}.ugf_cmfb gt 0
  let bias_ok_{$point} = {$op_plot}.bias_ok
  let vcm_level = {$op_plot}.v(vcm)
  let index = index + 1
end

* worse of the two points
let pm_diff = pm_diff_vcm
if pm_diff_fs < pm_diff
  let pm_diff = pm_diff_fs
end
let pm_cmfb = pm_cmfb_vcm
if pm_cmfb_fs < pm_cmfb
  let pm_cmfb = pm_cmfb_fs
end
let ugf_diff = ugf_diff_vcm
if ugf_diff_fs < ugf_diff
  let ugf_diff = ugf_diff_fs
end
let ugf_cmfb = ugf_cmfb_vcm
if ugf_cmfb_fs < ugf_cmfb
  let ugf_cmfb = ugf_cmfb_fs
end
let tail_vsd = tail_vsd_vcm
if tail_vsd_fs < tail_vsd
  let tail_vsd = tail_vsd_fs
end

* report
echo "vcm_v = $&vcm_level"
foreach point vcm fs
  let value = bus_cm_{$point}
  echo "bus_cm_{$point}_v = $&value"
  let value = out_cm_{$point}
  echo "out_cm_{$point}_v = $&value"
  let value = out_diff_{$point}
  echo "out_diff_{$point}_v = $&value"
  let value = tail_vsd_{$point}
  echo "tail_vsd_{$point}_v = $&value"
  let diff_ok = diff_ok_{$point}
  let cm_ok = cm_ok_{$point}
  if diff_ok
    let value = ugf_diff_{$point}
    echo "ugf_diff_{$point}_mhz = $&value"
  else
    echo "differential loop at the {$point} point: no unity-gain crossing, no crossover reported"
  end
  if cm_ok
    let value = ugf_cmfb_{$point}
    echo "ugf_cmfb_{$point}_mhz = $&value"
  else
    echo "common-mode loop at the {$point} point: no unity-gain crossing, no crossover reported"
  end
  let bias_ok = bias_ok_{$point}
  if bias_ok
    if diff_ok
      let value = pm_diff_{$point}
      echo "pm_diff_{$point}_deg = $&value"
    end
    if cm_ok
      let value = pm_cmfb_{$point}
      echo "pm_cmfb_{$point}_deg = $&value"
    end
  else
    echo "operating point {$point} off: a common mode more than 20 mV from VCM or the output more than 20 mV from its target, no margin reported"
  end
end
echo "tail_vsd_v = $&tail_vsd"
if diff_ok_vcm & diff_ok_fs
  echo "ugf_diff_mhz = $&ugf_diff"
end
if cm_ok_vcm & cm_ok_fs
  echo "ugf_cmfb_mhz = $&ugf_cmfb"
end
if bias_ok_vcm & bias_ok_fs & diff_ok_vcm & diff_ok_fs
  echo "pm_diff_deg = $&pm_diff"
end
if bias_ok_vcm & bias_ok_fs & cm_ok_vcm & cm_ok_fs
  echo "pm_cmfb_deg = $&pm_cmfb"
end
rusage time
.endc

.end
