Nipcast readout slice
=====================

Nipcast reads a 16-by-4 array of three-transistor pixels one row at a time on SKY130
(sky130A, 1.8 V devices). Every column samples its pixel twice, the signal level onto
Csig and, after the pixel reset, the reset level onto Crst, each through a bottom-plate
switch. The sixteen columns are then moved in turn onto one pair of buses, where a fully
differential folded-cascode charge amplifier turns the difference charge into
OUTP - OUTN = (Cs/Cf)(Vrst - Vsig) with Cs/Cf = 2. Column gain and offset rest on
capacitor ratios and switch charge, so there is no column amplifier to match. The
amplifier reset is offset-compensated: the top plates and both feedback capacitors store
the amplifier offset, which cancels at the transfer.

The scheme is the differential global charge amplifier of Y. Degerli, "Study and
modelling of noise and design of readout circuits in CMOS active pixel image sensors"
(doctoral thesis, 2000), chapter IV, with bottom-plate sampling, a crowbar transfer and
the offset-compensated reset added.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Condition
     - Min
     - Typ
     - Max
     - Note
   * - supply VDD
     - 1.7
     - 1.8
     - 1.9
     - V
   * - temperature
     - 0
     - 27
     - 70
     - C
   * - reference current IREF
     -
     - 1.0
     -
     - uA, simulated at 1 uA only
   * - clock CLK
     -
     - 4
     -
     - MHz, analog timing simulated at 4 MHz only
   * - load on OUTP and on OUTN
     -
     - 0.5
     -
     - pF, switched by SMP and SMP_RST
   * - column reset level (pixel photodiode 0.35 V below VDD)
     - 0.690
     - 0.827
     - 0.973
     - V, at ss_cold / tt / ff_hot
   * - column signal swing below the reset level, Vrst - Vsig
     - 0
     -
     - 300
     - mV, full scale
   * - output OUTP - OUTN, 2 (Vrst - Vsig)
     - 0
     -
     - 600
     - mV, full scale
   * - output common mode VCM (7/16 of VDD)
     - 0.744
     - 0.787
     - 0.831
     - V, at 1.7 / 1.8 / 1.9 V

The column reset levels are the model bench's column deck at each corner (schematic, CI
run of this revision). Each output moves by half the differential output about VCM, so a
full-scale row takes OUTP and OUTN to VCM + 300 mV and VCM - 300 mV. The OTA keeps 74.2 dB
of DC gain and 87 mV of saturation margin on every device at +/-600 mV of differential
output (ota_ac block bench at tt, schematic), and doc/crossings.rst gives the same figures
at the corner crossings.

Every figure below names the run that made it and whether it comes from the model, the
schematic or the extracted layout. Unless a table says otherwise, figures come from the
``signoff run`` of signoff/nipcast.toml in the clean-clone CI run of this revision, at
transistor level, with sc_array extracted from its layout (Magic, wiring capacitance
only) and every other block simulated from its schematic with estimated wire loads. Its
corners are these.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - nominal
   * - ss_cold
     - ss
     - 1.7 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.9 V
     - 70 C
     - low

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - View
     - Where
   * - schematic
     - circuits/, one SPICE subcircuit a block and the levels pixel_array and nipcast
   * - extracted array
     - layout/sc_array.tcl draws sc_array (``make layout``), and ``signoff run
       signoff/sc_array.toml`` extracts it with wiring capacitance
   * - readout model
     - model/nipcast (doc/model.rst), with the parameter files of the model bench
   * - RTL
     - rtl/sequencer.sv, SystemVerilog, and rtl/sequencer_cosim.sv for d_cosim
   * - routed sequencer
     - flow/run.py places and routes the sequencer on sky130_fd_sc_hd (``make flow``)

No GDS, DEF or extracted netlist is committed, each is built from these sources.

