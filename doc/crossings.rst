Range crossings
===============

The five locked corners pair slow devices with 1.62 V and high resistance and capacitance, and
fast devices with 1.98 V and low resistance and capacitance. The specification's ranges (1.62 V
to 1.98 V, -40 C to 125 C, every process and passive corner) also allow the combinations
below, which CI does not run. We run every bench once at each of them, outside CI, with
``make crossings``. The benches simulate hush_core from its extracted layout (capacitance
only), with hush_bias and hush_fbnet as schematics, as ``signoff run`` does. The op bench
probes devices by name, so it runs on the schematic (``--schematic``).

======================  =======  =======  =====  ==============
corner                  devices  VDD (V)  T (C)  resistors, MIM
======================  =======  =======  =====  ==============
ss_cold_198             ss       1.98     -40    high
ff_hot_162              ff       1.62     125    low
ss_rclow_cold           ss       1.62     -40    low
ss_rclow_hot            ss       1.62     125    low
ff_rchigh_cold          ff       1.98     -40    high
ff_rchigh_hot           ff       1.98     125    high
======================  =======  =======  =====  ==============

The first two are the supply crossings (slow and cold at the high end, fast and hot at the
low end). The other four put the passives against the transistors, each at the supply end of
its own process.

Running
-------

``python3 -m hush.crossings --out build/crossings/crossings.toml`` writes a configuration that
includes ``signoff/libhush.toml``, and so the locked limits, and adds the six corners. It is
kept under ``build/`` because CI runs every configuration in ``signoff/``. The target then runs
each bench as

.. code-block:: sh

   signoff sim build/crossings/crossings.toml BENCH \
       --corner ss_cold_198,ff_hot_162,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot \
       -j 2 --out build/crossings/BENCH

for these benches, each a few seconds long per corner:

=========  ==========================================================================
bench      blocks it exercises
=========  ==========================================================================
op         every block's operating point, VDS less VDSAT of every saturated device
startup    hush_bias and the CM loop from a supply ramp (row startup)
openloop   hush_ota1 and hush_ota2 with their load (rows dc_gain, ugf)
loop       the differential loop through hush_fbnet (row loop_pm)
cmloop     hush_cmfb and the CM loop (row cm_pm)
cmstep     the CM loop's step response (project row cm_step)
func       the whole driver with its sampler (rows function, function_typ, power)
psrr       the supply path to the output CM (row psrr_cm)
thd        the driver at 1.2 Vppd (row thd)
settle     the driver with its switch (row settling)
noise      every block's noise (row noise)
sampler    the bench's switch, no row
overload   recovery from both inputs at 0 V, no row
=========  ==========================================================================

Every locked row's bench runs at every crossing, except mm (30 samples per corner), which
``make mismatch`` runs at three corners (see below). The target ends by running the op bench at
the five locked corners (``signoff sim signoff/libhush.toml op --schematic --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/crossings/op_locked``) and writes the margins
of both runs into the headroom page.

Note that ``signoff sim --corner`` judges each row at the corners given in place of its own.
The rows that the lock holds at tt alone (function_typ and power) are therefore judged at every
crossing too. function_typ then reads "missed", because the held-sample gain follows
Rf/(Rs+Rin) with the resistor corner against the bench's own 1 kOhm source, and the row that
applies there is function (0.85 to 1.15). For that reason alone the target exits non-zero in
the run below, with "crossings: failed in func".

Results
-------

The last column is the worst of the five locked corners from ``signoff run
signoff/libhush.toml``, on the same extracted core. The whole target took 8.6 minutes on
8 cores.

=====================  ======  ======  ======  ======  ======  ======  ===============
figure                 ss      ff      ss      ss      ff      ff      locked five,
                       cold    hot     rclow   rclow   rchigh  rchigh  worst
                       198     162     cold    hot     cold    hot
