# DAWRA

DAWRA is a 256-bit static RAM macro, 16 words of 16 bits, on IHP SG13G2. It holds the channel tables of a satellite
transceiver, where a flipped bit retunes the radio, so every storage node is hardened against single-event upset.
Each cell is a 6T cell with an rhigh resistor in series with the gate of each inverter. A particle strike that pulls
a storage node must then hold it past the resistor's time constant before the other inverter follows, and the
critical charge rises from a few fC to tens of fC. The latches of the column (the data latch of the write driver and
the output latch of the sense amplifier) are hardened the same way.

The macro runs a 50 MHz clock from 1.08 to 1.32 V and from -40 to 125 C. Every circuit is hand-written SPICE with
sg13_lv devices and the kit's rhigh, and the control registers are kit flip-flops mapped by Yosys.

## Block diagram

```
  CLK CE WE A[3:0] RST_N
   |
 +-v--------------------+  CE, WE      +---------------------+
 | control registers    |------------->| timing              |
 | 6 kit flip-flops     |              | PCH_N DLE WEN SAE   |
 +----------+-----------+              +---+-------------+---+
            | A, WE                        | WL_EN       | PCH_N DLE WEN SAE
 +----------v-----------+<-----------------+             v
 | row decoder          |  WL[15:0]     +------------------------------+
 | wordline drivers     |-------------->| 16 columns, each with        |<-- D[15:0]
 | row supply headers   |  VDDC[15:0]   | 16 hardened cells, precharge,|
 +----------------------+-------------->| write driver, sense amp      |--> Q[15:0]
                                        +------------------------------+
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | Clock. CE, WE and A are captured at its rising edge, and D is latched at that edge. |
| CE | in | Chip enable, active high. With CE low the bitlines stay precharged and Q holds. |
| WE | in | Write enable, active high. |
| A[3:0] | in | Word address. |
| D[15:0] | in | Write data. The data latches are open while CLK is low and close at its rising edge. |
| Q[15:0] | out | Read data. It changes only on a read, and holds through writes and idle cycles. |
| RST_N | in | Asynchronous reset of the control registers, active low. It closes an open wordline at once and leaves the array as it is. |
| VDD, VSS | supply | 1.08 to 1.32 V. |

## Results

No block is drawn yet, so every figure below comes from the schematic. All were printed by the CI run of this
version, `make check` with `signoff run signoff/dawra.toml` on 2026-12-22, which ended on `SIGNOFF OPEN`. A row that
is not met stands in `signoff/pending` with its reason.

| Row | Limit | Figure | Worst corner | Source | Status |
|---|---|---|---|---|---|
| function_typical | at least 512 bits | 512 bits | tt | schematic | met |
| function | at least 512 bits | 512 bits | every corner | schematic | met |
| qcrit | at least 20 fC | 52.0 fC | fs, 125 C | schematic | met |
| qcrit_stretch | at least 40 fC | 52.0 fC | fs, 125 C | schematic | met (stretch) |
| qcrit_double_exponential | at least 20 fC | 50.4 fC | fs, 125 C | schematic | met (stretch) |
| read_access | at most 5 ns | 3.54 ns | ss, 1.08 V, 125 C | schematic | met |
| read_access_stretch | at most 3 ns | 3.54 ns | ss, 1.08 V, 125 C | schematic | missed (stretch) |
| write_time | at most 8 ns | 6.88 ns | ss, 1.08 V, -40 C | schematic | met |
| read_snm | at least 100 mV | 158 mV | ff, 1.08 V, 125 C, 40 samples | schematic | met |
| standby_current | at most 2 uA | 3.73 uA | ff, 1.32 V, 125 C | schematic | missed, pending |
| average_power | at most 150 uW | 220 uW | tt | schematic | missed, pending |
| model_agreement | at most 10% | none | | model | not built, pending |
| logic and flow rows | | none | | | not built, pending |
| write_margin (own) | at least 0 ns | 5.42 ns | sf, -40 C, 40 samples | schematic | met |
| sa_offset (own) | within 50 mV | 44.0 mV (mean plus 3 sigma) | tt, 40 samples | schematic | met |
| hold_snm (own) | at least 150 mV | 378 mV | ff, 1.08 V, 125 C, 40 samples | schematic | met |
| reset_write (own) | at least 16 bits | 16 bits | every corner | schematic | met |

The pattern bench took 16.2 to 18.2 CPU minutes a corner in that run, inside the limit of 20, and the whole CI run
took about 25 minutes on 8 cores. The six control registers are unhardened kit flip-flops, and their slave latch
upsets at 7.8 fC at fs and 125 C (`signoff sim signoff/dawra.toml qcrit_registers --corner fs`).

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice, Yosys with `read_slang`,
Python 3 with pytest, and `signoff`, the sign-off tool of this machine. Only a `signoff run` whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

Run the main job, the whole-macro pattern at the typical corner:

```
make pattern
```

Run the tests, which rebuild the generated files, run the pytest tests and `signoff run` on every configuration in
`signoff/`:

```
make check
```

## Layout of the project

| Folder | Content |
|---|---|
| `cells/` | one block a file: bitcell, precharge, write_driver, sense_amp, row_decoder, timing, the column and the macro, and the generated netlist of the control registers |
| `rtl/` | the control registers in SystemVerilog |
| `benches/` | ngspice testbenches, the generated stimuli and the strike fixtures |
| `tools/` | stimulus and read-back check, critical-charge bisection, noise margin, netlist generators |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design notes and the design review |
| `tests/` | pytest tests and their cases |

Generated files say so in their first lines: `cells/dawra_ctrl.sp` (`make ctrl`), `cells/row_decoder.sp` and its
benches (`make decoder`), and `benches/stimuli/` (`make stimuli`). `make check` fails when a committed copy differs
from a fresh build.
