# Nipcast

Nipcast is a 16-column readout slice on SKY130 for the always-on image sensor of a
low-power vision chip. A 16-by-4 array of three-transistor pixels is read one row at a
time. Every column samples its pixel twice onto its own pair of MIM capacitors, the signal
level onto Csig and, after the pixel reset, the reset level onto Crst. One fully
differential folded-cascode charge amplifier, shared by all columns, then turns each
column's charge into OUTP - OUTN = (Cs/Cf)(Vrst - Vsig) with Cs/Cf = 2, at 200 kpixel/s.
Column gain and offset rest on capacitor ratios and switch charge, not on matched column
amplifiers, and the slice takes about 22 uW with the sequencer logic. The dark column FPN
over a frame meets 1.5 mV rms in the first frame after the flush at every corner and in
the second at tt and ss_cold, and reaches 1.54 mV at ff_hot on one mismatch sample.

The transfer is the differential global charge amplifier of Y. Degerli, "Study and
modelling of noise and design of readout circuits in CMOS active pixel image sensors"
(doctoral thesis, 2000), chapter IV, with bottom-plate sampling and a crowbar transfer
added. The amplifier reset is offset-compensated as in C. C. Enz and G. C. Temes, "Circuit
techniques for reducing the effects of op-amp imperfections" (Proc. IEEE, 1996): the top
plates and both feedback capacitors store the amplifier offset, which cancels at the
transfer. The datasheet (doc/datasheet.rst) gives the operating conditions, timing,
budgets and layout, and doc/model.rst the Python model.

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
  CLK, RST_N, HOLD --> sequencer (SystemVerilog) --> sky130_fd_sc_hd buffers --> every switch gate, SMP, SMP_RST
```

## Key results

Figures of the clean-clone CI run of this revision (`bash .ci/run`, `signoff run` of
signoff/nipcast.toml), at transistor level with sc_array extracted from its layout
(Magic, wiring capacitance) and every other block from its schematic. Corners: tt (1.8 V,
27 C), ss_cold (ss, 1.7 V, 0 C, res and cap high) and ff_hot (ff, 1.9 V, 70 C, res and cap
low); the noise row runs at 70 C at each of them.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Readout error, worst column (% of 600 mV) | 1.0 max | 0.450 | 0.356 | 0.605 |
| Gain (V/V) | 1.92 to 2.08 | 2.0011 | 2.0012 | 2.0000 |
| Nonlinearity, 0 to 300 mV (% of 600 mV) | 0.5 max | 0.060 | 0.062 | 0.057 |
| Dark column FPN over a frame at the column, first frame after the flush, worst of 5 mismatch samples (mV rms) | 1.5 max | 0.446 | 0.393 | 0.645 |
| Dark column FPN over a frame, second frame, worst of 5 mismatch samples (mV rms) | 1.5 max | 1.107 | 1.006 | 1.542, missed |
| Readout noise at 70 C, at the column (uV rms) | 600 max, 400 stretch | 324 | 299 | 353 |
| Settling at the sampling edge (mV) | 1.0 max | | 0.0074 | |
| Phase margin, differential / CMFB loop (deg) | 55 min | 89.1 / 86.2 | 90.0 / 86.4 | 88.7 / 86.0 |
| Average power with the sequencer logic (uW) | 35 max, 20 stretch | 21.67 | | |
| Model against transistors, rms over one row (mV) | 3.0 max | 0.359 | 0.257 | 0.555 |

Every row of the specification is met except the dark FPN row and the power stretch
row. The second frame after the flush reads 1.542 mV on one of five samples at ff_hot,
where a single line's FPN, which builds up in the pixels between reset and read, reaches
3.2 mV. The FPN row and its second-frame row, the power stretch row and four targets of the
third cut stand in `signoff/pending`, which CI prints, so `signoff run` ends in SIGNOFF
OPEN. The datasheet holds every other figure of the run: start-up, saturation, the sequencer's
testbench, reset test, gate-level run and slack, and the budgets of noise, FPN, gain and
power.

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

The subcircuit nipcast in circuits/nipcast.spice has the ports CLK, RST_N, HOLD, IREF,
OUTP, OUTN, SMP, SMP_RST, PD0 to PD63, VDD and VSS, in that order. A line takes 100 us,
one column every 5 us after 20 us of row sampling. The datasheet's timing tables give
every output's edges in clocks from the rise of RST_N.

## Use

From the project root, on a machine with the tools below:

    make test          # the model's and the measurement code's tests
    make readout       # one row at 16 levels and one at full scale, at typical
    make signoff       # every check of signoff/sc_array.toml and signoff/nipcast.toml

| Target | What it runs |
|---|---|
| `make BENCH CORNER=tt` | one bench of signoff/nipcast.toml (readout, startup, dark, saturation, noise, settling, stability, power, plate_settling) at one corner, on the extracted array |
| `make block-NAME` | a block bench of benches/blocks at typical, on the schematics (for example `make block-ota_ac`) |
| `make sequencer-bench`, `make flow` | the sequencer's testbench and reset test in Icarus, and its OpenROAD flow into build/flow |
| `make model-bench CORNER=...`, `make model-transfer`, `make model-noise` | the model bench, and the model's longer records from its parameter files |
| `make crossings`, `make readout-samples`, `make fpn-samples`, `make image-lag` | longer runs kept outside CI, recorded in doc/crossings.rst and the datasheet |
| `make layout`, `make layout-plot`, `make plots` | the drawn array into build/layout, its picture, and the datasheet's plots from the last sign-off run |

## Tools

The project needs ngspice 45 with XSPICE d_cosim and its Icarus Verilog bridge (ivlng),
Icarus Verilog, Magic, OpenROAD, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`,
Python 3 with pytest, GNU make, the sky130A PDK under `$PDK_ROOT`, and the sign-off
command `signoff`, which runs KLayout, Magic and Netgen for the drawn block. The plots
need matplotlib and the layout picture the klayout Python module (`$PYTHON_EXE`). `bash
.ci/run` installs pytest, builds everything and runs every configuration in signoff/.
Only a last line of SIGNOFF PASS from `signoff run` means that a configuration is signed
off.

## Layout of the project

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block (pixel3t, column_load, sc_array, ota, cmfb, vcms_buffer, bias) and the two levels above them (pixel_array, nipcast) |
| rtl/ | the sequencer and its d_cosim wrapper |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints, frame stimulus and run script |
| layout/ | the layout script of sc_array, its column cell and the layout picture's generator |
| benches/ | the sign-off benches, their shared harness, block benches under blocks/, the sequencer testbenches under sequencer/, the crossings and image lag runners |
| model/ | the Python readout model (package nipcast: transfer, noise, parameter files) and its records |
| measure/ | the benches' measurement code, the ngspice runner, the mismatch summary and the plot scripts |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | datasheet, readout model, design review, design failures, corner crossings and plots |

The history of the design, with each failure met, its cause and its fix, is in
doc/failures.rst.
