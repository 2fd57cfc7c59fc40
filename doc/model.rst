Margin model
============

The model in appvelt/model.py predicts the spread of the write and hold margins and of read delay of
the 8T cell from the current-voltage tables of the cell's own devices at one corner. It follows the
seed study, "Static Noise Margin of Ultrathin-Body SOI Subthreshold SRAM Cells: An Assessment Based on
Analytical Solutions of Poisson's Equation" (section II.B), in which the transfer curve of each
half-cell is found from the current balance at its storage node and the margins are taken as the
largest and smallest squares between the curves. The margins are measured by appvelt/margins.py, the
same code that the hold and wm benches use. The command bench model (appvelt/model_bench.py) makes
every table in the run that prints the figures, so no result is cached.

Equations
---------

With every current taken into the storage node, the output of a half-cell at input V_in is the
voltage V_out at which

.. math::

   I_{PU}(V_{in} + \Delta V_{PU}, V_{out}) + I_{PD}(V_{in} - \Delta V_{PD}, V_{out})
   + I_{PG}(V_{WL} - \Delta V_{PG}, V_{out}) = 0

Each ΔV is a threshold shift that weakens its device, entered as a shift of the gate. The sum falls
with V_out, so the root is found by bisection over the table's node range, and a balance with no root
inside that range is an error. For the write-mode curves the written half-cell's pass gate has its
drain at the low bitline level V_BL and its gate at VDDP, and the other half-cell's pass gate has both
at VDDP. In hold the pass gate has its gate at 0 and its drain at VDD.

V_BL is the level of the low bitline when the storage nodes cross, and it differs between samples. The
model draws it for each sample as

.. math::

   V_{BL} = a + \sum_k b_k z_k + \sigma_r z_r

where z_k is the sample's draw for device k of the two half-cells in units of its sigma, with the
weakening direction positive, and z_r is a further independent normal draw. The terms b_k z_k carry the
part of the level that follows the probe's own devices, and σ_r the part set by the write driver, the
assist and the other cells of the column.

Read delay is the time for the read stack to discharge the read bitline from VDDP to the trip point of
the skewed sense inverter:

.. math::

   t_{read} = C_{RBL} \int_{V_{trip}}^{VDDP} \frac{dV}{I_{stack}(V)}

At each bitline level the internal node of the stack is solved so that the access and driver currents
agree. The keeper and the leakage of the unselected cells are left out, so the delay is the stack's
own.

