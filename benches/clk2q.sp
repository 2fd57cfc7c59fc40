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
save CLK QOWN QDFXTP QDFRTP HA HB OA OB VDD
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
.endc
.end
