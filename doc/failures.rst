Design failures
===============

Each failure met while the first cut of the slice was built, with its cause and
its fix. Figures come from schematic simulations at the corner named; block
bench runs are marked as such.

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
