appvelt power-down supply current with data held
.include spice/appvelt.sp

* supply through 1 ohm
vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 1

* clock, 20 MHz, eight cycles, then held low from 400 ns
vclk clk_src 0 pulse(0 {vdd} 9.75n 0.5n 0.5n 24.5n 50n 8)
rclk clk_src CLK 1k
cclk CLK 0 10f

* down from the start, PD held high
vrst_n rst_n_src 0 dc {vdd}
rrst_n rst_n_src RST_N 1k
crst_n RST_N 0 10f
vpd pd_src 0 dc {vdd}
rpd pd_src PD 1k
cpd PD 0 10f

* access inputs held high, the worst case for current from the pins into the periphery
vce ce_src 0 dc {vdd}
rce ce_src CE 1k
cce CE 0 10f
vwe we_src 0 dc {vdd}
rwe we_src WE 1k
cwe WE 0 10f
va0 a0_src 0 dc {vdd}
ra0 a0_src A0 1k
ca0 A0 0 10f
va1 a1_src 0 dc {vdd}
ra1 a1_src A1 1k
ca1 A1 0 10f
va2 a2_src 0 dc {vdd}
ra2 a2_src A2 1k
ca2 A2 0 10f
va3 a3_src 0 dc {vdd}
ra3 a3_src A3 1k
ca3 A3 0 10f
vd0 d0_src 0 dc {vdd}
rd0 d0_src D0 1k
cd0 D0 0 10f
vd1 d1_src 0 dc {vdd}
rd1 d1_src D1 1k
cd1 D1 0 10f
vd2 d2_src 0 dc {vdd}
rd2 d2_src D2 1k
cd2 D2 0 10f
vd3 d3_src 0 dc {vdd}
rd3 d3_src D3 1k
cd3 D3 0 10f
vd4 d4_src 0 dc {vdd}
rd4 d4_src D4 1k
cd4 D4 0 10f
vd5 d5_src 0 dc {vdd}
rd5 d5_src D5 1k
cd5 D5 0 10f
vd6 d6_src 0 dc {vdd}
rd6 d6_src D6 1k
cd6 D6 0 10f
vd7 d7_src 0 dc {vdd}
rd7 d7_src D7 1k
cd7 D7 0 10f
vd8 d8_src 0 dc {vdd}
rd8 d8_src D8 1k
cd8 D8 0 10f
vd9 d9_src 0 dc {vdd}
rd9 d9_src D9 1k
cd9 D9 0 10f
vd10 d10_src 0 dc {vdd}
rd10 d10_src D10 1k
cd10 D10 0 10f
vd11 d11_src 0 dc {vdd}
rd11 d11_src D11 1k
cd11 D11 0 10f
vd12 d12_src 0 dc {vdd}
rd12 d12_src D12 1k
cd12 D12 0 10f
vd13 d13_src 0 dc {vdd}
rd13 d13_src D13 1k
cd13 D13 0 10f
vd14 d14_src 0 dc {vdd}
rd14 d14_src D14 1k
cd14 D14 0 10f
vd15 d15_src 0 dc {vdd}
rd15 d15_src D15 1k
cd15 D15 0 10f

* read outputs
cq0 Q0 0 10f
cq1 Q1 0 10f
cq2 Q2 0 10f
cq3 Q3 0 10f
cq4 Q4 0 10f
cq5 Q5 0 10f
cq6 Q6 0 10f
cq7 Q7 0 10f
cq8 Q8 0 10f
cq9 Q9 0 10f
cq10 Q10 0 10f
cq11 Q11 0 10f
cq12 Q12 0 10f
cq13 Q13 0 10f
cq14 Q14 0 10f
cq15 Q15 0 10f

x1 CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PD RST_N RDY Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD 0 appvelt

* down state: every entry step set, VDDP discharged
* the slave latch nodes are set too, because an .ic on Q alone can settle the other way
.ic v(x1.xseq.step_0)={vdd} v(x1.xseq.step_1)={vdd} v(x1.xseq.step_2)={vdd} v(x1.xseq.step_3)={vdd} v(x1.xcore.vddp)=0
.ic v(x1.xseq.x_step_0.a_1108_47)={vdd} v(x1.xseq.x_step_0.a_1283_21)=0
.ic v(x1.xseq.x_step_1.a_1108_47)={vdd} v(x1.xseq.x_step_1.a_1283_21)=0
.ic v(x1.xseq.x_step_2.a_1108_47)={vdd} v(x1.xseq.x_step_2.a_1283_21)=0
.ic v(x1.xseq.x_step_3.a_1108_47)={vdd} v(x1.xseq.x_step_3.a_1283_21)=0

