Nipcast array capacitor ratios Csig/Cf and Crst/Cf of every column, from AC charge into held buses

* Every capacitor is read as the ac charge that it moves into a bus held near VCM by a
* zero-volt source, with its plate switches closed. Both ends of every capacitor are held,
* so capacitance from a plate to ground is not seen. On an extracted layout, coupling from
* the driven column line and bottom plates into a bus is counted with that column.

* parameters
.param bus_level=0.79
.param column_level=0.55
.csparam supply={vdd}
.csparam frequency=10k

* supply and levels
vdd vdd 0 {vdd}
vbus_level bus_level 0 {bus_level}

* held buses, read as ac current
vbusp bus_level busp dc 0
vbusn bus_level busn dc 0

* outputs at the bus level, driven in the Cf step
voutp outp 0 dc {bus_level} ac 0
voutn outn 0 dc {bus_level} ac 0

* column lines, driven one at a time
vcol0 col0 0 dc {column_level} ac 0
vcol1 col1 0 dc {column_level} ac 0
vcol2 col2 0 dc {column_level} ac 0
vcol3 col3 0 dc {column_level} ac 0
vcol4 col4 0 dc {column_level} ac 0
vcol5 col5 0 dc {column_level} ac 0
vcol6 col6 0 dc {column_level} ac 0
vcol7 col7 0 dc {column_level} ac 0
vcol8 col8 0 dc {column_level} ac 0
vcol9 col9 0 dc {column_level} ac 0
vcol10 col10 0 dc {column_level} ac 0
vcol11 col11 0 dc {column_level} ac 0
vcol12 col12 0 dc {column_level} ac 0
vcol13 col13 0 dc {column_level} ac 0
vcol14 col14 0 dc {column_level} ac 0
vcol15 col15 0 dc {column_level} ac 0

* transfer gates, set by the loop
vxfer0 xfer0 0 dc 0
vxfer1 xfer1 0 dc 0
vxfer2 xfer2 0 dc 0
vxfer3 xfer3 0 dc 0
vxfer4 xfer4 0 dc 0
vxfer5 xfer5 0 dc 0
vxfer6 xfer6 0 dc 0
vxfer7 xfer7 0 dc 0
vxfer8 xfer8 0 dc 0
vxfer9 xfer9 0 dc 0
vxfer10 xfer10 0 dc 0
vxfer11 xfer11 0 dc 0
vxfer12 xfer12 0 dc 0
vxfer13 xfer13 0 dc 0
vxfer14 xfer14 0 dc 0
vxfer15 xfer15 0 dc 0

* device under test
* SHS, SHR and FB are held on from the supply. The top-plate switches, the amplifier
* reset and CFR are held off.
xarray col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ 0 0 vdd 0 0 vdd
+ xfer0 xfer1 xfer2 xfer3 xfer4 xfer5 xfer6 xfer7 xfer8 xfer9
+ xfer10 xfer11 xfer12 xfer13 xfer14 xfer15
+ 0 vdd 0 0 busp busn outp outn bus_level vdd 0 sc_array

.control
set num_threads=1

let omega = 2 * pi * frequency
let charge_sig = vector(16)
let charge_rst = vector(16)
let column = 0
let failures = 0

* feedback pair, every transfer gate off
* Results are kept in the const plot and every other plot is dropped before each run,
* so a run that fails leaves no vectors behind to be read as its result.
alter @voutn[acmag] = 1
alter @voutp[acmag] = 1
destroy all
ac lin 1 $&frequency $&frequency
let feedback_p = mag(i(vbusp)) / omega
let feedback_n = mag(i(vbusn)) / omega
let leak_p = abs(real(i(vbusp))) / mag(i(vbusp))
let leak_n = abs(real(i(vbusn))) / mag(i(vbusn))
let lossy = leak_p gt 0.01 | leak_n gt 0.01
set step_plot = $curplot
setplot const
let feedback_p = {$step_plot}.feedback_p
let feedback_n = {$step_plot}.feedback_n
let lossy = {$step_plot}.lossy
if lossy
  echo "Cf step: bus current more than 1% in phase with the drive"
  let failures = failures + 1
end
alter @voutn[acmag] = 0
alter @voutp[acmag] = 0

* columns, one transfer gate on at a time
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vxfer{$index} dc = $&supply
  alter @vcol{$index}[acmag] = 1
  destroy all
  ac lin 1 $&frequency $&frequency
  let sig = mag(i(vbusp)) / omega
  let rst = mag(i(vbusn)) / omega
  let leak_sig = abs(real(i(vbusp))) / mag(i(vbusp))
  let leak_rst = abs(real(i(vbusn))) / mag(i(vbusn))
  let lossy = leak_sig gt 0.01 | leak_rst gt 0.01
  set step_plot = $curplot
  setplot const
  let charge_sig[column] = {$step_plot}.sig
  let charge_rst[column] = {$step_plot}.rst
  let lossy = {$step_plot}.lossy
  if lossy
    echo "column {$index}: bus current more than 1% in phase with the drive"
    let failures = failures + 1
  end
  alter vxfer{$index} dc = 0
  alter @vcol{$index}[acmag] = 0
  let column = column + 1
end

* ratios and spread
let ratios_sig = charge_sig / feedback_p
let ratios_rst = charge_rst / feedback_n
let ratio_sig = mean(ratios_sig)
let ratio_rst = mean(ratios_rst)
let cs_cf_spread_pct = 100 * (vecmax(ratios_sig) - vecmin(ratios_sig)) / ratio_sig
let cr_cf_spread_pct = 100 * (vecmax(ratios_rst) - vecmin(ratios_rst)) / ratio_rst
let ratio_spread_pct = cs_cf_spread_pct
if cr_cf_spread_pct > cs_cf_spread_pct
  let ratio_spread_pct = cr_cf_spread_pct
end

* A ratio far from 2 means a switch that did not close or a column that did not open,
* so no figure is printed and the row fails for want of it.
if vecmin(ratios_sig) < 1.5 | vecmax(ratios_sig) > 2.5 | vecmin(ratios_rst) < 1.5 | vecmax(ratios_rst) > 2.5
  echo "a column ratio lies outside 1.5 to 2.5"
  let failures = failures + 1
end

* report
let cf_p_ff = feedback_p * 1e15
let cf_n_ff = feedback_n * 1e15
echo "frequency_hz = $&frequency"
echo "cf_p_ff = $&cf_p_ff"
echo "cf_n_ff = $&cf_n_ff"
let column = 0
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = ratios_sig[column]
  echo "ratio_sig_{$index} = $&value"
  let value = ratios_rst[column]
  echo "ratio_rst_{$index} = $&value"
  let column = column + 1
end
if failures = 0
  echo "ratio_sig = $&ratio_sig"
  echo "ratio_rst = $&ratio_rst"
  echo "cs_cf_spread_pct = $&cs_cf_spread_pct"
  echo "cr_cf_spread_pct = $&cr_cf_spread_pct"
  echo "ratio_spread_pct = $&ratio_spread_pct"
else
  echo "$&failures checks failed, no ratio or spread reported"
end
.endc

.end
