Sequencer logic
===============

seq (``rtl/seq.sv``) is the always-on sequencer on VDD. It samples PD, steps the macro into power-down
(STOP, then ISO, then SLEEP) and builds RDY for the host. Four flip-flops form a shift register clocked
directly by ctrl's CLK2, which stops once SLEEP has discharged VDDP. The flip-flops are cleared
asynchronously while PD or RST_N is low, and every blocking output is gated by PD, so a fall of PD
removes STOP, ISO's entry term and SLEEP at once.

Ports
-----

=========== ========= ==========================================================================
Port        Direction Function
=========== ========= ==========================================================================
CLK2        input     ctrl's CLK/4 on VDDP, 200 ns period, low while VDDP is down
PD          input     power-down request, asynchronous
RST_N       input     asynchronous reset, active low
READY       input     the header's rail detector, high once VDDP is near VDD and SLEEP is low
SYNC        input     ctrl's first synchroniser flip-flop, loaded at CLK rise with READY and not
                      STOP and cleared while READY is low
STOP        output    stops ctrl from taking accesses
ISO         output    clamps every WWL low and isolates Q
SLEEP       output    opens the header and discharges VDDP
RDY         output    high at a CLK rise exactly when that rise takes an access
=========== ========= ==========================================================================

States and outputs
------------------

The step register holds steps 1 to 4, each set one CLK2 rise after the one before. Step 1 is the PD
synchroniser.

=============================== ======== ====== ============ ======= ==================
State                           Steps    STOP   ISO          SLEEP   RDY
=============================== ======== ====== ============ ======= ==================
running                         none     0      0            0       SYNC
PD sampled                      1        0      0            0       SYNC
stop                            1 and 2  1      0            0       SYNC, 0 after the
                                                                     next CLK rise
isolated                        1 to 3   1      1            0       0
asleep                          1 to 4   1      1            1       0
waking (PD low, READY low)      none     0      1            0       0
reset (RST_N low)               none     1      not READY    0       0
=============================== ======== ====== ============ ======= ==================

======= ===========================================
Output  Function
======= ===========================================
STOP    (PD and step 2) or not RST_N
ISO     (PD and step 3) or not READY
SLEEP   PD and step 4
RDY     SYNC and not ISO and RST_N
======= ===========================================

Host rule
---------

An access presented at a CLK rise is taken exactly when RDY is high at that rise. ctrl takes an access
at a rise when SYNC was high just before it, and RDY is SYNC gated by ISO and RST_N, so RDY falls in
the CLK period before the first refused rise and rises in the period before the first taken one. ISO
never rises while SYNC is high, because SYNC falls one CLK rise after STOP and ISO follows STOP by a
whole CLK2 period.

RST_N also raises STOP, so ctrl stops taking accesses while RDY is held low. RST_N is asynchronous to
CLK, so the one CLK rise that follows its fall can still take an access while RDY is already low. From
the next rise on, SYNC is low.

Clock and mapping
-----------------

CLK2 is not gated inside seq. After SLEEP rises, CLK2 runs on with a falling swing until VDDP has
discharged, but by then every step holds 1 and takes 1, so these edges cannot change the state. While PD
or RST_N is low the clear holds every step at 0 whatever CLK2 does. A gate would therefore act only while
SLEEP is high, and the nor2b_1 gate that was used before reached only 0.58 V (ss_cold) and 0.43 V
(sf_cold) in a 50 ns high phase at 0.9 V.

``scripts/seq.ys`` maps the flip-flops to dfrtp_1 and the logic to nand and inv cells of drive 2 and up.
The small inner stage of an and cell rises slowly at 0.9 V on the slow corners. With and4_1 for RDY, RDY
fell 44 ns (ss_cold) and 70 ns (sf_cold) after SYNC, while the host samples RDY 50 ns after the CLK
rise that loads SYNC. The mapped netlist holds 14 cells.

