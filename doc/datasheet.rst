libhush input driver datasheet
==============================

hush_driver is a fully differential input driver for a SAR ADC, built on the sky130A PDK. It
runs at a differential gain of +1 from a 1 kOhm source and drives the converter's sampling
capacitors, 2 pF per side, through a transmission-gate switch. Input and output common mode are
0.9 V, on a supply of 1.62 V to 1.98 V from -40 C to 125 C.

The amplifier has two stages. The first is a folded cascode with a cascoded nfet_01v8_lvt
input pair. The second is an NMOS common-source stage with its sources on vss, compensated by
Miller capacitors with series resistors and a feedforward transconductor (gmf) from the
input. We call this hybrid Miller-feedforward compensation. Because the second stage is
referred to ground, the Miller capacitor does not carry VDD ripple to the output above the
dominant pole, as it does in a plain PMOS-output Miller stage. The feedforward path lets the
capacitor shrink at the same phase margin, which raises the PGB of the supply rejection. A
continuous-time CMFB amplifier senses
the outputs through 40 kOhm res_high_po resistors and holds their common mode at vcm. The input
resistors (1 kOhm) and the crossed feedback resistors (2 kOhm) are on chip in res_high_po, so
the gain is Rf/(Rs+Rin) with the source's own 1 kOhm.

================  ==================================================  ==========================
cell              contents                                            view in the figures
================  ==================================================  ==========================
hush_bias         reference diode, cascoded mirror legs, five lines   schematic
hush_core         first stage, second stage, CMFB amplifier           extracted layout (C only)
hush_fbnet        Rin and Rf, one res_high_po unit                    schematic
================  ==================================================  ==========================

Every schematic carries junction areas and estimated wire loads. hush_core is drawn
(162.8 um by 194.8 um, from ``make layout``), and every bench simulates Magic's extraction of
it with capacitance only.

.. image:: img/hush_core.png
   :width: 50%

Pins
----

==========  =========  ===========================================  ==============================================
pin         direction  level                                        connects to
==========  =========  ===========================================  ==============================================
vinp, vinn  input      0.9 V common mode, 0.3 V peak a side at      the signal source, whose 1 kOhm per side is
                       1.2 Vppd                                     part of the gain
voutp       output     0.9 V common mode, 0.6 V to 1.2 V            the converter's sampling switch and 2 pF,
                                                                    in phase with vinp
voutn       output     as voutp                                     as voutp, in phase with vinn
vcm         input      0.9 V                                        the converter's common-mode reference
iref        input      10 uA into the pin                           a reference current source on the supply side
vdd         supply     1.62 V to 1.98 V                             the analog supply
vss         ground     0 V                                          ground, the only substrate net
==========  =========  ===========================================  ==============================================

Default conditions
------------------

Every bench uses the conditions below unless its section says otherwise.

====================  ===========================================================================
condition             value
====================  ===========================================================================
supply                1.8 V at tt, 1.62 V at ss, 1.98 V at ff
temperature           27 C at tt, -40 C (cold) and 125 C (hot) at ss and ff
passives              nominal at tt, high resistance and capacitance at ss, low at ff
source                1 kOhm per side, common mode 0.9 V
vcm                   0.9 V behind 500 Ohm, with 10 pF to vss
iref                  10 uA from a quiet rail at the supply's value, with 20 MOhm in parallel
load                  per side, a transmission gate of nfet_01v8_lvt 14/0.15 and pfet_01v8_lvt
                      32/0.35 (four fingers each) with half-size dummy switches clocked in
                      antiphase, then 2 pF of cap_mim_m3_1 to vss
clock (func bench)    1 MS/s, 200 ns track, 200 ps edges behind 50 Ohm, swinging from vss to vdd
switch elsewhere      held in track with its gates on the rails through 50 Ohm, or open for the
                      hold state of the loop benches
====================  ===========================================================================

The references vcm and iref sit on a quiet rail of their own in every bench, so they carry
none of the VDD ripple in the supply-rejection figures.

No logic
--------

