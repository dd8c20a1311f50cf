* Test charge injector

.subckt test_injector ANODE FIRE BUSY VQ VDD VSS

* Buffer the inputs
XMfireb_n FIREB FIRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMfireb_p FIREB FIRE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbusyb_n BUSYB BUSY VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMbusyb_p BUSYB BUSY VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Delay FIRE for the edge pulse
* The chain only has to outlast the set path of P. Channels stay short to limit the Miller overshoot of its nodes.
XMdly1_n DLY1 FIREB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdly1_p DLY1 FIREB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdly2_n DLY2 DLY1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdly2_p DLY2 DLY1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdly3_n DLY3 DLY2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdly3_p DLY3 DLY2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdly4_n FIREDB DLY3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdly4_p FIREDB DLY3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Latch !BUSY at the rising edge of FIRE
* ACCB = !(FIREB & BUSYB | FIRE & ACC), transparent while FIRE is low
XMaccb_n1 ACCB FIREB ACCN1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMaccb_n2 ACCN1 BUSYB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMaccb_n3 ACCB FIRE ACCN2 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMaccb_n4 ACCN2 ACC VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMaccb_p1 ACCP FIREB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMaccb_p2 ACCP BUSYB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMaccb_p3 ACCB FIRE ACCP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMaccb_p4 ACCB ACC ACCP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMacc_n ACC ACCB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMacc_p ACC ACCB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Set P on an accepted edge
* SETB = !(FIRE & FIREDB & ACC)
XMsetb_n1 SETB FIRE SETN1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsetb_n2 SETN1 FIREDB SETN2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsetb_n3 SETN2 ACC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsetb_p1 SETB FIRE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsetb_p2 SETB FIREDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsetb_p3 SETB ACC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reset P once BUSY is low again
* RSTB = !((S2 | FIREB) & BUSYB)
XMrstb_n1 RSTB S2 RSTN1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMrstb_n2 RSTB FIREB RSTN1 VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMrstb_n3 RSTN1 BUSYB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMrstb_p1 RSTP FIREB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrstb_p2 RSTB S2 RSTP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrstb_p3 RSTB BUSYB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold P, set wins over reset
XMpx_n1 PX P PXN VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMpx_n2 PXN RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMpx_p1 PX P VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpx_p2 PX RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp_n1 P SETB PN VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMp_n2 PN PX VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMp_p1 P SETB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp_p2 P PX VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive the pull-up and ramp gates
* PB falls fast for a sharp plate edge but rises slowly, so that the pull-up releases its channel charge into VDD rather than onto the plate.
* RG moves slowly both ways, so that the ramp device's channel charge never steps the plate.
XMpb_n PB P VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpb_p PB P VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrg_n RG P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrg_p RG P VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Remember that BUSY was seen
* S2B = !((BUSY | S2) & P)
XMs2b_n1 S2B BUSY S2N VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMs2b_n2 S2B S2 S2N VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMs2b_n3 S2N P VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMs2b_p1 S2P BUSY VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2b_p2 S2B S2 S2P VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2b_p3 S2B P VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2_n S2 S2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMs2_p S2 S2B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Detect the end of the return ramp
* PLB = !PLATE, ratioed so that it trips near the nfet threshold. P holds PLB low while the plate edge rises, and the weak pull-up is off once the plate is high.
XMplb_n1 PLB PLATE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMplb_n2 PLB P VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMplb_p PLB PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Latch the plate hold until the next set
* The hold device must stay on while an avalanche lifts the anode, because the plate would otherwise follow the anode and overstress the driver.
* HN = !(PLB | HOLD), HOLD = !(P | HN)
XMhn_n1 HN PLB VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMhn_n2 HN HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMhn_p1 HNP PLB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhn_p2 HN HOLD HNP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhold_n1 HOLD P VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; releases the hold no faster than PB turns the pull-up on
XMhold_n2 HOLD HN VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMhold_p1 HOLDP P VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhold_p2 HOLD HN HOLDP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive the plate
XMup PLATE PB VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; plate edge within 0.2 ns
* Return the plate slowly through a long channel with its gate at VDD, because the cell has no bias input.
* About 9 uA at tt gives a 25 ns return into 125 fF and keeps the reverse current into the pixel's sink small.
XMramp PLATE RG VQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhold PLATE HOLD VQ VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 150 ohm, keeps the plate at VQ through an avalanche

* Inject into the anode
XCinj ANODE PLATE sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 ; 7.9 um effective side, 125 fF

* Load each net with its wire, replaced by extraction
CwFIREB FIREB VSS 1f
CwBUSYB BUSYB VSS 1f
CwDLY1 DLY1 VSS 1f
CwDLY2 DLY2 VSS 1f
CwDLY3 DLY3 VSS 1f
CwFIREDB FIREDB VSS 1f
CwACCN1 ACCN1 VSS 1f
CwACCN2 ACCN2 VSS 1f
CwACCP ACCP VSS 1f
CwACCB ACCB VSS 1f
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
CwPLATE PLATE VSS 1f

.ends test_injector
