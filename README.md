# libhush

libhush is a fully differential SAR-ADC input driver for a SKY130 microcontroller, designed at
transistor level on the sky130A PDK. It runs at a differential gain of +1 from a 1 kOhm source
and drives 2 pF per side through a transmission-gate sampling switch, at 0.9 V common mode on
1.62 V to 1.98 V and -40 C to 125 C. Its point is supply rejection above the dominant pole: the
second stage is an NMOS common-source stage with its sources on vss, compensated by Miller
capacitors with series resistors and a feedforward transconductor (gmf), so VDD ripple does not
reach the output through the compensation capacitor as it does in a plain PMOS-output Miller
amplifier.

## Block diagram

```
            Rs 1k     Rin 1k                     Rf 2k, crossed
  vinp o---/\/\---+---/\/\---+ vgp     +-----------/\/\/\-----------+  (vgp to voutn)
                             |         |                              |
                  +----------+---------+------------------------------+------+
                  | hush_core          |                                     |
                  |  hush_ota1 ---- o1p, o1n ----> hush_ota2 -- outp, outn --+---o voutp --[TG]--||-- 2 pF
                  |  folded cascode,               NMOS CS, Cc + Rz, gmf     |---o voutn --[TG]--||-- 2 pF
                  |  lvt pair + cascode                                      |
                  |      ^ cmc                                               |
                  |  hush_cmfb <-- sensep, sensen (joined to outp, outn) ----+
                  |      ^ vcm 0.9 V                                         |
                  +----------+---------+------------------------------+------+
                             |         |                              |
  vinn o---/\/\---+---/\/\---+ vgn     +-----------/\/\/\-----------+  (vgn to voutp)

  iref 10 uA o--> hush_bias --> vbn vbnc vbic vbp vbpc --> every block
```

Rf runs from vgp to voutn and from vgn to voutp, so voutp follows vinp. Inside hush_core the
usual naming holds: o1p and outp rise with inp. The CMFB sense inputs are ports of hush_core
of their own (sensep, sensen), joined to outp and outn in hush_driver, so a probe between them
breaks every common-mode loop at once. o1p and o1n, the first-stage outputs, are ports of
hush_core too and are joined to nothing in hush_driver, so that a block deck can reach them on
the drawn core.

| cell | ports | contents |
|---|---|---|
| hush_bias | iref vbn vbnc vbic vbp vbpc vdd vss | lvt reference diode, cascoded mirror legs, filtered and decoupled lines |
| hush_ota1 | inp inn o1p o1n cmc vbn vbnc vbic vbp vbpc vdd vss | lvt pair with lvt cascodes, split PMOS tops (fixed share and CMFB share), folded cascode |
| hush_ota2 | o1p o1n inp inn outp outn vbp vbn vdd vss | NMOS CS stage, PMOS loads, Cc with Rz, lvt feedforward pair |
| hush_cmfb | outp outn vcm cmc vbn vbpc vdd vss | 40k res_high_po sense with MIM bypass, degenerated lvt pair, lvt PMOS diodes, the sense diode cascoded on vbpc |
| hush_fbnet | inp_pad inn_pad vgp vgn outp outn vss | Rin and Rf from one res_high_po unit, Rf crossed |
| hush_core | inp inn outp outn sensep sensen o1p o1n vcm vbn vbnc vbic vbp vbpc vdd vss | ota1, ota2, cmfb; the drawn level |
| hush_driver | vinp vinn voutp voutn vcm iref vdd vss | bias, core, fbnet |

Each block is a hand-written SPICE subcircuit in `cells/`, with the reason for each size beside
the device. Sizes come from gm/ID tables swept out of ngspice (`make gmid`, `hush/gmid.py`);
the headroom check made from them before sizing is in `doc/headroom.rst`. That check read the
plan's first bias plan and found the PMOS diodes short of headroom at ss_cold. The circuit
therefore uses pfet_01v8_lvt for the CMFB diodes, the CMFB share tops and the PMOS cascodes,
lvt sinks, and cascoded bias legs on a cascode line of their own. The `op` bench prints VDS
less VDSAT and the current of every device at each corner.

The driver has no logic. The sampling clock and the switch belong to the converter, and the
benches carry them only as a load, so no logic bench, reset test or digital flow is run.

