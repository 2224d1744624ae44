Design notes
============

Each entry is a failure met while designing, with its cause and the fix that went in.

Channel
-------

Loss too low
  Realistic FR4 and smooth copper gave about 2.2 dB at 800 MHz, because 16 cm of trace is too short
  for 7 dB. We raised the skin coefficient to about ten times that of smooth copper on a 4-mil trace,
  kept the loss tangent at 0.025, and tuned it on the ngspice AC result. The model therefore stands for
  a lossier route than its lengths suggest.

Near-end crosstalk too high
  The first cut gave -21.8 dB (8 %) of NEXT at 800 MHz. A bond-wire coupling of 0.3 and a 15 mm package
  trace with kL 0.15 and kC 0.08 sat right at the near end. We reduced them to 0.2, 0.10 and 0.05 on a
  12 mm trace.

Transient too slow
  Three skin and three dielectric branches on every 20 ps section gave 3324 elements and 19 s for a
  50 ns transient. The loss branches now sit on every second section of 25 ps, which gives 1790
  elements and moves S21 at 800 MHz by 0.05 dB.

Impedance 55.8 ohm at 800 MHz
  The large skin term brings a large internal inductance. The trace takes the L and C of a 44.7 ohm line,
  so that it is 50 ohm at 800 MHz, and the package trace is treated the same way.

Inverse-FFT test ringing
  The known-answer test of the pulse response had a 4.7 % error because the pulse spectrum was cut off at
  20 GHz. The test now sweeps to 100 GHz.

Transmitter
-----------

Multiplier ignored on the fixed-width poly resistor
  A finger group with ``m=70`` on ``res_high_po_0p35`` simulated as one finger. ngspice applies an
  instance multiplier to a nested subcircuit only when some line of the deck calls that inner model
  with a multiplier, so the value of such a wrapper changes with the rest of the deck. The legs call
  ``sky130_fd_pr__res_high_po`` with ``w=0.35`` directly, and no block relies on a multiplier on a
  subcircuit of its own.

Poly parasitic twice the model text
  In a plain ngspice run each finger showed 1.69 fF to substrate, because the model's two end
  capacitors carry ``m = 0.5``, which plain ngspice does not apply. Under the sign-off command's
  settings (``ngbehavior=hsa``) the factor is honoured. Every pin capacitance is now taken under those
  settings.

Pin capacitance over budget
  A finger a unit (133 fingers a leg) gave 2.50 pF at the pin at tt under the sign-off settings,
  because poly area grows as the square of the finger count for a given resistance. The legs are now
  segmented, one poly body a segment (70 always-on units and 32, 16, 8, 4, 2 and 1 units, the 32 and
  16 built as copies of the 8-unit segment), which cuts a pull-up leg from 1043 to 302 um2 of poly.
  The driver now adds 1.19 pF at tt, 1.31 pF at ss and 1.05 pF at ff (legs bench, schematic), still
  over the 600 fF of the architecture. About two thirds of a leg's capacitance is switch drain and
  overlap, which the 10 % switch rule sets. It stands in the open items.

Sizing target at ff
  The first cut put 240 ohm at n = 122 at ss and n = 87 to 89 at ff. That left no room for a 20 mV
  comparator offset at ss, where the limit is n = 126. The segmented legs put 240 ohm at n = 85 and 84
  at ff and n = 121 and 123 at ss (pull-up and pull-down, legs bench). The pull-down's nfet switches
  give it a ss to ff spread of about 1.47 against 1.42 for the pull-up, so its unit is 2 % longer.

Every step within 1.25 %
  With 70 always-on units the step from code 0 to 1 is 1/70 = 1.43 % at every corner, so a step limit
  over the whole range can't hold without changing the 70-unit plan. The row holds the two steps
  beside the code nearest 240 ohm, which is the calibration's resolution (0.83 % at ss, 1.00 % at tt,
  1.21 % at ff). The whole-range maximum is printed as step_max_pct.

Switch scaling across corners
  Single wide switches moved the pull-down's 7 to 8 step to 1.084 units at ss, because the kit's
  threshold shift differs between narrow and wide devices. Every switch is now a number of fingers of
  one width, written with ``m`` and ``mult``, and every step at tt, ss and ff is 0.992 to 1.016 units.

Poly ratio drift
  Narrow and wide poly bodies drift apart at the corners by about 3 % between 0.35 um and 4 um wide,
  from the corner shift of the poly width and from heads that have no temperature coefficient. The
  segment widths (1 um for one unit, 1.2 um for two, 1.5 um for four and eight, 6 um for the 70)
  keep every step within 2 % of a unit.

Leg switch at a crossed corner
  At ss transistors with low resistors and -40 C the pull-up switch is 12 % of its segment against the
  10 % rule (8.4 % at ss), because the poly sits at its low corner while the switch keeps the resistance
  of a slow device. Not fixed yet: it stands in the open items.

Unbalanced break-before-make
  The pull-up came on 138 ps after the pull-down went off on rising edges but only 7 ps before it on
  falling edges, and finger gates took 130 to 180 ps. The pull-up leg has one more logic stage and
  the p/n ratio of 2 was too low for this kit. The ratio is now 3, the final drivers are 1.6 times
  larger and the late tap moved from 6 to 4.

Late rising edge at ss
  Rising pad crossings came 74 ps after falling ones at ss, because the pull-down legs turned off
  slower than they turned on. The pull-down enable driver has a strong nfet and a weak pfet.

Thin serializer hold margin
  With aligned bench clocks a 150 ps shift of ck800 or ck400 gave bit errors at ff, because each
  stage's inputs change one mux delay after its latch closes. ck400 now leads every ck200 edge by
  150 ps and ck800 leads every ck400 edge by 150 ps.

Receiver front end
------------------

StrongARM hysteresis
  A 5 mV input never flipped q, because a NAND SR latch sat directly on the latch nodes and their load
  depended on q. The latch nodes now drive inverters and pfets that are off during reset.

StrongARM too slow
  clk-to-q was 400 ps at ss with the SR output adding two gates and series pfets. q is now pulled up by
  a pfet driven straight from the latch node, with one inverter on the pull-down path.

StrongARM offset
  3 sigma was 24 mV because the cross-coupled nfets passed about half their mismatch to the input. The
  input pair is W = 12 um, L = 0.3 um with latch nfets of 4 um, and the reset pfets grew to 1.5 um to
  clear the memory between decisions.

Slicer offset under the sign-off mismatch
  The slicer bench run by the sign-off command over 20 fixed-seed samples gave 6.6 mV one sigma and
  -21.4 mV at mean minus 3 sigma, against 4.3 mV in the development runs. The input pair went from 12 um
  to 20 um (L 0.3 um) and the latch devices from 4 um and 2 um to 6 um and 3 um, which gives -15.3 to
  13.3 mV. Lengthening the latch devices instead left the last decisions of the bench's 12-step search
  unresolved within the evaluation phase.

Equaliser tail at 0.55 V
  An lvt nfet at 0.1 to 0.5 mA needs 0.56 to 0.72 V of VGS at ss, so the DQ-side tail went into triode.
  The DQ device now cuts off on a zero and its tail is fed through the degeneration from the reference
  side. The tail stays saturated at 0.55 V only while vref is at least 1.03 V at ss.

First edge after 16 ones late
  At ff and code 0 it came 67 ps late, because the tail drains kicked the bare mirror gate and large tail
  junctions slowed the source nodes. A 6 pF MIM on the mirror gate and minimum-length tails bring it
  to 4.7 ps.

Equaliser pair in triode at the pad's high level
  With the pad at VDDQ at ss the lvt DQ device had 42 mV of VDS against a VDSAT of 322 mV, because the
  resistor loads dropped the output too far for an input near VDDQ. Narrow-poly loads could not fix it,
  since the heads of ``res_high_po_1p41`` are about 320 ohm at ss and shortening the body barely cut
  the drop. Wide-poly loads of 0.38 kohm at ss and a standard-threshold pair, whose threshold the
  body effect raises with the source near 1.2 V, leave 409 mV of margin at VDDQ and 73 mV at
  VDDQ + 0.3 V at ss (the lvt pair was -80 mV there).

Slow falls in the large-signal case
  Only the tails pull the source nodes down when the pad falls. Tails of 600/0.3 um under a 200 um pair
  made the crossing-delay difference 55 ps at ss. A 60 um pair, 200/0.15 um tails and degeneration
  capacitors cut to about 0.57 pF at the top code bring it to 13.4 ps at ss and 11.3 ps at ff
  (``make review-r5``, ``doc/records/review_r5.txt``, schematic). The linear spread at the top code is
  5.5 ps of the ss figure and 0.3 ps of the ff one. The rest is large-signal error, because the DQ
  device is driven far past the pair's linear range on every zero.

Mirror decap
  With the pair saturated the tail kick is small. 0.2 pF left the first fall after a run of ones
  15 ps late at ff and 2 pF moved it 17 ps early at ss. The decap is 1.2 pF (576 um2), down from 6 pF.

Equaliser overdriven on every zero
  At the lane's trained Vref (1.32, 1.25 and 1.39 V at tt, ss and ff) with the far pad at its zero,
  taken as 0.4 x VDDQ where the 40 ohm driver meets the 60 ohm termination, the DQ device carried
  0.68 uA at tt, 21.8 uA at ss and 0.003 uA at ff, and the DQ-side tail moved by 97 %, 70 % and 125 %
  between a zero and a one (development operating points of c2b1427, schematic). The zero itself is
  the cause. With its gate at 0.68 V (ss) an nfet DQ device conducts only with its source near 0.1 V,
  where no tail is a current source, so the pair clipped and the minimum-length tails followed the
  source nodes.

  We made three attempts, all on the schematic:

  * An lvt pair, 0.5 um tails and a fixed degeneration of 2.0 kohm at ss, without attenuators
    (development operating points, not committed). The DQ device carried 212 uA at ss and 129 uA at
    ff on the zero, but its source sat at 0.11 V at ss, the tail there was 13 mV from triode, and the
    DQ-side tail still moved 24 % at ss and 19 % at ff. No transient was run.
  * Attenuators that set each gate halfway between its input and VDD, 1 um tails, a fixed
    degeneration 1.45 times larger and the boost bank rescaled (development runs of the ctle bench,
    not committed). The DQ device carried 347 uA at ss on the zero and the large-signal part
    of the first-edge spread fell to 3.6 ps at ss, but the top code gave 7.6 dB and its linear spread
    was 12.6 ps, so the spread stayed at 13.0 ps. At ff it gave 4.4 ps and 4.8 dB, and the small run
    lost its crossing (see the next note). tt was not run.
  * The same front end with the degeneration 1.3 times larger again and the top code's capacitance
    cut from 0.59 pF to 0.13 pF (8d75eff). This meets the 5 ps target at ss and ff.

  The first-edge spread in this bench follows the boost, because the input is clean and every dB
  of boost is ISI. Over the capacitor sweeps at ss (development runs of the ctle bench) the spread
  went from 4.1 ps at 6.3 dB to 5.5 ps at 7.2 dB with the final degeneration, against 5.7 ps at
  6.2 dB with the degeneration of the second attempt. A load of 0.77 kohm in place of 0.67 kohm
  raised the spread by 0.9 ps at ss. Halving or doubling the mirror decap moved it by less than
  0.1 ps, so the decap stays at 1.2 pF.

  .. list-table:: Equaliser at the top code, ``signoff sim signoff/slice.toml ctle`` at 8d75eff (``make review-r5`` for ss and ff), schematic
     :header-rows: 1

     * - Figure
       - tt
       - ss
       - ff
     * - Boost (dB)
       - 4.77
       - 6.61
       - 3.15
     * - DC gain (dB)
       - -10.98
       - -10.75
       - -10.74
     * - DQ device at the far zero (uA), Vref at CI's trained level of 5f7e475
       - 341
       - 374
       - 297
     * - DQ-side tail at the zero and the one (uA)
       - 495 and 510
       - 495 and 510
       - 494 and 511
     * - Largest tail change from a zero to a one (%)
       - 3.1
       - 3.0
       - 3.5
     * - First-edge spread, large signal (ps)
       - 1.92
       - 4.60
       - 0.90
     * - Linear spread (ps)
       - 0.65
       - 3.53
       - 0.26
     * - Supply at the balanced input (uA)
       - 1160
       - 1140
       - 1187
     * - Saturation margin, pad at 0.55 V (mV)
       - 290
       - 200
       - 379
     * - Saturation margin, pad at VDDQ + 0.3 V (mV)
       - 265
       - 165
       - 322

  The ctle bench first held Vref at the levels trained with the previous equaliser (1.32, 1.25 and
  1.39 V), where the DQ device carried 348, 378 and 303 uA on the zero. The attenuated pair trained
  Vref higher in CI's run of 5f7e475 (1.35, 1.27 and 1.41 V), so the bench now uses those levels and
  the table gives its figures there (``make review-r5``, whose record holds them, and ``signoff
  sim signoff/slice.toml ctle --corner tt``, development run, schematic). The tail figures did not move.

  The linear range at the top code is twice I_tail x R_fixed at the pad, 1.68 V at ss and 1.19 V at
  ff, against at most 0.63 V between a zero and Vref and 0.80 V from Vref to VDDQ + 0.3 V (ff).
  With Vref at code 0 and at code 63, and the pad at 0.55 V and at VDDQ + 0.3 V, the pair and both
  tails stay saturated at tt, ss and ff with at least 126 mV (development operating points).

  The fix costs the following:

  * Gain. The DC gain at the top code is -10.75 dB at ss against -4.37 dB, because the attenuators
    halve the input and the load is limited by the saturation margin at VDDQ + 0.3 V. The eye at the
    equaliser output shrinks in volts by about as much, so the lane's eye height and margins and the
    model's equaliser parameters must be taken again.
  * Supply. 1140 uA at ss against 929 uA, and 1160 uA at tt against 895 uA (the new ctle bench on
    the circuit of c2b1427, development run). At tt that is 0.48 mW more, or 0.3 pJ for each bit of
    its DQ at 625 ps a bit. The long tails mirror 1:10 by width (0.5 mA each, where the short ones
    gave 0.45 mA), and the pad attenuator draws 0.08 to 0.1 mA at the balanced input, none on a one
    and 0.17 to 0.26 mA on a zero.
  * Area. The drawn device area goes from about 1040 um2 to 1510 um2. The tails add 250 um2 of gate
    and the attenuators 290 um2 of MIM, while the boost bank's MIM shrinks by 210 um2.
  * Input load. The pad sees 5.2 kohm (tt) to VDD and a 0.14 pF capacitor into the gate node in place
    of the DQ device's gate. The IBIS file, whose dq and dq_odt pins include the equaliser's input,
    was written again (``make ibis`` at cf00f08). C_comp at tt moved from 1.462 to 1.477 pF for dq,
    and the ibis bench met every row with 0 differing values (``signoff sim signoff/slice.toml ibis
    --corner tt --out build/signoff/ibis_check`` at d15bcf4).
  * Faults. Both equaliser faults were written again for the new circuit. With the top boost switch
    open the boost at ss is 4.86 dB against the 6 dB floor, and with the bias diode drawn 150 um wide
    the train bench at ss gives read margins of -0.085 UI (``signoff sim`` of the ctle and train
    benches on a patched copy of cf00f08, development runs).

  The train bench on the circuit of 8d75eff (``signoff sim signoff/slice.toml train``, development
  runs, model filled from the schematic) still converged at ss and ff. Its read margins fell from
  0.339 and 0.345 UI to 0.330 and 0.309 UI at ss and from 0.313 and 0.316 UI to 0.253 and 0.267 UI
  at ff (left and right, against the CI run of 5d28fbe), and the gain from Vref to the equaliser
  output fell from -0.61 to -0.29 at ss. The lane was not run.

  The slicer bench at ss, which takes its common level from the equaliser, gave a common level of
  1.37 V, -9.2 to 10.5 mV of offset at 3 sigma and 259 to 268 ps clk-to-q (``signoff sim
  signoff/slice.toml slicer --corner ss``, development run).

Less attenuation for gain
  To win back gain, the gates were set at 0.6 of the way from VDD to their input, each divider
  built from five equal units (development runs of the ctle bench on 8d75eff with its attenuators
  changed, not committed). The DC gain rose from -10.75 to -9.15 dB at ss, but the large-signal part
  of the spread doubled to 2.3 ps, so the spread came to 5.76 ps at ss (6.49 dB of boost, tail change
  4.0 %), and the saturation margins at ss fell to 119 mV at VDDQ + 0.3 V and 109 mV at 0.55 V.
  The attenuators stay at one half.

Small-signal run lost at ff
  With the attenuated pair the 40 mVpp run left about 7 mV of differential output at ff, and the
  slicers' kickback moved the output by up to 3 mV after each clock edge. The crossing after the run
  of zeros came 177 ps before the input's and r5_linear_diff_ps read 188.8 ps (development run). The
  small run is now 80 mVpp at the pad, which is 40 mVpp at the gates as before.

StrongARM tail against mismatch
  A 9 um clocked tail gave 271 ps clk-to-q at ss at the new, higher common level, but spread it to
  251 to 331 ps over mismatch samples and raised the 3 sigma offset to 17.2 mV. The tail stays 6 um.

Missing operating-point vectors
  A ``let`` from a missing ``@device[...]`` vector keeps its old value without an error. The ctle
  bench writes a marker before each read and quits with an error when the vector is absent.

Boost bank switches too weak
  At 2 um the bank switches were 0.7 to 1.2 kohm, close to the branch values. They are 10 um for the
  resistors and 8 um for the capacitors.

Ladder settling
  A full-range step took 158 ns at ss through six series pass gates into 2 pF. Lvt pass gates of double
  width and 1.5 pF bring code 63 to 0 within half a step in 79.8 ns at ss (development deck with the
  equaliser at 50 uA and 15 fF of wire on vref, schematic).

Ladder range short
  154 equal units gave a 0.649 % step, so 63 steps spanned 40.9 % of VDDQ against the 41 % needed
  (51.95 % to 92.86 %). One unit is taken out, half at the VDDQ/2 end and half at the top, each half
  being two units in parallel so that every element is the same finger. The ladder now spans 51.96 % to
  93.14 % in steps of 0.654 % at tt, ss and ff (development op sweep of all 64 codes, schematic). Code 0
  sits only 0.04 % of VDDQ below 52 %, within about one sigma of the tap's mismatch as estimated from
  the kit's coefficients (not simulated).

Metastable slicer in the AC bench
  At ff the evaluating slicer's operating point sat at its metastable point and loaded the AC result.
  The ctle bench sets its latch nodes with ``.nodeset``.

Control-language redirection
  A ``>`` inside a ``let`` of a ``.control`` block is read as output redirection. The decks use ``gt``,
  ``ge``, ``lt`` and ``le``.

Equaliser peak far above Nyquist
  Swept to 5 GHz, the top code's gain peaked at 2206, 1773 and 2943 MHz at tt, ss and ff, with 4.77,
  6.61 and 3.15 dB at 800 MHz (ctle bench at a22dc25, development runs, schematic). The bank's zero
  sat near 700 MHz at ss, so the boost only began near Nyquist, and nothing rolled the gain off below
  the output poles of the loads with the slicers, drains and wire.

  Attempt 1 made the bank units 6 x 6 um (zero near 150 MHz at ss) and rolled the gain off with two
  anti-parallel 6 x 6 um MIMs between the outputs. It peaked at 773, 586 and 1068 MHz with 6.98, 7.22
  and 6.56 dB at 800 MHz, but the first-edge spread rose to 43.9, 67.0 and 24.9 ps, of which 23.0,
  26.6 and 17.0 ps were the large-signal part (ctle bench on that circuit, development runs). Through
  the 0.14 pF pad capacitor a full-swing edge reached the gate at once, the pair switched fully, and
  the source nodes ramped at the tails' current into the 0.64 pF bank. Doubling the tails with half
  loads and a bank scaled to keep the zero left that part at 22.1 ps, a 30 um pair at 26.3 ps, and a
  15 um or 8 um pair at 20.4 or 11.0 ps with 92 or 20 mV of saturation margin at 0.55 V. It was left
  out.

  Attempt 2 (5f2cfeb) kept the 6 x 6 um units and took the roll-off from the pad divider, whose
  capacitor became 4.5 x 4.5 um. In the run of ``.ci/run`` on a clean clone of 69478c2 the top code
  peaked at 791, 643 and 1031 MHz with 7.64, 8.24 and 7.15 dB at 800 MHz and every row held, but the
  logic bench failed 4 of its 34 cases against 3 in the run of 85b81d1, all in code_255_to_0 at tt:
  the model's whole eyes at the trained Vref code moved 6 to 10 delay codes later (1 to 74, 90 to 162
  and 179 to 252 against 81 to 156 and 169 to 245), so code 0 fell outside the first eye as code 255
  already lay outside the last. It was left out for that added failure (fc5dc9a).

  The roll-off is what delays the DQ's crossings. Development runs of the ctle bench on a grid of
  bank units (4 to 8 um) and pad capacitors (4 to 7 um) showed the peak and the delay moving
  together: where the peak stayed within its window at ff, the alternating pattern's crossings at tt
  came 18 to 21 ps later than on the circuit of 85b81d1 (mean of the earliest and latest, rise and
  fall), against 25 ps for attempt 2. With 6 um units and a 5.25 um pad capacitor the fault
  ctle_boost_switch_open left 6.14 dB at ss, so the boost row no longer caught a missing top
  capacitor; with 8 um units and a 6.5 um pad capacitor the model's pass map at tt (eye_tb on the
  train bench's fill) put the first eye at delay codes 1 to 69 at the trained Vref, again without
  code 0.

  The fix (ee4318a) uses 5.75 x 5.75 um units (0.51 pF at the top code, 1/(2 pi Rs Cs) at 185 MHz at
  ss) and a 5 x 5 um pad capacitor. In the run of ``.ci/run`` on a clean clone of ee4318a the top code
  peaks at 878, 730 and 1144 MHz with 7.58, 8.41 and 6.89 dB at 800 MHz, the open-switch fault, which
  left 5.68 dB at ss in a development run, is caught, and every row that held before holds at every corner. The logic bench
  fails 2 cases, both in code_255_to_0 at tt (code 255 outside the last eye; the whole eyes at Vref
  35 span 87 to 162 and 176 to 251, and code 0 lies in the first). margin_agreement_left at ss is
  0.0349 UI (0.0333 UI in the run of 85b81d1). The ss read eye is 0.766 UI against 0.891 UI and the
  ss transistor margins 0.201/0.221 UI against 0.269/0.278 UI, while those at ff grew. The
  crossing-delay difference of ``make review-r5`` is 26.4 ps at ss and 11.5 ps at ff, 22.8 and 6.1 ps
  of it the linear tail of the lower zero, and stays open as review_r5_delay.

  Side by side on one machine, the train bench at tt and ff took 384.0 and 462.9 CPU s of fill on
  the circuit of fc5dc9a and 384.6 and 468.7 CPU s on that of ee4318a, and the lane at tt 2977 and
  2991 CPU s (development runs), so the lower peak costs about 1 % of CPU.

