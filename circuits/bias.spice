.subckt bias IREF VBN VBP VBPC VBNC VBCM VCM VDD VSS

* reference diode and vbn
* Sixteen units, four stacks of four in parallel, for sixteen times the area of one unit.
* Its 1/f noise reaches every current source of the slice, and the amplifier in reset puts
* it on the sampled top plates. The stacks sit 10 mV above one unit at 1 uA, so every
* mirrored unit carries about 1.14 uA at tt.
XM1A1 IREF IREF NR1A VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1A2 NR1A IREF NR2A VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1A3 NR2A IREF NR3A VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1A4 NR3A IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1B1 IREF IREF NR1B VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1B2 NR1B IREF NR2B VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1B3 NR2B IREF NR3B VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1B4 NR3B IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1C1 IREF IREF NR1C VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1C2 NR1C IREF NR2C VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1C3 NR2C IREF NR3C VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1C4 NR3C IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1D1 IREF IREF NR1D VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1D2 NR1D IREF NR2D VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1D3 NR2D IREF NR3D VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1D4 NR3D IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=20

* vbp diode, four stacks of four units at 0.25 uA each
* A series stack of four units behaves as one unit at a quarter of the current, so VBP
* is the gate voltage of a single W=1 L=2 device at 1 uA. Four stacks halve its noise.
XM2A VBP VBN NP1A VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3A NP1A VBN NP2A VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4A NP2A VBN NP3A VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5A NP3A VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2B VBP VBN NP1B VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3B NP1B VBN NP2B VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4B NP2B VBN NP3B VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5B NP3B VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2C VBP VBN NP1C VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3C NP1C VBN NP2C VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4C NP2C VBN NP3C VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5C NP3C VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2D VBP VBN NP1D VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3D NP1D VBN NP2D VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4D NP2D VBN NP3D VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5D NP3D VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6A VBP VBP PP1A VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7A PP1A VBP PP2A VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8A PP2A VBP PP3A VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9A PP3A VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6B VBP VBP PP1B VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7B PP1B VBP PP2B VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8B PP2B VBP PP3B VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9B PP3B VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6C VBP VBP PP1C VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7C PP1C VBP PP2C VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8C PP2C VBP PP3C VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9C PP3C VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6D VBP VBP PP1D VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7D PP1D VBP PP2D VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8D PP2D VBP PP3D VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9D PP3D VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* IREF copy into one resistor moved it by 13 %. About 330 kOhm seen from VCM (1.4 uA),
* because every cmfb refresh and the VCMS follower's start pull charge from it, and VCM
* must settle between two refreshes (time constant about 0.45 us).
XR10 VDD RV1 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XR11 RV1 RV2 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XR12 RV2 RV3 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XR13 RV3 RV4 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XR14 RV4 RV5 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XR15 RV5 RV6 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XR16 RV6 RV7 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XR17 RV7 RV8 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XR18 RV8 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=90
XR19 VCM RV9 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XR20 RV9 RV10 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XR21 RV10 RV11 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XR22 RV11 RV12 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XR23 RV12 RV13 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XR24 RV13 RV14 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XR25 RV14 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=90

* vcm decoupling
* One unit only: a larger capacitor slows the recovery from the refresh kicks
* of the cmfb during start-up.
XC1 VCM VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20

.ends
