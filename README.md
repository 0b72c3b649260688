# libhush

libhush is a fully differential SAR-ADC input driver for a SKY130 microcontroller, designed at
transistor level on the sky130A PDK. It drives 2 pF per side through a transmission-gate
sampling switch, at 0.9 V common mode on 1.62 V to 1.98 V and -40 C to 125 C, from a 1 kOhm
source per side. A static pin (g2) sets a differential gain of +1 or +2, and another (en) powers
the driver down. Its point is supply rejection above the dominant pole: the second stage is an
NMOS common-source stage with its sources on vss, compensated by Miller capacitors with series
resistors and a feedforward transconductor (gmf), so VDD ripple does not reach the output
through the compensation capacitor as it does in a plain PMOS-output Miller amplifier.

## Results

Every locked row of the specification is judged at gain 1 with the driver on (en high, g2 low),
which is how the locked corners set the mode pins. The project's own rows judge gain 2 with the
same benches at `g2 = 1`, and the mode changes and power-down with benches of their own. All
rows pass at the five locked corners (tt; ss at 1.62 V, -40 C and 125 C with high resistance
and capacitance; ff at 1.98 V, -40 C and 125 C with low), except the stretch CMRR row, which
gates nothing and reads 44.4 dB at one of its 30 samples (see Notes on the results).

The columns come from these runs:

- Extracted: `signoff run signoff/libhush.toml`. hush_core is Magic's extraction of its layout
  (capacitance only), and hush_bias and hush_fbnet are schematics with junction areas and
  estimated wire loads. Because two blocks stay schematics, signoff labels every row "met on
  the schematic".
