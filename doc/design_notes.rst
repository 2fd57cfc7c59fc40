Design notes
============

Device tables
-------------

``make tables`` runs appvelt/tables.py, which sweeps a 1 um nfet_01v8 and pfet_01v8 at half the supply
across the drain and times an inverter (pfet 0.84 um, nfet 0.42 um) at fan-out 4 at every corner. The
figures below are from the run of ``make tables`` on the committed script, taken from
build/tables/summary.txt (schematic, no wire load).

.. list-table::
   :header-rows: 1

   * - Corner
     - FO4 rise (ns)
     - FO4 fall (ns)
     - nfet Ion (uA/um)
     - pfet Ion (uA/um)
     - pfet Ioff (nA/um)
   * - tt, 1.0 V, 27 °C
     - 0.33
     - 0.36
     - 54.7
     - 15.4
     - 0.01
   * - ss, 0.9 V, 0 °C
     - 1.80
     - 2.03
     - 15.2
     - 2.3
     - 0.0005
   * - ss, 0.8 V, 0 °C
     - 7.53
     - 5.65
     - 3.7
     - 0.5
     - 0.0005
   * - ff, 1.1 V, 70 °C
     - 0.14
     - 0.16
     - 113.7
     - 40.7
     - 1.39
   * - sf, 0.9 V, 0 °C
     - 1.62
     - 1.78
     - 40.8
     - 1.4
     - 0.0005
   * - fs, 1.1 V, 70 °C
     - 0.20
     - 0.28
     - 68.4
     - 42.9
     - 1.58

At ss, 0 °C and 0.9 V both devices sit close to threshold. The nfet of minimum length carries only
0.05 uA/um at a gate voltage of 0.6 V and its gm/ID is still above 10 /V at 0.9 V, and the pfet
carries 2.3 uA/um fully on, about one seventh of the nfet. Every fast path is therefore built around
nfet pull-downs, and rising edges get wide pfets. The pfet leaks up to 1.6 nA/um at the hot corners,
which sets the power-down budget of the header and of the array.

Simulation cost
---------------

A whole-macro run holds about 3,700 transistors. Each SKY130 device instance carries its own copy of the
kit's bin cards, so one ngspice process holds 3.7 GB (peak resident size) and solves 24,024 equations.
The first checkerboard at tt (``signoff sim`` of benches/checkerboard.sp at 0.9 V, schematic) ran with
the default sparse solver and a 0.1 ns step ceiling and took 30 minutes of one thread, against the 10
minutes budgeted. A profile of the first 40 ns showed 75 ms a time point, spent mostly in loading and
factoring the matrix. KLU halves the time a point, and a 1 ns ceiling lets the step grow between the
edges of a cycle. The whole-macro benches carry ``.option klu`` for this reason.

Where the time of a whole-macro run goes was read from ``rusage all`` of the checkerboard deck that
``signoff sim`` wrote at ss_cold, 0.9 V on commit ade7ac9 (extracted column), run by ngspice directly:
69 s of subcircuit and parameter expansion and 39 s of parsing, 73 s for the operating point (direct
Newton and dynamic gmin stepping fail, true gmin stepping converges after 2,807 iterations), and 861 s
of transient: 5,645 time points, 5.1 Newton iterations a point, 22 ms of device load an iteration (651
s) against 98 s of KLU factoring; 1,006 s in all. Cuts tried on the same deck, none kept:

- ``.option bypass=1`` lowered the load time by about a quarter, but the run went wrong from the start
  (WWLE at 0.35 V at 100 ns, and ctrl took no write), so device bypass is not used.
- A step ceiling of 5 ns or 20 ns in place of 1 ns gave 5,399 points and the same time: the steps
  are set by the truncation error at the many edges of each cycle, not by the ceiling.
- ``method=gear``, tried together with bypass, took 620 time points over the first 300 ns against 478
  with bypass alone.
- Source stepping in place of gmin stepping (``gminsteps=0``) finds the operating point in 1,301
  iterations (33 s against 66 s), a cut of 3 % that would start every run from a different solution.
- The schematic column in place of the extracted one costs the same (66 s against 82 s of transient
  over the first 300 ns, run side by side), so the layout's parasitics are not what makes a run slow.

Six copies of the first 300 ns run side by side took 248 to 266 s each, against 251 s for one run beside
one other, so six runs at once do not slow each other through the memory bus. They do fill the
machine's memory: with six whole-macro runs resident, 2.1 GB of 23.5 GB stayed available, while a
run of the input bench beside them holds 2.9 GB and one of read_inputs 1.9 GB. One of
the first parallel runs was ended by the kernel's out-of-memory killer when four whole-macro runs and
three column runs shared the machine. A run touches about 0.14 GB of its 3.7 GB once it is parsed (the
pages referenced in 20 s of a running checkerboard); the rest is the copied bin cards. ``.ci/run``
therefore sets up a 16 GB swap file where it can, and ``make`` gives signoff one slot for each 3.7 GB of
memory and swap once 4 GB are set aside, and no more slots than cores: eight on this machine with the
swap file, five without (JOBS in the Makefile). Eight copies of the first 300 ns started at once with
the swap file took 365 to 382 s each (8 GB paged out; subcircuit expansion took 170 s against 85 s),
about 9 % more work an hour than six at once over runs this short, which are mostly parsing. Over whole
checkerboards the gain is larger: 21 to 31 minutes a run on eight slots in the CI of commit 5251e74,
against 18.5 to more than 21 minutes on five slots in a CI run of commit b48ad80 stopped after 25
minutes.

