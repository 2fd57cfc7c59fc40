Power-down supervisor and header
================================

The periphery rail VDDP is fed from VDD through a PMOS header in two stages. A
weak stage charges the rail with limited inrush after SLEEP falls, a replica
rail detector raises READY once VDDP is near 95 % of VDD, and READY switches
on the strong stage that carries the access current. While SLEEP is high a weak
NMOS discharges VDDP, so ctrl's CLK2 (CLK divided by 4) stops and every
periphery node sits at VSS. The supervisor seq is synthesised to sky130_fd_sc_hd and runs on VDD. Its
outputs reach the core through the always-on block aon, which is built from
project transistors on VDD.

Supervisor
----------

seq is four flip-flops (dfrtp_1) in a shift register clocked by CLK2. The
first flip-flop takes a constant 1 and acts as the PD synchroniser. The second
raises STOP, the third ISO and the fourth SLEEP, one CLK2 cycle (200 ns) apart.
CLK2 is not gated by SLEEP: once SLEEP is high every step holds 1 and takes 1,
so its last edges while VDDP discharges change nothing. Every flip-flop is cleared
asynchronously while PD is low or RST_N is low, so each PD rise starts at the
first step and a PD fall clears the state at once.

.. list-table::
   :header-rows: 1

   * - Output
     - Function
   * - STOP
     - (PD and step 2) or not RST_N
   * - ISO
     - (PD and step 3) or not READY
   * - SLEEP
     - PD and step 4
   * - RDY
     - SYNC and not ISO and RST_N

SYNC is the output of ctrl's READY synchroniser, the value that ctrl takes
accesses on, so RDY high at a CLK rise means that the rise takes the access.

The mapped netlist holds 14 cells (4 dfrtp_1, 6 nand2_2, one nand4_2 and 3
inv_2). The logic maps only to nand and inv cells of drive 2 and up, because
at 0.9 V on the slow corners the small inner stage of an and cell is slow to
rise, and the lpflow cells are excluded because the stock flow does not place
them. With the extracted cells dfrtp_1 takes 62 to 81 ns from clock to Q at
ss_cold and sf_cold, 0.9 V, which is why CLK2 runs at CLK/4.

build/seq/seq.sp is made at build time by these commands, run from the
project root:

.. code-block:: sh

   mkdir -p build/seq
   ln -sf $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/seq/hd.lib
   TMPDIR=/tmp yosys -q -l build/seq/yosys.log -s scripts/seq.ys
   python3 scripts/seq_spice.py build/seq/seq.json build/seq/seq.sp

The link exists because a Yosys script cannot read PDK_ROOT. seq_spice.py
reads the port order of each cell from the kit's hd SPICE, ties VPWR and VPB to
VDD and VGND and VNB to VSS, and writes the seq subcircuit. The kit's hd
SPICE has no junction areas, so each cell that seq uses is extracted from the
kit's own layout (the .mag view) by ``signoff extract`` with a configuration
that seq_spice.py writes to build/seq/cells.toml. The extracted cells, with
their junction areas and wiring capacitance, are written into seq.sp under
the names seq_and2_1, seq_dfrtp_1 and so on, so they cannot clash with the
kit's schematic cells. Each instance is named after the net it drives
(x_step_0 to x_step_3 for the flip-flops), so benches can reach the internal
nodes of a flip-flop.

The pd bench starts in the down state from .ic rather than running the
entry, which saves about 1 us of simulated time. It sets every step output
high, VDDP to 0 and, in each dfrtp_1, the slave latch node a_1108_47 high and
a_1283_21 low (the extracted names).

Always-on block
---------------

aon (spice/aon.sp) is placed between seq and the core and runs on VDD. It
holds the ISO driver, the SLEEP gate, the power-on term and the input gates.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ISO_SEQ, SLEEP_SEQ, RDY_SEQ
     - input
     - seq's outputs
   * - RST_N
     - input
     - the macro's reset pin
   * - A0 to A3, D0 to D15
     - input
     - the macro's address and data pins
   * - ISO
     - output
     - ISO_SEQ or POR, buffered for rowdec's clamps and the 16 rsense outputs
   * - SLEEP
     - output
     - (SLEEP_SEQ and ISO) or POR, to the header
   * - RDY
     - output
     - RDY_SEQ and not POR, the macro's RDY pin
   * - RST_SEQ_N
     - output
     - RST_N and not POR, seq's reset
   * - AIN0 to AIN3, DIN0 to DIN15
     - output
     - the pins, held low while ISO is high, to ctrl's input flip-flops

The ISO driver is a nor2 of ISO_SEQ and POR followed by three inverters, the
last of 32 um pfet and 8 um nfet, because ISO carries about 161 um of gate
in rowdec and rsense and the wire across the array. SLEEP is a nand2 of
SLEEP_SEQ and the driven ISO net, followed by a nand2 with POR_N. The ISO
input of the first nand2 has a weak nfet, so its trip is high and SLEEP
cannot rise before the far end of ISO is high, whatever the order of seq's
outputs.

The power-on term charges a 4 x 4 um MIM capacitor through a pfet of
w=0.42 l=0.5 with its gate on VSS. An inverter senses the capacitor, and its
output POR is high while the capacitor is low. Once POR falls a pfet pulls
the capacitor to VDD, so the release latches and nothing draws current
afterwards. The charging pfet conducts little until VDD is above a pfet
threshold, so on a slow ramp POR falls at a fixed level, and on a fast ramp
the capacitor adds a delay. While POR is high, ISO and SLEEP are high, RDY is
low and seq is held in reset, so the first power-up runs as a wake-up.

