SPAD pixel front end datasheet
==============================

The pixel front end biases one SPAD at its anode and turns each avalanche
into a digital pulse on OUT. You connect the SPAD cathode to the
high-voltage rail VHV and its anode to ANODE. Armed, the anode and the
cascode source VS rest at the quench return rail VQ (0.1 V), and the SPAD
sees VHV - VQ, which is its breakdown plus the 2.5 V excess bias. An
avalanche lifts the anode by the excess bias. The cascode Mc, a low-Vt nfet
with its gate at VDD and its body tied to VS in an isolated p-well, lets VS
follow only up to VDD - Vth and takes the rest of the swing. No device sees
more than its 1.8 V rating in normal operation. Every logic stage of the
pixel returns to VQ rather than to ground, so its nodes swing from VQ to VDD.
At a 1.98 V supply that span leaves only VQ for a node that a gate edge
pushes past a rail while nothing holds it.

A bias mirror takes a 500 nA reference on IBIAS and feeds the sink, the
hold-off and the recharge timer. Two static inputs HO1 and HO0 select a
longer hold-off against afterpulsing. A MIM charge injector on the anode, driven
by FIRE, lets a tester fire electrical avalanches in the dark, and the
self-test logic counts them.

How an event runs
-----------------

The discriminator trips on VS about 0.6 V above VQ, and OUT rises. DET sets
the busy latch, BUSY rises and a hold-off starts. The hold-off is timed by a
copy of the bias current discharging a MIM capacitor into a receiver that
latches once it trips. At the end of the hold-off, RCH turns the recharge
nfet Mr on, and Mr pulls the anode back to VQ through Mc. While RCH is high
the hold-off capacitor is precharged again. Once the anode is restored, VS
falls under the trip and DET falls; a flag then opens Mr, and a weak switch
holds VS at VQ for the rest of RCH. RCH lasts for a time set by an nfet at
full gate drive. When it ends and DET is low, the latch is reset, the
recharge timer is precharged again at once, BUSY falls and the pixel can
fire again, with every timing node back at its starting level.

A photon that finds the SPAD armed while the pixel is still busy is handled
so that its own dead time stays within the row. After DET has fallen in RCH,
the photon lifts VS to its plateau, DET rises again and a full hold-off
starts at once from the precharged capacitor. If DET has not yet fallen, the
photon is held in Mr until RCH ends, the latch stays set and the new
hold-off starts as RCH ends. The latch's reset needs DET low, so this holds
also for a photon whose DET rises as RCH ends, while the reset runs. A
photon that arrives while OUT is still high is not counted, and a photon
during the hold-off is lost without a restart. The hold-off moves by less
than 1% with the history of earlier events, also in a sustained train of
photons 10 ns apart.

The dead time runs from the avalanche onset until the anode is back within
10% of the excess bias of its armed level and BUSY has fallen. At tt the
anode is restored before RCH ends, so BUSY sets the dead time.

.. list-table:: Event at tt, extracted core, from the run of ``make plots``
   :header-rows: 1

   * - Edge
     - Time from onset
   * - OUT rises
     - 0.20 ns
   * - RCH rises, end of hold-off
     - 3.34 ns
   * - Anode restored
     - 4.34 ns
   * - OUT falls
     - 4.84 ns
   * - RCH falls
     - 5.38 ns
   * - BUSY falls, end of dead time
     - 5.82 ns

.. figure:: event_waveforms.png
   :width: 560

   Optical event at tt with the extracted core. Drawn by ``doc/plots.py``
   from the raw file of ``make plots``, which runs
   ``signoff sim signoff/pixel.toml event --corner tt --samples 0`` on the
   design of revision 9a41cb9.

Hold-off codes
--------------

HO1 and HO0 select the hold-off. Code 0 is the hold-off described above, and
every row of the specification is judged at code 0. Codes 1, 2 and 3 keep
the pixel blind for longer, so that carriers trapped in the avalanche are
released while the SPAD is still below breakdown. A timer of their own
starts when the code-0 hold-off ends. A copy of the VBP bias current charges
a MIM capacitor from VQ into a receiver whose pfet is strong, so that its
trip follows VDD - |Vtp| and the ramp shortens with the supply, as the slope
does. Codes 1, 2 and 3 run on five, two and one unit of about 0.5 uA. RCH,
its timer and the latch's reset wait until the receiver trips. Nothing of
the timer sits on HOLD or on its receiver, so code 0 times exactly as
before.

While the pixel is busy at codes 1 to 3 the sink Mq is switched off at its VQ
end and the keeper stack at its VS end, so the anode stays within a few
percent of its top and the SPAD stays below breakdown until RCH starts. A
photon during RCH restarts a full hold-off at every code.

The code is sampled from the rise of BUSY until 0.25 ns to 0.61 ns after the
busy latch sets, depending on the corner, and held until the event ends. An
event therefore runs at the code that HO1 and HO0 held when it started, and
a change later in the event takes effect at the next one. A photon in RCH
that restarts the hold-off keeps the code. A change that falls inside the
sampling window itself may reach one input's bit and not the other's, so
change the code while the pixel is idle where that matters. Each input
drives the gate of an nfet whose source is on VQ and whose drain reaches a
precharged node through two sampling switches and a cascode with its gate at
VDD. No device spans an input and VDD, and the inputs draw no static
current. You can drive them from logic that returns to VSS.

