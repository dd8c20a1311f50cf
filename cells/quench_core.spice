* Quench, recharge and discriminator core
.include cascode_quench.spice
.include recharge.spice
.include long_holdoff.spice
.include discriminator.spice

.subckt quench_core ANODE OUT BUSY HO1 HO0 VBN VBQ VBP VQ VDD VSS
Xquench ANODE VS VBQ SINKON VQ VDD VSS cascode_quench
Xrecharge VS DET BUSY HXB EXTEND EXTENDB STARTB VBN VBP VQ VDD VSS recharge
Xlong HO1 HO0 BUSY HXB EXTEND EXTENDB STARTB SINKON VBP VQ VDD VSS long_holdoff
Xdiscriminator VS DET OUT VQ VDD VSS discriminator
.ends quench_core
