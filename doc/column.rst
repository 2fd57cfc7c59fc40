Write column and margins
========================

The write column is one bit of the array: sixteen 8T cells on a shared pair of
write bitlines, one write driver (``wdrv``) and one negative-bitline generator
(``nbl``). The column is drawn, and every configuration simulates it from its
capacitance-only extraction. ``spice/wires.sp`` holds the extracted bitline and NEG wiring for the
benches that build a column from the schematic cells, and the estimated word-line loads.

Cell
----

The cell is built from two ``halfcell`` instances. Each half-cell holds a
pull-up, a pull-down and the write pass gate. The read port (access device on
RWL above a driver gated by Q) discharges RBL when the cell stores 1.

=========  ======  =====  =======================================================
Device     W (um)  L (um) Reason
=========  ======  =====  =======================================================
pull-up    0.42    0.15   weakest device, keeps the write easy
pull-down  0.42    0.30   long channel moves the trip point up against the weak
                          pull-up and reduces mismatch
pass gate  0.42    0.15   must beat the pull-up with the bitline below ground
read pair  0.42    0.15   RBL is dynamic, Q sees one small gate
=========  ======  =====  =======================================================

The figures that set these sizes come from ``python3 -m appvelt.tables`` (1 um
devices, drain at VDD/2). At ss_cold and 0.9 V the nfet gives 15.2 uA/um at
L = 0.15 and 15.4 uA/um at L = 0.30, while the pfet gives only 2.3 uA/um (1.4
uA/um at sf_cold). Lengthening the pull-down therefore costs no drive at the
slow corner, but it lowers the drive at tt (26.5 against 21.2 uA/um at 0.9 V)
and keeps the trip point near VDD/2. At fs_hot and 0.9 V the pfet (21.7 uA/um)
is stronger than the nfet (16.9 uA/um), so that crossing is the hardest write.
The pfet leaks 1.4 nA/um at ff_hot, so a minimum pull-up adds about 0.6 nA a
cell.

Write driver
------------

======  =========  ===================================================================
Port    Direction  Function
======  =========  ===================================================================
D       input      data from ctrl (DQ)
WEN     input      low: both bitlines held at VDDP
WBL     inout      pulled to NEG when WEN is high and D is 0, else held at VDDP
WBLB    inout      pulled to NEG when WEN is high and D is 1, else held at VDDP
NEG     inout      negative bitline rail from ``nbl``
VDDP    supply     periphery rail
VSS     supply     ground
======  =========  ===================================================================

Each side is a NAND of WEN and the data, an inverter and an output pair. The
output pfet restores the bitline to VDDP and the output nfet connects it to NEG.
The gate inverter of the output pair has a 2 um pfet, because its rising edge
starts the discharge and the pfet is about 7 times weaker than the nfet at
ss_cold. The output nfet source and body junction is forward biased by the
boost level (at most 0.25 V), which is harmless at these levels.

Negative-bitline generator
--------------------------

======  =========  ===================================================================
Port    Direction  Function
======  =========  ===================================================================
BST     input      low: NEG clamped to VSS. High: clamp opens, then the plate falls
NEG     inout      top plate of the boost capacitor, shared with the low bitline
VDDP    supply     periphery rail
VSS     supply     ground
======  =========  ===================================================================

BST drives the clamp gate through one inverter (BSTN) and the kick inverter on
the bottom plate through two more. The clamp therefore opens before the plate
falls, and on the falling edge of BST it closes before the plate rises. The
boost capacitor is a 1.4 um x 1.4 um ``cap_mim_m3_1`` (about 4.9 fF nominal, 3.9 fF
with the MIM low, 6.2 fF with the MIM high). At 1.2 um (3.7 fF) the written cell's pull-up lifted the
floating NEG above ground at fs_hot, 0.9 V, before the cell flipped, and at 1.3 and 1.35 um a write
still failed there. With about 24 fF on NEG and the low bitline, charge balance gives

.. math::

   V_{NBL} = \frac{C_{NEG} V_{BL0} - C_b V_{DDP}}{C_b + C_{NEG}}

