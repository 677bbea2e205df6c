.subckt column_load COL VBN LOAD_EN VSS

* load enable
XM1 COL LOAD_EN sink VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink, four units in series
* The stack behaves as one W=1 L=8 device at the VBN reference's overdrive. It carries about
* a quarter of a unit's current (0.25 uA at tt) with a quarter of its gm, below the pixel
* follower's, so its noise on the column falls below the follower's own.
XM2 sink VBN stack1 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 stack1 VBN stack2 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 stack2 VBN stack3 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 stack3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* column line through four pixels to the array
Cwcol COL VSS 45f

.ends column_load
