* appvelt write margin, probe cell written by the column
.include spice/cell8t.sp
.include spice/wdrv.sp
.include spice/nbl.sp
.include spice/ctrl.sp
.include spice/rowdec.sp
.include spice/header.sp
.include spice/wires.sp

* loop closed for the transient, opened for the sweeps
.param rloop=1m rdrive=1T
.param vbl_dc=0 vblb_dc={vdd} vwwl_dc={vdd}

* supply and bench pins
* one CLK rise with CE low loads the ready synchroniser, and 0 is written at the 28 ns rise with CE set 20 ns ahead
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclk clk_s 0 pwl(0 0 4n 0 4.5n {vdd} 7.5n {vdd} 8n 0 28n 0 28.5n {vdd} 53n {vdd} 53.5n 0)
rclk clk_s clk 1k
cclk clk 0 10f
vce ce_s 0 pwl(0 0 8n 0 8.5n {vdd})
rce ce_s ce 1k
cce ce 0 10f
vwe we_s 0 {vdd}
rwe we_s we 1k
cwe we 0 10f
vstop stop_s 0 0
rstop stop_s stop 1k
cstop stop 0 10f
vsleep sleep_s 0 0
rsleep sleep_s sleep 1k
csleep sleep 0 10f
viso iso_s 0 0
riso iso_s iso 1k
ciso iso 0 10f
vd0 d0_s 0 0
rd0 d0_s d0 1k
cd0 d0 0 10f

* periphery
xheader sleep ready vdd vddp 0 header
* ctrl timing with the one data flip-flop of this column, the address held at row 0
xtiming clk ce we ready stop wwle rwle wen bst pre_n lat clk2 rdys vddp 0 ctrl_timing
xfd0 d0 clk dq0 vddp 0 dff
* row 0 of rowdec, its predecode lines held high by the fixed address
xrow0 vddp vddp wwle rwle iso wwl0 rwl0 vddp 0 rowdec_row
xrowwires0 wwl0 rwl0 0 rowwires
* the enable inputs of the 15 other rows (1.68 um nfet and 0.84 um pfet each), whose wordlines stay at VSS
xwwlen 0 wwle 0 0 sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=7.308 as=7.308 pd=51.58 ps=51.58
xwwlep vddp wwle vddp vddp sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
xrwlen 0 rwle 0 0 sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=7.308 as=7.308 pd=51.58 ps=51.58
xrwlep vddp rwle vddp vddp sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
* the 15 other columns: write driver and generator gates on WEN and BST, cell gates on WWL0
xwenbus wen 0 busload
cwencols wen 0 90f
xbstbus bst 0 busload
cbstcols bst 0 75f
cwwl0cols wwl0 0 25f

* column under test, row 0 is the probe
xdrv dq0 wen wbl wblb neg vddp 0 wdrv
xnbl bst neg vddp 0 nbl
xcolwires wbl wblb neg rbl 0 colwires
* idle read port: rbl held at VDDP as the precharge would, a floating rbl stalls every DC point
rrblhold rbl vddp 100k
xr1 wbl wblb 0 rbl 0 vdd 0 cell8t
xr2 wbl wblb 0 rbl 0 vdd 0 cell8t
xr3 wbl wblb 0 rbl 0 vdd 0 cell8t
xr4 wbl wblb 0 rbl 0 vdd 0 cell8t
xr5 wbl wblb 0 rbl 0 vdd 0 cell8t
xr6 wbl wblb 0 rbl 0 vdd 0 cell8t
xr7 wbl wblb 0 rbl 0 vdd 0 cell8t
xr8 wbl wblb 0 rbl 0 vdd 0 cell8t
xr9 wbl wblb 0 rbl 0 vdd 0 cell8t
xr10 wbl wblb 0 rbl 0 vdd 0 cell8t
xr11 wbl wblb 0 rbl 0 vdd 0 cell8t
xr12 wbl wblb 0 rbl 0 vdd 0 cell8t
xr13 wbl wblb 0 rbl 0 vdd 0 cell8t
xr14 wbl wblb 0 rbl 0 vdd 0 cell8t
xr15 wbl wblb 0 rbl 0 vdd 0 cell8t

* probe cell
xp1 p_qbi p_q p_bl p_wwl vdd 0 halfcell
xp2 p_qi p_qb p_blb p_wwl vdd 0 halfcell
xpra rbl rwl0 p_rn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprd p_rn p_q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rloopq p_q p_qi {rloop}
rloopqb p_qb p_qbi {rloop}
rcolbl p_bl wbl {rloop}
rcolblb p_blb wblb {rloop}
rcolwwl p_wwl wwl0 {rloop}

* sweep sources, on the probe only while the loop is open
* the curves are traced by a slow ramp, because dc sweeps of the whole bench each need gmin stepping
* at ss_cold a 10 ms ramp lies within 0.2 mV of the dc sweep, where a 1 us ramp read 87 mV high
vsweep sweep 0 pwl(0 0 100u 0 10.1m {vdd})
rsweepq sweep p_qi {rdrive}
rsweepqb sweep p_qbi {rdrive}
vbldc bldc 0 {vbl_dc}
rbldc bldc p_bl {rdrive}
vblbdc blbdc 0 {vblb_dc}
rblbdc blbdc p_blb {rdrive}
vwwldc wwldc 0 {vwwl_dc}
rwwldc wwldc p_wwl {rdrive}

