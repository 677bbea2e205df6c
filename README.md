# Nipcast

Nipcast is a 16-column readout slice on SKY130 for the always-on image sensor of a
low-power vision chip. A 16-by-4 array of three-transistor pixels is read one row at a
time. Every column samples its pixel twice onto its own pair of MIM capacitors, and one
fully differential folded-cascode charge amplifier, shared by all columns, turns each
column's charge into a differential voltage at 200 kpixel/s. Column gain and offset rest
on capacitor ratios and switch charge, not on matched column amplifiers, which keeps the
dark column fixed-pattern noise far below 1.5 mV at about 21 uW with the sequencer logic.

The readout is delta double sampling: the signal level is sampled onto Csig, the pixel is
reset, and the reset level is sampled onto Crst, each with the bottom plate on the column.
Column k is then tapped onto the bus, a crowbar switch shorts its two bottom plates, and the
difference charge moves onto the feedback capacitors, so that OUTP - OUTN =
(Cs/Cf)(Vrst - Vsig) with Cs/Cf = 2. The scheme is the differential global charge amplifier
of Y. Degerli, "Study and modelling of noise and design of readout circuits in CMOS active
pixel image sensors" (doctoral thesis, 2000), chapter IV, sections 4.2 and 4.5.1.4, with
bottom-plate sampling and a crowbar transfer added.

The amplifier reset is offset-compensated, as in the correlated double sampling stages of
C. C. Enz and G. C. Temes, "Circuit techniques for reducing the effects of op-amp
imperfections: autozeroing, correlated double sampling, and chopper stabilization"
(Proc. IEEE, 1996). During row sampling the amplifier sits in unity gain with Cf shorted.
The top plates first take the bulk of their charge from the VCMS follower and then move
onto their buses (Csig to BUSP, Crst to BUSN) for the last 3 us of each window, so each
plate stores the amplifier offset with its sample. Before each transfer the far plates of
the two Cf are joined (CFR) while the amplifier is in reset, so each Cf stores the offset
too, and at the transfer the stored terms cancel. The common-mode feedback is held in
phase b from before the signal window to past the reset sampling edge, so both edges see
one stored common mode.

## Block diagram

```
             ROW_SEL[3:0] ROW_RST[3:0]                    IREF (1 uA)
                   |                                          |
  pixel_array 16x4 (pixel3t) --COL[15:0]--+-- column_load x16 <-- bias --> VBN, VBP, cascode biases, VBCM, VCM
  PD[63:0]: photodiodes (testbench)       |                                |
                                          |                         vcms_buffer (VCMS_EN) --> VCMS
                                          +-- sc_array: 16 x (Csig, Crst, switches to VCMS and bus), bus, Cf pair, FB, CFR
                                                   | BUSP, BUSN
                                                  ota --------- OUTP, OUTN --> next-stage load (SMP, SMP_RST)
                                                   | CMFB
                                                  cmfb (switched-capacitor, reference VCM)
  CLK, RST_N, HOLD --> sequencer (SystemVerilog, Icarus through d_cosim) --> sky130_fd_sc_hd buffers --> every switch gate, SMP, SMP_RST
```


## Results

