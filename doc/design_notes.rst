Design notes
============

These notes keep the measurements that set the sizes of the macro, and each design failure met on the way with its
cause and its fix. Every figure names the command that made it. Figures before the section on the drawn column ran on
the schematic, and those in it on the extracted bitcell, precharge, write driver and sense amplifier with the
decoder, timing block and control latches as schematics. The first cut was measured on 2026-12-22, and the sizes
for every corner and the drawn column on 2026-12-23.

First measurements
------------------

The commands in this section are those of the first cut. The cell_leakage and pullup_current benches were removed
with the kit flip-flops and the leakage bench took their place, column_cpu now sits in ``offline/blocks.toml``, and
the pattern has since become a command bench of two halves.

One cell and one kit flip-flop were measured at the standby corner before the array was built, because their
leakage decides the gate lengths of the cell (``signoff sim signoff/dawra.toml cell_leakage --corner ff``, ff,
125 C, 1.32 V, bitlines precharged, clock low).

.. list-table::
   :header-rows: 1

   * - Device
     - Leakage (nA)
   * - One bitcell
     - 6.34
   * - One kit flip-flop sg13g2_dfrbpq_1, as mapped for the control registers
     - 100.8
   * - One kit flip-flop sg13g2_dfrbp_1, measured first
     - 117.7

A bare device sweep at the same corner gave 7 nA for each um of sg13_lv_nmos at 0.13 um, rising with length in this
model, and 15, 4.2 and 2.4 nA for each um of sg13_lv_pmos at 0.13, 0.2 and 0.3 um. The cell therefore keeps its
nMOS at minimum length and gives its pull-up a 0.3 um gate. 256 cells at 6.34 nA take 1.62 uA and six flip-flops
0.60 uA, so the cell and the registers alone exceed the 2 uA standby limit (see below).

The pull-up sets the critical charge of a struck high node. Its saturation current is 47.6 uA with slow MOS at
125 C and 1.08 V (``signoff sim signoff/dawra.toml pullup_current --corner ss --at temp=125``), above the 45 uA that
20 fC needs. The resistor corner does not enter this figure, so it also stands for ss MOS with bcs rhigh.

Four cycles of one column with the timing block, the decoder and the control registers took 0.21 CPU minutes at tt
(``signoff sim signoff/dawra.toml column_cpu --corner tt``), which scales to 3.5 minutes for the 66 cycles of the
pattern. The whole macro then took 16.9 CPU minutes for the pattern at tt
(``signoff sim signoff/dawra.toml pattern --corner tt``), so the pattern stays one deck and the split run is not
needed at tt.

Sizes for every corner
----------------------

The first cut missed the standby limit with 3.73 uA, so the macro was sized again at ff, 125 C, 1.32 V before the
column is drawn. A sweep of single devices at that corner (Vgs = 0, Vds = 1.32 V, a hand ngspice run) showed that
this kit's narrowest nMOS is not its least leaky one.

.. list-table::
   :header-rows: 1

   * - Device at l = 0.13 um
     - Leakage (nA)
   * - sg13_lv_nmos, w = 0.15 um
     - 2.21
   * - sg13_lv_nmos, w = 0.2 um
     - 1.71
   * - sg13_lv_nmos, w = 0.3 um
     - 2.06
   * - sg13_lv_nmos, w = 1 um
     - 7.12

A longer nMOS leaks more (6.3 nA at 0.15 by 0.2 um). A pMOS at l = 0.2 um drives 84 uA per um at ss, -40 C against
126 uA at 0.13 um, but leaks 3.7 nA per um at ff, 125 C against 13.7 nA, so every pMOS that is off in standby and
not on a fast edge takes l = 0.2 um or longer. An nMOS that is on also draws about 6 nA per um2 of gate at this
corner.

The cell was chosen from parameterised copies of the bitcell run by hand through the same decks as the benches
(the read SNM deck, the critical-charge tool, and a single cell written through 1 kOhm bitlines, its write time
taken from the wordline at 50% to both gate nodes within 10% of the rails). Those copies are not kept.

.. list-table::
   :header-rows: 1

   * - Pull-up (w/l, um)
     - Pull-down, access (w, um)
     - Resistor (um)
     - Leakage (nA)
     - Read SNM, ff 125 C (mV)
     - Write, ss / sf -40 C (ns)
     - Critical charge, fs / ss with bcs (fC)
   * - 0.9/0.3 (first cut)
     - 0.3, 0.24
     - 48
     - 6.34
     - 190
     - 5.68 / 6.34
     - 55.2 / not run
   * - 0.5/0.3
     - 0.2, 0.2
     - 48
     - 5.00
     - 157
     - 3.59 / 3.63
     - 27.7 / 26.3
   * - 0.5/0.3
     - 0.2, 0.2
     - 64
     - 5.02
     - 157
     - 5.40 / 5.46
     - 38.3 / 36.0
   * - 0.5/0.5
     - 0.2, 0.2
     - 64
     - 4.52
     - 137
     - 5.71 / 5.69
     - 32.8 / 31.3
   * - 0.8/0.5 (chosen)
     - 0.2, 0.2
     - 52
     - 5.00
     - 157
     - 5.83 / 6.23
     - 43.9 / 41.6
   * - 0.8/0.5
     - 0.2, 0.2
     - 56
     - 5.00
     - 157
     - 6.38 / 6.81
     - 47.1 / 44.6
   * - 1.0/0.5
     - 0.2, 0.2
     - 48
     - 5.32
     - 166
     - 6.69 / 7.24
     - 53.6 / 50.8

A long pull-up gives more restoring current for its leakage, so it buys critical charge for less write time than a
longer resistor does. The chosen cell leaks 5.0 nA, which the 6T cell cannot get much below, because its pull-down
and access devices alone take 3.4 nA. The 256 cells therefore take 1.28 uA of the standby current, where the plan
gave them 1.02 uA, and the reserve shrinks by the difference. Its read SNM over 40 mismatch samples is at least
119.9 mV, at ff, 125 C, 1.08 V (``signoff sim -j 8 signoff/dawra.toml snm --corner ss,ff --samples 40``), and its
hold SNM at least 366.6 mV.

Every latch of the macro uses one hardened core, sized as the cell: the control latches, the data latch of the
write driver and the output latch of the sense amplifier. Its storage inverters are switched off while it is open,
by a 1.6 um pMOS and a 0.3 um nMOS, and its pass gates are stacked nMOS beside a long pMOS.

