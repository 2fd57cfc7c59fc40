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
XP1 D CLK M VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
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

* master as in dff, with a 0.84 um pass nfet for the read decode's falling edge
XN1 D CKB M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 D CLK M VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
X1 M MB VDDP VSS ctrl_inv wp=1.26 wn=0.84
X2 MB MF VDDP VSS ctrl_inv wp=0.42 wn=0.42
XN2 MF CLK M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 MF CKB M VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the clear pulls m low over the keeper while CLK is high; D is low whenever CLRN is, so it fights
* nothing while CLK is low
XMC M CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slave as in dff, the set stack takes m and the reset stack mb
XS1 X CLK S1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XS2 S1 M VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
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
.subckt ctrl_pulse D CLK READY Q VDDP VSS
X0 CLK CKB VDDP VSS ctrl_inv wp=1.26 wn=0.42
* clear while READY is low: VDDP can come up inside a CLK-high phase, where nothing else resets x,
* and a flop that powered up set started a write of row AQ on wake-up (fs_hot, 1.1 V)
X7 READY RDYN VDDP VSS ctrl_inv wp=0.42 wn=0.42
XMR M RDYN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXR X READY VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wide master pass gate, a rising d through 0.42 um took 8 ns to reach the slave stack at ss_cold
XN1 D CKB M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 D CLK M VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
X1 M MB VDDP VSS ctrl_inv wp=1.26 wn=0.84
X2 MB MF VDDP VSS ctrl_inv wp=0.42 wn=0.42
* long keeper pass gate, so that m stays up while mf is still settling after CLK rises
XN2 MF CLK M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 MF CKB M VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1 X CLK S1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XS2 S1 M VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* reset while CLK is low
XRS X CLK VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* weak keeper holds x high through a cycle that is not taken, long so that it barely slows a late set
XKP X Q VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X5 X Q VDDP VSS ctrl_inv wp=7.56 wn=1.68
.ends ctrl_pulse

* replica of one column's low side with its data at 0, discharging four bitlines' load
.subckt ctrl_wrep WEN REP DET RRDY VDDP VSS
* wdrv's gate path and output nfet, same sizes
XLAP SLN WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLBP SLN VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLAN SLN WEN SLM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLBN SLM VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLIP SL SLN VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLIN SL SLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLON REP SL RNEG VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nbl's clamp, gate at VDDP as before the boost
XCL RNEG VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* four bitlines: 64 pass-gate drains and 4 x 13.2 fF of met2, the drawn column's extracted bitline
XPG REP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.7952 as=7.7952 pd=90.88 ps=90.88
XWIRE REP VSS sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95

* restore between writes, off while WEN is high so it never fights the discharge
XRS REP WEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18

* detector, then two light stages into bst's gate
* low-threshold pfet: the standard 1.26 um pfet tripped with the replica at 3 % of VDDP at ss_cold,
* this one at about 37 %, 5 ns earlier
XDP DA REP VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XDN DA REP VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XD2 DA DB VDDP VSS ctrl_inv wp=0.42 wn=1.68
XD3 DB DET VDDP VSS ctrl_inv wp=5.04 wn=0.84

* replica charged, trips well above mid-rail
XRP RRDYN REP VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XRN RRDYN REP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRI RRDYN RRDY VDDP VSS ctrl_inv wp=0.84 wn=0.42
.ends ctrl_wrep

* replica write wordline with the load of a whole row
.subckt ctrl_wlrep WWLE WLR WLHN WLLOW VDDP VSS
XPORT VDDP VDDP WWLE WLR VDDP VSS rowdec_port wc=25.2
* 32 pass-gate gates and 12 fF of met1
XPG VSS WLR VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
XWIRE WLR VSS sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* wordline up, the pulse timer starts here
XHP WLHN WLR VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XHN WLHN WLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wordline down, 5:1 for a trip at 38 to 59 % of VDDP over the corners
XLP WLLOW WLR VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLN WLLOW WLR VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
.ends ctrl_wlrep

* write active as one gate: Y = not(E and D and (A and B or C)), held through C from its own output stage
* the pull-up on D is wide, because it ends the write
.subckt ctrl_wact A B C D E Y VDDP VSS
XNA Y A N1 VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XNB N1 B N2 VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XNC Y C N2 VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XND N2 D N3 VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XNE N3 E VSS VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XPE Y E VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD Y D VDDP VDDP sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
XPA M A VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB M B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC Y C M VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends ctrl_wact