The figures below come from `signoff sim` runs of each bench at its corners on this
revision (transistor level, sc_array extracted from its layout by Magic with wiring
capacitance, every other block from its schematic with estimated wire loads). Corners:
tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, res and cap high), ff_hot (ff, 1.9 V, 70 C, res
and cap low). The noise row is run at 70 C at every corner. The sequencer rows come from
its RTL in Icarus and the flow rows from the routed and extracted sequencer, each run once
by `signoff sim` on the same RTL. A clean-clone CI run of this revision (`bash .ci/run`,
SIGNOFF PASS for signoff/nipcast.toml and signoff/sc_array.toml, 14 minutes on 8 cores)
gave every figure of the table again, value for value. The datasheet (doc/datasheet.rst) closes the noise, FPN, gain and power budgets.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Readout error, worst column (% of 600 mV) | 1.0 max | 0.285 | 0.254 | 0.471 | readout |
| Gain (V/V) | 1.92 to 2.08 | 2.0013 | 2.0013 | 2.0001 | readout |
| Nonlinearity, 0 to 300 mV (% of 600 mV) | 0.5 max | 0.037 | 0.053 | 0.057 | readout |
| Average power of the slice with its logic at 200 kpixel/s (uW) | 35 max | 21.35 | | | power |
| Row 1 columns judged at uniform full scale (of 16) | 16 min | 16 | 16 | 16 | readout |
| Start-up error, CMFB charge at either rail (%) | 1.0 max | 0.255 | 0.055 | 0.485 | startup |
| Four full-scale columns among 12 saturated ones (%) | 1.0 max | 0.544 | 0.264 | 0.803 | saturation |
| Dark FPN referred to the column, worst of 5 mismatch samples (mV rms) | 1.5 max | 0.098 | | | dark |
| Dark line error, worst column of 5 mismatch samples (%) | 1.0 max | 0.361 | | | dark |
| Readout noise at 70 C, referred to the column (uV rms) | 600 max | 321 | 294 | 350 | noise |
| Settling, distance from final value at the sampling edge (mV) | 1.0 max | | 0.0075 | | settling |
| Phase margin, differential loop, worse of VCM and full-scale output (deg) | 55 min | 89.1 | 90.0 | 88.7 | stability |
| Phase margin, CMFB loop, worse of VCM and full-scale output (deg) | 55 min | 86.1 | 86.3 | 85.9 | stability |
| Far transfer gate under HOLD, 10 us after the edge (% of supply) | 90 min | | 100 | | settling |
| Model against transistors, rms over one row (mV) | 3.0 max | 1.032 | 1.898 | 0.304 | model |
| Sequencer testbench failures | 0 max | 0 | | | sequencer |
| Sequencer outputs unknown after reset | 0 max | 0 | | | sequencer |
| Sequencer setup slack, slow Liberty corner (ns) | 0 min | 73.424 | | | flow |
| Sequencer hold slack, slow Liberty corner (ns) | 0 min | 0.472 | | | flow |
| Sequencer setup slack, fast Liberty corner (ns) | 0 min | 74.340 | | | flow |
| Sequencer hold slack, fast Liberty corner (ns) | 0 min | 0.113 | | | flow |
| Sequencer routing violations | 0 max | 0 | | | flow |

Every row of the specification is met but the power stretch row. These figures are
missed and stand in `signoff/pending`:

| Figure | Goal | Reached | Run |
|---|---|---|---|
| Power stretch row (uW, tt) | 20 max | 21.35 | power bench, extracted array |
| Power target of the third cut (uW, tt) | 17.8 | 21.35 | power bench, extracted array |
| Sequencer power at 4 MHz (uW) | 2.8 target | 4.333 | flow bench, routed sequencer |
| Saturation error at ff_hot (%) | 0.7 target | 0.803 | saturation bench, extracted array |
| Reset-loop time constant at ss_cold (us) | 0.58 target | 0.70 (0.61 at tt, 0.59 at ff_hot) | reset_loop block bench, schematic |
| VCM and VCMS at the SHS_TOP edge after the follower's start, ff, 70 C, 1.9 V, rc high (mV) | 0.1 target | 0.10 and 0.22 | vcms_step block bench, `make crossings`, schematic |