**CI over its 35 minutes.** Steps that cut the run time: KLU with a 1 ns step ceiling (above), a wm
sample brought from 42 to 7.4 s of one thread (row 0 of rowdec only, the static sweep on the same
instances with a 1 us ramp), a checkerboard that ends 46 ns after its last CLK rise, and the
datasheet's stretch sweeps (input holds at ff_hot, flip-flop and inverter delays at 0.8 V; six runs of
4 to 9 minutes) moved to ``make characterize`` (benches/characterize.toml), where the holds are held
to the datasheet's 0 ns. The model row model_wm_tail shares the ss_cold run of the model rows. Before these
last two steps and the swap file with eight slots, the CI of commit d1ccc6d took 144 minutes on 8 cores, against 80 minutes for the same benches in the CI
of commit 11cf0d8; with six slots a whole-macro checkerboard run took 16 to 29 minutes of one thread in
it, against 17 minutes in the runs above, and a CI run on this machine has 120 minutes. The likely cause
is memory: six resident whole-macro runs and an input bench beside them reach the machine's 23.5 GB with
no swap; that run kept no record of its memory, so the cause is inferred, not measured. The floor is the 23 whole-macro runs that the locked rows ask for (twelve
checkerboards, nine wake-ups, power and power-down), about 330 minutes of one thread at the rates above (parsing, operating point and 0.26 s a
simulated nanosecond). With all of these steps the CI of commit 5251e74 took 103 minutes (6,187 s):
signoff/appvelt.toml about 90 minutes on eight slots with the swap file (checkerboards 21 to 31 minutes
a run, wake-ups 9 to 11), then signoff/column.toml 13 minutes while most cores stood idle. Running the column's
configuration beside the macro's would gain only what the idle cores of the macro's last runs and
fault runs leave (about 5 minutes by these times), since both compete for the cores before that. Still
open (signoff/pending, ci-time).

Design failures
---------------

Each failure met while the blocks were brought up, with its cause and fix. Figures are from the
schematic, at the corner named.

Column and margins
~~~~~~~~~~~~~~~~~~

**Bitline not settled when the clamp opened.** At ss_cold and 0.9 V, with minimum gate inverters in the driver and a 1 um clamp, the low bitline was still at 0.46 V when BST rose 2.5 ns after WEN, and NEG never went below ground. The gate inverter of the driver was given a 2 um pfet and the clamp was widened to 2 um. With BST 4.5 ns after WEN the bitline is then settled, and the level reaches -93 mV before the kick fix below and -168 mV after it (MIM high).

**Slow kick at ss_cold.** With minimum inverters the plate fell 2.7 ns after BST at ss_cold and 0.9 V, after the word line had risen. The BSTN inverter was widened to 1.68 um (nfet) and the second stage to a 2.52 um pfet, which brings the deepest level to 1.75 ns after BST. The three stages are needed to order the clamp ahead of the kick, so BST to the deepest level stays above the 1 ns budget at ss_cold, and the wait from BST to WWLE must cover it.

**Charge from the flipping cell.** When WWL rises, the node at 1 of the written cell shares its charge with NEG and raises it by about 100 mV at ss_cold within 0.5 ns. The level at which the probe's nodes cross is therefore well above the deepest level, and the wm bench uses the former.

**Stable points outside the rotated grid.** Simulated outputs exceed the rails by microvolts, so a stable point could fall just outside a grid bounded by the rails and a lobe was lost. The curves are extended flat beyond the sweep and the grid spans what either curve reaches.

**Write channel without a dip.** At ss_cold the pass gate holds the written node at the bitline level for every input, so the write-mode curves form a straight channel and the gap in the rotated frame has no local minimum after the new-state lobe. A search for the first minimum past the lobe's peak then returned the far end of the grid (968 mV at 0.9 V). The channel is now measured on the old state's side of the diagonal only, which gives 511 mV for the same curves.

**Slow write-mode sweep.** Run through signoff with mismatch at ss_cold, most points of the write-mode dc sweep needed gmin stepping (about 6 s a point), so a wm sample took about 10 minutes. The sweep solved the whole bench (ctrl, rowdec, header and column) at every point. The curves are now traced in a second transient by a 10 us ramp of the probe inputs, with the probe isolated from the column through 1 TOhm, and the bench uses ctrl_timing with one data flip-flop in place of the whole ctrl. A sample then took about 30 s of one thread. The ramp was later shortened to 1 us, and its lag turned out to be large (see "Write-mode curves traced too fast" below).

**Wordline that never rises.** In some mismatch samples at ss_cold the self-timed write of ctrl never raised WWL, or WEN fell before WWL, and the bench stopped on a failed measure without a figure. Such a sample is now scored at the end of the run, so it prints written = 0 and a negative wm_mv, and counts against the row.

Timing blocks
~~~~~~~~~~~~~

Long-channel delay stages (l = 0.25 and 0.5 um) were about ten times slower at
ss_cold than at tt, because their threshold is higher, so the delay stages use
minimum length and gate load.

The first replica was a ``dffr`` with D high, cleared while CLK was low. Its
master loop closes at the same edge at which the clear is released, so it
captured the cleared value and never rose. The replica is now the slave stage
with a reset pfet.

With three inversions between the replica flip-flop and START, START was the
complement of the replica. An inverter was added, one more than the decoder's
worst path.

The off edges of WEN, BST and WWLE took about 10 ns at ss_cold while the second
inverter of each driver had a 1.26 um pfet into 30 um of gate. It was widened to
10.08 um.

An ngspice transient of the block testbench stopped with "timestep too small"
at the third CLK edge when the clock pulse started at 9.75 ns. The same deck
with the pulse at 10 ns runs, so the testbench keeps whole-nanosecond edges.