Key parameters
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 10 10 16

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Readout error, worst in-scale column (% of 600 mV)
     - 1.0 max
     - 0.450
     - 0.356
     - 0.605
     - readout, extracted
   * - Gain (V/V)
     - 1.92 to 2.08
     - 2.0011
     - 2.0012
     - 2.0000
     - readout, extracted
   * - Nonlinearity, 0 to 300 mV (% of 600 mV)
     - 0.5 max
     - 0.060
     - 0.062
     - 0.057
     - readout, extracted
   * - Dark column FPN, worse of the first two frames, worst of 5 mismatch samples (mV
       rms at the column)
     - 1.5 max
     - 1.107
     - 1.006
     - 1.542, missed
     - dark, extracted
   * - Top plate off its bus at the sampling edge, worst of 32 plates and 30 mismatch
       samples (mV)
     - 0.1 max
     -
     - 0.0062
     -
     - plate_settling, extracted
   * - Readout noise at 70 C (uV rms at the column)
     - 600 max, 400 stretch
     - 324
     - 299
     - 353
     - noise, extracted (estimate)
   * - Average power at 200 kpixel/s, slice with its logic (uW)
     - 35 max, 20 stretch
     - 21.67
     -
     -
     - power, extracted array and routed sequencer
   * - Model against transistors, rms over one row (mV)
     - 3.0 max
     - 0.359
     - 0.257
     - 0.555
     - model bench, extracted
   * - Start-up error, CMFB charge at either rail (%)
     - 1.0 max
     - 0.448
     - 0.350
     - 0.583
     - startup, extracted
   * - Four full-scale columns among 12 saturated ones (%)
     - 1.0 max
     - 0.778
     - 0.625
     - 0.952
     - saturation, extracted
   * - Settling, distance from final value at the sampling edge (mV)
     - 1.0 max
     -
     - 0.0074
     -
     - settling, extracted
   * - Phase margin, differential / CMFB (deg)
     - 55 min
     - 89.1 / 86.2
     - 90.0 / 86.4
     - 88.7 / 86.0
     - stability, extracted
   * - Image lag, dark frame after a full-scale one (% of 600 mV)
     - none
     - 27.2
     - 17.8
     - 53.2
     - image-lag, schematic

The dark FPN row is missed at ff_hot, where the second frame after the flush reads
1.542 mV on one of the five samples (see FPN and offset), and the power stretch row is
missed. So are these targets of the third cut: 17.8 uW for the slice, 2.8 uW for the
sequencer (4.614 uW), 0.7 % for the saturation error at ff_hot (0.952 %),
0.58 us for the reset loop's time constant at ss_cold (0.67 us), and 0.1 mV for VCM and VCMS at the SHS_TOP
edge after the follower's start at one corner crossing (see Power, FPN and offset, and
Sequencer below). They stand in signoff/pending.

Interface
---------

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - Signal
     - Direction
     - Domain
     - Description
   * - VDD, VSS
     - supply
     -
     - 1.7 to 1.9 V
   * - IREF
     - input
     - analog
     - 1 uA reference current into the bias block
   * - CLK
     - input
     - digital
     - 4 MHz sequencer clock
   * - RST_N
     - input
     - digital
     - reset, active low, asserted asynchronously and released through a two-register
       synchroniser
   * - HOLD
     - input
     - digital
     - freeze, active high: a clock edge that samples HOLD high changes no
       register and no output
   * - PD[63:0]
     - inout
     - analog
     - photodiode nodes, row r and column c at index 16 r + c
   * - OUTP, OUTN
     - output
     - analog
     - differential output, 2 (Vrst - Vsig), common mode at VCM (7/16 of the supply);
       sampled for column k of line l at rising CLK edge 211 + 400 l + 20 k from the
       release of RST_N (Timing)
   * - SMP
     - output
     - digital
     - next-stage sampling switch, high while each output's 0.5 pF is connected
   * - SMP_RST
     - output
     - digital
     - next-stage load reset, high while the two 0.5 pF capacitors are joined

The outputs are specified into 0.5 pF each, the sampling capacitors of the next stage,
switched by SMP and SMP_RST. Every slice bench holds that load with kit switches
(transmission gates of nfet 1/0.15 and pfet 2/0.15) driven from a supply of their own.

Timing
------

The sequencer runs from CLK at 4 MHz, so a clock is 0.25 us. A line is 20 slots of 20
clocks (100 us). Slots 0 to 3 sample the row and slot 4 + k transfers column k, so a
pixel is read every 5 us. After the release of RST_N the sequencer waits 32 clocks with
the amplifier in reset, flushes the array row by row and then reads line after line, line
l reading row l mod 4. The four slots of the flush select rows 0 to 3 in turn. Each slot
resets its row while it alone is selected and then charges the plates from its column, so
every row is reset with its follower on, as in a line.

Every time below is counted in clocks from the release of RST_N, from the CLK pin alone.
Clock 0 is the part of a clock in which RST_N rises. Clock n (n of 1 or more) starts at
the n-th rising CLK edge after that rise which samples HOLD low. An edge that samples HOLD
high changes no register and no output, and it is not counted. RST_N is released through
two registers, and a rise within 5 ns of a rising CLK edge may be counted at that edge or
at the next, which moves the whole frame by one clock. Outside that window the count is
exact.

.. list-table:: Frame
   :header-rows: 1

   * - Phase
     - First clock
     - Clocks
   * - wake
     - 0
     - 32
   * - flush
     - 32
     - 80
   * - line l, row l mod 4
     - 112 + 400 l
     - 400
   * - slot s of a line
     - 20 s
     - 20

The tables below give every output as the edges between which it is high, in clocks from
the start of its phase. Edge n is the rising CLK edge that starts clock n of the phase,
and n.5 the falling CLK edge in the middle of that clock. An edge past the end of a phase
lies in the phase that follows. Outside these windows every output is low. Under reset
(RST_N low) every output is at its level in clock 0 of the wake, set asynchronously.