## Layout

hush_core (ota1, ota2 and the CMFB amplifier) is drawn. `make layout` runs Magic's sky130
device generators headless (`layout/devices.tcl`) and places and wires their devices with a
gdstk script (`layout/hush_core.py`), which joins them by net name from a device table. It
writes `build/layout/hush_core.gds`, the LVS schematic `build/layout/hush_core.spice` (the four
cells in one file) and the picture below. `layout/README.md` gives the floorplan and units.

![hush_core layout, made by make layout](doc/img/hush_core.png)

- The input pair is split ABBA with a dummy at each end, with its cascodes as a second ABBA row.
- Every mirror is common-centroid and dummied. The CMFB sense diode and the two share tops
  stand in one A B D D B A array.
- The 40k sense resistors are four segments a side, interleaved A B A B with a shorted dummy
  segment at each end.
- Every row is mirrored about the core's vertical axis, and the Miller and bypass capacitors
  stand in two mirrored columns.
- Each row has its own tap ring, and vss is the only substrate net.

Not drawn symmetric: the channel tracks of the nets that cross between halves (o1p to XM6N, inp
to XM11P), and the tail and feedforward-tail units have no dummies.

`signoff run signoff/hush_core.toml` passes: zero DRC errors in KLayout's and Magic's rules,
an LVS match, capacitance-only extraction, and the loop phase margin of the extracted core at
every corner (63.4 deg worst, ff_hot). The core is 162.8 um by 194.8 um, 31,698 um²
(`hush_core.area_um2`) against a target of 40,000 um², and Magic extracts 2.64 pF of wiring
capacitance in all (`hush_core.wiring_fF`).

## Results

Every locked row is judged by `signoff run signoff/libhush.toml` at the five locked corners
(tt; ss at 1.62 V, -40 C and 125 C with high resistance and capacitance; ff at 1.98 V, -40 C
and 125 C with low). In that run hush_core is Magic's extraction of the layout (capacitance
only), and hush_bias and hush_fbnet are schematics with junction areas and estimated wire
loads. Because two blocks stay schematics, signoff labels every row "met on the schematic".
The schematic column comes from the same benches with the core's schematic
(`signoff sim signoff/libhush.toml BENCH --schematic` at the five corners). Mismatch rows take
30 fixed-seed samples at tt. The shift is the extracted figure less the schematic one at the
extracted worst corner. The model column is the Python model's prediction, from the `model`
bench in the same `signoff run`, whose block runs use the extracted core (see Model below).

| row | limit | extracted core, worst | corner | schematic, worst | shift | model, worst |
|---|---|---|---|---|---|---|
| function at typical, gain of the held samples | 0.98 to 1.02 V/V | 1.0010 | tt | 1.0017 | -0.0007 | 0.9999 (tt) |
| function at every corner | 0.85 to 1.15 V/V | 1.0926 | ss_hot | 1.0936 | -0.0010 | 1.0913 (ss_hot) |
| THD, 1.2 Vppd at 100 kHz, on the sampling capacitors | at most -66 dBc | -71.2 | ss_cold | -71.2 | 0.0 | -95.1 at the ports (ss_hot) |
| open-loop DC gain, loaded | at least 65 dB | 82.9 | ss_hot | 83.6 | -0.8 | |
| open-loop unity-gain frequency | at least 30 MHz | 67.6 | ss_hot | 72.9 | -5.2 | |
| loop phase margin (extracted) | at least 55 deg | 63.4 | ff_hot | 67.2 | -3.7 | |
| CM loop phase margin | at least 45 deg | 55.4 | ff_hot | 60.3 | -4.8 | |
| settling of a 0.6 Vppd step to 0.1% (extracted) | at most 150 ns | 48.6 | ss_hot | 45.6 | +3.0 | |
| VDD to output CM at 1 MHz | at least 30 dB | 41.9 | ss_cold | 44.0 | -2.1 | 41.8 (ss_cold) |
| VDD to differential output at 1 MHz, mismatch | at least 46 dB | 82.7 | tt, sample 15 | 85.8 | see below | |
| input-referred noise at 100 kHz | at most 25 nV/rtHz | 20.8 | ff_hot | 20.8 | 0.0 | 20.8 (ff_hot) |
| supply power at typical | at most 5 mW | 2.75 | tt | 2.76 | -0.01 | |
| start-up from a supply ramp | at most 10 us | 6.00 | ff_hot | 5.99 | +0.01 | |
| model against transistors, VDD to CM | at most 3 dB | 0.20 | ff_hot | | | |
| CMRR at 100 kHz, mismatch (stretch) | at least 45 dB | 51.0 | tt, sample 21 | 50.4 | see below | |
| offset sigma, untrimmed (stretch) | at most 3 mV | 2.61 | tt, 30 samples | 2.45 | +0.16 | |
| CM phase margin from a 10 uA CM step (own row) | at least 45 deg | 55.9 | ff_hot | 61.3 | -5.4 | |
| model's VDD to output CM at 1 MHz (own row) | at least 30 dB | 41.8 | ss_cold | | | 41.8 (ss_cold) |

