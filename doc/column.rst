Write column and margins
========================

The write column is one bit of the array: sixteen 8T cells on a shared pair of
write bitlines, one write driver (``wdrv``) and one negative-bitline generator
(``nbl``). The column contains no wire loads. The estimated capacitors on WBL,
WBLB, NEG, RBL and the word lines are in ``spice/wires.sp`` and are added by the
level above, or by the testbench.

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
boost capacitor is a 1.2 um x 1.2 um ``cap_mim_m3_1`` (3.7 fF nominal, 2.8 fF
with the MIM low, 4.7 fF with the MIM high). With about 18 fF on NEG and the low
bitline, charge balance gives

.. math::

   V_{NBL} = \frac{C_{NEG} V_{BL0} - C_b V_{DDP}}{C_b + C_{NEG}}

which is about -170 mV at tt and 1.0 V for V_BL0 = 0. The clamp is 2 um wide
because it sinks the charge of the whole bitline on every write and sets the
settling tail before BST.

Column
------

The column is ``column D WEN BST WBL WBLB NEG RBL WWL0 ... WWL15 RWL0 ... RWL15
VDD VDDP VSS``. Row r is instance ``xr<r>`` on WWLr and RWLr, so the storage
nodes are ``xr<r>.Q`` and ``xr<r>.QB``. The driver is ``xdrv`` and the
generator is ``xnbl``.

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

The wm bench builds the probe from the same ``halfcell`` subcircuit, with its
loop closed through 1 mOhm for the transient and opened through 1 TOhm for the
curves, and ``alterparam`` with ``reset`` keeps the sample's mismatch. The
curves are traced by a second transient, a 10 us ramp of both half-cell inputs,
because dc sweeps of the whole bench needed gmin stepping at nearly every point.
The bench drives the column from ``ctrl_timing`` and one data flip-flop, with
the address held at row 0, in place of the whole ctrl. Two
short clock cycles with CE low load the ready synchroniser, and the write of 0
is taken at the 55 ns rise. The run ends 65 ns after that rise, because at
ss_cold the write sequence of ctrl ends after CLK fall. The
low bitline is read when the probe's storage nodes cross, or at the word-line
fall if they never do, and the write-mode curves are then swept with that
bitline level and WWL at the VDDP of the run. A probe that does not hold the
new data at the end of the run scores ``wm_mv = -max(|wm_static_mv|, 1)``,
because the static curves allow unlimited time and the word-line pulse does not.
A sample whose word line never rises or never falls is scored at the end of the
run in the same way.

The assist bench sets rows 1 to 7 to 1 and rows 8 to 15 to 0 by ``.ic``. Writes
of 0 make WBL negative and stress the cells that hold 1, and writes of 1 make
WBLB negative and stress the cells that hold 0. Each write prints its own set
of level figures, so every one of them is judged.

Results
-------

Every figure in this section is from the schematic. The hold table is from ``signoff sim`` of
benches/hold.sp with 30 samples; the sign-off run in README.md gives the 200-sample
figures. The write-margin and assist figures come from earlier forms of the benches and are a record of
the first cut; the sign-off run supersedes them.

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

Write margin without mismatch, one run each (plain ngspice on an earlier form of
the deck, with dc sweeps and the whole ctrl):

=========  ======  ============  =========  ==============  =============
Corner     VDD     wm_mv         written    t_flip_ns       vbl_flip_mv
=========  ======  ============  =========  ==============  =============
tt         1.0     473.4         1          0.18            -29.5
ss_cold    0.9     487.4         1          1.11            -61.6
=========  ======  ============  =========  ==============  =============

Assist at tt and 1.0 V, four writes: vnbl_mv -152.5 to -152.6, vbl_clamp_mv
-2.7 to -2.8, vneg_bst1_mv -117 to -121, vneg_end_mv 0.0, disturbed 0.
