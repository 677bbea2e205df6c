Nipcast readout of row 0 at 16 levels and row 1 at uniform full scale

* include
.include "$ROOT/circuits/pixel_array.spice"
.include "$ROOT/circuits/nipcast.spice"
.include "$ROOT/benches/slice_harness.inc"

* parameters
.param t_hold=1

* light on row 0, 16 levels with column 8 over range, ends before SHS_TOP opens
ilight0 pd0 0 pulse(0 {0 * full_scale_light} 16.0u 10n 10n 3.5u 1)
ilight1 pd1 0 pulse(0 {0.02 * full_scale_light} 16.0u 10n 10n 3.5u 1)
ilight2 pd2 0 pulse(0 {0.05 * full_scale_light} 16.0u 10n 10n 3.5u 1)
ilight3 pd3 0 pulse(0 {0.1 * full_scale_light} 16.0u 10n 10n 3.5u 1)
ilight4 pd4 0 pulse(0 {0.2 * full_scale_light} 16.0u 10n 10n 3.5u 1)
ilight5 pd5 0 pulse(0 {0.3 * full_scale_light} 16.0u 10n 10n 3.5u 1)
ilight6 pd6 0 pulse(0 {0.4 * full_scale_light} 16.0u 10n 10n 3.5u 1)
ilight7 pd7 0 pulse(0 {0.5 * full_scale_light} 16.0u 10n 10n 3.5u 1)
ilight8 pd8 0 pulse(0 {1.25 * full_scale_light} 16.0u 10n 10n 3.5u 1)
ilight9 pd9 0 pulse(0 {0.6 * full_scale_light} 16.0u 10n 10n 3.5u 1)
ilight10 pd10 0 pulse(0 {0.7 * full_scale_light} 16.0u 10n 10n 3.5u 1)
ilight11 pd11 0 pulse(0 {0.8 * full_scale_light} 16.0u 10n 10n 3.5u 1)
ilight12 pd12 0 pulse(0 {0.85 * full_scale_light} 16.0u 10n 10n 3.5u 1)
ilight13 pd13 0 pulse(0 {0.9 * full_scale_light} 16.0u 10n 10n 3.5u 1)
ilight14 pd14 0 pulse(0 {0.95 * full_scale_light} 16.0u 10n 10n 3.5u 1)
ilight15 pd15 0 pulse(0 {0.98 * full_scale_light} 16.0u 10n 10n 3.5u 1)

* light on row 1, uniform full scale
ilight16 pd16 0 pulse(0 {full_scale_light} 116.0u 10n 10n 3.5u 1)
ilight17 pd17 0 pulse(0 {full_scale_light} 116.0u 10n 10n 3.5u 1)
ilight18 pd18 0 pulse(0 {full_scale_light} 116.0u 10n 10n 3.5u 1)
ilight19 pd19 0 pulse(0 {full_scale_light} 116.0u 10n 10n 3.5u 1)
ilight20 pd20 0 pulse(0 {full_scale_light} 116.0u 10n 10n 3.5u 1)
ilight21 pd21 0 pulse(0 {full_scale_light} 116.0u 10n 10n 3.5u 1)
ilight22 pd22 0 pulse(0 {full_scale_light} 116.0u 10n 10n 3.5u 1)
ilight23 pd23 0 pulse(0 {full_scale_light} 116.0u 10n 10n 3.5u 1)
ilight24 pd24 0 pulse(0 {full_scale_light} 116.0u 10n 10n 3.5u 1)
ilight25 pd25 0 pulse(0 {full_scale_light} 116.0u 10n 10n 3.5u 1)
ilight26 pd26 0 pulse(0 {full_scale_light} 116.0u 10n 10n 3.5u 1)
ilight27 pd27 0 pulse(0 {full_scale_light} 116.0u 10n 10n 3.5u 1)
ilight28 pd28 0 pulse(0 {full_scale_light} 116.0u 10n 10n 3.5u 1)
ilight29 pd29 0 pulse(0 {full_scale_light} 116.0u 10n 10n 3.5u 1)
ilight30 pd30 0 pulse(0 {full_scale_light} 116.0u 10n 10n 3.5u 1)
ilight31 pd31 0 pulse(0 {full_scale_light} 116.0u 10n 10n 3.5u 1)

.control
set num_threads=1
tran 10n 216u uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata readout.txt all
rusage time
.endc
.end
