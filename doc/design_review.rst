Design review
=============

The plan was reviewed twice before and during the first lane. Each finding below names the case that
broke the plan, how much it costs, the fix, and the test or run that covers it. A finding whose fix
lives in a part that is not built yet says so, and its part stands in ``signoff/pending`` with the rule
that the fix adds.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - A leg of one poly with binary switch fingers reaches 480 ohm with its weak codes, so zq_cal
       settles on a wrong resistor without a flag.
     - Blocks the fault-flag row or the RON rows.
     - Each finger has its own poly and a switch of at most 10 % of the finger, 70 always-on fingers
       and a 6-bit trim (pod_leg_pu, pod_leg_pd).
     - The lane's leg sweep at each corner finds the code nearest 240 ohm (codes in the README). The
       train bench with zq_faults_flagged is not built yet.
   * - R2
     - The ZQ comparator offset was budgeted at 10 mV against 20 mV of the slicer row.
     - Costs RON margin.
     - Budget 20 mV, swap the comparator inputs and average the two searches.
     - Not built yet (zq_replica, zq_cal).
   * - R3
     - A delay span of one UI cuts the eye in two at ff, and training centres on the larger piece.
     - Blocks the margin rows at ff.
     - 256 units, at most 13 ps at ss and at least 1250 ps at ff.
     - The delay bench prints monotonic_span_ps at each corner. The phase-step case of the logic bench
       is not built yet.
   * - R4
     - One divider in each demux4 lets the reset phase pair the two halves wrongly.
     - Blocks the PRBS rows.
     - One strobe_divider for both demux4, the odd half copied from the even counter one strobe
       edge later.
     - ``make review-r4`` runs the pairing deck at ss and ff (reset release stepped over one strobe
       period in 8 steps) and recorded pairing_errors = 0 at both; the lane prints bit_errors.
   * - R5
     - The CTLE input range left out the pad's own levels, so its DQ-side tail falls into triode on
       long runs of zeros.
     - Costs eye width and model agreement.
     - Input range 0.55 V to VDDQ + 0.3 V, the DQ device may cut off on a zero while its tail is fed
       from the reference side through the degeneration.
     - ``make review-r5`` runs the large-signal case of the ctle bench at ss and ff. The crossing-delay
       difference is 43.7 ps at ss and 25.7 ps at ff against its 5 ps target, most of it the equaliser's
       own linear spread at top code; it stands in ``signoff/pending``.
   * - R6
     - IBIS tables built at a fixed code give RON near 53 ohm at ss.
     - Costs write-eye agreement.
     - Characterise the driver at each corner's own ZQ codes.
     - Not built yet (ibis_file).
   * - R7
     - The drawn delay line would have no locked limits of its own.
     - Leaves use case 3 unlocked.
     - A locked limits file of kind analog comes with the layout.
     - Not built yet (drawn_delay_line).
   * - R8
     - CI time did not close on 30 minutes.
     - Costs CI time.
     - The lane is the critical path and splits its bits over two ngspice runs of one thread each.
     - The CI time is recorded in the README.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - Bit slip aligns each DQ only modulo 16 bits, so a byte can mix beats from two words while every
       per-DQ checker passes.
     - Blocks byte reads.
     - Align on a marker unique over several words, add a whole-word delay per DQ and require the
       marker on all eight DQ in one clk100 cycle.
     - Not built yet (rx_gearbox). The pairing deck already shows the word boundary moving by one
       strobe period with the reset phase.
   * - S2
     - A large delay-code change compresses the strobe pulses already in the line, so the running
       dividers can miss edges.
     - Blocks training convergence.
     - Hold the dividers and FIFOs in reset during every code change until the line has flushed, and
       align words after the last release.
     - A development run of the delay line alone at ss, every select line falling from code 255 to 0
       while edges were in the line, gave output edges 281 to 364 ps apart instead of 625 ps and lost no
       edge. The reset rule belongs to read_train, which is not built yet.
   * - S3
     - A 20 mV ZQ comparator offset pushes the pull-up search past code 63 at ss.
     - Blocks ZQ at ss.
     - The fingers are sized so that 240 ohm falls near n = 122 at ss, which leaves 11 codes of
       headroom. At ff the kit's spread puts 240 ohm near n = 87 to 89 rather than 77, and n = 77
       would make the step 1.30 %, over the 1.25 % LSB limit.
     - The lane's leg sweep prints the code at each corner. The zq_cal case at +20 and -20 mV is not
       built yet.
   * - S4
     - The timing margin used the full half eye, which exists only at zero slicer offset.
     - Costs read margin at ss.
     - The margins shift the slicer threshold by the 3-sigma offset plus the Vref error in both
       directions.
     - Not built yet (model).
