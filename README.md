# Appvelt

Appvelt is a 256-bit synchronous SRAM hard macro on SKY130, organised as 16 words of 16 bits, for the
sample buffer of a wearable biosignal chip. It writes and reads at 0.9 V on the slow corner at 0 °C
because a negative-bitline write assist, made of transistors and a cap_mim_m3_1 boost capacitor on each
column, pulls the low write bitline below ground. The cell is an 8T cell with a decoupled read port. A
PMOS header gates the periphery in power-down while the array keeps its data on VDD, and a replica rail
detector ends the wake-up. The macro runs from one supply of 0.9 to 1.1 V between 0 and 70 °C.

```
 CLK  CE WE A[3:0] D[15:0]                  PD  RST_N           RDY   Q[15:0]
  |    |                                     |    |               ^      ^
 +v----v----------------------------+   +----v----v---------------+--+   |
 | ctrl: input flip-flops, READY    |   | seq (hd cells): entry steps, |   |
 | synchroniser, WWLE RWLE WEN BST  |<--+ STOP, ISO, SLEEP, RDY        |   |
 | PRE_N LAT timing, CLK/2 for seq  +-->| clocked at CLK/2 from ctrl   |   |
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

RESULTS_TABLE

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.9 to 1.1 V |
| CLK | input | clock, 20 MHz; the access runs while CLK is high |
| RST_N | input | asynchronous reset of seq, active low |
| PD | input | power-down request, level-sensitive; the array keeps its data while the macro is down |
| RDY | output | high while accesses are taken |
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
| spice/wires.sp | estimated wire loads on the leaf blocks' ports |
| spice/core.sp, spice/appvelt.sp | the wired macro, typed out by scripts/netlist.py |
| rtl/seq.sv | power-down supervisor, mapped to sky130_fd_sc_hd by scripts/seq.ys and scripts/seq_spice.py at build time |
| benches/ | ngspice testbenches; checkerboard.sp and power.sp are typed out by scripts/benches.py |
| appvelt/ | device tables, margin measurements and the benches' post scripts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review |

## Use

The project needs the `signoff` command, which judges the benches against the specification's limits
at every corner. Only a run whose last line is SIGNOFF PASS is signed off. It also needs ngspice,
Yosys, the SKY130 PDK under `PDK_ROOT` and Python 3.11 with the packages in requirements.txt.

| Command | Does |
|---|---|
| `make sim` | maps seq and runs the checkerboard at the typical corner, printing its figures |
| `make test` | unit tests, then `signoff run` on each configuration in signoff/, then the pending list |
| `make tables` | gm/ID and fan-out-of-4 tables of the kit's devices into build/tables |
| `make netlist` | types out spice/core.sp, spice/appvelt.sp and the access benches again |

Figures that are not met yet, and parts that are not built yet, are listed in signoff/pending, which
`make test` prints at the end.

CI_TIMES
