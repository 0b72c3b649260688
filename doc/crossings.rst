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
op         every block's operating point, VDS less VDSAT of every saturated device, both gains
startup    hush_bias and the CM loop from a supply ramp (row startup)
openloop   hush_ota1 and hush_ota2 with their load (rows dc_gain, ugf)
loop       the differential loop through hush_fbnet (row loop_pm)
cmloop     hush_cmfb and the CM loop (row cm_pm)
cmstep     the CM loop's step response (project row cm_step)
func       the whole driver with its sampler (rows function, function_typ, power, and at
           gain 2 function_g2, function_g2_typ)
psrr       the supply path to the output CM (rows psrr_cm, psrr_cm_g2, and project rows
           psrr_cm_50, psrr_cm_50_g2)
thd        the driver at 1.2 Vppd out (rows thd, thd_g2)
settle     the driver with its switch (rows settling, settling_g2)
noise      every block's noise (rows noise, noise_g2)
sampler    the bench's switch, no row
overload   recovery from both inputs at 0 V, no row
g2toggle   the tail lines and the loop while g2 changes (project row g2_toggle)
pdcurrent  every block in power-down (project row pd_current)
wakeup     the lines and the loop after en rises (project row wakeup)
=========  ==========================================================================

Every locked row's bench runs at every crossing, except mm (30 samples per corner), which
``make mismatch`` runs at three corners (see below). The loop bench at gain 2 also runs at
every crossing, because a row of it is judged there (loop_pm_g2). The target ends by running the
op bench at both gains at the crossings and at the five locked corners (``signoff sim
signoff/libhush.toml op --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at g2=0,1 -j 2
--out build/crossings/op_locked``) and writes the margins of both runs into the headroom page.

Note that ``signoff sim --corner`` judges each row at the corners given in place of its own.
The rows held at tt alone (function_typ, function_g2_typ and power) are therefore judged at
every crossing too. function_typ and function_g2_typ then read "missed", because the held-sample gain follows
Rf/(Rs+Rin) with the resistor corner against the bench's own 1 kOhm source, and the row that
applies there is function (0.85 to 1.15), or function_g2 (1.6 to 2.4). For that reason alone the target exits non-zero in
the run below, with "crossings: failed in func".

Results
-------

The figures below are from one run of ``make crossings`` on the present hush_bias, with the vbp
leg at 100 uA and the tail leg XMBT under its cascode XMBTC (``build/crossings``, one folder per
bench). The rows of gain 2 run at g2 = 1 in the same target, because ``signoff sim`` runs every
bench of such a row at its mode too.

The last column is the worst of the five locked corners, on the same extracted core and the
same bias, from ``signoff run signoff/libhush.toml``. The overload and sampler figures, which no
row reads, come from ``signoff sim signoff/libhush.toml overload`` and ``signoff sim
signoff/libhush.toml sampler`` at the five corners. The func.p_mw figure is the worst of the
five, at ff_cold, while the power row itself is judged at tt alone, where it reads 2.93 mW.

=====================  ======  ======  ======  ======  ======  ======  ===============
figure                 ss      ff      ss      ss      ff      ff      locked five,
                       cold    hot     rclow   rclow   rchigh  rchigh  worst
                       198     162     cold    hot     cold    hot
=====================  ======  ======  ======  ======  ======  ======  ===============
func.gain (V/V)        1.0516  0.9501  0.9104  0.9473  1.0540  1.0897  1.0885 ss_hot
func.p_mw              3.22    2.60    2.59    2.55    3.30    3.24    3.28 ff_cold
thd.thd_dbc            -89.4   -100.4  -73.0   -90.2   -93.8   -89.5   -70.4 ss_cold
thd.port_thd_dbc       -100.2  -93.9   -97.8   -92.3   -99.1   -91.3   -90.4 ss_hot
openloop.gain_db       95.3    86.6    91.5    86.4    95.5    92.5    88.5 ss_hot
openloop.ugf_mhz       171.0   78.9    126.0   75.3    184.7   92.5    79.4 ss_hot
loop.pm_deg            80.3    63.5    70.0    63.2    80.1    77.2    63.4 ff_hot
cmloop.pm_deg          82.0    69.4    72.1    67.9    83.6    79.1    69.6 ff_hot
cmstep.pm_deg          70.7    64.7    64.0    63.4    71.2    69.9    65.3 ff_hot
settle.t_ns            52.2    42.4    34.5    44.1    49.8    58.8    62.1 ss_hot
psrr.cm_db             58.8    56.5    50.7    55.5    62.2    59.4    53.0 ss_cold
noise.vn_nv            15.33   22.98   15.99   22.91   15.33   21.76   22.90 ff_hot
startup.t_us           6.00    5.99    5.99    6.00    6.00    5.99    6.00 ff_cold
sampler.ron_max_ohm    244     252     894     396     135     145     894 ss_cold
overload.t_ns          52      99      273     164     52      87      361 ss_cold
g2toggle.t_us          0.170   0.366   0.202   0.433   0.147   0.339   0.476 ss_hot
pdcurrent.idd_ua       0.0002  0.0456  0.0002  0.0311  0.0002  0.0355  0.0363 ff_hot
wakeup.t_us            1.236   0.971   1.019   0.971   1.245   1.232   1.239 ss_cold
=====================  ======  ======  ======  ======  ======  ======  ===============

At gain 2 (g2 = 1):

=====================  ======  ======  ======  ======  ======  ======  ===============
figure                 ss      ff      ss      ss      ff      ff      locked five,
                       cold    hot     rclow   rclow   rchigh  rchigh  worst
                       198     162     cold    hot     cold    hot
