.subckt ota INP INN OUTP OUTN CMFB VBP VBPC VBNC VDD VSS

* tail, two VBP units
XM1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, 20 um2 each for 1/f, bulk on the tail
XM3 FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4 FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* folding sinks, four 4.4 um2 units a side
* A W/L of 0.12 keeps their gm under that of the input pair, so they no longer set the
* transfer noise, and a gate area near the second cut's keeps the CMFB node light enough
* for the common-mode loop. VBCM in the bias generator is a replica of one unit.
XM5 FOLDN CMFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=6 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
XM6 FOLDN CMFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=6 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
XM7 FOLDN CMFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=6 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
XM8 FOLDN CMFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=6 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
XM9 FOLDP CMFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=6 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
XM10 FOLDP CMFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=6 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
XM11 FOLDP CMFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=6 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
XM12 FOLDP CMFB VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=6 ad=0.2146 as=0.2146 pd=2.06 ps=2.06

* nmos cascodes
XM13 OUTN VBNC FOLDN VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14 OUTP VBNC FOLDP VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos cascodes
XM15 OUTN VBPC TOPN VDD sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM16 OUTP VBPC TOPP VDD sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* top sources, two VBP units in series each, half a unit of current
XM17 TOPN VBP TSN VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18 TSN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM19 TOPP VBP TSP VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 TSP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring estimates
Cw1 OUTP VSS 5f
Cw2 OUTN VSS 5f
Cw3 FOLDP VSS 3f
Cw4 FOLDN VSS 3f

.ends
