* Pixel bench fixture

* Every supply and signal reaches the pixel through a source impedance, and
* OUT drives the next stage's 20 fF. The deck sets the ideal bench sources on
* VDDSRC, HVSRC, FIRESRC, HO1SRC, HO0SRC and PHOTON, and IBSET scales the
* reference current (1 = ibias).

* core supply, shared rail with its decoupling
Rvdd vddsrc vdd 10
Cvdd vdd 0 1p

* quench return rail at 0.1 V
* A run may set vq to try the rail's range, and the decks lift VHV with it.
.param vq=0.1
Vvq vqsrc 0 {vq}
Rvq vqsrc vq 10
Cvq vq 0 1p

* SPAD cathode rail, vbd + vex + VQ in the deck
Rhv hvsrc hv 50
Chv hv 0 20p

* reference current drawn from VDD, with the bias line's impedance
Gibias vdd ibias ibset 0 {ibias}
Ribias vdd ibias 100meg
Cibias ibias 0 0.2p

* test-mode strobe
Rfire firesrc fire 1k
Cfire fire 0 2f

* hold-off code, static configuration inputs
Rho1 ho1src ho1 1k
Cho1 ho1 0 2f
Rho0 ho0src ho0 1k
Cho0 ho0 0 2f

* Blocks that a configuration does not list come from here
.include $ROOT/cells/bias_mirror.spice
.include $ROOT/cells/test_injector.spice

* SPAD and pixel
* The pixel's blocks are connected here exactly as in cells/pixel.spice, but
* at the deck's top level, because probes into a drawn block reach its
* extraction only through an instance at the top level.
Xspad hv anode photon spad
Xcore anode out busy ho1 ho0 vbn vbq vbp vq vdd 0 quench_core
Xbias ibias vbn vbq vbp vq vdd 0 bias_mirror
Xinjector anode fire busy vq vdd 0 test_injector
CwBUSY busy 0 1f
CwVBN vbn 0 1f
CwVBQ vbq 0 1f
CwVBP vbp 0 1f
Cout out 0 20f

* Start from the idle state
* The operating point may otherwise settle with the busy latch set and the
* code nodes discharged, which switches the sink off and holds VS high. A
* pixel that powers up in order starts idle (startup bench).
.ic v(xcore.xlong.code1)={vdd} v(xcore.xlong.code0)={vdd} v(xcore.xrecharge.held)={vq}
