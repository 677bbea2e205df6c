.subckt vcms_buffer VCM VCMS EN VBN VBP VDD VSS

* enable inverter
XM1 enable_n EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 enable_n EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail, five unit sources
* A saturated row pulls about 6.5 pC through the top plates at ff_hot while its columns
* fall at the quarter-current load's rate. With three units VCMS was still 47 mV low when
* the signal plates left it, and the recovery pushed the lit columns by 12 mV.
XM3 tail_top VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 tail_top VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 tail_top VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5B tail_top VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5C tail_top VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 tail enable_n tail_top VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, output fed back to the right gate
* The wells sit on VDD, not on the tail. The tail rises by about 0.4 V when the follower
* starts, and a well on the tail coupled that step through the whole gate area into VCM
* (18 mV at tt). Small devices keep the channel and overlap share of the step low too.
XM7 mirror VCM tail VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 VCMS VCMS tail VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
XM9 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 VCMS mirror VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* off state
* The mirror gate is pulled to VSS when disabled, so the output sink stops at once and the
* floating reference line keeps its level between rows.
XM11 mirror enable_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* line held at vcm while off
* Without it the line leaks down to about 0.2 V between rows and the buffer is still
* slewing back at the signal sample. A transmission gate, so the charge that its two halves
* put into VCM at the start mostly cancels: with the NMOS half alone, VCM was still 0.06 mV
* off 3 us after the start on a 1.4 MOhm divider.
XM12 VCMS enable_n VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM13 VCMS EN VCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vcms_buffer