The power row is the power bench's total: the supply energy of one dark line of the whole
slice (100 us) divided by the 80 us of its 16 pixels, so every continuous current counts
1.25 times, plus the sequencer's 4.333 uW from its routed netlist, also counted 1.25
times. The analog slice takes 15.94 uW and the logic 5.42 uW. The noise stretch row
(400 uV) is met at every corner, 350 uV at its worst. The noise figure is an estimate
from .noise with the switches held in each phase, plus the charge that the opening
switches freeze, because ngspice has no periodic noise analysis. The readout model gives
328 / 310 / 350 uV (model, parameter files of this revision's model bench runs).

The reset-loop bench runs with a 3-sigma amplifier offset (`ngspice -D amp_offset=0.009
-b benches/blocks/reset_loop.sp`), and the residue that the time-constant target protects is met:
0.021 / 0.026 / 0.011 mV of BUSP - BUSN at the SHS_BUS edge against 0.05 mV. The vcms_step
figures are the only misses among the 116 figures of the corner crossings
(doc/crossings.rst).

The row offsets of the readout bench lie between -2.5 and +0.2 mV at the output. The
worst column is column 8 of the uniform row 1 at tt and ss_cold and column 15 of row 0 at
ff_hot. The capacitor ratio of every column, read as AC charge into the held buses of the
extracted array alone (`signoff run signoff/sc_array.toml` in the
same CI run), spreads by 0.043 / 0.038 / 0.050 % over the 16 columns (limit
0.1 %).

Every slice bench refuses a run whose sequencer edges differ from a standalone Icarus
run of the RTL. The readout and saturation benches also refuse a run in which a judged
column moves more than 10 mV between the SHS_TOP and SHS_BUS edges. The largest judged
move is 1.1 / 1.2 / 2.1 mV in the readout bench and 4.6 / 2.6 / 9.9 mV in the saturation
bench, so the saturation run at ff_hot lies 0.1 mV from refusal.

The plots come from the readout tables of the same runs (doc/plot_readout.py): the
transfer of rows 0 and 1, the error of every judged column (column 8 of row 0 is over
range), and the outputs and the column 15 line over row 0 at tt.

![readout transfer](doc/readout_transfer.png)
![readout error](doc/readout_error.png)
![row 0 at tt](doc/readout_waveform.png)

### Mismatch

The readout and dark benches also run on mismatch samples at tt, with the fixed seeds of
`signoff sim`, and the rows fpn and dark_error judge five dark samples. `make
readout-samples` reads rows 0 and 1 on five samples (extracted array, run of this
revision). A row offset is the mean output error of the row's judged columns:

| sample | max_error_pct | row0_offset_mv | row1_offset_mv | row1_columns_judged |
|---|---|---|---|---|
| 1 | 0.6084 | 0.2462 | 1.804 | 16 |
| 2 | 0.574 | -0.0728 | 1.535 | 16 |
| 3 | 0.5036 | -2.022 | -0.9957 | 16 |
| 4 | 0.3464 | -0.7455 | 0.5234 | 16 |
| 5 | 0.4125 | -1.648 | -0.1722 | 16 |
| mean | 0.489 | -0.8484 | 0.5388 | 16 |
| sigma | 0.1094 | 0.9782 | 1.168 | 0 |
| worst | 0.6084 | -2.022 | 1.804 | 16 |

Every sample meets the readout limit with 0.39 % of full scale left on the worst.

`make fpn-samples` runs the dark line on 30 samples (extracted array, run of this
revision), with the FPN referred to the column and the offset at the output:

| 30 samples | fpn_mv | offset_mv | max_error_pct |
|---|---|---|---|
| mean | 0.0817 | -0.9999 | 0.2274 |
| sigma | 0.0125 | 0.8075 | 0.1132 |
| worst | 0.1083 | -2.206 | 0.4005 |

## Readout model

The Python model (model/nipcast, doc/model.rst) predicts OUTP - OUTN of every column from
the two sampled column levels and one parameter file, which the model bench writes from
block simulations at the same corner and from every capacitance of the extracted array. The transfer follows the charge amplifier of
Y. Degerli's thesis, chapter IV (equations 4.3, 4.4, 4.7, 4.8 and 4.13 to 4.17), taken
fully differential with the crowbar and the offset-compensated reset, and it holds the
extracted couplings between each charge island and the nets that move around it. The
bench then reads line 0 on transistors at levels drawn from a fixed seed and compares.
In this revision's runs the model reads every column 0.7 to 1.5 / 1.5 to 2.3 / 0.05 to
0.6 mV lower than the transistors at tt / ss_cold / ff_hot. `make model-transfer`
(64 levels) and `make model-noise` (noise by contribution) print the longer records from
the bench's parameter files.

## Sequencer logic

The sequencer's own testbench runs the RTL in Icarus through reset, the wake time, the
flush and four lines, with HOLD raised at the phase boundaries, at the sampling edges, in
clock 18 of every column of row 1 and at seeded random clocks, and then resets it during
a transfer and runs one more frame. At every clock it compares each output, SMP and
SMP_RST in both halves of the clock, with a reference model of the timing tables, and it
checks the non-overlap, plate-order and HOLD rules on their own. The reset test releases
RST_N at nine offsets in the clock, with and without HOLD, and counts unknown output bits.
Both make up the command bench sequencer (`make sequencer-bench`), which gave 0 failures
over 4093 clocks and 0 unknown bits in 3755 samples.

The sequencer is placed and routed on sky130hd by the stock OpenROAD-flow-scripts flow
(`make flow`, or the command bench flow), which repairs timing at ss_100C_1v60 and
ff_n40C_1v95. The routed layout is extracted again and timed in OpenSTA at each of them
with a 250 ns clock and a 5 % derate, and its power is taken at tt_025C_1v80 with the
activity of a gate-level simulation of one frame. The outputs are decoded from one
registered window a bank, each of the four banks is clocked through a kit clock gate only
after events that can change it, the low tick bits count in a Johnson code, and the clock
port drives the gates without a tree. The block takes 4.333 uW at 4 MHz against the third
cut's target of 2.8 uW, because the free-running low tick, its gate and the clock port
net take power at every clock (doc/failures.rst). It holds 300 standard cells without
fill and tap cells (34 registers, 4 clock gates) on a die of 85.2 by 85.2 um.

## Image lag

The pixel resets softly, so its reset level depends on where it started. In `make
image-lag` (block bench on the schematic, run on this revision), a dark frame after a
full-scale one reads a ghost of 27.2 / 17.8 / 53.2 % of full scale at tt / ss_cold /
ff_hot. doc/datasheet.rst holds the figures and what would remove the lag.

## Drawn array

sc_array is the one drawn block, unchanged since the second cut. `make layout` runs
layout/sc_array.tcl in Magic, which draws the column cell from layout/column.tcl with the
kit's device generators and writes build/layout/sc_array.gds. No GDS is committed.

The column cell is drawn once and placed 16 times, unflipped, at a 10 um pitch, so every
column and every bus tap has the same geometry. Each column holds its eight units on
10 um sites in the order Csig, Crst, Crst, Csig, Csig, Crst, Crst, Csig from the bottom,
so that both capacitors have their centroid at the middle of the column. The top plates
are joined by two 2 um metal5 straps (sig_top and rst_top), and the bottom plates come
down on metal2. The nine switches sit below the units, the signal half mirrored into
the reset half, and below them ten metal3 tracks (VCMS, SHS, SHR, SHS_TOP, SHR_TOP, SHS_BUS,
SHR_BUS, VSS, BUSP, BUSN, from the bottom edge up) run across the whole array and are joined
by abutment. VSS lies under BUSP as the tap strip lies over BUSN, so the two buses have
alike neighbours, and VCMS, which moves when its follower is switched, is kept away from
them. COLk and XFERk enter each column on metal2 at the bottom edge, XFERk on the
column's axis of symmetry so that it couples alike into both bus taps.

The four Cf units sit in a column of their own at the amplifier end, next to column 0,
in the order dummy, dummy, P, N, N, P, dummy, dummy (P on BUSP and far_p, N on BUSN and
far_n), with AMP_RST, the two FB transmission gates and CFR below them, the P and N sides
drawn as mirror images. A ring of dummy units (a row above and below every column and a
dummy column at each end) has both plates on VSS, and a substrate tap ring closes the
block. Every port is labelled on metal in the top cell. The block is 195.5 by 134 um.

![sc_array layout](doc/sc_array_layout.png) (from `make layout-plot`)

`signoff run signoff/sc_array.toml` judges the drawn block: DRC in the kit's KLayout deck
and Magic's full rules, LVS against circuits/sc_array.spice, extraction with wiring
capacitance only, and the capacitor ratio of every column from benches/array_ratio.sp,
which reads each Csig, Crst and Cf of the extracted array as AC charge into the held buses.

## Tools

The project needs ngspice 45 with XSPICE d_cosim and its Icarus Verilog bridge (ivlng),
Icarus Verilog, Magic (batch, for the layout), OpenROAD, Yosys and
OpenROAD-flow-scripts under `$FLOW_HOME` (for the sequencer's flow), Python 3 with pytest,
GNU make, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which
runs KLayout, Magic and Netgen for the drawn block. The plots need matplotlib and the
layout picture the klayout Python module (`$PYTHON_EXE`). Only a last line of SIGNOFF PASS
from `signoff run` means the design is signed off. SIGNOFF OPEN means that every failure
stands in `signoff/pending`, which also lists the missed stretch row and targets of
Results.

## Use

Read a row at typical (row 0 at 16 levels, row 1 at uniform full scale), on a fresh
machine, from the project root:

    make readout

Run the tests of the measurement code:

    make test

Each bench has a target of its own (`make startup`, `make dark`, `make saturation`,
`make noise`, `make settling`, `make stability`, `make power`) at the corner given by
`CORNER=tt|ss_cold|ff_hot`, and `make signoff` runs every check. These benches simulate
the extracted array. Block benches (`make block-NAME`, for example `make block-ota_ac`)
run at the typical corner of benches/blocks/corner.spice on the schematic of sc_array.
Longer runs kept outside CI are `make crossings` (block, stability and noise benches at
four corner crossings, into doc/crossings.rst), `make readout-samples`, `make
fpn-samples` and `make image-lag`. `make sequencer-bench` runs the sequencer's testbench
and reset test, `make flow` its flow into build/flow, `make model-bench CORNER=...` the
model bench, and `make model-transfer` and `make model-noise` the model's records. `make
plots` draws the datasheet's curves from the last sign-off run, and doc/plot_readout.py
and doc/plot_noise.py also take another run's folder.

## Signals

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VDD, VSS | supply | | 1.7 to 1.9 V |
| IREF | input | analog | 1 uA reference current into the bias block |
| CLK | input | digital | 4 MHz sequencer clock |
| RST_N | input | digital | reset, active low, asserted asynchronously and released through two registers |
| HOLD | input | digital | freeze, active high: a clock edge that samples HOLD high changes no register and no output |
| PD[63:0] | inout | analog | photodiode nodes, row r column c at index 16 r + c |
| OUTP, OUTN | output | analog | differential output, 2 (Vrst - Vsig), common mode VCM, into 0.5 pF each |
| SMP | output | digital | next-stage sampling switch, high while each output's 0.5 pF is connected |
| SMP_RST | output | digital | next-stage load reset, high while the two 0.5 pF capacitors are joined |

The subcircuit nipcast has the ports CLK, RST_N, HOLD, IREF, OUTP, OUTN, SMP, SMP_RST,
PD0 to PD63, VDD and VSS, in that order.

## Timing

A line is 20 slots of 5 us (400 clocks). Slots 0 to 3 sample the row, slots 4 to 19
transfer columns 0 to 15. RST_N is released through a two-register synchroniser that
advances only on edges that sample HOLD low, and the count starts at clock 2 of the wake
time, so every output keeps its clock from the rise of RST_N. After RST_N rises the
sequencer waits 32 clocks. A 20-clock flush then resets all four rows for 1 us and, once
the columns sit at their reset level, charges every plate through SHS_TOP, SHR_TOP, SHS
and SHR with row 0 selected, so that line 0 starts like any other. Rows 0 to 3 are then
read in turn. During row sampling the amplifier stays in unity-gain reset (AMP_RST and
FB closed) and the next-stage load stays connected.

| Line event | Time (us) |
|---|---|
| VCMS_EN on, in the last clock of the line before (after column 15's sampling edge) | -0.25 |
| ROW_SEL and LOAD_EN on, SHS_TOP, SHR_TOP and SHS close | 0 |
| CMFB held in phase b | 2.0 to 14.25 |
| SHS_TOP opens, SHS_BUS closes | 2.75, 3.0 |
| SHS_BUS opens (signal sampled), then SHS | 6.0, 6.25 |
| ROW_RST pulse | 6.5 to 7.5 |
| SHR closes | 7.75 |
| SHR_TOP opens, SHR_BUS closes | 10.75, 11.0 |
| SHR_BUS opens (reset sampled), then SHR | 14.0, 14.25 |
| LOAD_EN, ROW_SEL and VCMS_EN off | 14.5 |

| Column slot k (starts at 20 + 5k us) | Clocks |
|---|---|
| FB open, AMP_RST and CFR not yet closed | 0 |
| SMP closes (load on the outputs) | middle of 0 |
| AMP_RST, CFR and CMFB phase b (column reset, Cf stores the offset) | 1 to 3 |
| non-overlap | 4 |
| XFER[k], FB and CMFB phase a (transfer) | 5 to 18 |
| output sampling edge (XFER[k] and SMP open) | end of 18 |
| FB still closed, output held | 19 |
| SMP_RST (load capacitors joined) | second half of 19 |

The load is also reset in clock 19 of slot 3, before column 0.

## Changes from the plan

The design departs from the plan in the places below, each with its failure note in
doc/failures.rst.

- The column load is a stack of four W=1 L=2 units at 0.25 uA, a quarter of a unit's
  current and gm. The bench light runs from 0.25 to 1.7 us into the line and stops on the
  photodiode. A judged column may move 10 mV, not 0.1 mV, between SHS_TOP and SHS_BUS,
  because dark columns move 1 to 2.3 mV from photodiode leakage and the bus kick.
- The OTA keeps its 2.19 uA tail. The top sources are two VBP units in series (0.51 uA
  each) and the folding sinks four W=0.74 L=6 units a side (gm 17.2 uS against 18.1 uS
  for the pair at tt). The reset loop's time constant misses its 0.58 us target, while
  the residue that the target protects is met.
- VBNC and VBPC come from cascode replicas on long triode devices at an eighth of the unit
  current, and VBP from one stack behind 250 kOhm and 4 pF. VBN has no filter, because
  behind one the column loads kicked it by 6 mV at the pixel reset. The VCM divider has
  twice the second cut's resistance (0.62 uA), not four times, for the start-up.
- The four bottom-plate refresh switches of the CMFB are transmission gates with local
  phase inverters. After a start with the CMFB charge at the high rail, nfet switches
  stayed off at ss and 0 C.
- The VCMS follower has its input wells on VDD and a W=4 L=1 pair, so it starts without a
  keeper and without kicking VCM. A transmission gate holds the line at VCM while it is
  off, and its tail is five unit sources, because with three a saturated row at ff_hot
  left VCMS 47 mV low. VCMS_EN rises in clock 19 of slot 19 of the line before.
- The CMFB is refreshed in the column reset, not in the transfer, so a clipped transfer
  stores no common mode, and it is held in phase b from line clock 8 to 56.
- FB and AMP_RST are lvt devices, because regular ones reach 100 kOhm in the middle of
  the output range at ss, 0 C and 1.7 V.
- SHR_TOP holds the reset top plates on VCMS through the signal window. Left floating,
  the signal bottom plate dragged them, and they coupled that back into the signal sample
  through the 16 fF between the two top plates of a drawn column.
- The sequencer's registers sit in four clock-gated banks, its windows are decoded from
  one register a bank, and RST_N is released through a two-register synchroniser. It
  takes 4.333 uW against the 2.8 uW of the plan.

## Layout of the project

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block (pixel3t, column_load, sc_array, ota, cmfb, vcms_buffer, bias) and the two levels above them (pixel_array, nipcast) |
| rtl/ | the sequencer and its d_cosim wrapper |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints, frame stimulus and run script |
| benches/ | the sign-off benches (the model and sequencer benches among them), their shared harness, block benches under blocks/, the sequencer testbenches under sequencer/, the crossings and image lag runners |
| model/ | the Python readout model and the measurement code of the benches (package nipcast), the model's records and the mismatch summary |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| layout/ | the layout script of sc_array, its column cell and the layout picture's generator |
| doc/ | datasheet, readout model, design review, failure notes, corner crossings and plots |