* probe holds 1 before the write of 0
.ic v(p_q)={vdd} v(p_qi)={vdd} v(p_qb)=0 v(p_qbi)=0

* the macro starts ready and idle: the header's ready latch set, the write sequence at rest
* a cleared ready latch waited up to 19 ns at ss_cold for the rail detector, past the first CLK rise
.ic v(xheader.ready_latch)={vdd} v(xheader.ready_latch_b)=0
.ic v(xtiming.wactn)={vdd} v(xtiming.wlqn)={vdd} v(xtiming.tdn)={vdd} v(xtiming.done)=0 v(xtiming.donen)={vdd}

.option klu
.control
save p_q p_qb wbl wwl0 vddp supply wen bst clk xtiming.wrq
tran 0.1n 111n 26n 0.1n
let vmax = v(supply)[0]
let half = 0.5 * vmax
let high = 0.9 * vmax
let low = 0.1 * vmax
let t_end = time[length(time) - 1]

* the access must have been taken: wrq, bst after the discharge, the probe row's wordline up
meas tran t_clk when v(clk)=$&half rise=1 td=27n
meas tran t_wrq when v(xtiming.wrq)=$&half rise=1 td=27n
meas tran t_dis when v(wbl)=$&half fall=1 td=27n
meas tran t_bst when v(bst)=$&half rise=1 td=27n
meas tran t_wwl_rise when v(wwl0)=$&high rise=1 td=27n
if t_bst le t_dis
  echo "Error: bst rose before the low bitline was discharged"
end

* the end of the write
let t_wwl_fall = 0
let t_wen_fall = 0
meas tran t_wwl_fall when v(wwl0)=$&high fall=1 td=27n
meas tran t_wen_fall when v(wen)=$&half fall=1 td=27n
if t_wwl_fall le t_wwl_rise
  let t_wwl_fall = t_end
end
meas tran vwwl_end find v(wwl0) at=$&t_end
if t_wen_fall le t_bst
  let t_wen_fall = t_end
end

* low bitline when the boost starts
* distance from VSS, since a bitline pulled a little below ground by the gate edges is as good as one at VSS
meas tran vbl_bst find v(wbl) at=$&t_bst
let vbl_clamp_mv = abs(vbl_bst) * 1e3
let t_write_ns = (t_wen_fall - t_clk) * 1e9
let wwl_pulse_ns = (t_wwl_fall - t_wwl_rise) * 1e9
echo "vbl_clamp_mv = $&vbl_clamp_mv"
echo "t_write_ns = $&t_write_ns"
echo "wwl_pulse_ns = $&wwl_pulse_ns"

* first crossing of the storage nodes, or the word line fall if they never cross
let crossed = (v(p_q) lt v(p_qb)) and (time gt t_wwl_rise)
let t_cross = vecmin(time * crossed + 1 * (1 - crossed))
let t_use = t_cross
if t_cross gt t_wwl_fall
  let t_use = t_wwl_fall
end
meas tran vbl_use find v(wbl) at=$&t_use
meas tran vddp_use find v(vddp) at=$&t_use

* written only with the new data held after the wordline is down, checked again by the post script
let last = length(time) - 1
let q_end = v(p_q)[last]
let qb_end = v(p_qb)[last]
let written = (q_end lt qb_end) and (vwwl_end lt 0.1 * vddp_use)
let t_flip_ns = (t_use - t_wwl_rise) * 1e9
let vbl_flip_mv = vbl_use * 1e3
echo "t_flip_ns = $&t_flip_ns"
echo "vbl_flip_mv = $&vbl_flip_mv"
echo "$&written $&t_flip_ns $&vbl_flip_mv $&vddp_use $&q_end $&qb_end $&vwwl_end" > wm_transient.txt

* write-mode curves of the same sample, from the same instances so that the mismatch draw is kept
* CE is held low, so the rest of the bench stays idle while the ramp runs
alter rloopq = 1e12
alter rloopqb = 1e12
alter rcolbl = 1e12
alter rcolblb = 1e12
alter rcolwwl = 1e12
alter rsweepq = 1e-3
alter rsweepqb = 1e-3
alter rbldc = 1e-3
alter rblbdc = 1e-3
alter rwwldc = 1e-3
alter vbldc dc = $&vbl_use
alter vblbdc dc = $&vddp_use
alter vwwldc dc = $&vddp_use
alter @vce[pwl] = [ 0 0 1e-1 0 ]
save p_q p_qb vdd sweep
tran 50u 10.1m 100u
let ramp = v(sweep)
setscale ramp
wrdata wm_curves.txt v(p_q) v(p_qb) v(vdd)
quit
.endc
.end
