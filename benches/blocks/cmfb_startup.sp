cmfb start-up from a rail with the amplifier in reset

* corner and circuits
.include corner.spice
.include ../../circuits/ota.spice
.include ../../circuits/cmfb.spice
.include ../../circuits/bias.spice

* parameters
.param cmfb_start=0
.param tclk=250n

* sources
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg

* phases, 3 clocks high and 1 low each, pulse sources stand in for the kit buffers
vpha pha_src 0 pulse(0 {vdd} 0 0.5n 0.5n {3*tclk-0.5n} {8*tclk})
vphb phb_src 0 pulse(0 {vdd} {4*tclk} 0.5n 0.5n {3*tclk-0.5n} {8*tclk})
rpha pha_src pha 300
rphb phb_src phb 300
vrst rst_src 0 {vdd}
rrst rst_src rst 300

* device under test
xbias iref vbn vbp vbpc vbnc vbcm vcm vdd 0 bias
xota inp inn outp outn cmfb vbp vbpc vbnc vdd 0 ota
xcmfb outp outn cmfb vcm vbcm pha phb vdd 0 cmfb

* feedback caps and reset switches
xcfp1 inp outn sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xcfp2 inp outn sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xcfn1 inn outp sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xcfn2 inn outp sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xrstp inp rst outn 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstn inn rst outp 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bus and sampling caps at the inputs
cbusp inp 0 0.79p
cbusn inn 0 0.79p

* next-stage load, 4 units a side
xlp1 outp 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xlp2 outp 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xlp3 outp 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xlp4 outp 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xln1 outn 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xln2 outn 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xln3 outn 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xln4 outn 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7

.ic v(cmfb)={cmfb_start}

* saves
.save v(outp) v(outn) v(vcm) v(cmfb) v(vbcm) i(vdd)

.control
set num_threads=1
op
set vcm_dc_text = "$&v(vcm)"
tran 2n 20u
let out_cm = (v(outp) + v(outn)) / 2
let cm_error = out_cm - v(vcm)
* read at the end of the tenth and fifth phase b
meas tran cm_error_10 find cm_error at=19.7u
meas tran vcm_10 find v(vcm) at=19.7u
meas tran cmfb_10 find v(cmfb) at=19.7u
meas tran cm_error_5 find cm_error at=9.7u
meas tran supply_avg avg i(vdd) from=16u to=20u
let out_cm_error_mv = cm_error_10 * 1000
let out_cm_error_5_mv = cm_error_5 * 1000
let vcm_dc = $vcm_dc_text
let out_cm_error_dc_mv = (cm_error_10 + vcm_10 - vcm_dc) * 1000
let supply_ua = -supply_avg * 1e6
echo "vcm_dc_v = $&vcm_dc"
echo "vcm_v = $&vcm_10"
echo "cmfb_v = $&cmfb_10"
echo "out_cm_error_5_mv = $&out_cm_error_5_mv"
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "out_cm_error_dc_mv = $&out_cm_error_dc_mv"
echo "supply_ua = $&supply_ua"
.endc

.end