- Schematic: the same benches on the core's schematic, `signoff sim signoff/libhush.toml BENCH
  --schematic` at the five corners (`build/schematic`), and the mismatch bench with 30 samples
  (`build/schematic_mm`).
- Shift: the extracted figure less the schematic one at the extracted worst corner.
- Model: the Python model's prediction, from the `model` bench in the same `signoff run`, whose
  block runs use the extracted core (see Model).

Mismatch rows take 30 fixed-seed samples at tt. Extraction renumbers the devices, so a sample of
the extracted core is another draw than the sample of the same number on the schematic, and the
mismatch figures compare only as worst cases.

| row | limit | gain 1, extracted | corner | gain 1, schematic | shift | gain 2, extracted | corner | model, gain 1 |
|---|---|---|---|---|---|---|---|---|
| function at typical, gain of the held samples | 0.98 to 1.02 V/V (gain 2: 1.96 to 2.04) | 1.0010 | tt | 1.0017 | -0.0007 | 2.0019 | tt | 0.9999 |
| function at every corner | 0.85 to 1.15 V/V (gain 2: 1.6 to 2.4) | 1.0885 | ss_hot | 1.0894 | -0.0009 | 2.2763 | ss_hot | 1.0872 |
| THD, 1.2 Vppd out at 100 kHz, on the sampling capacitors | at most -66 dBc | -70.4 | ss_cold | -70.4 | 0.0 | -70.2 | ss_cold | -94.7 at the ports (ss_hot) |
| open-loop DC gain, loaded | at least 65 dB | 88.5 | ss_hot | 89.6 | -1.1 | | | |
| open-loop unity-gain frequency | at least 30 MHz | 79.4 | ss_hot | 87.3 | -7.9 | | | |
| loop phase margin, track and hold (extracted) | at least 55 deg | 63.4 | ff_hot | 67.2 | -3.8 | 69.0 | ff_hot | |
| CM loop phase margin | at least 45 deg | 69.6 | ff_hot | 75.2 | -5.6 | | | |
| settling of a 0.6 Vppd output step to 0.1% (extracted) | at most 150 ns | 62.1 | ss_hot | 58.0 | +4.1 | 51.9 | ss_hot | |
| VDD to output CM at 1 MHz | at least 30 dB | 53.0 | ss_cold | 53.1 | -0.2 | 53.1 | ss_cold | 53.0 (ss_cold) |
| VDD to differential output at 1 MHz, mismatch | at least 46 dB | 78.4 | tt, sample 23 | 79.3 | see above | | | |
| input-referred noise at 100 kHz | at most 25 nV/rtHz | 22.9 | ff_hot | 22.9 | 0.0 | 16.3 | ff_hot | 22.9 (ff_hot) |
| supply power at typical | at most 5 mW | 2.93 | tt | 2.93 | 0.00 | | | |
| start-up from a supply ramp | at most 10 us | 6.00 | ff_cold | 6.00 | 0.00 | | | |
| model against transistors, VDD to CM | at most 3 dB | 2.3e-5 | ss_cold | | | | | |
| CMRR at 100 kHz, mismatch (stretch) | at least 45 dB | 44.4, missed | tt, sample 13 | 45.4 | see above | | | |
| offset sigma, untrimmed (stretch) | at most 3 mV | 1.70 | tt, 30 samples | 2.22 | -0.52 | | | |
| CM phase margin from a 10 uA CM step (own row) | at least 45 deg | 65.3 | ff_hot | 70.1 | -4.8 | | | |
| model's VDD to output CM at 1 MHz (own row) | at least 30 dB | 53.0 | ss_cold | | | | | 53.0 (ss_cold) |
| VDD to output CM at 1 MHz, 50 dB aim (own row) | at least 50 dB | 53.0 | ss_cold | 53.1 | -0.2 | 53.1 | ss_cold | |

An empty gain-2 cell is a row that is judged at gain 1 only. The gain-2 rows are the project's
own (function_g2_typ, function_g2, thd_g2, loop_pm_g2, settling_g2, psrr_cm_g2, psrr_cm_50_g2,
noise_g2), at every corner but the typical one, which is held at tt alone as at gain 1. At gain 2 THD is read
with 0.6 Vppd at the input and settling with a 0.3 Vppd input step, so the output swing is the
same as at gain 1.

### Mode changes and power-down

These rows are the project's own, from benches of their own, at every corner. The figures are
from the extracted run above, with the schematic beside them.

| row | limit | extracted, worst | corner | schematic, worst |
|---|---|---|---|---|
| output within 0.1% of its new value after g2 changes while running, worse edge | at most 1 us | 0.476 | ss_hot | 0.451 |
| vdd current in power-down, settled (transient) | at most 5 uA | 0.036 | ff_hot | 0.034 |
| wake-up from en rising to the differential output within 0.1% | at most 2 us | 1.24 | ss_cold | 1.21 |

| printed with no row (extracted run) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| largest output-CM excursion while g2 changes (mV) | 81 | 101 | 118 | 143 | 85 |
| wake-up: vbn at 95% of its final value (us) | 0.78 | 0.91 | 0.99 | 0.69 | 0.77 |
| wake-up: vbp at 95% (us) | 0.74 | 0.85 | 0.79 | 0.69 | 0.63 |
| wake-up: vbic at 95% (us) | 1.29 | 1.44 | 1.50 | 1.10 | 1.16 |
| supply current with the driver on, before en falls (mA) | 1.63 | 1.61 | 1.59 | 1.66 | 1.62 |

The power-down current is leakage: 0.18 nA at ss_cold to 36 nA at ff_hot at gain 1 (the row's
mode). With g2 high the g2 inverter's off PMOS adds about 0.15 uA at ff_hot. iref keeps flowing
in power-down and is sunk to vss through the reference diode and its resistor chain; the
benches feed it from a quiet rail of its own, so it is not in the vdd figure. The outputs are
not high impedance in power-down, because the resistor network joins them to the inputs, as in
the shutdown state of a discrete fully differential amplifier.

The g2 pin switches at about half the supply: the gain is halfway between its two values at
g2 = 0.80 V at ss_cold and 0.99 V at ff_hot (g2sweep bench, extracted core). Over the 9 mV
(ss_cold) to 41 mV (ff_hot) of pin voltage where the gain changes over, the tails share the
current, and the output CM moves by up to 0.27 V. The pin is meant to be static, driven to a rail
by the converter's registers.

## Block diagram

```
            Rs 1k     Ra 333   t2   Rb 667   t1      Rf 2k, crossed
  vinp o---/\/\---+---/\/\---+---/\/\---+------------/\/\/\------------+  (t1p to voutn)
                             |          |                              |
                  +----------+----------+------------------------------+------+
                  | hush_core  inp2     inp1                                   |
                  |  hush_ota1: pair B on t2, pair A on t1,                    |
                  |             shared cascodes --> o1p, o1n --> hush_ota2 --+-+---o voutp --[TG]--||-- 2 pF
                  |  hush_ota2: NMOS CS, Cc + Rz, gmf pairs A and B           | +---o voutn --[TG]--||-- 2 pF
                  |      ^ cmc                                               |
                  |  hush_cmfb <-- sensep, sensen (joined to outp, outn) ----+
                  |      ^ vcm 0.9 V          power-down clamps on o1, cmc   |
                  +----------+----------+------------------------------+------+
                             |          |                              |
  vinn o---/\/\---+---/\/\---+---/\/\---+------------/\/\/\------------+  (t1n to voutp)

  iref 10 uA o--> hush_bias --> vbn vbnc vbic vbp vbpc --> every block
  en o----------> hush_bias --> pd, every line to its off rail
  g2 o----------> hush_bias --> vbt1 (pair A, gain 1) or vbt2 (pair B, gain 2), the other on vss