.. list-table:: Wake and flush
   :header-rows: 1

   * - Output
     - Wake
     - Flush
   * - ROW_SEL[0]
     -
     - 0 to 19
   * - ROW_SEL[1]
     -
     - 20 to 39
   * - ROW_SEL[2]
     -
     - 40 to 59
   * - ROW_SEL[3]
     -
     - 60 to 79
   * - ROW_RST[0]
     -
     - 0 to 4
   * - ROW_RST[1]
     -
     - 20 to 24
   * - ROW_RST[2]
     -
     - 40 to 44
   * - ROW_RST[3]
     -
     - 60 to 64
   * - LOAD_EN
     -
     - 0 to 19, 20 to 39, 40 to 59, 60 to 79
   * - VCMS_EN
     - 0 to 32
     - 0 to 80
   * - SHS_TOP, SHR_TOP
     -
     - 5 to 16, 25 to 36, 45 to 56, 65 to 76
   * - SHS, SHR
     -
     - 5 to 17, 25 to 37, 45 to 57, 65 to 77
   * - SHS_BUS, SHR_BUS
     -
     -
   * - XFER[15:0]
     -
     -
   * - AMP_RST, FB
     - 0 to 32
     - 0 to 80
   * - FB_N, CFR
     -
     -
   * - PHA
     - 0 to 3, 8 to 11, 16 to 19, 24 to 27
     - 0 to 3, 8 to 11, 16 to 19, 20 to 23, 28 to 31, 36 to 39, 40 to 43, 48 to 51, 56 to 59, 60 to 63, 68 to 71, 76 to 79
   * - PHB
     - 4 to 7, 12 to 15, 20 to 23, 28 to 31
     - 4 to 7, 12 to 15, 24 to 27, 32 to 35, 44 to 47, 52 to 55, 64 to 67, 72 to 75
   * - SMP
     - 0 to 32
     - 0 to 80.5
   * - SMP_RST
     -
     -

The next-stage load is not reset before line 0, so SMP stays high into the first half of
its clock 0.

.. list-table:: Line l
   :header-rows: 1

   * - Output
     - Line clocks
   * - ROW_SEL[r] (r = l mod 4)
     - 0 to 58
   * - ROW_RST[r] (r = l mod 4)
     - 26 to 30
   * - LOAD_EN
     - 0 to 58
   * - VCMS_EN
     - 0 to 58, 399 to 400
   * - SHS_TOP
     - 0 to 11
   * - SHS_BUS
     - 12 to 24
   * - SHS
     - 0 to 25
   * - SHR_TOP
     - 0 to 43
   * - SHR_BUS
     - 44 to 56
   * - SHR
     - 31 to 57
   * - AMP_RST, FB
     - 0 to 80
   * - PHA
     - 0 to 3, 64 to 67, 72 to 75
   * - PHB
     - 4 to 7, 8 to 57, 60 to 63, 68 to 71, 76 to 79
   * - SMP
     - 0.5 to 79

.. list-table:: Slot s of a line
   :header-rows: 1

   * - Output
     - Slots
     - Slot clocks
   * - AMP_RST, CFR, PHB
     - 4 to 19
     - 1 to 4
   * - FB
     - 4 to 19
     - 5 to 20
   * - FB_N
     - 4 to 19
     - 0 to 5
   * - PHA
     - 4 to 19
     - 5 to 19
   * - XFER[k]
     - 4 + k
     - 5 to 19
   * - SMP
     - 4 to 19
     - 0.5 to 19
   * - SMP_RST
     - 3 to 19
     - 19.5 to 20

In microseconds from the start of a line, SHS_TOP opens at 2.75 us and SHS_BUS samples the
signal at 6.0 us, ROW_RST is high from 6.5 to 7.5 us, SHR_TOP opens at 10.75 us and SHR_BUS
samples the reset level at 14.0 us. The CMFB is held in phase b from 2.0 to 14.25 us, so
both sampling edges see one stored common mode, and VCMS_EN rises after column 15's
sampling edge in the line before.

OUTP and OUTN of column k in line l are sampled at the rising CLK edge that ends slot clock
18 of slot 4 + k, which is edge 211 + 400 l + 20 k counted from the release of RST_N. XFER[k]
and SMP open at that edge. FB stays closed for one more clock, so the output is held
through it, and SMP_RST joins the two load capacitors in the second half of slot clock 19.
SMP and SMP_RST are each a gate of one rising-edge and one falling-edge register, so half
a clock separates them at either end.

Transfer and error
------------------

