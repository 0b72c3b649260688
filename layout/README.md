# Layout

Every block of the driver is drawn: `hush_core` (ota1, ota2, the CMFB amplifier and the
power-down clamps as one flat cell), `hush_bias` and `hush_fbnet`, and the macro `hush_driver`
places the three as cells. Every device comes from the
PDK's own Magic generators, run headless by `layout/devices.tcl` from each block's table
(`layout/BLOCK.devices`), and a short gdstk script per block (`layout/BLOCK.py`) places and
wires them. `make layout` writes `build/layout/BLOCK.gds`, the LVS schematic
`build/layout/BLOCK.spice` and the picture `doc/img/BLOCK.png`, and then Magic writes the
macro's LEF abstract, `build/layout/hush_driver.lef` (`layout/lef.tcl`, `lef write -hide`).
Nothing generated is committed but the pictures.

The scripts share their steps through `layout/place.py`: the unit table (`Unit`, `abba`,
`interleave`), the reader of the generated devices, row placement mirrored about the block's
axis, the unit wiring, risers, tracks, spines, tap rings, the MIM columns and the labels. Its
`draw` takes a block's rows, capacitors, P and N halves and ports, and an optional rank of nets
that keeps quiet tracks away from those that follow VDD. Routing is straight metal by
coordinates, with no router.

| block | area | extracted wiring capacitance | configuration |
|---|---|---|---|
| hush_core | 37,546 um² (166.1 x 226.1 um) | 2,949 fF | `signoff/hush_core.toml` |
| hush_bias | 25,451 um² (232.2 x 109.6 um) | 1,524 fF | `signoff/hush_bias.toml` |
| hush_fbnet | 2,395 um² (151.2 x 15.8 um) | 120 fF | `signoff/hush_fbnet.toml` |
| hush_driver | 88,691 um² (233.4 x 379.9 um) | 4,999 fF, the blocks' own included | `signoff/hush_driver.toml` |

Areas and capacitances are `CELL.area_um2` and `CELL.wiring_fF` of `signoff run` on each
block's configuration, which passed DRC in KLayout's and Magic's decks, LVS, capacitance-only
extraction and its own rows.

## hush_core

![hush_core](../doc/img/hush_core.png)

### Floorplan

Rows are stacked from the sense resistors at the bottom to the PMOS loads at the top. Every
row is mirrored about the core's vertical axis: the units right of the axis are reflected
copies, and each group is split about the axis with the inner groups nested inside the outer
ones, so a group keeps its common centroid. The P half's nets take spines on the left and their
N partners spines on the right at the same distance. The supplies vdd and vss take a spine on
each side next to them, and every other net one spine on the side with fewer.

The two input pairs share one array. Each of XM1P, XM1N, XM1BP and XM1BN is two units, one on
each side of the axis, so all four have their centroid on the axis and each pair is interleaved
with the other. From the left the row reads D, XM1P, XM1BP, XM1N, XM1BN, then the same in
reverse, with a dummy (D) at each end. The feedforward pairs XM11 and XM11B are drawn the same
way, and the tails of each gain stand as A B B A about the axis with a dummy at each end.

| row | groups, from the outside in |
|---|---|
| 10 | PMOS loads XM10, ABBA with dummies |
| 9 | sense cascode XM16S and diode XM15R, ABBA with dummies |
| 8 | share tops XM4P, XM4N and sense diode XM15S as A B D D B A with dummies, clamp XMQC on the axis |
| 7 | fixed tops XM3, then PMOS cascodes XM5, each ABBA with dummies |
| 6 | feedforward tails XM12, XM12B, then feedforward pairs XM11, XM11B (both interleaved, with dummies), then pair cascodes XM2, ABBA with dummies and XM2N outside |
| 5 | input pairs XM1, XM1B, interleaved with dummies |
| 4 | tails XM0, XM0B, interleaved with dummies |
| 3 | Rz (one each side), then CS devices XM6, sinks XM9 and sink cascodes XM8, each ABBA with dummies, then clamps XMQP (left) and XMQN (right) |
| 2 | CMFB tails XM14, CMFB pair XM13 (ABBA with dummies), degeneration resistor at the centre |
| 1 | sense resistors, A B A B in eight segments with a shorted dummy at each end |

The Miller capacitors (four 19.2 um units a side) and the 200 fF bypass capacitors stand in
two columns outside the spines, the P side's on the left and the N side's on the right.