.. list-table:: Dead time of each code on the extracted core, pixel run of 9a41cb9
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Idle current, tt
     - Afterpulsing, estimate
   * - 0
     - 5.82 ns
     - 8.46 ns
     - 8.45 ns
     - 4.54 ns
     - 4.70 ns
     - 1.27 uA
     - 0.05% to 0.07%
   * - 1
     - 22.28 ns
     - 29.42 ns (pulse)
     - 28.76 ns
     - 18.08 ns
     - 20.56 ns
     - 1.27 uA
     - 0.003% to 0.02%
   * - 2
     - 54.86 ns
     - 65.60 ns
     - 64.57 ns
     - 48.59 ns
     - 58.36 ns
     - 1.27 uA
     - under 0.005%
   * - 3
     - 101.64 ns
     - 113.23 ns
     - 114.34 ns
     - 93.82 ns
     - 112.96 ns
     - 1.27 uA
     - under 0.001%

At ss_cold a code-1 event raises RCH for about 1.5 ns at the end of the
code-0 hold-off, because the decode of the sampled code is as slow there as
the code-0 hold-off, so the SPAD is armed again about 5.5 ns after the
onset while the latch holds the pixel busy until the long timer ends; the
figure marked (pulse) is measured on that event. The other corners and
codes hold the SPAD below breakdown until the long timer ends. It is open in ``signoff/pending`` (holdoff_code1_rch_pulse).

The rows of the project's own configuration hold each long code within 35%
of its typical figure at every corner, the codes in order, and the SPAD's
excess bias when RCH starts under 10% of vex (5.7% at worst). The
afterpulsing column is an estimate of the array model, taken in the pixel
run of 9a41cb9 (see "Afterpulsing" below), from a trap-release model
anchored at a published pixel, for trap lifetimes from 5 ns to 20 ns. It is
not measured.

Ports and supplies
------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ANODE
     - analog
     - SPAD anode, swings from VQ to VQ + vex
   * - OUT
     - output
     - detection pulse from VQ to VDD, high from the trip until the anode is
       recharged
   * - FIRE
     - input
     - test strobe, one injected event per rising edge, edges at least 80 ns
       apart
   * - HO1, HO0
     - input
     - hold-off code, static, from logic referenced to VSS
   * - IBIAS
     - input
     - reference current, 500 nA into the pin
   * - VQ
     - supply
     - quench return rail, 0.1 V, shared by the array
   * - VDD
     - supply
     - core supply
   * - VSS
     - supply
     - ground

The pixel is specified over the following conditions. The figures in the
results were taken with every supply and signal fed through a source
impedance and with OUT loaded by 20 fF, as in ``benches/fixture.spice``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - VDD
     - 1.62 V to 1.98 V
   * - Temperature
     - -20 C to 85 C
   * - VQ
     - 0.1 V
   * - IBIAS
     - 500 nA
   * - Excess bias
     - 2.5 V
   * - VHV
     - SPAD breakdown + excess bias + VQ (22.6 V with the bench SPAD)
   * - Bench SPAD
     - 20 V breakdown, 80 fF, 1 kOhm in series

The results use five corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V
     - -20 C
     - high
   * - ss_hot
     - slow
     - 1.62 V
     - 85 C
     - high
   * - ff_cold
     - fast
     - 1.98 V
     - -20 C
     - low
   * - ff_hot
     - fast
     - 1.98 V
     - 85 C
     - low

Quench return rail
------------------

VQ is a supply of its own. It takes the current of the three bias diodes and
the charge that the pixel's logic returns at each event, besides the
avalanche charge. Every nfet source returns to VQ and VSS is bulk and
substrate only, so VQ must be held by a low-impedance source shared by the
array. VHV is VQ plus the SPAD's breakdown plus the excess bias, so you must
move VHV with VQ if you move VQ.

.. list-table:: VQ at 0.1 V from the pixel run, and its range from ``make vq-range`` at revision 9005a1c
   :header-rows: 1

   * - Quantity
     - Value
   * - DC current into VQ at tt
     - 1.39 uA
   * - Charge per optical event from the logic, tt
     - 0.76 pC
   * - Charge per optical event from the logic, worst
     - 0.97 pC (ff_hot)
   * - Rows with VQ at 0.05 V
     - stress missed at ff_cold and ff_hot (2.041 V at worst), energy
       2.01 pJ at ff_hot; the other rows met
   * - Rows with VQ at 0.15 V
     - dead time 10.27 ns at ss_cold; the other rows met

The run of ``make vq-range`` took the event, idle, train, startup and stress
benches at the five corners, and not the self-test. Every row holds at 0.1 V
and none of the two values 50 mV away keeps all of them, so you must hold
VQ closer to 0.1 V than that. A low VQ takes the rest margin from the stress
rows at 1.98 V, and a high VQ slows the logic at 1.62 V.

Power-up and power-down
-----------------------