The readout bench reads row 0 at sixteen levels from dark to just above 300 mV (column 8
is driven over range and is not judged) and then row 1 at uniform full scale, 291.5 /
295.5 / 285.3 mV at tt / ss_cold / ff_hot because its light is scaled with the supply. Gain and
nonlinearity are a straight-line fit of the output against 2 (Vrst - Vsig) over the
in-scale columns. The bench light runs from 0.25 to 1.7 us into each line and stops on the
photodiode. The plots come from the readout tables of this revision's runs
(measure/plot_readout.py).

.. image:: readout_transfer.png

.. image:: readout_error.png

The row offsets of the readout bench lie between -3.3 and +0.3 mV at the output, largest
in row 0, which reads 0.36 to 0.45 / 0.28 to 0.36 / 0.52 to 0.61 % low on its judged
columns at tt / ss_cold / ff_hot. The worst column is column 15 of row 0 at every corner
(-0.450 / -0.356 / -0.605 %). Column 15 of row 1, read at full scale while the VCMS
follower turns on for the next line, reads 0.142 / 0.141 / 0.130 %.

.. image:: readout_waveform.png

Every slice bench refuses a run whose sequencer edges differ from a standalone Icarus run
of the RTL. The readout and saturation benches also refuse a run in which a judged column
moves more than 10 mV between the SHS_TOP and SHS_BUS edges. Dark columns move 1 to
2.3 mV there from photodiode leakage and the bus kick, and saturated columns creep after
their light has faded. The largest judged move is 1.0 / 1.2 / 2.0 mV in the readout bench
and 4.5 / 2.4 / 9.8 mV in the saturation bench, so the saturation run at ff_hot lies
0.2 mV from refusal.

``make readout-samples`` reads rows 0 and 1 on five mismatch samples at tt (extracted
array, run of this revision). A row offset is the mean output error of the row's judged
columns.

.. list-table::
   :header-rows: 1

   * - Sample
     - Worst error (%)
     - Row 0 offset (mV)
     - Row 1 offset (mV)
     - Row 1 columns judged
   * - 1
     - 0.668
     - -1.05
     - 1.97
     - 16
   * - 2
     - 0.616
     - -1.66
     - 1.71
     - 16
   * - 3
     - 0.709
     - -3.48
     - -1.10
     - 16
   * - 4
     - 0.442
     - -2.17
     - 0.64
     - 16
   * - 5
     - 0.592
     - -3.04
     - -0.16
     - 16

Every sample meets the 1 % limit, with 0.29 % of full scale left on the worst.

Noise
-----

The noise is referred to the column line and taken at 70 C, where it is largest. ngspice
has no periodic noise analysis, so both parts below are estimates. The noise bench runs
.noise on the slice with the switches held in each phase, with the next-stage load
connected in the column reset, and adds the charge that the opening switches freeze. The
model adds its terms as independent ones (doc/model.rst).

.. list-table:: Noise bench, per phase (uV rms at the column)
   :header-rows: 1
   :widths: 40 12 12 12

   * - Phase
     - tt
     - ss_cold
     - ff_hot
   * - sampling (both samples, pixel, load, bias, kT/C)
     - 196
     - 184
     - 209
   * - transfer
     - 196
     - 181
     - 213
   * - column reset
     - 168
     - 150
     - 188
   * - total (limit 600, stretch 400)
     - 324
     - 299
     - 353

The reset gain (Cf + Cp)/Cf of the bench is 1.82 / 1.73 / 1.93. The bench lists the three
largest devices of each phase. The pixel follower leads the sampling phase with 47 to
48 %, followed by units of the column load's stack at about 5 % each. In the transfer the
two input devices and one folding sink unit take about 9 to 10 % each. In the column reset
the two AMP_RST devices of the extracted array take 10 to 12 % each, followed by the CFR
switch (9 to 12 %), whose place an OTA input device takes at ff_hot (7 %).

.. list-table:: Readout model, per contribution (uV rms at the column)
   :header-rows: 1
   :widths: 40 12 12 12

   * - Contribution
     - tt
     - ss_cold
     - ff_hot
   * - kT/C of Csig and Crst
     - 135
     - 127
     - 144
   * - pixel follower and column load, sampled twice
     - 185
     - 175
     - 197
   * - OTA thermal frozen on Csig and Crst at sampling
     - 118
     - 114
     - 125
   * - OTA thermal in the transfer
     - 158
     - 152
     - 169
   * - OTA 1/f in the transfer
     - 20
     - 20
     - 21
   * - amplifier reset, kT/C and OTA thermal times G1 = 1 + Cpb/Cf
     - 180
     - 167
     - 199
   * - Cf far plates at CFR
     - 92
     - 87
     - 98
   * - total
     - 364
     - 344
     - 392

