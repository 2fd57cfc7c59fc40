Design review
=============

The plan was reviewed before design work against the requirements alone, by concrete cases worked step
by step with arithmetic and by short ngspice runs of the kit's devices. Each finding below is such a
failing case, with the fix that the design carries and the run that covers it. A second reading of the
plan added the cases C1 to C4. The first cut was then read block by block and run at the corners where
it failed, with internal nodes saved, and its measurements were tried with deliberate mutations in a
scratch copy (F1 to F17). The closed-loop write timing was checked by reading and short runs of the
kit's devices (T1 to T5), and the power-down sequence by whole-macro runs (P1 and P2). Severity is
serious where the case loses data, misses a binding limit or hangs the macro, and minor otherwise.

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
       supervision at CLK/4
     - clk2q at ss_cold and sf_cold, 0.9 V in CI (rows own_clk2q, seq_clk2q) and 0.8 V in make
       characterize; checkerboard prints
       aq_gap_ns at every corner (row aq_gap); run, see below
   * - R2
     - hd flip-flops toggling on the running CLK draw 5 to 8 uA in power-down at ff_hot, 1.1 V
     - serious
     - no always-on gate sees CLK; seq runs on ctrl's CLK/4, which stops when VDDP is discharged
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
       when the corners are closed; not run yet, listed as corner-crossings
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
     - seqbench (PD-low pulses of swept length, each ending in a wake-up); the whole-macro case
       review_again (make review-pd)
   * - C2
     - the access stop reaches ctrl unsynchronised, so an aborted power-down can start a write that ISO
       then clamps, and RDY and ctrl can disagree about an access
     - serious
     - ctrl's synchroniser flip-flop takes READY AND NOT STOP and is cleared while READY is low,
       accesses are taken only on its output SYNC, and seq derives RDY from SYNC (P1)
     - seqbench (power-down aborted at every entry step, the RDY rule); the whole-macro case
       review_abort (make review-pd)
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

