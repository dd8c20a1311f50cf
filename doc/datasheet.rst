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
pixel returns to VQ rather than to ground, so its nodes swing from VQ to VDD
and a small overshoot past a rail stays within the rating.

A bias mirror takes a 500 nA reference on IBIAS and feeds the sink, the
hold-off and the recharge timer. A MIM charge injector on the anode, driven
by FIRE, lets a tester fire electrical avalanches in the dark, and the
self-test logic counts them.

How an event runs
-----------------

The discriminator trips on VS about 0.55 V above VQ, and OUT rises. DET sets
the busy latch, BUSY rises and a hold-off starts. The hold-off is timed by a
copy of the bias current discharging a MIM capacitor into a receiver that
regenerates once it trips. At the end of the hold-off, RCH turns the
recharge nfet Mr on for a time set by an nfet at full gate drive, and Mr
pulls the anode back to VQ through Mc. When RCH ends the latch is reset and
BUSY falls, and the pixel can fire again.

If DET is still high when RCH ends, as it is after a photon that arrived
during RCH, the latch sets again and a new full hold-off starts. A photon
during the hold-off is lost without a restart. The hold-off moves by less
than 1% with the history of earlier events.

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
     - 3.89 ns
   * - Anode restored
     - 4.85 ns
   * - RCH falls
     - 6.27 ns
   * - BUSY falls, end of dead time
     - 6.47 ns

.. figure:: event_waveforms.png
   :width: 560

   Optical event at tt with the extracted core. Drawn by ``doc/plots.py``
   from the raw file of ``make plots``, which runs
   ``signoff sim signoff/pixel.toml event --corner tt --samples 0`` on the
   design of revision c09c553.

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
     - test strobe, one injected event per rising edge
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

Power-up and power-down
-----------------------

You must bring up VDD and IBIAS before VHV leaves 0 V, and ramp VHV no
faster than 5 V/us, so that the sink holds the anode at VQ while the SPAD
capacitance couples the ramp. Power down in the reverse order. OUT may pulse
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
clears the injector. FIRE and BUSY are received through cascodes, which draw
a few uA while their input is high.

You must lower VHV below breakdown before you use FIRE, for example by 3 V at
5 V/us. An injection accepted just after a dark count started, before BUSY
can rise, would lift an anode that is already near VQ + vex and overstress
Mc.

The self-test logic fires 100 injections 80 ns apart from a 100 MHz clock and
opens a window for each. Edges of OUT are counted in the OUT domain by a
2-bit Gray counter and synchronized into the clock domain. A window with one
edge is a hit, and a window with more is an extra. The level of OUT is also
sampled on the falling clock edge 15 ns after each FIRE rises, and a window
whose OUT is still high there is late, because the pixel has not re-armed.
A pixel whose recharge switch is open is restored by the sink alone. Its OUT
stayed high for 21 ns to 33 ns after an injection in development runs of
such a copy at the five corners, so it fails as late (``make dead-recharge``).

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
   * - fire
     - output
     - to the pixel's FIRE, high for 20 ns every 80 ns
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

The quench core (cascode, sink, keeper, recharge and discriminator) is drawn
by ``layout/quench_core.tcl`` from the kit's device generators and measures
37.2 um by 30.5 um. It has zero DRC errors in the kit's KLayout deck and in
Magic's full rules, and it matches its schematic in LVS. Mc sits alone in
its isolated p-well over deep n-well, with its body tied to VS and the deep
n-well to VDD through its n-well ring. The other devices stand in two pairs
of rows, nfets below and pfets above, with shared tap strips. The hold-off
copy Mst, the receiver pair on HOLD and Chold stand side by side with their
gates in one direction, and so do Crch, its receiver and the timing nfet,
because their gradients set the hold-off and RCH times. Every port is
labelled on metal2. The bias mirror and the injector are not drawn.

.. figure:: quench_core_layout.png
   :width: 500

   The drawn quench core, pictured by ``make layout-png``.

Results
-------

