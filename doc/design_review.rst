Design review
=============

The plan of the macro was given, with the requirements alone, to reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults that they could show. The table keeps each finding, how
serious it is, what was changed, and the bench or run that covers it. A second reading of the plan added the cases
R13 to R17. After the first cut was measured the plan was revised (hardened control latches in place of the kit
flip-flops, the read wordline closed at sense enable, new energy and standby budgets), and a reading of the revision
added R18 to R23. The first drawn column missed the power row, and a reading of the plan's revision for its
redrawing added R24 to R30 (R25 and R29 concern the model and are taken up with it). Where a part is not built yet, the last column says so, and the case stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Writing the inverse at ss, -40 C, 1.08 V with high rhigh. The far node stays low until the gate behind the
       forced node passes the switch point, about one time constant, and its own gate then needs about 2.1 more to
       reach 90%. Completion takes 3.1 time constants, not 2.3, so 8.8 ns against 8 ns.
     - serious
     - Write completion is budgeted as 3.1 time constants with the resistor's own end capacitance, and R follows the
       kit's formula. The first cut takes about 1 ns at typical.
     - write bench (row write_time) at ss; the resistor sweep is not built yet
   * - R2
     - A resistor chosen where the 125 C write time meets 8 ns is 1.46 times higher at -40 C, so the write takes
       about 10.9 ns.
     - serious
     - Critical charge at 125 C and write time at -40 C are printed in one table.
     - resistor sweep, not built yet
   * - R3
     - At tt, 1.2 V and 50 MHz with every bit flipping, each pull-up fights the write for about two time constants,
       about 0.24 pJ a bit, so 175 to 220 uW against 150 uW.
     - serious
     - The written row's cell supply drops to a weak, current-limited header. D is held in hardened latches in the
       write drivers. The power bench flips every bit on every write.
     - power bench (row average_power)
   * - R4
     - At ff, 125 C, 1.32 V, 22 kit flip-flops and minimum-length cells exceed the 2 uA standby limit.
     - serious
     - Six kit flip-flops only. The cell's pull-up takes a 0.3 um gate after one cell and one flip-flop were
       measured at this corner.
     - standby bench (row standby_current); cell_leakage bench, figures in the design notes
   * - R5
     - At sf, -40 C, 1.08 V a mismatch sample whose forced node settles 50 mV below the switch point passes its point
       of no return after the wordline has closed, although its DC write margin is positive.
     - serious
     - The write margin is a transient with 40 samples at sf, -40 C, in which every sample must pass its point of
       no return before the wordline closes.
     - write_margin bench (own row write_margin)
   * - R6
     - At fs, 125 C, 1.08 V the output latch and the data flip-flops hold only a few fC, and a strike on an
       address register during a write puts the data into another word.
     - serious
     - Every latch of the macro has rhigh in its feedback and is struck by the qcrit bench, the six control
       latches included (see R13).
     - qcrit bench (rows qcrit, qcrit_double_exponential); the datasheet table is not built yet
   * - R7
     - The kit's fs corner skews the pMOS only half-way, so ss MOS with bcs rhigh at 125 C, 1.08 V gives about 18 fC
       where fs gave 20.6 fC.
     - serious
     - The pull-up is sized at that crossing (47.6 uA at ss, 125 C, 1.08 V).
     - pullup_current bench; the crossing run of the qcrit bench is listed as pending
   * - R8
     - The double-exponential pulse needs picocoulombs at ss, 125 C, beyond what fixed steps of 0.1 fC can bracket.
     - serious
     - Bisection on the logarithm of charge to 1%, a doubling upper bracket to a stated cap, and the two pulse
       shapes as separate figures.
     - tests of the critical-charge tool
   * - R9
     - A strike switch that opens slowly adds 0.6 fC each picosecond on a 10 fF node.
     - minor
     - The switch opens abruptly and the figure is the measured integral of the deposition current.
     - known-capacitor test of the critical-charge tool
   * - R10
     - The pattern bench needs about 58 CPU minutes a corner.
     - serious
     - Few slow delay stages, six flip-flops, only measured nodes saved, and a limit of 20 CPU minutes.
     - pattern bench, which prints its CPU time: 63 to 73 CPU minutes a corner in the CI run of dede08d, so the
       limit of 20 is missed and listed as pending (pattern_cpu_budget)
   * - R11
     - With SAE low the isolation devices pass a written bitline's 0 V to the output latch, so Q takes the write
       data. An ungated SAE also fires on idle cycles.
     - minor
     - SAE fires on reads only, and the output latch is written only through SAE-enabled devices.
     - pattern bench, which counts a read bit only while Q holds it through the following writes and idle cycle
   * - R12
     - The kit flip-flop's clock-to-Q is about 0.6 ns at the slow corner, so the read budget was 3.2 ns against the
       3 ns stretch.
     - minor
     - The budget was split again to 2.9 ns.
     - access bench (row read_access_stretch)
   * - R13
     - A read of word 3 is under way when a strike of a few fC flips the kit flip-flop that holds WE. The timing
       block then enables the write drivers, and D overwrites up to 16 bits. A strike on an address register during
       a write puts the data into a second word. The qcrit rows strike only the column, so they pass.
     - serious
     - The kit flip-flops are replaced by six hardened control latches of the data latch's design, with rhigh in
       their feedback and an asynchronous clear. No kit cell is left in the macro.
     - qcrit bench, which strikes both nodes of every control latch in both states (rows qcrit,
       qcrit_double_exponential)
   * - R14
     - RST_N falls 5 ns into a write of word 5. The cleared address selects row 0 while the wordline enable and the
       write pulse still stand, so word 0 takes word 5's data although reset must leave the array as it is.
     - serious
     - RST_N forces WL_EN low at the last gate of the timing block, ahead of the cleared address.
     - reset bench (own row reset_write), which reads word 0 back after such a reset
   * - R15
     - The write bench had one cell on the selected row, so the weak header fed it alone and the row supply hardly
       dropped. With all 16 bits flipping the row supply collapses and the write exceeds 8 ns. The wordline, SAE and
       PCH_N also lacked the load of 15 columns.
     - serious
     - The access and write benches run the whole macro, and each write flips all 16 bits of the word.
     - access and write benches (rows read_access, write_time)
   * - R16
     - Word 5 is written with 0000 and D changes to FFFF soon after the edge. When the clock falls the data latches
       open at once, while the wordline closes only after its delay, so word 5 takes FFFF at ss MOS with bcs rhigh.
     - serious
     - The data latches and precharge wait for the second tap of the delay chain, after the wordline has closed and
       the write drivers are off. The pattern bench changes D 1 ns after every rising edge.
     - pattern bench; the run at the crossing of ss MOS with bcs rhigh is not built yet, on the pending list
   * - R17
     - The resistor is shortened after the model's table was written, and critical charge at fs falls from 30 to
       22 fC. The model still takes 30 fC and ignores a 25 fC strike that upsets the real cell, and a stale write time
       lets a too-short clock high time pass.
     - serious
     - The model must take its figures from the block benches of the same CI run at the same corner, and the run
       must fail when the committed table differs from them by more than a stated tolerance.
     - model bench: it measures access, write time, critical charge, setup, hold and recovery at each corner in
       its own run, and its own row model_table fails when the committed table differs by more than the tolerance
       in the design notes
   * - R18
     - With the kit flip-flops gone the macro holds no synthesised logic, and the revised plan took the logic and
       flow rows out of the locked limits, which the requirements never allow.
     - serious
     - The rows stay locked. Their object is an interface block for the chip, triplicated, that launches the
       macro's inputs on the falling edge.
     - logic bench and reset test of ``rtl/dawra_port.sv`` around the model, and its flow script (rows logic_bench,
       logic_reset and the flow rows)
   * - R19
     - At ss, -40 C a read of word 3 is followed by a write of word 12. Latches that reopen once the last wordline
       has closed would open when the read's wordline closes at sense enable, in the high phase, and row 12 would be
       written with whatever D holds.
     - serious
     - The control and data latches open only while the clock is low, after the second tap of the delay chain.
     - pattern bench, whose inputs are launched by kit flip-flops on the macro's clock and so change one
       clock-to-Q after every rising edge, at every corner
   * - R20
     - A latch with rhigh in its feedback keeps the value of about 0.7 time constants before it closes, while its
       storage node follows the input at once. Closing on the heavily loaded data enable, it would show a new
       address to the decoder for a few hundred ps after the edge and then withdraw it, so a wordline would
       glitch and WEN pulse.
     - serious
     - The control latches close on an enable of their own (CLE) with no other load, and drive the decoder and
       timing block through an inverter from the gate node behind the resistor, so that a late input change never
       reaches them. Setup, hold and reset recovery are measured at ss and ff.
     - control_latch bench (figures in the design notes); pattern bench as for R19; the model bench measures setup,
       hold and recovery at the pins at every corner, and the model's own bench (row model_check) checks that an
       input inside that window leaves the word or the read unknown
   * - R21
     - Counted from gate widths at tt, the timing lines (PCH_N, the data enable with 22 latches, WEN, SAE and a
       separate isolation line) need about 0.9 pJ a cycle against 0.5 pJ, so the macro lands near 160 uW.
     - serious
     - Each line is sized to its load, counted from the netlist. The data latches open only on write cycles, the
       read wordline closes at sense enable, and the sense amplifiers stay isolated during writes.
     - power bench (row average_power), with the supply split in the design notes
   * - R22
     - At ff, 125 C, 1.32 V a pull-up sized for 45 uA leaks about 2 nA, so the cell could not meet its 3.9 nA line,
       and the line drivers' wide pMOS at 0.13 um, off in standby, leak about 270 nA.
     - serious
     - The pull-up is sized by the measured critical charge, at a long gate. Both nMOS of the cell are 0.2 um wide,
       because this kit's 0.15 um nMOS leaks more (2.2 nA against 1.7 nA). The line drivers sit behind a header
       that is off while the clock is low.
     - leakage bench (each block alone), standby bench (row standby_current), snm and qcrit benches
   * - R23
     - About 28 fC on the low WE node of a control latch holds WE high for about 0.3 ns without flipping the
       latch, long enough to pulse the write drivers during a read. The read column also needs its sense tap about
       0.9 ns earlier at ss.
     - minor
     - The control latches drive their loads from the gate node behind the resistor, which such a strike moves by
       far less. The sense tap is placed from the least bitline split of the whole macro.
     - qcrit bench (every control latch node); access bench, own row sense_split at every corner
   * - R24
     - The first drawn column took 333 uW at tt. A compact drawing alone brings back only about the schematic's 187 uW,
       because the timing block spent 1.34 pJ a cycle against 0.55 pJ in its lines, with line drivers of 20 to 40 um.
     - serious
     - The column is redrawn within a wiring budget, and the line drivers, header and decoder are sized from the
       gate widths and the extracted wiring they drive, with a count in the design notes beside the energy table.
     - power bench (row average_power) on the extracted column, with the supply split by block in the design notes
   * - R26
     - Dropping the supply switches of the output latch and the data latch would save their gate load on SAE and
       DLE, but the latch then fights its own restoring current on every flip, and a narrower switch lowers critical
       charge.
     - serious
     - The switches stay at 1.6 um in both latches, and the power budget takes no saving from them.
     - qcrit bench, which strikes every latch node; power split in the design notes
   * - R27
     - The wiring budget bounded neither the latch storage nodes nor the local enables and detector nodes, and a
       compact cell with less wiring on its gate nodes loses critical charge at the 20 um resistor.
     - serious
     - The budget bounds LQ, LQB, OQ and OQB (8 fF) and SAEB, DLEN, WENN, SNX, SNBX, DB and DT (5 fF). The
       resistor of the cell and of the latches is chosen again by ``make resistor-sweep`` on the compact drawing.
     - ``make wiring``, ``make resistor-sweep`` (table in the design notes), qcrit rows at every corner
   * - R28
     - The first drawing put 63 fF on BL against 37 fF on BLB and 6.1 fF on the cell's Q against 3.4 fF on QB, and
       left the sense amplifier a mean offset of 18.4 mV against 7.7 mV on the schematic.
     - serious
     - The bitcell and precharge are drawn mirror-symmetric about the centre line, the sense pairs common-centroid
       with mirror-image latch nodes, and the budget holds each pair within 10% (the sense nodes within 5%).
     - ``make wiring``; tests/test_layout.py (mirror symmetry of the cell's devices, one resistor shape); sense_offset
       bench with its mean in the design notes; read_snm in both states
   * - R30
     - The plan kept every bench but the pattern under 5 CPU minutes, while the CI run of 9867586 took 438 CPU minutes,
       which a machine of 2 cores cannot finish within 120 minutes.
     - serious
     - One rhigh serpentine a resistor instead of two bars, the pattern's inputs launched at the clock edge through
       kit buffers instead of 22 kit flip-flops, and the CPU figures of each bench measured and kept in the README.
     - the CPU time that .ci/run prints at its end (352.6 minutes in the CI run of ea059ab, over the 200 of the
       plan, listed in ``signoff/pending`` as ci_cpu_time); CPU minutes of each macro bench in the README
