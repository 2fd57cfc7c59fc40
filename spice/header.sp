.subckt header SLEEP READY VDD VDDP VSS

* sleep buffer
* small first stage, so seq's hd and2 sees about 3 fF
Xsleep_bp sleep_b SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsleep_bn sleep_b SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down sized to swing the weak stage gate, about 0.6 pF, in 2 ns at ss
Xsleep_dp sleep_d sleep_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsleep_dn sleep_d sleep_b VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* weak stage
* l=0.16 cuts off-state leakage to 0.5 nA/um at ff_hot, and 360 um keeps inrush near 7 mA at ff_hot
Xweak VDDP sleep_d VDD VDD sky130_fd_pr__pfet_01v8 w=360 l=0.16 ad=104.4 as=104.4 pd=720.58 ps=720.58

* strong stage
* 32 x 100 um at l=0.18 gives 8 ohm at tt and 61 ohm at ss_cold for the access droop, and 44 nA off at ff_hot
Xstrong0 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong1 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong2 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong3 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong4 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong5 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong6 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong7 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong8 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong9 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong10 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong11 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong12 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong13 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong14 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong15 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong16 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong17 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong18 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong19 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong20 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong21 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong22 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong23 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong24 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong25 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong26 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong27 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong28 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong29 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong30 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58
Xstrong31 VDDP strong_g VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.18 ad=29 as=29 pd=200.58 ps=200.58

* strong stage driver
Xstrong_op strong_on ready_latch_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xstrong_on strong_on ready_latch_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a modest pull-down ramps the 6 pF gate over several ns, which keeps the step from 95 % quiet
Xstrong_gp strong_g strong_on VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xstrong_gn strong_g strong_on VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* rail discharge
* weak on purpose: about 50 uA at ff_hot, so the overlap with the strong stage at entry is harmless
Xdischarge VDDP sleep_d VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling
* 500 um^2, about 1 pF for fast edges, because every pF more costs 4 ns of wake-up at ss
Xdecap VDDP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=20

* detector enable
* en is high only while SLEEP is low and READY has not latched
Xen_pa en_m sleep_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen_pb en ready_latch en_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen_na en sleep_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_nb en ready_latch VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_bp en_b en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen_bn en_b en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* detector bias
* the long sink sets about 0.7 uA at ss, enough to settle sense in a few ns
Xbias_p bias bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_n bias en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds the replica gates at VDD while disabled, so no branch conducts
Xbias_off bias en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* replica pair
* matched to the bias device, one sourced from VDD and one from VDDP, each in its own well
Xrep_vdd mirror bias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrep_vddp sense bias VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos mirror
* 4 units in, 1 unit out: the replica runs near threshold, so the 0.25 ratio sets the trip about
* n*kT/q*ln(4) below VDD; on a header-only ramp at ss_cold READY came at 96.8 % of VDD against 98.1 %
* with 2 units out, and in the macro 2 units out gave READY only at 99.4 %, 64 ns after PD fell,
* on the slow last percent of the weak stage's ramp
Xmir_in0 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmir_in1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmir_in2 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmir_in3 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmir_out0 sense mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum clamp, holds sense low while disabled
Xsense_off sense en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ready latch
* nor pair, reset by SLEEP, set by sense; reset wins when both are high
Xrl_pa rl_m sleep_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrl_pb ready_latch ready_latch_b rl_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrl_na ready_latch sleep_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrl_nb ready_latch ready_latch_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrlb_pa rlb_m ready_latch VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrlb_pb ready_latch_b sense rlb_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrlb_na ready_latch_b ready_latch VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wider set device, because sense rises slowly in the last percent of the rail
Xrlb_nb ready_latch_b sense VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ready output
* drives seq and ctrl only
Xready_p READY ready_latch_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xready_n READY ready_latch_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends header
