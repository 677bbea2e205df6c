Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working concrete cases by hand and from device look-ups. A
second reading of the plan added cases 11 and 12. The table keeps the result:
each case, how badly it would hurt, the fix taken into the plan or the design,
and the bench or figure that shows it. A row whose bench is not built yet says
so and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A uniform 300 mV row pushes 2.4 pC through the top-plate reference
       between the two top-plate edges. A class-A reference recovers in 6 to
       11 us and leaves 5 to 35 mV at the reset edge, which reaches every
       output of the row twice.
     - Blocks readout at every corner, shows as row banding
     - Separate top-plate reference VCMS from a follower of VCM
       (vcms_buffer), on only while LOAD_EN is asserted and held at VCM
       otherwise. The plan named a class-AB stage. The first cut is a
       single-stage follower that sources and sinks up to 3 uA with 22 to
       25 uS, above the 1.5 uA and 20 uS asked. SHR closes after ROW_RST falls.
     - readout bench, row 1 at uniform full scale (rows readout_tt, readout)
   * - 2
     - The first line after the flush never reaches full scale at ss_cold when
       light falls during the whole line, and reading the column at SHS
       instead of SHS_TOP shifts the reference.
     - Breaks the readout bench
     - Bench light pulses end before SHS_TOP opens. Column levels are read at
       the opening edges of SHS_TOP and SHR_TOP. Columns above 300 mV are not
       judged and the column after the over-range one is.
     - readout bench (rows readout, gain, nonlinearity)
   * - 3
     - HOLD asserted after the sampling edge leaves part of the charge on Cs,
       so only about half of the settling error shows.
     - Breaks the settling bench
     - HOLD is a clock enable of the sequencer, asserted in clock 18, and the
       figure is the output move over the next 10 us with XFER held closed.
     - settling bench at ss_cold (row settling)
   * - 4
     - With the switches held in the transfer phase, the bus, the crowbar node
       and the CMFB node are defined only by stored charge, so the operating
       point can put the OTA at a rail.
     - Breaks the stability and noise benches
     - Bench-only 1 GH inductors tie each such node to its held-phase value.
       The decks print the common modes and print no figure when one lies more
       than 20 mV from VCM.
     - stability and noise benches (rows pm_diff, pm_cmfb, noise)
   * - 5
     - The switched-capacitor CMFB starts from power-up with empty capacitors,
       so the output common mode is about 0.25 V off at column 0.
     - Breaks the first line after power-up
     - PHA and PHB alternate with AMP_RST closed through wake-up, flush and
       row sampling, ten refreshes or more before column 0.
     - startup bench, CMFB charge started at either rail (row startup)
   * - 6
     - A regular pfet_01v8 input pair needs about 1.05 V of source-gate voltage
       at 0 C, which leaves the tail no headroom at 1.7 V.
     - Blocks settling and readout at ss_cold
     - Input pair pfet_01v8_lvt. The stability bench prints the tail
       source-drain voltage.
     - stability bench figure tail_vsd_v; rows settling and readout at ss_cold
   * - 7
     - The power table divided only the load energy by 80 us. Counted by the
       rule for every static current, the total is 23 uW, not 19.
     - Stretch row only
     - Budget recomputed with the VCMS buffer. The 20 uW stretch row is
       stated as missed by the budget.
     - readout bench figure power_uw (rows power, power_stretch)
   * - 8
     - The amplifier reset shorts Cf, so the OTA offset reaches the output as
       (1 + Cs/Cf) Vos and its 1/f noise is not double sampled.
     - Accuracy of real parts, noise margin
     - The offset is common to every column and is stated as a black-level
       offset. The dark bench prints the dark mean of each sample. Input pair
       and folding sinks have 20 um2 or more.
     - dark bench figure dark_mean_mv; noise bench
   * - 9
     - DC gain was set at ss_cold only. At ff_hot it falls to about 66 dB and
       the finite-gain error grows to 1.3 mV.
     - Readout margin
     - 70 dB or more of DC gain at every corner.
     - readout row at ff_hot
   * - 10
     - The CI time estimate left out the planted faults, which rerun their rows
       at every corner.
     - CI time on small machines
     - Faults are aimed at the shortest bench that catches them. The
       sequencer clock stays inside the XSPICE domain. Each bench's CPU time
       is printed by every CI run.
     - CI log
   * - 11
     - Row 1 exists to expose the VCMS residue at uniform full scale. A light
       set for 300 mV at typical can give 306 mV at another corner, so every
       column of row 1 falls out of the judged range and the row passes on
       row 0 alone.
     - Hides case 1 at the corners
     - The row 1 light is set for each corner (by supply) to give a 290 to
       300 mV column drop, and the readout figures are not printed unless
       every column of row 1 lies in that range.
     - readout bench at every corner, project row row1_judged
   * - 12
     - If HOLD were captured by a flip-flop that then gated the sequencer, the
       edge that samples HOLD would still end the transfer, and the settling
       figure would read about half of the real error.
     - Breaks the settling bench
     - HOLD is a clock enable: a clock edge that samples HOLD high changes no
       register and no output. The settling figure is not printed unless
       XFER of the column is still asserted 10 us after the sampling edge.
     - settling bench at ss_cold, project row hold_keeps_transfer; the
       sequencer's own testbench (row sequencer_bench), which raises HOLD in
       clock 18 of every column of a line and checks that no output moves
       (0 failures over 4598 clocks in the sequencer bench of this revision)

