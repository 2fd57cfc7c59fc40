* clock to q and fan-out-4 rise of ctrl's flip-flop and inverter against sky130_fd_sc_hd
.include spice/ctrl.sp

vdd VDD 0 {vdd}

* clock and data through 1 kOhm and 10 fF, 0.5 ns edges
* 800 ns period because dfxtp_1 needs about 180 ns at ss_cold and 0.8 V
vclk clks 0 pulse(0 {vdd} 100n 0.5n 0.5n 399.5n 800n)
rclk clks CLK 1k
cclk CLK 0 10f
vd ds 0 pwl(0 0 500n 0 500.5n {vdd} 1300n {vdd} 1300.5n 0)
rd ds D 1k
cd D 0 10f

* flip-flops, each into 10 fF
xown D CLK QOWN VDD 0 dff
cown QOWN 0 10f
xdfxtp CLK D 0 0 VDD VDD QDFXTP sky130_fd_sc_hd__dfxtp_1
cdfxtp QDFXTP 0 10f
xdfrtp CLK D VDD 0 0 VDD VDD QDFRTP sky130_fd_sc_hd__dfrtp_1
cdfrtp QDFRTP 0 10f

* write path of ctrl_timing with its sizes: access decode with WE and SYNC high, then the WRQ flip-flop
* copy k takes a CE rise 0.4 k ns ahead of the CLKW rise at 30 ns, and drives 10 fF for the gates of the write sequence
vclkw clkws 0 pwl(0 0 30n 0 30.5n {vdd} 55n {vdd} 55.5n 0)
rclkw clkws CLKW 1k
cclkw CLKW 0 10f
vce1 ces1 0 pwl(0 0 29.60n 0 30.10n {vdd})
rce1 ces1 CE1 1k
cce1 CE1 0 10f
xwd1 CE1 VDD VDD WRDN1 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi1 WRDN1 WRD1 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq1 WRD1 CLKW VDD WRQ1 VDD 0 ctrl_pulse
cwrq1 WRQ1 0 10f
vce2 ces2 0 pwl(0 0 29.20n 0 29.70n {vdd})
rce2 ces2 CE2 1k
cce2 CE2 0 10f
xwd2 CE2 VDD VDD WRDN2 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi2 WRDN2 WRD2 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq2 WRD2 CLKW VDD WRQ2 VDD 0 ctrl_pulse
cwrq2 WRQ2 0 10f
vce3 ces3 0 pwl(0 0 28.80n 0 29.30n {vdd})
rce3 ces3 CE3 1k
cce3 CE3 0 10f
xwd3 CE3 VDD VDD WRDN3 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi3 WRDN3 WRD3 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq3 WRD3 CLKW VDD WRQ3 VDD 0 ctrl_pulse
cwrq3 WRQ3 0 10f
vce4 ces4 0 pwl(0 0 28.40n 0 28.90n {vdd})
rce4 ces4 CE4 1k
cce4 CE4 0 10f
xwd4 CE4 VDD VDD WRDN4 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi4 WRDN4 WRD4 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq4 WRD4 CLKW VDD WRQ4 VDD 0 ctrl_pulse
cwrq4 WRQ4 0 10f
vce5 ces5 0 pwl(0 0 28.00n 0 28.50n {vdd})
rce5 ces5 CE5 1k
cce5 CE5 0 10f
xwd5 CE5 VDD VDD WRDN5 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi5 WRDN5 WRD5 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq5 WRD5 CLKW VDD WRQ5 VDD 0 ctrl_pulse
cwrq5 WRQ5 0 10f
vce6 ces6 0 pwl(0 0 27.60n 0 28.10n {vdd})
rce6 ces6 CE6 1k
cce6 CE6 0 10f
xwd6 CE6 VDD VDD WRDN6 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi6 WRDN6 WRD6 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq6 WRD6 CLKW VDD WRQ6 VDD 0 ctrl_pulse
cwrq6 WRQ6 0 10f
vce7 ces7 0 pwl(0 0 27.20n 0 27.70n {vdd})
rce7 ces7 CE7 1k
cce7 CE7 0 10f
xwd7 CE7 VDD VDD WRDN7 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi7 WRDN7 WRD7 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq7 WRD7 CLKW VDD WRQ7 VDD 0 ctrl_pulse
cwrq7 WRQ7 0 10f
vce8 ces8 0 pwl(0 0 26.80n 0 27.30n {vdd})
rce8 ces8 CE8 1k
cce8 CE8 0 10f
xwd8 CE8 VDD VDD WRDN8 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi8 WRDN8 WRD8 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq8 WRD8 CLKW VDD WRQ8 VDD 0 ctrl_pulse
cwrq8 WRQ8 0 10f
vce9 ces9 0 pwl(0 0 26.40n 0 26.90n {vdd})
rce9 ces9 CE9 1k
cce9 CE9 0 10f
xwd9 CE9 VDD VDD WRDN9 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi9 WRDN9 WRD9 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq9 WRD9 CLKW VDD WRQ9 VDD 0 ctrl_pulse
cwrq9 WRQ9 0 10f
vce10 ces10 0 pwl(0 0 26.00n 0 26.50n {vdd})
rce10 ces10 CE10 1k
cce10 CE10 0 10f
xwd10 CE10 VDD VDD WRDN10 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi10 WRDN10 WRD10 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq10 WRD10 CLKW VDD WRQ10 VDD 0 ctrl_pulse
cwrq10 WRQ10 0 10f
vce11 ces11 0 pwl(0 0 25.60n 0 26.10n {vdd})
rce11 ces11 CE11 1k
cce11 CE11 0 10f
xwd11 CE11 VDD VDD WRDN11 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi11 WRDN11 WRD11 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq11 WRD11 CLKW VDD WRQ11 VDD 0 ctrl_pulse
cwrq11 WRQ11 0 10f
vce12 ces12 0 pwl(0 0 25.20n 0 25.70n {vdd})
rce12 ces12 CE12 1k
cce12 CE12 0 10f
xwd12 CE12 VDD VDD WRDN12 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi12 WRDN12 WRD12 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq12 WRD12 CLKW VDD WRQ12 VDD 0 ctrl_pulse
cwrq12 WRQ12 0 10f
vce13 ces13 0 pwl(0 0 24.80n 0 25.30n {vdd})
rce13 ces13 CE13 1k
cce13 CE13 0 10f
xwd13 CE13 VDD VDD WRDN13 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi13 WRDN13 WRD13 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq13 WRD13 CLKW VDD WRQ13 VDD 0 ctrl_pulse
cwrq13 WRQ13 0 10f
vce14 ces14 0 pwl(0 0 24.40n 0 24.90n {vdd})
rce14 ces14 CE14 1k
cce14 CE14 0 10f
xwd14 CE14 VDD VDD WRDN14 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi14 WRDN14 WRD14 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq14 WRD14 CLKW VDD WRQ14 VDD 0 ctrl_pulse
cwrq14 WRQ14 0 10f
vce15 ces15 0 pwl(0 0 24.00n 0 24.50n {vdd})
rce15 ces15 CE15 1k
cce15 CE15 0 10f
xwd15 CE15 VDD VDD WRDN15 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi15 WRDN15 WRD15 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq15 WRD15 CLKW VDD WRQ15 VDD 0 ctrl_pulse
cwrq15 WRQ15 0 10f
vce16 ces16 0 pwl(0 0 23.60n 0 24.10n {vdd})
rce16 ces16 CE16 1k
cce16 CE16 0 10f
xwd16 CE16 VDD VDD WRDN16 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi16 WRDN16 WRD16 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq16 WRD16 CLKW VDD WRQ16 VDD 0 ctrl_pulse
cwrq16 WRQ16 0 10f
vce17 ces17 0 pwl(0 0 23.20n 0 23.70n {vdd})
rce17 ces17 CE17 1k
cce17 CE17 0 10f
xwd17 CE17 VDD VDD WRDN17 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi17 WRDN17 WRD17 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq17 WRD17 CLKW VDD WRQ17 VDD 0 ctrl_pulse
cwrq17 WRQ17 0 10f
vce18 ces18 0 pwl(0 0 22.80n 0 23.30n {vdd})
rce18 ces18 CE18 1k
cce18 CE18 0 10f
xwd18 CE18 VDD VDD WRDN18 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi18 WRDN18 WRD18 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq18 WRD18 CLKW VDD WRQ18 VDD 0 ctrl_pulse
cwrq18 WRQ18 0 10f
vce19 ces19 0 pwl(0 0 22.40n 0 22.90n {vdd})
rce19 ces19 CE19 1k
cce19 CE19 0 10f
xwd19 CE19 VDD VDD WRDN19 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi19 WRDN19 WRD19 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq19 WRD19 CLKW VDD WRQ19 VDD 0 ctrl_pulse
cwrq19 WRQ19 0 10f
vce20 ces20 0 pwl(0 0 22.00n 0 22.50n {vdd})
rce20 ces20 CE20 1k
cce20 CE20 0 10f
xwd20 CE20 VDD VDD WRDN20 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi20 WRDN20 WRD20 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq20 WRD20 CLKW VDD WRQ20 VDD 0 ctrl_pulse
cwrq20 WRQ20 0 10f
vce21 ces21 0 pwl(0 0 21.60n 0 22.10n {vdd})
rce21 ces21 CE21 1k
cce21 CE21 0 10f
xwd21 CE21 VDD VDD WRDN21 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi21 WRDN21 WRD21 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq21 WRD21 CLKW VDD WRQ21 VDD 0 ctrl_pulse
cwrq21 WRQ21 0 10f
vce22 ces22 0 pwl(0 0 21.20n 0 21.70n {vdd})
rce22 ces22 CE22 1k
cce22 CE22 0 10f
xwd22 CE22 VDD VDD WRDN22 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi22 WRDN22 WRD22 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq22 WRD22 CLKW VDD WRQ22 VDD 0 ctrl_pulse
cwrq22 WRQ22 0 10f
vce23 ces23 0 pwl(0 0 20.80n 0 21.30n {vdd})
rce23 ces23 CE23 1k
cce23 CE23 0 10f
xwd23 CE23 VDD VDD WRDN23 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi23 WRDN23 WRD23 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq23 WRD23 CLKW VDD WRQ23 VDD 0 ctrl_pulse
cwrq23 WRQ23 0 10f
vce24 ces24 0 pwl(0 0 20.40n 0 20.90n {vdd})
rce24 ces24 CE24 1k
cce24 CE24 0 10f
xwd24 CE24 VDD VDD WRDN24 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi24 WRDN24 WRD24 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq24 WRD24 CLKW VDD WRQ24 VDD 0 ctrl_pulse
cwrq24 WRQ24 0 10f
vce25 ces25 0 pwl(0 0 20.00n 0 20.50n {vdd})
rce25 ces25 CE25 1k
cce25 CE25 0 10f
xwd25 CE25 VDD VDD WRDN25 VDD 0 ctrl_nand3 wp=5.04 wn=2.52
xwi25 WRDN25 WRD25 VDD 0 ctrl_inv wp=10.08 wn=1.26
xwq25 WRD25 CLKW VDD WRQ25 VDD 0 ctrl_pulse
cwrq25 WRQ25 0 10f

