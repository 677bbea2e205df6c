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

* vbn
* No filter on VBN. Behind 250 kOhm and 4 pF the sixteen column loads kicked it by 6 mV
* when the pixels reset, and through the VBP stack the amplifier's output common mode
* drifted by 4.5 mV between the two sampling edges with the cmfb held (2.1 % in the
* saturation bench at ss_cold). At a quarter of the column current VBN's noise no longer
* counts in the sampled noise.
XR1 IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=20

* vbp diode, one stack of four units at a quarter of the unit current
* A series stack of four units behaves as one unit at a quarter of the current, so VBP
* is the gate voltage of a single W=1 L=2 device at the unit current. The stack is
* filtered, because with the amplifier in reset its noise reaches the buses as
* common mode, which the two top-plate samples take 8 us apart. The filter capacitor goes
* to VSS, so that VBP starts low and the diode, not the 0.25 uA stack, charges it at
* power-up. Tied to VDD it held the amplifier off for 10 us after the supply ramp.
XM2 VBPD VBN NP1 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 NP1 VBN NP2 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 NP2 VBN NP3 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 NP3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 VBPD VBPD PP1 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 PP1 VBPD PP2 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 PP2 VBPD PP3 VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 PP3 VBPD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 VBPD VBP VSS sky130_fd_pr__res_high_po w=0.35 l=250
XC2 VBP VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45

* vbcm, replica of one folding sink unit at half its current
* The refresh draws its charge from VBCM as well, so this leg is not cut to an eighth.
XM10 VBCM VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=10.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 VBCM VBCM NC1 VSS sky130_fd_pr__nfet_01v8 W=0.74 L=6 ad=0.2146 as=0.2146 pd=2.06 ps=2.06
XM12 NC1 VBCM VSS VSS sky130_fd_pr__nfet_01v8 W=0.74 L=6 ad=0.2146 as=0.2146 pd=2.06 ps=2.06

* nmos cascode bias, an eighth of the unit current
* XM14 is a replica of the cascode at its current density. The long devices under it
* share its gate and work in triode, so the replica's source sits where the folding
* nodes will, 0.29 to 0.32 V over the corners. It follows the devices' overdrive rather
* than an IREF x R drop, and keeps the cascodes saturated at full-scale output at 1.7 V.
XM13 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 VBNC VBNC NN1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM15 NN1 VBNC NN2 VSS sky130_fd_pr__nfet_01v8 W=0.55 L=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
XM16 NN2 VBNC NN3 VSS sky130_fd_pr__nfet_01v8 W=0.55 L=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
XM17 NN3 VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=0.55 L=20 ad=0.16 as=0.16 pd=1.68 ps=1.68

* pmos cascode bias, an eighth of the unit current
* The same structure in pfets, with the replica of the pmos cascode at its current
* density, puts the top sources about 0.35 V under VDD.
XM18 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM19 VBPC VBPC NP4 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 NP4 VBPC NP5 VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21 NP5 VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm, 7/16 of the supply from a divider of equal units
* A ratio of like resistors holds VCM through the res and cap corners, where an
* IREF copy into one resistor moved it by 13 %. About 0.7 MOhm seen from VCM (0.62 uA).
* While the outputs are far from VCM after power-up, every refresh draws charge from VCM,
* and at four times the second cut's resistance VCM sagged enough to leave the bus common
* mode 40 mV low at the first signal sample, so the divider has twice that resistance.
XR3 VDD RV1 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR4 RV1 RV2 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR5 RV2 RV3 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR6 RV3 RV4 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR7 RV4 RV5 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR8 RV5 RV6 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR9 RV6 RV7 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR10 RV7 RV8 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR11 RV8 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR12 VCM RV9 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR13 RV9 RV10 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR14 RV10 RV11 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR15 RV11 RV12 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR16 RV12 RV13 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR17 RV13 RV14 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XR18 RV14 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=180

* vcm decoupling
XC3 VCM VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20

.ends