The driver contains no logic. The sampling clock and the switch belong to the converter, and
the benches model them only as a load. No logic bench, reset test or digital flow is run, and
the sign-off configuration reports its Liberty, arc and logic checks as not applicable for that
reason.

Results
-------

Each row of the specification's table is given below with its worst figure over the five
corners and the corner where it falls. The columns come from two runs:

- Extracted core: ``signoff run signoff/libhush.toml``. hush_core is the extracted layout,
  hush_bias and hush_fbnet are schematics, so signoff labels each row "met on the schematic".
- Schematic: ``signoff sim signoff/libhush.toml func thd openloop loop cmloop cmstep settle
  psrr noise startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 2 --out
  build/schematic``, and for the mismatch rows ``signoff sim signoff/libhush.toml mm --corner
  tt --samples 30 --schematic -j 2 --out build/schematic_mm``.
- Model: the ``model`` bench in the same ``signoff run``, whose block runs use the extracted
  core (section Model). It predicts the rows marked in its column and nothing else.

Mismatch rows take 30 fixed-seed samples at tt. Extraction renumbers the devices, so a sample
of the extracted core is a different draw from the sample of the same number on the schematic,
and the two columns compare only as worst cases.

=============================================  ==================  ======================  ======================  =====================
row                                            limit               schematic, signoff sim  extracted, signoff run  model
=============================================  ==================  ======================  ======================  =====================
function at typical, gain of the held samples  0.98 to 1.02 V/V    1.0017 (tt)             1.0010 (tt)             0.9999 (tt)
function at every corner                       0.85 to 1.15 V/V    1.0936 (ss_hot)         1.0926 (ss_hot)         1.0913 (ss_hot)
THD, 1.2 Vppd at 100 kHz, switch in track      at most -66 dBc     -71.2 (ss_cold)         -71.2 (ss_cold)         ports only, see Model
open-loop differential DC gain, loaded         at least 65 dB      83.6 (ss_hot)           82.9 (ss_hot)           not modelled
open-loop unity-gain frequency                 at least 30 MHz     72.9 (ss_hot)           67.6 (ss_hot)           not modelled
differential loop phase margin                 at least 55 deg     67.2 (ff_hot)           63.4 (ff_hot)           not modelled
CM loop phase margin                           at least 45 deg     60.3 (ff_hot)           55.4 (ff_hot)           not modelled
settling of a 0.6 Vppd step to 0.1%            at most 150 ns      45.6 (ss_hot)           48.6 (ss_hot)           not modelled
VDD to output CM at 1 MHz                      at least 30 dB      44.0 (ss_cold)          41.9 (ss_cold)          41.8 (ss_cold)
VDD to differential output at 1 MHz, mismatch  at least 46 dB      85.8 (sample 15)        82.7 (sample 15)        not modelled
input-referred noise at 100 kHz                at most 25 nV/rtHz  20.8 (ff_hot)           20.8 (ff_hot)           20.8 (ff_hot)
supply power at typical                        at most 5 mW        2.76 (tt)               2.75 (tt)               not modelled
start-up from a supply ramp                    at most 10 us       5.99 (ff_cold)          6.00 (ff_hot)           not modelled
model against transistors, VDD to CM           at most 3 dB        not run                 0.20 (ff_hot)           0.20 (ff_hot)
CMRR at 100 kHz, mismatch (stretch)            at least 45 dB      50.4 (sample 25)        51.0 (sample 21)        not modelled
offset sigma, untrimmed (stretch)              at most 3 mV        2.45 (30 samples)       2.61 (30 samples)       not modelled
CM phase margin from a 10 uA CM step           at least 45 deg     61.3 (ff_hot)           55.9 (ff_hot)           not modelled
model's VDD to output CM at 1 MHz              at least 30 dB      not run                 41.8 (ss_cold)          41.8 (ss_cold)
=============================================  ==================  ======================  ======================  =====================