which is about -170 mV at tt and 1.0 V for V_BL0 = 0. Because the level scales with VDDP, the
capacitor that writes at fs_hot, 0.9 V takes the level past -250 mV at ss_cold, 1.1 V. The clamp is 2 um wide
because it sinks the charge of the whole bitline on every write and sets the
settling tail before BST.

Column
------

The column is ``column D WEN BST WBL WBLB NEG RBL WWL0 ... WWL15 RWL0 ... RWL15
VDD VDDP VSS``. Row r is instance ``xr<r>`` on WWLr and RWLr, so the storage
nodes are ``xr<r>.Q`` and ``xr<r>.QB``. The driver is ``xdrv`` and the
generator is ``xnbl``.

Layout
------

``scripts/column_layout.py`` draws the column in gdstk under the kit's ordinary logic rules, with no
SRAM marker, into build/gds/column.gds (``make gds``), and ``make picture`` draws doc/column_layout.png.
The cell is 5.6 x 4.45 um. Its two cross-coupled halves are mirrored about the shared VSS contact, and
the 16 cells are plain translations, so every cell faces the bitlines the same way. Each cell has its own
substrate and well taps. WBL and WBLB run in minimum-width met2, with VDD and RBL 1.2 um away to keep
the bitline load down. The driver and the generator sit below the array in one row of nfets and one of
pfets, each device a single finger, with a met1 channel between the rows. The MIM capacitor's top plate
reaches NEG through a met3 island. The periphery sets the width, so the column is not pitch-matched to
the cell.

.. image:: column_layout.png

================================  =====================================
Figure                            Value
================================  =====================================
column, width x height            22.42 x 83.62 um (1,875 um2)
WBL, WBLB wiring (extracted)      13.0 fF, 13.4 fF
NEG, RBL wiring (extracted)       2.9 fF, 14.9 fF
================================  =====================================

The column configuration signoff/column.toml runs Magic and KLayout DRC, netgen LVS and a
capacitance-only extraction, and the assist bench on the extracted column at every corner. The
figures are in README.md.

Margins
-------

Both margins are computed by ``appvelt/margins.py`` from the transfer curves of
the two half-cells, following the maximum-square method of Hu et al., "Static
Noise Margin of Ultrathin-Body SOI Subthreshold SRAM Cells: An Assessment Based
on Analytical Solutions of Poisson's Equation" (section II.B). The butterfly is
drawn in the plane of the two storage nodes and rotated by 45 degrees. Along
every line of slope one, the distance between the curves is the diagonal of a
square that has one corner on each curve.

The hold margin is the side of the largest square in the smaller lobe. A cell
with a single stable point has a hold margin of 0.

The write margin is signed. If the write-mode curves cross only once, at the
new state, it is the side of the smallest square between the curves on the old
state's side of the diagonal Q = QB (positive). If the old state survives, it
is minus the side of the largest square in its lobe. With the bitline below
ground the written node can rise slightly with its input, because the pull-down
then conducts from VSS into the node, so an output slope of up to 0.5 is
accepted. A sweep that does not span 0 to VDD, a NaN, a steeper rise or a
malformed array raises ``ValueError``.

Testbenches
-----------

================  =================================================================  =======================================================
Bench             Circuit                                                            Figures
================  =================================================================  =======================================================
hold              two open half-cells, WWL at 0, bitlines at VDD, DC sweep           hm_mv
wm                probe cell in row 0 of a column with ctrl_timing, rowdec, header   wm_mv, wm_static_mv, written, t_flip_ns, vbl_flip_mv
assist            column with ctrl, rowdec and header, four writes of 0, 1, 0, 1     vnbl_mv, vbl_clamp_mv, vneg_bst1_mv, vneg_end_mv,
                                                                                     disturbed, row0_written
================  =================================================================  =======================================================

