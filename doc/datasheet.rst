burlap-strobe datasheet
=======================

burlap-strobe is one DQ pin with its strobe of a DDR4-style byte slice at 1.6 Gb/s per pin, on the
SKY130 PDK with 1.8 V devices. This sheet covers the transistor write and read data paths, the byte
logic and its real-number model. Every figure names the run that made it and says whether it comes from
the schematic (junction areas and estimated wire loads), from the extracted layout or from the model.
Only the strobe delay line and its select driver are drawn.

Block diagram
-------------

::

   write   d[7:0] words -> serializer 8:1 (ser_mux2 tree) -> pod_driver -> dq_pad --+
                          (bench ck200/400/800)                                       |
                                                      controller package, channel, DIMM, DRAM package
                                                                                      |
   read    q[3:0] x2 <- demux4 x2 <- strongarm x2 <- ctle <- dq_pad + 60 ohm ODT (pull-up legs)
                          ^              ^  ^          ^
                   strobe_divider <- dqs_delay_line   vref_ladder
                                       ^        ^
                    dqs pads + ODT -> dqs_receiver   dqs_select (256 sel_driver)

The byte logic (``byte_phy``) drives the codes of the legs, the Vref ladder and the delay line, and
reads the ZQ comparator and the slicers through the real-number model in the logic bench.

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
     - source-degenerated pseudo-differential pair of standard-threshold devices with split 1 um
       tails, each gate set halfway between its input and VDD by a compensated poly divider, switched
       Rs and Cs banks and wide-poly loads; ctle_bias into ibias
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
     - equaliser mirror input, 1:10 to each tail (1.16 mA for the equaliser at tt, ctle bench,
       development run at 8d75eff)
   * - dqs_bias
     - 50 uA
     - strobe receiver

Results
-------

.. include:: results.rst

The channel's loss, from the channel build (``python3 -m channel.build``):

.. image:: img/channel_loss.png

Lane at every corner (bench ``lane``), from one run of ``.ci/run`` on a clean clone of commit ee4318a,
2026-12-23, schematic with the extracted strobe delay line and select driver, on the codes that the logic found on the model in the same run. The lane is the
loopback fixture: the near-end DQ I/O drives PRBS15 through the controller package, the channel and the
DRAM package into the far-end DQ I/O, which terminates with four pull-up legs and receives. Both
neighbours switch with PRBS15 of other seeds, launched at the DQ's own launch time as the byte's other
DQs are, and terminate to a bench supply. The strobe comes from a
34 ohm bench source through the differential copy of the channel. Three ngspice runs of 224 bits each
carry the stream at every corner. Each repeats the last 56 bits of the one before it, and 504 bits are
compared, each once, with one eye over all of them at a common phase.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - codes: pull-up, pull-down, Vref, strobe delay
     - 31, 30, 35, 125
     - 50, 52, 36, 82
     - 15, 13, 37, 135
   * - bits compared
     - 504
     - 504
     - 504
   * - bit errors
     - 0
     - 0
     - 0
   * - read eye width at the equaliser output (UI)
     - 0.828
     - 0.766
     - 0.859
   * - read eye width of the model on the same bits (UI)
     - 0.859
     - 0.797
     - 0.875
   * - read eye height at the equaliser output (mVppd)
     - 230
     - 235
     - 239
   * - read margin left and right on the transistors at 1e-12 (UI)
     - 0.257, 0.267
     - 0.201, 0.221
     - 0.279, 0.290
   * - read margin left and right of the model on the same bits (UI)
     - 0.283, 0.262
     - 0.236, 0.221
     - 0.295, 0.279
   * - model's slicer instants against the transistors', even and odd (ps)
     - +1.6, -2.6
     - +5.0, -6.0
     - -0.4, -6.5
   * - write eye height at the far pad against vref (mV)
     - 349.2
     - 328.2
     - 369.3
   * - write eye height of the model, driver rebuilt from the IBIS tables, same bits (mV)
     - 357.3 (+2.3 %)
     - 337.8 (+2.9 %)
     - 376.1 (+1.8 %)
   * - energy, one DQ with the whole strobe path, ones and zeros weighted equally (pJ/b)
     - 39.7
     - 36.2
     - 43.3
   * - energy, one DQ of the byte with an eighth of the strobe path (pJ/b)
     - 18.8
     - 17.5
     - 20.3
   * - far pad high and low (V, DC, run of commit 47c7e1e at the same driver codes)
     - 1.80 / 0.752
     - 1.71 / 0.712
     - 1.89 / 0.789
   * - leg at the chosen code, pull-up and pull-down (ohm, run of commit 47c7e1e at the same codes)
     - 241.2 / 242.7
     - 241.8 / 242.4
     - 240.4 / 241.9