Each address and data pin drives only the gates of a nand2 with ISO_N and an
inverter on VDD. While ISO is high their outputs are low, so a pin held high
in power-down finds no junction on VDDP. Before this gate, the master pass
gate pfet of each input flip-flop had its source on the pin and its body on
VDDP, so every high pin fed VDDP. The gate is a nand2 with 1.68 um nfets and
an inverter with a 10.08 um pfet, and the pass gate pfet of ctrl's dff is
3.36 um wide, because with 0.42 um a rising D needed 12 to 15 ns of setup at
sf_cold, 0.9 V even from the 1 kohm bench source. With these sizes the input
bench (benches/inputs.sp) gives a data setup of 4.49 ns at ss_cold and 4.99 ns
at sf_cold, 0.9 V (CI of commit 162fc7a).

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

With seq and the header together at ss_cold (CLK2 following VDDP), STOP, ISO
and SLEEP rose 100 ns apart, VDDP discharged, a PD fall brought SLEEP down in
20 ns and READY up 52 ns after PD fell, and a PD pulse of 210 ns removed STOP
and left the macro running. These runs used the kit's hd SPICE without
junction areas and drove ISO from seq's nand2_1.

aon alone, with 250 fF on ISO, ISO_SEQ and SLEEP_SEQ raised together, and VDD
ramped from 0 in 1 us or in 100 us (working decks, not kept):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.0 V
     - ss_cold, 0.9 V
     - ff_hot, 1.1 V
   * - POR release on the 1 us ramp (ns)
     - 955
     - 1833
     - 718
   * - VDD at the release on the 1 us ramp (V)
     - 0.96
     - 0.90
     - 0.79
   * - VDD at the release on the 100 us ramp (V)
     -
     - 0.80
     - 0.45
   * - ISO 10 % to 90 % (ns)
     - 0.7
     - 8.5
     - 0.24
   * - ISO at 90 % to SLEEP at 10 % (ns)
     - 0.2
     - 4.7
     - 0.05
   * - current with ISO high and every input high (uA)
     - 0.004
     - 0.002
     - 0.50

Note that on the slow ramp at ff_hot POR falls at 0.45 V. The hd cells of
seq are then still held by RST_N if the host holds it low, and nothing else
resets them.

Whole macro, pd bench at ff_hot, 1.1 V, with every input pin held high and the
current of every input pin counted with the supply (``signoff sim`` of pd with
the final input gate sizes; schematic, extracted column and hd cells):

.. list-table::
   :header-rows: 1

   * - Figure
     - CLK running
     - CLK held low
   * - supply and pin current (uA)
     - 1.450
     - 1.436
   * - current from the input pins (uA)
     - 0.0054
     -
   * - VDDP, highest (mV)
     - 25.9
     -

With the first input gate sizes (nand2 nfets 0.84 um, inverter pfet 5.04 um) the
same bench gave 1.106 uA.

Before the input gates, the same bench with the inputs low gave 0.755 uA, and
with the inputs high each pin sourced 2.41 uA into VDDP (48.2 uA in all) with
VDDP at 466 mV.

With the extracted hd cells, seq did not step at 0.9 V on the slow corners
with CLK2 at CLK/2 (doc/design_notes.rst, "seq stalled at 0.9 V on the slow
corners"); CLK2 is now CLK/4. In the wake bench at ss_cold, 0.9 V, ISO rises
182 ns before SLEEP, and PD's fall brings SLEEP down in 16.9 ns.

review_ramp at ss_cold, 0.9 V and ff_hot, 1.1 V (VDD from 0 in 1 us, RST_N
following the supply, PD low, a write of row 0 held from the start and a read
of row 0 from 2591 ns; schematic, extracted column and hd cells; run before CLK2
became CLK/4, seq's logic nand-only and the input gates their final sizes):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - SLEEP below half the supply, the power-on release (ns)
     - 1596.5
     - 751.5
   * - VDD at the release (mV)
     - 900
     - 827
   * - RDY, highest fraction of VDD from 500 ns to the release (%)
     - 70.5
     - 0.2
   * - SLEEP, lowest fraction of VDD in the same window (%)
     - 24.1
     - 99.6
   * - highest write wordline from the start to the first write (mV)
     - 146.2
     - 134.9
   * - RDY above half the final supply (ns)
     - 723.7
     - 812.6
   * - bits of the first read that differ from the word written
     - 0
     - 0

The first power-up therefore runs as a wake-up and returns the written word
at both corners, but at ss_cold the always-on outputs are not held while VDD
is low. In aon, seq and the
header alone on the same ramp, POR followed VDD (0.61 V at 0.63 V), while
ISO stayed at 45 mV and SLEEP at 0.43 V until VDD passed about 0.7 V, because
every high level in aon is made by a pfet_01v8, which carries almost nothing
below its threshold at ss, 0 C. Only a state that an nfet driven by POR
makes (RDY low, VDDP discharged) can be held there.

With aon in place, the checkerboard at tt, 0.9 V had 0 errors (schematic,
extracted column).

The power-down cases on the whole macro are decks typed out by
scripts/benches.py (benches/review_ramp.sp, review_again.sp, review_abort.sp
and review_write.sp) and run by ``make review-pd`` outside CI, one run at a
time, from benches/review_pd.toml. Each deck checks that its stimulus did what
it meant and prints no figure otherwise.