======== ===== ================================
Cell     Count Function
======== ===== ================================
dfrtp_1  4     step register
nand2_2  6     STOP, ISO, SLEEP and the clear
nand4_2  1     RDY
inv_2    3     RDY, SLEEP and the clear
======== ===== ================================

Testbenches
-----------

The three benches are command benches of ``signoff/appvelt.toml``. None of them depends on a process
corner, so their rows are read at tt.

seqbench
~~~~~~~~

``tests/seq/seqbench.sh`` builds ``tests/seq/seq_tb.sv`` with Verilator (``--binary --timing``) around
the behavioural core model ``tests/seq/core.sv``. The model runs CLK at 20 MHz and holds these
values, which are the model's own and not measured ones:

======================================== ======================================================
Model element                            Behaviour
======================================== ======================================================
VDDP                                     0 to VDD in 40 ns while SLEEP is low, VDD to 0 in
                                         333 ns while SLEEP is high
READY                                    set at 95 % of VDD while SLEEP is low, cleared by SLEEP
CLK2                                     CLK/4 (100 ns high, 100 ns low) from a two-bit divider
                                         that changes 1 ns after CLK rise, cleared and held low
                                         below 50 % of VDD
SYNC                                     changes 1 ns after CLK rise, held low below 50 % of VDD
access                                   taken at a CLK rise when the host requests one, SYNC
                                         was high and VDDP is above 50 %
======================================== ======================================================

The host requests an access at every rise. The bench checks the following and counts each failed
check in ``failures``.

* At every CLK rise an access is taken exactly when RDY was high, except at the first rise after RST_N
  falls, and never while ISO is high.
* At every nanosecond ISO is high while READY is low, ISO is high while SLEEP is high, STOP is high
  while ISO is high with READY high, RDY is low while RST_N is low, SLEEP is low while PD is low and
  ISO stays low during a taken access.
* On entry, STOP, ISO and SLEEP rise in that order one CLK2 period apart, RDY falls before ISO
  rises, VDDP discharges, CLK2 stops and no access is taken while down. After PD falls, SLEEP falls at
  once, READY rises, ISO falls after READY and the held access is taken after ISO falls, within 200 ns.
* PD pulses of 2 to 2998 ns in 7 ns steps (429 pulses) each end in a taken access within 400 ns of the
  PD fall with STOP, ISO and SLEEP low. The longest pulses run well past a full entry, which takes up
  to 800 ns to SLEEP and about 170 ns more until CLK2 stops.
* A full power-down followed by PD low for 1 to 794 ns in 13 ns steps and a second entry, which must
  reach SLEEP again and then wake.
* PD falling 60 ns after STOP, 60 ns after ISO, 5 ns after SLEEP and while VDDP is discharging.
* 5 ns PD pulses at twelve positions, ten of them within a few nanoseconds of a CLK2 rise and two
  40 ns and 100 ns later (high phase and fall), which must neither raise STOP nor lower RDY.
* RST_N held low for 251 ns in each of the states running, stop, isolated, asleep, down, charging and
  READY high before SYNC, with PD low or high afterwards, so that CLK2 rises at least once in reset
  with PD at its final value. In reset RDY and SLEEP are low, STOP is high and ISO follows READY. With
  PD high after the reset, entry restarts from step 1.

Each scenario first checks that it reached the state it meant to test, and counts a failure otherwise.
A build error, a crash or a run that ends without the ``failures`` line exits non-zero.

seqreset
~~~~~~~~

``tests/seq/seqreset.sh`` runs ``tests/seq/seq_reset_tb.sv`` in Icarus (``iverilog -g2012``). It
instantiates seq 24 times, once for each combination of PD, READY and SYNC at 0 or 1 with CLK2 held
low, held high or running at 100 ns. The flip-flops start unknown, and the test fails unless some
output is unknown before reset. RST_N is then held low for 201 ns and released, and the outputs are
sampled 1 ns and 201 ns into the reset and at 9 points up to 201 ns after release. Every X or Z on
an output at a sample counts in ``unknown_outputs``. A missing tool or a failed compile exits non-zero.