Header and seq
~~~~~~~~~~~~~~

A first detector biased its replica gates from a self-biased inverter on VDD.
Its trip stayed within 95 to 96 % over the corners, but the bias current was
3 nA at ss_cold, so the sense node needed microseconds. With the replica
gates at VSS the current was ample, but the trip moved from 83 % at fs_hot to
96 % at sf_cold, because the devices change from moderate to strong
inversion. The separate diode bias with a 2 uA sink keeps both properties.

The first header cut took 74 ns from SLEEP fall to READY at ss_cold. The
causes were 4 pF of decoupling, a sleep buffer too small for the weak stage
gate, and a minimum latch set device that sense turned on only slowly. The
decoupling was cut to 1 pF, the buffer pull-down widened to 6 um, the set
device to 2 um, and the strong stage driver moved off the READY output.

A weak stage at l=0.15 met inrush but leaked 0.44 uA at ff_hot, over the
0.3 uA header budget. Lengthening it to l=0.16 cut the leakage fivefold.

The droop at ss_cold is 38 % with 3 mA pulses, because the strong stage is
61 ohm there. The periphery draws far less than 3 mA at ss_cold, but the
droop there has not been measured with the real periphery.

The wake bench first set only the Q outputs of seq's flip-flops. In the whole
macro the operating point left the slave latches in the opposite state, so
SLEEP fell within 1 ns of the start and the macro woke before PD fell. The
slave nodes are now set as well. The same deck sampled its own read-back with a
failed-measure sentinel of 0 V, which counted every low output as an error,
and the sentinel is now -1 V.

PD fall to SLEEP fall is 20 ns at ss_cold against a 15 ns budget, because the
hd and2_1 output stage follows an hvt pull-up. The wake-up total still fits,
since the header takes about 30 ns of its 40 ns.

The first wake deck compared levels with ``>`` inside a ``let``, which ngspice read as output redirection.
It wrote a stray file named after the threshold and left ``errors`` meaningless. The comparisons now use
``gt`` and ``lt``.