Blocks (same run):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - equaliser boost at 800 MHz over DC, top code, ss
     - at least 6 dB
     - 8.41 dB (7.58 dB at tt, 6.89 dB at ff, ctle bench, schematic)
   * - frequency of the equaliser's largest gain, top code, swept to 5 GHz
     - 534 to 1200 MHz
     - 878 MHz at tt, 730 MHz at ss, 1144 MHz at ff (ctle bench, schematic)
   * - equaliser pair saturation margin at ss, pad at VDDQ, VDDQ + 0.3 V and 0.55 V
     - above 0
     - 334, 165 and 200 mV (ctle bench, schematic)
   * - strobe delay largest step
     - at most 15 ps
     - 12.17 ps at ss, 10.36 ps at tt, 12.60 ps at ff (extracted line)
   * - strobe delay monotonic span
     - at least 625 ps
     - 1440 ps at ff, 1793 ps at tt, 2250 ps at ss (extracted line)
   * - span in 10 mismatch samples at tt
     - at least 625 ps
     - 1778 to 1803 ps (extracted line)
   * - strobe line supply sensitivity, codes 0 and 255
     - none yet
     - 2.50 and 3.96 ps/mV at tt, 3.54 and 5.36 at ss, 1.58 and 2.73 at ff (extracted line)
   * - StrongARM offset, mean and 3 sigma of 20 samples at tt
     - within ±20 mV
     - -9.6 to 11.0 mV
   * - driver pin capacitance, all legs off
     - 600 fF budget
     - 1.19 pF at tt, 1.31 pF at ss, 1.05 pF at ff (open)
   * - word pairing over 8 reset phases (``make review-r4``)
     - 0 errors
     - 0 at ss and ff
   * - equaliser crossing-delay difference, first edge after 16 equal bits against 1010 (ctle bench)
     - 5 ps target
     - 26.4 ps at ss, 11.5 ps at ff, of which 5.2 and 5.3 ps large-signal (schematic, open)

The read eye plots below are of the lane at tt and at ss, all three runs at the common phase, drawn by
``lane/plots.py`` from the lane bench in the run of ``.ci/run`` on a clean clone of commit ee4318a
(schematic with the extracted strobe delay line):

.. image:: img/read_eye_tt.png

.. image:: img/read_eye_ss.png

The delay against code at ss and at tt comes from the delay bench in CI's run of 85b81d1 on the
extracted strobe delay line. The delay bench holds no equaliser.

.. image:: img/delay_code_ss.png

.. image:: img/delay_code_tt.png

IBIS model of the DQ pin
------------------------

``ibis/burlap_strobe.ibs`` describes the DQ pin for the board and package teams. The model dq_driver
is the driver with its pad, ESD and equaliser input, and dq_odt is the same pin receiving with the
60 ohm termination on. The I-V and V-t tables hold tt, ss and ff as the typical, minimum and maximum
columns, each at the ZQ codes of that corner. C_comp holds the tt value and the smallest and largest
of the three, and the file's notes name the corner of each. Every I-V table spans -1.9 to 3.8 V, and
the V-t tables are taken into 50 ohm to VDDQ from the pre-driver's input edge. [Package] holds the
controller package of the project's channel model, lumped (0.884 ohm, 6.62 nH, 2.226 pF), which that
channel model already contains. The ibis bench writes the file again in every CI run and fails when
a printed value differs from the committed file.

