Design failures
===============

Each entry is a failure met while designing, with its cause and its fix. The figures come from
the schematic, at tt unless a corner is named, in the bench named.

Bias reference with no current
------------------------------

The first bias netlist left the iref pin on its own node, and the reference diode's drain on
vbn, so no current reached any line and every block was off (.op: vbn at 0 V). The pin now
feeds the diode directly and vbn leaves through a 50k filter into its decoupling.

Common-mode loop read through cmc
---------------------------------

cmloop first injected at cmc between hush_cmfb and hush_ota1. Tian's formula gave a return ratio
of -41 at DC, which the loop-gain measurement refuses. The cause is a second common-mode loop
that does not pass cmc: the output CM moves the summing nodes through Rf, the pair's tail
changes its current through its gds, and o1 and the outputs follow. That loop is positive and
above unity, so the return ratio at cmc belongs to a loop that is unstable when cmc is cut. The
CMFB sense inputs became ports of hush_core and the probe moved to the core outputs: 70.2 dB at
DC, 18.2 MHz, 70.9 deg in track (cmloop).

Supply rejection set by the bias leg
------------------------------------

psrr read 30.4 dB at 1 MHz and 30.1 dB at DC. The NMOS leg that feeds the vbp diode had no
cascode, so its gds made the current of every PMOS source follow VDD by about 10 %/V. In the
fixed tops that error enters at the point where the CMFB share injects, so the CM loop cannot
remove it. The legs are now cascoded from vbnc, and vbnc is taken from the reference path (20k
above the diode), so the bias has no zero-current state. psrr then read 42.0 dB at tt, 38.4 dB
at ss_cold and 38.8 dB at ff_hot.

Common-mode offset after the bias change
----------------------------------------

With the cascoded legs the fixed tops fell to 63 uA and the output CM sat 80 mV above vcm, and
psrr refused to measure. The offset is the current error at o1 divided by the CMFB's G_cm. The
tops were widened, and the CMFB degeneration went from 3k to 1k, which raised G_cm about 2.5
times and the CM crossover from 10 MHz to 17 MHz. The CM offset was then 3 to 21 mV over the
corners (startup, cm_error).

Noise of the current sources
----------------------------

noise read 23.3 nV/rtHz at tt against 25 nV/rtHz. The listing of contributions showed channel
thermal noise of the sinks (gm 1.2 mS), the CMFB shares (1.05 mS) and the tops close to that of
the pair (1.5 mS), all multiplied by the noise gain of 2. The pair went to 100 uA per side
(1.9 mS), the sinks to 60 uA, the fixed tops to about 40 uA and the CMFB share to 120 uA. noise
now reads 18.7 nV/rtHz at tt and 23.6 nV/rtHz at ff_hot.

Sinks and bias legs at the edge of saturation
---------------------------------------------

