* Quench, recharge and discriminator core
.include cascode_quench.spice
.include recharge.spice
.include discriminator.spice

.subckt quench_core ANODE OUT BUSY VBN VBQ VBP VQ VDD VSS
Xquench ANODE VS VBQ VQ VDD VSS cascode_quench
Xrecharge VS DET BUSY VBN VBP VQ VDD VSS recharge
Xdiscriminator VS DET OUT VQ VDD VSS discriminator
.ends quench_core
