Nipcast dark frames, the first two after the flush

* include
.include "$ROOT/circuits/pixel_array.spice"
.include "$ROOT/circuits/nipcast.spice"
.include "$ROOT/benches/slice_harness.inc"

* parameters
.param t_hold=1

* eight lines, rows 0 to 3 twice
.control
set num_threads=1
tran 10n 831u uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata dark.txt all
rusage time
.endc
.end