Notes on the figures:

- Every row that the specification wants extracted (loop phase margin, settling) is met with
  the core extracted. The extracted wiring costs the loops 4 to 5 deg and the VDD-to-CM
  rejection 2 to 3 dB, mostly at o1, cmc and vs.
- Extraction renumbers the devices, so a mismatch sample of the extracted core is another draw
  than the sample of the same number on the schematic. The mismatch figures compare only as
  worst cases.
- THD is read on the sampling capacitors, which is what the converter samples, with the switch
  in track. The driver's output ports read -93.9 dBc or better (`port_thd_dbc`, ss_hot).
- The bench's switch is n 14/0.15 and p 32/0.35 in lvt, four fingers, with half-size dummy
  switches on the capacitor side clocked in antiphase. It costs 0.09 % to 0.22 % of gain error
  over the corners: a +10 mV DC step across the sources gives +9.999 mV across the outputs at
  tt (`dc_step_out_mv`), against a held-sample gain of 1.0017 on the schematic.
- Noise comes from `.noise` with the sampler in track. ngspice has no periodic noise analysis,
  so the noise of the clocked circuit is an estimate from `.noise`. The bench sources are
  noiseless and the on-chip resistors are not.
- Start-up is the worst of three starts. The row's figure (`t_us`) is timed from the start of
  the VDD ramp and is set by the start whose vcm and inputs arrive 5 us after VDD. Timed from
  the moment its last supply or reference reaches its final value (`t_a_ready_us` and so on),
  every start settles within 1.0 us.
- The references vcm and iref sit on a quiet rail of their own in every bench, so they carry
  none of the VDD ripple.

Beyond the locked corners, every bench runs once at six crossings of the specification's
ranges (`make crossings`, `doc/crossings.rst`): ss at -40 C and 1.98 V, ff at 125 C and 1.62 V,
and ss with low passives and ff with high passives at both temperature ends. Every locked row
holds there with the core extracted. The crossings are the worst case for the open-loop gain
(80.8 dB), the noise (21.0 nV/rtHz) and the loop phase margin (63.1 deg), all at ss with low
passives and 125 C.

The mismatch bench also runs at ss_cold and ff_hot (`make mismatch`, extracted core):

| corner | psrr_dm, worst of 30 | CMRR, worst of 30 | offset sigma |
|---|---|---|---|
| tt | 82.7 dB | 51.0 dB | 2.61 mV |
| ss_cold | 82.2 dB | 51.0 dB | 2.60 mV |
| ff_hot | 77.6 dB | 50.8 dB | 2.70 mV |

Every saturated device keeps 50 mV of VDS over VDSAT at every corner and crossing on the
schematic (`op` bench), except XM16S, the cascode over the CMFB sense diode, at ff and 125 C.
There the sense diode's VSG is smaller than the two devices' VDSAT together, so the cascode
runs in triode. That costs a share excess of 2.7 % and a CM offset of -6.3 mV at ff_hot
(`doc/headroom.rst`, section Margins on the schematic).

Benches with no locked row, from `signoff sim signoff/libhush.toml BENCH --corner C` on the
extracted core:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| switch on-resistance, worst over 0.6 V to 1.2 V (Ohm) | 245 | 894 | 396 | 135 | 145 |
| switch hold-state load (fF) | 14.9 | 16.0 | 16.5 | 13.4 | 13.8 |
| CM step, implied phase margin (deg) | 65.3 | 67.3 | 66.0 | 63.6 | 55.9 |
| cmloop phase margin, for comparison (deg) | 67.7 | 75.6 | 69.2 | 64.9 | 55.4 |
| overload, inputs at 0 V for 2 us, return to within 1 mV (ns) | 135 | 286 | 350 | 93 | 554 |