The standby current of each block alone, at ff, 125 C, 1.32 V (``signoff sim offline/blocks.toml leakage --corner
ff``), was:

.. list-table::
   :header-rows: 1

   * - Block
     - Current
     - Count
     - Share of the macro (uA)
   * - Bitcell, holding a 1
     - 5.00 nA
     - 256
     - 1.28
   * - Column periphery, D differing from the stored bit
     - 25.5 nA
     - 16
     - 0.41
   * - Control latch, open
     - 8.2 nA
     - 6
     - 0.05
   * - Row decoder with its headers
     - 75.0 nA
     - 1
     - 0.08
   * - Timing block with its line drivers
     - 150.6 nA
     - 1
     - 0.15

The timing block was then brought to 115 nA (see the design failures below). The whole macro took 1.887 uA in the
standby bench (``signoff sim -j 8 signoff/dawra.toml access write standby power reset``), against the 2 uA limit.
The control latch's own states, open and closed with D either way, leak at most 13.9 nA
(``signoff sim offline/blocks.toml control_latch_leakage --corner ff``).

The control latch was measured by its own bench (``signoff sim offline/blocks.toml control_latch --corner ss``, and
``--corner tt``, ``ss --at temp=125``, ``ff --at temp=-40`` and ``ff``). Setup and hold are taken against CLE
falling, recovery from RST_N rising with CLE rising at the same edge, and the output delay from the gate node at
mid-rail to Q at mid-rail.

.. list-table::
   :header-rows: 1

   * - Figure (ns)
     - tt
     - ss -40 C
     - ss 125 C
     - ff -40 C
     - ff 125 C
   * - Setup
     - 1.64
     - 2.05
     - 2.03
     - 1.40
     - 1.30
   * - Hold
     - -1.48
     - -1.65
     - -1.71
     - -1.32
     - -1.20
   * - Recovery
     - 1.43
     - 1.83
     - 1.68
     - 1.25
     - 1.08
   * - Gate node to Q
     - 1.62
     - 2.76
     - 2.19
     - 1.09
     - 1.03
   * - Clear, RST_N to Q below 10%
     - 5.99
     - 9.00
     - 7.25
     - 4.85
     - 4.08

The negative hold follows from the gate nodes deciding the captured value, so the latch keeps what it held about
0.7 time constants before CLE fell. The clear forces LQ alone and waits for the feedback, so RST_N must stay low for
at least 9 ns at ss. The reset bench keeps every pulse at 12 ns or longer.

The timing block (``signoff sim offline/blocks.toml timing --corner ss``, and ``ff``) releases precharge 0.39 ns after
the clock at ss, -40 C (0.20 ns at ff), raises WL_EN at 0.49 ns, closes CLE and DLE within 0.23 ns, and holds
precharge, CLE and DLE off for at least 0.5 ns after WL_EN and WEN have fallen at ff. Its sense tap sits on the
third stage of the chain. The row decoder (``signoff sim offline/blocks.toml row_decoder --corner ss``, with
``--at temp=125``, ``tt`` and ``ff``) raises the worst wordline 0.656 ns after WL_EN at ss, -40 C and 0.667 ns at
125 C, drops the written row's supply to 0.45 V at ss, -40 C while 16 cells flip, and leaks 76.7 nA at ff, 125 C
(``signoff sim offline/blocks.toml row_decoder_leakage --corner ff``). Its A1:A0 lines are static and span the
column, and only the A3:A2 lines and the wordline drivers sit behind a supply switch that is off while WL_EN is low.

Average power with the supply split by block at tt (``signoff sim offline/blocks.toml power_split --corner tt``,
reads and writes alternating, every write flipping all 16 bits and every read changing Q):

.. list-table::
   :header-rows: 1

   * - Supply
     - Power (uW)
   * - Column periphery (precharge, write drivers, sense amplifiers)
     - 91.8
   * - Timing block and the lines it drives
     - 67.2
   * - Row decoder, with the row supplies that feed the cells' pull-ups
     - 23.1
   * - Control latches
     - 4.6
   * - Total
     - 186.8

Counted from the netlist, a written bitline of about 45 fF swings the full supply in every column on every write,
which is about 26 uW, and each read swings the bitlines by the split at sense enable (418 mV at tt), about 10 uW.
Every hardened latch node carries the resistor's end capacitance, so a data latch or an output latch that flips
costs about 37 fJ, and the power bench flips all 16 of each on every write and every read, about 30 uW together.
The row stays on the pending list.

Drawn column
------------

``layout/column.py`` draws the bitcell, precharge, write driver and sense amplifier with the kit's MOS and rhigh
PCells, each device placed and each wire drawn where its cell needs it, and abuts them into the column: write
driver at the bottom, sense amplifier, 16 cells and the precharge on top. The pitch is 12 um. BL and BLB run on
Metal2 at the cell edges, VSS and VDD on Metal4, and each horizontal line (WL, VDDC, PCH_N, SAE, ISO, WEN, DLE)
crosses the pitch once on Metal3. Each latch resistor is one rhigh serpentine of four stripes, and the two
resistors of a latch have one shape and orientation.

The bitcell's devices are mirror-symmetric about the centre line: the access and pull-down devices stand beside
the bitline and share the storage node's diffusion, the two pull-ups share one n-well tied under the VDD line, and
the gate nodes cross the centre once, each on Metal1 and Metal2. The write driver is two mirror-image halves, one
nMOS and one pMOS row each, with DLE between the rows. The sense amplifier's input and load pairs are two rows each,
crossed AB/BA between dummies, so SN and SNB are mirror images. The tail, the enable inverter and the SAE-gated
devices of the output latch sit on one short SAE line, and TAIL runs up the centre to the latch.

The first drawing, at 32.6 um pitch with a Metal3 track for each net across each band, carried 63 and 37 fF on BL
and BLB and 19 fF of DLE in each column. ``make wiring`` prints the redrawn column's nets against the wiring budget
(the extracted netlists of ``signoff run signoff/column.toml`` on 29e7437):