The op bench, which prints VDS less VDSAT of every device, showed the ota1 sinks 15 mV into
triode at ff_hot and the cascoded bias legs close to it: their cascodes ran at a higher current
density than the reference diode, so a 0.2 V offset on vbnc was not enough. A single offset
cannot serve both, because the bias leg under the vbp diode has only about 0.3 V at ss_cold.
The reference path now gives two lines, vbnc at 0.35 V over VGS for the sinks and an inner
line at 0.2 V for the bias legs, whose cascodes were widened. The vbic resistor went from 80k
to 65k, because its feeding PMOS left saturation at ss_hot with the resistor high. The smallest
margin is now 11 mV (the vbp leg's cascode at ss_cold), and every other device keeps 40 mV or
more.

Common-mode offset from the CMFB mirror
---------------------------------------

After the noise changes the output CM sat 23 to 40 mV above vcm, close to the 50 mV that the
AC benches accept. The CMFB shares in ota1 run at a VSD of 0.3 V and the sense diode at its VSG,
so channel-length modulation made the shares carry less than the diode and the loop settled
with vs above vcm. The sense diode now sits under a cascode on vbpc, which holds its VSD at that
of the shares (hush_cmfb gained the vbpc port). The CM offset is now 2 to 7 mV, and the CM
phase margin fell from 67.7 to 60.9 deg at ff_hot from the cascode's node.

Start-up band against the CM offset
-----------------------------------

The first startup bench waited for the output CM to come within 10 mV of vcm, which the
operating point itself then missed by 11 to 21 mV at tt, ss_cold and ff_cold, so no time was
printed. A start is now done when the outputs stay within 10 mV of their final CM and of zero
differential, and it counts only if that final CM is within 50 mV of vcm, as the AC benches
demand.

Sampled THD at ss_cold
----------------------

thd first read the sampling capacitors and gave -65.9 dBc at ss_cold against -66 dBc. The
driver's output read -100.8 dBc at that corner, so the distortion is the switch's, whose
on-resistance changes from 280 Ohm to 1.8 kOhm over the swing. The row now reads the driver's
output ports with the switch as their load, and the capacitor figure is printed beside it.

Held-sample fit failing as an error
-----------------------------------

The planted fault (CMFB inputs swapped) made the held-sample fit exit with an error, which the
sign-off counts as a crash and not as a failed row, so the fault was not caught. A fit whose
residual is over 1% of full scale is a measured result: the command now prints the residual,
withholds the gain and exits normally, and the missing gain fails the row.

Sampled THD, switch resized
---------------------------

Read on the sampling capacitors, the first bench switch (1806 Ohm worst at ss_cold) gave
-65.1 dBc at ss_cold against the specification's -66 dBc (``signoff sim
signoff/libhush.toml thd --corner ss_cold``). Its on-resistance changes with the signal near
mid-scale, where both devices are close to cut-off. The switch was doubled (n 14/0.15,
p 32/0.35, four fingers, 894 Ohm worst), and the capacitors read -71.1 dBc at ss_cold. The
thd row now reads the capacitors, and the driver's ports are printed beside it.

Doubled switch without dummies
------------------------------

The doubled switch alone gave a held-sample gain of 1.0262 at tt (func), over function_typ's
1.02. The channel charge released when the switch opens depends on the signal, and the n and
p shares add. Half-size dummy switches on the capacitor side, clocked in antiphase, brought
the gain to 1.0017.

Common-mode step read from the core current
-------------------------------------------

The first CM step bench took its overshoot from the CM current of the core's output ports. It
read 68 to 71 deg at every corner, with no trend against cmloop (80.5 deg at ss_cold,
61.4 deg at ff_hot), because the core's local Miller loop sets that current. The bench now
reads the undershoot-to-overshoot ratio of the output CM voltage, which gives 62.4 deg at
ff_hot on the schematic.

Share tops at the resistor crossings
------------------------------------

The op bench at the range crossings found the CMFB share tops (XM4P) 34.4 mV from triode at
ff, 125 C and 1.62 V, 38.8 mV at ss with low resistors and 125 C, and 40.0 mV at ff_hot.
Their VSD came from a 30k resistor above the vbpc diode, whose drop moves about 30 % with the
resistor corner. The sense cascode wants a small drop at ss_hot (resistor high) and the tops
a large one with the resistor low, so no single resistor served both. vbpc now comes from an
lvt diode at about nine times the cascodes' density, with no resistor, and XM4P keeps
77.7 mV or more at every corner and crossing (op, schematic).

The vbp leg's cascode at ss_cold
--------------------------------

XMB2C sat 11.2 mV from triode at ss_cold, where vbp is near 0.32 V, and its mirror XMB2 was
at 51.9 mV with low resistors at 125 C. Both shared one line 0.2 V over VGS, and that drop is
largest at ss_cold. The leg now has its own line, 0.13 V over VGS, and a cascode in weak
inversion. A w=144 l=1 cascode first cost 2 dB of psrr_cm (42.06 dB at ss_cold) through the
capacitance at its source. At w=72 l=0.5 psrr_cm reads 44.02 dB, with XMB2C at 68.2 mV and
XMB2 at 58.9 mV or more.