You must bring up VDD and IBIAS before VHV leaves 0 V, and ramp VHV no
faster than 5 V/us, so that the sink holds the anode at VQ while the SPAD
capacitance couples the ramp. Ramp VDD from 0 V to its level in 200 ns or
more, the fastest ramp that the project's runs cover; a ramp of 10 ns lifts
internal stack nodes and takes devices over their 1.98 V rating. Power down in the reverse order. OUT may pulse
once while VDD itself ramps, because VS rises with the cascode's gate before
the bias exists. Ignore OUT until VDD has settled. The keeper stack holds VS
at VQ if IBIAS is missing.

Test mode
---------

A rising edge of FIRE while BUSY is low lifts the injector plate from VQ to
VDD, and the 150 fF MIM lifts the anode by about 1 V. The pixel detects this
as an avalanche and runs the same hold-off and recharge. The plate stays high
until BUSY falls, so the recharge must restore the anode against the lifted
plate. The plate then returns to VQ, and a cascoded path in the injector
feeds the return current into the anode for that time only, so the anode
stays within a few tens of mV of VQ. A FIRE edge while BUSY is high is
refused, and FIRE held high gives one event only. FIRE low with BUSY low
clears the injector. FIRE is received through a cascode, which draws a few uA
while FIRE is high. BUSY, which comes from the core's own inverter, drives
the injector's gates directly, and it is masked while FIRE and the plate
pulse are low, so an optical event switches no node of the injector. An
edge is accepted when this mask opens, 0.3 ns to 0.85 ns after FIRE rises,
so BUSY that falls within that time lets the edge through. Space the rising
edges of FIRE at least 80 ns apart, as the self-test does at code 0 (its
windows at the longer codes are longer); closer edges can be lost at the
slow corners.

You must lower VHV below breakdown before you use FIRE, for example by 3 V at
5 V/us. An injection accepted just after a dark count started, before BUSY
can rise, would lift an anode that is already near VQ + vex and overstress
Mc.

The self-test logic fires 100 injections from a 100 MHz clock and opens a
window for each. It takes the hold-off code on its code input at the start
edge, and the window and the re-arm sample follow the code as the table
below gives. You must give it the code that HO1 and HO0 carry. Each run opens
with one window of FIRE low, so that a start edge during a FIRE pulse still
gives the first window a FIRE edge of its own, and a start soon after an
injection does not find the pixel busy at a long code. Edges of OUT are
counted in the OUT domain by a 2-bit Gray counter and synchronized into the
clock domain. A window with one edge is a hit, and a window with more is an
extra. The level of OUT is also sampled on the falling clock edge at the
re-arm sample, and a window whose OUT is still high there is late, because
the pixel has not re-armed. A pixel whose recharge switch is open is restored
by the sink alone, so it fails as late at code 0 (``make dead-recharge``),
and a pixel whose long timer never ends fails as late at its code.

.. list-table::
   :header-rows: 1

   * - Code
     - Window
     - Re-arm sample after FIRE
     - Longest dead time it allows for
   * - 0
     - 80 ns
     - 15 ns
     - 10 ns
   * - 1
     - 100 ns
     - 35 ns
     - 27 ns
   * - 2
     - 140 ns
     - 85 ns
     - 68 ns
   * - 3
     - 220 ns
     - 155 ns
     - 135 ns

.. list-table::
   :header-rows: 1

   * - Signal
     - Direction
     - Description
   * - clk
     - input
     - 100 MHz test clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - a rising edge starts a run of 100 windows
   * - det
     - input
     - the pixel's OUT
   * - code[1:0]
     - input
     - the hold-off code on HO1 and HO0, taken at the start edge
   * - fire
     - output
     - to the pixel's FIRE, high for 20 ns at the start of each window
   * - count[6:0]
     - output
     - windows with exactly one edge
   * - done
     - output
     - high after the 100th window
   * - pass
     - output
     - high when count is 100 and no window had an extra edge or was late

Layout
------

The quench core (cascode, sink, keeper, recharge, discriminator and the
long hold-off timer, 164 transistors and 3 MIM capacitors) is drawn by
``layout/quench_core.tcl`` from the kit's device generators and measures
48.8 um by 78.9 um (3,849 um2). It has zero
DRC errors in the kit's KLayout deck and in Magic's full rules, and it
matches its schematic in LVS. Mc sits alone in its isolated p-well over deep
n-well, with its body tied to VS and the deep n-well to VDD through its
n-well ring. The other devices stand in five pairs of rows, nfets below and
pfets above, with shared tap strips: the code-0 blocks fill the lower three
pairs and the long hold-off block the upper two. The hold-off copy Mst, the receiver pair on HOLD and Chold
stand side by side with their gates in one direction, and so do Crch, its
receiver and the timing nfet, and the long timer's current units, its
capacitor and its receiver, because their gradients set the hold-off and RCH
times. Every port is labelled on metal2. The bias mirror and the injector
are not drawn.

.. figure:: quench_core_layout.png
   :width: 500

   The drawn quench core, pictured by ``make layout-png``.

Results
-------

