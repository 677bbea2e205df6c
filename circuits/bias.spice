.subckt bias IREF VBN VBP VBPC VBNC VBCM VCM VDD VSS

* reference diode and vbn
XM1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=20

* vbp diode, four units in series at 0.25 uA
* A series stack of four units behaves as one unit at a quarter of the current,
* so VBP is the gate voltage of a single W=1 L=2 device at 1 uA.
XM2 VBP VBN NP1 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 NP1 VBN NP2 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 NP2 VBN NP3 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 NP3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 VBP VBP PP1 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 PP1 VBP PP2 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 PP2 VBP PP3 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 PP3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbcm, sink unit replica
XM10 VBCM VBP PC1 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 PC1 VBP PC2 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 PC2 VBP PC3 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 PC3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 VBCM VBCM NC1 VSS sky130_fd_pr__nfet_01v8 W=1 L=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 NC1 VBCM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nmos cascode bias, folding nodes near 0.3 V
XM16 VBNC VBP PN1 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 PN1 VBP PN2 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18 PN2 VBP PN3 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM19 PN3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 VBNC VBNC NR VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 NR NR1 VSS sky130_fd_pr__res_high_po w=0.35 l=350
XR3 NR1 NR2 VSS sky130_fd_pr__res_high_po w=0.35 l=350
XR4 NR2 NR3 VSS sky130_fd_pr__res_high_po w=0.35 l=350
XR5 NR3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=350

* pmos cascode bias, top sources 0.3 V under vdd
XM21 VBPC VBN NB1 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 NB1 VBN NB2 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23 NB2 VBN NB3 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 NB3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM25 VBPC VBPC PR VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR6 PR PR1 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR7 PR1 PR2 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR8 PR2 PR3 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR9 PR3 VDD VSS sky130_fd_pr__res_high_po w=0.35 l=400

* vcm, 7/16 of the supply from a divider of equal units
* A ratio of like resistors holds VCM through the res and cap corners, where an
* IREF copy into one resistor moved it by 13 %.
XR10 VDD RV1 VSS sky130_fd_pr__res_high_po w=0.35 l=350
XR11 RV1 RV2 VSS sky130_fd_pr__res_high_po w=0.35 l=350
XR12 RV2 RV3 VSS sky130_fd_pr__res_high_po w=0.35 l=350
XR13 RV3 RV4 VSS sky130_fd_pr__res_high_po w=0.35 l=350
XR14 RV4 RV5 VSS sky130_fd_pr__res_high_po w=0.35 l=350
XR15 RV5 RV6 VSS sky130_fd_pr__res_high_po w=0.35 l=350
XR16 RV6 RV7 VSS sky130_fd_pr__res_high_po w=0.35 l=350
XR17 RV7 RV8 VSS sky130_fd_pr__res_high_po w=0.35 l=350
XR18 RV8 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=350
XR19 VCM RV9 VSS sky130_fd_pr__res_high_po w=0.35 l=350
XR20 RV9 RV10 VSS sky130_fd_pr__res_high_po w=0.35 l=350
XR21 RV10 RV11 VSS sky130_fd_pr__res_high_po w=0.35 l=350
XR22 RV11 RV12 VSS sky130_fd_pr__res_high_po w=0.35 l=350
XR23 RV12 RV13 VSS sky130_fd_pr__res_high_po w=0.35 l=350
XR24 RV13 RV14 VSS sky130_fd_pr__res_high_po w=0.35 l=350
XR25 RV14 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=350

* vcm decoupling
* One unit only: a larger capacitor slows the recovery from the refresh kicks
* of the cmfb during start-up.
XC1 VCM VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20

.ends
