Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. They worked concrete cases through it by hand and reported the faults below, D1 to D11.
A second reading of the plan added case S1. Cases R1 to R3 were found by our own simulations of
the first circuit and are kept here because they change the plan. A review of the layout and
model stage, by reading, added L1 to L6. Figures for D1 to R3 come from the schematic with
junction areas, in the run named there (``signoff sim signoff/libhush.toml BENCH --corner C
--schematic``, or ``signoff run``), at the five locked corners unless a corner is named.
Figures for L1 to L6 say whether they come from the extracted core.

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
     - func: gain +1.0126 at tt. A +10 mV DC step across the sources gives +9.999 mV across the
       outputs (``dc_step_out_mv``). The planted fault with the CMFB inputs swapped fails
       function_typ in ``signoff run`` (faults check).
   * - D2
     - The CS stage into 4 kOhm gives 15 to 18 dB, so a 45 dB first stage misses the 65 dB
       gain row.
     - misses dc_gain
     - A2 budgeted at 15 to 18 dB; ota1 of 55 dB or more from cascoded sinks, long tops and the
       pair cascode.
     - openloop prints A1 and A2. A1 is 62.6 dB at ff_hot and up to 70.4 dB at ss_cold; A2 is
       17.5 to 21.2 dB, above the estimate of 13.6 dB at ff_hot. Loaded gain 80.1 dB worst.
   * - D3
     - VDD reaches o1 through the pair's gds when the folding nodes follow VDD; about 22 dB of
       CM rejection against 30 dB.
     - misses psrr_cm
     - lvt cascode on each pair drain, gate on the vss-referred line vbic.
     - psrr: 44.4 dB worst at 1 MHz (ss_cold). The model's rejection deck, with o1 held for AC,
       gives the ripple current into o1: 1.44 uA per volt of VDD at low frequency at tt
       (extracted core, model bench).
   * - D4
     - Cc, UGF and PGB contradicted each other.
     - margin on loop_pm
     - Cc chosen from the loop (3 pF), crossover 40 to 70 MHz.
     - loop prints the crossover: 36 MHz (ss_hot) to 69 MHz (ff_cold) in track, phase margin
       69.9 deg worst (ff_hot, track). The estimate's lower end of 40 MHz was optimistic at ss_hot.
   * - D5
     - Opening a loop at a low-impedance node reads the margin high.
     - misses cm_pm unseen
     - Tian's double injection with nothing opened, in both switch states. The CM probe sits at
       the core outputs, not at cmc (see R1).
     - cmloop: 60.3 deg worst (ff_hot, track), CM crossover 15 to 25 MHz. The cross-check by a
       10 uA CM current step (cmstep, undershoot over overshoot of the output CM taken as a
       second-order overshoot) reads 61.3 deg at ff_hot. On the extracted core cmloop reads
       55.4 deg and cmstep 55.9 deg there (``signoff run``, project row cm_step).
   * - D6
     - From a cold ramp or an input CM dropout the outputs can latch at vss.
     - blocks the design
     - Authority rule: fixed tops near 30 uA against 50 uA sinks (0.6), CMFB share of 150 uA
       against a pair current of 130 uA. Every AC, noise and mismatch bench prints no
       figure off 0.9 V +- 50 mV.
     - startup, three starts: 6.0 us worst (limit 10 us). overload: back within 1 mV after 85 to
       491 ns. The CM offset of the operating point is 2 to 7 mV.
   * - D7
     - The switch is near cut-off at mid-scale at ss_cold.
     - blocks function and settling there
     - lvt transmission gate sized for 2 kOhm or less over 0.6 V to 1.2 V at ss_cold; its
       hold-state capacitance is part of the bench's load.
     - sampler: 894 Ohm worst at ss_cold, 13.4 to 16.5 fF held load, after the switch was
       doubled for the sampled THD (R2). func at ss_cold: gain 1.051; settle at ss_cold:
       37.7 ns.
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
     - devices (``--schematic``) prints the largest contributions, input-referred: the pair
       leads (9.1 nV/rtHz at ff_hot). noise: 16.6 nV/rtHz at tt, 20.3 at ss_hot and 20.8 at
       ff_hot, which is the worst corner, not ss_hot.
   * - D10
     - A large pair puts a pole on the 1 kOhm summing node.
     - misses loop_pm if enlarged
     - Pair WL of 65 um2, Cin well under 0.75 pF.
     - devices (``--schematic``) prints the pair's cgg: 280 to 308 fF. loop prints the core's
       input capacitance from the probe current, pair and gmf gates together: 531 to 579 fF
       on the extracted core.
   * - D11
     - Long CMFB share devices put the cmc pole near 22 MHz.
     - misses cm_pm
     - Share tops and CMFB diodes of pfet_01v8_lvt at L = 1 um, 1:1; degenerated CMFB pair.
     - devices (``--schematic``) prints the cmc pole: 82 MHz (ff_hot) to 142 MHz (ss_cold),
       4 times the CM crossover or more. cmc is inside the drawn core, so the judged cmloop
       deck no longer reads it (L1).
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
     - thd on the extracted core: -71.2 dBc worst on the capacitors (ss_cold), ports -93.7 dBc
       or better. func: held-sample gain 1.001 at tt.
   * - R3
     - The first circuit read 30.1 dB of DC rejection to the output CM, because the bias leg
       that feeds the PMOS diode was a plain NMOS whose gds made the fixed tops follow VDD by
       10 %/V, and that error enters where the CMFB injects, outside its loop gain.
     - misses psrr_cm
     - Cascoded bias legs, the NMOS cascode line taken from the reference alone.
     - psrr: 51.3 dB at DC and 48.1 dB at 1 MHz at tt, 44.4 dB worst at 1 MHz.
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
     - The model takes the ripple current and G_cm as complex .ac sweeps from the deck of L3.
     - model bench in ``signoff run signoff/libhush.toml``: the model reads 50.0 dB at DC and
       44.2 dB at 1 MHz at tt against 44.3 dB from the transistors, and agrees to 0.20 dB or
       better at every corner. The deck holds the outputs as well as the sense ports, because
       a first deck that let them move read 2.2 dB low at tt (doc/failures.rst).
   * - L5
     - A slip in a netlist that both the model and the transistors use moves both sides of
       model_psrr_cm, so the model fault cannot trip it.
     - faults check
     - A project row on the model's predicted rejection at 1 MHz (30 dB or more), tripped by a
       slip in hush_bias.
     - faults check of ``signoff run signoff/libhush.toml``: the vbp leg's cascode left out
       reaches only 37.5 dB, so the fault ties vbn's decoupling to vdd. The row
       model_psrr_pred catches it at ss_hot (29.6 dB predicted, 27.1 dB on the transistors).
   * - L6
     - One cut removed from an array leaves the unit joined, so LVS passes.
     - faults check
     - The layout fault removes every via1 between the source strips of one inp unit of the
       pair and its source bus.
     - faults check of ``signoff run signoff/hush_core.toml``: caught by lvs (19 nfet_01v8_lvt
       in the layout against 16 in the schematic, xota1/dp unmatched).