Strobe path
-----------

Late divider clocks
  Divider clocks came about 345 ps after the strobe at tt, through two-inverter strobe buffers, a local
  clock inverter in every flop and two-stage output buffers. One inverter per strobe phase now clocks
  every flop, with single-stage output drivers.

Slow reset flop
  The asynchronous-reset flop had a NOR output with stacked pull-ups. It is an asynchronous-set flop
  with a NAND output, so the counter resets to 11.

Hidden hold failures
  The first margin sweep chose the best offset, which hid a one-bit shift of both halves. The sweep
  fixes the expected offset.

Receiver duty-cycle distortion
  DCD was -6 to -18 ps and grew with swing, because the cross-couples were too weak and the output
  pull-up too small. The cross-couples are as strong as their drivers, and the output stage is balanced
  at 2.5 times so that the duty does not move with the load.

Receiver tails in triode at ss
  The first stage's load drop pushed the second stage's common mode down to 0.95 V and its tails to
  0.16 V. Lvt input pairs, shorter load resistors and wider mirror units leave 0.26 V at ss.

Lane
----

ESD diodes stalled the lane
  With the kit's plain junction diodes on every pad the lane took 15 Newton iterations a time point
  and five times its present run time. The pads use the kit's ESD diode kinds, which carry their own
  series resistance, at the same junction area, and converge in about three iterations a point.

Sparse solver
  The default sparse solver spent most of a lane run factoring. The lane decks select KLU.

Tolerances
  At the default voltage and current tolerances the lane needed four times the Newton iterations. The
  lane decks use 100 uV, 1 nA and a relative tolerance of 0.2 %.

Operating point at ff
  At ff and -40 C the whole lane's operating point failed gmin stepping, source stepping and the
  transient fallback, while the write-path and strobe-path decks alone converged. Leakage at -40 C
  leaves the dynamic nodes of the back end with almost no DC path. A lane run whose operating point
  fails is run again with 1 Tohm from every node to ground, which moves no node by more than a few pA
  times its resistance.

Lane time limit
  The first CI run stopped the lane at the 40-minute limit of its bench while it shared eight cores with
  the other benches. The limit is 100 minutes, inside the 120 minutes of CI.

Lane first in the bench list
  Moving the lane bench to the head of the configuration's bench list left the ff lane starting 47
  minutes into the next run of ``.ci/run`` (commit 47c7e1e), against 32 minutes before. The runs appear
  to start in the order of the rows of the locked limits file, where the ff lane first serves
  prbs_corners, after the rows of the train bench, the delay bench's mismatch samples and the slicer
  samples, and the two new step decks of every training made that queue longer. The list is back in
  its first order.

Multiplier on a leg instance
  Collapsing the six legs of a driver into instances with ``m`` matched the separate legs at DC but made
  the pad edge 200 ps slower in transient. ngspice carries a parent's ``m`` into a kit subcircuit only
  when some line of the deck calls that subcircuit with ``m``, so the switches multiplied and every poly
  stayed single; the legmerge bench read 40 ps and 352 mV of difference. Every poly now carries
  ``m=1``, and the merged legs match separate ones to 0 ps and 0 mV at tt, ss and ff (legmerge bench,
  schematic), which a row of the configuration holds. The driver writes its legs as three instances
  (m=4, 2 and 6) and each strobe pin's termination as one (m=4).

Breakpoints of the bench sources
  In the 48-bit lane deck at tt, 74 % of the time points sat at the 7 ps cap and no point was rejected,
  so the cap sets the step. The rest came from breakpoints. Every corner of a PULSE or PWL source is a
  breakpoint, after which ngspice restarts at a tenth of the step and doubles it back, and the clocks,
  the strobe, the neighbours and the word sources put about 430 corners into 47 ns. The bench sources
  are now B sources that follow the same points with ``pwl(time, ...)``, which sets no breakpoint. The
  deck went from 8047 to 6759 time points and from 25476 to 22015 Newton iterations, and the timing
  decks that find the codes took 155 and 91 CPU seconds in place of 191 and 107. Against a reference
  run with the same sources, the step errors are 0.61, 0.78 and 1.19 ps (far pad, equaliser output,
  strobe) and 0.43 mV at the sampled equaliser output, where the breakpoints gave 0.46, 0.65 and
  0.99 ps and 0.59 mV. The function extrapolates its end segments, so each source holds its ends with
  a point one second away. With these sources a cap of 7.5 ps left the strobe 1.50 ps off and 8 ps
  left it 1.93 ps off, for 5 % and 10 % fewer iterations, so the cap stays at 7 ps.

Device bypass
  ``bypass=1`` cut the load time of the 48-bit deck by 12 % but left the strobe 4.6 ps and the
  equaliser output 2.9 ps off the reference, with 4.6 mV at the sampled output. A device is skipped
  while its terminal voltages move less than reltol times their value plus vntol, about 3.7 mV at the
  lane's reltol, so slow nodes of the equaliser and the delay line lag. The lane does not use bypass.

Looser relative tolerance
  With the step held by the cap, reltol mainly sets the Newton iterations. 5e-3 in place of 2e-3 cut
  them by 2.5 % and left the step errors unchanged, which is inside the spread of CPU time between
  runs on a shared machine, so the lane keeps 2e-3.

Gear integration
  ``method=gear`` at the same cap took 1 % more Newton iterations and 13 rejected points, and left the
  strobe 5.2 ps, the equaliser output 3.2 ps and the far pad 2.1 ps off the reference. The second-order
  Gear formula carries about three times the truncation error of the trapezoidal rule at one step, and
  the cap, not the error estimate, sets the step here. The lane stays on the trapezoidal rule.

Operating point of the lane
  The lane's operating point takes about 1500 Newton iterations of dynamic gmin stepping, because
  direct Newton fails with the channels in the deck (62 iterations without them). That is 4 % of the
  48-bit deck and under 1 % of a CI lane run. ``rshunt=1e12`` did not let direct Newton converge and
  left the transient unchanged, so the lane keeps it only for the operating-point retry.

Strobe delay line
-----------------

Line stuck at 0 V
  Past the hundredth token of an instance line ngspice puts braces around any token that names a
  parameter, so the supply net ``vdd`` on the 261-node instance became ``{vdd}``. The delay bench's
  supply net is called ``supply``, and the lane connects the line to ``vdd_f``. A parent must never
  connect this cell to a net named like a parameter.

MIM units
  With MIM units the step at ss was about three times the step at ff, because the capacitor spread
  adds to the drive spread, so 13 ps at ss and 4.9 ps at ff could not both hold. The units are the
  gate capacitance of lvt nfets.

Capacitor with a switch to vss
  The off unit's floating plate went below vss and the switch conducted backwards. At ss and code 0
  each inverter took about 200 ps and the pulse died by stage 8. No unit has a floating plate.

Switch between node and capacitor
  The capacitor node kept a history (the full-code pulse died in pair 4 after the first edge from DC),
  and two devices a unit doubled the run time. Each unit is one lvt nfet whose gate is its select line
  and whose source and drain sit on the stage node.

Transient per code
  About 700 time points a code at ss made one bench run take about 30 minutes. The bench now runs one
  transient at the strobe rate with one code a strobe period, and fails if a select edge lands while
  its node moves.

Wrong operating point with bypass
  ``bypass=1`` together with KLU settled the input at 0.87 V without an error. Neither the delay bench
  nor the lane uses bypass.

Duty cycle moving with code
  The duty cycle moved about 20 ps across codes, because the first loaded stage saw the receiver's sharp
  edge and the output split saw the last pair change. A fixed-load input pair, an unloaded output pair
  and trimmed pfets on the head and tail pairs leave 6 to 9 ps.

Pulse collapse at full code
  An early sizing loaded each node more than its inverter could drive at ss. Units are sized for about
  9 ps at ss with 1 um and 3 um inverters.

Select lines pulled by the units
  Each unit's channel couples its node's edges into its select line, and a weak driver lets the line
  follow, which lowers the unit's load. A minimum output stage with 15 fF of wire cut the code-255
  delay at ff by 92 ps (development runs, ideal lines as reference). The select lines are driven by the
  output stage of a dfxtp_4 flop, which leaves 19 ps, and that remainder is in every delay figure.

Late select edges at ss
  With the drivers in the delay bench the ss step rose to 14.3 ps, with 3.6 and 14 ps steps alternating
  near the pair boundaries. A driver takes about 70 ps, so each select edge ended just as the node's
  next edge began. The bench's code sources now switch 70 ps earlier, and the ss step is 12.3 ps.

Delay bench run time
  The 512 driver devices tripled the device evaluation of a delay run. KLU brought the tt run from 17.3
  to 11.0 CPU minutes. The lane takes the bench's body for its delay table with the supply steps
  switched off.

Supply sensitivity and the select level
  With the select lines held at a fixed level, code 255 moved 5.0 ps/mV at tt. Driven lines follow VDD
  and give 3.6 ps/mV, which is the figure the bench prints.

Compressed pulses after a code jump
  With every select line falling together from code 255 to 0 at ss while edges are in the line, the next
  eight output edges leave 281 to 364 ps apart instead of 625 ps (development run of the line alone).
  No edge was lost in that run. The line is unchanged; the rule belongs to read_train, which must hold
  the dividers in reset during every code change.

Bit errors behind an open eye
  The first whole lane at tt compared 505 bits with 200 errors, and ss gave 190 errors in 491 bits,
  although the eye at the equaliser output was 0.75 UI wide at tt and 0.73 UI at ss. The circuits were
  right and the comparison was wrong. The received record starts after the settling time, so its first
  bit is sent bit 31 to 38, while the alignment only tried records that lag the sent stream. The best
  wrong offset then scored about 40 % errors. The alignment now searches an offset of either sign and
  picks the lowest error ratio, and its tests cover a record that starts early, one that starts late
  and two offsets with unequal errors in both orders.

Neighbour terminations in the energy
  The far-end 60 ohm terminations of the two neighbouring lines returned to the far VDDQ rail that the
  energy integrates, and drew 35 of its 71 mA at the operating point (about 19 pJ/b). The neighbours
  are other slices, so their terminations now return to a bench supply that is not measured.

Sampling phase from an idle stretch
  The strobe delay code took the eye centre from the first 40 PRBS15 bits, which are mostly the long
  runs of zeros after the seed and hold six transitions. The timing deck now sends 48 bits from bit 640,
  a busy stretch with 18 transitions after the settling time.

Time step of the strobe path
  Against a reference run at 5 ps and reltol 1e-4, a 10 ps maximum step left the strobe output 3.7 ps
  off (strobe-path development runs at tt), while the pad and the equaliser output stayed within 1.3 ps.
  A tighter reltol did not help, 8 ps gave 2.0 ps and 7 ps gave 1.2 ps. The lane runs at 7 ps, and the
  whole lane at tt then stays within 1.2 ps of the reference at the strobe (``make lane-step``).

Energy measurement
  The first lane runs stopped in the energy measurement, which takes a whole number of bits, because the
  window was given as a fraction of a UI. The window is now a whole number of UI from the settling time.

Logic
-----

Stuck ZQ comparator read as a good code
  With the comparator output held at 0 or at 1, the two swapped searches of a leg saturated at
  opposite ends (0 and 63). No end was shared, so nothing was flagged, and the average set both codes
  to 32 (zq_cal unit bench, both stuck levels). zq_cal now repeats the pair of searches when their
  codes differ by more than 32. A 20 mV offset spreads them by about 11 codes at the smallest ss step
  (3.7 mV a code), so only a broken comparator repeats, and a stuck one ends in the time-out.

Latch check blind to always_comb
  An incomplete ``always_comb`` reaches Yosys through read_slang as a combinational loop, not as a
  latch cell, so a search for latch cells after ``proc`` passed it. The synthesis test now also runs
  ``check -assert`` after ``proc`` and after ``synth``, and one incomplete block of each kind
  (``always_comb`` and ``always @*``) must fail it.

PRBS logic slow in Icarus
  The first generator and checker stepped sixteen bits in a loop inside a function. On a loopback
  bench of byte_phy, 20 us of simulated time took 7.8 s of CPU, against 2.0 s with the PRBS logic
  taken out. Each tap length is now written as vector equations on the last 31 bits, in blocks no
  longer than the tap, and the same run takes 2.6 s.

ZQ comparator clocked one cycle early at the pins
  byte_tb counted 22 failed checks on every bring-up at tt and ff: zq_clk rose 150 ns after a code
  change at byte_phy's pins, against the 160 ns that the replica needs. zq_cal waits 16 cycles from its
  own change, but the code registers put the codes on the pins one cycle later. byte_phy now sets
  zq_cal's settling count to 18 cycles, and the checks pass (byte_tb at tt and ss, model).

Training converged on a crossing at ss
  The model's eye at ss leaves a failing zone of about 55 ps between two eyes, and a coarse scan of every
  8th delay code (71 ps at 8.8 ps a code) stepped over it on some Vref rows. The scan then saw one passing
  region about two UI wide, took its centre on a crossing and failed alignment (byte_tb at ss, model). The
  coarse grid is now every 4th delay code and every 8th Vref code, which keeps 512 points and 180 us of
  training, and ss converges with no PRBS error.

Model
-----

Keys of values.txt in a case statement
  Icarus stopped in the parameter reader with "%cmp/u operand width mismatch" at a ``case`` on the
  key strings of values.txt. The reader now looks the key up in a list of names with ``==``.

Bring-up too slow on the model
  The first byte bring-up on the synthetic parameters took 180 s of CPU for 169 us of model time.
  Every channel evaluated its level at every strobe edge, also while the dividers were held through
  the whole ZQ calibration, every DQ rebuilt its own ISI tables after each code change, and a
  part-select with a variable base for each group cost more than the table lookups. The channels now
  evaluate only while div_rst is low, the byte shares one set of tables because all DQ sample at the
  same fraction of a bit, and one shift lines up the bits of the three streams. The same bring-up then
  took 66 s. Training comes back to the same delay codes on every vref row, so the tables are now kept
  for each sampling fraction, and a bring-up on the tt parameters with the current logic takes 28 s of
  CPU for 180 us of model time.

Equaliser gain to Vref at the zero level
  The first parameter files gave a gain from Vref to the equaliser output of -0.25 at tt and -0.40 at ss.
  The operating point held the pad at its zero level, where the DQ side of the pair is starved, so the
  whole ladder moved the output by about 90 mV against an eye of about 500 mVpp and every Vref code
  passed. The gain is now taken with the pad between its two levels, where the slicer decides, and reads
  -0.60 at tt, -0.61 at ss and -0.64 at ff (train bench, schematic). The eye at the chosen delay is
  still taller than the ladder's reach, so training passes every Vref code there and sets the middle of
  that range (training trace at ss).

Step responses simulated twice
  The channel decks ran first at the codes nearest 240 ohm and again at the codes that ZQ calibration
  found on the model, which differed by one code on the pull-down leg at every corner and by one on the
  pull-up leg at ss. The successive approximation settles on the highest code whose leg is still at or
  above its target, 240 ohm for the pull-up and the replica pull-up for the pull-down, so the first
  pass now starts at those codes (31 and 30 at tt, 50 and 52 at ss, 15 and 13 at ff, the codes found).

Model's read eye wider than the transistors'
  The model gives a read eye of 0.9375 UI at every corner. The transistor lane at the trained codes gave
  0.797 UI at tt (signoff sim of the lane, 17.6 %), 0.891 UI at ss and 0.719 UI at ff (development runs
  of 216 bits, 5.3 % and 30 %), against at most 20 %. So the model's crossings spread over 0.06 UI while
  the transistors' spread over 0.11 to 0.28 UI. Training placed Vref at codes 34, 32 and 37, and the
  first lane's eye at code 29 was 0.844 UI at tt and 0.813 UI at ff, so the transistors' eye narrows as
  Vref rises while the model's does not move. Operating points of the far end at tt show why the model
  can't follow: over Vref codes 20 to 40 the equaliser output moves by -0.26 V/V with the pad at its zero
  level and by -0.40 V/V at its one level, while the model moves its whole output by the -0.60 V/V
  taken with the pad between the levels, and a single rising step stands for both edges. The next
  attempt takes rising and falling step responses and the zero and one levels against Vref code from
  the block simulations. The row stands in the open items.

Model's read eye, second attempt: both edges against Vref
  In the ff lane of the CI run of b767239 (Vref code 37, schematic) the falling edges crossed the threshold 0.15 UI ahead of the
  rising ones on average and the rising crossings spread over 0.17 UI, against 0.03 and 0.05 UI in the
  model. Development runs at ff at the same driver codes (pull-up 15, pull-down 13) took a rising and a
  falling step of the write-path deck at Vref codes 29 and 37. Summed as edges on the lane's first 216
  bits (a Python development script), the two steps
  at code 37 gave a closed eye: their even half, (rise + fall) / 2, carries the slow settling after
  each edge, which in a sum over every transition drifts by some 100 mV. Kept to one bit after the
  rising edge's crossing and faded over the next, it gave 0.75 UI (0.734 UI over 648 bits) against the
  transistors' 0.703 to 0.719 UI in the three lane runs of that CI run; the rising step alone gave
  0.922 UI. The steps of code 29 moved to code 37 by the levels of an operating-point table still gave
  0.875 UI, so the edges must be taken near the trained code, and training needs them at every code.
  A full write-path deck per code would cost two minutes of CPU each; the step at the far pad does
  not depend on Vref, so the pad's recorded rising and falling steps are replayed into one equaliser
  per edge and code. With a vref_ladder instance on each, 20 replicas had not finished after 5
  minutes of CPU; with a source at the ladder's own voltage they took 88 s, and the replayed step stayed within 3.4 mV of the whole
  deck's at codes 29 and 37 (0.6 mV with the ladder). The model now reads the two edges at Vref codes
  0, 8 .. 56 and 63 and interpolates between them; on the development run's ff parameters, eye_tb gives
  0.891, 0.828, 0.734 and 0.563 UI at codes 29, 33, 37 and 45, the same as the Python sum.
  With the eye of the model now closing as Vref rises, training chose codes 33, 32 and 33 at tt, ss and
  ff (34, 32 and 37 before), and the lane bench (signoff sim at each corner, schematic and model) gave
  the transistors 0.813, 0.859 and 0.781 UI against the model's 0.875, 0.906 and 0.828 UI, errors of
  7.7, 5.5 and 6.0 %, with no bit error in 552, 552 and 531 bits. The CI run of commit 47c7e1e gave
  the same codes and figures.

