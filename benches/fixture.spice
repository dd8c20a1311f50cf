* Pixel bench fixture

* Every supply and signal reaches the pixel through a source impedance, and
* OUT drives the next stage's 20 fF. VDDSRC and HVSRC are ideal bench
* sources set by the deck, IBSET scales the reference current (1 = ibias).
.subckt fixture PHOTON FIRESRC VDDSRC HVSRC IBSET OUT ANODE
* core supply, shared rail with its decoupling
Rvdd VDDSRC VDD 10
Cvdd VDD 0 1p

* quench return rail at 0.1 V
Vvq VQSRC 0 0.1
Rvq VQSRC VQ 10
Cvq VQ 0 1p

* SPAD cathode rail, vbd + vex + VQ in the deck
Rhv HVSRC HV 50
Chv HV 0 20p

* reference current drawn from VDD, with the bias line's impedance
Gibias VDD IBIAS IBSET 0 {ibias}
Ribias VDD IBIAS 100meg
Cibias IBIAS 0 0.2p

* test-mode strobe
Rfire FIRESRC FIRE 1k
Cfire FIRE 0 2f

* device under test
Xspad HV ANODE PHOTON spad
Xpix ANODE IBIAS FIRE OUT VQ VDD 0 pixel
Cout OUT 0 20f
.ends fixture
