* appvelt access control

.subckt ctrl_inv A Y VDDP VSS wp=1.26 wn=0.42
XP Y A VDDP VDDP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ctrl_inv

.subckt ctrl_nand2 A B Y VDDP VSS wp=1.26 wn=0.84
XPA Y A VDDP VDDP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDDP VDDP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A MID VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ctrl_nand2

.subckt ctrl_nand3 A B C Y VDDP VSS wp=1.26 wn=1.26
XPA Y A VDDP VDDP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDDP VDDP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC Y C VDDP VDDP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A MID1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB MID1 B MID2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC MID2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ctrl_nand3

.subckt ctrl_nor2 A B Y VDDP VSS wp=2.52 wn=0.42
XPA MID A VDDP VDDP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B MID VDDP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ctrl_nor2

* nand3 and nand2 whose clock input C has its own, wider pfet, because only C ends a pulse
.subckt ctrl_nand3c A B C Y VDDP VSS wp=0.84 wpc=4.2 wn=2.52
XPA Y A VDDP VDDP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDDP VDDP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC Y C VDDP VDDP sky130_fd_pr__pfet_01v8 w={wpc} l=0.15 ad={wpc*0.29} as={wpc*0.29} pd={2*(wpc+0.29)} ps={2*(wpc+0.29)}
* B arrives last, so its nfet sits at the output
XNB Y B MID1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNA MID1 A MID2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC MID2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ctrl_nand3c

.subckt ctrl_nand2c A C Y VDDP VSS wp=0.84 wpc=2.52 wn=2.52
XPA Y A VDDP VDDP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC Y C VDDP VDDP sky130_fd_pr__pfet_01v8 w={wpc} l=0.15 ad={wpc*0.29} as={wpc*0.29} pd={2*(wpc+0.29)} ps={2*(wpc+0.29)}
XNC Y C MID VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNA MID A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ctrl_nand2c

* non-inverting delay, about 1.2 ns at ss_cold, 0.25 ns at tt and 0.12 ns at ff_hot
* MID is a port, so a gate can take the inverted tap half a delay early
.subckt ctrl_delay A MID Y VDDP VSS
* minimum length, a longer channel is ten times slower at ss_cold
X1 A MID VDDP VSS ctrl_inv wp=0.84 wn=0.42
X2 MID Y VDDP VSS ctrl_inv wp=0.84 wn=0.42
* gate load of one more inverter on each node, sets the delay
XL1 VSS MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL2 VDDP MID VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL3 VSS Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL4 VDDP Y VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends ctrl_delay

.subckt dff D CLK Q VDDP VSS
* local clock phase
X0 CLK CKB VDDP VSS ctrl_inv wp=1.26 wn=0.42

* master, transparent while CLK is low
XN1 D CKB M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 D CLK M VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X1 M MB VDDP VSS ctrl_inv wp=1.26 wn=0.84
X2 MB MF VDDP VSS ctrl_inv wp=0.42 wn=0.42
XN2 MF CLK M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 MF CKB M VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave written by nfet stacks only, because the ss pfet is about six times weaker
* 2.52 stacks, twice the keeper pull-up at ff_hot
XS1 X CLK S1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XS2 S1 M VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XR1 XB CLK R1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XR2 R1 MB VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* keeper pair, weaker than the stacks
X3 XB X VDDP VSS ctrl_inv wp=1.68 wn=0.42
X4 X XB VDDP VSS ctrl_inv wp=1.68 wn=0.42

* output, 4.5:1 so that q rises within 2 ns into 20 fF at ss_cold
X5 X Q VDDP VSS ctrl_inv wp=7.56 wn=1.68
* q falls through this stack at once instead of waiting for x to rise through the keeper
XD1 Q CLK D1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XD2 D1 MB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends dff

* q is cleared (low) while CLRN is low, in either clock phase
.subckt dffr D CLK CLRN Q VDDP VSS
X0 CLK CKB VDDP VSS ctrl_inv wp=1.26 wn=0.42
X6 CLRN CLR VDDP VSS ctrl_inv wp=0.84 wn=0.42