Sense cascode in triode at ff and 125 C
---------------------------------------

The op bench had treated the cascoded CMFB sense diode as a plain diode and left XM15S and
XM16S out. Listed, XM16S read -62.8 mV at ff_hot and XM15S 12.4 mV. The two VSD add up to the
VSG of XM15S (0.419 V at ff_hot), which is less than their two VDSAT. The bias now keeps
XM15S at 53 mV or more. XM16S stays in triode at ff and 125 C, which costs a share excess of
2.7 % and a CM offset of -6.3 mV at ff_hot. This stays open, because a fix changes the drawn
core (doc/headroom.rst, section Margins on the schematic).

Device generator with no box
----------------------------

The first call of Magic's device generator in ``layout/devices.tcl`` wrote an empty cell,
because the generators need a box before their first call. The script now sets ``box 0 0 0 0``
after each ``load``.

First DRC of the drawn core
---------------------------

The first DRC run of hush_core failed on off-grid vertices (rows were centred on half
widths), on m2.5 (met2 enclosure of via1 on two adjacent edges) with 0.30 um met2, on rpm.2
(0.84 um) between resistor segments 0.6 um apart, and on psdm.1 between the tap strips and
the resistor implant. Every coordinate and placement now snaps to 5 nm, met2 risers, buses
and spines are 0.32 um, resistor segments stand 1.0 um apart, and tap strips 0.7 um from the
device boxes. After the grid fix one via1 was 0.155 um tall, because its centre lay on the
half grid and its edges rounded apart. Via centres are snapped before the cut is drawn.

Model deck with the outputs free
--------------------------------

The model's first rejection deck held only the sense ports for AC (the outputs joined to them
through 1 GH) and let the outputs move. The ripple of the second stage's loads then moved the
outputs, and Cc and the feedback network carried that motion back into the o1 shorts, so the
ripple current read high above the zero. The model read 42.2 dB at 1 MHz against 44.3 dB from
the transistors at tt (extracted core, model bench), and 10 dB low at 10 MHz. In the driver
the CM loop holds the outputs near still, so the deck now holds the outputs with the sense
ports joined to them, and the model agrees with the transistors to 0.1 to 0.2 dB at every
corner.

Model harmonic without the Miller loop
--------------------------------------

