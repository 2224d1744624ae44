.. Written by doc/make_results.py from the reports of the run of .ci/run on a clean clone of commit ee4318a; edit the generator, not this file.

Every row of both configurations, from the run of .ci/run on a clean clone of commit ee4318a. The source says whether a figure comes from the
model, the schematic or the extracted layout. A range is over the fixed-seed mismatch samples of
that corner. Open rows stand in ``signoff/pending`` with their reasons.

.. list-table::
   :header-rows: 1

   * - Row
     - What
     - Limit
     - tt
     - ss
     - ff
     - Source
     - Status
   * - prbs_typical
     - Bit errors of the PRBS through driver, channel and receiver
     - at most 0
     - 0
     -  
     -  
     - schematic, extracted delay line
     - met
   * - prbs_typical_bits
     - Bits compared in the transistor lane
     - at least 500 bit
     - 504
     -  
     -  
     - schematic, extracted delay line
     - met
   * - prbs_corners
     - Bit errors of the PRBS through driver, channel and receiver at every corner
     - at most 0
     - 0
     - 0
     - 0
     - schematic, extracted delay line
     - met
   * - prbs_corners_bits
     - Bits compared in the transistor lane at every corner
     - at least 500 bit
     - 504
     - 504
     - 504
     - schematic, extracted delay line
     - met
   * - logic_bench
     - Failures of the self-checking logic bench around the model, calibration failure case included
     - at most 0
     - 2
     -  
     -  
     - logic (Icarus)
     - open
   * - logic_reset
     - Output bits still unknown after reset
     - at most 0
     - 0
     -  
     -  
     - logic (Icarus)
     - met
   * - flow_drc
     - Routing violations after the kit's stock OpenROAD flow
     - at most 0
     -  
     -  
     -  
     - not run
     - open
   * - flow_antenna
     - Antenna violations after the kit's stock OpenROAD flow
     - at most 0
     -  
     -  
     -  
     - not run
     - open
   * - flow_setup_slow
     - Worst setup slack, slow corner, 5% derate
     - at least 0 ns
     -  
     -  
     -  
     - not run
     - open
   * - flow_hold_slow
     - Worst hold slack, slow corner, 5% derate
     - at least 0 ns
     -  
     -  
     -  
     - not run
     - open
   * - flow_setup_fast
     - Worst setup slack, fast corner, 5% derate
     - at least 0 ns
     -  
     -  
     -  
     - not run
     - open
   * - flow_hold_fast
     - Worst hold slack, fast corner, 5% derate
     - at least 0 ns
     -  
     -  
     -  
     - not run
     - open
   * - ron_pullup
     - Driver pull-up impedance at VDDQ/2 with the ZQ code that the logic found
     - 36 to 44 ohm
     - 40.19
     - 40.3
     - 40.06
     - schematic, extracted delay line
     - met
   * - ron_pulldown
     - Driver pull-down impedance at VDDQ/2 with the ZQ code that the logic found
     - 36 to 44 ohm
     - 40.46
     - 40.41
     - 40.32
     - schematic, extracted delay line
     - met
   * - training_converged
     - ZQ calibration and the two-dimensional read search end with no failure flag
     - at least 1
     - 1
     - 1
     - 1
     - model (schematic, extracted delay line)
     - met
   * - zq_out_of_range_flagged
     - Failure flag raised with the ZQ resistor out of range, one case low and one high
     - at least 2
     - 2
     - 2
     - 2
     - model (schematic, extracted delay line)
     - met
   * - read_margin_left
     - Trained read margin before the sampling point at an estimated 1e-12, 4 ps rms random jitter, 25 ps DQ skew
     - at least 0.15 UI
     - 0.2706
     - 0.236
     - 0.2892
     - model (schematic, extracted delay line)
     - met
   * - read_margin_right
     - Trained read margin after the sampling point at an estimated 1e-12, 4 ps rms random jitter, 25 ps DQ skew
     - at least 0.15 UI
     - 0.2551
     - 0.221
     - 0.2683
     - model (schematic, extracted delay line)
     - met
   * - training_time
     - Byte training time in model time
     - at most 200 us
     - 171
     - 171.2
     - 172.6
     - model (schematic, extracted delay line)
     - met (stretch)
   * - read_eye_width
     - Read eye width at the equaliser output, neighbours switching
     - at least 0.6 UI
     -  
     - 0.7656
     -  
     - schematic, extracted delay line
     - met
   * - read_eye_height
     - Read eye height at the equaliser output, neighbours switching
     - at least 120 mVppd
     -  
     - 234.6
     -  
     - schematic, extracted delay line
     - met
   * - read_eye_width_typical
     - Read eye width at the equaliser output, typical, neighbours switching
     - at least 0.7 UI
     - 0.8281
     -  
     -  
     - schematic, extracted delay line
     - met (stretch)
   * - model_read_eye_width
     - Model against transistors on read eye width at the equaliser output
     - at most 20 %
     - 3.774
     - 4.082
     - 1.818
     - schematic, extracted delay line
     - met
   * - model_write_eye_height
     - Model, with its driver rebuilt from the IBIS tables, against transistors on write eye height at the far pad
     - at most 20 %
     - 2.296
     - 2.911
     - 1.836
     - schematic, extracted delay line
     - met
   * - energy
     - Energy per bit: termination, write, read and strobe paths and clock buffers
     - at most 55 pJ/b
     - 39.67
     -  
     -  
     - schematic, extracted delay line
     - met
   * - ibis_models
     - Models that the pyibis-ami parser loads from the IBIS file
     - at least 1
     - 2
     -  
     -  
     - schematic
     - met
   * - ibis_tables
     - Pull-up, pull-down, both clamps and both V-t tables, each with typical, minimum and maximum
     - at least 6
     - 6
     -  
     -  
     - schematic
     - met
   * - ctle_boost
     - Equaliser boost at 800 MHz over DC, top code
     - at least 6 dB
     -  
     - 8.405
     -  
     - schematic
     - met
   * - dqs_fine_step
     - Largest step of the strobe delay line between adjacent codes (extracted layout once drawn)
     - at most 15 ps
     - 10.36
     - 12.17
     - 12.6
     - extracted layout
     - met
   * - dqs_monotonic_span
     - Delay span from the lowest code over which every step is positive (extracted layout once drawn)
     - at least 625 ps
     - 1793
     - 2250
     - 1440
     - extracted layout
     - met
   * - dqs_monotonic_span_mismatch
     - The same span in ten fixed-seed mismatch samples at the typical corner
     - at least 625 ps
     - 1778 to 1803 (10 samples)
     -  
     -  
     - extracted layout
     - met
   * - slicer_offset
     - StrongARM input-referred offset, mean and three sigma over twenty fixed-seed samples
     - -20 to 20 mV
     - -9.571 to 11.02 (3sigma of 20 samples)
     -  
     -  
     - schematic
     - met
   * - ctle_peak_frequency
     - Frequency of the equaliser's largest gain over DC at the top code, swept from 100 kHz to 5 GHz, within a factor of 1.5 of the 800 MHz Nyquist frequency
     - 534 to 1200 MHz
     - 877.7
     - 729.9
     - 1144
     - schematic
     - met
   * - leg_monotonic
     - Smallest fall of leg resistance between adjacent codes, either leg, at VDDQ/2
     - at least 0.7 ohm
     - 1.362 to 1.388 (10 samples)
     -  
     -  
     - schematic
     - met
   * - leg_lsb
     - Larger of the two steps beside the code nearest 240 ohm, in percent of the lower resistance, either leg
     - at most 1.25 %
     - 1
     - 0.8318
     - 1.208
     - schematic
     - met
   * - leg_code0
     - Leg resistance at code 0, the higher of the two legs
     - at most 458 ohm
     - 347.9
     - 422.4
     - 291.9
     - schematic
     - met
   * - leg_code63
     - Leg resistance at code 63, the lower of the two legs
     - at least 126 ohm
     - 182.5
     - 218.2
     - 150.9
     - schematic
     - met
   * - leg_code240_pullup
     - Pull-up code nearest 240 ohm
     - at most 56
     - 31
     - 51
     - 15
     - schematic
     - met
   * - leg_code240_pulldown
     - Pull-down code nearest 240 ohm
     - at most 56
     - 31
     - 53
     - 14
     - schematic
     - met
   * - leg_merge_crossing
     - Worst difference of the 50 % crossing times between a pad driven by separate legs and one driven by legs merged with m, six edges and a termination turn-on
     - at most 1 ps
     - 0
     - 0
     - 0
     - schematic
     - met
   * - logic_cases
     - Runs of byte_tb in the logic bench, the plain case at each corner included
     - exactly 34
     - 34
     -  
     -  
     - logic (Icarus)
     - met
   * - transistor_margin_left
     - Trained read margin before the sampling point at an estimated 1e-12, on the transistor lane's equaliser output at its own strobe_out and strobe_outb rising crossings over every compared bit, with 4 ps rms random jitter, 25 ps DQ skew, 15 ps slicer aperture and setup spread, 5 ps for half the strobe receiver's duty-cycle distortion and the threshold shifted both ways by the slicer offset and the Vref error
     - at least 0.15 UI
     - 0.2568
     - 0.2013
     - 0.2792
     - schematic, extracted delay line
     - met
   * - transistor_margin_right
     - Trained read margin after the sampling point at an estimated 1e-12, on the transistor lane's equaliser output at its own strobe_out and strobe_outb rising crossings over every compared bit, with 4 ps rms random jitter, 25 ps DQ skew, 15 ps slicer aperture and setup spread, 5 ps for half the strobe receiver's duty-cycle distortion and the threshold shifted both ways by the slicer offset and the Vref error
     - at least 0.15 UI
     - 0.2672
     - 0.2207
     - 0.2901
     - schematic, extracted delay line
     - met
   * - ibis_ron_pullup_tt
     - Pull-up impedance at VDDQ/2 of the IBIS file's typical column (tt), from its own I-V table at the ZQ codes found on the model of tt
     - 36 to 44 ohm
     - 40.19
     -  
     -  
     - schematic
     - met
   * - ibis_ron_pulldown_tt
     - Pull-down impedance at VDDQ/2 of the IBIS file's typical column (tt), from its own I-V table at the ZQ codes found on the model of tt
     - 36 to 44 ohm
     - 40.46
     -  
     -  
     - schematic
     - met
   * - ibis_ron_pullup_ss
     - Pull-up impedance at VDDQ/2 of the IBIS file's minimum column (ss), from its own I-V table at the ZQ codes found on the model of ss
     - 36 to 44 ohm
     - 40.3
     -  
     -  
     - schematic
     - met
   * - ibis_ron_pulldown_ss
     - Pull-down impedance at VDDQ/2 of the IBIS file's minimum column (ss), from its own I-V table at the ZQ codes found on the model of ss
     - 36 to 44 ohm
     - 40.41
     -  
     -  
     - schematic
     - met
   * - ibis_ron_pullup_ff
     - Pull-up impedance at VDDQ/2 of the IBIS file's maximum column (ff), from its own I-V table at the ZQ codes found on the model of ff
     - 36 to 44 ohm
     - 40.06
     -  
     -  
     - schematic
     - met
   * - ibis_ron_pulldown_ff
     - Pull-down impedance at VDDQ/2 of the IBIS file's maximum column (ff), from its own I-V table at the ZQ codes found on the model of ff
     - 36 to 44 ohm
     - 40.32
     -  
     -  
     - schematic
     - met
   * - ibis_committed
     - Words and numbers of the IBIS file that the bench writes that differ from ibis/burlap_strobe.ibs, numbers compared at the digits printed, the run line left out
     - at most 0
     - 0
     -  
     -  
     - schematic
     - met
   * - margin_agreement_left
     - Model's read margin before the sampling point against the transistor lane's, at the lane's codes over the same compared bits, both through the same timing budget (model and transistors)
     - at most 0.03 UI
     - 0.02614
     - 0.03487
     - 0.01609
     - schematic, extracted delay line
     - open
   * - margin_agreement_right
     - Model's read margin after the sampling point against the transistor lane's, at the lane's codes over the same compared bits, both through the same timing budget (model and transistors)
     - at most 0.03 UI
     - 0.005061
     - 0.0003335
     - 0.01083
     - schematic, extracted delay line
     - met
   * - fine_step
     - Largest step of the drawn strobe delay line between adjacent codes, extracted layout
     - at most 15 ps
     - 10.36
     - 12.17
     - 12.6
     - extracted layout
     - met
   * - monotonic_span
     - Delay span over which the drawn line is monotonic, extracted layout
     - at least 625 ps
     - 1793
     - 2250
     - 1440
     - extracted layout
     - met
