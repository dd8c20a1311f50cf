* Test charge injector

.subckt test_injector ANODE FIRE BUSY VQ VDD VSS

* Receive FIRE
* FIRE comes from a driver that returns to VSS and undershoots it, so no device may span it and
* VDD. It drives one nfet, whose drain reaches its load through a cascode with its gate at VDD,
* and a weak pfet with its gate on VQ pulls the load up. The receiver draws a few uA while FIRE
* is high.
XMfirein FIREC FIRE VQ VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMfirecas FIREX VDD FIREC VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMfireload FIREX VQ VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Buffer FIRE
XMfirei_n FIREI FIREX VQ VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMfirei_p FIREI FIREX VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; slow rise, so that FIREI's edge kicks the SETB stack and BUSYX less far past VDD
XMfireb_n FIREB FIREI VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; slow fall, so that RSTB is not kicked below VSS
XMfireb_p FIREB FIREI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds FIREB against the stacks that swing under its gates

* Delay FIRE for the edge pulse
* The chain has to outlast ACC's rise and the set path of P. MIM loads on DLY1 and DLY3 set the
* delay, because longer channels weakened the stages' hold and let DLY2 and DLY3 overshoot the
* rails by 0.1 V at ff_cold. The loaded nodes also move too slowly to kick their neighbours.
XMdly1_n DLY1 FIREB VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdly1_p DLY1 FIREB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdly2_n DLY2 DLY1 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdly2_p DLY2 DLY1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdly3_n DLY3 DLY2 VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdly3_p DLY3 DLY2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdly4_n FIREDB DLY3 VQ VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; holds FIREDB against the gates of the SETB stack
XMdly4_p FIREDB DLY3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCdly1 DLY1 VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 ; with XCdly3, the edge pulse outlasts the latching of P by 0.1 ns at ff_hot
XCdly3 DLY3 VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* Mask BUSY while FIRE and P are low
* BUSY comes from the core's own inverter on VQ, so it drives gates directly. While BUSYX is high
* every gate on BUSY holds its output and stack nodes, and an optical event moves nothing in
* this cell. The mask gate switches only with FIRE and P, and takes minimum devices.
* BUSYX = !(FIREI | P)
* Every stack node in this cell has a tie to its gate's output, on whenever the device between
* the node and its rail is off. A floating node would otherwise take a turning-off channel's
* charge and sit a few hundred mV beyond the rail.
XMbusyx_n1 BUSYX FIREI VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; slow fall, so that ACC's pull-downs release it with less of a dip under VQ
XMbusyx_n2 BUSYX P VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbusyx_p1 BUSYC P VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbusyx_p2 BUSYX FIREI BUSYC VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbusyx_t1 BUSYC P BUSYX VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Accept FIRE while BUSY is low
* ACC = !(BUSY | BUSYX)
* BUSYX sits at the top of the pull-up, so ACCP rests on VQ and BUSY's device never conducts
* while masked. An edge is taken when ACC rises, 0.3 ns at ff to 0.85 ns at ss_cold after FIREI,
* so BUSY that falls before then lets the edge through. The nfets and the tie are of minimum
* width, and the pfets are 1 um wide for ACC's rise.
XMacc_n1 ACC BUSY VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMacc_n2 ACC BUSYX VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMacc_p1 ACCP BUSYX VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leaks 1.3 fC in 30 ns at ff_hot
XMacc_p2 ACC BUSY ACCP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMacc_t1 ACCP BUSYX ACC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCacc ACC VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 ; holds ACC within 70 mV of the rails while BUSYX falls and SETB rises

