* appvelt write assist on one column, repeated boosted writes
.include spice/cell8t.sp
.include spice/wdrv.sp
.include spice/nbl.sp
.include spice/column.sp
.include spice/ctrl.sp
.include spice/rowdec.sp
.include spice/header.sp
.include spice/wires.sp

* supply and bench pins
* one CLK rise with CE low loads the ready synchroniser, then row 0 is written at 28, 78, 128 and 178 ns
* every input is set 20 ns ahead of the CLK rise that takes it
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclk clk_s 0 pwl(0 0 4n 0 4.5n {vdd} 7.5n {vdd} 8n 0 28n 0 28.5n {vdd} 53n {vdd} 53.5n 0 78n 0 78.5n {vdd} 103n {vdd} 103.5n 0 128n 0 128.5n {vdd} 153n {vdd} 153.5n 0 178n 0 178.5n {vdd} 203n {vdd} 203.5n 0)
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
va0 a0_s 0 0
ra0 a0_s a0 1k
ca0 a0 0 10f
va1 a1_s 0 0
ra1 a1_s a1 1k
ca1 a1 0 10f
va2 a2_s 0 0
ra2 a2_s a2 1k
ca2 a2 0 10f
va3 a3_s 0 0
ra3 a3_s a3 1k
ca3 a3 0 10f
* data 0, 1, 0, 1
vd0 d0_s 0 pwl(0 0 58n 0 58.5n {vdd} 108n {vdd} 108.5n 0 158n 0 158.5n {vdd})
rd0 d0_s d0 1k
cd0 d0 0 10f
vd1 d1_s 0 0
rd1 d1_s d1 1k
cd1 d1 0 10f
vd2 d2_s 0 0
rd2 d2_s d2 1k
cd2 d2 0 10f
vd3 d3_s 0 0
rd3 d3_s d3 1k
cd3 d3 0 10f
vd4 d4_s 0 0
rd4 d4_s d4 1k
cd4 d4 0 10f
vd5 d5_s 0 0
rd5 d5_s d5 1k
cd5 d5 0 10f
vd6 d6_s 0 0
rd6 d6_s d6 1k
cd6 d6 0 10f
vd7 d7_s 0 0
rd7 d7_s d7 1k
cd7 d7 0 10f
vd8 d8_s 0 0
rd8 d8_s d8 1k
cd8 d8 0 10f
vd9 d9_s 0 0
rd9 d9_s d9 1k
cd9 d9 0 10f
vd10 d10_s 0 0
rd10 d10_s d10 1k
cd10 d10 0 10f
vd11 d11_s 0 0
rd11 d11_s d11 1k
cd11 d11 0 10f
vd12 d12_s 0 0
rd12 d12_s d12 1k
cd12 d12 0 10f
vd13 d13_s 0 0
rd13 d13_s d13 1k
cd13 d13 0 10f
vd14 d14_s 0 0
rd14 d14_s d14 1k
cd14 d14 0 10f
vd15 d15_s 0 0
rd15 d15_s d15 1k
cd15 d15 0 10f

* periphery
xheader sleep ready vdd vddp 0 header
xctrl clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ready stop aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 wwle rwle wen bst pre_n lat clk2 rdys vddp 0 ctrl
xrowdec aq0 aq1 aq2 aq3 wwle rwle iso wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vddp vdd 0 rowdec
* the 15 other columns: write driver and generator gates on WEN and BST, cell gates on WWL0
xwenbus wen 0 busload
cwencols wen 0 90f
xbstbus bst 0 busload
cbstcols bst 0 75f
cwwl0cols wwl0 0 25f
xrowwires0 wwl0 rwl0 0 rowwires
xrowwires1 wwl1 rwl1 0 rowwires
xrowwires2 wwl2 rwl2 0 rowwires
xrowwires3 wwl3 rwl3 0 rowwires
xrowwires4 wwl4 rwl4 0 rowwires
xrowwires5 wwl5 rwl5 0 rowwires
xrowwires6 wwl6 rwl6 0 rowwires
xrowwires7 wwl7 rwl7 0 rowwires
xrowwires8 wwl8 rwl8 0 rowwires
xrowwires9 wwl9 rwl9 0 rowwires
xrowwires10 wwl10 rwl10 0 rowwires
xrowwires11 wwl11 rwl11 0 rowwires
xrowwires12 wwl12 rwl12 0 rowwires
xrowwires13 wwl13 rwl13 0 rowwires
xrowwires14 wwl14 rwl14 0 rowwires
xrowwires15 wwl15 rwl15 0 rowwires

* column under test, its wiring comes with the extracted layout
xcol dq0 wen bst wbl wblb neg rbl wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd vddp 0 column
* idle read port: rbl held at VDDP as the precharge would, a floating rbl stalls every DC point
rrblhold rbl vddp 100k