=====================  ======  ======  ======  ======  ======  ======  ===============
func.gain (V/V)        1.0506  0.9520  0.9072  0.9493  1.0530  1.0937  1.0926 ss_hot
func.p_mw              3.04    2.45    2.44    2.39    3.12    3.03    2.75 tt
thd.thd_dbc            -90.1   -101.8  -73.9   -89.3   -95.4   -93.1   -71.2 ss_cold
thd.port_thd_dbc       -102.3  -94.0   -99.2   -92.9   -103.4  -96.0   -93.7 ff_hot
openloop.gain_db       88.3    80.9    84.3    80.8    88.3    87.0    82.9 ss_hot
openloop.ugf_mhz       130.5   74.5    110.8   71.9    139.7   75.1    67.6 ss_hot
loop.pm_deg            78.3    63.7    69.3    63.1    79.0    74.6    63.4 ff_hot
cmloop.pm_deg          75.6    55.6    66.3    59.1    75.0    66.7    55.4 ff_hot
cmstep.pm_deg          67.8    55.8    63.5    59.3    67.8    65.0    55.9 ff_hot
settle.t_ns            42.2    39.7    37.5    43.1    41.0    48.0    48.6 ss_hot
psrr.cm_db             43.8    44.0    43.8    43.8    43.7    43.6    41.9 ss_cold
noise.vn_nv            14.00   20.86   14.45   21.03   13.83   20.10   20.82 ff_hot
startup.t_us           5.99    6.00    5.98    6.00    5.99    6.00    6.00 ff_hot
sampler.ron_max_ohm    244     252     894     396     135     145     894 ss_cold
overload.t_ns          250     528     166     215     112     705     not run
=====================  ======  ======  ======  ======  ======  ======  ===============

Every locked row holds at every crossing. The crossings are the worst case for four rows,
each with margin: the open-loop gain (80.8 dB at ss_rclow_hot), the noise (21.03 nV/rtHz at
ss_rclow_hot), the loop phase margin (63.1 deg at ss_rclow_hot, 0.3 deg under ff_hot) and the
settling time (48.0 ns at ff_rchigh_hot, against 48.6 ns at ss_hot, so ss_hot stays worst).
Of the figures without a row, the overload recovery is slowest at a crossing (705 ns at
ff_rchigh_hot). The sampled THD on the capacitors stays worst at the locked ss_cold
(-71.2 dBc), where the switch reaches 894 Ohm, and reads -73.9 dBc at ss_rclow_cold with the
same switch.

The op bench's worst margins are in the headroom page (section Margins on the schematic). The
negative ones belong to XM16S of hush_cmfb, the cascode over the CMFB sense diode, which cannot
stay saturated at ff and 125 C. That page gives the reason and what it costs.

An earlier run of the same target on the schematic, before the core was drawn and before the
sampling switch was doubled, also met every row. Its worst figures were 81.6 dB of open-loop
gain, 21.03 nV/rtHz of noise, 68.6 deg of loop phase margin and 60.8 deg of CM phase margin,
so extraction costs the loops 4 to 5 deg at the crossings too.

What the crossings changed
--------------------------

The first run of ``make crossings``, on the bias as it stood, met every row as well. Its op
bench found the CMFB share tops (XM4P of hush_ota1) 34.4 mV from triode at ff_hot_162 and
38.8 mV at ss_rclow_hot, and the vbp leg's bias legs at 51.9 mV (XMB2) at ss_rclow_hot. The
tops' VSD came from a 30k resistor above the vbpc diode, and that drop moved about 30 % between
the resistor corners. No single resistor could serve ss_hot (resistor high, where the CMFB
sense cascode needs a small drop) and ss_rclow_hot (resistor low, where the tops need a large
one) at once. hush_bias now takes vbpc from an lvt diode at about 9 times the density of the
PMOS cascodes, with no resistor, and the tops keep 77 mV or more at every corner and crossing.

Mismatch at the process extremes
--------------------------------

The lock runs the 30-sample mismatch bench (mm) at tt alone. ``make mismatch`` runs it at tt,
ss_cold and ff_hot with the same fixed seeds, on the extracted core:

.. code-block:: sh

   signoff sim signoff/libhush.toml mm --corner tt,ss_cold,ff_hot --samples 30 -j 2 --out build/mismatch

=======  ==================================  ==============================  =================
corner   psrr_dm_db, worst of 30 (limit 46)  cmrr_db, worst of 30 (goal 45)  vos_mv sigma (3)
=======  ==================================  ==============================  =================
tt       82.7 (sample 15)                    51.0 (sample 21)                2.61
ss_cold  82.2 (sample 15)                    51.0 (sample 21)                2.60
ff_hot   77.6 (sample 15)                    50.8 (sample 21)                2.70
=======  ==================================  ==============================  =================

Every sample had its output CM within 0.05 V of vcm (0.888 V to 0.918 V over the 90 runs),
so every sample printed its figures. The worst samples are the same draw at all three
corners, so the mismatch of that draw sets them rather than the process. The samples of the
extracted core are other draws than those of the schematic, because extraction renumbers the
devices, so a sample number here names no sample of a schematic run.
