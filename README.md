# Nipcast

Nipcast is a 16-column readout slice on SKY130 for the always-on image sensor of a
low-power vision chip. A 16-by-4 array of three-transistor pixels is read one row at a
time. Every column samples its pixel twice onto its own pair of MIM capacitors, and one
fully differential folded-cascode charge amplifier, shared by all columns, turns each
column's charge into a differential voltage at 200 kpixel/s. Column gain and offset rest
on capacitor ratios and switch charge, not on matched column amplifiers, which keeps the
dark column fixed-pattern noise far below 1.5 mV at about 20 uW.

The readout is delta double sampling: the signal level is sampled onto Csig, the pixel is
reset, and the reset level is sampled onto Crst, each with the top plate on a reference
(VCMS) and the bottom plate on the column. Column k is then tapped onto the bus, a
crowbar switch shorts its two bottom plates, and the difference charge moves onto the
feedback capacitors, so that OUTP - OUTN = (Cs/Cf)(Vrst - Vsig) with Cs/Cf = 2. The scheme
is the differential global charge amplifier of Y. Degerli, "Study and modelling of noise
and design of readout circuits in CMOS active pixel image sensors" (doctoral thesis,
2000), chapter IV, sections 4.2 and 4.5.1.4, with bottom-plate sampling and a crowbar
transfer added.

## Block diagram

```
             ROW_SEL[3:0] ROW_RST[3:0]                    IREF (1 uA)
                   |                                          |
  pixel_array 16x4 (pixel3t) --COL[15:0]--+-- column_load x16 <-- bias --> VBN, VBP, cascode biases, VBCM, VCM
  PD[63:0]: photodiodes (testbench)       |                                |
                                          |                         vcms_buffer --> VCMS
                                          +-- sc_array: 16 x (Csig, Crst, switches), bus, Cf pair
                                                   | BUSP, BUSN
                                                  ota --------- OUTP, OUTN --> next-stage load
                                                   | CMFB
                                                  cmfb (switched-capacitor, reference VCM)
  CLK, RST_N, HOLD --> sequencer (SystemVerilog, Icarus through d_cosim) --> sky130_fd_sc_hd buffers --> every switch gate
```

## Results

Every figure below comes from the schematic (transistor level, estimated wire loads,
no extracted layout yet), from `signoff run signoff/nipcast.toml`. Corners: tt (1.8 V,
27 C), ss_cold (ss, 1.7 V, 0 C, res and cap high), ff_hot (ff, 1.9 V, 70 C, res and cap
low). The noise row is run at 70 C at every corner.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Readout error, worst column (% of 600 mV) | 1.0 max | 0.146 | 0.293 | 0.223 | readout |
| Gain (V/V) | 1.92 to 2.08 | 1.998 | 1.997 | 1.993 | readout |
| Nonlinearity, 0 to 300 mV (% of 600 mV) | 0.5 max | 0.007 | 0.055 | 0.028 | readout |
| Average power at 200 kpixel/s (uW) | 35 max | 19.85 | | | readout |
| Start-up error, CMFB charge at either rail (%) | 1.0 max | 0.158 | 0.291 | 0.278 | startup |
| Dark FPN referred to the column, worst of 5 mismatch samples (mV rms) | 1.5 max | 0.182 | | | dark |
| Dark mean referred to the column, 5 samples (mV) | | -19.5 to 7.1 | | | dark |
| Readout noise at 70 C, referred to the column (uV rms) | 600 max | 454 | 426 | 483 | noise |
| Settling, distance from final value at the sampling edge (mV) | 1.0 max | | 0.322 | | settling |
| Phase margin, differential loop (deg) | 55 min | 89.7 | 90.7 | 89.5 | stability |
| Phase margin, CMFB loop (deg) | 55 min | 84.3 | 81.3 | 83.7 | stability |
| Row 1 columns judged at uniform full scale (of 16) | 16 min | 16 | 16 | 16 | readout |
| Far transfer gate under HOLD, 10 us after the edge (% of supply) | 90 min | | 100 | | settling |
| Loop unity-gain frequency, differential (MHz) | | 0.67 | 0.64 | 0.68 | stability |
| OTA tail source-drain voltage (V) | 0.25 min (plan) | 0.60 | 0.40 | 0.82 | stability |