**Wake-up one clock late at ss_cold.** With the low-threshold sense pfet the wake bench at ss_cold read
row 0 correctly at phase 30 but timed it at 201.2 ns, over the 200 ns of wake_time. A run of that
deck with the internal nodes saved (scratch copy, resistor of RSTART at 20 um) shows VDDP at 0.85 V
48 ns after PD fell and at 0.89 V after 59 ns, and READY only at 64 ns, with VDDP at 0.895 V (99.4 %):
the detector's 0.5 mirror ratio waits for the slow last percent of the weak stage's ramp. READY then
came 6 ns before a CLK rise, too late for the synchroniser, so the read waited one more cycle. The
mirror's output is now one unit against four (ratio 0.25). On a header-only transient (20 pF and
20 kOhm on VDDP, scratch deck) READY comes with VDDP at 96.8 % in place of 98.1 % at ss_cold, 0.9 V,
10 ns earlier. `signoff sim signoff/appvelt.toml wake` (-j 6) then gives at ss_cold 0 bits wrong and
182.3, 172.3, 162.3, 152.3 and 192.3 ns at phases 0 to 40. Phase 40 misses the earlier CLK rise, so
READY and the synchroniser's setup take between 60 and 70 ns from the PD fall; a PD fall just after
that window would give up to about 202 ns (estimated from those two bounds and the 32.6 ns from the
read's CLK rise to Q, not simulated).

**Wake data lost to the write before power-down.** The same saved run also read 8 bits wrong at phase
30: RBL never fell, so row 0 did not hold the written data at the read. The bench wrote on every cycle
from the start, and at ss_cold, 0.9 V a write runs past its cycle (T3), so a write that follows
another is not taken; the wordlines were not saved, so which write was lost was not seen, and the
run with a 15 um resistor, which differs only in the read path, held the data. The flip-flop check
passed, because the write was clocked in. The bench now writes rows 0 and 1 with an idle cycle between them,
checks that each write opened its wordline and fails the run otherwise, and holds the macro down two
cycles longer, so that VDDP is below 10 % of VDD at the PD fall (the phases 0 to 20 ran with VDDP at
95 to 113 mV when PD fell 50 ns after the last write). Back-to-back writes stay judged by the
checkerboard.

**Write on wake-up at fs_hot.** With those bench changes the wake bench at fs_hot, 1.1 V read every
odd bit of row 0 as 0. A run with the storage nodes saved (scratch copy) shows row 0 written and held
through power-down, then overwritten after the wake-up: VDDP came up inside a CLK-high phase, WEN rose
about 18 ns after READY with no write asked for, BST followed, and at the next CLK rise the wordline of
row 0 opened with the data flip-flops at 0. The write flip-flop (``ctrl_pulse``) is reset only while CLK
is low, so it had powered up set, and WACT, which READY holds low, was set as soon as READY rose. The
flip-flop is now cleared while READY is low. The same hazard was there in the earlier runs; whether a
run showed it depended on where the flip-flop settled as VDDP rose.

With the clear in place, `signoff sim signoff/appvelt.toml wake` (-j 5) gives 0 bits wrong at every
corner and phase: 107.3 ns at tt, 103.2 ns at ff_hot, 104.9 ns at fs_hot and 173.0 ns at sf_cold
(phase 0), and at ss_cold 182.3, 172.3, 162.3, 152.3 and 192.3 ns at phases 0 to 40. The clear loads
the master node: the write path's setup (benches/clk2q.sp) went from 4.16 to 4.56 ns at ss_cold and
from 4.56 to 4.96 ns at sf_cold, within the 5 ns row. `signoff sim ... wm --corner ss_cold` (-j 3)
then wrote all 200 samples, sample 35 included, which before had raised BST 34.5 ns after CLK, after
START fell, and opened no wordline: mean 591.2 mV, sigma 23.5 mV, mean minus 4 sigma 497.2 mV,
vbl_clamp at most 0.091 mV. Sample 35 was that close to the end of START; the extra load moved it
back inside, which says the write at ss_cold still has no margin there (T3).

Whole macro at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sign-off run of the whole macro met the checkerboard at tt, at ss_cold (0.9 and 1.1 V), at
ff_hot and at sf_cold 1.1 V, and showed the failures below. What is still open is listed in
signoff/pending.

**Read wordline held through the next cycle at the cold corners.** At ss_cold and sf_cold, 0.9 V, RWLE
falls 13 ns after CLK fall, but RWL stays high until the address changes at the next CLK rise, so the
peak RWL in the following write is 105 % of VDDP. The row port of rowdec is skewed for its rising edge:
its second inverter pulls up through a 1.26 um pfet into the 25 um gate of the wordline driver, which
takes more than 10 ns at ss, 0 °C. The late WWL fall at ss_cold, 14.6 ns after WWLE and after BST and
WEN have fallen, has the same cause. The bitline is then back at 0.51 V with the wordline open, and a
cell that has not latched is restored, which leaves mismatch samples of wm unwritten.

**Corner names.** An earlier version of these notes read fs as a fast nfet and sf as a slow nfet. In the
kit's naming fs is a slow nfet with a fast pfet and sf a fast nfet with a slow pfet, as the device table
above shows (pfet 42.9 uA/um at fs, 1.4 uA/um at sf). The two failures below were first put down to the
swapped reading and are restated with the causes found in runs with the internal nodes saved.

**Lost writes at fs_hot.** At fs_hot most reads return all ones at 0.9 and 1.1 V, because no write
flips a cell. BST came from a tap of a gate chain whose edges are pfet-driven and fast at fs, while the
bitline discharge through the driver's nfet is slow there. The clamp let go 0.3 ns after the driver
turned on with the low bitline at 0.3 to 0.5 V, so NEG never went below +50 mV, the written cell's
pull-up lifted the floating bitline, and WEN fell before WWL so the cell was restored. Moving the tap
fixed fs_hot at 1.1 V and removed the wordline pulse at ff_hot, 0.9 V, so no fixed tap serves both. The
same cause kept the level above ground at ff_hot and fs_hot, 0.9 V (clamp opened with the low bitline at
268 to 380 mV). The write is now sequenced from a replica discharge and a replica wordline.

**Reads lost at sf_cold, 0.9 V.** At sf_cold and 0.9 V the checkerboard read 240 bits wrong, and the
reads failed, not the writes. RWLE's off edge came through a 1.26 um pfet into 30 um of driver gate, so
the previous row's RWL fell 7.8 ns after the next CLK rise and its read stacks held RBL at 40 mV against
the precharge. Every later read then returned ones. Widening those pull-ups to 5.04 um gave 0 errors in
a run at sf_cold. The off edges of ctrl and rowdec are now sized for sf_cold.

**Access not taken in the column benches.** The assist bench's +898 mV at sf_cold, 0.9 V, and five of
the first 24 wm samples at ss_cold came from the bench, not the column. CE rose 10 ns before CLK, and
the master of ctrl's write flip-flop reached only 0.53 to 0.66 V by the edge at ss_cold and sf_cold, so
the first write was not taken. assist paired boosts with data by count and could not see the lost
write. The inputs are now set 20 ns ahead, and every bench checks that its access happened.

**Figures missing from two benches.** One of the 30 wm samples at fs_hot stopped in the post script,
because its traced high-side curve rose by more than the 0.5 slope that margins.py accepts, so the
stretch row wm_mean_fs_hot had no figure. The rise was not the cell's. The ramp's first time steps are
0.07 to 0.15 mV apart, and a ripple of about 0.1 mV on an output at the rail exceeded half of such a
step. The same check stopped every ff_hot sample and 3 of 30 fs_hot samples at 1.1 V in the CI run of
commit 511aa45. margins.py now resamples each curve onto 501 even points before its checks, which gives
464 to 520 mV for those ff_hot samples and leaves the 0.9 V samples unchanged; a test with a real
30 mV rise still fails.

**Old-state lobe measured to the grid's edge.** When a write-mode sweep leaves only the old state, its
lobe is open toward the new state, and write_margin took the largest gap out to the end of the rotated
grid, where the flat extensions of the curves lie. Three different curve pairs gave the same -0.514 V.
The lobe is now bounded by the swept parts of both curves, and tests with three known lobes cover it.

Closed-loop write
~~~~~~~~~~~~~~~~~

**Replica detector too slow.** A long-channel pfet brings the bitline replica's detector near 30 % of
VDDP, but its output never rose within 16 ns at ss_cold. It was replaced by a 1.26/4.2 um inverter that
trips near 50 %, followed by two light stages. The low bitline is still within 0.09 mV of VSS at BST
rise over 200 samples at ss_cold.

**Ready synchroniser late in the column benches.** The synchroniser's master took about 11 ns after
READY, and in 5 of 200 samples at ss_cold the header's detector raised READY only at 19 ns, past the
first CLK rise. The wm and assist benches now start ready and idle by ``.ic``.

**NEG lifted by the written cell at fs.** With a 3.7 fF boost capacitor at fs_hot, 0.9 V, the written
cell's pull-up lifted the floating NEG from -138 mV to +190 mV before the cell flipped. The capacitor
was widened to 1.4 um. At 1.3 and 1.35 um a write still failed there, and at 1.4 um the level at
ss_cold, 1.1 V is -259.6 mV on the schematic column with its estimated wiring, past the -250 mV
limit. On the drawn column the same capacitor gives -215.0 mV at ss_cold, 1.1 V and loses 2 writes at fs_hot, 0.9 V, with the low
bitline lifted to +137 mV while the wordline is open (assist bench of the CI run of commit 1cfe5cf),
so the capacitor now has room to grow against the -250 mV limit.

**Write setup at sf_cold.** The master of the write flip-flop reached only 0.64 to 0.86 V by the clock
edge at sf_cold, a setup time of 8.1 ns. The decode's output inverter and the master pass gate were
widened, which gives 4.16 ns at ss_cold and 4.56 ns at sf_cold.

**A loop that substituted nothing.** An ngspice ``repeat`` loop with shell variables in the setup search
substituted nothing, so clk2q uses 25 parallel copies of the write decode and flip-flop instead.

**wm sample time.** Most of a wm sample's 28 s was the set-up of 15 idle rowdec rows. The bench now has
row 0 of rowdec and the enable loads of the other rows, and the sweep reuses the transient's instances
with a 1 us ramp, so a sample took 7.4 s of one thread on average at ss_cold. With the 10 ms ramp below
a nominal sample takes about 11 s.

**Write-mode curves traced too fast.** The model's margins at ss_cold came out 87.5 mV below the wm
bench's, and matched a dc sweep of the same probe within 0.5 mV. At ss_cold the high half-cell near
its trip is moved only by subthreshold currents, so a curve traced by the 1 us ramp lagged the static
curve and tripped up to 0.1 V late, and the bench overstated the write margin (591.2 mV mean over 200
samples in the CI run of commit 511aa45). On the nominal ss_cold sample at 0.9 V (`signoff sim ... wm
--samples 0`) a dc sweep gives 504.21 mV but needs gmin stepping at 150 of 181 points (192 s), and
ramps of 100 us, 1 ms and 10 ms give 510.64, 505.13 and 504.42 mV in about 11 s each. The curves are now
traced by the 10 ms ramp.

**Whole write past the cycle.** At ss_cold, 0.9 V a write took 69 to 83 ns from CLK rise to WEN's fall
over the mismatch samples of the write sequence's own runs, against the 40 ns budget; the wm run of
commit 835e392 with the drawn column's loads gives 64.7 to at least 82.7 ns over 200 samples (its
111 ns window cuts the slowest). The second of two back-to-back writes is therefore not taken at
ss_cold and sf_cold, 0.9 V. Five attempts (wider driver banks, single-gate latches for write active and
WWLE, a light copy of WEN for the sequence, wider end pull-ups, a one-delay timer) saved about 9 ns.
A sixth (the low-threshold replica detector and the light copy of BST below) saved 6.6 ns more on the
nominal sample. The stage figures are in doc/timing.rst.

