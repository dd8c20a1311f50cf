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

Every figure names the run that made it and the netlist it was taken on.
Worst is over the five corners of `signoff/pixel.limits.toml`, and the
mismatch rows take 30 fixed-seed samples at tt. The jitter row is an
estimate from .noise, because ngspice's devices are silent in a transient.

| Run | Command | Netlist |
|---|---|---|
| pixel | `signoff run signoff/pixel.toml` at revision 06466c4 | extracted core (capacitance only), bias mirror and injector as schematics; the array model, the logic benches and the flow in their own tools |
| core | `signoff run signoff/core.toml` at revision 06466c4 | the same, with the core's DRC and LVS |
| schematic | `make schematic` at revision 06466c4 | every block as a schematic, with no wire loads in the core |

| Row | Limit | Extracted worst, pixel run | Extracted tt, pixel run | Schematic worst, schematic run | Schematic tt, schematic run | Status |
|---|---|---|---|---|---|---|
| Dead time at 2.5 V excess bias | 10 ns | 9.03 ns (ss_cold) | 6.48 ns | 6.47 ns (ss_hot) | 4.57 ns | met |
| Dead time, stretch goal at typical | 8 ns |  | 6.48 ns |  | 4.57 ns | met |
| Dead time of the drawn core alone | 10 ns | 9.03 ns (ss_cold, core run) | 6.48 ns (core run) |  |  | met |
| Dead-time mismatch, sigma/mean | 4% |  | 0.85% |  | 1.05% | met |
| Trigger delay | 400 ps | 381 ps (ss_cold) | 208 ps | 298 ps (ss_cold) | 174 ps | met |
| Trigger-delay mismatch, sigma | 30 ps |  | 2.2 ps |  | 1.4 ps | met |
| Energy per event from VDD | 2 pJ | 1.67 pJ (ff_hot) | 1.19 pJ | 1.23 pJ (ff_hot) | 0.85 pJ | met |
| Quiescent current, bias included | 2 uA |  | 1.25 uA |  | 1.25 uA | met |
| Peak Vgs of every MOS device | 1.98 V | 2.028 V (ff_cold) | 1.84 V |  |  | open |
| Peak Vgd of every MOS device | 1.98 V | 2.022 V (ff_cold) | 1.88 V |  |  | open |
| Peak Vds of every MOS device | 1.98 V | 2.034 V (ff_hot) | 1.84 V |  |  | open |
| Self-test detected, of 100 | 100 | 100 (every corner) | 100 | 100 (every corner) | 100 | met |
| Self-test pass flag | 1 | 1 (every corner) | 1 | 1 (every corner) | 1 | met |
| Injected against optical dead time | 5% | 1.70% (ss_cold) | 0.08% | 1.25% (ff_cold) | 0.37% | met |
| Photon train count errors | 0 | 0 (every corner) | 0 | 1 (ff_cold) | 0 | met |
| Power-up sequence arms the pixel | 1 | 1 (every corner) | 1 | 1 (every corner) | 1 | met |
| Trigger jitter, estimate from .noise | none | 0.198 ps (ss_cold) | 0.088 ps | 0.179 ps (ss_cold) | 0.091 ps | printed |
| Array model against the transistors, dead time | 5% | 0.67% (ss_hot) | 0.60% |  |  | met |
| Logic bench failures | 0 |  | 0 (Icarus) |  |  | met |
| Unknown outputs after reset | 0 |  | 0 (Icarus) |  |  | met |
| Flow routing and antenna violations | 0 |  | 0 (routed) |  |  | met |
| Flow setup slack, slow | at least 0 ns |  | 2.68 ns (routed) |  |  | met |
| Flow hold slack, slow | at least 0 ns |  | 0.60 ns (routed) |  |  | met |
| Flow setup slack, fast | at least 0 ns |  | 3.25 ns (routed) |  |  | met |
| Flow hold slack, fast | at least 0 ns |  | 0.11 ns (routed) |  |  | met |

On the core's schematic the photon 0.15 ns before the end of RCH is merged
at ff_cold, which gives the one count error of the schematic run. The
function rows are judged on the extracted core, where every corner counts
without error, and the same mechanism is the open item of the crossed
corners.

The drawn core has zero DRC errors in the kit's KLayout deck and in Magic's
full rules, matches its schematic in LVS, and measures 37.2 um by 30.5 um.
The stress rows miss only at the fast corners, by kicks of 30 mV to 55 mV
past a rail at a 1.98 V supply, and stay open with the record of three
attempts in `doc/design_notes.rst`. On the schematic the stress figures are
not comparable, because the keeper stack's inner nodes, with junction
capacitance only, jump during the supply ramp. The array model's count loss
and pile-up, the logic bench's cases and the flow are described in the
datasheet, which also shows an optical event at tt, the dead time and
trigger delay at each corner, and the count rate against the photon rate as
plots that `make plots` redraws.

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