The noise figure is an estimate from .noise with the switches held in each phase plus
the frozen reset charge, because ngspice has no periodic noise analysis. Power is the
supply energy of one 100 us line divided by the 80 us of its 16 pixels and does not
include the sequencer logic, which runs in Icarus. Rows that are not built or not met
stand in `signoff/pending`. The stretch rows gate nothing: the noise stretch row (400 uV)
is missed at every corner, 483 uV at its worst, and the power stretch row (20 uW) is met
by 19.85 uW only because the sequencer logic is not in that figure (about 3 uW more by
the plan's estimate).

The plots come from the readout tables of the same run (`make plots` after
`make signoff`; the script needs matplotlib): the transfer of rows 0 and 1 at the three
corners, the error of every judged column, and the outputs and the column 15 line over
row 0 at tt. Column 8 of row 0 is the over-range column and is not judged.

![readout transfer](doc/readout_transfer.png)
![readout error](doc/readout_error.png)
![row 0 at tt](doc/readout_waveform.png)

## Tools

The project needs ngspice 45 with XSPICE d_cosim and its Icarus Verilog bridge (ivlng),
Icarus Verilog, Python 3 with pytest, GNU make, the sky130A PDK under `$PDK_ROOT`, and the
sign-off command `signoff`. Only a last line of SIGNOFF PASS from `signoff run` means the
design is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`,
and it is the verdict today: the Python model, the sequencer's own bench and flow, and the
drawn sc_array are not built yet.

## Use

Read a row at typical (row 0 at 16 levels, row 1 at uniform full scale), on a fresh
machine, from the project root:

    make readout

Run the tests of the measurement code:

    make test

Each bench has a target of its own (`make startup`, `make dark`, `make noise`,
`make settling`, `make stability`), at the corner given by `CORNER=tt|ss_cold|ff_hot`.
`make signoff` runs every check. Block benches run with `make block-NAME`, for example
`make block-ota_ac`, at the typical corner of benches/blocks/corner.spice. `make crossings`
runs the block benches and the stability and noise benches once at four corner crossings
outside CI and writes doc/crossings.rst from the runs.

## Signals

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VDD, VSS | supply | | 1.7 to 1.9 V |
| IREF | input | analog | 1 uA reference current into the bias block |
| CLK | input | digital | 4 MHz sequencer clock |
| RST_N | input | digital | asynchronous reset, active low |
| HOLD | input | digital | freeze, active high: a clock edge that samples HOLD high changes no register and no output |
| PD[63:0] | inout | analog | photodiode nodes, row r column c at index 16 r + c |
| OUTP, OUTN | output | analog | differential output, 2 (Vrst - Vsig), common mode VCM |

## Timing

A line is 20 slots of 5 us (400 clocks). Slots 0 to 3 sample the row, slots 4 to 19
transfer columns 0 to 15. After RST_N rises the sequencer waits 32 clocks, resets all
four rows for 1 us in a 20-clock flush slot, then reads rows 0 to 3 in turn. While the
row is sampled the amplifier stays in reset and the CMFB phases PHA and PHB alternate.

| Line event | Time (us) |
|---|---|
| ROW_SEL, LOAD_EN and the VCMS buffer on, SHS_TOP and SHS close | 0 |
| SHS_TOP opens, then SHS | 6.0, 6.25 |
| ROW_RST pulse | 6.5 to 7.5 |
| SHR_TOP and SHR close | 7.75 |
| SHR_TOP opens, then SHR | 14.0, 14.25 |
| LOAD_EN, ROW_SEL and the VCMS buffer off | 14.5 |
| column k: AMP_RST and PHA closed | 20 + 5k to 21 + 5k |
| column k: XFER[k] and PHB closed, output sampled as XFER[k] opens | 21.25 + 5k to 24.75 + 5k |

## Layout of the project

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block (pixel3t, column_load, sc_array, ota, cmfb, vcms_buffer, bias) and the two levels above them (pixel_array, nipcast) |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | the sign-off benches, their shared harness, and block benches under blocks/ |
| model/ | the Python measurement code of the benches (package nipcast) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | design review and failure notes |
