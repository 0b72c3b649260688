hush_driver datasheet (draft)
=============================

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

- Extracted core: ``signoff run signoff/libhush.toml`` (verdict SIGNOFF OPEN, with only the
  model's row open). hush_core is the extracted layout, hush_bias and hush_fbnet are
  schematics, so signoff labels each row "met on the schematic".
- Schematic: ``signoff sim signoff/libhush.toml func thd openloop loop cmloop cmstep settle
  psrr noise startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic -j 2 --out
  build/schematic``, and for the mismatch rows ``signoff sim signoff/libhush.toml mm --corner
  tt --samples 30 --schematic -j 2 --out build/schematic_mm``.

Mismatch rows take 30 fixed-seed samples at tt. Extraction renumbers the devices, so a sample
of the extracted core is a different draw from the sample of the same number on the schematic,
and the two columns compare only as worst cases.

=============================================  ====================  ========================  ========================  =====================
row                                            limit                 schematic, signoff sim    extracted, signoff run    model
=============================================  ====================  ========================  ========================  =====================
function at typical, gain of the held samples  0.98 to 1.02 V/V      1.0017 (tt)               1.0010 (tt)
function at every corner                       0.85 to 1.15 V/V      1.0936 (ss_hot)           1.0926 (ss_hot)
THD, 1.2 Vppd at 100 kHz, switch in track      at most -66 dBc       -71.2 (ss_cold)           -71.2 (ss_cold)
open-loop differential DC gain, loaded         at least 65 dB        83.6 (ss_hot)             82.9 (ss_hot)             see the model section
open-loop unity-gain frequency                 at least 30 MHz       72.9 (ss_hot)             67.6 (ss_hot)             see the model section
differential loop phase margin                 at least 55 deg       67.2 (ff_hot)             63.4 (ff_hot)             see the model section
CM loop phase margin                           at least 45 deg       60.3 (ff_hot)             55.4 (ff_hot)             see the model section
settling of a 0.6 Vppd step to 0.1%            at most 150 ns        45.6 (ss_hot)             48.6 (ss_hot)             see the model section
VDD to output CM at 1 MHz                      at least 30 dB        44.0 (ss_cold)            41.9 (ss_cold)
VDD to differential output at 1 MHz, mismatch  at least 46 dB        85.8 (sample 15)          82.7 (sample 15)          see the model section
input-referred noise at 100 kHz                at most 25 nV/rtHz    20.8 (ff_hot)             20.8 (ff_hot)
supply power at typical                        at most 5 mW          2.76 (tt)                 2.75 (tt)                 see the model section
start-up from a supply ramp                    at most 10 us         5.99 (ff_cold)            6.00 (ff_hot)             see the model section
model against transistors, VDD to CM           at most 3 dB          not measured              not measured
CMRR at 100 kHz, mismatch (stretch)            at least 45 dB        50.4 (sample 25)          51.0 (sample 21)          see the model section
offset sigma, untrimmed (stretch)              at most 3 mV          2.45 (30 samples)         2.61 (30 samples)         see the model section
CM phase margin from a 10 uA CM step           at least 45 deg       61.3 (ff_hot)             55.9 (ff_hot)             see the model section
=============================================  ====================  ========================  ========================  =====================

The last row is the project's own (cm_step). The model column is left empty for the rows that
the model predicts (gain, THD, noise, VDD to output CM, and the model's own row). The model row
has no figure in either run because the model's bench does not exist yet, and the row stands
open in the sign-off.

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
That target runs the AC benches (openloop, loop, psrr, noise) at the five corners into
``build/datasheet/corners`` and the transient benches (settle, thdsweep) at tt into
``build/datasheet/typical``, all on the extracted core, and writes the pictures below. Each
picture names its bench, corners and views in its footer and in its PNG metadata.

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

The model's figures are given by the ``model`` bench.

PGB and the plain Miller comparison
-----------------------------------

The derivation of the PGB, its check against the ``.ac`` sweeps at every corner, and the
comparison with a plain Miller stage (gmf removed) at the same phase margin are given in the
PGB page (``doc/pgb.rst``), which also holds the figure below.

.. image:: img/rejection_miller.png