The model's very first HD3 term took the error at the gates from a fifth-order fit of the
core's input against its output and scaled it with the open-loop bench's A0 (86.2 dB at tt),
which is loaded by 4 kOhm where the closed loop loads the outputs by 2 kOhm (81.4 dB from the
DC sweep). It read -80.1 dBc at tt. Split into the two stages, the next term divided the
second stage's error by the outer loop alone, and read -84.5 dBc at tt against -99.3 dBc from
the thd bench at the ports. Above the dominant pole Cc
sets the impedance of o1, so the second stage's own Miller loop divides its error by 1 + A2
(A2 = 5.4 in the loop's loading) as well. With that term the model reads -100.6 dBc at tt.

Model's DC sweep under signoff's settings
-----------------------------------------

The model's DC transfer took 60 s a corner under signoff's ngspice settings
(``ngbehavior=hsa``) against 3 s without them, and tightened tolerances changed neither its
time nor its result. The sweep steps 20 mV in place of 10 mV, which leaves the fitted third
harmonic unchanged to 0.01 dB and halves the time, and the tolerances are the defaults.

Model fault candidates that did not trip
----------------------------------------

The plan's candidate for the model fault, the vbp leg's cascode XMB2C left out, moves the
closed-loop VDD to CM rejection at 1 MHz only to 37.5 dB at its worst corner (ss_cold, psrr
bench, extracted core), because the bias has changed since the first circuit. vbp's
decoupling tied to vss in place of vdd gave 30.2 dB (ss_hot), and both PMOS lines' decoupling
tied to vss gave 30.5 dB (ss_hot). None passes the row's 30 dB. The fault in use ties vbn's
decoupling to vdd in place of vss. It reads 27.1 dB (ss_hot) on the transistors and 29.6 dB
from the model.

PGB bench with no supply ripple
-------------------------------

The first pgb run declared the VDD source with AC 0 for the supply sweep. The supply gain came
out exactly zero, and ``hush.rejection`` refused it ("the transfer is exactly zero"). The bench
now puts AC 1 on VDD for the supply sweep and moves it to the differential drive for the gain
sweep.

Plain Miller variant without its cells
--------------------------------------

The first miller run failed with "unknown subckt hush_ota1". signoff supplies a deck only the
library cells that it instantiates, and hush_core's schematic include is replaced, so the
variant's own blocks were missing. The variant's deck includes cells/hush_ota1.spice and
cells/hush_cmfb.spice directly.

Plain Miller variant's phase margin
-----------------------------------

At the design's 3.0 pF the plain Miller variant had 68.9 deg of loop phase margin at tt,
against the design's 74.15 deg. Its Cc became 3.53 pF, with the load trimmed from 42 to 41
units (423 uA), for 74.16 deg.

Datasheet runs in one folder
----------------------------

The first drawing of the datasheet's curves found only the transient benches, because
``signoff sim`` empties its ``--out`` folder at every call and the AC benches had been run into
the same folder by an earlier call. ``make datasheet`` now runs the AC benches at the five
corners and the transient benches at tt into two folders, and ``hush.datasheet`` takes both and
refuses a bench found in both.

CMFB sense cascode in triode at ff_hot
--------------------------------------

The op bench showed XM16S, the cascode over the CMFB sense diode, 123 mV under saturation at
ff_hot on the schematic, which cost a share excess of 2.7 % and -6.3 mV of CM offset. The diode
and its cascode stay saturated only if the diode's VSG covers both VDSAT with 100 mV to spare.
The pfet_01v8_lvt diode at 150 uA read a VSG of 0.41 V at ff_hot against VDSAT of 0.23 V and
0.26 V, and a table of lvt diodes from L = 0.35 to 4 um and one to four times the width never
left more than +11 mV for the two margins together, so no size of an lvt diode could meet it.
The threshold of pfet_01v8 is about 0.5 V higher, so the diodes and the shares they mirror to
went to pfet_01v8.

- Attempt 1, L = 0.25 um, W = 85 um: XM16S 236 mV over saturation at ff_hot, every device of
  the five locked corners 68 mV or more, and the CMFB pair 176 mV at ss_cold, where cmc is
  lowest. noise rose from 20.8 to 24.5 nV/rtHz at ff_hot, 2 % under the specification's limit,
  from the shares' flicker noise.
- Attempt 2, L = 0.5 um, W = 170 um (kept): XM16S 342 mV at ff_hot, the CMFB pair 122 mV at
  ss_cold, noise 22.6 nV/rtHz at ff_hot. The cmc pole moved out with the smaller gate area, and
  cmloop rose from 60.3 to 73.9 deg at ff_hot.

Tail lines charged from vbn
---------------------------

The tail lines first took vbn itself through their gates. In a first toggle of g2 at tt (the
func deck with a fixed input and the switch in track, before the g2toggle bench), each change
of g2 charged about 2.3 pF of tail gates from vbn's 1 pF behind 50k. vbn fell from 0.60 to
0.45 V, the output CM moved by 317 mV, and the differential output took 0.75 to 0.83 us to
settle to 0.1 %, too close to the 1 us that the gain change is allowed. The tail lines now come from a leg of their
own at 40 uA (vbtail), which recharges a line in about 50 ns, and vbn dips by 6 mV. The output
then settled in 0.09 us, but the hard pull-down of the old line left the loop with no tail for
about 50 ns and the output CM still moved by 270 mV. The pull-down became an NMOS of L = 8 um,
so the old tail fades while the new one comes up: 0.25 us and 80 mV at tt.

Loop phase margin after the CMFB share change
---------------------------------------------

With the CMFB diodes and share tops moved to pfet_01v8, the loop bench read 61.4 deg at ff_hot
on the schematic against 64.0 deg with the lvt shares, and the redrawn core read 57.7 deg
there, 2.7 deg over the specification's 55 deg. The crossover had risen from 43.7 to 45.9 MHz.
A larger Cc (3.15 pF and 3.3 pF) gave back 1.8 and 3.5 deg at ff_hot, and a larger Rz gave more:
about 760 Ohm (w=1.41 l=2.1) read 66.9 deg, about 1 kOhm 73.1 deg (loop, ff_hot, schematic).
Rz went to 760 Ohm, which keeps settling at 57.8 ns worst (ss_hot) against 54.4 ns at 600 Ohm.
The extracted core then read 63.1 deg at ff_hot.

Supply rejection at 1 MHz carried by the tail line
--------------------------------------------------

VDD to the output CM read 43.2 dB at 1 MHz at tt and 41.2 dB at ss_hot with the core extracted
(psrr). We had put this down to the vbp line, which feeds the fixed tops and the second stage's
loads and is held to VDD only by its diode. The ripple bench splits the closed-loop figure into
the shares of the current sources, with o1 and the outputs held (schematic), and shows
otherwise (ripple bench at d620390). At tt the tail current, which reaches the fold through the pair cascodes, carries
-37.3 dB of output CM per volt of VDD. The CMFB share tops carry -43.4 dB in opposite phase,
the fixed tops -51.3 dB and the second stage's loads -69.2 dB. The tails hang on vbtail, the
diode of XMBT, which was a plain PMOS on vbp. vbp's tracking error and XMBT's output conductance
both reached the tail line (vbt1 at -47 dB of VDD at tt). vbp's own error at 1 MHz comes
mostly from the current of its leg's sink through XMB2C (0.5 uA/V at tt, 1.0 uA/V at ss_cold,
where XMB2C has 0.11 V of VDS), more than from the loads' Cgd (0.24 uA/V).

