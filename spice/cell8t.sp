* 8t cell of the appvelt array

.subckt halfcell IN OUT BL WWL VDD VSS
* minimum pull-up, the weakest device keeps writes easy
XPU OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long pull-down, centres the trip point against the weak pull-up
XPD OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* write pass gate, beats the pull-up with the bitline below ground
XPG BL WWL OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends halfcell

.subckt cell8t WBL WBLB WWL RBL RWL VDD VSS
X1 QB Q WBL WWL VDD VSS halfcell
X2 Q QB WBLB WWL VDD VSS halfcell

* read port
* minimum read access, rbl is dynamic and the keeper is weak
XRA RBL RWL RN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum read driver, its gate is the only load on q
XRD RN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cell8t
