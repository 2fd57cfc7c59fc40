* appvelt row decoder

.subckt rowdec_inv A Y VDDP VSS wp=3.36 wn=0.84
XP Y A VDDP VDDP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rowdec_inv

.subckt rowdec_line A B Y VDDP VSS
* predecode nand
* its pfets deselect the old line, which must fall before the enables rise at sf_cold
XPA YN A VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XPB YN B VDDP VDDP sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XNA YN A MID VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* line driver into eight row nands and the wire across them, 6:1 for the weak ss pfet
XP Y YN VDDP VDDP sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
XN Y YN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends rowdec_line

* one port of a row: nand of the two predecode lines and the enable, then three inverters
* the off edge passes two pfet edges (SN and SB) like the on edge (SA and WL), so each stage is sized for both
.subckt rowdec_port P Q E WL VDDP VSS wc=16.8
XPP SN P VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPQ SN Q VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* only the enable's pfet ends a pulse, because the address changes while the enable is low
XPE SN E VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* the enable arrives last, so its nfet sits at the output
XNE SN E N1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNP N1 P N2 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XNQ N2 Q VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* rising stage of the on edge, its 1.26 um nfet is the off edge
XPA SA SN VDDP VDDP sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XNA SA SN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* rising stage of the off edge, lifts the driver gate (up to 28.6 um) within about 1.5 ns at sf_cold
XPB SB SA VDDP VDDP sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
XNB SB SA VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* wordline driver, its pfet width is set per port
XPC WL SB VDDP VDDP sky130_fd_pr__pfet_01v8 w={wc} l=0.15 ad={wc*0.29} as={wc*0.29} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
XNC WL SB VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends rowdec_port

.subckt rowdec_row P Q WWLE RWLE ISO WWL RWL VDDP VSS
* 32 pass-gate gates and 12 fF of wire reach 90 % within 1.5 ns at ss_cold
XW P Q WWLE WWL VDDP VSS rowdec_port wc=25.2
* 16 read-access gates and 12 fF of wire
XR P Q RWLE RWL VDDP VSS rowdec_port wc=16.8
* WWL clamp, gate on the VDD domain, holds the row off while VDDP is down
XCL WWL ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rowdec_row

.subckt rowdec A0 A1 A2 A3 WWLE RWLE ISO WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDP VDD VSS

* address complements
XI0 A0 A0N VDDP VSS rowdec_inv
XI1 A1 A1N VDDP VSS rowdec_inv
XI2 A2 A2N VDDP VSS rowdec_inv
XI3 A3 A3N VDDP VSS rowdec_inv

* predecode A1:A0
XP0 A1N A0N P0 VDDP VSS rowdec_line
XP1 A1N A0 P1 VDDP VSS rowdec_line
XP2 A1 A0N P2 VDDP VSS rowdec_line
XP3 A1 A0 P3 VDDP VSS rowdec_line

* predecode A3:A2
XQ0 A3N A2N Q0 VDDP VSS rowdec_line
XQ1 A3N A2 Q1 VDDP VSS rowdec_line
XQ2 A3 A2N Q2 VDDP VSS rowdec_line
XQ3 A3 A2 Q3 VDDP VSS rowdec_line

* rows
XR0 P0 Q0 WWLE RWLE ISO WWL0 RWL0 VDDP VSS rowdec_row
XR1 P1 Q0 WWLE RWLE ISO WWL1 RWL1 VDDP VSS rowdec_row
XR2 P2 Q0 WWLE RWLE ISO WWL2 RWL2 VDDP VSS rowdec_row
XR3 P3 Q0 WWLE RWLE ISO WWL3 RWL3 VDDP VSS rowdec_row
XR4 P0 Q1 WWLE RWLE ISO WWL4 RWL4 VDDP VSS rowdec_row
XR5 P1 Q1 WWLE RWLE ISO WWL5 RWL5 VDDP VSS rowdec_row
XR6 P2 Q1 WWLE RWLE ISO WWL6 RWL6 VDDP VSS rowdec_row
XR7 P3 Q1 WWLE RWLE ISO WWL7 RWL7 VDDP VSS rowdec_row
XR8 P0 Q2 WWLE RWLE ISO WWL8 RWL8 VDDP VSS rowdec_row
XR9 P1 Q2 WWLE RWLE ISO WWL9 RWL9 VDDP VSS rowdec_row
XR10 P2 Q2 WWLE RWLE ISO WWL10 RWL10 VDDP VSS rowdec_row
XR11 P3 Q2 WWLE RWLE ISO WWL11 RWL11 VDDP VSS rowdec_row
XR12 P0 Q3 WWLE RWLE ISO WWL12 RWL12 VDDP VSS rowdec_row
XR13 P1 Q3 WWLE RWLE ISO WWL13 RWL13 VDDP VSS rowdec_row
XR14 P2 Q3 WWLE RWLE ISO WWL14 RWL14 VDDP VSS rowdec_row
XR15 P3 Q3 WWLE RWLE ISO WWL15 RWL15 VDDP VSS rowdec_row
.ends rowdec