Every figure names the run that made it and the netlist it was taken on.
Worst is over the five corners, and the mismatch rows take 30 fixed-seed
samples at tt. The jitter row is an estimate from .noise, because ngspice's
devices are silent in a transient.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Netlist
   * - pixel
     - ``signoff run signoff/pixel.toml`` at revision c09c553
     - extracted core (capacitance only), bias mirror and injector as
       schematics
   * - core
     - ``signoff run signoff/core.toml`` at revision c09c553
     - the same, with the core's DRC and LVS
   * - schematic
     - ``make schematic`` at revision c09c553
     - every block as a schematic, with no wire loads in the core

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted worst, pixel run
     - Extracted tt, pixel run
     - Schematic worst, schematic run
     - Schematic tt, schematic run
     - Status
   * - Dead time at 2.5 V excess bias
     - 10 ns
     - 9.02 ns (ss_cold)
     - 6.47 ns
     - 6.47 ns (ss_hot)
     - 4.58 ns
     - met
   * - Dead time, stretch goal at typical
     - 8 ns
     -
     - 6.47 ns
     -
     - 4.58 ns
     - met
   * - Dead time of the drawn core alone
     - 10 ns
     - 9.02 ns (ss_cold, core run)
     - 6.47 ns (core run)
     -
     -
     - met
   * - Dead-time mismatch, sigma/mean
     - 4%
     -
     - 0.88%
     -
     - 1.07%
     - met
   * - Trigger delay
     - 400 ps
     - 367 ps (ss_cold)
     - 201 ps
     - 287 ps (ss_cold)
     - 168 ps
     - met
   * - Trigger-delay mismatch, sigma
     - 30 ps
     -
     - 2.2 ps
     -
     - 1.9 ps
     - met
   * - Energy per event from VDD
     - 2 pJ
     - 1.68 pJ (ff_hot)
     - 1.19 pJ
     - 1.23 pJ (ff_hot)
     - 0.85 pJ
     - met
   * - Quiescent current, bias included
     - 2 uA
     -
     - 1.25 uA
     -
     - 1.25 uA
     - met
   * - Peak Vgs of every MOS device
     - 1.98 V
     - 2.061 V (ff_cold)
     - 1.84 V
     -
     -
     - open
   * - Peak Vgd of every MOS device
     - 1.98 V
     - 2.012 V (ff_cold)
     - 1.88 V
     -
     -
     - open
   * - Peak Vds of every MOS device
     - 1.98 V
     - 2.036 V (ff_hot)
     - 1.85 V
     -
     -
     - open
   * - Self-test detected, of 100
     - 100
     - 100 (every corner)
     - 100
     - 100 (every corner)
     - 100
     - met
   * - Self-test pass flag
     - 1
     - 1 (every corner)
     - 1
     - 1 (every corner)
     - 1
     - met
   * - Injected against optical dead time
     - 5%
     - 3.1% (ss_cold)
     - 0.60%
     - 2.1% (ss_cold)
     - 0.34%
     - met
   * - Photon train count errors
     - 0
     - 0 (every corner)
     - 0
     - 0 (every corner)
     - 0
     - met
   * - Power-up sequence arms the pixel
     - 1
     - 1 (every corner)
     - 1
     - 1 (every corner)
     - 1
     - met
   * - Trigger jitter, estimate from .noise
     - none
     - 0.22 ps (ss_cold)
     - 0.030 ps
     - 0.23 ps (ss_cold)
     - 0.024 ps
     - printed

The rows of the array model, the self-test logic bench, its reset test and
its flow were not measured in these runs.

.. figure:: corner_timing.png
   :width: 560

   Dead time and trigger delay at the five corners against their limits,
   extracted core. Drawn by ``doc/plots.py`` through ``make plots`` from
   ``build/signoff/pixel/spec/values.csv`` of the pixel run.

The stress rows miss only at the fast corners, by kicks of 30 mV to 80 mV
past a rail at a 1.98 V supply. The kicks come from the injector's set stack
at two FIRE edges 2 ns apart, from HOLD as the hold-off copy forms its
channel, and from the precharge pfet while HELDB overshoots. At tt and at
both slow corners every device stays within its rating, and the anode and VS
stay above 0.07 V in test mode. The three attempts on the stress rows are
recorded in ``doc/design_notes.rst``. On the schematic the stress figures
are not comparable, because the keeper stack's inner nodes, with junction
capacitance only, jump during the supply ramp (2.37 V at tt).

The crossed corners of ``make crossed`` (slow transistors at 1.98 V, fast
transistors at 1.62 V, the passives against the transistors and the skewed
processes) are recorded in the design notes. At three cold, low-supply
crossings a photon in the last 0.15 ns of RCH is missed, and with the MIM
low at ss the injected dead time differs from the optical one by up to 21%.

Plots
-----

You can redraw the plots of this datasheet with ``make plots``, which needs
matplotlib. The target runs the event bench at tt into
``build/plots/event`` and reads the figures of the last pixel sign-off run
from ``build/signoff/pixel/spec/values.csv``. It fails when that file is
missing, so you must run ``make signoff`` first.
