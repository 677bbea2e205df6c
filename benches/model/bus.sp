Nipcast model parameters: bus capacitance of the extracted array with the amplifier
.include @header@
.include @netlist@
.options sparse rshunt=1e12
.param bus={7 * vdd / 16}

* sources
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg
vhigh high 0 {vdd}
vlow low 0 0
vlevel level 0 {bus}
vcolumn column 0 0.6
vdrive_p busp 0 dc {bus} ac 1
vdrive_n busn 0 dc {bus} ac 0
voutp outp 0 {bus}
voutn outn 0 {bus}

* array between transfers: taps open, Cf far plates on the held outputs through FB
xarray column column column column column column column column column column column column
+ column column column column
+ vlow vlow vlow vlow vlow vlow
+ vlow vlow vlow vlow vlow vlow vlow vlow vlow vlow vlow vlow vlow vlow vlow vlow
+ vlow high vlow vlow busp busn outp outn level vdd 0 sc_array
xbias iref vbn vbp vbpc vbnc vbcm vcm vdd 0 bias
xota busp busn outp outn cmfb vbp vbpc vbnc vdd 0 ota
xcmfb outp outn cmfb vcm vbcm vlow high vdd 0 cmfb
ecmfb cmfb_held 0 vol='v(vbcm) + (v(outp) + v(outn))/2 - v(vcm)'
lcmfb cmfb_held cmfb 1g

.control
set num_threads=1
ac lin 1 1meg 1meg
let cap = mag(i(vdrive_p)) / (2 * pi * frequency)
echo "bus_cap_p = $&cap"
alter vdrive_p acmag = 0
alter vdrive_n acmag = 1
ac lin 1 1meg 1meg
let cap = mag(i(vdrive_n)) / (2 * pi * frequency)
echo "bus_cap_n = $&cap"
rusage time
.endc
.end