Every figure names the run that made it and the netlist it was taken on. In
the pixel run the quench core is its extraction from the drawing
(capacitance only), and the bias mirror and the injector, which are not
drawn, are schematics. signoff's own table reads "met on the schematic" for
these rows, because in a configuration of kind models any row whose netlist
still holds a schematic block is labelled so, while its run folders show the
core taken from its extraction. Worst is over the five corners. The locked
mismatch rows take 30 fixed-seed samples at tt, and the project's own row on
the trigger delay 30 at ss_cold. The project's own rows stand in
``signoff/pixel.toml``. The jitter row is an estimate from .noise, because
ngspice's devices are silent in a transient. The margin is the distance of
the nearer of the least and the greatest value to its limit, as
``doc/results.py`` prints it from the run's table.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Netlist
   * - pixel
     - ``signoff run signoff/pixel.toml`` in a working tree holding the design
       of revision 9a41cb9
     - extracted core (capacitance only), bias mirror and injector as
       schematics
   * - core
     - ``signoff run signoff/core.toml`` in the same tree
     - the same, with the core's DRC and LVS

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
     - Status
   * - Dead time at 2.5 V excess bias, avalanche onset to anode within 10% of armed level and pixel re-armed
     - at most 10
     - 8.4621 ns
     - ss_cold
     - 1.538 ns (15.4%)
     - met on the schematic
   * - Dead time at typical, stretch goal
     - at most 8
     - 5.8206 ns
     - tt
     - 2.179 ns (27.2%)
     - met on the schematic (stretch)
   * - Dead-time mismatch sigma over mean, untrimmed, fixed seeds
     - at most 0.04
     - 0.007115
     - tt, sigma/mean of 30 samples
     - 0.03288 (82.2%)
     - met on the schematic
   * - Trigger delay, avalanche onset to discriminator output
     - at most 400
     - 324.69 ps
     - ss_cold
     - 75.31 ps (18.8%)
     - met on the schematic
   * - Trigger-delay mismatch sigma, untrimmed, fixed seeds
     - at most 30
     - 1.2976 ps
     - tt, sigma of 30 samples
     - 28.7 ps (95.7%)
     - met on the schematic
   * - Energy drawn from the 1.8 V supply over one whole event, onset until every node has settled
     - at most 2
     - 1.9634 pJ
     - ff_hot
     - 0.0366 pJ (1.8%)
     - met on the schematic
   * - Quiescent current from the 1.8 V supply, bias mirror included, taken from a transient
     - at most 2
     - 1.2709 uA
     - tt
     - 0.7291 uA (36.5%)
     - met on the schematic
   * - Peak gate-source voltage magnitude of every MOS device, injector included
     - at most 1.98
     - 1.9718 V
     - ff_hot
     - 0.0082 V (0.4%)
     - met on the schematic
   * - Peak gate-drain voltage magnitude of every MOS device, injector included
     - at most 1.98
     - 1.9697 V
     - ff_cold
     - 0.0103 V (0.5%)
     - met on the schematic
   * - Peak drain-source voltage magnitude of every MOS device, injector included
     - at most 1.98
     - 1.9746 V
     - ff_cold
     - 0.0054 V (0.3%)
     - met on the schematic
   * - Injected pulses detected out of 100, as counted by the self-test
     - at least 100, at most 100
     - 100 pulses
     - tt
     - 0 pulses (0.0%)
     - met on the schematic
   * - Self-test pass flag after 100 injected pulses
     - at least 1
     - 1
     - tt
     - 0 (0.0%)
     - met on the schematic
   * - Dead time of an injected event against the optical case, in the same run
     - at most 5
     - 1.656 %
     - ff_cold
     - 3.344 percentage points
     - met on the schematic
   * - Photon train: missed or extra counts at the typical corner
     - at most 0
     - 0
     - tt
     - 0
     - met on the schematic
   * - Photon train: missed or extra counts at every corner
     - at most 0
     - 0
     - tt
     - 0
     - met on the schematic
   * - Pixel arms and fires after the supply ramp in the specified power-up sequence
     - at least 1
     - 1
     - tt
     - 0 (0.0%)
     - met on the schematic
   * - Trigger jitter, rms, estimated from .noise and the slope at the threshold
     - no limit
     - 0.068374 ps
     - tt
     - none
     - measured on the schematic (stretch)
   * - Array model's dead time against the transistor-level pixel at the same corner
     - at most 5
     - 4.372 %
     - ff_cold
     - 0.628 percentage points
     - met on the schematic
   * - Self-checking RTL bench around the pixel model: failures
     - at most 0
     - 0
     - tt
     - 0
     - met
   * - Outputs left unknown after reset in Icarus
     - at most 0
     - 0
     - tt
     - 0
     - met
   * - Routing and antenna violations after the stock OpenROAD flow
     - at most 0
     - 0
     - tt
     - 0
     - met
   * - Setup slack at the slow library corner with 5% derate
     - at least 0
     - 2.6875 ns
     - tt
     - 2.688 ns
     - met
   * - Hold slack at the slow library corner with 5% derate
     - at least 0
     - 0.5912 ns
     - tt
     - 0.5912 ns
     - met
   * - Setup slack at the fast library corner with 5% derate
     - at least 0
     - 3.1474 ns
     - tt
     - 3.147 ns
     - met
   * - Hold slack at the fast library corner with 5% derate
     - at least 0
     - 0.1071 ns
     - tt
     - 0.1071 ns
     - met
   * - Self-test pass flag after 100 injected pulses at hold-off code 1
     - at least 1
     - 1
     - tt hocode=1
     - 0 (0.0%)
     - met on the schematic
   * - Self-test pass flag after 100 injected pulses at hold-off code 2
     - at least 1
     - 1
     - tt hocode=2
     - 0 (0.0%)
     - met on the schematic
   * - Self-test pass flag after 100 injected pulses at hold-off code 3
     - at least 1
     - 1
     - tt hocode=3
     - 0 (0.0%)
     - met on the schematic
   * - Peak gate-source voltage of every MOS device at slow transistors, 1.98 V and -20 C
     - at most 1.98
     - 2.0078 V
     - ss_cold vdd=1.98
     - -0.0278 V (-1.4%)
     - missed on the schematic
   * - Peak gate-drain voltage of every MOS device at slow transistors, 1.98 V and -20 C
     - at most 1.98
     - 1.9739 V
     - ss_cold vdd=1.98
     - 0.0061 V (0.3%)
     - met on the schematic
   * - Peak drain-source voltage of every MOS device at slow transistors, 1.98 V and -20 C
     - at most 1.98
     - 2.0142 V
     - ss_cold vdd=1.98
     - -0.0342 V (-1.7%)
     - missed on the schematic
   * - Longest dead time of 20 photons spaced 10 ns apart, each event re-armed before the next photon
     - at most 10
     - 8.4534 ns
     - ss_cold
     - 1.547 ns (15.5%)
     - met on the schematic
   * - Largest departure of a train event's dead time from the first event's
     - at most 2
     - 0.45323 %
     - ff_cold
     - 1.547 percentage points
     - met on the schematic
   * - Photons of the sustained train and of the armed-tail pairs not counted, or counted twice
     - at most 0
     - 0
     - tt
     - 0
     - met on the schematic
   * - Dead time, from its own onset, of a photon that finds the SPAD armed while the pixel is still busy
     - at most 10
     - 9.7053 ns
     - ss_hot
     - 0.2947 ns (2.9%)
     - met on the schematic
   * - Trigger delay of each of 30 mismatch samples at ss_cold, avalanche onset to discriminator output
     - at most 400
     - 333.47 ps
     - ss_cold sample 15
     - 66.53 ps (16.6%)
     - met on the schematic
   * - Largest time step of the stress run inside the windows around each event and input edge
     - at most 10
     - 9.6 ps
     - ss_hot
     - 0.4 ps (4.0%)
     - met on the schematic
   * - Dead time at hold-off code 1, within 35% of 22.60 ns, the typical figure
     - at least 14.69, at most 30.51
     - 29.421 ns
     - ss_cold
     - 1.089 ns (3.6%)
     - met on the schematic
   * - Dead time at hold-off code 2, within 35% of 55.34 ns, the typical figure
     - at least 35.97, at most 74.71
     - 65.597 ns
     - ss_cold
     - 9.113 ns (12.2%)
     - met on the schematic
   * - Dead time at hold-off code 3, within 35% of 102.45 ns, the typical figure
     - at least 66.59, at most 138.3
     - 114.34 ns
     - ss_hot
     - 23.96 ns (17.3%)
     - met on the schematic
   * - Dead times rise with the code, 1 when code 0 < code 1 < code 2 < code 3
     - at least 1
     - 1
     - tt
     - 0 (0.0%)
     - met on the schematic
   * - SPAD excess bias when RCH starts at code 1, in % of the excess bias
     - at most 10
     - 5.3726 %
     - ff_hot
     - 4.627 percentage points
     - met on the schematic
   * - SPAD excess bias when RCH starts at code 2, in % of the excess bias
     - at most 10
     - 5.7504 %
     - ff_hot
     - 4.25 percentage points
     - met on the schematic
   * - SPAD excess bias when RCH starts at code 3, in % of the excess bias
     - at most 10
     - 5.7395 %
     - ff_hot
     - 4.261 percentage points
     - met on the schematic
   * - Quiescent current at hold-off code 1, bias mirror included, taken from a transient
     - at most 2
     - 1.2709 uA
     - tt
     - 0.7291 uA (36.5%)
     - met on the schematic
   * - Quiescent current at hold-off code 2, bias mirror included, taken from a transient
     - at most 2
     - 1.2709 uA
     - tt
     - 0.7291 uA (36.5%)
     - met on the schematic
   * - Quiescent current at hold-off code 3, bias mirror included, taken from a transient
     - at most 2
     - 1.2709 uA
     - tt
     - 0.7291 uA (36.5%)
     - met on the schematic
   * - Dead time of an event at code 1 whose hold-off sees the code change to 2, held to the code-1 row
     - at least 14.69, at most 30.51
     - 29.78 ns
     - ss_cold
     - 0.73 ns (2.4%)
     - met on the schematic
   * - Dead time of the next event after the code changed from 1 to 2, held to the code-2 row
     - at least 35.97, at most 74.71
     - 63.581 ns
     - ss_cold
     - 11.13 ns (14.9%)
     - met on the schematic
   * - Dead time of an event at code 2 whose hold-off sees the code change to 1, held to the code-2 row
     - at least 35.97, at most 74.71
     - 47.346 ns
     - ff_cold
     - 11.38 ns (31.6%)
     - met on the schematic
   * - Dead time of the next event after the code changed from 2 to 1, held to the code-1 row
     - at least 14.69, at most 30.51
     - 29.862 ns
     - ss_cold
     - 0.648 ns (2.1%)
     - met on the schematic
   * - Photon train at hold-off code 3: missed or extra counts, photons late in the hold-off, in RCH and at re-arm
     - at most 0
     - 0
     - tt
     - 0
     - met on the schematic

