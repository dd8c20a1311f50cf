* Inverter discriminator
.subckt discriminator VS DET OUT VQ VDD VSS

* low-threshold input inverter
* A strong nfet against a pull-up starved by a long pfet puts the trip about
* 0.55 V over VQ, under the lowest VS plateau. The switching pfet is short so
* that its channel charge does not kick DETN above VDD when VS jumps. Every
* stage returns to VQ, so its nodes swing 0.1 V less than the supply.
* At ss_cold DETN falls while VS sits on its plateau, so the delay there
* follows the thresholds of Mn1 and of the cascode. Mn1 is wide to shorten
* that fall and its own spread, and the pull-up grows with it to keep the
* trip and the release of OUT before the end of RCH.
XMn1 DETN VS VQ VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp1 DETN VS n1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0 n1 VQ VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detection to the one-shot, low trip
XMn2 DET DETN VQ VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 DET DETN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output driver for the 20 fF next stage
XMn3 OUT DETN VQ VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp3 OUT DETN VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends discriminator
