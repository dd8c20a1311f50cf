# valve-quench: SPAD pixel front end for SKY130

valve-quench is a hard IP block that interfaces one single-photon avalanche
diode (SPAD) to a 1.8 V readout on SKY130. A cascoded nfet_01v8 pair on the
SPAD anode quenches the avalanche, so the 2.5 V excess bias can exceed the
core supply while every device stays within its 1.98 V rating. A recharge
nfet, timed by a current-starved delay, restores the anode, and an inverter
discriminator turns the cascode source into a digital pulse. A bias mirror
takes a 500 nA reference, and a MIM charge injector with a SystemVerilog
self-test lets a production tester fire electrical avalanches in the dark.
Two static inputs HO[1:0] select the hold-off against afterpulsing: code 0
gives the shortest dead time, and codes 1, 2 and 3 add a timer of their own
for about 20, 50 and 100 ns of dead time at typical. Every nfet source
returns to the 0.1 V rail VQ, so every node swings between VQ and VDD.

```
              VHV = vbd + vex + VQ
                 |
              [SPAD]  (bench model: 80 fF, 1 kOhm, vbd 20 V)
                 |
  ANODE ---------+------------------------------------+
                 |                                    | top plate
        +--------+--------- quench_core ---------+    |
        |  Mc low-Vt cascode, gate VDD, body VS  | [test_injector] <-- FIRE
        |        | VS                            |  150 fF MIM, plate VQ..VDD,
        |  Mq sink (VBQ), keeper stack, Mr (RCH) |  held until BUSY falls,
        |        | VQ rail (0.1 V)               |  return path into ANODE
        |  logic pull-downs on VQ                |
        |  discriminator -> DET -> busy latch,   |
        |  hold-off (VBN, Chold), RCH timer      |
        |  long_holdoff (VBP, Cramp) <- HO1, HO0 |
        +-----------------+----------------------+
                          OUT          BUSY ------------> test_injector
  IBIAS 500 nA -> [bias_mirror] -> VBN, VBQ, VBP   (diodes on VQ)
  clk, rst_n, start, code, OUT -> [self_test] -> FIRE, count[6:0], done, pass
```

## Results

Every figure names the run that made it and the netlist it was taken on. In
the pixel run the quench core is its extraction from the drawing
(capacitance only), and the bias mirror and the injector, which are not
drawn, are schematics. signoff's own table reads "met on the schematic" for
these rows, because in a configuration of kind models any row whose netlist
still holds a schematic block is labelled so, while its run folders show the
core taken from its extraction. Worst is over the five corners of
`signoff/pixel.limits.toml`. The locked mismatch rows take 30 fixed-seed
samples at tt, and the project's own row on the trigger delay 30 at ss_cold.
The project's own rows, which the specification does not give, stand in
`signoff/pixel.toml`. The jitter row is an estimate from .noise, because
ngspice's devices are silent in a transient. The margin is the distance of
the nearer of the least and the greatest value to its limit, printed by
`python3 doc/results.py build/signoff/pixel/spec/table.md` from the run's
table.

| Run | Command | Netlist |
|---|---|---|
| pixel | `signoff run signoff/pixel.toml` in a working tree holding the design of revision 9a41cb9 | extracted core (capacitance only), bias mirror and injector as schematics; the array model, the logic benches and the flow in their own tools |
| core | `signoff run signoff/core.toml` in the same tree | the same, with the core's DRC and LVS |

