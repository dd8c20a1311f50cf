Design review
=============

The plan was reviewed before the first circuit was drawn, by reading and hand
calculation, and again later by reading the plan against the specification.
Each finding below is a failing case that was shown on paper. The table keeps
the fix that went into the design and the bench or run that covers it. A
finding whose bench is not built yet is on the open list in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A photon during RCH avalanches into Mr, and when RCH falls no new DET
       edge arrives, so only Mq drains the anode and the pixel is blind for
       about 0.7 us.
     - high
     - The busy latch is set by the DET level. DET still high when the RCH
       reset lifts sets it again, which restarts the hold-off.
     - ``train`` (photon early in RCH and in its last 0.2 ns, each followed by
       a photon that must count), ``stress``; planted fault
       ``edge_set_busy``.
   * - R2
     - An injector gated by the inverted OUT fires again after each edge, so
       one FIRE gives several edges, and a pulse landing in RCH drives the
       anode below ground.
     - high
     - One plate pulse per FIRE rising edge, decided at that edge and refused
       while BUSY is high.
     - ``selftest`` (detected, pass), ``stress`` (FIRE held 20 ns, FIRE while
       BUSY).
   * - R3
     - With the anode, VS and the plate resting at ground, kicks of a few
       tens of mV below ground put 1.99 to 2.05 V across Mc and the
       discriminator at the fast corners.
     - high
     - Mq, Mr, the keeper and the plate driver return to VQ (0.1 V), and VHV
       is raised by VQ.
     - ``stress`` at ff_cold and ff_hot, with the lowest ANODE, VS and PLATE
       printed.
   * - R4
     - A rail-to-rail gate driven by a fast edge overshoots its rail by tens
       of mV, which is over 1.98 V at ff.
     - high
     - Edges and loads are chosen against overshoot. The residue is an open
       risk, reported by device and node.
     - ``stress`` at ff_cold.
   * - R5
     - With IBIAS or VDD missing, the anode floats to several volts while VHV
       ramps.
     - high
     - Power-up order in the datasheet and a bias-free keeper stack on VS.
     - ``startup``; ``stress`` power-up, power-down and IBIAS-off phases.
   * - R6
     - A 7-bit edge counter wraps, so a miss and an extra still read 100.
     - medium
     - A window per FIRE with hit and extra flags, edges captured in the OUT
       domain and synchronized into the clock domain.
     - ``selftest``; the logic bench and reset test (open).
   * - R7
     - A 500 nA starved stage cannot time a 4 ns hold-off on any buildable
       node.
     - high
     - A scaled copy of the bias diode discharges an explicit MIM capacitor,
       and RCH has its own timer.
     - ``event`` dead time at every corner.
   * - R8
     - RCH timed from the bias current shortens where Mr is weakest, and the
       anode is stranded at ss_hot.
     - medium
     - RCH is timed by an nfet at full gate drive discharging its own MIM
       capacitor, so it tracks Mr.
     - ``event`` (anode at RCH fall printed at every corner).
   * - R9
     - A minimum receiving inverter and a weak-inversion mirror give about
       5.5% dead-time sigma.
     - medium
     - Timing current from a strong-inversion copy, a 1 um2 receiver, single
       devices.
     - ``event`` dead_time_mismatch, 30 samples.
   * - R10
     - The injected step ignores the VS load and the low MIM corner, leaving
       only 1.37 times the trip.
     - medium
     - C_inj is 125 fF, and the 215 fF anode is carried through the budgets.
     - ``selftest``; ``make crossed`` at ss_cold_rclow and ss_hot_rclow.
       Once the discriminator returned to VQ the step is about 1.3 times
       the trip there, every injection is still detected, and the injected
       dead time differs from the optical one by 21% and 6.5%. Listed as
       open (crossed_mim_low).
   * - R11
     - Mq on VBN puts charge on the timing bias for the optical event only,
       and the two dead times differ by about 8%.
     - medium
     - Mq has its own diode and bias VBQ.
     - ``selftest`` dead_time_diff_pct at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - FIRE accepted just after an avalanche starts, before BUSY can rise,
       lifts an anode that is already near 2.2 V by another 0.9 V, so Mc sees
       about 2.3 V.
     - high
     - Test mode is defined with VHV below breakdown, so no avalanche can
       coincide with an injection. The datasheet states the rule, and the
       self-test bench lowers VHV after its optical reference.
     - ``selftest`` and ``stress`` follow the rule. A development run of a
       scratch deck, not kept in the project, at ss_cold
       with VHV at full bias and FIRE 0.25 ns after the onset lifted the
       anode to 3.26 V, so the case holds when the rule is broken. The
       circuit does not enforce the rule.
   * - S2
     - The injected charge leaves with the plate's return, so a pixel with an
       open Mr still passes the self-test.
     - high
     - The plate is held high until BUSY, having risen, falls again, and then
       returns slowly. BUSY is the OR of the busy latch and DET, so a restart
       does not release the plate. With a dead Mr the pixel restarts its
       hold-off forever, BUSY stays high, later FIRE edges are refused and
       the count fails.
     - ``selftest``; ``make dead-recharge``. The premise did not hold: Mq
       recharges such a pixel in 21 ns to 33 ns, so BUSY falls and the count
       reads 100. The self-test now also fails a window whose pixel has not
       re-armed 15 ns after FIRE (C6 below).
   * - S3
     - No run holds trigger delay on the extracted core, and a core-only
       extraction leaves out the injector's 125 fF.
     - medium
     - The extracted core is simulated inside the whole pixel, with the
       injector and bias, for every row of ``signoff/pixel.toml``, and alone
       in ``signoff/core.toml``.
     - ``core_event`` (core_dead_time) and every bench of the pixel at every
       corner, on the extraction.

