Design failures
===============

Each failure met while the slice was built, with its cause and its fix. Figures
come from schematic simulations at the corner named, and block bench runs are
marked as such. The second table holds the failures of the offset-compensated
reset (second cut), the third those of the drawn array, whose figures come from the
extracted layout, and the fourth the power of the sequencer logic. The last section holds
the failures of the third cut, which cut the power and noise.

History
-------

The first cut reset the amplifier without storing its offset, so the offset reached every
column, and row 1 read up to 6.4 % off on mismatch samples. The second cut made the amplifier reset
offset-compensated (the top plates and both Cf store the offset), added SHS_BUS, SHR_BUS,
FB, CFR and VCMS_EN to the sequencer, and drew sc_array, whose extracted couplings set the
row offsets that remain. The third cut spent the current where it buys settling, slew or
noise, and took the sequencer logic into the power figure (32.86 uW before it, 21.35 uW
after it, power bench at tt). The design departs from the plan in these places, each
with its failure note below.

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

Failures
--------

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Row or block
     - Failure
     - Cause
     - Fix
   * - ota (DC gain)
     - 66 dB of DC gain at tt in the first cut (benches/blocks/ota_ac.sp).
     - The folding nodes sat at 0.2 V and the NMOS cascodes had L = 1 um, so
       the folding sinks were close to the triode region.
     - Cascodes at L = 2 um, VBNC from a diode on a resistor drop so that the
       folding nodes sit near 0.3 V. 76 dB at tt, ss_cold and ff_hot.
   * - cmfb (start-up)
     - 27 to 67 mV of output common-mode error after ten refresh cycles
       (benches/blocks/cmfb_startup.sp).
     - Refresh capacitors of 34 fF move the stored charge too slowly, and a
       3.2 pF VCM decoupling capacitor recovered slowly from the refresh kicks.
     - Refresh capacitors of about 100 fF, three times the sense capacitors,
       and 0.81 pF of VCM decoupling. 0.1 to 4.1 mV after ten cycles.
   * - ota (block bench)
     - The operating point of the open-loop bench failed and ngspice went on
       with the inputs at 0 V, printing figures of a dead amplifier.
     - A node held only by capacitors had no DC path.
     - A 1 GH path to ground on that node.
   * - vcms_buffer
     - A class-AB diamond follower had -21 mV of offset at tt and +44 mV at
       ss_cold, and only 9 uS of output conductance.
     - NMOS and PMOS thresholds and body effect do not track across corners.
     - A single-stage follower with an lvt PMOS pair, which sources and sinks
       up to its 3 uA tail. It is class A, not the class-AB stage that the plan
       names, and meets the plan's numbers (1.5 uA each way, 20 uS).
   * - vcms_buffer
     - With a 2 uA tail the output conductance was 16.7 uS, under 20 uS.
     - Too little tail current for the gm that the 16 pF line needs.
     - Three unit tail sources (3 uA), 22 to 25 uS over the corners.
   * - vcms_buffer
     - When disabled, the mirror went on sinking and pulled the floating VCMS
       line down by 70 mV in 0.1 us.
     - The output sink kept its gate bias after the tail was switched off.
     - The mirror gate is pulled to VSS while EN is low.
   * - sequencer bench
     - A second transient in the same deck, after alterparam and reset, left
       every sequencer output at 0 V with only a warning.
     - ivlng cannot restart Icarus inside one ngspice process.
     - Every deck with the sequencer runs one transient. The start-up bench
       runs each of its two starts as an ngspice process of its own.
   * - readout at ss_cold
     - Errors of up to 58 % of full scale from column 8 on, with the output
       common mode at 0.83 V and the outputs clipping (first readout run at
       ss_cold).
     - VCM was an IREF copy through one poly resistor, which moves with the
       resistor corner (res high at ss_cold) by about 13 %.
     - VCM from a divider of sixteen equal res_high_po units at 7/16 of the
       supply. VCM is 0.744, 0.787 and 0.831 V at ss_cold, tt and ff_hot.
   * - readout, every corner
     - Every column of a line was off by the same +5 mV at the output
       (0.86 % of full scale at tt).
     - Between rows the disabled VCMS line leaked down to about 0.2 V, and at
       the signal sample the buffer was still slewing back, so VCMS differed
       by 2.6 mV between the two top-plate edges.
     - A switch holds VCMS at VCM while the buffer is off. The common error
       fell to 0.15 % at tt.
   * - readout bench
     - The VCMS residue of a uniform full-scale row was 2.9 mV at the column
       when the light ended 1 us before SHS_TOP opened
       (benches/blocks/vcms_step.sp variants).
     - The follower cannot recover the top-plate charge in 1 us.
     - Bench light pulses end 2.4 us before SHS_TOP opens (0.16 to 0.18 mV of
       residue at 2 us in the same block bench).
   * - dark bench (d_cosim)
     - One of five mismatch samples was voided by an "Error: time reversal"
       from the Icarus shim, 3.9 us into the run.
     - With the 1 ns default output delay of d_cosim, an analog step that ran
       more than 1 ns past a clock edge was cut back after Icarus had already
       advanced to the edge.
     - d_cosim output delay of 20 ns, above the 10 ns analog step. All five
       samples then ran clean.
   * - stability bench
     - With the OTA input pair swapped onto the wrong folding branches (a
       positive-feedback loop), the bench printed a differential phase margin
       of 270 degrees, which would pass.
     - The margin was taken as 180 degrees plus the crossover phase without
       regard to its sign.
     - The crossover phase is wrapped into (-360, 0] degrees, so a loop that
       crosses with a positive phase gets a negative margin (-90 degrees in
       that case). The planted fault tests/faults/ota_input_pair_swapped.patch
       keeps the case.