The last two rows are the project's own (cm_step and model_psrr_pred). The two model rows
come from the model bench alone, which simulates the extracted core, so they have no schematic
figure. The model's figure for the THD row is at the driver's ports, because the model leaves
the switch out, and the switch sets the row's figure.

Every corner, extracted core (``signoff run signoff/libhush.toml``):

=====================================  ======  =======  ======  =======  ======
row                                    tt      ss_cold  ss_hot  ff_cold  ff_hot
=====================================  ======  =======  ======  =======  ======
gain of the held samples (V/V)         1.0010  1.0505   1.0926  0.9097   0.9502
THD on the capacitors (dBc)            -96.4   -71.2    -84.6   -97.2    -93.7
open-loop DC gain (dB)                 86.2    86.1     82.9    86.4     84.9
open-loop unity-gain frequency (MHz)   94.9    122.3    67.6    123.1    77.1
loop phase margin (deg)                70.5    81.7     73.9    66.5     63.4
CM loop phase margin (deg)             67.7    75.6     69.2    64.9     55.4
settling to 0.1% (ns)                  38.1    40.8     48.6    28.2     40.1
VDD to output CM at 1 MHz (dB)         44.3    41.9     42.2    45.5     45.4
noise at 100 kHz (nV/rtHz)             16.6    14.0     20.3    14.3     20.8
supply power (mW)                      2.75
start-up (us)                          6.00    5.99     5.99    5.99     6.00
CM step phase margin (deg)             65.3    67.3     66.0    63.6     55.9
model against transistors (dB)         0.16    0.11     0.20    0.10     0.20
model's VDD to CM at 1 MHz (dB)        44.2    41.8     42.0    45.4     45.1
=====================================  ======  =======  ======  =======  ======

Every corner, schematic (the ``signoff sim`` run above):

=====================================  ======  =======  ======  =======  ======
row                                    tt      ss_cold  ss_hot  ff_cold  ff_hot
=====================================  ======  =======  ======  =======  ======
gain of the held samples (V/V)         1.0017  1.0510   1.0936  0.9104   0.9506
THD on the capacitors (dBc)            -96.9   -71.2    -84.4   -97.6    -94.2
open-loop DC gain (dB)                 86.6    86.8     83.6    86.9     85.0
open-loop unity-gain frequency (MHz)   103.9   137.7    72.9    136.7    84.5
loop phase margin (deg)                74.2    85.4     77.4    70.3     67.2
CM loop phase margin (deg)             72.4    80.2     73.7    69.8     60.3
settling to 0.1% (ns)                  35.3    37.7     45.6    26.2     31.7
VDD to output CM at 1 MHz (dB)         47.1    44.0     44.8    48.2     48.7
noise at 100 kHz (nV/rtHz)             16.6    14.0     20.3    14.3     20.8
supply power (mW)                      2.76
start-up (us)                          5.99    5.99     5.99    5.99     5.99
CM step phase margin (deg)             69.3    70.4     69.7    68.2     61.3
=====================================  ======  =======  ======  =======  ======

Notes on the figures:

- The gain of the held samples moves with the resistor corner (high at ss, low at ff) because
  the 1 kOhm source is a bench resistor and Rin and Rf are res_high_po. Only the typical
  corner is held to 2%.
- THD is read on the sampling capacitors with the switch in track. At ss_cold the switch's
  on-resistance sets it: the driver's output ports read -100.8 dBc there
  (``port_thd_dbc``, extracted run).
- Noise comes from ``.noise`` with the sampler in track. ngspice has no periodic noise
  analysis and its devices are silent in transient, so the noise of the clocked circuit is an
  estimate from ``.noise``. The bench sources are noiseless and the on-chip resistors are not.
- Start-up is timed from the start of the VDD ramp, and the worst of three starts is the one
  whose vcm and inputs arrive 5 us after VDD.

Curves
------

The curves are drawn by ``python3 -m hush.datasheet`` from the runs of ``make datasheet``.
That target runs the AC benches (openloop, loop, psrr, noise) and the model at the five
corners into ``build/datasheet/corners`` and the transient benches (settle, thdsweep) at tt
into ``build/datasheet/typical``, all on the extracted core, and writes the pictures below.
Each picture names its bench, corners and views in its footer and in its PNG metadata.

