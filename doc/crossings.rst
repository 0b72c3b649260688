Range crossings
===============

The five locked corners pair slow devices with 1.62 V and high resistance and capacitance, and
fast devices with 1.98 V and low resistance and capacitance. The specification's ranges (1.62 V
to 1.98 V, -40 C to 125 C, every process and passive corner) also allow the combinations
below, which CI does not run. We run every bench once at each of them, outside CI, with
``make crossings``. Every figure on this page comes from the schematic (junction areas and
estimated wire loads), in the runs named here.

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
the five locked corners (``signoff sim signoff/libhush.toml op --corner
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

The last column is the worst of the five locked corners with the same schematic, from
``signoff sim signoff/libhush.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2``.

=====================  ======  ======  ======  ======  ======  ======  ===============
figure                 ss      ff      ss      ss      ff      ff      locked five,
                       cold    hot     rclow   rclow   rchigh  rchigh  worst
                       198     162     cold    hot     cold    hot
=====================  ======  ======  ======  ======  ======  ======  ===============
func.gain (V/V)        1.0573  0.9659  0.9155  0.9623  1.0634  1.1066  1.1042 ss_hot
func.p_mw              3.04    2.44    2.45    2.39    3.12    3.03    3.10 ff_cold
thd.thd_dbc            -103.0  -94.7   -100.0  -93.7   -104.1  -96.6   -94.5 ss_hot
openloop.gain_db       88.7    81.6    84.9    81.6    88.7    87.1    83.6 ss_hot
openloop.ugf_mhz       139.1   79.8    128.9   77.5    150.9   79.8    72.0 ss_hot
loop.pm_deg            82.8    68.6    76.6    68.8    83.4    78.7    67.9 ff_hot
cmloop.pm_deg          80.3    60.8    72.1    64.6    79.6    71.3    60.5 ff_hot
settle.t_ns            38.6    34.7    36.3    35.1    36.8    44.7    48.0 ss_hot
psrr.cm_db             46.4    46.8    45.7    46.2    46.7    47.2    44.0 ss_cold
noise.vn_nv            13.99   20.88   14.45   21.03   13.84   20.11   20.84 ff_hot
startup.t_us           6.00    5.99    5.98    5.99    5.99    6.00    6.00 ss_cold
op worst margin (mV)   86.2    -122.7  64.9    57.0    73.5    -126.6  -123.5 ff_hot
op output CM (V)       0.9067  0.8946  0.9061  0.9037  0.9037  0.8938  0.9080 ss_cold
thd.cap_thd_dbc        -85.4   -101.8  -67.9   -81.2   -91.5   -91.2   -65.2 ss_cold
sampler.ron_max_ohm    490     503     1806    793     268     288     1806 ss_cold
overload.t_ns          192     529     142     185     107     702     548 ff_hot
=====================  ======  ======  ======  ======  ======  ======  ===============

Every locked row holds at every crossing. The crossings are the worst case for three rows,
each with wide margin: the open-loop gain (81.6 dB at ff_hot_162 and ss_rclow_hot), the noise
(21.03 nV/rtHz at ss_rclow_hot) and the THD (-93.7 dBc at ss_rclow_hot). Of the figures
without a row, the overload recovery is slowest at a crossing (702 ns at ff_rchigh_hot, against
548 ns at ff_hot). The sampled THD on the capacitors stays worst at the locked ss_cold
(-65.2 dBc), where the bench's switch reaches 1806 Ohm, and reads -67.9 dBc at ss_rclow_cold
with the same switch.

The negative op margins belong to XM16S of hush_cmfb, the cascode over the CMFB sense diode,
which cannot stay saturated at ff and 125 C. The headroom page (section Margins on the
schematic) gives the reason and what it costs.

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
ss_cold and ff_hot with the same fixed seeds:

.. code-block:: sh

   signoff sim signoff/libhush.toml mm --corner tt,ss_cold,ff_hot --samples 30 -j 2 --out build/mismatch

=======  ==================================  ==============================  =================
corner   psrr_dm_db, worst of 30 (limit 46)  cmrr_db, worst of 30 (goal 45)  vos_mv sigma (3)
=======  ==================================  ==============================  =================
tt       85.8 (sample 15)                    50.4 (sample 25)                2.45
ss_cold  82.6 (sample 15)                    50.4 (sample 25)                2.44
ff_hot   81.4 (sample 21)                    50.5 (sample 25)                2.53
=======  ==================================  ==============================  =================

Every sample had its output CM within 0.05 V of vcm (0.891 V to 0.919 V over the 90 runs),
so every sample printed its figures. The rejection and the offset barely move with the corner,
and sample 25 is the worst CMRR at all three, so the mismatch of that draw sets it rather than
the process.
