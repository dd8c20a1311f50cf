* Hold-off and active recharge
.subckt recharge VS DET BUSY HXB EXTEND EXTENDB STARTB VBN VBP VQ VDD VSS

* Every pull-down returns to VQ, so every node swings from VQ to VDD. At a
* 1.98 V supply that leaves no room for a node kicked past a rail against
* one at the other. The hold-off ramp returns to VQ too, and its current is
* right because the VBN diode in bias_mirror sits on VQ as well.

* busy latch, set by DET level, reset by the end of RCH
* The reset needs KX high and DET low, so the set wins whenever DET is high:
* a photon whose DET rises while the reset runs lifts HELD again at once,
* and its hold-off starts from its own DET, without waiting for the restart
* flag F to fall. Mp14 holds HELD while KX and DET are high; floating there,
* HELD took Mp10's channel charge as KX rose and stood 0.14 V over VDD at ff.
XMn10 HELD KX n11 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn14 n11 DETB VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt14 n11 DETB HELD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn11 HELD HELDN VQ VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp10 n10 KX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Mp14 is 1 um: at 0.42 um HELD still rose 0.06 V over VDD at ff_cold.
XMp14 n10 DETB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp11 HELD HELDN n10 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn12 HELDN DET VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn13 HELDN HELD VQ VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp12 n12 DET VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp13 HELDN HELD n12 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Mp15 ties the stack node n12 to VDD while the latch is set. Floating
* there, with DET and HELD both high, n12 took the two gates' rise through
* their overlap and stood 0.12 V over VDD at ff_cold, in either stack order.
* It is 0.5 um long, because it fights Mn12 through Mp13 until HELD rises;
* at 0.15 um that fight cost 12 fJ an event at ff_hot.
XMp15 n12 HELDN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DETB is DET inverted beside the reset, at minimum size, because DET falls
* in RCH well before KX rises.
XMnd DETB DET VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd DETB DET VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffered latch
XMn50 BUSYN HELD VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp50 BUSYN HELD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold-off ramp on Chold
* A scaled copy of the bias diode discharges Chold and the receiver's gate.
* The switches sit below it, so the copy's drain stays at HOLD and no charge
* is shared when the latch sets. Mns opens with the latch and Mnh cuts the
* copy while Mpr precharges HOLD from the start of RCH. Mns sits at VQ, so
* the latch's reset, which comes while Mnh is off, kicks only the node
* between them; above Mnh it pushed the copy's source 0.13 V below VQ under
* a precharged HOLD. Chold is the smallest MIM capacitor, since the
* receiver's gates and the wiring carry most of HOLD's charge. The copy is
* 2.5 um by 0.9 um, which gives 3.3 ns from onset to RCH at tt and 4.4 ns
* at ss_cold on the extracted core.
XMph HOLD HELD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr HOLD HXB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMst HOLD VBN nstarve VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.9 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMnh nstarve HXB nramp VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMns nramp HELD VQ VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XChold HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* hold-off receiver, 1 um2 input devices for trip matching
* The feedback pfet latches HX high once HOLD crosses the trip. When the
* latch clears, HX is reset before HOLD is precharged, so HOLD's fast rise
* finds HX held by the reset nfet, which outdrives the input pfet until HOLD
* is over its threshold. HX drives only the inverter that regenerates it,
* and the timer takes HXC, so no gate sits half on while HX crosses. A
* pull-up starved from VBP took its bias node along with every event and
* made the time step crawl at the hot corners.
XMp20 HX HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn20 HX HOLD n20 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs20 n20 HXB VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn24 HX BUSYN VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Mpc sits at VDD and Mp22 at HX, so the stack node follows HX down when
* HXB rises at the end of an event. The other way round it floated at VDD
* there, and HXB's rise lifted it 0.1 V over VDD at ff_cold.
XMpc n22 BUSYN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp22 HX HXB n22 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn21 HXB HX VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Mp23 is 2 um because HXB carries about 40 fF, most of it wiring. HXB's
* rise starts the hold-off of a photon held in Mr until RCH ends, and at
* 1 um it came 0.5 ns after HX fell at ss_hot.
XMp23 HXB HX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn22 HXC HXB VQ VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp24 HXC HXB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58


