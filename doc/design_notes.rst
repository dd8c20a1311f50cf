============
Design notes
============

Each entry is a failure met while the circuit was brought up and drawn, with
its cause and the fix that went in. Figures are from development runs at the
corner named, with the cells as they stood at that step, and each names the
bench or command that made it. Runs of an earlier revision cannot be
reproduced from the current sources, since the cells have moved on.

First circuit
=============

Discriminator trip against the VS plateau
-----------------------------------------

A standard-Vt inverter on VS tripped at about 0.7 V at ss_cold, while Mc,
with its body on the substrate, let VS rise only to about 0.82 V there. The
input nfet had almost no overdrive, and the trigger delay was 1.06 ns. An
nfet_01v8_lvt input brought it to 0.75 ns. Tying Mc's body to VS, in its own
p-well over deep n-well, removed the body effect and raised the plateau to
about 0.92 V at ss_cold (0.42 ns). Widening Mc to W = 4 um brought it to
0.32 ns. The deep n-well junctions are in the schematic as the kit's
parasitic diodes, sized by estimate until the core is drawn.

Keeper capacitance on VS
------------------------

A single keeper of W = 0.42 um and L = 20 um has about 70 fF of channel, half
of which loaded VS while the keeper was on, so VS lagged the anode by 0.3 V
during the avalanche edge. A stack of four L = 5 um devices keeps the same
current and hides most of that capacitance behind the stack.

Kick of DETN above VDD
----------------------

A long weak pfet (L = 4 um) gated by VS coupled its channel charge onto DETN
when VS jumped, and lifted DETN 0.3 V above VDD. The pull-up is now a short
switching pfet in series with a limiting pfet whose gate is at VSS.

Slow recovery of DETN
---------------------

With an L = 6 um limiter, DETN rose at about 0.2 V/ns after VS fell, so DET
was still high when RCH ended. The busy latch then restarted the hold-off,
and OUT stayed high through the next photon, which was lost. The limiter is
now L = 0.5 um. The trip moved from 0.54 V to 0.58 V at tt, and DETN
recovers in about 0.5 ns.

Charge sharing on the hold-off node
-----------------------------------

The first hold-off had the BUSY switch between HOLD and a large copy of the
bias diode. With the switch open, the copy's drain sat at ground with its
whole channel under it, and closing the switch dumped HOLD into that
capacitance. The hold-off collapsed to about 0.4 ns, RCH began before the
avalanche had quenched, and the SPAD held the anode near 2 V through RCH.
The switch is now below the copy, the copy is small (W = 1.26 um,
L = 1.4 um, about 9 uA) and VBN carries a 0.5 pF MOS capacitor.

Push of HOLD above VDD
----------------------

When the copy turns on, the model's channel-charge partition takes part of
its channel charge from the drain, and HOLD rose by 0.1 V above VDD. A
smaller copy, a stronger latch pull-up and a precharge pfet released by the
buffered BUSY, after the switch is on, cut this to about 30 mV. The residue
still counts against the 1.98 V rows at the fast corners.

Hold-off receiver trip
----------------------

The pfet_01v8 threshold is near 1 V in magnitude, so the receiver on HOLD
trips near 0.6 V and not at mid-rail, and HOLD must fall further than
planned. The copy current was raised from 6 uA to 9 uA to bring the hold-off
at tt back to about 3.9 ns.

Simulation time step
--------------------

With a 20 ps step argument, ngspice limits its largest step to 20 ps and
spends most of its time on microvolt chatter of the kit's body-resistance
nodes. A 45 ns event took several minutes. A 100 ps step with Gear
integration gives the same figures within 2 ps and takes a few seconds.

Anode dip during the plate's return
-----------------------------------

After an injected event the plate returns over about 25 ns, and only Mq and
the keeper, conducting in reverse, can hold the anode up. The anode settles
about 130 mV below VQ (near -0.03 V) during the return at tt. This costs the
rest margin of R3 during test mode. The injector's return path below removes it.

SPAD latch stalling the simulator
---------------------------------

The bench SPAD first used a hard latch (a conditional on the state and on the
overbias). When the anode rose to the latching level, Newton iterations
toggled it, and some mismatch samples spent minutes on one time point. A
latch built with max() behaved in the plain ngspice mode but stalled in the
HSPICE-compatible mode the sign-off runs use. The model now uses tanh
transitions only, and its state is bistable, so a quenched avalanche stays
off when the anode falls again during RCH.

OUT pulse while VDD ramps
-------------------------

While VDD ramps from zero, the cascode's gate rises with it and lifts VS
before the bias exists, so OUT pulses once at about half the supply. The
readout on the same supply cannot count then. The startup bench judges OUT
only from the start of the VHV ramp, and the datasheet tells you to ignore
OUT until VDD has settled.

Device stress at the fast corners
---------------------------------

The stress bench finds peaks above 1.98 V at tt, ff_cold and ff_hot. The
worst is the hold-off receiver output HX, pumped about 0.3 V above VDD at ff
when HOLD is precharged quickly while the receiver's pull-up is starved from
VBP. Next are the RCH timer node, kicked by the gate of its long nfet, stack
nodes in the injector left floating and dragged below ground, the plate
driver's bias node, and the anode dipping below ground at the end of the
plate's return. About 40 more devices reach 1.98 V to 2.09 V through
ordinary Miller overshoot of logic nodes at a 1.98 V supply, the open risk
of R4. The rework of the recharge block, the injector and the discriminator
below follows from this.

Hold-off after recent events
----------------------------

The stress bench's calibration runs at ss_hot showed the hold-off of a
primary photon at 2.8 ns after a long idle and at 4.0 ns half a microsecond
after another event. The bias line recovers from each event's kick over
hundreds of nanoseconds. The event bench measures the first event after a
settled start, which is the shorter case. See "Hold-off against history"
below for what a later run found.

Photon in RCH's last 0.2 ns at ss_cold
--------------------------------------

At ss_cold OUT fell 35 ps after RCH ended, so a photon 0.15 ns before the end
of RCH found OUT still high, gave no new edge and was counted as a miss by the
photon train. The RCH capacitor was widened from 2 um to 2.4 um, which
lengthens RCH by about 0.45 ns there, and OUT is now low before RCH ends at
every corner. The dead time at ss_cold rose from 7.41 ns to 7.85 ns.

Restart releasing the injector's plate
--------------------------------------

With Mr removed from a copy of the pixel, the self-test still counted 100 of
100 and raised its pass flag at tt. The plate is held until BUSY falls, but
each restart of the hold-off drops the busy latch for a few hundred ps while
DET stays high, and that gap released the plate. The plate's return then
brought the anode back to VQ without Mr. BUSY is now the OR of the latch and
DET, and the hold-off precharge takes the buffered latch alone. The dead time
at tt rose from 6.02 ns to 6.15 ns, because BUSY now also waits for DET.

Stalled mismatch samples
------------------------

Some mismatch samples of the event bench stall on one time point for many
minutes while the SPAD quenches, although the same deck runs in seconds at
the nominal point. The sample that stalls moves when the SPAD model's
latching transition, its state capacitor or the time step changes, so no
setting tried removes it. The event bench now runs with 50 ps steps and a
5 minute limit a run, and a stalled sample leaves the mismatch rows
unmeasured. See "Time step stalls on weakly held nodes" below.

Second circuit
==============


Hold-off receiver pumped above VDD
----------------------------------

Cause: the first receiver on HOLD was an inverter whose pull-up was starved
from VBP. When HOLD was precharged at the end of RCH, the channel charge of
the long input devices was pushed into HX, which only the starved pull-up
held, so HX rose to 2.29 V at ff_cold (xmn20 and xmn21, stress run at
7430.87 ns).

Fix: HX is reset low by an nfet on BUSYN as soon as the latch clears. That
is two gates before the precharge pfet turns on, so HOLD's rise finds HX
firmly held. The receiver is a plain inverter on HOLD with a feedback pfet
from HXB that latches HX high once HOLD crosses the trip. Every logic and
timer pull-down returns to VQ, so a node may pass a rail by up to 0.1 V.

Figures: ``signoff sim signoff/pixel.toml stress --corner ff_cold --samples 0``
on the schematic at 659e6ec. HX peaks at 1.982 V and KRAMP at 2.001 V,
against 2.29 V and 2.22 V before. The worst recharge devices are now xmn12
and xmp12 at 2.001 V (driven by DET) and xmns at 1.999 V, against 2.291 V.


RCH timer kicked by its own gate
--------------------------------

Cause: the RCH ramp was discharged by a long nfet whose gate was switched.
Its gate edge and channel charge lifted KRAMP to 2.22 V at ff_cold as RCH
started.

Fix: the timing nfet keeps its gate at VDD and is switched at its source. Its
source is held at VDD between events, so the timer starts from the same state
after any idle time. The drain share of the channel charge that forms when
the ramp starts scales with L squared at a given slope. The channel is now
L = 1.3 um, and Crch is 4.8 um x 4.8 um.

Figures: same stress run, KRAMP peaks at 2.001 V.


Photon late in RCH missed at the fast corners
---------------------------------------------

Cause: with the timing nfet at L = 2 um, RCH tracked the supply more steeply
than the recharge itself. At ff_cold RCH lasted 0.98 ns and OUT fell 8 ps
after RCH ended, so the photon 0.15 ns before the end of RCH gave no edge.

Fix: a shorter timing channel (L = 1.3 um) tracks Mr's drive more closely,
and Crch was scaled for the fast corners.

Figures: ``signoff sim signoff/pixel.toml train --corner ff_cold --samples 0``:
count_errors 1 at L = 2 um, 0 after the change. The train bench gives
count_errors 0 at all five corners at 647e57c.


Time step stalls on weakly held nodes
-------------------------------------

Cause: three separate crawls were met, each on a node that sat between its
rails while a neighbour moved. During the hold-off ramp HX was held low only
by the input nfet, whose gate-drain capacitance coupled the ramp into it, so
HX sat 60 to 75 mV below its rail near the trip. With the timer driven from
HX itself, its gates sat half on while HX crossed. After a re-arm, a slow
recovery of KRAMP left KX between the rails while DET set the latch.

Fix: HX is regenerated by its own inverter and feedback pfet, the timer takes
HXC from a second inverter, and the RCH ramp is recharged by a wider pfet
(W = 1 um) so KX is clean when the pixel re-arms.

Figures: hand-run copies of the event bench (decks built from the sign-off
run folders, same options). A history deck at tt stalled 1.6 to 2.6 ns after
a photon 0.5 us after the first (over 60 s on 1 ns), and the ff_cold run
stalled on the photon just after the longest dead time. At 659e6ec the event
bench finishes at tt (40 s), ss_cold (30 s), ff_cold (36 s) and ff_hot
(64 s, beside another run). A pull-up starved from VBP made the ss_hot single
event take 29 s against 13 s with that gate tied off, and the ff_hot run
crawled with it, so the receiver no longer uses VBP. At ss_hot the time step
still collapsed about 1.8 ns after onset, and the run did not finish in
7 minutes. The chatter there was on VS (about 40 uV from step to step, on its
0.997 V plateau), VBP, VBQ and DETN while Mc was in weak inversion, and a
keeper on HX made it worse. Once the discriminator returned to VQ and Mc
became a low-Vt device (see "Discriminator on VQ" below), VS's plateau moved
and the ss_hot run finished in under 7 minutes on the schematic
(``signoff sim signoff/pixel.toml event --corner ss_hot --schematic``). The
30 mismatch samples at tt gave figures for every sample, with dead-time
sigma over mean of 1.36 % and trigger-delay sigma of 1.89 ps on the
schematic (``signoff sim signoff/pixel.toml event --corner tt --schematic
--samples 30``).


Hold-off against history
------------------------

Cause: the hold-off copy's source node nstarve creeps up over microseconds
after each event (0.19 V in a burst against 0.58 V after a long idle at tt),
and VBN moves by less than 1 mV. In the first circuit the RCH timer also
started from a gate-switched state, and a slow recharge of KRAMP held the
latch's reset when a photon came just after re-arm, which delayed the next
hold-off by up to 0.4 ns.

Figures: the event bench runs seven events (a settled start, then 0.5 us, and
gaps of 50, 10, 2, 0.5 and 0.5 ns after each dead time) and prints the
largest dead time. At 659e6ec on the schematic at tt, the onset-to-RCH time
moves by 0.28 % over that history and the dead times lie within 6.31 ns to
6.32 ns. The 4.0 ns against 2.8 ns of the first stress calibration runs was
not reproduced. Those runs place RCH from a 1 ns print step.


Discriminator on VQ
-------------------

Cause: with VDD at 1.98 V, the discriminator's stages, returning to VSS,
left DETN, DET and OUT no room for overshoot. Moving Mn1, Mn2 and Mn3 to VQ,
with Mp0's gate on VQ, raised the input trip by 0.1 V against VS's plateau,
and the trigger delay at ss_cold rose from 286 ps to 381 ps on the schematic.

Fix: Mc is a low-Vt device (nfet_01v8_lvt, same size), which lifts the VS
plateau by about 0.1 V. The trigger delay at ss_cold fell back to 287 ps on
the schematic, and Mc's drain-source voltage during the quench falls by as
much.

Figures: ``signoff sim signoff/pixel.toml event --corner ss_cold,tt
--schematic --samples 0`` before and after the change.


Anode dip during the plate's return
-----------------------------------

When BUSY fell after an injection, the plate ramped from VDD back to VQ and
drew its current (about 9 uA at tt and 14 uA at ff_cold) out of the anode
through C_inj. Only Mq, conducting in reverse, sourced it, so the anode and VS
fell about 0.2 V below VQ and Mc saw 2.09 V gate-drain. In the stress run at
ff_cold the lowest anode was -0.112 V and the lowest VS -0.110 V, at the
injections at 9.24 us and 9.39 us.

The injector now closes a path from VQ into the anode for the return only. A
cascode nfet with its gate at VDD (it stands the anode's 2.6 V like Mc) sits
over an nfet driven by RET, which is high from the release of P until the full
plate hold closes. RET never rises while BUSY is high, so the path cannot
stand in for the pixel's own recharge.

The first version of this path was not enough on its own. The plate hold
(150 Ohm) closed as soon as the plate crossed the PLB trip and pulled the last
0.56 V of the plate down in about 0.4 ns, about 175 uA through C_inj, which
the path could not follow. The anode still fell to -0.062 V at ff_cold
(9.237 us). The hold now closes in two steps. HOLD closes a soft hold
(W = 0.42 um, L = 2 um), and the full hold follows through HS once HOLDN has
fallen through a starved inverter into a 35 fF MIM capacitor, about 4 ns later
at ff_cold. With a delay of about 1 ns (L = 4 um, 20 fF) the full hold still
caught the plate at 0.25 V and the anode fell to 0.031 V.

Figures (stress bench, signoff sim signoff/pixel.toml stress --samples 0,
lowest level between 9.0 us and 9.6 us):

=========  ==============  ==========  ===========
Corner     Cell            Anode (V)   VS (V)
=========  ==============  ==========  ===========
ff_cold    before          -0.112      -0.110
ff_cold    one-step hold   -0.062      -0.057
ff_cold    two-step hold   0.072       0.072
ff_hot     two-step hold   0.070       0.071
tt         two-step hold   0.077       0.077
ss_hot     two-step hold   0.081       0.081
ss_cold    two-step hold   0.081       0.081
=========  ==============  ==========  ===========


Injector overshoot at a 1.98 V supply
-------------------------------------

At ff_cold the injector's worst device was the latch's top nfet xmpx_n1 at
2.29 V drain-source, 1.06 us into the stress run. BUSY fell at the end of the
power-up, RSTB turned px_n2 off, and its channel charge pulled the floating
stack node PXN to -0.31 V. Many other injector devices reached 2.04 V to
2.17 V through Miller overshoot of logic nodes at a 1.98 V supply, and FIRE,
driven through 1 kOhm, undershot to -0.021 V because it drove several gates
with stack nodes under them. Note that VDD itself peaks at 1.982 V at ff_cold,
so a device that spans VDD and VSS is already over.

The changes, each followed by the stress bench at ff_cold, were as follows.

1. Every nfet pull-down of the logic returns to VQ (bodies stay on VSS), so
   the logic swings 1.88 V. Every stack node has a tie to its gate's output
   that is on whenever the device between the node and its rail is off. FIRE
   drives one nfet, whose drain reaches its load through a cascode with its
   gate at VDD, and a weak pfet with its gate on VQ pulls that node up, so no
   device spans FIRE and VDD. The PLB pull-up's gate moved from the plate to
   VQ, since the plate's kick at each avalanche coupled onto PLB. The return
   path's delayed HOLD used two L = 1 um inverters. Worst injector device
   xmholdd_p, 2.180 V, because the long inverters' gate capacitance coupled
   each input edge onto their weakly driven outputs. Every other logic node
   stayed within the rails' headroom, and FIRE's undershoot fell to -2.5 mV.
2. The long inverters were replaced by a starved inverter (a long nfet that
   stays on, under a short switch) into a MIM capacitor. Worst device
   xmrstb_p3, 2.023 V gate-drain, because FIREB's fast fall kicked RSTB to
   -0.044 V while both of its pull-downs turned off.
3. FIREB's pull-down was slowed (W = 0.42 um, L = 0.25 um). Worst device
   xmdly4_n, 2.016 V, because at every optical event ACC fell, the SETB stack
   nodes were tied up to SETB, and their swing under setb_n2's gate lifted
   FIREDB 0.13 V over VDD.
4. ACC was moved to the top of the SETB stack, so its stack nodes stay high
   while FIRE is low. Worst injector devices xmbusyb_p at 2.002 V and
   xmsetb_p2 at 1.996 V (FIREDB kicked to -0.014 V by DLY3's fall in the
   second FIRE pulse 2 ns after the first).
5. The last delay stage was made a standard inverter. xmsetb_p2 fell below
   1.98 V, and xmfireb_n reached 1.9805 V (FIREB lifted over VDD by the RSTB
   and ACCB stacks swinging under its gates at an optical event).
6. FIREB's pull-up was widened to W = 2 um. Worst injector devices xmbusyb_p
   at 2.005 V, xmsetb_n1 at 1.995 V (SETN1 lifted to 2.10 V by FIREDB's
   faster rise in the double FIRE pulse) and xmpx_n2 at 1.981 V.
7. The SETB stack was narrowed to W = 0.65 um and the PX pull-downs to
   W = 0.42 um, to cut the coupling into their stack nodes. Every injector
   device but the BUSY receiver stayed under 1.98 V. The BUSY receiver's pfet
   reached 2.015 V gate-source, because BUSY, driven by the recharge cell's
   nfet to VSS, undershot to -0.038 V when it fell, and VDD peaks at 1.982 V.
8. BUSY now has a receiver like FIRE's (input nfet, cascode with its gate at
   VDD, weak pfet with its gate on VQ). It draws a few uA only while BUSY is
   high. The idle bench at tt keeps BUSY low throughout and read 1.278 uA.

Figures after the last step (stress bench, signoff sim signoff/pixel.toml
stress --samples 0; the whole pixel's peak is set by the core's receiver HX,
which is outside the injector):

=========  ======================  ================  ===============
Corner     Worst injector device   Its peak (V)      Pixel peak (V)
=========  ======================  ================  ===============
ff_cold    xmp_n1 (gate-source)    1.976             2.29
ff_hot     xmp_n1 (gate-source)    1.962             2.283
tt         xmp_n1 (gate-source)    1.814             2.087
ss_hot     xmrg_n (drain-source)   1.651             1.862
ss_cold    xmp_n2 (gate-drain)     1.646             1.905
=========  ======================  ================  ===============

No injector device is over the limit at any corner, so no residue is left in
the injector. Its margin at ff_cold is about 4 mV, in the SR latch while P is
set.

Note that the stress post-script's lowest anode, VS and plate cover the whole
run. With the dip gone, they now come from the start of the run, before the
supply ramps, so the test-mode figures in the first table were taken from the
raw files between 9.0 us and 9.6 us.


Self-test with the revised injector
-----------------------------------

The selftest bench (signoff sim signoff/pixel.toml selftest --samples 0) was
run with the final injector at tt, ff_cold, ss_hot and ss_cold. Every run counted 100
of 100 and passed, with no "time reversal" error.

=========  ==========  ======  ====================  ===================
Corner     detected    pass    optical / injected    difference (%)
=========  ==========  ======  ====================  ===================
tt         100         1       6.026 / 6.097 ns      1.17
ff_cold    100         1       5.218 / 5.166 ns      1.00
ss_hot     100         1       7.807 / 7.841 ns      0.43
ss_cold    100         1       7.984 / 8.065 ns      1.02
=========  ==========  ======  ====================  ===================


Dead recharge and the self-test
-------------------------------

With Mr removed from a copy, the selftest bench used to print nothing,
because the optical reference never restores its anode and the bench printed
only complete runs. The bench now prints detected and pass whenever the logic
has finished, and the dead-time comparison only when both dead times were
measured. ``make dead-recharge`` builds the copy under build/dead_recharge
from the patch tests/cases/dead_recharge.patch, which deletes Mr alone, runs
the selftest bench there at tt and fails unless the copy reads pass = 0.

