burlap-strobe datasheet
=======================

burlap-strobe is one DQ pin with its strobe of a DDR4-style byte slice at 1.6 Gb/s per pin, on the
SKY130 PDK with 1.8 V devices. This sheet covers the first transistor cut of the write and read data
paths. Every figure names the run that made it and comes from the schematic with junction areas and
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
     - 70 always-on fingers and a 6-bit binary trim, each finger its own high-resistance poly with a
       switch of at most 7.3 % of the finger
   * - pod_driver
     - d oe odt_en pu5..pu0 pd5..pd0 pad vdd vddq vss
     - pre-driver with break-before-make, six pull-up and six pull-down legs; legs 0 to 3 of the pull-up
       side form the 60 ohm termination
   * - dq_pad
     - pad vddq vss
     - MIM pad plate and the kit's ESD diodes, 201 fF at VDDQ/2 (tt)
   * - ctle
     - inp vref boost2..boost0 ibias outp outn vdd vss
     - lvt source-degenerated pseudo-differential pair with split tails, switched Rs and Cs banks,
       poly loads; 50 uA into ibias
   * - strongarm
     - inp inn clk q qb vdd vss
     - StrongARM latch with an SR output latch; clk high evaluates
   * - vref_ladder
     - code5..code0 vref vhalf vddq vss
     - poly ladder with a six-level tap tree, MIM decoupling and a VDDQ/2 tap
   * - dqs_receiver
     - dqs_t dqs_c ibias strobe vdd vss
     - lvt differential pair, two mirror-loaded pairs with swapped inputs, cross-coupled CMOS stages;
       50 uA into ibias
   * - dqs_delay_line
     - in sel255..sel0 out outb vdd vss
     - 16 inverter pairs with 256 lvt gate-capacitance units, eight on each node of a pair, filled
       pair after pair and alternating between the two nodes
   * - strobe_divider
     - strobe strobeb rst ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob wclk vdd vss
     - even counter on the falling strobe, odd clocks copied on the next rising strobe, two-flop reset
       synchroniser
   * - demux4
     - d ck ckb ck2 ck2b q3..q0 vdd vss
     - 1:2 on the strobe/2 clocks then 1:2 on the strobe/4 clocks, all four outputs retimed together

Results
-------

Lane at every corner (bench ``lane``, ``signoff sim signoff/slice.toml lane --corner C``). The lane is
the loopback fixture: the near-end DQ I/O drives PRBS15 through the controller package, the channel and
the DRAM package into the far-end DQ I/O, which terminates with four pull-up legs and receives; both
neighbours switch with PRBS15 of other seeds; the strobe comes from a 34 ohm bench source through the
differential copy of the channel. Two ngspice runs of 320 bits each carry the stream.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - bits compared
     - 505
     - 491
     - not measured yet
   * - bit errors
     - 200
     - 190
     - not measured yet
   * - read eye width at the equaliser output (UI)
     - 0.75
     - 0.73
     - not measured yet
   * - read eye height at the equaliser output (mVppd)
     - 1139
     - 993
     - not measured yet
   * - write eye height at the far pad against vref (mV)
     - 318
     - 269
     - not measured yet
   * - energy (pJ/b)
     - 61.3
     - 56.0
     - not measured yet
   * - far pad high and low (V, DC)
     - 1.80 / 0.749
     - 1.71 / 0.712
     - not measured yet
   * - leg at the chosen code, pull-up and pull-down (ohm)
     - 240.8 / 240.9 (development leg sweep)
     - 239.7 / 239.9 (development leg sweep)
     - 241.2 / 239.4 (development leg sweep)

Blocks (``signoff run signoff/slice.toml``, 2026-12-19):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - equaliser boost at 800 MHz over DC, top code, ss
     - at least 6 dB
     - 8.54 dB (7.40 dB at ff, ``make review-r5``)
   * - strobe delay largest step
     - at most 15 ps
     - 12.45 ps at ss, 9.66 ps at ff
   * - strobe delay monotonic span
     - at least 625 ps
     - 1466 ps at ff, 2275 ps at ss
   * - span in 10 mismatch samples at tt
     - at least 625 ps
     - 1800 to 1817 ps
   * - StrongARM offset, mean and 3 sigma of 20 samples at tt
     - within ±20 mV
     - -15.3 to 13.3 mV
   * - word pairing over 8 reset phases (``make review-r4``)
     - 0 errors
     - 0 at ss and ff
   * - large-signal equaliser crossing-delay difference (``make review-r5``)
     - 5 ps target
     - 43.7 ps at ss, 25.7 ps at ff (open)

.. image:: img/read_eye_tt.png

.. image:: img/delay_code_tt.png