seqflow
~~~~~~~

``scripts/seqflow.sh`` copies the RTL, ``scripts/seqflow/config.mk``, ``scripts/seqflow/seq.sdc`` and
``scripts/seqflow/sta.tcl`` into its run folder (``build/seqflow/orfs`` when run by hand) and runs the
stock OpenROAD flow in ``$FLOW_HOME`` (platform sky130hd) there up to its finish stage. The flow's own
LVS target fails as installed, so it is not run. The flow repairs both corners (``CORNERS = slow fast``,
hold margin 0.2 ns) on an 80 by 80 um die. The SDC still constrains CLK2 as a 100 ns clock, which is
stricter than the 200 ns period that CLK2 runs at. Its edges fall on every CLK rise, so the SYNC and
RDY constraints below cover each rise. The routed design is then timed in OpenROAD once at
ss_n40C_1v28 and once at ff_n40C_1v95, each with only its own Liberty loaded, with OpenRCX parasitics and a derate of 0.95
early and 1.05 late. ``route_violations`` is the detailed router's final count, which must agree with
``5_route_drc.rpt``.

====================== ====================== ===============================================
Ports                  Constraint             Reason
====================== ====================== ===============================================
CLK2                   clock, 100 ns          stricter than ctrl's CLK/4 (200 ns)
SYNC                   0.5 to 5 ns after      ctrl loads SYNC at every CLK rise, which is either
                       either CLK2 edge       edge of the 100 ns clock
PD, RST_N, READY       false path             asynchronous to CLK2, and step 1 synchronises PD
STOP                   5 ns before the CLK2   ctrl's synchroniser samples it at the next CLK
                       fall                   rise
ISO, SLEEP             10 ns before the next  the next entry step
                       CLK2 rise
RDY                    5 ns before either     the host samples it at every CLK rise
                       CLK2 edge
====================== ====================== ===============================================

Results
-------

The figures come from ``bash tests/seq/seqbench.sh``, ``bash tests/seq/seqreset.sh`` and
``bash scripts/seqflow.sh`` on the RTL described here, the same commands that the command benches run.

========================================= =========== =====================================
Figure                                    Value       Limit
========================================= =========== =====================================
seqbench failures                         0           0 (5,295,805 checks)
seqbench wake-up in the model             114.7 ns    none
seqreset unknown_outputs                  0           0 (33 unknown before reset)
seqflow setup slack, ss_n40C_1v28         34.60 ns    at least 0
seqflow setup slack, ff_n40C_1v95         43.46 ns    at least 0
seqflow hold slack, ss_n40C_1v28          7.08 ns     at least 0
seqflow hold slack, ff_n40C_1v95          0.38 ns     at least 0
seqflow route violations                  0           0
========================================= =========== =====================================

The wake-up in the model runs from PD fall to the first taken access with the model's own timing. The
flow takes about a minute. With the planted fault ``tests/faults/iso_early.patch`` (the not READY
term of ISO left out) seqbench reports 14,815 failed checks, starting with ISO low while READY is low
at the exit of the first power-down.

Timing at 0.9 V
---------------

The kit's sky130_fd_sc_hd Liberty exists only from 1.28 V up, so the flow's slacks say nothing about
seq at the macro's 0.9 to 1.1 V. seq's timing there comes from transistor runs of the mapped netlist
``build/seq/seq.sp``, whose hd cells are extracted from the kit's layouts.

The figures below come from working decks of seq alone, which are not kept. CLK2 came from ctrl's output
inverter (wp=2.52, wn=0.84) on VDD, PD, RST_N, READY and SYNC came through 1 kohm and 10 fF, and the
outputs were loaded with ctrl's STOP inverter, aon's first gates and the seqwires capacitances. PD rose
half a CLK2 period before the first CLK2 rise, and READY and SYNC were held high. Each deck was run with
``signoff sim`` through a configuration of kind models holding the five corners of the project.