Second cut: offset-compensated reset
------------------------------------

The offset-compensated reset was reviewed against the specification and the
first-cut netlists in the same way. Its cases are numbered from 13. Two repairs
found in the review of the first cut's runs follow them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - With each Cf's far plate on VCM during row sampling, VCM follows part of
       every bus movement and is also the CMFB reference, so a bright row
       leaves the bus common mode higher at the signal edge than at the reset
       edge, and the offset-free transfer puts 4 to 8 mV on every output.
     - Breaks readout at full scale
     - Cf stays shorted through FB with the amplifier in reset during row
       sampling. The far plates leave the outputs only in the column reset,
       where CFR joins them to each other. The VCMS follower, whose input pair
       kicks VCM when it starts, is enabled three slots ahead of each line, and
       the CMFB is held in phase b from before the signal bus window to past
       the reset sampling edge, so both edges see one stored common mode.
     - readout bench row 1 at every corner (rows readout, readout_tt,
       row1_judged)
   * - 14
     - Taken from the amplifier alone, the top-plate charge of 12 saturated and
       4 full-scale pixels after a dark row slews BUSP for about 4 us and
       leaves 1.4 to 3.4 mV at the four in-scale outputs.
     - Loses the readout margin
     - The VCMS follower takes the bulk of the charge (Csig top plates on VCMS
       for line clocks 0 to 10, Crst top plates for 0 to 42), and the buses
       get the top plates for 12 clocks (3 us) before each sampling edge. The CMFB is refreshed
       in the column reset and not in the transfer, so a clipped saturated
       transfer does not carry its common mode into the next column.
     - saturation bench at every corner (project row saturation)
   * - 15
     - No phase charges the top plates before line 0, so they start at 0 V
       and the first row drags VCM by about 45 mV at ss_cold.
     - Breaks readout and start-up at ss_cold
     - Each of the four flush slots resets one row with its ROW_SEL and
       LOAD_EN, then closes SHS_TOP, SHR_TOP, SHS and SHR.
     - startup and readout benches at ss_cold; the flush edges of the buffered
       outputs are judged against the datasheet's Wake and flush table by the
       sequencer bench's co-simulation (row sequencer_cosim_edges)
   * - 16
     - A single nfet as FB is in weak inversion at the top of the output range
       at ss and 0 C, and its resistance with Cf puts a pole near the loop
       crossover. A stability run held at VCM would not see it.
     - Breaks settling and stability at ss_cold
     - FB is an lvt transmission gate with FB_N from the sequencer: at most
       8 kOhm from 0.4 to 1.15 V at ss, 0 C and 1.7 V (DC sweep of the gate).
       The stability bench also runs at a 600 mV differential output and
       reports the worse margin.
     - stability bench at every corner, figures pm_diff_fs_deg and
       pm_cmfb_fs_deg (rows pm_diff and pm_cmfb); settling bench at ss_cold
   * - 17
     - FB closing in clocks 5 to 19 and AMP_RST in clocks 0 to 3 switch on the
       same edge, so during the buffer skew the outputs and both buses are tied
       together.
     - Breaks the non-overlap of the phases
     - FB opens at the start of each column slot, and AMP_RST and CFR close
       one clock later (clocks 1 to 3). Clock 4 separates CFR from FB again.
       FB stays closed through clock 19, one clock past the sampling edge.
     - the sequencer bench's co-simulation of the buffered outputs at tt, whose
       every edge lies within 5 ns of its clock in the datasheet's tables (row
       sequencer_cosim_edges); the sequencer's own testbench (row sequencer_bench), which checks one
       clock between CFR and FB and between AMP_RST and FB in every column
       slot of a frame (0 failures in the sequencer bench of this revision)
   * - R1
     - In the settling bench at ss_cold the output still moved 0.31 mV between
       3.5 us and 12 us after XFER15 rose, with the output common mode drifting
       from 778 to 760 mV.
     - Readout and settling margin
     - The phase b switch between a refresh capacitor and the high output ran
       in weak inversion near 1.05 V, so the refresh plate trailed the output.
       Phase b now falls in the column reset, where the outputs are at the bus
       level.
     - settling bench at ss_cold (row settling: 0.0009 mV on the schematic in
       the CI run of the second cut, 0.0064 mV on the extracted array in the
       CI run of the drawn array)
   * - R2
     - The noise deck read its totals from the plot names noise2 and noise4,
       which an added analysis would shift.
     - Wrong noise figure after an edit
     - Each total is taken from the current plot right after its own analysis,
       and the spectrum from the plot before it.
     - noise bench at every corner (row noise); a scratch copy with an added
       op, ac and two noise analyses ahead of them gave the same totals
   * - R3
     - With the drawn array the readout read 1.10 / 0.91 / 1.36 % at tt /
       ss_cold / ff_hot, with a gain of 2.023 (runs of signoff sim on the
       first layout, extracted).
     - Readout limit at tt and ff_hot
     - The Crst top plates floated while Csig was sampled and coupled the
       signal into it through the 15.8 fF between the two top plates of a
       column. SHR_TOP now holds them on VCMS from line clock 0.
     - readout bench at every corner on the extracted array (rows readout,
       readout_tt, gain: 0.569 / 0.589 / 0.628 %, gain 1.998 in the CI run
       of the drawn array)
   * - R4
     - Every row read 3 to 4 mV low at the output, worst in columns 13 to 15
       (scratch runs of the edited sequencer on the first layout, extracted).
     - Readout margin
     - VCMS lay next to BUSP alone and XFER off the column's axis. The VCMS
       and VSS tracks are exchanged and XFER runs on the axis. The rest of the
       offset (1.6 to 3.0 mV) stands in doc/failures.rst.
     - readout and dark benches on the extracted array (rows readout and
       dark_error in the CI run of the drawn array)

