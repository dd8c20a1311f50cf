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
     - ``selftest``; a recorded run at ss with the MIM low (open).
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
     - ``selftest``. A copy of the pixel without Mr passed the self-test
       before BUSY was held on DET, which is how the gap was found. The run
       of that copy with the fix did not finish within 15 minutes, so the
       case is open.
   * - S3
     - No run holds trigger delay on the extracted core, and a core-only
       extraction leaves out the injector's 125 fF.
     - medium
     - The extracted core is to be simulated inside the whole pixel, with the
       injector and bias, holding dead time and trigger delay at every
       corner.
     - Open with the layout.