Each row sits in a tap ring to its bulk: p-taps to vss around NMOS and resistor rows, n-taps
to vdd in one n-well around the PMOS rows. vss is the only substrate net.
Dummies have every terminal on the row's bulk, so LVS drops them.

### Devices

A schematic device is split into equal units, and LVS merges them back. Where the finger
width of the schematic is off the 5 nm grid it is rounded, which moves the total width by
about 0.01 %.

| unit | device | model | finger w (um) | l (um) | nf | units | schematic w (um) |
|---|---|---|---|---|---|---|---|
| pair | XM1P/N, XM1BP/BN, XM2P/N | nfet_01v8_lvt | 13 | 0.5 | 5 | 2 | 130 |
| tail | XM0, XM0B | nfet_01v8_lvt | 13 | 2 | 6 | 2 | 156 |
| sink | XM9P/N | nfet_01v8_lvt | 7.5 | 2 | 2 | 2 | 30 |
| scas | XM8P/N | nfet_01v8_lvt | 8.5 | 1 | 2 | 2 | 34 |
| cs | XM6P/N | nfet_01v8 | 5 | 0.5 | 3 | 2 | 30 |
| gmf | XM11P/N, XM11BP/BN | nfet_01v8_lvt | 10 | 0.5 | 2 | 2 | 40 |
| ftail | XM12, XM12B | nfet_01v8_lvt | 10 | 2 | 3 | 2 | 60 |
| cmp | XM13S/R | nfet_01v8_lvt | 10.25 | 0.5 | 2 | 2 | 41 |
| cmt | XM14S/R | nfet_01v8_lvt | 9 | 2 | 5 | 2 | 90 |
| clampn | XMQP, XMQN | nfet_01v8 | 0.42 | 0.5 | 1 | 1 | 0.42 |
| top | XM3P/N | pfet_01v8 | 13.835 | 3 | 3 | 2 | 83 |
| pcas | XM5P/N | pfet_01v8_lvt | 5.5 | 1 | 5 | 2 | 55 |
| share | XM4P/N, XM15S, XM15R | pfet_01v8 | 14.165 | 0.5 | 6 | 2 | 170 |
| dcas | XM16S | pfet_01v8_lvt | 13.75 | 1 | 6 | 2 | 165 |
| load | XM10P/N | pfet_01v8 | 15 | 1 | 10 | 2 | 300 |
| clampp | XMQC | pfet_01v8 | 0.42 | 0.5 | 1 | 1 | 0.42 |

XM14 and XM5 have an odd finger count in the schematic, so their units change the finger
width and keep the total width.

### Wiring

The generator's fingers come out unjoined, so the script wires each unit. A met1 bar joins
the top gate contacts, and two met2 buses cross the unit, one taking the drain strips and the
other the source strips through one via1 on each strip. Every terminal leaves its unit as a
vertical met2 riser: the gate and the upper bus up, the lower bus down. The clamps have one
finger only 0.42 um wide, too short for two buses, so each strip takes its riser directly and
the gate bar reaches back over the left strip, from where the gate rises.

Risers land on horizontal met1 tracks in the channel between rows, one track a net. The lower
tracks of a channel take the risers from the row below and the upper ones those from the row
above, so no two risers overlap. A net reached from both rows (tail1 and tail2, dp and dn, fp
and fn, cmc_source) gets a single track between the two groups, in an order where no riser
that drops to one such track passes within the met2 spacing of a riser that rises to another.
A net with tracks in more than one channel, or on a capacitor, gets a vertical met2 spine
outside the rows. The capacitor plates are joined on met4 and reach their spines on met3.

The rows are ordered to keep fp and fn short, because their wiring costs the most phase margin.
The pair cascodes share the row under the fixed tops, and the share tops drop their drains to
the channel under their row, so fp and fn have one track on each side of the tops' row and a
short spine.

Ports are labelled on met1 (68/5 with a pin on 68/16) over one of the net's tracks, the mode
pins (vbt1, vbt2, en, pd) among them.

Tracks are mirrored, so that each coupling of the extracted core matches that of its image
under the exchange of the P and N halves. A net and its partner in the same group of a channel
are drawn as a pair. Where each reaches only its own side of the axis (czp and czn), the two
share one lane, P on the left. Otherwise the pair takes two lanes with an empty one between:
the P net runs on the lower lane left of the axis and on the upper lane right of it, the N net
the other way round. The two swap lanes at the free spot nearest the axis (at most 2.5 um off
it), where P jogs on met1 and N crosses it on met2. Each net reaches as far on one side as its
partner does on the other, and a track of neither half that runs beside a pair is stretched to
the same reach on both sides, so each net of a pair meets the same neighbours as its partner.
The CMFB's sense and reference sides (cmc and cmr, src_s and src_r) are not halves, because
both serve the P and N halves alike.