Neighbours' crosstalk where the DQ crosses
  The model took each neighbour's response from the rising step deck with the DQ held at its zero
  level, and placed it on the neighbour's own reference time. The byte's other DQs launch with this
  one, about 212 ps before the reference time at tt (``dq_launch_ps``), so the model's crosstalk came
  0.34 UI after the DQ's own edge. The equaliser's gain at the zero level need not be its gain where
  the DQ's edges are decided either. The rising deck now keeps only each neighbour's crosstalk at the
  far pad, which the channel and the terminations carry linearly (14 mV peak at tt). The replay adds
  it to the DQ's own rising and falling far-pad steps, launched at ``dq_launch_ps``, and drives each
  sum into an equaliser at the step deck's Vref code beside one driven by the same step alone. Their
  difference is the neighbour's response at the DQ's crossing. The model takes the mean over the
  two DQ edges, because both are equally common. The lane and the write path step their neighbours
  at the DQ's launch time too.

  With the attenuated pair of the equaliser the operating point matters little. At tt the peaks are
  7.23 and 7.55 mV for the two neighbours at the crossing against 7.38 and 7.58 mV at the zero level,
  and the rising and falling DQ edges give 7.42 and 7.11 mV for the first neighbour
  (``python3 -m train.params tt`` at 2aa8e44, development run, schematic). The response's peak now
  comes 1590 ps after the reference time, against 1805 ps before. The six added equalisers cost
  more than a third of the replay's CPU, and the next entry's slicer load and longer lead add the
  rest: 69 s against 41 s at tt for the replay alone on the same step decks, side by side (development
  runs at 61777d3 and 81e9fde). Nothing else in CI was cut to make up for it.

Equaliser loaded by idle slicers in the step decks
  The model's crossings came early. Over the 504 bits of the lane at tt (``signoff sim`` at 81e9fde,
  development run, schematic and model), the model crossed 0 mV 25 ps ahead of the transistors on
  average, 29 ps on rising edges and 22 ps on falling ones, at every bit position of the word and
  after every run length. Its slicer instants were within 4 and 7 ps of the transistors', so the
  model's left margin came out 0.044 UI too wide and its right margin 0.017 UI too narrow. The step
  decks and the replay held both slicers' clocks low, so both StrongARMs sat in reset with their
  input pairs off. In the lane one of the two is always evaluating, with its input pair in triode,
  and that loads the equaliser's outputs more. At Vref code 35 the rising deck crossed 0 mV 1286 ps
  after the reference time with both slicers in reset, 1307 ps with one of them evaluating, and
  1320 ps with the strobe running at delay code 111 (development runs at tt, schematic). The
  step decks now hold one clock low and raise the other 100 ps into the run, and the replay does the
  same. Held high from the start, the clock left the replay's level moving by 5.7 mV at tt and 7.5 mV
  at ss before the step, because the StrongARM's operating point can sit near its metastable point.
  The replay's lead grew from 1.75 to 2.75 ns, so that its quiet window starts 1.15 ns after the clock.

  The first CI run with this change (``.ci/run`` on a clean clone of ddbcd5a) failed on the fault
  ctle_bias_diode_wide: with the bias diode as wide as a tail, the equaliser recovers slowly from the
  evaluating slicer's start, and the rising deck's level before the first neighbour's step moved by
  5.8 mV at tt, so the train bench gave no margin at all. The neighbours' own columns at the zero level
  are no longer read by the model, so the rising deck now gives the DQ's column alone, and the
  replay's later quiet window leaves the slower equaliser settled. Moving the first neighbour's step from bit 2 to
  bit 3 instead cured the fault's deck, but then the first neighbour's own column at tt and ff drifted
  by 1.2 and 1.4 mV past its shortened record, against 1.0 mV (train bench at c1b0e52, development
  runs), so the steps went back to bits 2 and 13. Thinning the replayed pads to the points a straight
  line needs within 20 uV did not cut the replay's CPU (73 s against 69 s side by side at tt), and was
  dropped.

Margins without the aperture and the strobe's duty
  The margins took off only the DQ skew and Q times the random jitter. The model's slicer has no
  aperture, and its delay line moved both strobe edges by the mean of the rise and fall columns, so
  the line's duty movement across codes was missing from the model while the transistor lane had
  it in its own strobe_out and strobe_outb crossings. The fill now writes delay.txt with the rise
  and the fall column. A rising edge at the line's input leaves by the rise column (strobe_out
  rising) and a falling one by the fall column (strobe_outb rising). The receiver model places both
  phases against the columns at code 0, so at that code the strobe still rises at the strobe deck's
  ``strobe_rise_ps`` and ``strobe_riseb_ps``. The logic bench's pass map moves the odd slicer by the
  fall column as well. The budget also takes the plan's 15 ps of slicer aperture and setup spread
  and 5 ps for half the receiver's duty-cycle distortion off every side, for the model and the
  transistors alike, since neither has an aperture or the receiver's mismatch. Both benches print
  them as ``aperture_ui`` and ``receiver_duty_ui`` (0.024 and 0.008 UI).

  On the train bench at ss (``signoff sim`` at bbc4dc9, development run, model) training went to
  Vref code 36 and delay code 67, and the margins came to 0.277 and 0.271 UI against 0.330 and 0.309
  UI in CI's run of 5f7e475. On the same fill with both columns set to their mean, the former model
  trained to CI's codes 34 and 68 and gave CI's margins. At those codes the line's duty costs 0.006
  UI a side, the two new terms 0.032 UI, and the new codes a further 0.015 UI on the left. At code 67
  the odd instant sits 9.0 ps later against the even one than at code 0. The receiver's mismatch
  (13 ps one sigma) is more than the 10 ps that the plan's 5 ps half allows, so dqs_receiver_dcd
  stays open.

Crossed corners
---------------

The entries below come from ``make crossed`` (ss_cold is ss at 1.71 V and -40 C with low resistors
and capacitors, ff_hot is ff at 1.71 V and 125 C with high ones), one run a bench without mismatch.

Equaliser boost at the crossed corners
  The top code gave 4.25 dB at ss_cold and 5.89 dB at ff_hot (ctle bench, schematic). The row holds at
  ss alone. The boost follows the resistor corner and the temperature, as ff (-40 C, low resistors)
  already showed with 4.14 dB. No change was made. The attenuated pair of 8d75eff gives 3.63 dB at
  ss_cold and 5.85 dB at ff_hot, with first-edge spreads of 1.07 and 3.25 ps (development runs).

Equaliser DQ device in triode at ff_hot
  With the pad at VDDQ + 0.3 V the DQ device's VDS was 23 mV below its VDSAT at ff_hot (ctle bench,
  and a copy of its operating-point loop that printed each device). At ss, with the same temperature
  and resistors, it keeps 73 mV, so the lower ff threshold, which lifts the source node under a 2.01 V
  gate, takes the rest. The tails and the reference device stay saturated. With the attenuated pair
  of 8d75eff the DQ device keeps 121 mV at ff_hot (``signoff sim benches/records.toml ctle --corner
  ff_hot --samples 0``, development run). The record was not taken again.

Slicer memory at ss_cold
  With 5 mV over the searched offset q never rose after the second clock edge at ss_cold, so the bench
  reported no clk-to-q. In copies of the deck q rose 265 ps after the clock at 10 mV and stayed low at
  5 mV, with the latch resolving the wrong way. The 1.5 um reset pfets left dp at 0.78 V 300 ps into
  the reset phase, and dp and dn still about 100 mV below VDD 50 ps before its end, 4 to 21 mV apart
  depending on the previous decision. The offset search reads a decision that follows one on the same
  input, so it did not see this memory. The dp and dn reset pfets are now 3 um. The bench then gives
  271 ps at ss_cold, and at ss 274 ps with 266 to 276 ps over 20 fixed-seed samples (offset -13.4 to
  15.0 mV at 3 sigma). The lane at tt then compared 546 bits with no error and a 0.844 UI read eye.

ZQ replica
----------

Kickback of the comparator's input pair
  The first replica fed the StrongARM's gates through two transmission gates (about 3 kohm) with only
  5 fF of wire on each input. At tt (schematic, no mismatch) every evaluation pulled both inputs down by
  about 190 mV, and the pin side, behind 120 ohm, recovered faster than the side of the 2.5 kohm ladder
  tap. During the evaluation the difference between the inputs swung by more than 10 mV against a DC
  difference of 2 mV, and with a comparator clock of 10 ns or of 160 ns the decisions were not monotonic
  in the pin voltage, so a first offset search gave a meaningless trip point. Each input now carries 1 pF of MIM,
  which leaves a common-mode step of about 20 mV and a differential input within 0.2 mV of its DC value
  until the latch regenerates. The offset search clocks the comparator every 160 ns, the logic's settling
  count, and finds the trip point within 0.15 mV of the tap for both swap settings. The parameter files
  carry that remainder in ``vhalf_v``, the level that the sensed node must cross once the offset is taken
  out.

Launch ahead of the reference time
  The near pad crosses its midpoint 0.21 ns before the reference time of its bit at tt, because the
  last serializer stage passes an even bit while ck800 is low. The launch measurement first looked for
  the crossing only from 0.2 ns before the reference time and found none. The crossing search now
  starts two bits before the step, where the averaging window of the zero levels ends.

ZQ comparator checks and overrides
----------------------------------

Comparator that ignores its input accepted
  With the old zq_cal, a comparator whose output flipped at every firing ended with both codes at 32,
  no flag and no time-out after 486 cycles, and one that decided at random was accepted in 60 of 60
  seeds (zq_cal unit bench copied with a settling count of 18, as byte_phy sets it). Repeating a pair
  of searches until two landed within 32 codes let any comparator through in the end. zq_cal now fires
  twice at the code of each search and twice at the next code, and flags a comparator fault when a
  pair of decisions does not repeat or the code is not kept with the next one rejected, or when the
  swapped searches of a leg differ by more than 14 codes. In the same copied bench the flipping,
  stuck and clk100-toggling comparators end with the fault after 207 to 407 cycles, random decisions
  are flagged in 60 of 60 seeds, and a good comparator takes 807 cycles instead of 486. On the model
  (byte_tb in ZQ mode on tt, ss and ff parameter files made from commit 6df2eee) the codes found at
  240 ohm with 0 and with ±20 mV of added offset are the same as before, and 120 and 480 ohm still end
  out of range, with and without ±20 mV. The widest spread of a swapped pair with ±20 mV was 12 codes
  at ss (9 at tt, 7 at ff). The full bring-up at tt on the same files took 183.1 us of model time
  against 179.7 us before.

Pull-up override read as a resistor out of range
  A pull-up override written during the bring-up hold held the replica at the override code, so both
  swapped searches saturated and bring-up ended FAILED with STATUS 0xA00C (a copy of the byte loopback
  bench with the write added, old RTL). zq_cal now takes the override enables at its start, skips the
  search of an overridden leg and reports it in STATUS bits 17 and 18. The same copy now trains and
  ends with STATUS 0x28002, and the PU word reads the code found beside the override. Two more faults
  of the status were found by reading the RTL, not by a run of the old logic. The code words returned
  the driven code, which hid the code found under an override, so they now return the code found. Bit
  7 came straight from the aligner, which holds its fail flag until it starts again, so a new run
  showed the last run's failure. bringup now takes the flag only from an alignment started in the
  current run and clears it when a run starts (bringup unit bench, case align_restart).

Comparator kind as a string in the unit bench
  The first run of the new zq_cal unit bench flagged a fault on the good comparator, because its
  comparator never changed. Icarus compiled the ``case`` on a string plusarg into a width mismatch at
  run time and took no branch. The bench now turns the name into an index at the start and switches
  on that.

Read training
-------------

Whole eye dropped at byte_phy's strides
  The unit bench ran read_train at a Vref stride of 4 and a delay stride of 8, while byte_phy used 8
  and 4. At byte_phy's strides the strobe phase sweep failed at step 4 of the 48-code UI and at steps 5
  and 6 of the 125-code UI. The coarse row at Vref 28 held a region with failing codes on both sides,
  but at the final Vref of 30 the same eye reached past code 0, so the low edge search still passed at
  code 0 and training gave up. The strides are now read_train's parameter defaults, which byte_phy and
  the unit bench both take. When a delay edge at the final Vref still passes at code 0 or 255, one
  coarse delay row is scanned again at that Vref and its widest bounded region is taken. Every step of
  both sweeps now passes (read_train unit bench).

