.subckt column_load COL VBN LOAD_EN VSS

* load enable
XM1 COL LOAD_EN sink VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit sink, source at VSS like the VBN reference
XM2 sink VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* column line through four pixels to the array
Cwcol COL VSS 45f

.ends column_load
