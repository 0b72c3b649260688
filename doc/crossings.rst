Range crossings
===============

The five locked corners pair slow devices with 1.62 V and high resistance and capacitance, and
fast devices with 1.98 V and low resistance and capacitance. The specification's ranges (1.62 V
to 1.98 V, -40 C to 125 C, every process and passive corner) also allow the combinations
below, which CI does not run. We run every bench once at each of them, outside CI, with
``make crossings``. The benches simulate every block from its extracted layout (capacitance
only), as ``signoff run`` does. The op bench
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

The figures below are from one run of ``make crossings`` with every block drawn and extracted,
the bias in its present drawing (``build/crossings``, one folder per bench). The rows of gain 2
run at g2 = 1 in the same target, because ``signoff sim`` runs every bench of such a row at its
mode too.

The last column is the worst of the five locked corners, on the same extracted blocks, from
``signoff run signoff/libhush.toml``. Both runs were made while hush_driver and the loop benches'
copy of it still carried an estimated 20 fF on each tap, which the drawn macro has since
replaced. Without those estimates the locked corners' loop margins rose by 0.4 deg to 0.6 deg
and settling moved by 0.3 ns or less, and every other figure by less than its last printed
digit. The crossings have not been run again. The overload and sampler figures, which no row reads,
come from ``signoff sim signoff/libhush.toml overload sampler`` at the five corners. The
func.p_mw figure is the worst of the five, at ff_cold, while the power row itself is judged at
tt alone, where it reads 2.93 mW.

=====================  ======  ======  ======  ======  ======  ======  ===============
figure                 ss      ff      ss      ss      ff      ff      locked five,
                       cold    hot     rclow   rclow   rchigh  rchigh  worst
                       198     162     cold    hot     cold    hot
=====================  ======  ======  ======  ======  ======  ======  ===============
func.gain (V/V)        1.0515  0.9500  0.9104  0.9472  1.0540  1.0897  1.0885 ss_hot
func.p_mw              3.21    2.61    2.58    2.54    3.31    3.24    3.29 ff_cold
thd.thd_dbc            -89.4   -99.1   -73.0   -90.5   -93.8   -89.6   -70.4 ss_cold
thd.port_thd_dbc       -100.3  -93.1   -97.7   -92.0   -99.2   -91.5   -90.5 ss_hot
openloop.gain_db       95.3    86.7    91.5    86.4    95.6    92.6    88.5 ss_hot
openloop.ugf_mhz       170.0   79.3    125.7   75.4    184.4   92.5    79.1 ss_hot
loop.pm_deg            79.4    62.8    69.2    62.5    79.3    76.6    62.7 ff_hot
cmloop.pm_deg          82.2    69.4    72.2    68.0    83.9    79.3    69.8 ff_hot
cmstep.pm_deg          70.9    64.9    64.1    63.6    71.5    70.3    65.6 ff_hot
settle.t_ns            52.1    42.2    34.8    44.0    49.7    58.8    62.1 ss_hot
psrr.cm_db             57.9    55.4    50.0    54.5    61.3    58.3    52.1 ss_cold
noise.vn_nv            15.33   22.89   15.99   22.87   15.32   21.75   22.82 ff_hot
startup.t_us           6.00    5.99    5.99    6.00    5.99    6.00    6.00 ff_hot
sampler.ron_max_ohm    244     252     894     396     135     145     894 ss_cold
overload.t_ns          52      101     276     168     52      85      364 ss_cold
g2toggle.t_us          0.178   0.374   0.213   0.442   0.154   0.347   0.486 ss_hot
pdcurrent.idd_ua       0.0003  0.0490  0.0002  0.0344  0.0003  0.0389  0.0398 ff_hot
wakeup.t_us            1.296   1.023   1.077   1.025   1.300   1.288   1.299 ss_cold
=====================  ======  ======  ======  ======  ======  ======  ===============

At gain 2 (g2 = 1):

=====================  ======  ======  ======  ======  ======  ======  ===============
figure                 ss      ff      ss      ss      ff      ff      locked five,
                       cold    hot     rclow   rclow   rchigh  rchigh  worst
                       198     162     cold    hot     cold    hot
