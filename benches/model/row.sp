Nipcast model bench, one row read on transistors at seeded levels
@slice@

* parameters
.param t_hold=1

* light on row 0, seeded levels
@lights@

* plates of a dark and a bright column, to check the model's floating levels
.save v(xnipcast.xarray.xcolumn4_sig_top) v(xnipcast.xarray.xcolumn4_sig_bot)
+ v(xnipcast.xarray.xcolumn4_rst_top) v(xnipcast.xarray.xcolumn4_rst_bot)
+ v(xnipcast.xarray.xcolumn6_sig_top) v(xnipcast.xarray.xcolumn6_sig_bot)
+ v(xnipcast.xarray.xcolumn6_rst_top) v(xnipcast.xarray.xcolumn6_rst_bot)

.control
set num_threads=1
tran 10n @stop@ uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata row.txt all
rusage time
.endc
.end
