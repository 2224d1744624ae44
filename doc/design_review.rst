Design review
=============

The plan was reviewed twice before and during the first lane, then the first lane and the plan's
changes after it were reviewed. Each finding below names the case that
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
     - 70 always-on units and a 6-bit trim, each segment its own poly with a switch of at most 10 %
       of it (pod_leg_pu, pod_leg_pd, segmented since L6).
     - The legs bench prints the code nearest 240 ohm and the resistance at codes 0 and 63 at each
       corner, held by the rows leg_code0 and leg_code63 of the configuration. The train bench runs
       zq_cal on the model with 120 ohm and 480 ohm and prints zq_faults_flagged (row
       zq_out_of_range_flagged), and prints ron_pu_ohm and ron_pd_ohm on transistor legs at the codes
       found (rows ron_pullup and ron_pulldown).
   * - R2
     - The ZQ comparator offset was budgeted at 10 mV against 20 mV of the slicer row.
     - Costs RON margin.
     - Budget 20 mV. In zq_replica the ZQ pin and the pull-down node reach the same comparator input
       through a selector, and a swap switch exchanges the inputs. zq_cal runs each search with both
       swap settings and averages the codes.
     - The zq_cal unit bench (tests/rtl, +20 and -20 mV, the average within a code of the offset-free
       search). The logic bench cases zq_offset_plus20 and zq_offset_minus20 at tt, ss and ff check that
       the model's driver impedance stays within 36 to 44 ohm.
   * - R3
     - A delay span of one UI cuts the eye in two at ff, and training centres on the larger piece.
     - Blocks the margin rows at ff.
     - 256 units, at most 13 ps at ss and at least 1250 ps at ff.
     - The delay bench prints monotonic_span_ps at each corner. read_train takes only a region with
       failing codes on both sides (read_train unit bench, a region cut at either end is refused). The
       logic bench case strobe_phase steps the strobe over one UI in 16 steps at ff and expects
       convergence with no PRBS error at every step.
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
     - Input range 0.55 V to VDDQ + 0.3 V with the pair and both tails saturated at vref = 0.7 x VDDQ
       at every corner (since L3).
     - ``make review-r5`` runs the large-signal case of the ctle bench at ss and ff. At ee4318a, with
       the top code peaking near 800 MHz (E1), the crossing-delay difference is 26.4 ps at ss and 11.5
       ps at ff against its 5 ps target, of which the large-signal part is 5.2 and 5.3 ps and the rest
       the equaliser's linear spread, recorded in ``doc/records/review_r5.txt`` (schematic) and open as
       review_r5_delay (4.60 and 0.90 ps with the attenuated pair of M9 before, 13.4 and 11.3 ps with
       the overdriven pair, 43.7 and 25.7 ps in the first cut).
   * - R6
     - IBIS tables built at a fixed code give RON near 53 ohm at ss.
     - Costs write-eye agreement.
     - Characterise the driver at each corner's own ZQ codes, found by zq_cal on the corner's own
       leg and comparator simulations (``tb/zq_tb.sv``).
     - The ibis bench (``signoff sim signoff/slice.toml ibis`` at a6e5362, schematic) characterised
       the pin at codes 31/30, 50/52 and 15/13, the codes of the train bench, and its columns give
       40.19/40.46, 40.30/40.41 and 40.06/40.32 ohm (pull-up/pull-down at VDDQ/2, typ/min/max). The
       write comparison waits for the model's write driver (model_write_eye_height in
       ``signoff/pending``).
   * - R7
     - The drawn delay line would have no locked limits of its own.
     - Leaves use case 3 unlocked.
     - A locked limits file of kind analog comes with the layout.
     - Not built yet (drawn_delay_line).
   * - R8
     - CI time did not close on 30 minutes.
     - Costs CI time.
     - The lane is the critical path and splits its bits over three ngspice runs of one thread each at
       every corner. Its bench sources set no breakpoints, which cut its CPU by about 15 %.
     - The CI time is recorded in the README: 87 minutes on a clean clone of 47c7e1e, with the lane's
       own training and the train and logic benches, listed in ``signoff/pending`` while over 30
       minutes.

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
     - rx_gearbox and word_align. The rx_align unit bench (tests/rtl) aligns every slip from 0 to 15 and
       both word delays with unequal word-clock phases, and fails with the marker spread over three
       words or a silent DQ. The logic bench case divider_phases releases the eight dividers up to three
       strobe periods apart at ss and checks the mission data against the numbered words sent, with
       one latency for the whole byte (M8).
   * - S2
     - A large delay-code change compresses the strobe pulses already in the line, so the running
       dividers can miss edges.
     - Blocks training convergence.
     - Hold the dividers and FIFOs in reset during every code change until the line has flushed, and
       align words after the last release.
     - A development run of the delay line alone at ss, every select line falling from code 255 to 0
       while edges were in the line, gave output edges 281 to 364 ps apart instead of 625 ps and lost no
       edge. read_train holds div_rst and fifo_rst across every code change and aligns words only after
       the last release (read_train unit bench checks both). The model's delay line loses an edge that
       would leave before the one ahead of it. The logic bench case code_255_to_0 steps the line from 255
       to 0 by delay overrides after bring-up, with the dividers running, and checks the words at both
       codes (M8).
   * - S3
     - A 20 mV ZQ comparator offset pushes the pull-up search past code 63 at ss.
     - Blocks ZQ at ss.
     - The segmented legs put 240 ohm at n = 121 (pull-up) and 123 (pull-down) at ss, under the
       limit of n = 126 (P3).
     - The rows leg_code240_pullup and leg_code240_pulldown hold the code at 56 or less at every
       corner. The logic bench cases zq_offset_plus20 and zq_offset_minus20 run at ss too.
   * - S4
     - The timing margin used the full half eye, which exists only at zero slicer offset.
     - Costs read margin at ss.
     - The margins shift the slicer threshold by the 3-sigma offset plus the Vref error in both
       directions.
     - model/budget.py, tested in tests/test_budget.py with an asymmetric eye in both orders and with
       a shift in one direction only, which must fail. The train bench prints margin_left_ui and
       margin_right_ui from it.

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - L1
     - The bit comparison tried only received records that lag the sent stream, while the record
       starts at sent bit 31 to 38, so a wrong offset scored about 40 % errors.
     - Blocked the PRBS rows, wrongly.
     - The alignment searches an offset of either sign and takes the lowest error ratio.
     - tests/test_measure.py: a record that starts early, one that starts late, and two offsets with
       unequal errors in both orders. The lane at tt gave 0 errors in 578 bits with the first-cut
       blocks (``signoff sim signoff/slice.toml lane --corner tt``, schematic).
   * - L2
     - The neighbours' far-end terminations returned to a measured supply, 19 pJ/b.
     - Energy row.
     - They return to a bench supply that the energy leaves out.
     - The lane at tt read 42.3 pJ/b with the first-cut blocks (same run as L1).
   * - L3
     - The equaliser's DQ device was in triode with the pad at VDDQ at ss.
     - Eye width at ss, model agreement.
     - Standard-threshold pair and wide-poly loads of 0.38 kohm at ss.
     - The ctle bench prints the worst saturation margin of the pair and tails with the pad at
       VDDQ, at VDDQ + 0.3 V and at 0.55 V (409, 73 and 50 mV at ss, schematic).
   * - L4
     - The lane biased the equaliser and the strobe receiver with 100 uA, the benches with 50 uA.
     - Block figures off the lane's operating point.
     - One bias table, ``circuits/bias.spice``, included by the ctle and slicer benches and the lane.
       The slicer bench takes its common level from an equaliser at each corner.
     - The slicer bench at tt and ss, 20 samples each (offset -13.5 to 15.6 mV at tt, clk-to-q 273.5 ps
       at ss at a common level of 1.54 V, schematic).
   * - L5
     - The strobe path moves 3 to 5 ps per mV of VDD, and its select lines were ideal nodes.
     - Read margin.
     - Each select line is driven by the output stage of a flop (sel_driver, the size of a dfxtp_4
       output) with 15 fF of wire, in the delay bench and the lane. The insertion delay is not cut yet.
     - The delay bench prints the supply sensitivity at codes 0 and 255 (2.1 and 3.6 ps/mV at tt,
       3.1 and 4.9 ps/mV at ss, schematic). The train bench prints supply_cost_ui, the strobe's
       movement for 1 % of VDD at the trained code, beside the margins. The cost stands in
       ``signoff/pending`` until it is cut.
   * - L6
     - A finger a unit gave 2.5 pF at the pin.
     - Pin capacitance.
     - Segmented legs, one poly body a segment, the 32 and 16 built from copies of the 8-unit segment.
     - The legs bench prints the pin capacitance (1.19 pF at tt, still over the 600 fF budget and
       listed in ``signoff/pending``).
   * - L7
     - The strobe termination draws 18.6 mA, and a 6 pF decap hid the equaliser's tail kick.
     - Energy.
     - The termination stays. The lane measures the strobe path on supplies of its own and prints the
       energy of a DQ of the byte beside the row's figure. The decap is 1.2 pF after L3.
     - The lane prints energy_pj_per_bit and energy_byte_pj_per_bit. The ctle bench's large-signal
       case sized the decap.
   * - L8
     - Figures in the README and the open items that the runs did not show.
     - Trust in the record.
     - Every figure names its run. The README's figures are those of the CI run it names.
     - README and ``signoff/pending``, rewritten from the CI run.
   * - L9
     - The sampling phase came from six transitions after runs of zeros.
     - Sampling margin.
     - The lane now runs on the codes that read_train found on the model filled at its corner, and the
       timing decks are gone from the lane.
     - The lane prints the codes and the model's read eye width against its own
       (read_eye_width_error_pct, row model_read_eye_width).
   * - L10
     - Routine and wrong comments on the devices.
     - Readability.
     - Comments stand only beside chosen sizes. The serializer, pad, receive and ladder circuits keep
       the same netlist with every comment stripped.
     - Read through once. Not checked by a test.
   * - L11
     - A 20 ps step left the strobe 15 ps late, and the 32 leg instances took half the lane's CPU.
     - Strobe timing, CI time.
     - A 7 ps maximum step. Identical legs are one instance with ``m``, after the poly carries ``m=1``.
     - Strobe-path development runs against a 5 ps, reltol 1e-4 reference: 3.7 ps at 10 ps, 2.0 ps at
       8 ps, 1.2 ps at 7 ps. The lane-step check ran the whole lane at tt against the reference with
       the breakpoint-free bench sources: 0.61 ps at the far pad, 0.78 ps at the equaliser output and
       1.19 ps at the strobe (doc/records/lane_step_tt.txt, schematic). The
       legmerge bench holds merged against separate legs within 1 ps (0 ps at tt, ss and ff).

