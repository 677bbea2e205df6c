.subckt cmfb OUTP OUTN CMFB VCM VBCM PHA PHB VDD VSS

* sense caps, about 75 fF
* The sink gates load the CMFB node with about 0.32 pF. Sense and refresh caps of this size
* bring the common-mode loop gain in phase b to 0.6 of its ideal, so the common mode
* settles within about 0.1 mV of the hand-over step in the 3 us bus window with 8 pF of
* top plates on one bus.
XC1 CMFB OUTP sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XC2 CMFB OUTN sky130_fd_pr__cap_mim_m3_1 W=6 L=6

* refresh caps, about 2.7 times the sense caps for fast convergence
XC3 RBP RTP sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC4 RBN RTN sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* phase inverters for the pmos halves
XM9 PHA_N PHA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 PHA_N PHA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 PHB_N PHB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 PHB_N PHB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase a, charge to vcm and vbcm
* The bottom-plate switches are transmission gates. After a start with the CMFB charge at
* the high rail, the refresh plates sit above 1.5 V, where an nfet alone stays off at ss and
* 0 C, and the stored charge never came down before the first line.
XM1 RTP PHA VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 RBP PHA VBCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2P RBP PHA_N VBCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 RTN PHA VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 RBN PHA VBCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4P RBN PHA_N VBCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase b, parallel with sense caps
XM5 RTP PHB OUTP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 RBP PHB CMFB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6P RBP PHB_N CMFB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7 RTN PHB OUTN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 RBN PHB CMFB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8P RBN PHB_N CMFB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wiring estimates
Cw1 CMFB VSS 3f
Cw2 RTP VSS 1f
Cw3 RTN VSS 1f
Cw4 RBP VSS 1f
Cw5 RBN VSS 1f

.ends
