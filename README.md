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
and capacitance; ff at 1.98 V, -40 C and 125 C with low), the two stretch rows among them.

The columns come from these runs:

- Extracted: `signoff run signoff/libhush.toml`. hush_bias, hush_core and hush_fbnet are each
  Magic's extraction of its layout (capacitance only), so signoff labels every row "met" on the
  extracted layouts. hush_driver's schematic joins them with no element of its own. The drawn
  macro, which sees the wiring between the blocks too, has its own run (see Layout).
- Schematic: the same benches on the three schematics, `signoff sim signoff/libhush.toml BENCH
  --schematic` at the five corners (`build/schematic`), and the mismatch bench with 30 samples
  (`build/schematic_mm`). The schematics carry junction areas and no wire loads.
- Shift: the extracted figure less the schematic one at the extracted worst corner.
- Model: the Python model's prediction, from the `model` bench in the same `signoff run`, whose
  block runs use the extracted blocks (see Model).

Mismatch rows take 30 fixed-seed samples at tt. Extraction renumbers the devices, so a sample of
the extracted driver is another draw than the sample of the same number on the schematic, and
the mismatch figures compare only as worst cases.

| row | limit | gain 1, extracted | corner | gain 1, schematic | shift | gain 2, extracted | corner | model, gain 1 |
|---|---|---|---|---|---|---|---|---|
| function at typical, gain of the held samples | 0.98 to 1.02 V/V (gain 2: 1.96 to 2.04) | 1.0009 | tt | 1.0017 | -0.0008 | 2.0018 | tt | 0.9999 |
| function at every corner | 0.85 to 1.15 V/V (gain 2: 1.6 to 2.4) | 1.0885 | ss_hot | 1.0895 | -0.0010 | 2.2763 | ss_hot | 1.0872 |
| THD, 1.2 Vppd out at 100 kHz, on the sampling capacitors | at most -66 dBc | -70.4 | ss_cold | -70.4 | 0.0 | -70.2 | ss_cold | -94.7 at the ports (ss_hot) |
| open-loop DC gain, loaded | at least 65 dB | 88.5 | ss_hot | 89.6 | -1.1 | | | |
| open-loop unity-gain frequency | at least 30 MHz | 79.2 | ss_hot | 87.5 | -8.3 | | | |
| loop phase margin, track and hold (extracted) | at least 55 deg | 63.1 | ff_hot | 67.8 | -4.7 | 68.8 | ff_hot | |
| CM loop phase margin | at least 45 deg | 69.8 | ff_hot | 75.2 | -5.4 | | | |
| settling of a 0.6 Vppd output step to 0.1% (extracted) | at most 150 ns | 62.2 | ss_hot | 58.2 | +4.0 | 52.3 | ss_hot | |
| VDD to output CM at 1 MHz | at least 30 dB | 52.1 | ss_cold | 53.1 | -1.0 | 52.4 | ss_cold | 52.1 (ss_cold) |
| VDD to differential output at 1 MHz, mismatch | at least 46 dB | 78.4 | tt, sample 22 | 79.5 | see above | | | |
| input-referred noise at 100 kHz | at most 25 nV/rtHz | 22.8 | ff_hot | 22.8 | 0.0 | 16.3 | ff_hot | 22.8 (ff_hot) |
| supply power at typical | at most 5 mW | 2.93 | tt | 2.93 | 0.00 | | | |
| start-up from a supply ramp | at most 10 us | 6.00 | ff_hot | 6.00 | 0.00 | | | |
| model against transistors, VDD to CM | at most 3 dB | 3.9e-7 | ss_cold | | | | | |
| CMRR at 100 kHz, mismatch (stretch) | at least 45 dB | 45.0 | tt, sample 2 | 44.5, missed | see above | | | |
| offset sigma, untrimmed (stretch) | at most 3 mV | 2.31 | tt, 30 samples | 2.34 | -0.03 | | | |
| CM phase margin from a 10 uA CM step (own row) | at least 45 deg | 65.6 | ff_hot | 70.1 | -4.5 | | | |
| model's VDD to output CM at 1 MHz (own row) | at least 30 dB | 52.1 | ss_cold | | | | | 52.1 (ss_cold) |
| VDD to output CM at 1 MHz, 50 dB aim (own row) | at least 50 dB | 52.1 | ss_cold | 53.1 | -1.0 | 52.4 | ss_cold | |