=====================  ======  ======  ======  ======  ======  ======  ===============
func.gain (V/V)        2.1580  1.8518  1.7422  1.8447  2.1653  2.2812  2.2763 ss_hot
thd.thd_dbc            -90.2   -106.4  -72.8   -88.0   -95.9   -91.8   -70.2 ss_cold
loop.pm_deg            85.5    69.0    72.8    68.5    85.9    81.5    69.0 ff_hot
settle.t_ns            48.6    43.9    42.1    47.3    44.5    50.3    51.9 ss_hot
psrr.cm_db             59.1    56.7    50.7    55.7    62.6    59.8    53.1 ss_cold
noise.vn_nv            10.63   16.41   11.34   16.36   10.63   15.21   16.35 ff_hot
=====================  ======  ======  ======  ======  ======  ======  ===============

Every row holds at every crossing, at both gains, apart from function_typ and function_g2_typ,
which apply at tt alone and read missed here (see Running). The closest is the project's own 50
dB aim on VDD to output CM at 1 MHz: psrr_cm_50 reads 50.66 dB and psrr_cm_50_g2 50.70 dB, both
at ss_rclow_cold, which leaves 0.7 dB. That is 2.3 dB (gain 1) and 2.4 dB (gain 2) under the
worst locked corner of the present bias, so the crossings set the worst case of those two rows,
and ss_rclow_cold is the corner to watch when the bias or its parasitics change.

ss_rclow_hot is the worst crossing for the open-loop gain (86.4 dB) and unity-gain frequency
(75.3 MHz), the loop phase margin (63.2 deg at gain 1, 68.5 deg at gain 2), the CM loop
(67.9 deg), the CM step (63.4 deg) and the re-settling after g2 changes (0.433 us). ff_hot_162
has the most noise (22.98 nV/rtHz at gain 1, 16.41 at gain 2) and power-down current
(0.046 uA). The sampled THD is worst at ss_rclow_cold (-73.0 dBc at gain 1, -72.8 dBc at
gain 2), where the switch reaches 894 Ohm as at the locked ss_cold. The power row, also judged
at every crossing here, reads 3.30 mW at most (ff_rchigh_cold).

Against the crossings run on the earlier bias, the VDD to output CM rejection rose by 7.2 to
18.4 dB, from 42.3 dB at worst to 50.7 dB, and the power by 0.11 to 0.14 mW. vbp now comes up on five times
the current, at or before vbn at every crossing (t_vbp_us of the wakeup bench), and the worst
wake-up fell from 1.450 to 1.245 us. The worst overload recovery fell from 427 to 273 ns. The
power-down current rose at the hot crossings (0.038 to 0.046 uA at ff_hot_162). Every other
figure moved by 2.5 % or less.

The op bench runs at both gains at the crossings and the locked corners, and every device that
it probes keeps 57 mV or more over VDSAT there (headroom page, section Margins on the
schematic). The least are XMB9 (57.1 mV) and XMB2 (58.7 mV) of hush_bias at ss_rclow_hot, and
at the locked corners XMB2C (68.0 mV, ss_cold). XMBT now has its drain on the cascode and keeps
94.2 mV (ss_rclow_cold), against 833 mV when it fed the vbtail diode directly, and its cascode
XMBTC keeps 503.9 mV or more (ss_hot). XM16S of hush_cmfb,
the cascode over the CMFB sense diode, which ran in triode at ff and 125 C before its diode and
the share tops became pfet_01v8, keeps 335 mV or more.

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
ss_cold and ff_hot with the same fixed seeds, on the extracted core, and the same bench runs at
gain 2 at tt:

.. code-block:: sh

   signoff sim signoff/libhush.toml mm --corner tt,ss_cold,ff_hot --samples 30 -j 2 --out build/mismatch
   signoff sim signoff/libhush.toml mm --corner tt --samples 30 --at g2=1 -j 2 --out build/mismatch_g2

The figures are from those two runs on the present bias:

===========  ==================================  ==============================  =================
corner       psrr_dm_db, worst of 30 (limit 46)  cmrr_db, worst of 30 (goal 45)  vos_mv sigma (3)
===========  ==================================  ==============================  =================
tt           78.4 (sample 23)                    44.4 (sample 13)                1.70
ss_cold      79.3 (sample 22)                    44.6 (sample 13)                1.68
ff_hot       76.6 (sample 22)                    44.0 (sample 13)                1.77
tt, gain 2   75.0 (sample 23)                    52.5 (sample 15)                1.76
===========  ==================================  ==============================  =================

The CMRR goal of 45 dB is missed at gain 1 at all three corners, by sample 13: 44.4 dB at tt,
44.6 dB at ss_cold and 44.0 dB at ff_hot. Every other sample reads 46.9 dB or more. The cmrr
row is a stretch row, which gates nothing, so both runs end without a failure, but the goal is
not met. At gain 2 the worst sample reads 52.5 dB.

Every sample had its output CM within 0.05 V of vcm (0.879 V to 0.896 V over the 120 runs), so
every sample printed its figures. The core has not changed since the earlier runs of this
table, yet the offset sigma at tt fell from 2.14 to 1.70 mV. The bias now holds one device more,
ahead of the core in the netlist, so the fixed seeds give the core other draws than before. The
earlier bias with an idle device in XMBTC's place, so that its draws are the new ones, reads
44.4 dB of CMRR at the same sample 13 and 1.69 mV of offset sigma at tt (mm bench, extracted
core), so the CMRR miss comes with the draws and not with the bias change. The samples of the extracted core are
also other draws than those of the schematic, because extraction renumbers the devices, so a
sample number here names no sample of a schematic run. The mismatch rows are judged at gain 1,
and each gain has its own offset from its own pair.
