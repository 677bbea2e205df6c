Nipcast readout of a row with 12 saturated and 4 full-scale pixels after the flush

* include
.include "$ROOT/circuits/pixel_array.spice"
.include "$ROOT/circuits/nipcast.spice"
.include "$ROOT/benches/slice_harness.inc"

* parameters
.param t_hold=1

* light on row 0
* The flush leaves every bottom plate at the reset level, as a dark row does, so the
* saturated columns move the most top-plate charge a row can. Columns 0, 5, 10 and 15
* are lit near full scale and judged. Their drop is 0.9 of the full-scale one, which keeps
* them clear of the 300 mV scale limit (257 mV at ss_cold). A 1 V drop is out of reach, so
* the other lights run until their photodiodes saturate.
xlight0 pd0 xnipcast.col0 light start=31.15u drop={0.9 * full_scale_drop}
xlight1 pd1 xnipcast.col1 light start=31.15u drop=1 current=20n
xlight2 pd2 xnipcast.col2 light start=31.15u drop=1 current=20n
xlight3 pd3 xnipcast.col3 light start=31.15u drop=1 current=20n
xlight4 pd4 xnipcast.col4 light start=31.15u drop=1 current=20n
xlight5 pd5 xnipcast.col5 light start=31.15u drop={0.9 * full_scale_drop}
xlight6 pd6 xnipcast.col6 light start=31.15u drop=1 current=20n
xlight7 pd7 xnipcast.col7 light start=31.15u drop=1 current=20n
xlight8 pd8 xnipcast.col8 light start=31.15u drop=1 current=20n
xlight9 pd9 xnipcast.col9 light start=31.15u drop=1 current=20n
xlight10 pd10 xnipcast.col10 light start=31.15u drop={0.9 * full_scale_drop}
xlight11 pd11 xnipcast.col11 light start=31.15u drop=1 current=20n
xlight12 pd12 xnipcast.col12 light start=31.15u drop=1 current=20n
xlight13 pd13 xnipcast.col13 light start=31.15u drop=1 current=20n
xlight14 pd14 xnipcast.col14 light start=31.15u drop=1 current=20n
xlight15 pd15 xnipcast.col15 light start=31.15u drop={0.9 * full_scale_drop}

.control
set num_threads=1
tran 10n 131u uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata saturation.txt all
rusage time
.endc
.end