Review of the revised plan
--------------------------

The plan's rules for the second circuit were reviewed by hand against the
first circuit's netlists and stress waveforms.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The anode dips to -0.11 V at ff_cold when the injector's plate
       returns, because only Mq's reverse conduction sources the 14 uA of
       return current. A path sized for the VHV ramp would leave the dip.
     - high
     - A cascoded pair in the injector (upper gate at VDD) closes a path from
       VQ into the anode for the return only, and the plate's hold closes in
       two steps. The path never closes while BUSY is high.
     - ``stress`` at every corner, which prints low_anode_test_v,
       low_vs_test_v and low_plate_test_v; ``make dead-recharge``.
   * - R13
     - At VDD = 1.98 V no overshoot fits, and regeneration alone cannot
       close the stress rows.
     - high
     - Every logic and timer pull-down of the core and the injector returns
       to VQ, the injector's inputs are received through cascodes, and stack
       nodes are tied. The residue is recorded attempt by attempt in the
       design notes.
     - ``stress`` at ff_cold and ff_hot, worst device printed.
   * - R14
     - A regenerating HOLD receiver could end the precharge early, so a
       photon in RCH would restart a short hold-off.
     - medium
     - HX is reset by BUSYN before HOLD is precharged and latched high by
       its own feedback once HOLD crosses the trip. After a restart the latch
       can set again only when KX falls, once the RCH ramp is back over its
       trip, and HOLD's precharge, which starts two gates earlier into less
       capacitance, is complete by then. DETN has no feedback.
     - ``train`` prints normal_holdoff_ns and restarted_holdoff_ns; the
       restarted hold-off is never shorter than the normal one (4.64 ns
       against 3.87 ns at tt on the extraction, from the core's retune runs
       recorded in the design notes).

Review of the first circuit
---------------------------