Every row was met in that run but the two slow high-supply stress rows.
That run was stopped during its planted faults; ``.ci/run`` on a clean clone
of revision 36feff1, the same design, reads SIGNOFF OPEN for the pixel, with
those rows and the planted fault edge_set_busy listed in ``signoff/pending``
with their reasons, and SIGNOFF PASS for the core.

.. figure:: corner_timing.png
   :width: 560

   Dead time and trigger delay at the five corners against their limits,
   extracted core. Drawn by ``doc/plots.py`` through ``make plots`` from
   ``build/signoff/pixel/spec/values.csv`` of the pixel run above.

The stress bench takes every time point with a step of at most 10 ps
around each photon, injection and input edge. At the five corners on the
extracted core every device stays within its 1.98 V rating. The closest
are the code-3 select nfet on START and the nfet under its stack node n27
at ff_cold (1.9702 V gate-source, 1.9746 V drain-source), the quench
keeper's device with its gate at VDD at ff_hot (1.9718 V gate-source) and
the injector's ramp device at ff_cold (1.9697 V gate-drain). KRAMP, which
the RCH timer's channel lifted 0.1 V over VDD at the end of the hold-off,
has a dummy that takes that charge back, and peaks at 2.036 V at ff_hot. At
slow transistors with VDD at 1.98 V and -20 C, outside the five corners,
n27 takes the select nfet to 2.0078 V gate-source and the nfet under it to
2.0142 V drain-source. The code inputs' drains float while
their inputs are low, and from a power-up that leaves them near VSS the
window's gate at VDD would span 1.98 V plus its kick. These are open in
``signoff/pending`` (design notes, "Stress at a fine time step").

