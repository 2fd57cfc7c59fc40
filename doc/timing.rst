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
RDD = CE AND NOT WE AND SYNC and WRD = CE AND WE AND SYNC are formed ahead of
their flip-flops, so no gate follows clock to Q. SYNC is the READY synchroniser's
flip-flop, and seq shows the same value to the host as RDY, so a CLK rise takes
an access exactly when RDY is high at that rise. RDQ is a ``dffr``
cleared while READY is low. WRQ is a ``ctrl_pulse`` flip-flop whose output
returns low while CLK is low, so that every write cycle starts the sequence from
a rising edge, also in back-to-back writes. It is also cleared while READY is low
(an nfet on its master node and a pfet on its output stage's input), because VDDP
can come up inside a CLK-high phase, where nothing else resets it.

The READY synchroniser is two ``dffr`` (cleared while READY is low) with
D = READY AND NOT STOP. CLK2 is a ``dff`` with an inverter from Q to D.

Two replicas tell the read and write enables that the address is decoded. START, for the write
sequence, is the slave and output stage of ``dff`` with a reset pfet (``ctrl_replica``), followed by
the rowdec address inverter, one more inverter to restore the edge, the predecode NAND, the line driver
and the gate load of eight row NANDs. RSTART, for RWLE and LAT, is the same flip-flop replica driving
an RC of the kit's poly resistor (res_high_po, w 0.35 um, l 20 um, about 20 kOhm) and a 5 x 5 um
cap_mim_m3_1 (about 50 fF), detected by a 10.08/0.84 um inverter. The resistor and capacitor move by
about +27 and -24 % over the corners, where a gate chain moves by 13 times, so RSTART can hold RWLE
1 ns behind the last address edge at ff_hot without costing the read at ss_cold.

Read enables
~~~~~~~~~~~~

======== ============================================================== =================
Signal   Rises                                                          Falls
======== ============================================================== =================
RWLE     RDQ, RSTART and CK all high                                    CK falls
LAT      same as RWLE, separate driver                                  CK falls
PRE_N    RDQ and CK delayed by one ``ctrl_delay``                       one delay after CK
======== ============================================================== =================

The off edges of RWLE, LAT and PRE_N are pfet edges. Each NAND gives its clock input a wide pfet of its
own (8.4 um for RWLE, 6.3 um for LAT and PRE_N), and the clock buffer is 7.56/2.52 um, so RWLE's
drivers turn off within about 2.5 ns of CK at sf_cold.

Write sequence
~~~~~~~~~~~~~~

Every step of a write starts from the completion of the step before, seen on a replica or on the net.

1. WRQ sets write active (``ctrl_wact``, one complex gate held by its own output) once the bitline
   replica is charged (RRDY). Write active drives WEN through four 6.3/2.52 um inverters.
2. The bitline replica (``ctrl_wrep``) is exactly the write driver's gate path and output nfet (1.0 um)
   in series with the clamp (2.0 um, gate at VDDP), into the load of four bitlines: 64 pass-gate drains
   as one 26.88 um off nfet and 4 x 13.2 fF of wire as a 4.95 x 4.95 um MIM capacitor, from the drawn
   column's extraction. Its detector is a low-threshold 2.52/0.35 um pfet (pfet_01v8_lvt) over a
   4.2 um nfet, followed by two light stages, and it trips with the replica at about 37 % of VDDP at
   ss_cold. A standard 1.26 um pfet there tripped only with the replica at 3 % of VDDP, 5 ns later.
   A 6.3 um pfet gated by WEN restores the replica after the write, and a 4.2/0.42 um inverter gives
   RRDY once it is charged again.
3. BST rises from the replica's detector (a NAND3 into four 6.3/2.52 um inverters). WWLE rises two
   gates after a light copy of BST (one 2.52/0.84 um inverter from the NAND3), from ``ctrl_wwl``, which
   is held by its own output, so that a short overlap of its inputs cannot pass without a wordline.
   The address term of ``ctrl_wwl`` is DEC, which START sets and the next CLK rise clears (an AOI21
   latch on CKN). START itself falls soon after CLK falls, and a write whose BST came later lost its
   wordline.
4. The replica wordline (``ctrl_wlrep``) is a ``rowdec_port`` with the load of a whole row (32 pass-gate
   gates and 12 fF of wire). Its rise starts the pulse timer, one ``ctrl_delay`` into an OAI21 latch. At
   fs, 0 °C, where the cell is slowest to write against the gate delays, the gates from the replica
   wordline to the wordline's fall already hold the wordline about 12 ns.
5. The timer clears WWLE. When the replica wordline's 1.68/8.4 um detector sees it low, BST falls, and
   WEN falls two gates later, so no bitline returns to VDDP while a wordline is open. The end is armed
   by the timer, which starts only once the replica wordline is up.

Input timing
~~~~~~~~~~~~

Every input is sampled at the CLK rise by a flip-flop clocked by CLK itself. A and D pass the
always-on input gate (``aon_input``) on their way to a ``dff``. CE and WE are decoded ahead of their
flip-flops, so their setup includes the decode: WRD into the ``ctrl_pulse`` flip-flop WRQ, and RDD into
the ``dffr`` flip-flop RDQ.

The input path of the write flip-flop (``ctrl_pulse``) has a 0.84/3.36 um master pass gate and a
decode whose output inverter is 10.08/0.42 um, so the setup time is 4.56 ns at ss_cold and 4.96 ns at
sf_cold with the READY clear (``signoff sim`` of benches/clk2q.sp, schematic; 4.16 and 4.56 ns before
the clear was added).

The read decode has the write decode's sizes (a 5.04/2.52 um NAND3 into a 10.08/1.26 um inverter),
and WE reaches the NAND3 through a 6.3/0.84 um inverter. ``dffr`` is ``dff`` with a clear. Its set
stack takes the master node M and its reset stack MB, one inverter later. While CLRN is low a 0.84 um
nfet pulls M low over the keeper and a 1.26 um nfet pulls the slave's XB low, so Q is low in either
clock phase. D is low whenever CLRN is low in both uses (RDD contains SYNC, and the synchroniser's D
contains READY), so the clear never fights the master's pass gate. The first ``dffr`` cleared
through a NAND2 in place of M's inverter and set the slave from MF, two gates after M.

The input benches (benches/inputs.sp for the A, D and write paths, benches/read_inputs.sp for the read
decode, both typed out by scripts/input_bench.py) hold a copy of each input path for every step of its
input edge against CLK. The two parts are separate decks, because one deck with both held about 4.7 GB,
more than a whole-macro run. The read copies are the lines XDE0 to XDE3 of
``ctrl_timing`` with their sizes, read from spice/ctrl.sp by the script, with SYNC and READY high,
and RDQ loaded with 10 fF. The setup of a rising RDQ is the shortest lead from which every longer lead
still gives a clock-to-Q within 10 % of that of the longest lead. A falling CE is swept from 10 ns before
to 1 ns after the rise, and the setup of the fall is the earliest fall after which every later one still
leaves the read taken, negated. Every read copy must start with RDQ at its defined level after a
first clock at 4 ns, the longest lead must take the read, a CE or WE edge 1 ns after the rise must not
pass, and the earliest CE fall must drop the read while the latest keeps it. A copy that fails a check
stops the run with no figure.

The read figures below are from ``signoff sim signoff/appvelt.toml inputs`` on the schematic, one
corner a run, on commit 5a75846, where one deck still held both parts. The rows of the A, D and write
paths gave the figures of the CI run of commit 162fc7a again. Near 5 ns the read leads are 0.25 ns apart
(0.5 ns between 5.5 and 7.5 ns), so a rising setup is given to that step and may be up to one step
shorter. At ff_hot the rising leads nearest the rise are 1 ns after it and 2 ns before it, so the
setups there only show that a 2 ns lead is enough.

=============================== ======= ============ ============ ============
Figure                          Limit   ss_cold 0.9  sf_cold 0.9  ff_hot 1.1
=============================== ======= ============ ============ ============
read_ce_setup_ns                5       5.13         5.38         2.16
read_we_setup_ns                5       6.63         7.13         2.15
read_ce_fall_setup_ns           5       3.61         4.11         0.13
read_ce_hold_ns                 none    -3.61        -4.11        -0.13
=============================== ======= ============ ============ ============

With the first ``dffr`` and 0.84 um decode gates, the same bench with 0.5 ns steps, run by ngspice
with signoff's ss_cold and sf_cold model headers, found no CE rise setup within its longest lead of
8.5 ns at either corner, and a CE fall setup of 6.68 ns at ss_cold and 4.68 ns at sf_cold.

rowdec
------

Each address bit has a complement inverter (3.36/0.84 um). The two 2-to-4 predecoders are a NAND2
(3.36/2.52 um) and a 10.08/1.68 um line driver each, into eight row NAND3 inputs. A row port
(``rowdec_port``) is a NAND3 of its two predecode lines and its own enable (WWLE or RWLE, the enable
nfet at the output and a 2.52 um enable pfet, which ends the pulse), then a 4.2/1.26 um rising stage,
an 8.4/2.52 um falling stage whose pfet lifts the driver gate in about 1.5 ns at sf_cold, and the
wordline driver (25.2 um pfet on WWL, 16.8 um on RWL, 3.36 um nfet). A 0.84 um nfet gated by ISO clamps
every WWL.

rsense
------

RBL is precharged by a 1.26 um pfet (PRE_N low) and held by a 0.42/1 um keeper gated by the skewed
inverter output. The skewed inverter is a low-threshold 4.2/0.35 um pfet (pfet_01v8_lvt) over a
0.42/0.3 um nfet, so it trips well above mid-rail on a falling RBL at every corner; with a standard
pfet the two thresholds exceed the 0.9 V supply at ss_cold and it tripped only with RBL near 0.2 V. The latch is transparent while LAT is high, and a 0.84 um nfet
clears it while ISO is high, so that it leaves power-down holding 0. The output stage is a NOR of the
latch output and ISO on VDD with 12.6 um series pfets and the ISO pfet at the top, so that Q is held low
with no current from VDD while ISO is high and VDDP is down.

Ports
-----

=========== ==============================================================================
Subcircuit  Ports
=========== ==============================================================================
ctrl        CLK CE WE A0 A1 A2 A3 D0 ... D15 READY STOP AQ0 ... AQ3 DQ0 ... DQ15 WWLE RWLE
            WEN BST PRE_N LAT CLK2 SYNC VDDP VSS
rowdec      A0 A1 A2 A3 WWLE RWLE ISO WWL0 ... WWL15 RWL0 ... RWL15 VDDP VDD VSS
rsense      RBL PRE_N LAT ISO Q VDDP VDD VSS
dff         D CLK Q VDDP VSS
dffr        D CLK CLRN Q VDDP VSS (Q low while CLRN is low)
=========== ==============================================================================

Results
-------

Every figure in this section is from the schematic. The clock-to-Q table is from ``signoff sim`` of
benches/clk2q.sp and matches the sign-off run in README.md.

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

The 0.8 V columns are from ``signoff sim`` at 0.8 V. The same bench run by ``make characterize``
(benches/characterize.toml) on commit 5823978 gave no figure at 0.8 V at either corner: the
reference copy of the WRQ setup sweep never raised WRQ, so its measure t_ref failed and ngspice voided
the run, with every figure of the deck.

Whole-macro figures
~~~~~~~~~~~~~~~~~~~

The checkerboard figures below are from ``signoff sim`` of benches/checkerboard.sp on the schematic,
before the closed-loop write sequence was merged (its own runs are in the design review). At ss_cold,
0.9 V, WWL falls below 10 % 6.3 to 6.4 ns after WWLE falls (7.0 ns at sf_cold), and CLK fall to RWL
below 10 % is 13.0 ns at ss_cold and 14.1 ns at sf_cold.

=============================== ============ ============ ============ ======
Figure                          ss_cold 0.9  sf_cold 0.9  ff_hot 1.1   tt 1.0
=============================== ============ ============ ============ ======
t_access_ns                     33.85        24.62        3.21         7.28
latch_margin_ns                 2.31         12.94        22.96        20.09
aq_gap_ns                       8.11         7.61         0.94         2.50
rwl_write_peak_pct              0.029        0.070        0.080        0.076
wwl_read_peak_pct               0.012        0.015        0.043        0.021
=============================== ============ ============ ============ ======

The same figures on the drawn column (``signoff sim`` of benches/checkerboard.sp, one corner a run, on
commit 835e392: the periphery's schematic with the extracted column, which signoff labels schematic
because most cells are). The read access is given only where no bit was wrong; the measurement of
that commit still printed a figure from the correct bits, shown in brackets.

=============================== ============ ============ ============ ============ ======
Figure                          ss_cold 0.9  sf_cold 0.9  fs_hot 0.9   ff_hot 1.1   tt 1.0
=============================== ============ ============ ============ ============ ======
errors (read, write)            128, 128     0, 128       0, 216       0, 0         0, 0
accesses with no enable         32           32           0            0            0
t_access_ns                     none         (26.44)      (18.75)      3.52         7.91
latch_margin_ns                 -17.71       10.93        9.88         22.69        19.33
aq_gap_ns                       8.10         7.68         1.12         0.97         2.42
rwl_write_peak_pct              0.18         0.10         0.85         0.80         0.46
wwl_read_peak_pct               0.18         0.09         0.89         0.78         0.58
=============================== ============ ============ ============ ============ ======

The figures of commit 511aa45 (low-threshold sense pfet, RSTART's resistor at 20 um) are in the
README's per-corner table, from the CI run of that commit.

Known failures
--------------

With a standard-threshold sense pfet, at ss_cold, 0.9 V on the drawn column no read brought its bit
to the latch before LAT fell: RWL opened 17 ns after CLK rise and the latch input rose to at most
0.10 V by LAT's fall at 32.3 ns. The read path was sized with 7 fF of estimated read-bitline wiring,
where it had 2.3 ns of margin; the drawn read bitline carries 14.9 fF. The low-threshold sense pfet
reads there with a latch margin of 3.15 ns (doc/design_notes.rst, Read path).

At fs_hot, 0.9 V writes fail a whole row at a time: the written cell and its fast pull-up lift the
floating low bitline from -150 to +130 mV within the 5 ns wordline, and the cell returns to its old
value (doc/design_notes.rst).

The whole write does not fit its 40 ns budget at ss_cold. Measured at nominal ss_cold, 0.9 V on the
column bench, CLK to WEN takes 5.7 ns, WEN to the replica's trip 13.4 ns, the trip to BST 4.1 ns, BST to
WWL at 90 % 8.2 ns, WWL to the timer's end 8.5 ns, the timer to the wordline's fall 18.7 ns (about 15 ns
of it rowdec's old off path, which is now about 6.4 ns), the wordline's fall to BST's fall 10.8 ns and
BST to WEN falling 4.3 ns; CLK rise to WEN's fall takes 64.7 to at least 82.7 ns over the 200 samples
of the wm run (commit 835e392). With the low-threshold replica detector and the light copy of BST the
nominal write takes 61.5 ns at ss_cold and 60.2 ns at sf_cold, 0.9 V, and 59.9 to 69.6 ns over the first
30 samples at ss_cold (``signoff sim`` of benches/wm.sp, schematic, doc/design_notes.rst). A write then
still runs past the next CLK rise, and the second of two back-to-back writes is not taken at ss_cold and
sf_cold, 0.9 V.

aq_gap was 0.97 ns at ff_hot, 1.1 V, in reads, from RSTART's RC of 15 um of res_high_po; the writes
gave 2.49 ns there on the drawn column (0.94 ns before the closed-loop write sequence was merged). With
20 um the reads give 1.19 ns there and the latch margin at ss_cold, 0.9 V is 3.15 ns
(doc/design_notes.rst, Read path).

A read taken on a rising CE needs 5.13 ns of setup at ss_cold and 5.38 ns at sf_cold, and a read
after a write needs 6.63 and 7.13 ns from the WE fall, against the 5 ns setup step of the access budget
(benches/read_inputs.sp, which gives the same figures at ss_cold as the single deck of commit 5a75846
that first held both parts). Both edges
reach the flip-flop through pfet pull-ups (RDD, then the master node through the pass pfet), and WE
passes one gate more. The CE fall, which needs only nfet pull-downs past the decode's NAND3, meets the
limit. A transient of the decode and flip-flop alone (schematic, leads in 0.5 ns steps) with a
clocked-inverter master in ``dffr``, whose rising D pulls the master's complement down through nfets,
took a CE rise 4.0 to 4.5 ns ahead at both slow corners, but then a CE fall needed more than 6 ns,
because the master's complement rises through two pfets in series. A decode of a NAND2 into a NOR2
was slower for CE than the NAND3. With the earlier 0.84 um decode gates no CE rise within 8.5 ns was
taken at either slow corner. Registering CE and WE in plain flip-flops and decoding after them, where
RWLE already waits for RSTART, is the remaining candidate and was not tried.

The read access is 33.9 ns at ss_cold against the 10 ns stretch row. RWL to the skewed inverter's output
alone takes about 12 ns, because its pfet waits for RBL to fall below VDDP minus the pfet threshold.