The premise that such a pixel keeps BUSY high does not hold. Mq, the sink on
VBQ, discharges VS and, through Mc, the anode, so DET and then BUSY fall about
27 ns after an injection at tt (109 ns after the optical photon). Every FIRE
of the self-test, 80 ns apart, then finds BUSY low, so the copy counts 100 of
100. The recorded run of ``make dead-recharge`` at tt, with the final
injector, printed detected = 100 and pass = 1, skipped the dead-time
comparison (the optical anode never restored), and measured BUSY falling
26.6 ns after the third injection. Its ten "time reversal" errors of the
Icarus shim void the run's rows in signoff. A run of the copy with the former
injector and bench printed no verdict, but its outputs decoded to the same
100 hits and PASS high. The target now fails on such a result, so this case
is a listed miss.

The self-test now samples OUT on the falling clock edge 15 ns after each
FIRE rises, through a two-flop synchronizer, and a window whose OUT is still
high there is late and clears PASS. A development run of the copy's event
on its schematic put OUT's width after an injection at 21 ns (ff_cold) to
33 ns (ss_cold), against 6 ns to 9 ns for the product, so the 15 ns sample
separates them at every corner. ``make dead-recharge`` then read
detected = 100 and pass = 0 at tt, with the copy's core as a schematic since
the drawing still holds Mr, and signoff judged the copy's selftest_detected
met and selftest_pass missed. The selftest bench lists the optical restore
measures as may_fail, so that a copy whose anode never restores still gives
its verdict. The co-simulation test holds the check with a
stand-in pixel whose OUT stays high for about 23 ns.

The copy's run is also slow: about 12 minutes at tt against about 5 for the
product. The restart after the first RCH leaves VS floating near 1.18 V (Mc is
off and Mq is in saturation), and from 36 ns the time step falls to about
1e-15 s while VS chatters by 6 mV. Runs of the copy's deck stopped at 36 ns
and 37 ns took 2.5 s and 55 s. The crawl comes and goes with small changes at
the anode: the former injector reached 40 ns in 3.4 s, the return path's
cascode at W = 0.42 um instead of 2 um reached 37 ns in 4.2 s, and the
injector without the return path had not reached 37 ns after 90 s. The cause
is the weakly held VS of a pixel without Mr, not the return path, and it
belongs with the stalls at weakly held nodes.


Dead recharge at every corner
-----------------------------

With the VBQ diode on VQ, the sink's current is set again (see "Device
stress with every nfet source on VQ"), and a stronger sink would let the
copy without Mr pass. ``make dead-recharge`` now runs the copy's selftest
bench at the five corners listed in DEAD_RECHARGE_CORNERS (two at a time)
and fails unless every corner reads pass = 0. Its run at 8e4f3e4 took about
31 minutes and rejected the copy at every corner.

=========  ==========  ======  ==================================
Corner     detected    pass    BUSY falls after the injection (ns)
=========  ==========  ======  ==================================
tt         100         0       32.9
ss_cold    50          0       48.0
ss_hot     50          0       54.2
ff_cold    100         0       22.2
ff_hot     100         0       34.1
=========  ==========  ======  ==================================

The last column is the bench's injected event, from onset_injected and
tbusy_injected. At tt and at the fast corners every window sees its OUT
edge and is marked late at the 15 ns sample, and at both slow corners only
every second window sees an edge. The closest corner is ff_cold, where BUSY
falls 22.2 ns after the injection against the sample 15 ns after FIRE. The
run at ff_hot printed one
"time reversal" error of the Icarus shim, which voids that corner's rows in
signoff but not the verdict that the target reads from the log.

The target was run again at b8bc178, with the long hold-off's switch Mqs in
series with the sink and the VBP mirror nfet at the bias diode's geometry,
which feeds the VBQ diode. It rejected the copy at every corner.

=========  ==========  ======  ==================================
Corner     detected    pass    BUSY falls after the injection (ns)
=========  ==========  ======  ==================================
tt         100         0       33.8
ss_cold    50          0       49.2
ss_hot     50          0       55.7
ff_cold    100         0       22.7
ff_hot     100         0       31.3
=========  ==========  ======  ==================================

The later changes of the long block's sampler and timer, of Crch and of the
latch buffer do not touch the sink's path, and the target was not run again
after them.


Probes into the drawn core
--------------------------

The benches first reached the pixel through a fixture subcircuit, which held
the pixel subcircuit, which held the core. With the core's layout in the
configuration, signoff substitutes the flat extraction for quench_core and
maps a probe such as ``v(xcore.xrecharge.rch)`` to the extracted net
``xcore.xrecharge_rch``, but only for an instance at the deck's top level. A
probe three levels down found no vector and voided the run. The fixture is
now a plain include that places the SPAD, the sources and the pixel's three
blocks at the top level, connected as in ``cells/pixel.spice``, and a test
holds the two connections equal.


Drawn core
==========


Wiring capacitance of the drawn core against the dead time
----------------------------------------------------------

The schematic carried 1 fF of estimated wire on each inner net of the core.
The extraction of the drawn core gives several times that on the timing
nodes, and the dead time grows with it, because the hold-off and RCH times
scale with the total capacitance on HOLD and KRAMP, and the busy latch
releases through weak W = 0.5 um pull-downs into long nets (HELD, KX, HXC,
BUSYO).

The first drawing, one row with the devices in netlist order, gave 15.6 ns at
tt (trigger delay 225 ps, 2.30 pJ). Placing the devices in signal order with
their gate pads level gave 10.12 ns (195 ps, 1.34 pJ). Folding the core into
two rows that share the gate channel, with the upper row ending over the
lower one so that the loop from the latch through the timer back to the
latch stays short, gave 9.34 ns at tt and 12.27 ns at ss_cold. Packing the
shared channel from both sides, so that each net's track lies near the row
that holds most of its gates, gave 8.71 ns at tt and 11.49 ns at ss_cold.
Sharing tap ring sides between neighbours changed little (8.82 ns and
11.51 ns). The schematic without wire loads gives 5.71 ns at tt, 7.42 ns at
ss_cold and 7.29 ns at ss_hot.

The drawing as committed gives these figures, so core_dead_time is missed at
both slow corners.

=========  ===============  ==================
Corner     Dead time (ns)   Trigger delay (ps)
=========  ===============  ==================
tt         8.81             183
ss_cold    11.49            300
ss_hot     11.06            245
ff_cold    7.47             147
ff_hot     7.43             146
=========  ===============  ==================

In that drawing, the extracted wiring is 7.5 fF on HOLD, 6.7 fF
on KRAMP, 13.8 fF on HELD, 11.6 fF on HXC, 9.1 fF on KX and 10.5 fF on VS,
of which 4.9 fF is the isolated p-well's junction to the deep n-well. Two
hand-run copies of the ss_cold run of the shared-ring drawing show where the
time goes: with the wiring capacitors on HOLD and KRAMP removed, the dead
time falls from 11.51 ns to 9.19 ns, and with those on the latch, receiver
and RCH logic nets removed it falls to 9.17 ns. The layout alone does not
close the row. Chold and Crch must be reduced by about the wiring that
extraction adds to HOLD and KRAMP, and the latch release path needs stronger
drive, in the recharge cell.

Figures: ``signoff sim signoff/core.toml core_event --corner CORNER --samples 0``
on each drawing, and ``--schematic`` for the schematic. The sensitivity runs
are copies of build/signoff/sim_ss_cold/spec/core_event/ss_cold with the
capacitors of the named nets deleted from cells.spice.


Contact rows of abutted tap rings
---------------------------------

Transistors of one kind placed with their tap rings on one line gave 57
licon.2 errors (KLayout and Magic), because each generated ring spaces its
contacts from its own corners and two rings of different heights fall off
each other's pitch. Rings were first kept 0.5 um apart. They now share a
side, and the device on the right is generated without contacts on its left
side (glc 0), which passes DRC.


Generator cells drawn twice
---------------------------

The device generator names each cell by a six-character hash of its
parameter values. Dropping the right-hand ring contacts (grc 0) made a
W = 2 um pfet hash to the same name as a W = 1 um pfet, so the generator
drew both devices into one cell. DRC failed on 34 rules and LVS found 8 pfets
where there are 24. Dropping the left-hand contacts (glc 0) gives no
collision among the core's devices, and the script now stops when one cell
name serves two parameter sets.


MIM capacitor spacing to metal3
-------------------------------

The top plate of Chold and Crch is reached on metal4 and brought down at a
metal3 island. With the island 0.4 um off the bottom plate, DRC reported
capm.2b_a (bottom plate to metal3, 1.2 um) and capm.11 (MIM to unrelated
metal3, 1.34 um). The island sits 1.6 um off the plate's edge, the bottom
plate is reached off its via3 column, and the risers keep 1.6 um from every
capacitor. The generator refuses a side under 2 um, so Chold (1.5 um) is
drawn with its wmin and lmin lowered to 1 um, which passes the kit's rules.


Deep n-well and the n-wells around it
-------------------------------------

The upper row first started right of the cascode's deep n-well ring, and
Magic reported nwell.7 (deep n-well to n-well, 4.5 um) against the upper
row's first pfet well, 3.7 um away diagonally. The upper row now starts
4.8 um right of the deep n-well. A pfet of the upper row that steps past a
gate of the lower row can leave a gap under 1.27 um to its neighbour's well
(nwell.2a), so neighbouring pfet wells are bridged.


Deep n-well junctions in the extraction
---------------------------------------

Magic's SKY130 extraction has no device for the p-well to deep n-well or the
substrate to deep n-well junction. It gives them as plain capacitance
(4.9 fF from VS to VDD in the drawn core, and the deep n-well's share of the
VDD to VSS capacitance), with no leakage and no bias dependence. The
estimated parasitic diodes XDwell and XDdeep are deleted from the schematic,
since LVS would find them missing in the layout.


Folding the core into separate nfet and pfet rows
-------------------------------------------------

The first compact drawing put the nfets and the pfets in rows of their own,
six rows in three pairs, each pair facing its gates into a shared channel
and its drains outward. Every inverter output then had a drain in both outer
channels of its pair and a riser across the pair, and the channels grew to
a dozen tracks, so the straps grew long. The extracted wiring rose instead of
falling, to 9.5 fF on HOLD, 13.0 fF on KRAMP, 22.1 fF on HELD, 15.6 fF on HXC
and 16.9 fF on KX (213 fF over the seventeen inner nets, against 112 fF in
the strip). Four rows in two such pairs gave 177 fF, and two mixed rows
without tap rings gave 121 fF.

A least-squares fit of the extracted wiring of every inner net against its
drawn lengths gives about 0.13 fF per um of metal2 track, 0.17 fF per um of
metal1 strap, 0.09 fF per um of metal3 riser and 0.39 fF per terminal. The
straps cost most, because they cross the tracks of their channel and run
beside the strap of the same device's other terminal.

The core is now drawn in two pairs of rows whose drains and sources face the
channel between the nfet and the pfet row. An nfet and a pfet with one gate
net stand in one column and share a poly gate across that channel, with one
gate contact facing outward, so an inverter's output lands on one track and
its input needs one strap. The keepers are stacked in the same way beside the
deep n-well, where no pfet may stand.

Figures: ``signoff extract signoff/core.toml quench_core`` and a sum of the C
lines of build/extracted/quench_core.spice per net, on each drawing.


Straps of the two rows of a channel
-----------------------------------

A channel is packed from both sides, and a net that both rows bring takes a
track between the two groups. Where a strap from the lower row and a strap
from the upper row came within 0.4 um of each other and went to two such
nets in the wrong order, they overlapped. The stacked keepers shorted k1, k2,
k3 and VQ together this way (LVS found 35 nets for 36), and two neighbouring
devices of the first pair gave 12 met1.2 errors (Magic) and one m1.2 error
(KLayout). The shared nets of a channel are now ordered so that the net of
the lower strap takes the lower track, the keepers name their terminals so
that the straps of a column meet on one net, and pads of one track that stand
closer than 0.45 um are merged.


Tall devices and their gate tracks
----------------------------------

The cascode Mc is taller than its row, and the channel below it carried a
track across the device. Its gate strap ran from the contact to that track
over its own drain and source strips, and LVS found ANODE and VDD shorted.
A device wider than 2.5 um now reaches out of its row into its gate channel,
and its gate takes a track beyond the device. The same holds for Mp21.


Straps narrower than their vias
-------------------------------

Straps of 0.17 um instead of 0.26 um cut the overlap with the tracks they
cross. Narrowing the tracks to 0.26 um as well gave 400 via2.4a errors, and
straps without their own pads gave 968 via.5a errors (Magic). Tracks stay
0.3 um wide, and each via1 has a metal1 pad of 0.26 um by 0.32 um.


Capacitors near the tracks
--------------------------

Moving Crch into the nfet row put the nearest track of its gate channel
between the plate's metal3 island and the bottom plate, and the plate's via
on that track stood 0.95 um off the bottom plate (capm.2b_a in KLayout,
capm.11 in Magic). Each capacitor now stands 1.3 um inside its row, the
island 1.6 um off the plate's edge, and the strap beyond the via is short.
The island alone then broke met3.6 (0.17 um2), so it is drawn 0.5 um square.
A riser clearance of 0.8 um from a capacitor gave capm.2b_a and capm.11, and
1.25 um passed without changing the wiring, so the risers keep 1.6 um.


Dead time against the wiring of each net
----------------------------------------

Copies of the ss_cold run with the wiring capacitors of one net scaled by 1.5
show which nets set the dead time. HOLD adds about 0.2 ns per fF, KRAMP
0.14 ns, HX 0.12 ns, KX 0.07 ns, HXC 0.05 ns and HELD 0.03 ns. Removing the
wiring of HELD entirely gave 2.25 ns less, far more than its slope, so the
latch has a threshold there. Moving the gate contacts of the hold-off
receiver, its second inverter and the RCH receiver to the nfet side of their
pair, with Chold and Crch in the nfet row, took the dead time at ss_cold from
10.13 ns to 9.78 ns. Swapping the drain and the source of Mn20 and Mp20
alone, with HOLD and HX unchanged within 0.1 fF, took it from 10.13 ns to
10.57 ns, so the coupling between the receivers' inputs and outputs matters
as well as their totals.

Figures: copies of build/signoff/core.sim.core_event/spec/core_event/ss_cold
with the capacitors of the named net scaled in cells.spice, and ``signoff sim
signoff/core.toml core_event --corner ss_cold --samples 0`` on each drawing.


A port without devices
----------------------

The reworked recharge block no longer uses VBP, but the port stays on
quench_core. The script labelled each port on its net's first track, found
no track for VBP and stopped. A port that no device uses now gets a metal2
pad of its own below the core, and LVS matches with VBP unconnected.

Figures: ``make layout`` and ``signoff extract signoff/core.toml quench_core``
at f7f3f26.


The reworked recharge block on the extraction
---------------------------------------------

Cause: drawn as it came, the reworked block gave a dead time of 11.85 ns at
ss_cold on the extraction against 8.08 ns on the schematic (trigger delay
367 ps against 287 ps). Its logic runs on 0.42 um to 0.5 um devices whose
gates carry 2 fF to 3 fF, and each logic net carries 5 fF to 9 fF of wiring.
A one-event copy of the ss_cold run, timed edge by edge, put the extra time
in every stage. From onset to HELDB the time grew from 0.74 ns to 1.49 ns,
from HELDB to HX (the hold-off ramp) from 3.48 ns to 4.80 ns, from HX to HXC
from 0.28 ns to 0.65 ns, the RCH timer from 2.98 ns to 3.80 ns, and from KX
to BUSY falling from 0.59 ns to 1.13 ns.

The same copy, with one size changed at a time, gave these steps: Chold from
1.5 um to 1 um, -0.61 ns; Crch from 4.8 um to 4.3 um, -0.52 ns; Mp30 from
1 um to 2 um, -0.32 ns; Mn10, Mp12, Mp13 and Mn54 doubled, -0.29 ns; Mn12
and Mn50 doubled, -0.25 ns together with Mn21 and Mp24 doubled; Mst from
1.26 um to 1.5 um, -0.70 ns. Doubling Mp51 saves only 0.10 ns and would
release the precharge pfet earlier, so it was left. Chold is at the
smallest side that the rules allow, and the receiver's 1 um2 input gates
and the wiring carry most of HOLD, so the hold-off is shortened by the
copy's current.

Fix: Chold 1 um x 1 um; Mst W = 1.8 um (about 12 uA at tt against 8 uA);
Mn10, Mn12, Mn50, Mn54 and Mn21 at 1 um; Mp12, Mp13, Mp24, Mp30 and Mpk at
2 um. Crch stays near its size (see below).

Figures: ``signoff sim signoff/core.toml core_event --corner ss_cold
--samples 0`` at f7f3f26 and with ``--schematic``; the sensitivity runs are
copies of its run folder with the sizes changed in cells.spice.


Photon late in RCH at ff_cold with a smaller Crch
-------------------------------------------------

Cause: with Crch at 4.3 um the photon train counted one error at ff_cold.
RCH lasted 1.11 ns there and OUT fell 90 ps after RCH ended, so the photon
0.15 ns before the end of RCH gave no edge. At ss_cold RCH lasted 3.35 ns,
three times as long, while the discriminator's release grows less between
the corners. On the extraction the discriminator is also slower to release:
at ss_cold VS is back at VQ 2 ns after RCH starts, and DETN, pulled up by
its starved pfets into 4.6 fF of wiring, takes about 1.3 ns more, so DET
fell 0.13 ns after RCH ended where the schematic had it 0.7 ns before. A
shorter timing channel (Mnk at L = 1 um) narrowed the ratio of RCH between
ss_cold and ff_cold only from 3.0 to 2.9.

Fix: Crch is 4.9 um x 4.9 um, and the dead time is taken from the hold-off
instead. OUT now falls 110 ps before RCH ends at ff_cold. At ss_cold RCH ends
0.50 ns after OUT falls, which costs about that much dead time there.

Figures: ``signoff sim signoff/pixel.toml train --corner ff_cold --samples 0``
with Crch at 4.3 um (count_errors 1) and at 4.9 um (0); the RCH lengths
from copies of the ss_cold and ff_cold run folders with Mnk's length
changed.


Hold-off after close events with a faster hold-off
--------------------------------------------------

Cause: with Mst at 1.6 um and Crch at 4.8 um, the event bench's history
gave 9.74 ns at ss_cold for the events that follow their predecessor by
0.5 ns, against 9.37 ns for the first event, and the time from onset to RCH
moved by 7.6 % over the history. The dead time had become short against the
time that Mpk, at 1 um, takes to bring Crch back over the receiver's trip,
and the latch can set again only when KX falls.

Fix: Mpk at 2 um. The history now moves the hold-off by 0.73 % at ss_cold.

Figures: ``signoff sim signoff/core.toml core_event --corner ss_cold
--samples 0`` with Mpk at 1 um and at 2 um.


RCH timer beside the RCH gate
-----------------------------

The upper pair first ran keeper, RCH gate, timer and hold-off from left to
right, so HXB crossed the timer and its 4.8 um capacitor to reach the RCH
gate. With the timer (Crch, Mnk, Mn30 and Mp30, Mpk, Mnj and Mpj) ahead of
the RCH gate, the wiring fell on HXB from 9.2 fF to 7.5 fF, on KX from 9.2 fF
to 7.0 fF, on KRAMP from 10.2 fF to 9.2 fF and on RCH from 6.7 fF to 6.0 fF,
and the dead time at ss_cold from 9.09 ns to 8.95 ns.

Figures: ``signoff extract signoff/core.toml quench_core`` and ``signoff sim
signoff/core.toml core_event --corner ss_cold --samples 0`` on both orders.


Precharge pfet past its rating at ff_cold
-----------------------------------------

Cause: with the faster hold-off copy, HOLD reaches ground before the latch
clears. When a photon late in RCH clears the latch at ff_cold, BUSYN rises
and kicks HELDB to 2.075 V through its weak pull-up, while HOLD sits at
0.03 V, so the precharge pfet Mph saw 2.042 V from gate to drain (stress run
at 7425.25 ns). With Mst at its former 1.26 um, HOLD was still at 0.19 V
there, Mph stayed under 2.005 V, and the dead time at ss_cold was 10.33 ns.
Most of the kick came through 0.66 fF of wiring between BUSYN and HELDB,
which ran side by side from the latch buffer in the lower pair to Mph and
Mn24 in the upper pair.

Fix: the latch buffer (Mn50, Mp50, Mn51, Mp51) stands in the upper pair
beside Mph. The coupling fell to 0.28 fF, HELDB to 2.056 V and Mph to
2.014 V, and the dead time at ss_cold from 9.07 ns to 9.01 ns, while HELD
grew from 7.5 fF to 9.8 fF and the core from 34.6 um x 30.0 um to 37.2 um x
30.5 um. The residue is open. HELDB overshoots by 0.1 V even where HOLD is
high, and at ff_cold the stress rows are missed on the extraction by the
injector and the bias mirror as well (2.00 V to 2.06 V, also before the
retune).

