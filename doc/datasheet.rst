Appvelt datasheet
=================

Appvelt is a 256-bit synchronous SRAM hard macro on SKY130, organised as 16
words of 16 bits. It is the sample buffer of a wearable biosignal chip, and it
writes and reads at 0.9 V on the slow corner at 0 °C. The cell is an 8T cell
with a decoupled read port. Each write column carries a negative-bitline
generator of transistors and a cap_mim_m3_1 boost capacitor, which pulls the
low write bitline below ground during the write. In power-down a PMOS header
removes the periphery supply while the array keeps its data on VDD.

========================= ==================================================
Organisation              16 words of 16 bits, one port, synchronous
Supply                    one supply, VDD 0.9 to 1.1 V
Temperature               0 to 70 °C
Clock                     20 MHz (50 ns cycle)
Process                   SKY130 (nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt,
                          cap_mim_m3_1, res_high_po, sky130_fd_sc_hd for the supervisor)
Power-down                data retained, periphery supply removed
========================= ==================================================

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 0.9 to 1.1 V
   * - CLK
     - input
     - clock; an access starts at CLK rise and ends before the next rise
   * - CE, WE
     - input
     - access enable and write enable, sampled at CLK rise
   * - A[3:0]
     - input
     - word address, sampled at CLK rise
   * - D[15:0]
     - input
     - write data, sampled at CLK rise
   * - Q[15:0]
     - output
     - read data, valid after CLK rise and held until the next read; low while the macro is
       isolated
   * - PD
     - input
     - power-down request, level-sensitive and asynchronous to CLK
   * - RST_N
     - input
     - asynchronous reset of the supervisor, active low
   * - RDY
     - output
     - high when the next CLK rise takes an access

Access
------

CE, WE, A and D are captured at CLK rise. A read (CE high, WE low) drives Q
with the addressed word after the read access time and latches it at CLK fall,
so Q holds until the next read. A write (CE and WE high) writes D into the
addressed word within the cycle. A cycle with CE low is idle and leaves Q
unchanged.

The host rule for RDY is exact: an access presented at a CLK rise is taken if
and only if RDY is high at that rise. RDY is the first stage of the READY
synchroniser, the very value on which the access decode acts, passed through an
AND with the supervisor's isolation and RST_N. It settles after the CLK rise
that changes it and well before the next one. An access presented while RDY is
low is dropped and must be presented again; an access held at the inputs
through a wake-up is taken at the first rise with RDY high.

The input timing below is measured by benches/inputs.sp, benches/read_inputs.sp
and benches/clk2q.sp on the schematic: each input path (the always-on input gate
and ctrl's flip-flop for A and D, the write and read decodes and their
flip-flops for CE and WE) is copied
with its input edge stepped against CLK, from a 1 kOhm, 10 fF source with
0.5 ns edges. A setup is the shortest lead from which every longer one still
gives Q within 10 % of its own clock to Q. The row data_fall_setup is not a
setup by this rule. It is the shortest lead at which Q still shows the fall
20 ns after the rise, and near that lead Q changes late. A hold is the latest
input change after the CLK rise that still leaves the old value, and a negative
hold means that the input may change that long before the rise. The figures are
those of the electrical table below, at the slow corners for setup (CI) and at
ff_hot for hold (``make characterize``, benches/characterize.toml, on commit
5823978: -0.34 ns for A and D, -0.27 ns for CE, -0.13 ns for CE through the read
decode, each the worst of 0.9 and 1.1 V).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Requirement
     - Row
   * - setup of A and D before CLK rise
     - 20 ns, as in the checkerboard runs. A rising A or D needs 5 ns, but a falling A or D
       5 ns ahead fails at ss_cold and sf_cold, 0.9 V, where the flip-flop takes it late and
       the access opens a row that was not addressed
     - function (inputs 20 ns ahead), data_setup (rising)
   * - setup of CE and WE before CLK rise through the write decode, rising and falling
     - 5 ns
     - wrq_setup (CE rising), ce_fall_setup (CE falling)
   * - setup of CE and WE before CLK rise through the read decode
     - 5 ns
     - read_ce_setup (CE rising), read_we_setup (WE falling), read_ce_fall_setup (CE falling);
       the first two are not met
   * - hold of A, D, CE and WE after CLK rise
     - 0 ns
     - data_hold, ce_hold, read_ce_hold (make characterize)
   * - CLK rise to Q valid (read access)
     - within the cycle; under 10 ns at ss, 0 °C is a stretch goal
     - read_access (stretch)
   * - CLK frequency
     - 20 MHz, duty cycle 50 %
     - function