Each Monte Carlo sample draws an independent normal threshold shift for every device of the two
half-cells and its own V_BL (1,000 samples, seed 1), and for the two read devices (1,000 samples,
seed 2). The figures are the mean, the sample sigma and the mean minus 4 sigma. For read delay the
tail is the mean plus 4 sigma.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - I_PU, I_PD, I_PG tables
     - Nested DC sweep (10 mV steps) of the halfcell devices as they stand in the netlist that signoff
       passes to the bench, with the gate from -0.3 V to VDD + 0.3 V and the storage node from 50 mV
       below the lowest drain level (or 0) to VDD + 50 mV
   * - Written pass gate
     - The same sweep with the drain at levels 10 mV apart, covering the nominal V_BL and the level
       runs' mean plus and minus 5 of their sigmas, interpolated linearly between levels
   * - Nominal V_BL and VDDP
     - The bench's own run of benches/wm.sp at the corner, without mismatch: the low bitline and VDDP
       when the probe's storage nodes cross
   * - a, b_k and σ_r
     - 16 runs of the write transient of benches/wm.sp with the kit's mismatch on (seeds 1001 to
       1016, above those of the wm bench's samples), each ending once the write's result is written.
       Each gives V_BL at the crossing and the kit's threshold shift (delvto) of the six probe devices.
       A least-squares fit of V_BL to the six shifts, each divided by the kit's sigma of that device,
       gives a and b_k, and the residual's sigma (with 7 degrees of freedom taken) is σ_r
   * - Kit sigma of each device
     - Sigma of the delvto of the 200 copies of each halfcell device in the mismatch run below
   * - Read access and driver tables
     - The cell8t read devices swept in the same run, the access device at 12 bitline levels from 20 %
       of VDDP to VDDP
   * - C_RBL
     - Small-signal capacitance of the read bitline at 1 MHz, with the wire load of colwires in
       spice/wires.sp (taken from the column's extraction), the read devices of 16 rows and the sense
       front end of rsense (precharge, keeper, skewed inverter)
   * - V_trip
     - DC sweep of the skewed sense inverter, where its output crosses VDDP / 2
   * - Threshold sigmas
     - 200 copies of each device with the kit's mismatch on (seed 7), each copy's threshold taken as the
       gate voltage at which it carries the median copy's current at 70 % of VDD and a drain-source
       voltage of VDD in magnitude

Because the tables come from the netlist of the run, a change of a device in spice/cell8t.sp reaches
the model. The planted fault tests/faults/pullup_double.patch, which doubles the pull-up width, is
caught this way by the row model_wm_tail. With the patch applied to a copy of the working tree of
commit f221be3, the model gives a write-margin tail of -314.3 mV at ss_cold, 0.9 V (mean 370.3 mV,
sigma 171.1 mV), against 393.3 mV without it. The stronger pull-up delays many flips, so the level
runs spread to a sigma of 53.4 mV, against 12.6 mV without the patch.

Figures
-------

Each model figure below is from ``signoff sim signoff/appvelt.toml model --corner CORNER --at vdd=V
-j 1`` on the working tree of commit f221be3 (the flip level fitted to the probe's shifts, attempt 3
below). A model run takes 6 to 7.5 minutes of one thread, most of it in the 16 level runs. "Nominal" is
the model without mismatch at the nominal V_BL. "DC sweep" is the write margin of the two probe
half-cells swept as transistors at DC in the same run, with the same V_BL and VDDP. "Ramp trace" is the
write margin of the same run's benches/wm.sp curves, traced with its 10 ms ramp. "Runs" are the 16
level runs with mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal V_BL (mV)
     - Runs' V_BL mean (mV)
     - Runs' V_BL sigma (mV)
     - Nominal (mV)
     - DC sweep (mV)
     - Ramp trace (mV)
     - WM mean (mV)
     - WM sigma (mV)
     - WM tail (mV)
   * - tt, 1.0 V
     - -46.9
     - -54.8
     - 7.4
     - 491.7
     - 491.3
     - 491.6
     - 499.2
     - 28.7
     - 384.6
   * - ss_cold, 0.9 V
     - -77.6
     - -79.8
     - 12.6
     - 505.2
     - 504.9
     - 505.2
     - 504.9
     - 27.9
     - 393.3
   * - ff_hot, 1.1 V
     - -11.1
     - -13.8
     - 11.2
     - 479.3
     - 479.2
     - 479.3
     - 481.4
     - 26.3
     - 376.4
   * - sf_cold, 0.9 V
     - -60.6
     - -59.7
     - 4.6
     - 460.9
     - 460.9
     - 460.9
     - 462.8
     - 29.8
     - 343.7
   * - fs_hot, 1.1 V
     - -34.5
     - -30.6
     - 15.0
     - 364.7
     - 364.5
     - 364.6
     - 344.9
     - 130.3
     - -176.4

The hold and read figures do not depend on V_BL. The table below is from the same command on an
earlier tree, and the runs above repeat its hold figures within 0.1 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - HM mean (mV)
     - HM sigma (mV)
     - HM tail (mV)
     - C_RBL (fF)
     - V_trip (V)
     - Read delay mean (ns)
     - Read delay tail (ns)
   * - tt, 1.0 V
     - 430.1
     - 8.6
     - 395.6
     - 26.0
     - 0.691
     - 0.80
     - 1.79
   * - ss_cold, 0.9 V
     - 389.2
     - 8.9
     - 353.6
     - 26.0
     - 0.600
     - 7.01
     - 28.9
   * - ff_hot, 1.1 V
     - 455.1
     - 8.2
     - 422.3
     - 29.5
     - 0.800
     - 0.32
     - 0.53
   * - sf_cold, 0.9 V
     - 314.8
     - 14.8
     - 255.8
     - 24.9
     - 0.514
     - 0.94
     - 2.17
   * - fs_hot, 1.1 V
     - 412.5
     - 13.3
     - 359.1
     - 34.5
     - 0.885
     - 0.75
     - 1.58

The fitted threshold sigmas are 20 to 23 mV for the pull-up, 28 mV for the pull-down and 53 to 58 mV
for the pass gate and the two read devices, which are all 0.42 by 0.15 um nfets.

At fs_hot, 1.1 V the strong pull-up brings many samples close to a failed write, so the write-margin
distribution has a long tail toward zero. Of its 1,000 samples 396 lie below 300 mV and 5 are
negative, its sigma is 130.3 mV, and the mean minus 4 sigma is negative.

Comparison with the schematic
-----------------------------

The hold figures at 0.9 V agree with the 200-sample schematic runs: 389.2 against 390.0 mV mean and
8.9 against 9.0 mV sigma at ss_cold, and 314.8 against 316.3 mV and 14.8 against 14.6 mV at sf_cold.

The model's nominal write margin agrees with the DC sweep of the same transistors within 0.5 mV and
with the wm bench's 10 ms ramp trace within 0.4 mV at every corner. At fs_hot, 1.1 V the model's
curve of the written half-cell lies within 0.07 mV of the ramp trace at each of its 201 points. The
other half-cell's curve differs by at most 10.5 mV, at its steepest point (input 0.66 V), with an rms
difference of 1.1 mV, and from the DC sweep by at most 0.38 mV. These curves are from
``signoff sim signoff/appvelt.toml model --corner fs_hot --at vdd=1.1 -j 1`` on the working tree of
commit fce3df2 (attempt 0 below). With the 1 us ramp that benches/wm.sp used before, the trace lay
above the static curves by 87.5 mV at ss_cold, 18.5 mV at tt and 15.4 mV at sf_cold. Near its trip
point the high half-cell's node is moved by subthreshold currents of the pull-down, and at 0 °C on
the slow nfet its time constant was comparable to that ramp. The schematic means of the CI run of
commit 511aa45 (591.2 mV at ss_cold, 513.5 mV at tt) carry that lag.

Level of the low bitline at the flip
------------------------------------

The write assist leaves the low bitline floating below VSS when the wordline rises. The written node
then discharges into it through the pass gate, and the pull-up feeds it until the cell flips, so the
bitline climbs toward VSS during the flip. Without mismatch the nodes cross
0.11 ns after the wordline reaches 90 % of VDD, with the bitline at -34.5 mV. With mismatch the level
at the crossing moves with the probe's own devices, which set how soon the nodes cross, and with the
write driver, the assist and the other cells of the column, which set where the bitline starts.

``signoff sim signoff/appvelt.toml wm --corner fs_hot --at vdd=1.1 --samples 30 -j 2`` on the working
tree of commit fce3df2 gives a mean write margin of 311.0 mV with a sigma of 137.0 mV, the same as the
CI run of commit 162fc7a. In its 30 samples the level at the crossing runs from -55.2 to -0.4 mV, with
a mean of -29.6 mV and a sigma of 12.4 mV, and VDDP varies by 0.1 mV, so VDDP plays no part. The
sample at -0.4 mV crosses 0.25 ns after the wordline and has the smallest margin, 36.8 mV. The margin
falls as the crossing comes later (correlation -0.89 between the margin and the flip time), but the
level is not correlated with the model's margin of the same sample at the nominal level (0.04).

The 16 level runs give the following fits (a, b_k and σ_r in mV, b_k per sigma of the device's
shift, with the written half-cell's devices first):

.. list-table::
   :header-rows: 1

   * - Corner
     - a
     - b written PU, PD, PG
     - b other PU, PD, PG
     - σ_r
   * - tt, 1.0 V
     - -53.6
     - -1.1, -0.7, -0.6
     - 3.6, -1.1, 2.9
     - 6.4
   * - ss_cold, 0.9 V
     - -78.5
     - -5.2, 1.3, -5.5
     - -0.1, -1.4, 6.3
     - 4.6
   * - ff_hot, 1.1 V
     - -12.4
     - -5.6, 0.5, -6.8
     - 3.1, -1.4, 0.6
     - 6.6
   * - sf_cold, 0.9 V
     - -59.4
     - -1.8, 0.0, -2.8
     - -1.6, -0.3, 1.9
     - 1.9
   * - fs_hot, 1.1 V
     - -29.2
     - -5.9, 0.4, -2.7
     - 2.2, -4.9, 6.5
     - 10.4

A weaker written pull-up feeds less charge into the bitline, and a weaker written pass gate draws the
written node's charge more slowly, so both leave the level lower. A weaker pass gate on the other side
slows the rise of the other storage node and so delays the crossing, and the bitline climbs further.
A fit to the 30 schematic samples above gives the same signs for the written pull-up and pass gate and
for the other pass gate. With 16 runs and 7 terms each slope is known to about a quarter of σ_r.

The schematic's own draws
~~~~~~~~~~~~~~~~~~~~~~~~~

To separate the model's error from the draw of the 30 samples, the kit's threshold shift (delvto) of
each probe device was read for each schematic sample. Each sample's deck was loaded again with its
own seed and the .spiceinit that signoff writes, whose ngbehavior setting changes the draw, and the
instance parameters were printed. The draws of the same deck at 232 more seeds between 31 and 325
were read the same way. Each shift is a pure threshold shift in the kit's models, and it was entered into the model's
curves as a gate shift, with each sample's own level, using the tables of the attempt 0 run at fs_hot,
1.1 V and the written pass gate tabled at drain levels from -100 to +60 mV.

.. list-table::
   :header-rows: 1

   * - Draws
     - Level
     - Model mean (mV)
     - Schematic mean (mV)
   * - The 30 schematic samples
     - Each sample's own
     - 312.7
     - 311.0
   * - The 30 schematic samples
     - -34.5 mV
     - 328.2
     - --
   * - 262 seeds between 1 and 325
     - -34.5 mV
     - 341.1 (standard error 7.8)
     - --
   * - The model's own, 1,000 samples
     - -34.5 mV
     - 360.8
     - --

Sample by sample the model differs from the schematic by +1.7 mV on average with a sigma of 11.4 mV,
and by 9.3 mV sigma when the pull-up's shift is taken as 0.83 of its delvto (the pfet's fitted
threshold sigma is 0.80 of its delvto sigma at fs_hot). The model therefore reproduces each schematic
sample from its devices and its level. The 30 samples' own levels lower their mean by 15.5 mV. The
remaining gap lies in the draw: the 30 seeds give 13 mV less than all 262, and the 262 seeds give
19.7 mV less than the model's own draws, which give 350.4 to 360.8 mV over four numpy seeds. 1,500
copies of the pass gate in one deck give a delvto mean of -0.4 mV (standard error 1.5 mV) and a sigma
of 56.2 mV, so the kit's draw is unbiased. At a sigma of 130 mV the standard error of a 30-sample
mean is 24 mV, so even an exact model's 1,000-sample mean would lie within 15 mV of the 30-sample
schematic mean only about half the time. This study used the wm and attempt 0 runs named above and
was not repeated for attempt 3.

The schematic's 30 margins have the same skew as the model's, with 15 of them below 300 mV against
396 of the model's 1,000 (attempt 3), and a tail toward zero. They also gather in two groups, 13
between 150 and 250 mV and 15 between 300 and 550 mV, with one sample between them and one at
36.8 mV. The model's 1,000 margins show no such gap, but the model reproduces the 30 samples one by
one from their own shifts, so the gap lies in their draw.

Attempts
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model of V_BL
     - fs_hot, 1.1 V (mV)
     - tt, 1.0 V (mV)
     - Held in the code
   * - 0
     - One level for every sample, from the nominal write run
     - 360.8 mean, 122.5 sigma
     - 491.3 mean
     - No
   * - 1
     - Fitted to the probe's own device shifts, quadratic along each device
     - 364.1 mean, 115.9 sigma
     - 501.6 mean, 24.8 sigma
     - No
   * - 2
     - Drawn independently of the cell, from the mean and sigma of 24 level runs
     - 354.6 mean, 127.4 sigma
     - 501.9 mean, 26.1 sigma
     - No
   * - 3
     - Fitted to the probe's kit shifts over 16 level runs, with an independent residual
     - 344.9 mean, 130.3 sigma
     - 499.2 mean, 28.7 sigma
     - Yes

The schematic mean at fs_hot, 1.1 V is 311.0 mV and at tt, 1.0 V 497.2 mV (30 samples each, CI run of
commit 162fc7a). The attempt 0 figures are from that CI run, those of attempts 2 and 3 from
``signoff sim signoff/appvelt.toml model --corner CORNER --at vdd=V -j 1`` on the working trees of
commits 530dd95 and f221be3. Attempt 1 was run on an earlier tree, where attempt 0 gave 367.1 mV at
fs_hot against a schematic mean of 315.3 mV, and its code is not kept.

In attempt 1 the bench ran the write transient of benches/wm.sp 12 more times, with one probe device
at a time shifted by plus and minus 1.5 of its sigmas through a source in series with its gate, so
that the shift is the model's own. The slope and curvature of the level along each device came from
central differences, and the written pass gate was tabled at 13 bitline levels 20 mV apart about the
nominal one and interpolated linearly in the level. At fs_hot the fit gives the level a mean of
-34.4 mV and a sigma of 7.0 mV over the model's 1,000 samples, against 15.9 mV in the schematic of
that tree. The written pass gate dominates, and a stronger one raises the level (-22.3 mV at minus
1.5 sigma against -37.0 mV at plus 1.5 sigma), because it draws the written node's charge faster. That
is the direction of an easier write, so the fit moves the mean by only 3.0 mV. The one-at-a-time
shifts do not reach the late flips of the weakest cells, where the level rises fastest, and they leave
out the mismatch of the write driver, the assist and the other cells. At tt the curvature terms lower
the level's mean from -45.9 to -54.8 mV and raise the write-margin mean by 11.4 mV. A run took 5.3
minutes of one thread. At fs_hot the transient with the pull-down 1.5 sigma stronger stopped on a
time step too small in the write driver, so it was rerun with a shift 0.8 times smaller, and at
fs_hot, 0.9 V the probe with the pull-up 1.5 sigma stronger was not written.

Attempt 2 draws that missing mismatch. The bench runs the write transient 24 times with the kit's
mismatch on in every device of the bench (seeds 1001 to 1024), and each model sample takes a level
from a normal distribution with the runs' mean and sigma, independently of its own shifts. At fs_hot
the runs give a mean of -32.7 mV and a sigma of 13.5 mV. The mean lies 1.8 mV above the nominal run's
level, and the model's mean falls by 6.2 mV to 354.6 mV, nearly all of it from the higher mean level,
as the split of attempt 3 below also shows. At
ss_cold, 0.9 V the model gives 506.2 mV (tail 377.2 mV). A run took 7.6 to 8.1 minutes of one thread,
close to the bench's 10-minute limit.

Attempt 3 keeps the level runs and gives the level back its link to the cell, which attempt 2 drops.
Each run also prints the kit's threshold shift of the six probe devices, and the level is fitted to
them as in the equation above, with the rest of its spread drawn as the residual σ_r. The runs were
cut to 16 to keep the bench near 7 minutes. On the same 16 runs at fs_hot the runs' mean level alone
takes the model from 360.8 to 348.4 mV, their spread drawn independently (attempt 2) to 347.9 mV, and
the fit to 344.9 mV, so the link to the cell is worth 3.0 mV. Attempt 3 is held, because it is the
most complete of the four and moves every corner toward the schematic. It closes 15.9 mV of the
49.8 mV miss at fs_hot and leaves 33.9 mV, which the study above places in the draw of the 30
schematic samples.

Agreement in the sign-off run
-----------------------------

The ``.ci/run`` of commit 162fc7a, with the wm curves traced by the 10 ms ramp, compares the model's
mean write margin with the schematic's as the locked goals do (schematic means over 30 samples, and
over 200 at ss_cold):