```

Each side of hush_fbnet is one tapped string from the pad to the crossed output. Rf runs from t1p
to voutn and from t1n to voutp, so voutp follows vinp. Inside hush_core the usual naming holds:
o1p and outp rise with inp1 and inp2. The CMFB sense inputs are ports of hush_core of their own
(sensep, sensen), joined to outp and outn in hush_driver, so a probe between them breaks every
common-mode loop at once. o1p and o1n, the first-stage outputs, are ports of hush_core too and
are joined to nothing in hush_driver, so that a block deck can reach them on the drawn core.

| cell | ports | contents |
|---|---|---|
| hush_bias | iref en g2 vbn vbnc vbic vbp vbpc vbt1 vbt2 pd vdd vss | lvt reference diode, cascoded mirror legs, filtered and decoupled lines; a 40 uA leg (vbtail) and two transmission gates that give the chosen tail line, long NMOS pull-downs for the other; the en and g2 inverters and the power-down switches |
| hush_ota1 | inp1 inn1 inp2 inn2 o1p o1n cmc vbn vbnc vbic vbp vbpc vbt1 vbt2 vdd vss | two equal lvt pairs (A on inp1, B on inp2), each with its tail on its line, sharing lvt cascodes; split PMOS tops (fixed share and CMFB share); folded cascode |
| hush_ota2 | o1p o1n inp1 inn1 inp2 inn2 outp outn vbp vbt1 vbt2 vdd vss | NMOS CS stage, PMOS loads, Cc with Rz, two lvt feedforward pairs on the tail lines |
| hush_cmfb | outp outn vcm cmc vbn vbpc vdd vss | 40k res_high_po sense with MIM bypass, degenerated lvt pair, pfet_01v8 diodes, the sense diode cascoded on vbpc |
| hush_fbnet | inp_pad inn_pad t1p t1n t2p t2n outp outn vss | per side Ra, Rb and Rf as 1, 2 and 6 units of one 333 Ohm res_high_po segment, taps t2 and t1, Rf crossed |
| hush_core | inp1 inn1 inp2 inn2 outp outn sensep sensen o1p o1n vcm vbn vbnc vbic vbp vbpc vbt1 vbt2 en pd vdd vss | ota1, ota2, cmfb and the power-down clamps; the drawn level |
| hush_driver | vinp vinn voutp voutn vcm iref en g2 vdd vss | bias, core, fbnet |

Each block is a hand-written SPICE subcircuit in `cells/`, with the reason for each size beside
the device. Sizes come from gm/ID tables swept out of ngspice (`make gmid`, `hush/gmid.py`);
the headroom check made from them before sizing is in `doc/headroom.rst`. The `op` bench prints
VDS less VDSAT and the current of every device at each corner, judging each input pair and
feedforward pair only in the gain in which it conducts, and lists the switches apart.

The driver has no logic. The mode pins drive two static CMOS inverters in hush_bias, and the
sampling clock and the switch belong to the converter, which the benches carry only as a load,
so no logic bench, reset test or digital flow is run.

## Modes

| pin | low | high |
|---|---|---|
| en | power-down | on (every locked row is judged here) |
| g2 | gain 1 (every locked row is judged here) | gain 2 |

The gain is chosen with no switch in the signal path. Pair A (gates on tap t1) and pair B (gates
on tap t2) drive the same cascodes, and so do the two feedforward pairs, and g2 chooses which
tails conduct. At gain 1 the network is Rin = Ra + Rb = 1 kOhm and Rf = 2 kOhm, the
specification's, so every locked row keeps its meaning. At gain 2 Rin = Ra and Rf = Rb + Rf, and
the feedback factor falls from 1/2 to 1/3. Both gains are unit counts of one resistor segment,
so they hold at every corner up to the fixed 1 kOhm source, which spreads gain 2 from 1.75 to
2.28 over the corners against 0.91 to 1.09 at gain 1.

The tail lines vbt1 and vbt2 come from a leg of their own (vbtail, 40 uA), not from vbn, so a
change of g2 recharges about 2.3 pF of tail gates in about 50 ns without pulling vbn. The line
being turned off is pulled down by a long NMOS, so the old tails fade while the new ones come up.

With en low, hush_bias puts vbn, vbnc, vbic and vbtail on vss and vbp and vbpc on vdd, so every
current source is off and both tail lines follow. hush_core holds o1p and o1n at vss and cmc at
vdd with small switches, so no gate floats. On wake-up the lines come back in series: vbn
behind its 50k filter, then vbp slewing from vdd on its leg's current, then vbic.

## Layout

hush_core (ota1, ota2, the CMFB amplifier and the power-down clamps) is drawn. `make layout`
runs Magic's sky130 device generators headless (`layout/devices.tcl`) and places and wires their
devices with a gdstk script (`layout/hush_core.py`), which joins them by net name from a device
table. It writes `build/layout/hush_core.gds`, the LVS schematic `build/layout/hush_core.spice`
(the four cells in one file) and the picture below. `layout/README.md` gives the floorplan and
units.

![hush_core layout, made by make layout](doc/img/hush_core.png)

- The two input pairs share one array. Each of XM1P, XM1N, XM1BP and XM1BN is two units, one on
  each side of the axis, so all four have their centroid on the axis and pair A is interleaved
  with pair B, with a dummy at each end. The pair cascodes stand as their own ABBA group.
- The two feedforward pairs are drawn the same way. The tails of the two gains stand as A B B A
  about the axis with a dummy at each end, as do the feedforward tails.
- Every mirror is common-centroid and dummied. The CMFB sense diode and the two share tops stand
  in one A B D D B A array.
- The 40k sense resistors are four segments a side, interleaved A B A B with a shorted dummy
  segment at each end.
- Every row is mirrored about the core's vertical axis, and the Miller and bypass capacitors
  stand in two mirrored columns. The o1 clamps are mirrored in the CS row, and the cmc clamp sits
  on the axis.
- Each row has its own tap ring, and vss is the only substrate net.

Not drawn symmetric: the channel tracks of the nets that cross between halves (o1p to XM6N, inp1
and inp2 to the feedforward devices). The worst pair of mirrored couplings is o1p to outp,
10.5 fF, against 3.5 fF for o1n to outn (Magic's extraction by `signoff extract
signoff/hush_core.toml hush_core`).

`signoff run signoff/hush_core.toml` passes: zero DRC errors in KLayout's and Magic's rules, an
LVS match (59 devices, 22 ports), capacitance-only extraction, and the loop phase margin of the
extracted core at every corner (63.4 deg worst, ff_hot). The core is 166.1 um by 214.2 um,
35,568 um² (`hush_core.area_um2`) against a target of 40,000 um², and Magic extracts 2.87 pF of
wiring capacitance in all (`hush_core.wiring_fF`).

## Notes on the results

- Every row that the specification wants extracted (loop phase margin, settling) is met with the
  core extracted, at both gains. The extracted wiring costs the differential loop 3.8 to
  4.6 deg, mostly at the folding nodes fp and fn, and the CM loop 4.8 to 5.6 deg. It moves the
  VDD-to-CM rejection by -0.2 dB (ss_cold) to +5.7 dB (ff_cold), because that figure is a
  balance (next note).
- VDD to the output CM at 1 MHz reads 53.0 dB worst with the core extracted (ss_cold), 50.9 dB
  on the schematic (ss_hot) and 50.7 dB at the range crossing ss_rclow_cold. It was 41.2 dB
  (ss_hot) before the vbp leg went from 20 to 100 uA and the tail leg XMBT gained a cascode on
  vbpc. The ripple bench shows that the ripple is carried by the pair's tail current and the
  CMFB share, not by the PMOS loads. Each carries about -37 dB of output CM per volt of VDD at
  tt, in opposite phase, and they now cancel at the folding node because the larger leg couples
  enough ripple into vbn for the CMFB tails to follow the tail line. The cancellation moves
  with the parasitics by up to 5.7 dB between the schematic and the extracted core, and it must
  be run again once hush_bias is drawn. `doc/failures.rst` (section Supply rejection at 1 MHz
  carried by the tail line) gives the mechanism and the three attempts. The leg costs 80 uA,
  and the power at tt is 2.93 mW against 2.80 mW before. It adds 908 um² of gate area to
  hush_bias and 0.1 nV/rtHz of noise at ff_hot.
- THD is read on the sampling capacitors, which is what the converter samples, with the switch
  in track. At ss_cold the switch's on-resistance sets it at both gains; the driver's output
  ports read -90.4 dBc or better at every corner and gain (`port_thd_dbc`, ss_hot at gain 1).
- The bench's switch is n 14/0.15 and p 32/0.35 in lvt, four fingers, with half-size dummy
  switches on the capacitor side clocked in antiphase. A +10 mV DC step across the sources gives
  +9.999 mV across the outputs at tt (`dc_step_out_mv`, func).
- Noise comes from `.noise` with the sampler in track. ngspice has no periodic noise analysis,
  so the noise of the clocked circuit is an estimate from `.noise`. The bench sources are
  noiseless and the on-chip resistors are not. At gain 2 the resistors' share is smaller and the
  amplifier's is referred through a feedback factor of 1/3, so the input noise is lower.
- Start-up is the worst of three starts. The row's figure (`t_us`) is timed from the start of
  the VDD ramp and is set by the start whose vcm and inputs arrive 5 us after VDD.
- The references vcm and iref sit on a quiet rail of their own in every bench, so they carry
  none of the VDD ripple. The mode pins follow the supply, as a register output would.
- The offset sigma is larger on the schematic (2.22 mV) than on the extracted core (1.70 mV).
  They are different draws of 30 samples, and both are under the stretch row's 3 mV.
- The stretch CMRR row (45 dB at 100 kHz) is missed on the extracted core at one sample of 30:
  44.4 dB at sample 13, with every other sample at 46.9 dB or more. It gates nothing. The
  tail leg's new cascode XMBTC is a device ahead of the core in the netlist, so it shifts every
  fixed-seed mismatch draw, and the 30 samples are new draws. The bias before the change, with
  an idle device in XMBTC's place so that the draws are the same, reads 44.4 dB at the same
  sample and 1.69 mV of offset sigma (mm bench, tt, extracted core), so the miss belongs to the
  draw and not to the bias change. The offset sigma moved from 2.14 to 1.70 mV for the same
  reason.

The mismatch bench also runs at ss_cold and ff_hot (`make mismatch`, extracted core, gain 1),
and at tt at gain 2 (`signoff sim signoff/libhush.toml mm --corner tt --samples 30 --at g2=1`):

| corner | gain | VDD to differential output at 1 MHz, worst of 30 | CMRR at 100 kHz, worst of 30 | offset sigma |
|---|---|---|---|---|
| tt | 1 | 78.4 dB | 44.4 dB | 1.70 mV |
| tt | 2 | 75.0 dB | 52.5 dB | 1.76 mV |
| ss_cold | 1 | 79.3 dB | 44.6 dB | 1.68 mV |
| ff_hot | 1 | 76.6 dB | 44.0 dB | 1.77 mV |

Each gain has its own offset, from its own pair. The mismatch rows are judged at gain 1. At the
two process corners sample 13 is again the only one under 45 dB of CMRR.

Beyond the locked corners, every bench runs once at six crossings of the specification's ranges
(`make crossings`, `doc/crossings.rst`): ss at -40 C and 1.98 V, ff at 125 C and 1.62 V, and ss
with low passives and ff with high passives at both temperature ends. Every row holds there at
both gains with the core extracted. The crossings are the worst case, with margin, for the
open-loop gain (86.4 dB), the loop phase margin (63.2 deg at gain 1, 68.5 deg at gain 2) and the
CM loop (67.9 deg), all at ss with low passives and 125 C, for the noise (23.0 nV/rtHz) and the
power-down current (0.046 uA) at ff, 125 C and 1.62 V, and for VDD to the output CM at 1 MHz
(50.7 dB at both gains, ss with low passives and -40 C), which leaves the project's 50 dB row
0.7 dB.

Every saturated device keeps 57 mV or more of VDS over VDSAT at every locked corner and crossing
at both gains on the schematic (`op` bench in `make crossings`, `doc/headroom.rst`, section
Margins on the schematic); each pair counts only in the gain in which it conducts. The vbp leg's
cascode XMB2C keeps 68 mV at ss_cold, and the tail leg's new cascode XMBTC 504 mV or more. XM16S, the
cascode over the CMFB sense diode, keeps 336 mV or more since its diode and the share tops
became pfet_01v8 (`doc/failures.rst`).

Benches with no row, from `signoff sim signoff/libhush.toml BENCH --corner C` on the extracted
core at gain 1 (the CM step's and cmloop's figures are from the extracted run above, where
cm_step and cm_pm are rows). The sampler bench holds the switch alone, so its figures did not
change with the bias; overload was run again on the present bias and returns sooner than
before (570 ns at ss_cold with the 20 uA vbp leg):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| switch on-resistance, worst over 0.6 V to 1.2 V (Ohm) | 245 | 894 | 396 | 135 | 145 |
| switch hold-state load (fF) | 14.9 | 16.0 | 16.5 | 13.4 | 13.8 |
| CM step, implied phase margin (deg) | 67.7 | 67.8 | 68.0 | 66.5 | 65.3 |
| cmloop phase margin, for comparison (deg) | 75.6 | 80.7 | 76.8 | 73.4 | 69.6 |
| overload, inputs at 0 V for 2 us, return to within 1 mV (ns) | 71 | 361 | 255 | 56 | 68 |

The thdsweep, g2sweep, pgb and miller benches feed the datasheet's curves, the pin threshold
and the PGB page, and no row reads them. The ripple bench (`signoff sim signoff/libhush.toml
ripple --schematic --corner C`) splits VDD to output CM at 1 MHz into the share of each group
of current sources, from the model's held deck with a probe in each device's drain, and no row
reads it either. The CM step bench steps 10 uA into both outputs and
takes the undershoot over the overshoot of the output CM as the overshoot of a second-order
loop, from which it derives the phase margin. The second-order estimate flattens above about
70 deg, so it reads low where cmloop reads high.

## Model

`hush/model.py` gives the driver's gain error, third harmonic, noise and VDD-to-output-CM
rejection at both gains from block runs that the `model` bench (`benches/model.py`, decks in
`benches/model/`) makes at each corner on the extracted core. The gain-2 runs drive the g2 pin
from the supply in decks of their own, and the corner's own figures stay at gain 1.

The rejection comes from one deck that holds o1 and the outputs for AC and drives 1 V in turn
on VDD, on the outputs and on o1. The CM currents into the two held nodes give the ripple
currents i_r (into o1) and i_o (into the outputs), the CM loop's transconductance Gcm, the
outputs' own admittance y_o, and o1's admittance y_1 and its pull on the outputs g_2. With both
nodes free, vcm/vdd = -(i_r - y_1 i_o/g_2)/(Gcm - y_1 y_o/g_2). This is the complete linear
description of the driver at those two nodes, so the model agrees with the closed-loop
transistors to about 1e-5 dB at every corner (model_psrr_cm, at most 3 dB): the row now checks
that the block decks and the driver agree, not an approximation. The form with o1 alone held,
-i_r/Gcm, is printed beside it (`psrr_cm_held_db`) and reads 1.5 dB below (ss_cold) to 4.1 dB
above (ss_hot) the transistors at gain 1. At 1 MHz o1 takes 0.34 to 1.25 uA of ripple current
per volt of VDD and the outputs 0.16 to 0.31 uA, so the output term is no longer small beside
o1's. The model predicts 53.0 dB at worst (ss_cold), which the project's own row
model_psrr_pred holds to 30 dB or more.

The model fault, vbn's decoupling capacitor tied to vdd in hush_bias
(`tests/faults/bias_vbn_decoupled_to_vdd.patch`), drops that prediction to 16.7 dB (ss_cold) to
28.0 dB (ff_cold), equal to the transistors' own figures, and is caught at every corner (faults
check of `signoff run signoff/libhush.toml`). The held form reads 0.7 to 1.4 dB lower there.
The capacitor puts VDD on vbn, and the CMFB tails and sinks on vbn then carry far more ripple
than the tail line, which undoes the balance that sets the clean figure.

The gain term is Rf/(Rs+Rin) with the fixed 1 kOhm source and the measured segments, reduced by
the loop gain: at gain 1 Rin = Ra + Rb and Rf is Rf, at gain 2 Rin = Ra and Rf = Rb + Rf. The
model gives 0.9117 (ff_cold) to 1.0872 (ss_hot) at gain 1 and 1.7464 to 2.2737 at gain 2,
within 0.2 % of the held samples.

The model also carries the long record: a coherent 1.2 Vppd output tone at 100 kHz, 2^16
samples, through an ideal 10-bit quantiser with a differential full scale of 1.4 Vpp. At gain 1
the SNDR is 58.7 dB (ff_hot) to 60.5 dB (ss_cold) and the dynamic range 60.6 dB to 61.5 dB; at
gain 2, with 0.6 Vppd at the input, 58.3 dB (ff_cold) to 60.6 dB (ss_cold) and 60.4 dB to
61.4 dB. HD2 is left out, because the driver is matched. The noise of the clocked circuit is an
estimate from `.noise`. `doc/datasheet.rst` gives every term, the figures at each corner and the
PGB check, which `doc/pgb.rst` details with the plain Miller comparison.

Device-level figures (VDS less VDSAT, the switches' states and leakage, the clamps' junctions,
the taps' capacitance) come from the `op` and `devices` benches, which probe devices by name and
so run on the schematic (`signoff sim signoff/libhush.toml op --schematic`).

## Use

The project needs ngspice 45, Magic, Netgen and KLayout with the sky130A PDK under
`$PDK_ROOT`, Python 3 with numpy, pytest, matplotlib and gdstk, and `signoff`, the sign-off
tool of this workplace. `signoff` judges every row against the locked limits in
`signoff/libhush.limits.toml` and `signoff/hush_core.limits.toml`; its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list of open items in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | simulates every bench of the driver at tt and prints its figures and rows |
| `make layout` | draws hush_core into `build/layout` and redraws `doc/img/hush_core.png` |
| `make check` | runs pytest and `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make setup` | installs the Python packages (the commands above call it first) |
| `make gmid` | sweeps the gm/ID tables into `build/gmid` and rewrites `doc/headroom.rst` |
| `make crossings` | every bench once at the six range crossings, outside CI, with the gain-2 rows at g2 = 1; then the op bench at both gains at the crossings and the locked corners, which rewrites the margins in `doc/headroom.rst` |
| `make mismatch` | the 30-sample mismatch bench at tt, ss_cold and ff_hot, outside CI |
| `make datasheet` | runs the AC benches and the model at the five corners and the transient benches at tt, each at both gains, and redraws the datasheet's curves in `doc/img` |
| `make pgb` | the PGB check at the five corners and the plain Miller comparison at tt, on the schematic; redraws `doc/img/rejection_miller.png` |
| `signoff sim signoff/libhush.toml BENCH --corner C` | one bench at one corner, at gain 1 and, where a row of it is judged there, at gain 2 |
| `signoff sim signoff/libhush.toml BENCH --corner C --at g2=1` | one bench at gain 2 only |
| `signoff sim signoff/libhush.toml g2sweep --corner ss_cold,ff_hot` | the g2 pin's threshold, from a DC sweep of the pin |
| `signoff sim signoff/libhush.toml ripple --schematic --corner C` | where VDD ripple enters the output CM at 1 MHz, device group by device group |

CI runs `.ci/run`, which installs what the project uses and runs `make check`. A whole run took
about 7.4 minutes (445 s) on an 8-core machine, from a fresh clone with an empty HOME.

`signoff sim` given several corners judges the rows held at tt alone (function_typ,
function_g2_typ, power) at every one of them, and prints them as missed at the others.
`signoff run` keeps those rows to tt, as the limits file says.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | the driver's subcircuits |
| `layout/` | the device generator script, the gdstk script that draws hush_core, and its picture script |
| `benches/` | plain ngspice decks, one a bench (`op.sp` is typed out by `make_op.py`); `benches/lib/` holds the bench side (sampler, clock, references, the driver with its loop joints open at both taps, and the plain Miller variant that only the comparison uses); `benches/model.py` is the model's command bench and `benches/model/` its block decks, and `benches/ripple.py` with `benches/ripple/` the ripple split |
| `hush/` | the model, the measurements (THD, rejection, held-sample fit, Tian loop gain, settling, settling after several edges, CM-step ringing, PGB, ripple shares), the datasheet's curves, the gm/ID sweep, the headroom table and the crossings configuration |
| `tests/` | pytest cases of known answer; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `doc/` | the datasheet, the PGB check, design review, design failures, headroom, range crossings, and the pictures |