**Replica detector against the clock at ss_cold.** Over the 200 wm samples at ss_cold, 0.9 V (run of
commit 835e392, extracted column loads on the replica), the low bitline reaches half of VDDP 9.9 to 10.9 ns
after CLK rise, but BST rises 22.6 to 34.5 ns after CLK rise, because the bitline replica discharges four
bitline loads. WWLE needs BST while START is still high, and START falls about 3 ns after CLK falls.
In sample 35 BST rose at 34.5 ns, after START had fallen, so no wordline opened; the bench fails that
run, as it must when the probe's wordline is missing, and the wm rows get no figure. The other 199
samples were all written (mean 592.4 mV, sigma 24.8 mV, vbl_clamp at most 0.089 mV). The cause is the
same as that of the whole write past the cycle.

**Replica detector tripping near ground, and a wordline lost after START fell.** In the CI run of
commit 162fc7a sample 168 of the 200 wm samples at ss_cold, 0.9 V raised BST 32.7 ns after CLK rise and
opened no wordline. A timeline of the nominal sample (`signoff sim ... wm --samples 0`, schematic, every
node of the write sequence saved in a scratch copy of the deck) shows where the time goes: the real low
bitline is within 1 mV of VSS 3.3 ns after the driver's gate rises, but the replica's detector output
rose only with the replica at 26 mV, 3 % of VDDP, because its standard pfet at ss, 0 °C conducts only
with its gate far below the rail. BST followed 6.8 ns later, 25.6 ns after CLK rise. WWLE needs BST
while START is high, and START falls about 12 ns after CLK falls. The scratch deck with extra load on
the replica, which moved BST to 62.3 ns, opened no wordline, and with a latched address term the same
deck wrote the probe.

