.subckt pixel3t COL SEL RST PD VDD VSS

* reset
XM1 VDD RST PD VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* row select, drain side of the follower
XM2 VDD SEL drain VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* follower
XM3 drain PD COL VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* photodiode node wiring
Cwpd PD VSS 1f

.ends pixel3t