.. list-table::
   :header-rows: 1

   * - Nets
     - Largest
     - Budget
     - Pair difference
   * - BL, BLB
     - 29.3 fF
     - 30 fF, 10%
     - 0.2%
   * - SN, SNB
     - 7.9 fF
     - 8 fF, 5%
     - 3.5%
   * - cell Q, QB and QG, QBG
     - 0.84 and 1.45 fF
     - pairs within 10%
     - 3.3% and 1.2%
   * - LQ, LQB and OQ, OQB
     - 1.96 and 2.61 fF
     - 8 fF, 10%
     - 0.9% and 5.1%
   * - LQG, LQBG and OQG, OQBG
     - 2.69 and 2.82 fF
     - pairs within 10%
     - 3.9% and 2.6%
   * - PCH_N, ISO, SAE, WEN, DLE
     - 1.35, 2.22, 3.99, 3.12, 3.80 fF
     - 4 fF
     -
   * - WL, VDDC in one cell
     - 1.91, 2.24 fF
     - 2.5 fF
     -
   * - SAEB, DLEN, WENN, SNX, DB
     - 4.20, 4.81, 3.44, 3.09, 1.82 fF
     - 5 fF
     -

Two rounds of the sense amplifier left SAE at 7.3 and 6.7 fF and SAEB at 5.8 and 5.5 fF, because the tail sat
7.6 um above the SAE line and took it on a long riser. The tail and the enable inverter now sit on the SAE line.

Resistor sweep
--------------

The compact cell carries far less wiring on its gate nodes (1.45 fF against 4.3 fF), so the 20 um resistor of the
first drawing left critical charge at 26.3 fC at fs, 125 C. ``make resistor-sweep`` (``tools/resistor_sweep.py``,
each length drawn and extracted in a copy of 5c595a3, qcrit and write benches of ``offline/crossings.toml``) gave:

.. list-table::
   :header-rows: 1

   * - Length (um)
     - qcrit fs, 125 C (fC)
     - qcrit ss MOS, bcs rhigh, 125 C (fC)
     - write ss, -40 C (ns)
     - write sf, -40 C (ns)
   * - 20
     - 26.30
     - 25.88
     - 5.06
     - 4.41
   * - 24
     - 29.13
     - 28.48
     - 5.48
     - 4.86
   * - 28
     - 32.12
     - 31.23
     - 5.91
     - 5.29
   * - 32
     - 35.17
     - 33.95
     - 6.38
     - 5.76
   * - 36
     - 38.14
     - 36.93
     - 6.89
     - 6.27
   * - 40
     - 41.39
     - 39.83
     - 7.40
     - 6.78
   * - 44
     - 44.89
     - 42.72
     - 7.95
     - 7.33

Critical charge grows by about 0.74 fC and write time by about 0.13 ns for each um, so no length keeps margin to
both 40 fC and 8 ns. The cell, the data latch and the output latch take 40 um: 41.4 fC at fs (1.4 fC of margin),
39.8 fC at the crossing of ss MOS with bcs rhigh (0.2 fC short, listed in ``signoff/pending``), and 7.40 ns of write
time at ss in the sweep (0.6 ns of margin). 44 um would leave 0.05 ns there, and since the stripes run along the
column, its cell would be 1 um taller and BL would carry about 31 fF (29.3 fF at 40 um, against 30 fF). The least
critical charge is the cell's in every case, and the latches held at least that charge. The sweep's copies carried
the trimmed drivers that were later taken back (next section); with the counted drivers the write bench gave
7.04 ns at ss, -40 C and the qcrit command 41.39 fC at fs, 125 C (CI run of 257963d).

Circuits sized to the drawn loads
---------------------------------

The line drivers were counted from the gate width that each line carries in 16 columns (about 1.5 fF per um at
0.13 um) and the drawn wiring of ``make wiring``, then simulated. The comments in ``cells/timing.sp`` count the
budget's 4 fF of wire a column instead, so their loads are somewhat larger. The energy column is the line's
C V squared at 1.2 V times the share of cycles on which it toggles in the power bench (every cycle, or the writes or
the reads alone), beside the architecture's energy table, which gives the five column lines 0.55 pJ a cycle
together:

.. list-table::
   :header-rows: 1

   * - Line
     - Gate a column
     - Load of 16 columns
     - Counted energy a cycle
     - Driver pMOS, before and now
   * - PCH_N
     - 1.5 um
     - about 60 fF
     - 0.09 pJ, every cycle
     - 30 um, 3 um
   * - ISO
     - 1.0 um
     - about 60 fF
     - 0.09 pJ, every cycle
     - 24 um, 2.5 um
   * - WEN
     - 2.4 um
     - about 110 fF
     - 0.08 pJ, writes
     - 36 um, 3 um
   * - SAE
     - 7.4 um
     - about 240 fF
     - 0.17 pJ, reads
     - 40 um, 6 um
   * - DLE
     - 4.9 um and a long gate
     - about 190 fF
     - 0.14 pJ, writes
     - 8 um stack, 4 um stack
   * - WL_EN
     - decoder
     - about 85 fF
     - 0.12 pJ, every cycle
     - 12 um, 3 um

The line header went from 40 to 12 um, and the predrivers to about a third of their driver's gate. The read
wordline now closes from a tap one chain stage ahead of the sense tap, through its own NAND, so that it falls as
SAE fires: at ss, 125 C the wordline fell 1.93 ns after the clock and SAE rose at 2.14 ns, and the bitlines ended
0.24 V below VDD against 0.46 V before (a traced run of the access bench on the 20 um drawing). A further trim of
the decoder (wordline driver 1.8 um, row gate pMOS 0.6 um) and of the line drivers and header (about two thirds of
the widths above) saved 4 uW, but the wordline then opened so late at ss, -40 C that it closed with the bitlines
split by 34 mV at SAE against the 100 mV of sense_split (the crossings run of 5c595a3), and 20 mV with the decoder
alone restored (``signoff sim signoff/dawra.toml access --corner ss``). Both keep the sizes of the table.

Average power
-------------

Three attempts on the redrawn column are recorded, each with ``signoff sim signoff/dawra.toml power --corner tt``,
and the final circuits in CI:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Average power
   * - redrawn column, 20 um resistors, drivers counted from the drawn loads
     - 160.6 uW
   * - decoder and timing drivers trimmed further (taken back, see above)
     - 156.6 uW
   * - 40 um resistors from the resistor sweep, with the trims (5c595a3)
     - 172.0 uW
   * - the same with the trims taken back, the final circuits (CI run of ea059ab)
     - 173.4 uW

