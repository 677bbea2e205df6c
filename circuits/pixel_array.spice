.subckt pixel_array COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15
+ SEL0 SEL1 SEL2 SEL3 RST0 RST1 RST2 RST3
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 PD16 PD17 PD18 PD19 PD20
+ PD21 PD22 PD23 PD24 PD25 PD26 PD27 PD28 PD29 PD30 PD31 PD32 PD33 PD34 PD35 PD36 PD37 PD38 PD39 PD40
+ PD41 PD42 PD43 PD44 PD45 PD46 PD47 PD48 PD49 PD50 PD51 PD52 PD53 PD54 PD55 PD56 PD57 PD58 PD59 PD60
+ PD61 PD62 PD63
+ VDD VSS

* row 0
xpixel0_0 COL0 SEL0 RST0 PD0 VDD VSS pixel3t
xpixel0_1 COL1 SEL0 RST0 PD1 VDD VSS pixel3t
xpixel0_2 COL2 SEL0 RST0 PD2 VDD VSS pixel3t
xpixel0_3 COL3 SEL0 RST0 PD3 VDD VSS pixel3t
xpixel0_4 COL4 SEL0 RST0 PD4 VDD VSS pixel3t
xpixel0_5 COL5 SEL0 RST0 PD5 VDD VSS pixel3t
xpixel0_6 COL6 SEL0 RST0 PD6 VDD VSS pixel3t
xpixel0_7 COL7 SEL0 RST0 PD7 VDD VSS pixel3t
xpixel0_8 COL8 SEL0 RST0 PD8 VDD VSS pixel3t
xpixel0_9 COL9 SEL0 RST0 PD9 VDD VSS pixel3t
xpixel0_10 COL10 SEL0 RST0 PD10 VDD VSS pixel3t
xpixel0_11 COL11 SEL0 RST0 PD11 VDD VSS pixel3t
xpixel0_12 COL12 SEL0 RST0 PD12 VDD VSS pixel3t
xpixel0_13 COL13 SEL0 RST0 PD13 VDD VSS pixel3t
xpixel0_14 COL14 SEL0 RST0 PD14 VDD VSS pixel3t
xpixel0_15 COL15 SEL0 RST0 PD15 VDD VSS pixel3t

* row 1
xpixel1_0 COL0 SEL1 RST1 PD16 VDD VSS pixel3t
xpixel1_1 COL1 SEL1 RST1 PD17 VDD VSS pixel3t
xpixel1_2 COL2 SEL1 RST1 PD18 VDD VSS pixel3t
xpixel1_3 COL3 SEL1 RST1 PD19 VDD VSS pixel3t
xpixel1_4 COL4 SEL1 RST1 PD20 VDD VSS pixel3t
xpixel1_5 COL5 SEL1 RST1 PD21 VDD VSS pixel3t
xpixel1_6 COL6 SEL1 RST1 PD22 VDD VSS pixel3t
xpixel1_7 COL7 SEL1 RST1 PD23 VDD VSS pixel3t
xpixel1_8 COL8 SEL1 RST1 PD24 VDD VSS pixel3t
xpixel1_9 COL9 SEL1 RST1 PD25 VDD VSS pixel3t
xpixel1_10 COL10 SEL1 RST1 PD26 VDD VSS pixel3t
xpixel1_11 COL11 SEL1 RST1 PD27 VDD VSS pixel3t
xpixel1_12 COL12 SEL1 RST1 PD28 VDD VSS pixel3t
xpixel1_13 COL13 SEL1 RST1 PD29 VDD VSS pixel3t
xpixel1_14 COL14 SEL1 RST1 PD30 VDD VSS pixel3t
xpixel1_15 COL15 SEL1 RST1 PD31 VDD VSS pixel3t

* row 2
xpixel2_0 COL0 SEL2 RST2 PD32 VDD VSS pixel3t
xpixel2_1 COL1 SEL2 RST2 PD33 VDD VSS pixel3t
xpixel2_2 COL2 SEL2 RST2 PD34 VDD VSS pixel3t
xpixel2_3 COL3 SEL2 RST2 PD35 VDD VSS pixel3t
xpixel2_4 COL4 SEL2 RST2 PD36 VDD VSS pixel3t
xpixel2_5 COL5 SEL2 RST2 PD37 VDD VSS pixel3t
xpixel2_6 COL6 SEL2 RST2 PD38 VDD VSS pixel3t
xpixel2_7 COL7 SEL2 RST2 PD39 VDD VSS pixel3t
xpixel2_8 COL8 SEL2 RST2 PD40 VDD VSS pixel3t
xpixel2_9 COL9 SEL2 RST2 PD41 VDD VSS pixel3t
xpixel2_10 COL10 SEL2 RST2 PD42 VDD VSS pixel3t
xpixel2_11 COL11 SEL2 RST2 PD43 VDD VSS pixel3t
xpixel2_12 COL12 SEL2 RST2 PD44 VDD VSS pixel3t
xpixel2_13 COL13 SEL2 RST2 PD45 VDD VSS pixel3t
xpixel2_14 COL14 SEL2 RST2 PD46 VDD VSS pixel3t
xpixel2_15 COL15 SEL2 RST2 PD47 VDD VSS pixel3t

* row 3
xpixel3_0 COL0 SEL3 RST3 PD48 VDD VSS pixel3t
xpixel3_1 COL1 SEL3 RST3 PD49 VDD VSS pixel3t
xpixel3_2 COL2 SEL3 RST3 PD50 VDD VSS pixel3t
xpixel3_3 COL3 SEL3 RST3 PD51 VDD VSS pixel3t
xpixel3_4 COL4 SEL3 RST3 PD52 VDD VSS pixel3t
xpixel3_5 COL5 SEL3 RST3 PD53 VDD VSS pixel3t
xpixel3_6 COL6 SEL3 RST3 PD54 VDD VSS pixel3t
xpixel3_7 COL7 SEL3 RST3 PD55 VDD VSS pixel3t
xpixel3_8 COL8 SEL3 RST3 PD56 VDD VSS pixel3t
xpixel3_9 COL9 SEL3 RST3 PD57 VDD VSS pixel3t
xpixel3_10 COL10 SEL3 RST3 PD58 VDD VSS pixel3t
xpixel3_11 COL11 SEL3 RST3 PD59 VDD VSS pixel3t
xpixel3_12 COL12 SEL3 RST3 PD60 VDD VSS pixel3t
xpixel3_13 COL13 SEL3 RST3 PD61 VDD VSS pixel3t
xpixel3_14 COL14 SEL3 RST3 PD62 VDD VSS pixel3t
xpixel3_15 COL15 SEL3 RST3 PD63 VDD VSS pixel3t

.ends