An empty gain-2 cell is a row that is judged at gain 1 only. The gain-2 rows are the project's
own (function_g2_typ, function_g2, thd_g2, loop_pm_g2, settling_g2, psrr_cm_g2, psrr_cm_50_g2,
noise_g2), at every corner but the typical one, which is held at tt alone as at gain 1. At gain 2 THD is read
with 0.6 Vppd at the input and settling with a 0.3 Vppd input step, so the output swing is the
same as at gain 1.

Each drawn block also has a row of its own on that block alone, in its own configuration, at
every corner (`signoff run signoff/BLOCK.toml`, extracted):

| block | row | limit | worst | corner |
|---|---|---|---|---|
| hush_core | differential loop phase margin, with the bias and network as schematics | at least 55 deg | 63.8 | ff_hot |
| hush_bias | current of one replica vbn unit, drain at 0.6 V | 8.5 to 11.5 uA | 10.09 | ff_hot |
| hush_fbnet | gain 1 that the network sets with a 1 kOhm source | 0.85 to 1.15 V/V | 0.9118 | ff_cold |
| hush_fbnet | gain 2 that the network sets with a 1 kOhm source | 1.6 to 2.4 V/V | 2.2740 | ss_hot |
| hush_driver (the macro) | settling of a 0.6 Vppd step to 0.1%, extracted macro | at most 150 ns | 62.2 | ss_hot |

### Mode changes and power-down

These rows are the project's own, from benches of their own, at every corner. The figures are
from the extracted run above, with the schematic beside them.

| row | limit | extracted, worst | corner | schematic, worst |
|---|---|---|---|---|
| output within 0.1% of its new value after g2 changes while running, worse edge | at most 1 us | 0.486 | ss_hot | 0.452 |
| vdd current in power-down, settled (transient) | at most 5 uA | 0.040 | ff_hot | 0.034 |
| wake-up from en rising to the differential output within 0.1% | at most 2 us | 1.30 | ss_cold | 1.22 |

| printed with no row (extracted run) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| largest output-CM excursion while g2 changes (mV) | 91 | 103 | 117 | 151 | 85 |
| wake-up: vbn at 95% of its final value (us) | 0.82 | 0.96 | 1.03 | 0.72 | 0.81 |
| wake-up: vbp at 95% (us) | 0.77 | 0.89 | 0.83 | 0.73 | 0.67 |
| wake-up: vbic at 95% (us) | 1.35 | 1.51 | 1.56 | 1.16 | 1.21 |
| supply current with the driver on, before en falls (mA) | 1.63 | 1.61 | 1.58 | 1.66 | 1.63 |

The power-down current is leakage: 0.23 nA at ss_cold to 40 nA at ff_hot at gain 1 (the row's
mode). With g2 high the g2 inverter's off PMOS adds about 0.15 uA at ff_hot. iref keeps flowing
in power-down and is sunk to vss through the reference diode and its resistor chain; the
benches feed it from a quiet rail of its own, so it is not in the vdd figure. The outputs are
not high impedance in power-down, because the resistor network joins them to the inputs, as in
the shutdown state of a discrete fully differential amplifier.

The g2 pin switches at about half the supply: the gain is halfway between its two values at
g2 = 0.80 V at ss_cold and 0.99 V at ff_hot (g2sweep bench, every block extracted). Over the 9 mV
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

Every block is drawn. `make layout` runs Magic's sky130 device generators headless
(`layout/devices.tcl`, one device table a block) and places and wires their devices with a
short gdstk script a block (`layout/hush_core.py`, `layout/hush_bias.py`,
`layout/hush_fbnet.py`). The scripts share their placing and wiring steps (unit rows, risers,
tracks, spines, tap rings, capacitor columns, labels) through `layout/place.py`, and route with
straight metal by coordinates. Each writes `build/layout/BLOCK.gds`, its LVS schematic and the
picture below. `layout/hush_driver.py` then places the three blocks as cells of one macro, and
Magic writes the macro's LEF abstract (`build/layout/hush_driver.lef`). `layout/README.md` gives
each floorplan and its units.

