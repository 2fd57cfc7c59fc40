# Appvelt

Appvelt is a 256-bit synchronous SRAM hard macro on SKY130, organised as 16 words of 16 bits, for the
sample buffer of a wearable biosignal chip. It writes and reads at 0.9 V on the slow corner at 0 °C
because a negative-bitline write assist, made of transistors and a cap_mim_m3_1 boost capacitor on each
column, pulls the low write bitline below ground. The cell is an 8T cell with a decoupled read port. A
PMOS header gates the periphery in power-down while the array keeps its data on VDD, and a replica rail
detector ends the wake-up. The macro runs from one supply of 0.9 to 1.1 V between 0 and 70 °C.

Besides nfet_01v8, pfet_01v8, cap_mim_m3_1 and the hd cells of seq, the macro uses the kit's
res_high_po (the read start's delay) and its low-threshold nfet_01v8_lvt and pfet_01v8_lvt in a few
places where a standard device at ss, 0 °C, 0.9 V conducts only far from its rail: the sense pfet of
rsense, the detector of the write replica, and aon's power-on holds and SLEEP path.

```
 CLK  CE WE A[3:0] D[15:0]                  PD  RST_N           RDY   Q[15:0]
  |    |                                     |    |               ^      ^
 +v----v----------------------------+   +----v----v---------------+--+   |
 | ctrl: input flip-flops, READY    |   | seq (hd cells): entry steps, |   |
 | synchroniser, WWLE RWLE WEN BST  |<--+ STOP, ISO, SLEEP, RDY        |   |
 | PRE_N LAT timing, CLK/4 for seq  +-->| clocked at CLK/4 from ctrl   |   |
 +--+------+---------+--------------+   +------+------+----------------+   |
    |AQ    |WWLE RWLE|WEN BST         SLEEP ISO |      | READY              |
 +--v------v-+  +----v---------------+ +--------v------+----------+        |
 | rowdec    +->| 16 x column:       | | header: weak and strong  |        |
 | WWL RWL   |  | 16 cell8t, wdrv,   | | PMOS, rail discharge,    |        |
 +-----------+  | nbl (MIM boost)    | | replica rail detector    |        |
                +---------+----------+ +--------------------------+        |
                          | RBL                                            |
                +---------v-----------------------------------------------+-+
                | 16 x rsense: precharge, keeper, skewed inverter, latch,   |
                | output stage on VDD isolated by ISO                       |
                +-----------------------------------------------------------+
```

## Results

The table is spec/table.md of `signoff run -j 8 signoff/appvelt.toml`, run by `.ci/run` in a fresh clone of commit 5251e74 on 2026-12-27, which ended SIGNOFF OPEN: every row that failed is listed in signoff/pending, the planted faults of the cell (doubled pull-up, caught by the model's tail) and of seq (ISO released before READY, caught by seqbench) were caught, and `make test` passed. The whole-macro runs simulate the extracted column inside the schematic periphery; signoff labels them "on the schematic" because most of their cells are schematics. The wm, hold, clock-to-Q and input rows are schematic only. The rows that begin "model:" and model_wm_tail come from the model (appvelt/model.py, doc/model.rst), which signoff also labels "on the schematic"; the seq rows come from its RTL (Verilator and Icarus) and from the routed netlist of the stock OpenROAD flow. The rows that are missed, and the parts not built yet, are listed with their reasons in signoff/pending. The datasheet's stretch sweeps that CI does not run (the input holds at ff_hot, the flip-flop and inverter delays at 0.8 V) are `make characterize` (benches/characterize.toml); its run on commit 5823978 ended SIGNOFF PASS with the three holds met (-0.13 ns at worst against 0 ns, schematic) and no figure at 0.8 V (doc/timing.rst).

The datasheet is doc/datasheet.rst. The blocks are described in doc/column.rst, doc/timing.rst, doc/power.rst, doc/logic.rst and doc/model.rst, the failures met and their causes in doc/design_notes.rst, and the review findings with their runs in doc/design_review.rst.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard and inverse, 20 MHz, whole macro, typical corner | at most 0 | 0 | bits | tt vdd=1.0 | 0 | 0 | met on the schematic |
| checkerboard and inverse, 20 MHz, 0.9 to 1.1 V, every corner, with the extracted column | at most 0 | 128 | bits | ss_cold vdd=0.9 | 0 | 128 | missed on the schematic |
| stretch: checkerboard and inverse at 0.8 V, slow, 0 C | at most 0 |  | bits |  |  |  | not measured (stretch) |
| stretch: CLK rise to the last Q bit valid, worst read of the run, 0.9 V, slow, with the extracted column | at most 10 |  | ns |  |  |  | not measured (stretch) |
| signed write margin of the cell that the column writes, with the bitline level it held, mean of 200 samples (the goal wm_mean_minus_4sigma_mv binds) | at least 50 | 504.29 | mV | ss_cold vdd=0.9, mean of 200 samples | 504.29 | 504.29 | met on the schematic |
| write margin with the assist, sigma of the same 200 samples; measured for the goal wm_mean_minus_4sigma_mv | no limit | 21.276 | mV | ss_cold vdd=0.9, sigma of 200 samples | 21.276 | 21.276 | measured on the schematic (stretch) |
| hold margin at 0.9 V, tt, mean of 200 samples (the goal hm_tt_mean_minus_4sigma_mv binds) | at least 60 | 384.11 | mV | tt vdd=0.9, mean of 200 samples | 384.11 | 384.11 | met |
| hold margin at 0.9 V, tt, sigma of the same samples; measured for the goal | no limit | 8.4702 | mV | tt vdd=0.9, sigma of 200 samples | 8.4702 | 8.4702 | measured (stretch) |
| hold margin at 0.9 V, ss_cold, mean of 200 samples (the goal hm_ss_cold_mean_minus_4sigma_mv binds) | at least 60 | 389.97 | mV | ss_cold vdd=0.9, mean of 200 samples | 389.97 | 389.97 | met |
| hold margin at 0.9 V, ss_cold, sigma of the same samples; measured for the goal | no limit | 9.0245 | mV | ss_cold vdd=0.9, sigma of 200 samples | 9.0245 | 9.0245 | measured (stretch) |
| hold margin at 0.9 V, ff_hot, mean of 200 samples (the goal hm_ff_hot_mean_minus_4sigma_mv binds) | at least 60 | 366.52 | mV | ff_hot vdd=0.9, mean of 200 samples | 366.52 | 366.52 | met |
| hold margin at 0.9 V, ff_hot, sigma of the same samples; measured for the goal | no limit | 9.1339 | mV | ff_hot vdd=0.9, sigma of 200 samples | 9.1339 | 9.1339 | measured (stretch) |
| hold margin at 0.9 V, sf_cold, mean of 200 samples (the goal hm_sf_cold_mean_minus_4sigma_mv binds) | at least 60 | 316.24 | mV | sf_cold vdd=0.9, mean of 200 samples | 316.24 | 316.24 | met |
| hold margin at 0.9 V, sf_cold, sigma of the same samples; measured for the goal | no limit | 14.546 | mV | sf_cold vdd=0.9, sigma of 200 samples | 14.546 | 14.546 | measured (stretch) |
| hold margin at 0.9 V, fs_hot, mean of 200 samples (the goal hm_fs_hot_mean_minus_4sigma_mv binds) | at least 60 | 299.97 | mV | fs_hot vdd=0.9, mean of 200 samples | 299.97 | 299.97 | met |
| hold margin at 0.9 V, fs_hot, sigma of the same samples; measured for the goal | no limit | 13.845 | mV | fs_hot vdd=0.9, sigma of 200 samples | 13.845 | 13.845 | measured (stretch) |
| deepest level of the low write bitline during the boost, with the timing and rail of the macro, every corner, 0.9 and 1.1 V, extracted column | at least -250, at most -80 |  | mV |  |  |  | not measured |
| cells in unselected rows of the written column that lose their data under repeated boosted writes | at most 0 |  | cells |  |  |  | not measured |
| PD release, pd_phase_ns after a CLK rise, to the first valid read, whole macro; worst of the phases | at most 200 | 192.37 | ns | ss_cold pd_phase_ns=40 | 152.35 | 192.37 | met on the schematic |
| bits of the data held through power-down that read back wrong after wake-up, every corner | at most 0 | 0 | bits | tt pd_phase_ns=0 | 0 | 0 | met on the schematic |
| supply current in power-down, whole macro, data held, bench clock running | at most 2 | 1.603 | uA | ff_hot vdd=1.1 | 1.603 | 1.603 | met on the schematic |
| average power at 20 MHz, alternating writes and reads, whole macro | at most 80 | 61.84 | uW | tt vdd=1.0 | 61.84 | 61.84 | met on the schematic |
| model: mean write margin at tt; measured for the goal model_wm_error_tt_mv | no limit | 503.87 | mV | tt | 503.87 | 503.87 | measured on the schematic (stretch) |
| schematic: mean write margin at tt over 30 samples; measured for the goal model_wm_error_tt_mv | no limit | 504.75 | mV | tt, mean of 30 samples | 504.75 | 504.75 | measured on the schematic (stretch) |
| model: mean write margin at ss_cold; measured for the goal model_wm_error_ss_cold_mv | no limit | 504.49 | mV | ss_cold | 504.49 | 504.49 | measured on the schematic (stretch) |
| model: mean write margin at ff_hot; measured for the goal model_wm_error_ff_hot_mv | no limit | 483.92 | mV | ff_hot | 483.92 | 483.92 | measured on the schematic (stretch) |
| schematic: mean write margin at ff_hot over 30 samples; measured for the goal model_wm_error_ff_hot_mv | no limit | 486.54 | mV | ff_hot, mean of 30 samples | 486.54 | 486.54 | measured on the schematic (stretch) |
| model: mean write margin at sf_cold; measured for the goal model_wm_error_sf_cold_mv | no limit | 462.51 | mV | sf_cold | 462.51 | 462.51 | measured on the schematic (stretch) |
| schematic: mean write margin at sf_cold over 30 samples; measured for the goal model_wm_error_sf_cold_mv | no limit | 462.9 | mV | sf_cold, mean of 30 samples | 462.9 | 462.9 | measured on the schematic (stretch) |
| model: mean write margin at fs_hot; measured for the goal model_wm_error_fs_hot_mv | no limit | 331.18 | mV | fs_hot | 331.18 | 331.18 | measured on the schematic (stretch) |
| schematic: mean write margin at fs_hot over 30 samples; measured for the goal model_wm_error_fs_hot_mv | no limit | 354.49 | mV | fs_hot, mean of 30 samples | 354.49 | 354.49 | measured on the schematic (stretch) |
| self-checking bench of the sequencer around the macro's model: failed checks | at most 0 | 0 | checks | tt | 0 | 0 | met |
| reset test in Icarus: outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| stock OpenROAD flow, worst setup slack over the slow and fast corners, 5% derate | at least 0 | 34.596 | ns | tt | 34.596 | 34.596 | met |
| stock OpenROAD flow, worst hold slack over the slow and fast corners, 5% derate | at least 0 | 0.3846 | ns | tt | 0.3846 | 0.3846 | met |
| stock OpenROAD flow, violations left after detailed routing | at most 0 | 0 | violations | tt | 0 | 0 | met |
| last address edge from ctrl to the wordline enable, every access of the checkerboard | at least 1 | 1.1783 | ns | ff_hot vdd=1.1 | 1.1783 | 9.1772 | met on the schematic |
| highest write wordline of any row during reads | at most 10 | 0.88075 | % of VDDP | fs_hot vdd=0.9 | 0.094736 | 0.88075 | met on the schematic |
| highest read wordline of any row during writes | at most 10 | 0.91997 | % of VDDP | fs_hot vdd=0.9 | 0.11997 | 0.91997 | met on the schematic |
| time from a read 1 reaching the read latch to LAT falling, worst bit of every read of the checkerboard; 2 ns is the latch's own setup at ss_cold (L to LB to LF in about 1.5 ns, and the 0.5 ns LAT edge) | at least 2 | 3.4775 | ns | ss_cold vdd=0.9 | 3.4775 | 22.78 | met on the schematic |
| bits of the first read after wake-up that differ from the data written before power-down, every PD phase | at most 0 | 0 | bits | ss_cold pd_phase_ns=0 | 0 | 0 | met on the schematic |
| every probe holds the new word after its wordline falls, whatever its static curves give | at least 1 | 1 | samples | ss_cold vdd=0.9 sample 1 | 1 | 1 | met on the schematic |
| distance of the low write bitline from VSS when BST rises, every sample of the write-margin run | at most 5 | 0.084053 | mV | ss_cold vdd=0.9 sample 69 | 0.046429 | 0.084053 | met on the schematic |
| writes of the assist run after which row 0 does not hold the new data once WEN has fallen | at most 0 |  | writes |  |  |  | not measured |
| lowest bitline replica level at the rise of WEN in back-to-back writes | at least 90 |  | % of VDDP |  |  |  | not measured |
| model: write margin mean minus 4 sigma of the cell at 0.9 V, slow, 0 C, from its devices' sweeps and fitted threshold sigmas | at least 50 | 405.72 | mV | ss_cold | 405.72 | 405.72 | met on the schematic |
| power-down current with CLK held low; measured for the goal pd_clock_share_ua | no limit | 1.5898 | uA | ff_hot vdd=1.1 | 1.5898 | 1.5898 | measured on the schematic (stretch) |
| clock to Q of ctrl's flip-flop of project transistors | at most 2 | 1.413 | ns | ss_cold vdd=0.9 | 1.2462 | 1.413 | met on the schematic |
| setup of CE before CLK through the write decode into the WRQ flip-flop | at most 5 | 4.9596 | ns | sf_cold vdd=0.9 | 4.9592 | 4.9596 | met on the schematic |
| setup of a rising A or D before CLK, through the input gate into ctrl's flip-flop | at most 5 | 4.9868 | ns | sf_cold vdd=0.9 | 4.4869 | 4.9868 | met |
| latest fall of A or D before CLK that ctrl's flip-flop still takes through the input gate, Q late there (not a setup: a falling A or D needs 20 ns) | at most 5 | 4.6928 | ns | ss_cold vdd=0.9 | 4.4936 | 4.6928 | met |
| setup of a falling CE before CLK, by which the write decode drops the write | at most 5 | 3.2499 | ns | sf_cold vdd=0.9 | 2.7447 | 3.2499 | met |
| setup of a rising CE before CLK for a read, through the read decode into the RDQ flip-flop | at most 5 | 5.3809 | ns | sf_cold vdd=0.9 | 5.1285 | 5.3809 | missed |
| setup of a falling WE before CLK for a read after a write, through the read decode into the RDQ flip-flop | at most 5 | 7.1302 | ns | sf_cold vdd=0.9 | 6.6278 | 7.1302 | missed |
| setup of a falling CE before CLK, by which the read decode drops the read | at most 5 | 4.1118 | ns | sf_cold vdd=0.9 | 3.6106 | 4.1118 | met |
| clock to Q of sky130_fd_sc_hd__dfxtp_1, for comparison | no limit | 52.033 | ns | ss_cold vdd=0.9 | 52.033 | 59.88 | measured on the schematic (stretch) |
| clock to Q of sky130_fd_sc_hd__dfrtp_1, the flip-flop of seq | at most 100 | 52.895 | ns | sf_cold vdd=0.9 | 44.391 | 52.895 | met on the schematic |
| rise time of sky130_fd_sc_hd__inv_1 at fan-out 4 | no limit | 11.378 | ns | ss_cold vdd=0.9 | 11.378 | 14.458 | measured on the schematic (stretch) |
| rise time of an inverter of pfet_01v8 and nfet_01v8 at fan-out 4 | no limit | 1.2182 | ns | ss_cold vdd=0.9 | 1.2182 | 1.6105 | measured on the schematic (stretch) |

The model against the schematic in the same run, as the locked goals compare them (mean write margin; the schematic's mean is over 30 samples, and over 200 at ss_cold):

| Corner | Model (mV) | Schematic (mV) | Difference (mV) | Goal |
|---|---|---|---|---|
| tt, 1.0 V | 503.9 | 504.8 | 0.9 | met |
| ss_cold, 0.9 V | 504.5 | 504.3 | 0.2 | met |
| ff_hot, 1.1 V | 483.9 | 486.5 | 2.6 | met |
| sf_cold, 0.9 V | 462.5 | 462.9 | 0.4 | met |
| fs_hot, 1.1 V | 331.2 | 354.5 | 23.3 | missed |

The write-margin goal at ss_cold, 0.9 V is met in the same run: mean 504.3 mV, sigma 21.3 mV over 200 samples, mean minus 4 sigma 419.2 mV, every sample written.

The checkerboard at each corner, one run per corner, from the CI run above (commit 5251e74): the periphery's schematic with the extracted column. The read access is given only for runs with no wrong bit.

| Corner | Errors (read, write) | Read access (ns) | Latch margin (ns) | Address gap (ns) | RWL in writes (%) | WWL in reads (%) |
|---|---|---|---|---|---|---|
| tt 0.9 V | 0, 0 | 12.73 | 16.78 | 4.27 | 0.36 | 0.47 |
| tt 1.0 V | 0, 0 | 7.77 | 19.82 | 2.88 | 0.56 | 0.57 |
| ff_hot 0.9 V | 0, 0 | 6.46 | 20.90 | 1.86 | 0.61 | 0.75 |
| ff_hot 1.1 V | 0, 0 | 3.55 | 22.78 | 1.18 | 0.73 | 0.75 |
| fs_hot 0.9 V | 0, 96 | none | 16.60 | 1.45 | 0.92 | 0.88 |
| sf_cold 0.9 V | 0, 128 | none | 12.70 | 8.47 | 0.12 | 0.09 |
| ss_cold 0.9 V | 0, 128 | none | 3.48 | 9.18 | 0.22 | 0.18 |
| ss_cold 0.8 V | the run fails: ctrl did not take the write of row 0 at 160 ns | | | | | |
| tt 1.1 V | 0, 0 | 5.69 | 21.10 | 2.32 | 0.65 | 0.55 |
| ss_cold 1.1 V | 0, 0 | 8.89 | 18.65 | 3.67 | 0.55 | 0.46 |
| sf_cold 1.1 V | 0, 0 | 6.57 | 20.77 | 3.21 | 0.43 | 0.27 |
| fs_hot 1.1 V | 0, 0 | 5.20 | 21.43 | 1.50 | 0.86 | 0.80 |

The drawn column, `signoff run -j 8 signoff/column.toml` in the same CI run (commit 5251e74): SIGNOFF OPEN. Magic DRC and the kit's KLayout deck pass with no error, netgen LVS matches, capacitance-only extraction passes, and the area is 1,874.8 um² (22.42 by 83.62 um). The assist bench on the extracted column loses its second write at ss_cold and sf_cold, 0.9 V (the write runs past the cycle), so column_nbl_level has no figure. The planted missing MIM via is caught by LVS; the quarter-area boost capacitor cannot be judged while column_nbl_level fails without it. Both open items are in signoff/pending.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.9 to 1.1 V |
| CLK | input | clock, 20 MHz; the access runs while CLK is high |
| RST_N | input | asynchronous reset of seq, active low |
| PD | input | power-down request, level-sensitive; the array keeps its data while the macro is down |
| RDY | output | high at a CLK rise exactly when that rise takes the access presented |
| CE, WE | input | access enable and write enable, sampled at CLK rise |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, valid t_access after CLK rise and held until the next read; low while ISO is high |

## Files

| Path | Contents |
|---|---|
| spice/cell8t.sp | halfcell and the 8T cell |
| spice/wdrv.sp, spice/nbl.sp, spice/column.sp | write driver, negative-bitline generator, one column of 16 cells |
| spice/rowdec.sp, spice/ctrl.sp, spice/rsense.sp | row decoder, timing and input flip-flops, read sensing |
| spice/header.sp | periphery header, rail discharge and replica rail detector |
| spice/aon.sp | always-on gates on VDD: ISO driver, SLEEP gated by ISO, power-on term, A and D input gates |
| spice/wires.sp | wire loads on the leaf blocks' ports: the column's from its extracted layout, the others estimated |
| spice/core.sp, spice/appvelt.sp | the wired macro, typed out by scripts/netlist.py |
| rtl/seq.sv | power-down supervisor, mapped to sky130_fd_sc_hd by scripts/seq.ys and scripts/seq_spice.py at build time, with each hd cell extracted from the kit's layout |
| tests/seq/ | seq's self-checking Verilator bench with a behavioural model of the core, and its Icarus reset test |
| scripts/seqflow.sh, scripts/seqflow/ | the stock OpenROAD flow on seq and its timing at ss_n40C_1v28 and ff_n40C_1v95 |
| appvelt/model.py, appvelt/model_bench.py | the margin and read-delay model and its command bench (doc/model.rst) |
| scripts/datasheet.py, scripts/datasheet_table.py | the datasheet's plots and its electrical table |
| scripts/input_bench.py | types out benches/inputs.sp and benches/read_inputs.sp, the setup and hold benches of the inputs |
| scripts/column_layout.py | the write column drawn in gdstk (16 cell8t, wdrv, nbl with its cap_mim_m3_1) into build/gds/column.gds |
| scripts/column_picture.py | doc/column_layout.png from build/gds/column.gds |
| benches/ | ngspice testbenches; checkerboard.sp, power.sp, wake.sp and the review decks are typed out by scripts/benches.py; crossings.toml, review_pd.toml and characterize.toml run the crossings of the ranges, the power-down review cases and the datasheet's stretch sweeps outside CI |
| appvelt/ | device tables, margin measurements and the benches' post scripts |
| signoff/ | sign-off configurations (appvelt.toml for the macro, column.toml for the drawn column), the locked limits and the pending list |
| tests/ | unit tests of the measurements; tests/cases holds their inputs, tests/faults the planted faults that signoff applies to a copy |
| doc/ | the datasheet (doc/datasheet.rst) with its plots in doc/plots, block notes, the model, the logic, design notes, the design review and the column's layout picture |

## Use

The project needs the `signoff` command, which judges the benches against the specification's limits
at every corner and runs DRC, LVS and extraction on the drawn column. Only a run whose last line is
SIGNOFF PASS is signed off. It also needs ngspice, Yosys, Magic, Netgen, KLayout, Verilator, Icarus
Verilog, OpenROAD with the flow scripts under `FLOW_HOME`, the SKY130 PDK under `PDK_ROOT` and Python
3.11 with the venv module. Every make target that runs Python first installs the
packages of requirements.txt into build/venv, so `make sim` and `make test` work in a fresh clone.

| Command | Does |
|---|---|
| `make sim` | maps seq and runs the checkerboard at the typical corner and 1.0 V, printing its figures |
| `make test` | unit tests, then `signoff run` on each configuration in signoff/, then the pending list |
| `make tables` | gm/ID and fan-out-of-4 tables of the kit's devices into build/tables |
| `make netlist` | types out spice/core.sp, spice/appvelt.sp and the access benches again |
| `make gds` | draws the write column into build/gds/column.gds (never committed) |
| `make picture` | draws doc/column_layout.png from the column's GDS |
| `make crossings` | the assist and write-margin benches at the crossings of the supply, temperature and MIM ranges, outside CI |
| `make characterize` | the datasheet's input holds at ff_hot (held to 0 ns) and the flip-flop and inverter delays at 0.8 V, outside CI |
| `make review-pd` | the whole-macro power-down review cases (second PD rise, aborted entry, PD during a write, supply ramp), outside CI |
| `make datasheet` | the datasheet's plots in doc/plots, each from the simulations that it runs |
| `make seqbench`, `make seqreset`, `make seqflow` | seq's Verilator bench, Icarus reset test and OpenROAD flow alone |

Figures that are not met yet, and parts that are not built yet, are listed in signoff/pending, which
`make test` prints at the end.

## Run time

The `.ci/run` of commit 5251e74 took 103 minutes (6,187 s) on 8 cores, against a target of 35 minutes for the whole: the unit tests 2.5 minutes, signoff/appvelt.toml about 90 minutes (its spec group 5,096 s, then its fault runs 389 s) and signoff/column.toml about 13 minutes after it. `.ci/run` set up a 16 GB swap file and signoff ran eight runs at once: a whole-macro ngspice process holds 3.7 GB, most of it the kit's bin cards copied for every device instance, which it reads only while parsing, and the swap file takes those. In that run a whole-macro checkerboard took 21 to 31 minutes, a wake-up run 9 to 11 minutes. The CI of commit d1ccc6d, with six slots and no swap file, took 144 minutes. Where the time goes is in doc/design_notes.rst (Simulation cost). Bringing the CI under 35 minutes is open (signoff/pending, ci-time).
