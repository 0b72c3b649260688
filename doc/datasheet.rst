libhush input driver datasheet
==============================

hush_driver is a fully differential input driver for a SAR ADC, built on the sky130A PDK. It
drives the converter's sampling capacitors, 2 pF per side, through a transmission-gate switch,
from a source of 1 kOhm per side. Input and output common mode are 0.9 V, on a supply of
1.62 V to 1.98 V from -40 C to 125 C. Two static pins set its mode. g2 chooses a differential
gain of +1 or +2, and en powers the driver down.

The amplifier has two stages. The first is a folded cascode with two equal cascoded
nfet_01v8_lvt input pairs, A and B, whose drains share the cascodes. The second is an NMOS
common-source stage with its sources on vss, compensated by Miller capacitors with series
resistors and a feedforward transconductor (gmf) from the input, again as two equal pairs. We
call this hybrid Miller-feedforward compensation. Because the second stage is referred to
ground, the Miller capacitor does not carry VDD ripple to the output above the dominant pole,
as it does in a plain PMOS-output Miller stage. The feedforward path lets the capacitor shrink
at the same phase margin, which raises the PGB of the supply rejection. A continuous-time CMFB
amplifier senses the outputs through 40 kOhm res_high_po resistors and holds their common mode
at vcm.

The feedback network is one tapped res_high_po string per side, from the input pad to the
crossed output: Ra (333 Ohm), tap t2, Rb (667 Ohm), tap t1 and Rf (2 kOhm). Pair A and gmf
pair A have their gates on t1, pair B and gmf pair B on t2, and g2 chooses which tails conduct.
At gain 1 Rin = Ra + Rb = 1 kOhm and Rf = 2 kOhm, the specification's network. At gain 2
Rin = Ra and Rf = Rb + Rf. With the source's own 1 kOhm the gain is Rf/(Rs + Rin) in both
cases. No switch sits in the signal path, because the switches that choose the tails carry
only the tails' gate lines. With en low every bias line goes to the rail that turns its devices
off, and small clamps hold the first stage's outputs (o1p, o1n) at vss and the CMFB line (cmc)
at vdd.

===========  =============================  ==========================================================  =========================
cell         ports                          contents                                                    view in the figures
===========  =============================  ==========================================================  =========================
hush_bias    iref en g2 vbn vbnc vbic       reference diode, cascoded mirror legs (the vbp leg at       extracted layout (C only)
             vbp vbpc vbt1 vbt2 pd          100 uA) and five filtered, decoupled lines; a cascoded
             vdd vss                        40 uA leg (vbtail) that feeds the chosen tail line
                                            through a transmission gate while a long NMOS holds the
                                            other at vss; the en and g2 inverters; the power-down
                                            switches at the far end of every line
hush_core    inp1 inn1 inp2 inn2 outp outn  first stage with pairs A (inp1, inn1) and B (inp2, inn2)    extracted layout (C only)
             sensep sensen o1p o1n vcm      on shared cascodes, second stage with gmf pairs A and B,
             vbn vbnc vbic vbp vbpc vbt1    CMFB amplifier, power-down clamps on o1p, o1n and cmc
             vbt2 en pd vdd vss
hush_fbnet   inp_pad inn_pad t1p t1n t2p    per side one tapped res_high_po string, pad, Ra (333 Ohm),  extracted layout (C only)
             t2n outp outn vss              t2, Rb (667 Ohm), t1, Rf (2 kOhm), crossed output, all
                                            of one 333 Ohm segment; no switch
hush_driver  vinp vinn voutp voutn vcm      bias, core and fbnet, with no element of its own; drawn as  schematic (joins only);
             iref en g2 vdd vss             one macro                                                   macro: extracted layout
===========  =============================  ==========================================================  =========================

Every block is drawn (section Layout), and the benches simulate Magic's extraction of each
block with capacitance only, except those that probe devices by name and so run on the
schematics (section Mode devices). The schematics carry junction areas and no wire loads, since
the extraction carries the wiring. hush_driver is a schematic that joins the three blocks with
no element of its own. The wiring between the blocks is seen only by the drawn macro's own run
(section Layout, The macro). In hush_bias the long filter resistors are series segments of
equal length in the schematic as in the layout: XRBN and XRBNC three of 35 um each, XRIC four of
34.25 um.

Views
-----

==================  =================================  ====================================================
view                file                               made by
==================  =================================  ====================================================
layout (GDS)        ``build/layout/hush_driver.gds``   ``make layout``, from the blocks' GDS and
                                                       ``layout/hush_driver.py``
abstract (LEF)      ``build/layout/hush_driver.lef``   ``make layout``, Magic's ``lef write -hide`` on the
                                                       GDS (``layout/lef.tcl``)
symbol (xschem)     ``symbols/hush_driver.sym``        hand-written; ``symbols/hush_driver_tb.sch`` places
                                                       it with the settle bench's sources and sampler
SPICE               ``cells/hush_driver.spice`` and    hand-written subcircuits; the LVS netlist
                    the blocks' files in ``cells/``    ``build/layout/hush_driver.spice`` joins them
extracted SPICE     ``build/extracted/                 ``signoff extract signoff/hush_driver.toml
                    hush_driver.spice``                hush_driver``, capacitance only
==================  =================================  ====================================================

The GDS, the LEF and the netlists are made at build time and not kept in the repository. The
symbol's pins are in the order of the subcircuit's ports, which ``tests/test_symbol.py`` checks
by netlisting the testbench headless with xschem.

Pins
----

==========  =========  =======================================  =============================================
pin         direction  level                                    connects to
==========  =========  =======================================  =============================================
vinp, vinn  input      0.9 V common mode, 0.3 V peak a side at  the signal source, whose 1 kOhm per side is
                       1.2 Vppd out (half that at gain 2)       part of the gain
voutp       output     0.9 V common mode, 0.6 V to 1.2 V        the converter's sampling switch and 2 pF,
                                                                in phase with vinp
voutn       output     as voutp                                 as voutp, in phase with vinn
vcm         input      0.9 V                                    the converter's common-mode reference
iref        input      10 uA into the pin, also in power-down   a reference current source on the supply side
en          input      static CMOS on the vdd domain, high to   a register of the converter
                       run, low for power-down; switches at
                       0.778 V (ss_cold) to 0.986 V (ff_hot)
g2          input      static CMOS on the vdd domain, low for   a register of the converter
                       gain 1, high for gain 2; switches at
                       0.804 V (ss_cold) to 0.989 V (ff_hot)
vdd         supply     1.62 V to 1.98 V                         the analog supply
vss         ground     0 V                                      ground, the only substrate net
==========  =========  =======================================  =============================================

en and g2 are static. They come from the converter's registers and change only between
conversions. Each drives one inverter in hush_bias (nfet_01v8 0.42/0.15 and pfet_01v8
0.84/0.15). Both thresholds come from DC sweeps of the pin (g2sweep and ensweep benches,
section Mode pins), the g2 threshold on the whole driver and the en threshold on the extracted
bias alone.

Default conditions
------------------

Every bench uses the conditions below unless its section says otherwise.

==================  ==================================================================================
condition           value
==================  ==================================================================================
supply              1.8 V at tt, 1.62 V at ss, 1.98 V at ff
temperature         27 C at tt, -40 C (cold) and 125 C (hot) at ss and ff
passives            nominal at tt, high resistance and capacitance at ss, low at ff
source              1 kOhm per side, common mode 0.9 V
vcm                 0.9 V behind 500 Ohm, with 10 pF to vss
iref                10 uA from a quiet rail at the supply's value, with 20 MOhm in parallel
mode pins           en at vdd and g2 at vss, each from a source of {en} or {g2} times v(vdd) behind
                    50 Ohm, with the corners' .params en = 1 and g2 = 0, so the pins follow VDD as a
                    register output would
gain-2 rows         g2 = 1 at every corner (``at = {g2 = 1}``), en at vdd. The func, thd, thdsweep and
                    settle benches halve the input at gain 2, so the output swing is that of gain 1
load                per side, a transmission gate of nfet_01v8_lvt 14/0.15 and pfet_01v8_lvt
                    32/0.35 (four fingers each) with half-size dummy switches clocked in
                    antiphase, then 2 pF of cap_mim_m3_1 to vss
clock (func bench)  1 MS/s, 200 ns track, 200 ps edges behind 50 Ohm, swinging from vss to vdd
switch elsewhere    held in track with its gates on the rails through 50 Ohm, or open for the
                    hold state of the loop benches
==================  ==================================================================================

Every locked row is judged with en high and g2 low, the mode that the locked corners set. No
deck defines its own en or g2. The benches of the mode rows drive one pin with an edge of their
own (200 ps, scaled by the supply, behind the same 50 Ohm) and the other from the corner:

- g2toggle raises g2 at 2 us and lowers it at 7 us, with en high.
- pdcurrent drops en at 2 us, with g2 low.
- wakeup starts in power-down and raises en at 5 us, with g2 low.
- g2sweep sweeps g2 from 0 to vdd as a share of the supply, with en high.

The references vcm and iref sit on a quiet rail of their own in every bench, so they carry
none of the VDD ripple in the supply-rejection figures. The mode pins do carry it, as a
register output on vdd would.

No logic
--------

