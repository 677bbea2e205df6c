Nipcast model parameters: charge that a bottom-plate switch leaves, fed by the pixel follower and column load
.include @header@
.include @netlist@
.include @cells@
.options sparse

* The column side of the switch is the pixel follower and the pulsed column load, as in the
* slice, not a source. The charge that stays on the plate depends on how much of the channel
* the column takes, and a follower takes less of it than a source would.

* sources
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg
vhigh high 0 {vdd}
vlow low 0 0
vfall fall_in 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vidle idle 0 {7 * vdd / 16}

* photodiodes at the reset level and a full column swing under it
vpd_reset pd_reset 0 {vdd - 0.35}
vpd_signal pd_signal 0 {vdd - 0.65}

* gate driver, a kit buffer with the wire estimate of the slice
xbuf_bottom fall_in 0 0 vdd vdd gate_bottom sky130_fd_sc_hd__buf_2
cw_bottom gate_bottom 0 50f

* bias
xbias iref vbn vbp vbpc vbnc vbcm vcm vdd 0 bias

* device under test, two columns, each plate of a floating pair's size
xpixel_reset column_reset high low pd_reset vdd 0 pixel3t
xload_reset column_reset vbn high 0 column_load
xm_reset plate_reset gate_bottom column_reset 0 @bottom_switch@
xc_reset plate_reset 0 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5
xpixel_signal column_signal high low pd_signal vdd 0 pixel3t
xload_signal column_signal vbn high 0 column_load
xm_signal plate_signal gate_bottom column_signal 0 @bottom_switch@
xc_signal plate_signal 0 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5

* the other 14 bottom switches on the line
xm_idle1 idle gate_bottom idle 0 @bottom_switch@
xm_idle2 idle gate_bottom idle 0 @bottom_switch@
xm_idle3 idle gate_bottom idle 0 @bottom_switch@
xm_idle4 idle gate_bottom idle 0 @bottom_switch@
xm_idle5 idle gate_bottom idle 0 @bottom_switch@
xm_idle6 idle gate_bottom idle 0 @bottom_switch@
xm_idle7 idle gate_bottom idle 0 @bottom_switch@
xm_idle8 idle gate_bottom idle 0 @bottom_switch@
xm_idle9 idle gate_bottom idle 0 @bottom_switch@
xm_idle10 idle gate_bottom idle 0 @bottom_switch@
xm_idle11 idle gate_bottom idle 0 @bottom_switch@
xm_idle12 idle gate_bottom idle 0 @bottom_switch@
xm_idle13 idle gate_bottom idle 0 @bottom_switch@
xm_idle14 idle gate_bottom idle 0 @bottom_switch@

* plate for the capacitance reading
vsmall small 0 dc 0 ac 1
xc_small small 0 sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5

.control
set num_threads=1
ac lin 1 1meg 1meg
let plate_cap = mag(i(vsmall)) / (2 * pi * frequency)
echo "plate_cap = $&plate_cap"
tran 0.1n 600n
meas tran level_reset find v(column_reset) at=90n
meas tran level_signal find v(column_signal) at=90n
meas tran reset_before find v(plate_reset) at=90n
meas tran reset_after find v(plate_reset) at=550n
meas tran signal_before find v(plate_signal) at=90n
meas tran signal_after find v(plate_signal) at=550n
rusage time
.endc
.end