Second cut
----------

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Row or block
     - Failure
     - Cause
     - Fix
   * - readout at tt, mismatch
     - Five mismatch samples of the first cut read every column of a row with
       one common error of -1.15, -6.4, +0.16, -0.87 and +2.87 % of full
       scale (readout bench, five samples at tt).
     - The top plates sampled VCMS while the amplifier reset shorted Cf, so
       the OTA offset reached the output as (1 + Cs/Cf) Vos.
     - Offset-compensated reset: the top plates are sampled on the buses
       with the amplifier in unity gain, and each Cf stores the offset in the
       column reset (FB open, CFR closed).
   * - sc_array (FB gate)
     - A transmission gate of regular devices (nfet 1/0.15, pfet 2/0.15)
       reached 100 kOhm near 0.9 V at ss, 0 C and 1.7 V (DC sweep of the gate
       alone at seven process, temperature and supply points).
     - The nfet and pfet thresholds add up to about the supply at ss and 0 C,
       which leaves a dead zone in the middle of the output range.
     - Low-threshold devices (nfet_01v8_lvt 1/0.15, pfet_01v8_lvt 2/0.35):
       at most 8 kOhm from 0.4 to 1.15 V at the same seven points.
   * - readout at tt, row 1
     - Row 1 read 3.7 mV high on every column, row 0 0.4 mV (first readout run
       of the second cut). The buses moved by 2 to 7 mV in the bus windows,
       in steps at every CMFB phase edge.
     - The bus window carries 8 pF of top plates on one bus and almost nothing
       on the other. Each CMFB edge kicks the output common mode, the
       common-mode loop settles with a time constant of about 1 us on that load,
       and the unequal loads turn the moving common mode into a differential
       error at the sampling edge.
     - The CMFB stays in phase b across the bus windows (later from line clock
       8 to 56, across both windows). Row 1 then read 6.1 mV high, which led
       to the next row.
   * - readout at tt, row 1
     - With the CMFB quiet in the bus windows row 1 read 6.1 mV high
       (1.02 % of full scale) and row 0 0.05 mV.
     - VCM jumped by +11 mV when the VCMS follower was enabled at the start of
       a line, because its input pair pulls charge through its gate, and fell
       by 11 mV when it was disabled. VCM settles with about 1.9 us on its
       divider, so the last CMFB refresh before the signal edge still saw
       VCM 3 mV high, and the one before the reset edge did not. Row 0 escaped
       because the follower was already on from the flush.
     - The follower has an enable of its own (VCMS_EN) that rises three slots
       ahead of each line. Row 1 then read -0.11 mV and row 0 +0.53 mV.
   * - saturation at tt
     - The four full-scale columns of a row with 12 saturated pixels read
       -7 mV (columns after a saturated one) and +3.2 mV (column 0), 1.17 %
       of full scale at worst (saturation bench).
     - A saturated column asks for 1.36 V at the output and clips OUTP near
       the supply. The CMFB refreshed in phase b during the transfer, so it
       stored the clipped common mode (output common mode 1.02 V), and the
       next column was read with the common mode 70 to 240 mV high.
     - Phase b moved from the transfer to the column reset (clocks 1 to 3),
       where the outputs sit at the bus level. The columns after saturated
       ones then read as column 0 does (0.49 % and 0.52 %).
   * - settling at ss_cold
     - The differential output still moved 0.31 mV between 3.5 us and 12 us
       after XFER15 rose, while the output common mode sat 35 to 50 mV above
       VCM and drifted from 778 to 760 mV (settling bench of the first cut).
     - The phase b switch from a refresh capacitor to the high output (XM5 of
       the cmfb, an nfet) ran in weak inversion with the output near 1.05 V
       at 1.7 V and 0 C, so its refresh plate trailed the output by 85 mV at
       the sampling edge and 34 mV 10 us later (settling bench copy with the
       cmfb nodes saved). The CMFB read the lagging plate as a low common mode.
     - With phase b in the column reset the refresh capacitors never see a
       full-scale output. Settling bench at ss_cold: 0.0003 mV, output common
       mode 751.1 to 751.3 mV over the 10 us. Transmission gates for the phase
       b switches (0.0005 mV in the first cut) were then not needed.
   * - saturation bench
     - The saturated pixels, lit by a 20 nA ideal current, stopped the run with
       "timestep too small" at node pd1.
     - The current drove the photodiode below ground into forward conduction.
     - The bench light fades out as the photodiode nears 0 V, as a saturated
       photodiode does.
   * - noise at 70 C
     - With the top plates sampled on the buses the noise estimate rose to
       692, 630 and 751 uV at tt, ss_cold and ff_hot, over the 600 uV limit
       (noise bench). The sampled noise per sample was 411 uV at tt, against
       221 uV with the top plates on VCMS.
     - The amplifier in unity gain carries the common-mode noise of its
       current sources onto the buses. 55 % of the sampled noise power came
       from the single reference diode of the bias block (W 1 L 2, mostly
       1/f), and 17 % from the VBP stack at 0.25 uA (noise contributions of
       the sampling .noise at tt).
     - Reference diode of sixteen units (four stacks of four) and four
       parallel VBP stacks (0.75 uA more), and the two samples taken as one
       process seen 8 us apart, weighted by 2 (1 - cos 2 pi f T). The sampling
       part fell to 277 uV and the total to 469 uV at tt.
   * - readout bench light
     - Under mismatch the row 1 light, set by supply for a 290 to 300 mV drop,
       refused 3 of 5 samples, because column 8 fell outside the window. At a
       crossing of another supply the light of another corner was taken.
     - A fixed photocurrent gives a drop that follows the photodiode
       capacitance and the follower gain of each pixel and corner.
     - The bench light stops when the pixel's own column has fallen by a set
       drop from its level at the start of the light (265 mV for full scale),
       and row 1 is judged in a 280 to 300 mV window. The soft reset adds
       about 21 to 26 mV to the sampled difference.
   * - startup at tt
     - With the CMFB charge started at the high rail, the first columns read
       4.5 % low (startup bench, first run with the 10 by 10 um refresh
       capacitors).
     - Each refresh pulls VCM, the CMFB reference, toward the output common
       mode through the refresh capacitors, and the 1.3 MOhm divider let VCM
       lag by up to 150 mV during the first microseconds. The common mode was
       still rising between the two sampling edges of line 0, and a refresh
       between them moved it by 1.6 mV.
     - VCM divider of 330 kOhm seen from VCM (16 units of 90 um), the flush
       plates closed only after the row reset, and the CMFB held in phase b
       from line clock 8 to 56, so no refresh falls between the two edges.
       Startup bench at tt: 4.48, then 0.74, 0.68 and 0.15 % after each of
       the three changes.
   * - bias (power)
     - Average power rose from 22.3 to 27.1 uW at tt (readout bench).
     - The sixteen-unit reference diode sets VBN 10 mV higher than one unit
       does, so every mirrored unit carries 1.14 uA for 1 uA of IREF (operating
       point of the bias block at tt), and the four VBP stacks and the stiffer
       VCM divider add 0.75 uA and about 1 uA.
     - None. The power row (35 uW) keeps 8 uW of margin. The stretch row
       (20 uW) is missed by more than before.
   * - startup at ff_hot (CI run)
     - In one of the two start-up processes at ff_hot, SHS_BUS and SHR_BUS
       never rose, although the sequencer ran (XFER0 and ROW_SEL0 switched),
       and the bench stopped with "its sampling edges are not in the run". The
       same deck run again gave both edges and a figure.
     - The next three CI runs lost the same two edges in the same run (7597
       time points each time). The same deck run alone, through signoff sim or
       through signoff run of a configuration that holds only the start-up
       bench, gives both edges, 7681 time points and 0.297 %. The co-simulation
       of d_cosim cannot take back a time step, so a sequencer output that it
       hands over in an analog step that ngspice then rejects is lost, and the
       sequencer sends no second copy. What makes the whole run take other time
       steps than a run alone was not found.
     - None in the design. Every bench that reads sampling or transfer edges
       refuses a run in which one is missing, so a lost edge voids the run and
       never becomes a figure. The start-up row stands in signoff/pending with
       a reason that starts with "tool:", and the start-up bench run alone at
       ff_hot stands in for it.
   * - saturation at tt (CI run)
     - With the full-scale drop of 278 mV the four lit columns read 301 mV,
       out of scale, and the bench refused the run.
     - The VCMS movement of the saturated row couples through Csig onto the
       lit columns while the bench light is judging their drop.
     - The lit columns of the saturation bench take 0.9 of the full-scale
       drop.