=============== ======== =================== ===================================
Corner          CLK2     CLK2 rises that set Delay from that rise to the step
                period   steps 1 to 4        (ns)
=============== ======== =================== ===================================
tt, 1.0 V       100 ns   1, 2, 3, 4          3.6 to 3.9
ff_hot, 1.1 V   100 ns   1, 2, 3, 4          1.2
fs_hot, 1.1 V   100 ns   1, 2, 3, 4          1.7 to 1.8
ss_cold, 1.1 V  100 ns   1, 2, 3, 4          5.0 to 5.6
sf_cold, 1.1 V  100 ns   1, 2, 3, 4          4.9 to 5.4
ss_cold, 1.0 V  100 ns   1, 2, 3, 4          14.5 to 16.4
sf_cold, 1.0 V  100 ns   1, 2, 3, 4          16.0 to 17.8
ss_cold, 0.9 V  100 ns   1, 3, 5, 7          62.1 to 64.3
sf_cold, 0.9 V  100 ns   irregular           steps at 173.8, 300.7, 500.1, 694.1
ss_cold, 0.9 V  110 ns   1, 2, 4, 6          63.4 to 97.1
sf_cold, 0.9 V  110 ns   1, 2, 3, 4          71.3 to 91.3
ss_cold, 0.9 V  120 ns   1, 2, 3, 4          63.7 to 76.1
sf_cold, 0.9 V  120 ns   1, 2, 3, 4          71.7 to 81.3
ss_cold, 0.9 V  150 ns   1, 2, 3, 4          63.7 to 72.2
sf_cold, 0.9 V  150 ns   1, 2, 3, 4          72.5 to 80.9
ss_cold, 0.9 V  200 ns   1, 2, 3, 4          63.7 to 72.2
sf_cold, 0.9 V  200 ns   1, 2, 3, 4          72.5 to 81.1
=============== ======== =================== ===================================

At tt, ff_hot and fs_hot the 200 ns runs gave the same delays as the 100 ns runs. At ss_cold and sf_cold,
0.9 V a dfrtp_1 takes 62 to 81 ns from CLK2 rise to Q, because its inner pull-ups are hvt pfets of 0.42
to 0.84 um that are nearly off there. In a 100 ns period that leaves the next flip-flop 19 to 38 ns of
setup, which is too little. The step register skips every other rise at ss_cold, and at sf_cold its
steps land within 1 ns of a CLK2 rise, so each following step depends on how the setup race ends. At
110 ns the delay grows to 97 ns at ss_cold and a rise is skipped again. At 120 ns every rise sets a
step, with the delay at ss_cold up to 4.4 ns longer than at 150 ns, and from 150 ns on the delay no
longer depends on the period. seq therefore needs a CLK2 period of at least 150 ns at 0.9 V on the slow
corners (CLK/3), which leaves at least 69 ns between a step and the next rise. ctrl divides CLK by 4
for seq (200 ns, 100 ns high), which leaves at least 118 ns. At CLK/2 (100 ns) seq does not step on
every CLK2 rise at ss_cold and sf_cold, 0.9 V. A 50 ns high phase was enough at 150 and 200 ns periods
(steps at rises 1 to 4, delays 62.5 to 86.1 ns). A bare chain of four extracted dfrtp_2, dfrtp_4,
dfrbp_1, dfstp_1, dfxtp_1, dfxtp_4 or dfrtn_1 did not advance on every rise of a 100 ns clock at these
corners either.

With SYNC switched while ISO was low, RST_N and READY high and PD low:

======================== ======= ======= ======= ======= =======
Delay (ns)               tt      ss_cold sf_cold ff_hot  fs_hot
======================== ======= ======= ======= ======= =======
SYNC fall to RDY fall    1.35    20.9    22.7    0.57    0.61
SYNC rise to RDY rise    1.31    7.5     6.4     0.65    0.99
RST_N fall to STOP rise  0.64    5.8     6.7     0.34    0.35
======================== ======= ======= ======= ======= =======
