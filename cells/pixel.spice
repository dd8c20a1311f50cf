* SPAD pixel front end
.subckt pixel ANODE IBIAS FIRE HO1 HO0 OUT VQ VDD VSS
Xcore ANODE OUT BUSY HO1 HO0 VBN VBQ VBP VQ VDD VSS quench_core
Xbias IBIAS VBN VBQ VBP VQ VDD VSS bias_mirror
Xinjector ANODE FIRE BUSY VQ VDD VSS test_injector

* estimated wire loads, replaced by extraction
CwBUSY BUSY VSS 1f
CwVBN VBN VSS 1f
CwVBQ VBQ VSS 1f
CwVBP VBP VSS 1f
.ends pixel