* Set P on an accepted edge
* SETB = !(FIREI & FIREDB & ACC)
* ACC sits at the top of the stack, and with the stack nodes tied high there it never swings a
* stack node under FIREDB's gate. The pull-ups only restore SETB, and at the minimum width they
* couple the least of FIREI's and FIREDB's edges into SETB and ACC.
XMsetb_n1 SETB ACC SETN1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMsetb_n2 SETN1 FIREDB SETN2 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMsetb_n3 SETN2 FIREI VQ VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMsetb_p1 SETB FIREI VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsetb_p2 SETB FIREDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsetb_p3 SETB ACC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsetb_t1 SETN1 FIREDB SETB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsetb_t2 SETN2 FIREI SETB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* SETN1 is also tied to VDD while FIREI is low, and while ACC is low. While FIRE is low, SETN2
* is tied high and FIREDB's device conducts nothing, and FIREDB's rise lifted the floating SETN1
* 0.45 V over VDD, which put xmsetb_n1 past its rating when ACC fell. Each edge pulls SETN1
* against its ACC tie until ACC rises, and a refused edge for the length of the FIREDB delay.
XMsetb_t3 SETN1 FIREI VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsetb_t4 SETN1 ACC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Reset P once BUSY is low again
* RSTB = !((S2 | FIREB) & ACC)
XMrstb_n1 RSTB S2 RSTN1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMrstb_n2 RSTB FIREB RSTN1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMrstb_n3 RSTN1 ACC VQ VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMrstb_p1 RSTP FIREB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrstb_p2 RSTB S2 RSTP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrstb_p3 RSTB ACC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds RSTB while idle, minimum load on ACC
XMrstb_t1 RSTN1 ACC RSTB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrstb_t2 RSTP FIREB RSTB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* An nfet cannot hold RSTP at VDD, where FIREB's rise left it floating and
* lifted it 0.2 V over VDD, so a pfet on FIREI ties it as well.
XMrstb_t3 RSTP FIREI RSTB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold P, set wins over reset
XMpx_n1 PX P PXN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpx_n2 PXN RSTB VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PX's pull-ups are narrow, because PX's fast rise lifted PN, the stack
* node of P's pull-down, 0.1 V over VDD at slow transistors and 1.98 V.
* PXN, which RSTB's rise then lifted, carries a MOS capacitor. PX switches
* in test mode only.
XMpx_p1 PX P VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpx_p2 PX RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpx_t1 PXN RSTB PX VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpxn_c VQ PXN VQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp_n1 P SETB PN VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMp_n2 PN PX VQ VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMp_p1 P SETB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp_p2 P PX VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp_t1 PN PX P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Drive the pull-up and ramp gates
* PB falls fast for a sharp plate edge but rises slowly, so that the pull-up releases its channel charge into VDD rather than onto the plate.
* RG moves slowly both ways, so that the ramp device's channel charge never steps the plate.
XMpb_n PB P VQ VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpb_p PB P VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCpb PB VDD sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; takes the channel charge of XMpb_p, which lifted PB 85 mV over VDD as P rose, and holds the pull-up off while VDD ramps
XMrg_n RG P VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrg_p RG P VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Remember that BUSY was seen
* S2B = !((BUSY | S2) & P)
XMs2b_n1 S2B BUSY S2N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum load on BUSY, S2 is not timed
XMs2b_n2 S2B S2 S2N VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMs2b_n3 S2N P VQ VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMs2b_p1 S2P BUSY VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum load on BUSY
* The pull-ups are narrow, because S2B's fast rise lifted S2 0.1 V over VDD
* through its inverter at slow transistors and 1.98 V.
XMs2b_p2 S2B S2 S2P VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2b_p3 S2B P VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2b_t1 S2N P S2B VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2b_t2 S2P BUSY S2B VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2_n S2 S2B VQ VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMs2_p S2 S2B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Detect the end of the return ramp
* PLB = !PLATE, ratioed so that it trips near the nfet threshold, and P holds PLB low while the
* plate edge rises. The pull-up's gate sits on VQ, because a gate on the plate coupled the
* plate's kick at each avalanche onto PLB.
XMplb_n1 PLB PLATE VQ VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMplb_n2 PLB P VQ VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMplb_p PLB VQ VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Latch the plate hold until the next set
* The hold device must stay on while an avalanche lifts the anode, because the plate would otherwise follow the anode and overstress the driver.
* HN = !(PLB | HOLD), HOLD = !(P | HN)
XMhn_n1 HN PLB VQ VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMhn_n2 HN HOLD VQ VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMhn_p1 HNP PLB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhn_p2 HN HOLD HNP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhn_t1 HNP PLB HN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhold_n1 HOLD P VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhold_n2 HOLD HN VQ VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMhold_p1 HOLDP P VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhold_p2 HOLD HN HOLDP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhold_t1 HOLDP P HOLD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Delay the full hold
* HOLD first closes a soft hold, and the full hold follows once HOLDN has fallen, a few ns
* later. The plate's last few hundred mV then come down slowly enough for the return path
* below to follow them. The fall of HOLDN is starved by a long device that stays on, so no
* stack node floats.
XMholdn_p HOLDN HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMholdn_n HOLDN HOLD HOLDS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMholdn_s HOLDS VDD VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCholdn HOLDN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 5 ns at ff_cold, so that the full hold meets the plate within 50 mV of VQ