The first circuit was reviewed from a clean-clone sign-off run and from runs
made for the review. Each finding was fixed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - HX, the hold-off receiver's output, is kicked to 2.29 V at ff_cold
       when HOLD is precharged, because its pull-up is starved from VBP. KRAMP
       reaches 2.22 V as RCH starts, DETN and HOLD about 56 mV over VDD.
     - high
     - A regenerating receiver (R14), a RCH timer switched at its source with
       its gate at VDD, and no node left to a starved device. A train case
       measures the restarted hold-off.
     - ``stress`` prints high_xcore_xrecharge_hx_v, _kramp_v, _hold_v and
       high_xcore_xdiscriminator_detn_v at every corner; ``train``.
   * - C2
     - The anode and VS reach -0.11 V at ff_cold while the plate returns
       (R12).
     - high
     - As R12.
     - ``stress`` low_anode_test_v and low_vs_test_v at every corner.
   * - C3
     - The injector's stack node PXN reaches 2.29 V before any FIRE, and many
       injector devices reach 2.04 V to 2.17 V.
     - high
     - Pull-downs on VQ, every stack node tied, FIRE and BUSY received
       through cascodes. Eight recorded attempts in the design notes.
     - ``stress`` at every corner.
   * - C4
     - Five of the 30 mismatch samples stall in the hold-off ramp, with HX
       held only by the input nfet's coupling below its rail, and the same
       crawl appears at ss_hot without mismatch.
     - high
     - HX is regenerated, the timer takes its own inverter, the RCH ramp is
       recharged fast enough that KX is clean at re-arm, and the receiver no
       longer uses VBP. The crawl at ss_hot, on VS's plateau while Mc is in
       weak inversion, was gone once the discriminator returned to VQ and the
       cascode became a low-Vt device.
     - ``event`` with 30 samples (both mismatch rows) and at every corner.
   * - C5
     - The hold-off was 4.0 ns after a recent event against 2.8 ns after a
       long idle at ss_hot, in the stress calibration runs.
     - medium
     - Not reproduced. Those runs placed RCH from a 1 ns print step. The
       timer now starts from the same state after any idle time. The event
       bench runs seven events (a settled start, 0.5 us, then gaps of 50, 10,
       2, 0.5 and 0.5 ns after each dead time) and prints the largest dead
       time and how far the hold-off moves.
     - ``event`` at every corner and over the samples.
   * - C6
     - A copy without Mr voids the selftest run, so the verdict on a pixel
       that cannot recharge is unshown.
     - high
     - The bench prints detected and pass whenever the logic has finished.
       Mq recharges such a pixel in 21 ns to 33 ns, so the self-test now also
       samples OUT 15 ns after each FIRE and fails a window whose pixel has
       not re-armed.
     - ``make dead-recharge`` (recorded in the design notes); the
       co-simulation test with a stand-in that stays high for 23 ns.
   * - C7
     - The jitter estimate ran from 0.016 ps at ff_cold to 18.9 ps at
       ss_cold, with DETN noise from 0.6 mV to 66 mV rms, and no mechanism
       explained it.
     - low
     - Two faults in the bench. Its noise run was biased by an ``alter`` of
       a current source that also had a PWL, which ngspice ignored, so the
       noise was taken at zero anode current with the discriminator off. Its
       slope was taken at DETN's crossing, when VS was already flattening
       (0.26 V/ns at ss_cold, 5.6 V/ns at ff). The bench now holds the anode
       through 1 kOhm where DETN sits near its trip, takes the VS slope at
       the input trip (5.9 V/ns to 8.6 V/ns), and integrates the VS-referred
       noise from 16 MHz to 0.35 over the VS rise time, both printed.
     - ``jitter`` at every corner: 0.065 ps (ff_cold) to 0.20 ps
       (ss_cold) in the pixel's sign-off run, in the order of the
       discriminator's bandwidth at its bias.
   * - C8
     - The co-simulation test with a missing logic image passed in one
       clean-clone CI run and did not finish in another.
     - medium
     - ngspice with d_cosim prints that it cannot open the image and then
       can hang in the transient. The test now reads ngspice's output as it
       runs, stops it at that error, and fails any run that gives no answer
       within its limit.
     - ``test_missing_image_fails_fast`` and ``test_silent_run_is_an_error``
       in tests/test_self_test_cosim.py, five runs of 30 s each in a row.

