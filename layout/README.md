# hush_core layout

The amplifier core (ota1, ota2 and the CMFB amplifier) is drawn as one flat cell, `hush_core`.
Every device comes from the PDK's own Magic generators, run headless by `layout/devices.tcl`,
and `layout/hush_core.py` places and wires them with gdstk. `make layout` writes
`build/layout/hush_core.gds`, the LVS schematic `build/layout/hush_core.spice` (the four cells
in one file) and the picture `doc/img/hush_core.png`. Nothing generated is committed but the
picture.

![hush_core](../doc/img/hush_core.png)

## Floorplan

Rows are stacked from the sense resistors at the bottom to the PMOS loads at the top. Every
row is mirrored about the core's vertical axis: the units right of the axis are reflected
copies, and each ABBA group is split about the axis with the inner groups nested inside the
outer ones, so a group keeps its common centroid. The P half's nets take spines on the left
and their N partners spines on the right at the same distance.

| row | groups, from the outside in |
|---|---|
| 9 | PMOS loads XM10, ABBA with dummies |
| 8 | sense cascode XM16S and diode XM15R, ABBA with dummies |
| 7 | share tops XM4P, XM4N and sense diode XM15S as A B D D B A with dummies |
| 6 | fixed tops XM3, then PMOS cascodes XM5, each ABBA with dummies |
| 5 | feedforward tail XM12 (one unit each side), gmf pair XM11 and pair cascodes XM2, each ABBA with dummies |
| 4 | tail XM0 (one unit each side) beside the input pair XM1, ABBA with dummies |
| 3 | Rz (one each side), then CS devices XM6, sinks XM9 and sink cascodes XM8, each ABBA with dummies |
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

| unit | device | finger w (um) | l (um) | nf | units | schematic w (um) |
|---|---|---|---|---|---|---|
| pair | XM1P/N, XM2P/N | 13 | 0.5 | 5 | 2 | 130 |
| tail | XM0 | 13 | 2 | 6 | 2 | 156 |
| sink | XM9P/N | 7.5 | 2 | 2 | 2 | 30 |
| scas | XM8P/N | 8.5 | 1 | 2 | 2 | 34 |
| cs | XM6P/N | 5 | 0.5 | 3 | 2 | 30 |
| gmf | XM11P/N | 10 | 0.5 | 2 | 2 | 40 |
| ftail | XM12 | 10 | 2 | 3 | 2 | 60 |
| cmp | XM13S/R | 10.25 | 0.5 | 2 | 2 | 41 |
| cmt | XM14S/R | 9 | 2 | 5 | 2 | 90 |
| top | XM3P/N | 13.835 | 3 | 3 | 2 | 83 |
| pcas | XM5P/N | 5.5 | 1 | 5 | 2 | 55 |
| share | XM4P/N, XM15S, XM15R | 14.165 | 1 | 6 | 2 | 170 |
| dcas | XM16S | 13.75 | 1 | 6 | 2 | 165 |
| load | XM10P/N | 15 | 1 | 10 | 2 | 300 |

XM14 and XM5 have an odd finger count in the schematic, so their units change the finger
width and keep the total width.

## Wiring

The generator's fingers come out unjoined, so the script wires each unit. A met1 bar joins
the top gate contacts, and two met2 buses cross the unit, one taking the drain strips and the
other the source strips through one via1 on each strip. Every terminal leaves its unit as a
vertical met2 riser: the gate and the upper bus up, the lower bus down. Risers land on
horizontal met1 tracks in the channel between rows, one track a net. The lower tracks of a
channel take the risers from the row below and the upper ones those from the row above, so
no two risers overlap. A net with tracks in more than one channel, or on a capacitor, gets a
vertical met2 spine outside the rows. The capacitor plates are joined on met4 and reach
their spines on met3.

Ports are labelled on met1 (68/5 with a pin on 68/16) over one of the net's tracks.

Tracks are not mirrored: each runs from its risers to its spine, so the nets that cross
between the halves (o1p to XM6N, inp to XM11P) are not routed symmetrically.

## Results

All from `signoff run signoff/hush_core.toml` on the extracted layout (capacitance only),
which passed DRC in both KLayout's and Magic's decks, LVS and the layout fault.

| figure | value |
|---|---|
| area | 31,698 um² (162.8 x 194.8 um) |
| extracted wiring capacitance | 2.64 pF in total |
| loop phase margin, tt | 71.3 deg |
| loop phase margin, ss_cold | 85.1 deg |
| loop phase margin, ss_hot | 75.5 deg |
| loop phase margin, ff_cold | 67.3 deg |
| loop phase margin, ff_hot | 66.8 deg |

On the schematic the same bench gives 75.1 deg at tt and 70.3 deg at ff_hot
(`signoff sim signoff/libhush.toml loop --corner tt` and `--corner ff_hot`), so the drawn
wiring costs about 4 deg.

## Faults

- `tests/faults/pair_source_cut.patch` leaves out every via1 between the source strips of one
  inp unit of the input pair and its source bus, so that unit's source is open. LVS fails.
- `tests/faults/cmfb_inputs_swapped_drawn.patch` swaps vs and vcm on the CMFB pair in the
  schematic and in the device table together. The core still matches, and the extracted
  netlist carries the swap.
