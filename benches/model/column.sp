Nipcast model parameters: pixel follower and column load
.include @header@
.include @netlist@
@temp@
.options sparse

.csparam sample_gap=8u

* sources
vdd vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 100meg
vhigh high 0 {vdd}
vlow low 0 0
vbus bus 0 {7 * vdd / 16}

* photodiode held at a reset level, so its reset noise is left out
vpd pd 0 dc {vdd - 0.35} ac 1

* device under test, the column loaded by a signal capacitor whose top plate is held
xbias iref vbn vbp vbpc vbnc vbcm vcm vdd 0 bias
xpixel col high low pd vdd 0 pixel3t
xload col vbn high 0 column_load
xc1 bus col sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc2 bus col sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc3 bus col sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
xc4 bus col sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7

.control
set num_threads=1
op
let level = v(col)
echo "column_level = $&level"
noise v(col) vpd dec 20 1k 10g

* The two samples see one process 8 us apart, so their difference weighs the density by
* 2 (1 - cos 2 pi f T), averaged over each point's share of the decade.
setplot noise1
let half_step = 10^(1/40)
let low = frequency / half_step
let high = frequency * half_step
let mean_cos = (sin(2*pi*sample_gap*high) - sin(2*pi*sample_gap*low)) / (2*pi*sample_gap*(high - low))
let density = onoise_spectrum^2 * 2 * (1 - mean_cos)
let cumulative = integ(density)
let pair = sqrt(cumulative[length(cumulative) - 1])
echo "column_noise = $&pair"
rusage time
.endc
.end
