appvelt wake-up from power-down with data held, then a read of every row
.include spice/appvelt.sp

.param pd_phase_ns=0
.param tpd={pd_phase_ns*1n + 110n}

* supply through 1 ohm
vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 1

* clock, 20 MHz, rising at 10 ns + k * 50 ns
vclk clk_src 0 pulse(0 {vdd} 9.75n 0.5n 0.5n 24.5n 50n)
rclk clk_src CLK 1k
cclk CLK 0 10f

* powered down from the start, PD released pd_phase_ns after the CLK rise at 110 ns
vrst_n rst_n_src 0 dc {vdd}
rrst_n rst_n_src RST_N 1k
crst_n RST_N 0 10f
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 0.5n} 0)
rpd pd_src PD 1k
cpd PD 0 10f

* read of row 0 held through the wake-up, then rows 1 to 15 from the CLK rise at 510 ns
vce ce_src 0 dc {vdd}
rce ce_src CE 1k
cce CE 0 10f
vwe we_src 0 dc 0
rwe we_src WE 1k
cwe WE 0 10f
va0 a0_src 0 pwl(0 0 495n 0 495.5n {vdd} 545n {vdd} 545.5n 0 595n 0 595.5n {vdd} 645n {vdd} 645.5n 0 695n 0 695.5n {vdd} 745n {vdd} 745.5n 0 795n 0 795.5n {vdd} 845n {vdd} 845.5n 0 895n 0 895.5n {vdd} 945n {vdd} 945.5n 0 995n 0 995.5n {vdd} 1045n {vdd} 1045.5n 0 1095n 0 1095.5n {vdd} 1145n {vdd} 1145.5n 0 1195n 0 1195.5n {vdd})
ra0 a0_src A0 1k
ca0 A0 0 10f
va1 a1_src 0 pwl(0 0 545n 0 545.5n {vdd} 645n {vdd} 645.5n 0 745n 0 745.5n {vdd} 845n {vdd} 845.5n 0 945n 0 945.5n {vdd} 1045n {vdd} 1045.5n 0 1145n 0 1145.5n {vdd})
ra1 a1_src A1 1k
ca1 A1 0 10f
va2 a2_src 0 pwl(0 0 645n 0 645.5n {vdd} 845n {vdd} 845.5n 0 1045n 0 1045.5n {vdd})
ra2 a2_src A2 1k
ca2 A2 0 10f
va3 a3_src 0 pwl(0 0 845n 0 845.5n {vdd})
ra3 a3_src A3 1k
ca3 A3 0 10f
vd0 d0_src 0 dc 0
rd0 d0_src D0 1k
cd0 D0 0 10f
vd1 d1_src 0 dc 0
rd1 d1_src D1 1k
cd1 D1 0 10f
vd2 d2_src 0 dc 0
rd2 d2_src D2 1k
cd2 D2 0 10f
vd3 d3_src 0 dc 0
rd3 d3_src D3 1k
cd3 D3 0 10f
vd4 d4_src 0 dc 0
rd4 d4_src D4 1k
cd4 D4 0 10f
vd5 d5_src 0 dc 0
rd5 d5_src D5 1k
cd5 D5 0 10f
vd6 d6_src 0 dc 0
rd6 d6_src D6 1k
cd6 D6 0 10f
vd7 d7_src 0 dc 0
rd7 d7_src D7 1k
cd7 D7 0 10f
vd8 d8_src 0 dc 0
rd8 d8_src D8 1k
cd8 D8 0 10f
vd9 d9_src 0 dc 0
rd9 d9_src D9 1k
cd9 D9 0 10f
vd10 d10_src 0 dc 0
rd10 d10_src D10 1k
cd10 D10 0 10f
vd11 d11_src 0 dc 0
rd11 d11_src D11 1k
cd11 D11 0 10f
vd12 d12_src 0 dc 0
rd12 d12_src D12 1k
cd12 D12 0 10f
vd13 d13_src 0 dc 0
rd13 d13_src D13 1k
cd13 D13 0 10f
vd14 d14_src 0 dc 0
rd14 d14_src D14 1k
cd14 D14 0 10f
vd15 d15_src 0 dc 0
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
.ic v(x1.xseq.x_step_0.a_1108_47#)={vdd} v(x1.xseq.x_step_0.a_1283_21#)=0
.ic v(x1.xseq.x_step_1.a_1108_47#)={vdd} v(x1.xseq.x_step_1.a_1283_21#)=0
.ic v(x1.xseq.x_step_2.a_1108_47#)={vdd} v(x1.xseq.x_step_2.a_1283_21#)=0
.ic v(x1.xseq.x_step_3.a_1108_47#)={vdd} v(x1.xseq.x_step_3.a_1283_21#)=0

* checkerboard: Q of row r, bit b is (r + b) mod 2
.ic v(x1.xcore.xcol0.xr0.q)=0 v(x1.xcore.xcol0.xr0.qb)={vdd} v(x1.xcore.xcol0.xr1.q)={vdd} v(x1.xcore.xcol0.xr1.qb)=0 v(x1.xcore.xcol0.xr2.q)=0 v(x1.xcore.xcol0.xr2.qb)={vdd} v(x1.xcore.xcol0.xr3.q)={vdd} v(x1.xcore.xcol0.xr3.qb)=0 v(x1.xcore.xcol0.xr4.q)=0 v(x1.xcore.xcol0.xr4.qb)={vdd} v(x1.xcore.xcol0.xr5.q)={vdd} v(x1.xcore.xcol0.xr5.qb)=0 v(x1.xcore.xcol0.xr6.q)=0 v(x1.xcore.xcol0.xr6.qb)={vdd} v(x1.xcore.xcol0.xr7.q)={vdd} v(x1.xcore.xcol0.xr7.qb)=0 v(x1.xcore.xcol0.xr8.q)=0 v(x1.xcore.xcol0.xr8.qb)={vdd} v(x1.xcore.xcol0.xr9.q)={vdd} v(x1.xcore.xcol0.xr9.qb)=0 v(x1.xcore.xcol0.xr10.q)=0 v(x1.xcore.xcol0.xr10.qb)={vdd} v(x1.xcore.xcol0.xr11.q)={vdd} v(x1.xcore.xcol0.xr11.qb)=0 v(x1.xcore.xcol0.xr12.q)=0 v(x1.xcore.xcol0.xr12.qb)={vdd} v(x1.xcore.xcol0.xr13.q)={vdd} v(x1.xcore.xcol0.xr13.qb)=0 v(x1.xcore.xcol0.xr14.q)=0 v(x1.xcore.xcol0.xr14.qb)={vdd} v(x1.xcore.xcol0.xr15.q)={vdd} v(x1.xcore.xcol0.xr15.qb)=0
.ic v(x1.xcore.xcol1.xr0.q)={vdd} v(x1.xcore.xcol1.xr0.qb)=0 v(x1.xcore.xcol1.xr1.q)=0 v(x1.xcore.xcol1.xr1.qb)={vdd} v(x1.xcore.xcol1.xr2.q)={vdd} v(x1.xcore.xcol1.xr2.qb)=0 v(x1.xcore.xcol1.xr3.q)=0 v(x1.xcore.xcol1.xr3.qb)={vdd} v(x1.xcore.xcol1.xr4.q)={vdd} v(x1.xcore.xcol1.xr4.qb)=0 v(x1.xcore.xcol1.xr5.q)=0 v(x1.xcore.xcol1.xr5.qb)={vdd} v(x1.xcore.xcol1.xr6.q)={vdd} v(x1.xcore.xcol1.xr6.qb)=0 v(x1.xcore.xcol1.xr7.q)=0 v(x1.xcore.xcol1.xr7.qb)={vdd} v(x1.xcore.xcol1.xr8.q)={vdd} v(x1.xcore.xcol1.xr8.qb)=0 v(x1.xcore.xcol1.xr9.q)=0 v(x1.xcore.xcol1.xr9.qb)={vdd} v(x1.xcore.xcol1.xr10.q)={vdd} v(x1.xcore.xcol1.xr10.qb)=0 v(x1.xcore.xcol1.xr11.q)=0 v(x1.xcore.xcol1.xr11.qb)={vdd} v(x1.xcore.xcol1.xr12.q)={vdd} v(x1.xcore.xcol1.xr12.qb)=0 v(x1.xcore.xcol1.xr13.q)=0 v(x1.xcore.xcol1.xr13.qb)={vdd} v(x1.xcore.xcol1.xr14.q)={vdd} v(x1.xcore.xcol1.xr14.qb)=0 v(x1.xcore.xcol1.xr15.q)=0 v(x1.xcore.xcol1.xr15.qb)={vdd}
.ic v(x1.xcore.xcol2.xr0.q)=0 v(x1.xcore.xcol2.xr0.qb)={vdd} v(x1.xcore.xcol2.xr1.q)={vdd} v(x1.xcore.xcol2.xr1.qb)=0 v(x1.xcore.xcol2.xr2.q)=0 v(x1.xcore.xcol2.xr2.qb)={vdd} v(x1.xcore.xcol2.xr3.q)={vdd} v(x1.xcore.xcol2.xr3.qb)=0 v(x1.xcore.xcol2.xr4.q)=0 v(x1.xcore.xcol2.xr4.qb)={vdd} v(x1.xcore.xcol2.xr5.q)={vdd} v(x1.xcore.xcol2.xr5.qb)=0 v(x1.xcore.xcol2.xr6.q)=0 v(x1.xcore.xcol2.xr6.qb)={vdd} v(x1.xcore.xcol2.xr7.q)={vdd} v(x1.xcore.xcol2.xr7.qb)=0 v(x1.xcore.xcol2.xr8.q)=0 v(x1.xcore.xcol2.xr8.qb)={vdd} v(x1.xcore.xcol2.xr9.q)={vdd} v(x1.xcore.xcol2.xr9.qb)=0 v(x1.xcore.xcol2.xr10.q)=0 v(x1.xcore.xcol2.xr10.qb)={vdd} v(x1.xcore.xcol2.xr11.q)={vdd} v(x1.xcore.xcol2.xr11.qb)=0 v(x1.xcore.xcol2.xr12.q)=0 v(x1.xcore.xcol2.xr12.qb)={vdd} v(x1.xcore.xcol2.xr13.q)={vdd} v(x1.xcore.xcol2.xr13.qb)=0 v(x1.xcore.xcol2.xr14.q)=0 v(x1.xcore.xcol2.xr14.qb)={vdd} v(x1.xcore.xcol2.xr15.q)={vdd} v(x1.xcore.xcol2.xr15.qb)=0
.ic v(x1.xcore.xcol3.xr0.q)={vdd} v(x1.xcore.xcol3.xr0.qb)=0 v(x1.xcore.xcol3.xr1.q)=0 v(x1.xcore.xcol3.xr1.qb)={vdd} v(x1.xcore.xcol3.xr2.q)={vdd} v(x1.xcore.xcol3.xr2.qb)=0 v(x1.xcore.xcol3.xr3.q)=0 v(x1.xcore.xcol3.xr3.qb)={vdd} v(x1.xcore.xcol3.xr4.q)={vdd} v(x1.xcore.xcol3.xr4.qb)=0 v(x1.xcore.xcol3.xr5.q)=0 v(x1.xcore.xcol3.xr5.qb)={vdd} v(x1.xcore.xcol3.xr6.q)={vdd} v(x1.xcore.xcol3.xr6.qb)=0 v(x1.xcore.xcol3.xr7.q)=0 v(x1.xcore.xcol3.xr7.qb)={vdd} v(x1.xcore.xcol3.xr8.q)={vdd} v(x1.xcore.xcol3.xr8.qb)=0 v(x1.xcore.xcol3.xr9.q)=0 v(x1.xcore.xcol3.xr9.qb)={vdd} v(x1.xcore.xcol3.xr10.q)={vdd} v(x1.xcore.xcol3.xr10.qb)=0 v(x1.xcore.xcol3.xr11.q)=0 v(x1.xcore.xcol3.xr11.qb)={vdd} v(x1.xcore.xcol3.xr12.q)={vdd} v(x1.xcore.xcol3.xr12.qb)=0 v(x1.xcore.xcol3.xr13.q)=0 v(x1.xcore.xcol3.xr13.qb)={vdd} v(x1.xcore.xcol3.xr14.q)={vdd} v(x1.xcore.xcol3.xr14.qb)=0 v(x1.xcore.xcol3.xr15.q)=0 v(x1.xcore.xcol3.xr15.qb)={vdd}
.ic v(x1.xcore.xcol4.xr0.q)=0 v(x1.xcore.xcol4.xr0.qb)={vdd} v(x1.xcore.xcol4.xr1.q)={vdd} v(x1.xcore.xcol4.xr1.qb)=0 v(x1.xcore.xcol4.xr2.q)=0 v(x1.xcore.xcol4.xr2.qb)={vdd} v(x1.xcore.xcol4.xr3.q)={vdd} v(x1.xcore.xcol4.xr3.qb)=0 v(x1.xcore.xcol4.xr4.q)=0 v(x1.xcore.xcol4.xr4.qb)={vdd} v(x1.xcore.xcol4.xr5.q)={vdd} v(x1.xcore.xcol4.xr5.qb)=0 v(x1.xcore.xcol4.xr6.q)=0 v(x1.xcore.xcol4.xr6.qb)={vdd} v(x1.xcore.xcol4.xr7.q)={vdd} v(x1.xcore.xcol4.xr7.qb)=0 v(x1.xcore.xcol4.xr8.q)=0 v(x1.xcore.xcol4.xr8.qb)={vdd} v(x1.xcore.xcol4.xr9.q)={vdd} v(x1.xcore.xcol4.xr9.qb)=0 v(x1.xcore.xcol4.xr10.q)=0 v(x1.xcore.xcol4.xr10.qb)={vdd} v(x1.xcore.xcol4.xr11.q)={vdd} v(x1.xcore.xcol4.xr11.qb)=0 v(x1.xcore.xcol4.xr12.q)=0 v(x1.xcore.xcol4.xr12.qb)={vdd} v(x1.xcore.xcol4.xr13.q)={vdd} v(x1.xcore.xcol4.xr13.qb)=0 v(x1.xcore.xcol4.xr14.q)=0 v(x1.xcore.xcol4.xr14.qb)={vdd} v(x1.xcore.xcol4.xr15.q)={vdd} v(x1.xcore.xcol4.xr15.qb)=0
.ic v(x1.xcore.xcol5.xr0.q)={vdd} v(x1.xcore.xcol5.xr0.qb)=0 v(x1.xcore.xcol5.xr1.q)=0 v(x1.xcore.xcol5.xr1.qb)={vdd} v(x1.xcore.xcol5.xr2.q)={vdd} v(x1.xcore.xcol5.xr2.qb)=0 v(x1.xcore.xcol5.xr3.q)=0 v(x1.xcore.xcol5.xr3.qb)={vdd} v(x1.xcore.xcol5.xr4.q)={vdd} v(x1.xcore.xcol5.xr4.qb)=0 v(x1.xcore.xcol5.xr5.q)=0 v(x1.xcore.xcol5.xr5.qb)={vdd} v(x1.xcore.xcol5.xr6.q)={vdd} v(x1.xcore.xcol5.xr6.qb)=0 v(x1.xcore.xcol5.xr7.q)=0 v(x1.xcore.xcol5.xr7.qb)={vdd} v(x1.xcore.xcol5.xr8.q)={vdd} v(x1.xcore.xcol5.xr8.qb)=0 v(x1.xcore.xcol5.xr9.q)=0 v(x1.xcore.xcol5.xr9.qb)={vdd} v(x1.xcore.xcol5.xr10.q)={vdd} v(x1.xcore.xcol5.xr10.qb)=0 v(x1.xcore.xcol5.xr11.q)=0 v(x1.xcore.xcol5.xr11.qb)={vdd} v(x1.xcore.xcol5.xr12.q)={vdd} v(x1.xcore.xcol5.xr12.qb)=0 v(x1.xcore.xcol5.xr13.q)=0 v(x1.xcore.xcol5.xr13.qb)={vdd} v(x1.xcore.xcol5.xr14.q)={vdd} v(x1.xcore.xcol5.xr14.qb)=0 v(x1.xcore.xcol5.xr15.q)=0 v(x1.xcore.xcol5.xr15.qb)={vdd}
.ic v(x1.xcore.xcol6.xr0.q)=0 v(x1.xcore.xcol6.xr0.qb)={vdd} v(x1.xcore.xcol6.xr1.q)={vdd} v(x1.xcore.xcol6.xr1.qb)=0 v(x1.xcore.xcol6.xr2.q)=0 v(x1.xcore.xcol6.xr2.qb)={vdd} v(x1.xcore.xcol6.xr3.q)={vdd} v(x1.xcore.xcol6.xr3.qb)=0 v(x1.xcore.xcol6.xr4.q)=0 v(x1.xcore.xcol6.xr4.qb)={vdd} v(x1.xcore.xcol6.xr5.q)={vdd} v(x1.xcore.xcol6.xr5.qb)=0 v(x1.xcore.xcol6.xr6.q)=0 v(x1.xcore.xcol6.xr6.qb)={vdd} v(x1.xcore.xcol6.xr7.q)={vdd} v(x1.xcore.xcol6.xr7.qb)=0 v(x1.xcore.xcol6.xr8.q)=0 v(x1.xcore.xcol6.xr8.qb)={vdd} v(x1.xcore.xcol6.xr9.q)={vdd} v(x1.xcore.xcol6.xr9.qb)=0 v(x1.xcore.xcol6.xr10.q)=0 v(x1.xcore.xcol6.xr10.qb)={vdd} v(x1.xcore.xcol6.xr11.q)={vdd} v(x1.xcore.xcol6.xr11.qb)=0 v(x1.xcore.xcol6.xr12.q)=0 v(x1.xcore.xcol6.xr12.qb)={vdd} v(x1.xcore.xcol6.xr13.q)={vdd} v(x1.xcore.xcol6.xr13.qb)=0 v(x1.xcore.xcol6.xr14.q)=0 v(x1.xcore.xcol6.xr14.qb)={vdd} v(x1.xcore.xcol6.xr15.q)={vdd} v(x1.xcore.xcol6.xr15.qb)=0
.ic v(x1.xcore.xcol7.xr0.q)={vdd} v(x1.xcore.xcol7.xr0.qb)=0 v(x1.xcore.xcol7.xr1.q)=0 v(x1.xcore.xcol7.xr1.qb)={vdd} v(x1.xcore.xcol7.xr2.q)={vdd} v(x1.xcore.xcol7.xr2.qb)=0 v(x1.xcore.xcol7.xr3.q)=0 v(x1.xcore.xcol7.xr3.qb)={vdd} v(x1.xcore.xcol7.xr4.q)={vdd} v(x1.xcore.xcol7.xr4.qb)=0 v(x1.xcore.xcol7.xr5.q)=0 v(x1.xcore.xcol7.xr5.qb)={vdd} v(x1.xcore.xcol7.xr6.q)={vdd} v(x1.xcore.xcol7.xr6.qb)=0 v(x1.xcore.xcol7.xr7.q)=0 v(x1.xcore.xcol7.xr7.qb)={vdd} v(x1.xcore.xcol7.xr8.q)={vdd} v(x1.xcore.xcol7.xr8.qb)=0 v(x1.xcore.xcol7.xr9.q)=0 v(x1.xcore.xcol7.xr9.qb)={vdd} v(x1.xcore.xcol7.xr10.q)={vdd} v(x1.xcore.xcol7.xr10.qb)=0 v(x1.xcore.xcol7.xr11.q)=0 v(x1.xcore.xcol7.xr11.qb)={vdd} v(x1.xcore.xcol7.xr12.q)={vdd} v(x1.xcore.xcol7.xr12.qb)=0 v(x1.xcore.xcol7.xr13.q)=0 v(x1.xcore.xcol7.xr13.qb)={vdd} v(x1.xcore.xcol7.xr14.q)={vdd} v(x1.xcore.xcol7.xr14.qb)=0 v(x1.xcore.xcol7.xr15.q)=0 v(x1.xcore.xcol7.xr15.qb)={vdd}
.ic v(x1.xcore.xcol8.xr0.q)=0 v(x1.xcore.xcol8.xr0.qb)={vdd} v(x1.xcore.xcol8.xr1.q)={vdd} v(x1.xcore.xcol8.xr1.qb)=0 v(x1.xcore.xcol8.xr2.q)=0 v(x1.xcore.xcol8.xr2.qb)={vdd} v(x1.xcore.xcol8.xr3.q)={vdd} v(x1.xcore.xcol8.xr3.qb)=0 v(x1.xcore.xcol8.xr4.q)=0 v(x1.xcore.xcol8.xr4.qb)={vdd} v(x1.xcore.xcol8.xr5.q)={vdd} v(x1.xcore.xcol8.xr5.qb)=0 v(x1.xcore.xcol8.xr6.q)=0 v(x1.xcore.xcol8.xr6.qb)={vdd} v(x1.xcore.xcol8.xr7.q)={vdd} v(x1.xcore.xcol8.xr7.qb)=0 v(x1.xcore.xcol8.xr8.q)=0 v(x1.xcore.xcol8.xr8.qb)={vdd} v(x1.xcore.xcol8.xr9.q)={vdd} v(x1.xcore.xcol8.xr9.qb)=0 v(x1.xcore.xcol8.xr10.q)=0 v(x1.xcore.xcol8.xr10.qb)={vdd} v(x1.xcore.xcol8.xr11.q)={vdd} v(x1.xcore.xcol8.xr11.qb)=0 v(x1.xcore.xcol8.xr12.q)=0 v(x1.xcore.xcol8.xr12.qb)={vdd} v(x1.xcore.xcol8.xr13.q)={vdd} v(x1.xcore.xcol8.xr13.qb)=0 v(x1.xcore.xcol8.xr14.q)=0 v(x1.xcore.xcol8.xr14.qb)={vdd} v(x1.xcore.xcol8.xr15.q)={vdd} v(x1.xcore.xcol8.xr15.qb)=0
.ic v(x1.xcore.xcol9.xr0.q)={vdd} v(x1.xcore.xcol9.xr0.qb)=0 v(x1.xcore.xcol9.xr1.q)=0 v(x1.xcore.xcol9.xr1.qb)={vdd} v(x1.xcore.xcol9.xr2.q)={vdd} v(x1.xcore.xcol9.xr2.qb)=0 v(x1.xcore.xcol9.xr3.q)=0 v(x1.xcore.xcol9.xr3.qb)={vdd} v(x1.xcore.xcol9.xr4.q)={vdd} v(x1.xcore.xcol9.xr4.qb)=0 v(x1.xcore.xcol9.xr5.q)=0 v(x1.xcore.xcol9.xr5.qb)={vdd} v(x1.xcore.xcol9.xr6.q)={vdd} v(x1.xcore.xcol9.xr6.qb)=0 v(x1.xcore.xcol9.xr7.q)=0 v(x1.xcore.xcol9.xr7.qb)={vdd} v(x1.xcore.xcol9.xr8.q)={vdd} v(x1.xcore.xcol9.xr8.qb)=0 v(x1.xcore.xcol9.xr9.q)=0 v(x1.xcore.xcol9.xr9.qb)={vdd} v(x1.xcore.xcol9.xr10.q)={vdd} v(x1.xcore.xcol9.xr10.qb)=0 v(x1.xcore.xcol9.xr11.q)=0 v(x1.xcore.xcol9.xr11.qb)={vdd} v(x1.xcore.xcol9.xr12.q)={vdd} v(x1.xcore.xcol9.xr12.qb)=0 v(x1.xcore.xcol9.xr13.q)=0 v(x1.xcore.xcol9.xr13.qb)={vdd} v(x1.xcore.xcol9.xr14.q)={vdd} v(x1.xcore.xcol9.xr14.qb)=0 v(x1.xcore.xcol9.xr15.q)=0 v(x1.xcore.xcol9.xr15.qb)={vdd}
.ic v(x1.xcore.xcol10.xr0.q)=0 v(x1.xcore.xcol10.xr0.qb)={vdd} v(x1.xcore.xcol10.xr1.q)={vdd} v(x1.xcore.xcol10.xr1.qb)=0 v(x1.xcore.xcol10.xr2.q)=0 v(x1.xcore.xcol10.xr2.qb)={vdd} v(x1.xcore.xcol10.xr3.q)={vdd} v(x1.xcore.xcol10.xr3.qb)=0 v(x1.xcore.xcol10.xr4.q)=0 v(x1.xcore.xcol10.xr4.qb)={vdd} v(x1.xcore.xcol10.xr5.q)={vdd} v(x1.xcore.xcol10.xr5.qb)=0 v(x1.xcore.xcol10.xr6.q)=0 v(x1.xcore.xcol10.xr6.qb)={vdd} v(x1.xcore.xcol10.xr7.q)={vdd} v(x1.xcore.xcol10.xr7.qb)=0 v(x1.xcore.xcol10.xr8.q)=0 v(x1.xcore.xcol10.xr8.qb)={vdd} v(x1.xcore.xcol10.xr9.q)={vdd} v(x1.xcore.xcol10.xr9.qb)=0 v(x1.xcore.xcol10.xr10.q)=0 v(x1.xcore.xcol10.xr10.qb)={vdd} v(x1.xcore.xcol10.xr11.q)={vdd} v(x1.xcore.xcol10.xr11.qb)=0 v(x1.xcore.xcol10.xr12.q)=0 v(x1.xcore.xcol10.xr12.qb)={vdd} v(x1.xcore.xcol10.xr13.q)={vdd} v(x1.xcore.xcol10.xr13.qb)=0 v(x1.xcore.xcol10.xr14.q)=0 v(x1.xcore.xcol10.xr14.qb)={vdd} v(x1.xcore.xcol10.xr15.q)={vdd} v(x1.xcore.xcol10.xr15.qb)=0
.ic v(x1.xcore.xcol11.xr0.q)={vdd} v(x1.xcore.xcol11.xr0.qb)=0 v(x1.xcore.xcol11.xr1.q)=0 v(x1.xcore.xcol11.xr1.qb)={vdd} v(x1.xcore.xcol11.xr2.q)={vdd} v(x1.xcore.xcol11.xr2.qb)=0 v(x1.xcore.xcol11.xr3.q)=0 v(x1.xcore.xcol11.xr3.qb)={vdd} v(x1.xcore.xcol11.xr4.q)={vdd} v(x1.xcore.xcol11.xr4.qb)=0 v(x1.xcore.xcol11.xr5.q)=0 v(x1.xcore.xcol11.xr5.qb)={vdd} v(x1.xcore.xcol11.xr6.q)={vdd} v(x1.xcore.xcol11.xr6.qb)=0 v(x1.xcore.xcol11.xr7.q)=0 v(x1.xcore.xcol11.xr7.qb)={vdd} v(x1.xcore.xcol11.xr8.q)={vdd} v(x1.xcore.xcol11.xr8.qb)=0 v(x1.xcore.xcol11.xr9.q)=0 v(x1.xcore.xcol11.xr9.qb)={vdd} v(x1.xcore.xcol11.xr10.q)={vdd} v(x1.xcore.xcol11.xr10.qb)=0 v(x1.xcore.xcol11.xr11.q)=0 v(x1.xcore.xcol11.xr11.qb)={vdd} v(x1.xcore.xcol11.xr12.q)={vdd} v(x1.xcore.xcol11.xr12.qb)=0 v(x1.xcore.xcol11.xr13.q)=0 v(x1.xcore.xcol11.xr13.qb)={vdd} v(x1.xcore.xcol11.xr14.q)={vdd} v(x1.xcore.xcol11.xr14.qb)=0 v(x1.xcore.xcol11.xr15.q)=0 v(x1.xcore.xcol11.xr15.qb)={vdd}
.ic v(x1.xcore.xcol12.xr0.q)=0 v(x1.xcore.xcol12.xr0.qb)={vdd} v(x1.xcore.xcol12.xr1.q)={vdd} v(x1.xcore.xcol12.xr1.qb)=0 v(x1.xcore.xcol12.xr2.q)=0 v(x1.xcore.xcol12.xr2.qb)={vdd} v(x1.xcore.xcol12.xr3.q)={vdd} v(x1.xcore.xcol12.xr3.qb)=0 v(x1.xcore.xcol12.xr4.q)=0 v(x1.xcore.xcol12.xr4.qb)={vdd} v(x1.xcore.xcol12.xr5.q)={vdd} v(x1.xcore.xcol12.xr5.qb)=0 v(x1.xcore.xcol12.xr6.q)=0 v(x1.xcore.xcol12.xr6.qb)={vdd} v(x1.xcore.xcol12.xr7.q)={vdd} v(x1.xcore.xcol12.xr7.qb)=0 v(x1.xcore.xcol12.xr8.q)=0 v(x1.xcore.xcol12.xr8.qb)={vdd} v(x1.xcore.xcol12.xr9.q)={vdd} v(x1.xcore.xcol12.xr9.qb)=0 v(x1.xcore.xcol12.xr10.q)=0 v(x1.xcore.xcol12.xr10.qb)={vdd} v(x1.xcore.xcol12.xr11.q)={vdd} v(x1.xcore.xcol12.xr11.qb)=0 v(x1.xcore.xcol12.xr12.q)=0 v(x1.xcore.xcol12.xr12.qb)={vdd} v(x1.xcore.xcol12.xr13.q)={vdd} v(x1.xcore.xcol12.xr13.qb)=0 v(x1.xcore.xcol12.xr14.q)=0 v(x1.xcore.xcol12.xr14.qb)={vdd} v(x1.xcore.xcol12.xr15.q)={vdd} v(x1.xcore.xcol12.xr15.qb)=0
.ic v(x1.xcore.xcol13.xr0.q)={vdd} v(x1.xcore.xcol13.xr0.qb)=0 v(x1.xcore.xcol13.xr1.q)=0 v(x1.xcore.xcol13.xr1.qb)={vdd} v(x1.xcore.xcol13.xr2.q)={vdd} v(x1.xcore.xcol13.xr2.qb)=0 v(x1.xcore.xcol13.xr3.q)=0 v(x1.xcore.xcol13.xr3.qb)={vdd} v(x1.xcore.xcol13.xr4.q)={vdd} v(x1.xcore.xcol13.xr4.qb)=0 v(x1.xcore.xcol13.xr5.q)=0 v(x1.xcore.xcol13.xr5.qb)={vdd} v(x1.xcore.xcol13.xr6.q)={vdd} v(x1.xcore.xcol13.xr6.qb)=0 v(x1.xcore.xcol13.xr7.q)=0 v(x1.xcore.xcol13.xr7.qb)={vdd} v(x1.xcore.xcol13.xr8.q)={vdd} v(x1.xcore.xcol13.xr8.qb)=0 v(x1.xcore.xcol13.xr9.q)=0 v(x1.xcore.xcol13.xr9.qb)={vdd} v(x1.xcore.xcol13.xr10.q)={vdd} v(x1.xcore.xcol13.xr10.qb)=0 v(x1.xcore.xcol13.xr11.q)=0 v(x1.xcore.xcol13.xr11.qb)={vdd} v(x1.xcore.xcol13.xr12.q)={vdd} v(x1.xcore.xcol13.xr12.qb)=0 v(x1.xcore.xcol13.xr13.q)=0 v(x1.xcore.xcol13.xr13.qb)={vdd} v(x1.xcore.xcol13.xr14.q)={vdd} v(x1.xcore.xcol13.xr14.qb)=0 v(x1.xcore.xcol13.xr15.q)=0 v(x1.xcore.xcol13.xr15.qb)={vdd}
.ic v(x1.xcore.xcol14.xr0.q)=0 v(x1.xcore.xcol14.xr0.qb)={vdd} v(x1.xcore.xcol14.xr1.q)={vdd} v(x1.xcore.xcol14.xr1.qb)=0 v(x1.xcore.xcol14.xr2.q)=0 v(x1.xcore.xcol14.xr2.qb)={vdd} v(x1.xcore.xcol14.xr3.q)={vdd} v(x1.xcore.xcol14.xr3.qb)=0 v(x1.xcore.xcol14.xr4.q)=0 v(x1.xcore.xcol14.xr4.qb)={vdd} v(x1.xcore.xcol14.xr5.q)={vdd} v(x1.xcore.xcol14.xr5.qb)=0 v(x1.xcore.xcol14.xr6.q)=0 v(x1.xcore.xcol14.xr6.qb)={vdd} v(x1.xcore.xcol14.xr7.q)={vdd} v(x1.xcore.xcol14.xr7.qb)=0 v(x1.xcore.xcol14.xr8.q)=0 v(x1.xcore.xcol14.xr8.qb)={vdd} v(x1.xcore.xcol14.xr9.q)={vdd} v(x1.xcore.xcol14.xr9.qb)=0 v(x1.xcore.xcol14.xr10.q)=0 v(x1.xcore.xcol14.xr10.qb)={vdd} v(x1.xcore.xcol14.xr11.q)={vdd} v(x1.xcore.xcol14.xr11.qb)=0 v(x1.xcore.xcol14.xr12.q)=0 v(x1.xcore.xcol14.xr12.qb)={vdd} v(x1.xcore.xcol14.xr13.q)={vdd} v(x1.xcore.xcol14.xr13.qb)=0 v(x1.xcore.xcol14.xr14.q)=0 v(x1.xcore.xcol14.xr14.qb)={vdd} v(x1.xcore.xcol14.xr15.q)={vdd} v(x1.xcore.xcol14.xr15.qb)=0
.ic v(x1.xcore.xcol15.xr0.q)={vdd} v(x1.xcore.xcol15.xr0.qb)=0 v(x1.xcore.xcol15.xr1.q)=0 v(x1.xcore.xcol15.xr1.qb)={vdd} v(x1.xcore.xcol15.xr2.q)={vdd} v(x1.xcore.xcol15.xr2.qb)=0 v(x1.xcore.xcol15.xr3.q)=0 v(x1.xcore.xcol15.xr3.qb)={vdd} v(x1.xcore.xcol15.xr4.q)={vdd} v(x1.xcore.xcol15.xr4.qb)=0 v(x1.xcore.xcol15.xr5.q)=0 v(x1.xcore.xcol15.xr5.qb)={vdd} v(x1.xcore.xcol15.xr6.q)={vdd} v(x1.xcore.xcol15.xr6.qb)=0 v(x1.xcore.xcol15.xr7.q)=0 v(x1.xcore.xcol15.xr7.qb)={vdd} v(x1.xcore.xcol15.xr8.q)={vdd} v(x1.xcore.xcol15.xr8.qb)=0 v(x1.xcore.xcol15.xr9.q)=0 v(x1.xcore.xcol15.xr9.qb)={vdd} v(x1.xcore.xcol15.xr10.q)={vdd} v(x1.xcore.xcol15.xr10.qb)=0 v(x1.xcore.xcol15.xr11.q)=0 v(x1.xcore.xcol15.xr11.qb)={vdd} v(x1.xcore.xcol15.xr12.q)={vdd} v(x1.xcore.xcol15.xr12.qb)=0 v(x1.xcore.xcol15.xr13.q)=0 v(x1.xcore.xcol15.xr13.qb)={vdd} v(x1.xcore.xcol15.xr14.q)={vdd} v(x1.xcore.xcol15.xr14.qb)=0 v(x1.xcore.xcol15.xr15.q)=0 v(x1.xcore.xcol15.xr15.qb)={vdd}

.csparam vh={vdd/2}
.csparam tpd={tpd}

* klu and a 1 ns step ceiling, as in the other whole-macro benches
.option klu
.control
save v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 1n 1260n

* first valid read of row 0, whose odd bits are 1
meas tran t_pd when v(pd)=$&vh fall=1
meas tran t_q1 when v(q1)=$&vh rise=1 from=$&tpd
meas tran t_q3 when v(q3)=$&vh rise=1 from=$&tpd
meas tran t_q5 when v(q5)=$&vh rise=1 from=$&tpd
meas tran t_q7 when v(q7)=$&vh rise=1 from=$&tpd
meas tran t_q9 when v(q9)=$&vh rise=1 from=$&tpd
meas tran t_q11 when v(q11)=$&vh rise=1 from=$&tpd
meas tran t_q13 when v(q13)=$&vh rise=1 from=$&tpd
meas tran t_q15 when v(q15)=$&vh rise=1 from=$&tpd
compose t_bits values $&t_q1 $&t_q3 $&t_q5 $&t_q7 $&t_q9 $&t_q11 $&t_q13 $&t_q15
let t_wake_ns = (vecmax(t_bits) - t_pd)*1e9

* every row, sampled 5 ns before the next read starts
let errors = 0
let row = 0
while row lt 16
  let sample = 505e-9 + row*50e-9
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = -1
    meas tran level find v(q$bit) at=$&sample
    if level lt -0.5
      let errors = errors + 1
    else
      let expect = row + $bit - 2*floor((row + $bit)/2)
      let got = level gt $&vh
      let errors = errors + abs(got - expect)
    end
  end
  let row = row + 1
end

echo "t_wake_ns = $&t_wake_ns"
echo "errors = $&errors"
rusage cputime
.endc

.end