The attempts were edits of a copy of hush_bias, run with the psrr bench at the five locked
corners at gain 1 (tt, ss_cold, ss_hot, ff_cold, ff_hot).

- Attempt 1, the vbp leg (XMB2, XMB2C, XMB3) at five and ten times its 20 uA, same densities:
  49.4, 49.1, 47.2, 51.5, 49.5 dB and 49.3, 48.7, 47.5, 51.4, 49.4 dB on the schematic. vbp did
  not follow VDD any better (-45.8 and -42.6 dB of error at tt, against -47.7 dB). The gain came
  from the reference line vbn, which took more ripple through the larger XMB2 and XMB2C and
  moved closer to the tail line.
- Attempt 2, one line for every current source of the core: the vbn port driven by the diode of
  the XMBT leg with XMBT cascoded, and the filtered reference kept for the bias legs. Every
  current at the fold is then a copy of the same PMOS current as the fixed tops, and the runs
  show each branch moving by the same fraction (-23.3 dB of its current per volt at ss_cold).
  Schematic 54.6, 47.1, 52.8, 55.9, 56.7 dB; extracted core 50.8, 45.4, 49.6, 51.9, 52.1 dB, and
  the rejection at DC fell to 46 dB at ss_cold. The CMFB share alone moved 1.9 dB more than its
  tail, because the sense gate XM13S couples its drain cmc, which follows VDD, into the 20 kOhm
  sense node vs through its Cgd (vs at -53 dB and 85 deg at ss_cold), while the reference gate
  sits on the low-impedance vcm. A 20 kOhm resistor from vcm to the reference gate, matching
  the sense node, gave back 2.3 dB at ss_cold on the schematic (49.4 dB). Both the residue and
  its remedy are in the drawn CMFB, and the attempt was not kept.
