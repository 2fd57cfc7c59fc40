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

Read delay is the time for the read stack to discharge the read bitline from VDDP to the trip point of
the skewed sense inverter:

.. math::

   t_{read} = C_{RBL} \int_{V_{trip}}^{VDDP} \frac{dV}{I_{stack}(V)}

At each bitline level the internal node of the stack is solved so that the access and driver currents
agree. The keeper and the leakage of the unselected cells are left out, so the delay is the stack's
own.

Each Monte Carlo sample draws an independent normal threshold shift for every device of the two
half-cells (1,000 samples, seed 1) and for the two read devices (1,000 samples, seed 2). The figures
are the mean, the sample sigma and the mean minus 4 sigma. For read delay the tail is the mean plus 4
sigma.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - I_PU, I_PD, I_PG tables
     - Nested DC sweep (10 mV steps) of the halfcell devices as they stand in the netlist that signoff
       passes to the bench, with the gate from -0.3 V to VDD + 0.3 V and the storage node from
       min(V_BL, 0) - 50 mV to VDD + 50 mV
   * - V_BL and VDDP
     - The bench's own run of benches/wm.sp at the corner, without mismatch: the low bitline and VDDP
       when the probe's storage nodes cross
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
       gate voltage at which it carries the median copy's current at 70 % of VDD and a drain-source voltage of VDD in magnitude

Because the tables come from the netlist of the run, a change of a device in spice/cell8t.sp reaches
the model. The planted fault tests/faults/pullup_double.patch, which doubles the pull-up width, is
caught this way by the row model_wm_tail. With the patch applied to a copy of the project, the model
gives a write-margin tail of 16.5 mV at ss_cold, 0.9 V (mean 402.7 mV, sigma 96.5 mV), against 395.4 mV
without it.

Figures
-------

Each model figure below is from ``signoff sim signoff/appvelt.toml model --corner CORNER --at vdd=V
-j 1``. A model run takes about one minute of one thread. "Nominal" is the model without mismatch.
"DC sweep" is the write margin of the two probe half-cells swept as transistors at DC in the same run,
with the same V_BL and VDDP. "Ramp trace" is the write margin of the same run's benches/wm.sp curves,
traced with the 1 us ramp that benches/wm.sp used when these runs were made. With its 10 ms ramp the
ramp trace is 504.4 mV at ss_cold, 0.9 V and 374.7 mV at fs_hot, 1.1 V, within 0.3 mV of the DC sweep,
and the model's other figures at those two corners are unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_BL (mV)
     - Nominal (mV)
     - DC sweep (mV)
     - Ramp trace (mV)
     - WM mean (mV)
     - WM sigma (mV)
     - WM tail (mV)
   * - tt, 1.0 V
     - -45.9
     - 490.7
     - 490.3
     - 508.8
     - 490.2
     - 24.6
     - 392.0
   * - ss_cold, 0.9 V
     - -76.9
     - 504.3
     - 504.2
     - 591.7
     - 502.1
     - 26.7
     - 395.4
   * - ff_hot, 1.1 V
     - -18.0
     - 486.0
     - 485.9
     - 486.1
     - 486.9
     - 24.1
     - 390.5
   * - sf_cold, 0.9 V
     - -61.2
     - 461.4
     - 461.4
     - 476.8
     - 464.4
     - 27.5
     - 354.3
   * - fs_hot, 1.1 V
     - -36.5
     - 374.6
     - 374.4
     - 375.2
     - 367.1
     - 122.3
     - -122.0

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
distribution has a long tail toward zero. Of its 1,000 samples 312 lie below 300 mV and 4 are
negative, its sigma is 122.3 mV, and the mean minus 4 sigma is negative.

Comparison with the schematic
-----------------------------

The hold figures at 0.9 V agree with the 200-sample schematic runs: 389.2 against 390.0 mV mean and
8.9 against 9.0 mV sigma at ss_cold, and 314.8 against 316.3 mV and 14.8 against 14.6 mV at sf_cold.

The model's nominal write margin agrees with the DC sweep of the same transistors within 0.5 mV at every
corner. With the 1 us ramp the wm bench's trace was larger by 87.5 mV at ss_cold, 18.5 mV at tt and 15.4 mV at sf_cold,
and equal within 1 mV at ff_hot and fs_hot. Near its trip point the high half-cell's node is moved by
subthreshold currents of the pull-down, and at 0 °C on the slow nfet its time constant is comparable to
the ramp, so the traced curve lags the static one and trips up to 0.1 V later. The same lag was seen
with a 10 us ramp on a half-cell alone, with the trip about 40 mV late. The schematic means of 591.2 mV
at ss_cold (200 samples) and 513.5 mV at tt (30 samples) of the CI run of commit 511aa45 carry this lag, and the model misses
them by 89.1 and 23.3 mV against the specification's 15 mV. With the 10 ms ramp the nominal trace at
ss_cold lies within 0.3 mV of the DC sweep, and no 30-sample schematic mean with that ramp is recorded
here for ss_cold, tt, ff_hot or sf_cold. At sf_cold the model's 464.4 mV is 13.8 mV
below the schematic's 478.2 mV (30 samples).