The model rows are ``make model-noise`` on the parameter files of this revision's model
bench runs (model, block simulations on the schematics and capacitances of the extracted
array). The model is the higher estimate, by 11 to 15 %, and every group of its terms
differs from the bench's phase by more than 10 %: the model takes the column and the
buses as AC ground while each phase is sampled, where the bench keeps the follower's and
the OTA's impedances, and it leaves out the CMFB and the switches inside the transfer
loop. doc/model.rst compares the two term by term. Both meet the limit and the stretch
row at every corner, and the noise row judges the bench. The pixel follower and its load
remain the largest term in both.

.. image:: noise_contributions.png

FPN and offset
--------------

Column FPN rests on capacitor ratios and switch charge. The dark bench reads eight lines
after the release of RST_N, the first frame after the flush (lines 0 to 3) and the second
(lines 4 to 7), on five mismatch samples at each corner (extracted array). The FPN of a
frame is the rms over the 16 columns of each column's mean output over the frame's four
rows, referred to the column line. The row fpn takes the worse of the two frames, and the
rows fpn_first_frame and fpn_second_frame each frame alone. The row dark_error takes the
worst column of the eight lines at tt, in % of full scale. The row offset is the mean output
error of a line, averaged over the eight lines.

.. list-table::
   :header-rows: 1

   * - Figure, worst of 5 samples
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - dark FPN, first frame (mV rms)
     - 1.5
     - 0.446
     - 0.393
     - 0.645
   * - dark FPN, second frame (mV rms)
     - 1.5
     - 1.107
     - 1.006
     - 1.542
   * - dark FPN of a single line, worst line (mV rms)
     -
     - 2.152
     - 1.905
     - 3.201
   * - row offset at the output (mV)
     -
     - -2.52
     - -2.05
     - -2.64
   * - worst column error of the eight lines (%)
     - 1.0 at tt
     - 0.682
     - 0.569
     - 0.835

Every first frame meets the row. The second frame meets it on 14 of the 15 runs and
reads 1.542 mV on sample 5 at ff_hot, so the fpn row is missed there and stands in
signoff/pending. A single line's FPN grows with the time since its pixels' last reset,
alike at the three corners: 0.17 to 0.32 mV for line 0, read 25 us after its flush, and
0.74 to 3.20 mV for the lines of the second frame, read 400 us after their rows' reset in
the first frame. The pattern lies in the column levels. The spread over the columns of
each output against 2 (Vrst - Vsig), taken at the column lines, stays under 0.37 mV rms
at the column on every line, so the pattern builds up in the pixels between reset and
read and not in the readout chain. The column means over a frame's four rows take out
part of it, so a frame reads less than its worst line. The row offset is common to the 16
columns, so it is no column FPN, and it stays within the 1 % readout limit (6 mV at the
output) on every sample. ``make fpn-samples`` runs the same eight lines on 30 samples at
tt with fixed seeds. It has not been run on this revision, whose dark bench takes about
25 to 33 CPU minutes a sample.

Each top plate leaves VCMS up to 20 mV from its bus, by the offsets of the amplifier and
the VCMS follower, and settles onto the bus through its bus switch (nfet W=1 L=0.15) in
the 3 us bus window. A plate still off its bus when the switch opens puts twice its
distance on its column's output. The plate_settling bench reads the distance of every
plate where its switch starts to open, over one dark line of sc_array (extracted) with the
OTA, CMFB, VCMS follower and bias generator, on 30 mismatch samples at ss_cold, where the
switches have the least overdrive. The worst of the 32 plates lies 0.0062 mV from its bus
on the worst sample (limit 0.1 mV, row plate_settling).