The wm bench builds the probe from the same ``halfcell`` subcircuit, with its loop closed through
1 mOhm for the transient and opened through 1 TOhm for the curves, which are traced by a 10 ms ramp of
both half-cell inputs on the same instances, so the sample's mismatch draw is kept. The ramp lies within
0.2 mV of a dc sweep at ss_cold, where a 1 us ramp read 87 mV high. The bench drives a
column built from the schematic cells from ``ctrl_timing`` and one data flip-flop, with row 0 of rowdec
and the enable loads of the other 15 rows. The macro starts ready and idle, because a cleared ready
latch waited up to 19 ns at ss_cold for the rail detector. One CLK rise with CE low loads the ready
synchroniser, and the write of 0 is taken at the 28 ns rise with CE set 20 ns ahead. The bench fails the
run unless WRQ rose, BST rose after the low bitline's discharge and the probe's wordline passed 90 %.
It prints vbl_clamp_mv (the low bitline's distance from VSS at BST rise), t_write_ns, wwl_pulse_ns,
t_flip_ns and vbl_flip_mv. The write-mode curves are swept with the low bitline at its level when the
probe's nodes cross, or at the wordline's fall if they never do, and WWL at the VDDP of the run. wm_mv is
the signed static margin of those curves, and written is 1 only when the probe holds the new data after
its wordline has fallen, which the post script checks again against the probe's end state.

The assist bench writes 0, 1, 0, 1 into row 0 at 28, 78, 128 and 178 ns, each input set 20 ns ahead,
with rows 1 to 7 holding 1 and rows 8 to 15 holding 0 by ``.ic``. Writes of 0 make WBL negative and
stress the cells that hold 1, and writes of 1 make WBLB negative and stress the cells that hold 0. Each
write is judged in its own cycle and by its result, and a write that was not taken, raised no BST after
its discharge or raised no wordline fails the run. It prints vnbl_mv and vbl_clamp_mv for each write,
write_errors, rep_wen_pct (the bitline replica's level when WEN rises), vbl_open_mv and disturbed.

Results
-------

Every figure in this section is from the schematic. The hold table is from ``signoff sim`` of
benches/hold.sp with 30 samples; the sign-off run in README.md gives the 200-sample figures.

Hold margin at 0.9 V, 30 samples:

=========  =========  ===========  ==========  ===============
Corner     Mean (mV)  Sigma (mV)   Range (mV)  Mean - 4 sigma
=========  =========  ===========  ==========  ===============
tt         382.6      8.5          360 to 395  348.6
ss_cold    387.6      9.6          364 to 401  349.4
ff_hot     366.4      8.7          345 to 381  331.5
sf_cold    311.1      15.0         273 to 336  251.1
fs_hot     301.8      13.4         274 to 329  248.2
=========  =========  ===========  ==========  ===============

Write margin on the closed-loop write sequence (``signoff sim`` of benches/wm.sp, schematic column with
the estimated bitline loads of the first cut, before the row decoder's off path was resized):

===============  ======  =======  =========  ==========  ========  ================
Corner           VDD     Samples  Mean (mV)  Sigma (mV)  Written   vbl_clamp (mV)
===============  ======  =======  =========  ==========  ========  ================
tt               1.0     30       526.2      24.1        30/30     0.32 or less
ss_cold          0.9     200      603.2      27.5        198/200   0.09 or less
sf_cold          0.9     30       491.6      28.3        30/30     0.034 or less
ff_hot           1.1     30       485.4      34.4        30/30     5.58 or less
fs_hot           1.1     30       365.5      125.1       30/30     0.70 or less
fs, 0 °C         0.9     30       -57.2      234         14/30     0.28 or less
===============  ======  =======  =========  ==========  ========  ================

At ss_cold the mean minus 4 sigma is 493 mV. In the two unwritten samples WEN fell while WWL0 was still
above 90 %, because the replica wordline fell and the real one did not. At fs, 0 °C (slow nfet, fast
pfet) the probe's pull-up lifts the floating NEG to +70 to +150 mV before the probe flips, so a slow
cell does not flip at all, whatever the pulse (at least 9 ns there).