* wordline enable as one gate: Y = not(T and (B and S or W and A)), held through W from its own output stage
.subckt ctrl_wwl B S W A T Y VDDP VSS
XNB Y B N1 VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XNS N1 S N2 VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XNW Y W N3 VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XNA N3 A N2 VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XNT N2 T VSS VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XPT Y T VDDP VDDP sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
XPB M B VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPS M S VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPW Y W M VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPA Y A M VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends ctrl_wwl

* Y = not(A or (B and C))
.subckt ctrl_aoi21 A B C Y VDDP VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB Y B N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNC N1 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA M A VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPB Y B M VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPC Y C M VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends ctrl_aoi21

* Y = not(C and (A or B))
.subckt ctrl_oai21 A B C Y VDDP VSS
XNC Y C N1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNA N1 A VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNB N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XPC Y C VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPA M A VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XPB Y B M VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends ctrl_oai21

* access timing without the address and data flip-flops, also used alone by the column benches
.subckt ctrl_timing CLK CE WE READY STOP WWLE RWLE WEN BST PRE_N LAT CLK2 SYNC VDDP VSS

* clock buffer for the timing gates
* the input flip-flops take CLK itself, a buffer in front of them would cost 1.5 ns of the 2 ns clock to AQ
* CKN rising starts the off edge of every read signal, so its pfet is wide
XCB1 CLK CKN VDDP VSS ctrl_inv wp=3.78 wn=1.26
XCB2 CKN CK VDDP VSS ctrl_inv wp=7.56 wn=2.52

* access type, decoded ahead of its flip-flop so that no gate follows clock to q
* rdq and wrq are taken on sync, the value that seq shows the host as RDY before the same edge
* wrq is a pulse flop, the write sequence starts from its edge without waiting for the replica
XFRD RDD CLK READY RDQ VDDP VSS dffr
XFWR WRD CLK READY WRQ VDDP VSS ctrl_pulse

* ready synchroniser
XSY0 STOP STOPN VDDP VSS ctrl_inv wp=0.84 wn=0.42
XSY1 READY STOPN SYNDN VDDP VSS ctrl_nand2 wp=0.84 wn=0.84
XSY2 SYNDN SYND VDDP VSS ctrl_inv wp=0.84 wn=0.42
XSY3 SYND CLK READY SYNC VDDP VSS dffr

* access decode
* the read decode has the write decode's sizes, with 0.84 um gates the read setup was over 8.5 ns at ss_cold
XDE0 WE WEB VDDP VSS ctrl_inv wp=6.3 wn=0.84
XDE1 CE WEB SYNC RDDN VDDP VSS ctrl_nand3 wp=5.04 wn=2.52
XDE2 CE WE SYNC WRDN VDDP VSS ctrl_nand3 wp=5.04 wn=2.52
XDE3 RDDN RDD VDDP VSS ctrl_inv wp=10.08 wn=1.26
* wide, it charges the master of the WRQ flip-flop within the 5 ns setup at sf_cold
XDE4 WRDN WRD VDDP VSS ctrl_inv wp=10.08 wn=1.26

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
* about 20 kohm and 50 fF vary by about +27 and -24 % over the corners, against 13 times for a gate chain
* a wide nfet drives the rc, so the gate's share of the delay stays small at ss_cold
XRS1 REPQ RSN VDDP VSS ctrl_inv wp=6.3 wn=4.2
* l=20, not 15: the gap at ff_hot 1.1 V was 0.97 ns with 15; 20 adds 0.21 ns there and
* 0.97 ns at ss_cold 0.9 V (a transient of this path alone, schematic), where the latch margin
* goes from 3.97 to about 3 ns
XRSR RSN RSR VSS sky130_fd_pr__res_high_po w=0.35 l=20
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
* every step starts from the completion of the one before, seen on a replica or on the net itself

* write active, set by a taken write once the replica is charged, held by wen, cleared at the end
* done holds the set off until WRQ falls, because a fast write ends with CLK still high
XDO1 WENDN DONEN DONE VDDP VSS ctrl_nand2 wp=0.84 wn=0.84
XDO2 WRQ DONE DONEN VDDP VSS ctrl_nand2 wp=0.84 wn=0.84
XAR1 RRDY DONEN ARMN VDDP VSS ctrl_nand2 wp=0.84 wn=0.84
XAR2 ARMN ARM VDDP VSS ctrl_inv wp=2.52 wn=0.42
XWA WRQ ARM WACT WENDN READY WACTN VDDP VSS ctrl_wact
* the gates of the sequence take this copy, so that WEN carries only the write drivers
XWA1 WACTN WACT VDDP VSS ctrl_inv wp=2.52 wn=0.84