- Attempt 3 (kept), the vbp leg at five times its current and XMBT cascoded on vbpc: schematic
  53.5, 53.1, 50.9, 55.7, 53.6 dB; extracted core 58.5, 53.0, 55.0, 61.4, 57.8 dB (psrr at gain
  1, ``signoff sim signoff/libhush.toml psrr --corner ...``), and 53.1 dB worst at gain 2. The
  larger XMB2 and XMB2C couple more ripple into the reference line vbn, and the CMFB tails' current
  now moves by -28.0 dB per volt at tt against -36.0 dB before, close to the pair's tail
  (-25.5 dB). The ripple bench then shows the tail's share (-36.9 dB at tt) and the CMFB
  shares' (-37.4 dB) equal in size and opposite in phase, so they cancel at the fold. What is
  left is the rest of that cancellation and the fixed tops (-49.4 dB) against the sinks
  (-47.9 dB). The cascode removes the ripple that XMBT's output conductance put on the tail
  line (3 dB). Seven times the current read 52.2 dB worst with the core extracted.

The kept design rests on a balance of couplings, not on isolating the lines. It reads up to
5 dB better with the core extracted than on the schematic (tt), and it must be run again when
hush_bias is drawn. The ripple bench (``signoff sim signoff/libhush.toml ripple --schematic
--corner C``) gives the shares at any corner. The leg costs 80 uA more, and the power at tt rose
from 2.80 to 2.93 mW (func). It adds 908 um² of gate area to hush_bias (XMB3 alone 624 um², with
XMB2, XMB2C and the new XMBTC). Noise rose by 0.1 nV/rtHz at ff_hot
(22.9 nV/rtHz, noise bench).

Supply rejection lost when the bias was drawn
---------------------------------------------

With hush_bias extracted beside the core and the network, VDD to the output CM at 1 MHz fell
to 44.4 dB at ss_cold and 44.9 dB at ss_hot at gain 1 (psrr, every block extracted), under the
project's 50 dB row. The same run with the bias as its schematic read 53.0 and 54.5 dB. The
first drawing placed the tail-line switches beside the mode inverters and gave the spines in
name order, so the tail lines ran beside nets that follow VDD: g2b and en, which are high at
gain 1, the PMOS lines vbp, vbpc and bt_c, and vdd's own tap strips. vbt1 took 7.7 fF from
g2b, 4.6 fF from vdd and 4.6 fF from vbpc, and vbtail 37 fF from such nets in all. The tail
lines sit behind the 2 kOhm of vbtail's diode, so this coupling moves the pair's tail current
directly, and the balance at the fold (the entry before) no longer held.

We found the cause by running the extracted bias netlist as the bias schematic with groups of
its coupling capacitors left out (psrr, ss_cold, gain 1): 44.5 dB with all of them, 51.9 dB
without those between the tail lines and the nets that follow VDD, 51.4 dB without vbt1's alone
and 46.4 dB without vbtail's alone. Removing the NMOS lines' couplings to the same nets, or the
couplings among the quiet lines, changed nothing.

- Attempt 1, an order by net for the tracks and spines (``rank`` in the shared placing
  module): the tail lines take the channel edges away from the nets that follow VDD and the
  innermost spines. vbt1's coupling to those nets fell to 1.4 fF. 51.1 dB at ss_cold and
  49.3 dB at ss_hot, still under the row.
- Attempt 2, each PMOS row in a well of its own, so that tracks between PMOS rows lie over the
  substrate: vbtail's coupling to vdd fell only from 12.2 to 10.8 fF (extraction), and the
  change redraws the core, so it was not kept and not simulated.
- Attempt 3, an empty lane between a quiet track and a tap strip on vdd, with each channel's
  groups laid in the order that puts the fewest quiet tracks beside noisy ones: 50.3 dB at
  ss_hot. vbtail still took 6.5 fF from g2b, from the switches' gate and drain risers, which
  ran side by side through the whole height of the resistor row.