.. list-table:: IBIS columns, ibis bench in the CI run of commit ee4318a (schematic)
   :header-rows: 1

   * - Figure
     - tt (typ)
     - ss (min)
     - ff (max)
   * - ZQ codes, pull-up and pull-down
     - 31, 30
     - 50, 52
     - 15, 13
   * - pull-up and pull-down impedance at VDDQ/2 from the tables (ohm)
     - 40.19, 40.46
     - 40.30, 40.41
     - 40.06, 40.32
   * - C_comp, dq_driver and dq_odt (pF)
     - 1.457, 1.177
     - 1.632, 1.295
     - 1.281, 1.067

The lane's model of the write path rebuilds the driver from these tables (switching coefficients
from the V-t tables, the pull-down's taken as the complement of the pull-up's) and terminates the far
pad with dq_odt. The model's write eye height at the far pad is compared with the transistors' over
the lane's compared bits (row model_write_eye_height, in the results above).

Strobe delay line layout
------------------------

The line is drawn by ``layout/dqs_delay_line.py`` as two halves about a centre vdd rail, with the a
nodes above it and the b nodes below, shifted by half a stage. One stage cell (inverter, met2 strap
and eight units) is placed 32 times, so every stage node carries the same wiring (5.6 fF). The select
driver is drawn as one 2.6 um nfet and one 4 um hvt pfet. The output split is drawn as a mirrored pair
about the rail, with the same pins, risers and crossings on split_true and split_comp (7.64 and 8.03 fF
extracted). Figures from ``signoff run signoff/dqs_delay_line.toml`` in CI's run of 85b81d1 (extracted
layout), which passed DRC, LVS and the layout fault:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Largest step between codes (at most 15 ps)
     - 10.36 ps
     - 12.17 ps
     - 12.60 ps
   * - Monotonic span (at least 625 ps)
     - 1793.3 ps
     - 2250.0 ps
     - 1440.0 ps
   * - Delay at code 0
     - 2700 ps
     - 3651 ps
     - 2053 ps
   * - Delay at code 255
     - 4493 ps
     - 5901 ps
     - 3493 ps
   * - Out to outb skew at code 0 and 255, and the worst over the codes
     - -20.1, -19.7, -21.2 ps
     - +14.0, +16.3, +24.2 ps
     - -41.3, -37.4, -41.3 ps

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring capacitance
   * - dqs_delay_line
     - 5500 um²
     - 471.5 fF before the split was redrawn (5642.2 um²)
   * - sel_driver
     - 19.9 um²
     - 2.9 fF

The slice's configuration simulates this extracted line and select driver in the lane and in the delay,
train and logic benches. The lane and training figures of this sheet come from CI's run of ee4318a on
that extracted line, in which the trained delay codes were 125, 82 and 135 at tt, ss and ff.

.. image:: img/dqs_delay_line_layout.png

.. image:: img/delay_code_extracted.png

Byte logic
----------

``byte_phy`` (``rtl/``) serves eight DQ and one DQS. After reset it calibrates the driver against the
ZQ resistor, trains the read path and raises ``done`` or ``fail``. ZQ calibration runs a successive
approximation on the pull-up leg against the ZQ pin, then on the pull-down leg against a replica
pull-up at the found code. Each search runs twice, with the comparator inputs swapped, and the two
codes are averaged, so the comparator offset cancels to within a code. Both searches of a leg ending
at the same end of the range (0 or 63) raise the out-of-range flag.