| block | area | extracted wiring capacitance | own configuration |
|---|---|---|---|
| hush_core | 37,546 um² (166.1 x 226.1 um) | 2,949 fF | `signoff/hush_core.toml` |
| hush_bias | 25,451 um² (232.2 x 109.6 um) | 1,524 fF | `signoff/hush_bias.toml` |
| hush_fbnet | 2,395 um² (151.2 x 15.8 um) | 120 fF | `signoff/hush_fbnet.toml` |
| hush_driver (the macro) | 88,691 um² (233.4 x 379.9 um) | 4,999 fF, the blocks' own included | `signoff/hush_driver.toml` |

Area and capacitance are `BLOCK.area_um2` and `BLOCK.wiring_fF` from `signoff run` on each
block's configuration, which passes with zero DRC errors in KLayout's and Magic's rules, an LVS
match, capacitance-only extraction and the block's own row at every corner. The core's
configuration also plants a cut in the layout that LVS must catch. The three blocks come to
65,392 um² before they are joined.

![hush_driver macro layout, made by make layout](doc/img/hush_driver.png)

- The macro stacks hush_bias, hush_core and hush_fbnet on one axis, with the network turned
  half a turn so that its taps face the core. Straight metal joins them in a channel between
  each two blocks, and the routes of the taps and outputs are mirror images but for the crossing
  of t2.
- Every signal pin is on met4 at the bottom edge, and vdd and vss are met3 straps across the
  width, labelled at the left edge. The datasheet gives each pin's place.