At ff_hot, 1.1 V the model's 486.9 mV is 9.7 mV above the schematic's 477.2 mV (30 samples, sigma
30.4 mV, from ``signoff sim signoff/appvelt.toml wm --corner ff_hot --at vdd=1.1 --samples 30 -j 1``).
At fs_hot, 1.1 V the same command gave 316.4 mV mean and 159.0 mV sigma with the 1 us ramp, and
``signoff sim signoff/appvelt.toml wm --corner fs_hot --samples 30 -j 2`` gives 315.3 mV mean and 158 mV
sigma with the 10 ms ramp, against the model's 367.1 and 122.3 mV, a miss of 51.8 mV. The standard
error of a 30-sample mean with that sigma is about 29 mV.

Level of the low bitline at the flip
------------------------------------

The model takes the low bitline's level at the flip from the nominal write run and applies it to every
sample. In the schematic the level differs between samples. The write assist leaves the low bitline
floating at about -176 mV when the wordline rises (fs_hot, 1.1 V). The written node then discharges
into it through the pass gate, and the pull-up feeds it until the cell flips, so the bitline climbs
toward VSS during the flip. Without mismatch the nodes cross 0.10 ns after the wordline reaches 90 %
of VDD, with the bitline at -36.5 mV. In the 30 samples above the level at the crossing runs from
-57.0 to +14.8 mV (sigma 15.9 mV). The sample at +14.8 mV crosses 0.35 ns after the wordline, and its
bitline goes on to +41 mV. The four smallest margins (-24.4, 90.2, 97.8 and 103.6 mV) come with levels
of +14.8, -17.1, -36.3 and +5.3 mV.

The same 30 samples' curves traced with the level held at -36.5 mV give a mean of 336.2 mV and a sigma
of 148.3 mV, against 315.3 mV with each sample's own level. The spread of the level therefore lowers
the schematic mean by 20.9 mV at fs_hot. The remaining 30.9 mV between the model's 367.1 mV and 336.2 mV
is the difference at a fixed level, which is about one standard error of the 30-sample mean.

Attempts
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model
     - fs_hot, 1.1 V (mV)
     - tt, 1.0 V (mV)
     - Held in the code
   * - 0
     - One level for every sample, from the nominal write run
     - 367.1 mean, 122.3 sigma
     - 490.2 mean, 24.6 sigma
     - Yes
   * - 1
     - Level fitted to the probe's own device shifts, quadratic along each device
     - 364.1 mean, 115.9 sigma
     - 501.6 mean, 24.8 sigma
     - No

The schematic mean at fs_hot, 1.1 V is 315.3 mV (30 samples, 10 ms ramp) in both cases.

In attempt 1 the bench ran the write transient of benches/wm.sp 12 more times, with one probe device
at a time shifted by plus and minus 1.5 of its sigmas through a source in series with its gate, so
that the shift is the model's own. The slope and curvature of the level along each device came from
central differences, and the written pass gate was tabled at 13 bitline levels 20 mV apart about the
nominal one and interpolated linearly in the level. At fs_hot the fit gives the level a mean of
-34.4 mV and a sigma of 7.0 mV over the model's 1,000 samples, against 15.9 mV in the schematic. The
written pass gate dominates, and a stronger one raises the level (-22.3 mV at minus 1.5 sigma against
-37.0 mV at plus 1.5 sigma), because it draws the written node's charge faster. That is the direction
of an easier write, so the fit moves the mean by only 3.0 mV. The one-at-a-time shifts do not reach
the late flips of the weakest cells, where the level rises fastest. The level before the wordline
rises also differs between samples (-176 mV without mismatch, -167 mV in the sample at +14.8 mV), and
it is set by the write driver and the assist, whose mismatch the model does not draw.
At tt the curvature terms lower the level's mean from -45.9 to -54.8 mV and raise the write-margin
mean by 11.4 mV. A run took 5.3 minutes of one thread at fs_hot and at tt, against about one minute
for attempt 0. At fs_hot the transient with the pull-down 1.5 sigma stronger stopped on a time step
too small in the write driver, so it was rerun with a shift 0.8 times smaller. At fs_hot, 0.9 V
the probe with the pull-up 1.5 sigma stronger was not written. Attempt 0 is held because attempt 1
closes 3.0 mV of the 51.8 mV miss at five times the run time.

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