| Row | Limit | Worst | Where | Margin | Status |
|---|---|---|---|---|---|
| Dead time at 2.5 V excess bias, avalanche onset to anode within 10% of armed level and pixel re-armed | at most 10 | 8.4621 ns | ss_cold | 1.538 ns (15.4%) | met on the schematic |
| Dead time at typical, stretch goal | at most 8 | 5.8206 ns | tt | 2.179 ns (27.2%) | met on the schematic (stretch) |
| Dead-time mismatch sigma over mean, untrimmed, fixed seeds | at most 0.04 | 0.007115 | tt, sigma/mean of 30 samples | 0.03288 (82.2%) | met on the schematic |
| Trigger delay, avalanche onset to discriminator output | at most 400 | 324.69 ps | ss_cold | 75.31 ps (18.8%) | met on the schematic |
| Trigger-delay mismatch sigma, untrimmed, fixed seeds | at most 30 | 1.2976 ps | tt, sigma of 30 samples | 28.7 ps (95.7%) | met on the schematic |
| Energy drawn from the 1.8 V supply over one whole event, onset until every node has settled | at most 2 | 1.9634 pJ | ff_hot | 0.0366 pJ (1.8%) | met on the schematic |
| Quiescent current from the 1.8 V supply, bias mirror included, taken from a transient | at most 2 | 1.2709 uA | tt | 0.7291 uA (36.5%) | met on the schematic |
| Peak gate-source voltage magnitude of every MOS device, injector included | at most 1.98 | 1.9718 V | ff_hot | 0.0082 V (0.4%) | met on the schematic |
| Peak gate-drain voltage magnitude of every MOS device, injector included | at most 1.98 | 1.9697 V | ff_cold | 0.0103 V (0.5%) | met on the schematic |
| Peak drain-source voltage magnitude of every MOS device, injector included | at most 1.98 | 1.9746 V | ff_cold | 0.0054 V (0.3%) | met on the schematic |
| Injected pulses detected out of 100, as counted by the self-test | at least 100, at most 100 | 100 pulses | tt | 0 pulses (0.0%) | met on the schematic |
| Self-test pass flag after 100 injected pulses | at least 1 | 1 | tt | 0 (0.0%) | met on the schematic |
| Dead time of an injected event against the optical case, in the same run | at most 5 | 1.656 % | ff_cold | 3.344 percentage points | met on the schematic |
| Photon train: missed or extra counts at the typical corner | at most 0 | 0 | tt | 0 | met on the schematic |
| Photon train: missed or extra counts at every corner | at most 0 | 0 | tt | 0 | met on the schematic |
| Pixel arms and fires after the supply ramp in the specified power-up sequence | at least 1 | 1 | tt | 0 (0.0%) | met on the schematic |
| Trigger jitter, rms, estimated from .noise and the slope at the threshold | no limit | 0.068374 ps | tt | none | measured on the schematic (stretch) |
| Array model's dead time against the transistor-level pixel at the same corner | at most 5 | 4.372 % | ff_cold | 0.628 percentage points | met on the schematic |
| Self-checking RTL bench around the pixel model: failures | at most 0 | 0 | tt | 0 | met |
| Outputs left unknown after reset in Icarus | at most 0 | 0 | tt | 0 | met |
| Routing and antenna violations after the stock OpenROAD flow | at most 0 | 0 | tt | 0 | met |
| Setup slack at the slow library corner with 5% derate | at least 0 | 2.6875 ns | tt | 2.688 ns | met |
| Hold slack at the slow library corner with 5% derate | at least 0 | 0.5912 ns | tt | 0.5912 ns | met |
| Setup slack at the fast library corner with 5% derate | at least 0 | 3.1474 ns | tt | 3.147 ns | met |
| Hold slack at the fast library corner with 5% derate | at least 0 | 0.1071 ns | tt | 0.1071 ns | met |
| Self-test pass flag after 100 injected pulses at hold-off code 1 | at least 1 | 1 | tt hocode=1 | 0 (0.0%) | met on the schematic |
| Self-test pass flag after 100 injected pulses at hold-off code 2 | at least 1 | 1 | tt hocode=2 | 0 (0.0%) | met on the schematic |
| Self-test pass flag after 100 injected pulses at hold-off code 3 | at least 1 | 1 | tt hocode=3 | 0 (0.0%) | met on the schematic |
| Peak gate-source voltage of every MOS device at slow transistors, 1.98 V and -20 C | at most 1.98 | 2.0078 V | ss_cold vdd=1.98 | -0.0278 V (-1.4%) | missed on the schematic |
| Peak gate-drain voltage of every MOS device at slow transistors, 1.98 V and -20 C | at most 1.98 | 1.9739 V | ss_cold vdd=1.98 | 0.0061 V (0.3%) | met on the schematic |
| Peak drain-source voltage of every MOS device at slow transistors, 1.98 V and -20 C | at most 1.98 | 2.0142 V | ss_cold vdd=1.98 | -0.0342 V (-1.7%) | missed on the schematic |
| Longest dead time of 20 photons spaced 10 ns apart, each event re-armed before the next photon | at most 10 | 8.4534 ns | ss_cold | 1.547 ns (15.5%) | met on the schematic |
| Largest departure of a train event's dead time from the first event's | at most 2 | 0.45323 % | ff_cold | 1.547 percentage points | met on the schematic |
| Photons of the sustained train and of the armed-tail pairs not counted, or counted twice | at most 0 | 0 | tt | 0 | met on the schematic |
| Dead time, from its own onset, of a photon that finds the SPAD armed while the pixel is still busy | at most 10 | 9.7053 ns | ss_hot | 0.2947 ns (2.9%) | met on the schematic |
| Trigger delay of each of 30 mismatch samples at ss_cold, avalanche onset to discriminator output | at most 400 | 333.47 ps | ss_cold sample 15 | 66.53 ps (16.6%) | met on the schematic |
| Largest time step of the stress run inside the windows around each event and input edge | at most 10 | 9.6 ps | ss_hot | 0.4 ps (4.0%) | met on the schematic |
| Dead time at hold-off code 1, within 35% of 22.60 ns, the typical figure | at least 14.69, at most 30.51 | 29.421 ns | ss_cold | 1.089 ns (3.6%) | met on the schematic |
| Dead time at hold-off code 2, within 35% of 55.34 ns, the typical figure | at least 35.97, at most 74.71 | 65.597 ns | ss_cold | 9.113 ns (12.2%) | met on the schematic |
| Dead time at hold-off code 3, within 35% of 102.45 ns, the typical figure | at least 66.59, at most 138.3 | 114.34 ns | ss_hot | 23.96 ns (17.3%) | met on the schematic |
| Dead times rise with the code, 1 when code 0 < code 1 < code 2 < code 3 | at least 1 | 1 | tt | 0 (0.0%) | met on the schematic |
| SPAD excess bias when RCH starts at code 1, in % of the excess bias | at most 10 | 5.3726 % | ff_hot | 4.627 percentage points | met on the schematic |
| SPAD excess bias when RCH starts at code 2, in % of the excess bias | at most 10 | 5.7504 % | ff_hot | 4.25 percentage points | met on the schematic |
| SPAD excess bias when RCH starts at code 3, in % of the excess bias | at most 10 | 5.7395 % | ff_hot | 4.261 percentage points | met on the schematic |
| Quiescent current at hold-off code 1, bias mirror included, taken from a transient | at most 2 | 1.2709 uA | tt | 0.7291 uA (36.5%) | met on the schematic |
| Quiescent current at hold-off code 2, bias mirror included, taken from a transient | at most 2 | 1.2709 uA | tt | 0.7291 uA (36.5%) | met on the schematic |
| Quiescent current at hold-off code 3, bias mirror included, taken from a transient | at most 2 | 1.2709 uA | tt | 0.7291 uA (36.5%) | met on the schematic |
| Dead time of an event at code 1 whose hold-off sees the code change to 2, held to the code-1 row | at least 14.69, at most 30.51 | 29.78 ns | ss_cold | 0.73 ns (2.4%) | met on the schematic |
| Dead time of the next event after the code changed from 1 to 2, held to the code-2 row | at least 35.97, at most 74.71 | 63.581 ns | ss_cold | 11.13 ns (14.9%) | met on the schematic |
| Dead time of an event at code 2 whose hold-off sees the code change to 1, held to the code-2 row | at least 35.97, at most 74.71 | 47.346 ns | ff_cold | 11.38 ns (31.6%) | met on the schematic |
| Dead time of the next event after the code changed from 2 to 1, held to the code-1 row | at least 14.69, at most 30.51 | 29.862 ns | ss_cold | 0.648 ns (2.1%) | met on the schematic |
| Photon train at hold-off code 3: missed or extra counts, photons late in the hold-off, in RCH and at re-arm | at most 0 | 0 | tt | 0 | met on the schematic |