* fan-out-4 stages, each driven by a copy of itself
vin ins 0 pulse(0 {vdd} 100n 0.5n 0.5n 399.5n 800n)
rin ins IN 1k
cin IN 0 10f
xhd0 IN 0 0 VDD VDD HA sky130_fd_sc_hd__inv_1
xhd1 HA 0 0 VDD VDD HB sky130_fd_sc_hd__inv_1
xhd2 HB 0 0 VDD VDD HL1 sky130_fd_sc_hd__inv_1
xhd3 HB 0 0 VDD VDD HL2 sky130_fd_sc_hd__inv_1
xhd4 HB 0 0 VDD VDD HL3 sky130_fd_sc_hd__inv_1
xhd5 HB 0 0 VDD VDD HL4 sky130_fd_sc_hd__inv_1
* same sizes as inv_1 (pfet 1.0, nfet 0.65), standard-threshold pfet
xow0 IN OA VDD 0 ctrl_inv wp=1.0 wn=0.65
xow1 OA OB VDD 0 ctrl_inv wp=1.0 wn=0.65
xow2 OB OL1 VDD 0 ctrl_inv wp=1.0 wn=0.65
xow3 OB OL2 VDD 0 ctrl_inv wp=1.0 wn=0.65
xow4 OB OL3 VDD 0 ctrl_inv wp=1.0 wn=0.65
xow5 OB OL4 VDD 0 ctrl_inv wp=1.0 wn=0.65