XN1 D CKB M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 D CLK M VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X1 M CLRN MB VDDP VSS ctrl_nand2 wp=1.26 wn=0.84
* mf drives a slave stack, so it is no longer a minimum keeper
X2 MB MF VDDP VSS ctrl_inv wp=1.26 wn=0.42
XN2 MF CLK M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 MF CKB M VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* the set stack takes mf, which the clear holds low
XS1 X CLK S1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XS2 S1 MF VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XR1 XB CLK R1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XR2 R1 MB VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* clear pull-down, the same strength as a stack
XC1 XB CLR VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
X3 XB X VDDP VSS ctrl_inv wp=1.68 wn=0.42
X4 X XB VDDP VSS ctrl_inv wp=1.68 wn=0.42

X5 X Q VDDP VSS ctrl_inv wp=7.56 wn=1.68
XD1 Q CLK D1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XD2 D1 MB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends dffr

* clock-to-q replica: the slave and output stage of dff, reset through a pfet while CLK is low
.subckt ctrl_replica CLK Q VDDP VSS
X0 CLK CKB VDDP VSS ctrl_inv wp=1.26 wn=0.42
XS1 X CLK S1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XS2 S1 VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* reset pfet, no keeper to fight so it can be small
XRS X CLK VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* keeper inverter kept as load on x
X3 X XB VDDP VSS ctrl_inv wp=1.68 wn=0.42
X5 X Q VDDP VSS ctrl_inv wp=7.56 wn=1.68
.ends ctrl_replica

* flip-flop whose q returns low while CLK is low, so each cycle starts from a rising edge
.subckt ctrl_pulse D CLK Q VDDP VSS
X0 CLK CKB VDDP VSS ctrl_inv wp=1.26 wn=0.42
XN1 D CKB M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 D CLK M VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X1 M MB VDDP VSS ctrl_inv wp=1.26 wn=0.84
X2 MB MF VDDP VSS ctrl_inv wp=0.42 wn=0.42
XN2 MF CLK M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 MF CKB M VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1 X CLK S1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XS2 S1 M VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* reset while CLK is low
XRS X CLK VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum keeper holds x high through a cycle that is not taken
XKP X Q VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X5 X Q VDDP VSS ctrl_inv wp=7.56 wn=1.68
.ends ctrl_pulse

* access timing without the address and data flip-flops, also used alone by the column benches
.subckt ctrl_timing CLK CE WE READY STOP WWLE RWLE WEN BST PRE_N LAT CLK2 RDYS VDDP VSS

* clock buffer for the timing gates
* the input flip-flops take CLK itself, a buffer in front of them would cost 1.5 ns of the 2 ns clock to AQ
* CKN rising starts the off edge of every read signal, so its pfet is wide
XCB1 CLK CKN VDDP VSS ctrl_inv wp=3.78 wn=1.26
XCB2 CKN CK VDDP VSS ctrl_inv wp=7.56 wn=2.52

* access type, decoded ahead of its flip-flop so that no gate follows clock to q
* sync1 is what rdys takes at the same edge, so rdq and wrq hold exactly ce_q and rdys
* wrq is a pulse flop, the write sequence starts from its edge without waiting for the replica
XFRD RDD CLK READY RDQ VDDP VSS dffr
XFWR WRD CLK WRQ VDDP VSS ctrl_pulse

* ready synchroniser
XSY0 STOP STOPN VDDP VSS ctrl_inv wp=0.84 wn=0.42
XSY1 READY STOPN SYNDN VDDP VSS ctrl_nand2 wp=0.84 wn=0.84
XSY2 SYNDN SYND VDDP VSS ctrl_inv wp=0.84 wn=0.42
XSY3 SYND CLK READY SYNC1 VDDP VSS dffr
XSY4 SYNC1 CLK READY RDYS VDDP VSS dffr

* access decode
XDE0 WE WEB VDDP VSS ctrl_inv wp=0.84 wn=0.42
XDE1 CE WEB SYNC1 RDDN VDDP VSS ctrl_nand3 wp=0.84 wn=0.84
XDE2 CE WE SYNC1 WRDN VDDP VSS ctrl_nand3 wp=0.84 wn=0.84
XDE3 RDDN RDD VDDP VSS ctrl_inv wp=0.84 wn=0.42
XDE4 WRDN WRD VDDP VSS ctrl_inv wp=0.84 wn=0.42