* rows 1 to 7 hold 1 against the negative WBL, rows 8 to 15 hold 0 against the negative WBLB
.ic v(xcol.xr0.Q)={vdd} v(xcol.xr0.QB)=0
.ic v(xcol.xr1.Q)={vdd} v(xcol.xr1.QB)=0
.ic v(xcol.xr2.Q)={vdd} v(xcol.xr2.QB)=0
.ic v(xcol.xr3.Q)={vdd} v(xcol.xr3.QB)=0
.ic v(xcol.xr4.Q)={vdd} v(xcol.xr4.QB)=0
.ic v(xcol.xr5.Q)={vdd} v(xcol.xr5.QB)=0
.ic v(xcol.xr6.Q)={vdd} v(xcol.xr6.QB)=0
.ic v(xcol.xr7.Q)={vdd} v(xcol.xr7.QB)=0
.ic v(xcol.xr8.Q)=0 v(xcol.xr8.QB)={vdd}
.ic v(xcol.xr9.Q)=0 v(xcol.xr9.QB)={vdd}
.ic v(xcol.xr10.Q)=0 v(xcol.xr10.QB)={vdd}
.ic v(xcol.xr11.Q)=0 v(xcol.xr11.QB)={vdd}
.ic v(xcol.xr12.Q)=0 v(xcol.xr12.QB)={vdd}
.ic v(xcol.xr13.Q)=0 v(xcol.xr13.QB)={vdd}
.ic v(xcol.xr14.Q)=0 v(xcol.xr14.QB)={vdd}
.ic v(xcol.xr15.Q)=0 v(xcol.xr15.QB)={vdd}


* the macro starts ready and idle: the header's ready latch set, the write sequence at rest
* a cleared ready latch waited up to 19 ns at ss_cold for the rail detector, past the first CLK rise
.ic v(xheader.ready_latch)={vdd} v(xheader.ready_latch_b)=0
.ic v(xctrl.xtiming.wactn)={vdd} v(xctrl.xtiming.wlqn)={vdd} v(xctrl.xtiming.tdn)={vdd} v(xctrl.xtiming.done)=0 v(xctrl.xtiming.donen)={vdd}

.option klu
.control
save wbl wblb neg bst wen wwl0 vddp supply clk xctrl.xtiming.wrq xctrl.xtiming.wrep xcol.xr0.Q xcol.xr0.QB xcol.xr1.Q xcol.xr1.QB xcol.xr2.Q xcol.xr2.QB xcol.xr3.Q xcol.xr3.QB xcol.xr4.Q xcol.xr4.QB xcol.xr5.Q xcol.xr5.QB xcol.xr6.Q xcol.xr6.QB xcol.xr7.Q xcol.xr7.QB xcol.xr8.Q xcol.xr8.QB xcol.xr9.Q xcol.xr9.QB xcol.xr10.Q xcol.xr10.QB xcol.xr11.Q xcol.xr11.QB xcol.xr12.Q xcol.xr12.QB xcol.xr13.Q xcol.xr13.QB xcol.xr14.Q xcol.xr14.QB xcol.xr15.Q xcol.xr15.QB
tran 0.1n 236n 21n 0.1n
wrdata assist_wave.txt v(wbl) v(wblb) v(neg) v(bst) v(wwl0)
let vmax = v(supply)[0]
let half = 0.5 * vmax
let high = 0.9 * vmax
let low = 0.1 * vmax
let t_stop = time[length(time) - 1]
let write_errors = 0
let rep_wen_pct = 1000
let vbl_open_mv = -1000