In the same run every row was met but two, the gate-source and drain-source
stress rows at slow transistors, 1.98 V and -20 C (the code-3 timer's stack
node n27); that run was stopped during its planted faults. `.ci/run` on a
clean clone of revision 36feff1, which holds the same design, reads SIGNOFF
OPEN for the pixel, with those two rows and one planted fault not caught,
edge_set_busy, a latch set only on DET's rising edge, which the train at tt
does not tell apart, since the reset needs DET low. Each is listed in
`signoff/pending` with its reason. The core reads SIGNOFF PASS. That CI run
took 67 min 28 s on 8 cores, against an aim of 30 min: the sustained bench's
sweep from the anode's restore runs at a 10 ps step, and the planted fault
reset_on_flag runs that bench at five corners, two at a time (1,161 s for
the faults). The stress bench takes time steps of at most 10 ps around
every event.

The drawn core has zero DRC errors in the kit's KLayout deck and in Magic's
rules as the core run checks them, matches its schematic in LVS, and
measures 48.8 um by 78.9 um with 164 transistors and 3 MIM capacitors. The
open items are these two rows and the fault, the code inputs' drains, which
can sit near VSS after a power-up, the photon at the end of RCH at the
crossed corners, a code-1 RCH pulse at ss_cold (the SPAD is re-armed about
5.5 ns after the onset there, while the latch holds through the long
hold-off) and the long codes' early timer start. The datasheet gives the
hold-off codes, VQ's current and range, the array model's count loss,
pile-up and afterpulsing estimate, and the plots that `make plots` redraws.