The project's own row on the trigger delay holds each of 30 fixed-seed
samples at ss_cold, where the delay is longest, to 400 ps (333.47 ps at
worst in the pixel run).

The crossed corners of ``make crossed`` (slow transistors at 1.98 V, fast
transistors at 1.62 V, the passives against the transistors and the skewed
processes) are recorded in the design notes. Every injection there is
detected with its dead time within 2.7% of the optical one. At
ff_cold_vlow, ss_cold_rclow and sf_cold OUT is released after RCH ends, so a
photon in the last 0.15 ns of RCH is merged into the previous pulse (open
item crossed_late_release). The idle current reaches 2.55 uA at
ff_hot_rchigh through leakage. These runs were made on the drawn core before
the hold-off codes were added, and were not repeated on this revision.

Array model
-----------

The Python package ``model/`` describes the pixel for an array designer who
does not run SPICE. Its dead time is the sum of four parts, each from its own
equation. The model bench (``benches/model.py``, row model_dead_time)
measures their parameters at each corner in block runs of the core with
forced nodes, never from the whole pixel, and then simulates one optical
event of the whole pixel as the reference.

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
     - Parameters, from block runs
   * - Trigger
     - R (C_spad + C_a) ln(vex / (vex - (V_d - V_armed))) + t_d
     - C_a and the trip V_d from forced anode ramps with RCH low, t_d from
       an avalanche-shaped anode edge
   * - Hold-off
     - t_latch + C_hold 0.95 (V_pre - V_trip) / I_copy + t_rx
     - C_hold, I_copy and V_trip from forced HOLD ramps with the latch set,
       the delays from a pulse on DETN
   * - Recharge
     - t_start + C_rch 0.95 (V_pre - V_trip) / I_timer + t_stop
     - C_rch, I_timer and V_trip from forced KRAMP ramps with HXB low, the
       delays from the same pulse
   * - Re-arm
     - max(t_busy, R_on (C_spad + C_a) ln 10 - recharge)
     - R_on from a forced anode ramp with RCH high

Each ramp is run at two slopes (0.5 V/ns and 0.05 V/ns), so that the
forcing current separates into the node's DC current and its capacitance.
In the pixel run of 9a41cb9 at tt the copy current is 20.0 uA into 24.4 fF,
and the timer current 21.5 uA into 33.9 fF.

.. list-table:: Model against the optical event, pixel run of 9a41cb9
   :header-rows: 1

   * - Corner
     - Model (ns)
     - Event (ns)
     - Error
     - Trigger, model (event)
     - Hold-off, model (event)
     - Recharge, model (event)
     - Re-arm, model (event)
   * - tt
     - 5.64
     - 5.82
     - 3.18%
     - 191 ps (197 ps)
     - 2.97 ns (3.14 ns)
     - 2.04 ns (2.05 ns)
     - 438 ps (438 ps)
   * - ss_cold
     - 8.16
     - 8.46
     - 3.51%
     - 322 ps (325 ps)
     - 3.81 ns (4.08 ns)
     - 3.34 ns (3.37 ns)
     - 682 ps (683 ps)
   * - ss_hot
     - 8.21
     - 8.45
     - 2.86%
     - 260 ps (264 ps)
     - 3.44 ns (3.66 ns)
     - 3.83 ns (3.85 ns)
     - 680 ps (682 ps)
   * - ff_cold
     - 4.34
     - 4.54
     - 4.37%
     - 162 ps (164 ps)
     - 2.75 ns (2.90 ns)
     - 1.13 ns (1.14 ns)
     - 301 ps (347 ps)
   * - ff_hot
     - 4.55
     - 4.70
     - 3.17%
     - 154 ps (161 ps)
     - 2.62 ns (2.76 ns)
     - 1.45 ns (1.46 ns)
     - 325 ps (323 ps)