Review of the first cut and of the timing change
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covering run
   * - F1
     - the design notes read fs as a fast nfet and sf as a slow nfet, the reverse of the kit's naming
     - minor
     - the notes are corrected and the two failures drawn from the swap restated with their measured causes
     - none; doc/design_notes.rst
   * - F2
     - fs_hot, 256 bits wrong: BST from a pfet-edged delay tap opens the clamp with the low bitline at 0.3
       to 0.5 V, NEG stays above +50 mV and WEN falls before WWL
     - serious
     - BST from a bitline replica (exactly the driver's gate path and 1.0 um output nfet in series with the
       2.0 um clamp, into 64 pass-gate drains and 4 x 13.2 fF of wire), the tail from a replica wordline's
       fall
     - checkerboard and assist at every corner
   * - F3
     - sf_cold, 240 bits wrong: RWLE's off edge through a 1.26 um pfet into 30 um of gate leaves the old
       RWL high 7.8 ns into the next cycle, holding RBL low against the precharge
     - serious
     - the clock input of the RWLE, LAT and PRE_N NANDs has its own wide pfet (8.4 and 6.3 um), the clock
       buffer is 7.56/2.52 um, and rowdec's off path is sized for sf_cold
     - checkerboard at every corner (rows function, rwl_in_writes)
   * - F4
     - ss_cold: WWL0 falls 14.6 ns after WWLE, after BST and WEN, so the bitline is back at 0.51 V with the
       wordline open
     - serious
     - rowdec's falling stage has an 8.4 um pfet and the enable pfet is 2.52 um, and BST and WEN fall only
       after the replica wordline is seen low
     - wm at ss_cold over 200 samples (row wm_written)
   * - F5
     - wm and assist raise CE 10 ns before CLK, the write flip-flop's master reaches only 0.53 to 0.66 V at
       ss_cold and sf_cold, and the lost write was scored as a margin
     - serious
     - inputs set 20 ns ahead, each column bench fails the run when WRQ, BST after the discharge or the
       probe's wordline is missing, assist judges each write in its own cycle by its result, the benches
       start ready by .ic, the write flip-flop's setup is 4.16 ns at ss_cold and 4.56 ns at sf_cold
     - clk2q at ss_cold and sf_cold prints the setup time; wm and assist at ss_cold and sf_cold
   * - F6
     - mismatch reaches the write timing: BST with WBL at 0.90 V, flips with WBL at +90 to +161 mV, WWLEN
       dips for 2.6 ns and no wordline fires
     - serious
     - the bitline replica, WWLE from one complex gate held by its own output, and the project row
       vbl_clamp (at most 5 mV over the 200 samples)
     - wm at ss_cold over 200 samples (vbl_clamp_mv at most 5 mV)
   * - F7
     - an unwritten sample scored minus its static margin, so sigma counted failures
     - serious
     - wm_mv is the signed static margin of the write-mode curves at the level held, and written binds
       every sample (row wm_written); wm_post.py checks the flag against the probe's end state
     - wm at ss_cold (rows wm_mean, wm_sigma, wm_written)
   * - F8
     - wake set its data by .ic, never entered power-down, looked at the odd bits of row 0 and judged
       phases 10 to 40 by no row
     - serious
     - the rows that the first read returns are written by real accesses, PD enters through seq, all 16
       bits of the first read are compared, and the project row wake_data_phases judges every phase
     - wake at ss_cold at five phases and at phase 0 at every corner (rows wake_time, wake_data)
   * - F9
     - tests passed wrong answers: wm_post.py untested, the old-state branch of write_margin returned the
       grid's edge, the checkerboard measurement took the last aq_gap, never measured RWL in writes,
       accepted a mid-level Q
     - serious
     - write_margin's old-state lobe bounded by the swept curves, wm_post.py tested, the checkerboard
       measurement takes the worst aq_gap, measures RWL in writes, counts a mid-level Q as an error and
       times the last Q edge
     - the unit tests, with one mutation of each kind seen to fail them
   * - F10
     - seq's hd cells carry no junction areas and ISO, SLEEP, READY and RDYS no wire load; PD to SLEEP
       takes 20 ns against 15
     - minor
     - seq's cells are the kit's layouts extracted by ``signoff extract`` (junctions and wiring), and
       ISO, SLEEP, READY and SYNC carry 27, 8, 15 and 8 fF. With junctions the hd flip-flops take 62 to
       81 ns from clock to Q at ss_cold and sf_cold, 0.9 V, so ctrl now divides CLK by 4 for seq, seq's
       clock is no longer gated by SLEEP, and its logic maps to nand2_2, nand4_2 and inv_2 only. PD to
       SLEEP was 16.9 ns at ss_cold through aon's gates; with SLEEP's path through low-threshold
       devices it is 14.82 to 14.99 ns over the PD phases, within the 15 ns step
     - wake at ss_cold
   * - F11
     - the bit reaches the read latch 28 ns after CLK rise at ss_cold and is caught only because LAT closes
       late
     - serious
     - the skewed inverter's nfet is 0.42/0.3 um, its pfet a low-threshold 4.2/0.35 um, and the latch
       pass pfet 2.52 um; the project row latch_margin holds the bit at the latch 2 ns before LAT falls
     - checkerboard at ss_cold and sf_cold
   * - F12
     - aq_gap of 0.48 ns at ff_hot, because its replica is a gate chain that scales with the corner
     - serious
     - RWLE and LAT start from RSTART, a 20 kOhm res_high_po and 50 fF MIM delay after the flip-flop
       replica; the write sequence keeps the gate-chain START
     - checkerboard at every corner (row aq_gap)
   * - F13
     - CI took 48 minutes; a wm sample took 42 s of one thread
     - minor
     - a wm sample takes about 11 s of one thread at ss_cold (row 0 of rowdec only, the curves traced on
       the same instances by a 10 ms ramp, which lies within 0.2 mV of a dc sweep), and the checkerboard
       ends 46 ns after its last rise
     - CI on 8 cores, timed in the README
   * - F14
     - this document said who worked the findings through
     - minor
     - it says what was done
     - none
   * - F15
     - wake_time timed the release of ISO, not a read, because the rsense latches power up holding 1
     - serious
     - t_wake_ns is timed from PD's fall to the first read's data at Q after that read's RWL, and the
       rsense latch is cleared while ISO is high
     - wake at ss_cold at five phases and at phase 38 ns
   * - F16
     - ISO rises after SLEEP at ss_cold, from a nand2_1 into about 161 um of gate
     - serious
     - ISO is driven by a nor2 and three inverters on VDD (last stage 32/8 um) in aon, and SLEEP is a
       nand2 of seq's SLEEP with the driven ISO, whose input trips high, so SLEEP cannot rise first
     - wake at ss_cold (the entry through seq)
   * - F17
     - inputs held high feed VDDP in power-down through each input flip-flop's pass-gate pfet, 48.2 uA at
       ff_hot, 1.1 V
     - serious
     - A and D enter through a nand2 with ISO_N and an inverter on VDD, so a high pin sees only gates;
       CE, WE and CLK already drove only gates. The flip-flops' master pass pfet is 3.36 um and the
       input gates are sized so that a rising A or D and each CE edge into the write decode need at
       most 5 ns of setup (rows data_setup, ce_fall_setup and wrq_setup) and a falling A or D is still
       taken 5 ns ahead (data_fall_setup)
     - pd at ff_hot, 1.1 V with every input high; inputs and clk2q at ss_cold and sf_cold
   * - T1
     - a quarter-width replica trips 5.5 to 10.8 ns late at ss, 0 °C and 44 mV early at sf, 0 °C
     - serious
     - the replica is exactly the driver's gate path and output nfet and the clamp, into four copies of the
       drawn column's bitline load
     - wm and assist at every corner, vbl_clamp_mv over mismatch at ss_cold
   * - T2
     - a write-pulse timer sized at ss, 0 °C gives 0.7 of a flip time at fs, 0 °C
     - serious
     - the pulse timer starts from the replica wordline and is one ctrl_delay, because the gates from the
       replica wordline to the wordline's fall already hold it about 12 ns at fs, 0 °C
     - wm at fs, 0 °C, 0.9 V, 30 samples (crossings)
   * - T3
     - the closed-loop write adds at least 14 gate delays, 33 to 41 ns, and the replica must be restored
       before the next WEN
     - serious
     - not met: the whole write takes 61.5 ns on the nominal sample at ss_cold against 40 ns after six
       attempts
     - checkerboard at ss_cold and sf_cold, crossing at fs, 0 °C
   * - T4
     - a tail detector at 10 % of VDDP cannot be a static gate, and an unarmed reset ends the boost at ff,
       70 °C before the wordline opens
     - serious
     - the replica wordline's detector trips at 38 to 59 % of VDDP (a static gate does not reach 30 % fast
       enough at ss_cold), and the end is armed by the pulse timer, which starts only once the replica
       wordline is up
     - assist at ff_hot and at fs, 0 °C
   * - T5
     - 20 mV left on the bitline at BST gives -93 mV at ss, 0 °C with the MIM low
     - serious
     - the low bitline is within 0.09 mV of VSS at BST rise over 200 samples at ss_cold
     - the crossing at ss, 0 °C, 0.9 V with the MIM low
   * - P1
     - RDY reports acceptance one CLK rise late
     - serious
     - ctrl's second synchroniser flip-flop is removed; seq makes RDY from SYNC, the very value on which
       ctrl decodes an access, gated by ISO and RST_N, and STOP is also raised while RST_N is low. A
       CLK rise takes an access exactly when RDY is high at it (the datasheet's host rule)
     - seqbench (the RDY rule at every CLK rise); seq alone at ss_cold and sf_cold
   * - P2
     - during a supply ramp at ss_cold seq and the header are undefined below 0.77 V and RDY is falsely
       high until 875 ns
     - serious
     - partly: a power-on term on VDD in aon holds ISO and SLEEP high, RDY low and seq in reset until
       it releases, RST_N holds RDY low, and the rsense latch is cleared while ISO is high. Low-threshold
       holds gated by the term's capacitor keep ISO and SLEEP at VDD and RDY low from half the ramp. The
       write wordlines still follow VDDP to about 117 mV while VDD is low (open)
     - review_ramp at ss_cold and ff_hot (make review-pd)
   * - D1
     - a falling A or D 5 ns before CLK, the datasheet's setup, is taken late at ss_cold and sf_cold,
       0.9 V, and the access opens a row that was not addressed
     - serious
     - the datasheet asks 20 ns of A and D
     - checkerboard

Runs of the serious findings
----------------------------

The figures below are from the sign-off run of commit 97547ef (``signoff run -j 6 signoff/appvelt.toml``
through ``.ci/run`` in a fresh clone), all on the schematic. The crossings of R7 were not run and wait
for the corner closure.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Id
     - Result
   * - R1
     - clk2q at 0.9 V: ctrl's flip-flop 1.47 ns at ss_cold and 1.26 ns at sf_cold (5.43 and 5.10 ns at
       0.8 V), dfxtp_1 52.1 and 59.9 ns, dfrtp_1 44.4 and 52.9 ns, inv_1 rise at fan-out 4 11.4 and 14.5 ns,
       the same inverter of pfet_01v8 1.22 and 1.61 ns. The gap from the last address edge to the enable is
       7.5 ns at ss_cold and sf_cold, 0.9 V, but 0.48 ns at ff_hot and 0.53 ns at fs_hot, 1.1 V, so the row
       aq_gap is missed at the fast corners and listed.
   * - R2
     - pd at ff_hot, 1.1 V: 0.663 uA with CLK running and 0.661 uA with CLK held low, 0.002 uA apart.
   * - R3
     - wake at ss_cold: 85.7 to 94.8 ns over the five PD phases. The data read back after wake-up is
       correct at every corner except sf_cold (120 bits wrong), where the checkerboard also fails.
   * - R4
     - wm at ss_cold, 200 samples: mean 264 mV, sigma 329 mV. 52 samples were left unwritten, every one
       with its low bitline back above 500 mV when WWL fell. No sample had a positive static margin with a
       failed transient write, because each unwritten sample's curves were also bistable.
   * - R5
     - checkerboard: peak WWL in reads at most 0.06 % of VDDP at every corner (tt and fs_hot included).
       Peak RWL in writes at most 0.16 % at tt, ff_hot and fs_hot, but 104.8 % at ss_cold and 104.4 % at
       sf_cold, 0.9 V, because rowdec releases RWL only at the next address change there. The row
       rwl_in_writes is listed.
   * - R6
     - assist, 0.9 V: at ss_cold the low bitline is at -10.7 mV when the clamp opens and the level reaches
       -163.6 mV. At sf_cold the fourth boost never fires and the low bitline stays at VDDP, so the bench
       gave no figure in this run; in the run of bf77b1d it scores that write at +897.6 mV. At 1.1 V the sf_cold figures are -16.7 mV and -193.6 mV.
   * - R8
     - t_access_ns at ss_cold, 0.9 V: 31.5 ns, so the stretch row read_access is missed.
   * - R9
     - assist at ff_hot and fs_hot, 1.1 V: NEG 1 ns after BST is +40 and +137 mV, and just before WWL falls
       about 0 mV. The boost does not take NEG below ground at the fast corners yet.
   * - R11
     - the CI run took 52 minutes on 8 cores for 23 whole-macro runs and about 1,400 short ones.