* checkerboard: Q of row r, bit b is (r + b) mod 2
.ic v(x1.xcore.xcol0.xr0_Q)=0 v(x1.xcore.xcol0.xr0_QB)={vdd} v(x1.xcore.xcol0.xr1_Q)={vdd} v(x1.xcore.xcol0.xr1_QB)=0 v(x1.xcore.xcol0.xr2_Q)=0 v(x1.xcore.xcol0.xr2_QB)={vdd} v(x1.xcore.xcol0.xr3_Q)={vdd} v(x1.xcore.xcol0.xr3_QB)=0 v(x1.xcore.xcol0.xr4_Q)=0 v(x1.xcore.xcol0.xr4_QB)={vdd} v(x1.xcore.xcol0.xr5_Q)={vdd} v(x1.xcore.xcol0.xr5_QB)=0 v(x1.xcore.xcol0.xr6_Q)=0 v(x1.xcore.xcol0.xr6_QB)={vdd} v(x1.xcore.xcol0.xr7_Q)={vdd} v(x1.xcore.xcol0.xr7_QB)=0 v(x1.xcore.xcol0.xr8_Q)=0 v(x1.xcore.xcol0.xr8_QB)={vdd} v(x1.xcore.xcol0.xr9_Q)={vdd} v(x1.xcore.xcol0.xr9_QB)=0 v(x1.xcore.xcol0.xr10_Q)=0 v(x1.xcore.xcol0.xr10_QB)={vdd} v(x1.xcore.xcol0.xr11_Q)={vdd} v(x1.xcore.xcol0.xr11_QB)=0 v(x1.xcore.xcol0.xr12_Q)=0 v(x1.xcore.xcol0.xr12_QB)={vdd} v(x1.xcore.xcol0.xr13_Q)={vdd} v(x1.xcore.xcol0.xr13_QB)=0 v(x1.xcore.xcol0.xr14_Q)=0 v(x1.xcore.xcol0.xr14_QB)={vdd} v(x1.xcore.xcol0.xr15_Q)={vdd} v(x1.xcore.xcol0.xr15_QB)=0
.ic v(x1.xcore.xcol1.xr0_Q)={vdd} v(x1.xcore.xcol1.xr0_QB)=0 v(x1.xcore.xcol1.xr1_Q)=0 v(x1.xcore.xcol1.xr1_QB)={vdd} v(x1.xcore.xcol1.xr2_Q)={vdd} v(x1.xcore.xcol1.xr2_QB)=0 v(x1.xcore.xcol1.xr3_Q)=0 v(x1.xcore.xcol1.xr3_QB)={vdd} v(x1.xcore.xcol1.xr4_Q)={vdd} v(x1.xcore.xcol1.xr4_QB)=0 v(x1.xcore.xcol1.xr5_Q)=0 v(x1.xcore.xcol1.xr5_QB)={vdd} v(x1.xcore.xcol1.xr6_Q)={vdd} v(x1.xcore.xcol1.xr6_QB)=0 v(x1.xcore.xcol1.xr7_Q)=0 v(x1.xcore.xcol1.xr7_QB)={vdd} v(x1.xcore.xcol1.xr8_Q)={vdd} v(x1.xcore.xcol1.xr8_QB)=0 v(x1.xcore.xcol1.xr9_Q)=0 v(x1.xcore.xcol1.xr9_QB)={vdd} v(x1.xcore.xcol1.xr10_Q)={vdd} v(x1.xcore.xcol1.xr10_QB)=0 v(x1.xcore.xcol1.xr11_Q)=0 v(x1.xcore.xcol1.xr11_QB)={vdd} v(x1.xcore.xcol1.xr12_Q)={vdd} v(x1.xcore.xcol1.xr12_QB)=0 v(x1.xcore.xcol1.xr13_Q)=0 v(x1.xcore.xcol1.xr13_QB)={vdd} v(x1.xcore.xcol1.xr14_Q)={vdd} v(x1.xcore.xcol1.xr14_QB)=0 v(x1.xcore.xcol1.xr15_Q)=0 v(x1.xcore.xcol1.xr15_QB)={vdd}
.ic v(x1.xcore.xcol2.xr0_Q)=0 v(x1.xcore.xcol2.xr0_QB)={vdd} v(x1.xcore.xcol2.xr1_Q)={vdd} v(x1.xcore.xcol2.xr1_QB)=0 v(x1.xcore.xcol2.xr2_Q)=0 v(x1.xcore.xcol2.xr2_QB)={vdd} v(x1.xcore.xcol2.xr3_Q)={vdd} v(x1.xcore.xcol2.xr3_QB)=0 v(x1.xcore.xcol2.xr4_Q)=0 v(x1.xcore.xcol2.xr4_QB)={vdd} v(x1.xcore.xcol2.xr5_Q)={vdd} v(x1.xcore.xcol2.xr5_QB)=0 v(x1.xcore.xcol2.xr6_Q)=0 v(x1.xcore.xcol2.xr6_QB)={vdd} v(x1.xcore.xcol2.xr7_Q)={vdd} v(x1.xcore.xcol2.xr7_QB)=0 v(x1.xcore.xcol2.xr8_Q)=0 v(x1.xcore.xcol2.xr8_QB)={vdd} v(x1.xcore.xcol2.xr9_Q)={vdd} v(x1.xcore.xcol2.xr9_QB)=0 v(x1.xcore.xcol2.xr10_Q)=0 v(x1.xcore.xcol2.xr10_QB)={vdd} v(x1.xcore.xcol2.xr11_Q)={vdd} v(x1.xcore.xcol2.xr11_QB)=0 v(x1.xcore.xcol2.xr12_Q)=0 v(x1.xcore.xcol2.xr12_QB)={vdd} v(x1.xcore.xcol2.xr13_Q)={vdd} v(x1.xcore.xcol2.xr13_QB)=0 v(x1.xcore.xcol2.xr14_Q)=0 v(x1.xcore.xcol2.xr14_QB)={vdd} v(x1.xcore.xcol2.xr15_Q)={vdd} v(x1.xcore.xcol2.xr15_QB)=0
.ic v(x1.xcore.xcol3.xr0_Q)={vdd} v(x1.xcore.xcol3.xr0_QB)=0 v(x1.xcore.xcol3.xr1_Q)=0 v(x1.xcore.xcol3.xr1_QB)={vdd} v(x1.xcore.xcol3.xr2_Q)={vdd} v(x1.xcore.xcol3.xr2_QB)=0 v(x1.xcore.xcol3.xr3_Q)=0 v(x1.xcore.xcol3.xr3_QB)={vdd} v(x1.xcore.xcol3.xr4_Q)={vdd} v(x1.xcore.xcol3.xr4_QB)=0 v(x1.xcore.xcol3.xr5_Q)=0 v(x1.xcore.xcol3.xr5_QB)={vdd} v(x1.xcore.xcol3.xr6_Q)={vdd} v(x1.xcore.xcol3.xr6_QB)=0 v(x1.xcore.xcol3.xr7_Q)=0 v(x1.xcore.xcol3.xr7_QB)={vdd} v(x1.xcore.xcol3.xr8_Q)={vdd} v(x1.xcore.xcol3.xr8_QB)=0 v(x1.xcore.xcol3.xr9_Q)=0 v(x1.xcore.xcol3.xr9_QB)={vdd} v(x1.xcore.xcol3.xr10_Q)={vdd} v(x1.xcore.xcol3.xr10_QB)=0 v(x1.xcore.xcol3.xr11_Q)=0 v(x1.xcore.xcol3.xr11_QB)={vdd} v(x1.xcore.xcol3.xr12_Q)={vdd} v(x1.xcore.xcol3.xr12_QB)=0 v(x1.xcore.xcol3.xr13_Q)=0 v(x1.xcore.xcol3.xr13_QB)={vdd} v(x1.xcore.xcol3.xr14_Q)={vdd} v(x1.xcore.xcol3.xr14_QB)=0 v(x1.xcore.xcol3.xr15_Q)=0 v(x1.xcore.xcol3.xr15_QB)={vdd}
.ic v(x1.xcore.xcol4.xr0_Q)=0 v(x1.xcore.xcol4.xr0_QB)={vdd} v(x1.xcore.xcol4.xr1_Q)={vdd} v(x1.xcore.xcol4.xr1_QB)=0 v(x1.xcore.xcol4.xr2_Q)=0 v(x1.xcore.xcol4.xr2_QB)={vdd} v(x1.xcore.xcol4.xr3_Q)={vdd} v(x1.xcore.xcol4.xr3_QB)=0 v(x1.xcore.xcol4.xr4_Q)=0 v(x1.xcore.xcol4.xr4_QB)={vdd} v(x1.xcore.xcol4.xr5_Q)={vdd} v(x1.xcore.xcol4.xr5_QB)=0 v(x1.xcore.xcol4.xr6_Q)=0 v(x1.xcore.xcol4.xr6_QB)={vdd} v(x1.xcore.xcol4.xr7_Q)={vdd} v(x1.xcore.xcol4.xr7_QB)=0 v(x1.xcore.xcol4.xr8_Q)=0 v(x1.xcore.xcol4.xr8_QB)={vdd} v(x1.xcore.xcol4.xr9_Q)={vdd} v(x1.xcore.xcol4.xr9_QB)=0 v(x1.xcore.xcol4.xr10_Q)=0 v(x1.xcore.xcol4.xr10_QB)={vdd} v(x1.xcore.xcol4.xr11_Q)={vdd} v(x1.xcore.xcol4.xr11_QB)=0 v(x1.xcore.xcol4.xr12_Q)=0 v(x1.xcore.xcol4.xr12_QB)={vdd} v(x1.xcore.xcol4.xr13_Q)={vdd} v(x1.xcore.xcol4.xr13_QB)=0 v(x1.xcore.xcol4.xr14_Q)=0 v(x1.xcore.xcol4.xr14_QB)={vdd} v(x1.xcore.xcol4.xr15_Q)={vdd} v(x1.xcore.xcol4.xr15_QB)=0
.ic v(x1.xcore.xcol5.xr0_Q)={vdd} v(x1.xcore.xcol5.xr0_QB)=0 v(x1.xcore.xcol5.xr1_Q)=0 v(x1.xcore.xcol5.xr1_QB)={vdd} v(x1.xcore.xcol5.xr2_Q)={vdd} v(x1.xcore.xcol5.xr2_QB)=0 v(x1.xcore.xcol5.xr3_Q)=0 v(x1.xcore.xcol5.xr3_QB)={vdd} v(x1.xcore.xcol5.xr4_Q)={vdd} v(x1.xcore.xcol5.xr4_QB)=0 v(x1.xcore.xcol5.xr5_Q)=0 v(x1.xcore.xcol5.xr5_QB)={vdd} v(x1.xcore.xcol5.xr6_Q)={vdd} v(x1.xcore.xcol5.xr6_QB)=0 v(x1.xcore.xcol5.xr7_Q)=0 v(x1.xcore.xcol5.xr7_QB)={vdd} v(x1.xcore.xcol5.xr8_Q)={vdd} v(x1.xcore.xcol5.xr8_QB)=0 v(x1.xcore.xcol5.xr9_Q)=0 v(x1.xcore.xcol5.xr9_QB)={vdd} v(x1.xcore.xcol5.xr10_Q)={vdd} v(x1.xcore.xcol5.xr10_QB)=0 v(x1.xcore.xcol5.xr11_Q)=0 v(x1.xcore.xcol5.xr11_QB)={vdd} v(x1.xcore.xcol5.xr12_Q)={vdd} v(x1.xcore.xcol5.xr12_QB)=0 v(x1.xcore.xcol5.xr13_Q)=0 v(x1.xcore.xcol5.xr13_QB)={vdd} v(x1.xcore.xcol5.xr14_Q)={vdd} v(x1.xcore.xcol5.xr14_QB)=0 v(x1.xcore.xcol5.xr15_Q)=0 v(x1.xcore.xcol5.xr15_QB)={vdd}
.ic v(x1.xcore.xcol6.xr0_Q)=0 v(x1.xcore.xcol6.xr0_QB)={vdd} v(x1.xcore.xcol6.xr1_Q)={vdd} v(x1.xcore.xcol6.xr1_QB)=0 v(x1.xcore.xcol6.xr2_Q)=0 v(x1.xcore.xcol6.xr2_QB)={vdd} v(x1.xcore.xcol6.xr3_Q)={vdd} v(x1.xcore.xcol6.xr3_QB)=0 v(x1.xcore.xcol6.xr4_Q)=0 v(x1.xcore.xcol6.xr4_QB)={vdd} v(x1.xcore.xcol6.xr5_Q)={vdd} v(x1.xcore.xcol6.xr5_QB)=0 v(x1.xcore.xcol6.xr6_Q)=0 v(x1.xcore.xcol6.xr6_QB)={vdd} v(x1.xcore.xcol6.xr7_Q)={vdd} v(x1.xcore.xcol6.xr7_QB)=0 v(x1.xcore.xcol6.xr8_Q)=0 v(x1.xcore.xcol6.xr8_QB)={vdd} v(x1.xcore.xcol6.xr9_Q)={vdd} v(x1.xcore.xcol6.xr9_QB)=0 v(x1.xcore.xcol6.xr10_Q)=0 v(x1.xcore.xcol6.xr10_QB)={vdd} v(x1.xcore.xcol6.xr11_Q)={vdd} v(x1.xcore.xcol6.xr11_QB)=0 v(x1.xcore.xcol6.xr12_Q)=0 v(x1.xcore.xcol6.xr12_QB)={vdd} v(x1.xcore.xcol6.xr13_Q)={vdd} v(x1.xcore.xcol6.xr13_QB)=0 v(x1.xcore.xcol6.xr14_Q)=0 v(x1.xcore.xcol6.xr14_QB)={vdd} v(x1.xcore.xcol6.xr15_Q)={vdd} v(x1.xcore.xcol6.xr15_QB)=0
.ic v(x1.xcore.xcol7.xr0_Q)={vdd} v(x1.xcore.xcol7.xr0_QB)=0 v(x1.xcore.xcol7.xr1_Q)=0 v(x1.xcore.xcol7.xr1_QB)={vdd} v(x1.xcore.xcol7.xr2_Q)={vdd} v(x1.xcore.xcol7.xr2_QB)=0 v(x1.xcore.xcol7.xr3_Q)=0 v(x1.xcore.xcol7.xr3_QB)={vdd} v(x1.xcore.xcol7.xr4_Q)={vdd} v(x1.xcore.xcol7.xr4_QB)=0 v(x1.xcore.xcol7.xr5_Q)=0 v(x1.xcore.xcol7.xr5_QB)={vdd} v(x1.xcore.xcol7.xr6_Q)={vdd} v(x1.xcore.xcol7.xr6_QB)=0 v(x1.xcore.xcol7.xr7_Q)=0 v(x1.xcore.xcol7.xr7_QB)={vdd} v(x1.xcore.xcol7.xr8_Q)={vdd} v(x1.xcore.xcol7.xr8_QB)=0 v(x1.xcore.xcol7.xr9_Q)=0 v(x1.xcore.xcol7.xr9_QB)={vdd} v(x1.xcore.xcol7.xr10_Q)={vdd} v(x1.xcore.xcol7.xr10_QB)=0 v(x1.xcore.xcol7.xr11_Q)=0 v(x1.xcore.xcol7.xr11_QB)={vdd} v(x1.xcore.xcol7.xr12_Q)={vdd} v(x1.xcore.xcol7.xr12_QB)=0 v(x1.xcore.xcol7.xr13_Q)=0 v(x1.xcore.xcol7.xr13_QB)={vdd} v(x1.xcore.xcol7.xr14_Q)={vdd} v(x1.xcore.xcol7.xr14_QB)=0 v(x1.xcore.xcol7.xr15_Q)=0 v(x1.xcore.xcol7.xr15_QB)={vdd}
.ic v(x1.xcore.xcol8.xr0_Q)=0 v(x1.xcore.xcol8.xr0_QB)={vdd} v(x1.xcore.xcol8.xr1_Q)={vdd} v(x1.xcore.xcol8.xr1_QB)=0 v(x1.xcore.xcol8.xr2_Q)=0 v(x1.xcore.xcol8.xr2_QB)={vdd} v(x1.xcore.xcol8.xr3_Q)={vdd} v(x1.xcore.xcol8.xr3_QB)=0 v(x1.xcore.xcol8.xr4_Q)=0 v(x1.xcore.xcol8.xr4_QB)={vdd} v(x1.xcore.xcol8.xr5_Q)={vdd} v(x1.xcore.xcol8.xr5_QB)=0 v(x1.xcore.xcol8.xr6_Q)=0 v(x1.xcore.xcol8.xr6_QB)={vdd} v(x1.xcore.xcol8.xr7_Q)={vdd} v(x1.xcore.xcol8.xr7_QB)=0 v(x1.xcore.xcol8.xr8_Q)=0 v(x1.xcore.xcol8.xr8_QB)={vdd} v(x1.xcore.xcol8.xr9_Q)={vdd} v(x1.xcore.xcol8.xr9_QB)=0 v(x1.xcore.xcol8.xr10_Q)=0 v(x1.xcore.xcol8.xr10_QB)={vdd} v(x1.xcore.xcol8.xr11_Q)={vdd} v(x1.xcore.xcol8.xr11_QB)=0 v(x1.xcore.xcol8.xr12_Q)=0 v(x1.xcore.xcol8.xr12_QB)={vdd} v(x1.xcore.xcol8.xr13_Q)={vdd} v(x1.xcore.xcol8.xr13_QB)=0 v(x1.xcore.xcol8.xr14_Q)=0 v(x1.xcore.xcol8.xr14_QB)={vdd} v(x1.xcore.xcol8.xr15_Q)={vdd} v(x1.xcore.xcol8.xr15_QB)=0
.ic v(x1.xcore.xcol9.xr0_Q)={vdd} v(x1.xcore.xcol9.xr0_QB)=0 v(x1.xcore.xcol9.xr1_Q)=0 v(x1.xcore.xcol9.xr1_QB)={vdd} v(x1.xcore.xcol9.xr2_Q)={vdd} v(x1.xcore.xcol9.xr2_QB)=0 v(x1.xcore.xcol9.xr3_Q)=0 v(x1.xcore.xcol9.xr3_QB)={vdd} v(x1.xcore.xcol9.xr4_Q)={vdd} v(x1.xcore.xcol9.xr4_QB)=0 v(x1.xcore.xcol9.xr5_Q)=0 v(x1.xcore.xcol9.xr5_QB)={vdd} v(x1.xcore.xcol9.xr6_Q)={vdd} v(x1.xcore.xcol9.xr6_QB)=0 v(x1.xcore.xcol9.xr7_Q)=0 v(x1.xcore.xcol9.xr7_QB)={vdd} v(x1.xcore.xcol9.xr8_Q)={vdd} v(x1.xcore.xcol9.xr8_QB)=0 v(x1.xcore.xcol9.xr9_Q)=0 v(x1.xcore.xcol9.xr9_QB)={vdd} v(x1.xcore.xcol9.xr10_Q)={vdd} v(x1.xcore.xcol9.xr10_QB)=0 v(x1.xcore.xcol9.xr11_Q)=0 v(x1.xcore.xcol9.xr11_QB)={vdd} v(x1.xcore.xcol9.xr12_Q)={vdd} v(x1.xcore.xcol9.xr12_QB)=0 v(x1.xcore.xcol9.xr13_Q)=0 v(x1.xcore.xcol9.xr13_QB)={vdd} v(x1.xcore.xcol9.xr14_Q)={vdd} v(x1.xcore.xcol9.xr14_QB)=0 v(x1.xcore.xcol9.xr15_Q)=0 v(x1.xcore.xcol9.xr15_QB)={vdd}
.ic v(x1.xcore.xcol10.xr0_Q)=0 v(x1.xcore.xcol10.xr0_QB)={vdd} v(x1.xcore.xcol10.xr1_Q)={vdd} v(x1.xcore.xcol10.xr1_QB)=0 v(x1.xcore.xcol10.xr2_Q)=0 v(x1.xcore.xcol10.xr2_QB)={vdd} v(x1.xcore.xcol10.xr3_Q)={vdd} v(x1.xcore.xcol10.xr3_QB)=0 v(x1.xcore.xcol10.xr4_Q)=0 v(x1.xcore.xcol10.xr4_QB)={vdd} v(x1.xcore.xcol10.xr5_Q)={vdd} v(x1.xcore.xcol10.xr5_QB)=0 v(x1.xcore.xcol10.xr6_Q)=0 v(x1.xcore.xcol10.xr6_QB)={vdd} v(x1.xcore.xcol10.xr7_Q)={vdd} v(x1.xcore.xcol10.xr7_QB)=0 v(x1.xcore.xcol10.xr8_Q)=0 v(x1.xcore.xcol10.xr8_QB)={vdd} v(x1.xcore.xcol10.xr9_Q)={vdd} v(x1.xcore.xcol10.xr9_QB)=0 v(x1.xcore.xcol10.xr10_Q)=0 v(x1.xcore.xcol10.xr10_QB)={vdd} v(x1.xcore.xcol10.xr11_Q)={vdd} v(x1.xcore.xcol10.xr11_QB)=0 v(x1.xcore.xcol10.xr12_Q)=0 v(x1.xcore.xcol10.xr12_QB)={vdd} v(x1.xcore.xcol10.xr13_Q)={vdd} v(x1.xcore.xcol10.xr13_QB)=0 v(x1.xcore.xcol10.xr14_Q)=0 v(x1.xcore.xcol10.xr14_QB)={vdd} v(x1.xcore.xcol10.xr15_Q)={vdd} v(x1.xcore.xcol10.xr15_QB)=0
.ic v(x1.xcore.xcol11.xr0_Q)={vdd} v(x1.xcore.xcol11.xr0_QB)=0 v(x1.xcore.xcol11.xr1_Q)=0 v(x1.xcore.xcol11.xr1_QB)={vdd} v(x1.xcore.xcol11.xr2_Q)={vdd} v(x1.xcore.xcol11.xr2_QB)=0 v(x1.xcore.xcol11.xr3_Q)=0 v(x1.xcore.xcol11.xr3_QB)={vdd} v(x1.xcore.xcol11.xr4_Q)={vdd} v(x1.xcore.xcol11.xr4_QB)=0 v(x1.xcore.xcol11.xr5_Q)=0 v(x1.xcore.xcol11.xr5_QB)={vdd} v(x1.xcore.xcol11.xr6_Q)={vdd} v(x1.xcore.xcol11.xr6_QB)=0 v(x1.xcore.xcol11.xr7_Q)=0 v(x1.xcore.xcol11.xr7_QB)={vdd} v(x1.xcore.xcol11.xr8_Q)={vdd} v(x1.xcore.xcol11.xr8_QB)=0 v(x1.xcore.xcol11.xr9_Q)=0 v(x1.xcore.xcol11.xr9_QB)={vdd} v(x1.xcore.xcol11.xr10_Q)={vdd} v(x1.xcore.xcol11.xr10_QB)=0 v(x1.xcore.xcol11.xr11_Q)=0 v(x1.xcore.xcol11.xr11_QB)={vdd} v(x1.xcore.xcol11.xr12_Q)={vdd} v(x1.xcore.xcol11.xr12_QB)=0 v(x1.xcore.xcol11.xr13_Q)=0 v(x1.xcore.xcol11.xr13_QB)={vdd} v(x1.xcore.xcol11.xr14_Q)={vdd} v(x1.xcore.xcol11.xr14_QB)=0 v(x1.xcore.xcol11.xr15_Q)=0 v(x1.xcore.xcol11.xr15_QB)={vdd}
.ic v(x1.xcore.xcol12.xr0_Q)=0 v(x1.xcore.xcol12.xr0_QB)={vdd} v(x1.xcore.xcol12.xr1_Q)={vdd} v(x1.xcore.xcol12.xr1_QB)=0 v(x1.xcore.xcol12.xr2_Q)=0 v(x1.xcore.xcol12.xr2_QB)={vdd} v(x1.xcore.xcol12.xr3_Q)={vdd} v(x1.xcore.xcol12.xr3_QB)=0 v(x1.xcore.xcol12.xr4_Q)=0 v(x1.xcore.xcol12.xr4_QB)={vdd} v(x1.xcore.xcol12.xr5_Q)={vdd} v(x1.xcore.xcol12.xr5_QB)=0 v(x1.xcore.xcol12.xr6_Q)=0 v(x1.xcore.xcol12.xr6_QB)={vdd} v(x1.xcore.xcol12.xr7_Q)={vdd} v(x1.xcore.xcol12.xr7_QB)=0 v(x1.xcore.xcol12.xr8_Q)=0 v(x1.xcore.xcol12.xr8_QB)={vdd} v(x1.xcore.xcol12.xr9_Q)={vdd} v(x1.xcore.xcol12.xr9_QB)=0 v(x1.xcore.xcol12.xr10_Q)=0 v(x1.xcore.xcol12.xr10_QB)={vdd} v(x1.xcore.xcol12.xr11_Q)={vdd} v(x1.xcore.xcol12.xr11_QB)=0 v(x1.xcore.xcol12.xr12_Q)=0 v(x1.xcore.xcol12.xr12_QB)={vdd} v(x1.xcore.xcol12.xr13_Q)={vdd} v(x1.xcore.xcol12.xr13_QB)=0 v(x1.xcore.xcol12.xr14_Q)=0 v(x1.xcore.xcol12.xr14_QB)={vdd} v(x1.xcore.xcol12.xr15_Q)={vdd} v(x1.xcore.xcol12.xr15_QB)=0
.ic v(x1.xcore.xcol13.xr0_Q)={vdd} v(x1.xcore.xcol13.xr0_QB)=0 v(x1.xcore.xcol13.xr1_Q)=0 v(x1.xcore.xcol13.xr1_QB)={vdd} v(x1.xcore.xcol13.xr2_Q)={vdd} v(x1.xcore.xcol13.xr2_QB)=0 v(x1.xcore.xcol13.xr3_Q)=0 v(x1.xcore.xcol13.xr3_QB)={vdd} v(x1.xcore.xcol13.xr4_Q)={vdd} v(x1.xcore.xcol13.xr4_QB)=0 v(x1.xcore.xcol13.xr5_Q)=0 v(x1.xcore.xcol13.xr5_QB)={vdd} v(x1.xcore.xcol13.xr6_Q)={vdd} v(x1.xcore.xcol13.xr6_QB)=0 v(x1.xcore.xcol13.xr7_Q)=0 v(x1.xcore.xcol13.xr7_QB)={vdd} v(x1.xcore.xcol13.xr8_Q)={vdd} v(x1.xcore.xcol13.xr8_QB)=0 v(x1.xcore.xcol13.xr9_Q)=0 v(x1.xcore.xcol13.xr9_QB)={vdd} v(x1.xcore.xcol13.xr10_Q)={vdd} v(x1.xcore.xcol13.xr10_QB)=0 v(x1.xcore.xcol13.xr11_Q)=0 v(x1.xcore.xcol13.xr11_QB)={vdd} v(x1.xcore.xcol13.xr12_Q)={vdd} v(x1.xcore.xcol13.xr12_QB)=0 v(x1.xcore.xcol13.xr13_Q)=0 v(x1.xcore.xcol13.xr13_QB)={vdd} v(x1.xcore.xcol13.xr14_Q)={vdd} v(x1.xcore.xcol13.xr14_QB)=0 v(x1.xcore.xcol13.xr15_Q)=0 v(x1.xcore.xcol13.xr15_QB)={vdd}
.ic v(x1.xcore.xcol14.xr0_Q)=0 v(x1.xcore.xcol14.xr0_QB)={vdd} v(x1.xcore.xcol14.xr1_Q)={vdd} v(x1.xcore.xcol14.xr1_QB)=0 v(x1.xcore.xcol14.xr2_Q)=0 v(x1.xcore.xcol14.xr2_QB)={vdd} v(x1.xcore.xcol14.xr3_Q)={vdd} v(x1.xcore.xcol14.xr3_QB)=0 v(x1.xcore.xcol14.xr4_Q)=0 v(x1.xcore.xcol14.xr4_QB)={vdd} v(x1.xcore.xcol14.xr5_Q)={vdd} v(x1.xcore.xcol14.xr5_QB)=0 v(x1.xcore.xcol14.xr6_Q)=0 v(x1.xcore.xcol14.xr6_QB)={vdd} v(x1.xcore.xcol14.xr7_Q)={vdd} v(x1.xcore.xcol14.xr7_QB)=0 v(x1.xcore.xcol14.xr8_Q)=0 v(x1.xcore.xcol14.xr8_QB)={vdd} v(x1.xcore.xcol14.xr9_Q)={vdd} v(x1.xcore.xcol14.xr9_QB)=0 v(x1.xcore.xcol14.xr10_Q)=0 v(x1.xcore.xcol14.xr10_QB)={vdd} v(x1.xcore.xcol14.xr11_Q)={vdd} v(x1.xcore.xcol14.xr11_QB)=0 v(x1.xcore.xcol14.xr12_Q)=0 v(x1.xcore.xcol14.xr12_QB)={vdd} v(x1.xcore.xcol14.xr13_Q)={vdd} v(x1.xcore.xcol14.xr13_QB)=0 v(x1.xcore.xcol14.xr14_Q)=0 v(x1.xcore.xcol14.xr14_QB)={vdd} v(x1.xcore.xcol14.xr15_Q)={vdd} v(x1.xcore.xcol14.xr15_QB)=0
.ic v(x1.xcore.xcol15.xr0_Q)={vdd} v(x1.xcore.xcol15.xr0_QB)=0 v(x1.xcore.xcol15.xr1_Q)=0 v(x1.xcore.xcol15.xr1_QB)={vdd} v(x1.xcore.xcol15.xr2_Q)={vdd} v(x1.xcore.xcol15.xr2_QB)=0 v(x1.xcore.xcol15.xr3_Q)=0 v(x1.xcore.xcol15.xr3_QB)={vdd} v(x1.xcore.xcol15.xr4_Q)={vdd} v(x1.xcore.xcol15.xr4_QB)=0 v(x1.xcore.xcol15.xr5_Q)=0 v(x1.xcore.xcol15.xr5_QB)={vdd} v(x1.xcore.xcol15.xr6_Q)={vdd} v(x1.xcore.xcol15.xr6_QB)=0 v(x1.xcore.xcol15.xr7_Q)=0 v(x1.xcore.xcol15.xr7_QB)={vdd} v(x1.xcore.xcol15.xr8_Q)={vdd} v(x1.xcore.xcol15.xr8_QB)=0 v(x1.xcore.xcol15.xr9_Q)=0 v(x1.xcore.xcol15.xr9_QB)={vdd} v(x1.xcore.xcol15.xr10_Q)={vdd} v(x1.xcore.xcol15.xr10_QB)=0 v(x1.xcore.xcol15.xr11_Q)=0 v(x1.xcore.xcol15.xr11_QB)={vdd} v(x1.xcore.xcol15.xr12_Q)={vdd} v(x1.xcore.xcol15.xr12_QB)=0 v(x1.xcore.xcol15.xr13_Q)=0 v(x1.xcore.xcol15.xr13_QB)={vdd} v(x1.xcore.xcol15.xr14_Q)={vdd} v(x1.xcore.xcol15.xr14_QB)=0 v(x1.xcore.xcol15.xr15_Q)=0 v(x1.xcore.xcol15.xr15_QB)={vdd}

