# DAWRA

DAWRA is a 256-bit static RAM macro, 16 words of 16 bits, on IHP SG13G2. It holds the channel tables of a satellite
transceiver, where a flipped bit retunes the radio, so every storage node is hardened against single-event upset.
Each cell is a 6T cell with an rhigh resistor in series with the gate of each inverter. A particle strike that pulls
a storage node must then hold it past the resistor's time constant before the other inverter follows, and the
critical charge rises from a few fC to tens of fC. Every latch of the macro is hardened the same way: the six control
latches that hold CE, WE and A, the data latch of each write driver and the output latch of each sense amplifier.

The macro runs a 50 MHz clock from 1.08 to 1.32 V and from -40 to 125 C. Every circuit is hand-written SPICE with
sg13_lv devices and the kit's rhigh, and the macro holds no kit cell.

## Block diagram

```
  CLK CE WE A[3:0] RST_N
   |
 +-v--------------------+  CE, WE      +---------------------+
 | control latches      |------------->| timing              |
 | 6 hardened latches   |<-------------| PCH_N WL_EN SAE ISO |
 +----------+-----------+  CLE         | WEN DLE CLE         |
            | A, WE                    +---+-------------+---+
 +----------v-----------+<-----------------+             | PCH_N DLE WEN SAE ISO
 | row decoder          |  WL_EN                         v
 | wordline drivers     |  WL[15:0]     +------------------------------+
 | row supply headers   |-------------->| 16 columns, each with        |<-- D[15:0]
 +----------------------+  VDDC[15:0]   | 16 hardened cells, precharge,|
                        +-------------->| write driver, sense amp      |--> Q[15:0]
                                        +------------------------------+
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | Clock. The control and data latches are open while CLK is low, after the wordline has closed, and close at its rising edge. |
| CE | in | Chip enable, active high. With CE low the bitlines stay precharged and Q holds. |
| WE | in | Write enable, active high. It also opens the data latches while CLK is low. |
| A[3:0] | in | Word address. |
| D[15:0] | in | Write data, taken by the data latches on write cycles. |
| Q[15:0] | out | Read data. It changes only on a read, and holds through writes and idle cycles. |
| RST_N | in | Asynchronous clear of the control latches, active low. It closes an open wordline at once and leaves the array as it is. It must stay low for at least 12 ns. |
| VDD, VSS | supply | 1.08 to 1.32 V. |

The latches keep what their inputs held before the rising edge, and their outputs follow through the resistor, so
every input must be stable some time before the edge. The model bench measures this at the pins at every corner:
4.83 ns at ss, 1.08 V, -40 C for a write whose WE rises with its data, because the data latches open only once WE
is high. The latches open about 2 ns after the falling edge, so the inputs should be launched on the falling edge,
as the interface block below does. The measured hold time is negative, so inputs may change again at a kit
flip-flop's clock-to-Q after the rising edge. RST_N must rise at least 2.85 ns before a rising edge (ss) for that
edge's access to take place. The table of every corner is in the section on the model.

## Results

The bitcell, precharge, write driver and sense amplifier are drawn, and every bench of the macro simulates their
extracted netlists with the decoder, timing block and control latches as schematics. The Source column says so:
"extracted column" means that the row's circuit is the drawn column with schematic control, and "schematic" only
where no drawn block takes part. The figures were printed by the CI run of commit 4a35142 on 2026-12-24, `make
check` with `signoff run` on `signoff/column.toml` (`SIGNOFF PASS`) and `signoff/dawra.toml` (`SIGNOFF OPEN`: every
failing item stands in `signoff/pending`). A row that is not met stands there with its reason. The crossings in
`doc/crossings.rst` were run on the schematic, before the column was drawn.

| Row | Limit | Figure | Worst corner | Source | Status |
|---|---|---|---|---|---|
| function_typical | at least 512 bits | 512 bits | tt | extracted column | met |
| function | at least 512 bits | 512 bits | every corner | extracted column | met |
| qcrit | at least 20 fC | 48.9 fC | fs, 125 C | extracted column | met |
| qcrit_stretch | at least 40 fC | 48.9 fC | fs, 125 C | extracted column | met (stretch) |
| qcrit_double_exponential | at least 20 fC | 47.0 fC | fs, 125 C | extracted column | met (stretch) |
| read_access | at most 5 ns | 4.54 ns | ss, 1.08 V, 125 C | extracted column | met |
| read_access_stretch | at most 3 ns | 4.54 ns | ss, 1.08 V, 125 C | extracted column | missed (stretch), pending |
| write_time | at most 8 ns | 7.61 ns | ss, 1.08 V, -40 C | extracted column | met |
| read_snm | at least 100 mV | 110.3 mV | ff, 1.08 V, 125 C, 40 samples | extracted bitcell | met |
| standby_current | at most 2 uA | 1.949 uA | ff, 1.32 V, 125 C | extracted column | met |
| average_power | at most 150 uW | 333.3 uW | tt | extracted column | missed, pending |
| model_agreement | at most 10% | 0.00983% | every corner | model against extracted column | met |
| logic_bench | no failure | 0 failures | | interface block in Icarus, model | met |
| logic_reset | no unknown output | 0 outputs | | interface block in Icarus | met |
| flow_setup_slack | at least 0 ns | 2.118 ns | slow corner, 5% derate | routed interface block | met |
| flow_hold_slack | at least 0 ns | 0.143 ns | fast corner, 5% derate | routed interface block | met |
| flow_derate | at least 5% | 5% | | flow script | met |
| flow_route_violations | none | 0 | | routed interface block | met |
| column_write_read (column) | at least 2 bits | 2 bits | every corner | extracted column alone | met |
| write_margin (own) | at least 0 ns | 4.64 ns | sf, -40 C, 40 samples | extracted column | met |
| sa_offset (own) | within 50 mV | 45.4 mV (mean plus 3 sigma) | tt, 40 samples | extracted sense amplifier | met |
| hold_snm (own) | at least 150 mV | 362.0 mV | ff, 1.08 V, 125 C, 40 samples | extracted bitcell | met |
| reset_write (own) | at least 32 bits | 32 bits | every corner | extracted column | met |
| sense_split (own) | at least 100 mV | 138.7 mV | ss | extracted column | met |
| model_table (own) | no parameter outside the tolerance | 0 | every corner | model bench against the committed table | met |
| model_check (own) | no miss | 0 | every corner | model's own bench in Icarus | met |

The drawn column moved read access, critical charge, sense split and average power by more than 10% from the
schematic, and the design notes give each cause. The planted faults are a latch resistor drawn twice as long and a
sense amplifier pair at minimum length, both in the layout script and the schematics, a sense node track drawn
beside the sense enable, an n-well drawn short of its tie, which LVS of `signoff/column.toml` catches, and a
majority voter of the interface block that reads one pair of copies twice, which the logic bench catches. The long
resistor also moves the model's write time, which the model bench's row model_table sees (design notes). The
short pair is not caught by the row sa_offset on the drawn column and stands in `signoff/pending` as a listed miss,
with the design notes' runs that show why. The pattern's two halves took 25.9 to 31.4 CPU minutes each under
the CI run's load, side by side at every corner, so a corner takes 52 to 61 CPU minutes against the 20 that the
plan gave the pattern. The model bench took 881 to 967 s of CPU time in its simulators at each corner. The whole CI
run took 53 minutes on 8 cores.

## Model

`model/dawra.sv` is a timed SystemVerilog model of the macro for your chip's simulations, with the macro's ports
and a strike input (`STRIKE` rising with `STRIKE_WORD`, `STRIKE_BIT` and the deposited charge `STRIKE_FC` in fC).
Give it a corner's parameters from the generated table `model/dawra_corners.svh`:

```
`include "dawra_corners.svh"
dawra #(`DAWRA_SS) memory (.CLK(clk), .CE(ce), .WE(we), .RST_N(rst_n), .A(a), .D(d), .Q(q),
                           .STRIKE(1'b0), .STRIKE_WORD(4'd0), .STRIKE_BIT(4'd0), .STRIKE_FC(0.0));
```

Q changes only on reads, one access time after the edge. A write whose clock high time is shorter than the write
time, an input that moves inside the setup and hold window and an edge too soon after RST_N rises leave the word or
the read unknown (x). A strike above the corner's critical charge flips the bit. The table's figures were measured
on the transistors by the model bench (`make model-table`), each corner at its own supply and temperature:

| Corner | Access (ns) | Write (ns) | Critical charge (fC) | Setup (ns) | Hold (ns) | Recovery (ns) |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 25 C | 2.738 | 5.134 | 85.84 | 3.254 | 0 (-1.383) | 2.055 |
| ss, 1.08 V, -40 C | 4.080 | 7.613 | 98.25 | 4.827 | 0 (-1.774) | 2.849 |
| ff, 1.32 V, 125 C | 2.178 | 3.697 | 71.45 | 2.123 | 0 (-1.063) | 1.501 |
| sf, 1.08 V, -40 C | 3.256 | 6.743 | 105.5 | 4.621 | 0 (-1.842) | 2.615 |
| fs, 1.08 V, 125 C | 3.864 | 5.423 | 48.90 | 2.696 | 0 (-1.184) | 2.003 |

The measured hold time, in parentheses, is negative, and the model takes 0. In CI the model bench measures these
figures again at every corner, and fails its row model_table when the committed table differs by more than 3% (or
50 ps for setup, hold and recovery). The critical charge here is the cell's at the corner's temperature; the row
qcrit takes every storage node at 125 C.

## Interface block

`rtl/dawra_port.sv` connects the macro to your chip's logic. It takes a request (`req_valid`, `req_write`,
`req_addr`, `req_data`) on the rising edge of `clk`, launches `mem_ce`, `mem_we`, `mem_a` and `mem_d` to the macro
on the falling edge, and returns `rdata` with `rvalid` two rising edges after a read request. Drive the macro's CLK
with the same `clk` and its RST_N with the same `rst_n`. Every register is triplicated with a majority voter and
has an asynchronous reset. Release `rst_n` just after a rising edge, because the block holds no reset
synchroniser. `make logic` runs its bench and reset test around the model, and `sh flow/run.sh FOLDER` takes it
through the kit's stock OpenROAD flow at the slow and fast corners with a 5% derate. The block's leakage is your
chip's and is not part of the macro's standby current.

## Layout

One column is drawn by `layout/column.py` with the kit's MOS and rhigh PCells: the write driver at the bottom, the
sense amplifier, 16 cells and the precharge, abutted. `make layout` writes the GDS of each cell and of the column into
`build/layout/`, and `signoff run signoff/column.toml` checks them with the kit's DRC deck, matches them by LVS,
extracts their capacitance and writes and reads back one cell of the extracted column at every corner. The picture
below lies on its side, write driver on the left (`make layout-picture`).

![DAWRA column](doc/figures/column.png)

| Block | Size (um) | Area (um2) |
|---|---|---|
| bitcell | 12.0 x 14.6 | 175 |
| precharge | 12.0 x 3.10 | 37 |
| write driver | 12.0 x 22.93 | 275 |
| sense amplifier | 12.0 x 30.93 | 371 |
| column | 12.0 x 290.56 | 3487 |

The cell is mirror-symmetric about its centre line, and each of its two resistors is one rhigh serpentine of four
10 um stripes (40 um), so both have one shape and orientation. The sense amplifier's input and load pairs are
crossed between dummies. The 16 columns take 0.056 mm2. The decoder, timing block and control latches are not
drawn. Placed as a strip of about 30 um beside the rows and one of about 30 um under the columns, the macro would
take about 0.071 mm2, about 280 um2 a bit. The kit's smallest SRAM macro with 16-bit words,
RM_IHPSG13_1P_256x16_c2_bm_bist, holds 4096 bits in 236.8 by 118.78 um (0.028 mm2, about 7 um2 a bit),
unhardened.

The drawn column's wiring, read from the extracted netlists of the last `signoff run signoff/column.toml` by `make
wiring`, against the architecture's wiring budget:

| Nets | Largest (net) | Wiring (fF) | Budget (fF) | Pair difference | Allowed | Result |
|---|---|---|---|---|---|---|
| BL, BLB | bl | 29.30 | 30.0 | 0.2% | 10% | within |
| SN, SNB | xsa_snb | 7.87 | 8.0 | 3.5% | 5% | within |
| cell Q, QB | xcell0_qb | 0.84 | none | 3.3% | 10% | within |
| cell QG, QBG | xcell0_qg | 1.45 | none | 1.2% | 10% | within |
| data latch LQ, LQB | xwd_lqb | 1.96 | 8.0 | 0.9% | 10% | within |
| data latch LQG, LQBG | xwd_lqg | 2.69 | none | 3.9% | 10% | within |
| output latch OQ, OQB | xsa_oqb | 2.62 | 8.0 | 5.0% | 10% | within |
| output latch OQG, OQBG | xsa_oqbg | 2.95 | none | 2.4% | 10% | within |
| PCH_N | PCH_N | 1.35 | 4.0 |  |  | within |
| ISO | ISO | 2.22 | 4.0 |  |  | within |
| SAE | SAE | 3.99 | 4.0 |  |  | within |
| WEN | WEN | 3.12 | 4.0 |  |  | within |
| DLE | DLE | 3.80 | 4.0 |  |  | within |
| WL, each cell | WL0 | 1.91 | 2.5 |  |  | within |
| VDDC, each cell | VDDC0 | 2.24 | 2.5 |  |  | within |
| SAEB | xsa_saeb | 4.20 | 5.0 |  |  | within |
| DLEN | xwd_dlen | 4.81 | 5.0 |  |  | within |
| WENN | xwd_wenn | 3.44 | 5.0 |  |  | within |
| SNX, SNBX | xsa_snx | 3.09 | 5.0 |  |  | within |
| DB, DT | xwd_db | 1.82 | 5.0 |  |  | within |

The table is that of the CI run of 257963d. `make wiring` fails when a net of the budget is missing from the netlist.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice, Icarus Verilog, Yosys,
OpenROAD with its flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3 with pytest, and
`signoff`, the sign-off tool of this machine. Only a `signoff run` whose last line reads `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

Run the main job, the whole-macro pattern at the typical corner:

```
make pattern
```

Run the tests, which rebuild the generated stimuli, run the pytest tests and `signoff run` on every configuration in
`signoff/`:

```
make check
```

`make check` draws the column first (`make layout`). `make model-table` runs the model bench at every corner and
writes `model/dawra_corners.svh` from it. These targets run outside CI: `make leakage` (the standby current of each block alone at ff, 125 C, 1.32 V),
`make power-split` (average power by supply at tt) and `make crossings` (the shortest benches at the crossings of
the specification's ranges, recorded in `doc/crossings.rst`).

## Layout of the project

| Folder | Content |
|---|---|
| `cells/` | one block a file: bitcell, precharge, write_driver, sense_amp, control_latch, row_decoder, timing, the column and the macro |
| `layout/` | the script that draws the column and its cells, and the one that draws its picture |
| `benches/` | ngspice testbenches, the generated stimuli and the strike fixtures |
| `tools/` | stimulus, pattern runner and read-back check, critical-charge bisection, noise margin, model bench |
| `model/` | the timed SystemVerilog model, its generated table of corners and its Icarus benches |
| `rtl/` | the interface block for the chip and its Icarus benches |
| `flow/` | the script and settings that take the interface block through the kit's stock OpenROAD flow |
| `signoff/` | the sign-off configurations (`dawra.toml` for the macro, `column.toml` for the drawn column), the locked limits and the list of open items |
| `offline/` | configurations used outside CI: the crossing corners (`make crossings`) and the benches of single blocks (`make blocks`, `make leakage`, `make power-split`) |
| `doc/` | design notes, design review and crossings |
| `tests/` | pytest tests, their cases and the planted faults |

The bench stimuli in `benches/stimuli/` are generated by `make stimuli` (`tools/pattern.py`) and say so in their
first lines. `make check` fails when a committed copy differs from a fresh build. `model/dawra_corners.svh` is
generated by `make model-table` (`tools/model.py`), and the model bench's row model_table holds it to each CI run.
