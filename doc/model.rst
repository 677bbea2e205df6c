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
             + \dfrac{Q_p}{C_{fp}} - \dfrac{Q_n}{C_{fn}} - \dfrac{N\,V_{os}}{A_0}}
             {1 + N / A_0 - \partial(Q_p/C_{fp} - Q_n/C_{fn})/\partial V_{out}}

where V_x is the crowbar level, the capacitance-weighted mean of the two samples, and
N = 1/beta = (Cf + Cs + Cpb)/Cf is the noise gain of equation 4.8, averaged over the two
sides. The denominator is the finite-gain form of equation 4.7. The offset enters as in
the thesis (Vbus replaced by Vbus + Vos), and the offset-compensated reset leaves only its
residue Vos/A0 times the noise gain. V_os is the input difference that the amplifier deck
reads in unity gain, A0/(1 + A0) of the amplifier's own offset.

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
at the sampling edges. VCMS_EN is low in every column slot, where the keeper holds VCMS on
VCM. A floating pair (top and bottom plate of one capacitor) moves by the
charge of its bottom switch and by the moves of every net coupled to it, over the pair's
capacitance to the other nets. The signal pair is followed from SHS opening to the reset
edge, the reset pair from SHR opening to its column reset. Couplings that carry the output (a bus to the opposite
output or far plate) are solved with it.

The charge of a top-plate bus switch, of AMP_RST, of CFR and of the FB gate is the same on
both sides, so it cancels in OUTP - OUTN up to the Cf mismatch. The couplings do not
cancel. The largest term is XFER[k], which couples 0.43 fF into BUSP and 0.59 fF into
BUSN in the drawn array (-0.8 to -1.2 mV at the output with the parameter files of
this revision).

Noise
-----

The noise is referred to the column line (divided by Cs/Cf) and added as independent
terms. The OTA densities and the column noise come from block simulations at 70 C, the
temperature of the noise row. In reset the OTA holds both buses in unity gain, so its
differential white noise on the buses has the power

.. math::

   \overline{v_{d}^2} = S_w \frac{\pi}{2} f_t

where S_w is the input-referred white density and f_t the unity-gain frequency. When
AMP_RST and CFR open, this noise and the kT/C of the reset switch are frozen on the
buses. The transfer carries a bus level to the output with the noise gain after reset
(section 4.4 of the thesis, footnote)

.. math::

   G_1 = 1 + C_{pb}/C_f

and not with 1. The top plates also sample the buses held by the OTA, so each bottom-plate
sampling edge freezes half of the differential noise on its capacitor. The 1/f part of
the OTA noise is common to the sampling, reset and transfer instants, which lie within
one line, so the offset storage removes most of it. It is counted once, in the transfer.

==================== ==================================================================
Term                 Model
==================== ==================================================================
sampling kT/C        kT/Csig + kT/Crst (equation 4.13)
pixel and load       .noise of pixel3t and column_load with one signal capacitor whose
                     top plate is held by a source, weighted by 2 (1 - cos 2 pi f T)
                     for the two samples 8 us apart
OTA at sampling      v_d^2 / 4 on each of Csig and Crst
OTA thermal          equation 4.16, noise bandwidth pi/2 beta f_t, beta = Cf/(Cf + Cs
                     + Cpb)
OTA 1/f              equation 4.17, f_min = 1/T_obs with T_obs = 15 clocks (3.75 us),
                     from the offset storage (end of slot clock 3) to the output edge
                     (end of slot clock 18)
amplifier reset      G1^2 (2 kT/(Cf + Cpb) + v_d^2)
Cf far plates        kT/C of the two far plates when CFR opens
==================== ==================================================================

The CMFB capacitors carry only the output common mode, so their kT/C does not reach
OUTP - OUTN and is left out. Like the noise bench, this is an estimate, because the
clocked circuit has no periodic noise analysis in ngspice.

Parameters
----------

The model bench (benches/model.py, bench model of signoff/nipcast.toml) runs the block
decks of benches/model at its corner and writes $SIGNOFF_DIR/parameters.json. The OTA
and column noise decks run at 70 C at every corner. model/nipcast/parameters.py reads
the file and raises ParameterError, with the file name, on a missing or unreadable file,
a file that is not JSON or lacks its format line, and a missing or non-numeric parameter.

================================ ======= =================================================
Parameter                        Unit    Block deck
================================ ======= =================================================
ota_gain, ota_ugf                V/V, Hz amplifier.sp: ota with bias, held cmfb, Cf and
                                         0.5 pF loads, AC
ota_vos, cm_error                V       the same, operating point
vcms_offset, vcm                 V       vcms_buffer and bias, operating point
ota_white, ota_flicker           V2/Hz,  .noise of the same deck, input-referred, split at
                                 V2      1 kHz and 1 MHz into a + b/f
column_level                     V       column.sp: pixel3t and column_load, photodiode
                                         at VDD - 0.35
