Nipcast model parameters: charge that opening switches leave on their plates
.include @header@
.include @netlist@
.include @cells@
.options sparse
.param bus={7 * vdd / 16}

* sources
vdd vdd 0 {vdd}
vbus bus 0 {bus}
vfall fall_in 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vrise rise_in 0 pwl(0 0 100n 0 101n {vdd})

* gate drivers, kit buffers with a wire estimate
xbuf_top fall_in 0 0 vdd vdd gate_top sky130_fd_sc_hd__buf_2
xbuf_reset fall_in 0 0 vdd vdd gate_reset sky130_fd_sc_hd__buf_1
xbuf_cfr fall_in 0 0 vdd vdd gate_cfr sky130_fd_sc_hd__buf_1
xbuf_fb fall_in 0 0 vdd vdd gate_fb sky130_fd_sc_hd__buf_1
xbuf_fb_n rise_in 0 0 vdd vdd gate_fb_n sky130_fd_sc_hd__buf_1
cw_top gate_top 0 50f
cw_reset gate_reset 0 10f
cw_cfr gate_cfr 0 10f
cw_fb gate_fb 0 10f
cw_fb_n gate_fb_n 0 10f

* top-plate bus switch onto a signal capacitor, bus held
xm_top top gate_top bus 0 @top_switch@
xc_top1 top 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc_top2 top 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc_top3 top 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc_top4 top 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7

* amplifier reset onto a bus, output held
xm_reset reset_bus gate_reset bus 0 @reset_switch@
xc_reset1 reset_bus 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc_reset2 reset_bus 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc_reset3 reset_bus 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7

* far plates joined by CFR, both floating
xm_cfr far_p gate_cfr far_n 0 @cfr_switch@
xc_far_p1 far_p 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc_far_p2 far_p 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc_far_n1 far_n 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc_far_n2 far_n 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
lfar_p far_p bus 1g

* FB gate onto a far plate, output held
xm_fb fb_far gate_fb bus 0 @fb_switch_n@
xm_fb_p fb_far gate_fb_n bus vdd @fb_switch_p@
xc_fb1 fb_far 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc_fb2 fb_far 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7

* plates for the capacitance reading
vunit unit 0 dc 0 ac 1
xc_unit unit 0 sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7

.control
set num_threads=1
ac lin 1 1meg 1meg
let unit_cap = mag(i(vunit)) / (2 * pi * frequency)
echo "unit_cap = $&unit_cap"
tran 0.1n 600n
meas tran charge_top_before find v(top) at=90n
meas tran charge_top_after find v(top) at=550n
meas tran charge_reset_before find v(reset_bus) at=90n
meas tran charge_reset_after find v(reset_bus) at=550n
meas tran charge_cfr_before find v(far_n) at=90n
meas tran charge_cfr_after find v(far_n) at=550n
meas tran charge_fb_before find v(fb_far) at=90n
meas tran charge_fb_after find v(fb_far) at=550n
rusage time
.endc
.end
