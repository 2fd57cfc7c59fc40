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
* two short cycles with CE low load the ready synchroniser, then row 0 is written at 55, 105, 155 and 205 ns
vsupply supply 0 {vdd}
rsupply supply vdd 1
vclk clk_s 0 pwl(0 0 5n 0 5.5n {vdd} 17.5n {vdd} 18n 0 30n 0 30.5n {vdd} 42.5n {vdd} 43n 0 55n 0 55.5n {vdd} 80n {vdd} 80.5n 0 105n 0 105.5n {vdd} 130n {vdd} 130.5n 0 155n 0 155.5n {vdd} 180n {vdd} 180.5n 0 205n 0 205.5n {vdd} 230n {vdd} 230.5n 0)
rclk clk_s clk 1k
cclk clk 0 10f
vce ce_s 0 pwl(0 0 45n 0 45.5n {vdd})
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
* data 0, 1, 0, 1, changed in the middle of each low phase
vd0 d0_s 0 pwl(0 0 92n 0 92.5n {vdd} 142n {vdd} 142.5n 0 192n 0 192.5n {vdd})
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

* column under test
xcol dq0 wen bst wbl wblb neg rbl wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd vddp 0 column
xcolwires wbl wblb neg rbl 0 colwires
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

.control
save wbl wblb neg bst wwl0 vddp supply xcol.xnbl.bstn xcol.xr0.Q xcol.xr0.QB xcol.xr1.Q xcol.xr1.QB xcol.xr2.Q xcol.xr2.QB xcol.xr3.Q xcol.xr3.QB xcol.xr4.Q xcol.xr4.QB xcol.xr5.Q xcol.xr5.QB xcol.xr6.Q xcol.xr6.QB xcol.xr7.Q xcol.xr7.QB xcol.xr8.Q xcol.xr8.QB xcol.xr9.Q xcol.xr9.QB xcol.xr10.Q xcol.xr10.QB xcol.xr11.Q xcol.xr11.QB xcol.xr12.Q xcol.xr12.QB xcol.xr13.Q xcol.xr13.QB xcol.xr14.Q xcol.xr14.QB xcol.xr15.Q xcol.xr15.QB
tran 50p 270n 50n
let half = 0.5 * v(supply)[0]
let high = 0.9 * v(supply)[0]

* one set of figures per write
* a write whose BST or WWL edge is missing is scored from the first write to the end of the run
let t_write = 51n
let t_stop = time[length(time) - 1]
* writes 1 and 3 drive WBL low
foreach k 1 3
  let t_bst = 0
  let t_open = 0
  let t_end = 0
  meas tran t_bst when v(bst)=$&half rise=$k td=50n
  meas tran t_open when v(xcol.xnbl.bstn)=$&half fall=$k td=50n
  meas tran t_end when v(wwl0)=$&high fall=$k td=50n
  if t_bst eq 0
    let t_bst = t_write
  end
  if t_open eq 0
    let t_open = t_bst
  end
  if t_end le t_bst
    let t_end = t_stop
  end
  let t_bst1 = t_bst + 1n
  meas tran vlow min v(wbl) from=$&t_bst to=$&t_end
  meas tran vclamp find v(wbl) at=$&t_open
  meas tran vbst1 find v(neg) at=$&t_bst1
  meas tran vend find v(neg) at=$&t_end
  let vnbl_mv = vlow * 1e3
  let vbl_clamp_mv = vclamp * 1e3
  let vneg_bst1_mv = vbst1 * 1e3
  let vneg_end_mv = vend * 1e3
  echo "vnbl_mv = $&vnbl_mv"
  echo "vbl_clamp_mv = $&vbl_clamp_mv"
  echo "vneg_bst1_mv = $&vneg_bst1_mv"
  echo "vneg_end_mv = $&vneg_end_mv"
end

* writes 2 and 4 drive WBLB low
foreach k 2 4
  let t_bst = 0
  let t_open = 0
  let t_end = 0
  meas tran t_bst when v(bst)=$&half rise=$k td=50n
  meas tran t_open when v(xcol.xnbl.bstn)=$&half fall=$k td=50n
  meas tran t_end when v(wwl0)=$&high fall=$k td=50n
  if t_bst eq 0
    let t_bst = t_write
  end
  if t_open eq 0
    let t_open = t_bst
  end
  if t_end le t_bst
    let t_end = t_stop
  end
  let t_bst1 = t_bst + 1n
  meas tran vlow min v(wblb) from=$&t_bst to=$&t_end
  meas tran vclamp find v(wblb) at=$&t_open
  meas tran vbst1 find v(neg) at=$&t_bst1
  meas tran vend find v(neg) at=$&t_end
  let vnbl_mv = vlow * 1e3
  let vbl_clamp_mv = vclamp * 1e3
  let vneg_bst1_mv = vbst1 * 1e3
  let vneg_end_mv = vend * 1e3
  echo "vnbl_mv = $&vnbl_mv"
  echo "vbl_clamp_mv = $&vbl_clamp_mv"
  echo "vneg_bst1_mv = $&vneg_bst1_mv"
  echo "vneg_end_mv = $&vneg_end_mv"
end

* unselected cells that lost their data, and row 0 holding the last write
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
let row0_ok = v(xcol.xr0.Q)[last] gt v(xcol.xr0.QB)[last]
echo "disturbed = $&disturbed"
echo "row0_written = $&row0_ok"
quit
.endc
.end