* wen, four parallel drivers into 16 write drivers and 60 fF of wire
XWE1 WACTN WEN VDDP VSS ctrl_inv wp=6.3 wn=2.52
XWE2 WACTN WEN VDDP VSS ctrl_inv wp=6.3 wn=2.52
XWE3 WACTN WEN VDDP VSS ctrl_inv wp=6.3 wn=2.52
XWE4 WACTN WEN VDDP VSS ctrl_inv wp=6.3 wn=2.52

* bitline replica
XWR WEN WREP WDET RRDY VDDP VSS ctrl_wrep

* bst once the replica has tripped, until the replica wordline is down
XBS0 WDET WACT ENDN BSTN VDDP VSS ctrl_nand3 wp=10.08 wn=5.04
XBS1 BSTN BST VDDP VSS ctrl_inv wp=6.3 wn=2.52
XBS2 BSTN BST VDDP VSS ctrl_inv wp=6.3 wn=2.52
XBS3 BSTN BST VDDP VSS ctrl_inv wp=6.3 wn=2.52
XBS4 BSTN BST VDDP VSS ctrl_inv wp=6.3 wn=2.52

* address decoded, from START's rise to the next CLK rise
* START itself falls soon after CLK falls, and a slow replica at ss_cold raised BST after that and lost the write
XSH1 START DEC CKN DECN VDDP VSS ctrl_aoi21
XSH2 DECN DEC VDDP VSS ctrl_inv wp=1.26 wn=0.42

* light copy of bst for wwle, the four bst drivers take 2.3 ns at ss_cold into the generators
XBSE BSTN BSTE VDDP VSS ctrl_inv wp=2.52 wn=0.84

* wwle two gates after bst, once the address is decoded, held by its own output until the pulse timer ends
* held, because a plain gate here let a short overlap of its inputs pass without a wordline
XWL BSTE DEC WWLE WACT TDN WLQN VDDP VSS ctrl_wwl
XWW1 WLQN WWLE VDDP VSS ctrl_inv wp=6.3 wn=1.68
XWW2 WLQN WWLE VDDP VSS ctrl_inv wp=6.3 wn=1.68
XWW3 WLQN WWLE VDDP VSS ctrl_inv wp=6.3 wn=1.68
XWW4 WLQN WWLE VDDP VSS ctrl_inv wp=6.3 wn=1.68

* wordline replica
XWLR WWLE WLR WLHN WLLOW VDDP VSS ctrl_wlrep

* pulse timer from the replica wordline up, sized at fs, 0 C where the cell is slowest against the gates
* the gates from the replica wordline to the wordline's fall already hold it about 12 ns at fs_cold, so one delay is enough
XTI WLHN WLH VDDP VSS ctrl_inv wp=0.84 wn=0.42
XTD1 WLH TM1N TM1 VDDP VSS ctrl_delay
XTL1 TM1 TD WACT TDN VDDP VSS ctrl_oai21
XTL2 TDN TD VDDP VSS ctrl_inv wp=2.52 wn=0.84

* end, armed by the timer, which starts only once the replica wordline is up
XEN0 TD WLLOW ENDN VDDP VSS ctrl_nand2 wp=0.84 wn=2.52
* wen falls two gates after bst
XEN1 TD WLLOW BSTN WENDN VDDP VSS ctrl_nand3 wp=0.84 wn=3.78

* clk/4 for seq
* its hd flip-flops take 62 to 81 ns from clock to q at ss_cold and sf_cold, 0.9 V, too long for a 100 ns period
XC20 C2N CLK C2Q VDDP VSS dff
XC21 C2Q C2N VDDP VSS ctrl_inv wp=0.84 wn=0.42
XC23 C4N C2Q C4Q VDDP VSS dff
XC24 C4Q C4N VDDP VSS ctrl_inv wp=0.84 wn=0.42
XC22 C4N CLK2 VDDP VSS ctrl_inv wp=2.52 wn=0.84

.ends ctrl_timing

.subckt ctrl CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 READY STOP AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 WWLE RWLE WEN BST PRE_N LAT CLK2 SYNC VDDP VSS

* access type, ready synchroniser and self-timed enables
XTIMING CLK CE WE READY STOP WWLE RWLE WEN BST PRE_N LAT CLK2 SYNC VDDP VSS ctrl_timing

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