A write runs past CLK fall at the slow corners (the whole write takes 61.5 ns
from CLK rise on the nominal sample at ss_cold, 0.9 V, and 59.9 to 69.6 ns over
30 mismatch samples, against its 40 ns budget; ``signoff sim`` of the wm bench on
commit 877eab2, schematic), so at 0.9 V on the slow corners a write must be
followed by an idle cycle; two back-to-back writes lose the second one there.
This is listed below as a row not met.

Electrical characteristics
--------------------------

Every row of the specification and every project row is listed below with its
figure from the ``.ci/run`` of commit 5251e74 in a fresh clone (the input holds
and the 0.8 V delays from ``make characterize`` on commit 5823978), its worst
corner, and its source. "Schematic periphery,
extracted column" is a whole-macro run in which the drawn write column is
simulated from its capacitance-only extraction and the rest from its schematic
with estimated wire loads. Corners are tt (27 °C), ss_cold and sf_cold (0 °C),
ff_hot and fs_hot (70 °C); in the kit's naming fs is a slow nfet with a fast
pfet and sf a fast nfet with a slow pfet.

.. include:: electrical.rst

Margins
-------

The hold margin is the largest square between the butterfly lobes of the
half-cells, found in a frame rotated by 45 degrees; the smaller lobe is
reported. The write margin is signed and taken on the cell that the
transistor column writes: the probe's write-mode curves are swept with the low
bitline at the level it held when the storage nodes crossed, and the margin
is the side of the smallest square between the curves where one crossing
remains, or minus the largest square in the surviving lobe otherwise.

.. image:: plots/margins_ss_cold.png

The curves are those of the nominal probe at ss_cold, 0.9 V from the hold and
wm benches (``make datasheet`` on commit dca7de5, schematic).

The write-margin spread at ss_cold, 0.9 V comes from 200 fixed-seed mismatch
samples of the column bench (``make datasheet`` on commit dca7de5, schematic,
the same figures as the CI run of commit 11cf0d8). Every sample is written,
with a mean of 504.3 mV, a sigma of 21.3 mV and a mean minus 4 sigma of
419.2 mV. The model of doc/model.rst predicts the mean and the spread from
the cell's own device sweeps at the corner and the kit's mismatch: 504.5 mV
and 24.7 mV in the same run. On commit 162fc7a sample 168 had opened no
wordline, because its slow replica raised BST after START had fallen; the
low-threshold replica detector and the held address term (doc/timing.rst)
mended it.

.. image:: plots/wm_histogram_ss_cold.png

The model's figures at each corner, beside the schematic's, are in
doc/model.rst. The model puts the write-margin tail (mean minus 4 sigma) at
406 mV at ss_cold, 0.9 V (project row model_wm_tail, at least 50 mV, CI of
commit 11cf0d8), and the hold-margin tails at 256 mV (sf_cold) or more
(commit 162fc7a).

Write assist
------------

.. image:: plots/nbl_transient.png

The plot shows four boosted writes on the extracted column at tt, 0.9 V (the
assist bench of signoff/column.toml, ``make datasheet`` on commit dca7de5). WEN pulls the low
bitline to VSS through the clamp, a replica discharge raises BST, the MIM
capacitor pulls NEG and the low bitline below ground, and the write wordline
opens two gates after a light copy of BST. The wordline's fall, seen on a replica, ends the boost.

