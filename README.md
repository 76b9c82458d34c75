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
| CLK | in | Clock. The control and data latches are open while CLK is low, after the wordline has closed, and close at its rising edge. For standby, stop the clock low after a cycle with CE low. A clock stopped high after a read keeps the sense amplifiers enabled and the precharge off, and is not standby. |
| CE | in | Chip enable, active high. With CE low the bitlines stay precharged and Q holds. |
| WE | in | Write enable, active high. It also opens the data latches while CLK is low. |
| A[3:0] | in | Word address. |
| D[15:0] | in | Write data, taken by the data latches on write cycles. |
| Q[15:0] | out | Read data. It changes only on a read, and holds through writes and idle cycles. |
| RST_N | in | Asynchronous clear of the control latches, active low. It closes an open wordline at once and leaves the array as it is. It must stay low for at least 12 ns. |
| VDD, VSS | supply | 1.08 to 1.32 V. |

The latches keep what their inputs held before the rising edge, and their outputs follow through the resistor, so
every input must be stable some time before the edge. The model bench measures this at the pins at every corner:
4.63 ns at ss, 1.08 V, -40 C for a write whose WE rises with its data, because the data latches open only once WE
is high. The latches open about 2 ns after the falling edge, so the inputs should be launched on the falling edge,
as the interface block below does. The measured hold time is negative, so inputs may change again at a kit
flip-flop's clock-to-Q after the rising edge. RST_N must rise at least 2.84 ns before a rising edge (ss) for that
edge's access to take place. The table of every corner is in the section on the model.

## Results

The bitcell, precharge, write driver and sense amplifier are drawn, and every bench of the macro simulates their
extracted netlists with the decoder, timing block and control latches as schematics. The Source column says so:
"extracted column" means that the row's circuit is the drawn column with schematic control, and "schematic" only
where no drawn block takes part. The figures were printed by the CI run of commit ea059ab on 2026-12-24, `.ci/run`
on a clean clone with an empty HOME: `signoff run` on `signoff/column.toml` (`SIGNOFF PASS`) and
`signoff/dawra.toml` (`SIGNOFF OPEN`: every failing item stands in `signoff/pending`). A row that is not met stands
there with its reason. The crossings of the specification's ranges are in `doc/crossings.rst` (`make crossings`
on 257963d, the same circuits and drawing).

| Row | Limit | Figure | Worst corner | Source | Status |
|---|---|---|---|---|---|
| function_typical | at least 512 bits | 512 bits | tt | extracted column | met |
| function | at least 512 bits | 512 bits | every corner | extracted column | met |
| qcrit | at least 20 fC | 41.39 fC | fs, 125 C | extracted column | met |
| qcrit_stretch | at least 40 fC | 41.39 fC | fs, 125 C | extracted column | met (stretch) |
| qcrit_double_exponential | at least 20 fC | 54.41 fC | fs, 125 C | extracted column | met (stretch) |
| read_access | at most 5 ns | 3.221 ns | ss, 1.08 V, 125 C | extracted column | met |
| read_access_stretch | at most 3 ns | 3.221 ns | ss, 1.08 V, 125 C | extracted column | missed (stretch), pending |
| write_time | at most 8 ns | 7.04 ns | ss, 1.08 V, -40 C | extracted column | met |
| read_snm | at least 100 mV | 110.87 mV | ff, 1.08 V, 125 C, 40 samples | extracted bitcell | met |
| standby_current | at most 2 uA | 1.845 uA | ff, 1.32 V, 125 C, clock stopped low after a cycle with CE low | extracted column | met |
| average_power | at most 150 uW | 173.4 uW | tt | extracted column | missed, pending |
| model_agreement | at most 10% | 0.0109% | ss | model against extracted column | met |
| logic_bench | no failure | 0 failures | | interface block in Icarus, model | met |
| logic_reset | no unknown output | 0 outputs | | interface block in Icarus | met |
| flow_setup_slack | at least 0 ns | 2.118 ns | slow corner, 5% derate | routed interface block | met |
| flow_hold_slack | at least 0 ns | 0.143 ns | fast corner, 5% derate | routed interface block | met |
| flow_derate | at least 5% | 5% | | flow script | met |
| flow_route_violations | none | 0 | | routed interface block | met |
| column_write_read (column) | at least 2 bits | 2 bits | every corner | extracted column alone | met |
| write_margin (own) | at least 0 ns | 4.561 ns | sf, -40 C, 40 samples | extracted column | met |
| sa_offset (own) | within 50 mV | 42.2 mV (mean plus 3 sigma) | tt, 40 samples | extracted sense amplifier | met |
| hold_snm (own) | at least 150 mV | 357.54 mV | ff, 1.08 V, 125 C, 40 samples | extracted bitcell | met |
| reset_write (own) | at least 32 bits | 32 bits | every corner | extracted column | met |
| sense_split (own) | at least 100 mV | 154.4 mV | ss | extracted column | met |
| model_table (own) | no parameter outside the tolerance | 0 | every corner | model bench against the committed table | met |
| model_check (own) | no miss | 0 | every corner | model's own bench in Icarus | met |