Third cut: power and noise
--------------------------

The third cut spends less current where it bought nothing and judges the power of the
whole slice with its logic. It was reviewed against the specification and the plan in
the same way, and its cases are numbered from 18. Three repairs found in the runs of the
cut follow them. Slice figures come from ``signoff sim`` runs on the extracted array
(this revision unless a row names the revision before), block figures from the block
benches on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - A tail cut by a quarter at ss, 0 C and 1.7 V slows the reset loop into
       8.3 pF of top plates a bus, so the 3 us bus window leaves 7.8 % of the
       VCMS-to-bus step instead of 3.3 %. The step differs between BUSP and
       BUSN by the amplifier offset, and a 3-sigma offset (9 mV) leaves about
       1.3 mV common to the row at the output.
     - Readout margin, 1 % limit at 3 sigma
     - The tail keeps its 2.19 uA. The folding sinks are four W=0.74 L=6 units
       a side, with a gm of 17.2 uS against 18.1 uS for the pair at tt, and
       about the second cut's gate area on the CMFB node.
     - reset_loop block bench with amp_offset=0.009 at tt / ss_cold / ff_hot:
       BUSP - BUSN residue 0.017 / 0.008 / 0.011 mV (0.05 mV target, met),
       time constant 0.62 / 0.67 / 0.38 us (0.58 us target at ss_cold,
       missed, in signoff/pending); row dark_error, 0.682 % worst of 5
       samples at tt over eight dark lines
   * - 19
     - A next-stage load connected only from clock 5 is off when AMP_RST
       opens, so the outputs hold less capacitance in the column reset and its
       noise rises by 1.21 to 1.37 times.
     - Noise target and stretch margin
     - SMP connects each output's 0.5 pF from the middle of clock 0 to the
       sampling edge, and SMP_RST joins the two capacitors in the second half
       of clock 19. The column-reset .noise runs with the load connected.
     - switched load in every slice bench; noise bench column reset 168 / 150
       / 188 uV, total 324 / 299 / 353 uV (rows noise and noise_stretch); the
       sequencer's own testbench checks SMP and SMP_RST in both halves of
       every clock (0 failures over 4598 clocks)
   * - 20
     - At a quarter of the current the column falls at about 0.5 V/us, so a
       light pulse that ends just before SHS_TOP leaves charge for the top
       plates after they leave VCMS, which the output branches slew until
       well into the bus window.
     - Breaks readout on a bench that follows the plan
     - The bench light runs from 0.25 to 1.7 us into the line and stops on the
       photodiode. The readout and saturation benches refuse a run in which a
       judged column moves more than 10 mV between SHS_TOP and SHS_BUS. The
       0.1 mV of the plan refused every run, because dark columns move 1 to
       2.3 mV from photodiode leakage and the bus kick.
     - readout bench, largest judged move 1.0 / 1.2 / 2.0 mV; saturation
       bench 4.5 / 2.4 / 9.8 mV, so the ff_hot run lies 0.2 mV from refusal
   * - 21
     - VCMS_EN rising three clocks before the line falls inside column 15's
       transfer, two clocks before its sampling edge, and the sequencer's
       outputs then cannot equal the second cut's at every clock.
     - Minor, an unbenched kick on column 15
     - VCMS_EN rises in clock 19 of slot 19 of the line before, after column
       15's sampling edge. The follower starts without a keeper: its input
       wells are on VDD, its pair is W=4 L=1, and a transmission gate holds
       the line at VCM while it is off.
     - sequencer testbench, every output at every clock (0 failures); edge
       comparison in every slice bench; readout bench, column 15 of row 1 at
       full scale 0.142 / 0.141 / 0.130 %; vcms_step at the corner crossings
       (``make crossings``): VCM and VCMS within 0.1 mV of a follower started
       15 us ahead but at ff, 70 C, 1.9 V with rc high, 0.10 and 0.22 mV
       (target missed, in signoff/pending)
   * - R5
     - With VBN behind 250 kOhm and 4 pF, the saturation row read 2.08 % at
       ss_cold, and readout 0.86 to 0.88 % at every corner with row 1 3.3 to
       3.7 mV high (runs of the revision before).
     - Saturation limit at ss_cold, readout margin
     - The sixteen column loads kicked the filtered VBN by 6 mV at the pixel
       reset, which moved the output common mode between the two sampling
       edges. VBN has no filter. At a quarter of the column current its noise
       no longer counts in the sampled noise.
     - saturation 0.778 / 0.625 / 0.952 %, readout 0.450 / 0.356 / 0.605 %
   * - R6
     - After a start with the CMFB charge at the high rail, the start-up row
       read 3.17 % at ss_cold with the VBN filter and 4.54 % without it (runs
       of the two revisions before).
     - Start-up limit at ss_cold
     - The refresh plates sat above 1.5 V, where the nfet bottom-plate
       switches stay off at ss and 0 C. The four switches are transmission
       gates with local phase inverters.
     - startup bench from either rail, 0.448 / 0.350 / 0.583 %
   * - R7
     - With a VCMS follower tail of three units, a saturated row at ff_hot left
       VCMS 47 mV low when the signal plates left it, and the recovery moved a
       lit column by 12.3 mV, so the saturation bench refused the run at
       ff_hot (run of the revision before).
     - No saturation figure at ff_hot
     - The tail is five unit sources. The follower then takes 1.82 uW
       against its 1.1 uW target.
     - saturation bench at ff_hot, 0.952 % (1 % limit met, 0.7 % target of
       the cut missed, in signoff/pending); power bench
   * - R8
     - At ss_cold a minimum-width bus switch reached 4 MOhm and left its top
       plate 1.7 mV off its bus (30 mismatch samples).
     - FPN at ss_cold
     - Bus switches W=1 L=0.15.
     - plate_settling, 0.0062 mV worst of 30; fpn at every corner
   * - R9
     - Rows 1 to 3 were flushed unselected, and each photodiode stepped when
       its follower first turned on.
     - First-frame FPN
     - Four flush slots, each resetting one selected row.
     - dark bench, CI run: first frame 0.446 / 0.393 / 0.645 mV
   * - R10
     - The datasheet gave the one-pixel bench's next-frame dark level (10.7 to
       53.2 mV) for a pixel that stays dark.
     - Next stage's input range
     - The slice's dark bench figure stands beside it.
     - dark bench, second frame: 51 to 218 mV