The supply split of the second and third (the power bench with a zero-volt source in each block's supply, in a copy of its
run folder) shows where the 40 um resistors cost:

.. list-table::
   :header-rows: 1

   * - Part
     - 20 um (uW)
     - 40 um (uW)
     - Budget (uW)
   * - precharge (bitlines and sense nodes restored)
     - 30.3
     - 33.9
     -
   * - write drivers
     - 27.7
     - 34.8
     -
   * - sense amplifiers
     - 27.3
     - 29.1
     -
   * - columns in all
     - 85.3
     - 97.8
     - 75.5
   * - timing block and its lines
     - 48.4
     - 47.6
     - 42.5
   * - decoder and row supplies
     - 18.2
     - about 22
     - 15
   * - control latches
     - 4.5
     - 4.5
     - 5

A write at 40 um takes twice as long to flip each cell, and for that time the written cells conduct from the
write driver's pMOS through the access device into the low node, and from the row supply through the pull-up into
the bitline held low. That fight, and 8 fF more on each bitline, cost about 15 uW. Split by cycle (20 um), a
write takes 0.71 pJ in precharge, 0.70 pJ in the write drivers and 0.59 pJ in the decoder and row supplies, and a
read 1.05 pJ in the sense amplifiers and 1.25 pJ in the timing block, of which SAE's 290 fF is about 0.42 pJ. The
row stays on the pending list with the macro's figure.

Sense amplifier offset
----------------------

The sense_offset bench at tt on the extracted sense amplifier with 40 um resistors gives mean plus 3 sigma of
42.2 mV and mean minus 3 sigma of -25.3 mV over 40 samples (``signoff sim signoff/dawra.toml sense_offset
--corner tt``), a mean of 8.4 mV against 7.7 mV on the schematic and 18.4 mV on the first drawing. With the input
pair drawn at 0.13 um (the planted fault short_sense_pair) mean plus 3 sigma reaches 59.4 mV, and the row now
catches it.

Standby on the redrawn column
-----------------------------

The leakage bench at ff, 125 C, 1.32 V on the final drawing (``signoff sim --out build/leakage offline/blocks.toml
leakage --corner ff`` on 257963d) gave 4.98 nA a cell, 25.4 nA a column periphery, 8.2 nA a control latch,
75.8 nA for the decoder with its headers and 74.1 nA for the timing block, 1.880 uA for the macro against the 2 uA
row. The timing block went from 115 nA to 74.1 nA with its 12 um header and smaller drivers, and with the decoder
it takes 0.150 uA of the 0.2 uA that the architecture's standby table gives the decoder, row headers, timing and
line drivers together. It is still over the 60 nA that an earlier plan gave the timing block alone. The cell
(4.0 nA planned) and the column periphery (22 nA planned) stay over their lines of the table, as before, and the
reserve takes the difference.

CI time
-------

The first drawn column's CI run took 438 CPU minutes. On the redrawn column the access bench took 193 s of analysis
at ss, 125 C, against 11.6 to 12.6 minutes before. Its largest time step (0.5 ns) is not where the time goes: 2 ns
and 20 ns gave the same access time to 0.01% and the same split in 192 and 189 s. The pattern's checkerboard half
took 761 s at tt with the tight tolerances and 602 s with ``reltol=3e-3 trtol=14``, and every Q sample of the
relaxed run was that of the tight one, within 0.4 uV (copies of the run folder of ``signoff sim signoff/dawra.toml
pattern --corner tt``, two runs side by side). The pattern now takes those tolerances. Only tt was compared. The
pattern's inputs now change with the clock's own ramp through kit buffers in place of 22 launching flip-flops, and
with them the function rows passed at tt with 512 bits (``signoff sim signoff/dawra.toml pattern --corner tt``,
11.3 CPU minutes a half before the relaxed tolerances).

The relaxed tolerances did not hold at the cold corners. In the CI run of 257963d both halves at ss and sf
(-40 C) stopped with a time step too small at the bench's clock buffer, 237 to 484 ns into the run, so the row
function had no figure at two corners. Runs of ``signoff sim -j 2 signoff/dawra.toml pattern --corner ss,sf``
in two copies of 257963d, eight ngspice runs on the eight cores, gave:

.. list-table::
   :header-rows: 1

   * - Tolerances
     - ss
     - sf
   * - ngspice's own (reltol 1e-3, trtol 7)
     - 512 bits, 13.3 and 12.6 CPU minutes
     - 512 bits, 13.2 and 13.2 CPU minutes
   * - reltol 3e-3 alone
     - checkerboard 10.6 minutes; inverse stopped at CLK, 158 ns
     - checkerboard 10.8 minutes; inverse stopped at CLK, 457 ns

The pattern takes ngspice's own tolerances again. The same CI run spent about 410 CPU minutes in ngspice's
analyses (the sum of the analysis times in its logs), with 11 to 16 runs on 8 cores, because each pattern corner
ran its two halves at once in one run slot. The pattern's halves took 18.1 to 22.2 CPU minutes each there, against
about 13 with one run a core, and the access bench 9.2 to 12.2 minutes at ss against 3.2 on a quieter machine. The
halves now run one after the other in their slot, so that no bench runs more ngspice processes than signoff gives
it slots. The CPU line of ``.ci/run`` printed 0.0 minutes in that run, because ``times`` ran in the subshell of a
pipe and counted that subshell's children only; it now writes to a file first.

The CI run of ea059ab, with ngspice's own tolerances and the halves one after the other, passed with function met
at every corner, in 49 minutes on 8 cores, and printed 352.6 CPU minutes. Its ngspice logs give the pattern 27.8 to
30.7 CPU minutes a corner (147 in all), the model bench 13.7 to 15.0 a corner (71 in all), the access bench 3.8 to
4.5 a run (seven runs), the reset bench 4.1 to 4.7 a corner, standby 6.4, power 5.9, write 4.1, the qcrit command
1.4 to 1.7 a corner and the write margin's 40 samples 7.2. A third attempt ran the pattern with trapezoidal
integration (``.option method=trap`` in the half decks, ``signoff sim -j 5 signoff/dawra.toml pattern`` at every
corner in a copy of ea059ab): the checkerboard halves took 10.5 to 12.0 CPU minutes at tt, ss, ff and fs, about a
fifth less, but the sf half stopped at 337 ns with a time step too small at the bench's clock buffer, so gear
integration stays. The run stays over the 200 CPU minutes of the architecture's CI time section, and the row
stands in ``signoff/pending`` with its figure. What is left is the devices: the pattern's 33 cycles a half cost
about 26 CPU seconds a cycle on the 3,400 MOS of the macro and the bench's kit cells.

