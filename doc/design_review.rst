Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. They worked concrete cases through it by hand and reported the faults below, D1 to D11.
A second reading of the plan added case S1. Cases R1 to R3 were found by our own simulations of
the first circuit and are kept here because they change the plan. A review of the layout and
model stage, by reading, added L1 to L6, and a review of the modes and the whole-driver plan
added M1 to M4. A review of the landed modes added N2, the supply rejection at 1 MHz. Figures for D1 to R3 come from the schematic with junction areas, in the run
named there (``signoff sim signoff/libhush.toml BENCH --corner C --schematic``, or ``signoff
run``), at the five locked corners unless a corner is named, and are those of the circuit with
both modes. Figures for L1 to N2 say whether they come from the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 25 33

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
   * - D1
     - With Rf from vgp to outp the loop is positive and the outputs latch; named the other way
       the driver inverts and the signed fit reads -0.998.
     - blocks the design
     - Rf crossed inside hush_fbnet (vgp to outn, vgn to outp); the fit stays signed.
     - func: gain +1.0017 at tt. A +10 mV DC step across the sources gives +9.999 mV across the
       outputs (``dc_step_out_mv``). The planted fault with the CMFB inputs swapped fails
       function_typ in ``signoff run`` (faults check).
   * - D2
     - The CS stage into 4 kOhm gives 15 to 18 dB, so a 45 dB first stage misses the 65 dB
       gain row.
     - misses dc_gain
     - A2 budgeted at 15 to 18 dB; ota1 of 55 dB or more from cascoded sinks, long tops and the
       pair cascode.
     - openloop prints A1 and A2. A1 is 71.0 dB (ss_hot) to 74.0 dB (ff_cold); A2 is 17.5 to
       21.2 dB, above the estimate of 13.6 dB at ff_hot. Loaded gain 89.6 dB worst (ss_hot).
   * - D3
     - VDD reaches o1 through the pair's gds when the folding nodes follow VDD; about 22 dB of
       CM rejection against 30 dB.
     - misses psrr_cm
     - lvt cascode on each pair drain, gate on the vss-referred line vbic.
     - psrr: 50.9 dB worst at 1 MHz (ss_hot), since the bias change of N2. The model's rejection
       deck, with o1 held for AC, gives the ripple current into o1: 0.40 uA per volt of VDD at
       1 MHz at tt (extracted core, model bench), against 3.2 uA before N2.
   * - D4
     - Cc, UGF and PGB contradicted each other.
     - margin on loop_pm
     - Cc chosen from the loop (3 pF), crossover 40 to 70 MHz.
     - loop prints the crossover: 38 MHz (ss_hot) to 72 MHz (ff_cold) in track at gain 1, phase
       margin 67.2 deg worst (ff_hot, track), 63.4 deg on the extracted core. The estimate's lower
       end of 40 MHz was optimistic at ss_hot.
   * - D5
     - Opening a loop at a low-impedance node reads the margin high.
     - misses cm_pm unseen
     - Tian's double injection with nothing opened, in both switch states. The CM probe sits at
       the core outputs, not at cmc (see R1).
     - cmloop: 75.2 deg worst (ff_hot, track), CM crossover 16 to 28 MHz. The cross-check by a
       10 uA CM current step (cmstep, undershoot over overshoot of the output CM taken as a
       second-order overshoot) reads 70.1 deg at ff_hot. On the extracted core cmloop reads
       69.6 deg and cmstep 65.3 deg there (``signoff run``, project row cm_step).
   * - D6
     - From a cold ramp or an input CM dropout the outputs can latch at vss.
     - blocks the design
     - Authority rule: fixed tops near 30 uA against 50 uA sinks (0.6), CMFB share of 150 uA
       against a pair current of 130 uA. Every AC, noise and mismatch bench prints no
       figure off 0.9 V +- 50 mV.
     - startup, three starts: 6.0 us worst (limit 10 us). overload: back within 1 mV after 46 to
       327 ns. The CM offset of the operating point is 8 to 14 mV (psrr), up from 2 to 7 mV,
       because XMBT under its new cascode (N2) passes 1.7 % less current to the tails (242.8
       against 247.0 uA at tt) and the CMFB share gives up the difference.
   * - D7
     - The switch is near cut-off at mid-scale at ss_cold.
     - blocks function and settling there
     - lvt transmission gate sized for 2 kOhm or less over 0.6 V to 1.2 V at ss_cold; its
       hold-state capacitance is part of the bench's load.
     - sampler: 894 Ohm worst at ss_cold, 13.4 to 16.5 fF held load, after the switch was
       doubled for the sampled THD (R2). func at ss_cold: gain 1.051; settle at ss_cold:
       48.0 ns.
   * - D8
     - An nfet_01v8 gmf pair binds at ss_cold and gmf falls.
     - margin on loop_pm
     - gmf pair of nfet_01v8_lvt at L = 0.5 um.
     - op prints VDS - VDSAT (``--schematic``): gmf tail 142 mV or more, pair 423 mV or more,
       at every corner and crossing. loop at ss_cold: 85.4 deg.
   * - D9
     - nfet_01v8 sinks at L = 1 um make the driver about 44 nV/rtHz.
     - misses noise
     - lvt sinks at L = 2 um; the first cut still read 23.3 nV/rtHz at tt from thermal noise of
       the current sources, so the pair went to 130 uA per side and the sinks to 50 uA.
     - devices (``--schematic``) prints the largest contributions, input-referred. noise:
       18.2 nV/rtHz at tt, 21.8 at ss_hot and 22.9 at ff_hot, which is the worst corner, not
       ss_hot. The CMFB share tops became pfet_01v8 at L = 0.5 um (see D11), which raised ff_hot
       from 20.8 to 22.8 nV/rtHz, and the vbp leg at 100 uA (N2) added 0.1 nV/rtHz.
   * - D10
     - A large pair puts a pole on the 1 kOhm summing node.
     - misses loop_pm if enlarged
     - Pair WL of 65 um2, Cin well under 0.75 pF.
     - loop prints the core's input capacitance at the conducting tap from the probe current,
       pair and gmf gates together: 529 to 579 fF on the extracted core at both gains, 483 to
       529 fF on the schematic.
   * - D11
     - Long CMFB share devices put the cmc pole near 22 MHz.
     - misses cm_pm
     - Share tops and CMFB diodes short and 1:1, at first pfet_01v8_lvt at L = 1 um, now
       pfet_01v8 at L = 0.5 um, whose higher threshold keeps the sense diode's cascode
       saturated at ff_hot (doc/failures.rst); degenerated CMFB pair.
     - devices (``--schematic``) prints the cmc pole. cmloop: 75.2 deg worst at ff_hot on the
       schematic, up from 60.3 deg with the lvt diodes, because the pfet_01v8 shares have half
       the gate area. cmc is inside the drawn core, so the judged cmloop deck no longer reads it
       (L1).
   * - S1
     - The CM loop cannot be probed once hush_core is drawn, because its injection point lies
       inside the core.
     - blocks cm_pm after layout
     - hush_core brings the CMFB sense inputs out as their own ports, joined in hush_driver; the
       CM probe sits between them.
     - cmloop injects at those ports, in both switch states, at every corner, on the extracted
       core (see D5).
   * - R1
     - Tian's injection at cmc reads a return ratio of -41 (180 deg) at DC. A second CM loop
       runs from the output CM through Rf to the pair's tail, whose gds changes the pair current
       and so o1; it is positive and above unity and does not pass cmc.
     - misread of cm_pm
     - Probe at the core outputs, where every CM loop passes (S1).
     - cmloop: positive return ratio of 69.2 to 76.9 dB at DC.
   * - R2
     - THD on the sampling capacitors at ss_cold is -65.1 dBc, all HD3 of the switch's varying
       on-resistance; the driver's own output reads -100 dBc or better there.
     - limits the sampled THD
     - The bench's switch doubled (894 Ohm worst), with half-size dummy switches that take
       back its charge injection. The thd row reads the capacitors, and the ports are printed
       beside it.
     - thd on the extracted core: -70.4 dBc worst on the capacitors (ss_cold), ports -90.4 dBc
       or better (ss_hot). func: held-sample gain 1.001 at tt.
   * - R3
     - The first circuit read 30.1 dB of DC rejection to the output CM, because the bias leg
       that feeds the PMOS diode was a plain NMOS whose gds made the fixed tops follow VDD by
       10 %/V, and that error enters where the CMFB injects, outside its loop gain.
     - misses psrr_cm
     - Cascoded bias legs, the NMOS cascode line taken from the reference alone.
     - psrr, before the change of N2: 45.0 dB at 1 MHz at tt and 42.7 dB worst (ss_hot), and the
       model's deck read 60.8 dB at DC at tt on the extracted core. Since N2: 53.5 dB at tt and
       50.9 dB worst (ss_hot), and 65.5 dB at DC at tt on the extracted core.
   * - L1
     - loop, cmloop, openloop and noise probe devices by name. Extraction renumbers them, so
       these lines become ngspice errors that void every drawn row.
     - blocks every drawn row
     - Judged decks probe only nets at hush_core's ports and source currents. Device figures
       moved to the op bench and to the devices bench, both run with ``--schematic``.
     - ``signoff run signoff/libhush.toml`` on the extracted core: every judged bench gives its
       figure at every corner, and 13 of 14 rows pass (model_psrr_cm is not built).
   * - L2
     - The CMFB-swap fault patched only the schematic of a drawn block, so either the clean
       layout is simulated or LVS fails, and neither is a catch.
     - faults check
     - The patch changes ``cells/hush_cmfb.spice`` and the device table of
       ``layout/hush_core.py`` together, and its build is ``make layout``.
     - faults check of ``signoff run signoff/libhush.toml``: caught by function_typ (the fit
       withholds the gain). The patched core still matches in LVS.
   * - L3
     - The model's block runs cannot reach o1 inside the drawn core.
     - blocks the model
     - o1p and o1n are ports of hush_core, labelled on metal and joined to nothing in
       hush_driver.
     - ``signoff run signoff/hush_core.toml``: LVS matches with both ports. The model's
       rejection deck (``benches/model/rejection.sp``) shorts them for AC on the extracted core
       at every corner in ``signoff run signoff/libhush.toml``.
   * - L4
     - Terms made of a DC ripple, G_cm, C1 and Cc miss the rejection's fall to 1 MHz by about
       3.2 dB.
     - misses model_psrr_cm
     - The model takes the ripple current and G_cm as complex .ac sweeps from the deck of L3,
       and, since the output ripple term was added, the ripple into the held outputs and the
       admittances of o1 and the outputs from the same deck, combined as a two-port.
     - model bench in ``signoff run signoff/libhush.toml``: the model reads 65.5 dB at DC and
       58.5 dB at 1 MHz at tt, equal to the transistors to 2.3e-5 dB or better at every corner,
       because the two-port is the complete linear description at the held nodes. The form
       with o1 alone held reads 1.5 dB below to 4.1 dB above the transistors
       (``psrr_cm_held_db``), since N2 made the ripple into the outputs as large as a third of
       that into o1.
   * - L5
     - A slip in a netlist that both the model and the transistors use moves both sides of
       model_psrr_cm, so the model fault cannot trip it.
     - faults check
     - A project row on the model's predicted rejection at 1 MHz (30 dB or more), tripped by a
       slip in hush_bias.
     - faults check of ``signoff run signoff/libhush.toml``: the vbp leg's cascode left out
       reached only 37.5 dB on the first circuit, so the fault ties vbn's decoupling to vdd. On
       that circuit model_psrr_pred caught it at ss_hot by 0.44 dB (29.6 dB predicted, 27.1 dB
       on the transistors), because the deck left out the ripple into the outputs. With the
       output term and the tails moved off vbn the model predicted 11.8 dB (ss_cold) to 19.5 dB
       (ff_cold), and since the bias change of N2 16.7 dB (ss_cold) to 28.0 dB (ff_cold), equal to
       the transistors, and the row catches it at every corner.
   * - L6
     - One cut removed from an array leaves the unit joined, so LVS passes.
     - faults check
     - The layout fault removes every via1 between the source strips of one inp unit of the
       pair and its source bus.
     - faults check of ``signoff run signoff/hush_core.toml``: caught by lvs, with both input
       pairs drawn in one array and the cuts of the first pair-A unit dropped.
   * - M1
     - A transmission gate between a string tap and the pair gate costs 3.5 to 20 deg of loop
       phase at any size, because its channel capacitance sits on the summing node and grows
       as its on-resistance falls (the review's own run at the kit's ss and ff corners), so
       63.4 deg at ff_hot would land at 44 to 58 deg.
     - misses loop_pm at gain 1
     - No switch in the signal path. Two equal input pairs and two feedforward pairs, one set on
       each tap, share the cascodes, and g2 chooses which tails conduct through the tail lines
       vbt1 and vbt2 from hush_bias.
     - loop, track and hold, every corner, both gains, extracted core (``signoff run
       signoff/libhush.toml``): 63.4 deg worst at gain 1 and 69.0 deg at gain 2, both ff_hot in
       track. devices (``--schematic``, tt and ff_hot): 396 to 403 fF on the conducting tap and
       196 to 279 fF on the other, which carries the off pair's gates. The review's estimate of
       the off pair's pole at gain 2 (about 2 deg) was not run on its own.
   * - M2
     - A fault planted in a block's schematic changes nothing that is simulated once the block
       is drawn, and fails LVS in the block's own configuration.
     - faults check
     - A fault in a drawn block patches the schematic and the layout script together, with
       ``make layout`` as its build. The model fault and the gain-select fault each change
       ``cells/hush_bias.spice`` and the device table in ``layout/hush_bias.py``, and the
       CMFB-swap fault ``cells/hush_cmfb.spice`` and ``layout/hush_core.py`` (L2).
     - faults check of ``signoff run signoff/libhush.toml`` with every block extracted: the
       gain-select slip fails function_typ (2.003 at tt), the model fault fails model_psrr_pred
       at every corner (16.4 dB at ss_cold to 27.6 dB), and the CMFB swap fails function_typ
       (-0.011). LVS of hush_bias (``signoff run signoff/hush_bias.toml --only lvs``) still
       matched under each bias patch, with the slip in the extracted netlist, in a copy of the
       project.
   * - M3
     - Two power-down budgets, the lines' shift by switch leakage and the junctions added to o1
       and cmc, need device probes, which void a run on an extracted block (L1).
     - a check that can't run fails
     - Printed by the devices bench on the schematic, not judged as rows; the loop rows see the
       clamps' load on the extracted core.
     - devices (``--schematic``) at ff_hot, both gains: the off switches draw at most 0.10 nA
       from a line, from the diode of vbtail. vbn loses 0.022 nA, about 1 uV across its 50k
       filter. Each o1 clamp adds 0.29 fF and the cmc clamp 0.23 fF, against 1140 fF on cmc. The
       cmc pole is 228 MHz at ff_hot.
   * - M4
     - Wake-up is a chain of slow lines: vbn's 50k filter into 1 pF and about 5.2 pF of gates
       (0.4 us, not the 3 MHz of the cell's comment), then vbp slewing from vdd, then vbic, about
       1.5 us in all at ss_cold.
     - margin on the 2 us wake-up row
     - The row stays at 2 us and the filter's comment gives the corner with its gates. No bypass
       of the filter resistors was needed. The tail lines now hang on a leg of their own, so vbn
       carries about 2.8 pF of gates besides its 1 pF.
     - wakeup, every corner, extracted core: 1.24 us worst (ss_cold), with vbn at 95% of its
       final value after 0.91 us, vbp after 0.85 us and vbic after 1.44 us. The review's total
       holds. Before N2 it read 1.45 us; vbp now slews on the 100 uA of its leg, and vbn wakes
       later behind the larger XMB2's gates. Its time constant for vbn assumed the tails on vbn; without them vbn is at 95%
       after 0.62 to 0.88 us over the corners.
   * - N2
     - The vbp line's impedance sets VDD to output CM at 1 MHz: the fixed tops and the second
       stage's loads hold their current against VDD only as far as vbp, held by its 20 uA diode,
       follows VDD. 41.2 dB at ss_hot, extracted core, against an aim of 50 dB.
     - margin on psrr_cm, misses the project's 50 dB row
     - The runs place the ripple in the tail current instead, through the tail leg XMBT on vbp,
       partly cancelled by the CMFB share. XMBT gained a cascode on vbpc and the vbp leg runs
       at 100 uA, so the reference line vbn carries ripple of the tail line's size and phase and
       the two currents move together at the fold. The design failures page gives the three
       attempts.
     - Mechanism: ripple (``--schematic``) at d620390, the shares of the output CM at 1 MHz at
       tt, tail -37.3 dB, CMFB shares -43.4 dB in opposite phase, fixed tops -51.3 dB, loads
       -69.2 dB. After the fix the tail's and the CMFB shares' are -36.9 and -37.4 dB and cancel
       (ripple, tt). Fix: psrr on the extracted core, 52.96 dB worst (ss_cold) at gain 1 and
       53.07 dB at gain 2, rows psrr_cm_50 and psrr_cm_50_g2. With hush_bias drawn as well the
       balance first fell to 44.4 dB (ss_cold), because the drawing coupled the tail lines to
       nets that follow VDD. The present drawing reads 52.1 dB worst at gain 1 and 52.4 dB at
       gain 2 (ss_cold, ``signoff run signoff/libhush.toml``, every block extracted), and 50.0
       dB at the range crossing ss_rclow_cold (design failures page, section Supply rejection
       lost when the bias was drawn).

The review also checked the following by hand and found them closing. The runs agree except
where said:

- The gain and feedback factor of both gains, and gain 2 from about 1.72 to 2.28 over the
  corners: func at g2 = 1 reads 1.749 (ff_cold) to 2.276 (ss_hot) with every block extracted.
- Gain-2 settling near 73 ns at ss_hot: settle at g2 = 1 reads 52.3 ns there, so the estimate
  was pessimistic. Gain-2 noise near 15 nV/rtHz at ss_hot: 15.3 nV/rtHz.
- Power-down current near 0.2 to 0.5 uA at ff_hot: pdcurrent reads 0.040 uA there at gain 1, so
  the estimate was high. With g2 high it reads 0.185 uA, the g2 inverter's off PMOS leaking
  about 0.15 uA at ff_hot.
- The latch at vss recovering at gain 2, and g2's coupling into the summing nodes near -61 dB:
  neither was run on its own. The startup and overload benches run at gain 1.
