* Pixel bias mirror

.subckt bias_mirror IBIAS VBN VBQ VBP VQ VDD VSS

* Set VBN from the reference current
* Every diode and mirror nfet returns to VQ, where the sources of its copies
* in the core sit, so each copy sees its diode's gate-source voltage.
* A copy wider than W=1 falls in another model bin and carries about 20% more
* current, so exact copies are separate W=1 L=20 instances.
XMbn IBIAS IBIAS VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gm/Id 6.2 at 500 nA (7.2 at ff, -20 C), 0.5% current sigma against a 4x copy

* Join the IBIAS and VBN pins
* The strap is a device only because two ports of one net need an element between them.
XRstrap IBIAS VBN sky130_fd_pr__res_generic_po w=1 l=1

* Decouple VBN
* The hold-off copy takes its channel charge from VBN each time it turns on.
* About 0.5 pF keeps that kick to a few mV. Its source and drain sit on VQ,
* which VBN follows.
XMcbn VQ VBN VQ VSS sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Mirror into the VBP diode
XMnp VBP VBN VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the diode's own geometry, so that the VBP leg, which times the long hold-off, tracks IBIAS over the corners
XMpd1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; short enough to keep VBP above 0.4 V at ss, 1.62 V, -20 C
XMpd2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Source half the current into the VBQ diode
* VBQ has its own diode so that the gate-drain kick of the sink lands here and never on VBN.
XMpq VBQ VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one of the two diode units, 250 nA
XMbq VBQ VBQ VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_mirror