The driver contains no clocked logic. Its mode pins drive two static CMOS inverters in
hush_bias, and the sampling clock and the switch belong to the converter, which the benches
model only as a load. No logic bench, reset test or digital flow is run, and the sign-off
configuration reports its Liberty, arc and logic checks as not applicable for that reason.

Layout
------

Every block is drawn. ``make layout`` runs Magic's sky130 device generators and places and
wires their devices with a short gdstk script a block, with every pair and mirror in common
centroid and a dummy at each end of its row. Each block has a sign-off configuration of
its own (``signoff run signoff/BLOCK.toml``), which passes with zero DRC errors, an LVS match
(59 devices and 22 ports in hush_core, 48 and 13 in hush_bias, 18 and 9 in hush_fbnet),
capacitance-only extraction and one row of its own, judged on the extracted block at the five
corners. Area and wiring capacitance are the figures that the same runs report.

===========  ==========================  =================  ==================================================  ================  ========================
block        size                        extracted wiring   own row                                             limit             extracted, five corners
===========  ==========================  =================  ==================================================  ================  ========================
hush_core    166.1 um by 226.1 um,       2,949 fF           differential loop phase margin, with the bias and   at least 55 deg   63.8 (ff_hot) to 86.0
             37,546 um²                                     the network as schematics
hush_bias    232.2 um by 109.6 um,       1,524 fF           current of one replica vbn unit, drain at 0.6 V     8.5 to 11.5 uA    9.97 (ss_cold) to
             25,451 um²                                                                                                           10.09 (ff_hot)
hush_fbnet   151.2 um by 15.8 um,        120 fF             gain 1 that the network sets with a 1 kOhm source   0.85 to 1.15 V/V  0.9118 (ff_cold) to
             2,395 um²                                                                                                            1.0873 (ss_hot)
                                                            gain 2 that the network sets with a 1 kOhm source   1.6 to 2.4 V/V    1.7465 (ff_cold) to
                                                                                                                                  2.2740 (ss_hot)
===========  ==========================  =================  ==================================================  ================  ========================

The three blocks come to 65,392 um² before they are joined. hush_core's own row keeps 63.8 deg
at ff_hot with the bias and the network as schematics, against 63.1 deg with all three blocks
extracted (section Results), so the drawn bias and network cost the loop 0.8 deg. The
configuration of hush_core also plants a cut in the layout, which LVS catches.

.. image:: img/hush_core.png
   :width: 50%

In hush_core the two input pairs share one array, interleaved about the axis so that pairs A and
B have their centroids on it, and the feedforward pairs and both sets of tails are drawn the
same way. Every row is mirrored about the vertical axis, and the Miller and bypass capacitors
stand in two mirrored columns. Where a net and its partner cross the axis they swap lanes, so
every pair of mirrored couplings in the extraction agrees within 2 fF or 20 %.

.. image:: img/hush_bias.png
   :width: 50%