Drawn array
-----------

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Row or block
     - Failure
     - Cause
     - Fix
   * - sc_array layout (Magic DRC)
     - 48 errors, "can't overlap those layers" and "can't abut or partially
       overlap between subcells", at the via4 that joined each unit's top plate
       to its metal5 strap.
     - The via4 sat on the top-plate contact (mimcc) inside the kit's capacitor
       cell, and Magic refuses a contact stacked on the MIM contact.
     - A metal4 tab leads each top plate into the gap on the side away from its
       bottom-plate contact, with the via4 on the tab, one for every unit of
       Csig and of Crst.
   * - sc_array layout (capm.11)
     - The kit's capacitor draws its bottom-plate contact as a metal3 band on one
       side, and capm.11 keeps another net's metal3 1.34 um from a MIM, where a
       10 um site leaves 0.96 um.
     - The contact band of a unit faced a unit of the other capacitor or a dummy.
     - Units 1 and 2, 3 and 4, 5 and 6 face each other with their bands, which
       are joined, and units 0 and 7 face the dummy rows, whose capm sits
       0.75 um nearer the cell edge than a unit's.
   * - dark at tt, 5 samples (extracted array)
     - Worst column error 0.387 % on sample 4 (schematic 0.104 %), column 14
       reading a column difference 1.3 mV lower than before.
     - The bench read the column line at the half-supply crossing of SHS_BUS.
       On the extracted array the falling gate kicks every column line by 9 to
       11 mV for about 50 ns (1.4 mV on the schematic), and the reading fell
       on the kick. The drawn column adds 0.55 fF from SHS_BUS to sig_top and
       0.31 fF to sig_bot, and the kick reaches the line through the closed
       SHS switch. It comes back alike at the reset edge, so the outputs do
       not show it.
     - The column level is read 10 ns ahead of the sampling edge
       (now measure/figures.py, with a test of a kicked line). Sample 4 then
       gives 0.112 %.
   * - readout, every corner (extracted array)
     - 1.101 / 0.907 / 1.363 % at tt / ss_cold / ff_hot (schematic 0.153 /
       0.166 / 0.301 %), gain 2.023, nonlinearity 0.31 %; saturation 1.68 % at
       tt.
     - 15.8 fF between sig_top and rst_top of a column (each metal5 strap runs
       over the other capacitor's top plates) and 4.7 fF from rst_top to the
       next column's sig_top. While Csig was sampled, the Crst plates floated
       and the signal bottom plate dragged them through 7.3 fF of bottom-plate
       coupling, by about a fifth of its step, so part of the signal reached
       Csig through the top-plate coupling. The tt deck with the extracted
       netlist edited gives 0.392 % without the top-to-top couplings and
       0.200 % without the couplings between bottom plates of different
       capacitors.
     - SHR_TOP closes at line clock 0 instead of 31, so the reset top plates
       sit on VCMS while the signal is sampled: 0.760 / 0.744 / 0.853 %, gain
       1.997, saturation 0.743 % at tt (the first layout, runs of the edited
       sequencer outside sign-off).
   * - readout row offsets (extracted array)
     - After that fix every row read 3 to 4 mV low at the output, worst in
       columns 13 to 15.
     - The VCMS track lay next to BUSP alone (32.7 fF to BUSP, 22.2 fF to BUSN),
       and VCMS moves when its follower is switched on in slot 17. XFER ran
       0.35 um off the column's axis, nearer the BUSN tap, with 0.29 fF more to
       BUSN than to BUSP.
     - VCMS and VSS tracks exchanged (VSS under BUSP, as the tap strip lies
       over BUSN), and XFER on the column's axis with COL beside it. The
       buses still differ: BUSP has 35.76 fF and BUSN 27.08 fF to VSS, and
       XFER couples 0.432 fF into BUSP and 0.585 fF into BUSN, because COL
       runs between XFER and the BUSP tap. Readout 0.569 / 0.589 / 0.628 %, row offsets -1.6 to -3.0 mV,
       saturation 0.532 % at tt (runs of signoff sim on this layout).
   * - noise at 70 C (extracted array)
     - 403 uV at tt against 456 uV on the schematic, a move of more than a third
       of the margin, towards the limit's good side.
     - The schematic's estimated bus and plate loads were larger than the drawn
       ones: the reset gain (Cf + Cp)/Cf falls from 2.49 to 1.78.
     - None.
   * - readout, dark_error and startup (extracted array, CI run)
     - The rows are met, but each moved by more than a third of its margin
       from the schematic: readout 0.153 to 0.569 % at tt, dark line error
       0.163 to 0.527 %, start-up 0.158 to 0.541 % at tt. Every row reads 1.6
       to 3.0 mV low at the output, and row 1 (uniform full scale) reads
       0.55 % low in column 0 and 0.07 % low in column 14, so it remembers the
       previous row's level in its own column.
     - Two couplings, found by editing the extracted netlist of the tt readout
       deck: without the top-to-top couplings (15.8 fF inside a column, 4.7 fF
       to the next column) the row 0 offset falls from -2.8 to -1.3 mV and the
       worst column to 0.418 %; without the couplings from the buses to the
       row and column control lines it falls to -1.6 mV and 0.374 %. The
       memory is the reset bottom plate, which floats from the crowbar of the
       previous line to the SHR edge, and whose step couples through the
       bottom plates into the floating signal pair and through the top-plate
       coupling into the reset sample.
     - None yet. The rows keep 0.37 % of margin. A column with its top-plate
       straps clear of the other capacitor's plates, and the reset bottom
       plate set to a fixed level before each line, are the next steps.

Sequencer power
---------------

Each figure of this table is the power_uw of one run of the flow (flow/run.py) on the
routed sequencer, extracted with the nominal rules, at tt_025C_1v80 and 4 MHz, with the
activity of one frame of the gate-level netlist in Icarus. The average power of the
slice counts it 1.25 times, because the line lasts 100 us for 80 us of pixels.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Row or block
     - Failure
     - Cause
     - Fix
   * - sequencer (clock tree)
     - 19.96 uW for the logic, of which 8.8 uW in the clock tree and 9.1 uW in
       the 53 registers. Counted 1.25 times, it added 25 uW to the 27.1 uW of
       the readout, against the 35 uW power row.
     - The stock tree builder takes clkbuf_16 for every buffer, five of them
       for 53 sinks.
     - Clock buffers limited to clkbuf_1, clkbuf_2 and clkbuf_4
       (CTS_BUF_LIST): 16.99 uW, with five clkbuf_4 and 5.8 uW in the tree.
       The tree of the gated clock below replaced it.
   * - sequencer (registers)
     - 9.1 uW in the registers, mostly the 41 fJ that the clock pin of a
       dfrtp_1 takes at every clock, although the outputs change on a minority
       of clocks.
     - Every register was clocked at every clock, with HOLD as a data enable.
     - Four banks (mode, slot and row, the row and sampling switches, the
       transfer switches, the amplifier and cmfb switches), each clocked
       through the kit's integrated clock gate (dlclkp_1), which is enabled
       when HOLD is low and a register of the bank will change. A gated edge
       loads exactly what an enabled one would. Only tick stays on the free
       clock. The registers fell to 2.0 uW, the total only to 14.82 uW (next
       row). The gates' setup and hold checks and the gated registers are
       timed at both corners.
   * - sequencer (gated clock tree)
     - 14.82 uW with the clock gates, of which 10.3 uW in the clock tree.
     - The stock tree builder put a tree of three clkbuf_16 on every gated net
       as well as on the root. Limited to clkbuf_1 and clkbuf_2 it still placed
       26 buffers (7.67 uW), four of them delay buffers that balanced the gates,
       which it takes as macros, against the registers.
     - The tree is built for the root net alone (CTS_ARGS with -clk_nets clk
       and -no_insertion_delay), and each gate drives its bank directly.
       6.12 uW with three clkbuf_2, 6.00 uW with three clkbuf_1.
   * - sequencer (line clock)
     - At 6.00 uW the combinational logic took 2.5 uW, 0.4 uW more than before
       the clock gates. The netlist held 34 half and full adders, most of them
       in the line clock sum, which changes at every clock.
     - Every comparison with a line clock count was made on the 9-bit sum
       20 * slot + tick.
     - The line clock is kept as the pair {slot, tick}, which orders as the
       sum because tick stays below 20: 5.64 uW, 2.2 uW of it combinational.
   * - sequencer (adder cells)
     - At 5.64 uW the eleven remaining half adders (the counters and the
       column number) still took 0.46 uW.
     - The flow maps adders onto the kit's ha_1 and fa_1 cells, whose internal
       power is high.
     - Tried and not kept. Without the adder map (ADDER_MAP_FILE empty) the
       power rose to 6.48 uW.
   * - sequencer (dummy load)
     - At 5.64 uW the root tree held a clkbuf_1 that served only as a load.
     - The tree builder evens out the load of its two branches with a dummy
       buffer.
     - No dummy loads (-dont_use_dummy_load): 5.41 uW, with setup and hold met
       at both corners.
   * - sequencer (resets)
     - Registers without reset were weighed and not built.
     - The reset test requires every output known with the clock stopped, so
       the output registers need their reset, and in the tt Liberty the clock
       pin of a dfxtp_1 takes 40 fJ a clock against 41 fJ for a dfrtp_1.
     - None. The registers keep their resets.

The sequencer now takes 5.41 uW (flow run of the routed block as above), of which the
power report puts 1.9 uW in the sequential group, 2.1 uW in the combinational one and
1.4 uW in the clock network. Counted 1.25 times, it adds 6.8 uW to the slice. It holds
52 registers and four clock gates, and its slack is 121.4 and 123.5 ns for setup and
0.37 and 0.16 ns for hold at the slow and fast corners, with no routing violation. The
cosimulation block bench (benches/blocks/sequencer_cosim.sp) gives the same 57 measures
as with the registers clocked at every clock.

Third cut
---------

The third cut spends the slice's current where it buys settling, slew or noise, and
takes the sequencer logic into the power figure. Its failures are grouped by part.
Slice figures come from ``signoff sim`` runs on the extracted array, block figures
from the block benches named in each row.

Amplifier and bias generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures come from the block benches under benches/blocks at the corner named, or
from `signoff sim` runs of the named bench on the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Row or block
     - Failure
     - Cause
     - Fix
   * - reset loop (3-sigma offset)
     - With folding sinks of W 1 L 10, the BUSP - BUSN residue of the
       VCMS-to-bus step at the SHS_BUS edge was 0.36 mV at ss_cold with a
       9 mV offset, against 0.05 mV (reset_loop block bench), and the bus
       common mode sat 19 mV from VCM.
     - The long sinks doubled the gate load on the CMFB node (0.65 pF) and
       cut the sink gm by 40 %, so the common-mode loop with 8.3 pF of top
       plates on a bus settled three times slower, and the asymmetric bus
       load couples it into the difference.
     - Sinks of W 0.74 L 6 (W/L 0.12, gm 17.2 uS against 18.1 uS for the
       pair at tt) with about the second cut's gate area. 0.027 mV.
   * - cmfb (refresh capacitors)
     - Sense and refresh capacitors of 9 and 15 um squares, tried to speed
       the common-mode loop, left the bus common mode 310 mV from VCM at
       ss_cold in the reset-loop bench.
     - Every phase a draws the refresh charge from VCM, which at four times
       the divider resistance sags by the average refresh current times
       1.4 MOhm while the outputs are far from VCM.
     - Sense and refresh capacitors kept at 6 and 10 um squares.
   * - noise at 70 C
     - VBP from one stack and VBN behind 1 MOhm gave 433 uV at ff_hot (noise
       bench, schematic of the slice), 340 uV of it in the sampling phase.
     - The unfiltered VBP stack carried 26 % of the sampled noise and the
       four VBN filter resistors 18 % (noise contributions of the sampling
       .noise at ff_hot).
     - VBP behind its own RC filter, and both filters at 250 kOhm and 4 pF,
       which leaves less resistor noise at the same time constant. 381 uV.
   * - startup
     - 40.7 % at tt (startup bench): the amplifier stayed off for 10 us after
       the supply ramp.
     - The VBP filter capacitor went to VDD, so the 0.25 uA stack had to pull
       1.4 pC out of it through 4 MOhm before the tail conducted.
     - Filter capacitor to VSS, charged by the diode, and 1 us time constants
       on VBN and VBP. 1.17 %.
   * - startup
     - 1.17 % at tt from the high rail (startup bench), the bus common mode
       40 mV under VCM at the signal sampling edge.
     - While the outputs are far from VCM after power-up, every phase a
       draws refresh charge from VCM and VBCM. VCM at four times the second
       cut's divider resistance and VBCM from a leg of an eighth of the unit
       current sag under it, and the CMFB converges to their sagged levels.
     - VBCM leg at half a sink unit: 0.96 %. VCM divider also at three times
       the second cut's resistance: 0.72 %, with 64 fF less refresh
       capacitance: 0.88 %. At 2.5 times: 0.63 %, and 0.71 % once the VBCM
       leg was trimmed to put the output common mode on VCM, which the
       reset-loop residue needs (0.076 mV before the trim at ss_cold). With
       44 fF more refresh capacitance: 0.74 %. VCM divider at twice the
       resistance (0.62 uA): 0.64 %, also on the final tree. The bias then
       takes 5.4 uW at tt against the 4.5 uW target.
   * - reset loop (time constant)
     - The BUSP - BUSN error after the Csig plates join BUSP decays with
       0.69 to 0.70 us at ss_cold with a 9 mV offset, against the 0.58 us
       target, although the pair keeps its 18.8 uS (reset_loop block bench).
     - The step lands on BUSP alone, so the difference settles partly
       through the common-mode loop, which is slower with sinks no stronger
       than the pair. The second cut's sinks gave 0.57 us.
     - Not fixed. The residue that the target protects is met (0.033 mV at
       ss_cold, 0.016 to 0.027 mV at ff_hot and tt, against 0.05 mV), so the
       tail keeps its 2.19 uA.

Column load, VCMS follower and bench light
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Failures met while the column load was cut to a quarter of its current and the VCMS
follower was made to start one clock ahead of the line. Slice figures come from
``signoff sim`` on the extracted array, block figures from the block benches named.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Row or block
     - Failure
     - Cause
     - Fix
   * - vcms_buffer (start)
     - Started one clock before the line, the follower kicked VCM by 18 mV at tt (a
       deck of the bias block and the follower into 2 pF). A keeper of about 30 nA on the
       tail (four W=0.42 L=8 PMOS in series on VBP), which held the tail at 1.05 V
       instead of 0.80 V, still left 8.6 mV.
     - The input pair's well sat on the tail, which rises by about 0.45 V at the start,
       and the whole gate-to-well capacitance coupled that step into VCM. The tail's
       level follows the pair current, so no keeper short of the full tail current holds
       it.
     - Wells on VDD, a W=4 L=1 pair and no keeper: a kick of 0.9 to 1.9 mV, and VCM and
       VCMS within 0.003 mV of a follower started 15 us ahead by the SHS_TOP edge
       (benches/blocks/vcms_step.sp at tt, ss_cold and ff_hot).
   * - vcms_buffer (start)
     - On a VCM divider of 1.4 MOhm, VCM was still 0.06 mV off 3 us after the start and
       VCMS 0.15 mV off at the SHS_TOP edge (the same deck, and vcms_step at tt).
     - The NMOS switch that holds the line at VCM while the follower is off puts its
       channel and gate charge into VCM as it opens.
     - The hold is a transmission gate: VCM 0.014 mV off 3 us after the start on that
       divider, and 0.018 mV (VCMS 0.083 mV) at the SHS_TOP edge in vcms_step at tt.
   * - readout (bench light)
     - With the column load at a quarter of its current, row 1 read 313 to 328 mV at tt
       against its 280 to 300 mV window. A 25 mV taper on the light gave 310 to 327 mV at
       tt and 299 to 335 mV at ss_cold, rising from column 0 to column 15.
     - The light stopped on the column. At 0.25 uA the column lags its photodiode by tens
       of millivolts while it falls, and a uniform row drags VCMS down by 60 mV or more,
       which reaches each column by a different share in the drawn array.
     - The stop is judged on the photodiode, from its level at the end of the flush.
       Row 1 reads 273.3 mV at ss_cold (full-scale drop 0.265), 290.6 to 290.8 mV at tt
       and 297.7 to 298.0 mV at ff_hot (0.275), flat over the columns.
   * - readout, saturation (column move)
     - A refusal of any column that moves more than 0.1 mV between the SHS_TOP and SHS_BUS
       edges refused every run: dark columns move 1.5 to 2.3 mV at tt and ff_hot, and
       saturated columns 6.5 mV at ss_cold.
     - Photodiode leakage, the bus settling that reaches the columns through Csig at a
       quarter of the column current, and a saturated column that creeps toward 0 V
       through the load's triode region (time constant about 0.75 us at ss_cold).
     - The refusal judges the move at 10 mV, which a light running into the window
       exceeds many times over, and prints the largest move with its column.

Sequencer and next-stage load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sequencer figures are the power_uw of one flow run (flow/run.py) on the routed
sequencer at tt_025C_1v80 and 4 MHz with the activity of one gate-level frame, and
the slack of the same run at the slow and fast Liberty corners.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Row or block
     - Failure
     - Cause
     - Fix
   * - sequencer (reset from power-up)
     - In the cosimulation block bench (benches/blocks/sequencer_cosim.sp) the
       sequencer gave one PHB edge after RST_N rose and then none, and 30 of its
       measures failed. The self-checking Icarus bench passed.
     - RST_N is low from the start of a slice run, so no falling edge of RST_N
       reaches the asynchronous resets. The tick registers were reset at the
       first clock, which made every bank enable a known 0, and the gated banks
       never saw a clock edge to take their reset. In the Icarus bench the
       enables were still unknown at the first edge, so the gated clocks pulsed.
     - Every bank enable is forced high while RST_N is low. The block bench
       measures every edge again (XFER0 at 21.25 and 24.75 us, SMP open 0.02 ns
       after XFER0 falls, 124.7 ns between SMP and SMP_RST at either edge).
   * - sequencer (falling-edge register)
     - -0.715 ns of setup slack at the slow corner, a recovery check from RST_N
       to the falling-edge register of the load reset.
     - The port budget takes RST_N as arriving half a period after the rising
       edge, which is the falling edge that register is timed against.
     - The register's input holds its reset level for the whole wake time after
       RST_N rises, so its recovery is not timed (flow/constraint.sdc). Its
       clock is the column bank's gated clock, which runs in every clock after
       a change of the load reset.
   * - sequencer (power)
     - 5.907 uW with the windows decoded from one register a bank (31
       registers, three clock gates and a falling-edge register on the free
       clock), against 5.405 uW for the second cut and a target of 2.8 uW.
     - The free-running tick, its increment cells, the three clock gates and
       the root tree take power at every clock whatever the banks do: about
       0.9 uW in the two low tick registers, 0.7 uW in the gates, 0.55 uW in
       three clkbuf_1 and 0.4 uW in half adders.
     - Upper tick bits moved into the state bank (clocked after tick[1:0] = 3),
       the enables narrowed to the clocks before a change, and the falling-edge
       register taken from the column gate: 5.180 uW. With the reset enables
       above, 5.450 uW. The low tick increment written bit by bit: 5.274 uW
       (flow run inside the power bench) and 5.373 uW in the flow bench on the final RTL. The 2.8 uW target is not met.

Sequencer power and reset release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each power figure below is the power_uw of one run of flow/run.py on the routed
sequencer (nominal extraction, tt_025C_1v80, 4 MHz, activity of one gate-level frame),
run by hand into build/explore. From the second attempt on, the clock port drives its
sinks without a buffer, and the figure includes the charge of that net (C V^2 f, about
0.27 uW at 20 fF), which the power report gives to no cell. The starting point was
5.373 uW against the target of 2.8 uW.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Row or block
     - Failure
     - Cause
     - Fix
   * - sequencer (recovery of RST_N)
     - The recovery check from RST_N to the falling-edge register of the load
       reset failed by 0.715 ns at the slow corner and was hidden by a false path.
     - RST_N, budgeted at half a period, reached the asynchronous reset of every
       register.
     - RST_N is released through two registers, which advance only on edges that
       sample HOLD low, and every other register is reset from the second one.
       The count starts at clock 2 of the wake time, so every output keeps its
       clock from the rise of RST_N. The false path is removed. The reset test
       releases RST_N at nine offsets in the clock, with HOLD high in the
       synchroniser's clocks and after them.
   * - sequencer (power, first attempt)
     - 5.106 uW with the synchroniser, the low tick bits as a Johnson count and
       the slot, row and mode moved from the quarter-rate bank to the row bank.
     - The two low tick registers took 0.63 uW, the three clkbuf_1 of the root
       tree 0.56 uW, the three gates 0.65 uW, and hold buffers on the low tick
       nets 0.28 uW. Half adders on the low tick bits took another 0.2 uW.
     - See the next attempts.
   * - sequencer (power, second attempt)
     - 4.975 uW (4.698 uW in the report and 0.278 uW on the 21 fF root net)
       with the tree buffers removed after the tree is built (flow/post_cts.tcl).
     - Timing-driven placement then put ten buf_2 on the every-clock nets
       (0.47 uW).
     - Timing-driven placement off and the buffers of synthesis removed: 4.976
       uW, with half adders on the low tick nets at 0.54 uW. Without port
       buffers as well, 5.023 uW, because the outputs then took hold buffers.
   * - sequencer (power, third attempt)
     - 5.021 uW with every comparison written on {slot, tick[4:2]} and the
       Johnson pair, which took the half adders from 0.54 to 0.16 uW.
     - Four hold buffers landed on the low tick nets (0.44 uW). The gated banks
       take their clock about 0.3 ns after the free one, so a path from a free
       register through two gates to a bank falls short of the 0.1 ns margin.
     - The low tick registers take a fourth clock gate, enabled by HOLD low,
       which also removes their HOLD multiplexers: 4.932 uW.
   * - sequencer (power, fourth attempt)
     - The row bank (23 registers) was clocked at every clock of the wake time
       and the flush, and the column bank at every other clock of the held
       phase b.
     - The enables of the earlier design were kept.
     - Row bank clocked only at the slot ends and the window changes of the wake
       time and the flush, column bank only where the cmfb phases change: 5.104
       uW. The registers fell by 0.18 uW, but five hold buffers (0.44 uW) were
       back on the low tick nets, because the row gate (dlclkp_1 with 23
       registers) delivered its clock 0.4 ns after the tick gate.
   * - sequencer (power, fifth attempt)
     - 4.383 uW (4.102 uW in the report and 0.281 uW on the 21.7 fF root
       net), with dlclkp_2 for the row and column gates and no hold buffer left.
       Setup slack 73.5 and 74.4 ns, hold slack 0.42 and 0.09 ns at the slow
       and fast corners, no routing violation.
     - The 2.8 uW target is not met. Half adders that synthesis builds from
       the comparisons on the low tick bits still take 0.52 uW, and every
       clock pays for the four gates and the two low tick registers.
     - Two variants were tried and not kept: without the adder map
       (ADDER_MAP_FILE empty) 5.116 uW, and without port buffers 4.356 uW, a
       gain within the spread between runs that leaves the outputs driven by
       the decode gates.

The flow bench on the final RTL, which differs from the fifth attempt only in the
names and order of its helpers, gives 4.333 uW, setup slack 73.42 and 74.34 ns, hold
slack 0.47 and 0.11 ns and no routing violation (signoff sim signoff/nipcast.toml
flow). The per-instance figures below come from the fifth attempt.

With the fifth attempt, the power report splits the 4.10 uW into 1.60 uW of
registers, 0.84 uW in the four clock gates and 1.67 uW of combinational cells. Per
instance, the two low tick registers take 0.61 uW, the three upper tick bits 0.24
uW, the eight column bank registers 0.42 uW, the 21 registers of the row bank 0.31
uW and the two synchroniser registers 0.03 uW. The gates take 0.24 (tick), 0.22
(column), 0.20 (row) and 0.18 uW (upper tick bits), mostly the 26 fJ that the clock
pin of a dlclkp takes at every clock. The half adders take 0.52 uW, the 42 port
buffers 0.19 uW, and the clock port net 0.28 uW on top.
Slice with every part of the cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each part above was run against the second cut's other blocks. Put together, the slice
met the readout row but missed three others. Figures come from ``signoff sim`` runs on
the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Row or block
     - Failure
     - Cause
     - Fix
   * - saturation, readout
     - The saturation bench read 2.08 % at ss_cold (a common offset of -12.3 mV at
       the output) and the readout 0.86 to 0.88 % at every corner, with row 1 3.4 to
       3.7 mV high.
     - The bus common mode moved by 4.5 to 5.5 mV between the two sampling edges with
       the cmfb held in phase b. The pixel reset kicked the filtered VBN (250 kOhm and
       4 pF) by 6.3 mV through the sixteen column loads, VBP followed through its stack
       by 4 mV over the next 5 us, and the amplifier's top sources moved the output
       common mode with it. A wider VCMS follower pair (1.98 %) and the second cut's top
       sources (1.95 %) did not help.
     - VBN without its filter, as in the second cut: saturation 0.42 % at ss_cold,
       readout 0.26 to 0.46 %. Noise at ff_hot is 350.4 uV either way, because the
       quarter-current load takes little of VBN's noise to the column.
   * - startup
     - 3.17 % at ss_cold from the high rail (4.54 % once VBN was unfiltered), with
       the output common mode 167 mV under VCM at the first sample. The low-rail start
       read 0.80 %.
     - With the CMFB charge at the high rail the refresh plates sat at 1.3 to 2.3 V.
       The nfet switches to VBCM and to the CMFB node then had their source near 0.9 V
       or higher and stayed off at ss and 0 C, so the first refreshes moved no charge,
       and the CMFB node came down only from 9 us on.
     - The four bottom-plate switches are transmission gates, with the phase inverters
       in the cmfb block: 0.082 % at ss_cold, 0.25 % at tt and 0.48 % at ff_hot. The
       model bench at ss_cold went from 3.07 mV (row missed) to 1.90 mV with it.
   * - saturation (column move)
     - With the judged columns alone able to refuse a run, the saturation bench at
       ff_hot still refused one: a 0.9 full-scale column moved 12.3 mV after SHS_TOP
       opened, and the error read 0.90 %.
     - With three unit sources the follower slewed the 6.5 pC of a saturated row for
       most of the light, and VCMS was still 47 mV low when the signal plates left it.
       Its recovery and the plates' step onto the bus pushed the lit columns.
     - Five unit sources (1.82 uW at tt, against 1.09 uW with three): VCMS 33 mV low at
       the edge, the column moves 9.92 mV and the error reads 0.80 %. Four units left
       10.75 mV. The 0.7 % target of the cut is missed at ff_hot.
   * - power_stretch (20 uW)
     - The whole slice takes 21.35 uW at tt (power bench: 15.94 uW analog, 5.42 uW of
       logic counted 1.25 times), against the stretch row and the cut's 17.8 uW
       target. The second cut took 32.86 uW by the same bench.
     - Three attempts. First, the analog cuts of the parts above brought the analog
       slice from 26.14 to 15.2 uW, but the bias keeps its VCM divider at twice the
       second cut's resistance (1.4 uW) for the start-up, the amplifier takes 7.25 uW
       and the follower grew to five units (1.82 uW) for the saturated row. Second, the
       sequencer went from 5.37 to 4.33 uW (its own rows above), against 2.8 uW. Third,
       the VCM divider at four times the second cut's resistance, now that the cmfb
       starts from either rail: start-up 0.43 / 0.33 / 0.59 % at tt / ss_cold /
       ff_hot, but the saturation bench at ff_hot refused its run (a judged column
       moved 10.03 mV), and it would have saved only 0.7 uW.
     - Not met. The row stands in signoff/pending with its best figure, 21.35 uW.

Readout model and its tests
---------------------------

Figures come from the model bench runs on the extracted array and from ``make
model-noise`` on their parameter files.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Row or block
     - Failure
     - Cause
     - Fix
   * - model (noise terms)
     - The model's noise at 70 C was 327.6, 309.5 and 350.4 uV at tt, ss_cold and
       ff_hot, and it was not compared with the noise bench by phase.
     - The OTA noise frozen at the amplifier reset reached the output with a gain
       of 1, not G1 = 1 + Cpb/Cf, and the OTA noise that the top plates sample
       from the buses was left out.
     - Both terms added. 362.4, 342.1 and 389.5 uV (model, parameter files of
       the model bench runs of that revision), 11 to 16 % above the noise bench,
       with the reasons by device in doc/model.rst.
   * - model (agreement)
     - The model reads 0.70 to 1.55 mV below the transistors at tt (model bench,
       extracted array), with a gain 0.17 % low. The row is met (1.072 mV).
     - Not found. The bottom-switch charge fed by the pixel follower and column
       load, in place of an ideal source, moved the offset by -0.04 mV. The
       measured plate levels of two columns move the model a further 1.3 mV
       away.
     - None on this revision. The levels that depart from the model (VCMS at
       the SHS edge, the bus common mode, the flush level of the reset plates)
       are listed in doc/model.rst.
   * - model tests
     - Mutations of the coupling sums, the white-noise split and the bottom-switch
       charge of the bench passed every test.
     - pytest.approx with rel alone keeps its 1e-12 absolute tolerance, so a
       femtofarad or a V^2/Hz density compares equal to a wrong value.
     - abs=0 beside every rel in tests/test_model.py.

Sequencer verification
~~~~~~~~~~~~~~~~~~~~~~

Failures met while the sequencer's testbenches were moved onto the datasheet's timing
tables and run on the routed netlist. Figures come from ``signoff sim`` of the sequencer
and flow benches.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Row or block
     - Failure
     - Cause
     - Fix
   * - flow_gate_failures
     - The first run of both testbenches on the routed netlist gave gate_failures = 149
       (3 testbench failures, 106 reset-test failures and 40 unknown output bits), all at the moments just after RST_N fell and in the
       second half of a clock in the reset test, while the RTL passed.
     - The testbenches read the outputs 1 ns after an asynchronous reset and 1 ns after
       the falling CLK edge. Over the kit's functional models each cell takes one time
       unit, so the reset, the falling-edge register of SMP_RST and the decodes behind
       them had not settled. The netlist was right.
     - Outputs read 20 ns after a reset in the testbench and 60 ns after an edge or a
       reset in the reset test: 0 failures and 0 unknown bits on the routed netlist.

Top-plate bus switches
~~~~~~~~~~~~~~~~~~~~~~

Slice figures come from ``signoff sim`` on the extracted array, the plate figures from
the plate_settling bench (benches/plate_settling.sp: sc_array extracted, with the OTA,
CMFB, VCMS follower and bias generator from their schematics, one dark line driven as the
sequencer drives it).

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Row or block
     - Failure
     - Cause
     - Fix
   * - fpn at ss_cold, plate_settling
     - With mismatch at ss_cold, a top plate could stand millivolts from its
       bus where its bus switch opened, and its column reads twice that at the
       output. plate_settling gave 1.694 mV on the worst of 30 samples, with 13
       samples over 0.1 mV. The dark bench's own five samples at ss_cold read
       0.092 to 0.315 mV of FPN, so none of them holds such a switch.
     - The plates leave VCMS up to 20 mV from their buses, by the offsets of
       the amplifier and the VCMS follower, and settle through the nfet on
       SHS_BUS or SHR_BUS. At W=0.42 L=0.15 its gate is little above
       threshold at the bus level at ss, 0 C and 1.7 V, and its on-resistance
       ranged from 15 kOhm to 4.0 MOhm over 300 mismatch draws (median 68 kOhm,
       operating-point deck of 300 devices at the bus level, outside the
       project). With 0.55 pF of plate, the worst switches do not settle in the
       3 us bus window.
     - Both bus switches W=1 L=0.15, the size of the XFER taps, which removes
       the narrow-width rise of the threshold and most of its spread: 5.3 to
       27.8 kOhm over 300 draws (median 11 kOhm). plate_settling gives
       0.0062 mV on the worst of its 30 samples, and the fpn row 0.091 /
       0.082 / 0.118 mV on the worst of five samples at tt / ss_cold / ff_hot.
   * - readout at ff_hot (CI run)
     - With the wider bus switches the readout bench gave no figure at ff_hot:
       column 0 of the uniform full-scale row 1 read 300.01 mV, outside the
       280 to 300 mV window in which the row is judged (299.97 mV before).
     - One photodiode light put row 1 at 280.5 to 280.7 mV at ss_cold and at
       299.6 to 300.0 mV at ff_hot, because the follower gain and the
       photodiode's leakage since the flush rise from the slow corner to the
       fast one. The row sat at both ends of the window, and the 0.04 mV that
       the bus switches moved it was enough to leave it.
     - Row 1's light drop is scaled with the supply, by 1 - 0.33 (VDD - 1.8 V),
       so row 1 reads 289.6 to 290.9 mV at every corner, unchanged at tt.
       Readout 0.274 / 0.226 / 0.488 %.

Flush
~~~~~

Slice figures come from ``signoff sim`` on the extracted array. The dark bench reads
eight lines after the release of RST_N, and the column FPN of a frame is the rms over the
16 columns of each column's mean output over the frame's four rows, halved to the column
line. Sequencer power is the power_uw of one flow run, as in the sections above.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Row or block
     - Failure
     - Cause
     - Fix
   * - fpn, first frame
     - The dark bench read line 0 alone. Read over eight lines at tt, the
       first frame after the flush gave 1.589 and 1.614 mV on samples 1 and
       2, above the 1.5 mV limit, with rows 1 to 3 of it at 1.95 to 2.58 mV
       each and line 0 at 0.087 mV. The second frame read 0.764 and
       1.013 mV.
     - The flush raised ROW_RST on all four rows while ROW_SEL was high on
       row 0 alone. The select transistor sits on the follower's drain, so
       rows 1 to 3 were reset with their followers off, and each of their
       photodiodes moved by a different step when its follower first turned
       on. Their first signal samples held that step and their reset
       samples did not.
     - The flush takes four slots, and slot k selects row k alone, resets it
       and charges the plates, so every row is reset with its follower on.
       First frame 0.446 / 0.393 / 0.645 mV, worst of five samples at tt /
       ss_cold / ff_hot (CI run).
   * - sequencer_power
     - The first cut of the four-slot flush took the routed sequencer from
       4.333 to 4.867 uW, and from 300 to 329 cells.
     - It counted the flush slots in the slot register and decoded the
       flush windows from the tick alone, in decodes of their own beside
       those of the line.
     - The slot register stays 0 through the flush and the row register
       counts its slots, so the decodes of the one-slot flush serve every
       slot: 4.614 uW and 320 cells. The frame whose activity the figure
       takes now holds 80 clocks of flush against 20.
   * - readout bench
     - The first run after the change judged no column of row 1, which read
       616 mV, saturated.
     - Row 1's light stops on the photodiode's fall from its flush level. Its
       flush time, written as an expression of a row parameter inside the
       light's behavioural source, held the level of the start of the run for
       row 1 (ngspice 45, seen again in a deck of three lights), so the light
       never stopped.
     - Row 1's lights take flush=17.2u, a plain parameter, after the reset of
       row 1 in the second flush slot. Row 1 reads 291.5 / 295.5 / 285.3 mV
       at tt / ss_cold / ff_hot (CI run).
   * - readout at tt
     - Row 0's offset moved from -1.18 to -2.50 mV at the output, and the
       worst column from 0.274 to 0.455 %.
     - Line 0 now starts 15 us later. At its sampling edges the bus common
       mode stands at 785.9 mV against 775.9 mV before, and 785.5 mV in
       line 1, so line 0 is now read in the settled state of every later
       line. A run with the flush order 1, 2, 3, 0, which leaves line 0 to
       follow the flush of its own row as before, read -2.50 mV too.
     - None, the readout row holds with 0.450 / 0.356 / 0.605 % at tt /
       ss_cold / ff_hot (CI run). The rows keep their natural order. The
       saturation bench, also read on line 0, moved from 0.532 / 0.259 /
       0.800 % to 0.778 / 0.625 / 0.952 %, and the start-up bench from
       0.269 / 0.058 / 0.493 % to 0.448 / 0.350 / 0.583 %.
   * - fpn, second frame at ff_hot
     - With the first frame mended, the second frame after the flush read
       1.542 mV on sample 5 at ff_hot, above the 1.5 mV limit (0.59 to
       1.24 mV on the other 14 runs, CI run).
     - A single line's FPN grows with the time since its pixels' last reset,
       alike at the three corners: 0.17 to 0.32 mV on line 0, 25 us after
       its flush, and 0.74 to 3.20 mV on the lines of the second frame, 400 us
       after their reset. The spread of each output against 2 (Vrst - Vsig)
       at the column lines stays under 0.37 mV rms, so the pattern builds up
       in the pixels between reset and read.
     - Not mended. The fpn and fpn_second_frame rows stand in
       signoff/pending with this figure.
