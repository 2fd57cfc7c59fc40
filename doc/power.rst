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
     - RDY_SEQ and not POR, held low while SLEEP is high, the macro's RDY pin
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
input of the first nand2 has weak nfets (two of 0.42 um in series against a
1.26 um pfet), so its trip is high and SLEEP cannot rise before the far end of
ISO is high, whatever the order of seq's outputs.

The fall of SLEEP after PD falls is on the wake-up path. At ss_cold, 0.9 V a
pfet_01v8 turns on only once its gate is about 0.7 V below VDD, so a plain
nand2 on SLEEP_SEQ waited until SLEEP_SEQ was near 0.2 V, late in its slow fall
from seq's inv_2. The SLEEP_SEQ pfet of the first nand2 is therefore a
pfet_01v8_lvt of w=0.6 l=0.35, and the SLEEP_0 nfet of the second nand2 is an
nfet_01v8_lvt of 1.68 um above a 4 um POR_N nfet. The pfet_01v8_lvt leaks about
0.3 uA/um at ff_hot with VDD across it, which it has in power-down, so it is
kept narrow. The kit's low-threshold devices were already used for the sense
pfet of rsense.

The power-on term charges a 4 x 4 um MIM capacitor through a pfet of
w=0.42 l=0.5 with its gate on VSS. An inverter senses the capacitor, and its
output POR is high while the capacitor is low. Once POR falls a pfet pulls
the capacitor to VDD, so the release latches and nothing draws current
afterwards. The charging pfet conducts little until VDD is above a pfet
threshold, so on a slow ramp POR falls at a fixed level, and on a fast ramp
the capacitor adds a delay. While POR is high, ISO and SLEEP are high, RDY is
low and seq is held in reset, so the first power-up runs as a wake-up.