Model and interface block
-------------------------

``model/dawra.sv`` is the macro's timed model for the chip's simulations. It takes six real parameters for a
corner: access time, write time, critical charge, setup, hold and reset recovery. A read updates Q one access time
after the rising edge and Q holds through writes and idle cycles. A write lands one write time after the edge when
the clock stays high and RST_N stays high that long, and otherwise leaves the bits that it would change unknown. An
input that moves inside the window from the setup time before the edge to the hold time after it leaves unknown
what it can reach (the word, the bits of D or the read), and so does an edge less than the recovery time after
RST_N rises. A strike flips a bit when its charge exceeds the corner's critical charge.

The model bench (``tools/model.py run``, bench model) measures these six figures on the transistors at its corner,
in its own run folder, and reads nothing that another bench wrote:

* access and write time in one run of the whole macro with the access bench's stimulus, which the write bench also
  uses, and the measures of both decks;
* the least critical charge of the cell, self-limiting deposition, both nodes in both states, by the same search as
  the qcrit bench (the first node bisected, the other three struck once at its charge);
* setup, hold and recovery at the macro's pins by bisection to 25 ps on ``benches/latch_rig.sp``, which holds the
  six control latches, the timing block, the decoder and the write drivers and precharge of 16 columns. Setup is met
  when every control latch output has settled before WL_EN rises and both data latches before WEN rises, in a write
  whose WE, A and D move together. Hold is met when no latch output crosses mid-rail after the edge. Recovery is met
  when CE is latched before WL_EN rises.

It then runs the model in Icarus on the access bench's read (the same cycles from ``tools/pattern.py``, as a table of
levels) and prints the model's access time against the transistors' as ``access_error_pct``. Because the model takes
the access time as its parameter, this row holds the model's read to the right word on the right edge with that
delay, and its error is the rounding of the printed figures. The bench also runs the model's own bench
(``model/tb/dawra_model_tb.sv``) with the corner's figures, own row model_check, and compares the figures with the
committed table ``model/dawra_corners.svh``, own row model_table. A figure is outside the table when it differs by
more than 3%, or by more than 50 ps for setup, hold and recovery, whose bisection stops at 25 ps. The runs are
deterministic, so the tolerance covers the bisection steps and the table's four digits.

The measured hold time is negative at every corner, since the latches keep what their gate nodes held before the
edge. The model takes no negative hold, so a change at the edge itself is unknown in the model.

The figures of ``make model-table``, which wrote the committed table, run on the files of commit 2555213 before
the header of the table gained the corners' supplies and temperatures:

.. list-table::
   :header-rows: 1

   * - Corner
     - Access (ns)
     - Write (ns)
     - Critical charge (fC)
     - Setup (ns)
     - Hold (ns)
     - Recovery (ns)
   * - tt, 1.2 V, 25 C
     - 2.738
     - 5.134
     - 85.84
     - 3.254
     - -1.383
     - 2.055
   * - ss, 1.08 V, -40 C
     - 4.080
     - 7.613
     - 98.25
     - 4.827
     - -1.774
     - 2.849
   * - ff, 1.32 V, 125 C
     - 2.178
     - 3.697
     - 71.45
     - 2.123
     - -1.063
     - 1.501
   * - sf, 1.08 V, -40 C
     - 3.256
     - 6.743
     - 105.5
     - 4.621
     - -1.842
     - 2.615
   * - fs, 1.08 V, 125 C
     - 3.864
     - 5.423
     - 48.90
     - 2.696
     - -1.184
     - 2.003

The model's access error was at most 0.01%, its own bench had no miss at any corner, and the bench took 788 to
855 s of CPU time a corner in its simulators, about 5 minutes of it in the whole-macro run. The setup time is that
of a write whose WE rises with its data, because the data latches open only once WE is high. The control latches
alone settle earlier (the control_latch bench above gives 2.05 ns against CLE at ss, -40 C). At 50 MHz the latches
open about 8 ns before the rising edge, and the setup of 4.83 ns at ss leaves about 3 ns. In the CI run of 4a35142 the
model bench took 881 to 967 s of CPU time a corner, and every corner met model_agreement (at most 0.00983%),
model_table and model_check.

The model bench sees the planted fault long_cell_resistor, whose latch resistors are twice as long. On a copy of
the files of 314bdaf with that patch and the layout drawn again, ``signoff sim signoff/dawra.toml model --corner
ss`` printed a write time of 12.88 ns and a critical charge of 190.2 fC against the table's 7.613 ns and 98.25 fC,
so ``table_misses = 2``. Access (4.131 ns), setup, hold and recovery stayed within the tolerance. The model's own
bench then stopped, because a write time of 12.88 ns does not fit the 10 ns clock high time of a 50 MHz cycle, and
the bench exited with an error, which voids its figures, so the rows model_table, model_check and
model_agreement all failed at that corner. The first run of the same copy, on 2555213, timed the model before it
compared the table and stopped when every write of the model left its word unknown and no read could be timed.

``rtl/dawra_port.sv`` is the interface block for the chip. It takes a request on the rising edge of the chip's
clock, launches CE, WE, A and D to the macro on the falling edge, 10 ns ahead of the macro's latches and 10 ns
after their close, and registers Q on the rising edge after the macro's read edge, so read data comes two cycles
after the request. Each of its 62 register bits is held three times, each copy an instance of its own so that
synthesis keeps it, and read through a bitwise majority voter. Every register has an asynchronous reset.

Its bench (``rtl/tb/dawra_port_tb.sv``, row logic_bench) runs the block around the model with the ss figures of
the table: the checkerboard and its inverse on every word, 2000 random requests with a fixed seed, requests back to
back, and one copy of each of the 62 bits flipped during a write and during a read, each from 0 and from 1 (744
upsets), with the model's memory and the block's outputs checked every cycle. The reset test
(``rtl/tb/dawra_port_reset_tb.sv``, row logic_reset) starts with every input unknown and checks every output bit at
every edge during and after reset. The planted fault voter_reads_one_copy, a voter that takes the pair of the first
and second copies twice and never the first with the third, is caught with 161
failures (``signoff sim signoff/dawra.toml logic`` on a copy of the files of 2555213 with the patch).