The amplifier offset itself is stored by the offset-compensated reset and leaves only
Vos/A0. What the stored offset depends on is the bus settling in the 3 us bus window: the
VCMS-to-bus step differs between BUSP and BUSN by the offset, and a residue of that step
reaches every column of the row. The reset_loop block bench (schematic, run with a
3-sigma offset of 9 mV, ``ngspice -D amp_offset=0.009 -b benches/blocks/reset_loop.sp``
with each corner's models, run on this revision) gives:

.. list-table::
   :header-rows: 1
   :widths: 40 16 12 12 12

   * - Figure
     - Target
     - tt
     - ss_cold
     - ff_hot
   * - BUSP - BUSN residue at the SHS_BUS edge (mV)
     - 0.05 max
     - 0.017
     - 0.008
     - 0.011
   * - time constant of BUSP - BUSN (us)
     - 0.58 max at ss_cold
     - 0.62
     - 0.67
     - 0.38

The residue is met at every corner. The time constant misses its target, which is set at
ss_cold, and lies above 0.58 us at tt as well. The step lands on BUSP alone, so the
difference settles partly through the common-mode
loop, which is slower with folding sinks no stronger than the input pair. The tail
therefore keeps its 2.19 uA. VCM and VCMS at the SHS_TOP edge, after the follower starts
one clock ahead of the line, lie within 0.1 mV of a follower started 15 us ahead at
every corner crossing but ff, 70 C, 1.9 V with rc high, where they are 0.10 and 0.22 mV
off (vcms_step block bench, ``make crossings`` on this revision, doc/crossings.rst).

Gain
----

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Term
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Csig/Cf, extracted, mean of the 16 columns
     - 2.0015
     - 2.0013
     - 2.0017
     - array_ratio, extracted, clean-clone CI run of this revision
   * - Crst/Cf, extracted, mean of the 16 columns
     - 2.0049
     - 2.0043
     - 2.0056
     - array_ratio, as above
   * - OTA DC gain A0 (dB)
     - 77.0
     - 77.1
     - 76.9
     - model bench, OTA block simulation (schematic)
   * - finite gain, 1/(1 + N/A0) with N = (Cf + Cs + Cpb)/Cf (%)
     - -0.051
     - -0.050
     - -0.053
     - model, parameter files of this revision
   * - gain of the model, 64 uniform rows, over the 16 columns
     - 1.9976 to 1.9979
     - 1.9978 to 1.9980
     - 1.9975 to 1.9977
     - model (``make model-transfer``), parameter files of this revision
   * - measured gain
     - 2.0009
     - 2.0012
     - 2.0002
     - readout, extracted

The drawn ratios lie above 2, Csig/Cf by 0.07 to 0.09 % and Crst/Cf by 0.22 to 0.28 %, and
the gain on the difference follows about their mean, 0.14 to 0.18 % above 2, less the
finite gain of about 0.05 %. The measured gain lies 0.01 to 0.06 % above 2. The model's
gain lies 0.0024 to 0.0034 below the measured one, against a limit of 4 % either side of
2.

Power
-----

Average power is the supply energy of a whole 100 us line divided by the 80 us of its 16
pixels (200 kpixel/s), so every continuous current counts 1.25 times. The power bench
runs one dark line of the whole slice at tt, 1.8 V and 27 C with each block's supply
probed (extracted array, other blocks from their schematics). It takes the sequencer's
power from its routed netlist as the flow bench does (report_power at tt_025C_1v80, with
the activity of one gate-level frame) and counts it 1.25 times as well.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 14

   * - Part
     - uW
     - Share of the analog part (%)
     - Third cut target (uW)
   * - OTA
     - 7.240
     - 45.5
     - 7.0
   * - bias
     - 3.092
     - 19.4
     - 4.5 with IREF
   * - reference current and rest
     - 2.275
     - 14.3
     -
   * - VCMS follower
     - 1.797
     - 11.3
     - 1.1
   * - pixels and column loads
     - 1.331
     - 8.4
     - 1.6
   * - switch drivers
     - 0.166
     - 1.0
     - 0.1
   * - cmfb
     - 0.002
     - 0.0
     -
   * - sc_array
     - 0.000
     - 0.0
     -
   * - analog slice
     - 15.902
     - 100
     -
   * - sequencer logic, 4.614 uW at 4 MHz times 1.25
     - 5.767
     -
     - 3.5
   * - total (limit 35, stretch 20)
     - 21.669
     -
     - 17.8

The total meets the 35 uW limit and misses both the 20 uW stretch row and the third
cut's 17.8 uW. The bias with IREF takes 5.37 uW against 4.5 uW, because the VCM divider
stays at twice the second cut's resistance for the start-up from the high rail. The VCMS
follower takes 1.80 uW against 1.1 uW with its tail of five units. The sequencer takes
4.614 uW against 2.8 uW, because its free-running low tick, the four clock gates and the
clock port net take power at every clock (doc/failures.rst). Its figure averages one
frame from the release of RST_N, wake and four-slot flush included. The readout bench's
own figure for the analog slice, over its line 0, is 15.87 / 14.54 / 17.16 uW at
tt / ss_cold / ff_hot.

.. list-table:: Average supply current over a line (uA)
   :header-rows: 1

   * - Part
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - analog slice, IREF included
     - 7.05
     - 6.84
     - 7.23
     - readout bench, line energy over 100 us and VDD
   * - sequencer logic
     - 2.56
     -
     -
     - flow bench, 4.614 uW at tt_025C_1v80

The current is the line's energy over its 100 us and the supply, so it carries no 1.25
weight. IREF is drawn from VDD in every bench and counts in the analog current.

Image lag
---------

The pixel resets softly: the reset transistor's gate goes to the supply, so the photodiode
approaches VDD - Vth in subthreshold and never settles within the 1 us pulse. A pixel that
starts its reset from far below ends lower than one that was already near its reset level.
``make image-lag`` runs one pixel with its column load, the capacitor array, the amplifier,
the CMFB, the VCMS follower and the bias block (schematic, block bench
benches/blocks/image_lag.sp, run on this revision) through two frames of the same row,
400 us apart, once dark in both and once lit to full scale in the first frame. Column
levels are read 10 ns ahead of the sampling edges.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure, one-pixel bench (mV at the column unless marked)
     - tt
     - ss_cold
     - ff_hot
   * - full-scale frame, column difference read
     - 285.3
     - 268.6
     - 303.2
   * - reset level after full scale, below the one after dark
     - 127.3
     - 80.4
     - 194.4
   * - the same at the photodiode
     - 144.6
     - 92.3
     - 219.8
   * - next frame, dark, difference read after a dark frame
     - 10.7
     - 13.8
     - 53.2
   * - next frame, dark, difference read after a full-scale frame
     - 92.2
     - 67.1
     - 212.6
   * - ghost in the next frame, at the output
     - 163.0
     - 106.7
     - 318.9
   * - ghost in the next frame, % of 600 mV
     - 27.2
     - 17.8
     - 53.2

The reset level after a full-scale pixel lies 80 to 194 mV below the one after a dark
pixel, about 127 mV at tt. Because the signal is sampled before the reset, delta double
sampling takes the difference to the new, lower reset level, so a full-scale pixel reads
its drop less this lag. In the next frame the pixel integrates from the low level and the
following soft reset lifts it back, so a dark frame after a full-scale one reads a ghost
of 18 to 53 % of full scale, and decays over the frames after it.

A pixel that stays dark reads the table's difference after a dark frame in the next frame
of the one-pixel bench, and several times more in the slice. In the slice's dark bench (extracted array,
five mismatch samples a corner, run of this revision), the columns of the second frame
after the flush, sampled one frame after their rows' reset, read 73 to 94 / 51 to 69 /
189 to 218 mV at the column at tt / ss_cold / ff_hot, 24 to 31 / 17 to 23 / 63 to 73 % of
full scale at the output. The level grows with the time since the pixel's reset, at every
corner and not at 70 C alone: in the first frame, read 25 to 310 us after each row's flush
slot, lines 0 to 3 read 23, 38, 55 and 74 mV at tt (means over the columns and samples).
A next stage takes this dark level into its input range. The slice corrects neither it
nor the lag. A hard reset (the reset gate driven above the supply) or a flushed reset (the
reset drain taken low before the soft reset) removes most of the lag and needs a pixel
supply line of its own.