.control
save CLK QOWN QDFXTP QDFRTP HA HB OA OB VDD CLKW CE1 WRQ1 CE2 WRQ2 CE3 WRQ3 CE4 WRQ4 CE5 WRQ5 CE6 WRQ6 CE7 WRQ7 CE8 WRQ8 CE9 WRQ9 CE10 WRQ10 CE11 WRQ11 CE12 WRQ12 CE13 WRQ13 CE14 WRQ14 CE15 WRQ15 CE16 WRQ16 CE17 WRQ17 CE18 WRQ18 CE19 WRQ19 CE20 WRQ20 CE21 WRQ21 CE22 WRQ22 CE23 WRQ23 CE24 WRQ24 CE25 WRQ25
tran 0.1n 2400n
meas tran vtop max v(VDD)
let half = vtop/2
meas tran own_rise trig v(CLK) val=$&half rise=2 targ v(QOWN) val=$&half td=850n rise=1
meas tran own_fall trig v(CLK) val=$&half rise=3 targ v(QOWN) val=$&half td=1650n fall=1
meas tran dfxtp_rise trig v(CLK) val=$&half rise=2 targ v(QDFXTP) val=$&half td=850n rise=1
meas tran dfxtp_fall trig v(CLK) val=$&half rise=3 targ v(QDFXTP) val=$&half td=1650n fall=1
meas tran dfrtp_rise trig v(CLK) val=$&half rise=2 targ v(QDFRTP) val=$&half td=850n rise=1
meas tran dfrtp_fall trig v(CLK) val=$&half rise=3 targ v(QDFRTP) val=$&half td=1650n fall=1
meas tran hd_rise trig v(HA) val=$&half fall=2 targ v(HB) val=$&half rise=2
meas tran own_inv_rise trig v(OA) val=$&half fall=2 targ v(OB) val=$&half rise=2
let own_clk2q = 1e9 * max(own_rise, own_fall)
let dfxtp_clk2q = 1e9 * max(dfxtp_rise, dfxtp_fall)
let dfrtp_clk2q = 1e9 * max(dfrtp_rise, dfrtp_fall)
let inv_fo4_rise = 1e9 * hd_rise
let own_inv_fo4_rise = 1e9 * own_inv_rise
echo "own_clk2q_ns = $&own_clk2q"
echo "dfxtp_clk2q_ns = $&dfxtp_clk2q"
echo "dfrtp_clk2q_ns = $&dfrtp_clk2q"
echo "inv_fo4_rise_ns = $&inv_fo4_rise"
echo "own_inv_fo4_rise_ns = $&own_inv_fo4_rise"

* setup of the write path: the shortest setup from which every longer one still gives WRQ within 10 % of its clock to q at 10 ns
meas tran t_clkw when v(CLKW)=$&half rise=1
meas tran t_ref when v(WRQ25)=$&half rise=1
let limit = t_clkw + 1.1 * (t_ref - t_clkw)
let wrq_setup = 10
let passing = 1
foreach k 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1
  let t_q = 0
  meas tran t_q when v(WRQ$k)=$&half rise=1 td=20n
  meas tran t_ce when v(CE$k)=$&half rise=1
  if passing and (t_q gt 0) and (t_q le limit)
    let wrq_setup = 1e9 * (t_clkw - t_ce)
  else
    let passing = 0
  end
end
echo "wrq_setup_ns = $&wrq_setup"
.endc
.end