Every search is confirmed before it is used. The comparator is fired twice at the code found and twice
at the next code, and it must give the same decision within each pair and keep the first code but not
the second (at code 63 it must keep 62 and 63). The two swapped searches of a leg may differ by at most
14 codes. Twice the 20 mV offset bound over the smallest node step (3.22 mV a code at ss, from the leg
table of an ss model fill of commit 6df2eee at VDDQ 1.71 V) is 12.4 codes, so the rounded codes of a
good comparator are at most 13 apart, and one code is kept as margin. A failed confirmation or a wider
spread stops the calibration with the comparator-fault flag and leaves the searched leg at code 32. In
the zq_cal unit bench a comparator stuck at either level, one that toggles at every firing or every
clk100 cycle, and one that decides at random (20 seeds) all end with this flag. The confirmations add
16 firings of 20 cycles each to a calibration, 3.2 us at 100 MHz.

A leg whose override is enabled when calibration starts is not searched. It keeps the code found by
the last calibration, and its overridden bit in STATUS stays set until the next calibration starts.
The pull-down is then searched against the pull-up code that is driven, which is the override value
when the pull-up is overridden, so an override far from the calibrated code can leave the pull-down
out of range.
Overrides are meant to be written before a run or after it, because a code changed during a search
moves the node under the comparator.

Read training scans the Vref code against the strobe delay code on PRBS bursts, first on a coarse grid
(every 8th Vref code, every 4th delay code), and keeps the widest delay region with failing codes on
both sides, so an eye cut by the end of the delay range is never taken. At that region's centre it
searches the Vref range. Vref is then trained for the widest delay window. The window is measured at a
base code, which is the centre of the Vref range when both of its edges fail inside the ladder and the
best coarse row otherwise. It is then measured 4, 2 and 1 codes below and above the base, and the base
moves to any strictly wider window. The delay is the centre of the last base window. Edge searches step
by the coarse stride and then halve the bracket down to adjacent codes.

If a delay edge at the base Vref still passes at code 0 or 255, that region is dropped, one coarse
delay row is scanned again at that Vref, and its widest bounded region is taken without further Vref
steps. Training fails when that row holds no bounded region. At an overridden delay, training keeps the override's code and
takes the centre of the widest run of passing Vref codes.

The strobe dividers and FIFOs are held in reset across every code change until the line has flushed.
A delay override written once the dividers run takes the same path: read_train holds the dividers and
FIFOs, moves the line, releases them after the flush and runs word alignment again, with training busy
raised meanwhile. Before the first training the dividers are still held and the code moves at once.
Word alignment uses a marker that is unique over several words and ends when the marker stands on all
eight DQ in the same clk100 cycle; it runs only after the last release.

.. list-table:: Ports of byte_phy (DQ = 8)
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Clock
     - Function
   * - clk100, clk200
     - in
     - 1, 1
     -
     - word clock, serializer word clock with rising edges aligned
   * - rst_n
     - in
     - 1
     - async
     - reset, released synchronously inside
   * - reg_addr, reg_write, reg_wdata, reg_rdata
     - in, in, in, out
     - 8, 1, 32, 32
     - clk100
     - register port, read data one cycle after the address
   * - tx_data, rx_data, rx_valid
     - in, out, out
     - 128, 128, 1
     - clk100
     - mission data, DQ i on bits 16i + 15 to 16i, bit 0 first, rx_valid low while a delay override
       is applied
   * - done, fail
     - out
     - 1, 1
     - clk100
     - bring-up status
   * - ser_data
     - out
     - 64
     - clk200
     - serializer words, DQ i on bits 8i + 7 to 8i, bit 0 first
   * - wclk, rx_word
     - in, in
     - 8, 64
     - wclk[i]
     - demultiplexer words (qe0 qo0 qe1 qo1 qe2 qo2 qe3 qo3)
   * - div_rst
     - out
     - 1
     - clk100
     - holds every strobe divider in reset
   * - pu_code, pd_code, vref_code, delay_code, boost
     - out
     - 6, 6, 6, 8, 3
     - clk100
     - codes to the legs, the ladder, the delay line and the equaliser
   * - zq_sel, zq_swap, zq_clk, zq_cmp
     - out, out, out, in
     - 1 each
     - clk100
     - ZQ replica node, comparator input swap, comparator clock and result
   * - map_valid, map_vref, map_delay, map_pass
     - out
     - 1, 6, 8, 1
     - clk100
     - one pulse per training point, for the training trace

