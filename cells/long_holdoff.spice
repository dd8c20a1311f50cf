* Long hold-off timer
.subckt long_holdoff HO1 HO0 BUSY HXB EXTEND EXTENDB STARTB SINKON VBP VQ VDD VSS

* Every stack node in this block has a tie to its gate's output, on whenever
* the device between the node and its rail is off, because a floating stack
* node was kicked 0.4 V over VDD by the gate below it.

* end the sampling window after the busy latch sets
* The window net is BUSY inverted and slowed. Its pull-down is a long nfet
* with its gate at VDD above a short switch on BUSY, and its stack node is
* tied to window through the long nfet. The switch is short, because a long
* one, whose channel forms and empties at every event, kicked window 0.11 V
* past either rail.
XMsu window BUSY VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L = 0.7 um, so that window falls 0.25 ns to 0.61 ns after the latch sets
XMsr window VDD nsd VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsd nsd BUSY VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code inputs, sampled onto precharged nodes
* Each input drives one nfet on VQ whose drain reaches its node through two
* sampling switches and a cascode with its gate at VDD, so no device spans an
* input and VDD, and the switches' gate edges do not reach the node. A node
* is precharged by one small pfet while BUSY is low and is discharged only
* while BUSY and window are both high, so an event runs at the code that its
* latch found, and a code change after the latch has set waits for the next
* event. A restart keeps BUSY high and window low, so it keeps the code too.
* The window switch sits next to the input nfet, because the BUSY switch
* there saw an input's fall during the long hold-off kick the node below VSS
* under its high gate. While idle the window switch joins that node to the
* next one, which halves the same kick. The window switches are 2 um wide,
* because at 1 um a code node still stood at 0.6 V when window fell at
* ss_cold and its keeper pulled it back high. The cascodes, whose gates do
* not move, are 2 um, because at 1 um CODE0 stood at 0.5 V when window fell
* at ss_cold and BIT0 took 2 ns to rise. The input nfets stay 1 um: at 2 um
* an input's undershoot pulled their drain 0.01 V under VSS below window's
* high gate. The precharge pfets are
* L = 0.3 um, because a faster rise of the code node pushed its bit 0.12 V
* over VDD through the keeper's long gate.
XMpr1 CODE1 BUSY VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMin1 x1 HO1 VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhx1 y1 window x1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMev1 n7 BUSY y1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcas1 CODE1 VDD n7 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpr0 CODE0 BUSY VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMin0 x0 HO0 VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhx0 y0 window x0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMev0 n9 BUSY y0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcas0 CODE0 VDD n9 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold the sampled bits, BIT1 and BIT0 high for an input at VDD
* The keeper's pfet is only moderately weak, so that it returns a node that
* the precharge switch kicked over VDD at the start of the window. Its nfet
* is long, because at ss_cold the small precharge pfet could not flip a
* keeper with L = 1 um and the two drew 58 uA while idle. The bit's pull-up
* is wide, because the long gate couples the precharge edge into the bit.
XMn12 BIT1 CODE1 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp12 BIT1 CODE1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn13 CODE1 BIT1 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp13 CODE1 BIT1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn14 BIT0 CODE0 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp14 BIT0 CODE0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn15 CODE0 BIT0 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp15 CODE0 BIT0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decode code 0, ZERO = !(BIT1 | BIT0)
XMn16 ZERO BIT1 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn17 ZERO BIT0 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp16 n16 BIT1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp17 ZERO BIT0 n16 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt16 n16 BIT1 ZERO VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch the sink and the keeper off while busy at codes 1 to 3
* SINKON = !(BUSY & NONZERO). NONZERO is static, so at code 0 only BUSY's
* own gates move here at an event. NONZERO's pull-up is 1 um, because
* SINKON's rise lifted it 0.09 V over VDD through 0.42 um at ff_cold.
XMn19 NONZERO ZERO VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp19 NONZERO ZERO VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn18 SINKON NONZERO nsk VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn20 nsk BUSY VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt18 nsk ZERO VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp18 SINKON BUSY VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp20 SINKON NONZERO VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start the timer when the code-0 hold-off ends at codes 1 to 3
* START = !HXB & !ZERO
* HXB carries RCH's start, so it drives only two small gates here, and the
* stack's tie is gated by ZERO, which is static at code 0.
XMn22 START HXB VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn23 START ZERO VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp22 n22 ZERO VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp23 START HXB n22 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt22 n22 ZERO START VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn24 STARTB START VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* STARTB's pull-up is 2 um, because the drawn STARTB runs beside HELD and FB,
* whose rises at a restart pushed it 0.13 V over VDD through a 0.42 um one.
XMp24 STARTB START VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* select the timing current for the code
* Codes 1, 2 and 3 run on 5, 2 and 1 units. START switches one unit in at
* every long code, SELECT2B one more at codes 1 and 2, SELECT1B three more at
* code 1.
* THREEB = !(BIT1 & BIT0), SELECT2B = !(START & THREEB)
XMn25 THREEB BIT1 n25 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn26 n25 BIT0 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp25 THREEB BIT1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp26 THREEB BIT0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt25 n25 BIT0 THREEB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn27 SELECT2B START n27 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn28 n27 THREEB VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp27 SELECT2B START VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp28 SELECT2B THREEB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt27 n27 THREEB SELECT2B VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ONE = !(BIT1 | CODE0), SELECT1B = !(START & ONE)
XMn29 ONE BIT1 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn30 ONE CODE0 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp29 n29 BIT1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp30 ONE CODE0 n29 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt29 n29 BIT1 ONE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn31 SELECT1B START n31 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn32 n31 ONE VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp31 SELECT1B START VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp32 SELECT1B ONE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt31 n31 ONE SELECT1B VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timing current copies, switched at their drains
* Every unit has the W/L of the VBP diode at a quarter of its area, so that
* it takes a quarter of the channel charge from VBP. A unit switched at its
* source pulled VBP up by 0.16 V at code 1 and starved its own current. Off
* units sit at VDS = 0 and keep their channel, so switching them in only
* pinches it off.
XMu1 drain1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu2 drain2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu3 drain3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu4 drain3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu5 drain3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit switches
* pfets, because an nfet switch cut off near the receiver's trip at ss_cold
XMw1 RAMP STARTB drain1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMw2 RAMP SELECT2B drain2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMw3 RAMP SELECT1B drain3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp, held at VQ until the timer starts
* The reset must bring the ramp under the trip within the code-0 hold-off of
* a restart at ss_cold.
XMrs RAMP STARTB VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCramp RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6