* Gate the full hold
* HS = !(P | HOLDN)
XMhs_n1 HS P VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; releases the hold no faster than PB turns the pull-up on
XMhs_n2 HS HOLDN VQ VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMhs_p1 HSP P VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhs_p2 HS HOLDN HSP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhs_t1 HSP P HS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Drive the plate
XMup PLATE PB VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; plate edge within 0.2 ns
* Return the plate slowly through a long channel with its gate at VDD, because the cell has no bias input.
* About 9 uA at tt gives a 28 ns return into 150 fF.
XMramp PLATE RG VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsoft PLATE HOLD VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhold PLATE HS VQ VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; about 100 ohm, holds the plate's dip at each optical recharge to 70 mV under VQ at ff_hot

* Source the return current into the anode
* The falling plate draws its current out of the anode, and Mq alone would let the anode fall
* about 0.2 V below VQ. RET closes a path from VQ between the release of P and the full hold,
* so it never stands in for the pixel's own recharge. Its upper device is a cascode with its
* gate at VDD, like Mc, so that it stands the anode's excursion.
* RET = !(P | HS)
XMret_n1 RET P VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMret_n2 RET HS VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMret_p1 RETP P VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMret_p2 RET HS RETP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMret_t1 RETP P RET VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsource RETN RET VQ VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsourcecas ANODE VDD RETN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Inject into the anode
XCinj ANODE PLATE sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 ; 8.6 um effective side, 150 fF, 1.45 times the trip at ss with the MIM low

* Load each net with its wire, replaced by extraction
CwFIREC FIREC VSS 1f
CwFIREX FIREX VSS 1f
CwFIREI FIREI VSS 1f
CwFIREB FIREB VSS 1f
CwBUSYX BUSYX VSS 1f
CwBUSYC BUSYC VSS 1f
CwDLY1 DLY1 VSS 1f
CwDLY2 DLY2 VSS 1f
CwDLY3 DLY3 VSS 1f
CwFIREDB FIREDB VSS 1f
CwACCP ACCP VSS 1f
CwACC ACC VSS 1f
CwSETN1 SETN1 VSS 1f
CwSETN2 SETN2 VSS 1f
CwSETB SETB VSS 1f
CwRSTN1 RSTN1 VSS 1f
CwRSTP RSTP VSS 1f
CwRSTB RSTB VSS 1f
CwPXN PXN VSS 1f
CwPX PX VSS 1f
CwPN PN VSS 1f
CwP P VSS 1f
CwPB PB VSS 1f
CwRG RG VSS 1f
CwS2N S2N VSS 1f
CwS2P S2P VSS 1f
CwS2B S2B VSS 1f
CwS2 S2 VSS 1f
CwPLB PLB VSS 1f
CwHNP HNP VSS 1f
CwHN HN VSS 1f
CwHOLDP HOLDP VSS 1f
CwHOLD HOLD VSS 1f
CwHOLDN HOLDN VSS 1f
CwHOLDS HOLDS VSS 1f
CwHSP HSP VSS 1f
CwHS HS VSS 1f
CwRETP RETP VSS 1f
CwRET RET VSS 1f
CwRETN RETN VSS 1f
CwPLATE PLATE VSS 1f

.ends test_injector
