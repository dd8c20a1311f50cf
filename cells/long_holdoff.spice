* Long hold-off timer
.subckt long_holdoff HO1 HO0 BUSY HXB EXTEND EXTENDB SINKON VBP VQ VDD VSS

* buffer BUSY
XMn1 BUSYB BUSY VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1 BUSYB BUSY VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 BUSYL BUSYB VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 BUSYL BUSYB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delay BUSY for the sampling window
* Each stage is a small inverter starved by a long device with a fixed gate,
* so no large gate switches at every event.
XMs3 s3 VDD VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn3 DELAY1 BUSYL s3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp3 DELAY1 BUSYL t3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt3 t3 VQ VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4 s4 VDD VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn4 BUSYD DELAY1 s4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp4 BUSYD DELAY1 t4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt4 t4 VQ VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sampling window, from the rise of BUSY until its delayed copy follows
* EVAL = !(BUSYB | BUSYD)
XMn7 EVAL BUSYB VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn8 EVAL BUSYD VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp7 n7 BUSYB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp8 EVAL BUSYD n7 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt7 n7 BUSYB EVAL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code inputs, sampled onto precharged nodes
* Every stack node in this block has a tie to its gate's output, on whenever
* the device between the node and its rail is off, because a floating stack
* node was kicked 0.4 V over VDD by the gate below it.
* Each input drives one nfet on VQ whose drain reaches its node through a
* cascode with its gate at VDD, so no device spans an input and VDD. A node
* is precharged only once BUSY and its delayed copy are both low, and is
* discharged only inside the sampling window, so the receivers draw no
* static current and a code change during an event waits for the next one.
* BUSY stays high through a restarted hold-off, which keeps the code.
XMpr1 n11 BUSYL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpr2 CODE1 BUSYD n11 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt11 n11 BUSYL CODE1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMin1 x1 HO1 VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcas1 y1 VDD x1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMev1 CODE1 EVAL y1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpr3 n10 BUSYL VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpr4 CODE0 BUSYD n10 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt10 n10 BUSYL CODE0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMin0 x0 HO0 VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcas0 y0 VDD x0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMev0 CODE0 EVAL y0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold the sampled bits, BIT1 and BIT0 high for an input at VDD
XMn12 BIT1 CODE1 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp12 BIT1 CODE1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn13 CODE1 BIT1 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp13 CODE1 BIT1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn14 BIT0 CODE0 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp14 BIT0 CODE0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn15 CODE0 BIT0 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp15 CODE0 BIT0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decode code 0, ZERO = !(BIT1 | BIT0)
XMn16 ZERO BIT1 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn17 ZERO BIT0 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp16 n16 BIT1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp17 ZERO BIT0 n16 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt16 n16 BIT1 ZERO VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch the sink and the keeper off while busy at codes 1 to 3
* SINKON = BUSYB | ZERO
XMn18 SINKOFF BUSYB VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn19 SINKOFF ZERO VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp18 n18 BUSYB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp19 SINKOFF ZERO n18 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt18 n18 BUSYB SINKOFF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn20 SINKON SINKOFF VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp20 SINKON SINKOFF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start the timer when the code-0 hold-off ends at codes 1 to 3
* START = !HXB & !ZERO
XMn22 START HXB VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn23 START ZERO VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp22 n22 HXB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp23 START ZERO n22 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt22 n22 HXB START VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn24 STARTB START VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp24 STARTB START VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* select the timing current for the code
* Codes 1, 2 and 3 run on 5, 2 and 1 units. START switches one unit in at
* every long code, SELECT2 one more at codes 1 and 2, SELECT1 three more at
* code 1.
* SELECT2 = START & !(BIT1 & BIT0)
XMn25 SELECT2 STARTB VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn26 SELECT2 BIT1 n26 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn27 n26 BIT0 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp25 n25 STARTB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp26 SELECT2 BIT1 n25 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp27 SELECT2 BIT0 n25 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt25 n25 STARTB SELECT2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt26 n26 BIT0 SELECT2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SELECT1 = START & !BIT1 & BIT0
XMn28 SELECT1 STARTB VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn29 SELECT1 BIT1 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn30 SELECT1 CODE0 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp28 n28 STARTB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp29 n29 BIT1 n28 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp30 SELECT1 CODE0 n29 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt28 n28 STARTB SELECT1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt29 n29 BIT1 SELECT1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timing current copies, switched at their drains
* Every unit has the W/L of the VBP diode at a quarter of its area, so that
* it takes a quarter of the channel charge from VBP. A unit switched at its
* source pulled VBP up by 0.16 V at code 1 and starved its own current. Off
* units sit at VDS = 0 and keep their channel, so switching them in only
* pinches it off.
XMu1 drain1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMu2 drain2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMu3 drain3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMu4 drain3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMu5 drain3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* unit switches
* pfets, because an nfet switch cut off near the receiver's trip at ss_cold
XMn38 SELECT2B SELECT2 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp38 SELECT2B SELECT2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn39 SELECT1B SELECT1 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp39 SELECT1B SELECT1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMw1 RAMP STARTB drain1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMw2 RAMP SELECT2B drain2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMw3 RAMP SELECT1B drain3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp, held at VQ until the timer starts
* The reset is slow enough for the receiver to follow it. A fast one pulled
* RAMPB 0.37 V below VQ through the receiver's gate-drain capacitance.
XMrs RAMP STARTB VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCramp RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2

* ramp receiver, 1 um2 input devices for trip matching
* The feedback pfet pulls the ramp to VDD once the receiver has tripped, so
* the slow ramp crosses the trip only once and at a fast edge.
XMn31 RAMPB RAMP VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp31 RAMPB RAMP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp32 RAMP RAMPB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn33 DONE RAMPB VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp33 DONE RAMPB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold RCH and its timer while busy at codes 1 to 3 until the timer is done
* EXTEND = !(SINKON | DONE)
XMn34 EXTEND SINKON VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn36 EXTEND DONE VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp34 n34 SINKON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp36 EXTEND DONE n34 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt34 n34 SINKON EXTEND VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn37 EXTENDB EXTEND VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp37 EXTENDB EXTEND VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends long_holdoff