Review of the plan's changes
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - P1
     - CI does not close on 30 minutes with a finer step and the lane's own training.
     - CI time.
     - Merged legs (L11), breakpoint-free bench sources, three lane runs at every corner. The flow on
       two cores is not built yet. The three planted faults of the slice aim at short benches: the ctle
       bench at ss, the train bench's read_margin_left row (ron_pullup before D2) and the read_train unit
       cases.
     - The CI time is recorded in the README and, while over 30 minutes, in ``signoff/pending``. The
       faults' benches and their CPU are in the design notes (faults on short benches); the logic fault
       was caught by ``signoff run --only faults`` in 135 s on a configuration holding it alone.
   * - P2
     - Supply noise folded into the margin rows.
     - Margin rows.
     - The margins keep the specification's assumptions. The strobe path's supply sensitivity is
       printed on its own.
     - The delay bench prints the sensitivity at codes 0 and 255. The train bench prints
       supply_cost_ui beside the margins, and model/budget.py keeps it out of them.
   * - P3
     - 240 ohm at n = 128 at ss left no room for a 20 mV comparator offset.
     - ZQ at ss.
     - 240 ohm at n = 84 and 85 at ff and n = 121 and 123 at ss.
     - Rows leg_code240_pullup, leg_code240_pulldown, leg_code0 and leg_code63 at every corner.
       The crossed corners are recorded by ``make crossed``. zq_cal flags out of range only when both
       swapped searches saturate at the same end (zq_cal unit bench, logic bench cases rzq_120 and
       rzq_480 at every corner).
   * - P4
     - Committed model parameters would go stale.
     - Model agreement.
     - The logic bench makes its own parameter files at each corner.
     - The logic bench reads the corners from the locked limits, writes each corner's header as
       signoff writes it (tests/test_corners.py) and fills the model from block simulations in its own
       run. tests/cases/logic_cases.toml describes only the synthetic cases.
   * - P5
     - Binary legs step down in mismatch at the 31 to 32 transition.
     - ZQ monotonicity.
     - The 32 and 16 segments are copies of the 8-unit segment, sized for 0.6 % sigma.
     - Row leg_monotonic: the smallest step at least 0.7 ohm in ten fixed-seed samples at every corner.