- In the channel between core and bias a vss strap lies between the quiet bias lines and those
  that follow VDD. Routed without it, the macro lost 1.2 dB of VDD-to-CM rejection at ss_cold
  (`doc/failures.rst`, section Supply rejection lost in the macro's upper channel).
- `signoff run signoff/hush_driver.toml` passes DRC, LVS (125 devices and 10 ports), extraction,
  the LEF check, and the macro's own row, settling of a 0.6 Vppd step to 0.1 % within 150 ns at
  every corner on the extracted macro: 62.2 ns worst (ss_hot), 0.04 ns to 0.19 ns later than
  with the blocks extracted apart. On the macro VDD to the output CM reads 51.8 dB worst at
  1 MHz (ss_cold, `signoff sim signoff/hush_driver.toml psrr`), 0.4 dB under the blocks apart.
- An xschem symbol (`symbols/hush_driver.sym`) and a testbench that places it with the settle
  bench's sources and sampler (`symbols/hush_driver_tb.sch`) come with the macro. pytest
  netlists the testbench headless and checks the instance's port order against the subcircuit.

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
- The tracks of a net and its partner in the other half are mirrored. Where both cross the axis
  they take two lanes with an empty one between and swap lanes at the axis, so each meets the
  same neighbours. Every pair of mirrored couplings in the extracted core agrees within 2 fF or
  20 % (`python3 layout/couplings.py` on `signoff extract signoff/hush_core.toml hush_core`).
  The worst pair is dp to fp, 1.73 fF, against dn to fn, none, from the cascodes' own strips.
- Each row has its own tap ring, and vss is the only substrate net.

![hush_bias layout, made by make layout](doc/img/hush_bias.png)

- The reference diode XMB1 and every NMOS leg on it (XMB2, XMB9, the tail-line diode XMBTD and
  the pair-cascode diode XMB7) are units of one size in one row with a dummy at each end, XMB1
  on the axis and XMB2 and XMBTD split evenly about it.
- The PMOS mirror on vbp (XMB3, XMBT, XMB6) is one row of one unit size, mirrored about the
  axis with XMB6 on it and a dummy at each end. Every PMOS device stands in that one row, so no
  channel lies between two n-well rows.
- The long resistors are straight segments side by side, the MIM decoupling capacitors stand
  beside the lines they hold, and the power-down and tail-line switches at the row ends.
- The tail lines take the quiet side of each channel and the innermost spines, away from the
  nets that follow VDD, with an empty lane between, and the small switches have a row of their
  own. Drawn as first placed,
  the tail lines took 37 fF from those nets and VDD to the output CM fell to 44.4 dB at ss_cold
  (`doc/failures.rst`, section Supply rejection lost when the bias was drawn).

![hush_fbnet layout, made by make layout](doc/img/hush_fbnet.png)

- Both strings stand in one row of 21 equal units with a dummy at each end and one on the axis.
  Ra with Rb, and Rf, of each side have their centroid on the axis, so both sides and both gains
  see a linear gradient alike.
- The taps and pads leave the row at the bottom edge, and the crossed Rf ends are mirror images.
  The taps' wiring is 4.8 fF on P against 4.5 fF on N.

## Notes on the results

- Every row is met with all three blocks extracted, at both gains. The extracted wiring costs
  the differential loop 4.7 to 5.8 deg, mostly at the folding nodes fp and fn, and the CM loop
  4.6 to 5.4 deg. It moves the VDD-to-CM rejection by -1.0 dB (ss_cold) to +4.5 dB (ff_cold),
  because that figure is a balance (next note).
- VDD to the output CM at 1 MHz reads 52.1 dB worst with every block extracted (ss_cold) and
  50.7 dB on the schematics (ss_hot). The ripple bench shows that it is carried by the pair's
  tail current and the CMFB share, not by the PMOS loads. Each carries about -37 dB of output CM
  per volt of VDD at tt, in opposite phase, and they cancel at the folding node because the vbp
  leg, at 100 uA, couples enough ripple into vbn for the CMFB tails to follow the tail line
  (`doc/failures.rst`, section Supply rejection at 1 MHz carried by the tail line). The
  cancellation rests on parasitics. Drawn as first placed, hush_bias ran its tail lines beside
  nets that follow VDD (g2b and en, which are high at gain 1, the PMOS lines and vdd's tap
  strips) and the figure fell to 44.4 dB at ss_cold. The drawing now keeps the tail lines to
  quiet tracks, short risers and a single PMOS row (section Supply rejection lost when the bias
  was drawn), which leaves 2.1 dB of margin at ss_cold. The leg costs 80 uA, and the power at
  tt is 2.93 mW.
- THD is read on the sampling capacitors, which is what the converter samples, with the switch
  in track. At ss_cold the switch's on-resistance sets it at both gains; the driver's output
  ports read -90.5 dBc or better at every corner and gain (`port_thd_dbc`, ss_hot at gain 1).
- The bench's switch is n 14/0.15 and p 32/0.35 in lvt, four fingers, with half-size dummy
  switches on the capacitor side clocked in antiphase. A +10 mV DC step across the sources gives
  +9.999 mV across the outputs at tt (`dc_step_out_mv`, func).
- Noise comes from `.noise` with the sampler in track. ngspice has no periodic noise analysis,
  so the noise of the clocked circuit is an estimate from `.noise`. The bench sources are
  noiseless and the on-chip resistors are not. At gain 2 the resistors' share is smaller and the
  amplifier's is referred through a feedback factor of 1/3, so the input noise is lower.
- Start-up is the worst of three starts. The row's figure (`t_us`) is timed from the start of
  the VDD ramp and is set by the start whose vcm and inputs arrive 5 us after VDD. A start is
  timed to a 10 mV band: the output CM within 10 mV of its final value and the differential
  output within 10 mV of zero.
- The references vcm and iref sit on a quiet rail of their own in every bench, so they carry
  none of the VDD ripple. The mode pins follow the supply, as a register output would.
- The offset sigma is 2.34 mV on the schematics and 2.31 mV with the blocks extracted. They are
  different draws of 30 samples, and both are under the stretch row's 3 mV.
- The stretch CMRR row (45 dB at 100 kHz) is met with every block extracted by 0.01 dB: 45.01 dB
  at sample 2, the next worst 50.1 dB. On the schematics sample 3 misses it at 44.5 dB. The
  row gates nothing. Each drawn block renumbers the devices, so the 30 fixed-seed samples are
  new draws at every change of the netlist, and the worst of 30 moves by a few dB between
  netlists that differ only in their parasitics (43.8 dB at sample 13 with the bias drawn in
  two PMOS rows). The worst samples sit near 45 dB at every netlist, so the stretch row is about
  at the edge of what this matching gives. No design change for CMRR is made.

The mismatch bench also runs at ss_cold and ff_hot (`make mismatch`, every block extracted,
gain 1), and at tt at gain 2 (`signoff sim signoff/libhush.toml mm --corner tt --samples 30 --at
g2=1`):

| corner | gain | VDD to differential output at 1 MHz, worst of 30 | CMRR at 100 kHz, worst of 30 | offset sigma |
|---|---|---|---|---|
| tt | 1 | 78.4 dB | 45.0 dB | 2.31 mV |
| tt | 2 | 75.0 dB | 50.2 dB | 1.41 mV |
| ss_cold | 1 | 81.5 dB | 45.2 dB | 2.28 mV |
| ff_hot | 1 | 75.1 dB | 44.5 dB | 2.40 mV |

Each gain has its own offset, from its own pair. The mismatch rows are judged at gain 1 and at
tt. Sample 2 is the worst for CMRR at all three corners, and at ff_hot it reads 44.5 dB, under
the stretch row's 45 dB, with every other sample at 49.5 dB or more.

Beyond the locked corners, every bench runs once at six crossings of the specification's ranges
(`make crossings`, `doc/crossings.rst`): ss at -40 C and 1.98 V, ff at 125 C and 1.62 V, and ss
with low passives and ff with high passives at both temperature ends. Every row holds there at
both gains with every block extracted. The crossings are the worst case for the open-loop gain
(86.4 dB), the loop phase margin (62.5 deg at gain 1, 67.9 deg at gain 2) and the CM loop
(68.0 deg), all at ss with low passives and 125 C, for the noise (22.9 nV/rtHz) and the
power-down current (0.049 uA) at ff, 125 C and 1.62 V, and for VDD to the output CM at 1 MHz
(50.0 dB at gain 1 and 50.1 dB at gain 2, ss with low passives and -40 C), which meets the
project's 50 dB row there with no margin to speak of.

Every saturated device keeps 57 mV or more of VDS over VDSAT at every locked corner and crossing
at both gains on the schematic (`op` bench in `make crossings`, `doc/headroom.rst`, section
Margins on the schematic); each pair counts only in the gain in which it conducts. The vbp leg's
cascode XMB2C keeps 68 mV at ss_cold, and the tail leg's cascode XMBTC 504 mV or more. XM16S, the
cascode over the CMFB sense diode, keeps 335 mV or more since its diode and the share tops
became pfet_01v8 (`doc/failures.rst`).

Benches with no row, from `signoff sim signoff/libhush.toml overload sampler --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot` with every block extracted, at gain 1. The CM step's and
cmloop's figures are from the extracted run above, where cm_step and cm_pm are rows. The
sampler bench holds the switch alone.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| switch on-resistance, worst over 0.6 V to 1.2 V (Ohm) | 245 | 894 | 396 | 135 | 145 |
| switch hold-state load (fF) | 14.9 | 16.0 | 16.5 | 13.4 | 13.8 |
| CM step, implied phase margin (deg) | 68.0 | 68.0 | 68.2 | 66.8 | 65.6 |
| cmloop phase margin, for comparison (deg) | 75.8 | 80.9 | 77.0 | 73.6 | 69.8 |
| overload, inputs at 0 V for 2 us, return to within 1 mV (ns) | 95 | 364 | 257 | 56 | 67 |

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
`benches/model/`) makes at each corner on the extracted blocks. The gain-2 runs drive the g2 pin
from the supply in decks of their own, and the corner's own figures stay at gain 1.