Figures: ``signoff sim signoff/pixel.toml stress --corner ff_cold --samples 0``
on the extraction at 3b25389 and at 984c9dd, on a copy of 3b25389 with Mst
at 1.26 um, and on a copy of f7f3f26 (before the retune).


The retuned core as committed
-----------------------------

The core measures 37.2 um by 30.5 um. DRC is clean in both decks, LVS
matches, and the planted narrow recharge switch is caught by LVS
(``signoff run signoff/core.toml --only lock,drc,lvs,pex,faults``). The
extracted wiring is 5.7 fF on HOLD, 9.3 fF on KRAMP (most of it the fringe
of the 4.9 um capacitor), 6.7 fF on HX, 5.4 fF on HXC, 7.3 fF on KX, 9.8 fF
on HELD and 10.1 fF on VS, and 104.7 fF over the 23 inner nets.

=======  ==============  ============  ===========  ============  ===================================
Corner   Dead time (ns)  Trigger (ps)  Energy (pJ)  Count errors  Hold-off, normal and restarted (ns)
=======  ==============  ============  ===========  ============  ===================================
tt       6.47 (4.57)     201 (168)     1.19 (0.85)  0 (0)         3.87, 4.64 (2.54, 2.93)
ss_cold  9.01 (6.43)     368 (287)     0.97 (0.69)  0 (0)         4.67, 6.12 (3.03, 3.74)
ss_hot   8.88 (6.46)     275 (220)     0.98 (0.71)  0 (0)         4.15, 5.39 (2.73, 3.34)
ff_cold  5.27 (3.66)     164 (141)     1.44 (1.03)  0 (0)         3.79, 4.32 (2.53, 2.73)
ff_hot   5.29 (3.72)     160 (137)     1.67 (1.23)  0 (0)         3.46, 3.94 (2.30, 2.53)
=======  ==============  ============  ===========  ============  ===================================

Each figure is from the extracted core, with the schematic in parentheses.
The hold-off figures are the photon train's. The history moves the hold-off
by 0.4 % to 0.7 %. At ff_cold OUT falls 110 ps before RCH ends. Over the 30
mismatch samples at ss_cold the dead time has a sigma over mean of 0.96 %
and reaches 9.16 ns, and the trigger delay has a sigma of 14.1 ps and
reaches 398 ps. At tt, run on 3b25389, the figures are 0.96 % and 2.0 ps.
Every sample gave figures. The trigger delay at ss_cold is 368 ps on the
extraction against 287 ps on the schematic, and the retune did not change
it. The extra delay comes from the wiring on VS (10.1 fF, of which 4.9 fF is
the p-well junction to the deep n-well) and on DETN (4.7 fF), and the margin
to 400 ps is thin.

Figures: ``signoff sim signoff/core.toml core_event --corner CORNER --samples
0`` and ``signoff sim signoff/pixel.toml train --corner CORNER --samples 0`` at
984c9dd, each also with ``--schematic``; ``signoff sim signoff/pixel.toml event
--corner CORNER --samples 0`` gave the same figures as core_event at 3b25389;
``signoff sim signoff/pixel.toml event --corner CORNER --samples 30`` for the
mismatch.


The core with the long hold-off
-------------------------------

The device table now holds 156 transistors and three MIM capacitors in four
pairs of rows. The lower two pairs keep the quench, discriminator and
recharge devices, with the sink and keeper switches Mqs and Mks beside the
keeper, the timer's hold devices Mpw and Mtw beside its switch, and Mn42 and
Mt42 in the RCH gate. The long hold-off block fills the upper two pairs. The
lower of them holds the BUSY delay and buffer, the sampling window, the
precharge gate, the sink gate, the START gate, the code inputs and the
sampled bits, and the upper one holds the unit selection, the current units,
the ramp with its receiver and the EXTEND gate. Because every name in the
drawing is flat, the block's devices carry an L before their schematic names
and its stack nodes an l. The two widest devices, Mp42 (W = 12 um) and Mnw
(W = 8 um), stand at the right end of the bottom row, so they reach into the
bottom channel beside the cascode and Mn1 and leave the channels between the
pairs alone.

The core measures 59.4 um by 64.4 um (3824 um2), against 37.2 um by 31.6 um
without the long hold-off. DRC is clean in both decks, LVS matches, and the
extracted wiring is 506 fF. These are the figures of the extraction, with
the schematic in parentheses.

==========================  ==============  ==============  ==============
Figure                      tt              ss_cold         ff_hot
==========================  ==============  ==============  ==============
Dead time, code 0 (ns)      6.59 (4.55)     9.27 (6.46)     5.39 (3.70)
Trigger delay (ps)          196 (166)       321 (257)       162 (139)
Energy (pJ)                 1.54 (0.95)     1.24 (0.76)     2.21 (1.39)
Dead time, code 1 (ns)      28.02 (21.15)   38.33 (27.61)
Dead time, code 2 (ns)      59.97 (51.49)   78.42 (63.34)
Dead time, code 3 (ns)      125.58 (98.91)  153.49 (116.93)
==========================  ==============  ==============  ==============

The energy at ff_hot and the long codes at ss_cold miss their rows on the
extraction. Both are open (see below).

Figures: ``signoff run signoff/core.toml --only lock,drc,lvs,pex``, ``signoff
sim signoff/pixel.toml event --corner CORNER --samples 0`` and ``signoff sim
signoff/pixel.toml holdoff --corner CORNER --samples 0`` at 4cf8856, each
also with ``--schematic``.


Long hold-off nets that switch at every event
---------------------------------------------

Cause: the first drawing placed the long hold-off block in the order of its
schematic, with the BUSY buffer at the left end of its lower pair, the sink
gate at the right end and the START gate at the left end of the upper pair.
BUSY, BUSYB, BUSYL, DELAY1, BUSYD, EVAL and PRECHARGEB switch at every event
even at code 0, and BUSYB's track ran across the whole pair (24.1 fF), HXB
ran from the RCH receiver to the far corner of the block (16.5 fF) and BUSY
carried 13.9 fF. The energy at ff_hot was 2.27 pJ against 2 pJ (1.39 pJ on
the schematic). A copy of the ff_hot run that saved every core node, with
each net's rises weighed by its extracted wiring, put about 0.3 pJ on the
block's nets and HXB.

Fix: the delay stands first, then the buffer, the sampling window, the
precharge gate and the sink gate side by side, and the START gate stands in
the lower pair above the RCH receiver, whose HXB track already runs in the
channel below it. BUSYB fell to 13.9 fF, HXB to 11.5 fF and BUSY to 9.7 fF,
and the energy at ff_hot to 2.21 pJ. The same weighing still puts about
0.2 pJ on the block's own nets, so no placement brings the row under 2 pJ
while the BUSY buffer, the delay, the sampling window and the precharge
switch at every event at code 0. The row stays open for the block's
schematic.

Figures: ``signoff sim signoff/pixel.toml event --corner ff_hot --samples 0``
at 75b43b9, 4cfff4c and 4cf8856, and copies of the first two run folders
saving every core node.


Long ramp on the extraction
---------------------------

Cause: on the first drawing code 1 gave 28.94 ns at tt, over its 28.5 ns
limit. The code-0 part of the hold-off grows by 2.0 ns on the extraction, as
on the former drawing, and the ramp by about a quarter, because RAMP carries
13.3 fF of wiring (6 fF of it to VSS, mostly the fringe of Cramp's top
plate, and the rest to the tracks beside it) on top of roughly 60 fF of
capacitor and receiver gates.

Fix: the ordering above gave 28.01 ns, and Cramp now stands in the upper row
of its pair with the receiver's gate contact facing it, which leaves 12.5 fF
on RAMP and 28.02 ns at tt. Moving the EXTEND gate left of the ramp, which
takes EXTENDB's track away from RAMP's, left 13.4 fF on RAMP, because VQ's
track took its place, so it was not kept. At ss_cold the three long codes give 38.3 ns,
78.4 ns and 153.5 ns against limits of 28.5 ns, 69.2 ns and 133 ns. The
wiring on RAMP cannot fall much below Cramp's own fringe, so Cramp must
shrink by about the extracted wiring, as Chold and Crch did, and this stays
open for the block's schematic.

Figures: ``signoff sim signoff/pixel.toml holdoff --corner tt --samples 0``
at 75b43b9, 4cfff4c and 4cf8856, and with ``--corner ss_cold`` at 4cf8856,
each also with ``--schematic``.


Long codes against the corners
------------------------------

Cause: with the extracted ramp the long part of the hold-off (from the end of
the code-0 hold-off to RCH) grew 36% from tt to ss_cold, and code 1 at
ss_cold came to 1.38 times its typical figure, against the 35% that its row
allows. A hand run that timed the ramp at tt and ss_cold showed the three
causes: the ramp's slope fell 15% at ss_cold, the receiver's trip did not
fall with the supply (1.16 V at tt and 1.19 V at ss_cold, measured where DONE
rose), and START and the ramp's first nanoseconds lagged by 0.8 ns and 1.7 ns.
The slope follows the VBP leg, whose mirror nfet Mnp (W = 0.5 um, L = 10 um)
differs in length from the bias diode (L = 20 um) and so drifts from IBIAS
over the corners.

Fix: the receiver's pfet is strong against a weak nfet (W = 4 um, L = 0.25 um
against W = 0.42 um, L = 2.4 um, each about 1 um2), so its trip sits near
VDD - |Vtp| and falls with the supply, which shortens the ramp at the slow
corners. Mnp takes the diode's own geometry (W = 1 um, L = 20 um), so the
VBP leg follows IBIAS. The units are doubled to W = 1 um, L = 2 um, and Cramp
is 3.6 um square, which brings code 3 back to about 100 ns at tt. Units
of the VBP diode's own geometry (W = 2 um, L = 4 um) were tried too and
spread more (code 1 1.49 times from tt to ss_cold), so they were not kept.
On the extraction code 1 now gives 22.1 ns at tt and 29.4 ns at ss_cold
(1.33 times), code 2 46.3 ns and 56.4 ns, and code 3 100.3 ns and 110.7 ns.

Figures: ``signoff sim signoff/pixel.toml holdoff --corner tt,ss_cold,ff_hot
--samples 0`` on the extraction, before and after each step, with the ramp,
START and DONE saved in a copy of the bench.

After the sampler moved into the code-0 hold-off and the latch buffer's loads
came in, code 1 read 20.19 ns at tt and 27.55 ns at ss_cold on the
extraction, 1.36 times. A weaker receiver nfet (L = 4 um for 2.4 um) moves the
trip closer to VDD - |Vtp| once more, and gives 22.45 ns at tt and 30.14 ns
at ss_cold (1.34 times), with codes 2 and 3 at 1.19 and 1.11 times. The rows
of the codes are set at 35% around these typical figures of the extraction.
Code 1 at ss_cold keeps only 0.17 ns to its bound, and its rows are not
judged over mismatch.


Loads on the latch buffer against the extraction
------------------------------------------------

The loads on HELD and BUSYN and the slower Mn50 and narrower Mn51 (see
"Device stress with the long hold-off") closed kicks that the core's
schematic showed at ff_cold. On the extraction the same nets carry their
wiring, and without those loads the stress bench at ff_cold and ff_hot reads
1.9786 V at most (Mhx0 at ff_hot, gate-source), while with them the code-0
dead time at ss_cold grew from 9.29 ns to 9.50 ns and the energy at ff_hot
from 1.92 pJ to 1.94 pJ. The loads were removed, so the latch buffer is as it
was before the long hold-off, and the stress rows are met on the extraction.

Figures: ``signoff sim signoff/pixel.toml stress --corner ff_cold,ff_hot
--samples 0`` and ``signoff sim signoff/pixel.toml event holdoff --corner
tt,ss_cold,ff_hot --samples 0``, with and without the loads.


Photon late in RCH at ff_cold on the redrawn core
-------------------------------------------------

Cause: the clean-clone run of .ci/run at revision 568f60f missed the
function row at ff_cold with one count error. The photon 0.15 ns before the
end of RCH was merged into the previous pulse, because OUT was released only
43 ps before RCH ended (55 ps on the former drawing, 73 ps needed). This is
the mechanism of the open item crossed_late_release, now at a locked corner.

Fix: Crch is 5.0 um square instead of 4.9 um, so RCH lasts about 4% longer
and OUT is released 73 ps before it ends at ff_cold, where the photon counts
again (``signoff sim signoff/pixel.toml train --corner ff_cold,ff_hot
--samples 0``). Crch at 5.1 um left the layout script no clear place for the
riser of the timer's stack node nw, so 5.0 um was taken. The dead time at
ss_cold grows from 9.29 ns to 9.44 ns.


Model bench at ss_cold with the long hold-off
---------------------------------------------

Cause: the same clean-clone run found the model bench failing at ss_cold. Its
forced KRAMP ramp, the slower of the two, read a net current of -148 uA
between 0.67 V and 1.57 V, where the timer's own current is about 23 uA, so
the two ramps no longer separated into a current and a capacitance. The bench
held HXB low through a source on xcore.xrecharge_hxb. HXB is a port of the
recharge block, so its net is xcore.hxb in the extraction, and in the
schematic too, where a port is no node of its own inside the instance.
ngspice gave the source a new node of its own without a warning, so HXB was
never forced and stayed where the power-up had left it. At tt the core came
up with HXB low, and the timer ran. Only when KRAMP crossed KX's trip did HXB
rise, HXC fall and Mpk pull KRAMP up against the forced ramp, which lies
below the levels that the bench uses. At ss_cold the core came up with HXB
high, so the timer's stack was off and Mpk fought the ramp from its start,
70 uA at 1.42 V and 171 uA at 25 ns.

Fix: the bench forces xcore.hxb. Before each of its decks runs, it now reads
the netlist under test, names every node as ngspice does (xcore.xrecharge_hold
in the extraction, xcore.xrecharge.hold in the schematic, and the parent's
name for a port), and fails when a forced or read node is not among them.
``signoff sim signoff/pixel.toml model --samples 0 -j 2`` then gives these
errors of the model's dead time against the transistors.

=======  ==============  ==================  =========
Corner   Model (ns)      Transistors (ns)    Error (%)
=======  ==============  ==================  =========
tt       6.636           6.683               0.711
ss_cold  9.363           9.438               0.804
ss_hot   9.249           9.320               0.759
ff_cold  5.370           5.395               0.465
ff_hot   5.434           5.462               0.503
=======  ==============  ==================  =========

In a plain deck ngspice treats a missing node in four ways, and its exit
status is 0 in each. A ``save`` passes it over in silence. A ``meas`` fails
with "no such vector", a ``let`` with an invalid right-hand side, and a
``print`` or an ``if`` warns that the vector is not available and goes on,
the ``if`` as if false. signoff voids a run on each of these messages. The
post scripts fail on a node that the raw file lacks, so a ``--high`` node of
the stress bench that is missing from the run stops it. No plain deck forces
an inner node, which is the case that passes in silence. A test now reads
every node that a plain bench forces, reads or saves, and the nodes of its
post script, against the schematic. It found nine nodes in the stress
bench's list of saved nodes that the long block no longer has (BUSYL, S3,
T3, DELAY1, S4, T4, BUSYD, EVAL and PRECHARGEB), which ngspice had passed
over, and they were taken out of the list.


Corners
=======


Crossed corners on the first-cut circuit
----------------------------------------

A first run of ``make crossed`` (event, idle and train only, on the
first-cut circuit before the changes of this review) found two stalls and
one high idle current. The event run at ss_hot_rclow had not finished after
its 5 minute limit, and the train run at fs_hot was still crawling after
18 minutes and was stopped. Both are the stall of the weakly held timing
nodes. The idle current was 2.45 uA at ff_hot_rchigh, 1.82 uA at ff_hot_vlow
and 1.76 uA at fs_hot, against 1.28 uA at tt, because leakage grows at the
fast, hot corners. The quiescent-current row is stated at typical only.
Every other figure met its row at every crossed corner: dead time 5.47 ns to
7.33 ns (sf_cold) and trigger delay 137 ps to 276 ps (ss_cold_rclow).

Crossed corners on the drawn core
---------------------------------

``make crossed`` ran the event, idle, train, stress and selftest benches of
``signoff/pixel.toml`` on the extracted core at the nine crossings of
``benches/crossed.toml``. The table gives each bench's main figure.

==============  ==========  =======  =======  ======  ========  =========  =======
Corner          Dead time   Trigger  Idle     Train   Selftest  Injected   Stress
                (ns)        (ps)     (uA)     errors  (of 100)  diff. (%)  (V)
==============  ==========  =======  =======  ======  ========  =========  =======
ss_cold_vhigh   6.77        219      1.28     0       100       0.2        2.066
ff_hot_vlow     6.17        183      1.88     0       100       1.5        1.706
ff_cold_vlow    6.37        203      1.26     1       100       2.1        1.686
ff_hot_rchigh   5.80        167      2.53     0       100       0.8        2.048
ff_cold_rchigh  5.74        173      1.28     0       100       1.0        2.032
ss_cold_rclow   8.28        344      1.26     1       100       21.1       1.726
ss_hot_rclow    7.97        266      1.28     0       100       6.5        1.706
sf_cold         8.15        240      1.26     1       100       0.7        1.706
fs_hot          5.67        187      1.87     0       100       0.7        2.050
==============  ==========  =======  =======  ======  ========  =========  =======

Three crossings fail a row that holds at the locked corners, and each is on
the open list.

* The photon 0.15 ns before the end of RCH is missed at ff_cold_vlow,
  ss_cold_rclow and sf_cold, because OUT falls 27 ps, 30 ps and 250 ps after
  RCH ends there. At 1.62 V and -20 C the discriminator's starved pull-up
  and, at sf, the slow nfets of Mr release OUT late against the RCH timer.
  A longer RCH would cost about 0.4 ns of dead time at every slow corner, so
  the fix belongs to a release that RCH speeds up.
* With the MIM and poly low at ss, the injected step is only about 1.3 times
  the discriminator's trip, since the trip moved 0.1 V up with VQ. Every
  injection is still detected and the self-test passes, but OUT trips
  3.1 ns after FIRE at ss_cold_rclow against 1.0 ns at ss_cold_vhigh, and the
  injected dead time is 10.03 ns against 8.28 ns optical (21 %), 6.5 % at
  ss_hot_rclow. A larger injection capacitor would add to the anode's
  capacitance and the trigger delay at ss_cold, whose margin is thin.
* The idle current reaches 2.53 uA at ff_hot_rchigh through leakage. The
  quiescent-current row is stated at typical, where it is 1.28 uA.

The stress figures at 1.98 V are the residue described under "Device
stress after three attempts". At 1.62 V every device stays under 1.73 V.

Device stress after three attempts
----------------------------------

The stress rows were worked in three recorded steps, each run with the
stress bench at ff_cold (``signoff sim signoff/pixel.toml stress --corner
ff_cold --samples 0``).

1. First circuit: 2.29 V, on the hold-off receiver's output HX, the RCH ramp,
   floating stack nodes of the injector and the anode's dip at the plate's
   return (see "Device stress at the fast corners" above).
2. Second circuit: every logic and timer pull-down of the recharge block and
   the injector returns to VQ, the receiver regenerates, the RCH timer is
   switched at its source, the injector's stacks are tied and its inputs are
   received through cascodes, and the plate's return current has a path of
   its own. On the schematic the pixel's worst device fell to 2.12 V, in the
   injector, with the discriminator at 2.03 V.
3. The discriminator returns to VQ, Mc is a low-Vt device, the core is drawn
   and retuned, and the VBP mirror's gate is shrunk so that VBN's start-up
   ramp no longer lifts VBP over VDD (2.048 V before). On the extraction the
   worst device is 2.061 V at ff_cold and 2.036 V at ff_hot, against
   1.88 V at tt and 1.73 V at both slow corners.

Three mechanisms remain, each at a 1.98 V supply only.

* The injector's set stack (xmsetb_n1, 2.061 V gate-source at ff_cold) at
  the second of two FIRE edges 2 ns apart, when ACC sits at VDD and the
  stack node under it is kicked below VQ.
* HOLD is pushed 50 mV over VDD when the hold-off copy Mst, widened to
  1.8 um for the dead time on the extraction, forms its channel (Mst
  2.031 V drain-source at ff_cold and 2.036 V at ff_hot, at the dark count
  without bias). Mst's source must stay on VSS, because its current is set
  by VBN against VSS.
* The precharge pfet Mph sees 2.012 V gate-drain at ff_cold when a photon
  late in RCH clears the latch and HELDB overshoots while HOLD is at ground.

Each is a kick of 30 mV to 80 mV past a rail at a supply that leaves no
headroom. Closing them needs more time per event (slower edges on HOLD and
HELDB), which the dead time at ss_cold (9.0 ns against 10 ns) cannot spare,
or the injector's set stack redrawn once more. The rows stay open with these
best figures.

