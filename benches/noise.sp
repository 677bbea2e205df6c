Nipcast readout noise from .noise in the sampling, column reset and transfer phases

* The noise of this clocked circuit is an estimate, because ngspice has no periodic noise
* analysis. Each phase is held with its switches static in .noise, and its total noise is
* taken as the kT/C-like charge that the opening switch freezes.

* options
.options sparse

* parameters
.param pd_level={vdd - 0.35}
.csparam supply={vdd}
.csparam sample_gap=8u

* sources
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg
vdrive_shs_top shs_top 0 0
vdrive_shs_bus shs_bus 0 {vdd}
vdrive_shs shs 0 {vdd}
vdrive_xfer xfer0 0 0
vdrive_reset amp_rst 0 {vdd}
vdrive_fb fb 0 {vdd}
vdrive_fb_n fb_n 0 0
vdrive_cfr cfr 0 0
vdrive_pha pha 0 0
vdrive_phb phb 0 {vdd}
vreset_gain reset_gain 0 dc 0
vlow low 0 0
vhigh high 0 {vdd}
vdark dark_source 0 {vdd - 1.0}
rdark dark_source dark 300

* photodiode held at its reset level, so its reset noise is left out
vpd pd 0 dc {pd_level} ac 1

* charge probes on the buses, off except for the reset gain
iprobe_p 0 busp dc 0 ac 0
iprobe_n 0 busn dc 0 ac 0

* column 0 and its pixel
xpixel col0 high low pd vdd 0 pixel3t
xload col0 vbn high 0 column_load

* device under test
xbias iref vbn vbp vbpc vbnc vbcm vcm vdd 0 bias
xvcms vcm vcms high vbn vbp vdd 0 vcms_buffer
xarray col0 dark dark dark dark dark dark dark dark dark dark dark dark dark dark dark
+ shs_top shs_bus shs low low low
+ xfer0 low low low low low low low low low low low low low low low
+ amp_rst fb fb_n cfr busp busn outp outn vcms vdd 0 sc_array
xota busp busn outp outn cmfb vbp vbpc vbnc vdd 0 ota
xcmfb outp outn cmfb vcm vbcm pha phb vdd 0 cmfb

* next-stage load, 0.5 pF each
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* frozen charge of the column reset, referred to the output
* When AMP_RST and CFR open, each bus keeps Cf (v(bus) - v(far)) + Cp v(bus), and the transfer
* moves it onto Cf alone, so the output takes (Cf + Cp)/Cf v(busp,busn) - v(far_p,far_n).
efrozen frozen 0 vol='v(reset_gain) * v(busp, busn) - v(xarray.far_p, xarray.far_n)'

