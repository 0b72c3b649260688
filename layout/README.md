# hush_core layout

The amplifier core (ota1, ota2, the CMFB amplifier and the power-down clamps) is drawn as one
flat cell, `hush_core`. Every device comes from the PDK's own Magic generators, run headless by
`layout/devices.tcl`, and `layout/hush_core.py` places and wires them with gdstk. `make layout`
writes `build/layout/hush_core.gds`, the LVS schematic `build/layout/hush_core.spice` (the four
cells in one file) and the picture `doc/img/hush_core.png`. Nothing generated is committed but
the picture.

![hush_core](../doc/img/hush_core.png)

## Floorplan

Rows are stacked from the sense resistors at the bottom to the PMOS loads at the top. Every
row is mirrored about the core's vertical axis: the units right of the axis are reflected
copies, and each group is split about the axis with the inner groups nested inside the outer
ones, so a group keeps its common centroid. The P half's nets take spines on the left and their
N partners spines on the right at the same distance.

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
| 6 | feedforward tails XM12, XM12B, then feedforward pairs XM11, XM11B (both interleaved, with dummies), then pair cascodes XM2, ABBA with dummies |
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

## Devices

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

## Wiring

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

Tracks are not mirrored. Each runs from its risers to its spine, and its neighbours in the
channel follow the order in which the units are met. Extraction gives o1p 84.1 fF of wiring
against 75.4 fF on o1n, and the largest unequal coupling is o1p to outp (10.5 fF) against o1n
to outn (3.5 fF), from the order of the tracks above the CS row. Stretching each P track to
the mirror image of its partner left these figures nearly unchanged and cost 0.2 deg of loop
phase margin at ff_hot, so it is not done.

## Results

All from `signoff run signoff/hush_core.toml` on the extracted layout (capacitance only),
which passed DRC in both KLayout's and Magic's decks, LVS and the layout fault.

| figure | value |
|---|---|
| area | 35,568 um² (166.1 x 214.2 um) |
| extracted wiring capacitance | 2.87 pF in total |

| corner | loop phase margin, extracted (deg) | on the schematic (deg) |
|---|---|---|
| tt | 71.8 | 76.0 |
| ss_cold | 85.3 | 89.8 |
| ss_hot | 76.8 | 80.6 |
| ff_cold | 66.0 | 70.3 |
| ff_hot | 63.4 | 67.2 |

The schematic column is `signoff sim signoff/libhush.toml loop --schematic` at the same corners,
so the drawn wiring costs 3.8 to 4.6 deg. Of that, fp and fn cost the most. Rz went from about
600 to 760 Ohm once the CMFB shares became pfet_01v8, which moved ff_hot from 57.7 to 63.1 deg
on the extracted core. The vbp leg's move to 100 uA in hush_bias added about 0.2 deg at every
corner, and the table is from the run after it.

## Faults

- `tests/faults/pair_source_cut.patch` leaves out every via1 between the source strips of the
  first pair A unit of the input-pair row (on inp1) and its source bus, so that unit's source
  is open. LVS fails.
- `tests/faults/cmfb_inputs_swapped.patch` swaps vs and vcm on the CMFB pair in the schematic
  and in the device table together. The core still matches, and the extracted netlist carries
  the swap.
