* appvelt read sense

.subckt rsense RBL PRE_N LAT ISO Q VDDP VDD VSS

* precharge and keeper
* precharge pfet, rbl recovers well within the clock-low phase
XPC RBL PRE_N VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* long keeper, weak so that one cell beats it, and holds rbl against the unselected cells at fs_hot
XKP RBL SO VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* skewed inverter
* 10:1 puts the trip point well above mid-rail, so a falling rbl is seen early;
* low threshold, because at ss_cold 0.9 V a standard pfet trips only with rbl near
* 0.2 V on the drawn column's 14.9 fF rbl, after LAT falls; l=0.35 is the lvt minimum
XSP SO RBL VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98
* the long nfet keeps the skew at ss_cold, where a minimum one is as strong as the pfet
XSN SO RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* transparent latch, open while LAT is high
XLP0 LATB LAT VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN0 LATB LAT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pass gate, its pfet passes the rising bit at ss_cold
XLN1 SO LAT L VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLP1 SO LATB L VDDP sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* forward inverter, it drives the output stage gates
XLP2 LB L VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLN2 LB L VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* minimum feedback inverter and its pass gate, closed while LAT is low
XLP3 LF LB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN3 LF LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN4 LF LATB L VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP4 LF LAT L VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clear while ISO is high, so the latch comes out of power-down at 0 and Q rises only on a read
XLC L ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output stage on VDD, a nor of lb and ISO
* the ISO pfet is at the top, so with VDDP down and ISO high no current flows from VDD
XOP1 OM ISO VDD VDD sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
* series pfets at 12.6, for q's rise at sf_cold, where the pfet carries 1.4 uA/um
XOP2 Q LB OM VDD sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
XON1 Q LB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ISO pull-down, holds q low while the periphery is off
XON2 Q ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rsense