The thdsweep, pgb and miller benches feed the datasheet's curves and the PGB page, and no row
reads them.

The CM step bench steps 10 uA into both outputs and takes the undershoot over the overshoot
of the output CM as the overshoot of a second-order loop, from which it derives the phase
margin. Its figure is the project's own row cm_step. The second-order estimate flattens above
about 70 deg, so it reads low where cmloop reads high.

## Model

`hush/model.py` gives the driver's gain error, third harmonic, noise and VDD-to-output-CM
rejection from block runs that the `model` bench (`benches/model.py`, decks in `benches/model/`)
makes at each corner on the extracted core. The rejection is the ripple current that VDD drives
into the first stage's outputs over the CM loop's transconductance, both complex `.ac` sweeps
from one deck that holds o1 and the outputs for AC. A closed-loop run in the same bench gives
the transistors' figure. The model agrees with it to 0.20 dB or better at 1 MHz at every
corner (model_psrr_cm, at most 3 dB), and predicts 41.8 dB at worst (ss_cold), which the
project's own row model_psrr_pred holds to 30 dB or more. The model fault, vbn's decoupling
capacitor tied to vdd in hush_bias (`tests/faults/bias_vbn_decoupled_to_vdd.patch`), drops
that prediction to 29.6 dB at ss_hot and is caught there.

The model also carries the long record: a coherent 1.2 Vppd, 100 kHz tone of 2^16 samples
through an ideal 10-bit quantiser with a differential full scale of 1.4 Vpp gives an SNDR of
59.0 dB (ff_hot) to 60.7 dB (ss_cold), and the dynamic range against that converter is 60.7 dB
to 61.6 dB. HD2 is left out, because the driver is matched. The noise of the clocked circuit is
an estimate from `.noise`. `doc/datasheet.rst` gives every term, the figures at each corner and
the PGB check, which `doc/pgb.rst` details with the plain Miller comparison.

Device-level figures (VDS less VDSAT, cmc pole, pair cgg, noise by device) come from the `op`
and `devices` benches, which probe devices by name and so run on the schematic
(`signoff sim signoff/libhush.toml op --schematic`).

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
| `make crossings` | every bench once at the six range crossings, outside CI; rewrites the margins in `doc/headroom.rst` |
| `make mismatch` | the 30-sample mismatch bench at tt, ss_cold and ff_hot, outside CI |
| `make datasheet` | runs the AC benches and the model at the five corners and the transient benches at tt, and redraws the datasheet's curves in `doc/img` |
| `make pgb` | the PGB check at the five corners and the plain Miller comparison at tt, on the schematic; redraws `doc/img/rejection_miller.png` |
| `signoff sim signoff/libhush.toml BENCH --corner C` | one bench at one corner |

CI runs `.ci/run`, which installs what the project uses and runs `make check`. A whole run took
about 4.2 minutes (249 s) on an 8-core machine, from a fresh clone with an empty HOME.

`signoff sim` given several corners judges the rows held at tt alone (function_typ, power) at
every one of them, and prints them as missed at the others. `signoff run` keeps those rows to
tt, as the limits file says.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | the driver's subcircuits |
| `layout/` | the device generator script, the gdstk script that draws hush_core, and its picture script |
| `benches/` | plain ngspice decks, one a bench (`op.sp` is typed out by `make_op.py`); `benches/lib/` holds the bench side (sampler, clock, references, the driver with its loop joints open, and the plain Miller variant that only the comparison uses); `benches/model.py` is the model's command bench and `benches/model/` its block decks |
| `hush/` | the model, the measurements (THD, rejection, held-sample fit, Tian loop gain, settling, CM-step ringing, PGB), the datasheet's curves, the gm/ID sweep, the headroom table and the crossings configuration |
| `tests/` | pytest cases of known answer; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `doc/` | the datasheet, the PGB check, design review, design failures, headroom, range crossings, and the pictures |
