* appvelt always-on gates between seq and the core

.subckt aon_inv A Y VDD VSS wp=1.26 wn=0.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends aon_inv

.subckt aon_nand2 A B Y VDD VSS wp=1.26 wn=0.84
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A MID VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends aon_nand2

.subckt aon_nor2 A B Y VDD VSS wp=2.52 wn=0.42
XPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B MID VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends aon_nor2

* input gate, low while ISO is high
* the pin sees only gates, so a pin held high in power-down finds no junction on VDDP
.subckt aon_input PIN ISO_N OUT VDD VSS
X1 PIN ISO_N OUT_N VDD VSS aon_nand2 wp=2.52 wn=1.68
X2 OUT_N OUT VDD VSS aon_inv wp=10.08 wn=1.26
.ends aon_input

.subckt aon ISO_SEQ SLEEP_SEQ RDY_SEQ RST_N A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 ISO SLEEP RDY RST_SEQ_N AIN0 AIN1 AIN2 AIN3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 VDD VSS

* power-on detector
* a long pfet charges the capacitor, so POR holds until VDD is above a pfet threshold and for about
* 0.8 us at ss_cold after that, which covers seq's hd cells, whose hvt pull-ups are nearly off below 0.77 V
Xpor_charge CHARGE VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpor_cap CHARGE VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xpor_detp POR CHARGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpor_detn POR CHARGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls charge to VDD once released, so the release latches
Xpor_hold CHARGE POR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpor_inv POR POR_N VDD VSS aon_inv wp=1.26 wn=0.42

* iso buffer
* the last stage drives about 161 um of gate in rowdec and rsense and the wire across the array
Xiso_or ISO_SEQ POR ISO_0 VDD VSS aon_nor2 wp=2.52 wn=0.84
Xiso_1 ISO_0 ISO_1 VDD VSS aon_inv wp=2.52 wn=0.84
* iso_n also gates the 20 address and data inputs
Xiso_2 ISO_1 ISO_N VDD VSS aon_inv wp=12 wn=4
Xiso_3 ISO_N ISO VDD VSS aon_inv wp=32 wn=8
* low-threshold hold, gated by the power-on capacitor, keeps ISO at VDD while the supply ramps, because
* below about 0.65 V at ss_cold a pfet_01v8 carries less than the ramp couples into the node
Xiso_hold ISO CHARGE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sleep, raised only once ISO itself is high
* the weak nfets put the ISO input's trip high, so SLEEP waits for the far end of the ISO wire
* SLEEP_SEQ's pfet and SLEEP_0's nfet are low-threshold, because at ss_cold a pfet_01v8 turns on only once
* SLEEP_SEQ is below about 0.2 V. The pfet is kept at 0.6 um, as it leaks about 0.3 uA/um at ff_hot in power-down
Xsleep_1pa SLEEP_0 SLEEP_SEQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xsleep_1pb SLEEP_0 ISO VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xsleep_1na SLEEP_0 SLEEP_SEQ SLEEP_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsleep_1nb SLEEP_1 ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsleep_2pa SLEEP SLEEP_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsleep_2pb SLEEP POR_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsleep_2na SLEEP SLEEP_0 SLEEP_2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsleep_2nb SLEEP_2 POR_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* held at VDD while the supply ramps, like ISO
Xsleep_hold SLEEP CHARGE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* seq held in reset until power-on
Xrst_1 RST_N POR_N RST_0 VDD VSS aon_nand2 wp=0.84 wn=0.84
Xrst_2 RST_0 RST_SEQ_N VDD VSS aon_inv wp=1.26 wn=0.42

* rdy held low until power-on and while SLEEP is high
* SLEEP drives the low-threshold nfet, because it is held at VDD from half the ramp and POR is not
Xrdy_1 RDY_SEQ RDY_0 VDD VSS aon_inv wp=1.26 wn=0.42
Xrdy_2pa RDY_M POR VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xrdy_2pb RDY RDY_0 RDY_M VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xrdy_2na RDY RDY_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrdy_2nb RDY POR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrdy_hold RDY SLEEP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* below every threshold RDY follows the capacitive division between its junctions on VDD and this capacitor
Xrdy_cap RDY VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* address and data inputs
Xin_a0 A0 ISO_N AIN0 VDD VSS aon_input
Xin_a1 A1 ISO_N AIN1 VDD VSS aon_input
Xin_a2 A2 ISO_N AIN2 VDD VSS aon_input
Xin_a3 A3 ISO_N AIN3 VDD VSS aon_input
Xin_d0 D0 ISO_N DIN0 VDD VSS aon_input
Xin_d1 D1 ISO_N DIN1 VDD VSS aon_input
Xin_d2 D2 ISO_N DIN2 VDD VSS aon_input
Xin_d3 D3 ISO_N DIN3 VDD VSS aon_input
Xin_d4 D4 ISO_N DIN4 VDD VSS aon_input
Xin_d5 D5 ISO_N DIN5 VDD VSS aon_input
Xin_d6 D6 ISO_N DIN6 VDD VSS aon_input
Xin_d7 D7 ISO_N DIN7 VDD VSS aon_input
Xin_d8 D8 ISO_N DIN8 VDD VSS aon_input
Xin_d9 D9 ISO_N DIN9 VDD VSS aon_input
Xin_d10 D10 ISO_N DIN10 VDD VSS aon_input
Xin_d11 D11 ISO_N DIN11 VDD VSS aon_input
Xin_d12 D12 ISO_N DIN12 VDD VSS aon_input
Xin_d13 D13 ISO_N DIN13 VDD VSS aon_input
Xin_d14 D14 ISO_N DIN14 VDD VSS aon_input
Xin_d15 D15 ISO_N DIN15 VDD VSS aon_input

.ends aon
