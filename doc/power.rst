Power-down supervisor and header
================================

The periphery rail VDDP is fed from VDD through a PMOS header in two stages. A
weak stage charges the rail with limited inrush after SLEEP falls, a replica
rail detector raises READY once VDDP is near 95 % of VDD, and READY switches
on the strong stage that carries the access current. While SLEEP is high a weak
NMOS discharges VDDP, so ctrl's CLK2 stops and every periphery node sits at
VSS. The supervisor seq is synthesised to sky130_fd_sc_hd and runs on VDD.

Supervisor
----------

seq is four flip-flops (dfrtp_1) in a shift register clocked by CLK2, which is
gated low inside seq while SLEEP is high. The first flip-flop takes a constant
1 and acts as the PD synchroniser. The second raises STOP, the third ISO and
the fourth SLEEP, one CLK2 cycle (100 ns) apart. Every flip-flop is cleared
asynchronously while PD is low or RST_N is low, so each PD rise starts at the
first step and a PD fall clears the state at once.

.. list-table::
   :header-rows: 1

   * - Output
     - Function
   * - STOP
     - PD and step 2
   * - ISO
     - (PD and step 3) or not READY
   * - SLEEP
     - PD and step 4
   * - RDY
     - RDYS and not ISO

The mapped netlist holds 11 cells (4 dfrtp_1, 3 and2_1, 2 nand2_1, one
and3_1 and one nor2b_1). The lpflow cells and the _0 drive strengths are
excluded from mapping, the first because the stock flow does not place them
and the second because they are slowest at 0.9 V.

build/seq/seq.sp is made at build time by these commands, run from the
project root:

.. code-block:: sh

   mkdir -p build/seq
   ln -sf $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/seq/hd.lib
   TMPDIR=/tmp yosys -q -l build/seq/yosys.log -s scripts/seq.ys
   python3 scripts/seq_spice.py build/seq/seq.json build/seq/seq.sp

The link exists because a Yosys script cannot read PDK_ROOT. seq_spice.py
reads the port order of each cell from the kit's hd SPICE, ties VPWR and VPB to
VDD and VGND and VNB to VSS, and writes only the seq subcircuit. Each instance
is named after the net it drives (x_step_0 to x_step_3 for the flip-flops), so
benches can reach the internal nodes of a flip-flop.

The pd and wake benches start in the down state from .ic rather than running
the entry, which saves about 1 us of simulated time. They set every step
output high, VDDP to 0 and, in each dfrtp_1, the slave latch node a_1108_47#
high and a_1283_21# low. The wake bench also sets the checkerboard (Q of row
r, bit b is (r + b) mod 2) on every storage node pair.

Header
------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - weak stage
     - one pfet, w=360 l=0.16
     - inrush below 10 mA at ff_hot, off current 0.5 nA/um
   * - strong stage
     - 32 pfet, w=100 l=0.18
     - 8 ohm at tt for the access droop, off current 0.014 nA/um
   * - rail discharge
     - nfet w=1 l=0.5
     - about 50 uA at ff_hot
   * - decoupling
     - cap_mim_m3_1, 25 x 20 um
     - about 1 pF for fast edges
   * - detector bias
     - pfet diode w=2 and nfet sink w=0.84 l=0.5, gated by the enable
     - about 2 uA at ss_cold while enabled
   * - replica pair
     - two pfet w=2 l=0.15, sources on VDD and on VDDP
     - matched, each in its own well
   * - nmos mirror
     - 4 units in, 2 out, w=1 l=0.5
     - trip near 95 % of VDD

The replica devices share a gate bias made by a diode-connected PMOS on VDD,
so both sit in moderate inversion at every corner. The VDD replica feeds the
mirror input and the VDDP replica works against the mirror output, so the
sense node rises once the VDDP replica carries half the current of the VDD
replica. Sense sets a NOR latch whose reset is SLEEP. The detector is enabled
only while SLEEP is low and the latch is clear. When disabled, its bias is
pulled to VDD and sense is clamped low, so it draws only leakage.

The channel lengths come from a sweep of a 20 um pfet_01v8 at Vds = VDD
against L. At ff_hot the off current falls from 2.9 nA/um at l=0.15 to
0.51 nA/um at l=0.16 and 0.014 nA/um at l=0.18, while the on current at ss_cold
falls from 2.2 to 1.3 and 0.58 uA/um. The project's tables give the same
l=0.15 trend (pfet ioff 1.39 nA/um at ff_hot at Vds = VDD/2, ion 2.3 uA/um at
ss_cold and 40.7 uA/um at ff_hot). The weak stage is limited by the ratio of
its ff_hot saturation current to its ss_cold current (about 35 at l=0.16), so
the VDDP capacitance it can charge in the wake-up budget is small, and the
decoupling is kept at 1 pF.

Results
-------

Every figure in this section is from the schematic. The header and seq figures come from working
decks outside the project, which are not kept, so they are a record of the first cut; the pd and wake
figures of the sign-off run in README.md supersede them where both exist.

Header alone with a 1.5 pF periphery estimate on VDDP and two 3 mA, 1 ns
load pulses for the droop:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SLEEP fall to VDDP at 95 % (ns)
     - 2.8
     - 20.2
     - 1.3
   * - SLEEP fall to READY (ns)
     - 3.9
     - 28.7
     - 1.7
   * - inrush peak (mA)
     - 2.1
     - 0.24
     - 5.8
   * - droop at 3 mA (%)
     - 2.1
     - 38
     - 1.0
   * - current with SLEEP high (uA)
     - 0.001
     - 0.003
     - 0.245

The whole macro draws 0.664 uA from VDD in power-down at ff_hot with CLK
running at 20 MHz and 0.661 uA with CLK held low, with VDDP at 20 mV or less
(pd bench, schematic).

With seq and the header together at ss_cold (CLK2 following VDDP), STOP, ISO
and SLEEP rose 100 ns apart, VDDP discharged, a PD fall brought SLEEP down in
20 ns and READY up 52 ns after PD fell, and a PD pulse of 210 ns removed STOP
and left the macro running.
