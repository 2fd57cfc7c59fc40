Access timing: ctrl, rowdec and rsense
======================================

Every gate on the per-access path is built from ``nfet_01v8`` and ``pfet_01v8``.
At ss, 0 C, 0.9 V the standard-threshold pfet delivers about 2.3 uA/um against
15.2 uA/um for the nfet (``python3 -m appvelt.tables``, 1 um devices at
|Vds| = VDD/2), so every rising edge is the slow one. Gates on the path are
therefore skewed 3:1 to 10:1 towards the pfet, and the flip-flop writes its
slave with nfet stacks only.

Sizing figures
--------------

The figures below come from the project's tables (``build/tables/summary.txt``).
The fan-out-4 inverter of the tables has a 0.84 um pfet and a 0.42 um nfet.

=========== ============= ============= ============== ==============
Corner      FO4 rise (ns) FO4 fall (ns) nfet (uA/um)   pfet (uA/um)
=========== ============= ============= ============== ==============
tt          0.33          0.36          54.7           15.4
ss_cold     1.80          2.03          15.2           2.3
ss_cold 0.8 7.52          5.65          3.7            0.5
sf_cold     1.62          1.78          40.8           1.4
ff_hot      0.14          0.16          113.7          40.7
fs_hot      0.20          0.28          68.4           42.9
=========== ============= ============= ============== ==============

The delay element of ctrl (``ctrl_delay``, two minimum-length inverters
with one gate of load each) takes 2.36 ns at ss_cold, 0.42 ns at tt and
0.18 ns at ff_hot unloaded, and about 2.9 ns at ss_cold with the write taps
attached. The ss_cold to ff_hot ratio of about 13 sets how far apart the
corners of any self-timed interval lie.

ctrl
----

The 22 input flip-flops (``dff``) are clocked by CLK itself. A clock buffer in
front of them would cost about 1.5 ns of the 2 ns clock-to-AQ budget at
ss_cold, so the buffered clock (CK) feeds only the timing gates, and CLK carries
the clock inputs of 26 flip-flops (about 80 um of gate).

``dff`` has a transmission-gate master and a slave that is written by two nfet
stacks (CLK and M, CLK and MB) into a weak cross-coupled pair. Q rises through
a 7.56 um pfet from the falling slave node, and falls at once through a third
nfet stack (CLK and MB) on Q. A transmission-gate slave took 3.3 to 5.6 ns for a
falling Q at ss_cold whatever its sizes, because its rising node must pass a
pfet pass gate in series with a pfet pull-up.

Two of the 22 flip-flops hold the decoded access type instead of CE and WE.
RDD = CE AND NOT WE AND SYNC1 and WRD = CE AND WE AND SYNC1 are formed ahead of
their flip-flops. SYNC1 is the value that RDYS takes at the same edge, so RDQ
and WRQ equal CE_q AND RDYS, and no gate follows clock to Q. RDQ is a ``dffr``
cleared while READY is low. WRQ is a ``ctrl_pulse`` flip-flop whose output
returns low while CLK is low, so that every write cycle starts the sequence from
a rising edge, also in back-to-back writes.

The READY synchroniser is two ``dffr`` (cleared while READY is low) with
D = READY AND NOT STOP. CLK2 is a ``dff`` with an inverter from Q to D.

The replica (``ctrl_replica``) is the slave and output stage of ``dff`` with a
reset pfet in place of the keeper. It is followed by the rowdec address
inverter, one more inverter to restore the edge, the predecode NAND, the line
driver and the gate load of eight row NANDs. Its output is START.

======== ============================================================== =================
Signal   Rises                                                          Falls
======== ============================================================== =================
RWLE     RDQ, START and CK all high                                     CK falls
LAT      same as RWLE, separate driver                                  CK falls
PRE_N    RDQ and CK delayed by one ``ctrl_delay``                       one delay after CK
WEN      WRQ (WS)                                                       tail, 4 gates after WWLE's tap
BST      tap T1 (one delay after WS)                                    tail, 2 gates after WWLE's tap
WWLE     T1 plus two gates, and START                                   tap T5N (4.5 delays)
======== ============================================================== =================

Each of WEN, BST and WWLE is a small NAND and three inverters, the last one four
parallel 6.3/1.26 um inverters, so that the taps of the chain see equal loads.

rowdec
------

Each address bit has a complement inverter (3.36/0.84 um). The two 2-to-4
predecoders are a NAND2 and a 10.08/1.68 um line driver each, into eight row
NAND3 inputs. A row port (``rowdec_port``) is a NAND3 of its two predecode
lines and its own enable (WWLE or RWLE, the enable nfet at the output), then a
10:1 rising stage, a nfet-heavy falling stage and the wordline driver (25.2 um
pfet on WWL, 16.8 um on RWL). A 0.84 um nfet gated by ISO clamps every WWL. The
VDD port carries no device, since only ISO, a VDD-domain signal, reaches the
clamps.

rsense
------

RBL is precharged by a 1.26 um pfet (PRE_N low) and held by a 0.42/1 um
keeper gated by the skewed inverter output. The skewed inverter is 4.2/0.42 um,
so it trips well above mid-rail on a falling RBL. The latch is transparent while
LAT is high. The output stage is a NOR of the latch output and ISO on VDD with
the ISO pfet at the top, so that Q is held low with no current from VDD while
ISO is high and VDDP is down.

