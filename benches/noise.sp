Nipcast readout noise from .noise in the sampling, transfer and reset phases

* The noise of this clocked circuit is an estimate: ngspice has no periodic noise
* analysis, so each phase is held with its switches static and its total noise is
* taken as the noise that the opening switch freezes.

* options
.options sparse

* parameters
.param pd_level={vdd - 0.35}
.csparam supply={vdd}
* differential summing-node capacitance outside Cf, estimate: bus 0.32 pF, input pair 0.1 pF
.csparam cf=0.246p
.csparam csum=0.42p

* sources
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg
vdrive_shs_top shs_top 0 {vdd}
vdrive_shs shs 0 {vdd}
vdrive_xfer xfer0 0 0
vdrive_reset amp_rst 0 {vdd}
vdrive_pha pha 0 0
vdrive_phb phb 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vdark dark_source 0 {vdd - 1.0}
rdark dark_source dark 300

* photodiode held at its reset level, so its reset noise is left out
vpd pd 0 dc {pd_level} ac 1

* column 0 and its pixel
xpixel col0 high low pd vdd 0 pixel3t
xload col0 vbn high 0 column_load

* device under test
xbias iref vbn vbp vbpc vbnc vbcm vcm vdd 0 bias
xvcms vcm vcms high vbn vbp vdd 0 vcms_buffer
xarray col0 dark dark dark dark dark dark dark dark dark dark dark dark dark dark dark
+ shs_top shs low low xfer0 low low low low low low low low low low low low low low low
+ amp_rst busp busn outp outn vcms 0 sc_array
xota busp busn outp outn cmfb vbp vbpc vbnc vdd 0 ota
xcmfb outp outn cmfb vcm vbcm pha phb vdd 0 cmfb

* next-stage load, 0.5 pF each
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* held-phase dc paths
* Nodes that only stored charge defines get 1 GH to their held value: the buses to
* VCM, the CMFB node to the value that puts the output common mode on VCM, and the
* column 0 bottom plates to the column line, in parallel with SHS while it is closed.
lbusp busp vcm 1g
lbusn busn vcm 1g
ecmfb cmfb_held 0 vol='v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)'
lcmfb cmfb_held cmfb 1g
lbottom xarray.xcolumn0.sig_bot col0 1g

.control
set num_threads=1
let boltzmann = 1.380649e-23

* sampling of the signal level onto Csig
noise v(xarray.xcolumn0.sig_top, xarray.xcolumn0.sig_bot) vpd dec 20 1k 10g
setplot noise2
let sample = onoise_total
setplot const

* charge transfer of column 0
alter vdrive_shs_top dc = 0
alter vdrive_shs dc = 0
alter vdrive_reset dc = 0
alter vdrive_xfer dc = $&supply
op
let bus_cm = (v(busp) + v(busn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
set held_ok = 0
if abs(bus_cm - v(vcm)) < 0.02 & abs(out_cm - v(vcm)) < 0.02
  set held_ok = 1
end
echo "vcm_v = $&v(vcm)"
echo "bus_cm_v = $&bus_cm"
echo "out_cm_v = $&out_cm"
noise v(outp, outn) vpd dec 20 1k 10g
setplot noise4
let transfer = onoise_total
setplot const

* amplifier reset, frozen on the summing nodes when AMP_RST opens
alter vdrive_xfer dc = 0
alter vdrive_reset dc = $&supply
alter vdrive_pha dc = $&supply
alter vdrive_phb dc = 0
op
noise v(outp, outn) vpd dec 20 1k 10g
setplot noise6
let reset = onoise_total

* referred to the column line: gain Cs/Cf = 2 in transfer, Csum/Cf for the frozen reset charge
let gain = 2
let sample_uv = 1e6 * sqrt(2) * noise2.sample
let transfer_uv = 1e6 * noise4.transfer / gain
let reset_uv = 1e6 * reset * (csum / cf) / gain
let total = sqrt(sample_uv^2 + transfer_uv^2 + reset_uv^2)
echo "noise_sampling_uv = $&sample_uv"
echo "noise_transfer_uv = $&transfer_uv"
echo "noise_reset_uv = $&reset_uv"
if $held_ok
  echo "total_uv = $&total"
else
  echo "operating point off: bus or output common mode more than 20 mV from VCM, no total reported"
end
rusage time
.endc
.end
