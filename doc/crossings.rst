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
psrr       the supply path to the output CM (rows psrr_cm, psrr_cm_g2)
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

The last column is the worst of the five locked corners from ``signoff run
signoff/libhush.toml``, on the same extracted core, except overload, which no row reads and
which comes from ``signoff sim signoff/libhush.toml overload`` at the five corners. The rows of
gain 2 run at g2 = 1 in the same target, because ``signoff sim`` runs every bench of such a row
at its mode too.

=====================  ======  ======  ======  ======  ======  ======  ===============
figure                 ss      ff      ss      ss      ff      ff      locked five,
                       cold    hot     rclow   rclow   rchigh  rchigh  worst
                       198     162     cold    hot     cold    hot
=====================  ======  ======  ======  ======  ======  ======  ===============
func.gain (V/V)        1.0516  0.9502  0.9104  0.9473  1.0540  1.0897  1.0886 ss_hot
func.p_mw              3.08    2.49    2.47    2.43    3.17    3.10    2.80 tt
thd.thd_dbc            -89.4   -101.1  -73.1   -90.0   -93.8   -89.5   -70.5 ss_cold
thd.port_thd_dbc       -100.3  -93.9   -97.8   -92.3   -99.3   -91.4   -90.4 ss_hot
openloop.gain_db       95.2    86.6    91.5    86.4    95.5    92.5    88.5 ss_hot
openloop.ugf_mhz       173.1   79.6    127.4   75.8    187.8   93.9    80.1 ss_hot
loop.pm_deg            80.0    63.3    69.8    63.0    79.7    77.0    63.1 ff_hot
cmloop.pm_deg          81.3    69.5    72.8    68.3    82.9    78.6    69.6 ff_hot
cmstep.pm_deg          69.0    63.8    63.8    63.0    69.8    68.6    64.3 ff_hot
settle.t_ns            52.8    42.1    35.0    43.9    49.9    58.9    62.4 ss_hot
psrr.cm_db             44.1    42.3    43.4    42.5    44.1    42.4    41.2 ss_hot
noise.vn_nv            15.26   22.88   15.92   22.83   15.24   21.65   22.79 ff_hot
startup.t_us           5.99    6.00    5.99    6.00    5.99    5.99    6.00 ff_hot
sampler.ron_max_ohm    244     252     894     396     135     145     894 ss_cold
overload.t_ns          427     261     427     401     350     411     570 ss_cold
g2toggle.t_us          0.170   0.365   0.201   0.432   0.148   0.338   0.475 ss_hot
pdcurrent.idd_ua       0.0003  0.0380  0.0002  0.0260  0.0003  0.0298  0.0305 ff_hot
wakeup.t_us            1.450   1.132   1.241   1.140   1.447   1.379   1.453 ss_cold
=====================  ======  ======  ======  ======  ======  ======  ===============

At gain 2 (g2 = 1):

=====================  ======  ======  ======  ======  ======  ======  ===============
figure                 ss      ff      ss      ss      ff      ff      locked five,
                       cold    hot     rclow   rclow   rchigh  rchigh  worst
                       198     162     cold    hot     cold    hot
=====================  ======  ======  ======  ======  ======  ======  ===============
func.gain (V/V)        2.1580  1.8520  1.7423  1.8447  2.1653  2.2812  2.2764 ss_hot
thd.thd_dbc            -90.3   -105.1  -73.0   -87.8   -95.8   -91.9   -70.4 ss_cold
loop.pm_deg            85.3    68.8    72.6    68.3    85.8    81.4    68.8 ff_hot
settle.t_ns            47.5    43.5    42.0    46.7    43.9    50.0    51.4 ss_hot
psrr.cm_db             44.2    42.4    43.5    42.6    44.2    42.5    41.3 ss_hot
noise.vn_nv            10.57   16.33   11.29   16.30   10.55   15.12   16.26 ff_hot
=====================  ======  ======  ======  ======  ======  ======  ===============

Every row holds at every crossing, at both gains. The crossings are the worst case, each with
margin, for the open-loop gain (86.4 dB) and unity-gain frequency (75.8 MHz), the loop phase
margin (63.0 deg at gain 1 and 68.3 deg at gain 2, 0.1 deg and 0.5 deg under ff_hot), the CM
loop (68.3 deg) and the CM step (63.0 deg), all at ss_rclow_hot, and for the noise (22.88
nV/rtHz at ff_hot_162 at gain 1, 16.33 at gain 2) and the power-down current (0.038 uA at
ff_hot_162). The sampled THD on the capacitors stays worst at the locked ss_cold (-70.5 dBc),
where the switch reaches 894 Ohm, and reads -73.1 dBc at ss_rclow_cold with the same switch.

The op bench runs at both gains at the crossings and the locked corners, and every saturated
device keeps 57 mV or more over VDSAT there (headroom page, section Margins on the schematic).
XM16S of hush_cmfb, the cascode over the CMFB sense diode, which ran in triode at ff and 125 C
before its diode and the share tops became pfet_01v8, now keeps 336 mV or more.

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
tt       77.7 (sample 19)                    48.7 (sample 19)                2.14
ss_cold  79.7 (sample 3)                     48.7 (sample 19)                2.12
ff_hot   72.4 (sample 20)                    48.6 (sample 20)                2.24
=======  ==================================  ==============================  =================

Every sample had its output CM within 0.05 V of vcm (0.878 V to 0.906 V over the 90 runs), so
every sample printed its figures. The worst samples are not one draw at all three corners (19
at tt, 3 and 19 at ss_cold, 20 at ff_hot), so the corner moves which draw is worst. The samples
of the extracted core are other draws than those of the schematic, because extraction renumbers
the devices, so a sample number here names no sample of a schematic run. The mismatch rows are
judged at gain 1, and each gain has its own offset from its own pair.