Open-loop gain
~~~~~~~~~~~~~~

.. image:: img/openloop.png

The openloop bench breaks the loop at the pair gates for AC only and keeps the feedback
network and the sampler in track on the outputs. The DC gain is 82.9 dB to 86.4 dB over the
corners with its first pole at 5 kHz to 6 kHz, and the gain falls at 20 dB per decade to a
unity-gain frequency of 67.6 MHz (ss_hot) to 123.1 MHz (ff_cold).

Loop gain
~~~~~~~~~

.. image:: img/loopgain.png

The differential loop gain T with the feedback network in place is measured by Tian's double
injection between each summing node and its pair gate, with nothing opened, and read by the
same code as the loop bench (``hush.loopgain``). Hold has the switch open and the smaller load,
so it crosses over slightly higher with more margin. The worst margin is 63.4 deg in track at
ff_hot, crossing at 43.7 MHz. The DC loop gain is 76.3 dB to 80.7 dB.

Supply rejection
~~~~~~~~~~~~~~~~

.. image:: img/rejection_cm.png

Rejection from VDD to the output common mode is the closed-loop transfer with 1 V of AC on
VDD and the inputs at vcm. It holds a DC value of 46.0 dB (ss_cold) to 52.8 dB (ff_hot) up to
a zero at 430 kHz to 802 kHz, then falls at 20 dB per decade to between 22.0 dB and 30.5 dB
from 10 MHz to 300 MHz. The dashed lines are PGB/f, with the PGB taken from the same transfer
by ``hush.rejection`` as the DC rejection times the zero frequency: 188 MHz at tt, 153 MHz at
ss_hot (the lowest) and 221 MHz at ff_cold (the highest).

.. image:: img/rejection_dm.png

Rejection from VDD to the differential output comes from the same run. With no mismatch
it is set by the small asymmetry of the extracted layout, which is capacitive, so the transfer
rises with frequency from the start of the sweep. It has no DC value and therefore no PGB, and
no asymptote is drawn. It reads 89.1 dB to 93.6 dB at 1 MHz. The row's figure is the worst
of the mismatch run in the table above.

Noise
~~~~~

.. image:: img/noise.png

The input-referred noise density is taken with the source resistors noiseless, so it
contains the noise of the amplifier and the on-chip resistors. At low frequency the density
falls as 1/sqrt(f), the slope of flicker noise, and comes within 3 dB of its floor at 20 kHz
to 25 kHz. The floor lies between 12.8 nV/rtHz (ss_cold) and 19.4 nV/rtHz (ff_hot) near
3 MHz, and the density is 3 dB above it again at 63 MHz to 100 MHz. It is an estimate from
``.noise``, as noted above.

THD
~~~

.. image:: img/thd.png

The thdsweep bench repeats the thd bench's circuit and source at six amplitudes at 100 kHz
and at three more frequencies at 1.2 Vppd, and ``hush.thd`` reads the last four of five
periods on the sampling capacitors. At 1.2 Vppd and 100 kHz it gives -96.4 dBc at tt, as the
thd bench does. THD rises to -89.1 dBc at 2.0 Vppd and to -82.4 dBc at 500 kHz. HD3
dominates. HD2 stays below -95 dBc and comes from the small asymmetry of the extracted layout,
since the schematic's thd run puts it below -250 dBc. These curves are for tt only, while the
row is set at ss_cold by the switch (-71.2 dBc).

Settling
~~~~~~~~

.. image:: img/settle.png

The settle bench steps the differential input from -0.3 V to +0.3 V with a 1 ns edge and
records the voltage across the sampling capacitors with the switch in track. The error is
shown against the final value, the mean of the record's last 50 ns, with the 0.1% band
shaded. At tt the step settles in 38.1 ns, read by ``hush.settle``.

Model
-----

