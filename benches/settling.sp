Nipcast settling of a full-scale column at the far bus tap, HOLD asserted in clock 18

* include
.include "$ROOT/circuits/pixel_array.spice"
.include "$ROOT/circuits/nipcast.spice"
.include "$ROOT/benches/slice_harness.inc"

* hold in the middle of clock 18 of column 15, line clock 398 of row 0
.param t_hold=130.5u

* light on column 15 of row 0
xlight15 pd15 xnipcast.col15 light start=31.15u drop={full_scale_drop}

.control
set num_threads=1
tran 10n 141u uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata settling.txt all
rusage time
.endc
.end
