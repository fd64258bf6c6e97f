Design review table
===================

Each row is a failing case found by reading the plan, with its severity, the fix (or why there
is none yet), and the test or run that covers it. Rows D1 to D14 come from the first review of
the plan, rows R1 and R2 from the second, and rows R3 to R5 from the review of part 1, and row R6 from an issue against part 2. A part that is not built yet is named by its row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The trim criterion could not be measured in ``idsm``, because the flat extracted netlist
       has one supply, no open-loop AC inside the loop and renumbered devices. Rows 1 and 2 would
       be judged at one code and rows 3 to 5 at another.
     - high
     - ``sbamp`` has its own supply pin VDDA, and the search trims on I(VDDA) in one static state
       (phi1 high, INV2 amplifying with its DC loop closed). The amplifier rows are judged at the
       code picked. The target is 8 uA, chosen with the lvt sbamp and the 5 uA ladder so that the
       whole modulator stays within supply_current at every corner with the code held
       (``arctrim window``, run window-2026-12-23-0508). ``idsm`` trims on I(VDDA) in the same
       static state (CLK and RST high) and holds the code, and its conversions at tt 27 C draw
       21.823 uA (run cell-idsm-2026-12-23-0900), over the row, which ``arctrim:window:cells`` holds open.
     - The amp bench prints ``code``. The check that amp, power and conv agree on the code comes
       with the power and conv benches (``arctrim:part:benches``).
   * - D2
     - No result was defined where no trim code reaches the target, so a run could be voided by
       a crash.
     - high
     - The search always returns the nearest code and prints ``trim_ok = 0`` where the visited
       points do not bracket the target. It uses no measure, so it has no expected miss to list
       in ``may_fail``.
     - ``tests/test_trim.py`` (every code above the target, every code below it). The
       ``mn_shrunk`` fault waits for the power bench (``idsm:faults:mn_shrunk``).
   * - D3
     - Inner nets could not be probed on a copy whose LVS fails.
     - high
     - Designed: every net that a bench reads (VREFP, VREFN, VCM, VCS, OUT1, OUT2, IN1, IN2, T22)
       is a named net of ``idsm`` (``doc/cells/idsm.md``), and the layout of part 7 labels them on
       metal in its top cell.
     - ``arctrim cell idsm`` reads them on the schematic (run cell-idsm-2026-12-23-0900). The run on a copy whose LVS
       fails comes with the layout: ``arctrim:part:layout``
   * - D4
     - Halving C12 may not move the conversion error, because a 1-bit loop is blind to a common
       scale of both integrators.
     - high
     - C11:C12 is 1:10 with a span of 0.72 V, and the phase table must put the second
       integrator's larger excursion below its rest level. The worst swing over the claimed range
       and the offsets of the yield study then stays inside the range where the gain holds 38 dB
       at all 15 corners, by 38 mV for the lvt sbamp committed since the supply-current window
       (fs 85 C), and by 189 mV for the regular-Vt inverters before it. Halved, C12 doubles the
       swing. For the lvt sbamp that leaves the range at eight corners, by up to 103 mV (fs 85 C),
       so the halved C12 clips at the ends of the input range. The nine-input runs of C12 and
       C12/2 are not built yet, and the fault stays open until they show it.
     - Hand part: ``arctrim hand --extracted``, run hand-2026-12-23-0508, and run
       hand-2026-12-23-0246 for the regular-Vt inverters (``doc/study.md``, Swing and The
       supply-current window). The nine-input study: ``arctrim:part:benches`` and
       ``idsm:faults:c12_halved_conversion``
   * - D5
     - A trim table per mismatch sample from the project's own seeds need not hold the samples
       that the sign-off judged.
     - medium
     - The table is generated from the ``code`` figures of a named sign-off run, with no seed
       assumed. Not built yet.
     - ``arctrim:trim-table``
   * - D6
     - The first fed-back bit after reset was undefined, so back-to-back conversions depended on
       their order.
     - high
     - RST is sampled at the start of every period, and the last reset period is period 0. RST
       forces the comparator's hold, which is the feedback select's bit, so D = 1 feeds period 0,
       and holds C21 out of the second integrator in period 0 (``doc/circuit.md``).
     - ``arctrim cell idsm`` converts 0.1 and 0.5 after RST and after other inputs and compares
       the bits (run cell-idsm-2026-12-23-0900, ``doc/cells/idsm.md``). With one reset period between conversions they
       differ, because VCS keeps what the conversion before left, and the miss is listed under
       ``arctrim:cell:idsm`` until the pause of R2 is built into conv; ``tests/test_cell_idsm.py`` holds the check
       (``test_the_same_input_after_different_ones_must_give_the_same_bits``) and the forced
       first bit in ngspice (``test_one_conversion_in_ngspice_has_the_frame_and_the_forced_first_bit``).
       The nine inputs in both orders come with the conv bench (``arctrim:part:benches``)
   * - D7
     - Acceptance never judged mismatch yield or area.
     - medium
     - Acceptance runs the nine-input conversions at 15 corners, the 40 mismatch samples and the
       area estimate. Not built yet.
     - ``arctrim:optimiser``
   * - D8
     - A frame of 65 periods gives 153.8 kHz of bandwidth instead of 156.25 kHz.
     - medium
     - During phi1 of period 0 (CLR), S12ri and S12ro set C12 across VCM and VB and S22r clears
       C22, and the next conversion's period 0 can follow period 63 at once.
     - ``arctrim cell idsm`` checks that CLR is high in period 0 only and that a conversion feeds
       back 64 bits (run cell-idsm-2026-12-23-0900); ``tests/test_cell_idsm.py`` holds the check
       (``test_clr_outside_period_0_misses``, ``test_a_conversion_of_63_bits_misses``) and runs one
       conversion in ngspice in CI
   * - D9
     - A tap charge that follows VIN and the bitstream gives an S-shaped error of about 12 LSB
       that calibration cannot remove.
     - high
     - The reference capacitor (one unit, half of C11) is precharged across VREFP and VREFN every
       period and connected with the bit's polarity, so each tap gives the same charge whatever
       the bit and VIN, and C11 samples against a node of its own rather than VCM. With the ladder
       at 5 uA (taps of 53 to 88 kOhm) a tap whose charge followed the bit would give up to
       3.6 LSB, 1.4 LSB after calibration. The fixed charge leaves 0.019 LSB with a1 = 1/10.
       Designed in ``idsm``: the reference capacitor is precharged in every phi1 and turned over by
       the bit between IN1 and VCS, and VCS, whose charge follows VIN and the bit density, is on a
       string of its own, so that charge stays off VREFP, VREFN and VCM (``doc/circuit.md``).
     - Hand bound: ``arctrim hand``, run hand-2026-12-23-0508 (``doc/budget.md``, Reference and
       capacitance), and ``tests/test_hand.py`` (the closed form against the loop). The nine-input
       conversions at every corner: ``arctrim:part:benches``
   * - D10
     - The CI tally counted only conversions.
     - high
     - ``doc/budget.md`` holds the measured figures of what runs now. The full tally comes with
       ``make bench-conv`` in part 3.
     - ``doc/budget.md`` and ``arctrim:part:benches``
   * - D11
     - An exhaustive trim search over 4,096 to 65,536 codes with an AC run at each.
     - high
     - Two bit-by-bit passes on current only (both legs together, then the MN leg alone), 2n
       operating points for n bits a leg, and one more only where every visited point lies above
       the target. The rows are judged only at the pick.
     - ``tests/test_trim.py`` and ``make bench-trim`` (8 points at tt_27, ss_m40 and ff_85, run
       bench-trim-2026-12-23-0533)
   * - D12
     - The optimiser could not afford the conversion row, and a journal in ``build/`` was lost
       between sessions.
     - medium
     - Cheap rows at 15 corners, the behavioural loop for row 4 and the journal committed with
       the sizing. Not built yet.
     - ``arctrim:optimiser``
   * - D13
     - The behavioural cross-check compared with a free-running converter.
     - medium
     - The incremental loop is held against its closed-form bound. Not built yet.
     - ``arctrim:part:calibration``
   * - D14
     - The gain for the behavioural loop and the noise sources needed inner nodes of the flat
       ``idsm``.
     - medium
     - The gain is measured in place by a held-phase step, and noise is injected at the ports.
       Not built yet.
     - ``arctrim:part:benches``
   * - R1
     - Benches trimmed again at each temperature, while the trim is set once per die. A die
       trimmed at 27 C and cooled to -40 C runs at another current, and the trim table would
       list three codes for one die.
     - high
     - The search runs at 27 C and 1.8 V and the code is held at the corner's temperature and
       supply (``arctrim/trim.py``). The case held: with the trim probe's regular-Vt legs, a held
       tt code gave 2.85 uA and 179 MHz at -40 C against 8.02 uA at 27 C on the schematic (run
       trim-study-2026-12-23-0523), so the legs moved to lvt devices. The regular-Vt inverters
       still spread the held current from 3.61 to 10.89 uA, so the inverters moved to lvt devices
       too for the supply-current window. The extracted cell keeps 178.2 MHz or more and 6.67 to
       8.91 uA at every corner (run variant-chosen-2026-12-23-0504). The later benches and
       the optimiser must use the same loop, which their pending rows say.
     - ``tests/test_trim.py::test_trims_at_27_and_holds_at_corner`` and the amp bench at 15
       corners
   * - R2
     - After a pause with RST held, the reference taps recover, so the next conversion starts
       with too large a reference where the decimator weights are highest (about 1.8 LSB at 89%
       of the span). Back-to-back bench conversions hide it.
     - high
     - The reference loads keep switching during RST long enough to settle the taps, and the
       conv bench also converts the test inputs after a pause with the same calibration. Not
       built yet, since the ladder and the conv bench do not exist. The case's arithmetic holds
       for the D9 design too, which keeps the charge per cycle constant only while it switches:
       50 fF switched at 20 MHz is 1 MOhm, so a 100 kOhm tap drops 9.1% and recovers with
       (100 kOhm parallel 1 MOhm) times 1 pF, or 91 ns, about two periods. Nothing was simulated
       for it yet.
     - ``arctrim:review:reference-pause``
   * - R3
     - The swing was judged in one polarity only. The hand step took the loop's states with the
       first bit at 0 and a rising sense, while the settle deck's integrator inverts and RST may
       force either bit. The other polarity put the second integrator 19 to 44 mV outside the
       gain range at tt, ff and sf 85 C and left no room at ss 85 C for the committed sbamp.
     - high
     - The hand step prints the room in both polarities over the claimed range widened by the
       offsets, C12 rose to 20 units, and the design commits to the larger excursion below the
       rest level (``[loop]`` of ``design/sizing.toml``), a requirement of the phase table. The
       step fails under 30 mV of room in the committed polarity.
     - ``tests/test_hand.py``, ``tests/test_hand_step.py`` and ``arctrim hand``, run hand-2026-12-23-0246
       (``doc/study.md``, Swing)
   * - R4
     - The required gain was judged by the median error over the offsets, while mismatch_yield
       asks 0.95 of the dies to meet conversion_error. 47% of the offsets missed 1 LSB at 38 dB.
     - high
     - The least gain is the one from which the share of offsets within the conversion_error
       row's limit stays at the mismatch_yield row's share, both read from the locked limits.
       C12 and C22 grew so that it is 36 dB for the committed sbamp and 39 dB for the lvt
       candidate. The greater of it and 38 dB is the design's aim at every corner of the
       extracted sbamp.
     - ``tests/test_hand.py`` and ``arctrim hand``, run hand-2026-12-23-0246 (``doc/study.md``, Required
       gain)
   * - R5
     - The settle time constant was timed from the rest level, and the study blamed the output's
       wrong-way move for a stretch of 1.4 that it explains only by 1.06 to 1.12.
     - medium
     - The settle deck prints the output after each edge and ``arctrim.settle`` fits the fast
       time constant, the VB loop's tail and its share from twice the 63% timing on. A copy of
       the deck with VSP and VSN held by ideal sources showed that the moving source nodes, not
       the kick, make the bench two times slower than a single pole, so the hand model now takes
       the fast mode of the small-signal network of IN2, OUT2, VSP, VSN and VB. The fit meets it
       within 0.970 to 1.015, and the step fails outside 0.94 to 1.05.
     - ``tests/test_settle.py`` and ``arctrim hand``, run hand-2026-12-23-0246 (``doc/study.md``, Settling)
   * - R6
     - At fs -40 C and ss -40 C, 1.62 V the comparator decided after phi1 had moved T22.
     - high
     - A pfet input pair, judged against idsm's input hold and common modes.
     - ``tests/test_cell_cmp.py``, ``tests/test_cell_idsm.py``, runs cell-cmp-2026-12-24-0347 and
       cell-idsm-2026-12-24-0429
   * - R7
     - At fs 85 C the loop held Vo1 near VCS, 0.28 V under VB, so IN1 lost charge each period.
     - high
     - C21 and the comparator refer to VB, and C12 starts at VB.
     - ``tests/test_cell_idsm.py``, run cell-idsm-2026-12-24-0429
  * - R8
     - On the extracted sbamp, the comparator's pair took charge from T22 each period; fs 85 C
       stuck at 64 ones.
     - high
     - The latch resets on phi2d's fall, while S2 holds B22.
     - ``tests/test_cell_clkgen.py``, runs i36-clkgen and i36-idsm