.. list-table:: Registers (32 bits, clk100)
   :header-rows: 1

   * - Address
     - Name
     - Fields
     - Reset
     - Access
   * - 0x00
     - CONTROL
     - [0] start, [2:1] PRBS order (0 PRBS7, 1 PRBS15, 2 and 3 PRBS31), [3] tx_mode override,
       [5:4] tx_mode (0 mission, 1 PRBS, 2 marker), [8] clear the PRBS counters
     - start 1, others 0
     - RW, [8] write 1 to pulse
   * - 0x04
     - STATUS
     - [0] busy, [1] done, [2] fail, [3] ZQ out of range, [4] ZQ time-out, [5] training failed,
       [6] training time-out, [7] alignment failed in this run, [8] ZQ step limit, [9] training
       step limit, [10] ZQ busy, [11] training busy, [12] alignment busy, [15:13] step (0 idle,
       1 hold, 2 ZQ, 3 training, 4 passed, 5 failed), [16] ZQ comparator fault, [17] pull-up
       overridden (not searched), [18] pull-down overridden (not searched)
     - 0
     - RO
   * - 0x08
     - PRBS_STATUS
     - [7:0] locked per DQ, [15:8] sticky error per DQ
     - 0
     - RO
   * - 0x0C
     - SLIP
     - [4i + 3:4i] bit slip of DQ i
     - 0
     - RO
   * - 0x10
     - WORD_DELAY
     - [7:0] whole-word delay per DQ
     - 0
     - RO
   * - 0x14, 0x18, 0x1C
     - PU, PD, VREF
     - [5:0] code found, [13:8] override value, [16] override enable
     - 0
     - [5:0] RO, others RW
   * - 0x20
     - DELAY
     - [7:0] code found, [15:8] override value, [16] override enable
     - 0
     - [7:0] RO, others RW
   * - 0x24
     - BOOST
     - [2:0] code driven, [10:8] override value, [16] override enable
     - 7, 7, 0
     - [2:0] RO, others RW
   * - 0x28
     - ZQ_LIMIT
     - ZQ step time-out in clk100 cycles
     - 0x0010_0000
     - RW
   * - 0x2C
     - TRAIN_LIMIT
     - training step time-out in clk100 cycles
     - 0x0400_0000
     - RW
   * - 0x30, 0x34
     - ZQ_CYCLES, TRAIN_CYCLES
     - cycles that the last ZQ and training steps took
     - 0
     - RO
   * - 0x38
     - PRBS_WORDS
     - clk100 words with every DQ locked since the last clear
     - 0
     - RO
   * - 0x40 + 4i
     - PRBS_ERRORS_i
     - [15:0] saturating mismatch count of DQ i
     - 0
     - RO

The fault, limit and alignment flags of STATUS are cleared when a run starts, and the overridden bits
are taken again when its calibration starts. The code registers return the code found by
calibration or training, and the code driven is the override value while the override is enabled.
The PRBS checker predicts each bit from the bits received, so one flipped bit counts as three
mismatches. It locks after four clean words and counts only while locked. Each word's mismatches reach the
error count one clk100 cycle after the word.

Logic implementation
--------------------

The byte logic goes through the stock OpenROAD flow on sky130hd (``python3 -m flow.run``, the flow
bench) on four threads, at 35 % utilisation and a placement density of 0.45. It is timed at the
kit's slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, -40 °C) Liberty views in one run with a 5 %
derate on every delay. The kit has no view at the specification's ss (1.71 V, 125 °C) or ff
(1.89 V, -40 °C). The bench ran in that CI run and met every row, but it took 95 minutes beside the
lanes, so it is not listed in the slice's configuration, and ``signoff/pending`` holds its rows with
these figures.