* held-phase dc paths
* Nodes that only stored charge defines in some phase get 1 GH to the level they hold,
* taken from a node of the same phase rather than from VCM, whose 1.34 MOhm divider
* would carry the amplifier's output current. Each bus goes to the opposite output, as
* AMP_RST joins them, every top plate to its bus, every bottom plate to its column line,
* the Cf far plates to the output common mode, where CFR leaves them, and the CMFB node to
* the value that puts the output common mode on VCM.
lbusp busp outn 1g
lbusn busn outp 1g
efar far_held 0 vol='(v(outp) + v(outn)) / 2'
lfar_p xarray.far_p far_held 1g
lfar_n xarray.far_n far_held 1g
ecmfb cmfb_held 0 vol='v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)'
lcmfb cmfb_held cmfb 1g
.subckt held_plates sig_top rst_top sig_bot rst_bot busp busn col
lsig_top sig_top busp 1g
lrst_top rst_top busn 1g
lsig_bot sig_bot col 1g
lrst_bot rst_bot col 1g
.ends held_plates
xheld0 xarray.xcolumn0.sig_top xarray.xcolumn0.rst_top xarray.xcolumn0.sig_bot xarray.xcolumn0.rst_bot busp busn col0 held_plates
xheld1 xarray.xcolumn1.sig_top xarray.xcolumn1.rst_top xarray.xcolumn1.sig_bot xarray.xcolumn1.rst_bot busp busn dark held_plates
xheld2 xarray.xcolumn2.sig_top xarray.xcolumn2.rst_top xarray.xcolumn2.sig_bot xarray.xcolumn2.rst_bot busp busn dark held_plates
xheld3 xarray.xcolumn3.sig_top xarray.xcolumn3.rst_top xarray.xcolumn3.sig_bot xarray.xcolumn3.rst_bot busp busn dark held_plates
xheld4 xarray.xcolumn4.sig_top xarray.xcolumn4.rst_top xarray.xcolumn4.sig_bot xarray.xcolumn4.rst_bot busp busn dark held_plates
xheld5 xarray.xcolumn5.sig_top xarray.xcolumn5.rst_top xarray.xcolumn5.sig_bot xarray.xcolumn5.rst_bot busp busn dark held_plates
xheld6 xarray.xcolumn6.sig_top xarray.xcolumn6.rst_top xarray.xcolumn6.sig_bot xarray.xcolumn6.rst_bot busp busn dark held_plates
xheld7 xarray.xcolumn7.sig_top xarray.xcolumn7.rst_top xarray.xcolumn7.sig_bot xarray.xcolumn7.rst_bot busp busn dark held_plates
xheld8 xarray.xcolumn8.sig_top xarray.xcolumn8.rst_top xarray.xcolumn8.sig_bot xarray.xcolumn8.rst_bot busp busn dark held_plates
xheld9 xarray.xcolumn9.sig_top xarray.xcolumn9.rst_top xarray.xcolumn9.sig_bot xarray.xcolumn9.rst_bot busp busn dark held_plates
xheld10 xarray.xcolumn10.sig_top xarray.xcolumn10.rst_top xarray.xcolumn10.sig_bot xarray.xcolumn10.rst_bot busp busn dark held_plates
xheld11 xarray.xcolumn11.sig_top xarray.xcolumn11.rst_top xarray.xcolumn11.sig_bot xarray.xcolumn11.rst_bot busp busn dark held_plates
xheld12 xarray.xcolumn12.sig_top xarray.xcolumn12.rst_top xarray.xcolumn12.sig_bot xarray.xcolumn12.rst_bot busp busn dark held_plates
xheld13 xarray.xcolumn13.sig_top xarray.xcolumn13.rst_top xarray.xcolumn13.sig_bot xarray.xcolumn13.rst_bot busp busn dark held_plates
xheld14 xarray.xcolumn14.sig_top xarray.xcolumn14.rst_top xarray.xcolumn14.sig_bot xarray.xcolumn14.rst_bot busp busn dark held_plates
xheld15 xarray.xcolumn15.sig_top xarray.xcolumn15.rst_top xarray.xcolumn15.sig_bot xarray.xcolumn15.rst_bot busp busn dark held_plates

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* sampling of the signal level, Csig on BUSP with the amplifier in unity gain
op
let bus_cm = (v(busp) + v(busn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
set op_plot = $curplot
noise v(xarray.xcolumn0.sig_top, xarray.xcolumn0.sig_bot) vpd dec 20 1k 10g 1
set noise_plot = $curplot
setplot previous
wrdata noise_sampling.txt all

* Csig at SHS_BUS and Crst at SHR_BUS see the same bus and column noise 8 us apart, so the
* sampled difference weighs the density by 2 (1 - cos 2 pi f T). The cosine is averaged over
* each point's share of the decade to keep it from aliasing above 1/T, where the weight
* tends to 2, the value for two independent samples.
let half_step = 10^(1/40)
let low = frequency / half_step
let high = frequency * half_step
let mean_cos = (sin(2*pi*sample_gap*high) - sin(2*pi*sample_gap*low)) / (2*pi*sample_gap*(high - low))
let density = onoise_spectrum^2 * 2 * (1 - mean_cos)
let cumulative = integ(density)
let sampled_power = cumulative[length(cumulative) - 1]
set spectrum_plot = $curplot
setplot const
let bus_cm_sampling = {$op_plot}.bus_cm
let out_cm_sampling = {$op_plot}.out_cm
let vcm_sampling = {$op_plot}.v(vcm)
let sampling_total = {$noise_plot}.onoise_total
let sampling_pair = sqrt({$spectrum_plot}.sampled_power)

* transfer of column 0
alter vdrive_shs_bus dc = 0
alter vdrive_shs dc = 0
alter vdrive_reset dc = 0
alter vdrive_xfer dc = $&supply
alter vdrive_phb dc = 0
alter vdrive_pha dc = $&supply
op
let bus_cm = (v(busp) + v(busn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
set op_plot = $curplot
noise v(outp, outn) vpd dec 20 1k 10g 1
set noise_plot = $curplot
setplot previous
wrdata noise_transfer.txt all
setplot const
let bus_cm_transfer = {$op_plot}.bus_cm
let out_cm_transfer = {$op_plot}.out_cm
let vcm_transfer = {$op_plot}.v(vcm)
let transfer_total = {$noise_plot}.onoise_total

* reset gain (Cf + Cp)/Cf
* A differential charge probe on the buses sees Cf in the transfer, where the loop holds
* the buses, and Cf plus the rest of the bus capacitance Cp at the instant AMP_RST opens
* with CFR still closed. The transfer is probed at 1 kHz for a high loop gain and the open
* amplifier at 100 kHz, where its gain through the bus paths adds nothing to Cp.
alter @vpd[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
alter @iprobe_n[acphase] = 180
ac lin 1 1k 1k
let cap = 2 / (2 * pi * frequency * mag(v(outp) - v(outn)))
set transfer_plot = $curplot
alter vdrive_xfer dc = 0
alter vdrive_fb dc = 0
alter vdrive_fb_n dc = $&supply
alter vdrive_cfr dc = $&supply
alter vdrive_pha dc = 0
alter vdrive_phb dc = $&supply
ac lin 1 100k 100k
let cap = 2 / (2 * pi * frequency * mag(v(busp) - v(busn)))
set freeze_plot = $curplot
setplot const
let reset_gain = {$freeze_plot}.cap / {$transfer_plot}.cap
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vpd[acmag] = 1

* column reset, frozen when AMP_RST and CFR open
alter vdrive_reset dc = $&supply
alter vreset_gain dc = $&reset_gain
op
let bus_cm = (v(busp) + v(busn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
set op_plot = $curplot
noise v(frozen) vpd dec 20 1k 10g 1
set noise_plot = $curplot
setplot previous
wrdata noise_reset.txt all
setplot const
let bus_cm_reset = {$op_plot}.bus_cm
let out_cm_reset = {$op_plot}.out_cm
let vcm_reset = {$op_plot}.v(vcm)
let reset_total = {$noise_plot}.onoise_total

* referred to the column line
* The transfer and reset figures are output noise and divide by Cs/Cf = 2. They are summed
* as independent terms, which leaves out the cancellation of their slow parts by the offset
* storage and so errs high.
let gain = 2
let sample_single_uv = 1e6 * sampling_total
let sample_uv = 1e6 * sampling_pair
let transfer_uv = 1e6 * transfer_total / gain
let reset_uv = 1e6 * reset_total / gain
let total = sqrt(sample_uv^2 + transfer_uv^2 + reset_uv^2)

* report
set held = 1
foreach phase sampling reset transfer
  let vcm = vcm_{$phase}
  let bus_cm = bus_cm_{$phase}
  let out_cm = out_cm_{$phase}
  echo "vcm_{$phase}_v = $&vcm"
  echo "bus_cm_{$phase}_v = $&bus_cm"
  echo "out_cm_{$phase}_v = $&out_cm"
  if abs(bus_cm - vcm) > 0.02 | abs(out_cm - vcm) > 0.02
    set held = 0
    echo "{$phase} operating point off: bus or output common mode more than 20 mV from VCM"
  end
end
echo "reset_gain = $&reset_gain"
echo "noise_sample_single_uv = $&sample_single_uv"
echo "noise_sampling_uv = $&sample_uv"
echo "noise_transfer_uv = $&transfer_uv"
echo "noise_reset_uv = $&reset_uv"
if $held
  echo "total_uv = $&total"
else
  echo "no total reported"
end
rusage time
.endc
.end