The rejection comes from one deck that holds o1 and the outputs for AC and drives 1 V in turn
on VDD, on the outputs and on o1. The CM currents into the two held nodes give the ripple
currents i_r (into o1) and i_o (into the outputs), the CM loop's transconductance Gcm, the
outputs' own admittance y_o, and o1's admittance y_1 and its pull on the outputs g_2. With both
nodes free, vcm/vdd = -(i_r - y_1 i_o/g_2)/(Gcm - y_1 y_o/g_2). This is the complete linear
description of the driver at those two nodes, so the model agrees with the closed-loop
transistors to 4e-7 dB or better at every corner (model_psrr_cm, at most 3 dB): the row now checks
that the block decks and the driver agree, not an approximation. The form with o1 alone held,
-i_r/Gcm, is printed beside it (`psrr_cm_held_db`) and reads 1.5 dB below (ss_cold) to 3.4 dB
above (ss_hot) the transistors at gain 1. At 1 MHz o1 takes 0.40 to 1.38 uA of ripple current
per volt of VDD and the outputs 0.18 to 0.33 uA, so the output term is no longer small beside
o1's. The model predicts 52.1 dB at worst (ss_cold), which the project's own row
model_psrr_pred holds to 30 dB or more.

The model fault, vbn's decoupling capacitor tied to vdd in hush_bias
(`tests/faults/bias_vbn_decoupled_to_vdd.patch`, which changes the schematic and the drawing of
hush_bias together), drops that prediction to 16.4 dB (ss_cold) to 27.6 dB (ff_cold), equal to
the transistors' own figures, and is caught at every corner (faults check of `signoff run
signoff/libhush.toml`). The held form reads 0.7 to 1.4 dB lower there.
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

The project needs ngspice 45, Magic, Netgen, KLayout and xschem with the sky130A PDK under
`$PDK_ROOT`, Python 3 with numpy, pytest, matplotlib and gdstk, and `signoff`, the sign-off
tool of this workplace. `signoff` judges every row against the locked limits in
`signoff/libhush.limits.toml` and `signoff/hush_core.limits.toml`, and the drawn blocks' and the
macro's own rows in `signoff/hush_bias.toml`, `signoff/hush_fbnet.toml` and
`signoff/hush_driver.toml`; its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list of open items in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | simulates every bench of the driver at tt and prints its figures and rows |
| `make layout` | draws hush_core, hush_bias, hush_fbnet and the hush_driver macro into `build/layout`, writes the macro's LEF there and redraws the pictures in `doc/img` |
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
| `signoff sim signoff/libhush.toml ensweep --corner C` | the en pin's threshold, from a DC sweep of the pin on the bias |
| `signoff sim signoff/hush_driver.toml psrr --corner C` | VDD to output CM on the extracted macro, which no row judges |
| `signoff sim signoff/libhush.toml ripple --schematic --corner C` | where VDD ripple enters the output CM at 1 MHz, device group by device group |

CI runs `.ci/run`, which installs what the project uses and runs `make check`. A whole run took
about 8.7 minutes (522 s) on an 8-core machine, from a fresh clone with an empty HOME, with
`signoff run` on hush_bias, hush_core, hush_driver, hush_fbnet and libhush.

`signoff sim` given several corners judges the rows held at tt alone (function_typ,
function_g2_typ, power) at every one of them, and prints them as missed at the others.
`signoff run` keeps those rows to tt, as the limits file says.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | the driver's subcircuits |
| `layout/` | the device generator script with each block's device table, a gdstk script a drawn block, the placing module they share, the picture script and the mirrored-coupling check of the extracted core |
| `benches/` | plain ngspice decks, one a bench (`op.sp` is typed out by `make_op.py`); `benches/lib/` holds the bench side (sampler, clock, references, the driver with its loop joints open at both taps, and the plain Miller variant that only the comparison uses); `benches/model.py` is the model's command bench and `benches/model/` its block decks, and `benches/ripple.py` with `benches/ripple/` the ripple split |
| `hush/` | the model, the measurements (THD, rejection, held-sample fit, Tian loop gain, settling, settling after several edges, CM-step ringing, PGB, ripple shares), the datasheet's curves, the gm/ID sweep, the headroom table and the crossings configuration |
| `tests/` | pytest cases of known answer; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `symbols/` | the xschem symbols of the driver and of the bench's references and sampler, the testbench schematic and its rc file |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `doc/` | the datasheet, the PGB check, design review, design failures, headroom, range crossings, and the pictures |