Ordinary gates cannot make these levels while VDD is low. At ss, 0 C and
0.45 V a pfet_01v8 and an nfet_01v8 of l=0.15 each carry about 0.3 to 0.4 nA/um
(a DC run of one device in the kit's models), less than the current that a
1 us ramp couples into a node through its junctions, so below about 0.65 V
every output of a plain gate only follows VDD by capacitive division. A
pfet_01v8_lvt of l=0.35 carries about 190 nA/um there. ISO and SLEEP therefore
also have low-threshold pull-ups (w=6 and w=2, l=0.35) whose gates are on the
power-on capacitor, which its MIM holds near VSS until the release and which is
at VDD afterwards. These pull-ups leak only while ISO or SLEEP is low, in normal
operation, and not in power-down. RDY's last stage is a nor2 of RDY_0 and POR,
an nfet_01v8_lvt of 1 um gated by SLEEP holds it low, and a 4 x 4 um MIM
capacitor to VSS sets its capacitive division, so RDY stays near VSS before any
device conducts. SLEEP gates this nfet because it is held at VDD from half the
ramp, while POR only reaches about 70 % of VDD there. Holding RDY low while
SLEEP is high changes nothing in operation, because ISO is then high and seq
already holds RDY_SEQ low.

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

With the low-threshold devices of the SLEEP path, ISO at 90 % leads SLEEP at
10 % by 4.8 ns at ss_cold, 0.9 V and by 0.22 ns at ff_hot, 1.1 V in the same
setup (aon and the header alone, 240 fF on ISO, working deck not kept).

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

With the power-on holds and the low-threshold SLEEP path of commit 9039697
(``signoff sim signoff/appvelt.toml pd --corner ff_hot``, working tree of that
commit with only comments different), the same bench gives 1.603 uA with CLK
running and 1.590 uA with CLK held low, with VDDP at 25.9 mV. Most of the
0.15 uA added is the leakage of the low-threshold SLEEP_SEQ pfet, which has VDD
across it in power-down.

Before the input gates, the same bench with the inputs low gave 0.755 uA, and
with the inputs high each pin sourced 2.41 uA into VDDP (48.2 uA in all) with
VDDP at 466 mV.

With the extracted hd cells, seq did not step at 0.9 V on the slow corners
with CLK2 at CLK/2 (doc/design_notes.rst, "seq stalled at 0.9 V on the slow
corners"), and CLK2 is now CLK/4. In the wake bench at ss_cold, 0.9 V, ISO
rises 182 ns before SLEEP, and PD's fall brought SLEEP down in 16.9 ns through
aon's earlier SLEEP gates (CI of commit 162fc7a).

The wake bench prints this step as pd_sleep_ns, from PD at half the supply to
SLEEP at half the supply after PD falls. A run of the bench at ss_cold, 0.9 V,
PD phase 0 on commit 9039697 (``signoff sim signoff/appvelt.toml wake --corner
ss_cold --at pd_phase_ns=0``, schematic periphery with the extracted column)
gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold, phase 0
     - Limit or budget
   * - PD fall to SLEEP fall (ns)
     - 14.88
     - 15 (budget step)
   * - t_wake_ns
     - 182.5
     - 200
   * - errors (bits)
     - 0
     - 0

The other PD phases of the wake_time row were not run on this commit. The CI run of commit 11cf0d8,
which holds the same aon, gives 14.82 to 14.99 ns at ss_cold over the five phases and 14.96 ns at
sf_cold, with wake-ups of 152.4 to 192.4 ns and 0 bits wrong.

With aon in place, the checkerboard at tt, 0.9 V had 0 errors (schematic,
extracted column).

Power-down cases
----------------

The power-down cases on the whole macro are decks typed out by
scripts/benches.py and run by ``make review-pd`` outside CI from
benches/review_pd.toml. Each deck checks that its stimulus did what it meant
and prints no figure otherwise.

.. list-table::
   :header-rows: 1

   * - Deck
     - Stimulus
     - Stimulus checks
   * - review_ramp
     - VDD from 0 in 1 us, RST_N following the supply, PD low, a write of row 0
       held from the start and a read of row 0 from 2591 ns
     - SLEEP fell and RDY rose, the release came after half the ramp, and the
       write was taken before the read
   * - review_again
     - down from the start, PD falls at 210 ns, rises again 220 ns later and
       falls 1700 ns after that, a read of row 0 held throughout
     - an entry and a read of row 0 after each fall, and VDDP below 10 % and
       SLEEP above 90 % of VDD at the second fall
   * - review_abort
     - a PD pulse from 412 ns, 650 ns long, a read of row 0 held throughout
     - STOP rose, ISO rose, and exactly three CLK2 rises fell within the pulse,
       so it ended between the ISO and SLEEP steps
   * - review_write
     - PD rises 2 ns after the CLK rise of a write of the inverse word into row
       0 and falls 1700 ns later
     - WRQ high and WWL0 above 90 % of VDD at the PD rise, and VDDP below 10 %
       of VDD at the PD fall

The down times of review_again and review_write were 700 ns and the abort pulse
250 ns, set for CLK2 at 100 ns. With CLK2 at CLK/4 the entry takes about
800 ns from the PD rise to SLEEP at ss_cold, 0.9 V, and the weak rail discharge
up to 700 ns more to bring VDDP below 10 % of VDD, so the down time is now
1700 ns. The abort pulse ends between the third and fourth CLK2 rises after
the PD rise, 145 ns after the third and 55 ns before the fourth at ss_cold, and
151 ns after and 49 ns before at ff_hot.

The table gives ``signoff run -j 2 benches/review_pd.toml --out
build/signoff/power-review`` on commit 9039697, which passed 10 of its 11 rows
and failed ramp_wordlines at both corners, and the review_abort rows come
from ``signoff sim benches/review_pd.toml review_abort`` at each corner on
commit 5dafec7, which only lengthened the abort pulse. Every figure is from the
schematic periphery with the extracted column and the extracted hd cells.

.. list-table::
   :header-rows: 1

   * - Row or figure
     - ss_cold, 0.9 V
     - ff_hot, 1.1 V
     - Limit
     - Verdict
   * - review_ramp, power-on release (ns)
     - 1584.8
     - 743.0
     -
     -
   * - review_ramp, VDD at the release (mV)
     - 900
     - 817
     -
     -
   * - ramp_rdy, RDY highest from half the ramp to the release (% of VDD)
     - 4.51
     - 0.02
     - at most 10
     - met
   * - ramp_sleep, SLEEP lowest in the same window (% of VDD)
     - 97.07
     - 99.75
     - at least 90
     - met
   * - ramp_wordlines, highest write wordline before the first write (mV)
     - 116.9
     - 117.9
     - at most 90
     - not met
   * - review_ramp, RDY above half the supply (ns)
     - 1688.5
     - 764.6
     -
     -
   * - ramp_first_read (bits)
     - 0
     - 0
     - 0
     - met
   * - again_first_read (bits)
     - 0
     - 0
     - 0
     - met
   * - again_order, ISO at 90 % ahead of SLEEP at 10 % (ns)
     - 177.8
     - 199.1
     - at least 0
     - met
   * - again_second_read (bits)
     - 0
     - 0
     - 0
     - met
   * - review_again, second PD fall to the read's wordline (ns)
     - 146.7
     - 82.5
     -
     -
   * - review_abort, CLK2 rises within the pulse
     - 3
     - 3
     - 3
     -
   * - review_abort, ISO highest (% of VDD)
     - 101.8
     - 105.0
     -
     -
   * - abort_sleep, SLEEP highest (% of VDD)
     - 0.004
     - 0.079
     - at most 10
     - met
   * - abort_read (bits)
     - 0
     - 0
     - 0
     - met
   * - review_abort, PD fall to the read's wordline (ns)
     - 114.7
     - 100.5
     -
     -
   * - write_order, ISO at 90 % ahead of SLEEP at 10 % (ns)
     - 177.8
     - 199.0
     - at least 0
     - met
   * - write_read (bits)
     - 0
     - 0
     - 0
     - met

With the first abort pulse of 500 ns (the same run on commit 9039697), PD fell
4.7 ns before the third CLK2 rise at ss_cold and 1.1 ns after it at ff_hot, so
ISO's step was never taken (ISO highest 0.09 and 0.65 % of VDD), SLEEP stayed
at 0.004 and 0.08 % of VDD, and the read after the pulse had 0 wrong bits at
both corners. That pulse ended too close to a CLK2 rise to be a clean case,
and the pulse is now 650 ns.

ramp_wordlines is not met at either corner. Before the power-on holds the same
deck gave 146.2 mV at ss_cold and 134.9 mV at ff_hot, with RDY at 70.5 % and
SLEEP at 24.1 % of VDD at ss_cold. While no device conducts, VDDP follows VDD
by capacitive division through the drain junctions of the header's pfets,
whose wells are on VDD, and sits at about 45 % of VDD. Each write wordline
follows VDDP through the drain junction of its driver pfet and sits at about
20 % of VDD at ss_cold and 28 % at ff_hot. The ISO clamps of rowdec
(nfet_01v8 of 0.84 um) pull the wordlines down only once VDD is about 0.57 V at
ss_cold and 0.42 V at ff_hot, and the peaks are there, with ISO already at VDD.
An nfet on VDDP cannot hold it below those levels at ss_cold. With aon, seq and
the header alone on the same ramp and 1.5 pF on VDDP, which reproduces the 45 %,
the division implies about 2 pF from VDDP to VDD and so about 2 uA of coupled
current, while an nfet_01v8_lvt carries about 5 nA/um at 0.45 V with its gate
at VDD. In that setup an nfet_01v8_lvt of 200 um from VDDP to VSS gated by
SLEEP still left VDDP at 0.24 V with VDD at 0.54 V, and its gate load held
SLEEP at 59 % of VDD (working deck, not kept). A low-threshold clamp on each
write wordline in rowdec was then tried. With rowdec's ISO clamps as nfet_01v8_lvt of 0.84 um,
``signoff sim benches/review_pd.toml review_ramp --corner ss_cold`` on commit 2e4f121 with that change
gave 111.0 mV (RDY 4.51 %, SLEEP 97.07 %, 0 bits wrong), so the clamps were left as they were. The
wordlines follow VDDP through their drivers' junctions faster than a clamp of that size can hold them
below the threshold region, and ramp_wordlines stays open after these three attempts (the power-on
term, the low-threshold holds in aon, the low-threshold clamps).
