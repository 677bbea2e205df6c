Readout model
=============

The Python model (model/nipcast/readout.py) predicts OUTP - OUTN of every column of a
row from the column levels sampled at the two sampling edges and from one parameter
file. It follows the charge amplifier of Y. Degerli, "Study and modelling of noise and
design of readout circuits in CMOS active pixel image sensors" (doctoral thesis, 2000),
chapter IV, taken fully differential with the crowbar and the offset-compensated reset
of this slice. Each figure on this page comes from the model, unless it is marked as a
transistor figure. The transistor figures come from the extracted array with every other
block on its schematic.

Transfer
--------

Each side of the crowbar is one charge island at the output edge: BUSP with the signal
top plate of column k, and BUSN with its reset top plate. Charge conservation on each
island, as in equations 4.3 and 4.4 of the thesis, gives

.. math::

   V_{out} = \frac{\dfrac{C_{rst}}{C_{fn}}(V_{rst} - V_x) - \dfrac{C_{sig}}{C_{fp}}(V_{sig} - V_x)
             + \dfrac{Q_p}{C_{fp}} - \dfrac{Q_n}{C_{fn}} - \dfrac{N\,V_{os}}{1 + A_0}}
             {1 + N / A_0 - \partial(Q_p/C_{fp} - Q_n/C_{fn})/\partial V_{out}}

where V_x is the crowbar level, the capacitance-weighted mean of the two samples, and
N = 1/beta = (Cf + Cs + Cpb)/Cf is the noise gain of equation 4.8, averaged over the two
sides. The denominator is the finite-gain form of equation 4.7. The offset enters as in
the thesis (Vbus replaced by Vbus + Vos), and the offset-compensated reset leaves only its
residue Vos/A0 times the noise gain.

Csig and Crst are four units of cap_mim_m3_1 and Cf two, each with the wiring that the
extraction puts in parallel (about 26 fF beside each sampling capacitor and 13 fF beside
each Cf). Cpb is the bus capacitance read by an AC block simulation, less Cf.

Q_p and Q_n hold the plate and bus parasitics and the switch charge:

- every extracted coupling from the island to another net, times that net's move between
  the island's freezing edge and the output edge (the bus part freezes when AMP_RST and
  CFR open, each top plate at its own sampling edge);
- the charge that the opening switch leaves on its plate (equations 4.9 to 4.12), from a
  block simulation of the kit device driven by a kit buffer.

The model gives every net of the array a level at the four instants of a column's readout
(signal edge, reset edge, column reset, output edge). Control lines sit at 0 or the
supply, the line that makes an instant at half supply, and XFER[k] at 90 % of the supply
at the output edge, where the benches read the output. VCMS carries the follower's offset
while it is enabled. A floating pair (top and bottom plate of one capacitor) moves by the
charge of its bottom switch and by the moves of every net coupled to it, over the pair's
capacitance to the other nets. The signal pair is followed from SHS opening to the reset
edge, the reset pair from SHR opening to its column reset. Couplings that carry the output (a bus to the opposite
output or far plate) are solved with it.

The charge of a top-plate bus switch, of AMP_RST, of CFR and of the FB gate is the same on
both sides, so it cancels in OUTP - OUTN up to the Cf mismatch. The couplings do not
cancel. The largest term is XFER[k], which couples 0.43 fF into BUSP and 0.59 fF into
BUSN in the drawn array (-0.8 to -1.2 mV at the output with the parameter files of the
second cut, whose array is the same).

Noise
-----

The noise is referred to the column line (divided by Cs/Cf) and added as independent
terms:

==================== ==================================================================
Term                 Model
==================== ==================================================================
sampling kT/C        kT/Csig + kT/Crst (equation 4.13)
pixel and load       .noise of pixel3t and column_load with one signal capacitor,
                     weighted by 2 (1 - cos 2 pi f T) for the two samples 8 us apart
OTA thermal          equation 4.16, noise bandwidth pi/2 beta f_t
OTA 1/f              equation 4.17, f_min = 1/T_obs with T_obs = 3.75 us from the
                     offset storage to the output edge