## Use

You need ngspice 45 with XSPICE and Icarus co-simulation (ivlng), Icarus
Verilog, Magic, netgen and KLayout, OpenROAD and Yosys with the
OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with numpy and pytest, the
SKY130 process kit under `PDK_ROOT`, and the project's sign-off tool
`signoff`. Only a `signoff run` that ends in SIGNOFF PASS is signed off. Open
items are listed in `signoff/pending` and printed by every run.

Draw the core and simulate the pixel at typical:

    make typical

Run the tests:

    make test

| Target | What it does |
|---|---|
| `make layout` | draws the quench core into `build/layout/quench_core.gds` |
| `make layout-png` | writes the picture of the drawn core, `doc/quench_core_layout.png` |
| `make signoff` | signs off `signoff/pixel.toml` and `signoff/core.toml`, as CI does |
| `make schematic` | every pixel bench at every corner on the core's schematic, into `build/schematic`, and 30 mismatch samples of the event bench, into `build/schematic_mismatch` |
| `make crossed` | the crossed corners of `benches/crossed.toml`, outside CI, into `build/crossed` |
| `make dead-recharge` | the self-test of a copy without the recharge switch at the five corners, each of which must read pass = 0 |
| `make stuck-timer` | the self-test at code 3 of a copy whose long timer is stuck, outside CI, at tt and ss_hot, each of which must read pass = 0 |
| `make vq-range` | the pixel's rows with VQ at 0.05 V and 0.15 V, outside CI, into `build/vq_range` |
| `make logic` | the self-test's logic bench and reset test in Icarus |
| `make flow` | the self-test through the stock OpenROAD flow on sky130hd, into `build/flow` |
| `make count-loss` | photon trains at two random rates on transistors against the array model, outside CI, into `doc/count_loss_points.csv` |
| `make plots` | the datasheet's plots from the last `make signoff` (needs matplotlib) |

The datasheet is in `doc/datasheet.rst`, the reviews in
`doc/design_review.rst` and the design failures met on the way in
`doc/design_notes.rst`.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | SPICE subcircuits, one block a file; `pixel.spice` is the top level, and `long_holdoff.spice` holds the hold-off codes' timer |
| `layout/` | Magic script that draws the quench core, and the script that pictures it |
| `benches/` | ngspice testbenches, the SPAD model, the bench fixture, post scripts, the crossed corners, the model bench and the logic benches |
| `rtl/` | the self-test logic and a behavioural model of the pixel |
| `model/` | the array model in Python: dead time, count loss, pile-up and trigger skew |
| `flow/` | the OpenROAD flow's configuration, constraints and script for the self-test |
| `signoff/` | the sign-off configurations of the pixel and of the drawn core, the locked limits and the open items |
| `tests/` | tests of the measurement scripts and the logic co-simulation; `tests/faults/` holds planted faults |
| `doc/` | datasheet, design review, design notes, their plots and the plot generator |