Count loss
~~~~~~~~~~

The pixel is partly paralyzable. A photon in the blind part, from the
onset until RCH rises, meets a SPAD below breakdown and has no effect, so
this part is non-paralyzable. A photon from RCH rising until OUT falls is
not counted and starts a full hold-off when RCH ends, so this window is
paralyzable. A photon from OUT falling until RCH falls is counted, but its
hold-off starts only when RCH falls. The model treats these intervals as a
renewal process (``model.countloss.count_rate``, whose docstring gives the
equation). With no paralyzable window it reduces to n / (1 + n tau), and with
a restart that starts at the photon to n exp(-n tau). The count-rate
relations of clock-driven and event-driven readout are in
``model.countloss`` as well, after "Challenges and Solutions to
Next-Generation Single-Photon Imagers", section 2.5.6 (equations 2.7 and
2.8).

.. list-table:: Count loss at tt, model only, from the model bench of the pixel run of 9a41cb9
   :header-rows: 1

   * - Photon rate
     - Count rate
     - Count loss
   * - 1 MHz
     - 0.995 MHz
     - 0.46%
   * - 10 MHz
     - 9.56 MHz
     - 4.4%
   * - 30 MHz
     - 26.3 MHz
     - 12.4%
   * - 50 MHz
     - 40.2 MHz
     - 19.5%
   * - 100 MHz
     - 66.0 MHz
     - 34.0%

``make count-loss`` checks the equation against the whole pixel on
transistors at tt, with 300 photons at seeded random arrival times at each
of two rates, and records the result in ``doc/count_loss_points.csv``.

.. list-table:: Count loss on transistors at tt, from ``make count-loss`` at revision 06466c4
   :header-rows: 1

   * - Photon rate
     - Counts of 300
     - Count rate, transistors
     - Count rate, model
     - Distance
   * - 30.5 MHz
     - 248
     - 25.3 MHz
     - 25.6 MHz
     - -0.21 sigma
   * - 111.7 MHz
     - 166
     - 62.0 MHz
     - 60.7 MHz
     - +0.28 sigma