``flow/run.sh`` takes the block through the kit's stock OpenROAD flow with the slow and fast Liberty, a 5% derate
on early and late paths and port delays counted from the mean clock arrival, and times the routed block at each
corner in a session of its own on the flow's extraction. The flow has one set of RC rules for the kit, so both
corners read the same parasitics. In ``signoff sim signoff/dawra.toml flow`` on the files of 2555213 it routed with no violation, with a
worst setup slack of 2.118 ns (slow corner, the reset's recovery at the falling-edge registers, which have half a
cycle) and a worst hold slack of 0.143 ns (fast corner), 186 flip-flops, in 88 s. The chip must release rst_n just
after a rising edge of the clock, as the benches and the flow's constraints do, because the block holds no reset
synchroniser. The voters, the clock tree and the reset tree are single, so a transient there reaches the macro's
inputs or rdata unmasked, which was not simulated.

Design failures
---------------

Sense enable far too late
   The first timing block used 1 um long stages, about 0.8 ns each once loaded by the gates that read them. SAE rose
   4.2 ns after the clock at tt, the bitline had split by about 1 V by then, and read access was 6.1 ns at tt with
   1.08 V and 125 C. The stages were shortened to 0.5 um and the taps placed after 2, 4, 6 and 8 stages. SAE now
   rises 1.9 ns after the clock at tt, and read access is 3.38 ns at ss and 125 C.

Write enable glitch between a write and a read
   Gated by the clock and the registered WE alone, the write drivers would have driven the bitlines for one
   clock-to-Q delay at the start of a read that follows a write, because WE falls only after the clock has risen.
   The write enable now also waits for the first tap of the delay chain.

Precharge and data latches opening under an open wordline
   With the first tap also used to end precharge and reopen the data latches, they would have opened before the
   wordline of a write had closed, the case in which new data reach the old row. They now use the second tap, 1.3 ns
   after the clock falls at tt, while the wordline is down 0.96 ns after it.

Slow short benches
   The access bench took 5.5 CPU minutes for six cycles, because a print step of 0.1 ns also capped the time step.
   The short benches now use 0.5 ns, the pattern 20 ns, and ngspice runs with KLU. Six cycles take under two
   minutes.

Data latch fighting its own inputs
   The first data latch kept its storage inverters on while it was open, so the pass gates fought them for about a
   time constant on every change of D. With a weak row header that passed 510 uA at tt, average power was 306 uW. The
   storage inverters are now switched off while the latch is open, the weak header passes about 150 uA, and the
   stimulus holds D at the last written word through reads, as a data bus does. Average power fell to 254 uW, which
   is still over the 150 uW limit. A supply split of the power bench at tt gave 163 uW in the 16 columns, 50 uW in
   the timing block, 34 uW in the decoder and headers and 8 uW in the control registers. The next steps are a
   shorter wordline on reads, so that the bitlines split by less, and smaller loads on SAE and DLE.

Power attempts
   Three attempts at average power are recorded. The first, above, took it from 306 to 254 uW. The second gated the
   sense amplifier's loser detectors with SAE, on the guess that a write holds their inputs near a threshold voltage
   and lets them conduct. Power fell only to 250 uW while read access at ss and 125 C rose from 3.38 to 3.56 ns, so
   the change was taken back. A supply split of the columns then gave 61 uW in precharge, 32 uW in the write drivers
   and 70 uW in the sense amplifiers, whose output latch fought its write stacks for about a time constant on every
   read that changed Q. The third attempt switches the output latch's storage inverters off while SAE is high, as in
   the data latch. Power fell to 220 uW (``signoff sim signoff/dawra.toml power --corner tt``), and read access at
   ss and 125 C became 3.54 ns, because SAE now also drives the enable devices. The row stays on the pending list
   with 220 uW. What remains is mostly the bitlines (read swing of 0.3 to 0.4 V at SAE and more before the wordline
   closes), the timing block's 50 uW and the write fight through the weak header.

Standby current over the limit
   The standby bench gives 3.73 uA at ff, 125 C and 1.32 V against 2 uA, in the CI run of ``signoff run``. The cells
   take 1.62 uA of it and the flip-flops 0.60 uA, so the limit cannot be met by the periphery alone. The sense
   amplifier leaks about 35 nA and the decoder about 185 nA. The row stays on the pending list.

Strike fixture without its kit cell
   The strike fixture of the sense amplifier loaded the kit's cell library by name, which exists only in a hand run.
   Under sign-off ngspice stopped. The kit flip-flop is now listed among the cells of the strike bench, so sign-off
   supplies it.

Macro benches stopping with a time step too small
   The reset bench at ss, then the pattern bench at ss and the reset bench at ff, stopped with a time step too
   small, each at a kit buffer of the bench within the first 40 ns. A smaller time step moved the failure to another
   corner. The cause was the operating point, which left all 256 cells and the 32 latches of the column metastable at
   the same voltage (0.574 V at ss), so their joint fall in the first cycles strained the solver. Every macro and
   column bench now starts each cell and latch holding 0 through .ic cards that the stimulus generator writes.

Write margin bench flipping its own cell
   The write margin bench first set the cell's gate nodes to the levels of the opposite state, so the cell flipped
   before the first write and the first write found nothing to do. The initial condition now follows the
   cross-coupling (Q with the gate behind QB, QB with the gate behind Q).

Minimum-width nMOS in the cell
   The plan took both nMOS of the cell near 0.15 um for a 4.0 nA cell. In this kit a 0.15 um nMOS leaks 2.21 nA
   at ff, 125 C, more than a 0.2 um one (1.71 nA), so a cell at 0.15 um leaked 6.0 nA with a 0.5 um pull-up. Both
   nMOS are now 0.2 um wide.

Data latches one cycle late at ss
   DLE was first gated by the latched WE, which reaches the timing block about 5 ns after the control latches open
   at ss, -40 C, because the latch's output follows its gate node through the resistor. The data latches were then
   open for only about 1.5 ns before the edge, closed half written, and every write at ss stored the previous
   cycle's data (the access bench found no falling Q at ss). DLE is now gated by the WE pin, as the plan describes,
   through a timing block input of its own (WE_IN). Write completion at ss, -40 C is 7.52 ns.

