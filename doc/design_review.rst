Design review
=============

The plan was reviewed before design work by readers who had no part in it and who were given only the
requirements and the plan. Each finding below is a failing case that they worked through by reading and
arithmetic, with the fix that the design carries and the run that covers it. A second reading of the plan
added the cases C1 to C4. Severity is serious where the case loses data, misses a binding limit or hangs
the macro, and minor otherwise.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covering run
   * - R1
     - hd flip-flops settle 36 ns after CLK rise at ss, 0 °C, 0.9 V, past the 25 ns access phase, so the
       wordline fires on a stale address
     - serious
     - every per-access path (input flip-flops, READY synchroniser, wordline and boost timing, output
       stage) is made of nfet_01v8 and pfet_01v8 in ctrl and rsense; seq keeps only the power-down
       supervision at CLK/2
     - clk2q at ss_cold and sf_cold, 0.9 and 0.8 V (rows own_clk2q, seq_clk2q); checkerboard prints
       aq_gap_ns at every corner (row aq_gap)
   * - R2
     - hd flip-flops toggling on the running CLK draw 5 to 8 uA in power-down at ff_hot, 1.1 V
     - serious
     - no always-on gate sees CLK; seq runs on ctrl's CLK/2, which stops when VDDP is discharged, and
       seq gates it low while SLEEP is high
     - pd at ff_hot, 1.1 V, with CLK running and held low (rows pd_current, pd_current_clk_low and the
       goal pd_clock_share_ua)
   * - R3
     - READY just after a CLK rise reaches the access logic on the third rise (208 ns), and a PD pulse
       that ends between ISO and SLEEP leaves SLEEP set
     - serious
     - two synchroniser flip-flops in ctrl, the held access starts on the rise that loads the second;
       READY releases ISO; SLEEP and ISO's entry term are gated by PD
     - wake at ss_cold at pd_phase_ns 0, 10, 20, 30 and 40 (row wake_time); the short-pulse case waits
       for seqbench
   * - R4
     - DC write curves with the bitline on an ideal source at the peak level credit the full assist to
       the slow cells that set the tail
     - serious
     - the write margin is taken on the probe cell that the column writes in the same run, with the low
       bitline at its level when the nodes cross (or at WWL fall) and WWL at the run's VDDP
     - wm at ss_cold over 200 samples, which also prints written and wm_static_mv (rows wm_mean,
       wm_sigma, wm_written); the margins.py tests include a failing write
   * - R5
     - one enable raised WWL with RWL in reads, a 6T read through the write pass gates
     - serious
     - ctrl makes WWLE and RWLE and rowdec gates each port with its own enable
     - checkerboard at every corner prints the peak WWL in reads and RWL in writes (rows wwl_in_reads,
       rwl_in_writes)
   * - R6
     - the boost fired with the bitline still at 90 mV, giving -68 mV instead of -136 mV
     - serious
     - BST waits a fixed delay of several discharge time constants after WEN, so the low bitline is
       within 10 mV of VSS when the clamp opens
     - assist at every corner prints vbl_clamp_mv beside vnbl_mv
   * - R7
     - the slow corner carries the MIM high corner, which flatters the assist
     - serious
     - level and margin are sized for ss, 0 °C, 0.9 V with the MIM low
     - the crossings (ss, 0 °C, 0.9 V, MIM low; ff, 70 °C, 0.9 and 1.1 V, MIM high) run once outside CI
       when the corners are closed; not run yet
   * - R8
     - the read budget summed to 13 ns against 10 ns
     - minor
     - faster ctrl path and a 9 ns budget
     - checkerboard t_access_ns at ss_cold (row read_access)
   * - R9
     - at ff_hot the boost lasted until CLK fall, so droop and half-select exposure grew 2.5 times
     - minor
     - the write pulse is self-timed
     - assist at ff_hot and fs_hot prints vneg_bst1_mv and vneg_end_mv
   * - R10
     - the planted pull-up fault named a figure that gated nothing
     - minor
     - the model prints its own write-margin tail, held to 50 mV at ss_cold
     - waits for the model and its fault
   * - R11
     - CI budgeted by one run, while about 22 whole-macro runs are needed
     - minor
     - CI is budgeted by run count, each whole-macro bench has minutes from the first typical run, wake
       starts its data by .ic
     - CI log times, quoted in the README
   * - R12
     - the write curves put WWL at VDD while rowdec runs on the drooping VDDP
     - minor
     - folded into R4, the sweep puts WWL at the run's VDDP
     - wm
   * - C1
     - PD rises again about at the CLK rise that starts the first write after a wake-up; seq's flip-flops
       still hold the power-down state, so STOP, ISO and SLEEP rise together during the write pulse
     - serious
     - seq's entry flip-flops are cleared asynchronously while PD is low, so every PD rise starts at
       the first entry step
     - waits for seqbench (PD low pulses of swept length) and one whole-macro case
   * - C2
     - the access stop reaches ctrl unsynchronised, so an aborted power-down can start a write that ISO
       then clamps, and RDY and ctrl can disagree about an access
     - serious
     - ctrl's two synchroniser flip-flops take READY AND NOT STOP, accesses are taken only on their
       output RDYS, and seq derives RDY from RDYS
     - waits for seqbench and one whole-macro case
   * - C3
     - a probe that has not flipped when WWL falls scores a positive margin from DC curves that allow
       unlimited time
     - serious
     - wm checks the probe's data after WWL falls and scores an unwritten probe below zero whatever its
       static curves give
     - wm at ss_cold over 200 samples (row wm_written)
   * - C4
     - a cell that flips while its bitline is still falling, before the boost, is scored near its own
       trip voltage and not with the assist
     - serious
     - in writes WWLE rises only after BST has taken NEG to its deepest level, and the write pulse is
       timed from WWLE
     - checkerboard and wm at every corner of their rows; the model's use of the level at the flip waits
       for the model