amplifier reset      2 kT/(Cf + Cpb) frozen on the buses, times ((Cf + Cpb)/Cf)^2, and
                     the OTA white density over its unity-gain bandwidth
Cf far plates        kT/C of the two far plates when CFR opens
==================== ==================================================================

The CMFB capacitors carry only the output common mode, so their kT/C does not reach
OUTP - OUTN and is left out. Like the noise bench, this is an estimate, because the
clocked circuit has no periodic noise analysis in ngspice.

Parameters
----------

The model bench (benches/model.py, bench model of signoff/nipcast.toml) runs the block
simulations at its corner and writes $SIGNOFF_DIR/parameters.json. The OTA and column
noise simulations run at 70 C at every corner. model/nipcast/parameters.py reads the
file and raises ParameterError, with the file name, on a missing or unreadable file, a
file that is not JSON or lacks its format line, and a missing or non-numeric parameter.

================================ ======= =================================================
Parameter                        Unit    Block simulation
================================ ======= =================================================
ota_gain, ota_ugf                V/V, Hz ota with bias, held cmfb, Cf and 0.5 pF loads, AC
ota_vos, cm_error                V       the same, operating point
vcms_offset, vcm                 V       vcms_buffer and bias, operating point
ota_white, ota_flicker           V2/Hz,  .noise of the same deck, input-referred, split at
                                 V2      1 kHz and 1 MHz into a + b/f
column_level                     V       pixel3t and column_load, photodiode at VDD - 0.35
column_noise_noise_temp          V       the same, .noise at 70 C
unit_cap                         F       one 7.7 um cap_mim_m3_1, AC
charge_top, charge_reset,        C       kit devices of sc_array's sizes opened by kit
charge_cfr, charge_fb,                   buffers, charge left on the plate
charge_bottom_0, _slope
bus_cap_p, bus_cap_n             F       extracted sc_array with the ota inputs, taps open
couplings                        F       capacitors of sc_array in $SIGNOFF_NETLIST
================================ ======= =================================================

Values of the runs named under Agreement (model bench of this revision, block
simulations on the schematics, bus capacitance and couplings from the extracted array).
ota_white is taken at the corner's own temperature:

=========================== ========== ========== ==========
Parameter                   tt         ss_cold    ff_hot
=========================== ========== ========== ==========
ota_gain (dB)               77.0       77.1       76.9
ota_ugf (MHz)               2.78       2.70       3.01
ota_white (nV/rtHz)         71.8       65.8       81.1
ota_flicker (1e-10 V2)      1.09       1.08       1.11
vcms_offset (mV)            -0.12      1.27       -2.08
cm_error (mV)               -1.30      1.40       -4.56
unit_cap (fF)               123.2      140.8      107.0
Csig of column 0 (fF)       518.8      588.9      454.0
Cf, P side (fF)             259.5      294.5      227.1
Cpb, P and N side (fF)      151.6,     152.4,     151.3,
                            144.8      145.6      144.4
charge_top (fC)             -0.241     -0.200     -0.285
charge_reset (fC)           -1.34      -1.14      -1.55
column_noise at 70 C (uV)   185        175        197
=========================== ========== ========== ==========

Agreement
---------

The bench reads line 0 of the slice on transistors, with the light of each pixel drawn
from a fixed seed (seed 4, 0 to 0.9 of the full-scale drop), and feeds the column levels
10 ns ahead of the SHS_BUS and SHR_BUS edges to the model. agreement_mv is the rms over
the 16 columns of model minus transistors. Figures of the model bench in ``signoff sim``
runs of this revision (extracted array, every other block from its schematic):

=========== ============== ===================================
Corner      agreement_mv   ngspice analysis time of the row
=========== ============== ===================================
tt          1.032          427 s
ss_cold     1.898          426 s
ff_hot      0.304          419 s
=========== ============== ===================================

