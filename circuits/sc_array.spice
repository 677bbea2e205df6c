.subckt sc_column COL SHS_TOP SHS_BUS SHS SHR_TOP SHR_BUS SHR XFER BUSP BUSN VCMS VSS

* signal and reset capacitors, 4 units each, bottom plate (c1) on the column side
XC1 sig_top sig_bot sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
XC2 sig_top sig_bot sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
XC3 sig_top sig_bot sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
XC4 sig_top sig_bot sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
XC5 rst_top rst_bot sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
XC6 rst_top rst_bot sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
XC7 rst_top rst_bot sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
XC8 rst_top rst_bot sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7

* top plates to vcms, bulk of the row charge
XM1 sig_top SHS_TOP VCMS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 rst_top SHR_TOP VCMS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* top plates to the buses, sampling edge
* 1 um wide: at ss, 0 C and 1.7 V the gate is little above threshold at the bus level, and
* a minimum-width device ranged from 15 kOhm to 4 MOhm over mismatch, which left its plate
* millivolts off its bus at the sampling edge. At 1 um the spread is 5 to 28 kOhm. The
* channel charge is common to Csig and Crst and cancels in the difference.
XM8 sig_top SHS_BUS BUSP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 rst_top SHR_BUS BUSN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom-plate input switches
XM3 sig_bot SHS COL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 rst_bot SHR COL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bus taps and crowbar
XM5 sig_top XFER BUSP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 rst_top XFER BUSN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 sig_bot XFER rst_bot VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sc_column

.subckt sc_array COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15
+ SHS_TOP SHS_BUS SHS SHR_TOP SHR_BUS SHR XFER0 XFER1 XFER2 XFER3 XFER4 XFER5 XFER6 XFER7 XFER8 XFER9
+ XFER10 XFER11 XFER12 XFER13 XFER14 XFER15 AMP_RST FB FB_N CFR BUSP BUSN OUTP OUTN VCMS VDD VSS

* columns, 0 nearest the amplifier and 15 at the far end of the bus
xcolumn0 COL0 SHS_TOP SHS_BUS SHS SHR_TOP SHR_BUS SHR XFER0 BUSP BUSN VCMS VSS sc_column
xcolumn1 COL1 SHS_TOP SHS_BUS SHS SHR_TOP SHR_BUS SHR XFER1 BUSP BUSN VCMS VSS sc_column
xcolumn2 COL2 SHS_TOP SHS_BUS SHS SHR_TOP SHR_BUS SHR XFER2 BUSP BUSN VCMS VSS sc_column
xcolumn3 COL3 SHS_TOP SHS_BUS SHS SHR_TOP SHR_BUS SHR XFER3 BUSP BUSN VCMS VSS sc_column
xcolumn4 COL4 SHS_TOP SHS_BUS SHS SHR_TOP SHR_BUS SHR XFER4 BUSP BUSN VCMS VSS sc_column
xcolumn5 COL5 SHS_TOP SHS_BUS SHS SHR_TOP SHR_BUS SHR XFER5 BUSP BUSN VCMS VSS sc_column
xcolumn6 COL6 SHS_TOP SHS_BUS SHS SHR_TOP SHR_BUS SHR XFER6 BUSP BUSN VCMS VSS sc_column
xcolumn7 COL7 SHS_TOP SHS_BUS SHS SHR_TOP SHR_BUS SHR XFER7 BUSP BUSN VCMS VSS sc_column
xcolumn8 COL8 SHS_TOP SHS_BUS SHS SHR_TOP SHR_BUS SHR XFER8 BUSP BUSN VCMS VSS sc_column
xcolumn9 COL9 SHS_TOP SHS_BUS SHS SHR_TOP SHR_BUS SHR XFER9 BUSP BUSN VCMS VSS sc_column
xcolumn10 COL10 SHS_TOP SHS_BUS SHS SHR_TOP SHR_BUS SHR XFER10 BUSP BUSN VCMS VSS sc_column
xcolumn11 COL11 SHS_TOP SHS_BUS SHS SHR_TOP SHR_BUS SHR XFER11 BUSP BUSN VCMS VSS sc_column
xcolumn12 COL12 SHS_TOP SHS_BUS SHS SHR_TOP SHR_BUS SHR XFER12 BUSP BUSN VCMS VSS sc_column
xcolumn13 COL13 SHS_TOP SHS_BUS SHS SHR_TOP SHR_BUS SHR XFER13 BUSP BUSN VCMS VSS sc_column
xcolumn14 COL14 SHS_TOP SHS_BUS SHS SHR_TOP SHR_BUS SHR XFER14 BUSP BUSN VCMS VSS sc_column
xcolumn15 COL15 SHS_TOP SHS_BUS SHS SHR_TOP SHR_BUS SHR XFER15 BUSP BUSN VCMS VSS sc_column

* feedback capacitors, 2 units a side, bottom plates on the far side
XC1 BUSP far_p sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
XC2 BUSP far_p sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
XC3 BUSN far_n sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
XC4 BUSN far_n sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7

* far plates to the outputs
* A low-threshold transmission gate: with regular devices the gate reaches 100 kOhm
* near 0.9 V at ss, 0 C and 1.7 V. This one stays at or under 8 kOhm from 0.4 to 1.15 V.
XM3 far_p FB OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 far_p FB_N OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 far_n FB OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 far_n FB_N OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* far plates joined in the column reset, so each Cf keeps only the offset
XM7 far_p CFR far_n VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* amplifier reset, unity gain
* In row sampling the reset drives 8 pF of top plates a side, so its resistance must stay
* well under 1/gm of the amplifier: about 2 kOhm at VCM, ss and 0 C.
XM1 BUSP AMP_RST OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 BUSN AMP_RST OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sc_array