Review of the revised core
--------------------------

The release bypass, the 150 fF injector and the 4 um input nfet were given to
a reviewer who had no part in them, with the specification and the
architecture. The reviewer worked photons through RCH on the extracted core
in hand decks and recomputed the trips, the stress and the leakage.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With the bypass, a photon during RCH after OUT had fallen gave its OUT
       edge only when RCH ended, up to 1.73 ns after the photon at ss_cold
       and 1.66 ns at ss_hot, because Mr clamps VS at 0.66 V under the
       0.687 V trip. A photon just before OUT fell notched the pulse and
       gave a second, late edge.
     - medium
     - The bypass was removed, and the input nfet, widened to 4 um in the
       same change, went back to 3 um (design notes). A photon in RCH merges
       into the pulse again. The photon 0.15 ns before the end of RCH at
       three crossings is merged too (open item crossed_late_release).
     - The review's hand decks on the extracted core. The photon train now
       times every counted edge from its photon, and at the five corners
       the latest, the photon 0.15 ns before the end of RCH included, comes
       at most 29 ps after the armed pixel's (edge_late_ps of ``train``).
   * - D2
     - At ff_cold Mp20 (2.0015 V gate-source) and Mns (1.9945 V) are over
       the rating besides the worst devices that the open items name. In the
       committed design's sign-off run they read 1.990 V and 1.995 V, Mph's
       drain-source 1.990 V, and at ff_hot Mns 1.994 V.
     - low
     - None yet. Each is a kick of the hold-off's own edges, the mechanisms
       of the stress record, and the open items now name them.
     - ``stress`` at ff_cold, as listed by its post script.
   * - D3
     - Found in the runs that followed the review, once the input nfet was
       back at 3 um. The 150 fF injector adds to the anode. At ss_cold the
       nominal trigger
       delay is 381 ps, and two of 30 mismatch samples reach 406 ps and
       420 ps.
     - low
     - None. The specification bounds the mismatch sigma (30 ps, 15.4 ps
       here) and the nominal delay at each corner, both met. A smaller
       injector would reopen the injected dead-time miss with the MIM low.
     - ``signoff sim signoff/pixel.toml event --corner ss_cold --samples
       30``, recorded in the design notes and the datasheet.

Review of the drawn core
------------------------

The drawn core was reviewed from a clean-clone sign-off run of the committed
design, in which every binding row but device stress at the fast corners was
met, and from runs made on that design. Each finding below has a fix at its
cause and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Stress at the fast corners. At ff_cold the injector's xmsetb_n1 saw
       2.028 V gate-source while its stack node SETN1, floating while FIRE
       was low, was lifted 0.15 V to 0.45 V over VDD. The HOLD precharge
       pfet Mph saw 2.023 V gate-drain with HOLD at VSS, and the hold-off
       copy Mst 2.031 V drain-source with HOLD pushed over VDD.
     - high
     - Every nfet source returns to VQ, the hold-off switch and the bias
       diodes included, with the copies resized to keep their currents
       (H1). SETN1, RSTP and ACCN1 are tied while their devices are off.
       The worst device on the extraction is at 1.9792 V (pixel run).
     - ``stress`` at ff_cold and ff_hot, with the worst device and node
       printed.
   * - E2
     - At ss_cold the trigger delay's sigma over 30 samples was 15.4 ps
       against 2.2 ps at tt, and two samples reached 406 ps and 420 ps. VS
       flattens onto its plateau before DETN has fallen, so the delay
       follows the thresholds of the input nfet and of the cascode, one
       sigma of each giving 11.0 ps and 8.1 ps there against 2.0 ps and
       0.6 ps at tt.
     - medium
     - The input nfet is 4.5 um wide, its pull-up 0.5 um and the cascode
       6 um, so VS reaches its plateau sooner and the trip lies lower on
       the rise. The project's own row trigger_delay_ss_cold_samples holds
       each of 30 samples at ss_cold to 400 ps.
     - ``event`` at ss_cold with 30 samples (row
       trigger_delay_ss_cold_samples), the locked mismatch rows at tt, and
       ``train`` at the five corners for the photon late in RCH.
   * - E3
     - With the diodes moved to VQ a pixel without its recharge switch must
       still fail the self-test at every corner, not only at tt.
     - high
     - The sink is cut to W = 0.42 um, L = 2.3 um, so that its current at
       the VS plateau stays at or under the former one at every corner.
     - ``make dead-recharge`` at the five corners, recorded in the design
       notes (pass = 0 at each).
   * - E4
     - VQ now carries the bias diodes' current besides the logic's charge,
       and the datasheet gave neither nor the range of VQ over which the
       rows hold.
     - medium
     - The idle bench prints VQ's DC current and the event bench its charge
       per event. ``make vq-range`` runs the rows with VQ at 0.05 V and
       0.15 V, with VHV lifted by VQ.
     - ``idle`` and ``event`` at every corner; ``make vq-range``, recorded
       in the datasheet. Every row holds at 0.1 V, and at 0.05 V the stress
       and energy rows miss at the fast corners, at 0.15 V the dead time at
       ss_cold.
   * - E5
     - signoff's table reads "met on the schematic" for rows that were
       simulated on the extracted core, because the bias mirror and the
       injector stay schematics in a configuration of kind models.
     - low
     - The README and the datasheet name the netlist of each figure and say
       why the table reads so.
     - The results tables of the README and the datasheet.