=============== =========== ================ ================= =====================
Corner          Model (mV)  Schematic (mV)   Difference (mV)   Goal (at most 15 mV)
=============== =========== ================ ================= =====================
tt, 1.0 V       491.3       497.2            5.9               met
ss_cold, 0.9 V  502.9       no figure        --                no figure
ff_hot, 1.1 V   479.8       481.6            1.9               met
sf_cold, 0.9 V  463.8       455.7            8.1               met
fs_hot, 1.1 V   360.8       311.0            49.8              missed
=============== =========== ================ ================= =====================

At ss_cold one of the 200 schematic samples (168) opens no wordline within the wm bench's window, so
the schematic mean has no figure; the other 199 give 505.8 mV (``make datasheet`` on the same
commit), 2.9 mV from the model. The model's own write-margin tail at ss_cold is 397.3 mV (row
model_wm_tail), and the planted doubled pull-up brought it below 50 mV in the same run's fault check.

The held model (attempt 3, the runs of the Figures table) against the same schematic figures:

=============== =========== ================ =================
Corner          Model (mV)  Schematic (mV)   Difference (mV)
=============== =========== ================ =================
tt, 1.0 V       499.2       497.2            2.0
ss_cold, 0.9 V  504.9       505.8 (199)      0.9
ff_hot, 1.1 V   481.4       481.6            0.2
sf_cold, 0.9 V  462.8       455.7            7.1
fs_hot, 1.1 V   344.9       311.0            33.9
=============== =========== ================ =================

The schematic figure at fs_hot was repeated on the working tree of commit fce3df2 (311.0 mV). The
schematic means at the other corners were not rerun.

The ``.ci/run`` of commit 11cf0d8 runs the held model with the changed write sequence (the
low-threshold replica detector, WWLE from a light copy of BST, doc/timing.rst), which moves both the
schematic's flip level and the model's flip-level runs:

=============== =========== ================ ================= =====================
Corner          Model (mV)  Schematic (mV)   Difference (mV)   Goal (at most 15 mV)
=============== =========== ================ ================= =====================
tt, 1.0 V       503.9       504.8            0.9               met
ss_cold, 0.9 V  504.5       504.3 (200)      0.2               met
ff_hot, 1.1 V   483.9       486.5            2.6               met
sf_cold, 0.9 V  462.5       462.9            0.4               met
fs_hot, 1.1 V   331.2       354.5            23.3              missed
=============== =========== ================ ================= =====================

At fs_hot the model now lies below the schematic's 30-sample mean, where it lay above it before, which
fits a gap that comes from the draw of 30 samples rather than from a bias of the model. The model's
write-margin tail at ss_cold is 405.7 mV (row model_wm_tail), and the planted doubled pull-up failed it
in the same run's fault check.