Readout model
-------------

The Python model (model/nipcast, doc/model.rst) predicts OUTP - OUTN of every column from
its two sampled column levels and one parameter file, which the model bench writes from
block simulations at the same corner and from the capacitances of the extracted array.
Against one transistor row at seeded levels it agrees within 0.359 / 0.257 / 0.555 mV rms
at tt / ss_cold / ff_hot (limit 3.0 mV, model bench of this revision). It reads the
columns 0.36 mV below to 0.72 mV above the transistors (doc/model.rst). ``make model-transfer`` and ``make
model-noise`` print the longer records from its parameter files.

Sequencer
---------

The sequencer is synthesised to sky130_fd_sc_hd and placed and routed by the stock
OpenROAD-flow-scripts flow (``make flow``). The flow repairs timing at ss_100C_1v60 and
ff_n40C_1v95, beyond the slice's own 1.7 to 1.9 V and 0 to 70 C, and the routed layout is
extracted again and timed with one corner loaded at a time, a 250 ns clock and a 5 %
derate, early and late. The figures come from ``signoff sim`` of the flow bench on the
RTL of this revision.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - setup slack, slow corner (ns)
     - 73.480
     - 0 min
   * - hold slack, slow corner (ns)
     - 0.520
     - 0 min
   * - setup slack, fast corner (ns)
     - 74.358
     - 0 min
   * - hold slack, fast corner (ns)
     - 0.115
     - 0 min
   * - routing violations
     - 0
     - 0 max
   * - power at 4 MHz, tt_025C_1v80 (uW)
     - 4.614
     - 2.8 target, missed
   * - standard cells without fill and tap cells
     - 320, of which 34 registers and 4 clock gates
     -
   * - die
     - 88.6 by 88.6 um
     -

The windows are decoded from one register a bank, each bank is clocked through the kit's
integrated clock gate only after the events that can change it, the two low tick bits
count in a Johnson code, and the clock port drives the four gates without a tree. Of the
4.37 uW in the power report, registers take 1.67 uW, combinational cells 1.82 uW and the
clock gates 0.88 uW, and the clock port net adds about 0.24 uW that the report gives to no
cell.