.. list-table:: Flow bench, CI run of commit 5d28fbe (routed netlist, the flow's own reports)
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - routing violations after detailed routing
     - 0
     - 0
   * - antenna violations, nets and pins
     - 0
     - 0 and 0
   * - worst setup slack, slow corner
     - at least 0 ns
     - +0.166 ns (``training.best_first[7]``)
   * - worst hold slack, slow corner
     - at least 0 ns
     - +0.090 ns
   * - worst setup slack, fast corner
     - at least 0 ns
     - +3.075 ns
   * - worst hold slack, fast corner
     - at least 0 ns
     - +0.048 ns
   * - cells after synthesis
     -
     - 14,018 (148,305 um²)
   * - instances after repair, core use
     -
     - 20,918 (175,616 um², 42 % of the core) on a 653 um square die

Real-number model
-----------------

The models in ``model/`` read their parameters from files that block simulations at the same corner
write in the bench's run folder (``train/params.py``). A missing, short or garbled file stops the model
with a message that names it.

.. list-table:: Parameter files
   :header-rows: 1

   * - File
     - Contents
     - Simulation
   * - leg_pu.txt, leg_pd.txt
     - leg resistance at VDDQ/2 against code
     - operating points of pod_leg_pu and pod_leg_pd at 64 codes
   * - vref.txt
     - Vref against code
     - operating points of vref_ladder
   * - delay.txt
     - insertion delay against code, of the rising and of the falling edge
     - the delay bench's deck, with its supply steps
   * - step.txt
     - change of the DQ's equaliser output for a step of each neighbour launched with the DQ, taken at
       the DQ's own crossings, 5 ps grid
     - write path of the lane deck (serializer, driver, channel, equaliser) at the ZQ codes
   * - edges.txt
     - change of the equaliser output for a rising and for a falling step of the DQ, at Vref codes 0,
       8, 16, 24, 32, 40, 48, 56 and 63, 5 ps grid
     - the far pad of a rising and of a falling write-path deck, replayed into one equaliser for each
       edge and code, each with its slicers and wires; a further equaliser at the step decks' own code
       must meet the whole deck's rising step within 10 mV
   * - levels.txt
     - the settled zero and one of the equaliser output at the same codes, with their Vref
     - the same replays, before their steps
   * - values.txt
     - vhalf and the ZQ comparator offset, the slicer offset, the equaliser's level and gain to Vref
       at the step decks' code, the strobe phases at code 0, the strobe's supply sensitivity
     - zq_replica search, slicer bench deck, equaliser operating points, strobe path of the lane deck

The equaliser output of DQ i at a slicer instant is its zero level at the Vref in use, plus the DQ's
own response, plus the step responses of its two neighbours in the byte. The DQ's own response is the
odd half of its two edges, (rise - fall) / 2, summed as a linear step response over its transitions,
plus the even half, (rise + fall) / 2, at each transition: the part in which the equaliser treats a
rising edge unlike a falling one. The even half is kept for one bit after the rising edge's half-swing
crossing and faded out over the next bit, because beyond that the two edges share their slow settling,
and a sum of it over every transition would drift. Both halves and the zero level are linear in Vref
between the tabulated codes. The neighbours launch with the DQ, and their responses are the
differences of a replayed DQ edge with and without their far-pad crosstalk, the mean of both edges.
The even slicer fires on the rising edges of the delayed strobe and the odd slicer on those of its
complement, at the phase of code 0 plus the change of the delay table's rise and fall column
respectively. The ZQ pin is a divider of the off-chip resistor against the pull-up leg, and the
pull-down node a divider of the pull-down leg against a replica pull-up, each compared with vhalf plus
the comparator offset.

The timing budget (``model/budget.py``) takes the model's waveform at the trained codes, shifts the
slicer threshold by the 3-sigma offset (20 mV, the bound that the slicer_offset row holds on 20 samples
at tt alone, taken here at every corner) plus half a
Vref step in both directions, and gives each side's margin after 25 ps of DQ skew, 7.03 times 4 ps
rms of random jitter (an estimated error rate of 1e-12), 15 ps of slicer aperture and setup spread and
5 ps for half the strobe receiver's duty-cycle distortion. The last two are the plan's figures, printed
as aperture_ui and receiver_duty_ui, and the transistor lane's margins lose them too. The strobe
path's movement for 1 % of VDD at the trained code is printed beside the margins and never folded into
them.

Training on the model, from the train bench in the same run of ``.ci/run`` (commit ee4318a; driver
impedance on transistor legs, the rest from the model filled on the schematic with the extracted
strobe delay line):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - pull-up and pull-down codes found
     -
     - 31, 30
     - 50, 52
     - 15, 13
   * - driver impedance at VDDQ/2, pull-up and pull-down (ohm)
     - 36 to 44
     - 40.19, 40.46
     - 40.30, 40.41
     - 40.06, 40.32
   * - out-of-range resistors flagged (120 and 480 ohm)
     - 2
     - 2
     - 2
     - 2
   * - Vref and delay codes found
     -
     - 35, 125
     - 36, 82
     - 37, 135
   * - read margin left and right at 1e-12 (UI)
     - at least 0.15
     - 0.271, 0.255
     - 0.236, 0.221
     - 0.289, 0.268
   * - strobe movement for 1 % of VDD (UI, not in the margins)
     -
     - 0.093
     - 0.113
     - 0.066
   * - training time (us of model time)
     - at most 200 (stretch)
     - 171.0
     - 171.2
     - 172.6
   * - model fill (CPU s, under CI's load)
     - 720 (open)
     - 459
     - 445
     - 610

The bathtub and the training trace at ss below come from the model that the lane bench filled and
trained at ss, drawn by ``python3 -m model.plots`` from the development run of the lane bench at ss
named above.

.. image:: img/bathtub_ss.png

.. image:: img/training_ss.png

Logic bench
-----------

The logic bench (``train/logic.py``) fills the model of each locked corner in its own run and runs
``byte_tb`` on it, two simulations at a time. The synthetic cases are ``[[case]]`` tables in
``tests/cases/logic_cases.toml``, and any other table, a case with no corner or a sweep over no value
stops the bench. It prints the number of runs as ``cases``, and the row logic_cases holds that count
at exactly 34, so a case that drops out is a failure and not a smaller bench.

.. list-table:: Cases of the logic bench
   :header-rows: 1

   * - Case
     - Corners and runs
     - Set-up
     - Passes when
   * - corner
     - tt, ss, ff (3)
     - 240 ohm, no added offset
     - RON of 36 to 44 ohm, training converges, mission data is whole and the trained codes sit on the
       model's pass map
   * - rzq_120, rzq_480
     - tt, ss, ff (6)
     - ZQ resistor of 120 or 480 ohm
     - the out-of-range flag and ``fail`` are raised
   * - zq_offset_plus20, zq_offset_minus20
     - tt, ss, ff (6)
     - 20 mV more ZQ comparator offset, either sign
     - RON of 36 to 44 ohm, the pull-up code within one of the corner case's and the pull-down code
       within one plus the pull-up's difference
   * - strobe_phase
     - ff (16)
     - strobe moved over one UI in 16 steps
     - as the corner case
   * - divider_phases
     - ss (1)
     - dividers released up to three strobe periods apart
     - as the corner case
   * - code_255_to_0
     - tt (1)
     - after bring-up, delay overrides to code 255 and then to code 0 with the dividers running
     - as the corner case, with mission data whole at code 255 and at code 0 as well
   * - no_eye
     - tt (1)
     - no eye in the channel
     - training raises its fail flag

Without the comparison with the corner case, a single ZQ search with 20 mV of offset would still give
36 to 44 ohm, so the offset cases would pass with the averaging removed. The pull-down search runs
against a replica pull-up at the pull-up code found, which is why a pull-up one code off may move the
pull-down code by one more.

Mission data is checked against the words sent. From the first ``done`` on, every DQ sends its own
PRBS15 on ``tx_data``, one word a clk100 cycle. After 16 words of flush, each of 64 received bytes must
equal the byte sent a fixed number of cycles earlier, the same number for all eight DQ, and the next
byte the next one sent, so no word is lost, repeated or taken from two words. A check of each DQ against
its own bits would pass a byte whose DQ are a word apart. After an override the bench waits until
training and alignment are idle with ``done`` raised before it checks again.

The pass map comes from the model and not from the logic. For each corner the bench runs ``eye_tb`` on
1024 bits of PRBS15 with both neighbours at the tabulated Vref codes (0, 8 .. 56 and 63) and
interpolates the codes between them linearly, as the model does. A run at code 33 must agree within
0.01 mV, or the bench stops. A 5 ps point of the UI is open where a slicer decides every bit right at
one latency, and a delay code passes where the instants of both slicers are open. A whole eye is a run of
passing codes with a failing code on each side inside the line. A converged run must meet two checks:

- the trained Vref has a delay window no more than 3 codes narrower than the widest at any Vref code,
- the trained delay lies within 3 codes of the centre of a whole eye at the trained Vref.

The 3 codes allow for the map judging one 1024-bit stream while training judges 128-bit bursts on
eight DQ, which can place an eye edge a code or two apart. A cut eye would be centred 70 ps (12 codes)
late at ff. The case code_255_to_0 also needs both of its codes to pass in the model at the trained Vref,
so that it keeps checking data at both.

We ran all 34 cases on the parameter files of main at commit 6df2eee (model, outside CI), once with
the logic of that commit and once with the logic of commit 5150a65, which trains Vref for the widest
delay window and holds the dividers across a delay override. The trained delay was within 1 code of
the centre of the model's whole eye in every converged run of both.

.. list-table:: Failed runs of the logic bench, model
   :header-rows: 1

   * - Case
     - Runs
     - Logic of 6df2eee
     - Logic of 5150a65
   * - corner
     - 3
     - 2
     - 0
   * - rzq_120, rzq_480, zq_offset_plus20, zq_offset_minus20
     - 12
     - 0
     - 0
   * - strobe_phase
     - 16
     - 16
     - 1
   * - divider_phases
     - 1
     - 0
     - 0
   * - code_255_to_0
     - 1
     - 1
     - 0
   * - no_eye
     - 1
     - 0
     - 0

With the logic of 6df2eee every failure is the Vref check. Training left Vref at code 33 at tt and ff,
whose delay window is 78 and 89 codes in the model against 83 at code 29 and 97 at code 30. The
override to code 255 in code_255_to_0 also left no byte whole, because the line moved with the
dividers running. With the logic of 5150a65 Vref is 29 at tt and ff and 32 at ss. The one failure is
the fourth strobe phase at ff, where training kept Vref 33 (89 codes against 96 at code 28). Its
chosen eye ends at code 1 at Vref 33, and at codes 29 to 32 that eye passes at code 0, so the climb to
a wider window stops there.

The run with the logic of 6df2eee took 1567 s of Icarus CPU time and 807 s of wall clock, and the one
with the logic of 5150a65 1248 s and 640 s, two simulations at a time on a machine shared with other
runs. Each corner's pass map took about 65 s of that. In the CI run of commit 467aebd, with the
logic that also climbs past a cut trial, the logic bench passed all 34 runs with the checks above
(1496 s of Icarus CPU time for the cases), and the reset test in Icarus left no unknown output bit.