* ramp receiver, 1 um2 input devices for trip matching
* The feedback pfet pulls the ramp to VDD once the receiver has tripped, so
* the slow ramp crosses the trip only once and at a fast edge. It is long,
* so that the ramp's final rise does not pull RAMPB below VQ.
XMn41 RAMPB RAMP VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp41 RAMPB RAMP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp42 RAMP RAMPB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release the receiver at once when the timer stops
* The pull-up ends DONE before the ramp is reset, so a restart within the
* code-0 hold-off finds DONE low, and it holds RAMPB against the reset's
* edge, which otherwise pulled RAMPB below VQ through the receiver.
XMpf RAMPB START VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn43 DONE RAMPB VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp43 DONE RAMPB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold RCH and its timer while busy at codes 1 to 3 until the timer is done
* EXTEND = !(ZERO | DONE). ZERO is high while idle, since the code nodes are
* precharged then, so EXTEND needs no BUSY term. Taken from SINKON, two gates
* later, EXTEND rose after HXB fell at ss_hot at code 1, and RCH rose for
* 1.5 ns at the end of the code-0 hold-off; at ss_cold it still does, since
* the decode there is as slow as the code-0 hold-off.
XMn34 EXTEND ZERO VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn36 EXTEND DONE VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp34 n34 ZERO VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp36 EXTEND DONE n34 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt34 n34 ZERO EXTEND VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn37 EXTENDB EXTEND VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp37 EXTENDB EXTEND VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends long_holdoff