Review of the plan for the hold-off codes
-----------------------------------------

The headroom rule, the trigger-yield goal and the programmable hold-off were
given with the specification, the cells as drawn and the design notes to one
reviewer, who worked them by hand. Five faults were shown and the plan was
changed for each.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - With the VBQ diode moved to VQ the sink carries its full ratio, about
       10 uA, and a pixel without Mr lets OUT fall before the self-test's
       15 ns re-arm sample, so it reads pass = 1.
     - high
     - Every designed current is kept and the sink is narrowed (E3).
     - ``make dead-recharge`` at every corner; ``idle`` and ``stress``.
   * - H2
     - At a 100 ns code the sink and keeper drain the anode at about
       17 mV/ns, so the SPAD re-arms during the hold-off and a photon gives
       an edge inside the dead time.
     - high
     - While the pixel is busy at codes 1 to 3 the sink is switched off at
       its VQ end (Mqs) and the keeper stack at its VS end (Mks). The anode falls 8 mV to
       15 mV from its peak before RCH starts at tt.
     - ``holdoff`` (excess bias when RCH starts, rows
       holdoff_excess_code1 to 3) and ``train_long`` at code 3 at every
       corner.
   * - H3
     - Neither binary copies of Mst nor capacitance on HOLD reach the
       longest code without slowing code 0 or shortening the restarted
       hold-off, and a code change in mid hold-off ends it at neither
       code's time.
     - medium
     - A timer of its own (cells/long_holdoff.spice): copies of the VBP
       bias on a MIM capacitor with a regenerating receiver, started when
       the code-0 hold-off ends. The code is sampled during the code-0
       hold-off and held until the event ends.
     - Code 0's rows unchanged; ``holdoff`` at every corner (rows
       holdoff_code1 to 3 and holdoff_order); ``stress``, which changes the
       code inside a long hold-off.
   * - H4
     - The trigger delay at ss_cold had few knobs left, and the injector's
       150 fF and the photon late in RCH had to be kept.
     - medium
     - The work went into the sigma (E2). The nominal delay at ss_cold fell
       too, from 381 ps to 308 ps.
     - ``event`` at ss_cold with 30 samples.
   * - H5
     - At code 1 OUT stays high about 18 ns, past the 15 ns re-arm sample,
       and at code 3 BUSY outlasts the 80 ns window, so a good pixel fails
       the self-test and a long timer that never ends ships undetected.
     - medium
     - The self-test takes the code at its start edge. Its window is 10, 14
       and 22 cycles and its re-arm sample 35, 85 and 155 ns after FIRE at
       codes 1, 2 and 3, and a run opens with one idle window, so that a
       restart soon after an injection does not find the pixel busy.
     - ``selftest_long`` at each code (rows selftest_code1_pass to
       selftest_code3_pass); the logic bench's long-code cases; the planted
       fault ``stuck_long_timer``.