The empty lane keeps partners 1.2 um apart. With adjacent lanes the area stayed at 35,653 um²,
but o1p to o1n rose from 9.4 to 16.5 fF and fp to fn from 9.4 to 13.2 fF (8.8 and 7.6 fF now),
which cost 0.6 deg of loop phase margin at ff_hot. The empty lanes cost 1,900 um² instead.

`python3 layout/couplings.py` reads the extracted netlist and lists each coupling whose image
differs by more than 2 fF and 20 %, with the worst pair. Nets named by coordinates (the sense
string's inner nodes) are left out.

| | before | now |
|---|---|---|
| pairs of mirrored couplings apart by more than 2 fF and 20 % | 10 of 122 | 0 of 122 |
| o1p to outp, o1n to outn (fF) | 10.45, 3.47 | 5.04, 4.86 |
| inp1 to vbt2, inn1 to vbt2 (fF) | 6.24, 0.13 | 4.65, 4.28 |
| wiring on o1p, o1n (fF) | 84.0, 75.4 | 76.9, 75.9 |
| wiring on fp, fn (fF) | 104.0, 103.8 | 106.3, 103.4 |
| wiring on cmc (fF) | 131.7 | 136.6 |

The worst pair left is dp to fp (1.73 fF) against dn to fn (none), then dn to vss (6.23 fF)
against dp to vss (4.57 fF). Both come from the devices, not the tracks. In an ABBA row the
outer units face the dummies with their source strips, and the inner ones face the outer ones
with theirs. XM2N stands outside in the cascode row because dp already couples more to vss
than dn elsewhere. With XM2P outside, dp to vss was 6.70 fF against 4.12 fF on dn.

### Results

All from `signoff run signoff/hush_core.toml` on the extracted layout (capacitance only),
which passed DRC in both KLayout's and Magic's decks, LVS and the layout fault.

| figure | value |
|---|---|
| area | 37,546 um² (166.1 x 226.1 um) |
| extracted wiring capacitance | 2.95 pF in total |

| corner | loop phase margin, extracted (deg) | on the schematic (deg) |
|---|---|---|
| tt | 72.5 | 76.8 |
| ss_cold | 86.0 | 90.7 |
| ss_hot | 77.4 | 81.2 |
| ff_cold | 66.8 | 71.2 |
| ff_hot | 63.8 | 67.8 |

The schematic column is `signoff sim signoff/libhush.toml loop --schematic` at the same corners,
so the drawn wiring costs 3.8 to 4.7 deg. Of that, fp and fn cost the most. Against the drawing
with unmirrored tracks, run back to back with the same blocks around the core, the mirrored
tracks cost 0.05 deg at every corner, and the CM loop's margin at ff_hot went from 69.6 to
69.7 deg. Rz went from about 600 to 760 Ohm once the CMFB shares became pfet_01v8, which moved
ff_hot from 57.7 to 63.1 deg on the extracted core. The vbp leg's move to 100 uA in hush_bias
added about 0.2 deg at every corner, and dropping the 20 fF wire estimates on the taps, once the
macro carried that wiring, about 0.4 deg more. The table is from the run after both.

## hush_bias

![hush_bias](../doc/img/hush_bias.png)

The bias block is four rows between two MIM columns. From the bottom:

| row | groups, from the outside in |
|---|---|
| 3 | mode inverters' PMOS, PMOS power-down switches, tail cascode XMBTC with the vbpc diode XMB8, PMOS halves of the tail-line switches, then the vbp array |
| 2 | vbp cascode XMB2C and XMB9C, then the vbn array |
| 1 | pull-downs and NMOS halves of the tail-line switches, NMOS power-down switches, mode inverters' NMOS |
| 0 | the resistor segments: XRIC (four), XRBNC (three), XRNCA, XRNCB, XRNCC, XRBN (three) |

- The vbn array holds every NMOS unit on the reference, lvt w=6 l=2, in one row with a dummy
  at each end: D M T M M T M M L R I M M T M M T M D, where R is the reference diode XMB1 on the
  axis, M the ten units of XMB2, T the four of the tail-line diode XMBTD, L the unit of XMB9 and
  I the pair-cascode diode XMB7. XMB2 and XMBTD have their centroids on the axis.
- The vbp array holds XMB3 (A, ten units of two fingers), XMBT (T, four) and XMB6 (C, one),
  pfet_01v8 w=13 l=3 per finger, in one row mirrored about the axis with a dummy at each end:
  A A T A A T A C A T A A T A A.
- The long resistors are straight segments of one width standing side by side. XRBN and XRBNC
  are three segments of 35 um each, XRIC four of 34.25 um. The schematic carries the same
  segments, so the extraction and the schematic add the same head resistance. Four segments put
  vbic 15 mV higher than one piece did, which costs XMB6 15 mV of margin at ss_hot.
- The decoupling capacitors stand beside the lines they hold: vbn, vbnc, vbic and ncas_low on
  the left, vbp, vbpc and ncas_vbp on the right.
- The power-down switches and the tail-line switches stand at the row ends, where the lines
  leave the arrays.

The tail lines vbt1, vbt2 and their source vbtail set the pair's tail current, so VDD ripple
coupled onto them reaches the output CM at full weight. Three choices of the drawing keep them
quiet:

- The script gives `draw` a rank of nets. The tail lines take the innermost spines and the
  quiet side of each channel, and the nets that follow VDD (g2 and g2b, one of which is high in
  either gain, en, the PMOS lines and vdd's tap strips) take the outer spines. A quiet track
  keeps an empty lane from a noisy neighbour.
- The small NMOS switches have a row of their own, because in the resistors' row their gate and
  drain risers ran side by side for 35 um.
- The PMOS devices stand in one row, so no channel lies between two n-well rows. The tail line
  leaves the PMOS row upward into the top channel, which has no row above it. The single row
  makes the block 232 um wide, against 169 um with the vbp array in two rows.

`doc/failures.rst` (section Supply rejection lost when the bias was drawn) gives the runs.

| net | to vss (fF) | to nets that follow VDD at gain 1 (fF) |
|---|---|---|
| vbtail | 38.6 | 12.5 (vbpc 3.2, bt_c 3.2, vdd 2.9, g2b 2.6) |
| vbt1 | 14.6 | 1.1 |
| vbt2 | 16.0 | 1.5 |
| vbn | 91.5 | 1.9 |

Figures from `signoff extract signoff/hush_bias.toml hush_bias`. What is left on vbtail comes
mostly from inside XMBTC, whose gate (vbpc) and source (bt_c) follow VDD.

## hush_fbnet

![hush_fbnet](../doc/img/hush_fbnet.png)

Both tapped strings stand in one row of 21 equal res_high_po units (w=5.73 l=4.6, Magic's
res_high_po_5p73), with a dummy at each end and one on the axis. From the left the row reads
D P N N P P N N P P D N N P P N N P N P D. Ra and Rb of each side (three units) and Rf (six
units) each have their centroid on the axis, so both strings and both gain ratios see a linear
gradient alike. With nine units a side the centroid can only be on the axis with an odd number
of slots, hence the middle dummy. The pads, taps and crossed outputs are mirror images about the
axis, and every port leaves on met2 at the bottom edge. The two long Rf links lie on the outer
tracks of the top channel, which cut their coupling to each other from 10 to 1.2 fF.

| net pair | P (fF) | N (fF) |
|---|---|---|
| t1p, t1n | 4.77 | 4.50 |
| t2p, t2n | 4.84 | 4.56 |
| outn, outp (the crossed Rf ends) | 2.68 | 2.51 |
| inp_pad, inn_pad | 2.80 | 2.80 |

The block's rows take the resistances of the extracted network at DC and the gains they set with
the bench's ideal 1 kOhm source: gain 1 reads 0.9118 (ff_cold) to 1.0873 (ss_hot) and gain 2
1.7465 to 2.2740, both sides alike, inside the function rows' bands.

## hush_driver

![hush_driver](../doc/img/hush_driver.png)

The macro stacks the three blocks on one axis: hush_bias at the top, hush_core in the middle and
hush_fbnet at the bottom, turned half a turn so that its taps face the core and its P string's
tap t1p and output come out on the core's P side. `layout/hush_driver.py` reads the blocks'
GDS as cells and learns where their spines and tracks lie by running the blocks' own `build`,
so a change in a block moves the macro's wiring with it. Every macro wire is straight metal by
coordinates: met3 across, met4 or met2 along the height.

- **Lower channel** (network to core): one lane for the outputs, one for t1 and two for t2, and
  a vss strap. The core's output and sense spines are carried down on met2 and joined on the
  output lane with the network's crossed end. t1 and t2 run out to the sides, up beside the core
  on met4 and in over the spines on met3 above the Miller capacitors. The P and N routes are
  mirror images. t2 must cross the axis, so each t2 net runs on lane b on its own side and on
  lane a on the other; P steps between the lanes at the axis on met3 and N passes over the step
  on met4.
- **Upper channel** (core to bias): each bias line leaves the bias on met2, as an extension of
  its spine down to the bias's lower edge, and takes a lane of its own. The quiet lines (vbt1,
  vbt2, vbnc, pd, vbic, vbn, iref) lie between the core and a second vss strap, and the lines
  that follow VDD (en, vbpc, vbp, g2) between that strap and the vdd strap. A third vss strap
  runs along the bias's lower edge, where the bias's own met3 wire to vbn's capacitor lies.
  Routed without the two inner straps, the channel cost VDD to the output CM 1.2 dB at ss_cold
  (`doc/failures.rst`, section Supply rejection lost in the macro's upper channel).
  vbp, vbpc and vdd enter the core as extensions of its spines. The tail lines come down beside
  the core and in over the spines, vbn down between the core's spines and its capacitor column.
  vbnc, pd, vbic, en and vcm have a track and no spine in the core, so the macro carries the
  track out on met1 along its own lane to a via stack beside the spines.
- **Pins**: the signal pins are met4 at the bottom edge, vinp and vinn straight below the
  network's pads, voutp and voutn below its crossed ends, vcm down the core's left side, iref
  down the left edge and en and g2 down the right edge. The supplies are met3 straps across the
  whole width, vdd at the top of the upper channel and vss in both channels, joined at both
  sides on met4 and labelled at the left edge.

| pin | layer | x (um from the axis) | edge |
|---|---|---|---|
| iref | met4 | -97.0 | bottom |
| vcm | met4 | -59.2 | bottom |
| voutp | met4 | -32.09 | bottom |
| vinn | met4 | -3.56 | bottom |
| vinp | met4 | 3.56 | bottom |
| voutn | met4 | 32.09 | bottom |
| en | met4 | 97.0 | bottom |
| g2 | met4 | 98.2 | bottom |
| vss | met3 strap | full width | left |
| vdd | met3 strap | full width | left |

`signoff run signoff/hush_driver.toml` passes DRC in both decks, LVS (125 devices and 10 ports),
capacitance-only extraction, the LEF check, and the macro's own row, settling of a 0.6 Vppd step
to 0.1 % at every corner on the extracted macro (62.2 ns worst, ss_hot). The macro's wiring
between the blocks adds 406 fF to the blocks' own 4,593 fF. In the macro's extraction
(`signoff extract signoff/hush_driver.toml hush_driver`) each tap carries 80.8 fF to 81.2 fF in
all, and mirrored couplings agree within 0.5 fF:

| coupling | P (fF) | N (fF) |
|---|---|---|
| t1 to its own side's output (t1p-voutp, t1n-voutn) | 5.92 | 6.33 |
| t1 to the other output | 4.77 | 5.10 |
| t2 to its own side's output | 1.38 | 1.40 |
| t2 to the other output | 5.63 | 5.31 |

The crossing leaves t2p and t2n 5.07 fF apart, against 3.94 fF between t1p and t1n.

## Faults

- `tests/faults/pair_source_cut.patch` leaves out every via1 between the source strips of the
  first pair A unit of the input-pair row (on inp1) and its source bus, so that unit's source
  is open. LVS fails.
- `tests/faults/cmfb_inputs_swapped.patch` swaps vs and vcm on the CMFB pair in the schematic
  and in the device table together. The core still matches, and the extracted netlist carries
  the swap.
- `tests/faults/bias_vbn_decoupled_to_vdd.patch` ties vbn's decoupling capacitor to vdd, and
  `tests/faults/gain_select_swapped.patch` puts the g2 inverter's output on the wrong tail-line
  gates. Each changes `cells/hush_bias.spice` and the table in `layout/hush_bias.py` together,
  with `make layout` as its build, so hush_bias still matches and its extraction carries the
  slip. The driver's rows catch them (model_psrr_pred and function_typ).