* klu and a 1 ns step ceiling, as in the other whole-macro benches
.csparam vhi={0.9*vdd}
.option klu
.control
save i(vsupply) i(vclk) i(vrst_n) i(vpd) i(vce) i(vwe) i(va0) i(va1) i(va2) i(va3) i(vd0) i(vd1) i(vd2) i(vd3) i(vd4) i(vd5) i(vd6) i(vd7) i(vd8) i(vd9) i(vd10) i(vd11) i(vd12) i(vd13) i(vd14) i(vd15) v(x1.xcore.vddp) v(x1.iso) v(x1.sleep) v(ce) v(a0) v(d15)
tran 1n 800n

* the down state and the input levels
meas tran iso_min min v(x1.iso) from=200n to=800n
meas tran sleep_min min v(x1.sleep) from=200n to=800n
meas tran pin_min min v(ce) from=200n to=800n
meas tran a0_min min v(a0) from=200n to=800n
meas tran d15_min min v(d15) from=200n to=800n
let fault = 0
if iso_min lt vhi or sleep_min lt vhi or pin_min lt vhi or a0_min lt vhi or d15_min lt vhi
  echo "pd: the macro was not down, or an input was not held high"
  let fault = 1
end

* supply and every input pin, CLK running, then held low after 400 ns
let pins = i(vclk) + i(vrst_n) + i(vpd) + i(vce) + i(vwe) + i(va0) + i(va1) + i(va2) + i(va3) + i(vd0) + i(vd1) + i(vd2) + i(vd3) + i(vd4) + i(vd5) + i(vd6) + i(vd7) + i(vd8) + i(vd9) + i(vd10) + i(vd11) + i(vd12) + i(vd13) + i(vd14) + i(vd15)
let total = i(vsupply) + pins
meas tran idd_run avg total from=200n to=400n
meas tran idd_stop avg total from=600n to=800n
meas tran ipin_run avg pins from=200n to=400n
meas tran vddp_max max v(x1.xcore.vddp) from=200n to=800n
let idd_ua = -idd_run*1e6
let idd_clk_low_ua = -idd_stop*1e6
let pins_ua = -ipin_run*1e6
let vddp_mv = vddp_max*1e3

if fault eq 0
  echo "idd_ua = $&idd_ua"
  echo "idd_clk_low_ua = $&idd_clk_low_ua"
  echo "pins_ua = $&pins_ua"
  echo "vddp_mv = $&vddp_mv"
end
.endc

.end