Review of the hold-off codes
----------------------------

The plan's rules for the step after the hold-off codes (re-arm means ready,
a photon that finds the SPAD armed, code 0 as the design without the codes,
the code latch, stress margin, probes and CI time) were worked by one
reviewer against the cells as landed, a clean-clone sign-off run and a
sustained photon train at ss_cold, by reading and hand calculation. The run
and the train gave six findings (F1 to F6), and the review five faults (G1 to
G5). The figures in the last column come from the sign-off run named in the
README.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1, G1
     - Twenty photons 10.5 ns apart at ss_cold: each hold-off starts about
       0.23 ns later than the one before, the dead time passes 10 ns at the
       fourth photon and 7 of 20 are lost, because KRAMP and HOLD are not
       back when BUSY falls and KX blocks the latch.
     - high
     - HOLD is precharged from RCH's start with its receiver latched, KRAMP
       from the latch's reset one gate after KX, and the latch may set while
       KX is high when DET is high. The code nodes are precharged while BUSY
       is low, before the next window.
     - ``sustained`` at every corner (rows sustained_dead_time,
       sustained_spread, sustained_count).
   * - F1, G2
     - A photon in RCH's armed tail avalanches into Mr, gives no edge while
       OUT is still high, and restarts only after RCH and KRAMP, about
       11.3 ns to 13.2 ns from its own onset at ss_cold.
     - high
     - Mr is opened once DET has fallen inside RCH (flag F and Mrs), a weak
       switch finishes the restore, and a DET edge while F is high resets
       HX at once. A photon before DET has fallen restarts from KX with the
       latch kept set.
     - ``sustained`` (six photons between the anode's restore and BUSY's
       fall, row armed_photon_dead_time); ``train`` and ``train_long``
       print the dead time of each photon in RCH.
   * - F2, G3
     - Against the design before the codes, the energy at ff_hot rose from
       1.67 pJ to 1.93 pJ, the dead time at ss_cold from 9.03 ns to
       9.44 ns, and the worst device sat 0.4 mV under 1.98 V.
     - medium
     - The hold-off copy is shorter and the latch's set and reset are
       faster, the long block's sink control no longer switches at code 0,
       and the injector ignores optical events. The dead-time target of
       9.1 ns at ss_cold is met. The energy target of 1.8 pJ is missed
       after three recorded attempts (design notes, "Energy per event at
       ff_hot" and "Energy after the latch's and the keeper's ties"). The
       stress target of 20 mV under 1.98 V is missed: the latch's and the
       keeper's stack nodes are tied, and the margins left are recorded in
       "The latch's stack node over VDD".
     - ``event`` at ss_cold and ff_hot on the extraction; ``stress`` at
       every corner; the charge per net and the extracted wiring in the
       design notes; the margin column of the README's results.
   * - F3
     - The model bench forced xcore.xrecharge_hxb, a name the extraction
       does not hold, so ngspice made a new node and HXB was never forced;
       at ss_cold Mpk fought the forced ramp.
     - medium
     - The bench forces xcore.hxb, and every bench that forces or reads a
       node by name fails when the netlist under test lacks it.
     - ``model`` at every corner (row model_dead_time);
       tests/test_netnames.py and tests/test_bench_names.py, with a
       misspelled node that must fail.
   * - F4, G4
     - A code change inside the sampling window, which stayed open until
       HXB fell, set both bits and ran the event at code 3.
     - medium
     - The sampling switches take a slowed inverse of BUSY, so the window
       closes a few hundred ps after the latch sets.
     - ``stress`` with changes from 1 to 2 and from 2 to 1 inside a
       hold-off (rows code_change_one_two, code_change_two_one and their
       next events).
   * - F5, G5
     - Clean-clone CI took 49 minutes on 8 cores, the long-code self-tests
       half of the spec runs' CPU time.
     - medium
     - The stuck long timer fails the hold-off bench's code-3 row, and its
       self-test runs in ``make stuck-timer`` outside CI. Every bench prints
       its time points and run time against a budget. The event bench's
       history runs take a maximum step of 100 ps, and the long self-tests
       start first. The digital clock voided runs and slower clock edges
       saved 4%, so the self-test keeps its analog clock; the self-tests
       alone hold the sign-off above 30 minutes on 8 cores (design notes,
       "Simulation cost").
     - The sign-off time in the README.
   * - F6
     - The design notes carried a stray line of equals signs.
     - low
     - Removed.
     - The notes.
   * - H1
     - Found while the code rows were rerun: at ss_cold and ss_hot a code-1
       event raised RCH for 1.5 ns at the end of the code-0 hold-off and
       armed the SPAD through the long hold-off, because EXTEND followed the
       code's decode two gates late. No row saw it.
     - high
     - EXTEND is taken from ZERO, which removes the pulse at ss_hot; at
       ss_cold it stays after three recorded attempts (design notes, "RCH
       at the end of the code-0 hold-off at code 1").
     - The hold-off bench's onset-to-RCH line at each code, read by hand at
       ss_cold, ss_hot and tt; open in ``signoff/pending``.
   * - H2
     - Found with H1: at the long codes the RCH timer starts while the long
       block's STARTB follows HXB, and KRAMP loses up to 0.5 V, so the
       code-3 RCH at ss_cold was 1 ns shorter than code 0's and a photon in
       its last 0.15 ns was merged.
     - medium
     - With H1's fix the loss is smaller (RCH 2.54 ns against 3.28 ns) and
       the train at code 3 counts every photon; the two fixes tried cost up
       to 40 fJ an event and were removed (design notes, "The timer's start
       at the long codes").
     - ``train_long`` at every corner (row function_long); open in
       ``signoff/pending``.
   * - H3
     - At a 10 ps step, KRAMP, nfa and slow-corner stack nodes exceed the
       1.98 V rating.
     - high
     - Dummy on KRAMP; nfa, the code drains and slow high-supply kicks stay
       open after recorded attempts.
     - Stress rows, stress_window_step, the slow high-supply rows.
   * - H4
     - A photon whose DET rises while the latch resets waited for F: 10.39 ns
       at ss_cold.
     - high
     - The reset needs DET low (DETB); EXTEND holds KX low in the long
       hold-off.
     - Sustained bench's sweep across DET's fall; fault reset_on_flag.
   * - H6
     - A photon just after the anode's restore, held in Mr until RCH ended,
       got 10.001 ns at ss_hot.
     - high
     - Mp23 is 2 um: HXB starts the hold-off 0.18 ns sooner.
     - Sustained bench's sweep from the restore at a 10 ps step.

Crossed corners
---------------

Every block's shortest bench was run outside CI at crossings that the
specification's ranges allow: slow transistors cold at 1.98 V, fast
transistors at 1.62 V, the passives high against fast and low against slow
transistors (the MIM's low value at ss included), and the skewed processes.
``make crossed`` runs them, and the design notes record the result. On the
first drawn core three crossings missed a row that holds at the locked
corners: the photon in the last 0.15 ns of RCH at ff_cold_vlow,
ss_cold_rclow and sf_cold (OUT released 27 ps to 250 ps after RCH ends), and
the injected dead time with the MIM low at ss (21 %). A 150 fF injector
closed the second: the injected dead time is now within 2.7 % at every
crossing. The first stays open after three recorded attempts, the last of
which (D1) timed photons in RCH late and was removed; OUT is now released
93 ps to 367 ps after RCH ends at those crossings. The idle current reaches
2.55 uA at ff_hot_rchigh, against the row's typical-only limit, where it is
1.25 uA.