Review of the logic, the model and the corners
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - M1
     - CI took 79 to 87 minutes, and 109 minutes with a time-out of the delay bench at ff under load.
       Nine model fills of 1958 to 2544 CPU s each and the delay sweep in every fill made most of it.
     - Blocks every landing.
     - The fill takes its delay table from the line's structure (four load states of second-edge
       arrivals), searches the ZQ offset with one firing a step, and steps its decks at bit 8. The train
       and lane benches fill with two simulations at once and the logic bench with one a corner. The
       delay bench has 100 minutes, the lane and the logic bench 150. The locked rows start the lanes
       first.
     - The train bench prints fill_cpu_seconds (816, 789 and 1113 s at tt, ss and ff under the load of
       the CI run of commit 467aebd, 713, 612 and 1060 s in quiet development runs, so the 720 s target
       is missed and listed). ``make delay-structure`` records the structural table
       against the sweep at tt and ss (2.85 and 2.51 ps at the worst code against 2 ps, listed). In that
       CI run no bench came within a factor of two of its time-out, and the time-outs were then raised to
       three times those runs. The CI time (77 minutes) is in the README and ``signoff/pending``.
   * - M2
     - The model met the transistors on one width at 0 mV over other bits, and the margins came from the
       model alone. Bits 0 to 46 of every lane run never reached the eye.
     - Wrong figures; margin rows not tied to the transistors.
     - The lane's runs overlap by their settling span and one eye is taken over all compared bits. The
       model's eye runs over the same bits. The energy weights ones and zeros equally. The lane computes
       the margins on its own equaliser output at its own strobe crossings with the budget's functions.
     - Rows transistor_margin_left and transistor_margin_right at every corner. tests/test_lane.py,
       tests/test_measure.py and tests/test_budget.py (a known eye, the union of two runs in both orders,
       a leading and a lagging stream, a garbled record).
   * - M3
     - Crosstalk is added from the victim's least sensitive operating point and 0.34 UI late.
     - Model optimistic.
     - The rising step deck keeps each neighbour's far-pad crosstalk. The replay adds it, launched at
       the DQ's own launch time, to the DQ's rising and falling far-pad steps and drives each sum into
       an equaliser beside one driven by the step alone. The neighbour's response is their difference,
       the mean over both edges. The lane and the write path step their neighbours at the DQ's launch
       time too.
     - tests/test_params.py (crosstalk placed at the launch, far-pad crosstalk, the difference of the
       replicas), tests/test_lane.py and tests/test_write_path.py (neighbour sources at the launch).
       ``python3 -m train.params tt`` at 2aa8e44 (development run, schematic): peaks 7.23 and 7.55 mV
       at the crossing against 7.38 and 7.58 mV at the zero level, 1590 ps after the reference time
       against 1805 ps.
   * - M4
     - Vref was the middle of the ladder whenever every code passed at the chosen delay.
     - Costs margin; wrong claim.
     - read_train trains Vref for the widest delay window, climbing 4, 2 and 1 codes either side, from
       the vertical centre only where both of its edges fail inside the ladder.
     - read_train unit bench (maps whose widest window is at Vref 23, 41 and 45 with every code passing
       at the centre). The logic bench checks the trained Vref against the widest window of the model's
       pass map.
   * - M5
     - read_train gave up on a whole eye at byte_phy's strides when an edge search passed at code 0.
     - Blocks training for some strobe phases.
     - The strides are read_train's own defaults, which byte_phy uses. A region whose edge runs off the
       line is dropped and one coarse row is rescanned at that Vref.
     - read_train unit bench at byte_phy's strides, strobe phase sweeps of 48 and 125 codes a UI. The
       logic bench case strobe_phase at ff, 16 phases.
   * - M6
     - zq_cal accepted a comparator that ignored its input.
     - Wrong codes with no flag.
     - Each search is confirmed by two firings at its code and two at the next, and a spread over 14
       codes between the swapped searches raises a comparator fault (STATUS bit 16).
     - zq_cal unit bench: stuck at 0 and 1, flipping every firing, toggling every clk100 cycle and random
       over 20 seeds, each ending with the fault flag. byte_tb and the train bench count the flag as a
       miss.
   * - M7
     - Overrides turned bring-up into a false fault, and a delay override moved the line with the dividers
       running.
     - Wrong status; lost strobe periods.
     - An overridden leg is not searched (STATUS bits 17 and 18). At an overridden delay training scans
       Vref only. A delay write goes through read_train's hold, flush and alignment. STATUS bit 7 clears
       when a run starts, and the codes found stay readable.
     - zq_cal, regs and bringup unit benches. read_train unit bench (delay writes to 100, 0 and 255 with
       two alignments each). The logic bench case code_255_to_0 steps the line by overrides.
   * - M8
     - Four logic-bench cases could not fail for their finding, and the case count was not held.
     - Wrong claims of coverage.
     - strobe_phase checks the trained codes on the model's pass map, divider_phases checks numbered
       words with one latency for the byte, code_255_to_0 steps the code with the dividers running, and
       the offset cases compare their codes with the 0 mV codes. read_cases rejects unknown tables and
       empty corner lists.
     - tests/test_logic.py. Row logic_cases holds the bench at 34 runs.
   * - M9
     - The equaliser's DQ device is overdriven on every zero, and its tails are not current sources.
     - Costs margin; wrong claim.
     - Each gate sits halfway between its input and VDD through a compensated poly divider, the tails
       are 1 um long, and the fixed degeneration is 1.68 kohm at ss with the boost bank rescaled, so
       the linear range at the top code is 1.19 V or more at the pad. The DC gain falls to -10.75 dB
       at ss, and the IBIS file and both equaliser faults were taken again.
     - The ctle bench prints dq_zero_ua and tail_change_pct at every corner (374 uA and 3.0 % at ss,
       297 uA and 3.5 % at ff, at the Vref trained in CI's run of 5f7e475) and ``make review-r5`` gave 4.60 ps at ss and 0.90 ps at ff
       before E1, with ctle_boost at 6.61 dB at ss. The lane met every row at tt,
       ss and ff (``signoff sim signoff/slice.toml lane`` at each corner at b1a45b6, development runs):
       0 errors in 504 bits, read eye 0.844, 0.891 and 0.797 UI and 205, 215 and 181 mVppd,
       transistor margins 0.234/0.321, 0.267/0.323 and 0.225/0.289 UI, model against transistors on
       eye width 1.9, 1.8 and 3.9 %.
   * - M10
     - The margins leave out the slicer aperture and the strobe's duty error.
     - Wrong figure.
     - The model's delay line takes the rise and fall columns separately, so the odd slicer carries the
       line's duty. The budget takes the plan's 15 ps of aperture and setup spread and 5 ps for half the
       receiver's duty-cycle distortion off every margin of the model and the transistors, printed as
       aperture_ui and receiver_duty_ui.
     - tests/test_model.py (each slicer follows its own column, bad delay.txt), tests/test_budget.py and
       tests/test_logic.py. Train bench at ss at bbc4dc9 (development run, model): 0.277 and 0.271 UI
       against 0.330 and 0.309 UI in CI's run of 5f7e475, the odd instant 9.0 ps later against the even
       one at code 67 than at code 0.
   * - M11
     - lane/run.py, train/params.py and train/run.py imported each other.
     - Structure.
     - The stimulus and seeds are in lane/stimulus.py. train imports lane, and only the lane's runner
       imports train.
     - tests/test_layers.py.
   * - M12
     - Claims that the runs contradicted (R5 figures and cause, clk-to-q, the equaliser's bias ratios,
       the sign of the model's error, an unnamed file in a check).
     - Wrong claims.
     - Corrected in the open items, this table, the design notes, the circuit comments, the README and
       the model's edges check.
     - doc/records/review_r5.txt, the slicer bench, and the model's test of a garbled edges file.

Review of the drawn line, the IBIS file, the faults and the flow
----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - D1
     - A clean clone failed ``make test``: requirements.txt named no versions, pip took pyibis-ami
       10.1.0 on a fresh machine, and that version loads the missing-column case that the test
       expected its parser to reject.
     - Blocks every landing from a fresh machine.
     - Every package of requirements.txt is pinned, with the packages it pulls in, at the versions
       that ``make test`` passed with on a fresh machine. The missing-column case is held by the
       bench's own count (complete_tables 5 against the row's 6), and a garbled number is the case
       for the parser's error.
     - tests/test_ibis.py (test_missing_column_is_incomplete, test_garbled_number_is_a_parser_error).
       ``make test`` at commit 0312c90 on this machine after the pinned install: 699 passed.
   * - D2
     - Neither circuit fault moved a row of the model. The dropped pull-up leg of pod_driver left the
       replica legs alone, so the model found the same codes and only ron_pullup, a transistor row,
       failed.
     - A part of the specification missing.
     - The pull-up leg fault is replaced by ctle_bias_diode_wide: the equaliser's bias diode drawn as
       wide as a tail, so each tail carries about the bias current. It reaches the model through the
       equaliser's step responses, and its ``[[fault]]`` names read_margin_left, so the faults still
       rerun one row of the train bench at three corners.
     - Train bench at ff and ss on a patched copy of 0312c90 (development runs, model):
       read_margin_left and read_margin_right -0.085 UI at both corners, against 0.311 and 0.313 UI at
       ff and 0.326 and 0.340 UI at ss in CI's run of ed550ba, and training_converged 0 at ff.
       tests/test_faults.py.
   * - D3
     - The IBIS file wrote C_comp in corner order, so the maximum column of dq_odt held 1.077 pF against
       1.302 pF at ss. Its clamp tables stopped at 1.9 V, so the termination in dq_odt's power clamp
       ended at a pad of -0.1 V at tt. No row held the columns' impedance, the file was not committed,
       and its package values were zero.
     - Wrong figures for the board team, and R6 not held.
     - C_comp holds tt, the smallest and the largest value, and the notes name each corner. Every clamp
       table spans -1.9 to 3.8 V. [Package] takes R, L and C from the channel model's controller
       package, and the notes warn against adding it twice. ibis/burlap_strobe.ibs is committed, and
       the ibis bench counts the values of its own file that differ from it.
     - tests/test_ibis.py (C_comp in three orders, clamp axis, package from the channel model, the
       committed file equal, changed at its last digit, missing and garbled). Rows ibis_ron_pullup_tt
       to ibis_ron_pulldown_ff (40.06 to 40.46 ohm) and ibis_committed (0) in ``signoff sim
       signoff/slice.toml ibis --corner tt`` at commit faca6d6.
   * - D4
     - The drawn output split of the delay line is not matched: the true net runs on a met3 track
       with five pins and about 35 um of met2 risers, the complement on another with six pins and
       about 50 um, crossing the tail and true tracks three times against once (extracted 13.1
       against 11.0 fF and 4.23 against 4.18 fF). The delay bench measures out alone.
     - Costs margin that no row names.
     - The split is drawn as a mirrored pair about the vdd rail: split_true and split_comp have five
       pins, 19.2 um of risers and three crossings each. The delay bench prints out_outb_skew_ps at
       every code.
     - Extraction at f0e40f2: 7.64 against 8.03 fF (11.00 against 13.13 before) and 2.36 fF on both out
       and outb. ``signoff run signoff/dqs_delay_line.toml --only drc,lvs`` passes, and the delay bench
       at tt, ss and ff (development runs) meets its rows with a skew of -20.1, +14.0 and -41.3 ps at
       code 0, most of it the line's duty.
   * - D5
     - Figures printed as measured that no run simulated: the delay deck printed the schematic
       records' figures at a matching corner. The design notes described a select driver of four
       inverters (91.85 um², 9.9 fF) where one is drawn (19.9 um², 2.9 fF). The training plot at ss
       marked the schematic line's delay code 58, and model_fill_cpu gave figures that the review's
       run no longer showed.
     - Wrong claims.
     - The generator writes no record into the delay deck, so the delay bench prints only what it
       simulates, and the schematic's figures stay in the records and the design notes. The select
       driver's paragraph gives the drawn inverter. Every plot and the open items are made again from
       the CI run that the tables name.
     - ``benches/delay.sp`` generated at commit 8243cae and compared with its generator in CI. The
       plots and ``signoff/pending`` from the CI run named in the README.
   * - D6
     - The flow bench's one run was stopped in detailed routing. Run to its end at 35 % utilisation,
       the flow missed setup at the slow corner by 0.30 ns on the PRBS checkers' error count, and the
       report reader failed on the final report, which has no ``worst slack min`` line.
     - The last six binding rows.
     - ``prbs_check`` adds each word's mismatch total one clock after the word. The flow runs at 35 %
       utilisation and placement density 0.45 on four threads. The reader takes setup and hold of
       each corner from ``6_corner_slack.rpt`` and checks them against the stock metrics in
       ``6_report.json`` and the ``worst slack max`` line. The flow bench is built for the slice, and is not listed while CI can't hold it.
     - Flow bench attempt 3 (``python3 -m flow.run`` at b967cc9, development run): all six flow rows
       met, in 3504 s and 8501 CPU s on four threads of a loaded machine, against the 40 minutes and
       90 CPU minutes aimed at. Attempt 4 (``signoff sim`` of the listed bench at febd47d) gave the
       same figures in 2893 s and 8267 CPU s. tests/test_flow.py reads trimmed reports of attempt 3.
       The run of ``.ci/run`` on a clean clone of 5d28fbe met all six rows again, but the flow took 95
       minutes beside the lanes and CI about two hours, so the bench is not listed and the six rows
       stand in ``signoff/pending`` with that run's figures (flow_time, openroad_flow). Attempt 5
       (``python3 -m flow.run`` at b4c5f62, development run) derated met1 and met2 in global routing
       and met the six rows in 2527 s and 7999 CPU s. Its antenna repair routed twice more, so the
       derating was taken out again. Attempt 6 (``python3 -m flow.run`` at 01da20e, development run on
       a faster machine) gives the first detailed routing the access points of global routing and
       keeps pin access for the routing after the antenna repair: all six rows met in 1013 s and 2912
       CPU s, against an estimated 5600 to 6000 CPU s on the machine of the earlier attempts. The
       bench is still not listed, because no run of ``.ci/run`` with it has been within 90 minutes.
   * - D7
     - At the crossed corner ss_cold the fill's structure deck lost the strobe in its even and odd
       states. One side of every pair was loaded, so the duty moved at each pair, b15's edges arrived
       3975 and 4381 ps after the input's, and v(out) had no edge. No model could be filled there.
     - The model can't be filled at a corner inside the supply and temperature range.
     - A paired state (both nodes of every even pair) and a straddled state (node b of each even pair
       with node a of the next) replace the even and odd states. Each loads an a node beside a b node,
       as a real code does, and the table solves every stage's own node and its two input nodes from
       them. The train bench at ss_cold and ff_hot is a recorded make target.
     - tests/test_delay_structure.py (the states' units against the deck's, a known answer with a
       reach of two nodes, states that can't separate the nodes, missing and garbled arrivals). ``make
       crossed-train-ss_cold`` at 7e2ba85 and ``make crossed-train-ff_hot`` at b8b917f met every row
       of the train bench (doc/records/crossed_train_ss_cold.txt and _ff_hot.txt). ``make
       delay-structure`` at b8b917f put the mean table 3.03 ps (tt) and 5.36 ps (ss) from the sweep
       at its worst code, against 2.36 and 3.35 ps for the even and odd states, so that item stays in
       ``signoff/pending`` (delay_structure_table).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - E1
     - The equaliser's top code peaked at 1.8 to 2.9 GHz, not near Nyquist.
     - Wrong response shape.
     - 5.75 um bank units; a 5 um pad-divider capacitor rolls the gain off.
     - Row ctle_peak_frequency of the ctle bench, swept to 5 GHz.