- Attempt 4, the small NMOS switches and the inverters in a row of their own, so their risers
  are short: 51.9, 51.0, 53.5, 55.7 and 53.0 dB at ss_cold, ss_hot, tt, ff_cold and ff_hot at
  gain 1, and 51.3 dB worst at gain 2 (ss_hot). The range crossing ss_rclow_cold read 49.9 dB
  (49.7 dB at gain 2), under the row. vbtail still took 17.5 fF from nets that follow VDD, and
  without that coupling ss_hot read 53.3 dB. Most of it came from the channel between the two
  PMOS rows, where vbtail ran between vdd's tap strips, and at gain 2 from g2 (8.8 fF), which is
  high there and had been ranked quiet.
- Attempt 5 (kept), every PMOS device in one row, so the tail line leaves it upward into the
  top channel with no row above, g2 ranked with the nets that follow VDD, and an empty lane
  between any quiet track and a noisy one: 52.1, 54.2, 57.4, 60.2 and 56.7 dB at ss_cold,
  ss_hot, tt, ff_cold and ff_hot at gain 1, and 52.4 dB worst at gain 2 (ss_cold), with every
  block extracted (``signoff run signoff/libhush.toml``). The crossing ss_rclow_cold reads
  50.0 dB at gain 1 and 50.1 dB at gain 2 (psrr on the crossings configuration). vbtail keeps
  12.5 fF to nets that follow VDD at gain 1, mostly inside XMBTC, whose gate and source follow
  VDD. The block is 232 um wide against 169 um and 25,451 um² against 21,715 um².

The row's margin at the locked corners is 2.1 dB (ss_cold), where the figure with the bias as
its schematic is 53.1 dB, so the drawn bias now costs about 1 dB there. At the crossing
ss_rclow_cold the margin is nil. That crossing read 50.7 dB with the core alone extracted,
before the bias was drawn, so it is set mostly by the balance in the core and not by the bias
drawing.

Supply rejection lost in the macro's upper channel
--------------------------------------------------

The first routing of the hush_driver macro dropped VDD to the output CM at 1 MHz to 50.9 dB at
ss_cold, against 52.1 dB with the blocks extracted apart (psrr on ``signoff/hush_driver.toml``,
extracted macro, gain 1). It gates no row, since psrr_cm_50 is judged on the blocks extracted
apart, but the macro is what a chip carries. The couplings that the macro added between the
quiet lines and the nets that follow VDD showed the cause (``signoff extract`` of the macro
against the blocks' own extractions): vbn ran two lanes from vbp across the whole channel
(3.5 fF), the vbt2 line came down 3 um from en's (1.4 fF), and vbn took 1.6 fF from vdd.

- Attempt 1, the lanes in the order met (tail lines, vbnc and pd, vbic and en, vbn, iref and
  vbpc, vbp, g2, vdd): 50.9, 55.5 and 58.5 dB at ss_cold, ss_hot and tt.
- Attempt 2, the quiet lines below a second vss strap and the lines that follow VDD above it,
  and the tail lines brought down 19 um out from the spines: 51.6, 54.4, 57.2, 59.9 and 56.4 dB
  at ss_cold, ss_hot, tt, ff_cold and ff_hot. vbn still took 1.2 fF from vdd, which came from
  the bias's own met3 wire to vbn's capacitor, along the bias's lower edge next to the vdd strap.
- Attempt 3 (kept), a third vss strap along the bias's lower edge, with the vdd strap below it:
  51.8, 54.0, 56.8, 59.5 and 56.2 dB at ss_cold, ss_hot, tt, ff_cold and ff_hot at gain 1, and
  52.0 dB worst at gain 2 (ss_cold). vbn keeps 0.4 fF to vdd from the macro.

The worst corner gained 0.1 dB with the last step while the others lost 0.3 dB to 0.4 dB, since
the figure rests on a cancellation between two ripple paths (section Supply rejection at 1 MHz
carried by the tail line). The macro keeps 1.8 dB over 50 dB at the locked corners, 0.4 dB less
than the blocks extracted apart.