column_noise_noise_temp          V       the same, .noise at 70 C
unit_cap                         F       switches.sp: one 7.7 um cap_mim_m3_1, AC
charge_top, charge_reset,        C       switches.sp: kit devices of sc_array's sizes
charge_cfr, charge_fb                    opened by kit buffers, charge left on the plate
charge_bottom_0, _slope          C, C/V  bottom_switch.sp: two columns, each a pixel3t
                                         and column_load feeding the bottom switch, at
                                         the reset level and 0.3 V under it
bus_cap_p, bus_cap_n             F       bus.sp: extracted sc_array with the ota inputs,
                                         taps open
couplings                        F       capacitors of sc_array in $SIGNOFF_NETLIST
================================ ======= =================================================

The model takes the unit counts (four for Csig and Crst, two for Cf), the observation
time, the output gate share and the VCMS_EN window as constants of
model/nipcast/readout.py. tests/test_model.py checks them against circuits/sc_array.spice,
the decks, rtl/sequencer.sv, the clock of benches/slice_harness.inc and the output reading
of measure/figures.py.

Values of the runs named under Agreement (model bench of this revision, block decks on
the schematics, bus capacitance and couplings from the extracted array). ota_white is
taken at the corner's own temperature:

=========================== ========== ========== ==========
Parameter                   tt         ss_cold    ff_hot
=========================== ========== ========== ==========
ota_gain (dB)               77.0       77.1       76.9
ota_ugf (MHz)               2.78       2.70       3.01
ota_white (nV/rtHz)         71.8       65.8       81.1
ota_white at 70 C           79.6       78.2       81.1
ota_flicker (1e-10 V2)      1.09       1.08       1.11
vcms_offset (mV)            -0.12      1.27       -2.08
cm_error (mV)               -1.30      1.40       -4.56
unit_cap (fF)               123.2      140.8      107.0
Csig of column 0 (fF)       518.8      588.9      454.0
Cf, P side (fF)             259.5      294.5      227.1
Cpb, P and N side (fF)      160.8,     162.1,     159.7,
                            153.9      155.3      152.9
G1                          1.607      1.539      1.689
charge_top (fC)             -0.582     -0.496     -0.678
charge_reset (fC)           -1.34      -1.14      -1.55
charge_bottom_0 (fC)        -1.022     -0.922     -1.102
charge_bottom_slope (fC/V)  0.562      0.588      0.512
column_noise at 70 C (uV)   185        175        197
=========================== ========== ========== ==========

Agreement
---------

The bench reads line 0 of the slice on transistors, with the light of each pixel drawn
from a fixed seed (seed 4, 0 to 0.9 of the full-scale drop), and feeds the column levels
10 ns ahead of the SHS_BUS and SHR_BUS edges to the model. agreement_mv is the rms over
the 16 columns of model minus transistors, so an offset common to the row counts in full.
Figures of ``signoff sim signoff/nipcast.toml model --corner C`` runs of this revision
(extracted array, every other block from its schematic):

=========== ============== ================================ ============================
Corner      agreement_mv   Model minus transistors (mV)     ngspice analysis of the row
=========== ============== ================================ ============================
tt          0.359          -0.19 to +0.59                   259 s
ss_cold     0.257          -0.36 to +0.41                   248 s
ff_hot      0.555          +0.22 to +0.72                   238 s
=========== ============== ================================ ============================

The limit is 3.0 mV. On the revision before this one, whose one-slot flush started line 0
15 us earlier, the model read 0.7 to 2.4 mV below the transistors at tt and ss_cold, an
offset common to the row. Line 0 now starts in the settled state of the later lines
(doc/failures.rst, Flush), and the residue is a few tenths of a millivolt, lowest on the
brightest columns, where the model's gain of 1.9975 to 1.9980 (transfer records below)
counts most. On an earlier revision (the array with minimum-width bus switches), the
block simulations of the bottom switch fed by the pixel follower and column load, in
place of an ideal source, moved the offset by about -0.04 mV at tt. That comparison was
not run again.

The row deck saves the plates of columns 4 and 6. At tt they show four ways in which the
slice departs from the levels that the model assumes. Levels at the sampling edges are
read 10 ns ahead of the edge, as the bench reads the columns, and levels at the column
reset and output edges are read at the edge. The third item was read on the CI run of
this revision, the other three on the revision before it and not read again:

- VCMS dips by 60 mV within 1 ns of the SHS edge and is back within 1 mV of its level
  105 ns later, before the reset edge. The signal pairs fall by about 21 mV as SHS opens
  (columns 4 and 6), and their couplings to the reset plates, which hang on VCMS, pull it
  down. The model holds VCMS still.
- The bus common mode sits 10 to 11 mV below VCM + cm_error at the sampling edges, 14 to
  15 mV below it at the column resets and 4 to 20 mV below it at the output edges (4 mV
  at column 0, 19 to 20 mV from column 7 on).
- At the signal edge of line 0, each reset bottom plate holds the level left by the
  last slot of the flush (0.7436 and 0.7401 V), not the reset level that the model gives
  it (0.7545 and 0.7433 V).