Output latch below the stretch critical charge
   The sense amplifier's output latch first had 0.6 um enable devices, which took enough of the pull-up's current
   that a struck high OQB upset at 37.5 fC at fs, 125 C. With the 1.6 um enable of the common latch core it holds
   42.3 fC at fs and 40.3 fC at ss MOS with bcs rhigh (hand runs of the critical-charge tool on the sense amplifier
   alone).

Strike fixture without the isolation port
   The sense amplifier gained the ISO port, and its strike fixture still had the old port list, so ngspice stopped
   with an incomplete netlist in the middle of a critical-charge run. The fixture and its hold condition now drive
   ISO low, as in standby.

Timing block over its standby share
   The first timing block with a clock-gated header leaked 145 nA at ff, 125 C, against 60 nA. A breakdown showed
   that the header stack leaked 59 nA because its 54 um of driver pMOS at 0.13 um held the switched rail within
   0.1 V of VDD, so the header's width hardly mattered. The line drivers and the header now take 0.2 um gates at
   1.5 times the width, and the CLE and DLE gates narrower off devices, which brought the block to 115 nA at the
   cost of 0.05 ns on PCH_N at ss. The 60 nA share is not met.

Bitlines split far more than needed
   With the final decoder the sense amplifiers fired on the fourth stage of the chain, when the bitlines had split
   by 310 mV at ss and 734 mV at ff, which cost read access (3.02 ns at ss, 125 C) and power. The sense tap moved to
   the third stage, and the least split is now 224 mV at ss, with read access at 2.78 ns.

Pattern bench over its CPU limit
   The whole-macro pattern took 24.5 CPU minutes at tt as one deck, over the 20 minutes of the plan, because the
   inputs are now launched by 22 kit flip-flops and the control latches and timing block are larger than the first
   cut's. It now runs as two halves at once, the checkerboard and its inverse, the second starting from the
   checkerboard written.

Hand runs with two threads
   ngspice runs two threads unless told otherwise. Eight critical-charge searches run by hand at once took about 25
   times longer each than one alone. Hand runs now set num_threads=1 in their .spiceinit, as signoff's own runs do.

Pattern stopping at sf on an idle flip-flop
   The inverse half of the pattern at sf stopped at 636 ns with a time step too small at the stack node between
   the two feedback nMOS of the bench's CE launch flip-flop. CE stays high for the whole pattern, so while the
   clock is high both devices are off and the node floats on the leakage of slow nMOS at -40 C. A tighter tolerance
   (``reltol=1e-4``) got through but took about twice the CPU time (25.8 against 12.3 CPU minutes for the inverse
   half at sf), which the CI run cannot afford. The half decks
   now set ``rshunt=1e12``, a 1 Tohm path from every node to ground. Hand runs of the written decks with it gave
   256 correct bits on both halves at sf and on the inverse half at tt, in 11.7 to 12.3 CPU minutes each, and the
   Q samples of the inverse half at tt agree with those of the ``reltol=1e-4`` run within 0.1 uV.

Sense amplifier resolving the wrong way after extraction
   The first drawn sense amplifier read a 0 as a 1 at tt in a single-column run, with 120 mV of split at SAE. Its
   SN track ran beside the SAE and ISO tracks and coupled 5.8 and 3.2 fF to them, against 0.3 and 0.2 fF on SNB,
   so the rising enables kicked SN up by several hundred mV. The latch nodes now take the lowest tracks of their
   bands between supply tracks, with the tail under them, their straps sit beside the supply lines, and both run
   over the same span in every band. A remaining 4 fF difference between SN and SNB gave a systematic offset of
   about 35 mV and sa_offset of 61.4 mV, which the matched spans brought to 45.4 mV.

Data latches left half open by a slow DLE
   With the drawn write drivers, DLE carried about 420 fF, and its pull-up, three pMOS in series with a 0.5 um gate
   on the WE input, took about 5 ns to raise it at ss. The data latches resolved only part way before the edge, and
   the whole macro wrote the old data. The stack is now about five times stronger.

Write time doubled by the drawn gate nodes
   The first drawn cell kept the 52 um resistors of the schematic, folded as two bars one above the other, and
   its gate nodes ran about 10 um of track beside other nodes. Write time at ss, -40 C was 15.7 ns, and the row
   supply also recovered slowly, because it ran beside the VDD track. The row supply now has free tracks on both
   sides, each inverter sits at the end of the bar that drives its gate, and the resistors were shortened. Write
   time was 9.34 ns with 26 um, 8.86 ns with 20 um, 8.61 ns with 26 um and a 1.2 um row header, 8.08 ns with
   both, and 7.59 ns once the gate-node tracks also had free neighbours (variants of ``signoff sim
   signoff/dawra.toml write --corner ss`` in copies of the project).

Two drawings of the column at once
   The first CI run with the drawn column failed the planted fault short_sense_pair, because its build, ``make
   layout`` in a copy of the project, stopped while the kit's PCell library loaded. The library writes a
   preprocessed module to the temporary folder and removes it again, and the build of the other fault did the same
   at the same moment. ``layout/column.py`` now gives the library a temporary folder of its own.

Sense pair fault no longer caught
   With the pair drawn as two halves of 0.5 um, the planted fault short_sense_pair (the pair at 0.13 um) left
   sa_offset inside 50 mV in the CI run of 705c9fd, so the fault is no catch. Runs of ``signoff sim
   signoff/dawra.toml sense_offset --corner tt`` in copies of 177e8c2 with each change, 40 samples each, show why:

   .. list-table::
      :header-rows: 1

      * - Copy of the project
        - Mean
        - Sigma
        - Mean plus 3 sigma
      * - as drawn
        - 18.4 mV
        - 9.0 mV
        - 45.4 mV
      * - pair at 0.13 um (short_sense_pair)
        - 11.0 mV
        - 12.0 mV
        - 47.1 mV
      * - SN beside SAE in the band of the output latch's pull-ups
        - -34.5 mV
        - 9.3 mV
        - -62.4 mV
      * - schematic (``--schematic``)
        - 7.7 mV
        - 13.4 mV
        - 47.9 mV

   The short pair spreads the offset by the expected third, but its faster latch also pulls the mean back, and
   the sum stays inside the limit; the pair does not set the offset of the drawn amplifier alone. The fault
   stays in as a listed miss (``dawra:faults:short_sense_pair`` in ``signoff/pending``). The new fault
   unshielded_sense_node is the third row: one of the four SN tracks drawn beside SAE, a slip of the track order
   that DRC and LVS pass (``signoff run signoff/column.toml --only drc,lvs`` on that copy), and the row catches it.
   The drawn amplifier keeps a mean of 18.4 mV against 7.7 mV on the schematic; the matched spans of the entry on
   the amplifier resolving the wrong way reduced it, and what is left was not traced further.

