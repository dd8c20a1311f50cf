* Cascode quench
.subckt cascode_quench ANODE VS VBQ SINKON VQ VDD VSS

* cascode, gate at VDD, body tied to VS
* Sits in its own p-well over deep n-well, so the plateau of VS is VDD - Vth
* without body effect. The low-Vt device lifts that plateau by about 0.1 V,
* which the discriminator needs at ss_cold since its input returns to VQ.
* Wide enough to follow the avalanche edge onto VS and to carry the recharge.
* At 6 um VS reaches its plateau sooner at ss_cold, where the discriminator
* trips on it, and the plateau spreads less over mismatch.
XMc ANODE VDD VS VS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sink on its own bias
* VBQ's diode sits on VQ like the sink, so the sink carries its full ratio
* to the diode's 250 nA. The narrow long channel keeps the current at the VS
* plateau at or under that of the former W=2 L=1 device against a diode on
* VSS (about 1 uA at ff_cold), because a stronger sink lets a pixel without
* recharge pass the self-test. It also keeps the gate-drain kick on VBQ small.
XMq VS VBQ nq VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink switch, open while busy at codes 1 to 3
* Wide, so that its drop at code 0 leaves the sink current as it was
XMqs nq SINKON VQ VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* keeper, holds VS at VQ without bias
* A stack of four long devices stays well under 1 uA at full gate drive,
* and the stack hides most of its channel capacitance from VS.
* The switch on top opens with the sink at codes 1 to 3, so that the anode
* stays below breakdown through the long hold-off. Switched at the bottom,
* the stack's inner nodes drew about 60 fC from the anode as they floated up,
* and with its top long device switched instead, that device's channel
* charge pulled the first inner node 0.27 V below VSS.
XMks VS SINKON k0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk1 k0 VDD k1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2 k1 VDD k2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk3 k2 VDD k3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk4 k3 VDD VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cascode_quench
