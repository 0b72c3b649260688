PGB and the plain Miller comparison
===================================

The driver's second stage is an NMOS common-source stage with its sources on vss, compensated
by Cc with a series Rz and a feedforward pair. The specification expects the PGB, the DC
supply rejection times its zero frequency, to follow gm1/(2π(C1+Cc)), as "Black-Box Modeling
Approach with PGB Metric for High-Frequency PSRR Prediction in Op-Amps" derives it (section
2.2, equation 18 and the N-input folded-cascode case, and section 3, equation 64). This note
checks that derivation against ngspice .ac sweeps, and compares the driver's supply rejection
with that of a plain Miller variant.

Every figure here comes from the schematic (hush_core's netlist, not its extraction), except
the few marked as from the extracted blocks. Unless another run is named, it comes from ``make
pgb``, which runs the pgb bench at the five locked corners and the miller and psrr benches at
tt, all with ``--schematic``. Those runs were made before hush_bias and hush_fbnet were drawn,
when their schematics still carried estimated wire loads and XRBN, XRBNC and XRIC were single
resistors, and they have not been repeated since.

The transfer
------------

The reference defines PSRR as the open-loop differential gain over the supply gain of the
amplifier, A_dm(f)/A_dd(f). On this driver:

- The supply ripple is common mode. In the matched schematic the supply gain to the
  differential output is at most 9.4e-5 of the gain to the output CM over the whole sweep, at
  every corner (``dd_dm_over_cm``, pgb bench), so it is a mismatch figure (the mm bench) and
  has no DC value or zero to compare. The supply gain that counts is the one to the output CM. Each
  output carries A_dm times half the differential input plus the CM ripple, which is the
  reference's half circuit.
- The CM loop stays closed, because it sets the output CM. The differential loop is opened for
  AC at the pair gates (1 GH with 1 F coupling, as in the openloop bench), with the feedback
  network and the sampler in track still on the outputs.

The pgb bench therefore sweeps A_dd,cm(f) with 1 V of AC on VDD and A_dm(f) with the gates
driven, and ``python3 -m hush.pgb figures`` reads A_dd,cm/A_dm with the product's rejection
extractor (``hush.rejection``) for its DC value, zero and PGB (``pgb_ac_mhz``).

The closed-loop rejection that the psrr bench reads is nearly the same quantity as A_dd,cm.
A CM ripple does not excite the differential loop, so closing it changes little: 66.5 dB at DC
closed (psrr bench, tt, schematic) against 66.6 dB open (pgb bench, tt, schematic). That
rejection is set by the CM loop, not by gm1 and Cc, and its PGB (419.4 MHz at tt, psrr bench)
is another quantity than the one derived.

The formula side
----------------

From the operating point of o1p in the pgb bench, with g2 low:

- gm1 is the gm of one input device of pair A (XM1P), the pair that conducts at gain 1.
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
times the dominant pole. The table is the pgb bench in ``make pgb``, on the schematic at gain 1.

=======  ============  =========  ======  ==========  ==============  ========
corner   formula MHz   .ac MHz    ratio   A_dd,cm DC  A_dm GBW, MHz   zero kHz
=======  ============  =========  ======  ==========  ==============  ========
tt       126.7         235 940    1862    -66.6 dB    109.9           2.34
ss_cold  128.3         944 190    7359    -78.5 dB    113.5           2.22
ss_hot   94.1          60 939     647     -57.6 dB    80.7            2.66
ff_cold  162.0         510 160    3150    -71.2 dB    141.1           2.75
ff_hot   118.8         410 810    3459    -72.4 dB    98.3            2.88
=======  ============  =========  ======  ==========  ==============  ========

The derivation does not hold on this circuit at any corner. The sweep's PGB is 647 to 7359
times the formula. It splits into the differential gain-bandwidth divided by the supply gain at
DC, to 0.53 % at ss_cold and to 0.09 % or better at the other corners.

Where it does not hold
----------------------

- **The supply gain is not near 1.** The derivation takes the first stage's Thevenin output
  to follow VDD (b3 + m1 near 1 in the reference's section 3), so that between the zero and the
  gain-bandwidth the supply gain is near 1 whatever its DC value, and the PGB is the
  gain-bandwidth. Here M6's source is on vss and the PMOS gate lines (vbp, vbpc, cmc) are
  decoupled to vdd, so the ripple reaches o1 and the outputs only as small currents of the
  current sources, and the CM loop holds the output CM against them. A_dd,cm stays within 1 dB
  of its DC value (-57.6 to -78.5 dB) up to 15 kHz (ss_cold) to 240 kHz (ss_hot). The zero of
  A_dd,cm/A_dm is then simply the differential dominant pole (2.2 to 2.9 kHz), and the PGB
  carries the inverse of that gain, a factor of 755 to 8370.
- **The supply gain is small by cancellation, not by isolation.** The runs do not show one
  small path through the PMOS devices' output conductance and Cgd. The DC value of A_dd,cm
  spreads over 21 dB across the corners, against 4 dB before the vbp leg went to 100 uA and
  the tail leg gained its cascode. The model bench puts 0.40 to 1.38 uA of ripple current per
  volt into o1 at 1 MHz (``signoff run signoff/libhush.toml``, every block extracted), against
  3.1 to 3.5 uA before.
  This is a balance that moves with the corner. The tail current and the CMFB share carry
  ripple of about equal size and opposite phase at the fold, and most of it cancels ("Design
  failures", section "Supply rejection at 1 MHz carried by the tail line", ripple bench).
- **The supply gain is not flat.** A_dd,cm is 3 dB above its DC value at 29 kHz (ss_cold) to
  500 kHz (ss_hot), 198 kHz at tt, in line with the psrr bench's zero (199 kHz at tt). It rises
  6.3 dB (ss_hot) to 15.7 dB (ff_hot) over the decade from 100 kHz to 1 MHz, so A_dd,cm/A_dm
  rises at 26 to 36 dB per decade there, and the single-zero picture that defines the PGB ends
  well below the gain-bandwidth. These figures are read from the pgb bench's sweeps in ``make
  pgb`` (``pgb_parts.dat``, schematic).
- **The gain-bandwidth is 12 to 17 % below gm1/(2π(C1+Cc)).** Two losses are left out of the
  formula, both read in the pgb bench on the schematic. At the folding node the pair's signal
  current divides between the PMOS cascode's source and the output conductance of both tops,
  mostly the short CMFB share XM4 (88 to 92 % of the tops' conductance, ``gds4_share``), and a
  little of it is lost to the pair's own output conductance ahead of its cascode. Together 0.92
  to 0.93 of it reaches o1 (``fold_share``, from the devices' gm and gds). The second stage's
  gain A2 (17.5 to 21.3 dB, ``a2_db``) is finite, so the Miller integrator gives A2/(1+A2),
  0.88 to 0.92, of gm1/Cc. Together they predict 0.81 to 0.86 of the formula, against 0.83 to
  0.88 from the sweep. The remaining 2 to 4 % was not traced.

The derivation can still be read for the CM loop, which is the loop that rejects the ripple
here. Below its crossover the closed-loop CM rejection is the CM loop gain over the supply gain
with the CM loop open, so if that supply gain were flat, the PGB would be the CM crossover
divided by it. The design's CM crossover is 21.1 MHz in track (cmloop, ``signoff sim
signoff/libhush.toml cmloop --corner tt --schematic``) and its closed-loop PGB is 419.4 MHz
(psrr bench in ``make pgb``, schematic), which implies a supply gain near -26 dB in that band.
That gain was not measured directly.

Plain Miller comparison
-----------------------

The variant is a bench netlist (``benches/lib/driver_miller.spice``), not a product cell, and
runs as a schematic in the miller bench. It keeps hush_ota1, hush_cmfb, hush_bias and
hush_fbnet as they are and replaces hush_ota2:

- a PMOS common-source stage (pfet_01v8, 120/0.5) with its source on vdd,
- an NMOS current-source load of 41 vbn units (nfet_01v8_lvt, L = 2), 422.2 uA a side (miller
  bench, ``stage2_ua``) against 418.9 uA in the driver's PMOS loads (op bench, ``signoff sim
  signoff/libhush.toml op --corner tt --schematic``),
- Cc of four cap_mim_m3_1 units a side, 20.5 um square, with the driver's Rz in series
  (res_high_po, w = 1.41, l = 2.1, about 760 Ohm), and no feedforward pair.

The variant runs at gain 1 only. Pair A of hush_ota1 conducts from tap t1, and pair B stays in
place with its gates on t2 and its tail line held on vss, so the taps carry the same load as in
the driver at gain 1. With pfet_01v8's threshold the PMOS gate needs about 1.2 V of VSG, so o1
sits at 0.61 V at tt. The first stage's cascoded NMOS sinks accept that, so it needed no level
shift. Cc was sized so that the variant's loop phase margin in track at tt matches the
driver's, within 0.1 deg. Other corners were not run.

The bench drives the variant as the psrr bench drives the driver (1 V of AC on VDD, 1 kOhm
sources, sampler in track) and measures its differential and CM loops by Tian's double
injection, as the loop and cmloop benches do (the CM loop in track only).

==============================================  =================  =================
at tt, schematic                                hush_driver        plain Miller
==============================================  =================  =================
Cc per side                                     3.00 pF            3.41 pF
loop phase margin (worse of track and hold)     75.98 deg          75.92 deg
loop crossover                                  54.4 MHz           49.9 MHz
CM loop phase margin, track                     80.6 deg           85.4 deg
CM loop crossover, track                        21.1 MHz           18.4 MHz
VDD to output CM at 1 MHz                       53.48 dB           26.25 dB
VDD to output CM at DC                          66.5 dB            64.7 dB
zero                                            199 kHz            11.9 kHz
PGB of the closed-loop CM rejection             419.4 MHz          20.4 MHz
==============================================  =================  =================

The driver's figures come from the psrr bench (``make pgb``) and from the loop and cmloop
benches (``signoff sim signoff/libhush.toml loop --corner tt --schematic``, and the same for
cmloop). The variant's come from the miller bench (``make pgb``). All are from the schematic.
In both loops the worse state is track. The variant's differential supply transfer is
1.4e-11 V/V at most and the driver's 6.2e-13 V/V, so neither bench prints a differential
figure.

At tt the driver rejects VDD-to-CM ripple 27.2 dB better than the variant at 1 MHz and 1.8 dB
better at DC, and its zero lies 16.6 times higher. The variant shares hush_bias, so the 100 uA
vbp leg and the cascoded tail leg raised its DC rejection too, from 53.8 dB to 64.7 dB, but
moved its figure at 1 MHz by less than 0.2 dB (26.1 dB before). Above its zero the variant is
set by its own output stage. Its PGB lands 11 % above its CM crossover, as the reference's
derivation predicts for a stage whose output follows VDD once Cc closes. The PMOS device's
source is on vdd and Cc holds its gate to its drain, which is the PSRR+ mechanism of the
two-stage Miller amplifier in "Lecture 180 – Power Supply Rejection Ratio". The driver's PGB is
20 times its CM crossover.

Above its pole (3.8 MHz) the driver's curve on the schematic rises to 46.9 dB at 12.6 MHz
before it falls. The extracted blocks show no such peak (34.0 dB at 12.6 MHz, psrr bench at tt
in ``make datasheet``, every block extracted), so the schematic's shape there should not be read as the product's.

.. figure:: img/rejection_miller.png

   VDD to output CM rejection at tt, schematic, of the driver and the plain Miller variant,
   with the PGB/f asymptote of each and gm1/(2π(C1+Cc))/f for the driver. Drawn by ``python3
   -m hush.pgb plot`` in ``make pgb``.