* each write is judged in its own cycle, from its CLK rise to the next one
* wbl is driven low by the writes of 0 (1 and 3), wblb by the writes of 1 (2 and 4)
foreach k 1 2 3 4
  let t_rise = 27n + ($k - 1) * 50n
  let t_next = t_rise + 50n
  let data = 1 - ($k % 2)

  * the write must have been taken: wrq, bst after the low bitline fell, the row's wordline up
  let t_wrq = 0
  let t_dis = 0
  let t_bst = 0
  let t_wwl = 0
  meas tran t_wrq when v(xctrl.xtiming.wrq)=$&half rise=1 td=$&t_rise
  if data eq 0
    meas tran t_dis when v(wbl)=$&half fall=1 td=$&t_rise
  else
    meas tran t_dis when v(wblb)=$&half fall=1 td=$&t_rise
  end
  meas tran t_bst when v(bst)=$&half rise=1 td=$&t_rise
  meas tran t_wwl when v(wwl0)=$&high rise=1 td=$&t_rise
  if (t_wrq eq 0) or (t_wrq gt t_next)
    echo "Error: write $k was not taken"
  end
  if (t_bst eq 0) or (t_bst gt t_next) or (t_dis eq 0) or (t_bst lt t_dis)
    echo "Error: write $k raised no bst after its bitline discharge"
  end
  if (t_wwl eq 0) or (t_wwl gt t_next)
    echo "Error: write $k raised no wordline"
  end

  * the boost lasts until bst falls, or to the end of the run if it never does
  let t_bst_fall = 0
  let t_wen_fall = 0
  meas tran t_bst_fall when v(bst)=$&half fall=1 td=$&t_bst
  meas tran t_wen_fall when v(wen)=$&half fall=1 td=$&t_bst
  if t_bst_fall le t_bst
    let t_bst_fall = t_stop
  end
  if t_wen_fall le t_bst
    let t_wen_fall = t_stop
  end
  if data eq 0
    meas tran vlow min v(wbl) from=$&t_bst to=$&t_bst_fall
    meas tran vclamp find v(wbl) at=$&t_bst
  else
    meas tran vlow min v(wblb) from=$&t_bst to=$&t_bst_fall
    meas tran vclamp find v(wblb) at=$&t_bst
  end
  let vnbl_mv = vlow * 1e3
  let vbl_clamp_mv = abs(vclamp) * 1e3

  * the low bitline must stay near or below ground until the wordline is below 10 % of VDDP
  let t_shut = 0
  meas tran t_shut when v(wwl0)=$&low fall=1 td=$&t_wwl
  if t_shut le t_wwl
    let t_shut = t_stop
  end
  if data eq 0
    meas tran vopen max v(wbl) from=$&t_wwl to=$&t_shut
  else
    meas tran vopen max v(wblb) from=$&t_wwl to=$&t_shut
  end
  if vopen * 1e3 gt vbl_open_mv
    let vbl_open_mv = vopen * 1e3
  end
  echo "vnbl_mv = $&vnbl_mv"
  echo "vbl_clamp_mv = $&vbl_clamp_mv"

  * the write's result, once WEN has fallen
  let t_check = t_wen_fall
  if t_check lt t_stop
    let t_check = t_wen_fall + 1n
  end
  meas tran q_after find v(xcol.xr0.Q) at=$&t_check
  meas tran qb_after find v(xcol.xr0.QB) at=$&t_check
  if data eq 0
    let write_errors = write_errors + (q_after gt qb_after)
  else
    let write_errors = write_errors + (q_after lt qb_after)
  end

  * the replica must be charged when the next write's WEN rises
  if $k gt 1
    let t_wen = 0
    meas tran t_wen when v(wen)=$&half rise=1 td=$&t_rise
    if (t_wen gt 0) and (t_wen lt t_next)
      meas tran vrep find v(xctrl.xtiming.wrep) at=$&t_wen
      let pct = 100 * vrep / vmax
      if pct lt rep_wen_pct
        let rep_wen_pct = pct
      end
    else
      echo "Error: write $k raised no WEN in its cycle"
    end
  end
end
echo "write_errors = $&write_errors"
echo "rep_wen_pct = $&rep_wen_pct"
echo "vbl_open_mv = $&vbl_open_mv"

* unselected cells that lost their data
let last = length(time) - 1
let disturbed = 0
let disturbed = disturbed + (v(xcol.xr1.Q)[last] lt v(xcol.xr1.QB)[last])
let disturbed = disturbed + (v(xcol.xr2.Q)[last] lt v(xcol.xr2.QB)[last])
let disturbed = disturbed + (v(xcol.xr3.Q)[last] lt v(xcol.xr3.QB)[last])
let disturbed = disturbed + (v(xcol.xr4.Q)[last] lt v(xcol.xr4.QB)[last])
let disturbed = disturbed + (v(xcol.xr5.Q)[last] lt v(xcol.xr5.QB)[last])
let disturbed = disturbed + (v(xcol.xr6.Q)[last] lt v(xcol.xr6.QB)[last])
let disturbed = disturbed + (v(xcol.xr7.Q)[last] lt v(xcol.xr7.QB)[last])
let disturbed = disturbed + (v(xcol.xr8.Q)[last] gt v(xcol.xr8.QB)[last])
let disturbed = disturbed + (v(xcol.xr9.Q)[last] gt v(xcol.xr9.QB)[last])
let disturbed = disturbed + (v(xcol.xr10.Q)[last] gt v(xcol.xr10.QB)[last])
let disturbed = disturbed + (v(xcol.xr11.Q)[last] gt v(xcol.xr11.QB)[last])
let disturbed = disturbed + (v(xcol.xr12.Q)[last] gt v(xcol.xr12.QB)[last])
let disturbed = disturbed + (v(xcol.xr13.Q)[last] gt v(xcol.xr13.QB)[last])
let disturbed = disturbed + (v(xcol.xr14.Q)[last] gt v(xcol.xr14.QB)[last])
let disturbed = disturbed + (v(xcol.xr15.Q)[last] gt v(xcol.xr15.QB)[last])
echo "disturbed = $&disturbed"
quit
.endc
.end