The planted faults, each a patch that the run applies to a copy, were all caught in that run: the cell resistor
drawn 60 um long (write_time 10.06 ns at ss), the sense amplifier's input pair at minimum length (sa_offset
59.4 mV), a sense node track drawn beside the sense enable on Metal3 (sa_offset -162.2 mV), an n-well drawn short of
its tie (LVS of `signoff/column.toml`) and a majority voter of the interface block that reads one pair of copies
twice (logic_bench, 161 failures).

The whole run took 49 minutes on 8 cores, and `.ci/run` printed 352.6 CPU minutes, against the 200 of the
architecture's CI time section: the run misses that budget and stands in `signoff/pending` with its attempts. The
CPU minutes of each macro bench at one corner, the analysis times in the run's ngspice logs, were:

| Bench | CPU minutes a corner | Corners |
|---|---|---|
| pattern, both halves one after the other | 27.8 to 30.7 | 5 |
| model bench (whole-macro read and write, critical charge, latch setup, hold and recovery) | 13.7 to 15.0 | 5 |
| access | 3.8 to 4.5 | 7 runs (ss at both temperatures, and every corner for sense_split) |
| reset | 4.1 to 4.7 | 5 |
| standby | 6.4 | 1 |
| power | 5.9 | 1 |
| write | 4.1 | 1 |
| qcrit | 1.4 to 1.7 | 5 |
| write_margin, 40 samples | 7.2 | 1 |

The pattern alone is 147 CPU minutes of the run, and every bench ran one ngspice process a run slot.

The CI run of 41d7307, with the same circuits, took 87 minutes on 8 cores and printed 637.0 CPU minutes, each bench
taking 1.4 to 3.3 times as long as in the run above. Its model bench at tt ran past signoff's default time-out of 30
minutes, so the model bench now has 60 and the pattern 90 (the design notes' design failures).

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
| tt, 1.2 V, 25 C | 2.028 | 4.86 | 83.14 | 2.984 | 0 (-0.509) | 2.049 |
| ss, 1.08 V, -40 C | 2.935 | 7.04 | 90.61 | 4.632 | 0 (-0.603) | 2.842 |
| ff, 1.32 V, 125 C | 1.636 | 3.496 | 69.97 | 1.969 | 0 (-0.563) | 1.496 |
| sf, 1.08 V, -40 C | 2.443 | 6.526 | 102.1 | 4.462 | 0 (-0.461) | 2.634 |
| fs, 1.08 V, 125 C | 2.707 | 4.546 | 41.39 | 2.483 | 0 (-1.203) | 2.019 |

The table is the committed one; the model bench in the CI run of ea059ab measured the same figures at every corner
(model_table 0), with the hold times in parentheses and access errors of 0.0109% or less.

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
| SN, SNB | xsa_snb | 7.86 | 8.0 | 3.5% | 5% | within |
| cell Q, QB | xcell0_qb | 0.84 | none | 3.3% | 10% | within |
| cell QG, QBG | xcell0_qg | 1.45 | none | 1.2% | 10% | within |
| data latch LQ, LQB | xwd_lqb | 1.96 | 8.0 | 0.9% | 10% | within |
| data latch LQG, LQBG | xwd_lqg | 2.69 | none | 3.9% | 10% | within |
| output latch OQ, OQB | xsa_oqb | 2.61 | 8.0 | 5.1% | 10% | within |
| output latch OQG, OQBG | xsa_oqbg | 2.82 | none | 2.6% | 10% | within |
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

The table is from `signoff run signoff/column.toml` on 29e7437, read by `make wiring`. `make wiring` fails when a net
of the budget is missing from the netlist.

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
`make power-split` (average power by supply at tt), `make crossings` (the shortest benches at the crossings of
the specification's ranges, recorded in `doc/crossings.rst`), `make wiring` (the drawn column's nets against the
wiring budget, from the last `signoff run signoff/column.toml`) and `make resistor-sweep` (critical charge and
write time against the drawn length of the latch resistors, each length drawn and extracted in a copy of the
project under `build/resistor_sweep/`; `LENGTHS` sets the lengths in um).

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
