Design notes
============

These notes keep the measurements that set the first sizes of the macro, and each design failure met on the way
with its cause and its fix. Every figure names the command that made it. Each ran on the schematic on 2026-12-22.

First measurements
------------------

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