=====================  ======  ======  ======  ======  ======  ======  ===============
func.gain (V/V)        2.1580  1.8517  1.7422  1.8446  2.1652  2.2811  2.2763 ss_hot
thd.thd_dbc            -90.2   -109.9  -72.8   -88.2   -95.9   -91.6   -70.2 ss_cold
loop.pm_deg            84.7    68.3    72.1    67.9    85.2    81.0    68.4 ff_hot
settle.t_ns            49.6    44.6    41.9    47.8    45.5    50.8    52.3 ss_hot
psrr.cm_db             57.6    55.1    50.1    54.1    60.9    58.0    52.4 ss_cold
noise.vn_nv            10.63   16.34   11.34   16.33   10.62   15.20   16.29 ff_hot
=====================  ======  ======  ======  ======  ======  ======  ===============

Every row holds at every crossing, at both gains, apart from function_typ and function_g2_typ,
which apply at tt alone and read missed here (see Running). The closest is the project's own
50 dB aim on VDD to output CM at 1 MHz: psrr_cm_50 reads 50.01 dB and psrr_cm_50_g2 50.14 dB,
both at ss_rclow_cold, which leaves no margin to speak of. That is 2.1 dB (gain 1) and 2.2 dB
(gain 2) under the worst locked corner, so ss_rclow_cold sets the worst case of those two rows.
With the core alone extracted and the bias and network as schematics it read 50.66 dB there.
hush_bias in its first drawing had taken 8.6 dB at the locked ss_cold (53.0 to 44.4 dB), and
its present drawing keeps the tail lines apart from the nets that follow VDD (failures page,
section Supply rejection lost when the bias was drawn).

ss_rclow_hot is the worst crossing for the open-loop gain (86.4 dB) and unity-gain frequency
(75.4 MHz), the loop phase margin (62.5 deg at gain 1, 67.9 deg at gain 2), the CM loop
(68.0 deg), the CM step (63.6 deg) and the re-settling after g2 changes (0.442 us). ff_hot_162
has the most noise (22.89 nV/rtHz at gain 1, 16.34 at gain 2) and power-down current
(0.049 uA). The sampled THD is worst at ss_rclow_cold (-73.0 dBc at gain 1, -72.8 dBc at
gain 2), where the switch reaches 894 Ohm as at the locked ss_cold. The power row, also judged
at every crossing here, reads 3.31 mW at most (ff_rchigh_cold).

The op bench runs at both gains at the crossings and the locked corners, and every device that
it probes keeps 57 mV or more over VDSAT there (headroom page, section Margins on the
schematic). The least are XMB9 (57.1 mV) and XMB2 (58.7 mV) of hush_bias at ss_rclow_hot, and
at the locked corners XMB2C (68.0 mV, ss_cold). XMB6 keeps 86.2 mV (ss_hot), 15 mV less than
when XRIC was one resistor, because the four segments add head resistance and lift vbic. XMBT
keeps 94.2 mV (ss_rclow_cold), its cascode XMBTC 503.9 mV or more (ss_hot), and XM16S of
hush_cmfb, the cascode over the CMFB sense diode, 334.9 mV or more.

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
ss_cold and ff_hot with the same fixed seeds, with every block extracted, and the same bench
runs at gain 2 at tt:

.. code-block:: sh

   signoff sim signoff/libhush.toml mm --corner tt,ss_cold,ff_hot --samples 30 -j 2 --out build/mismatch
   signoff sim signoff/libhush.toml mm --corner tt --samples 30 --at g2=1 -j 2 --out build/mismatch_g2

The figures are from those two runs:

===========  ==================================  ==============================  =================
corner       psrr_dm_db, worst of 30 (limit 46)  cmrr_db, worst of 30 (goal 45)  vos_mv sigma (3)
===========  ==================================  ==============================  =================
tt           78.4 (sample 22)                    45.0 (sample 2)                 2.31
ss_cold      81.5 (sample 19)                    45.2 (sample 2)                 2.28
ff_hot       75.1 (sample 24)                    44.5 (sample 2)                 2.40
tt, gain 2   75.0 (sample 22)                    50.2 (sample 2)                 1.41
===========  ==================================  ==============================  =================

The CMRR goal of 45 dB is met at tt, where the stretch row judges it, by 0.01 dB, and missed at
ff_hot by sample 2 (44.5 dB). Every other sample reads 49.5 dB or more at the three corners. The
cmrr row is a stretch row, which gates nothing. At gain 2 the worst sample reads 50.2 dB.

The samples are fixed-seed draws, and every drawn block renumbers the devices, so a change of
any block's netlist gives the core other draws. With hush_bias drawn in two PMOS rows the worst
sample was 13, at 43.8 dB at tt. The samples of the extracted blocks are also other draws than
those of the schematics, so a sample number here names no sample of a schematic run. The
mismatch rows are judged at gain 1, and each gain has its own offset from its own pair.