Runs of the review of the first cut and of the timing change
------------------------------------------------------------

The runs named below are: CI, the ``.ci/run`` of commit 511aa45 in a fresh clone (``make test``:
``signoff run -j 6`` of signoff/appvelt.toml and signoff/column.toml, both SIGNOFF OPEN); sim,
``signoff sim`` of one bench at one corner on the commit named (835e392, 1cfe5cf or 511aa45); crossings,
``make crossings`` on commit 835e392. Whole-macro and assist runs simulate the extracted column inside
the schematic periphery; wm, hold and clk2q are schematic. The rows F10, F16, F17, P1 and P2 name sims
of the circuits of commit 162fc7a; what they leave open is listed in signoff/pending. Later figures
name their own runs: the CI of commit 11cf0d8, ``make crossings`` on commit 877eab2 and ``make
review-pd`` on commit 9039697.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Id
     - Result
   * - F1
     - doc/design_notes.rst reads fs as a slow nfet with a fast pfet (no run).
   * - F2
     - CI, checkerboard at fs_hot, 0.9 V: 216 bits wrong, all from writes, 0 accesses without a
       wordline (the same in the CI of 1cfe5cf). BST now follows the replica: the low bitline is at 0 mV 4 ns before BST and reaches
       -150 mV, and the wordline opens 3 ns after BST (sim with internal nodes). The writes now fail
       because the written cell lifts the floating bitline to +130 mV (doc/design_notes.rst); 96 bits
       wrong in the CI of commit 11cf0d8, where WWLE follows a light copy of BST. CI,
       assist: -137.8 to -214.6 mV at every corner where both writes are taken, 2 write errors at
       fs_hot, 0.9 V.
   * - F3
     - CI, checkerboard at sf_cold, 0.9 V: 0 read errors, latch margin 12.4 ns, RWL in writes 0.09 %
       of VDDP (the 128 write errors are T3's).
   * - F4
     - CI, checkerboard at ss_cold, 0.9 V: RWL in writes 0.16 %, WWL in reads 0.18 % of VDDP; CI, wm at
       ss_cold over 200 samples: all 200 written (sample 35, which opened no wordline
       on commit 835e392, now writes; T3).
   * - F5
     - sim, clk2q (commit 511aa45): setup of the write flip-flop 4.56 ns at ss_cold and 4.96 ns at
       sf_cold, 0.9 V (4.16 and 4.56 ns before its READY clear). The assist runs at ss_cold and sf_cold,
       0.9 V fail on the missing BST, wordline and WEN of write 2 instead of scoring them, and the wake
       bench fails a run whose set-up write opens no wordline.
   * - F6
     - CI, wm at ss_cold, 200 samples: vbl_clamp at most 0.091 mV; no sample lost its
       wordline. On commit 835e392 sample 35 lost it to BST rising after START fell (T3), and in the CI
       of 162fc7a sample 168. With the low-threshold replica detector and WWLE's address term held
       until the next CLK rise, the CI of commit 11cf0d8 writes all 200 samples, vbl_clamp at most
       0.084 mV.
   * - F7
     - same run: wm_mv mean 591.2 mV, sigma 23.5 mV, mean minus 4 sigma 497.2 mV, all 200 written. Those
       curves were traced by a 1 us ramp that read 87 mV high at ss_cold; with the 10 ms ramp, in the CI of
       commit 162fc7a, sample 168 opens no wordline within the bench's window, so wm_mean and wm_written
       have no figure; the other 199 samples give 505.8 mV mean and 22.0 mV sigma (make datasheet on the
       same commit). CI of commit 11cf0d8: 504.3 mV mean, 21.3 mV sigma, 419.2 mV mean minus 4 sigma,
       all 200 written.
   * - F8
     - CI, wake at every corner and phase: 0 bits wrong everywhere; wake-up 107.3,
       103.2, 173.0 and 104.9 ns at tt, ff_hot, sf_cold and fs_hot (phase 0). The rows are written with an
       idle cycle between them, because a write that follows another is lost at ss_cold (T3), and the
       write flip-flop is cleared while READY is low, because a spurious write on wake-up overwrote
       row 0 at fs_hot (doc/design_notes.rst).
   * - F9
     - the unit tests (66 on commit 1cfe5cf), each measurement with known answers in both orders; the
       read access of a run with a wrong bit now has no figure.
   * - F11
     - CI, checkerboard: latch margin 3.03 ns at ss_cold, 0.9 V (0 read errors), 12.4 ns at sf_cold and
       16.6 ns at fs_hot, 0.9 V, at least 18.7 ns at 1.1 V, with the low-threshold sense pfet; with the standard pfet no read brought its bit to the latch on the
       drawn column's 14.9 fF read bitline (-17.7 ns, CI of 1cfe5cf).
   * - F12
     - CI, checkerboard: address gap 1.19 ns at ff_hot, 1.1 V, the least of every corner, with RSTART's
       resistor at 20 um (0.97 ns with 15 um).
   * - F13
     - a wm sample takes 7.4 s of one thread at ss_cold (sim, 200 samples). The CI of commit 5251e74
       took 103 minutes on 8 cores with a swap file and eight slots (144 for d1ccc6d with six and no
       swap), because the locked rows need 23 whole-macro runs of 9 to 31 minutes each. Not met.
   * - F14
     - this document says what was done (no run).
   * - F15
     - CI, wake at ss_cold: t_wake_ns timed to the first read's data, 182.3, 172.3,
       162.3, 152.3 and 192.3 ns at phases 0 to 40, 0 bits wrong; the detector now trips near 95 % of
       VDD (doc/design_notes.rst).
   * - T1
     - CI, assist: the bitline replica is at 101.00 to 101.42 % of VDDP when WEN rises at every corner
       where both writes are taken; the low bitline is within 0.29 mV of VSS at BST at ss_cold.
   * - T2
     - crossings, wm at fs, 0 °C, 0.9 V: 11 of 30 samples written, mean -41.1 mV; 17 of 30, mean
       -14.3 mV, in make crossings on commit 877eab2. Not met.
   * - T3
     - sim wm at ss_cold: CLK rise to WEN's fall 64.7 to at least 82.7 ns over 200 samples, against
       40 ns. With the low-threshold replica detector and the light copy of BST (commit 877eab2) 61.5 ns
       on the nominal sample and 59.9 to 69.6 ns over 30 samples (sim). Not met after six attempts; the
       second of two back-to-back writes is lost at ss_cold and sf_cold, 0.9 V.
   * - T4
     - CI, assist at ff_hot: every write taken and held, level -137.8 to -142.4 mV at 0.9 V and -178.7
       to -185.7 mV at 1.1 V, no cell disturbed; crossings at ff, 70 °C, MIM high: -188.2 to -192.6 mV
       and -231.7 to -236.5 mV, no write error.
   * - T5
     - crossings at ss, 0 °C, MIM low: -155.4 to -160.8 mV at 1.1 V, no write error; at 0.9 V write 2
       is lost (T3) after the first reached -125.7 mV. The same on commit 877eab2: -154.5 to -159.0 mV
       and -125.9 mV.
   * - F10
     - sim, wake at ss_cold, 0.9 V, phases 0 and 40 ns, with seq's extracted hd cells at CLK/4 and the
       wire loads: 182.6 and 192.6 ns, 0 bits wrong; PD's fall to SLEEP's fall 16.9 ns (over the 15 ns
       step). At CLK/2 the same bench found the macro not down, because seq did not step. With SLEEP's
       path through low-threshold devices (commit 9039697) the wake bench at ss_cold, phase 0 prints
       14.88 ns from PD's fall to SLEEP's fall and a wake-up of 182.5 ns.
   * - F16
     - same run at phase 0: ISO rises at 928 ns and SLEEP at 1110 ns after PD rose at 290 ns.
   * - F17
     - sim, pd at ff_hot, 1.1 V with every input pin high: 1.450 uA with CLK running and 1.436 uA with
       CLK low, 0.0054 uA from the pins, VDDP at most 25.9 mV (before: 48.2 uA from the pins); with
       aon's low-threshold devices (commit 9039697) 1.603 and 1.590 uA. sim,
       CI of 162fc7a: wrq_setup 4.96 ns at ss_cold and sf_cold; data setup 4.49 and 4.99 ns, data_fall_setup
       4.69 and 4.49 ns, CE fall setup 2.74 and 3.25 ns at ss_cold and sf_cold, 0.9 V.
   * - P1
     - seqbench: 0 failed checks of 5,295,805, including the RDY rule at every CLK rise; the planted
       early ISO release fails 14,815. seq alone at ss_cold and sf_cold, 0.9 V (working deck, not
       kept): RDY falls 20.9 and 22.7 ns after SYNC, so it is settled well before the next CLK rise.
   * - P2
     - review_ramp (before CLK/4): the first read after the ramp returns 0 bits wrong at ss_cold and
       ff_hot; at ss_cold RDY reaches 70.5 % of VDD and SLEEP falls to 24.1 % while VDD is low. make
       review-pd on commit 9039697 (review_abort on 5dafec7): RDY at most 4.51 and 0.02 %, SLEEP at least
       97.07 and 99.75 % of VDD at ss_cold and ff_hot, 0 bits wrong in the first read of every case, ISO
       ahead of SLEEP by 177.8 ns and more on a second entry and on an entry during a write, and an
       aborted entry leaves SLEEP below 0.1 %. The write wordlines reach 116.9 and 117.9 mV against 90 mV
       (ramp_wordlines), so P2 is not met (doc/power.rst).