In hush_bias the reference diode and every NMOS leg on it are units of one size in one row.
Every PMOS device stands in a single row above it, with the mirror on vbp in units of one size
about the axis, so no channel lies between two n-well rows. The long resistors stand as straight
segments side by side, and the MIM decoupling capacitors beside the lines they hold. The tail
lines (vbtail, vbt1 and vbt2) take the quiet side of each channel and the innermost spines, and
an empty lane keeps them from every net that follows VDD (g2 and g2b, en, the PMOS lines and
vdd's tap strips). The tail line leaves the PMOS row upward into the top channel, which has no
row above it, and the small NMOS switches have a row of their own so that their risers are
short. The extraction of the block leaves vbtail 12.5 fF to nets that follow VDD at gain 1, most
of it inside its cascode XMBTC, whose gate and source follow VDD (``signoff extract
signoff/hush_bias.toml hush_bias``).

As first drawn, the tail lines ran beside g2b, en, the PMOS lines and vdd's tap strips, and VDD
to the output CM at 1 MHz fell to 44.4 dB at ss_cold. The single PMOS row makes the block 232 um
wide, against 169 um with the vbp mirror in two rows (design failures note, section Supply
rejection lost when the bias was drawn).

.. image:: img/hush_fbnet.png
   :width: 60%

hush_fbnet stands as one row of 21 equal units, the 18 segments of both strings with a dummy at
each end and one on the axis, so both sides and both gains see a linear gradient alike. Each
tap's wiring is 4.8 fF on the P side and 4.5 fF to 4.6 fF on the N side.

The macro
~~~~~~~~~

.. image:: img/hush_driver.png
   :width: 60%

hush_driver is drawn as one hard macro of 233.4 um by 379.9 um (88,691 um²). The three blocks
stand on one axis, hush_bias at the top, hush_core in the middle and hush_fbnet at the bottom,
turned half a turn so that its taps face the core. They are placed as cells and joined by
straight metal (met3 across, met4 and met2 along the height) in a channel between each two
blocks. The routes of the taps and outputs are mirror images, except where t2 crosses the axis.
In the macro's extraction each tap carries 80.8 fF to 81.2 fF, and every coupling between a tap
and an output agrees with its mirror image within 0.5 fF. In the channel between core and bias
the quiet bias lines and those that follow VDD lie on either side of a vss strap.

Every signal pin is on met4 at the bottom edge, and the supplies are met3 straps across the
whole width, labelled at the left edge:

=====  ===========================  ======================================
pin    place (x from the axis)      route in the macro
=====  ===========================  ======================================
iref   bottom edge, -97.0 um        down the left edge from the bias
vcm    bottom edge, -59.2 um        down the core's left side
voutp  bottom edge, -32.09 um       below the network's crossed P end
vinn   bottom edge, -3.56 um        straight below the network's N pad
vinp   bottom edge, +3.56 um        straight below the network's P pad
voutn  bottom edge, +32.09 um       below the network's crossed N end
en     bottom edge, +97.0 um        down the right edge from the bias
g2     bottom edge, +98.2 um        down the right edge from the bias
vdd    met3 strap, left edge        between the core and the bias
vss    met3 straps, left edge       in both channels, joined at both sides
=====  ===========================  ======================================

``signoff run signoff/hush_driver.toml`` passes DRC in KLayout's and Magic's rules, LVS (125
devices and 10 ports), capacitance-only extraction (4,999 fF of wiring, 406 fF more than the
three blocks' own), the check of the LEF against the layout, and the macro's own row, settling of
a 0.6 Vppd step to 0.1 % within 150 ns at every corner on the extracted macro. Against the
blocks extracted apart and joined by hush_driver's schematic (``signoff run
signoff/libhush.toml``), the macro settles 0.04 ns to 0.19 ns later at gain 1. Gain 2 and the
supply rejection are not rows of the macro, and were read with the same benches on the macro
(``signoff sim signoff/hush_driver.toml settle`` and ``psrr``, ``--at g2=0,1``, five corners):

========================================  ====  ==============  ==============  ==============  ==============  ==============
figure, macro / blocks apart              gain  tt              ss_cold         ss_hot          ff_cold         ff_hot
========================================  ====  ==============  ==============  ==============  ==============  ==============
settling to 0.1 % (ns)                    1     50.00 / 49.93   51.52 / 51.47   62.21 / 62.17   37.37 / 37.21   41.98 / 41.79
                                          2     40.80 / 40.84   45.69 / 45.62   52.44 / 52.33   28.90 / 29.14   45.31 / 45.12
VDD to output CM at 1 MHz (dB)            1     56.85 / 57.37   51.76 / 52.12   54.04 / 54.16   59.53 / 60.17   56.15 / 56.71
                                          2     56.91 / 57.08   51.98 / 52.36   54.00 / 53.85   59.58 / 59.80   56.21 / 56.42
========================================  ====  ==============  ==============  ==============  ==============  ==============

The wiring between the blocks costs the VDD-to-CM rejection up to 0.64 dB (ff_cold) and 0.36 dB
at ss_cold, the worst corner, which keeps 1.76 dB over the project's 50 dB aim at gain 1. That
aim is judged on the blocks extracted apart, in ``signoff/libhush.toml``. The first routing of
the channel between core and bias lost 1.2 dB at ss_cold. The design failures note (section
Supply rejection lost in the macro's upper channel) gives the couplings and the attempts.

Results
-------

Each row is given below with its worst figure over the five corners and the corner where it
falls. The gain-1 columns are the locked rows, judged with en high and g2 low, and the
project's rows cm_step, model_psrr_pred and psrr_cm_50, judged in the same mode. The gain-2
columns are the project's eight gain-2 rows (function_g2_typ, function_g2, thd_g2, loop_pm_g2,
settling_g2, noise_g2, psrr_cm_g2, psrr_cm_50_g2), which run the same benches with g2 high
(``at = {g2 = 1}``) and en high. The three mode rows follow in a table of their own. The
columns come from these runs:

- Extracted: ``signoff run signoff/libhush.toml``. hush_bias, hush_core and hush_fbnet are each
  Magic's extraction of its layout with capacitance only, joined by hush_driver's schematic, so
  signoff labels every row "met" on the extracted layouts. The wiring between the blocks is in
  the macro's own run (section Layout, The macro).
- Schematic: the same benches on the three schematics, ``signoff sim signoff/libhush.toml BENCH
  --schematic`` at the five corners into ``build/schematic``, with ``--at g2=0,1`` for the
  benches of the gain-2 rows, and for the mismatch rows ``signoff sim signoff/libhush.toml mm
  --corner tt --samples 30 --schematic`` into ``build/schematic_mm``.
- Model: the ``model`` bench in the same ``signoff run``, whose block runs use the three
  extracted blocks (section Model). It runs the gain-2 block decks beside those of the corner's
  own mode and prints their figures with a ``g2_`` prefix. The model's gain-2 rejection comes
  from the model bench at ``g2 = 1`` in ``make datasheet``, on the same extracted blocks. The
  model predicts the rows marked in its columns and nothing else.

Mismatch rows take 30 fixed-seed samples at tt, at gain 1. Extraction renumbers the devices, so
a sample of the extracted driver is a different draw from the sample of the same number on the
schematics, and the two columns compare only as worst cases. Each gain has its own offset, from
its own pair, and no row judges the offset at gain 2.

==============================================  ====================  =================  =================  =================  ===============  ===============  ================
row                                             limit                 gain 1,            gain 1,            gain 1,            gain 2,          gain 2,          gain 2,
                                                                      schematic          extracted          model              schematic        extracted        model
==============================================  ====================  =================  =================  =================  ===============  ===============  ================
function at typical, gain of the held samples   0.98 to 1.02 V/V      1.0017 (tt)        1.0009 (tt)        0.9999 (tt)        2.0032 (tt)      2.0018 (tt)      1.9998 (tt)
                                                gain 2: 1.96 to 2.04
function at every corner                        0.85 to 1.15 V/V      1.0895 (ss_hot)    1.0885 (ss_hot)    1.0872 (ss_hot)    2.2783 (ss_hot)  2.2763 (ss_hot)  2.2737 (ss_hot)
                                                gain 2: 1.6 to 2.4
THD, 1.2 Vppd out at 100 kHz, switch in track   at most -66 dBc       -70.4 (ss_cold)    -70.4 (ss_cold)    ports only,        -70.2 (ss_cold)  -70.2 (ss_cold)  ports only,
                                                                                                            -94.7 (ss_hot)                                       -94.0 (ss_hot)
open-loop differential DC gain, loaded          at least 65 dB        89.6 (ss_hot)      88.5 (ss_hot)      not modelled       no row           no row
open-loop unity-gain frequency                  at least 30 MHz       87.5 (ss_hot)      79.2 (ss_hot)      not modelled       no row           no row
differential loop phase margin, track and hold  at least 55 deg       67.8 (ff_hot)      63.1 (ff_hot)      not modelled       72.5 (ff_hot)    68.8 (ff_hot)    not modelled
CM loop phase margin                            at least 45 deg       75.2 (ff_hot)      69.8 (ff_hot)      not modelled       no row           no row
settling of a 0.6 Vppd output step to 0.1%      at most 150 ns        58.2 (ss_hot)      62.2 (ss_hot)      not modelled       44.1 (ss_hot)    52.3 (ss_hot)    not modelled
VDD to output CM at 1 MHz                       at least 30 dB        50.7 (ss_hot)      52.1 (ss_cold)     52.1 (ss_cold)     50.7 (ss_hot)    52.4 (ss_cold)   52.4 (ss_cold)
VDD to differential output at 1 MHz, mismatch   at least 46 dB        79.5 (sample 9)    78.4 (sample 22)   not modelled       no row           no row
input-referred noise at 100 kHz                 at most 25 nV/rtHz    22.8 (ff_hot)      22.8 (ff_hot)      22.8 (ff_hot)      16.3 (ff_hot)    16.3 (ff_hot)    16.3 (ff_hot)
supply power at typical                         at most 5 mW          2.93 (tt)          2.93 (tt)          not modelled       no row           no row
start-up from a supply ramp                     at most 10 us         5.99 (ff_hot)      6.00 (ff_hot)      not modelled       no row           no row
model against transistors, VDD to CM            at most 3 dB          not run            3.9e-07 (ss_cold)  3.9e-07 (ss_cold)  not run          no row           8.5e-07 (ss_cold)
CMRR at 100 kHz, mismatch (stretch)             at least 45 dB        44.5 (sample 3),   45.0 (sample 2),   not modelled       no row           no row
                                                                      missed             met
offset sigma, untrimmed (stretch)               at most 3 mV          2.34 (30 samples)  2.31 (30 samples)  not modelled       no row           no row
CM phase margin from a 10 uA CM step            at least 45 deg       70.1 (ff_hot)      65.6 (ff_hot)      not modelled       no row           no row
model's VDD to output CM at 1 MHz               at least 30 dB        not run            52.1 (ss_cold)     52.1 (ss_cold)     not run          no row           52.4 (ss_cold)
VDD to output CM at 1 MHz, the driver's aim     at least 50 dB        50.7 (ss_hot)      52.1 (ss_cold)     52.1 (ss_cold)     50.7 (ss_hot)    52.4 (ss_cold)   52.4 (ss_cold)
==============================================  ====================  =================  =================  =================  ===============  ===============  ================

"no row" marks a row that is judged at gain 1 only. cm_step (the CM step), model_psrr_pred
(the model's own VDD-to-CM figure) and psrr_cm_50 with its twin psrr_cm_50_g2 (the driver's
own aim of 50 dB on VDD to output CM at 1 MHz) are the project's own rows. The two model rows
come from the model bench alone, which simulates the extracted blocks, so they have no
schematic figure. The model's figure for the THD rows is its HD3 at the driver's ports, because
the model leaves the switch out, and the switch sets the rows' figures.

psrr_cm_50 and psrr_cm_50_g2 read the psrr bench's figure, as psrr_cm and psrr_cm_g2 do. With
every block extracted they hold 52.12 dB at gain 1 and 52.36 dB at gain 2, both at ss_cold, and
on the schematics 50.67 dB and 50.74 dB (ss_hot). The figure rests on a cancellation of ripple
currents at the fold (section Curves), which the drawing of hush_bias can upset. Its first
drawing lost the 50 dB row (section Layout). The drawing now keeps the tail lines on quiet
tracks with an empty lane between them and the nets that follow VDD, and stands every PMOS
device in one row. That leaves the row 2.1 dB of margin at ss_cold, where the schematics read
53.13 dB, so the drawn blocks cost about 1 dB there. The design failures note (sections Supply
rejection at 1 MHz carried by the tail line and Supply rejection lost when the bias was drawn)
gives the mechanism, the attempts and their figures.

The CMRR stretch row (at least 45 dB) is met with every block extracted and missed on the
schematics. With every block extracted, sample 2 reads 45.01 dB at tt, 0.01 dB over the row, and
every other sample reads 50.1 dB or more. On the schematics sample 3 reads 44.49 dB, so the goal
is not met there. The row gates nothing, so ``signoff run`` passes either way. Every drawn block
renumbers the devices ahead of the core, so the 30 fixed-seed samples are new draws at every
change of the netlist, and the worst of 30 moves by a few dB between netlists that differ only
in their parasitics. On the previous drawing of hush_bias, with its PMOS devices in two rows,
the same ``signoff run`` read 43.75 dB at sample 13. The worst samples lie near 45 dB at every
netlist, so the row sits at the edge of what this matching gives. No design change for CMRR has
been made. The mismatch bench also runs at ss_cold and ff_hot (``make mismatch``, extracted,
gain 1) and at tt at gain 2 (``signoff sim signoff/libhush.toml mm --corner tt --samples 30 --at
g2=1``, extracted):

=======  ====  ==============================  ==========================  ============
corner   gain  VDD to differential output at   CMRR at 100 kHz,            offset sigma
               1 MHz, worst of 30              worst of 30
=======  ====  ==============================  ==========================  ============
tt       1     78.4 dB (sample 22)             45.0 dB (sample 2)          2.31 mV
ss_cold  1     81.5 dB (sample 19)             45.2 dB (sample 2)          2.28 mV
ff_hot   1     75.1 dB (sample 24)             44.5 dB (sample 2)          2.40 mV
tt       2     75.0 dB (sample 22)             50.2 dB (sample 2)          1.41 mV
=======  ====  ==============================  ==========================  ============

Sample 2 has the worst CMRR at all three corners and at gain 2. At ff_hot it reads 44.49 dB,
under the stretch row's 45 dB, and every other sample reads 49.5 dB or more. At gain 2 the
pair B draws meet the goal with 5.2 dB to spare. The rows are judged at gain 1 and tt only, so
the ff_hot figure gates nothing.

The mode rows, from the same two runs:

================================================  ============  ============================  ===============  ===============
row                                               limit         mode                          schematic        extracted
================================================  ============  ============================  ===============  ===============
re-settling to 0.1% after g2 changes, worse edge  at most 1 us  g2 up at 2 us, down at 7 us,  0.452 (ss_hot)   0.486 (ss_hot)
                                                                en high
vdd current in power-down, settled                at most 5 uA  en falls at 2 us,             0.0337 (ff_hot)  0.0398 (ff_hot)
                                                                g2 low
wake-up to the output within 0.1%                 at most 2 us  en rises at 5 us,             1.22 (ss_cold)   1.30 (ss_cold)
                                                                g2 low
================================================  ============  ============================  ===============  ===============

The power-down current is in uA, the row's unit. Section Mode pins gives these rows at every
corner.

Every corner, extracted (``signoff run signoff/libhush.toml``), at gain 1 (g2 low) and gain 2
(g2 high):

====================================  ====  =======  =======  =======  =======  =======
row                                   gain  tt       ss_cold  ss_hot   ff_cold  ff_hot
====================================  ====  =======  =======  =======  =======  =======
gain of the held samples (V/V)        1     1.0009   1.0514   1.0885   0.9130   0.9483
                                      2     2.0018   2.1577   2.2763   1.7486   1.8482
THD on the capacitors (dBc)           1     -92.4    -70.4    -86.5    -95.8    -92.3
                                      2     -95.8    -70.2    -85.1    -102.2   -98.4
THD at the ports (dBc)                1     -95.1    -99.2    -90.5    -99.3    -93.7
                                      2     -101.7   -102.7   -92.9    -110.4   -101.3
open-loop DC gain (dB)                1     92.9     93.4     88.5     93.7     90.3
open-loop unity-gain frequency (MHz)  1     112.2    178.2    79.2     143.3    82.5
loop phase margin (deg)               1     71.6     84.9     76.6     65.8     63.1
                                      2     76.5     86.5     80.4     71.0     68.8
loop crossover, track (MHz)           1     51.0     55.4     35.9     66.8     43.8
                                      2     34.5     35.0     23.3     47.6     31.4
CM loop phase margin (deg)            1     75.8     80.9     77.0     73.6     69.8
settling to 0.1% (ns)                 1     49.9     51.5     62.2     37.2     41.8
                                      2     40.8     45.6     52.3     29.1     45.1
VDD to output CM at 1 MHz (dB)        1     57.4     52.1     54.2     60.2     56.7
                                      2     57.1     52.4     53.8     59.8     56.4
noise at 100 kHz (nV/rtHz)            1     18.1     15.3     21.8     16.0     22.8
                                      2     12.7     10.6     15.3     11.3     16.3
supply power (mW)                     1     2.93     2.60     2.56     3.29     3.22
start-up (us)                         1     5.99     5.99     6.00     6.00     6.00
CM step phase margin (deg)            1     68.0     68.0     68.2     66.8     65.6
model against transistors (dB)        1     9.8e-08  3.9e-07  1.3e-07  7.1e-08  2.9e-08
model's VDD to CM at 1 MHz (dB)       1     57.4     52.1     54.2     60.2     56.7
====================================  ====  =======  =======  =======  =======  =======

Every corner, schematic (the ``signoff sim`` runs above):

====================================  ====  =======  =======  =======  =======  =======
row                                   gain  tt       ss_cold  ss_hot   ff_cold  ff_hot
====================================  ====  =======  =======  =======  =======  =======
gain of the held samples (V/V)        1     1.0017   1.0519   1.0895   0.9138   0.9489
                                      2     2.0032   2.1586   2.2783   1.7501   1.8490
THD on the capacitors (dBc)           1     -92.5    -70.4    -86.3    -96.1    -92.8
                                      2     -96.1    -70.2    -84.7    -102.5   -99.5
THD at the ports (dBc)                1     -95.4    -99.9    -90.9    -99.7    -94.3
                                      2     -102.3   -103.2   -94.0    -111.2   -102.9
open-loop DC gain (dB)                1     93.4     94.1     89.6     94.2     90.7
open-loop unity-gain frequency (MHz)  1     126.2    223.3    87.5     163.1    91.6
loop phase margin (deg)               1     76.8     90.7     81.2     71.2     67.8
                                      2     80.5     90.5     83.8     75.4     72.5
loop crossover, track (MHz)           1     54.7     59.2     38.1     72.2     47.1
                                      2     36.7     36.9     24.5     51.0     33.5
CM loop phase margin (deg)            1     80.6     85.6     81.6     78.7     75.2
settling to 0.1% (ns)                 1     45.8     48.2     58.2     33.9     36.9
                                      2     36.0     38.8     44.1     26.5     32.2
VDD to output CM at 1 MHz (dB)        1     53.4     53.1     50.7     55.7     53.5
                                      2     53.5     53.2     50.7     55.7     53.6
noise at 100 kHz (nV/rtHz)            1     18.1     15.3     21.8     16.0     22.8
                                      2     12.7     10.6     15.2     11.3     16.3
supply power (mW)                     1     2.93     2.62     2.57     3.27     3.21
start-up (us)                         1     5.99     5.99     5.99     5.99     5.99
CM step phase margin (deg)            1     71.8     71.2     71.9     70.9     70.1
====================================  ====  =======  =======  =======  =======  =======

The THD at the ports and the loop crossover are printed by the thd and loop benches beside
their rows' figures. psrr_cm_50 and psrr_cm_50_g2 judge the VDD-to-CM figures above against
50 dB. Supply power is judged at tt only. The func bench prints it at every corner and at both
gains, which agree to 0.001 mW, and at tt it is 2.93 mW.

Notes on the figures:

- The gain of the held samples moves with the resistor corner (high at ss, low at ff) because
  the 1 kOhm source is a bench resistor and the string is res_high_po. Only the typical corner
  is held to 2 %, at each gain. At gain 2 only Ra lies ahead of the summing node, so the fixed
  source weighs more and the gain spreads about 1.5 times as far (1.749 to 2.276 against 0.913
  to 1.089, extracted).
- THD is read on the sampling capacitors with the switch in track. At gain 2 the input is
  0.6 Vppd, so the output swings 1.2 Vppd as at gain 1. At ss_cold the switch's on-resistance
  sets the figure at both gains. The driver's output ports read -99.2 dBc there at gain 1 and
  -102.7 dBc at gain 2 (``port_thd_dbc``, extracted run).
- Settling at gain 2 is read after a 0.3 Vppd input step, so the output steps 0.6 Vppd as at
  gain 1.
- The extracted wiring of the three blocks costs the differential loop 4.7 to 5.8 deg at gain 1
  and 3.4 to 4.4 deg at gain 2, and the CM loop 4.6 to 5.4 deg. Settling takes 3.3 to 4.9 ns
  longer at gain 1, and 2.6 to 12.9 ns longer at gain 2 (the most at ff_hot).
- The VDD-to-CM rejection does not follow the wiring in one direction. With the blocks extracted
  it reads 1.0 dB lower at ss_cold and 3.2 dB to 4.5 dB higher at the other corners at gain 1
  (0.9 dB lower to 4.1 dB higher at gain 2). At 1 MHz it rests on a cancellation at the fold
  (section Curves), and the extracted parasitics move that balance.
- Noise comes from ``.noise`` with the sampler in track. ngspice has no periodic noise
  analysis and its devices are silent in transient, so the noise of the clocked circuit is an
  estimate from ``.noise``. The bench sources are noiseless and the on-chip resistors are not.
  At gain 2 the amplifier's noise reaches the input through 1/β over the gain, 3/2 against 2/1,
  and only Ra lies ahead of the summing node, so the input-referred density is about 30 % lower
  (12.7 against 18.1 nV/rtHz at tt).
- Start-up is timed from the start of the VDD ramp, and the worst of three starts is the one
  whose vcm and inputs arrive 5 us after VDD. Timed from the moment its last supply or
  reference reaches its final value (``t_a_ready_us`` and so on), every start comes within
  10 mV of its operating point (output CM within 10 mV of its final value, differential output
  within 10 mV of zero) within 0.66 us (ss_cold, extracted run). This is the start-up band, not
  the 0.1 % of the settling rows.
- The offset sigma is 2.34 mV on the schematics and 2.31 mV extracted. They are different draws
  of 30 samples, and both are under the stretch row's 3 mV.

Curves
------

The curves are drawn by ``python3 -m hush.datasheet`` from the runs of ``make datasheet``. That
target runs the AC benches (openloop, loop, psrr, noise) and the model at the five corners into
``build/datasheet/corners`` and the transient benches (settle, thdsweep) at tt into
``build/datasheet/typical``, each with ``--at g2=0,1``, all on the three extracted blocks. Its
gain-1 runs repeat the figures of the ``signoff run`` above. The pictures come in pairs, the
plain name at gain 1 and the ``_g2`` twin at gain 2, except thd.png and settle.png, which carry
both gains. Each picture names its bench, corners, gain and views in its footer and in its PNG
metadata. Every figure quoted below is read from the data files of the same runs. The model's
pair is in section Model.

Open-loop gain
~~~~~~~~~~~~~~

.. image:: img/openloop.png

.. image:: img/openloop_g2.png

The openloop bench breaks the loop for AC only at the gates of the pairs that conduct (pair A
on t1 at gain 1, pair B on t2 at gain 2) and keeps the feedback network and the sampler in
track on the outputs. The DC gain is 88.5 dB (ss_hot) to 93.7 dB (ff_cold) with its first pole
at 2.3 kHz to 2.9 kHz. From 100 kHz to 10 MHz the phase stays within 3 deg of -90 deg, and the
gain falls at 20 dB per decade to a unity-gain frequency of 79.2 MHz (ss_hot) to 178.2 MHz
(ss_cold), where the phase is -86 deg to -116 deg. At ss_cold the phase rises again to -78 deg
near 90 MHz, and its unity-gain frequency lies furthest out. Above every unity-gain
frequency the magnitude has a notch between 400 MHz and 800 MHz. The gain-2 curves lie on the
gain-1 ones within 0.007 dB up to 100 MHz, because pair B equals pair A and sees the same load.
The gain changes only the feedback factor, which is in the loop gain.

Loop gain
~~~~~~~~~

.. image:: img/loopgain.png

.. image:: img/loopgain_g2.png

The differential loop gain T with the feedback network in place is measured by Tian's double
injection between each summing node and its pair's gates, with nothing opened, and read by the
same code as the loop bench (``hush.loopgain``). Hold has the switch open and the smaller load,
so it crosses over slightly higher with more margin. At gain 1 the loop crosses over at
35.9 MHz (ss_hot) to 66.8 MHz (ff_cold) in track. The worst margin is 63.1 deg in track at
ff_hot, crossing at 43.8 MHz, and hold keeps 73.2 deg or more. At gain 2 the feedback factor
falls from 1/2 to 1/3, so T lies 3.2 dB to 4.6 dB lower at 1 kHz (80.2 dB to 87.5 dB at gain 1,
75.6 dB to 84.4 dB at gain 2, at the sweep's start). The crossover falls to 23.3 MHz (ss_hot)
to 47.6 MHz (ff_cold), and the worst margin rises to 68.8 deg in track at ff_hot, crossing at
31.4 MHz, with 76.3 deg or more in hold.

Supply rejection
~~~~~~~~~~~~~~~~

.. image:: img/rejection_cm.png

.. image:: img/rejection_cm_g2.png

Rejection from VDD to the output common mode is the closed-loop transfer with 1 V of AC on VDD
and the inputs at vcm. At gain 1 it holds a DC value of 56.4 dB (ss_hot) to 71.2 dB (ff_hot) up
to a zero at 92 kHz (ss_cold) to 1.16 MHz (ss_hot). Above the zero the fall steepens, from 15 dB
to 24 dB per decade between 1 MHz and 3 MHz to 28 dB to 36 dB per decade at its steepest,
between 3 MHz and 13 MHz. It reads 52.1 dB (ss_cold) to 60.2 dB (ff_cold) at 1 MHz and 27.7 dB
(ss_cold) to 38.6 dB (ff_cold) at 10 MHz. From about 30 MHz it lies on a floor of 20 dB to 26 dB
up to 300 MHz, and it reads 16 dB (ss_hot) to 25 dB (ff_cold) at 1 GHz. The fall has no single
pole. ``hush.rejection`` places one at 4.0 MHz (ff_hot) to 99 MHz (ff_cold), wherever the curve
first lies 3 dB short of the zero's asymptote, so that figure (section Model) does not describe
the shape. The dashed lines are PGB/f, with the PGB taken from the same transfer by
``hush.rejection`` as the DC rejection times the zero frequency: 698 MHz at tt, 293 MHz at
ss_cold (the lowest) and 1015 MHz at ff_cold (the highest). The gain-2 curves lie within 0.4 dB
of the gain-1 ones over the whole sweep, because a CM ripple does not pass through the
differential feedback that g2 changes.

At 1 MHz the ripple reaches the output CM through the current sources at the fold. The tail
current, which XMBT on vbp sets through vbtail, and the CMFB share, whose tails sit on vbn,
carry ripple of about equal size and opposite phase, so most of it cancels. The figure is set by
what is left of that cancellation and by the fixed tops against the sinks (ripple bench,
schematic, tt, run before hush_bias and hush_fbnet were drawn and not repeated since). The vbp
leg at 100 uA couples ripple of the tail line's size and phase into vbn through XMB2 and XMB2C,
and XMBTC keeps XMBT's output conductance from adding ripple of its own to the tail line.
Because the figure rests on a balance of couplings, the DC value spreads over 15 dB across the
corners. ss_cold is the worst corner at 1 MHz although it holds 70.1 dB at DC, because its zero
lies lowest, and ss_hot, with the least DC rejection, comes next (54.2 dB) because its zero lies
highest. The balance also rests on the parasitics of the drawn bias, whose tail lines must keep
away from the nets that follow VDD (section Layout). The design failures note (sections Supply
rejection at 1 MHz carried by the tail line and Supply rejection lost when the bias was drawn)
gives the shares, the attempts and their figures.

.. image:: img/rejection_dm.png

.. image:: img/rejection_dm_g2.png

Rejection from VDD to the differential output comes from the same runs. With no mismatch it is
set by the small asymmetry of the extracted layout, which is capacitive, so the transfer rises
at 20 dB per decade from the start of the sweep. It has no DC value and therefore no PGB, and no
asymptote is drawn. It reads 97.5 dB to 100.0 dB at 1 MHz at gain 1 and 93.8 dB to 96.5 dB at
gain 2, and it reaches its lowest, 52 dB to 60 dB, between 70 MHz and 560 MHz at both gains.
The rows' figure is the worst of the mismatch run in the table above.

Noise
~~~~~

.. image:: img/noise.png

.. image:: img/noise_g2.png

The input-referred noise density is taken with the source resistors noiseless, so it contains
the noise of the amplifier and the on-chip resistors. At low frequency the density falls as
1/sqrt(f), the slope of flicker noise, and comes within 3 dB of its floor at 32 kHz to 50 kHz at
both gains. The floor lies near 3 MHz to 5 MHz, between 13.3 nV/rtHz (ss_cold) and
20.2 nV/rtHz (ff_hot) at gain 1 and between 8.9 nV/rtHz and 14.2 nV/rtHz at gain 2. Toward the
sweep's end the density rises again, and at 100 MHz it lies 2.1 dB to 4.2 dB above the floor at
gain 1 and 2.4 dB to 5.1 dB at gain 2, the most at the hot corners. The devices bench on the
schematics (``signoff sim signoff/libhush.toml devices --schematic``, ff_hot, gain 1, section
Mode devices) puts the largest shares at 100 kHz on one device each of the input pair
(9.2 nV/rtHz), the CMFB share tops XM4 (8.8 nV/rtHz) and the sinks XM9 (5.3 nV/rtHz), of
22.8 nV/rtHz in all. It is an estimate from ``.noise``, as noted above.

THD
~~~

.. image:: img/thd.png

The thdsweep bench repeats the thd bench's circuit and source at six output amplitudes at
100 kHz and at three more frequencies at 1.2 Vppd out, at both gains with the input halved at
gain 2, and ``hush.thd`` reads the last four of five periods on the sampling capacitors. Solid
lines are gain 1 and dashed lines gain 2. At 1.2 Vppd and 100 kHz it gives -92.4 dBc at gain 1
and -95.8 dBc at gain 2, as the thd bench does at tt. At gain 1 THD rises from -117.2 dBc at
0.2 Vppd to -85.3 dBc at 2.0 Vppd, and from -98.3 dBc at 50 kHz to -79.0 dBc at 500 kHz. Gain 2
lies 1.4 dB to 7.1 dB lower at the same output swing (-92.5 dBc at 2.0 Vppd, -81.4 dBc at
500 kHz). HD3 dominates at both gains. HD2 stays at -151 dBc or below at 100 kHz and reaches
-128 dBc at 500 kHz, so the drawn blocks add no even distortion that matters. These curves are
for tt only, while the rows are set at ss_cold by the switch (-70.4 dBc and -70.2 dBc).

Settling
~~~~~~~~

.. image:: img/settle.png

The settle bench steps the differential input from -0.3 V to +0.3 V (half that at gain 2) with
a 1 ns edge and records the voltage across the sampling capacitors with the switch in track.
The error is shown against the final value, the mean of the record's last 50 ns, with the 0.1%
band shaded. The output rises from 10 % to 90 % in 16.0 ns at both gains. It overshoots by
8.0 % of the step at gain 1 and 6.6 % at gain 2, near 28 to 30 ns after the step. Gain 1 then
approaches its final value from above and enters the band at 49.9 ns. Gain 2 swings 0.08 %
under and settles at 40.8 ns. Both times are read by ``hush.settle``.

Mode pins
---------

===  ========================================  ====================================
pin  low                                       high
===  ========================================  ====================================
en   power-down                                on (every locked row is judged here)
g2   gain 1 (every locked row is judged here)  gain 2
===  ========================================  ====================================

Gain 2
~~~~~~

Both gains are unit counts of one resistor segment, so Ra, Rb and Rf keep their ratios at every
corner, and only the fixed 1 kOhm source spreads the gain. The off pair's gates load the other
tap. At gain 1 that tap (t2) lies on the input side of the summing node. At gain 2 the gates of
pair A and gmf pair A load t1, inside the feedback path, with 164 fF (tt) to 247 fF (ff_hot) a
side (section Mode devices), and the gain-2 loop still keeps more phase margin than gain 1. The
figures below come from the model bench (the network's resistances, extracted) and from the
func and loop benches in ``signoff run signoff/libhush.toml``, every block extracted:

=====================================  ======  =======  ======  =======  ======
figure                                 tt      ss_cold  ss_hot  ff_cold  ff_hot
=====================================  ======  =======  ======  =======  ======
Rf/(Rs + Rin), gain 2                  1.9999  2.1565   2.2739  1.7465   1.8479
held samples, gain 2 (func)            2.0018  2.1577   2.2763  1.7486   1.8482
held samples, gain 2 over gain 1       1.9999  2.0522   2.0912  1.9153   1.9489
loop gain at 1 kHz, gain 1 (dB)        86.1    86.4     80.2    87.5     80.7
loop gain at 1 kHz, gain 2 (dB)        82.6    82.6     75.6    84.4     76.2
loop phase margin, hold, gain 2 (deg)  84.5    92.9     87.7    79.0     76.3
loop crossover, hold, gain 2 (MHz)     35.3    37.3     24.0    48.6     32.0
=====================================  ======  =======  ======  =======  ======

The gain-2 rows themselves are in section Results, beside gain 1 at every corner.

Gain change
~~~~~~~~~~~

The g2toggle bench changes g2 while the driver runs, with +0.3 V across the sources and the
switch in track, so the differential output steps between 0.3 V and 0.6 V. g2 rises at 2 us and
falls at 7 us, and ``hush.edges`` times each edge to 0.1 % of the new value. The row
(g2_toggle, at most 1 us) takes the worse edge. The extracted figures come from ``signoff run
signoff/libhush.toml`` and the schematic ones from the schematic run of section Results.

============================  =============  =============  =============  =============  =============
extracted / schematic         tt             ss_cold        ss_hot         ff_cold        ff_hot
============================  =============  =============  =============  =============  =============
gain 1 to 2, re-settled (us)  0.223 / 0.210  0.201 / 0.188  0.467 / 0.436  0.129 / 0.120  0.293 / 0.278
gain 2 to 1, re-settled (us)  0.244 / 0.227  0.218 / 0.203  0.486 / 0.452  0.145 / 0.131  0.306 / 0.286
output CM excursion (mV)      91 / 80        103 / 98       117 / 110      151 / 136      85 / 78
============================  =============  =============  =============  =============  =============

The chosen tail line comes from a leg of its own (vbtail, 40 uA through XMBT and its cascode
XMBTC), which recharges about 2.3 pF of tail gates in about 50 ns, and the line being turned off
is pulled to vss by a long NMOS, so the old tails fade while the new ones come up. The output CM
still leaves 0.9 V by 85 mV (ff_hot) to 151 mV (ff_cold) during the change, 5 mV to 15 mV more
with the blocks extracted than on the schematics. The design failures note (section Tail lines
charged from vbn) gives the circuits that were tried first.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

With en low, pd (the en inverter's output) puts vbn, vbnc, vbic and vbtail on vss, and PMOS
switches put vbp and vbpc on vdd, so every current source is off and both tail lines follow
vbtail to vss. In hush_core two small NMOS clamps hold o1p and o1n at vss and a PMOS clamp holds
cmc at vdd, so no gate floats. The pdcurrent bench drops en at 2 us and averages the driver's
vdd current over two 50 us windows from 202 us, which must agree to 2 % or 1 nA. The wakeup bench
starts in power-down with +0.3 V across the sources and raises en at 5 us. The figures are from
the extracted run (``signoff run signoff/libhush.toml``), with the schematic run after the slash
where the two differ:

=================================  ===========  ===========  =============  ===========  =============
figure                             tt           ss_cold      ss_hot         ff_cold      ff_hot
=================================  ===========  ===========  =============  ===========  =============
vdd current, running (mA)          1.63         1.61 / 1.62  1.58 / 1.59    1.66 / 1.65  1.63 / 1.62
vdd current, power-down (nA)       0.52 / 0.32  0.23 / 0.09  32.91 / 27.31  0.31 / 0.11  39.76 / 33.66
vbn, power-down (mV)               41           39           79             24           47
vbnc, power-down (mV)              66           63           124            38           74
output, +0.3 V in, power-down (V)  -0.273       -0.273       -0.274         -0.272       -0.273
vbn at 95% (us)                    0.82 / 0.78  0.96 / 0.90  1.03 / 0.97    0.72 / 0.68  0.81 / 0.76
vbp at 95% (us)                    0.77 / 0.72  0.89 / 0.83  0.83 / 0.79    0.73 / 0.68  0.67 / 0.62
vbic at 95% (us)                   1.35 / 1.27  1.51 / 1.43  1.56 / 1.47    1.16 / 1.08  1.21 / 1.14
output within 0.1% (us)            1.17 / 1.09  1.30 / 1.22  1.28 / 1.20    1.07 / 0.99  1.03 / 0.96
=================================  ===========  ===========  =============  ===========  =============

- The vdd current in power-down is leakage, 0.23 nA (ss_cold) to 39.8 nA (ff_hot) against the
  row's 5 uA, with g2 low as the row is judged. With g2 high the g2 inverter's input is high and
  its off pfet_01v8 leaks. The pdcurrent bench at ff_hot with g2 high reads 0.185 uA
  (``signoff sim signoff/libhush.toml pdcurrent --corner ff_hot --at g2=1``, extracted), so
  about 145 nA of it flows through that device, still far under the row's 5 uA.
- iref keeps flowing in power-down. The pin sinks its 10 uA to vss through the reference's
  resistor chain and diode, which holds vbn and vbnc a few tens of mV above vss against their
  switches (the rows above). The benches feed iref from a quiet rail of its own, so that
  current is not in the vdd figure.
- The outputs are not high impedance in power-down, because the resistor network joins them to
  the inputs, crossed as in operation. The CMFB sense resistors (80 kOhm across the outputs)
  against the 4 kOhm of source and string on each side pass 0.91 of the input, so +0.3 V across
  the sources reads -0.27 V across the outputs at every corner. This is the shutdown state of a
  discrete fully differential amplifier.
- On wake-up vbp slews down from vdd on its leg's 100 uA and reaches 95 % at 0.67 us to
  0.89 us, before vbn, which charges behind its 50 kOhm filter and reaches 95 % at 0.72 us to
  1.03 us (the two arrive together at ff_cold). vbic follows at 1.16 us to 1.56 us. The
  differential output is within 0.1 % of its final value 1.03 us (ff_hot) to 1.30 us (ss_cold)
  after en rises, against the row's 2 us, and at every corner it is settled before vbic reaches
  95 %. The line times are timed by ``hush.edges`` to 5 % of each line's step (wakeup bench,
  extracted run). The extracted lines come up 5 % to 8 % later than the schematic ones, which
  carry no wiring.

The g2 threshold
~~~~~~~~~~~~~~~~

The g2sweep bench sweeps the g2 pin as a share of vdd at DC with +10 mV and then -10 mV across
the sources, so the gain is read free of offset, in steps of 0.1 % of vdd over the middle third
(``signoff sim signoff/libhush.toml g2sweep --corner ss_cold,ff_hot``, every block extracted).
A tail line counts as conducting above half of vbn.

=============================================  =================  ===============
g2sweep, extracted                             ss_cold (1.62 V)   ff_hot (1.98 V)
=============================================  =================  ===============
gain halfway between its ends (V)              0.804              0.989
the same, as a share of vdd                    0.496              0.500
gain change from 5 % to 95 % (mV of pin)       9                  41
vbt1 falls below half of vbn (V)               0.762              0.996
vbt2 rises above half of vbn (V)               0.807              0.942
both tail lines above half of vbn (mV of pin)  none, a 46 mV gap  54
output CM, largest distance from 0.9 V (mV)    241                270
=============================================  =================  ===============

The pin switches at about half of vdd. Around that threshold the gain passes through every
value between its ends over a span of pin voltage, 9 mV at ss_cold and 41 mV at ff_hot, and the
two tails are not exchanged cleanly. At ss_cold neither tail line is above half of vbn over 46 mV
of pin voltage, and at ff_hot both are over 54 mV. The output CM then leaves 0.9 V by up to
0.27 V (241 mV at ss_cold, 270 mV at ff_hot). The pin is meant to be static, at a rail, and a
register output only crosses this range during an edge.

The en threshold
~~~~~~~~~~~~~~~~

The ensweep bench sweeps the en pin as a share of vdd at DC in steps of 0.1 % of vdd, on the
extracted hush_bias alone with g2 low (``signoff sim signoff/libhush.toml ensweep --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot``). The lines drive only gates in the driver, so they are left
unloaded at DC. pd is the en inverter's output, and vbn counts as on at half of its value with en
at vdd.

===============================  ======  =======  ======  =======  ======
ensweep, extracted bias          tt      ss_cold  ss_hot  ff_cold  ff_hot
===============================  ======  =======  ======  =======  ======
pd at half of vdd, en at (V)     0.882   0.778    0.871   0.911    0.986
the same, as a share of vdd      0.490   0.480    0.537   0.460    0.498
vbn at half its value (V)        0.884   0.771    0.866   0.924    1.007
===============================  ======  =======  ======  =======  ======

The pin switches at 0.46 to 0.54 of vdd, and vbn follows the inverter within 21 mV of pin
voltage. As with g2, the pin is meant to sit at a rail.

Mode devices
~~~~~~~~~~~~

The switches' leakage and the clamps' junctions are device figures. A device probe voids a run on
an extracted block, so the devices bench prints them on the schematic and no row judges them
(``signoff sim signoff/libhush.toml devices --schematic --corner tt,ff_hot --at g2=0,1``). The
CM and differential loop rows see the clamps' load in every run. The table comes from that run
on the present schematics, which carry no wire loads.

==================================  ==========  ==========  ==============  ==============
figure                              tt, gain 1  tt, gain 2  ff_hot, gain 1  ff_hot, gain 2
==================================  ==========  ==========  ==============  ==============
gates on tap t1 (fF)                379         164         371             247
gates on tap t2 (fF)                165         379         248             371
o1 clamp, drain junction (fF)       0.21        0.21        0.18            0.18
o1 clamp, with drain overlap (fF)   0.32        0.32        0.29            0.29
cmc clamp, drain junction (fF)      0.20        0.20        0.20            0.20
cmc clamp, with drain overlap (fF)  0.23        0.23        0.23            0.23
gate capacitance on cmc (fF)        1230        1230        1138            1138
switch leakage on vbn (nA)          0.0007      0.0007      0.0223          0.0223
switch leakage on vbnc (nA)         0.0010      0.0010      0.0236          0.0236
switch leakage on vbic (nA)         0.0013      0.0013      0.0245          0.0245
switch leakage on vbp (nA)          0.0012      0.0012      0.0085          0.0085
switch leakage on vbpc (nA)         0.0010      0.0010      0.0082          0.0082
switch leakage on vbt1 (nA)         0.0006      0.0019      0.0108          0.0641
switch leakage on vbt2 (nA)         0.0019      0.0006      0.0638          0.0108
switch leakage on vbtail (nA)       0.0025      0.0025      0.0992          0.0995
==================================  ==========  ==========  ==============  ==============

- The tap capacitance counts, on one side, the gates of the input pair and the gmf pair on the
  tap, whether they conduct or not, but not the resistors' own parasitics or the wiring, which
  only the extraction carries (about 81 fF a tap in the macro, section Layout). The summing tap
  carries 371 fF to 379 fF at both gains, and the other tap 164 fF (tt) to 248 fF (ff_hot).
- Each clamp adds 0.3 fF or less with its drain overlap, against about 120 fF on o1 (PGB note,
  section The formula side, from the earlier schematic run of ``make pgb``) and 1.1 pF to
  1.2 pF of gates on cmc.
- Leakage is the channel and line-side junction current of every switch that is off while the
  driver runs. It stays at 0.1 nA or less at ff_hot. vbn loses 0.022 nA, which moves it by about
  1 uV through its 50 kOhm filter. The vbtail row counts its power-down switch and the tail-line
  gate that is off in the mode, both drawn from the 40 uA diode of vbtail.

Model
-----

The model (``hush/model.py``) describes the driver's gain error, third harmonic, noise and
VDD-to-CM rejection in closed form, and carries the long records that CI cannot simulate. Its
command bench (``benches/model.py``, bench ``model``) writes four block decks from
``benches/model/`` at each corner through signoff's header and netlist, runs them, and feeds the
model. At a corner of gain 1 it runs the open-loop, closed-loop and transfer decks a second time
with g2 high, side by side with the first set, and prints their figures with a ``g2_`` prefix.
Every block run simulates the three extracted blocks, joined as in hush_driver. The closed-loop
deck also gives the transistors' VDD-to-CM transfer, which is the only figure that the model is
judged against, and no term is fitted to it.

================  =========================================================  ==============================================
term              equation                                                   block run
================  =========================================================  ==============================================
gain              G = (Rf/(Rs + Rin)) / (1 + 1/(A0 β)),                      openloop: A(f) with the loop opened at the
                  β = (Rs + Rin)/(Rs + Rin + Rf), Rs = 1 kOhm fixed,         conducting pair's gates, A0 at 100 Hz; Ra, Rb
                  Rin = Ra + Rb and Rf = Rf at gain 1,                       and Rf of the network alone at the corner
                  Rin = Ra and Rf = Rb + Rf at gain 2
HD3               h A2 / ((1 + A2) abs(1 + T(3f)))                           transfer: the closed-loop driver swept at DC,
                  + e abs(A(3f)) / abs(1 + T(3f))                            with vod, vo1 and vid fitted to fifth order
                  over the tone, T = β A
HD2               left out                                                   none
noise             input-referred density at 100 kHz, and the RMS of the      closedloop: .noise at the ports and on the
                  density on the capacitors over 100 Hz to 10 GHz            capacitors, sources noiseless
VDD to output CM  vcm/vdd = -(i_r - y_1 i_o / g_2) / (Gcm - y_1 y_o / g_2),  rejection: o1 and the outputs (joined to the
                  read by ``hush.rejection``                                 sense ports) held for AC; 1 V on VDD gives i_r
                                                                             and i_o, 1 V on the outputs Gcm and y_o, 1 V
                                                                             on o1 y_1 and g_2
================  =========================================================  ==============================================

- The gain term explains the function figures over the corners at both gains. The source
  resistor is a fixed 1 kOhm while the string is res_high_po, so G follows Rf/(Rs + Rin). At
  gain 1 it runs from 0.9117 at ff_cold (Rin 838 Ohm) to 1.0872 at ss_hot (1191 Ohm), and at
  gain 2 from 1.7464 at ff_cold (Ra 279 Ohm) to 2.2737 at ss_hot (397 Ohm). The loop's own error
  is 0.004 % to 0.012 %. The model gives the DC gain at the outputs, and the func bench the gain
  of held samples, which the switch moves. The model reads 0.03 % to 0.14 % below the held
  samples.
- HD3. The second stage's curvature (h at o1 for a sine at the output) is divided by its own
  Miller loop (1 + A2, in the loop's loading) as well as by the outer loop, because the tone and
  its harmonics lie far above the dominant pole. The first stage's term (e at the gates) adds to
  it. At gain 2 the input is half as large for the same output. The switch is left out, so the
  model's figure is the driver's at its ports. It reads 2.0 dB to 6.0 dB below the thd bench's
  port HD3 at gain 1, and from 1.1 dB below to 3.6 dB above it at gain 2 (tables below).
- HD2 is left out. The driver is matched, so its DC transfer has no even curvature. The thd
  bench reads -149 dBc of HD2 or less at the ports at every corner and gain, with every block
  extracted as on the schematics. Mismatch, which would set HD2, is not in the model.
- The noise of the clocked circuit is an estimate from ``.noise``, because ngspice has no
  periodic noise analysis and its devices are silent in transient. The RMS on the capacitors in
  track stands for the noise of each sample.
- VDD to output CM. VDD drives a CM ripple current into the first stage's outputs (i_r) and
  another into the driver's outputs (i_o, through the second stage's loads). i_r is what is left
  where the tail current and the CMFB share meet at the fold with ripple of about equal size and
  opposite phase (section Curves), so it is small and moves with the corner. The rejection deck
  holds both nodes for AC, with the CMFB sense ports joined to the outputs, so every CM loop is
  broken, and runs three ``.ac`` sweeps with 1 V on VDD, on the outputs and on o1. Each sweep
  reads the CM currents into the two held nodes, which gives i_r and i_o, the CM loop's
  transconductance Gcm and the outputs' own admittance y_o, and o1's own admittance y_1 and its
  transconductance to the outputs g_2. In the driver both nodes are free. The second stage holds
  the outputs by moving o1 by -(i_o + y_o vcm)/g_2, and o1 then draws y_1 times that beside i_r,
  which the CM loop must cancel. Solving the two nodes together gives the equation above. It is
  the complete linear description of the driver at those two nodes, not an approximation, so the
  model and the closed-loop transistors agree to 2.9e-8 dB to 3.9e-7 dB at 1 MHz at gain 1 and
  to 5.7e-9 dB to 8.5e-7 dB at gain 2. The model_psrr_cm row (at most 3 dB) therefore still
  compares the closed-form two-port with the transistors, and checks that the block decks and
  the driver describe the same circuit. It does not measure how good an approximation is.
- The older form -i_r/Gcm takes o1 as still. The bench prints it beside the model
  (``psrr_cm_held_db``). With i_r this small, the output term y_1 i_o/g_2 is no longer a
  correction. At 1 MHz it is 0.18 uA to 0.33 uA against 0.40 uA to 1.38 uA of i_r, and the
  older form reads from 1.5 dB below (ss_cold) to 3.4 dB above (ss_hot) the transistors. It
  reads 1.1 dB to 5.0 dB below them at 10 MHz and 7 dB to 12 dB above them at 100 MHz (model
  bench data of ``make datasheet``, gain 1). Under the model fault, where i_r is 47 to 79 times
  larger, it reads 0.7 dB to 1.4 dB below the transistors at 1 MHz.
- Long records. The converter is an ideal 10-bit quantiser with a differential full scale of
  1.4 Vpp (+-0.7 V), so the 1.2 Vppd tone sits 1.34 dB below full scale at the nominal gain. It
  stays inside it up to a gain of 1.167 at gain 1 and, with the input halved, 2.333 at gain 2.
  The record is 2^16 samples at 1.0001 MS/s holding 6553 periods of 100 kHz, with the model's
  gain, its HD3 and white Gaussian noise of the sampled RMS (seed 1). SNDR is read from its FFT
  with DC left out. The dynamic range is a full-scale sine over the quantisation noise and the
  sampled noise together.

Every figure in the two tables below comes from the model bench in ``signoff run
signoff/libhush.toml`` (model, every block extracted), except the rows marked func and thd,
which are the transistors' own benches in the same run, and the gain-2 rejection, which is the
model bench at ``g2 = 1`` in ``make datasheet`` on the same extracted blocks.

At gain 1 (g2 low):

================================  =======  =======  =======  =======  =======
figure                            tt       ss_cold  ss_hot   ff_cold  ff_hot
================================  =======  =======  =======  =======  =======
A0, open loop (dB)                92.9     93.4     88.5     93.7     90.3
Rin = Ra + Rb (Ohm)               1000     1107     1191     838      901
Rf (Ohm)                          2000     2214     2383     1676     1802
feedback factor β                 0.500    0.488    0.479    0.523    0.513
gain, model                       0.9999   1.0508   1.0872   0.9117   0.9479
gain, func (held samples)         1.0009   1.0514   1.0885   0.9130   0.9483
HD3 at the ports, model (dBc)     -101.1   -102.6   -94.7    -104.2   -95.8
HD3 at the ports, thd (dBc)       -95.2    -99.3    -90.5    -99.3    -93.7
noise at 100 kHz (nV/rtHz)        18.1     15.3     21.8     16.0     22.8
sampled noise, RMS (uV)           204      130      201      200      243
VDD to CM, DC (dB)                65.5     70.1     56.4     69.6     71.2
zero (kHz)                        371      92       1160     337      160
pole (MHz)                        64.3     26.1     72.5     98.7     4.02
PGB, DC times zero (MHz)          698      293      769      1015     579
i_r into o1 at 1 MHz (uA)         0.468    1.378    0.530    0.402    0.521
y_1 i_o / g_2 at 1 MHz (uA)       0.232    0.328    0.327    0.180    0.226
VDD to CM at 1 MHz, model (dB)    57.37    52.12    54.16    60.17    56.71
VDD to CM at 1 MHz, circuit (dB)  57.37    52.12    54.16    60.17    56.71
difference (dB)                   9.8e-08  3.9e-07  1.3e-07  7.1e-08  2.9e-08
o1 held alone, -i_r/Gcm (dB)      60.05    50.62    57.59    62.74    58.91
SNDR, 10 bits (dB)                59.7     60.5     60.3     58.8     58.7
dynamic range (dB)                60.9     61.5     61.0     61.0     60.6
================================  =======  =======  =======  =======  =======

At gain 2 (g2 high):

================================  =======  =======  =======  =======  =======
figure                            tt       ss_cold  ss_hot   ff_cold  ff_hot
================================  =======  =======  =======  =======  =======
Rin = Ra (Ohm)                    333      369      397      279      300
Rf = Rb + Rf (Ohm)                2666     2952     3177     2234     2403
feedback factor β                 0.333    0.317    0.305    0.364    0.351
gain, model                       1.9998   2.1564   2.2737   1.7464   1.8478
gain, func (held samples)         2.0018   2.1577   2.2763   1.7486   1.8482
HD3 at the ports, model (dBc)     -102.8   -103.3   -94.0    -107.8   -97.7
HD3 at the ports, thd (dBc)       -101.7   -102.7   -92.9    -110.5   -101.3
noise at 100 kHz (nV/rtHz)        12.7     10.6     15.3     11.3     16.3
sampled noise, RMS (uV)           219      149      225      211      261
SNDR, 10 bits (dB)                59.5     60.6     60.5     58.3     58.4
dynamic range (dB)                60.8     61.4     60.7     60.9     60.4
VDD to CM at 1 MHz, model (dB)    57.08    52.36    53.85    59.80    56.42
VDD to CM at 1 MHz, circuit (dB)  57.08    52.36    53.85    59.80    56.42
difference (dB)                   1.4e-07  8.5e-07  1.3e-07  4.8e-09  1.7e-08
================================  =======  =======  =======  =======  =======

The model's predicted rejection at 1 MHz (model_psrr_pred, at least 30 dB) is 52.12 dB at worst
(ss_cold) at gain 1 and 52.36 dB (ss_cold) at gain 2, within the difference rows above of the
transistors, against the specification's 3 dB. It reproduces the fall from the DC value to 1 MHz
(8.1 dB at tt, 2.3 dB at ss_hot and 18.0 dB at ss_cold) through the zero of the rejection. At
1 MHz the output term y_1 i_o/g_2 is 24 % to 62 % of i_r in magnitude. The SNDR lies 0.2 dB to
2.6 dB below the dynamic range, the most at the ff corners, where the gain is lowest and the tone
lies furthest below full scale.

.. image:: img/model.png

.. image:: img/model_g2.png

The two pictures draw the closed-loop transistors' VDD-to-CM rejection as lines and the model as
open markers, at every corner. Over the whole sweep, 10 Hz to 1 GHz, the two agree to 0.00026 dB
and 0.0014 deg at both gains (model bench data of ``make datasheet``), so the markers sit on the
lines through the fall above the zero and along the floor above 30 MHz.

The model fault ties vbn's decoupling capacitor to vdd in place of vss in hush_bias, a slip
that both the block runs and the transistors see (``tests/faults/``). Its ``[[fault]]`` is
caught by the project's row on the model's own rejection at 1 MHz (model_psrr_pred, at least
30 dB) at every corner, from the faults check of the same ``signoff run``, which passed 3 of 3:

================================  =====  =======  ======  =======  ======
model fault, extracted            tt     ss_cold  ss_hot  ff_cold  ff_hot
================================  =====  =======  ======  =======  ======
VDD to CM at 1 MHz, model (dB)    24.92  16.41    20.94   27.60    26.85
VDD to CM at 1 MHz, circuit (dB)  24.92  16.41    20.94   27.60    26.85
o1 held alone, -i_r/Gcm (dB)      23.52  15.72    19.60   26.40    25.46
================================  =====  =======  ======  =======  ======

The model and the transistors agree to 6.9e-7 dB or better under the fault, so the catch follows
from the transistors' own figure, not from an error of the model. The fault reads 16.4 dB at
worst (ss_cold). The fault patch changes the schematic and the drawing of hush_bias together,
so the faulted run is extracted like the clean one. The capacitor puts VDD on vbn, and the
CMFB tails and sinks on vbn then carry far more ripple than the tail line, which undoes the
balance at the fold. The tail gates, about 2.3 pF, hang on a line of their own and do not divide
that ripple.

PGB and the plain Miller comparison
-----------------------------------

Unless another run is named, the figures of this section come from ``make pgb``, which runs the
pgb bench at the five corners and the miller, psrr, loop and cmloop benches at tt, all on the
schematics. That run was made before hush_bias and hush_fbnet were drawn, while their
schematics still carried estimated wire loads and the long bias resistors were single devices,
and it has not been repeated. The schematic runs of section Results, on the present schematics,
are quoted beside it where they cover the same figure.

The specification expects the PGB, the DC supply rejection times its zero, to follow
gm1/(2π(C1+Cc)). On this driver it does not, at any corner. The reference's transfer is the
open-loop differential gain over the supply gain. Here the supply gain to the output CM stays
within 1 dB of its DC value, -57.6 dB to -78.5 dB, up to 15 kHz (ss_cold) to 240 kHz
(ss_hot), far from 1, so the zero of that ratio is the differential dominant pole (2.2 kHz to
2.9 kHz) and the PGB is the gain-bandwidth over the supply gain at DC. The ``.ac`` sweep reads
647 to 7359 times the formula over the corners at gain 1 (pgb bench, schematic, ``make pgb``).
The supply gain is small because the ripple currents at the fold cancel, not because the
current sources are isolated from VDD, so its DC value spreads over 21 dB across the corners.
The closed-loop VDD-to-CM rejection is set by the CM loop and those currents, not by gm1 and
Cc. Its PGB is 419.4 MHz at tt on the schematic (psrr bench in ``make pgb``), 417.6 MHz on the
present schematics (psrr bench, schematic run of section Results), and 293 MHz to 1015 MHz over
the corners with every block extracted (section Curves).

A plain Miller variant keeps the first stage, the CMFB amplifier, the bias and the network, and
replaces the second stage by a PMOS common-source stage at the same current, with Cc and the
driver's Rz and no feedforward pair. It runs at gain 1 only, with Cc sized for the driver's
loop phase margin in track at tt (miller bench, schematic, ``make pgb``):

===========================================  ===========  ============
at tt, schematic                             hush_driver  plain Miller
===========================================  ===========  ============
Cc per side                                  3.00 pF      3.41 pF
loop phase margin (worse of track and hold)  75.98 deg    75.92 deg
CM loop crossover, track                     21.1 MHz     18.4 MHz
VDD to output CM at 1 MHz                    53.5 dB      26.2 dB
VDD to output CM at DC                       66.5 dB      64.7 dB
zero                                         199 kHz      11.9 kHz
PGB of the closed-loop CM rejection          419.4 MHz    20.4 MHz
===========================================  ===========  ============

The design rejects VDD-to-CM ripple 27.2 dB better at 1 MHz and 1.8 dB better at DC, and its
zero lies 16.6 times higher. The variant shares hush_bias with the driver, so the 100 uA vbp
leg and the cascoded tail leg are in both columns. Above its zero the variant is set by its own
output stage. Its PGB lands 11 % above its CM crossover, as the reference's derivation predicts
for a stage whose output follows VDD once Cc closes. The driver's column comes from the psrr,
loop and cmloop benches on the schematic and the variant's from the miller bench. The present
schematics read 53.4 dB at 1 MHz, 66.5 dB at DC, a zero at 198 kHz, 76.3 deg of loop margin
and a CM crossover of 21.1 MHz at tt (schematic runs of section Results), so the driver's
column stands within 0.1 dB and 0.3 deg. The variant has not been run on them. On the schematic
the driver's curve rises to 46.9 dB at 12.6 MHz (47.7 dB on the present schematics), above its
pole, before it falls, while the three extracted blocks read 34.0 dB there (section Curves), so
the picture's shape above a few MHz is the schematic's, not the product's. The note of the same
title gives the derivation, the table at every corner and the variant.

.. image:: img/rejection_miller.png