Three changes were made. The detector's pfet is a low-threshold 2.52/0.35 um pfet_01v8_lvt, which
trips with the replica at about 37 % of VDDP at ss_cold (widening the standard pfet to 2.52 or 5.04 um
gained at most 1 ns). WWLE takes a light copy of BST from one inverter on the NAND3's output, so it
does not wait for the four BST drivers. The address term of WWLE is DEC, which START sets and the next
CLK rise clears, so a write whose replica is slow still opens its wordline within its own cycle. On
the nominal sample at ss_cold, 0.9 V BST now rises 20.8 ns after CLK and WEN falls 61.5 ns after it
(25.8 and 68.1 ns before); sf_cold gives 60.2 ns. Over the first 30 samples at ss_cold BST rises 19.8 to
23.7 ns after CLK and the write takes 59.9 to 69.6 ns, all 30 written, wm mean 497.3 mV, vbl_clamp at
most 0.075 mV (`signoff sim ... wm --samples 30`). Sample 168 itself, rerun from its deck with the
run's own .spiceinit, again raises BST at 61.0 ns and opens no wordline on the earlier circuit (START
fell at 64.4 ns), and on the changed one raises BST at 52.6 ns and is written. An earlier rerun of that
deck without the .spiceinit (which sets ngbehavior=hsa) drew other mismatch values and showed a normal
sample, so a deck taken out of a signoff run is only the same sample when it is run with that file.
The nominal write margins moved by at most 10 mV
against the tree before the change (tt 501.7 against 491.6 mV, ff_hot 1.1 V 476.3 against 479.3 mV,
fs_hot 1.1 V 372.7 against 364.6 mV, fs_hot 0.9 V -105.8 against -101.1 mV, ss_cold 506.4 against
505.1 mV). The assist bench on the extracted column gives -180.1 to -173.7 mV at ff_hot, 1.1 V
(-186.1 to -180.1 mV before, because the wordline now opens sooner after the kick) and -214.5 to
-210.3 mV at ss_cold, 1.1 V, with no write error and no cell disturbed.

**Written cell lifts the floating bitline at fs_hot, 0.9 V.** In the checkerboard at fs_hot, 0.9 V on the
extracted column 216 bits are wrong, all from writes, and a write fails for a whole row at a time. A
run with a cell of row 0 started opposite to its data (same deck, internal nodes saved) shows the
sequence working: the low bitline is at 0 mV 4 ns before BST, BST takes it to -150 mV, and the
wordline opens 3 ns later. Within 1 ns of the wordline the written cell's node falls from 0.90 to
0.48 V, but the charge that it and its fast pull-up pfet push into the floating bitline lifts NEG from
-150 to +17 mV, and NEG ends at +130 mV. The node recovers, the cell keeps its old value, and the
wordline falls 5 ns after it rose. The boost capacitor trades this against the level at ss_cold,
1.1 V, as the note on NEG lifted by the written cell says. The column's assist bench wrote at fs_hot
with the same capacitor on the schematic column; on the drawn column it also loses 2 writes there,
and the two runs differ only in the column's netlist (schematic with estimated wiring, or extracted).
The row function stays listed.

Crossings of the ranges
~~~~~~~~~~~~~~~~~~~~~~~

``make crossings JOBS=2`` (benches/crossings.toml) on commit 877eab2, assist with the extracted column,
wm on the column's schematic blocks, 30 samples:

* ss, 0 °C, MIM low: at 0.9 V the assist run fails, because write 2 of the back-to-back pair raises
  no BST and no wordline (the whole write past the cycle); the first write reaches -125.9 mV. At
  1.1 V -154.5 to -159.0 mV, no write errors, no cell disturbed. wm at 0.9 V: 30 of 30 written,
  mean 428.8 mV, sigma 56.5 mV.
* fs, 0 °C (slow nfet, fast pfet): assist at 0.9 V -148.0 to -151.3 mV with 2 write errors; at 1.1 V
  -177.4 to -183.4 mV, no errors. wm at 0.9 V: 17 of 30 written, mean -14.3 mV, sigma 194.5 mV. The
  pulse timer and the floating bitline still do not hold the slow pass gate against the fast pull-up
  long enough.
* ff, 70 °C, MIM high: assist -188.0 to -191.8 mV at 0.9 V, -233.7 to -239.4 mV at 1.1 V, no write
  errors, no cell disturbed.

The same target on commit 835e392 (``signoff run -j 4``, before the low-threshold replica detector and
before the wm curves were traced by the 10 ms ramp) gave:

* ss, 0 °C, MIM low: at 0.9 V the assist run fails, because write 2 of the back-to-back pair raises
  no BST and no wordline (the whole write past the cycle); the first write reaches -125.7 mV. At
  1.1 V -155.9 and -160.8 mV, no write errors, no cell disturbed. wm at 0.9 V: 30 of 30 written,
  mean 526.3 mV, sigma 34.8 mV.
* fs, 0 °C (slow nfet, fast pfet): assist at 0.9 V -148.0 and -152.3 mV with 2 write errors, the low
  bitline at 119.5 mV when the wordline opens; at 1.1 V -186.9 and -192.2 mV, no errors. wm at 0.9 V:
  11 of 30 written, mean -41.1 mV, sigma 239.4 mV. The pulse timer and the floating bitline do not
  hold the slow pass gate against the fast pull-up long enough (T2 and the note above).
* ff, 70 °C, MIM high: assist -188.2 and -192.6 mV at 0.9 V, -231.7 and -236.5 mV at 1.1 V, no write
  errors, no cell disturbed.

The failing cases are listed in signoff/pending under corner-crossings.

Read path
~~~~~~~~~

**RC start that closed the write window.** An RC START with a gate tail took 14.8 ns at ss_cold, after
the write window of the first cut had closed, so writes failed and cells sat at 0.45 V. The detector now
drives the start directly, and R was cut to 15 kOhm. Even so the RC start closed that write window at
the 1.1 V corners, so the read enables have their own start (RSTART) and the write sequence keeps the
gate-chain START.

**Slow read enable.** A NAND and three inverters for RWLE took 7 ns from the start at sf_cold. RWLE is
again one NAND stage into its drivers, with a wide pfet on the clock input.

**Wider sense pfet.** An 8.4 um pfet in the skewed inverter cut the latch margin at ss_cold from 3.0 to
1.1 ns, because it loads RBL and barely conducts there. It stays at 4.2 um.