* replica of flip-flop and predecoder, START for the write sequence
XRP0 CLK REPQ VDDP VSS ctrl_replica
* rowdec address inverter, predecode nand and line driver
XRP1 REPQ REPN VDDP VSS ctrl_inv wp=3.36 wn=0.84
* one inverter more than the decoder, to bring the edge back to rising
XRP4 REPN REPP VDDP VSS ctrl_inv wp=3.36 wn=0.84
XRP2 REPP VDDP REPL VDDP VSS ctrl_nand2 wp=1.26 wn=1.68
XRP3 REPL START VDDP VSS ctrl_inv wp=10.08 wn=1.68
* eight row nand inputs of a predecode line
XRPL1 VSS START VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
XRPL2 VDDP START VDDP VDDP sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02

* read start, the flip-flop replica and an rc delay of poly and mim, which holds RWLE 1 ns behind the address at ff_hot
* 15 kohm and 50 fF vary by about +27 and -24 % over the corners, against 13 times for a gate chain
* a wide nfet drives the rc, so the gate's share of the delay stays small at ss_cold
XRS1 REPQ RSN VDDP VSS ctrl_inv wp=6.3 wn=4.2
XRSR RSN RSR VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRSC RSR VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* RSTART is the detector of the rc node itself, so no gate follows the delay
XRS2 RSR RSTART VDDP VSS ctrl_inv wp=10.08 wn=0.84

* read enables, cut at CLK fall
* the clock pfet of each nand is the off edge into the drivers' gates, 2.5 ns at sf_cold
XRE0 RDQ RSTART CK RWLEN VDDP VSS ctrl_nand3c wp=0.84 wpc=8.4 wn=3.78
* four parallel drivers into 16 row nands
XRE1 RWLEN RWLE VDDP VSS ctrl_inv wp=6.3 wn=1.26
XRE2 RWLEN RWLE VDDP VSS ctrl_inv wp=6.3 wn=1.26
XRE3 RWLEN RWLE VDDP VSS ctrl_inv wp=6.3 wn=1.26
XRE4 RWLEN RWLE VDDP VSS ctrl_inv wp=6.3 wn=1.26
XLA0 RDQ RSTART CK LATN VDDP VSS ctrl_nand3c wp=0.84 wpc=6.3 wn=3.78
XLA1 LATN LAT VDDP VSS ctrl_inv wp=6.3 wn=1.26
XLA2 LATN LAT VDDP VSS ctrl_inv wp=6.3 wn=1.26
XLA3 LATN LAT VDDP VSS ctrl_inv wp=6.3 wn=1.26

* precharge off while a read is in its clock-high phase
* pre_n falls one delay after CLK, so the latch has closed before rbl rises
XPR0 CK CKDN CKD VDDP VSS ctrl_delay
XPR1 RDQ CKD PREN VDDP VSS ctrl_nand2c wp=0.84 wpc=6.3 wn=2.52
XPR2 PREN PRE_N VDDP VSS ctrl_inv wp=6.3 wn=1.26
XPR3 PREN PRE_N VDDP VSS ctrl_inv wp=6.3 wn=1.26
XPR4 PREN PRE_N VDDP VSS ctrl_inv wp=6.3 wn=1.26

* write sequence
XWS1 WRQ WSN VDDP VSS ctrl_inv wp=0.84 wn=0.84
XWS2 WSN WS VDDP VSS ctrl_inv wp=1.68 wn=0.42
XWD1 WS T1N T1 VDDP VSS ctrl_delay
XWD2 T1 T2N T2 VDDP VSS ctrl_delay
XWD3 T2 T3N T3 VDDP VSS ctrl_delay
XWD4 T3 T4N T4 VDDP VSS ctrl_delay
XWD5 T4 T5N T5 VDDP VSS ctrl_delay

* boost one delay after wen, the bitline discharge, and the wordline two gates later
XWR1 T1 WR1 VDDP VSS ctrl_inv wp=0.84 wn=0.42
XWR2 WR1 WWR VDDP VSS ctrl_inv wp=0.84 wn=0.42
* the tail is spaced by gate pairs, so wordline, clamp and driver turn off in that order
XBX1 T5N BX1 VDDP VSS ctrl_inv wp=0.84 wn=0.42
XBX2 BX1 BSTX VDDP VSS ctrl_inv wp=0.84 wn=0.42
XEX1 BSTX EX1 VDDP VSS ctrl_inv wp=0.84 wn=0.42
XEX2 EX1 WENX VDDP VSS ctrl_inv wp=0.84 wn=0.42