The self-checking testbench runs the RTL in Icarus through a whole frame (wake, flush,
four rows of sixteen columns), a reset during a transfer and one more frame. It compares
every output in both halves of every clock with the levels that
benches/sequencer/timing_table.py reads from the timing tables of this page, and takes no
number from the RTL, so an edge moved in either the RTL or a table is a failure. The
non-overlap, plate-order and HOLD rules are checked on their own. The reset test asserts
RST_N with the clock stopped and toggles HOLD under reset. It then releases RST_N at
thirteen offsets from a rising CLK edge (0.1, 1, 4.9 and 6 ns before and after it, and
five across the clock), each with four patterns of HOLD in the synchroniser's clocks, and
compares every output with the tables from the release through column 0's sampling edge.
Inside the 5 ns window it accepts a frame counted from either edge. Both testbenches run
again in the flow bench on the routed netlist over the kit's functional cell models, one
time unit a cell. The co-simulation deck (benches/blocks/sequencer_cosim.sp, tt, 1.8 V)
drives 40 kit buffers through d_cosim until HOLD stops it at column 1's sampling edge,
and every edge of every buffered output must lie within 5 ns of its CLK edge in the
tables. Every slice bench also compares each sequencer edge of its run with a standalone
Icarus run of the RTL and refuses the run on a difference.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Limit
   * - testbench failures, RTL, 4469 clocks
     - 0
     - 0 max
   * - reset test, unknown output bits in 15148 samples over 53 releases, RTL
     - 0
     - 0 max
   * - reset test failures, RTL
     - 0
     - 0 max
   * - testbench and reset test failures and unknown bits, routed netlist
     - 0
     - 0 max
   * - co-simulated edges off the tables (115 edges), worst distance 1.28 ns
     - 0
     - 0 max

The RTL and co-simulation figures come from ``signoff sim`` of the sequencer bench and the
routed-netlist figure from ``signoff sim`` of the flow bench, both on this revision.

Layout
------

sc_array is the one drawn block. ``make layout`` runs layout/sc_array.tcl in Magic, which
draws the column cell from layout/column.tcl with the kit's device generators and writes
build/layout/sc_array.gds. ``signoff run signoff/sc_array.toml`` judges it: DRC in the
kit's KLayout deck and Magic's full rules, LVS against circuits/sc_array.spice, extraction
with wiring capacitance, and the capacitor ratio of every column from
benches/array_ratio.sp, which reads each Csig, Crst and Cf of the extracted array as AC
charge into the held buses. It passes DRC and LVS in the CI run of this revision.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (mm2)
     - View
   * - sc_array
     - 195.5 by 134
     - 0.026
     - drawn, Magic
   * - sequencer
     - 85.2 by 85.2
     - 0.0073
     - placed and routed, OpenROAD
   * - pixel array, column loads, ota, cmfb, vcms_buffer, bias
     -
     -
     - not drawn, no area given

The column cell is drawn once and placed 16 times, unflipped, at a 10 um pitch. Each
column holds its eight 7.7 um units on 10 um sites in the order Csig, Crst, Crst, Csig,
Csig, Crst, Crst, Csig from the bottom, so both capacitors have their centroid at the
middle of the column. The top plates are joined by two 2 um metal5 straps (sig_top and
rst_top) and the bottom plates come down on metal2. The nine switches sit below the
units, the signal half mirrored into the reset half, and below them ten metal3 tracks
(VCMS, SHS, SHR, SHS_TOP, SHR_TOP, SHS_BUS, SHR_BUS, VSS, BUSP, BUSN, from the bottom edge
up) run across the array and are joined by abutment. COLk and XFERk enter each column on
metal2 at the bottom edge. The four Cf units sit in a column of their own next to column
0, in the order dummy, dummy, P, N, N, P, dummy, dummy, with AMP_RST, the two FB
transmission gates and CFR below them. A ring of dummy units with both plates on VSS and
a substrate tap ring close the block.

The extraction does not show the symmetry that the drawing aims at, and these
couplings (Magic, wiring capacitance, summed per net pair, CI run of this revision)
remain:

.. list-table::
   :header-rows: 1
   :widths: 44 14 42

   * - Coupling
     - fF
     - Note
   * - BUSP to VSS, BUSN to VSS
     - 36.27, 27.60
     - the VSS track under BUSP and the tap strip over BUSN are not alike neighbours
   * - XFERk to BUSP, XFERk to BUSN, every column
     - 0.434, 0.588
     - COLk runs between XFERk and the BUSP tap, so XFERk on the column's axis does
       not couple alike into both taps
   * - column 0, bottom plates to BUSN, more than an inner column
     - 0.22
     - the cause of column 0's Crst/Cf outlier
   * - column 0, sig_top to BUSN (next to the Cf column)
     - 3.35
     - sig_top sits on BUSP in the transfer, so removing this capacitor moved column
       0's Crst/Cf from 2.00573 to 2.00574 only (array_ratio at tt, extracted netlist
       edited, run outside CI on the array before its bus switches were widened)
   * - sig_top to rst_top in a column, and to rst_top of the next column
     - 15.81, 4.71
     - metal5 straps over the other capacitor's plates and side by side

The spread of Csig/Cf and Crst/Cf over the 16 columns is 0.043 / 0.038 / 0.050 % at
tt / ss_cold / ff_hot (limit 0.1 %).

.. image:: sc_array_layout.png