**Reads lost at ss_cold, 0.9 V on the drawn column.** In the checkerboard at ss_cold, 0.9 V with the
extracted column (run of commit 835e392) every read returns 0: RWL opens 17 ns after CLK rise, but the
read latch's input rises to at most 0.10 V before LAT falls 32.3 ns after CLK rise. The read path
was sized with 7 fF of estimated read-bitline wiring and had 2.3 ns of latch margin there; the drawn
column's read bitline carries 14.9 fF. The same run at sf_cold and fs_hot, 0.9 V reads without error
(latch margin 10.9 and 9.9 ns). A run of the same deck to the first read with internal nodes saved
shows where the time goes: RWL0 is up 16 ns after CLK rise, RBL falls at about 50 mV/ns to 0.3 V at
28 ns, but the skewed inverter's output starts to rise only at 30 ns, with RBL near 0.2 V, and is at
0.73 V at 34 ns, after LAT has fallen at 32 ns. At ss, 0 °C the pfet and nfet thresholds add up to
more than the 0.9 V supply, so the 4.2 um pfet conducts only once RBL is far below VDDP minus its
threshold; the inverter trips late, not early. Attempt 1, in a scratch copy of that run's netlist:
the sense pfet as a pfet_01v8_lvt of 4.2/0.35 um (the kit's shortest low-threshold pfet) reads the
checkerboard at ss_cold, 0.9 V with 0 read errors and a latch margin of 3.97 ns; the 128 write errors
of T3 remain. The same change at fs_hot, 0.9 V and ff_hot, 1.1 V, where a low-threshold sense pfet
is most likely to trip on leakage, reads every bit as stored (0 read errors, latch margins 16.9 and
22.9 ns; fs_hot keeps its write errors). The low-threshold sense pfet is now in spice/rsense.sp.

**Address gap at ff_hot.** RSTART's RC of 15 kOhm and 50 fF held RWLE only 0.97 ns behind the last
address edge at ff_hot, 1.1 V (row aq_gap, at least 1 ns). A transient of the RSTART path alone
(flip-flop replica inverter, res_high_po, MIM, detector; schematic, 30 fF load, scratch deck) gives
0.96, 1.09, 1.17 and 1.26 ns at ff_hot, 1.1 V and 4.90, 5.48, 5.86 and 6.24 ns at ss_cold, 0.9 V
for a resistor length of 15, 18, 20 and 22 um. The resistor is now 20 um long (about 20 kOhm): with
the low-threshold sense pfet, `signoff sim signoff/appvelt.toml checkerboard` (-j 1) gives at
ff_hot, 1.1 V 0 errors, an address gap of 1.19 ns and a latch margin of 22.7 ns, and at ss_cold,
0.9 V 0 read errors, a latch margin of 3.15 ns and the 128 write errors of T3.

**Read access scored on failed reads.** The checkerboard measurement started the read access at 0 ns
and took the latest Q edge that matched the data, so a run in which every read failed printed 0 ns
and the stretch row read_access was shown as met. A run with any wrong bit now has no read-access
figure, and two tests cover a wrong read and a run with every read wrong.

**Unmade measure taken as a level.** The wake bench read -1 uV as a measure not made, which faulted
the runs at sf_cold, ff_hot and fs_hot. Unmade measures now start from -1.

Column layout
~~~~~~~~~~~~~

**li spacing at the wide devices.** At devices 1 um wide and more the licon column came within 0.065 um
of the diffusion's end, which pulled its li within 0.14 um of the gate contact (li.3). Licons now stay
0.1 um or more inside the diffusion.

**Via and met1 rules at the bitline vias.** Track lengths counted only device pins, so via.4a and met1.6
failed at the bitline vias. The array's lines are now counted in the track spans.

**PLATE open in LVS.** The pin stacks were skipped on every PLATE pin instead of only the MIM's.

**Heavy bitlines.** With VDD and RBL in met2 0.2 um from the write bitlines, WBL carried 20 fF of wiring,
and the checkerboard at tt, 1.0 V on the extracted column read 80 bits wrong (the 0 bits of ten reads
returned 1). Spacing them 1.2 um away and drawing the bitlines at minimum width brought WBL to 13.0 fF.

**Slow driver path in the layout.** Long channel crossings and 1.6 fF of coupling from WEN to SLN made
WEN to SL 5.7 ns on the extracted column against 3.0 ns on the schematic at ss_cold. Shared tracks and
each driver chain beside its bitline brought it to 4.7 ns.

**Row judged on the schematic.** With ctrl, rowdec and header listed in the column's configuration,
signoff judged column_nbl_level on the schematic. The configuration lists only the column and its
children, and the assist deck includes the other blocks itself.

Sequencer logic
~~~~~~~~~~~~~~~

**Accesses taken while RDY was low in reset.** With STOP = PD and step 2, holding RST_N low while
the macro ran forced RDY low, but ctrl's synchroniser stayed high and ctrl took an access at every
CLK rise, against the RDY rule (25 failed checks in seqbench). STOP is now also raised while RST_N is
low, so SYNC clears at the next CLK rise. Because RST_N is asynchronous, the first CLK rise after it
falls can still take an access while RDY is low; seqbench allows that one rise and doc/logic.rst
states it.

**A check that expected the wrong ISO.** A seqbench check expected ISO to stay high when PD fell 5 ns
after SLEEP rose. SLEEP had only just started to discharge the rail, VDDP was still above 95 %, and
READY rose again at once, so ISO fell as it should. The check now requires ISO to follow READY.

**seq stalled at 0.9 V on the slow corners.** With seq's hd cells extracted from the kit's layouts,
the macro did not enter power-down at ss_cold, 0.9 V (the wake bench found VDDP at 0.901 V with ISO
and SLEEP low when PD fell). The hd cells' pull-ups are high-threshold pfets of 0.42 to 0.84 um, nearly
off at ss and sf, 0 °C, 0.9 V. The SLEEP clock gate (nor2b_1) reached only 0.58 V (ss_cold) and 0.43 V
(sf_cold) in CLK2's 50 ns high phase, and without it dfrtp_1 still takes 62 to 81 ns from clock to Q,
which leaves the next flip-flop 19 to 38 ns in a 100 ns period. In seq alone (working decks, not kept)
it skipped every other CLK2 rise at ss_cold and stepped irregularly at sf_cold with a 100 ns period,
stepped on every rise from 120 ns, and no longer depended on the period from 150 ns. dfrtp_2,
dfrtp_4, dfrbp_1, dfstp_1, dfxtp_1, dfxtp_4 and dfrtn_1 chains did no better at 100 ns, because every
size shares the same inner transistors. ctrl now divides CLK by 4 for seq (200 ns), and seq's
flip-flops take CLK2 directly. That is safe because once SLEEP is high every step holds 1 and takes 1,
so the late edges of CLK2 while VDDP discharges change nothing. The kit's schematic cells, without
junction areas, had hidden this.

**RDY slow to fall.** RDY mapped to and4_1, whose small inner stage rises slowly at 0.9 V, and fell 44
ns (ss_cold) and 70 ns (sf_cold) after SYNC, later than the next CLK rise in the second case. seq's logic
now maps only to nand and inv cells of drive 2 and up, and RDY falls 21 to 23 ns after SYNC there.

**Wake bench entered power-down too late.** With seq at CLK/4, ISO rose at 928 ns and SLEEP at 1110 ns
in the wake bench at ss_cold, 0.9 V, and the weak rail discharge brought VDDP only to 124 mV by the PD
fall at 1610 ns, so the bench reported that the macro was not down. PD now falls at cycle 36 (1810 ns).
PD's fall to SLEEP's fall took 16.9 ns there through aon's gates, against a 15 ns step of the wake-up
budget, because a pfet_01v8 at ss_cold turns on only once SLEEP_SEQ is below about 0.2 V. SLEEP's
path now has a low-threshold pfet on SLEEP_SEQ and a low-threshold nfet on SLEEP_0, and the CI run of
commit 11cf0d8 gives 14.82 to 14.99 ns at ss_cold over the five PD phases (doc/power.rst).

**Input setup past 5 ns.** The address and data flip-flops' master pass pfet was 0.42 um, and a rising
D needed 12 to 15 ns of setup at sf_cold, 0.9 V, unseen because wrq_setup covers CE only. With 1.68 um
it needed about 3 ns from the pin, but the input gate added for power-down brought it to 6 to 8 ns,
and a falling CE had to arrive 7.5 ns ahead to cancel a write, because the write decode's nand3 pulled
its output up through 0.84 um pfets into the 10 um inverter and that inverter pulled WRD down through
0.42 um. The benches/inputs.sp rows now measure every edge. Recorded steps at ss_cold, 0.9 V: nand3
pfets at 2.52 um gave a CE fall setup of 5.53 ns; nand3 pfets at 5.04 um with the pass pfet at 3.36 um
gave 5.24 ns and a data setup of 5.99 ns; the decode inverter's nfet at 1.26 um and the input gate at
nand2 1.68 um nfets and an inverter of 7.56 um pfet gave 2.74 and 4.74 ns. With the input inverter's
pfet at 10.08 um these sims gave a data setup of 4.49 ns at ss_cold and 4.74 ns at sf_cold, and the pd
current at ff_hot, 1.1 V with every input high is 1.450 uA (1.106 uA with the first gate sizes). With
the bench's defined start (below), the CI of commit 162fc7a gives a data setup of 4.49 and 4.99 ns, a
data_fall_setup of 4.69 and 4.49 ns, a CE fall setup of 2.74 and 3.25 ns, and wrq_setup 4.96 ns at
ss_cold and sf_cold, 0.9 V.

**Input bench without a defined start.** The input bench's flip-flops powered up in whatever state the
operating point gave. At ff_hot, 1.1 V the reference setup copy started high, its rise was never found,
and the run printed the sweep's starting value of 10 ns as a setup. The bench now loads every
flip-flop with a CLK rise at 4 ns, checks that the setup copies start low and that the reference copies
take their data, and stops the run otherwise. The figure data_fall_setup moved from 3.89 to 4.69 ns
at ss_cold with the defined start.

**Hold beyond the swept range.** The first input bench swept a data fall from 1 ns before the CLK rise
and found the old data kept at every point, because the input gate delays the data by more than the
flip-flop's hold. The sweep starts 6 ns before the rise (7 ns for CE's, which sees the decode), and a
hold at the first point of the sweep stops the run instead of printing a figure.

**Power-on term not holding at ss_cold.** On a supply ramp at ss_cold (review_ramp), RDY reached 70.5 %
of VDD and SLEEP fell to 24.1 % while VDD was low. In aon, seq and the header alone, POR followed VDD
(0.61 V at 0.63 V) while ISO stayed at 45 mV and SLEEP at 0.43 V until VDD passed about 0.7 V, because
every high level in aon comes from a pfet_01v8, nearly off there. A safe state that an nfet holds
directly from the power-on signal (RDY's last stage a nor2 with it, and an nfet from VDDP to VSS on it)
is the likely fix. It is not built.