The model (``hush/model.py``) describes the driver's gain error, third harmonic, noise and
VDD-to-CM rejection in closed form, and carries the long records that CI cannot simulate. Its
command bench (``benches/model.py``, bench ``model``) writes four block decks from
``benches/model/`` at each corner through signoff's header and netlist, runs them, and feeds
the model. Every block run simulates the extracted core with the bias and the feedback
network as schematics. The closed-loop deck also gives the transistors' VDD-to-CM transfer,
which is the only figure that the model is judged against, and no term is fitted to it.

=================  ======================================================  ==========================================
term               equation                                                block run
=================  ======================================================  ==========================================
gain               G = (Rf/(Rs + Rin)) / (1 + 1/(A0 β)),                   openloop: A(f) with the loop opened at
                   β = (Rs + Rin)/(Rs + Rin + Rf), Rs = 1 kOhm fixed        the pair gates, A0 at 100 Hz; Rin and Rf
                                                                           of the network alone at the corner
HD3                h A2 / ((1 + A2) |1 + T(3f)|) + e |A(3f)| / |1 + T(3f)|  transfer: the closed-loop driver swept at
                   over the tone, T = β A                                  DC, with vod, vo1 and vid fitted to
                                                                           fifth order
HD2                left out                                                none
noise              input-referred density at 100 kHz, and the RMS of the   closedloop: .noise at the ports and on the
                   density on the capacitors over 100 Hz to 10 GHz         capacitors, sources noiseless
VDD to output CM   vcm/vdd = -i_r(f)/Gcm(f), read by ``hush.rejection``    rejection: outputs (and sense ports) and
                                                                           o1 held for AC, 1 V on VDD gives i_r,
                                                                           1 V on the outputs gives Gcm
=================  ======================================================  ==========================================

- The gain term explains the function figures over the corners. The source resistor is a
  fixed 1 kOhm while Rin and Rf are res_high_po, so G follows Rf/(Rs + Rin) from 0.908 at
  ff_cold (Rin 832 Ohm) to 1.091 at ss_hot (1201 Ohm). The loop's own error is 0.01 % at
  every corner. The model gives the DC gain at the outputs, and the func bench the gain of
  held samples, which the switch moves. The model reads 0.04 % to 0.14 % below the held
  samples.