Vref at the middle of the ladder
  On a synthetic pass map whose delay window is widest at Vref 23 and where every Vref code passes at
  the centre delay, training returned Vref 32 (read_train unit bench at byte_phy's strides). With no
  failing code on either side, the centre of the vertical range is only the centre of the ladder. Vref
  now moves from the best coarse row to the code with the widest delay window, in steps of 4, 2 and 1
  codes. The same map trains Vref 23, and maps widest at 41 and 45 train 41 and 45.

Vertical centre narrower than its neighbours
  The first version of that change kept the centre of the vertical range whenever both of its edges
  failed inside the ladder. On the tt model (parameter folders made by main, byte_tb at 240 ohm) the
  range at delay 168 ran from 5 to 59, so Vref stayed at 32 with a delay window of 81 codes, while the
  window at code 30 is 84 codes. The vertical centre is now only the starting code of the same steps,
  which stop on it when no neighbour is strictly wider, as on a box-shaped region. Vref then trains to
  30 at tt and 29 at ff (98 codes against 91 at code 33).

Unit bench over its point count
  Climbing from the vertical centre as well took the centred diamond of the unit bench to 612 points
  against its bound of 600. Most points went into the upper edges of trials that were narrower than the
  base window. The upper search of a trial now starts at the code where the trial would first be wider,
  its lower edge plus the base window's width plus one. A failing code there ends the trial at once.
  The diamond then takes 580 points and 16913 cycles.

Threshold start left set for the next trial
  The flag that starts a trial's upper search at its threshold code was cleared only when a lower edge
  was found, and it was read in every phase. A trial whose lower seed failed was then taken as no wider
  than the base window whenever the trial before it had passed its threshold. On a map whose window at
  Vref 21 alone runs from 100 to 190, above the lower edge of 95 at every other code, training returned
  Vref 20 and delay 130 instead of 21 and 145 (read_train unit bench). The flag is now read in the upper
  search only, and that map is a unit-bench case.

Two alignments with the override set before training
  With the delay override set before the first run, read_train applied it through a hold and a word
  alignment before training started, because the driven code differed from the request. The unit bench
  counted two alignments where one was expected. Before the first run the dividers are still held in
  reset, so the code now moves at once in that case, and the hold and alignment are used only when the
  dividers run.

Model fill
----------

Fill cost
  A fill of the model at one corner took 1600, 1567 and 2092 CPU seconds at tt, ss and ff in the
  params runs of 7444963 (``python3 -m train.params``, schematic, on a loaded machine, with the legs,
  ladder and far pad levels counted by wall time). The delay sweep
  took 576, 550 and 812 s of that, the ZQ offset search 354 to 413 s, the four step decks 397 to
  502 s, the strobe deck 103 to 134 s and the replay 89 to 105 s. CI makes nine fills, so we cut the
  two largest parts and the idle start of the step decks:

  * The delay table is built from the line's structure (next entry). The fill runs the delay bench's
    deck with ``delay_structure`` set, which keeps the supply steps and four short arrival runs and
    skips the 256-code sweep and its quiet-select-edge check.
  * The ZQ offset search fires the comparator once from its operating point at each of ten steps over
    a ±75 mV bracket of the return level, about 0.07 mV at the pin. One more run at the first trip
    point fires it again after the logic's 160 ns, and the fill fails if the comparator's input
    difference is then more than 0.05 mV from its operating point, or if a search ends against its
    bracket.
  * The step decks step at bit 8 instead of bit 16. Their level before the step was flat to 0.01 mV
    from 0.5 ns on at tt and ss, and the fill now fails if it moves by more than 1 mV.
  * The train bench prints ``fill_cpu_seconds``, the sum over every simulation of the fill including a
    second pass of the channel decks, and a ``fill_cpu`` line for each simulation.

  The train bench (``signoff sim signoff/slice.toml train``, schematic) then gave these fills:

  .. list-table::
     :header-rows: 1

     * - Corner
       - Commit
       - fill_cpu_seconds
       - Delay deck (s)
       - ZQ offset (s)
       - Step decks, strobe and replay (s)
     * - tt
       - 73f0971
       - 713
       - 92
       - 37
       - 542
     * - ss
       - 73f0971
       - 612
       - 97
       - 36
       - 442
     * - ff
       - 73f0971
       - 1060
       - 126
       - 81
       - 745

  The ff fill misses the 720 s wanted, because its channel decks alone took 745 s and its smaller decks
  (levels, gain, slicer, legs) another 108 s. The channel decks cannot stop early (below), so ff stays
  over until those decks get cheaper. The same deck's CPU time moved by up to 20 % with the machine's
  load (the tt strobe deck took 115 to 134 s in three runs, and the whole tt fill 704 s at bc112e7), so a
  fill near 720 s can land on either side.

  No fill ran its channel decks twice, because the codes that calibration should find were the codes
  found at every corner. Calibration on the model can't run before the channel decks, because byte_tb
  loads every parameter file, the channel's included, in its zq mode too.

Delay table from the all-on and all-off arrivals
  The first structural table took each stage's delay linearly between its all-off and all-on values,
  by the units on its own node. Against the sweep of the same tt run it was 17 ps low on rising and
  24 ps low on falling edges for most codes, and close only near codes 0 and 255. A loaded node also
  slows its edge into the next stage, so the stage after the last filled node was given none of the
  delay of its loaded input. The deck now also runs with only the even units on and with only the odd
  units on. These load the a nodes or the b nodes alone and give each stage its own part, and the rest
  of its all-on step is given to its input. This left the mean table within 2.85 ps of the sweep at tt
  and 2.51 ps at ss (``make delay-structure``), against 2 ps wanted. A bilinear split that also took a
  product term from the four states did worse (6.5 and 7.9 ps), because a loaded node reaches two
  stages ahead (the tail moved 3.5 ps with only the a nodes loaded).
  The paired and straddled states replaced the even and odd ones later, because the even and odd
  states lost the strobe at ss_cold (Load states that keep the strobe's duty, below).

Delay table against the sweep at every code
  The 2 ps is not met, and the records show why a smooth table can't meet it. The sweep's steps
  between codes scatter from 3.4 to 11.0 ps on rising edges at tt for a mean of 7.0 ps, and from 5.1 to
  9.2 ps for the mean of the two edges. The best least-squares table with one step for each node's
  units misses the sweep itself by 2.50 ps (mean) at tt and 2.24 ps at ss, and the sweep's own values
  at every eighth code with the codes between taken linearly miss it by 2.29 and 2.51 ps. Rise and fall alone miss by 5.3 to 6.6 ps with opposite signs, so the structure moves about
  3 ps between the two edges while their mean holds. The fill uses only the mean. Runs at every eighth
  code would be 33 transients of about 8 ns against the sweep's 320 ns, most of the sweep's cost, and
  would still miss, so we kept the structure. The sweep's figures at tt were the same with two and with
  four arrival states (11.024 ps fine step, 1790.4 ps span), and its supply figures match those of the
  unchanged deck in the params run (2.1158 and 3.641 ps/mV).

Step and strobe decks do not settle early
  We meant to stop the step, strobe and replay decks once their waves settled, and to hold the last
  rows of the step table at the settled level. At tt the DQ's rising step at the equaliser output still
  moved 1.5 mV in the last strobe period before 12.8 ns, and the far pad 3.9 mV, so no deck can stop
  before the table's last row at a 1 mV tolerance. The step decks now end 20 ps after that row. The
  rising edges of strobe_out still moved by 12 ps between 12 and 27 ns at tt and ss (about 0.1 ps a
  period at the end), so the strobe deck keeps the lane's full stimulus and the phase stays a mean over
  that drift. The tail check stays in ``settled_column`` for a step deck that stops early.

ZQ offset search from one firing
  The old search took the second of two firings 160 ns apart in each step. In a development run at tt
  the comparator's input difference was back within 0.015 mV of its operating point after 160 ns, so a
  single firing from the operating point decides the same. At tt the new search gave an offset of
  0.00 mV and a reference of 0.899992 V, against -0.29 mV and 0.900029 V from the old one. The two swap
  settings of the old search ended 0.59 mV apart at the pin, two of its final steps, where the new one
  ends both at the same level, so the old offset carried about 0.3 mV of its own resolution. At ss and
  ff the reference moved by 0.04 and 0.07 mV and the offset by at most 0.04 mV (train bench against
  the params runs). The new
  search took 37 CPU s in the train bench at tt, against 354 s, with a recovery run at both swap
  settings. One recovery run now serves both, because the swap only exchanges the comparator's inputs.

Logic bench
-----------

The entries below come from runs of the logic bench's 34 cases on the model parameter files of main at
commit 6df2eee (tt, ss and ff, model), outside CI, with the logic of that commit and with the logic of
commit 5150a65.

Vref away from the widest delay window
  With the logic of 6df2eee, training gave Vref code 33 at tt and ff. The bench's pass map gives that
  code a delay window of 78 codes at tt and 89 codes at ff, against 83 codes at code 29 and 97 codes
  at code 30, which is 35 ps and 45 ps of window given away. corner_tt, corner_ff, code_255_to_0 and all
  16 strobe_phase runs failed the Vref check, while ss passed with code 32 (63 codes, the widest).
  Training took the centre of the vertical window at its chosen delay, which is bounded inside the
  ladder at tt and ff (codes 10 to 55 at delay 180 at ff) but does not sit where the delay window is
  widest. The logic of 5150a65 climbs to the widest window from there and trains 29 at tt and ff.

Vref climb stopped by an eye at the end of the line
  With the logic of 5150a65 the fourth strobe phase at ff (117 ps) still trained Vref 33, a window of
  89 codes against 96 at code 28. The eye that training chose spans codes 1 to 89 at Vref 33, and at
  codes 29 to 32 the same eye passes at code 0, so the climb takes those windows for cut ones and stops.
  The whole eye one UI later is 96 codes wide at code 28. The climb now rescans a coarse row at such a
  trial (the note "Vref climb past a trial cut by the end of the line" below), and the case passes.

Delay override with the dividers running
  In code_255_to_0 with the logic of 6df2eee, the override to code 255 moved the line with the
  dividers running, and none of the 64 bytes checked at code 255 matched a byte sent, while ``done``
  and ``rx_valid`` stayed high. regs drove the written code straight to the line, with no hold, flush
  or alignment. The bytes at code 0 happened to come back whole, 9 words late as before. With the
  logic of 5150a65, which takes the write through read_train's hold and alignment, both windows were
  whole at 9 words.

ZQ codes with 20 mV of added offset
  With both codes held within one of the 0 mV codes, the offset cases failed at tt: pull-up 32 and
  pull-down 32 against 31 and 30, for either sign. The pull-down search compares against a replica
  pull-up at the pull-up code found, and one pull-up code (241.2 to 238.8 ohm at tt) moves the
  pull-down target by about one code before the pull-down's own rounding. The pull-down may now differ
  by one code plus the pull-up's difference. A single search 20 mV off lands about 4 codes away at
  tt, so the check still fails without the averaging. The six offset cases pass with this rule on the
  logic of both commits, which find the same codes.

Trained delay of the step case
  The first run compared the delay of code_255_to_0 with the pass map after the overrides, so it took
  code 0 for the trained code and reported it 78.5 codes from an eye centre. byte_tb now prints the
  codes that training found, read before any override.

Vref climb past a trial cut by the end of the line
  The climb now measures the first trial whose window runs off the line on a coarse row rescanned at
  the trial's Vref. The rescan starts at the base window's high edge when the trial passes at code 0,
  and at code 0 when it passes at code 255, and the trial takes the widest bounded region found there.
  Later trials that run off the line are dropped as before, because a second rescan would take the
  training time too close to the specification's limit.

  We ran the strobe_phase sweep at ff, the plain cases at tt, ss and ff and code_255_to_0 at tt on the
  model parameter files of the params runs (model, outside CI), with the logic of 5150a65 and with this
  change. Only strobe_phase_ff_3 moved, and every run now passes the window check.

  ============================  ===========  ===========
  strobe_phase_ff_3             before       after
  ============================  ===========  ===========
  trained Vref and delay codes  33 and 46    29 and 158
  model window at that Vref     89 codes     96 codes
  widest model window           96 codes     96 codes
  training points               557          603
  training_time_us              171.4        184.9
  ============================  ===========  ===========

  The other 19 runs kept their codes and times (172.6 to 173.7 us). In the unit bench the cut trial
  case trains Vref 29 and delay 155 in 601 points and 17,521 cycles, where the old logic stayed at
  Vref 33 and delay 46. The time budget case is unchanged at 580 points and 16,913 cycles.

Code 255 outside the model's eye at tt
  After the model's step decks took one evaluating slicer, the neighbours moved to the DQ's
  crossings, the strobe took the rise and fall columns and the output split was redrawn, the case
  code_255_to_0 failed at tt (logic bench at 1abc040, development run, model). Training found Vref
  code 35 and delay code 119. At that Vref the model's whole eyes span delay codes 81 to 156 and 169
  to 245, so at code 255 every one of the 64 mission words was wrong, and the bench's own check
  reported that the step from 255 to 0 can't be checked on mission data. The logic did what it must
  at a code without an eye. The case assumes that code 255 lies in an eye at the trained Vref, which
  held for the model of 5f7e475 and does not hold for this one. The case is kept as written and the
  row stands in the open items. Taking the step's codes from the model's pass map would test the
  same hold, flush and alignment at any corner.

Lane measurement
----------------

Overlapping runs
  The lane sent 648 bits as three cold runs of 216 and measured each from 32 ns, so bits 0 to about 46
  of every run never reached the eye. In PRBS15 from seed 1 those bits hold every run of 11 to 13 equal
  bits, the equaliser's worst pattern. The runs are now 224 bits long and start 168 bits apart. Each
  repeats the last 56 bits of the run before it, compares its bits 52 to 219 and sends four more, so
  the last compared bit closes on its true successor and not on the word that the serializer repeats
  once the stream ends. Bits 52 to 555 of the stream are compared, each once, and the lane simulates
  672 bits in place of 648. The 52 bits ahead of the compared ones last at least the 32 ns settling
  time.

One eye at a common phase
  Every run puts its first bit on the same clock edge, so the read and write eyes are taken over the
  compared bits of all three runs at one latency and phase. The least of three per-run widths was wider
  than that eye whenever the runs opened at different phases. A latency counts only where every compared
  bit lies inside its run's record. The model's eye runs over the same 560 bits of the stream, followed
  by six repeats of the last word as in the lane, and is measured over the same compared bits. The lane
  prints the model's width error with its sign (read_eye_width_model_minus_transistors_pct) beside the
  absolute error that the row holds.

Energy on a stream of half ones
  The termination draws current on a zero only, and the compared bits hold 61 % zeros. We first took
  the energy over the longest stretch of compared bits with as many ones as zeros, but in the first run
  that stretch is shorter than 64 bits, because the run's compared bits never return to balance for
  long. The lane now takes the supply energy of every compared slot between the far pad's bit
  boundaries and averages the mean slot energy of the ones with that of the zeros.

Transistor margins
  The timing budget now takes several records, each with the slots it decides. The lane passes it the
  equaliser output of its three runs, the mean phase of the strobe_out and strobe_outb rising crossings
  over the compared bits, and the slicer offset and Vref ladder of the model folder that training
  filled, and checks that the two slicers decide every compared bit once between them. The model's
  margins are taken in the same way on its eye over the same bits. The rows transistor_margin_left and
  transistor_margin_right hold the transistor margins at 0.15 UI at every corner.

  The lane bench at tt and at ss (``signoff sim signoff/slice.toml lane``, schematic, development runs
  with the measurement code of commit 87cd095 and the fill and logic of commit 7444963) gave these
  figures. The README gives those of the CI run of commit 467aebd.

  ====================================  ========  ========  ========  ========
  Figure                                tt        tt model  ss        ss model
  ====================================  ========  ========  ========  ========
  Bits compared                         504                 504
  Bit errors                            0                   0
  Read eye width (UI)                   0.828     0.875     0.859     0.906
  Read eye height (mV)                  389.7     398.9     420.7     445.8
  Margin left (UI)                      0.310     0.342     0.300     0.358
  Margin right (UI)                     0.293     0.318     0.342     0.346
  Even slicer instant (ps after a bit)  357.8     360.7     546.7     554.5
  Odd slicer instant (ps after a bit)   991.8     985.7     1203.0    1196.4
  Energy (pJ/b)                         39.5                35.8
  CPU seconds a compared bit            11.2                11.7
  ====================================  ========  ========  ========  ========

  The model's width error is +5.7 % at tt and +5.5 % at ss. It is optimistic by 0.033 and 0.025 UI on
  the left and right margins at tt, and by 0.057 and 0.004 UI at ss. Its even slicer samples 2.9 ps
  (tt) and 7.8 ps (ss) later than the transistors' and its odd slicer 6.1 and 6.6 ps earlier. The
  energy is for one DQ with the whole strobe path, and 18.6 and 17.3 pJ/b with an eighth of it. The
  CPU time counts the training that each lane repeats (5664 and 5881 s), on a machine shared with
  other runs (load average 6 to 20 on 8 cores).

Faults on short benches
-----------------------

A circuit fault reruns its row at every corner that the row holds, so each fault is aimed at the
shortest bench that shows it, never at the lane or the logic bench. Each is a patch under
``tests/faults/`` that signoff applies to a copy of the project. The figures below come from
development runs of ``signoff sim`` (schematic) and of pytest on patched clones of commit f8e214a, on
the 8-core machine with other runs beside them.

.. list-table::
   :header-rows: 1

   * - Fault and patch
     - Row or test that catches it
     - Figure with the fault
     - CPU a fault run
   * - The drain of the top boost switch typed as a net of its own, so the 0.28 pF top capacitor of
       the equaliser's boost bank hangs from its 25 kohm hold resistor alone
       (``ctle_boost_switch_open.patch``)
     - ctle_boost, ctle bench at ss alone
     - boost 4.65 dB against at least 6 dB (6.72 dB without it)
     - 44 s
   * - The equaliser's bias diode drawn 200 um wide, as wide as each tail, in place of 20 um, so each
       tail mirrors about the bias current instead of ten times it (``ctle_bias_diode_wide.patch``)
     - read_margin_left, train bench at tt, ss and ff
     - -0.085 UI at ff and ss against at least 0.15 UI (model, patched copy of 0312c90, see below)
     - 796 s at ff and 645 s at ss, of which 695 s and 558 s are the fill, so about 2000 s over
       the three corners as before
   * - The high edge of the base delay window in read_train taken from the failing side of its
       bracket, one code too far (``read_train_region_bound.patch``)
     - the 61 read_train cases of ``tests/test_train_rtl.py`` through a ``[[fault]]`` command
     - 7 cases fail (every case of test_train_picks_widest_bounded_region and of
       test_train_delay_write_after_training_is_held_and_aligned)
     - 65 s (52 s on the clean tree)
   * - Even and odd select labels of the drawn delay line swapped (``layout_select_parity.patch``)
     - LVS of the drawn delay line, in its own configuration
     - not run here
     - not measured on its own

The train fault is the costly one, because its row needs a whole fill at each corner. It runs beside
the other benches, so it adds CPU but not the critical path of the lanes.

The train fault is aimed at a row of the model, so that it shows a slip in a block reaching the
model through its fill. The dropped pull-up leg that stood here before failed ron_pullup alone, a
transistor row, because ZQ calibration searches the replica legs and the model found the same codes.
The bias diode slip leaves ZQ and the driver as they were and reaches the model through the
equaliser's step responses. We ran it with ``signoff sim signoff/slice.toml train --corner ff`` and
``--corner ss`` after ``make layout`` on a copy of commit 0312c90 with the patch applied (development
runs, model filled from the schematic cells and the extracted delay line, machine loaded to 8 or 9 on
8 cores). The clean figures are those of CI's run of ed550ba.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff with the fault
     - ff clean
     - ss with the fault
     - ss clean
   * - read_margin_left
     - -0.085 UI
     - 0.311 UI
     - -0.085 UI
     - 0.326 UI
   * - read_margin_right
     - -0.085 UI
     - 0.313 UI
     - -0.085 UI
     - 0.340 UI
   * - training_converged
     - 0
     - 1
     - 1
     - 1
   * - zq_out_of_range_flagged
     - 2
     - 2
     - 2
     - 2
   * - ron_pullup, ron_pulldown
     - 40.06, 40.32 ohm
     - 40.06, 40.32 ohm
     - 40.30, 40.41 ohm
     - 40.30, 40.41 ohm

At ff the equaliser's level at the DQ's zero was -28.9 mV (ctle_zero_mv) and its gain to Vref -0.237,
against -193 mV and -0.643 in the run of attempt 2 below, whose slip leaves the operating point as it
is. At both corners the model's eye closed at the slicer thresholds, which the budget shifts by the
20 mV 3-sigma offset and half a Vref step, so both margins read -0.085 UI, the value that the skew and
jitter terms give a closed eye. At ss the model's own slicers made no error in the 8192 mission bits
and training converged. At ff training ended without its fail flag, but the mission data
after it lost 60 of 64 bytes (1280 bit errors), so training_converged read 0 there. The fault's entry
names read_margin_left, which fails at both corners. The ctle bench at ff gives 1.68 dB of boost and
-12.4 dB of DC gain with the fault, so ctle_boost fails as well, but the fault run only repeats the
train bench.

Model fault, attempts 1 and 2
-----------------------------

Slips in the ZQ path give no printed figure
  We first weighed slips in zq_replica and in the Vref ladder's vhalf tap, and ran none of them. The
  model's legs come from the code sweep of pod_leg_pu and pod_leg_pd, not from zq_replica, so a slip
  on the replica's code bus never reaches the model. A flag at 240 ohm stops the fill before training,
  and so does a comparator offset that spreads the swapped searches over more than 14 codes. A shift
  of vhalf moves the pull-up leg that calibration finds, but the model's RON check (36 to 44 ohm)
  needs more than 40 mV of shift, and the fill's offset search stops once the trip point lies more
  than about 37 mV from VDDQ/2. That search moves the resistor's return level within ±75 mV, and half
  of it reaches the pin. The pull-down search aims at the resistor itself, so both out-of-range cases
  keep their flag.

Narrow fixed degeneration resistor stops the fill
  The first slip we ran drew the equaliser's fixed degeneration resistor (xrfixed) from
  ``res_high_po_0p35`` in place of ``res_high_po_1p41``, 3.40 kohm in place of 0.87 kohm at ss. The
  ctle bench at ss gave 14.2 dB of boost and -11.5 dB of DC gain (6.72 and -4.37 dB without it). The
  train bench at ss stopped in the fill: in the rising step deck the level before the second
  neighbour's step moved by 1.09 mV, against the 1 mV that the step columns allow, because the lower
  zero leaves a slow tail on the first neighbour's crosstalk. A fill that stops is a crash, not a
  figure, so we dropped it.

Capacitor switches on the inverted bits keep the margins
  The second slip gave the boost capacitors' switches the inverted code bits, as the resistor branches
  have, so the top code leaves the bank open. The ctle bench at ss gave 2.48 dB of boost. The train
  bench at ff converged with margins of 0.263 and 0.251 UI, against 0.311 and 0.313 UI in CI's run of
  ed550ba, because the 7 dB channel alone does not close the eye that far. The bias diode slip of the
  table above is the third.

CI time
-------

CI over its planned 60 minutes
  The cheaper fills cut the nine model fills from about 330 to about 130 CPU minutes, yet the whole of
  ``.ci/run`` on a clean clone of commit 467aebd took 77 minutes and 563 CPU minutes. The first wave held
  about 15 simulations on 8 cores for an hour, and a deck that took 612 to 713 CPU s on a quiet machine
  took 789 to 825 s in it, so CPU time itself grows under that load. The three lanes each took 62 to
  69 minutes of wall clock, their fills first and then three runs of 224 bits at about half a core each,
  and they set the run's length. The delay sweep at ff took 30 minutes and the logic bench 57. The time
  stays listed. What remains is CPU, and most of it is in the lanes (285 CPU minutes with their
  fills) and the delay bench's thirteen sweeps (about 130).

Model fill, attempts 2 and 3
----------------------------

Where the fill's CPU goes
  After attempt 1 a fill cost 816, 789 and 1113 CPU seconds at tt, ss and ff in CI's run of 467aebd,
  against at most 720 s a corner. The four step decks, the strobe deck and the replay were about three
  quarters of it. Each of them sits at the 7 ps cap almost everywhere (99.7 % of the falling step
  deck's time points at tt), so its cost goes with the time simulated, and a flat stretch before a
  step costs as much as the edge. The equaliser output of every step deck was flat to 0.001 mV from
  0 ns to the step, and the neighbour responses had fallen below 0.1 mV at tt (0.5 mV at ss) 5 ns after
  their step.

Attempt 2
  * The neighbour steps ride in the rising DQ deck. nbr_a rises at bit 2, nbr_b at bit 13 and the DQ
    at bit 24, the first bit of a word as bit 8 is in the falling deck. Each neighbour's column ends
    at the next step's reference, 6.875 ns after its own, and its later rows hold the settled level
    under the drift check that the early-stopping decks already had. One deck of 29.8 ns replaces
    three of 19.8 ns.
  * The level before each step is the mean over one strobe period that ends two bits before the step,
    and the fill fails if it moves by more than 1 mV there.
  * The replay starts shortly before the steps instead of at 0 ns. Its equalisers start at their
    operating point and the far pad is flat before the step, so the lead only has to hold the quiet
    window (1.75 ns after attempt 3).
  * The strobe deck stops 5 ns sooner and averages the edges of its last 8.2 ns. Its duty is still
    settling when the deck ends (the rising edges move by 0.1 to 0.4 ps a period after 20 ns at tt),
    so the window was moved as well as cut. The later window is closer to the settled phase, and on
    CI's old records it gives the old phases within 0.6 ps at every corner.
  * The ZQ recovery run takes a 1 ns maximum step, because the comparator idles for 160 ns between its
    two firings. The recovery at tt moved by 0.4 uV against its 50 uV limit, and the deck took 18 s
    less.
  * The leg and ladder sweeps are counted by their CPU instead of their wall time. While a sweep runs,
    the fill holds back every other reaping and reads the CPU of its own children. Wall time had doubled
    them under CI's load (22.7 s for the ff legs).

  The first version let the neighbours fall, so that the DQ would rise with both of them low as in its
  old deck. That failed: the falling neighbour, negated, gave 25 % less peak crosstalk than a rising one
  (0.64 against 0.86 mV at tt), because the equaliser at the DQ's zero level is not linear even at a
  millivolt. The neighbours now rise, and the DQ rises with both of them high.

Attempt 3
  * The strobe deck's source starts one strobe period early (a DQS delay of -1.25 ns). The phases are
    taken modulo the period, so they stay within 0.03 ps and the deck is 1.25 ns shorter.
  * The replay's quiet window is 250 ps, so its lead is 1.75 ns.
  * The equaliser gain deck drops the receiver at the step deck's own vref code, whose output fed no
    parameter.

Tables against the old decks
  Against the tables of CI's run of 467aebd (train bench, schematic), the fill of a506400 gives these
  largest differences:

  .. list-table::
     :header-rows: 1

     * - Table
       - tt
       - ss
       - ff
     * - Neighbour steps (step.txt)
       - 0.058 mV
       - 0.35 mV
       - 0.004 mV
     * - Falling DQ edges (edges.txt)
       - 0.000 mV, 0.00 ps
       - 0.000 mV, 0.00 ps
       - 0.097 mV, 0.07 ps
     * - Rising DQ edges (edges.txt)
       - 1.90 mV, 1.16 ps
       - 1.76 mV, 0.95 ps
       - 2.44 mV, 2.06 ps
     * - Strobe phases (values.txt)
       - 0.40 ps
       - 0.69 ps
       - 0.39 ps

  The ss neighbour rows differ in their tail, which is held at its level 6.9 ns after the step while
  it still decays by 0.3 mV. The rising edges are later by 0.3 to 1.2 ps at tt and 0.6 to 2.1 ps at ff,
  most at the high vref codes, because the DQ now rises with both neighbours high. Through the channel they
  hold the DQ's near pad 2.6 mV and its far pad 1.8 mV from the levels of its old deck at tt. The
  ps figures are the shift of the 50 % crossing.

Results
  The train bench (``signoff sim signoff/slice.toml train``, schematic) gave these fills. The machine
  was shared with other runs, at a load average of 7 to 10 on 8 cores. The falling step deck is the
  same in every run, so its time shows the load: 93 to 137 s here against 89 to 133 s in CI's run.

  .. list-table::
     :header-rows: 1

     * - Run
       - fill_cpu_seconds
       - Rising deck (s)
       - Falling deck (s)
       - Strobe (s)
       - Replay (s)
       - ZQ offset (s)
     * - CI, 467aebd, tt / ss / ff
       - 816 / 789 / 1113
       - 275 / 264 / 358 (three decks)
       - 91 / 89 / 133
       - 134 / 124 / 153
       - 90 / 87 / 112
       - 43 / 45 / 91
     * - Attempt 2, ed8937b, tt
       - 624
       - 133
       - 96
       - 110
       - 79
       - 33
     * - Attempt 2, ecaa4d2, ff
       - 701
       - 147
       - 122
       - 113
       - 88
       - 47
     * - Attempt 3, a506400, tt / ss / ff
       - 605 / 658 / 852
       - 136 / 155 / 172
       - 93 / 107 / 137
       - 127 / 117 / 123
       - 77 / 77 / 85
       - 24 / 31 / 77

  The run of ed8937b had the neighbours falling, with decks of the same length. The train rows stayed
  met at every corner. The trained codes are those of CI's run at ss and ff (vref 30 and 29, delay 58
  and 179) and moved by one step at tt (vref 30 against 29, delay 79 against 80). The margins moved by
  at most 0.0019 UI (left 0.3521, 0.3303 and 0.3263 UI, right 0.3455, 0.3454 and 0.3170 UI at tt, ss
  and ff), and the training time by at most 0.9 us.

  The ff fill still misses 720 s under a load like CI's: in the run of a506400 its falling deck took
  137 s against 133 s in CI, and the fill 852 s (872 s in a second run, with the falling deck at
  140 s and the same tables). The same deck's CPU moved by 12 to 64 % with the load
  (the delay deck took 105 and 157 s, the ZQ deck 47 and 77 s in the two ff runs), so a development
  run can't show a margin of a few percent. At ff every operating point of the ZQ search needs gmin
  stepping (23 in the deck), and the level and gain decks need it too. What is left in the step decks
  is their start: the falling deck idles 7 ns before its step, which only an earlier bench clock start
  in the lane deck can cut.

Delay sweep step and the structural table
-----------------------------------------

Scatter of the 20 ps sweep is numerical
  We reran the delay bench's deck at tt with a 5 ps step instead of 20 ps and compared the two sweeps
  code by code (development runs ``build/runs/base_tt`` and ``build/runs/step5_tt``, schematic). The
  20 ps sweep was 7.1 to 14.7 ps later than the 5 ps one at every code (mean of the two edges), and that
  lateness changed by up to 2.4 ps from one code to the next. At 5 ps the sweep's steps between codes
  run from 6.4 to 7.7 ps (mean of the edges) instead of 5.1 to 9.2 ps, and the least-squares table with
  one step for each node misses it by 0.72 ps instead of 2.50 ps. The code-to-code scatter therefore
  comes from the time step, not from the line's history.

  Short runs of the all-on and all-off arrivals at tt against a 1 ps run gave these output delays
  (development runs under ``build/runs/numerics``, schematic, on a machine with a load of 5 to 10):

  .. list-table::
     :header-rows: 1

     * - Step and options
       - Late at the output, all on (ps)
       - Late at the output, all off (ps)
       - CPU of the two runs (s)
     * - 20 ps
       - 8.3
       - 14.3
       - 39
     * - 20 ps, reltol 1e-4
       - 6.2
       - 9.4
       - 49
     * - 20 ps, trtol 1
       - 7.3
       - 12.4
       - 41
     * - 20 ps, reltol 1e-4 and trtol 1
       - 1.3
       - 1.6
       - 71
     * - 20 ps, gear
       - 25.4
       - 38.4
       - 37
     * - 10 ps
       - 2.2
       - 4.0
       - 60
     * - 7 ps
       - 1.1
       - 2.0
       - 58
     * - 5 ps
       - 0.55
       - 1.0
       - 89
     * - 1 ps
       - reference
       - reference
       - 293

  The error falls with the square of the step, and every stage adds 0.2 to 0.45 ps of it at 20 ps. The
  deck now takes 5 ps for the arrival runs and the sweep. The supply steps keep 20 ps, because their
  figure is the difference of two runs at the same code.

Fronts of partly filled pairs
  Against the 20 ps sweep, the table of the even and odd units was about 3.5 ps low on rising and
  2.5 ps high on falling edges at every code from 16 to 240, and right at codes 0 and 255. The offset
  builds up over pair 0 and unwinds over pair 15, which fits a node that also slows the stage two
  places on. The even and odd states give that part to the stage's own node, so the table loses it
  wherever the fill ends. We replaced the even and odd states with four states
  that each hold four fronts, a pair with 0 to 15 units on behind two full pairs and ahead of an empty
  one, and a partly filled pair 15 ahead of the tail. Code 16 p + k takes the four stages of pairs p
  and p + 1 from the front with k units, the stages before them from the all-on run and those after
  them from the all-off run. A front behind the line's head pair is corrected by the difference that
  the all-off and all-on runs show there. The tail after pair 15 follows the two stages after a front,
  corrected to the fills of pair 15 measured. The deck still runs six short arrival runs and the four
  supply steps.

Results of attempt 2
  ``make delay-structure`` at commit 0dc565d gave the tt and ss rows (schematic, records in
  ``doc/records``). The ff row is from ``signoff sim signoff/slice.toml delay --corner ff --samples 0``
  and ``python3 -m train.delay_record`` on the same deck (``build/runs/after_ff``, schematic). The
  figures in brackets are the 20 ps sweeps of attempt 1, at ff the deck of d53252f run under the same
  header (``build/runs/before_ff``, schematic).

  .. list-table::
     :header-rows: 1

     * - Corner
       - Worst rise (ps)
       - Worst fall (ps)
       - Worst mean (ps)
       - fine_step_ps
       - monotonic_span_ps
     * - tt
       - +0.32 (code 240)
       - -0.24 (code 94)
       - +0.17 (code 16)
       - 8.893 (11.024)
       - 1796.2 (1790.4)
     * - ss
       - +2.31 (code 224)
       - -0.38 (code 240)
       - +1.10 (code 224)
       - 10.918 (12.323)
       - 2256.7 (2252.9)
     * - ff
       - -0.28 (code 133)
       - -0.19 (code 236)
       - -0.17 (code 89)
       - 7.457 (10.895)
       - 1455.8 (1447.5)

  The mean table, which the fill uses, is within 2 ps at every corner, and so are both edges at tt and
  ff. The delay bench's rows stay met at all three corners. At ss the rising edge is off at every
  even code, by an amount that grows with the fill of the pair being filled (2.3 ps at codes 16 p), and
  within 0.4 ps at every odd code. Static arrival runs at codes 224, 230 and 231 at ss
  (``build/runs/static_ss``, schematic) gave 5164.69, 5217.82 and 5226.29 ps on the rising edge, against 5164.64, 5217.80 and
  5226.23 ps from the table and 5162.33, 5217.45 and 5226.29 ps from the sweep. The table follows the
  static line, and the sweep's rising edge at ss is early right after a unit on a b node has been
  switched. The sweep's worst node movement at a select edge is 0.069 of the supply at ss against
  0.023 at tt, so its select edges lie closer to the strobe edges there.

Select edges of the ss sweep (attempt 3, not adopted)
  A development sweep of codes 200 to 231 alone at ss, with the units below code 200 held on,
  reproduced the full sweep's rising edges within 0.01 ps (``build/runs/partial``, schematic). Moving
  every select edge earlier brought it to the table:

  .. list-table::
     :header-rows: 1

     * - Select edges
       - Worst rise against the table (ps)
       - Worst fall against the table (ps)
       - Worst node movement at a select edge
     * - as placed now
       - -2.31
       - +0.32
       - not run
     * - 75 ps earlier
       - -0.73
       - +0.31
       - 0.195 of the supply
     * - 150 ps earlier
       - -0.18
       - +0.32
       - not run

  The error grows with the fill of the pair (0.03 ps at a fill of 2, 2.3 ps at 16) and shrinks as the
  select edges move earlier, so we read it as the unit switched last on a b node not yet loading its
  node fully when the next rising edge passes. At 75 ps earlier the quiet-select-edge check is at
  0.195 against its 0.2, so a fixed shift can't take the whole error out without the select edges
  reaching the previous strobe edge. The sweep's placement was left
  unchanged, because no variant was run over every code at tt, ss and ff.

Cost of the 5 ps step
  The delay bench at tt took 719 CPU s at 20 ps (``build/runs/base_tt``) and 2019 CPU s at 5 ps with
  the front states (``make delay-structure``, tt), 2.8 times as much, both on a shared machine with a
  load of 4 to 10. At ff it took 922 CPU s at 20 ps and 2103 CPU s at 5 ps, 2.3 times as much. The delay bench runs thirteen sweeps in CI, so this adds roughly 280 CPU minutes,
  which CI time can't take as it stands. The fill's delay deck (six arrival runs and the supply steps)
  took 136 CPU s at 20 ps and 307 CPU s at 5 ps at tt (``build/runs/front_tt`` and
  ``build/runs/fill5_tt``), so the nine fills of CI grow by about 26 CPU minutes.

Not adopted
  We kept the 20 ps step and the even and odd states in main. The delay bench's rows are met on the
  20 ps sweep, whose lateness makes fine_step read high rather than low (11.0 ps against 8.9 ps at
  tt), and CI can't hold the 5 ps sweeps next to the lanes. The price is in the model. Its delay table
  stays 8 to 14 ps later than the line at the lane's 7 ps step, which is part of the gap between the
  model's slicer instants and the transistors' that the lane prints. The agreement of the model's
  margins with the transistors' must count this. The fronts of partly filled pairs were built and
  tested for the 5 ps deck only (branch commits 73e79b0 to 0dc565d), so they left with it.

Load states that keep the strobe's duty
---------------------------------------

Strobe lost in the even and odd states at ss_cold
  At the crossed corner ss_cold (ss, 1.71 V, -40 °C, resistors and capacitors low) the train bench
  stopped in its fill, because the structure deck reported "even code: strobe edge missing" and "odd
  code: strobe edge missing". The deck alone shows it on the extracted line (development run
  ``build/d7/old_ss_cold`` on the deck of 0312c90, without the supply steps). With the even units on,
  the second rising edge reached b15 3975 ps after the input's and the falling edge 4381 ps after it,
  where all units on leave them 2 ps apart. Node a alone was loaded in every pair, so every pair added
  about 25 ps to the high time, and the odd state took as much from it. The input's 605 ps high time
  of a 1250 ps period then left v(out) too little low time to switch. No real code loads one side of
  more than one pair.

Paired and straddled states
  Two states that load an a node beside a b node replace the even and odd states. The paired state
  turns on both nodes of every even pair (a0, b0, a2, b2 and so on), and the straddled state node b of
  every even pair with node a of the pair after it (b0, a1, b2, a3 and so on). Their duty stays near
  that of the all-on and all-off states. At ss_cold the falling edge reached b15 1 ps before the
  rising edge in the paired state and 39 ps after it in the straddled state, against 2 ps before with
  all units on and 16 ps after with all off (development run ``build/d7/new_ss_cold``, extracted
  line).

  A stage slows with the load on its own node, on its input node and on the node before that. The even
  and odd states folded that second node back into the stage's own part, so a fill's front lost it
  (the offset that attempt 2 above found). With the all-on state, the paired and straddled states show
  every stage its three nodes in three independent combinations, so the table now solves the three
  parts of each stage. Where a state adds no new combination (the first two stages and the tail), the
  stage is solved from the others, so the all-on and all-off delays are still met exactly. Each node's
  units then add a fixed delay to the line, and each unit an eighth of it. The deck still runs four
  arrival states, and the sweep places its select edges from the all-on and all-off arrivals alone,
  so the delay bench's sweep is unchanged.

Results
  The delay decks below are development runs of the fill's delay deck (``delay_structure`` set,
  supply steps on) at tt and ss on the extracted line, before (deck of 0312c90, even and odd states)
  and after (deck of 7e2ba85). The all-on, all-off and supply-step runs are the same in both, and so
  were their arrivals and supply figures. The table's change is the new table minus the old one.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Rising edge, worst change (ps)
       - Falling edge, worst change (ps)
       - Mean of the edges, worst change (ps)
       - Mean of the edges, average change (ps)
       - Delay deck CPU before and after (s)
     * - tt
       - +4.10 (code 64)
       - -3.36 (code 176)
       - +2.97 (code 64)
       - +1.28
       - 151 and 132
     * - ss
       - +5.55 (code 112)
       - -5.40 (code 240)
       - +4.48 (code 160)
       - +1.94
       - 115 and 122

  The fill uses the mean of the two edges. Its change is 0.42 of the mean code step at tt (7.0 ps) and
  0.51 at ss (8.8 ps). The tt decks each ran beside one other deck and the two ss decks beside each
  other, on a machine with a load of 7 to 12, so their CPU compares only roughly: 266 s before and
  254 s after for the two corners together.

  ``make delay-structure`` at b8b917f compares the new table with the 20 ps sweep of the same run on
  the extracted line (``doc/records/delay_structure_tt.txt`` and ``_ss.txt``). The old table is
  compared with the same sweeps, from the arrivals of the before decks, whose all-on and all-off runs
  match those of the sweep runs. Differences are table minus sweep.

  .. list-table::
     :header-rows: 1

     * - Corner and table
       - Rising edge, worst (ps)
       - Falling edge, worst (ps)
       - Mean, worst (ps)
       - Mean, average over codes (ps)
       - Mean, rms over codes (ps)
     * - tt, even and odd
       - -4.58 (code 58)
       - +3.10 (code 224)
       - -2.36 (code 167)
       - -0.82
       - 0.99
     * - tt, paired and straddled
       - +2.23 (code 32)
       - +4.90 (code 224)
       - +3.03 (code 32)
       - +0.46
       - 1.09
     * - ss, even and odd
       - -6.53 (code 18)
       - +4.82 (code 112)
       - -3.35 (code 25)
       - -1.64
       - 1.88
     * - ss, paired and straddled
       - +3.44 (code 176)
       - +7.75 (code 160)
       - +5.36 (code 192)
       - +0.30
       - 1.59

  The rising edge and the average of the mean come much closer to the sweep, but the worst code of
  the mean moves further off, from 2.36 to 3.03 ps at tt and from 3.35 to 5.36 ps at ss. The falling
  edge is late at the codes that fill an even number of pairs (16 p with p even) and right at the
  others. The mean is 2.5 to 3.0 ps high at those codes at tt and 4.3 to 5.4 ps at ss, against -1.2 to
  +1.4 ps at 16 p with p odd. Both partial states repeat every two pairs, so what the three-node
  parts miss, most likely a stage's own load slowing it more when its input edge is slow too, lands on
  the pair's parity. A stage in front of a fill is measured directly (own node empty, the two before
  it loaded) only in odd pairs. A fit that added that interaction, pooled over the inner stages of
  each kind, gave 2.85 and 4.00 ps at the worst code but an average of -1.16 and -2.15 ps
  (development computation on the same arrivals and sweeps), so we kept the three-node parts.

  The train bench at tt on this branch (``make layout && signoff sim signoff/slice.toml train
  --corner tt --out build/signoff/train_tt`` at b8b917f, model on the extracted line) against the CI
  run of ed550ba:

  .. list-table::
     :header-rows: 1

     * - Run
       - Pull-up, pull-down code
       - Vref code
       - Delay code
       - Margins left and right (UI)
       - fill_cpu_seconds
       - Delay deck in the fill (s)
     * - CI run of ed550ba, tt
       - 31, 30
       - 29
       - 117
       - 0.3354, 0.3536
       - 618
       - not kept
     * - This branch, tt
       - 31, 30
       - 30
       - 116
       - 0.3368, 0.3543
       - 579
       - 127
     * - This branch, tt, old table in the same model
       - 31, 30
       - 29
       - 117
       - 0.3354, 0.3536
       - no fill
       - no fill

  The last row trains the model of the tt run again in Icarus with its delay table replaced by the
  old one, computed from the arrivals of the before deck (``build/d7/retrain_tt``). It gives the CI
  run's codes and margins to the fourth decimal, so the fill is otherwise unchanged, and the new
  table alone moves Vref and the strobe delay by one code each. The table at code 116 moved by
  0.69 ps. Both margins grew by less than 0.002 UI and every row of the train bench stays met.
  This fill ran on a machine with a load of 8 to 12 on 8 cores and CI's under its own load, so the
  two fill_cpu_seconds compare only roughly.