The limit is 3.0 mV. The row takes all but a few seconds of the bench, and the three
corners ran at once beside other benches. The residue is mostly an offset common to the
row: the model reads every column 0.69 to 1.46 mV lower than the transistors at tt, 1.54
to 2.34 mV at ss_cold and 0.05 to 0.62 mV at ff_hot. Its plate and bus term is -2.1 to
-2.4, -1.6 to -1.9 and -2.7 to -3.1 mV at the three corners. In the second cut the model
read 0.75 to 1.41 mV higher than the transistors. The causes named then, more bottom-switch
charge in the slice than in its block simulation and the drift of the column lines during
the transfer, which the model takes as still, were not measured again on this revision.

Records
-------

``make model-transfer`` and ``make model-noise`` read every parameters.json under
build/signoff/nipcast/spec/model and build/model (the folders of the last sign-off run and
of ``make model-bench CORNER=...``), or under MODEL_PARAMETERS. The figures below come
from the model with the parameter files of the runs named under Agreement, given in MODEL_PARAMETERS.

Transfer over 64 uniform rows, column difference 0 to 300 mV (``make model-transfer``):

=========== ================== ======== =============================== ===============
Corner      Gain (V/V)         NL (%)   Worst error (% of 600 mV)       Where
=========== ================== ======== =============================== ===============
tt          1.99808 to 1.99824  0.0000  0.479                           300 mV, column 0
ss_cold     1.99802 to 1.99820  0.0000  0.395                           300 mV, column 0
ff_hot      1.99810 to 1.99825  0.0000  0.592                           300 mV, column 0
=========== ================== ======== =============================== ===============

The model is linear in the column levels: its capacitors are linear, and the bottom
switch charge is taken as a straight line of the column level. Its nonlinearity is
therefore zero and says nothing about the slice, whose readout bench gives 0.037 to
0.057 % on transistors.

Noise at 70 C, referred to the column line (``make model-noise``), uV rms. The columns
are kT/C of Csig and Crst, pixel follower and column load, OTA thermal and 1/f in the
transfer, amplifier reset, Cf far plates, the total, and the noise bench's total in
``signoff sim`` runs of this revision (transistors, extracted array):

=========== ======== ======== ======== ====== ======= ====== ======= ===========
Corner      kT/C     Pixel    OTA      OTA    Reset   Cf     Total   Bench
=========== ======== ======== ======== ====== ======= ====== ======= ===========
tt          135.1    185.1    157.2    20.1   145.8   91.7   327.6   321
ss_cold     126.8    174.6    150.9    19.8   136.4   86.5   309.5   294
ff_hot      144.4    196.5    168.3    20.9   158.1   97.5   350.4   350
=========== ======== ======== ======== ====== ======= ====== ======= ===========

Every total meets the 600 uV limit and the 400 uV stretch row. The model leaves out the common-mode noise that the amplifier in reset
puts on the buses and the bias noise of the OTA's current sources, both of which the
noise bench holds in its sampling term.

Planted fault
-------------

tests/faults/column_load_minimum_sink.patch replaces the column load's stack with one
device at the kit's minimum size (W=0.42 L=0.15). The figures of this section come from
the second cut, whose load was one unit sink, and were not run again on this revision.
There the fault moved the model's column noise at ff_hot from 275 to 608 uV and its total
from 421 to 687 uV (block simulations of the model bench on the patched netlist, outside
sign-off), and ``signoff run signoff/nipcast.toml --only faults`` gave 505 to 666 uV on
the noise bench, over the limit at ff_hot. These slips were tried first and left the
noise bench under its limit, so they were not taken (signoff sim noise on a patched copy,
uV at tt, ss_cold and ff_hot):

================================================= =========================================
Slip                                              Noise bench
================================================= =========================================
OTA input pair at W=2 L=1, a tenth of its area    454, 414, 491
bias reference diode of one unit                  448, 412, 479
column load sink at L=0.2                         538, 482, 585
column load sink at L=0.15                        550, 492, 598
OTA folding sinks at W=1 L=0.5 or W=0.42 L=1.2    no figure: the bench refuses an
                                                  operating point more than 20 mV from VCM
================================================= =========================================