- HD3. The second stage's curvature (h at o1 for a sine at the output) is divided by its
  own Miller loop (1 + A2, with A2 near 5.4 in the loop's loading) as well as by the outer
  loop, because the tone and its harmonics lie far above the dominant pole. The first
  stage's term (e at the gates) is more than 30 dB smaller at every corner. The switch is left out, so the
  model's figure is the driver's at its ports, compared below with the thd bench's port
  figure.
- HD2 is left out. The driver is matched, so its DC transfer has no even curvature, and the
  thd bench reads -119.9 dBc of HD2 at tt on the extracted core. Mismatch, which would set
  HD2, is not in the model.
- The noise of the clocked circuit is an estimate from ``.noise``, because ngspice has no
  periodic noise analysis and its devices are silent in transient. The RMS on the capacitors
  in track stands for the noise of each sample.
- VDD to output CM follows the review's deck. The CM loop must draw from the first stage's
  outputs the ripple current that VDD drives into them, so the output CM moves by
  i_r(f)/Gcm(f). The deck holds the outputs, so it leaves out the ripple current that the
  second stage's loads drive into them, which in the driver the second stage must cancel
  through o1. That term grows with frequency, and the model departs from the transistors
  above about 10 MHz (figure below).
- Long records. The converter is an ideal 10-bit quantiser with a differential full scale of
  1.4 Vpp (+-0.7 V), so the 1.2 Vppd tone sits 1.34 dB below full scale at gain 1 and stays
  inside it up to a gain of 1.167. The record is 2^16 samples at 1.0001 MS/s holding 6553
  periods of 100 kHz, with the model's gain, its HD3 and white Gaussian noise of the sampled
  RMS (seed 1). SNDR is read from its FFT with DC left out. The dynamic range is a full-scale
  sine over the quantisation noise and the sampled noise together.

Every figure below comes from the model bench in ``signoff run signoff/libhush.toml`` (model,
extracted core), except the two columns marked func and thd, which are the transistors' own
benches in the same run.

============================  =======  =======  =======  =======  =======
figure                        tt       ss_cold  ss_hot   ff_cold  ff_hot
============================  =======  =======  =======  =======  =======
A0, open loop (dB)            86.2     86.1     82.9     86.4     84.9
Rin (Ohm)                     1000     1105     1201     832      905
gain, model                   0.9999   1.0498   1.0913   0.9084   0.9498
gain, func (held samples)     1.0010   1.0505   1.0926   0.9097   0.9502
HD3 at the ports, model       -100.6   -101.9   -95.1    -103.3   -97.1
HD3 at the ports, thd         -99.3    -100.9   -93.9    -102.0   -95.5
noise at 100 kHz (nV/rtHz)    16.6     14.0     20.3     14.3     20.8
sampled noise, RMS (uV)       186      124      189      180      227
VDD to CM, DC (dB)            50.0     46.0     47.3     50.6     52.8
zero (kHz)                    583      793      646      650      425
pole (MHz)                    6.99     7.37     6.10     8.13     5.27
PGB, DC times zero (MHz)      185      158      149      219      185
VDD to CM at 1 MHz, model     44.2     41.8     42.0     45.4     45.1
VDD to CM at 1 MHz, circuit   44.3     41.9     42.2     45.5     45.4
difference (dB)               0.16     0.11     0.20     0.10     0.20
SNDR, 10 bits (dB)            59.8     60.7     60.5     59.1     59.0
dynamic range (dB)            61.1     61.6     61.1     61.1     60.7
============================  =======  =======  =======  =======  =======

The model agrees with the transistors to 0.20 dB or better at 1 MHz at every corner, against
the specification's 3 dB. It reproduces the fall from the DC value to 1 MHz (5.8 dB at tt)
through the zero of i_r. The HD3 term reads 1.0 dB to 1.6 dB below the transient at the
ports. The SNDR stays within 1.2 dB of an ideal 10-bit quantiser fed the same tone at the same
gain (60.6 dB at gain 1), and the sampled noise makes up the difference.

.. image:: img/model.png

The model fault ties the vbn line's decoupling capacitor to vdd in place of vss, a slip in
hush_bias that both the block runs and the transistors see (``tests/faults/``). Its
``[[fault]]`` is caught by the project's row on the model's own rejection at 1 MHz
(model_psrr_pred): 29.6 dB at ss_hot. The transistors read 27.1 dB there. The model's error
grows to 2.2 dB to 2.5 dB under the fault at the ss corners (the model bench with the fault's
patch applied), most likely because vbn also
biases the feedforward pair's tail, whose ripple current enters the outputs, the term that the
deck leaves out.

PGB and the plain Miller comparison
-----------------------------------

The specification expects the PGB, the DC supply rejection times its zero, to follow
gm1/(2π(C1+Cc)). On this driver it does not, at any corner. The reference's transfer is the
open-loop differential gain over the supply gain. Here the supply gain to the output CM stays
flat at -47 dB to -53 dB up to about 1 MHz, far from 1, so the zero of that ratio is the
differential dominant pole and the PGB is the gain-bandwidth over the supply gain. The ``.ac`` sweep reads
172 to 346 times the formula over the corners (schematic, ``make pgb``). The closed-loop
VDD-to-CM rejection is set by the CM loop, not by gm1 and Cc.

A plain Miller variant, with a PMOS common-source second stage at the same current and the
same loop phase margin (Cc 3.53 pF), rejects VDD-to-CM ripple by 26.3 dB at 1 MHz at tt,
against 47.1 dB for the design (schematic, ``make pgb``). Its rejection falls from a zero at
16.5 kHz, while the design's holds to 981 kHz. The PGB page (``doc/pgb.rst``) gives the
derivation, the table at every corner and the variant.

.. image:: img/rejection_miller.png