With the 150 fF injector the pixel's sign-off run reads 2.028 V gate-source
at ff_cold (the same set stack), 2.023 V gate-drain at ff_cold (Mph) and
2.034 V drain-source at ff_hot (Mst), from the same three mechanisms.


Device stress with every nfet source on VQ
------------------------------------------

The fourth attempt on the stress rows applies the headroom rule to the last
devices that returned to VSS. The hold-off switch Mns returns to VQ, so
HOLD's floor is VQ. The bias mirror has a VQ port (port order ``IBIAS VBN
VBQ VBP VQ VDD VSS``), and its diodes Mbn and Mbq, the VBP mirror nfet Mnp
and the plates of the VBN decoupling device sit on VQ, with every body on
VSS. VSS now carries bodies, taps and capacitor plates only, and VQ takes the
mirror's 1.2 uA of DC current.

Each copy keeps its current. The currents were taken from an operating
point of the mirror with copies of its loads at fixed drains (HOLD at 0.9 V,
VS at VDD - 0.4 V for the plateau and at 0.2 V near rest), before and after
the change.

=======  ===============  ===============  ==================  ==================
Corner   Mst (uA)         VBP leg (nA)     Mq, plateau (uA)    Mq, near rest (uA)
=======  ===============  ===============  ==================  ==================
tt       11.02 / 11.50    481 / 480        1.30 / 0.87         1.02 / 0.54
ss_cold  10.72 / 11.18    444 / 440        0.85 / 0.68         0.68 / 0.46
ss_hot   11.32 / 11.74    457 / 455        1.63 / 0.75         1.27 / 0.44
ff_cold  10.55 / 11.05    508 / 507        1.01 / 1.01         0.78 / 0.66
ff_hot   11.24 / 11.71    514 / 514        1.84 / 1.07         1.39 / 0.60
=======  ===============  ===============  ==================  ==================

With its diode on VQ, the former sink (W = 2 um, L = 1 um) would carry
7.5 uA at tt. It used to run 0.1 V below its diode's gate-source voltage, so
its current rose steeply with temperature, and no single size matches it at
every corner. Mq is now W = 0.42 um, L = 2.3 um, the largest size whose
plateau current stays at or under the former one at every corner, since a
stronger sink lets a pixel without recharge pass the self-test. It is 33 %
weaker at tt. A width of 0.42 um falls in another model bin and carries
about a third more than its ratio at ff_cold, so the length was set from the
measured current. The smaller drain also takes capacitance off VS, and the
trigger delay at ss_cold fell from 381 ps to 373 ps.

With its switch on VQ, Mst at 1.8 um lengthened the hold-off at ss_cold by
0.12 ns (dead time 9.17 ns against 9.03 ns), from 1.5 % less current and a
smaller drain-source voltage near the trip. Mst is now 1.9 um wide, and the
dead time at ss_cold is 9.03 ns. The weak-copy fault now enters Mst at
0.63 um.

In the injector the set stack node SETN1 floated while FIRE was low. FIREI
held the bottom device off and SETN2 was tied high, so FIREDB's device
conducted nothing, and SETN1's only tie turned off as FIREDB rose. That edge
lifted SETN1 to 2.43 V at ff_cold, where it stayed until the next FIRE, and
xmsetb_n1 saw that level against VQ when ACC fell at the second of two FIRE
edges 2 ns apart. SETN1 is now tied to VDD while FIREI is low and while ACC
is low. Two variants failed first, both in the stress bench at ff_cold:

* The FIREI tie to SETB instead of VDD added its gate to FIREI's kick on
  SETB, which reached 2.10 V and put xmp_n1 at 1.998 V gate-source.
* FIREDB's device at the bottom of the stack and FIREI's in the middle left
  SETN1 tied to SETB through the double edge, where FIREI and FIREDB rise
  together, and xmsetb_n1 reached 2.003 V.

RSTP, left floating at VDD when FIREB rose and lifted to 2.20 V, has a pfet
tie on FIREI beside its nfet tie. ACCN1, pulled to -0.10 V by BUSYB's fall
while its pfet tie could not hold it low, has a long nfet tie on BUSYI.

==========  ==============================  ==============================
Row         ff_cold                         ff_hot
==========  ==============================  ==============================
stress_vgs  1.9725 V (2.028 V before)       1.9664 V (1.994 V before)
stress_vgd  1.9724 V (2.023 V before)       1.9665 V (1.987 V before)
stress_vds  1.9715 V (2.031 V before)       1.9664 V (2.034 V before)
==========  ==============================  ==============================

Every row is met at both fast corners. The worst pair reads 1.805 V at tt,
1.652 V at ss_cold and 1.668 V at ss_hot, so the three rows leave the open
items. No residue is over 1.98 V, and the worst devices keep 7 mV to 14 mV.
At ff_cold the worst gate-source and gate-drain pair is xmp_n1, as FIREI's
rise kicks SETB 0.1 V over VDD at the first FIRE edge, and the worst
drain-source pair is the VBQ source Mpq while VBQ is still near ground at
power-up. At ff_hot the worst is the gate driver of the plate's ramp device,
when an avalanche lifts the plate 0.24 V and that device couples RG 93 mV
over VDD. With VDD at its full level, every saved node stays within 0.1 V
of VQ and VDD at both fast corners. The highest are SETB (96 mV over VDD),
RG (93 mV), BUSYN (85 mV) and PX (80 mV), and SETN1 reaches 57 mV. The
lowest are ACCN2 at the second FIRE edge and VBQ at power-up, each about
95 mV under VQ.

On the same revision the event bench gives 6.39 ns of dead time and
204.5 ps of trigger delay at tt, and 9.03 ns and 373 ps at ss_cold. The idle
bench gives 1.245 uA at tt. The selftest bench at ss_cold detects 100 with
pass = 1 and a 1.51 % dead-time difference, and the train bench at ff_cold
counts without error, with OUT falling 84 ps before RCH ends. At the other
corners every row of the event, train, startup and selftest benches is met
too, with the longest dead time 8.86 ns at ss_hot and the largest injected
dead-time difference 0.93 % at ss_hot.

The redrawn core is DRC clean with a matching LVS (``signoff run
signoff/core.toml --only lock,drc,lvs``).

Figures: ``signoff sim signoff/pixel.toml stress --corner ff_cold,ff_hot
--samples 0 -j 2`` on the extraction at 8e4f3e4, and before it at f02f393
(the sign-off figures); the same bench at tt, ss_cold and ss_hot at
8e4f3e4; ``signoff sim signoff/pixel.toml BENCH --corner CORNER --samples
0`` at 8e4f3e4 for the other benches and at 2d24e2b for the dead time with
Mst at 1.8 um.


Logic, model and benches
========================

Noise run of the jitter bench at the wrong bias
-----------------------------------------------

The jitter estimate spread from 0.016 ps at ff_cold to 18.9 ps at ss_cold in
the first circuit and from 0.014 ps to 0.22 ps on the drawn core, with no
mechanism behind the spread. Two faults in the bench caused it. The noise
run moved its bias with ``alter`` on a current source that also carried the
slow ramp as a PWL, and ngspice kept the source's DC value at zero, so the
noise and the gain were taken with VS at VQ and the discriminator off, in a
state that a failed operating point left to a transient start. The slope was
taken when DETN crossed half the supply, about 0.2 ns after the avalanche,
when VS was already flattening onto its plateau (0.26 V/ns at ss_cold against
5.6 V/ns at ff_cold).

The bench now finds the discriminator's input trip on a slow ramp of the
anode current, holds the anode through 1 kOhm (the SPAD's series resistance
in avalanche) where DETN sits at 3/4 of the supply, checks where DETN lands
in the operating point, takes the VS slope where VS crosses the trip in the
optical event, and refers DETN's noise to VS through the small-signal gain.
The band runs from 1/(2 pi 10 ns) to 0.35 over the VS rise time. The
integration was checked on an RC node, where it gave 64.27 uV against
kT/C = 64.37 uV for 1 pF. Runs of ``signoff sim signoff/pixel.toml jitter``
on the extracted core:

============  ============  ============  ============  ============  ============
Corner        Trip on VS    VS slope      Band          VS-referred   Jitter
              (V)           (V/ns)        (MHz)         noise (uV)    (ps rms)
============  ============  ============  ============  ============  ============
tt            0.690         7.41          16 to 1869    637           0.086
ss_cold       0.715         5.88          16 to 2170    1112          0.189
ss_hot        0.678         6.93          16 to 1686    879           0.127
ff_cold       0.674         7.97          16 to 2007    500           0.063
ff_hot        0.618         8.60          16 to 1836    640           0.074
============  ============  ============  ============  ============  ============

The slope now agrees within 1.5 times over the corners. The referred noise
follows the discriminator's small-signal bandwidth at its bias (14 MHz at
ss_cold, 44 MHz at ss_hot, 139 MHz at tt, 458 MHz at both fast corners),
because DETN's own noise above that bandwidth is referred back through a
falling gain. The estimate leaves out the SPAD's avalanche build-up, which
the bench model does not have and which dominates a real pixel's jitter.

The table above was run on the first drawn core. With the 150 fF injector
the pixel's sign-off run gives 0.065 ps at ff_cold to 0.198 ps at ss_cold,
with VS slopes from 5.6 V/ns to 8.0 V/ns and referred noise from 473 uV to
1109 uV, in the same order of the bandwidth (14 MHz at ss_cold to 458 MHz at
ff_hot).

Co-simulation without its logic image
-------------------------------------

The co-simulation test with a missing logic image passed in one clean-clone
CI run and did not finish in another. ngspice with d_cosim prints that the
image cannot be opened and goes on; with the full 17.2 us transient it ended
in 7 s, while a copy with a 0.2 us transient hung in the transient with no
CPU time for the 100 s of its limit. The test now reads ngspice's output as
it runs and stops it at the shim's error, and a run that ends at its time
limit without an answer raises an error. Five runs in a row each took 30 s
for both cases.

Self-test restarted during a FIRE pulse
---------------------------------------

A start edge that arrived while FIRE was high opened the new run's window 0
with FIRE still high, so FIRE had no rising edge there and the pixel got no
injection in that window. A good pixel then read count 99 and pass 0. The
logic bench's case restart_in_fire (``python3 benches/logic/run.py logic``,
start raised on the clock after FIRE rose in window 50) showed it against
the pixel model. The sequencer now opens every run with one clock cycle of
FIRE low before window 0, so that each window gets its own FIRE edge. The
first FIRE of a run comes 10 ns later than before, and the 100 windows keep
their 80 ns spacing. The same case then read count 100, pass 1 and done 1,
and the logic bench reported ``failures = 0``. The co-simulation test passed
unchanged with the new image.

Raw file of the event bench
---------------------------

The datasheet's event plot reads the first optical event from a raw file
that the event bench writes after its first transient. ngspice writes raw
files in binary unless told otherwise, and the project's raw reader refuses
binary files, so ``make plots`` runs the bench with ``SPICE_ASCIIRAWFILE=1``.
Sign-off runs still write a binary file that nothing reads. The event
figures with the added write are unchanged (dead time 6.47259 ns, trigger
delay 201 ps, energy 1.1865 pJ at tt).

DC sweeps of the core lose the latches' state
---------------------------------------------

Cause: the first bench took the copy current, the receiver trips and the
recharge path's resistance from DC sweeps of the core with the latch
forced. The sweep of HOLD lost its continuation at 1.34 V, where HX jumped
high while the nfet on HOLD was fully on, so the trip read 1.34 V against
0.64 V. The sweep of the anode with RCH high did not converge, and its
transient operating point ran for 5 min 40 s at tt.

Fix: every static curve comes from two forced transient ramps, at 0.5 V/ns
and 0.05 V/ns. At each level the forcing source delivers I + C dV/dt, and
the two slopes separate the DC current from the capacitance. RCH is forced
high only after the operating point.

Figures: ``signoff sim signoff/pixel.toml model --corner tt --samples 0`` at
fa18701 took 21 s for the whole bench.

Copy current taken at a settled VBN
-----------------------------------

Cause: with the latch forced set from the start, the copy drew 11.30 uA at
tt. In an event the copy's channel charge pulls VBN down by 6 mV when the
switch closes, and VBN recovers over about 160 ns, so the ramp sees 10.93
uA. The modelled hold-off was 3.55 ns against 3.69 ns in the event (3.8 %).

Fix: the latch is forced set 0.7 ns before the ramp, so VBN droops as in an
event.

Figures: same run, hold-off 3.667 ns against 3.693 ns.

Latch delay with an ideal DET edge
----------------------------------

Cause: forcing DET with a 20 ps edge set the latch 42 ps earlier than the
discriminator's own DET edge does (latch delay 614 ps against 656 ps).

Fix: the cycle run forces DETN with a 100 ps fall, close to the input
inverter's edge, and DET and OUT keep their own inverters.

Anode capacitance at the avalanche's slope
------------------------------------------

Cause: at 0.5 V/ns the anode ramp charges VS fully through the cascode and
reads 164.7 fF at tt. An avalanche moves the anode at about 10 V/ns, VS lags
it, and the modelled trigger was 413 ps against 366.5 ps at ss_cold.

Fix: the fast anode ramp has the avalanche's slope (vex over 250 ps) and
reads 116.7 fF at tt. The trigger is now 378.9 ps against 366.5 ps at
ss_cold and 195.1 ps against 201 ps at tt.

Figures: ``signoff sim signoff/pixel.toml model --corner ss_cold --samples
0`` at fa18701 and f6db1c3.

Crossed corners after the revised discriminator and injector
============================================================

Late release of OUT at cold, slow and low-supply crossings
----------------------------------------------------------

Cause: at sf_cold the anode was restored 1.3 ns into RCH and VS fell under
the trip 0.66 ns into it, but DETN rose at only 0.45 V/ns through the
discriminator's starved pull-up (about 7 uA into 15 fF) and crossed half the
supply 2.2 ns after VS had fallen. OUT fell 0.37 ns after RCH ended, so a
photon 0.15 ns before the end of RCH found OUT still high and gave no edge.
Development runs of ``signoff sim benches/crossed.toml train`` with the
150 fF injector put OUT 367 ps after the end of RCH at sf_cold and 93 ps at
ff_cold_vlow. Each attempt below was run the same way on the extracted
core.

Attempts:

1. A pfet stack from VDD to DETN, gated by HXB and by VS, 1 um each. OUT
   fell 1.4 ns before the end of RCH at sf_cold, but the stack added 1.6 fF
   of wiring and a drain to DETN and 2.3 fF to VS. The trigger delay at
   ss_cold rose from 381 ps to 432 ps, and at ss_hot a photon early in RCH
   was released by the stack against Mr and gave a late edge at the end of
   RCH (one count error).
2. The same stack at 0.42 um. Every train passed, and the trigger delay at
   ss_cold was still 420 ps.
3. A single 0.42 um pfet gated by HXB from VDD to the node between the
   starved pfet and the switching pfet, which bypasses the starved pull-up
   from the end of the hold-off until the latch clears, with nothing added
   to DETN. OUT fell 0.72 ns before the end of RCH at sf_cold and 0.58 ns at
   ff_cold_vlow, every train passed at ss_hot, sf_cold, ff_cold_vlow and
   ss_cold_rclow, and the trigger delay at ss_cold stayed at 382 ps.

A review of the third attempt then showed a fault that no bench times. While
Mr is on it clamps VS at 0.66 V to 0.68 V during an avalanche at ss_cold,
under the trip of 0.687 V, so a photon in RCH cannot trip the discriminator
until RCH ends. With the bypass OUT fell 1.1 ns earlier, and a photon in
that stretch gave an OUT edge at the end of RCH, up to 1.73 ns after the
photon at ss_cold and 1.66 ns at ss_hot, against 371 ps and 275 ps for an
armed pixel. Without the bypass the same photons merge into the previous
pulse, and only a photon in about the last 0.3 ns of RCH gives a late edge
(512 ps against 371 ps at ss_cold). Hand decks on the extracted core, two
photons every 30 ns with the second in RCH, gave these figures. The bypass
was removed, because a photon merged within the dead time costs a count,
while a mistimed edge corrupts the histogram that the pixel exists for.

At ff_cold_vlow, ss_cold_rclow and sf_cold the photon 0.15 ns before the end
of RCH is therefore merged again, and the photon train counts it as a miss.
Each attempt that releases OUT earlier widens the stretch in which a photon
is timed late, and a longer RCH costs dead time at ss_cold, so the item
stays open. What remains to be chosen is whether such a photon should be
blanked (OUT held until the latch clears, with the train's expectation
changed to match) or timed (VS held above the trip while Mr is on).

Injected dead time with the MIM low at ss
-----------------------------------------

Cause: with the MIM and poly low at ss the 125 fF injector lifted the anode
by about 1.3 times the discriminator's trip, OUT tripped 3.1 ns after FIRE,
and the injected dead time was 21 % over the optical one at ss_cold_rclow.

Attempts:

1. The injector grown to 150 fF. At ss_cold_rclow the difference fell to
   1.9 %, and 2.7 % at ss_hot_rclow, with the trigger delay at ss_cold up
   from 367 ps to 381 ps. Once the release fix above shortened the optical
   dead time by 0.26 ns there, the difference rose to 5.3 %, since the
   injected event still trips later than the optical one.
2. The injector grown to 165 fF. The difference at ss_cold_rclow was 3.1 %,
   but the trigger delay at ss_cold reached 390 ps, and two of 30 mismatch
   samples at ss_cold with 150 fF were already over 400 ps (402.6 ps and
   407.5 ps, ``signoff sim signoff/pixel.toml event --corner ss_cold
   --samples 30``).
3. The discriminator's input nfet widened from 3 um to 4 um with the 150 fF
   injector, which lowers the trip and speeds DETN's fall. The trigger delay
   at ss_cold fell to 355 ps with the worst of 30 mismatch samples at
   375 ps, and the difference at ss_cold_rclow was 4.0 %. Once the release
   bypass was removed, the sign-off run found the photon 0.15 ns before the
   end of RCH merged at ff_cold, a locked corner, because the stronger nfet
   holds DETN down until VS is lower and OUT fell only 1 ps before RCH
   ended. At 3.5 um OUT fell 25 ps before RCH ended and the same photon was
   still merged. The input nfet went back to 3 um, where OUT falls 50 ps
   before RCH ends at ff_cold and every locked corner counts without error.

The committed design keeps the 150 fF injector with the 3 um input nfet.
Its figures are in the crossed-corner table below and in the datasheet. Its
cost is the trigger delay at ss_cold, 381 ps against 367 ps with 125 fF,
where 30 mismatch samples give a sigma of 15.4 ps and two samples over
400 ps (406 ps and 420 ps, ``signoff sim signoff/pixel.toml event --corner
ss_cold --samples 30`` at revision 06466c4).

Crossed corners of the revised core
-----------------------------------

``make crossed`` on the committed design (extracted core with the 150 fF
injector, revision 06466c4) gives these main figures.

==============  ==========  =======  =======  ======  ========  =========  =======
Corner          Dead time   Trigger  Idle     Train   Selftest  Injected   Stress
                (ns)        (ps)     (uA)     errors  (of 100)  diff. (%)  (V)
==============  ==========  =======  =======  ======  ========  =========  =======
ss_cold_vhigh   6.78        228      1.20     0       100       0.7        2.057
ff_hot_vlow     6.18        187      1.89     0       100       0.6        1.681
ff_cold_vlow    6.44        208      1.27     1       100       0.1        1.700
ff_hot_rchigh   5.82        173      2.55     0       100       1.1        2.032
ff_cold_rchigh  5.76        182      1.29     0       100       1.3        2.029
ss_cold_rclow   8.39        364      1.19     1       100       2.0        1.718
ss_hot_rclow    7.99        272      1.22     0       100       2.7        1.703
sf_cold         8.28        244      1.26     1       100       2.6        1.700
fs_hot          5.69        194      1.82     0       100       0.1        2.041
==============  ==========  =======  =======  ======  ========  =========  =======

Every injection is detected and its dead time is within 2.7 % of the optical
one at every crossing, so the miss with the MIM low at ss is closed. The
photon 0.15 ns before the end of RCH is merged at ff_cold_vlow, ss_cold_rclow
and sf_cold, where OUT falls 93 ps, 158 ps and 367 ps after RCH ends, which
stays an open item. The stress figures over 1.98 V are at a 1.98 V supply,
from the three mechanisms of the stress record, and the idle current of
2.55 uA at ff_hot_rchigh is leakage against a row that is stated at typical.


Trigger delay at the slowest corner
===================================

Trigger-delay spread over mismatch at ss_cold
---------------------------------------------