* wen from ws to the end of the tail
* every output is a small nand and three inverters, so the taps see equal loads
XWE0 WS WENX WENN VDDP VSS ctrl_nand2 wp=2.52 wn=0.84
XWE1 WENN WENA VDDP VSS ctrl_inv wp=5.04 wn=0.84
XWE2 WENA WENB VDDP VSS ctrl_inv wp=10.08 wn=2.52
* four parallel drivers into 16 write drivers and 60 fF of wire
XWE3 WENB WEN VDDP VSS ctrl_inv wp=6.3 wn=1.26
XWE4 WENB WEN VDDP VSS ctrl_inv wp=6.3 wn=1.26
XWE5 WENB WEN VDDP VSS ctrl_inv wp=6.3 wn=1.26
XWE6 WENB WEN VDDP VSS ctrl_inv wp=6.3 wn=1.26

XBS0 T1 BSTX BSTN VDDP VSS ctrl_nand2 wp=2.52 wn=0.84
XBS1 BSTN BSTA VDDP VSS ctrl_inv wp=5.04 wn=0.84
XBS2 BSTA BSTB VDDP VSS ctrl_inv wp=10.08 wn=2.52
XBS3 BSTB BST VDDP VSS ctrl_inv wp=6.3 wn=1.26
XBS4 BSTB BST VDDP VSS ctrl_inv wp=6.3 wn=1.26
XBS5 BSTB BST VDDP VSS ctrl_inv wp=6.3 wn=1.26
XBS6 BSTB BST VDDP VSS ctrl_inv wp=6.3 wn=1.26

* the wordline enable never rises before the replica
XWW0 WWR T5N START WWLEN VDDP VSS ctrl_nand3 wp=2.52 wn=1.26
XWW1 WWLEN WWLEA VDDP VSS ctrl_inv wp=5.04 wn=0.84
XWW2 WWLEA WWLEB VDDP VSS ctrl_inv wp=10.08 wn=2.52
XWW3 WWLEB WWLE VDDP VSS ctrl_inv wp=6.3 wn=1.26
XWW4 WWLEB WWLE VDDP VSS ctrl_inv wp=6.3 wn=1.26
XWW5 WWLEB WWLE VDDP VSS ctrl_inv wp=6.3 wn=1.26
XWW6 WWLEB WWLE VDDP VSS ctrl_inv wp=6.3 wn=1.26

* clk/2 for seq
XC20 C2N CLK C2Q VDDP VSS dff
XC21 C2Q C2N VDDP VSS ctrl_inv wp=0.84 wn=0.42
XC22 C2N CLK2 VDDP VSS ctrl_inv wp=2.52 wn=0.84

.ends ctrl_timing

.subckt ctrl CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 READY STOP AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 WWLE RWLE WEN BST PRE_N LAT CLK2 RDYS VDDP VSS

* access type, ready synchroniser and self-timed enables
XTIMING CLK CE WE READY STOP WWLE RWLE WEN BST PRE_N LAT CLK2 RDYS VDDP VSS ctrl_timing

* address and data flip-flops
XFA0 A0 CLK AQ0 VDDP VSS dff
XFA1 A1 CLK AQ1 VDDP VSS dff
XFA2 A2 CLK AQ2 VDDP VSS dff
XFA3 A3 CLK AQ3 VDDP VSS dff
XFD0 D0 CLK DQ0 VDDP VSS dff
XFD1 D1 CLK DQ1 VDDP VSS dff
XFD2 D2 CLK DQ2 VDDP VSS dff
XFD3 D3 CLK DQ3 VDDP VSS dff
XFD4 D4 CLK DQ4 VDDP VSS dff
XFD5 D5 CLK DQ5 VDDP VSS dff
XFD6 D6 CLK DQ6 VDDP VSS dff
XFD7 D7 CLK DQ7 VDDP VSS dff
XFD8 D8 CLK DQ8 VDDP VSS dff
XFD9 D9 CLK DQ9 VDDP VSS dff
XFD10 D10 CLK DQ10 VDDP VSS dff
XFD11 D11 CLK DQ11 VDDP VSS dff
XFD12 D12 CLK DQ12 VDDP VSS dff
XFD13 D13 CLK DQ13 VDDP VSS dff
XFD14 D14 CLK DQ14 VDDP VSS dff
XFD15 D15 CLK DQ15 VDDP VSS dff
.ends ctrl