Ports
-----

=========== ==============================================================================
Subcircuit  Ports
=========== ==============================================================================
ctrl        CLK CE WE A0 A1 A2 A3 D0 ... D15 READY STOP AQ0 ... AQ3 DQ0 ... DQ15 WWLE RWLE
            WEN BST PRE_N LAT CLK2 RDYS VDDP VSS
rowdec      A0 A1 A2 A3 WWLE RWLE ISO WWL0 ... WWL15 RWL0 ... RWL15 VDDP VDD VSS
rsense      RBL PRE_N LAT ISO Q VDDP VDD VSS
dff         D CLK Q VDDP VSS
dffr        D CLK CLRN Q VDDP VSS (Q low while CLRN is low)
=========== ==============================================================================

Results
-------

Every figure in this section is from the schematic. The clock-to-Q table is from ``signoff sim`` of
benches/clk2q.sp and matches the sign-off run in README.md. The block testbench below was a
working deck outside the project, which is not kept, so its figures are a record of the first cut; the
whole-macro figures of the sign-off run in README.md supersede them.

The clock-to-Q bench (``benches/clk2q.sp``) loads every flip-flop with 10 fF
and takes the worse of the rising and falling Q. Fan-out 4 is one inverter
driving four copies of itself, driven by a copy.

=============================== ====== ============ ============ ============ ============
Figure                          tt     ss_cold 0.9  sf_cold 0.9  ss_cold 0.8  sf_cold 0.8
=============================== ====== ============ ============ ============ ============
own_clk2q_ns                    0.52   1.47         1.26         5.43         5.10
dfxtp_clk2q_ns                  2.61   52.1         59.9         264          304
dfrtp_clk2q_ns                  2.36   44.4         52.9         227          271
inv_fo4_rise_ns                 0.60   11.4         14.5         56.8         76.2
own_inv_fo4_rise_ns             0.27   1.22         1.61         4.57         7.14
=============================== ====== ============ ============ ============ ============

The dfxtp_1 figure is its rising Q into 10 fF. Its falling Q takes 24.5 ns at
ss_cold, 0.9 V.

A block testbench with ctrl, rowdec, two rsense on 16 real cells each and
capacitors for the other columns gave the figures below, in ns from CLK rise
at 50 % (write at the second edge, reads of row 10 and row 5).

=================================== ====== ========
Step                                tt     ss_cold
=================================== ====== ========
CLK to AQ                           1.00   2.28
AQ to predecode line                0.54   3.10
WEN rise                            1.99   8.96
BST rise                            2.76   13.2
WWLE rise                           3.15   15.3
WWLE to WWL 90 %                    0.75   4.64
WWLE fall (write pulse)             4.65   24.6
BST fall                            5.09   26.8
WEN fall                            5.45   28.8
RWLE rise                           1.98   8.91
RWLE to RWL 90 %                    0.75   4.65
RWL 90 % to latch output            2.2    15.1
CLK to Q, rising                    5.22   31.0
LAT fall after CLK fall             2.73   13.1
PRE_N fall after CLK fall           3.06   not measured
=================================== ====== ========

At tt the order WEN, BST, WWLE, then WWLE, BST and WEN falling holds, the
write pulse is 1.5 ns, reads return the stored bits and a read never raises
WWL (4 uV peak) nor a write RWL (2 uV peak). The last AQ edge leads WWLE by
2.15 ns and RWLE by 0.98 ns at tt, and by 13.0 and 6.6 ns at ss_cold.

At ff_hot the same testbench keeps the order (WEN 0.98, BST 1.32, WWLE 1.47,
WWLE falling 2.11, BST 2.31 and WEN 2.46 ns after CLK rise), the write pulse is
0.64 ns, WWL reaches 90 % 0.32 ns after WWLE and Q is valid 2.2 ns after CLK
rise. PRE_N rises 0.05 ns after RWLE at ff_hot and 0.19 ns after it at tt, and
at both corners before RWL reaches 90 %.

Known failures
--------------

The write sequence does not fit in the clock-high phase at ss_cold. WEN falls
28.8 ns after CLK rise, 3.6 ns after CLK fall, because each driver adds about
4 ns on its rising edge and the tail gaps are gate pairs of about 1.3 ns each.
The fix is a faster driver taper and a shorter WEN to BST interval, which is
5.5 ns where 3 ns is enough.

The read path at ss_cold misses its budgets. The skewed inverter, latch and
output stage take 15 ns after RWL, against 2.5 ns, and LAT stays open 13 ns
after CLK fall because its off edge goes through a minimum pfet. The stored
bit still reaches Q in the block testbench.

The wordline drivers reach 90 % 4.6 ns after the enable at ss_cold against
1.5 ns, and 0.75 ns at tt.

The gap from the last AQ edge to RWLE is 0.98 ns at tt, just short of 1 ns, and
cannot reach 1 ns at ff_hot with delays that scale with the corner,
because 1 ns at ff_hot is about 13 ns at ss_cold. It was not measured at
ff_hot, sf_cold or fs_hot.