Cause: with the 150 fF injector the trigger delay at ss_cold was 381 ps,
and over 30 mismatch samples it had a sigma of 15.4 ps against 2.2 ps at tt,
with two samples at 406 ps and 420 ps. The row
``trigger_delay_ss_cold_samples`` in ``signoff/pixel.toml`` now holds every
one of those samples to 400 ps. Copies of the event bench's deck with VS and
DETN saved show where the time goes. At tt VS crosses the trip at about
6 V/ns and is still rising at about 1.5 V/ns, at 1.07 V, when DETN falls
through half the supply 135 ps after onset. At ss_cold VS crosses the trip
just as fast but flattens onto its plateau at 0.96 V about 140 ps after
onset, and DETN falls through half the supply only at 219 ps, while VS is
flat. The input nfet Mn1 then discharges DETN with its gate on the plateau,
so the delay follows Mn1's threshold and, through the plateau, Mc's.

Each device's threshold was moved by one sigma of the kit's mismatch model
with a DC source in series with its gate, in copies of the deck of
``signoff sim signoff/pixel.toml event --corner CORNER --samples 0`` on the
extracted core. The table gives the change of the trigger delay for one
sigma, and the root sum of squares against the sigma of 30 samples.

==============================  ===========  ==========  ============
Device                          Vth sigma    tt (ps)     ss_cold (ps)
==============================  ===========  ==========  ============
Mn1, lvt, W = 3 um              8.1 mV       2.0         11.0
Mc, lvt, W = 4 um               7.0 mV       0.6         8.1
Mp3, W = 3 um                   8.7 mV       0.7         2.5
Mp1, Mp0, Mn3, Mn2, Mp2         13 to 55 mV  under 0.1   under 0.2
Root sum of squares                          2.2         13.9
30 samples                                   2.2         15.4
==============================  ===========  ==========  ============

The starved pull-up does not count, because Mp1's gate-source voltage on
the plateau equals Mc's threshold, and Mp1 is nearly off while DETN falls.

Attempts:

1. Mn1 widened from 3 um to 4.5 um, which shortens DETN's fall and its own
   spread, and the pull-up Mp1 and Mp0 from 0.42 um to 0.5 um, which keeps
   the trip and the release of OUT before the end of RCH. Mc widened from
   4 um to 6 um, so that VS comes closer to its plateau before DETN falls
   (1.04 V against 1.01 V in the first nanosecond at ss_cold) and the
   plateau spreads less. The extracted wiring grew from 10.1 fF to 11.8 fF
   on VS, from 4.7 fF to 5.1 fF on DETN and from 1.5 fF to 2.0 fF on ANODE,
   and the core is now 37.2 um by 32.5 um. At ss_cold the trigger delay is
   308 ps with a sigma of 9.7 ps over 30 samples and a worst sample of
   329 ps (sample 21), so the row is met. The same method gives 6.7 ps for
   one sigma of Mn1, 4.5 ps for Mc and 2.1 ps for Mp3 (root sum of squares
   8.4 ps).

Figures of attempt 1 on the extracted core:

* ``signoff sim signoff/pixel.toml event --corner ss_cold --samples 30``:
  trigger delay 308.1 ps nominal, sigma 9.71 ps, samples from 287.6 ps to
  329.3 ps; dead time 8.96 ns with a sigma over mean of 0.97 %.
* The same at tt: trigger delay 193.5 ps with a sigma of 1.91 ps, dead-time
  sigma over mean 0.76 %.
* ``signoff sim signoff/pixel.toml event --corner CORNER --samples 0`` at
  the five corners: trigger delay from 160.3 ps (ff_hot) to 308.1 ps
  (ss_cold), dead time at most 8.96 ns (ss_cold), energy at most 1.69 pJ
  (ff_hot).
* ``signoff sim signoff/pixel.toml train --corner CORNER --samples 0``: no
  count error at the five corners. OUT falls 55 ps before the end of RCH at
  ff_cold, against 50 ps with the 3 um input nfet.
* ``signoff sim benches/crossed.toml selftest --corner ss_cold_rclow
  --samples 0``: 100 of 100 detected, pass, injected dead time 1.7 % over
  the optical one (2.0 % before). A copy of that deck gives an injected
  anode step of 0.768 V against 0.790 V before, and the jitter bench gives a
  trip on VS of 0.697 V against 0.715 V, so the step stays 1.29 times the
  trip's height over VQ, as before. OUT rises 661 ps after the plate's edge
  against 801 ps.
* ``signoff sim signoff/pixel.toml stress --corner ff_cold,ff_hot``: no
  discriminator device or Mc over 1.943 V, with DETN at most 2.051 V. The
  worst device of each stress row is still in the recharge block.
* ``signoff sim benches/crossed.toml train --corner
  ff_cold_vlow,ss_cold_rclow,sf_cold``: the photon 0.15 ns before the end of
  RCH is still merged at each of the three crossings, where OUT now falls
  156 ps, 96 ps and 211 ps after RCH ends.
* ``signoff sim signoff/pixel.toml model --corner CORNER --samples 0``: the
  array model's dead time is within 0.67 % of the transistors at the five
  corners. ``signoff sim signoff/pixel.toml jitter``: 0.077 ps at tt and
  0.139 ps at ss_cold, with the VS slope at the trip 6.2 V/ns at ss_cold.


Programmable hold-off
=====================

The long codes are timed by a block of their own (cells/long_holdoff.spice).
It samples HO1 and HO0 during the code-0 hold-off, while BUSY and HXB are
both high, starts a ramp when the code-0 hold-off ends (HXB falls), and
holds RCH and the RCH timer through EXTEND until the ramp's receiver trips.
SINKON opens the sink Mq at its VQ end and the keeper stack at its VS end
while the pixel is busy at codes 1 to 3. The figures below are from
``signoff sim signoff/pixel.toml holdoff --schematic --samples 0`` at the
corner named, or from hand-run copies of its deck with more nodes saved.

Long timer starved by its own switch
------------------------------------

Cause: the first timer switched W = 1 um, L = 4 um copies of the VBP diode
at their sources. As the sources rose from VQ to VDD, their channel charge
and gate-source coupling pulled VBP up by 0.16 V at code 1 (0.683 V to
0.844 V at tt), which nearly turned the copies off. The ramp then needed over
100 ns at code 1. The ramp also fell 0.17 V below VQ as the channels formed.

Fix: every unit now has the diode's W/L at a quarter of its area
(W = 0.5 um, L = 2 um), its source stays at VDD, and it is switched at its
drain. An idle unit sits at VDS = 0 with its channel formed, so switching it
in only pinches the channel off. VBP now moves by 40 mV at code 1 and
recovers within about 30 ns. The drains' charge lifts the ramp by about
0.2 V at its start, which the capacitor's size takes into account.

Anode drained by the switched keeper
------------------------------------

Cause: with the keeper stack switched off at its bottom device, its inner
nodes, with about 50 fF of channel between them, floated up from VQ towards
VS and drew their charge from the anode through Mc. At code 1 the anode fell
from 2.49 V to 2.38 V within 7 ns of the switch opening (tt, hand-run copy),
and the lowest inner node was kicked to -0.41 V by the switch's gate.

Fix: the keeper is switched by a small nfet on top of the stack, so the
stack's inner nodes stay at VQ and VS sees only the switch's drain. Gating
the stack's own top device with SINKON instead dumped that long device's
channel charge into the first inner node, which fell to -0.27 V at ff_cold
(2.25 V gate-drain on Mk2, stress bench). The anode now falls by 8 mV to
15 mV from its peak until RCH starts at every code at tt, against about
0.1 V allowed over 100 ns, and the excess bias when RCH starts is at most
4.1 % of vex at the five corners.

Unit switch cut off at ss_cold
------------------------------

Cause: the units were first switched by nfets with their gates at VDD. At
ss_cold (1.62 V, -20 C) such a switch stops conducting when the ramp is
about 0.8 V, which is the receiver's trip, so the ramp crawled into the trip
and code 1 gave 33.6 ns against 20.0 ns at tt.

Fix: the unit switches are pfets, driven low by the selects. Code 1 gave
27.2 ns at ss_cold against 21.0 ns at tt.

Kicks past the rails in the long hold-off block
-----------------------------------------------

Cause: ``signoff sim signoff/pixel.toml stress --schematic`` at tt, then at
ff_cold and ff_hot, found these peaks in the new devices, one after another
as each was fixed.

* The ramp's reset nfet (W = 1 um, L = 0.15 um) pulled the ramp from VDD to
  VQ in about 30 ps, and the receiver's gate-drain capacitance pulled RAMPB
  0.37 V below VQ (2.07 V gate-source at tt). With W = 0.42 um, L = 0.4 um
  it was still 0.08 V below VQ at ff_cold.
* At the end of an event ZERO rose while both outer devices of a
  three-input EXTEND stack were off, and its floating stack nodes reached
  2.2 V at tt.
* With the RCH timer's hold nfet under its switch, EXTENDB's fall kicked the
  floating node between them below VSS (2.29 V drain-source at ff_cold).
  With the hold nfet above the switch instead, nk carried the wide device's
  channel and code 0's dead time at tt grew by 72 ps.
* EXTEND's rise kicked the stack node of the RCH gate's pfets over VDD
  (2.01 V at ff_cold).
* BUSYL's rise, through a two-pfet precharge stack, lifted CODE1 to 2.09 V
  at ff_cold. One W = 0.42 um precharge pfet then could not flip a keeper
  with an L = 1 um nfet at ss_cold, where the pair drew 58 uA while idle and
  the stress bench's calibration event found no RCH.
* The switching pfet of the SELECT1 stack left its stack node floating
  below VSS, and a stack node tied to its output with the switching device
  on top was kicked over VDD by that device's gate.

Fix: the reset is W = 0.42 um, L = 1 um and the ramp's feedback pfet
L = 1 um. EXTEND is a two-input gate of SINKON and DONE. The RCH timer's
hold nfet sits under its switch, and STARTB ties the node between them to VQ
until the long timer starts. The RCH gate's stack node is tied to RCH while
EXTEND is high. One small pfet driven by PRECHARGEB precharges each code
node, and the keepers' nfets are L = 4 um, with a wide pull-up on each bit
against their gate coupling. The selects are NAND gates with the static
decode at the bottom of each stack, and every stack node has a tie.

Figures after the fixes (same bench, schematic): no device of the block is
over 1.98 V at tt, and at the fast corners three remain at the overshoot
level of the open stress item, the starved delay stage Mn3 (2.014 V
drain-source at ff_cold, while the bias is off), its pfet Mt3 (1.998 V at
ff_hot) and the inputs of BIT0 (1.998 V at ff_cold). A delay
stage with its long devices at the output instead drove DELAY1 0.8 V past
the rails, and was removed. Code 0's dead time at tt is 4.60 ns against
4.57 ns on the committed schematic.

HOLD precharged from its floor at the long codes
------------------------------------------------

At codes 1 to 3 the code-0 ramp keeps discharging HOLD until RCH, so HOLD
reaches its floor at VSS, while at code 0 the precharge finds it higher.
The precharge pfet Mph then sees HELDB's overshoot against 0 V, 2.06 V
gate-drain at ff_cold and 2.05 V at ff_hot, and the receiver pfet Mp20
2.02 V at ff_cold (stress bench, schematic). This is the HELDB overshoot of
the open stress item, made larger by HOLD's floor. Moving the ramp to VQ,
as the headroom rule plans, lifts the floor by 0.1 V. The long hold-off adds
nothing to HOLD.

Code change measured on an unsettled bias
-----------------------------------------

Cause: the stress bench's code change was first placed 300 ns after the
bias returns from its dark-count case. VBN and VBP were still settling
(VBP at 0.757 V against 0.683 V), so the event at code 3 took 151.9 ns.

Fix: the code change runs after the photons in RCH, where the bias has
settled. The event at code 3 takes 98.4 ns with code 1 set 40 ns into its
hold-off, and the next event runs at code 1 (20.5 ns) at tt.

Restart at ss_cold ended at the code-0 time
-------------------------------------------

Cause: with the ramp's reset at W = 0.42 um, L = 1 um, a photon in RCH at
code 3 restarted only a 3.75 ns hold-off at ss_cold
(``signoff sim signoff/pixel.toml train_long --corner ss_cold --schematic``).
The reset, fighting the feedback pfet, had not brought the ramp under the
trip when HX rose again, so DONE was still high and EXTEND never rose. A
capacitor on RAMPB against the reset's edge slowed DONE further and gave the
same failure.

Fix: a pfet on START pulls RAMPB up as soon as the timer stops, which ends
DONE at once, turns the feedback pfet off and holds RAMPB against the reset's
edge. The reset is W = 0.42 um, L = 0.3 um. The restarted hold-off is now
97.7 ns against 97.3 ns at tt, 112.5 ns against 112.5 ns at ss_cold and
86.1 ns against 86.0 ns at ff_cold, and the train counts without error at
the five corners.

Code 0 against the committed core
---------------------------------

The event bench on the schematic (``signoff sim signoff/pixel.toml event
--corner tt,ss_cold --schematic``) gives these figures for the committed
core (revision f02f393) and with the long hold-off.

=========  ===================  ===================  =================
Corner     Dead time (ns)       Trigger delay (ps)   Energy (pJ)
=========  ===================  ===================  =================
tt         4.574, 4.603         174.3, 175.6         0.850, 0.941
ss_cold    6.460, 6.514         297.5, 305.9         0.691, 0.761
=========  ===================  ===================  =================

The dead time grows by the RCH gate's series pfet, the RCH timer's hold nfet
and the two gates on HXB. The energy grows by the block's BUSY buffer,
delay, sampling and precharge, which switch at every event. The trigger
delay at ss_cold moved by 8 ps although nothing on VS or in the
discriminator changed. It stays with the long hold-off block removed and
with either keeper switch, each of the two recharge changes alone gave
297.4 ps, and the figure depends on the time step (319.3 ps and 326.2 ps
with 10 ps steps), so the cause is not yet found.


Device stress with the long hold-off
------------------------------------

With the long hold-off and the headroom change merged, ``signoff sim
signoff/pixel.toml stress --corner ff_cold,ff_hot --samples 0 --schematic
-j 2`` found these devices over 1.98 V. Every other device stays within.

=======================  ===========  ==========  ================

Devices                  ff_cold (V)  ff_hot (V)  Node kicked
=======================  ===========  ==========  =======================
Mk1, Mk2 (keeper)        3.105        within      k1 over VDD at power-up
Mn3, Mn4, Mt3 (delay)    2.020        1.995       DELAY1 and t3 over VDD
Mph                      2.001        1.999       HELDB under VQ
BIT0's and BIT1's gates  1.997        1.986       BIT0 and BIT1 over VDD
Mp50                     1.996        within      HELD under VQ
Mn51                     1.981        within      HELDB over VDD
=======================  ===========  ==========  =======================

* At power-up SINKON follows VDD at about 40 % until VDD is near 1 V,
  because the long hold-off's logic has not resolved yet, so the keeper's
  switch Mks is off and the stack's inner nodes float between Mks and Mk4.
  As VDD passes the long devices' threshold, the inner nodes rise past VDD
  one after another (k3 to 1.24 V at VDD = 0.70 V, k1 to 3.36 V at
  VDD = 1.01 V). The same run with a 20 ps step limit gives the same rise
  (k1 at 4.08 V), so the time step is not the cause. With 0.2 fF of wiring on
  each inner node k1 still reaches 2.38 V, and with 1 fF it stays at 1.09 V
  (hand-run copies of the deck at ff_cold to 150 ns).
* BUSYL's rise, within about 40 ps, couples through Mn3 and Mp3 into DELAY1 and
  into t3, which only the long Mt3 holds, and lifts both about 0.12 V over
  VDD at every event.
* BUSYN's fall couples through Mn51 and Mp51 into HELDB at the start of the
  hold-off. HELDB falls 0.1 V below VQ while HOLD is 30 mV over VDD, which is
  Mph's gate-drain pair.
* The precharge of CODE0 and CODE1 couples through the keepers' long nfet
  gates and pushes BIT0 and BIT1 0.12 V over VDD against their pull-ups.
* HELDN's fall at the injector's DET edge pulls HELD 0.12 V below VQ through
  Mp11 as the latch sets.
* BUSYN's rise when the latch clears lifts HELDB, which only its weak pull-up
  holds, 0.12 V over VDD.

Three attempts followed, each checked with the same stress run.

1. BUSYL was slowed (Mn2 and Mp2 at L = 0.5 um), the bits' pull-ups Mp12 and
   Mp14 widened to 2 um, and Mn50 lengthened to 0.3 um. The bits and Mph
   (1.996 V) improved, but the weak BUSYL was kicked by the stage it drives,
   0.18 V below VQ (Mp2 at 2.156 V drain-source), and DELAY1 rose further
   (Mn3 and Mp3 at 2.169 V gate-drain at ff_cold and 2.152 V at ff_hot). The
   other benches were not run.
2. BUSYL returned to L = 0.15 um, BUSYB ties t3 to VDD (Mh3) and s3 to VQ
   (Ml3) while BUSYL is high and low respectively, and Mn51 was narrowed to
   0.42 um. ff_hot was met at 1.979 V. At ff_cold the wider pull-ups now
   sped the bits' rise at the code-3 event and lifted THREEB's stack node n25
   over VDD (Mn26 at 2.018 V drain-source), and Mn3 (1.998 V), Mp50
   (1.993 V) and Mph (1.990 V) remained. The event, holdoff and train_long
   benches met every row, with code 0's dead time at 4.572 ns at tt and
   6.481 ns at ss_cold.
3. Mp12 and Mp14 returned to 1 um and the precharge pfets Mpr0 and Mpr1 were
   lengthened to 0.3 um instead. An nfet load Md1 (W = 0.42 um, L = 1 um)
   holds DELAY1, an nfet load Mcb (W = 0.42 um, L = 0.5 um) slows BUSYN,
   and a pfet load Mch (W = 0.42 um, L = 1 um) holds HELD while it is low.

After the third attempt the stress rows read as follows.

==========  ===========  ======================  ==========
Row         ff_cold (V)  ff_cold without k1 (V)  ff_hot (V)
==========  ===========  ======================  ==========
stress_vgs  2.0963       1.9726                  1.9686
stress_vgd  2.0963       1.9724                  1.9686
stress_vds  2.8654       1.9842                  1.9686
==========  ===========  ======================  ==========

Every device of the long hold-off block is within at both corners, and so is
every device whose size or nets changed, except Mn51. Two residues stay over 1.98 V at ff_cold.

* The keeper's inner node k1 at power-up, which peaked between 2.9 V and
  3.4 V in the four runs above (Mk1 at 2.87 V drain-source after the third). It appears on the schematic only because the inner nodes
  carry no wiring capacitance there, and it is not patched. You must judge it
  on the extraction of the redrawn core, where about 1 fF on each inner node
  removes it.
* Mn51 at 1.984 V drain-source (1.981 V before the attempts) when the latch
  clears and BUSYN's rise lifts HELDB to 2.096 V. HELDB's pull-up must stay
  weak for HOLD's precharge, and a slower BUSYN rise delays that precharge,
  so this stays open after three attempts.

The same bench at tt, ss_cold and ss_hot (``signoff sim signoff/pixel.toml
stress --corner tt,ss_cold,ss_hot --samples 0 --schematic -j 2``) shows the
keeper's power-up residue at tt (Mk1 at 3.21 V drain-source) and at ss_hot
(2.36 V) as well. Apart from it no device exceeds 1.83 V at these corners.

The event bench (``signoff sim signoff/pixel.toml event --corner tt,ss_cold
--samples 0 --schematic``) and the hold-off bench (``signoff sim
signoff/pixel.toml holdoff --corner tt,ss_cold --samples 0 --schematic``)
give these figures before and after the three attempts. Each pair is before,
after.

=======  ==============  ==================  ============  ===========================================
Corner   Dead time (ns)  Trigger delay (ps)  Energy (pJ)   Codes 1, 2, 3 (ns)
=======  ==============  ==================  ============  ===========================================
tt       4.551, 4.614    165.8, 165.8        0.947, 0.980  21.15, 51.49, 98.91 / 21.21, 51.55, 98.98
ss_cold  6.457, 6.542    256.5, 256.5        0.761, 0.785  27.61, 63.35, 116.93 / 27.70, 63.42, 117.01
=======  ==============  ==================  ============  ===========================================

Code 0's dead time grows by 64 ps at tt and 85 ps at ss_cold, about a third
of it from Mn50 and Mn51 and the rest from the loads on HELD and BUSYN. The
trigger delay does not move. Every row of both benches is met. The
train_long bench at ff_cold counts without error, with a hold-off of
86.42 ns and a restarted one of 86.55 ns.

Energy per event with the long hold-off
---------------------------------------

Cause: on the first drawing of the block the energy per event at ff_hot was
2.21 pJ against 2 pJ (``signoff sim signoff/pixel.toml event --corner ff_hot
--samples 0`` at 2d5e431). The block's BUSY buffer, its starved delay on
BUSY, the sampling window EVAL and the precharge gate switched at every event
even at code 0, and their nets (BUSYB, BUSYL, DELAY1, BUSYD, EVAL and
PRECHARGEB) carried about 0.2 pJ of it on the extraction.