Power-down and wake-up
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Sequence
   * - PD rises
     - RDY falls and ctrl takes no more accesses (STOP), then ISO rises one CLK/4 cycle (200 ns) later
       (wordlines clamped low, Q low), then SLEEP opens the header one cycle after that and a
       weak NMOS discharges the periphery rail. CLK/4 stops.
   * - PD falls
     - SLEEP falls at once, the header charges the periphery rail with limited inrush, the rail
       detector raises READY near 95 % of VDD, READY releases ISO, and the synchroniser raises
       RDY. The first CLK rise with RDY high takes the access held at the inputs.
   * - power-on
     - a power-on term on VDD holds SLEEP and ISO high and RDY low until VDD is above its trip,
       and holds the supervisor in reset, so the first power-up runs as a wake-up. Low-threshold
       holds gated by the term keep SLEEP and ISO high and RDY low from half the supply ramp.

The plot below is the wake bench at ss_cold, 0.9 V, PD phase 0 (``make
datasheet`` on commit dca7de5; schematic periphery with the extracted column).
Rows 0 and 1 are written, PD rises at 290 ns, RDY falls at 688 ns, ISO rises
at 828 ns and SLEEP at 1016 ns, and the rail discharges. PD falls at 1810 ns,
SLEEP falls 14.9 ns later, READY rises at 1862 ns and releases ISO, RDY rises
at 1939 ns, and the read of row 0 held at the inputs returns every bit 182.4
ns after PD fell (bit 0 of row 0 holds 0, so Q0 stays low). The limit is 200
ns at the worst PD phase, and the electrical table gives the worst of five
phases. SLEEP's path now runs through low-threshold devices, and in the CI run
of commit 11cf0d8 the wake bench gives 14.82 to 14.99 ns from PD's fall to
SLEEP's fall at ss_cold over the five phases (the wake-up budget's step is
15 ns), and wake-ups of 152.4 to 192.4 ns.

PD may rise and fall at any time: a PD pulse of any length ends in a wake-up,
and a power-down aborted during entry returns to normal operation. The
supervisor's timing at 0.9 V rests on the whole-macro transistor runs,
because the kit's hd Liberty corners begin at 1.28 V.

.. image:: plots/wake_ss_cold.png

Layout
------

The write column is drawn in gdstk under the kit's logic rules: 16 cell8t,
the write driver, the negative-bitline generator and its cap_mim_m3_1 with the
top plate on NEG. It is clean in Magic DRC and the kit's KLayout deck, matches
its schematic in netgen LVS, and is simulated from its capacitance-only
extraction. Its area is 1,874.8 um² (22.42 by 83.62 um). The periphery is not
drawn yet, so the macro's area is not given.

.. image:: column_layout.png

Rows not met
------------

Every row that fails, and every part not yet built, is listed with its reason
in signoff/pending, which the sign-off run prints. In short:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - State
   * - function at ss_cold and sf_cold, 0.9 V
     - writes back to back lose the second one, because a write takes 61.5 ns from CLK rise on the
       nominal sample at ss_cold against its 40 ns budget (six recorded attempts); a write followed
       by an idle cycle is held
   * - function at fs_hot, 0.9 V; assist_writes
     - the written cell lifts the floating low bitline above ground while the wordline is open
       (three recorded boost-capacitor widths)
   * - nbl_level, half_select, replica_restored and the column's nbl level at ss_cold and sf_cold,
       0.9 V
     - no figure, because the assist bench's second write is lost there (the same cause as function)
   * - read_ce_setup, read_we_setup
     - a read on a rising CE needs about 5.1 to 5.4 ns of setup and a read after a write about 6.6 to
       7.1 ns from the WE fall at the slow corners, against 5 ns
   * - model agreement at fs_hot
     - fed the schematic's own 30 draws the model agrees within about 2 mV; the rest of the gap is
       the draw of 30 samples (doc/model.rst, three recorded attempts)
   * - power-on hold of the write wordlines
     - the write wordlines follow the periphery rail to about 117 mV while VDD ramps, against 90 mV
       (three recorded attempts); RDY, ISO and SLEEP are held
   * - CI time
     - over its 35 minute target