The distance is in units of the Poisson bound, the square root of the counts
over the train's span, which is wider than the real spread of a counter with
dead time. At 111.7 MHz a plain non-paralyzable dead time of the blind part
and the window (5.80 ns) gives 67.8 MHz, 1.2 sigma above the transistors,
which lean towards the model's restart, but 300 photons cannot settle it.
With the parameters of the pixel run of 9a41cb9, the restarts in RCH make
the model's count rate peak at about 101 MHz for about 320 MHz of photons
(``python3 -m model curve`` on that run's model log) and fall beyond it,
where a non-paralyzable pixel would level off.

.. figure:: count_rate.png
   :width: 560

   Count rate against photon rate at tt, from the model with the parameters
   of the pixel run of 9a41cb9 and from ``make count-loss`` on transistors, with the Poisson
   bound of each point. Drawn by ``doc/plots.py`` through ``make plots``.

Pile-up
~~~~~~~

In time-correlated counting the pixel records the first photon of each laser
pulse, so at high rates the histogram leans towards early times. The model
computes the recorded histogram of a profile for a given mean number of
photons a pulse (``model.pileup``). The figures below use a 100 ps sigma
response with a 1 ns decay, a stand-in for a diffuse tissue response, and
describe the measurement rather than this circuit.

.. list-table:: Pile-up, model only
   :header-rows: 1

   * - Pulses with a count
     - Mean photons a pulse
     - Shift of the mean time
     - Error at the peak
   * - 1%
     - 0.010
     - -2.5 ps
     - 0.34%
   * - 5%
     - 0.051
     - -12.9 ps
     - 1.7%
   * - 10%
     - 0.105
     - -26.4 ps
     - 3.6%
   * - 20%
     - 0.223
     - -55.6 ps
     - 7.6%

Trigger skew
~~~~~~~~~~~~

Within one die the trigger delay spreads with the mismatch sigma, 1.30 ps at
tt in the pixel run of 9a41cb9, so the expected range over 64, 1,024 and
16,384 pixels is 6.1 ps, 8.4 ps and 10.3 ps. At ss_cold the same run's 30
fixed-seed samples (row trigger_delay_ss_cold_samples) spread from 311.0 ps
to 333.5 ps, with a sigma of 6.6 ps, and the range over 16,384 pixels grows
to about 53 ps in proportion. Between dies and conditions the delay moves by
163.7 ps, from 161.0 ps at ff_hot to 324.7 ps at ss_cold in that run, which
is an offset common to the array that the system's calibration removes.

Hold-off codes and afterpulsing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model takes each code's long hold-off as the difference between the
code's dead time and code 0's at the same corner, from the hold-off bench,
and adds it to the pixel's blind interval and to its restarted hold-off. The
count loss of each code at tt follows.

.. list-table:: Count loss of each code at tt, percent of photons (model), pixel run of 9a41cb9
   :header-rows: 1

   * - Code
     - Dead time, model (ns)
     - 1 MHz
     - 10 MHz
     - 30 MHz
     - 50 MHz
     - 100 MHz
   * - 0
     - 5.64
     - 0.46
     - 4.42
     - 12.43
     - 19.50
     - 33.97
   * - 1
     - 22.10
     - 2.06
     - 17.57
     - 39.65
     - 52.95
     - 70.66
   * - 2
     - 54.67
     - 5.09
     - 35.21
     - 62.64
     - 74.18
     - 86.03
   * - 3
     - 101.46
     - 9.13
     - 50.45
     - 75.85
     - 84.33
     - 92.03

Afterpulsing is estimated from one trap level. Carriers trapped in the
avalanche are released with a lifetime tau, a carrier released while the
SPAD is still below breakdown is lost, and one released after the re-arm
fires it with a probability that grows about in proportion to the excess
bias. So P(T, V) = P_ref (V / V_ref) exp(-(T - T_ref) / tau), anchored at
0.08% for an 8 ns dead time at 4.4 V of excess bias, the pixel with
cascoded quenching and active recharge in Lindner, Time-resolved
Single-photon Detector Arrays for High Resolution Near-infrared Optical
Tomography, section 2.5.3. That pixel's trapped charge is taken for this
one, which its smaller anode swing makes pessimistic. The same thesis,
section 4.2.3, reports no measurable afterpulsing at a 50 ns dead time. The
trap lifetime of the SPAD that you connect is not known here, so the table
gives the estimate for 5, 10 and 20 ns. Each afterpulse adds P / (1 - P)
counts per count.

.. list-table:: Afterpulsing at tt, percent of counts (model estimate), pixel run of 9a41cb9
   :header-rows: 1

   * - Code
     - Dead time (ns)
     - Lifetime 5 ns
     - Lifetime 10 ns
     - Lifetime 20 ns
   * - 0
     - 5.82
     - 0.0703
     - 0.0565
     - 0.0507
   * - 1
     - 22.28
     - 0.00261
     - 0.0109
     - 0.0223
   * - 2
     - 54.86
     - 3.87e-06
     - 0.000419
     - 0.00437
   * - 3
     - 101.64
     - 3.34e-10
     - 3.9e-06
     - 0.000421

You can print these tables from any sign-off run:

    python3 -m model report build/signoff/pixel/spec/values.csv --runlog build/signoff/pixel/spec/model/tt/command.log

and the count-rate curve with ``python3 -m model curve`` and the same log.

Self-test logic
---------------

The self-test's logic is checked in Icarus against a behavioural model of
the pixel (``rtl/pixel_model.sv``), which gives OUT a trigger delay after a
photon or an accepted FIRE, holds it for the dead time, and can miss an
injection, double a pulse or add a dark count. The model also serves array
simulation. The logic bench (``benches/logic/``, row logic_bench) runs these
cases, each from start to done.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected count
     - Expected pass
   * - clean pixel, 0.2 ns trigger and 6.5 ns dead time
     - 100
     - 1
   * - slow pixel, 0.37 ns trigger and 9 ns dead time
     - 100
     - 1
   * - a missed injection
     - 99
     - 0
   * - a double pulse
     - 99
     - 0
   * - a dark count between two windows
     - 99
     - 0
   * - a dark count just before a FIRE
     - 98
     - 0
   * - a dark count before the run
     - 100
     - 1
   * - a pixel that re-arms late (25 ns dead time)
     - 100
     - 0
   * - a restart by start in the middle of a run
     - 100
     - 1
   * - a restart by start during a FIRE pulse
     - 100
     - 1

The reset test (row logic_reset) holds reset with the inputs at known
values, with DET toggling, with the clock stopped, with start high and in
the middle of a run, and counts outputs that are unknown after it.
``flow/run.sh`` takes ``rtl/self_test.sv`` through the stock OpenROAD flow
on sky130hd, with a 10 ns clock, DET as a 4 ns clock of its own that is
asynchronous to it, and a 5% derate, and times the routed design at the slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries one at a time.
Synthesis gives 133 cells.

.. list-table:: Pixel run
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - Logic bench failures
     - 0
     - 0
   * - Unknown outputs after reset
     - 0
     - 0
   * - Routing and antenna violations
     - 0
     - 0
   * - Setup slack, slow
     - 0 ns
     - 2.68 ns
   * - Hold slack, slow
     - 0 ns
     - 0.60 ns
   * - Setup slack, fast
     - 0 ns
     - 3.25 ns
   * - Hold slack, fast
     - 0 ns
     - 0.11 ns

Plots
-----

You can redraw the plots of this datasheet with ``make plots``, which needs
matplotlib. The target runs the event bench at tt into
``build/plots/event`` and reads the figures of the last pixel sign-off run
from ``build/signoff/pixel/spec/values.csv``. It fails when that file is
missing, so you must run ``make signoff`` first.