Fix: the code is now sampled during the code-0 hold-off. The window is
BUSY and HXB both high, made by two series switches in each input's stack,
and the precharge pfets take BUSY at their gates, so the delay, its second
BUSY buffer, the window gate and the precharge gate are gone. The code must
be settled before HXB falls and is held until BUSY falls. Nothing in the
block switches at code 0 apart from BUSYB and the gates on BUSY and HXB. The
lower pair of the block's rows now holds, from the left, the sampled bits,
the ZERO gate, the BUSY buffer, the sink gate, the code inputs and the START
gate, so the code inputs and the START gate stand over the RCH receiver and
near the BUSY driver. The device table holds 138 transistors, and the core
measures 3061 um2.

Three arrangements of the switches were run. The figures are from ``signoff
sim signoff/pixel.toml BENCH --corner CORNER --samples 0`` on the extraction
at each revision.

===========================================  =========  =========  =========
Figure                                       253d369    9e09c9f    719c8e0
===========================================  =========  =========  =========
Energy at ff_hot (pJ)                        1.890      1.977      1.893
Energy at ff_cold (pJ)                       1.631      1.718      1.635
Energy at tt (pJ)                            1.343      1.402      1.348
Stress, worst terminal pair at ff_cold (V)   2.046      1.976      1.973
Stress, worst terminal pair at ff_hot (V)    2.035      1.977      1.979
===========================================  =========  =========  =========

* At 253d369 the BUSY switch sat next to the input nfet. When HXB fell with
  the code node low and the input low (the power-up state), its edge kicked
  the two lower stack nodes to -0.055 V under the BUSY switch's gate at VDD,
  2.046 V gate-source on Mev0 at ff_cold.
* At 9e09c9f the HXB switch sat next to the input nfet and a long nfet on
  BUSYB (W = 0.42 um, L = 0.5 um) tied its node to VQ while idle. The stress
  bench passed, but at code 0 the tie discharged the two lower stack nodes
  after every event, and each window shared the code nodes' charge with them
  again, which added 0.09 pJ at ff_hot.
* 719c8e0 keeps the HXB switch next to the input nfet without the tie. At
  code 0 the stack nodes stay charged between events. While idle the HXB
  switch joins the two lower stack nodes, so an input's fall kicks them by
  about half as much as the single node of 253d369. At ff_hot HO0's fall
  takes them to -0.001 V against -0.068 V, which leaves the HXB switch Mhx0
  at 1.979 V gate-source, under the 1.98 V rating by only 1 mV.

At 719c8e0 the other rows hold on the extraction. Code 0's dead time is
5.38 ns at ff_hot, 5.32 ns at ff_cold and 6.58 ns at tt, and the trigger
delay 162 ps, 167 ps and 195 ps. The long codes give 19.6 ns, 47.1 ns and
87.5 ns at tt, 27.6 ns, 62.4 ns and 109.7 ns at ss_cold and 16.6 ns,
44.3 ns and 86.4 ns at ff_hot, in order and with at most 5.2 % excess bias,
and the train at ss_cold counts without error.

A restarted hold-off opens the window again without a precharge, so a code
changed during an event can set bits at a restart but never clear them.

Drawing the new rows
--------------------

Cause: with the code inputs at the left end of their pair, HXB's track in
the channel below the pair ran over the column of Mp30, whose gate track (KX)
the drawing places at a fixed depth outside the packed tracks, and the two
tracks overlapped, so LVS found HXB shorted to KX. With the code inputs over
the RCH receiver, the HXB switches' gate pad stood 0.31 um from an HXB gate
pad of the receiver, and the two via1 cuts violated via.2.

Fix: the code inputs stand right of Mp30's column, and the HXB switches come
before the BUSY switches in the row, which moves their gate pad 1 um away.
The stress bench saves a fixed list of nodes, so the new stack nodes between
the BUSY switch and the cascode take the names n7 and n9 from that list.

Code change inside the sampling window
--------------------------------------

Cause: the code was sampled while BUSY and HXB were both high, from the busy
latch's set until HXB fell, about 0.7 ns to 4.6 ns after the photon at
ss_cold. A code node discharged early in that window stayed discharged, so a
change of the code inside it set the bits of both codes. The stress bench now
swaps codes 1 and 2 2.5 ns after a photon, in two hold-offs. On the core at
b4e0344 both events ran at code 3, the one whose code changed from 1 to 2 in
112.5 ns and the one whose code changed from 2 to 1 in 112.4 ns, at ss_cold
(``signoff sim signoff/pixel.toml stress --corner ss_cold --samples 0``,
extracted).

Fix: the sampling switches next to the input nfets, Mhx0 and Mhx1, take a
net of the long block's own, window, in place of HXB. That net is BUSY
inverted and slowed. A small pfet Msu pulls it up while BUSY is low, and a
long nfet Msr with its gate at VDD over a short switch Msd on BUSY pulls it
down once BUSY is high, so the window closes a few hundred ps after the busy
latch sets. The switches are 2 um wide. A restart keeps BUSY high and window
low, so it keeps the code, where the former window opened again and could
set a bit. The pull-down stands in a gap of the lower row under the
precharge pfets and the pull-up at the end of the upper row, so that no
other device of the core moves in the drawing.

The window at each corner, from hand-run copies of the hold-off bench's deck
on the extraction with one photon at code 1 after 95 ns at idle:

=========  ===============  ======================  ==============  ================
Corner     Latch set after  window at VDD/2 after   Discharged      Undischarged
           the photon (ns)  the latch set (ps)      code node (V)   code node,
                                                                    lowest (V)
=========  ===============  ======================  ==============  ================
tt         0.52             367                     0.27            1.39
ss_cold    0.88             502                     0.24            1.24
ss_hot     0.74             613                     0.27            1.28
ff_cold    0.40             251                     0.28            1.51
ff_hot     0.39             304                     0.31            1.57
=========  ===============  ======================  ==============  ================

The discharged node is read when window crosses VDD/2, and its keeper holds
it under 0.25 V 3.5 ns later at every corner. The undischarged node dips
when its stack nodes, left at VQ by an earlier high input, share its charge.

Five arrangements were run before this one, each on the extraction.

* Switches on BUSYN, the latch's inverted output brought out of recharge,
  left a window of 234 ps at ss_cold and 82 ps at ff_hot after BUSY rose,
  and a code node fell only to 1.40 V and 1.69 V in it.
* Switches on BUSYB closed the window about 250 ps after the latch set. The
  code node then stood at 0.6 V to 0.8 V, and the rise of its bit lifted it
  again through the keeper's long nfet, past the trip at ss_cold and ss_hot.
  With every device of the stack 2 um wide the bits held, but the wider BUSY
  switch kicked a set code node under VSS when BUSY fell (1.998 V
  gate-source on the cascode at ff_cold), and the wider input nfet's fall
  put Mhx0 at 1.992 V.
* A window net fed from BUSYB or BUSYN through a long pass device moved
  other risers of the drawing. BUSYB's riser took VDD's place, the supply
  tracks under HOLD swapped and added 0.5 fF to HOLD, and code 1 took
  30.57 ns at ss_cold. BUSYN's riser ran beside HELDB's and put Mph at
  2.00 V at ff_cold. A pfet in the long timer's lower row brought a VDD track
  next to RAMP, and code 1 took 30.91 ns at ss_cold.
* An nfet follower in place of Msu left window at 0.88 V at ss_cold 20 ns
  after an event, and no code was sampled.
* One long nfet on BUSY as the pull-down kicked window to 2.09 V at ff_hot
  and to -0.02 V at ff_cold, as its channel formed and emptied.

With the fix, ``signoff sim signoff/pixel.toml stress holdoff --samples 0
-j 2`` and ``signoff sim signoff/pixel.toml event --samples 0 -j 2`` on the
extraction give these figures.

===========================================  ======  =======  ======  =======  ======
Figure                                       tt      ss_cold  ss_hot  ff_cold  ff_hot
===========================================  ======  =======  ======  =======  ======
Code 0 dead time (ns)                        6.63    9.34     9.23    5.35     5.42
Codes 1, 2, 3 (ns), hold-off bench           22.39   29.89    28.96   18.22    20.67
                                             55.01   65.36    64.68   48.75    58.67
                                             102.24  113.01   114.78  94.46    113.88
Code 1 changed to 2, that event (ns)         21.99   29.46    28.53   17.98    20.31
Code 1 changed to 2, next event (ns)         52.66   62.60    61.46   46.94    56.04
Code 2 changed to 1, that event (ns)         52.61   62.60    61.44   47.07    56.04
Code 2 changed to 1, next event (ns)         22.02   29.38    28.53   17.86    20.12
Energy per event (pJ)                        1.415   1.144    1.165   1.723    1.979
Window switch Mhx0, gate-source (V)          1.765   1.578    1.581   1.952    1.959
===========================================  ======  =======  ======  =======  ======

Every hold-off row and the four new rows are met at the five corners. Code 0
gets faster by 96 ps at ss_cold and 45 ps at ff_hot against the core at
b4e0344 (9.438 ns and 5.462 ns), because HXB lost the two switch gates and
the moved risers shortened HX and KX (7.99 fF to 7.49 fF and 8.88 fF to
8.25 fF). The energy at ff_hot grows from 1.934 pJ to 1.979 pJ, because
window and its pull-down switch at every event, also at code 0. Mhx0 was
1.979 V at ff_hot, and the HXB inverter's pfet falls from 1.980 V to 1.957 V
gate-drain there.

The stress run misses stress_vds at ff_cold with 1.9837 V on the injector's
xmsetb_n3, whose stack node SETN2 reaches 2.087 V at the refused FIRE edge,
against 2.018 V on the core at b4e0344. With reltol = 2e-4 both cores give
2.017 V there, so the difference is the time step. With that tolerance
both also put the injector's delay chain at 1.988 V (xmdly3_p gate-source
and xmdly2_p drain-source) and xmp_n1 at 1.981 V at ff_cold, over the
rating, so the injector's margin at ff_cold is open.

Energy of the injector at optical events
----------------------------------------

Cause: the event bench at ff_hot read 1.934 pJ, against the 2 pJ limit and
the 1.8 pJ target. While FIRE was low, the injector's ACC latch was
transparent and followed BUSY, so every optical event switched the BUSY
receiver, its two buffers, ACCB, ACC and RSTB, and the receiver's pull-up
drew a static current for as long as BUSY was high. The pfets on VDD carried
about 190 fC of each event, or 0.37 pJ.

Fix: BUSY is masked while FIRE and P are both low. BUSYX = !(FIREI | P)
holds ACC = !(BUSY | BUSYX) low, and ACC replaces both the receiver and the
latch in the set and reset stacks, while S2B takes BUSY directly. BUSY comes
from the core's own inverter on VQ, so it needs neither the cascode nor the
pull-up of FIRE's receiver. With FIRE low an optical event moves only the
gates on BUSY, whose outputs and stack nodes stay where they are. The stress
bench saves a fixed list of injector nodes, so the new nodes take the names
BUSYX, BUSYC, ACC and ACCP from that list.

An edge is no longer latched at the edge itself. It is taken when ACC rises,
0.3 ns at ff to 0.85 ns at ss_cold after FIREI, so BUSY that falls within
that time lets the edge through. The edge pulse has to outlast ACC's rise, so
MIM loads on DLY1 and DLY3 lengthen the delay chain. Longer channels in the
chain were tried first and let DLY2 and DLY3 overshoot the rails by 0.1 V at
ff_cold. OUT now trips 1.1 ns after FIRE at ff_cold and 2.8 ns at ss_cold,
against 0.7 ns and 1.7 ns before.

The new gates and the edges of FIREI and FIREDB kicked ACC, SETB and PB up to
0.1 V past the rails at ff_cold. FIREI's pull-up and the SETB pull-ups are
now of minimum width, BUSYX falls through a longer channel, ACC carries a MIM
load, and a MIM from PB to VDD takes the channel charge of XMpb_p. That MIM
first went to VSS, and then PB lagged VDD at power-up and the pull-up lifted
the plate to 1.2 V at ss_cold. Before this change the plate's swing at each
optical event already took XMup, XMplb_n1, XMhold, XMsoft, XMramp and the RG
driver to 1.96 V to 1.967 V at ff_hot. XMhold is now W = 6 um (about
100 Ohm). The stronger hold caught more of the plate's last step at the end
of a return and let the anode fall to 0.058 V at ff_cold, so XCholdn grew to
5 um by 5 um, which delays the full hold to about 5 ns at ff_cold.

The charge per device is the integral of each pfet's drain current over
30 ns from the avalanche onset, in a hand-run copy of the event deck at
ff_hot. ngspice reports a pfet's current with the same sign in both
directions, so a node that is kicked above VDD and restored counts twice. A
0 V source in the injector's VDD connection of the same copy gives the charge
that the injector draws, in the last row. Leakage is the same copy without
the photon.

==========================================  ========  ========
Charge from VDD at ff_hot (fC)              Before    After
==========================================  ========  ========
XMbusyload                                  50.6      removed
XMaccb_p2                                   37.9      removed
XMbusyi_p                                   31.6      removed
XMrstb_p3                                   29.7      0.3
XMbusyb_p                                   18.4      removed
XMacc_p                                     17.6      removed
XMfireb_p                                   9.4       0.3
XMup, leakage                               5.9       5.9
XMpx_p1                                     4.5       0.3
XMs2b_p3, XMrg_p, XMhold_p1 and XMhs_p1     10.6      8.3
All pfets on VDD                            237.4     26.1
Of which leakage                            21.6      15.3
Drawn at the VDD connection                 196.9     15.2
==========================================  ========  ========

The four pfets in the tenth row restore nodes that the plate's kick at each
avalanche moves, and leakage makes up most of the rest.

The event bench (``signoff sim signoff/pixel.toml event --samples 0``) gives
the following, before and after the change. The stronger plate hold adds to
the anode's load at the onset and costs 13 ps of trigger delay at ss_cold
(318 ps with XMhold at W = 4 um in the same copy).

=========  ================  ================  ==================
Corner     Energy (pJ)       Dead time (ns)    Trigger delay (ps)
=========  ================  ================  ==================
tt         1.376, 1.136      6.683, 6.698      196.5, 202.2
ss_cold    1.110, 0.935      9.438, 9.456      319.8, 331.7
ss_hot     1.132, 0.944      9.320, 9.335      254.2, 267.2
ff_cold    1.671, 1.353      5.395, 5.409      167.8, 171.2
ff_hot     1.934, 1.580      5.462, 5.470      162.2, 166.3
=========  ================  ================  ==================

