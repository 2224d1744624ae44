burlap-strobe datasheet
=======================

burlap-strobe is one DQ pin with its strobe of a DDR4-style byte slice at 1.6 Gb/s per pin, on the
SKY130 PDK with 1.8 V devices. This sheet covers the transistor write and read data paths. Every figure names the run that made it and comes from the schematic with junction areas and
estimated wire loads. Nothing is drawn yet, and nothing here comes from the real-number model, which
is not built yet.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD = VDDQ
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80 V
     - 27 °C
     - typical
   * - ss
     - slow
     - 1.71 V
     - 125 °C
     - high
   * - ff
     - fast
     - 1.89 V
     - -40 °C
     - low

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Design
   * - ser_mux2
     - d0 d1 ck ckb q vdd vss
     - latch on the late input, transmission-gate mux; q shows d0 while ck is low and d1 while ck is high
   * - serializer
     - d7..d0 ck800 ck800b ck400 ck400b ck200 ck200b q vdd vss
     - four ser_mux2 at ck200, two at ck400, one at ck800; d0 leaves first
   * - pod_leg_pu, pod_leg_pd
     - pad en code5..code0 vddq vss
     - 70 always-on units and trim segments of 32, 16, 8, 4, 2 and 1 units, the 32 and 16 built from
       copies of the 8-unit segment, each segment one high-resistance poly body with a switch of at
       most 10 % of it (8.4 % pull-up, 8.0 % pull-down at ss)
   * - pod_driver
     - d oe odt_en pu5..pu0 pd5..pd0 pad vdd vddq vss
     - pre-driver with break-before-make, six pull-up and six pull-down legs written as three
       instances with m; the four termination-capable pull-up legs form the 60 ohm termination
   * - dq_pad
     - pad vddq vss
     - MIM pad plate and the kit's ESD diodes, 201 fF at VDDQ/2 (tt)
   * - ctle
     - inp vref boost2..boost0 ibias outp outn vdd vss
     - source-degenerated pseudo-differential pair of standard-threshold devices with split tails,
       switched Rs and Cs banks and wide-poly loads; ctle_bias into ibias
   * - strongarm
     - inp inn clk q qb vdd vss
     - StrongARM latch with an SR output latch; clk high evaluates
   * - vref_ladder
     - code5..code0 vref vhalf vddq vss
     - poly ladder of 153 equal units with a six-level tap tree, MIM decoupling and a VDDQ/2 tap,
       51.96 % to 93.14 % of VDDQ in 0.654 % steps
   * - dqs_receiver
     - dqs_t dqs_c ibias strobe vdd vss
     - lvt differential pair, two mirror-loaded pairs with swapped inputs, cross-coupled CMOS stages;
       dqs_bias into ibias
   * - dqs_delay_line
     - in sel255..sel0 out outb vdd vss
     - 16 inverter pairs with 256 lvt gate-capacitance units, eight on each node of a pair, filled
       pair after pair and alternating between the two nodes
   * - sel_driver
     - d q vdd vss
     - the output inverter of a dfxtp_4 flop, one on each select line of the delay line (256 in
       dqs_select, each with 15 fF of wire)
   * - strobe_divider
     - strobe strobeb rst ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob wclk vdd vss
     - even counter on the falling strobe, odd clocks copied on the next rising strobe, two-flop reset
       synchroniser
   * - demux4
     - d ck ckb ck2 ck2b q3..q0 vdd vss
     - 1:2 on the strobe/2 clocks then 1:2 on the strobe/4 clocks, all four outputs retimed together

Bias
----

One table, ``circuits/bias.spice``, sets the bench currents for the block benches and the lane.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Use
   * - ctle_bias
     - 50 uA
     - equaliser mirror input, 1:10 to each tail (0.90 mA for the equaliser at tt, ctle bench)
   * - dqs_bias
     - 50 uA
     - strobe receiver

Results
-------

Lane at every corner (bench ``lane``), from one run of ``.ci/run`` on a clean clone of commit 898d86a,
2026-12-20, schematic. The lane is the loopback fixture: the near-end DQ I/O drives PRBS15 through the
controller package, the channel and the DRAM package into the far-end DQ I/O, which terminates with four
pull-up legs and receives. Both neighbours switch with PRBS15 of other seeds and terminate to a bench
supply. The strobe comes from a 34 ohm bench source through the differential copy of the channel. Two
ngspice runs of 312 bits each carry the stream at tt and ss, three of 216 bits at ff.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - bits compared
     - 546
     - 560
     - 552
   * - bit errors
     - 0
     - 0
     - 0
   * - read eye width at the equaliser output (UI)
     - 0.844
     - 0.875
     - 0.813
   * - read eye height at the equaliser output (mVppd)
     - 403
     - 433
     - 365
   * - write eye height at the far pad against vref (mV)
     - 372
     - 333
     - 407
   * - energy, one DQ with the whole strobe path (pJ/b)
     - 40.6
     - 37.3
     - 43.9
   * - energy, one DQ of the byte with an eighth of the strobe path (pJ/b)
     - 20.1
     - 18.7
     - 21.3
   * - far pad high and low (V, DC)
     - 1.80 / 0.748
     - 1.71 / 0.713
     - 1.89 / 0.784
   * - leg at the chosen code, pull-up and pull-down (ohm)
     - 241.2 / 240.3
     - 239.8 / 240.5
     - 240.4 / 239.0

Blocks (same run):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - equaliser boost at 800 MHz over DC, top code, ss
     - at least 6 dB
     - 6.72 dB (4.14 dB at ff, ``make review-r5``)
   * - equaliser pair saturation margin at ss, pad at VDDQ, VDDQ + 0.3 V and 0.55 V
     - above 0
     - 409, 73 and 50 mV (ctle bench)
   * - strobe delay largest step
     - at most 15 ps
     - 12.32 ps at ss, 11.02 ps at tt, 10.90 ps at ff
   * - strobe delay monotonic span
     - at least 625 ps
     - 1448 ps at ff, 1790 ps at tt, 2253 ps at ss
   * - span in 10 mismatch samples at tt
     - at least 625 ps
     - 1782 to 1799 ps
   * - strobe line supply sensitivity, codes 0 and 255
     - none yet
     - 2.12 and 3.64 ps/mV at tt, 3.11 and 4.91 at ss, 1.49 and 2.51 at ff
   * - StrongARM offset, mean and 3 sigma of 20 samples at tt
     - within ±20 mV
     - -13.5 to 15.6 mV
   * - driver pin capacitance, all legs off
     - 600 fF budget
     - 1.19 pF at tt, 1.31 pF at ss, 1.05 pF at ff (open)
   * - word pairing over 8 reset phases (``make review-r4``)
     - 0 errors
     - 0 at ss and ff
   * - large-signal equaliser crossing-delay difference (``make review-r5``)
     - 5 ps target
     - 14.0 ps at ss, 9.0 ps at ff (open)

.. image:: img/read_eye_tt.png

.. image:: img/delay_code_tt.png