* restart on a DET edge inside RCH
* The latch's reset does not wait for F, so F's rise only arms the restart
* and opens Mrs, and with the set pfets at 2 um an event drew about 18 fJ
* more at ff_hot. Mfb is 1 um. Mfa is 0.42 um because nfa floats when HXB
* rises while DET is high, in a restart, and HXB's rise through Mfa's
* overlap lifted it 0.12 V over VDD at ff_cold at 1 um.
XMfa nfa HXB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfb F DET nfa VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr F HXB VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* FB's inverter is 0.5 um, a light load on F: at 1 um an event drew 12 fJ
* more at ff_hot. FB has a hold-off to rise again before the next RCH.
XMfn FB F VQ VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMfp FB F VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The keeper's stack node follows F through Mtk while DET is low, because
* floating there it was kicked 0.14 V below VQ by DET's and FB's falls.
XMkn F FB nkd VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkd nkd DET VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtk nkd DET F VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkp F FB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe2 HX DET ne VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMe1 ne F VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMex ne KX VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RCH timer
* The timing nfet keeps its gate at VDD and is switched at its source, so no
* gate edge couples into KRAMP. Its source is held at VDD between events, so
* the timer starts from the same state after any idle time. After a restart
* the latch can set again only when KX falls, once KRAMP is back over the
* trip. HOLD's precharge pfet starts two gates earlier into less capacitance,
* so HOLD is fully precharged by then.
XMpk KRAMP HXC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpl KRAMP HELD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnk KRAMP VDD nk VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Dummy on KRAMP. When nk falls, Mnk's long channel forms and draws part of
* its charge from KRAMP, which Mpk no longer holds, and KRAMP rose 0.1 V
* over VDD at ff_hot. The dummy's channel forms from nk on the same edge,
* and its gate takes that charge back from KRAMP.
XMkc nk KRAMP nk VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpj nk HXC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnj nk HXC nw VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold the timer while the long hold-off runs
* At code 0 EXTENDB stays high, and the wide series nfet at VQ adds little to
* the timer's start. STARTB ties the stack node to VQ until the long timer
* starts, because EXTENDB's fall kicked it below VSS while it floated.
XMpw nk EXTENDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnw nw EXTENDB VQ VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtw nw STARTB VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCrch KRAMP VSS sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XMn30 KX KRAMP VQ VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp30 KX KRAMP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* EXTEND holds KX low through the long hold-off. When the code's decode
* comes as late as the code-0 hold-off (code 1 at ss_cold), the timer stops
* with KRAMP near its trip, and KX at mid level would reset the latch
* during the long hold-off. The nfet outdrives Mp30 there and fights it only
* while KRAMP is stranded; its gate is static at code 0.
XMn31 KX EXTEND VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RCH gate, high from the end of hold-off to the end of the timer
* EXTEND holds it low through the long hold-off. Its pfet is wide and at the
* top of the stack, so at code 0 it adds only a small resistance, and a tie
* holds the stack node low while EXTEND is high, because EXTEND's rise kicked
* it over VDD.
XMp42 n42 EXTEND VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMt42 n42 EXTEND RCH VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp40 n40 KX n42 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp41 RCH HXB n40 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn40 RCH HXB VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn41 RCH KX VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn42 RCH EXTEND VQ VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* recharge switch on VS
* Sized against Mc so that VS never falls more than 1.9 V below the anode
XMr VS RCH nr VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMrs nr FB VQ VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMh VS RCH VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* busy port, also high while DET is
* HELDN is low while either DET or the latch is high. A restart drops the
* latch for a few hundred ps while DET stays high, so BUSY never falls then
* and the injector's plate is not released by a pixel whose recharge fails.
XMn54 BUSY HELDN VQ VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp54 BUSY HELDN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends recharge