The stress bench (``signoff sim signoff/pixel.toml stress --samples 0``)
gives the worst injector device, and the worst device of the whole pixel.
After the change the pixel's worst lies outside the injector at every corner
but ss_hot (the long hold-off's x71, the recharge block's x3 and x0, and the
bias mirror's Mpq).

=========  =========================  =========================  ==============
Corner     Injector, before (V)       Injector, after (V)        Pixel (V)
=========  =========================  =========================  ==============
tt         1.805 xmp_n1               1.777 xmrg_p               1.805, 1.785
ss_cold    1.652 xmp_n2               1.624 xmsourcecas          1.652, 1.631
ss_hot     1.664 xmrg_p               1.620 xmrg_p               1.664, 1.620
ff_cold    1.973 xmp_n1               1.946 xmramp               1.973, 1.972
ff_hot     1.967 xmup                 1.946 xmrg_p               1.980, 1.979
=========  =========================  =========================  ==============

In test mode the lowest anode reads 0.078 V at ff_cold and 0.070 V at
ff_hot, against 0.072 V and 0.051 V before, and the plate rises to at most
0.21 V while VDD ramps, against 0.27 V before. The selftest bench
(``signoff sim signoff/pixel.toml selftest --corner tt,ss_cold --samples 0``)
still counts 100 of 100 and passes.

=========  ==========  ======  ==========================================
Corner     detected    pass    Injected against optical (%), before, after
=========  ==========  ======  ==========================================
tt         100         1       0.06, 0.13
ss_cold    100         1       1.06, 0.97
=========  ==========  ======  ==========================================


Re-arm and code 0's margin
=========================

Sustained train at ss_cold
--------------------------

Cause: photons 10.5 ns apart at ss_cold found KRAMP still at 0.25 V to 0.5 V,
under its trip, when they arrived. KX was still high, so the busy latch could
not set until KRAMP was precharged, and every hold-off started about 0.23 ns
later than the one before. KRAMP's precharge waited for five gates after KX
(HELD, BUSYN, HX, HXB, HXC), and HOLD's for the slow HELDB.

Fix: HOLD is precharged from RCH's start by Mpr on HXB, while its receiver
holds HX (Ms20 cuts the receiver's pull-down once HX is high). The copy is
cut from HOLD while it is precharged (Mnh on HXB), so the two do not fight.
KRAMP is precharged by Mpl as soon as the latch resets, one gate after KX,
and the latch may set again while KX is high if DET is high. On the first
fix the train at ss_cold still drifted (9.38 ns, 9.72 ns, 9.97 ns, then a
photon that found the pixel busy), because the restart waited for KX after
HX was no longer reset from it; Mpl closed that. The sustained bench at
every corner reads each event within 0.7 % of the first.

The discriminator cannot see a photon in RCH
--------------------------------------------

Cause: while Mr is on, the avalanche current of a photon flows through Mr
and holds VS where Mr carries it, about 0.75 V at ss_cold, against a trip of
0.68 V. That is the level at which VS sits during the recharge itself, so no
receiver can tell a photon in RCH from the recharge. A rule that a DET edge
inside RCH restarts the hold-off needs DET to fall first and the photon to
lift VS clear of the trip. On the first attempt, with Mr left on, the photon
7 ns after the first onset gave its DET edge only when RCH ended.

Fix: a flag F rises once DET has fallen while HX is high, which the anode's
restore precedes, and it opens Mrs in series with Mr. A weak switch Mh on
RCH finishes the restore, so a photon after F lifts VS to its plateau. DET
rising while F is high resets HX at once (Me1, Me2), and the hold-off starts
from a precharged HOLD. A photon that arrives before DET has fallen is held
in Mr until the timer ends; the latch then stays set (its reset needs F) and
HX is reset from KX (Mex), so that photon also restarts without waiting for
KX to fall. DET's release was sped up for the same reason: Mn1 is 6 um, the
pull-up doubled, and DET's inverter has a low-threshold nfet.

HOLD and HX settled together at power-up
----------------------------------------

Cause: the stress run at ff_hot powered up with the busy latch set and a
non-zero code. HOLD ramped down slowly with VDD, and as HX rose HXB fell far
enough to turn Mpr on, which lifted HOLD again. The loop through Mpr settled
with HOLD at 0.93 V and HX at 0.93 V, and the pixel stayed busy while VHV
ramped, so the anode reached 8.2 V.

Fix: HX's keeper is 1 um wide, so that its positive feedback outruns the
loop through HOLD, and it is cut by BUSYN when the latch resets, so that the
reset does not fight it. With a 0.42 um keeper and no cut, the fight cost
65 fC per event at ff_hot, most of it while KX rose slowly.

Operating point of the benches
------------------------------

Cause: with the new restart paths the operating point at ff_cold settled
with the busy latch set and the code nodes discharged, which switches the
sink off and leaves VS high, so the event bench found no armed pixel.

Fix: the fixture sets the code nodes high and HELD low with .ic, so every
bench starts idle. The power-up sequence itself is covered by the startup
and stress benches, which ramp the supplies from 0 V.

Tall devices and gate tracks that met in the drawing
----------------------------------------------------

Cause: the first drawings of the new devices failed LVS with KRAMP, FB and
several other nets shorted to VSS. Mr and Mrs at 3 um reached into their
gate channel, and the gate of a device taller than its row took a level of
its own that the tracks of the same side did not avoid.

Fix: the script now fails when a strap passes over another net's pad, when
two straps of different nets run side by side, or when two tracks of a
channel meet, and such a gate takes its level beyond the tracks on its side.
Mr and Mrs are 2.5 um. The code-0 blocks are drawn in three pairs of rows,
which brought HX to 8.8 fF and KX to 9.5 fF from 12.5 fF and 13.3 fF.

Energy per event at ff_hot
--------------------------

Cause: the re-arm changes, the flag and the drawing raised the energy per
event at ff_hot to 2.24 pJ on the extraction (``signoff sim
signoff/pixel.toml event --corner ff_hot --samples 0``), against 1.93 pJ
before and the 2 pJ limit. The charge through each pfet from VDD over one
event, on that extraction, showed where it went:

=========================  ===========
Net                        Charge (fC)
=========================  ===========
HXB                        93
RCH stack (n42)            82
HELD (n10)                 67
OUT                        69
KX                         66
discriminator pull-up      62
KRAMP                      61
HOLD                       56
flag set (nfa, F)          64
DET                        55
BUSY                       54
FB                         41
injector (every gate)      about 190
=========================  ===========

Fix: the injector masks BUSY while FIRE and its pulse are low (its own
entry), which removed about 170 fC. The long block's sink control became a
NAND of BUSY and a static code flag, which removed the BUSY inverter and a
stack node that switched at every code-0 event (28 fC). The HOLD precharge
takes HELD directly instead of the slow HELDB, the RCH pull-up pfets are
2 um and the weak hold Mh is 0.5 um long. The timer runs on a 3 um Crch
with a 2 um long Mnk, half the capacitance for the same time. The event
bench then reads 1.96 pJ at ff_hot. The target of 1.8 pJ was not reached:
three attempts are recorded above and in the review, and the largest lines
that remain are HXB's 23 fF of wiring and the discriminator's pull-up.

Nodes over VDD at the fast corners
----------------------------------

Cause: the sign-off run (``signoff run signoff/pixel.toml``, spec section)
failed the three stress rows at ff_cold and ff_hot. At ff_cold HELD stood
at 2.118 V, 0.14 V over VDD, with the photon in mid RCH: that photon came
before DET fell, so the latch stays set while KX is high, and its reset
needs F. With KX high and F low, HELD was held by nothing, and Mp10's
channel charge pushed it up as KX rose (peak gate-source 2.016 V on Mn13).
At ff_hot the keeper's stack node nkd floated at -0.04 V after DET and FB
fell, which gave Mkn 2.040 V drain-source under F. The first fix moved the
drawn tracks, and STARTB, which runs beside HELD and FB, rose 0.13 V over
VDD through its 0.42 um pull-up at a restart (2.012 V). Then the copy's
source, kicked by the latch's reset while Mnh was off, gave Mst 1.998 V
drain-source under the precharged HOLD.

Fix: Mp14 (gate F) beside Mp10 completes the latch's pull-up as the
complement of its series reset, so HELD is driven while F is low. Mtk, a
pfet on DET, ties nkd to F while DET is low. STARTB's pull-up is 2 um. Mns
sits at VQ under Mnh, so the latch's reset kicks only the node between the
two switches. ``signoff sim signoff/pixel.toml stress --corner ff_cold
--samples 0`` then read 1.976 V gate-source on Mn24 (START 0.10 V over VDD
as HXB rose), 1.973 V gate-drain on Mn24 and 1.976 V drain-source on Mfb.
At ff VDD is 1.98 V, so a node may rise at most 0.1 V over VDD before a
device whose source is at VQ passes the rating, and START, HX and KRAMP all
come within 0.07 V of that. The next two entries trimmed this design for
energy and found one more node over VDD.

Energy after the latch's and the keeper's ties
----------------------------------------------

Cause: with Mp14 at 1 um, Mtk and the set pfets Mfa and Mfb at 2 um, the
event bench read 1.99978 pJ at ff_hot on the extraction (``signoff sim
signoff/pixel.toml event --corner ff_hot --samples 0``), 0.02 fJ under the
limit. The new devices and their tracks put about 3 fF more on F, 1.9 fF on
DET and 1.6 fF on FB, and nkd now swings with F at every event.

Fix: Mfa and Mfb are 1 um. With Mp14 at 0.42 um as well the same run read
1.9737 pJ, and with Mp14 back at 1 um (next entry) 1.9755 pJ.

The latch's stack node over VDD
-------------------------------

Cause: with Mfa and Mfb at 1 um the stress bench at ff_cold read 1.9949 V
drain-source on Mp13, from n12, the node between the pfets of the latch's
NOR (Mp12 on DET at VDD, Mp13 on HELD at HELDN). In the case of a photon
0.15 ns before RCH's end DET fell for about 0.2 ns while HELD stayed high,
Mp12 charged n12 to VDD, and DET's rise lifted the floating node to 2.098 V
through Mp12's gate overlap. Mp14 at 1 um, tried first, kept HELD 14 mV
lower (2.024 V against 2.038 V) but left n12 where it was (1.9950 V).
Swapping the two pfets, so that n12 would follow HELDN, made it worse: in
every event both DET and HELD rise while both pfets are off, and n12 stood
at 2.117 V (2.0172 V on Mp12).

Fix: Mp15, a 0.42 um pfet on HELDN, ties n12 to VDD while the latch is set,
in the original stack order; Mp14 stays at 1 um. Mp15 fights Mn12 through
Mp13 until HELD rises, which at 0.15 um long cost 8.7 fJ an event (1.9818 pJ
at ff_hot), so it is 0.5 um long. ``signoff sim signoff/pixel.toml stress
--corner ff_cold,ff_hot --samples 0 --out build/chk_stress`` then read
1.9668 V gate-source (ff_hot), 1.9574 V gate-drain (ff_hot) and 1.9705 V
drain-source (Mpc under HX, ff_cold), and the event bench at ff_hot
1.970 pJ. The review's target of 20 mV under 1.98 V is not reached: the
margins are 13 mV, 23 mV and 9.5 mV. The worst gate-source is the quench
keeper's device with its gate at VDD over the node k0 (ff_hot), the worst
drain-source Mpc under HX (ff_cold), and in the same run HX, KRAMP and DETN
stood 0.05 V to 0.07 V over VDD at both fast corners.

The flag's set and the latch's reset at the slow corners
--------------------------------------------------------

Cause: the sign-off run of revision 45f5e17 (``signoff run
signoff/pixel.toml`` on a clean clone) missed three rows that the design
with 2 um set pfets had met: the injected against the optical dead time at
ff_cold (5.95 % against 2.04 %), the photon that finds the SPAD armed at
ss_cold (10.56 ns against 9.83 ns) and the array model (7.6 % at ss_cold,
8.5 % at ff_cold). The optical event's BUSY fell 0.36 ns later at ss_cold
and 0.21 ns later at ff_cold, while RCH ended at the same time. The
latch's reset needs KX and F, and in an optical event the anode is
restored late in RCH, so DET fell only 0.5 ns before KX rose at ss_cold.
With Mfa and Mfb at 1 um F rose 0.75 ns after DET fell, against 0.38 ns at
2 um, and the reset waited for F. An injected event restores its anode
early, so its dead time did not move, and the array model's busy delay is
measured with a short DET pulse.

Fix: Mfa and Mfb are 2 um again, and FB's inverter, F's heaviest load
after the reset stack, is 0.5 um, which pays for them. The first run of
the event bench on the extraction of 45f5e17, with the widths changed in
the netlist, gave these figures:

========================================  ===========  ===========  ============
Set pfets, FB inverter, Mp14              ss_cold (ns) ff_cold (ns) ff_hot (pJ)
========================================  ===========  ===========  ============
1 um, 1 um, 1 um (45f5e17)                8.706        4.721        1.970
2 um, 1 um, 1 um                          8.349        4.553        1.990
2 um, 1 um, 0.42 um                       8.388        4.559        1.991
1.5 um, 1 um, 0.42 um                     8.457        4.609        1.979
Mfb 2 um, Mfa 1 um, 1 um, Mp14 0.42 um    8.559        4.648        1.979
2 um, 0.5 um, 1 um (kept)                 8.341                     1.978
========================================  ===========  ===========  ============

The drawn core with the kept sizes then read 8.354 ns at ss_cold, 4.548 ns
at ff_cold and 1.979 pJ at ff_hot (``signoff sim signoff/pixel.toml event
--corner ss_cold,ff_hot,ff_cold --samples 0``), and the sustained bench at
ss_cold 8.345 ns with the armed photon at 9.851 ns.

RCH at the end of the code-0 hold-off at code 1
-----------------------------------------------

Cause: the hold-off bench at ss_cold (``signoff sim signoff/pixel.toml
holdoff --corner ss_cold --samples 0``) gave code 1 an onset-to-RCH time of
4.34 ns, the code-0 figure, against 19.9 ns at tt; ss_hot gave 3.92 ns, and
the runs of 45f5e17 and of the working tree before it the same. A run with
the long block's nets saved showed why. RCH rose for 1.5 ns at the end of
the code-0 hold-off and restored the anode 5.5 ns after the onset, so the
SPAD was armed through the whole long hold-off, and the next RCH came at the
end of the long timer. The code node CODE0 stood at 0.5 V when the sampling
window closed, BIT0 took 2 ns to rise from there, and EXTEND, which followed
ZERO through NONZERO and SINKON, rose 0.3 ns after HXB fell. No row saw it:
the dead time at code 1 (28.3 ns) stayed inside its window, and the excess
bias at RCH's start was read at the start of the short pulse.

Fix, three attempts. EXTEND is the NOR of ZERO and DONE, two gates
earlier; ZERO is high while idle, since the code nodes are precharged then,
so EXTEND needs no BUSY term. With that alone the code-1 RCH pulse stayed at
ss_cold (4.35 ns) and went at ss_hot (24.6 ns). Second, the code nodes'
input nfets and cascodes at 2 um took CODE0 to 0.06 V inside the window
and the onset-to-RCH time at ss_cold to 26.0 ns, but the stress bench's
input undershoot then pulled the input nfet's drain 0.01 V under VSS below
the window switch's high gate (1.992 V gate-source at ff_cold and ff_hot),
and SINKON, lighter without EXTEND, lifted NONZERO 0.09 V over VDD (1.988 V
drain-source). Third, with the input nfets at 1.5 um, a run of the hold-off
bench at ss_cold with the widths changed in the extracted netlist raised
EXTEND 0.25 ns after HXB fell and RCH did not pass 0.8 V; at 2 um EXTEND
rose as HXB fell. The decode at ss_cold is as slow as the code-0 hold-off,
so no width gives it margin. The kept design takes EXTEND from ZERO, has
2 um cascodes, 1 um input nfets and a 1 um pull-up on NONZERO: the code-1
RCH pulse is gone at ss_hot and stays at ss_cold, where the SPAD is armed
about 5.5 ns after the onset at code 1. It is open in ``signoff/pending``; a fix needs
the decode ahead of the code-0 hold-off's end, for example by sampling the
code when DET rises.

The timer's start at the long codes
-----------------------------------

Cause: the photon train at code 3 (``signoff sim signoff/pixel.toml
train_long --corner ss_cold --samples 0``) missed the photon 0.15 ns before
RCH's end, because OUT was still high: the code-3 RCH lasted 2.28 ns
against 3.28 ns at code 0, too short for the anode's restore at ss_cold.
KRAMP stood at 1.10 V instead of 1.62 V when that RCH started. When the
code-0 hold-off ends, HXC rises and opens Mnj, while Mtw, which ties the
timer's stack node nw to VQ, is switched off by STARTB only after START and
STARTB have followed HXB through the long block, so for that time the timer
ran and KRAMP lost its charge.

Fix, first attempt: Mtw on HXB, which falls before HXC rises, kept KRAMP
at 1.62 V and the train counted every photon, but the redrawn tracks of HXB
and DET raised the energy per event at ff_hot by 12 fJ at 1 um and by 40 fJ
at 0.42 um with the long block's change above (2.020 pJ), because the
drawing's channels were reassigned. It was taken out. A tie on HELDN for
the flag's stack node nfa, tried for the 1.9775 V drain-source on Mfb, also
raised the energy, to 2.037 pJ, and was taken out. With Mtw on STARTB and
EXTEND taken from ZERO, the code-3 RCH at ss_cold lasts 2.54 ns and the
train counts every photon at ss_cold and ss_hot; the timer still starts
early at the long codes, by the same late EXTEND as the entry before, and
the difference of about 0.7 ns at ss_cold stays open.

The timer's ramp in the model bench
-----------------------------------

Cause: with its names fixed the model bench still gave no value at any
corner: the timer's ramp read a current of -104 uA between KRAMP's trip
and its start. The bench forced KRAMP down with the latch idle, and Mpl,
which precharges KRAMP once the latch resets, drove the forced node.

Fix: the timer's ramp runs with HELD forced high, as it is through RCH,
the same way the hold-off's ramp does.

The long self-tests beside each other
-------------------------------------

Cause: in the same run both self-tests at code 3 passed their 20-minute
limit and gave no value. The long self-tests now start together with the
code-0 self-tests, eleven runs of 10 to 20 minutes on 8 cores, and the
code-2 runs took 1,181 s and 1,196 s.

Fix: the bench's limit is 30 minutes, the most that signoff allows.

The model bench on the extraction
---------------------------------

Cause: in the same run the model bench gave no value at any corner. The
fixture's .ic line names the core's nets with dots (xcore.xlong.code1),
which an extracted core flattens to xcore.xlong_code1. signoff rewrites
the names in the decks that it runs, but the model bench writes its own
decks from the fixture, and ngspice stopped on the unknown node.

Fix: the bench gives the .ic names the separator of the netlist under test,
and a test holds the rewrite on both kinds of netlist.

The photon at re-arm at code 3
------------------------------

Cause: the same run counted one photon too few at code 3 at tt, ff_cold and
ff_hot (train_long). The photon late in RCH now restarts a whole hold-off,
so the next case photon came 8 ns after that event re-armed, and the event
it started re-armed 1.84 ns later than the first event (103.17 ns against
101.33 ns at tt). The long timer's bias VBP, which its units disturb at
every run, had not settled, and the timer ran 1.9 ns longer. The photon
placed 0.1 ns after the first event's re-arm then fell in this event's RCH,
before DET had fallen, and merged into it.

Fix: the bench places the photon at re-arm 0.1 ns after the re-arm of the
event that it follows, measured in a run up to the end of that event. The
count at tt is then 0 errors. The long codes' dead time depends on the time
since the last event by this much: an event that starts within about 10 ns
of the previous re-arm runs 2% longer, and a restarted timer whose unit
drains had not recovered ran 7% longer (101.1 ns against 94.6 ns from
STARTB's fall to EXTEND's fall at tt). Both stay well inside the hold-off
rows' 35%.

Stress at a fine time step
==========================

Kicks between the stress bench's time points
--------------------------------------------

Cause: the stress bench ran ``tran 1n`` with no maximum step, so its time
points stepped over kicks of 40 ps to 160 ps. ngspice has no maximum step
that changes within a run, so the bench now carries, around each photon,
injection and input edge, a pulse train with a corner every 18 ps. After a
corner ngspice restarts its step at a tenth of the spacing and at most
doubles it, and the largest step inside the windows reads 9.6 ps, which the
row stress_window_step holds under 10 ps. The idle spans and the supply and
VHV ramps keep the coarse step. A run takes about 228,000 time points and
8 to 10 minutes, against 42,000 and 2 minutes before.

With the fine windows ``signoff sim signoff/pixel.toml stress --samples 0``
on the design of revision 1e43b05 read:

================================  ==========================================  ========
Corner                            Worst device and nodes                      Peak (V)
================================  ==========================================  ========
ff_hot                            Mp30, Mn30, KRAMP 2.078 V against KX 0.089  1.9889
ff_cold                           Mfb, nfa 2.081 V against F 0.100 V          1.9810
ss_cold at 1.98 V                 Mn28, n27 2.115 V against VQ                2.0117
ss_cold at 1.98 V, next           F 2.090 V, HX -0.009 V, FB 2.086 V, the     1.9818
                                  injector's S2 2.084 V and PN 2.083 V        to 1.9866
================================  ==========================================  ========

The ff_hot figure had read 1.9577 V at the coarse step. The input drains x0
and x1 of the code sampler, which float while their inputs are low, stood
near 1 V in every run, because the fixture's .ic on the code nodes at the
first time point, before VDD ramps, shares charge into them during power-up.
From a power-up that starts every node at VSS they stay near VSS, and the
window's gate at VDD then spans 1.98 V plus the window's kick.

KRAMP kicked by its timing channel
----------------------------------

Cause: when the hold-off ends, HXC turns Mpk off and pulls nk from VDD to
VQ. Mnk's channel (0.42 um by 2 um, gate at VDD) forms from nk, and part of
its charge is taken from KRAMP, which nothing holds then. Copies of the
ff_hot run cut to the first optical event, with the extracted netlist
edited, put KRAMP at 2.079 V, at 2.065 V without Mpk and at 2.024 V with
Mnk's gate on VQ, so Mnk's channel gives most of the kick and Mpk's overlap
about 13 mV.

Fix: a dummy nfet Mkc (0.42 um by 0.3 um) with its gate on KRAMP and its
channel on nk. Its channel forms on nk's fall and its gate draws the same
kind of charge back from KRAMP. In the copies a dummy pfet with its gate on
nk gave 2.050 V at 0.15 um and 2.036 V at 0.3 um long. Drawn in the upper
row, the pfet's gate took nk into a second channel (4.05 fF to 9.16 fF of
wiring), while the nfet in the lower row keeps nk in its channel. Crch at
2.85 um, tried to give back the dummy's gate charge, made the timer so
short that the code-1 RCH pulse at ss_cold (open item
holdoff_code1_rch_pulse) ended the whole event, so Crch stays 3 um.

The flag's stack node in a restart
----------------------------------

Cause: in a restart DET is high when HXB rises, so both set pfets are off,
and Mfa's overlap and channel left nfa floating at 2.081 V against F at VQ
through the next hold-off (ff_cold, photon in mid RCH), 1.9810 V across Mfb.

Attempts, each drawn and run with the event bench at ff_hot and ss_cold and
the model bench at ff_cold, together with the KRAMP dummy:

1. A tie from VDD on HXC. Through Mfb it pulled F up while idle, to 0.29 V
   against Mfr, and was dropped before it was drawn.
2. A dummy pfet on nfa with its gate on HXC held nfa at 2.026 V, but HXC's
   route to it cost about 20 fJ an event wherever it was drawn (2.013 pJ
   with the flag beside the receiver, 2.015 pJ with the dummy in the
   receiver's rows).
3. A MOS capacitor on nfa with its gate on VQ: 2.030 pJ.
4. Mfa at 1.5 um: nfa at 2.074 V and Mfb at 1.9738 V, but F rose later,
   BUSY fell about 80 ps later at ff_cold, and the array model's error there
   rose to 6.3 % to 6.5 %.
5. Mfb at 3 um, which widens nfa (1.9764 V): 1.9997 pJ to 2.007 pJ in the
   drawings without the lift below, and with the lift the ss_cold faults of
   the next entry.

None is kept. The row stress_vds stands open at ff_cold with this figure.

The code inputs' drains near VSS
--------------------------------

Cause: x0 and x1, the input nfets' drains, float while their inputs are
low. From a power-up that starts them at VSS, or after an input's fall with
its undershoot, they sit near VSS while the window's gate is at VDD, so
Mhx0 and Mhx1 see 1.98 V plus the window's kick at 1.98 V.

Attempts:

1. A copy of the VBP leg (W = 0.42 um, L = 4 um) through an nfet with its
   gate at VDD. An input's undershoot to -0.2 V pulled the drain and the
   limit's source to -0.07 V, 2.05 V under the limit's gate.
2. The same with a diode under the limit. The drains rested 0.4 V under the
   cascode's node at ss_cold, the copies drew 0.19 uA for each input held
   high at tt, and with VBP's route into the code rows VBP's coupling to
   START rose from 0.09 fF to 1.24 fF and every long code ran about 8 %
   longer. On the extraction before it was drawn, the lift cut the energy
   per event at ff_hot from 1.981 pJ to 1.950 pJ, because the sampler no
   longer shared the code node's charge.
3. A pfet on each input joining its drain to a node that an nfet with its
   gate at VDD holds a threshold under VDD, with the input nfets at 1.5 um:
   no static current and 1.986 pJ, but at ss_cold the stress bench's code-1
   events ran their long timer twice (61.3 ns against the code-1 row's
   30.51 ns). Switching the pfets off in a copy of that run cured it. With
   the input nfets at 1 um the hold-off bench's code-1 event at ss_cold
   ended at the code-0 time (8.4 ns), and at 1.25 um it gave no complete
   event: the lift moves the window's bootstrap and the decode, whose race
   with the code-0 hold-off is the open item holdoff_code1_rch_pulse.

None is kept. The stress bench does not show this case, because the
fixture's .ic on the code nodes leaves x0 and x1 near 1 V after its
power-up.

Stress at slow transistors and 1.98 V
-------------------------------------

Three attempts, each a copy of the ss_cold run at 1.98 V with the extracted
netlist edited:

1. The first set of fixes (a pfet dummy on KRAMP, a dummy on nfa gated by
   HXC, the VBP lift of x0 and x1), a MOS capacitor on n27, which switches
   at code 3 only, and Mkp 0.3 um long: 1.9876 V, HX kicked to -0.009 V by
   DET's fall through Me2 during an injected event's hold-off, then FB at
   2.086 V, S2 and PN. With Mkp at 0.5 um, HX dipped to -0.019 V
   (1.9973 V) and F reached 2.080 V.
2. Mkp 0.3 um long and S2B's and PX's pull-ups in the injector at 0.42 um,
   so that S2 and PN are not lifted through their gates: 1.9825 V, PXN now
   lifted by RSTB's rise. A clamp on HX (an nfet on VBN to VQ) changed
   nothing (1.9835 V). With PX's pull-ups kept at 1 um and a MOS capacitor
   on PN instead, HX came back at 1.9933 V.
3. A MOS capacitor on PXN as well: 1.9747 V, the flag's nfa. HX no longer
   dips in this run, because the narrower PX moves DET's fall in the
   injected event; the mechanism stays.

The injector's changes (S2B's and PX's pull-ups at 0.42 um, the MOS
capacitor on PXN) are kept, since PX, S2B and PXN switch in test mode only.
Mkp at 0.3 um cost 6 fJ an event at ff_hot (41 fJ at 0.15 um) and the MOS
capacitor on n27 moved the long timer's tracks (STARTB's new coupling to
RAMP lengthened code 3 by 7 %), so both are left out, and n27 and F are
kicked over the rating again in the kept design.