Crossed corners
  ``make crossed-train-ss_cold`` and ``make crossed-train-ff_hot`` run the train bench at the crossed
  corners through ``benches/records.toml`` and record what it prints (``doc/records/crossed_train_ss_cold.txt``
  and ``_ff_hot.txt``). The record is kept either way, and the target fails when it lacks the bench's
  figures, as after a fill that stops, or holds a non-zero exit status.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Pull-up, pull-down code
       - Vref code
       - Delay code
       - Margins left and right (UI)
       - Training time (us)
       - fill_cpu_seconds
     * - ss_cold (7e2ba85)
       - 17, 14
       - 29
       - 93
       - 0.2940, 0.3005
       - 173.0
       - 591
     * - ff_hot (b8b917f)
       - 50, 51
       - 30
       - 136
       - 0.3296, 0.3450
       - 171.4
       - 989

  Every row that the train bench holds is met at both corners (ron 40.36 and 40.61 ohm at ss_cold,
  39.92 and 40.15 ohm at ff_hot, converged, both resistor faults flagged), with the model on the
  extracted line. At ff_hot calibration on the model found codes 50 and 51 where the legs' table
  predicted 49 and 50, so the channel decks ran a second time (433 of the 989 CPU s). ss_cold ran them
  once.

  In the run of ``.ci/run`` on a clean clone of 5d28fbe the new table moved the trained codes at every
  locked corner: Vref and delay 30 and 116 at tt (29 and 117 before), 32 and 142 at ss (31 and 213),
  30 and 132 at ff (29 and 134). At ss training took the eye one UI earlier on the line, about 640 ps
  at 9 ps a code, which the previous table had scored narrower. The model's margins there are 0.339 and
  0.345 UI (0.326 and 0.340 before), and the lane at code 142 compared 504 bits with no error, with
  transistor margins of 0.299 and 0.338 UI (0.274 and 0.316 at code 213 in CI's run of ed550ba).

  The attenuated equaliser moved the trained codes again (development runs of the lane bench at
  b1a45b6, whose circuits and IBIS file are those of 5f7e475): Vref and delay 35 and 111 at tt, 34 and
  68 at ss, 35 and 125 at ff. At ss training took the eye one more UI earlier on the line, 652 ps by
  the model's delay table between codes 142 and 68. The lane compared 504 bits with no error at every
  corner, with transistor margins of 0.234 and 0.321 UI at tt, 0.267 and 0.323 UI at ss and 0.225 and
  0.289 UI at ff.

Lane CPU
--------

Where a lane run's CPU goes
  We profiled the 48-bit deck of ``make lane-step`` at tt with ``rusage all`` (development run of
  commit d53252f, schematic, on the codes that the same run trained). Of its 556 CPU s, device load
  took 413 s, factorisation 43 s, the solve 15 s and the truncation error 27 s, and netlist parsing
  and subcircuit expansion another 18 s. The deck has 15943 equations. It took 6759 time points for
  47.25 ns with one rejected, so the 7 ps cap sets the step at every point, at 3.25 Newton iterations a
  point. No stretch of the lane is quiet enough for a longer step, because the serializer clocks and the
  strobe have an edge every 625 ps.

  Device load is the BSIM4 evaluation of 2440 transistor instances at every iteration, and nearly half
  of them hold static levels during a read.

  ============================================  ===========  ============================
  Block                                         Transistors  During a read
  ============================================  ===========  ============================
  Select drivers (256 sel_driver)               512          static
  Delay line                                    342          switching
  Demultiplexers                                288          switching
  Vref ladder (and 312 poly resistors)          264          static
  Near-end DQ I/O (driver, pad, equaliser)      232          driver switching
  Far-end DQ I/O (termination, pad, equaliser)  232          termination static
  Divider                                       180          switching
  Serializer                                    164          switching
  Strobe pins and receiver                      164          terminations static
  Slicers and word register loads               62           switching
  Channels (DQ with neighbours, strobe pair)    none         2946 R, L, C and K elements
  ============================================  ===========  ============================

  A second copy of the select drivers on the same nets (a 15 ns cut of the same deck, run beside one
  without it, development runs) added 30 s to the 129 s of device load and 40 s to the 175 s of the
  transient, so the select drivers alone cost about a fifth of a run. Writing the 21 recorded vectors
  with ``wrdata`` took 0.03 s. Static blocks can't leave the lane, so their cost stays until the
  circuits hold their levels with fewer instances.

  With the step fixed by the cap, a run's CPU follows its simulated span. The settings that set the
  cost per point (KLU, the tolerances, the trapezoidal rule, no bypass) were chosen earlier and are
  listed above under Lane.

Truncation control in place of the cap
  With ``trtol=1`` and a 10 ps cap, the 48-bit deck took 5548 points and 1097 rejected ones and 2 %
  more Newton iterations, and its step errors grew to 1.62 ps (far pad), 1.54 ps (equaliser output),
  2.99 ps (strobe) and 1.32 mV (sampled), against 0.62, 0.78, 1.17 ps and 0.54 mV at the 7 ps cap in
  the same development run. The error estimate lets the step grow where the strobe path still moves.
  The lane keeps the cap.

Settling span
  The 32 ns settling span of each run was set with margin. We compared each run with the run before it
  at the same stream time (the lane bench at ss of commit 87cd095 and at ff of commit 2c67493,
  development runs, schematic). Every bias comes from the operating point. The divider is released at
  14 ns and gives its first word clock edge at 16.8 ns (ff) to 17.8 ns (ss). The equaliser output is
  within about 1 mV of the warm run from 20 ns on at ss. The strobe path is the last to settle: its
  strobe_out edges are 109 ps late at slot 9 of a cold run at ss and come within 0.5 ps of the warm run
  at about slot 38 at ss and ff. The runs of the change below follow the same curve at tt (17.2 ps at
  slot 16, 1.0 ps at slot 32, 0.3 ps at slot 40).

  ====  =================  =================
  Slot  strobe_out at ss   strobe_out at ff
  ====  =================  =================
  17    17.8 ps            12.3 ps
  25    4.4 ps             2.7 ps
  33    1.0 ps             0.6 ps
  41    0.2 ps             0.4 ps
  49    0.2 ps             0.2 ps
  ====  =================  =================

  The settling span is now 44 slots. The compared slots stay 52 to 555 of the stream, so the runs start
  at slots 8, 176 and 344 and send 216 bits each. Each later run's strobe_out rising crossings over the
  last word before its first compared slot are held to within 1 ps of the run before it, and the
  equaliser output sampled there to within 3 mV, or the lane fails. The lane prints both
  (settle_strobe_ps and settle_sampled_mv). The same check on the old runs gives 0.44 to 0.48 ps and
  0.22 to 0.29 mV at ss, and 0.40 to 0.50 ps and 0.76 to 1.05 mV at ff. The first run has no run before
  it, but its strobe path sees the same stimulus as the others.

Run tail
  A run was simulated for 14 ns after its last bit, as the timing decks are. The word clock edge that
  carries the last compared bits comes about 6 ns after the last sent bit at ss and ff (5.4 ns at ff,
  6.5 ns at ss), and the next edge only repeats the serializer's last word. The lane runs now stop
  10 ns after their last bit, while ``lane.stimulus`` keeps 14 ns for the train bench's strobe deck and
  the step check. A run whose word clock came one word later would miss compared bits and fail.

Run split
  A run costs about the same CPU for every nanosecond it simulates, so the split trades CPU for wall
  clock. With the 44-slot settling span and the 10 ns tail the splits of 504 compared bits compare as
  below.

  ======  ============  ===================  =================
  Runs    Bits a run    Simulated a run      Simulated in all
  ======  ============  ===================  =================
  1       552           358.25 ns            358.25 ns
  2       300           200.75 ns            401.50 ns
  3       216           148.25 ns            444.75 ns
  4       174           122.00 ns            488.00 ns
  ======  ============  ===================  =================

  Two runs would save 10 % of the lane's run CPU and make each run 35 % longer. The lane is the
  critical path of CI, where its runs already get about half a core each, so it keeps three runs.

Results
  The lane bench at tt (``signoff sim signoff/slice.toml lane --corner tt``, development run of commit
  048d0f9, schematic, on a machine at a load of 7 to 10 on 8 cores) gave the figures below beside
  those of CI's run of 467aebd.

  ==============================  ===============  ================
  Figure                          CI, 467aebd      Commit 048d0f9
  ==============================  ===============  ================
  Bits compared, bit errors       504, 0           504, 0
  Read eye width                  0.844 UI         0.844 UI
  Transistor margins              0.300, 0.306 UI  0.299, 0.306 UI
  Energy                          39.1 pJ/b        39.1 pJ/b
  Simulated a run                 157.25 ns        148.25 ns
  Time points a run                                21188 to 21191
  CPU of the three runs           4722 s           4821 s
  Wall clock of the three runs                     2006 s
  ==============================  ===============  ================

  The lane bench at ff of the same commit and under the same load gave 0 errors in 504 bits, a read eye
  of 0.766 UI, transistor margins of 0.309 and 0.237 UI and 43.1 pJ/b, as CI's run of 467aebd did
  (0.766 UI and 43.1 pJ/b in CI, 0.309 and 0.238 UI in the development run of 2c67493). Its settling
  check read 0.56 ps and 0.59 mV (0.29 ps and 0.20 mV at tt). Its three runs took 5416 CPU s against
  5046 s in CI, and 1975 s of wall clock.

  At the fixed 7 ps step a run of 157.25 ns takes about 22470 time points (22474 in the ss run of
  87cd095), so the runs' time points fell by 5.7 %. Their CPU did not, because the CPU of a time point
  moved from about 70 ms in CI's run to 76 ms in this one with the machine's load, and the 48-bit
  profile took 82 ms a point at a similar load. The fall in time points is the figure to carry, and CI
  will give the CPU.

Drawn strobe delay line
-----------------------

The line is drawn by ``layout/dqs_delay_line.py`` with klayout.db as two halves mirrored about the
vdd rail. Node a of every pair sits in the upper half and node b in the lower half, and the lower half
is offset by half a stage (8.8 um). Each inverter's gate therefore reaches across the rail on met2 to
the middle of the previous node's strap, so every node is loaded by the next inverter at the same
point. One stage cell is placed 32 times, upright for nodes b and mirrored for nodes a, and the head
and tail pairs are drawn the same way with their own inverters. A stage holds:

- one inverter with its own n-well and well tap under the vdd rail
- a met2 strap of 15.9 um from the inverter's drain along its units
- eight units at 1.9 um pitch, whose gates run on met2 straps to the outer edge of their half, where
  the sel ports are labelled (even units on the upper edge, odd units on the lower)

Both vss rails carry a continuous substrate tap and are joined on met2 at both ends of the block. The
head pair uses the stage cell with its eight loads tied to vdd through a met3 bar, and the tail pair
uses it with no units. The split, the keepers and the output inverters sit in one row in the lower
half past the tail, joined on met3 tracks above the rail. Each output inverter is drawn as two
fingers of the line's 1 um and 3 um inverter. ``make layout`` writes ``build/layout/dqs_delay_line.gds``
and ``$PYTHON_EXE layout/plot_layout.py build/layout/dqs_delay_line.gds doc/img/dqs_delay_line_layout.png``
renders the picture of the head and the first pair (below).

.. image:: img/dqs_delay_line_layout.png

The delay bench drives the select lines through sel_driver, so ``layout/sel_driver.py`` draws it too:
one inverter of a 2.6 um nfet and a 4 um hvt pfet, which netgen matches to the schematic's four
parallel copies (m = 4), 19.9 um² with 2.9 fF of wiring (extraction of the configuration's run on the
work tree of commit b6557ef). ``make layout`` writes both GDS files.

The figures below come from the extraction in signoff's full run of ``signoff/dqs_delay_line.toml`` on
this tree (run folder build/signoff/dqs_delay_line, capacitance only), which passed DRC (Magic's full rules and the kit's KLayout deck), LVS, pex, both
rows at tt, ss and ff, and the layout fault.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted layout
   * - area
     - 5642.2 um² (357.1 by 15.8 um)
   * - wiring, whole block
     - 471.5 fF
   * - wiring, every stage node a0 to b15
     - 5.60 to 5.61 fF: 2.83 fF to vss, 0.89 fF to vdd, 1.25 fF to select straps, 0.62 fF to the
       nodes of the other half
   * - wiring, head_a and head_b
     - 5.73 and 5.82 fF
   * - wiring, split_true and split_comp
     - 11.0 and 13.1 fF
   * - wiring, out and outb
     - 4.18 and 4.23 fF
   * - wiring, a select line inside the block
     - 1.0 fF

The delay bench on the extracted line and select drivers against the schematic with its
5 fF wire loads (``doc/records/delay_structure_tt.txt`` and ``_ss.txt`` as of commit 41ac34c, and the
datasheet for ff):

.. list-table::
   :header-rows: 1

   * - Corner
     - fine_step_ps
     - monotonic_span_ps
     - delay_code0_ps
     - delay_code255_ps
   * - tt, schematic
     - 11.02
     - 1790.4
     - 2383.9
     - 4174.3
   * - tt, extracted
     - 9.97
     - 1792.2
     - 2739.2
     - 4531.4
   * - ss, schematic
     - 12.32
     - 2252.9
     - 3199.6
     - 5452.5
   * - ss, extracted
     - 13.11
     - 2246.8
     - 3699.7
     - 5946.5
   * - ff, schematic
     - 10.90
     - 1448
     - not recorded
     - not recorded
   * - ff, extracted
     - 11.67
     - 1448.3
     - 2085.8
     - 3534.1

Both rows hold with margin at every corner. The step moves by about 1 ps and the span by under 10 ps,
because both are set by the units' own channel. The insertion delay rises by 355 ps at tt (15 %)
and 500 ps at ss (16 %), for two reasons:

- Each stage node carries 5.6 fF of wiring against the 5 fF estimate. Of it, 1.25 fF goes to the
  select straps, which are held by their drivers and act as ground, and 3.7 fF to the supplies and
  the substrate. The 0.62 fF to the nodes of the other half couples the node to the stage's input and
  output, which switch the other way, so it counts about twice.
- Magic's extraction counts part of the n-diffusion of every stage node twice. A unit has its source
  and drain on the same node, and the extracted netlist gives one unit's source the whole n-diffusion
  of the node (2.24 um² and 25.3 um at a5) while every unit's drain and the inverter's n drain keep
  their own area as well (another 1.26 um² and 13.9 um). A development run at tt on a copy of the
  netlist with that area counted once (``/work/runs/layout/diag_single_count_tt``, through
  ``extracted`` in a configuration under build/, with sel_driver from its schematic) gave 2577.5 ps
  at code 0, 10.91 ps and 1790.9 ps. We did not run the same layout with the double count and the
  schematic sel_driver, so the 162 ps to the full run at tt mixes the double count with the drawn
  select drivers. Signoff simulates Magic's netlist, so the figures above carry it and are
  pessimistic.

The drawn drains and sources are 0.29 um long, as the schematic's ad and as assume, so the junctions
themselves match the schematic.

The output split takes tail_b into a true path (an inverter) and a complement path (a pass gate),
held together by two weak keepers, and each path drives two output fingers. The pass gate is sized
for equal loads, so both paths need the same wiring. The true side is drawn in the lower half and the
complement side in the upper half, mirrored about the vdd rail. The tail track lies on the rail, the
true and complement tracks 1 um to either side of it, and out and outb 1 um further out. The two pass
devices are joined beside the pfet, so the pass gate has one pin per net at the heights of the split
inverter's pins. split_true and split_comp each have five pins, 19.2 um of met2 risers, a 14.8 um
met3 track and three crossings, and no riser crosses the tail track. Magic extracts 7.64 and 8.03 fF
on split_true and split_comp and 2.36 fF on both out and outb at f0e40f2, against 11.00, 13.13, 4.18
and 4.23 fF before the redraw. Most of the 0.39 fF left is the pass pfet's own source and drain
strips.

The delay bench prints ``out_outb_skew_ps``, the time from a rising crossing of out to the next
rising crossing of outb less half the strobe period, at every code, and its worst over the codes. It
is the error in the spacing of the two slicers' sampling instants. On the extracted line at f0e40f2 it
is -20.1, +14.0 and -41.3 ps at code 0 at tt, ss and ff (-24.8, +13.6 and -49.3 ps before the
redraw), from ``signoff sim signoff/dqs_delay_line.toml delay`` at each corner (development runs).
Most of it is the line's duty error, whose sign at ss differs from the other corners. The split's
own part, from out's falling edge to outb's rising edge, is 1.3 to 3.2 ps at tt and 4.0 to 5.6 ps
at ss with outb leading, the sign that the schematic has. The pass gate sizes were kept, because a
trim would move only those few ps. DRC and LVS are clean, and the step and span came to 10.36, 12.17
and 12.60 ps and 1793, 2250 and 1440 ps at tt, ss and ff. At ff the largest step stays at code 23 and
grew from 11.34 ps, which we have not looked into.

The schematic has lost its wire loads with the drawing (LVS refuses ideal elements), so the benches of
``slice.toml``, which still simulate the schematic, see a faster line until its layout key is set. At
tt the delay bench on the schematic without them (``/work/runs/layout/schematic_nowire_tt``) gave a
step of 11.70 ps, a span of 1779.9 ps and 1769.4 and 3549.2 ps at codes 0 and 255, 615 ps under the
schematic with them at both ends. The generator therefore writes two netlists: the drawn line's
schematic without wire loads, which is the LVS reference, and a copy with the 5 fF estimates
(``circuits/dqs_delay_line_estimated.spice``), which ``slice.toml`` and ``benches/records.toml``
simulate until they take the extracted line.

The configuration's three sweeps on the extracted line took about 2190, 2130 and 2910 CPU s at tt,
ss and ff in the full run beside other work (load average 6 to 7 on 8 cores), side by side, and the whole run took 7280 CPU s and 54 minutes. With
sel_driver simulated from its schematic they took about 830, 800 and 1100 s. The drawn drivers are
extracted as four devices each and carry their own wiring, which more than doubles the cost of the
sweep. The fault select_parity (the even units' sel ports labelled at the odd units) is caught
by LVS in about 5 s.

LVS refused the schematic's ideal wire loads
  The first LVS run failed on cw_head_a and 37 more capacitors, which can't be drawn. The generator no
  longer writes them, and the extraction carries the drawn wiring instead.

First cut too slow at code 0
  The first cut drew 0.42 um drains and sources on the inverters and 0.36 um on the units, with a unit
  pitch of 2.2 um and a stage of 20 um (6343.7 um², 488.4 fF). Its insertion delay was 540 ps over the
  schematic at tt (2923.7 ps at code 0 and 4716.9 ps at code 255, 10.68 ps step, 1793.2 ps span; 3970.3
  and 6213 ps at ss, 2211.3 and 3661.1 ps at ff; development runs ``/work/runs/layout/dev_tt``,
  ``dev_ss`` and ``dev_ff``). We cut the drains and sources to the 0.29 um that the schematic's ad and
  as assume, the unit pitch to 1.9 um and the stage to 17.6 um, which took about 1 um² of drawn junction
  and 0.35 fF of wiring off every stage node.

Rows not counted on the undrawn select driver
  The first full run of the configuration, with ``layout = ""`` for sel_driver, passed DRC, LVS and
  the fault but failed both rows with "sel_driver has no layout yet; met on the schematic". Signoff
  counts a row as extracted only when every listed cell of its bench is drawn, so an empty layout key
  is not enough here. We drew sel_driver.

Select driver as one finger a side
  The drawn select driver first repeated the schematic's m = 4 as four inverters. Magic extracts every
  finger as a device of its own, so the delay sweep on the extracted line carried 1024 driver devices
  where the schematic has 512 instances, and the configuration's three sweeps took 2190, 2130 and
  2910 CPU s. The driver is now drawn as one 2.6 um nfet and one 4 um hvt pfet, which netgen matches to
  the schematic's four parallel copies. Its area fell from 91.85 to 19.9 um² and its wiring is 2.9 fF.
  ``signoff run signoff/dqs_delay_line.toml`` on the work tree of commit b6557ef then passed in 1117 s
  of wall clock and 2800 CPU s for the whole configuration, with the line's figures unchanged within
  2 ps at code 0 (extracted layout, table below).

  .. list-table::
     :header-rows: 1

     * - Corner
       - fine_step_ps
       - monotonic_span_ps
       - delay_code0_ps
       - delay_code255_ps
     * - tt
       - 10.02
       - 1793.5
       - 2739.2
       - 4532.7
     * - ss
       - 12.35
       - 2249.8
       - 3699.8
       - 5949.6
     * - ff
       - 11.34
       - 1439.7
       - 2085.9
       - 3525.6

Logic fault, attempt 1
----------------------

Region bound caught by one case
  The first logic patch recorded the last code of the widest coarse region as the first failing code
  after it, one delay stride (4 codes) too far. Only one of the 61 read_train cases failed
  (test_train_vref_at_widest_delay_window with the diamond at vref 23, which trained 3 codes off in
  vref), in 71 s of CPU on a patched clone. As we read the sequencer, the later edge searches take
  that code as a seed, find it failing and walk back inward, so the slip shows only where the whole
  ladder passes and the high edge is bisected from the coarse bracket. A catch that rests on one case
  is fragile, so we moved the off-by-one to the base window's high edge, where 7 cases fail
  (attempt 2, the patch in the table above).

Logic through the OpenROAD flow
-------------------------------

The byte top ``byte_phy`` (all of ``rtl/``, DQ = 8) goes through the stock OpenROAD flow on sky130hd by
one command, ``python3 -m flow.run``, which is the flow bench (``make flow``). Synthesis reads the
SystemVerilog through slang. Yosys's own reader also elaborates the hierarchy, but it has not been
taken through the flow. The flow times two corners in one run from the kit's Liberty: slow is ss at
1.60 V and 100 C, fast is ff at 1.95 V and -40 C. The kit has no view at the specification's ss
(1.71 V, 125 C) or ff (1.89 V, -40 C). The slow view has a lower supply and a lower temperature than
that ss, and the fast view a higher supply than that ff. A 5 % derate is set on every delay (0.95
early, 1.05 late).

The floorplan is set by 35 % utilisation and the placement by a density of 0.45. The flow runs on
four threads (``NUM_CORES``, or fewer on a smaller machine), so that it fits beside the lanes in CI. The
bench prints the threads, the wall clock and the CPU time of the whole flow (``flow_threads``,
``flow_wall_seconds``, ``flow_cpu_seconds``).

We read every figure from the flow's own reports. The bench logs the file and line of each one:

.. list-table::
   :header-rows: 1

   * - Figure
     - Report
   * - route_drc_violations
     - last ``Number of violations`` of detailed routing in ``5_2_route.log``, which must match the
       entries of ``5_route_drc.rpt``
   * - antenna_violations
     - net violations of the last ``check_antennas`` in ``5_2_route.log`` (pin violations are printed
       beside it)
   * - setup and hold slack at each corner
     - ``6_corner_slack.rpt``, which the flow writes at the end of its final report step
       (``flow/corner_slack.tcl``). The worst of the two corners must agree with the stock metrics
       ``finish__timing__setup__ws`` and ``finish__timing__hold__ws`` of ``6_report.json`` within
       0.0006 ns, and the worst setup with the ``worst slack max`` line of ``6_finish.rpt`` within its
       two decimals.

A missing report, key or line, a line or value that does not parse, or a flow that stops makes the
bench exit non-zero. The tests of the reader (``tests/test_flow.py``) read trimmed copies of the
reports of attempt 3.

Clocks and crossings
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Clock
     - Period
     - Relation
   * - clk100
     - 10 ns
     - master of the word domain
   * - clk200
     - 5 ns
     - clk100 doubled with rising edges aligned, timed as synchronous with clk100
   * - wclk0 to wclk7
     - 5 ns
     - one per DQ on ``wclk[i]``, unknown phase against clk200

The exceptions follow the crossings that the RTL declares, and nothing else is relaxed:

- clk100 to each wclk is a false path. Its only path is the FIFO hold (``fifo_hold_n``) into the
  write side's ``reset_sync``.
- ``rst_n`` is a false path into the two ``reset_sync`` stages of clk100 and clk200.
- Each wclk to clk200 is a maximum delay of 5 ns (one clk200 period) with no hold check, as
  ``rx_gearbox`` argues for its four-entry FIFO. The first stage of ``start_sync`` (a ``bit_sync``) is a
  false path.
- ``zq_cmp`` is a two-cycle path, as ``byte_phy`` reads it two clk100 cycles after ``zq_clk``.

Port budgets are 20 % of the period: inputs and outputs on clk100 at 2 ns, ``ser_data`` at 1 ns to
clk200, and each DQ's ``rx_word`` byte at 1 ns from its wclk.

Failures met
~~~~~~~~~~~~

Setup 3 ns short on the kit's full adders
  The first run (attempt 1, development run, stopped in global routing) mapped the PRBS checkers'
  16-bit mismatch count and the error counter onto the kit's ``fa`` and ``ha`` cells, which the stock
  synthesis extracts by default. At the slow corner each full-adder stage takes 0.8 to 1.3 ns, and the
  count fed the 16-bit add of ``error_count``, so 263 endpoints missed setup by up to 3.0 ns after
  the clock tree was built and repaired. We set ``ADDER_MAP_FILE`` empty, so ABC builds the adders from
  gates. On the synthesised netlist with ideal wires the worst of those paths went from -4.89 to
  -0.04 ns, and after the tree the whole design was at -0.04 ns on five endpoints.

Synchroniser pattern that caught both stages
  The first constraint named the synchroniser's first stage as ``*start_sync.stages*0*``, which also
  matched the second stage through the ``$_DFF_PN0_`` suffix that synthesis gives the flip-flops.
  It now reads ``*start_sync.stages?0?*``, which finds the eight first stages only.

Setup 0.30 ns short at the slow corner on the error count
  The run of the stock flow to its end that is recorded in the design review (D6, at 2ab8542 with
  35 % and 0.45) met every row but setup at the slow corner, which was -0.30 ns on the PRBS
  checkers' ``error_count`` (-4.69 ns in total). The path ran from the ``prbs_order`` register through
  the order mux, the mismatch count and the 16-bit saturating add in one clk100 period. ``prbs_check``
  now registers each word's mismatch total, and whether it is to be counted, and adds it one clock
  later. Clear also drops the registered word, so the count and the sticky error are those of the
  old checker one clock later, and clear still empties them at once. A random comparison of the two
  checkers over 200,000 words with bit errors, garbled and silent words, clears and order changes
  found no other difference (development run in Icarus, not kept as a test). The unit benches
  (``tests/test_rtl.py``, ``tests/test_train_rtl.py``) pass unchanged. Of these, only the byte
  loopback bench trains through the real checkers (the read_train bench models them), and it still
  trains to the window's centre. The logic bench then passed all 34 runs with no unknown output bit
  after reset (``signoff sim signoff/slice.toml logic --corner tt`` at commit 6043486, development
  run, model).

Report reader that needed a hold line
  The reader took the hold slack from a ``worst slack min`` line of ``6_finish.rpt``, and this version
  of the stock flow prints ``worst slack max`` only, so the bench failed on a finished run. The
  per-corner report already held both checks, so the reader now takes them from there and checks
  them against the stock metrics, which do hold the worst hold slack.

Flow bench beyond CI's time
  In the run of ``.ci/run`` on a clean clone of 5d28fbe, with the flow bench listed, the flow met all
  six rows with the figures of attempt 4 but took 5727 s of wall clock and 8669 CPU s. signoff counts
  a command bench as one core, so the flow's four threads shared the machine with the three lanes
  (three ngspice runs each), the delay sweeps and the logic bench, at a load of 17 to 20 on 8 cores.
  It got about 1.8 cores, its detailed routing alone took about an hour, and it was the last bench to
  finish, so the faults started after it and CI came to about two hours, which is CI's landing limit.
  The lanes themselves took 5406 to 6413 CPU s against 4187 to 4854 in the review's run without the
  flow. We took the flow bench out of the slice's configuration again. Its rows stand in
  ``signoff/pending`` with this run's figures, and ``make flow`` runs it. It can come back once the
  flow's CPU is cut (no antenna re-route, fewer detailed routing passes) or CI's other benches are
  cheaper.

  Without the flow, the run of ``.ci/run`` on a clean clone of 5f7e475 took 5092 s and 591 CPU
  minutes, with the tests beside sign-off instead of before it (they had held one core for 264 s
  while seven waited). The lanes took 4862 to 5558 CPU s each in that run. The flow's own cost on a
  lightly loaded machine is about 133 CPU minutes (attempt 5, below), and the control run of its
  detailed routing showed its passes about a third dearer under CI's load. Listed again, it would
  put CI near 110 minutes, so it stays out until either its CPU or that of the other benches is cut.

Detailed routing that did not converge in CI's time
  At 45 % utilisation and a placement density of 0.60, attempt 2 was stopped in detailed routing
  (below). The design review (D6) ran the same configuration to its end in nine passes, and 35 % with
  0.45 in nine passes from about 10 % fewer violations in a fifth less time. We took 35 % and 0.45.

Antenna repair after detailed routing that a ratio margin did not prevent
  After the first detailed routing of CI's run the stock flow found 10 antenna violations, inserted
  diodes and ran pin access and detailed routing again, about 23 CPU minutes. We tried to leave
  detailed routing nothing to find by repairing the global routes once more with a 20 % ratio
  margin (``repair_antennas -ratio_margin 20`` in a hook after global routing, then the guides
  written again). We ran global and detailed routing alone with the met1 and met2 derating below
  (stock targets ``do-5_1_grt`` and ``do-5_2_route`` on a copy of the clock-tree database of CI's
  run, four threads, development run, figures of the routed layout). The margin added 53 diodes and
  15 jumpers, and the detailed routes still had 16 violations. None of those 16 nets had a diode
  from global routing, and on their global routes they stood at 0.22 to 0.68 of their limits
  (``check_antennas -verbose`` on the global routing database). A margin would have to reach about
  80 % to catch them, so we dropped it. In that run the second routing took 1285 CPU s (pin access
  673 s, five passes from 703 violations 612 s) and the route stage 4917 CPU s.

Results
~~~~~~~

Attempt 3, ``python3 -m flow.run`` at commit b967cc9 (development run, four threads, on a machine
loaded to 6 to 10 on 8 cores by other work), met all six flow rows:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Report
   * - flow_drc
     - 0 violations
     - ``5_2_route.log``, 0 entries in ``5_route_drc.rpt``
   * - flow_antenna
     - 0 net and 0 pin violations
     - ``5_2_route.log``
   * - flow_setup_slow
     - +0.166 ns (``training.best_first[7]``)
     - ``6_corner_slack.rpt``
   * - flow_hold_slow
     - +0.090 ns
     - ``6_corner_slack.rpt``
   * - flow_setup_fast
     - +3.075 ns (``ser_data[43]``)
     - ``6_corner_slack.rpt``
   * - flow_hold_fast
     - +0.048 ns
     - ``6_corner_slack.rpt``

The stock metrics give +0.1656 and +0.0480 ns and ``6_finish.rpt`` +0.17 ns, and there is no
negative slack at either corner. Both hold figures are on the same FIFO entry
(``lane[5].receive.entries[30]``, reset recovery). Synthesis gives 14,018 cells and 148,305 um² (45 % of
it in flip-flops). The die is 653 um square. After repair the design holds 20,918 instances without
fill (5,640 taps, 2,662 flip-flops, 1,695 timing buffers, 434 clock buffers, 34 antenna diodes) and
175,616 um², 42 % of the core.

The flow took 3504 s of wall clock and 8501 s of CPU (``flow_wall_seconds`` and ``flow_cpu_seconds``).
The stages, from their own logs:

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall clock
     - CPU
     - Result
   * - synthesis
     - 79 s
     - 82 s
     - 14,018 cells
   * - floorplan, taps and power grid
     - 49 s
     - 56 s
     - 148,380 um² at 35 %
   * - placement and its repair
     - 321 s
     - 490 s
     - 162,915 um² (39 %)
   * - clock tree and its repair
     - 81 s
     - 102 s
     - worst setup +0.01 ns, 89 hold buffers
   * - global routing, pin access and repair
     - 515 s
     - 1138 s
     - no overflow (met1 40 %, met2 41 %), worst setup -0.07 ns on estimated wires after repair
       from -0.65 ns (``training.climb_step``)
   * - detailed routing
     - 2282 s
     - 6446 s
     - 9678, 4903, 4541, 874, 71 and 0 violations, then 10 antenna diodes and 344, 56, 44, 3 and
       0 violations
   * - fill and final report
     - 123 s
     - 144 s
     - the figures above

Attempt 4, ``signoff sim signoff/slice.toml flow --corner tt`` at commit febd47d (development run,
the listed bench in signoff's run folder, same RTL and configuration, a machine loaded to 5 to 9),
gave the same routed database and the same six figures. It took 2893 s of wall clock and 8267 s of
CPU: synthesis 71 s and 74 s, floorplan 56 s and 62 s, placement 269 s and 473 s, clock tree 64 s and
90 s, global routing 374 s and 1149 s, detailed routing 1919 s and 6271 s, fill and final report
89 s and 107 s.

Detailed routing is three quarters of the CPU. Its pin access runs twice, 828 and 880 CPU s, because
the stock flow repairs the 10 antenna violations left after the first routing with diodes and then
routes again. Pin access also runs in global routing. The design review's run of 35 % and 0.45
took about 90 CPU minutes and 33 minutes on a quieter machine, against 142 CPU minutes and 58 minutes
here. We have not separated the load's share from that of the second routing.

After global routing the worst setup path at the slow corner was the PRBS checker's lock count
(``lane[4].monitor.clean_words``), because the quarter test still needs the whole mismatch count in
one period. A registered quarter test, which drops the lock one word late and leaves the count
exact, passed the unit benches in a development run. We did not take it, because the routed design
meets its rows without it. It is the first change to make if the slow setup falls below zero.

Routing layers and CPU
~~~~~~~~~~~~~~~~~~~~~~

Global routing used 40 % of met1 and met2 and 7 % of met3, and 5204 of the 9678 violations after
the first detailed routing pass of CI's run were met1 shorts. The platform derates every layer by
0.2. We tried a hook before global routing that derated met1 by 0.5 and met2 by 0.4, which moved
about an eighth of their demand to met3 and met4 with 1 % more wire.

Attempt 5, ``python3 -m flow.run`` at commit b4c5f62 with the derating (development run, four
threads, a machine loaded to 2 to 5 on 8 cores by other work, figures of the routed layout), met all six flow rows in 2527 s
of wall clock and 7999 CPU s:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
   * - flow_drc
     - 0 violations
   * - flow_antenna
     - 0 net and 0 pin violations
   * - flow_setup_slow
     - +0.085 ns (``training.base_high[5]``)
   * - flow_hold_slow
     - +0.090 ns
   * - flow_setup_fast
     - +3.072 ns (``ser_data[43]``)
   * - flow_hold_fast
     - +0.044 ns

The stages, from their own logs, against CI's run of 5d28fbe (stock derating, a load of 17 to 20):

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall clock
     - CPU
     - CPU in CI's run
   * - synthesis
     - 58 s
     - 59 s
     - 76 s
   * - floorplan, taps and power grid
     - 31 s
     - 34 s
     - 49 s
   * - placement and its repair
     - 189 s
     - 321 s
     - 503 s
   * - clock tree and its repair
     - 49 s
     - 73 s
     - 81 s
   * - global routing, pin access and repair
     - 332 s
     - 1043 s
     - 1203 s
   * - detailed routing
     - 1748 s
     - 6327 s
     - 6616 s
   * - fill and final report
     - 90 s
     - 109 s
     - 105 s

The first detailed routing went 7006, 2625, 2343, 275, 61, 9 and 0 violations, and its passes took
2759 CPU s against 4218 in CI. The derating raised the antenna violations found on the detailed
routes, though, from 10 to 21 and then 2, so the stock flow routed a second and a third time
(1484 and 1212 CPU s, each with its own pin access). Pin access alone came to 2926 CPU s (663 s in
global routing, then 610, 793 and 860 s). The slow setup slack fell from +0.166 to +0.085 ns.

To separate the load from the derating, we ran detailed routing again on CI's own global routing
database (platform derating, ``do-5_2_route``, four threads, development run) on the same machine
after attempt 5, at a load of 1 to 19. Its first three passes gave CI's 9678, 4903 and 4541 violations in 716, 719 and 722 CPU s,
against 1071, 1012 and 1002 s in CI. Most of the pass CPU that CI's run shows above attempt 5 is
therefore the load's, and the derating saves little in these passes while it adds a third routing
for antennas. That run then followed CI's run exactly (10 antenna diodes, a second routing from 344
violations) and took 4779 CPU s and 1331 s for the route stage, against 6327 CPU s with the derating.
We took the derating out again, so ``flow/config.mk`` is the one of CI's run.

The flow is still over the 90 CPU minutes and 40 minutes that the design review (D6) sets, and the
repeated routing for antennas is the largest share that a setting could remove. What was not tried:
``-no_pin_access`` on the later routing (the repair adds diodes and resizes cells after the first
pin access, so it is not known to be safe), placement settings (``GPL_TIMING_DRIVEN``, cell padding)
and a derating between the platform's and this one. The load's share of CI's figures is not
separated either, and the earlier stages here took 25 to 40 % less CPU than in CI on the same
netlist.

First routing without its own pin access
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Pin access ran three times: in global routing, at the start of the first detailed routing and again
in the routing after the antenna repair. The first two see the same placement, and global routing
writes its access points to the database, so the first detailed routing now reads them
(``-no_pin_access`` in ``DETAILED_ROUTE_ARGS``). The stock antenna loop passes the same arguments to
the routing after each repair, and with them detailed routing aborted on the new diodes, which have
no access points (``GuideProcessor::coverPins``, signal 6, in a run with ``-no_pin_access`` on every
routing). The loop therefore runs in ``flow/antenna_reroute.tcl`` with pin access
(``SKIP_ANTENNA_REPAIR_POST_DRT`` = 1).

Attempt 6, ``python3 -m flow.run`` at 01da20e (development run, four threads, load 0.5 to 5 and 5 to
11 in detailed routing, on the machine of this session, figures of the routed layout), met all six
rows in 1013 s of wall clock and 2912 CPU s: 0 routing violations, 0 net and 0 pin antenna
violations, setup +0.162 ns and hold +0.090 ns at slow, setup +3.075 ns and hold +0.048 ns at fast.
The first routing went 9678, 4903, 4541, 874, 71 and 0 violations, as in CI's run of 5d28fbe. The
repair inserted 10 diodes and one more routing, from 104 violations, left none. On a copy of the same
global routing database the stock route stage took 2799 CPU s against 2123 s, of which 307 s is the
skipped pin access and about 90 s the shorter second routing. We have not found why that routing
started from 104 violations against 344.

This machine is faster than the one of the earlier attempts: global routing took 422 CPU s against
1043 s in attempt 5 on the same netlist. Here the flow is within the 90 CPU minutes and 40 minutes of
the design review, and the committed configuration without this change would come to about 3570 CPU s
(an estimate from attempt 6 and the control, not a whole run). On the earlier machine, where each pin
access took 600 to 860 CPU s, the change should leave the flow at about 5600 to 6000 CPU s. The flow
bench stays out of CI's configuration until a run of ``.ci/run`` with it listed is within 90 minutes.

Attempt 2
~~~~~~~~~

Attempt 2, ``signoff sim signoff/slice.toml flow`` at commit ced04a3 (development run, two threads,
on a machine loaded to 5 to 9 on 8 cores), was stopped in its fourth detailed routing pass after
72 minutes, and the bench then exited non-zero as it must. At 45 % and 0.60, synthesis to detailed
placement took 7 minutes and 509 CPU s (162,612 um² placed, 50 %), the clock tree 1.6 minutes and
198 s, global routing 16.4 minutes and 1658 s (worst setup -0.37 ns on 95 endpoints, on the error
count), and detailed routing 43 minutes and 4947 s for pin access and three passes with 9839, 5433
and 4793 violations, 3603 of the last being met1 shorts. ``flow/corner_slack.tcl`` run by hand on
its clock-tree database gave setup -0.058 ns and hold 0.113 ns at the slow corner, and setup
3.069 ns and hold 0.051 ns at the fast corner.

Shared model fill, not adopted
------------------------------

A fill of the model is the same computation in the train bench, the lane and the logic bench at one
corner, so we built a store that let the first bench of a sign-off run fill a corner and the others
wait for it and copy the folder (keyed on a hash of the header, the cells netlist and the sources).
In development runs at tt it gave byte-identical model files and equal figures, and it would have
taken six of the nine fills out of CI (about 60 CPU minutes). We did not merge it, because the plan
keeps every bench's figures to the simulations of its own run: benches share no results and nothing
is cached between them, so the lane repeats the training that the train bench runs.

The same work found that the logic bench wrote its cells netlist from the schematic file of each
listed cell and ignored the configuration's ``[[cell]]`` override, so its fills used the delay line
without the estimated wire loads that the train bench and the lane simulated. The fix reads every
cell's netlist the way the configuration names it (see the drawn line in the slice, below).

Slice on the extracted delay line
---------------------------------

``signoff/slice.toml`` gives dqs_delay_line and sel_driver the layout key ``build/layout/{cell}.gds``
and keeps the plain schematic ``circuits/{cell}.spice`` as the LVS reference. The delay, train and lane
benches therefore simulate Magic's netlist of both cells, and the logic bench takes the same netlist
through ``train/corners.py``. The copy with estimated wire loads and its use in
``benches/records.toml`` are gone, so the crossed-corner delay record will also run on the extracted
line when it is next made.

The slice's configuration is of kind models, which has no drawn group. Its run checks no DRC, LVS or
pex on these cells (``signoff run signoff/slice.toml --only lock`` lists lock, logic, liberty, arcs,
reference, spec, rebuilt, goals and faults). Before the benches it extracts both cells with Magic and
matches them with netgen into ``cells/`` of the run folder, which took about 3 s in each ``signoff sim``
run below. DRC, LVS and the layout fault stay with ``signoff/dqs_delay_line.toml``, and ``make signoff``
and ``.ci/run`` build the layout before either configuration runs. The delay bench's notes read
"Configured netlists", because both of its cells are drawn. The train and lane benches list the ten
cells taken from their schematics, so their rows read "met on the schematic" although the line in them
is extracted.

The logic bench writes its own netlists. ``train.corners.prepare`` now reads each cell's schematic and
layout from the configuration, and for the drawn cells it runs ``signoff extract signoff/slice.toml
dqs_delay_line sel_driver`` once for all corners, with ``--out`` and ``--to`` under the bench's own
``corners/`` folder. The log folder must be given, because its default is the folder of a full run of
the configuration, which ``signoff extract`` empties first. The cells netlist written this way matched
the train bench's ``$SIGNOFF_NETLIST`` subcircuit for subcircuit (``build/runs/train_tt``). Until this
change the logic bench read ``circuits/{cell}.spice`` for every cell, so it simulated the line without
wire loads, not the estimated copy that the other benches had.

The schematic's fine step, span and code-0 delay stay in the records that ``make delay-schematic``
writes (``doc/records/delay_schematic_tt.txt``, ``_ss`` and ``_ff``, from ``signoff sim
signoff/slice.toml delay --schematic --samples 0`` at each corner) and in the table below, each with
its run. The schematic here is the drawn line's, without wire loads, so it is about 970 ps faster at
code 0 than the extracted line at tt.

Schematic figures printed by the delay bench
  The generator copied the schematic records into ``benches/delay.sp``, and a run whose supply,
  temperature and junction factor matched a record printed ``schematic_fine_step_ps`` and two more
  figures as if it had simulated them, because the comparison was meant to cost no second sweep in CI.
  A change to the line would have left them standing. The generator now writes no record into the
  deck, so the delay bench prints only what it simulates, and the comparison with the schematic is made
  here from the records and their runs.

Development runs of ``signoff sim signoff/slice.toml`` with the layout key of commit b2bbab6, one after
another with at most three cores of ours busy, on the 8-core machine with other work beside them (load
average 4 to 12). The schematic column, on the schematic with estimated wire loads, is CI's run of
c3460aa for the train and lane benches and ``make delay-structure``
(``doc/records/delay_structure_tt.txt`` as of commit 41ac34c) for the delay bench.

.. list-table::
   :header-rows: 1

   * - Run (folder under ``build/runs/``)
     - Extracted line
     - Schematic with estimated wire loads
     - CPU s
   * - delay tt, ``--samples 0`` (``delay_tt``)
     - step 10.02 ps, span 1793.5 ps, code 0 2739.2 ps, code 255 4532.7 ps
     - step 11.02 ps, span 1790.4 ps, code 0 2383.9 ps, code 255 4174.3 ps
     - 745
   * - train tt (``train_tt``)
     - ron 40.19 and 40.46 ohm, margins 0.335 and 0.354 UI, codes 31, 30, 29, 117
     - margins 0.352 and 0.345 UI, codes 31, 30, 30, 79
     - 672 (fill 586)
   * - train ss (``train_ss``)
     - ron 40.30 and 40.41 ohm, margins 0.326 and 0.340 UI, codes 50, 52, 31, 213
     - margins 0.330 and 0.345 UI, codes 50, 52, 30, 58
     - 570 (fill 500)
   * - train ff (``train_ff``)
     - ron 40.06 and 40.32 ohm, margins 0.311 and 0.313 UI, codes 15, 13, 29, 134
     - margins 0.326 and 0.317 UI, codes 15, 13, 29, 179
     - 704 (fill 608)
   * - lane ff (``lane_ff``)
     - 0 errors in 504 bits, read eye 0.766 UI and 357 mV, transistor margins 0.312 and 0.234 UI,
       43.1 pJ/b
     - 0 errors in 504 bits, read eye 0.766 UI and 359 mV, transistor margins 0.309 and 0.237 UI,
       43.1 pJ/b
     - 6198 (runs 5497, fill 605)

Codes are pull-up, pull-down, Vref and strobe delay, and margins are left and right. Every row of these
runs held. The lane at ff lost 0.003 UI of right margin against CI's run and keeps 0.084 UI over the
0.15 UI limit. The lane bench's exit status was 1 only because model_write_eye_height printed no
figure, which ``signoff/pending`` lists. The lanes at tt and ss were not run on the extracted line (a run at ss was stopped during its fill to
free the cores for the schematic record).

The trained delay codes moved with the added insertion delay. At tt the code rose by 38 (about 270 ps
at the mean step of 7.0 ps), which is one UI less the 355 ps added at code 0. At ss it rose by 155 to
213 and at ff it fell by 45 to 134. We did not work out which eye training took at ss, and no lane has
run on code 213.

The lane bench at ff took 6198 CPU s, within the 5408 to 6378 CPU s of the three lanes in CI's run of
c3460aa, and its three runs 5497 CPU s and 1854 s of wall clock. The train fills took 500 to 608 CPU s
against 534 to 775 s in the same CI run. The extracted delay sweep at tt took 745 CPU s, against 527 s
for the sweep of the schematic line and driver (``make delay-schematic-tt`` below). CI's run will give
the figures to carry into ``ci_time``.

The schematic record (``make delay-schematic``, development runs, schematic without wire loads):

.. list-table::
   :header-rows: 1

   * - Corner
     - fine_step_ps
     - monotonic_span_ps
     - delay_code0_ps
     - delay_code255_ps
     - CPU s
   * - tt
     - 11.70
     - 1779.9
     - 1769.4
     - 3549.2
     - 527
   * - ss
     - 13.12
     - 2244.5
     - 2407.1
     - 4651.7
     - 741
   * - ff
     - 15.23
     - 1439.8
     - 1345.1
     - 2784.9
     - 958

The schematic without wire loads misses the fine step at ff (15.23 ps against at most 15 ps), so
``signoff sim`` exits non-zero there. The target records the exit status and checks the record for
its figures. The slice never simulates this schematic, and the extracted line's step at ff was 11.34 ps in the
configuration's run of b6557ef.


Supply steps left out of the mismatch samples
---------------------------------------------

The delay deck measured the line's supply sensitivity (four short transients at codes 0 and 255)
in each of the ten mismatch samples at tt as well as at the corners, although the samples judge the
monotonic span alone and the sensitivity is read at the corners. The deck now reads the kit's
mismatch switch (``MC_MM_SWITCH``) and keeps the sweep alone in a sample, which takes the four
transients (about 32 ns of the 400 ns that a sample simulates) out of every sample. The corners and
the fill's delay deck still run the steps.

IBIS file
---------

The IBIS file describes the DQ pin as the lane places it (dq_io: pre-driver, six pull-up and six
pull-down legs, pad, ESD diodes and equaliser input). The typical, minimum and maximum columns are
the tt, ss and ff corners of the locked limits, each characterised at the codes that ZQ calibration
finds on the model of that corner in the same run. The file is committed as ``ibis/burlap_strobe.ibs``
for the board and package teams. ``make ibis`` simulates under ``build/ibis`` and writes it there, and
the ibis bench writes its own copy in its run folder and compares it with the committed one. The
file's first comment lines name the generator and the run that wrote it.

.. list-table:: Tables of the driver model (dq_driver) and the termination model (dq_odt)
   :header-rows: 1

   * - Table
     - Axis
     - Deck state
   * - [Pulldown]
     - pad -1.9 to 3.8 V in 0.1 V steps
     - driving low, less the off state
   * - [Pullup]
     - VDDQ minus pad, -1.9 to 3.8 V
     - driving high, less the off state
   * - [GND Clamp]
     - pad -1.9 to 3.8 V
     - off state up to VDDQ, held above it
   * - [POWER Clamp]
     - VDDQ minus pad, -1.9 to 3.8 V
     - what the off state adds above VDDQ (dq_odt: the termination on, less the ground clamp)
   * - [Rising Waveform], [Falling Waveform]
     - 0 to 1.485 ns in 15 ps steps from the input edge
     - 50 ohm to VDDQ
   * - C_comp
     - VDDQ/2, 100 MHz
     - off (dq_driver), termination on and equaliser biased (dq_odt)

Every I-V table, the clamps included, spans -VDDQ to 2 VDDQ of the fast corner, so every column is
simulated over the range that IBIS asks for. The clamp tables sum to the off-state current at every
pad voltage, and the driver tables have it taken out. Neither the specification nor the architecture
names a fixture for the V-t tables, so we used 50 ohm to VDDQ, as a POD pin is terminated. The V-t
tables start at the input edge of the pre-driver, so they carry the driver's delay. The receiver
thresholds (Vinl and Vinh) are the trained reference at 0.7 VDDQ plus and minus 100 mV, which we have
not characterised.

The I-V and V-t tables hold tt, ss and ff in the typical, minimum and maximum columns, because IBIS
takes those columns as the weak and strong corners. C_comp is different. IBIS takes its minimum and
maximum as the smallest and largest values, and the strong corner has the smallest capacitance here.
C_comp therefore holds the tt value as typical and the smallest and largest of the three corners as
minimum and maximum, and the file's notes name the corner of each value. In the run below that is
tt, ff and ss for both models. A reader that pairs C_comp with the I-V columns of one corner must take
the corner from the notes, not from the column.

dq_odt's power clamp carries the 60 ohm termination, so its axis reaches a pad of VDDQ - 3.8 V. At tt
and ss that is below -1.9 V (-2.0 and -2.09 V), where the ground-referenced off-state table ends. The
ground part taken out of the termination is extended there along the last segment of that table, as a
simulator that extends the ground clamp linearly would. The termination's last steps are then 51 ohm at tt and 53 and
45 ohm at ss, against 62 to 64 ohm on the steps before them, because the diode current grows faster
than its last segment. These points lie below -VDDQ at every corner.

Package
  The package values are the controller package of the channel model (``channel/build.py``,
  CONTROLLER), read from that module when the file is written. R is the bond wire and the package
  trace's DC resistance, without the trace's skin branches, L the bond wire and the trace, and C the
  trace and the pin. The model has one value of each, so the minimum and maximum columns are NA.

  .. list-table:: [Package] of the IBIS file
     :header-rows: 1

     * - Value
       - Typical
       - Parts
     * - R_pkg
       - 0.884 ohm
       - bond wire 0.2 ohm, 12 mm of trace at 57 ohm/m
     * - L_pkg
       - 6.62 nH
       - bond wire 3.0 nH, 12 mm of trace at 301.7 nH/m
     * - C_pkg
       - 2.226 pF
       - 12 mm of trace at 143.8 pF/m, pin 0.5 pF

  The project's channel model holds the same package between the pad and the board. A simulation
  that puts this file on the project's channel must therefore leave the file's package out, or the
  package is counted twice. The file's notes say so.

ZQ codes
  The codes come from zq_cal on the replica model in a small testbench (tb/zq_tb.sv), not from a
  whole fill. It runs only the two simulations that calibration reads: the leg sweep at VDDQ/2
  (``codes/legs``, written as leg_pu.txt and leg_pd.txt) and the comparator's offset search
  (``zq_offset``, which gives zq_offset_mv and the reference vhalf_v). These two and VDDQ are passed
  as plusargs rounded to six digits, as values.txt holds them. zq_cal runs with a settling count of 18
  behind one code register, as byte_phy places it, against 240 ohm. A flag, a missing or garbled leg
  file and a missing plusarg fail the bench.

The bench loads the file with pyibis-ami's parser, which gives models_loaded. pyibis-ami skips the
V-t tables and reads an NA minimum or maximum as the typical value, so complete_tables is
counted from the file's own text. A kind of table counts when every model that holds it has typical,
minimum and maximum columns and no NA in the typical one. A driver model without one of the six kinds,
an input model without a clamp, a file that pyibis-ami can't parse and a missing file fail the bench.

Committed file
  The bench then reads ``ibis/burlap_strobe.ibs``, which must exist and load as the written file does,
  or the bench fails. It compares the two files line by line, every line but blank ones and the line
  that names the run (``| Run:``). Each word that reads as an IBIS number is compared by its value as
  printed, so ``0.884`` and ``0.8840`` agree and a change in the last printed digit does not.
  differing_values counts the words and numbers that differ, and the row ibis_committed holds it at 0.
  A changed table is regenerated with ``make ibis`` and committed with the change that moved it.

Rows
  The rows ibis_ron_pullup_tt to ibis_ron_pulldown_ff of the configuration hold each column's
  pull-up and pull-down impedance at VDDQ/2 at 36 to 44 ohm. The bench reads them from the file's own
  tables (ron_pu_tt_ohm and the like), so a column built at wrong codes fails there.

The committed file is the one that ``signoff sim signoff/slice.toml ibis --corner tt --out
build/signoff/ibis_dev`` wrote at commit 374c581 (schematic). That run failed as it should, because no
file was committed yet. The same command with ``--out build/signoff/ibis_check`` at commit faca6d6,
with the file committed, met every row of the bench and gave the figures below:

.. list-table:: IBIS bench, every column at its own ZQ codes
   :header-rows: 1

   * - Column
     - Codes (pu, pd)
     - Pull-up at VDDQ/2
     - Pull-down at VDDQ/2
     - Termination at VDDQ/2
     - C_comp off
     - C_comp termination on
     - dV/dt rising, falling (20 to 80 %)
   * - typ (tt)
     - 31, 30
     - 40.19 ohm
     - 40.46 ohm
     - 60.3 ohm
     - 1.462 pF
     - 1.183 pF
     - 0.597 V in 47.9 ps, 50.0 ps
   * - min (ss)
     - 50, 52
     - 40.30 ohm
     - 40.41 ohm
     - 60.5 ohm
     - 1.631 pF
     - 1.302 pF
     - 0.568 V in 56.2 ps, 55.2 ps
   * - max (ff)
     - 15, 13
     - 40.06 ohm
     - 40.32 ohm
     - 60.1 ohm
     - 1.290 pF
     - 1.077 pF
     - 0.628 V in 39.8 ps, 44.2 ps

The C_comp figures above are each corner's own. As written in the file, C_comp is 1.462, 1.29 and
1.631 pF for dq_driver and 1.183, 1.077 and 1.302 pF for dq_odt (typical, minimum, maximum). The
termination is read from dq_odt's power clamp at VDDQ/2.

pyibis-ami loaded both models (models_loaded 2) and all six kinds of table were complete
(complete_tables 6). Every column gives 40.1 to 40.5 ohm at VDDQ/2 from its own tables, inside the
36 to 44 ohm of the ibis_ron rows. The written file agreed with the committed one (differing_values 0).
C_comp with the driver off holds the pad and the driver's share that the open item pin_capacitance
counts. The bench took 175 s of wall clock and 170 CPU s (cpu_seconds).

The write driver of the model is not rebuilt from these tables yet, so model_write_eye_height stays
in the open items.

Clamp tables short of their range
  The first file ended every clamp table at 1.9 V. dq_odt's power clamp carries the termination, so
  its table reached a pad of VDDQ - 1.9 V only (-0.1 V at tt), and a simulator extrapolated the
  termination below that pad. The claim in these notes that no table was extrapolated was wrong for
  it. The sweep already covered -1.9 to 3.8 V, so every clamp table is now written over the whole
  axis with no further simulation.

C_comp in corner order
  The first file wrote C_comp as tt, ss and ff like the other columns. That put 1.631 pF in the
  minimum column of dq_driver and 1.290 pF in its maximum (1.302 and 1.077 pF for dq_odt), so a board
  team taking the maximum for worst-case loading would have used a value 21 % low (17 % for dq_odt).
  C_comp now holds the smallest and largest values.

Package values of zero
  The first file gave R_pkg, L_pkg and C_pkg of zero because the project's channel carries the
  package. A board team simulates from the package ball with its own board and would have left the
  package out. The values now come from the channel model, as described above.

Sweeps at ff
  The first static deck held every state of the pin (driving low, driving high, off against ground and
  against VDDQ, termination on) in one DC sweep. At ff and -40 C every point of the sweep fell back to
  gmin stepping, which took about 30 s a point with all the states in one deck, and the deck had not
  finished after 5 minutes. Starting the sweep at VDDQ/2, larger iteration limits and ``rshunt=1e12``
  (all on the whole deck), and ``gmin=1e-10`` and ``rshunt=1e9`` (on one state) did not avoid the
  stepping. Each state then became a deck of its own. The stepping stayed, but cost under 2 s a point,
  about 100 CPU s a state at ff. tt and ss converge directly.

  Each state is now swept by a transient ramp of 0.1 V a microsecond, with a corner of the PWL source
  at every table voltage, so every table voltage is a time point. Only the operating point at the
  start of the ramp needs gmin stepping, and a state costs 2 to 5 CPU s at every corner. The pin
  capacitance draws about 0.15 uA from the ramp, which shows as -0.15 uA in the off states near zero
  volts. We tried a tighter tolerance to bring the ramp closer to the DC tables (development runs under
  ``build/dev/ramp``). With ``reltol=1e-4`` the ss deck with the pin off against ground had not
  finished after 10 minutes, and with ``3e-4`` it was stopped after 100 s, where the default takes
  3 s. The ramp therefore keeps the default tolerance.

Bench cost
  The first bench took 2833 CPU s and 48 minutes of wall clock (run of commit 3a156d4), of which about
  38 CPU minutes were the three whole model fills made only for their ZQ codes. The bench now runs the
  leg sweep and the comparator's offset search of each corner and zq_cal in the ZQ testbench, and the
  static tables come from the ramp. ``signoff sim signoff/slice.toml ibis`` on the work tree of commit
  a6e5362 (run folder ``build/signoff/slice.sim.ibis``, schematic and model) took 238 s of wall clock
  and 232 CPU s, one simulation at a time with the rest of the machine loaded by other work. The
  comparison with the committed file adds under 1 CPU s (0.8 s for the run of faca6d6). Under a load
  of 7 to 9 on the 8 cores, the bench took 281 CPU s at f893aa0 and 170 CPU s at faca6d6 with the same
  simulations.

  .. list-table:: ZQ codes (pu, pd) and cost of each part, run of commit a6e5362
     :header-rows: 1

     * - Corner
       - Whole fill (run of 3a156d4)
       - ZQ testbench
       - Legs and offset search
       - Static tables
       - Capacitance and V-t
     * - tt
       - 31, 30
       - 31, 30
       - 33 s
       - 15 s
       - 11 s
     * - ss
       - 50, 52
       - 50, 52
       - 32 s
       - 13 s
       - 13 s
     * - ff
       - 15, 13
       - 15, 13
       - 84 s
       - 18 s
       - 18 s

  The times are wall clock from the run folder's logs, with one ngspice running at a time. The offset
  search at ff is the largest part, because every operating point of it needs gmin stepping.

  The ramp's tables were compared with the DC tables of the run of 3a156d4, point by point, against
  1 % of the DC value or 10 uA, whichever is larger. Every table met it. The closest point is the ff
  pull-up at VDDQ minus the pad of -1.3 V (18.0 mA, 172 uA apart, 95 % of the allowance), where the
  pull-up is the difference of two clamp currents of about 0.18 A, each within the default relative
  tolerance of 1e-3. The other driver tables use at most 59 % of the allowance (tt pull-up) and the
  clamp tables at most 10 %. The capacitance and V-t decks did not change, and their results are
  identical to the earlier run.

Lane settling on the extracted line at ss
-----------------------------------------

The ss lane on the extracted line (delay code 213) stopped at its settling check in a development run
(``signoff sim signoff/slice.toml lane --corner ss`` on the work tree of edd3d7c): the strobe_out
edges of a later run were still 1.21 ps from those of the run before it in the last word before the
first compared slot, against the 1 ps that the check allows. The longer line at code 213 settles more
slowly after the cold start than the schematic line at code 58. Read from the same waveforms, the
shift falls by about 30 % every two slots, to 0.43 ps at slot 44 and 0.21 ps at slot 48. The bits,
the eye and the margins of that run were read with the check left out: 0 errors in 504 bits, read eye
0.875 UI and 422 mV, transistor margins 0.274 and 0.317 UI (extracted line, development run). The
settling span is now 52 slots, so each run is 224 bits from slots 0, 168 and 336, and the check's
window ends 8 slots later. The runs cost about 4 % more time points.

The whole CI run of ed550ba (``.ci/run`` on a clean clone, schematic with the extracted line) held
every row of the slice at every corner on the extracted line: 0 errors in 504 bits at tt, ss and ff,
transistor margins 0.299/0.317, 0.274/0.316 and 0.312/0.234 UI, read eye 0.844, 0.875 and 0.766 UI,
and the settling check at 0.19 to 0.26 ps with 52 settling slots. The delay bench gave 10.02, 12.35
and 11.34 ps steps and 1793, 2250 and 1440 ps spans, and 1786 to 1801 ps in the ten mismatch samples.

Write path model
----------------

The model's write path is the project's channel (channel_dq) between a driver rebuilt from the DQ
pin's IBIS file and a far end made of the same file's termination model. ``model/write_path.py``
reads ``ibis/burlap_strobe.ibs`` from the project root, and the lane runs it at its own corner after
the transistor runs. The lane reads the file before its fill, so a missing or garbled file, a
missing model, table or column, or a column whose [Voltage Range] is not the corner's VDDQ stops the
lane with a non-zero exit.

.. list-table:: Column of the IBIS file at each corner
   :header-rows: 1

   * - Corner
     - I-V tables, V-t tables and [Voltage Range]
     - C_comp
   * - tt
     - typ
     - typ
   * - ss
     - min
     - max
   * - ff
     - max
     - min

IBIS puts the smallest C_comp in the minimum column and the largest in the maximum one, whichever
corner each comes from. The slow corner therefore takes the largest and the fast corner the
smallest, as CMOS pins are usually paired. In the file of ``make ibis`` that is each corner's own
value for both models.

Rebuilt driver
~~~~~~~~~~~~~~

At every point of a V-t table, the current into the pin is the fixture's current less C_comp dV/dt
and the two clamp currents, and it equals Ku Ipu(VDDQ - V) + Kd Ipd(V). The file holds one fixture
for each edge (50 ohm to VDDQ), which gives one equation a point, so we take Kd = 1 - Ku: the
pull-up and pull-down switch in complement. Each table then gives Ku on its own time axis. A second
fixture (to ground) in the file would give both coefficients without that assumption.

Before scaling, Ku starts and ends within 6e-5 of its static values in every column, and it is then
scaled to run exactly from 0 to 1, so the static levels are those of the I-V tables. A difference
above 0.05 fails. On the falling edge Ku rises to about 1.13 at every corner just before it falls.
C_comp is measured with the legs off, and the coefficient carries the pin's charge during the edge
that C_comp does not describe. Into its own fixture the rebuilt driver gives its V-t tables back by
construction.

- Ku is a B source that follows pwl(time) over the whole bit stream. Each change of bit starts its
  edge's table at the bit's origin.
- The driver is a B current source at the near pad: Ku times the pull-up table, 1 - Ku times the
  pull-down table and both clamp tables, each a pwl() of the pad voltage, with C_comp to ground.
- The far pad carries dq_odt's clamps, which hold the 60 ohm termination, and its C_comp. The DQ
  die pad (dq_pad in dq_io) is part of that C_comp, so no pad capacitance is added at the DQ.
- The neighbours are driven and terminated as in the lane deck: 40 ohm sources with 100 ps edges,
  200 fF pads at both ends and 60 ohm to a bench VDDQ.
- The file's [Package] is left out, because channel_dq begins at the controller's die pad and holds
  the package itself.

The tables start at the pre-driver's input, so they carry its delay: the middle of an edge comes 420
to 705 ps after its origin (ff to ss), against a 625 ps bit. An edge therefore runs on until the next
edge leaves its first value, and by then it is within 2.2e-3 of its end at every corner. Our first
version cut each edge at the next bit's origin. At ss the coefficient was then still at its first
value, so a lone bit never switched. ``tests/test_write_path.py`` holds an edge with a long delay for
this case.

Launch time
  The IBIS tables hold no serializer, so the model needs the time from a bit's reference time to its
  edge's origin. We take it from the model's own launch time (dq_launch_ps in the fill's values.txt,
  the near pad of the rising step deck at half its step, -212 ps at tt). A launch run of one rising
  edge through the channel, 12.8 ns long, gives the rebuilt driver's delay from its origin to that
  crossing, and every edge of the stream is placed to match.

Eye
  One run carries the DQ stream of the lane's three runs (slots 0 to 559) and three repeats of its
  last word, and it stops 10 ns after the last sent bit, as each lane run does. The eye is the lane's
  union eye over slots 52 to 555, exactly the slots that the lane compares, at latencies up to 48 UI,
  on the far pad less the trained vref (vref_v). write_eye_height_error_pct is 100 times the
  magnitude of model minus transistors over transistors, and write_eye_height_model_minus_transistors_pct keeps the sign.

Cost
  The launch run and the stream run take 26 to 32 CPU s a corner (model_write_cpu_seconds), which is
  added to each lane. The lane's transistor runs take about 4800 CPU s at tt.

Results
~~~~~~~

The transistor eyes are the schematic with the extracted delay line. The lane run at tt is
``signoff sim signoff/slice.toml lane --corner tt --out build/signoff/lane_tt`` on the tree of commit
0312c90, which had no write model yet. The figures at tt were computed afterwards from that run
folder (its lane waveforms, model values and vref_v) by ``lane_results`` and ``write_comparison`` of
``lane/run.py`` at commit 53a8c1d (development run). The lanes at ss and ff printed their figures
themselves (``signoff sim signoff/slice.toml lane --corner ss --out build/signoff/lane_ss`` and the
same with ``--corner ff``, at commit 53a8c1d, development runs). Every run read a copy of the file that ``make ibis`` wrote at 0312c90, with the C_comp columns in
smallest and largest order. The committed file also extends dq_odt's POWER Clamp to -VDDQ to 2 VDDQ
and fills [Package]. The far pad stays inside the old clamp axis and the model leaves the package
out, so we expect the same figures from it, but no lane has run on the committed file yet.

Over the compared slots the model's far pad is 3.4 to 4.5 mV RMS and at most 21 mV from the
transistors' in each of the three runs at tt and ss. At the near pad the transistor driver overshoots
about 50 mV higher than the model (2.02 to 2.04 V against 1.97 to 1.99 V at tt).

.. list-table:: Write eye height at the far pad, model against transistors
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - Model minus transistors
     - Model CPU
     - Run
   * - tt
     - 369.2 mV
     - 376.1 mV
     - +1.87 %
     - 28.8 s
     - lane_tt (0312c90), model at 53a8c1d
   * - ss
     - 329.8 mV
     - 339.2 mV
     - +2.86 %
     - 32.3 s
     - lane_ss (53a8c1d)
   * - ff
     - 381.3 mV
     - 387.5 mV
     - +1.64 %
     - 25.7 s
     - lane_ff (53a8c1d)
