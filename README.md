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
Rows marked "own row" are the project's own, in `signoff/pixel.toml`, since
the specification gives no figure for them. The jitter row is an estimate
from .noise, because ngspice's devices are silent in a transient.

| Run | Command | Netlist |
|---|---|---|
| pixel | `signoff run signoff/pixel.toml --only spec` at revision 9005a1c | extracted core (capacitance only), bias mirror and injector as schematics; the array model, the logic benches and the flow in their own tools |
| core | `signoff run signoff/core.toml` at revision 9005a1c | the same, with the core's DRC and LVS |

| Row | Limit | Worst, with its corner | Netlist | Status |
|---|---|---|---|---|
| Dead time at 2.5 V excess bias | at most 10 ns | 9.44 ns (ss_cold) | extracted | met |
| Dead time, stretch goal at typical | at most 8 ns | 6.68 ns | extracted | met |
| Dead-time mismatch, sigma/mean, tt | at most 4% | 0.84% | extracted | met |
| Trigger delay | at most 400 ps | 320 ps (ss_cold) | extracted | met |
| Trigger-delay mismatch, sigma, tt | at most 30 ps | 2.0 ps | extracted | met |
| Trigger delay, each of 30 samples at ss_cold (own row) | at most 400 ps | 344 ps (ss_cold sample 12) | extracted | met |
| Energy per event from VDD | at most 2 pJ | 1.93 pJ (ff_hot) | extracted | met |
| Quiescent current, bias included | at most 2 uA | 1.27 uA | extracted | met |
| Peak Vgs of every MOS device | at most 1.98 V | 1.9792 V (ff_hot) | extracted | met |
| Peak Vgd of every MOS device | at most 1.98 V | 1.9796 V (ff_hot) | extracted | met |
| Peak Vds of every MOS device | at most 1.98 V | 1.9695 V (ff_cold) | extracted | met |
| Self-test detected, of 100 | 100 pulses | 100 (tt) | extracted | met |
| Self-test pass flag | at least 1 | 1 (tt) | extracted | met |
| Injected against optical dead time | at most 5 % | 1.06% (ss_cold) | extracted | met |
| Photon train count errors, tt | at most 0 | 0 | extracted | met |
| Photon train count errors | at most 0 | 0 (tt) | extracted | met |
| Power-up sequence arms the pixel | at least 1 | 1 (tt) | extracted | met |
| Trigger jitter, estimate from .noise | none | 0.1 ps (ss_cold) | extracted | printed |
| Array model against the transistors, dead time | at most 5 % | not measured | model and extracted | open |
| Logic bench failures | at most 0 | 0 | Icarus | met |
| Unknown outputs after reset | at most 0 | 0 | Icarus | met |
| Flow routing and antenna violations | at most 0 | 0 | routed | met |
| Flow setup slack, slow | at least 0 ns | 2.69 ns | routed | met |
| Flow hold slack, slow | at least 0 ns | 0.59 ns | routed | met |
| Flow setup slack, fast | at least 0 ns | 3.15 ns | routed | met |
| Flow hold slack, fast | at least 0 ns | 0.11 ns | routed | met |
| Dead time at code 1 (own row) | at least 14.69 and at most 30.51 ns | 30.36 ns (ss_cold) | extracted | met |
| Dead time at code 2 (own row) | at least 35.97 and at most 74.71 ns | 65.95 ns (ss_cold) | extracted | met |
| Dead time at code 3 (own row) | at least 66.59 and at most 138.3 ns | 115.09 ns (ss_hot) | extracted | met |
| Codes in order (own row) | at least 1 | 1 (tt) | extracted | met |
| Excess bias at RCH start, code 1 (own row) | at most 10 % | 4.95% (ss_hot) | extracted | met |
| Excess bias at RCH start, code 2 (own row) | at most 10 % | 5.18% (ss_hot) | extracted | met |
| Excess bias at RCH start, code 3 (own row) | at most 10 % | 5.16% (ss_hot) | extracted | met |
| Quiescent current at code 1 (own row) | at most 2 uA | 1.27 uA | extracted | met |
| Quiescent current at code 2 (own row) | at most 2 uA | 1.27 uA | extracted | met |
| Quiescent current at code 3 (own row) | at most 2 uA | 1.27 uA | extracted | met |
| Photon train count errors at code 3 (own row) | at most 0 | 0 (tt) | extracted | met |
| Self-test pass flag at code 1 (own row) | at least 1 | 1 (tt hocode=1) | extracted | met |
| Self-test pass flag at code 2 (own row) | at least 1 | 1 (tt hocode=2) | extracted | met |
| Self-test pass flag at code 3 (own row) | at least 1 | 1 (tt hocode=3) | extracted | met |

The drawn core has zero DRC errors in the kit's KLayout deck and in Magic's
full rules, matches its schematic in LVS, and measures 48.3 um by 63.3 um
with 159 devices. Its dead time alone (core run) is 9.44 ns at ss_cold and 6.68 ns at tt. In the pixel
run the array model's bench failed at ss_cold, because it forced HXB on a
net name that the extraction does not hold. With the bench forcing the
core's net, `signoff sim signoff/pixel.toml model --samples 0` puts the
model within 0.80% of the transistors at every corner, and the largest error
is at ss_cold. The datasheet gives the hold-off codes, VQ's current and
range, the array model's count loss, pile-up and afterpulsing estimate, and
the plots that `make plots` redraws.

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