Critical-charge search too slow for CI
   In the CI run of 705c9fd the qcrit command at ss, 125 C did not finish within its 30 minutes. It bisected every
   node in both states with both pulse shapes, 32 bisections of 11 to 17 strikes each, on the extracted cells; a
   ``signoff sim signoff/dawra.toml qcrit --corner ss --at temp=125`` on 177e8c2 took 18.6 minutes, beside other
   runs. The rows ask only for the least charge over the nodes, so the command now bisects the first node of a pulse shape
   and strikes every later node once at the least charge found so far. A node that holds there is above it and
   prints its bound as ``_held_fc``; a node that upsets is bisected below it. The same command with the search of 9bc3a99 then took 53
   simulations and 1.4 minutes, and gave the same 61.06 fC and 83.45 fC. ``--every`` still bisects every node
   for a table of them.

Pattern time-out in CI
   The CI run of d203f25 ended with no function figure at sf and fs: the pattern bench had not finished after its 40
   minutes. Each half of the pattern took 34.9 to 39.5 CPU minutes on the extracted column, against 25.4 to 28.8 in
   the run of 3f12b66 with the same circuits. Each pattern corner runs its two halves side by side in one run slot,
   and the load average stood at 11 to 13 on 8 cores during the run; the qcrit command, which took 18.6 minutes a
   corner at ss before (outside CI), now takes about two, which most likely let more pattern corners run at once
   with the other benches. The run's order was not traced. ngspice ran one thread a run (one thread seen by ``ps
   -L`` in a run of the write bench). The bench now has 60 minutes. In the CI run of dede08d the halves took 30.8
   to 37.4 CPU minutes and every corner finished. The pattern's cost itself, 63 to 76 CPU minutes a corner in the two
   runs against the plan's 20, is not mended and stands in ``signoff/pending``.

Setup search that stopped at 3 ns
   The first run of the model bench at tt failed with "latch setup: fails even at 3 ns". The control latches had
   settled, but the data latch taking a 0 still held 1 when WEN rose. The data latches open only once the WE pin is
   high, and in a write whose WE rises together with its data they needed 3.25 ns. The search now runs up to 8 ns,
   the time for which the latches are open at 50 MHz, and the edge moved from 8 to 9 ns into the run.

Sense amplifier and first cell too close at their abutment
   The first abutment of the redrawn sense amplifier under the cells failed the kit's Metal2 spacing rule (M2.b) in
   the column's DRC (``signoff run signoff/column.toml``), between a Metal2 pad of the ISO gates at the top of the
   sense amplifier and the Metal2 of the first cell above it. The pad was moved away from the cell boundary, and the
   column's DRC is clean.

Critical charge lost with the compact cell
   The compact cell's gate nodes carry 1.45 fF of wiring against 4.3 fF on the first drawing, so the 20 um resistor
   that had given 48.9 fC at fs, 125 C gave 26.3 fC, under the 40 fC stretch row. ``make resistor-sweep`` chose
   40 um (the section on the resistor sweep), drawn as one serpentine of four 10 um stripes in the same pitch.

Read split lost to trimmed drivers
   Trimming the decoder and line drivers below the counted sizes saved 4 uW at tt, but at ss, -40 C the wordline
   opened so late that the bitlines had split by 34 mV at SAE (20 mV with the decoder alone restored) against the
   100 mV of sense_split. The trims were taken back (the section on the circuits sized to the drawn loads).

Sense enable over its wiring budget
   The first two rounds of the redrawn sense amplifier left SAE at 7.3 and 6.7 fF and SAEB at 5.8 and 5.5 fF in a
   column, against 4 and 5 fF, because the tail stood 7.6 um above the SAE line and took it on a long riser. The tail
   and the enable inverter now sit on the SAE line, which carries 3.99 fF, and SAEB 4.20 fF (``make wiring``).

Pattern stopped at the cold corners by relaxed tolerances
   ``reltol=3e-3 trtol=14`` was compared with the tight run at tt alone, and in CI it stopped both pattern halves at
   ss and sf, -40 C, with a time step too small at the bench's clock buffer. ngspice's own tolerances pass there
   (the section on CI time), and the pattern takes them again.

Model bench over its time-out
   The CI run of 41d7307, with the circuits of ea059ab, failed the rows model_agreement, model_table and model_check:
   the model bench at tt had not finished after signoff's default 30 minutes, at its latch recovery search. Every
   bench of that run took 1.4 to 3.3 times the CPU time of the run of ea059ab (the analysis times in the ngspice
   logs, range against range: write margin 10.0 CPU minutes against 7.2, pattern 51.3 to 53.5 a corner against
   27.8 to 30.7, access 7.3 to 11.4 a run against 3.8 to 4.5, reset 11.2 to 13.4 against 4.1 to 4.7, standby 16.3
   against 6.4), and the model bench took 24 to 27 minutes (its files' times) at the other four corners against
   13.7 to 15.0. The run took 87 minutes on 8 cores and printed 637.0 CPU minutes. The run's order and the
   machine's load from outside it were not traced. The model bench now has 60 minutes and the pattern, which used 51
   to 54 of its 60, has 90. The cost of both benches is not mended and stands in ``signoff/pending`` as
   ci_cpu_time.

Metal1 too close beside wide lines
   The sense amplifier drew the two Metal1 crossings of the output latch's gate nodes 0.32 um wide and 0.18 um apart
   over 2.2 um, and each dummy pair's gate tie 0.32 um wide and 0.19 um under the bar of its comb over more than
   1 um. The kit's rule M1.e asks for 0.22 um beside a Metal1 line wider than 0.3 um over a run of more than 1 um.
   The crossings are now 0.28 um wide and the gate ties 0.26 um, each 0.22 um from its neighbour; the cell's height
   and every device stay where they were.
