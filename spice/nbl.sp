* negative bitline generator of one column

.subckt nbl BST NEG VDDP VSS
* clamp gate, falls first on BST rise and rises first on BST fall
XIAP BSTN BST VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* wide, its fall opens the clamp and starts the kick with 5 um of gate on BSTN
XIAN BSTN BST VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* clamp, 2x the driver because it sinks the bitline charge of every write and sets the settling tail
XCL NEG BSTN VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage orders the kick after the clamp has opened, wide pfet for its rising edge at ss_cold
XIBP KICK BSTN VDDP VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XIBN KICK BSTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kick inverter on the bottom plate
XKP PLATE KICK VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fast falling plate, NEG must reach its deepest before the word line rises
XKN PLATE KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost capacitor, 4.8 fF nominal against about 18 fF on NEG and the low bitline
* 1.35 um and smaller let a written cell at fs_hot, 0.9 V lift the floating NEG above ground before it flips,
* while 1.4 um takes the level to -260 mV at ss_cold, 1.1 V, past the limit
XCB NEG PLATE sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
.ends nbl