- At the output edge the top plates stand 5.7 to 5.9 mV below their buses, because the
  falling XFER gate already drives charge through the taps.

On the array with minimum-width bus switches, putting the measured plate, bus and output
levels in place of the model's levels moved the model's plate and bus term by -1.25 and
-1.27 mV on the two columns, away from the transistors. That substitution was not run
again.

Noise against the noise bench
-----------------------------

The noise bench (benches/noise.sp) holds each phase in .noise and reports the sampling,
reset and transfer phases. The model's terms fall into the same three groups: sampling
(kT/C, pixel and load, OTA at sampling), reset (amplifier reset, Cf far plates) and
transfer (OTA thermal and 1/f). Both are at 70 C and referred to the column line, in uV
rms. The model figures come from ``make model-noise`` on the parameter files of the runs
under Agreement, the bench figures from ``signoff sim signoff/nipcast.toml noise --corner
C`` runs of this revision (transistors, extracted array), split by device with the
per-device tables of those runs:

=========== ======================= ======================= ======================= ===============
Corner      Sampling, model/bench   Reset, model/bench      Transfer, model/bench   Total
=========== ======================= ======================= ======================= ===============
tt          257.6 / 196.1           202.4 / 167.6           159.3 / 195.9           364.3 / 323.9
ss_cold     244.0 / 183.8           187.7 / 150.2           152.9 / 181.3           343.7 / 298.7
ff_hot      273.9 / 209.5           221.9 / 187.5           170.5 / 213.1           391.6 / 352.8
=========== ======================= ======================= ======================= ===============

Every group differs by more than 10 %. By device at tt:

============================== ======== ======== ==============================================
Part                           Model    Bench    Reason
============================== ======== ======== ==============================================
pixel, load and bias           185.1    179.0    The model's deck holds the top plate on a
(sampling)                                       source. With the top plate on 0.4 to 0.9 pF
                                                 instead, the same deck gave 117 to 145 uV
                                                 on the revision before this one (not run
                                                 again).
sampling switches              135.1    49.1     The model takes kT/Csig with both plates on
                                                 AC ground. In the bench the column and the
                                                 bus are held by the follower and the OTA only
                                                 within their bandwidths, so Csig is in series
                                                 with the column and bus capacitances and
                                                 keeps part of the switch noise.
OTA at sampling                117.7    62.8     The same series division, seen from the bus:
                                                 above the column's bandwidth the bottom plate
                                                 follows the top plate.
OTA at reset                   133.7    138.5    Within 10 %.
reset switches and far plates  151.9    90.5     The AMP_RST switch also joins the bus to the
                                                 output and its next-stage load, so its noise
                                                 divides between the two. The model freezes
                                                 kT/(Cf + Cpb) on the bus.
CMFB at sampling and reset     none     7.3,     Left out of the model.
                                        28.3
OTA in the transfer            159.3    192.9    The bench integrates 1/f from 1 kHz, with no
                                                 offset storage (about 45 uV more). The rest
                                                 is the loop's bandwidth beyond the first-order
                                                 pi/2 beta f_t and was not split further.
switches in the transfer       none     35.8     The taps and the crowbar in the loop, left out.
============================== ======== ======== ==============================================

Devices outside these groups (the dark columns' source resistor, the reference resistor
and the VCMS buffer) give 6.3 uV at tt in the sampling phase, which is counted with
pixel, load and bias, and under 1.2 uV in the reset and transfer phases, which is left
out.

The model is therefore the higher of the two estimates by 11 to 15 % in total, and the
bench, which keeps the real impedances of each held phase, is the one that the noise row
judges.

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
tt          1.99762 to 1.99787  0.0000  0.501                           300 mV, column 0
ss_cold     1.99778 to 1.99800  0.0000  0.411                           300 mV, column 0
ff_hot      1.99747 to 1.99774  0.0000  0.611                           300 mV, column 0
=========== ================== ======== =============================== ===============

The model is linear in the column levels: its capacitors are linear, and the bottom
switch charge is taken as a straight line of the column level. Its nonlinearity is
therefore zero and says nothing about the slice, whose readout bench gives 0.023 to
0.060 % on transistors.

Noise at 70 C by term (``make model-noise``), uV rms at the column line:

=========== ======= ======= ======= ======= ====== ======= ====== =======
Corner      kT/C    Pixel   OTA at  OTA     OTA    Reset   Cf     Total
                            sampl.  therm.  1/f
=========== ======= ======= ======= ======= ====== ======= ====== =======
tt          135.1   185.1   117.7   158.0   20.2   180.4   91.7   364.3
ss_cold     126.8   174.6   114.0   151.6   19.9   166.6   86.5   343.7
ff_hot      144.4   196.5   124.6   169.2   21.0   199.3   97.5   391.6
=========== ======= ======= ======= ======= ====== ======= ====== =======

Every total meets the 600 uV limit and the 400 uV stretch row. With G1 and the OTA
noise at sampling, the model's total on the parameter files of the revision before this
one rose from 327.6, 309.5 and 350.4 uV to 362.4, 342.1 and 389.5 uV.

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
