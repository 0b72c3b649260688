PGB and the plain Miller comparison
===================================

The driver's second stage is an NMOS common-source stage with its sources on vss, compensated
by Cc with a series Rz and a feedforward pair. The specification expects the PGB, the DC
supply rejection times its zero frequency, to follow gm1/(2π(C1+Cc)), as "Black-Box Modeling
Approach with PGB Metric for High-Frequency PSRR Prediction in Op-Amps" derives it (section
2.2, equation 18 and the N-input folded-cascode case, and section 3, equation 64). This note
checks that derivation against ngspice .ac sweeps, and compares the driver's supply rejection
with that of a plain Miller variant.

Every figure here comes from the schematic (hush_core's netlist, not its extraction). Unless
another run is named, it comes from ``make pgb``, which runs the pgb bench at the five locked
corners and the miller and psrr benches at tt, all with ``--schematic``.

The transfer
------------

The reference defines PSRR as the open-loop differential gain over the supply gain of the
amplifier, A_dm(f)/A_dd(f). On this driver:

- The supply ripple is common mode. In the matched schematic the supply gain to the
  differential output is at most 1.6e-6 of the gain to the output CM over the whole sweep, at
  every corner (``dd_dm_over_cm``), so it is a mismatch figure (the mm bench) and has no DC
  value or zero to compare. The supply gain that counts is the one to the output CM. Each
  output carries A_dm times half the differential input plus the CM ripple, which is the
  reference's half circuit.
- The CM loop stays closed, because it sets the output CM. The differential loop is opened for
  AC at the pair gates (1 GH with 1 F coupling, as in the openloop bench), with the feedback
  network and the sampler in track still on the outputs.

The pgb bench therefore sweeps A_dd,cm(f) with 1 V of AC on VDD and A_dm(f) with the gates
driven, and ``python3 -m hush.pgb figures`` reads A_dd,cm/A_dm with the product's rejection
extractor (``hush.rejection``) for its DC value, zero and PGB (``pgb_ac_mhz``).

The closed-loop rejection that the psrr bench reads is nearly the same quantity as A_dd,cm.
A CM ripple does not excite the differential loop, so closing it changes little: 50.2 dB at DC
closed (psrr, tt) against 50.4 dB open (pgb, tt). That rejection is set by the CM loop, not by
gm1 and Cc, and its PGB (318.5 MHz at tt) is another quantity than the one derived.

The formula side
----------------

From the operating point of o1p:

- gm1 is the gm of one input device (XM1P).
- C1 is the capacitance from o1p to AC ground: the intrinsic gate-source and gate-bulk
  capacitance of the common-source device XM6N with its source and bulk overlaps, and the drain
  overlap and drain junction of the PMOS cascode XM5P and of the sink cascode XM8P. It comes to
  117 to 125 fF. The gate-drain capacitance of XM6N (7.2 to 7.8 fF) goes to the output, in
  parallel with Cc, and is printed apart and left out.
- Cc is the four MIM units of one side as drawn (XCCN1 to XCCN4), from the kit's model at the
  corner: 2.64 pF at ff, 3.00 pF at tt and 3.37 pF at ss.

Results
-------

``pgb_formula_mhz`` is gm1/(2π(C1+Cc)), and ``pgb_ac_mhz`` the DC value of A_dm/A_dd,cm times
its zero. ``dm_gbw_mhz`` is the same extractor applied to 1/A_dm alone, which gives the DC gain
times the dominant pole.

=======  ============  =========  ======  ==========  ==============  ========
corner   formula MHz   .ac MHz    ratio   A_dd,cm DC  A_dm GBW, MHz   zero kHz
=======  ============  =========  ======  ==========  ==============  ========
tt       134.1         35 542     265     -50.4 dB    107.6           5.05
ss_cold  137.8         23 764     172     -46.6 dB    111.8           5.12
ss_hot   98.4          19 685     200     -47.9 dB    79.3            5.22
ff_cold  174.2         49 162     282     -51.0 dB    138.2           6.27
ff_hot   124.4         42 986     346     -52.9 dB    97.1            5.46
=======  ============  =========  ======  ==========  ==============  ========

The derivation does not hold on this circuit at any corner. The sweep's PGB is 172 to 346
times the formula. It splits exactly (to 0.01 %) into the differential gain-bandwidth divided
by the supply gain at DC.

Where it does not hold
----------------------

- **The supply gain is not near 1.** The derivation takes the first stage's Thevenin output
  to follow VDD (b3 + m1 near 1 in the reference's section 3), so that between the zero and the
  gain-bandwidth the supply gain is near 1 whatever its DC value, and the PGB is the
  gain-bandwidth. Here M6's source is on vss and the
  PMOS gate lines (vbp, vbpc, cmc) are decoupled to vdd, so the ripple reaches o1 and the
  outputs only as small currents through the output conductance and Cgd of the PMOS devices,
  and the CM loop holds the output CM against them. A_dd,cm stays flat at -46.6 to -52.9 dB up
  to a few hundred kHz. The zero of A_dd,cm/A_dm is then simply the differential dominant pole
  (5.0 to 6.3 kHz), and the PGB carries the inverse of that gain, a factor of 210 to 440.
- **The supply gain is not flat above about 1 MHz.** A_dd,cm rises from the psrr bench's zero
  (981 kHz at tt) on, so A_dd,cm/A_dm rises at 40 dB per decade there, and the single-zero
  picture that defines the PGB ends well below the gain-bandwidth.
- **The gain-bandwidth is 19 to 22 % below gm1/(2π(C1+Cc)).** Two losses are left out of
  the formula. At the folding node the pair's signal current divides between the PMOS cascode's
  source and the output conductance of both tops, mostly the short CMFB share XM4, so 0.84 to
  0.88 of it reaches o1 (``fold_share``, from the devices' gm and gds). The second stage's gain
  A2 (17.5 to 21.1 dB, ``a2_db``) is finite, so the Miller integrator gives A2/(1+A2), 0.88 to
  0.92, of gm1/Cc. Together they predict 0.76 to 0.79 of the formula, against 0.78 to 0.81
  from the sweep. The remaining 3 % was not traced.

The derivation can still be read for the CM loop, which is the loop that rejects the ripple
here. Below its crossover the closed-loop CM rejection is the CM loop gain over the supply gain
with the CM loop open, so if that supply gain were flat, the PGB would be the CM crossover
divided by it. The design's CM crossover is 19.4 MHz in track (cmloop, ``signoff sim
signoff/libhush.toml cmloop --corner tt --schematic``) and its closed-loop PGB is 318.5 MHz,
which implies a supply gain near -24 dB in that band. That gain was not measured directly.

Plain Miller comparison
-----------------------

The variant is a bench netlist (``benches/lib/driver_miller.spice``), not a product cell, and
runs as a schematic in the miller bench. It keeps hush_ota1, hush_cmfb, hush_bias and
hush_fbnet as they are and replaces hush_ota2:

- a PMOS common-source stage (pfet_01v8, 120/0.5) with its source on vdd,
- an NMOS current-source load of 41 vbn units (nfet_01v8_lvt, L = 2), 422.8 uA a side against
  418.7 uA in the driver's PMOS loads (op bench, ``signoff sim signoff/libhush.toml op
  --corner tt --schematic``),
- Cc with the driver's Rz in series, no feedforward pair.

With pfet_01v8's threshold the PMOS gate needs about 1.2 V of VSG, so o1 sits at 0.61 V at tt.
The first stage's cascoded NMOS sinks accept that, so it needed no level shift. Cc was sized
for the driver's loop phase margin at tt. Other corners were not run.

The bench drives the variant as the psrr bench drives the driver (1 V of AC on VDD, 1 kOhm
sources, sampler in track) and measures its differential and CM loops by Tian's double
injection, as the loop and cmloop benches do (the CM loop in track only).

==============================================  =================  =================
at tt, schematic                                hush_driver        plain Miller
==============================================  =================  =================
Cc per side                                     3.00 pF            3.53 pF
loop phase margin (worse of track and hold)     74.15 deg          74.16 deg
loop crossover                                  51.9 MHz           46.0 MHz
CM loop phase margin, track                     72.4 deg           75.4 deg
CM loop crossover, track                        19.4 MHz           16.9 MHz
VDD to output CM at 1 MHz                       47.1 dB            26.3 dB
VDD to output CM at DC                          50.2 dB            61.9 dB
zero                                            981 kHz            16.5 kHz
PGB of the closed-loop CM rejection             318.5 MHz          20.6 MHz
==============================================  =================  =================

The driver's figures come from the psrr bench (``make pgb``) and from the loop and cmloop
benches (``signoff sim signoff/libhush.toml loop --corner tt --schematic``, and the same for
cmloop). The variant's come from the miller bench (``make pgb``). Its differential supply
transfer stays below 1e-12 V/V, as the driver's does, so neither bench prints a differential
figure.

The variant rejects DC ripple better, by 11.7 dB, but its zero lies 60 times lower, and at
1 MHz the driver is 20.8 dB better. The variant's PGB lands within 22 % of its CM crossover, as
the reference's derivation predicts for a stage whose output follows VDD once Cc closes: the
PMOS device's source is on vdd and Cc holds its gate to its drain, which is the PSRR+
mechanism of the two-stage Miller amplifier in "Lecture 180 – Power Supply Rejection Ratio".
The driver's PGB is 16 times its CM crossover.

.. figure:: img/rejection_miller.png

   VDD to output CM rejection at tt, schematic, of the driver and the plain Miller variant,
   with the PGB/f asymptote of each and gm1/(2π(C1+Cc))/f for the driver. Drawn by ``python3
   -m hush.pgb plot`` in ``make pgb``.