Energy and dead time of the drawing
-----------------------------------

Each added device moves the tracks of its neighbours, and the code-0 timing
nets with them. The first drawing of these changes gave 2.084 pJ at ff_hot
and 8.72 ns at ss_cold, with 287 fF of wiring on the nets that switch at a
code-0 event against 261 fF before. Drawings that differed in one device
moved the energy by up to 20 fJ either way. The kept drawing was chosen from
about sixty placements by that sum of wiring, extracted in seconds each,
and then simulated. The dummy stands after the column of Mn30 and Mp30, and
the drawing has 262.0 fF of such wiring.

The kept design (revision 0f2e2be), in its own sign-off run, against the
design before at the fine step where it was run:

==================================  ==============  ===============
Figure                              Before          Kept
==================================  ==============  ===============
Stress at ff_hot (V)                1.9889 (KRAMP)  1.9675
Stress at ff_cold (V)               1.9810 (nfa)    1.9810 (nfa)
Stress, ss_cold at 1.98 V (V)       2.0117 (n27)    2.0100 (n27)
KRAMP peak at ff_hot (V)            2.079           2.016
Energy per event at ff_hot (pJ)     1.9807          1.9954
Dead time at ss_cold (ns)           8.354           8.364
Model error at ff_cold (%)          4.898           4.896
code_change_two_one_next (ns)       60.602          33.708
==================================  ==============  ===============

The figures before are from ``signoff sim signoff/pixel.toml stress``,
``event`` and ``model`` on 1e43b05, the stress bench with the fine
windows. The photon train at code 3 now counts every photon
at ff_cold, and its row leaves the open items.

Photon during the latch's reset
===============================

Restart waiting for the flag
----------------------------

Cause: the busy latch's reset needed KX and the restart flag F, and F stays
high from DET's fall in RCH until HXB rises. A photon about 0.25 ns before
DET's fall in RCH at ss_cold avalanches while Mr still holds VS, so DET
rises again only as RCH ends, 1.2 ns after the photon's onset. By then KX
and F had started the reset: HELD fell, and it rose again only when F fell,
1.35 ns after DET rose, because Mfr fights F's keeper and F carries 14 fF
of wiring. The
hold-off started about 2 ns late. The sustained bench's six armed-tail
photons stood about 0.2 ns past that point, so the bench now also sweeps a
photon across DET's fall in RCH in 20 ps steps: 26 photons from 0.45 ns
before to 0.05 ns after it, at every corner, held to the armed-photon row
where they find the anode within 10% of the excess bias. On the design of
revision bc4b55a ``signoff sim signoff/pixel.toml sustained --samples 0``
read 10.393 ns at ss_cold (photon 6.65 ns after the first onset) and
10.246 ns at ss_hot; a copy of the ss_cold run at a 10 ps step read
10.406 ns.

Attempts, each first on a copy of the ss_cold sweep with the extracted
netlist edited, then drawn where it held:

1. F pulled low by DET and KX together, through one nfet onto the keeper's
   stack node: 10.00 ns. F fell 0.6 ns after DET rose, after HELD had
   fallen, because DET's rise couples 2.2 fF into F.
2. The reset's three F gates taken from the discriminator's DETN, one
   stage before DET, with no new device: 9.15 ns in the copy. Drawn, DETN's
   route to the reset added 8.7 fF to the node that the starved pull-up
   lifts: DET fell 0.8 ns later at ss_cold, the event there lasted 9.01 ns
   and the energy at ff_hot was 2.0845 pJ.
3. An inverter of DET beside the reset (DETB) in place of F, with the set
   pfets Mfa and Mfb at 2 um: 9.61 ns at most and 2.0009 pJ at ff_hot.
   Since the reset no longer waits for F, the set pfets went back to 1 um:
   1.9822 pJ. In the sign-off run of that drawing the code-1 event at
   ss_cold ended at 9.965 ns against the row's 14.69 ns: EXTEND's decode
   came after the code-0 hold-off (open item holdoff_code1_rch_pulse), the
   RCH timer stopped with KRAMP at 0.65 V and KX at 1.2 V, and KX with DETB
   reset the latch during the long hold-off.

Attempts on that last fault, in copies of the hold-off bench and then
drawn:

4. KRAMP precharged while EXTEND is high, so the timer restarts after the
   long hold-off: code 1 at ss_cold read 31.33 ns against 30.51 ns.
5. KX's inverter made a NOR with EXTEND (a series pfet): the code-0 event
   at ss_cold 117 ps longer. An EXTENDB nfet in the reset stack: 170 ps.
6. DETB made a NOR of DET and EXTEND. Its two columns, drawn in six places
   in the reset's rows, gave 1.997 pJ to 2.045 pJ at ff_hot and code 1 at
   ss_cold from 27.67 ns to 32.30 ns, and EXTEND's route into those rows
   added 10 fF to it. The sign-off run of the best placing missed the array
   model's row at ff_cold (5.05 %), the row code_change_one_two_next at
   ss_cold (125.5 ns) and the code-3 train at ss_cold (one count).

Fix: DETB, an inverter of DET, in place of F in the reset, and an nfet
Mn31 on KX gated by EXTEND, beside the timer, which holds KX low through
the long hold-off. Where the timer is stranded near its trip, Mn31 fights
Mp30 for the rest of the long hold-off. Drawn in nine places, Mn31 gave
1.985 pJ to 2.005 pJ at ff_hot and a code-0 event at ss_cold 56 ps to
135 ps longer than with the inverter alone, 15 ps of it in the copy
without new wiring; the drawing keeps the place after Mpl, where KX has
1 fF more wiring. In the sign-off run of that drawing
the sweep's longest dead time is 9.541 ns at ss_cold and 9.768 ns at
ss_hot, the armed-photon row reads 9.9525 ns at ss_hot (an armed-tail pair
photon held in Mr until RCH ends, 9.906 ns before), the energy at ff_hot
1.9855 pJ, the code-0 dead time at ss_cold 8.430 ns and the array model's
error at ff_cold 4.332 %. stress_vds (1.9739 V at ff_cold), the gate-drain
row at slow transistors and 1.98 V (1.9732 V) and code_change_two_one_next
(29.246 ns) are now met; the slow high-supply gate-source and drain-source
rows read 2.0124 V and 2.013 V (n27, 2.0095 V and 2.01 V before). At
ff_cold the jitter bench's operating points now converge only through
ngspice's transient fallback; the row's figures did not move.

A copy whose latch is set only on DET's rising edge (fault edge_set_busy)
is no longer told apart by the train at tt, since the reset needs DET low;
it stays listed in signoff/pending. The fault reset_on_flag, which puts F
back in the reset, takes the armed-photon row to 10.85 ns at ss_cold.

Photon held in Mr from the anode's restore
------------------------------------------

Cause: a photon that comes after the anode is restored but before DET falls
in RCH avalanches into Mr, which still holds VS, and is held there until RCH
ends. The latch stays set, KX resets HX through Mex and Me2, and a full
hold-off, RCH and the reset follow. Its dead time from its own onset falls
by 1 ns for each ns that it comes later, so the photon at the restore is the
longest. The sustained bench's pairs and sweep had no photon in the first
tens of picoseconds after the restore, and ran at a 100 ps maximum step. The
bench now also sweeps 13 photons in 10 ps steps from 20 ps before to 100 ps
after the restore, at a 10 ps maximum step, and its calibration runs at a
10 ps step too. On the design of revision 0c99f17 ``signoff sim
signoff/pixel.toml sustained --corner ss_hot --samples 0`` read 10.0011 ns
for the first photon of that sweep that finds the anode within 10% of the
excess bias (9.9525 ns before the sweep). In a copy at ss_hot with a photon
16 ps after the restore, the 10.014 ns split into 2.037 ns held in Mr,
3.460 ns from RCH's end to the next RCH, 3.840 ns of RCH and 0.677 ns of
reset. Of the 3.460 ns, HXB took 0.59 ns to rise after RCH fell: HX fell
0.5 ns after KX crossed half the supply, and HXB rose 0.5 ns after HX,
because HXB carries about 40 fF, 23 fF of it wiring, from a 1 um pfet.

Attempts, in copies of the extraction of 0c99f17 with the widths edited,
the held photon at ss_hot and the idle event at ss_hot and ff_hot:

================================  ===========  ===========  ============
HXB's inverter                    held (ns)    idle (ns)    ff_hot (pJ)
================================  ===========  ===========  ============
Mn21 1 um, Mp23 1 um (0c99f17)    10.014       8.428        1.9855
Mn21 2 um                         9.783        8.303        1.9984
Mp23 2 um (kept)                  9.788        8.467        1.9747
Mn21 2 um, Mp23 2 um              9.550        8.339        1.9807
================================  ===========  ===========  ============

The held photon stood at the same time after the first onset in each copy,
so a variant that starts RCH sooner also shortens its time held in Mr: the
wider Mn21 starts every hold-off 0.12 ns sooner and gains about 0.1 ns on the
photon at the restore, and it costs 13 fJ at ff_hot. The wider Mp23 acts on
the restart alone and draws less energy, because HXB's loads spend less
time half on.

Fix: Mp23 is 2 um. Drawn, the sustained bench at ss_hot read 9.749 ns for
the photon at the restore and 9.519 ns at most over the sweep across DET's
fall, and at ss_cold 9.380 ns and 9.532 ns; the idle event read 8.481 ns at
ss_hot, 8.479 ns at ss_cold and 1.9737 pJ at ff_hot (``signoff sim`` of
``sustained`` and ``event`` at those corners).

Two stack nodes that float while HXB rises
------------------------------------------

Cause: the sign-off run of revision edf3c2a (Mp23 at 2 um) met the
armed-photon row at 9.7489 ns, but missed stress_vds at ff_cold with
2.0011 V (1.9739 V before). The faster rise of HXB lifts a pfet stack node
that floats while HXB rises, through the overlap of the pfet whose gate HXB
is. First nfa, between Mfa (HXB) and Mfb (DET): in a restart DET is high
when HXB rises, and nfa stood at 2.10 V against F at VQ. With Mfa at
0.42 um the stress bench at ff_cold read nfa 1.9646 V over F, and then
found the same at n22, between Mp22 (HXB) and Mpc (BUSYN) in the receiver's
keeper: BUSYN is high when HXB rises at the end of every event, and Mpc's
drain-source read 1.9989 V. Putting Mp22 below Mfa's width would weaken
the keeper that latches HX; in a copy of the extraction it read 1.9264 V.
With Mpc at VDD and Mp22 at HX the stack node follows HX down at the end
of an event, and it read 1.9227 V, which is VDD over HX, in the same copy.
The same swap does not serve nfa, because with Mfb at VDD its node would
float at VDD while the pixel is idle and DET's rise at every photon would
lift it.

Fix: Mfa is 0.42 um, since F's rise only arms the restart and opens Mrs
and the latch's reset no longer waits for it, and Mpc and Mp22 are swapped.
Drawn, ``signoff sim`` read at ff_cold a drain-source peak of 1.9746 V (on
n27, the long timer's node, as before Mp23 was widened), at slow
transistors, 1.98 V and -20 C 2.0078 V gate-source and 2.0142 V
drain-source (2.0124 V and 2.013 V before, n27 in both) and 1.9739 V
gate-drain, 1.9634 pJ at ff_hot, 8.453 ns at ss_hot and 8.462 ns at ss_cold
for the idle event, and code 1 at ss_cold 29.42 ns. The armed-photon row
read 9.705 ns at ss_hot (photon at the restore) and 9.506 ns at ss_cold
(the sweep across DET's fall).

The sweep from the restore cost the sign-off run of edf3c2a 4,113 s on 8
cores, against 1,639 s before: the sustained bench took about 320 s a
corner, its rows stood late in ``signoff/pixel.toml``, and the fault
reset_on_flag, which runs the bench at the five corners two at a time, took
1,094 s. The sweep now runs its pairs 20 ns apart, the calibration is back
at its 50 ps step, and the rows of the sustained bench and the slow
high-supply stress rows stand after the long self-tests, so that their runs
start before the mismatch samples. The calibration at 50 ps placed the
restore up to 20 ps later than the sweep's own events gave it, so the sweep
starts 40 ps before the calibrated restore, and the bench fails when its
first photon already finds the SPAD armed.

The spec check of the sign-off run of revision 9a41cb9 took 2,671 s on 8
cores and met every row but the two slow high-supply stress rows: the
armed-photon row read 9.7053 ns at ss_hot (photon at the restore), the
energy at ff_hot 1.9634 pJ, stress_vds 1.9746 V at ff_cold, the idle dead
time 8.4621 ns at ss_cold, the array model's error 4.372% at ff_cold and
code 1 at ss_cold 29.421 ns. That run was stopped during its planted
faults; the faults' verdicts come from the run of ``.ci/run`` named in the
README.

Simulation cost
===============


Sign-off run over its time
--------------------------

Cause: CI took 49 minutes on 8 cores, against an aim of 30. The spec runs
took 15,600 CPU seconds. The self-tests at the long codes took 4,790 s in 6
runs, the event bench 4,360 s in 65 runs, 60 of them mismatch samples, and
the self-test 3,490 s in 5 runs. The stress, model and jitter benches took
1,060 s, 510 s and 410 s. The planted fault stuck_long_timer reran the
self-test at code 3 at tt and ss_hot, two runs of 13 minutes each, after all
the spec runs had ended.

Fix: the fault stuck_long_timer now fails the hold-off bench's code-3 row,
in five runs of about a minute, and ``make stuck-timer`` runs the self-test
at code 3 on the same copy at tt and ss_hot, outside CI. On the stuck copy
at tt the hold-off bench gives no complete event at code 3, so the row reads
no value and fails. ``make stuck-timer`` on the working tree of this entry
(revision 45f5e17 with the model bench's timer fix) read ``detected = 1``
and ``pass = 0`` at tt and at ss_hot, so both corners reject the copy. Every bench now prints its cost against a budget, as the
next entry describes. The event bench's history runs take a maximum step
of 100 ps, and the self-test rows at the long codes stand first of the
project's own rows in ``signoff/pixel.toml``, so that their runs, the
longest of the sign-off, start before the mismatch samples at ss_cold. The
clock changes below were measured and left out, because each one saved
little CPU time or voided a run.

The sign-off of revision 33cd085 on a clean clone took 7 s to build, 76 s
for the core and 2,796 s for the pixel on 8 cores. Its runs report 20,000 s
in all, each timed while the other runs shared the machine: the self-test
5,181 s in 5 runs and the long self-tests 6,375 s in 6, 58% of the total,
then the event bench 3,850 s in 65 runs, stress 1,489 s, the model 853 s and
jitter 615 s. The eleven self-test runs took 903 s to 1,248 s each beside
each other, so two rounds of them on 8 cores take more than 30 minutes
whatever the other benches cost. The aim of 30 minutes is not met: the
clock changes that would cut the self-tests' cost are the ones the table
below records as voiding a run or saving little.

The table gives runs at tt. Each is a deck that ``signoff sim
signoff/pixel.toml BENCH --corner tt --samples 0`` wrote, run by signoff or
again by hand with the change. A run by signoff counts a few seconds of
extraction in its CPU time.

==========================================  ===========  =======  ============================
Run at tt                                   Time points  CPU (s)  Outcome
==========================================  ===========  =======  ============================
Self-test, analog clock (kept)              84,343       694      optical 6.664 ns,
                                                                  injected 6.660 ns
Self-test, digital clock                    71,155       693      optical 6.662 ns
Self-test, digital clock, 1 ns steps        42,901       596      both dead times 10 ps lower
Self-test, also ``xtrtol=7``                19,625       252      injected 360 ps lower
Self-test at code 3, analog clock (kept)    106,012      1,110    pass 1
Self-test at code 3, digital clock          64,562       744      pass 1, but code 1 voided
Self-test at code 3, bridged digital clock  77,515       1,097    pass 1
Self-test, analog clock, 1 ns edges         81,123       615      optical 5.7461 ns
                                                                  (5.7466 ns, 100 ps edges)
Event bench, 50 ps steps                    14,136       60       dead time 6.683 ns
Event bench, up to 100 ps (kept)            7,750        37       history within 5.4 ps
==========================================  ===========  =======  ============================

* The digital clock was a d_osc with a constant control input, through a
  d_buffer of 60 ps, so its edges reached Icarus at 5.06 ns plus whole half
  periods as before. At code 3 it saved 41,450 time points and a third of
  the CPU time. At code 1 the analog solver then rejected steps that ended
  on a clock edge after Icarus had taken the edge, at 325.06 ns, 425.06 ns
  and on. Each of these prints "time reversal", an error that voids the
  run, and 65 came in the first 3.7 us at tt. The analog pulse reaches
  Icarus through a bridge 10 ps after a time point of the analog solver, so
  the step onto its edge is short, and over the same 3 us at code 1 it gave
  no time reversal. A d_osc driving a dac_bridge and the adc_bridge gave
  none either, and lost the gain.
* In the self-test at code 0 the digital clock saved time points but no CPU
  time. Over its first 1.3 us each injection took about 300 accepted time
  points whatever the clock, a quarter of all steps were rejected, and its
  print step of 200 ps caps the step over the 9 us. A maximum step of 1 ns
  moved both dead times by 10 ps.
* With XSPICE devices in a deck ngspice lowers the truncation tolerance
  trtol from 7 to 1. ``set xtrtol=7`` on top of the digital clock took the
  self-test at code 3 to 35,863 time points and 374 s, and at code 1 it met
  the same time reversals. It was not tried with the analog clock.
* The self-test with the clock's edges at 1 ns instead of 100 ps (the
  same mid-points) took 81,123 time points and 615 s against 84,248 and
  637 s for the same deck with 100 ps edges, the two run side by side at
  tt. The clock's edges are not where the self-test spends its time, and
  the 100 ps edges stay.
* The event bench's history run spends 10,000 of its 12,700 time points on
  the 0.5 us gap before its second photon, because its print step of 50 ps
  caps the step. A maximum step of 100 ps kept the history's dead times
  within 5.4 ps at tt, but moved them by up to 51 ps at ff_cold, 31 ps at
  ff_hot and 24 ps at ss_cold, where the worst dead time then rose from
  9.438 ns to 9.450 ns. On the current core at ff_hot the history's dead
  times came 15 ps to 20 ps lower and the worst, the first event's, did not
  move; the run took 7,602 time points against 13,793. The 100 ps step is
  kept: the 50 ps run's own dead times move by tens of picoseconds with the
  step control, as the next lines show, so it is no more exact. At 1 ns they moved by 180 ps at tt. The crossing of
  the anode in RCH is sensitive to the step there. With trtol at 1 and a
  maximum step of 1 ns, the history's dead times came 35 ps below the 50 ps
  run at tt, so the 50 ps run's dead times themselves depend on the step
  control by tens of picoseconds. A d_osc on an unloaded digital node, whose
  rate followed BUSY, did not hold the step down. That run took 2,284 time
  points, and its history's dead times fell as at 1 ns.


Budgets of the benches
----------------------

Each bench prints its time points and its run time at the end of its log,
each beside its budget. You find them in the log of any run, for example
``build/signoff/pixel/spec/event/tt/run.log``.

::

    event: 14136 time points (budget 16000), run time on the next line (budget 100 s)
    Total elapsed time (seconds) = 56.544

ngspice 45 takes this time from the wall clock. It equals the CPU time only
while the run has a core to itself, and two runs sharing one core each
report twice their CPU time. The model bench counts the time points of its
own ngspice runs and reports their CPU time.

The budgets stand above the runs of the previous entry and of ``signoff sim
signoff/pixel.toml idle startup jitter train holdoff stress train_long
--corner tt --samples 0``, with room for the slower corners. The event bench
took up to 98 s and 14,595 time points at the other four corners, and the
model bench 134 s of CPU in its ngspice runs at tt. Nothing is judged on
the budgets. A run that passes its budget is the place to look first when
the sign-off grows slower.

==============  ===================  ================  ====================
Bench           Runs in a sign-off   Budget a run (s)  Budget a run (points)
==============  ===================  ================  ====================
selftest_long   6                    1,200             115,000
selftest        5                    800               90,000
event           70                   100               16,000
stress          6                    700               260,000
model           5                    180               20,000
jitter          5                    100               10,000
holdoff         10                   70                12,000
train_long      5                    150               23,000
sustained       5                    80                12,000
startup         5                    50                9,000
train           6                    30                4,000
idle            5                    10                1,500
==============  ===================  ================  ====================

The event bench runs at five corners, 30 mismatch samples at tt and 30 at
ss_cold, and five more for the fault weak_holdoff_copy. The hold-off bench
runs five more for stuck_long_timer, and the photon train one more at tt for
edge_set_busy.
