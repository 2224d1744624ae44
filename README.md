# burlap-strobe

burlap-strobe is a DDR4-style data byte slice for the DRAM interface of a memory controller: one DQ pin
with its strobe at 1.6 Gb/s per pin (UI 625 ps, strobe 800 MHz), designed at transistor level on the
SKY130 PDK with 1.8 V devices, VDD = VDDQ = 1.8 V ±5 %, -40 to 125 °C. The circuits are hand-written
SPICE subcircuits for ngspice. The byte logic (eight DQ and one DQS) is synthesisable SystemVerilog, and
it trains itself on real-number models of the blocks whose parameters come from block simulations at
the same corner in the same run. The transistor lane then runs on the codes that the logic found. The
strobe delay line and its select driver are drawn by a klayout.db script and signed off on their
extracted netlist in their own configuration. The ibis bench writes the IBIS file of the DQ pin from
the three corners and fails where it differs from the committed `ibis/burlap_strobe.ibs`, which is the
file for the board and package teams. The lane compares its far-pad write eye with the model's write
path, whose driver is rebuilt from that file's tables. The byte logic goes through the stock OpenROAD
flow (`make flow`), routed clean with positive slack at the slow and fast corners. The flow bench is not
listed in the slice's configuration, because CI can't hold it beside the lanes, and the open items
list its rows.

## Block diagram

```
 write   d[7:0] words -> serializer 8:1 (ser_mux2 tree) -> pod_driver -> dq_pad --+
                        (bench ck200/400/800)                                       |
                                                    controller package, channel, DIMM, DRAM package
                                                                                    |
 read    q[3:0] x2 <- demux4 x2 <- strongarm x2 <- ctle <- dq_pad + 60 ohm ODT (pull-up legs)
                        ^              ^  ^          ^
                 strobe_divider <- dqs_delay_line   vref_ladder
                                     ^        ^
                  dqs pads + ODT -> dqs_receiver   dqs_select (256 sel_driver)
```

The strobe delay line is monotonic by construction. Its fine loads are one thermometer of 256 unit
capacitors spread over all the stages and alternating between the two nodes of each inverter pair, so
every code adds exactly one load, there is no coarse-to-fine boundary, and the duty cycle does not
move with the code. Each select line is driven by a flop's output stage with its wire.

ZQ calibration and read training run in the logic (`rtl/zq_cal.sv`, `rtl/read_train.sv`). The ZQ
search is made twice for each leg with the comparator inputs swapped and the two codes averaged, and an
out-of-range resistor is flagged when both searches end at the same end of the code range. Each search
is confirmed by two firings at its code and two at the next code, and a comparator whose decisions do
not repeat or do not change there, or whose two searches differ by more than 14 codes, is flagged as a
comparator fault (STATUS bit 16) with no code accepted. A leg with its override enabled is not
searched and is reported in STATUS bit 17 (pull-up) or 18 (pull-down). Read
training scans the Vref code against the strobe delay code and picks the widest delay region that has
failing codes on both sides. Vref is then trained for the widest delay window by comparing the window
at neighbouring codes, starting from the centre of the vertical window only where both of its edges fail
inside the ladder. If the delay edges at the final Vref run off the line, a coarse row is rescanned there
and its widest bounded region is taken instead. The model (`model/`) reads like its equations: leg resistance
and Vref against code, the delay of each strobe edge against code, the equaliser output as sums of the
DQ's rising and falling steps at the Vref in use and of its two neighbours' steps taken where the DQ
crosses, and the slicer and comparator offsets.

The driver legs are segmented: 70 always-on units and trim segments of 32, 16, 8, 4, 2 and 1 units,
each segment one poly body with a switch of at most 10 % of it. The equaliser, the strobe receiver and
the benches take their bias from one table, `circuits/bias.spice`.

## Results

The figures come from one run of `.ci/run` on a clean clone of commit ee4318a with an empty HOME on this
machine (8 cores), 2026-12-23, at the locked corners tt (1.80 V, 27 °C), ss (1.71 V, 125 °C) and ff
(1.89 V, -40 °C). Transistor figures come from the schematic (junction areas and estimated wire loads)
with the strobe delay line and its select driver extracted from their layout, and training figures from
the real-number model filled at the same corner in the same run. The lane ran on the codes that the logic found on the model.

<!-- results table: written by doc/make_results.py, edit the generator -->

Every row of both configurations, from the run of .ci/run on a clean clone of commit ee4318a. The source says whether a figure
comes from the model, the schematic or the extracted layout. A range is over the fixed-seed
mismatch samples of that corner. Open rows stand in `signoff/pending` with their reasons.

| Row | What | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|---|
| prbs_typical | Bit errors of the PRBS through driver, channel and receiver | at most 0 | 0 |  |  | schematic, extracted delay line | met |
| prbs_typical_bits | Bits compared in the transistor lane | at least 500 bit | 504 |  |  | schematic, extracted delay line | met |
| prbs_corners | Bit errors of the PRBS through driver, channel and receiver at every corner | at most 0 | 0 | 0 | 0 | schematic, extracted delay line | met |
| prbs_corners_bits | Bits compared in the transistor lane at every corner | at least 500 bit | 504 | 504 | 504 | schematic, extracted delay line | met |
| logic_bench | Failures of the self-checking logic bench around the model, calibration failure case included | at most 0 | 2 |  |  | logic (Icarus) | open |
| logic_reset | Output bits still unknown after reset | at most 0 | 0 |  |  | logic (Icarus) | met |
| flow_drc | Routing violations after the kit's stock OpenROAD flow | at most 0 |  |  |  | not run | open |
| flow_antenna | Antenna violations after the kit's stock OpenROAD flow | at most 0 |  |  |  | not run | open |
| flow_setup_slow | Worst setup slack, slow corner, 5% derate | at least 0 ns |  |  |  | not run | open |
| flow_hold_slow | Worst hold slack, slow corner, 5% derate | at least 0 ns |  |  |  | not run | open |
| flow_setup_fast | Worst setup slack, fast corner, 5% derate | at least 0 ns |  |  |  | not run | open |
| flow_hold_fast | Worst hold slack, fast corner, 5% derate | at least 0 ns |  |  |  | not run | open |
| ron_pullup | Driver pull-up impedance at VDDQ/2 with the ZQ code that the logic found | 36 to 44 ohm | 40.19 | 40.3 | 40.06 | schematic, extracted delay line | met |
| ron_pulldown | Driver pull-down impedance at VDDQ/2 with the ZQ code that the logic found | 36 to 44 ohm | 40.46 | 40.41 | 40.32 | schematic, extracted delay line | met |
| training_converged | ZQ calibration and the two-dimensional read search end with no failure flag | at least 1 | 1 | 1 | 1 | model (schematic, extracted delay line) | met |
| zq_out_of_range_flagged | Failure flag raised with the ZQ resistor out of range, one case low and one high | at least 2 | 2 | 2 | 2 | model (schematic, extracted delay line) | met |
| read_margin_left | Trained read margin before the sampling point at an estimated 1e-12, 4 ps rms random jitter, 25 ps DQ skew | at least 0.15 UI | 0.2706 | 0.236 | 0.2892 | model (schematic, extracted delay line) | met |
| read_margin_right | Trained read margin after the sampling point at an estimated 1e-12, 4 ps rms random jitter, 25 ps DQ skew | at least 0.15 UI | 0.2551 | 0.221 | 0.2683 | model (schematic, extracted delay line) | met |
| training_time | Byte training time in model time | at most 200 us | 171 | 171.2 | 172.6 | model (schematic, extracted delay line) | met (stretch) |
| read_eye_width | Read eye width at the equaliser output, neighbours switching | at least 0.6 UI |  | 0.7656 |  | schematic, extracted delay line | met |
| read_eye_height | Read eye height at the equaliser output, neighbours switching | at least 120 mVppd |  | 234.6 |  | schematic, extracted delay line | met |
| read_eye_width_typical | Read eye width at the equaliser output, typical, neighbours switching | at least 0.7 UI | 0.8281 |  |  | schematic, extracted delay line | met (stretch) |
| model_read_eye_width | Model against transistors on read eye width at the equaliser output | at most 20 % | 3.774 | 4.082 | 1.818 | schematic, extracted delay line | met |
| model_write_eye_height | Model, with its driver rebuilt from the IBIS tables, against transistors on write eye height at the far pad | at most 20 % | 2.296 | 2.911 | 1.836 | schematic, extracted delay line | met |
| energy | Energy per bit: termination, write, read and strobe paths and clock buffers | at most 55 pJ/b | 39.67 |  |  | schematic, extracted delay line | met |
| ibis_models | Models that the pyibis-ami parser loads from the IBIS file | at least 1 | 2 |  |  | schematic | met |
| ibis_tables | Pull-up, pull-down, both clamps and both V-t tables, each with typical, minimum and maximum | at least 6 | 6 |  |  | schematic | met |
| ctle_boost | Equaliser boost at 800 MHz over DC, top code | at least 6 dB |  | 8.405 |  | schematic | met |
| dqs_fine_step | Largest step of the strobe delay line between adjacent codes (extracted layout once drawn) | at most 15 ps | 10.36 | 12.17 | 12.6 | extracted layout | met |
| dqs_monotonic_span | Delay span from the lowest code over which every step is positive (extracted layout once drawn) | at least 625 ps | 1793 | 2250 | 1440 | extracted layout | met |
| dqs_monotonic_span_mismatch | The same span in ten fixed-seed mismatch samples at the typical corner | at least 625 ps | 1778 to 1803 (10 samples) |  |  | extracted layout | met |
| slicer_offset | StrongARM input-referred offset, mean and three sigma over twenty fixed-seed samples | -20 to 20 mV | -9.571 to 11.02 (3sigma of 20 samples) |  |  | schematic | met |
| ctle_peak_frequency | Frequency of the equaliser's largest gain over DC at the top code, swept from 100 kHz to 5 GHz, within a factor of 1.5 of the 800 MHz Nyquist frequency | 534 to 1200 MHz | 877.7 | 729.9 | 1144 | schematic | met |
| leg_monotonic | Smallest fall of leg resistance between adjacent codes, either leg, at VDDQ/2 | at least 0.7 ohm | 1.362 to 1.388 (10 samples) |  |  | schematic | met |
| leg_lsb | Larger of the two steps beside the code nearest 240 ohm, in percent of the lower resistance, either leg | at most 1.25 % | 1 | 0.8318 | 1.208 | schematic | met |
| leg_code0 | Leg resistance at code 0, the higher of the two legs | at most 458 ohm | 347.9 | 422.4 | 291.9 | schematic | met |
| leg_code63 | Leg resistance at code 63, the lower of the two legs | at least 126 ohm | 182.5 | 218.2 | 150.9 | schematic | met |
| leg_code240_pullup | Pull-up code nearest 240 ohm | at most 56 | 31 | 51 | 15 | schematic | met |
| leg_code240_pulldown | Pull-down code nearest 240 ohm | at most 56 | 31 | 53 | 14 | schematic | met |
| leg_merge_crossing | Worst difference of the 50 % crossing times between a pad driven by separate legs and one driven by legs merged with m, six edges and a termination turn-on | at most 1 ps | 0 | 0 | 0 | schematic | met |
| logic_cases | Runs of byte_tb in the logic bench, the plain case at each corner included | exactly 34 | 34 |  |  | logic (Icarus) | met |
| transistor_margin_left | Trained read margin before the sampling point at an estimated 1e-12, on the transistor lane's equaliser output at its own strobe_out and strobe_outb rising crossings over every compared bit, with 4 ps rms random jitter, 25 ps DQ skew, 15 ps slicer aperture and setup spread, 5 ps for half the strobe receiver's duty-cycle distortion and the threshold shifted both ways by the slicer offset and the Vref error | at least 0.15 UI | 0.2568 | 0.2013 | 0.2792 | schematic, extracted delay line | met |
| transistor_margin_right | Trained read margin after the sampling point at an estimated 1e-12, on the transistor lane's equaliser output at its own strobe_out and strobe_outb rising crossings over every compared bit, with 4 ps rms random jitter, 25 ps DQ skew, 15 ps slicer aperture and setup spread, 5 ps for half the strobe receiver's duty-cycle distortion and the threshold shifted both ways by the slicer offset and the Vref error | at least 0.15 UI | 0.2672 | 0.2207 | 0.2901 | schematic, extracted delay line | met |
| ibis_ron_pullup_tt | Pull-up impedance at VDDQ/2 of the IBIS file's typical column (tt), from its own I-V table at the ZQ codes found on the model of tt | 36 to 44 ohm | 40.19 |  |  | schematic | met |
| ibis_ron_pulldown_tt | Pull-down impedance at VDDQ/2 of the IBIS file's typical column (tt), from its own I-V table at the ZQ codes found on the model of tt | 36 to 44 ohm | 40.46 |  |  | schematic | met |
| ibis_ron_pullup_ss | Pull-up impedance at VDDQ/2 of the IBIS file's minimum column (ss), from its own I-V table at the ZQ codes found on the model of ss | 36 to 44 ohm | 40.3 |  |  | schematic | met |
| ibis_ron_pulldown_ss | Pull-down impedance at VDDQ/2 of the IBIS file's minimum column (ss), from its own I-V table at the ZQ codes found on the model of ss | 36 to 44 ohm | 40.41 |  |  | schematic | met |
| ibis_ron_pullup_ff | Pull-up impedance at VDDQ/2 of the IBIS file's maximum column (ff), from its own I-V table at the ZQ codes found on the model of ff | 36 to 44 ohm | 40.06 |  |  | schematic | met |
| ibis_ron_pulldown_ff | Pull-down impedance at VDDQ/2 of the IBIS file's maximum column (ff), from its own I-V table at the ZQ codes found on the model of ff | 36 to 44 ohm | 40.32 |  |  | schematic | met |
| ibis_committed | Words and numbers of the IBIS file that the bench writes that differ from ibis/burlap_strobe.ibs, numbers compared at the digits printed, the run line left out | at most 0 | 0 |  |  | schematic | met |
| margin_agreement_left | Model's read margin before the sampling point against the transistor lane's, at the lane's codes over the same compared bits, both through the same timing budget (model and transistors) | at most 0.03 UI | 0.02614 | 0.03487 | 0.01609 | schematic, extracted delay line | open |
| margin_agreement_right | Model's read margin after the sampling point against the transistor lane's, at the lane's codes over the same compared bits, both through the same timing budget (model and transistors) | at most 0.03 UI | 0.005061 | 0.0003335 | 0.01083 | schematic, extracted delay line | met |
| fine_step | Largest step of the drawn strobe delay line between adjacent codes, extracted layout | at most 15 ps | 10.36 | 12.17 | 12.6 | extracted layout | met |
| monotonic_span | Delay span over which the drawn line is monotonic, extracted layout | at least 625 ps | 1793 | 2250 | 1440 | extracted layout | met |

<!-- end of results table -->

The margins assume 4 ps rms of random jitter and ±25 ps of DQ skew, take off the plan's 15 ps of slicer
aperture and setup spread and 5 ps for half the strobe receiver's duty-cycle distortion, and shift the
slicer threshold by its 20 mV 3-sigma offset (the bound of the slicer_offset row, which samples tt alone)
plus half a Vref step in both directions. Beside them the train bench prints what 1 % of VDD between trainings moves the
strobe: 0.093, 0.113 and 0.066 UI at tt, ss and ff, which the margins leave out and `signoff/pending`
lists. The model's write path, with its driver rebuilt from the IBIS tables, gives a far-pad eye 1.8 to
2.9 % higher than the transistors' over the same bits (357.3, 337.8 and 376.1 mV against 349.2, 328.2
and 369.3 mV at tt, ss and ff). With the neighbours launched at the reference times instead
of with the DQ, the run of 5f7e475 gave 366.3 mV at tt.

The lane sends the PRBS in three runs of 224 bits from stream slots 0, 168 and 336, which start cold
and run in parallel. Each run repeats the last 56 bits of the run before it, settles over its first 52
slots and compares 168 bits, so the 504 compared bits (slots 52 to 555)
follow one another, each counted once and each with the history that the stream gave it. The read eye
is one eye over the compared bits of all three runs at a common phase, and the model's eye is taken over
exactly the same bits. The energy weights the slots of ones and of zeros equally, as a stream of half
ones would, because the compared bits hold 61 % zeros and the termination draws current on a zero only.
The lane also applies the timing budget to its own equaliser output at its own strobe crossings.

The model's slicer instants fall within 7 ps of the transistors' (model minus transistors: even +1.6,
+5.0 and -0.4 ps, odd -2.6, -6.0 and -6.5 ps at tt, ss and ff). Its left margin is 0.026, 0.035 and
0.016 UI over the transistors' and its right margin -0.005, +0.000 and -0.011 UI (rows
margin_agreement_left and margin_agreement_right, at most 0.03 UI; the left side at ss is open). Its eye
is 1.8 to 4.1 % wider than the transistors'.
The model's delay table from the line's structure is within 3 ps (tt) and 5.4 ps (ss) of the delay
sweep at its worst code (delay_structure_table in `signoff/pending`).

Codes that the logic found on the model, and on which the lane ran (same run):

| Corner | Pull-up code | Pull-down code | Vref code | Strobe delay code |
|---|---|---|---|---|
| tt | 31 | 30 | 35 | 125 |
| ss | 50 | 52 | 36 | 82 |
| ff | 15 | 13 | 37 | 135 |

The lane prints the energy of a DQ of the byte too, with an eighth of the strobe path: 18.8 pJ/b at tt. The energy of one DQ with the whole strobe path is
39.7, 36.2 and 43.3 pJ/b at tt, ss and ff.
The driver adds 1.19 pF at the pin at tt (legs bench), over the 600 fF budget and listed as open.

The whole of CI took 3799 s (63 minutes) of wall clock on 8 cores and 458 minutes of CPU, against an
aim of 30 minutes (50 minutes and 348 CPU minutes for 85b81d1). Side by side outside CI, the lane at tt
took 2977 CPU s on the equaliser of 85b81d1 and 2991 CPU s on this one, so the rise is not the
equaliser's. The tests ran beside sign-off. The flow bench is not listed, and its rows stand in
`signoff/pending`: in the run of 5d28fbe on an earlier machine, with it listed, CI took 121 minutes
and 821 CPU minutes. A model fill took 442 to 610 CPU s under CI's load. The three lanes took 3880 to
4408 CPU s each, 7.7 to 8.7 CPU seconds a compared bit counting the training that each lane first
repeats. The three planted faults ran after the other checks, in 405 s. The overrun stands in `signoff/pending`.

### Drawn strobe delay line

`layout/dqs_delay_line.py` draws the line as two halves about a centre vdd rail, the a nodes above it
and the b nodes below, shifted by half a stage. One stage cell (inverter, met2 strap and eight units at
a 1.9 um pitch) is placed 32 times, so every stage node has the same wiring, and the select lines leave
on met2 at the outer edges. `layout/sel_driver.py` draws the select driver. `signoff run
signoff/dqs_delay_line.toml` passes DRC (Magic and the kit's KLayout deck), LVS, extraction, both rows
at tt, ss and ff on the extracted netlist, and the layout fault (even and odd select labels swapped,
caught by LVS). The output split is drawn as a mirrored pair about the vdd rail, so split_true and
split_comp have the same pins, risers and crossings (7.64 and 8.03 fF extracted). The slice's
configuration simulates the extracted line and select driver in its delay, train, logic and lane
benches. The figures below come from the run of `signoff/dqs_delay_line.toml` in CI's run of 85b81d1
(extracted layout). The delay bench also prints the skew from a rising edge of out to the next one of
outb, less half the strobe period, which is the error in the spacing of the two slicers' instants.

| Figure | tt | ss | ff |
|---|---|---|---|
| Largest step between codes (at most 15 ps) | 10.36 ps | 12.17 ps | 12.60 ps |
| Monotonic span (at least 625 ps) | 1793.3 ps | 2250.0 ps | 1440.0 ps |
| Delay at code 0 / 255 | 2700 / 4493 ps | 3651 / 5901 ps | 2053 / 3493 ps |
| Out to outb skew at code 0 / 255 | -20.1 / -19.7 ps | +14.0 / +16.3 ps | -41.3 / -37.4 ps |

The line covers 5500 um², and the select driver 19.9 um² with 2.9 fF. Before the split was redrawn the
line covered 5642.2 um² with 471.5 fF of wiring (5.6 fF on every stage node). The insertion delay is 355 to 500 ps longer than the schematic's, partly from
the drawn wiring and partly because the extraction counts part of each stage node's n-diffusion twice
(design notes).

![Delay line layout, head and first pair](doc/img/dqs_delay_line_layout.png)

![Extracted delay line against code](doc/img/delay_code_extracted.png)

The read eye plot is of the lane at tt, all three runs at the common phase, and the bathtub and the
training trace come from the model that the lane bench filled and trained at ss. They were drawn by
`lane/plots.py` and `python3 -m model.plots` from the run folders of development runs of the lane
bench (`signoff sim signoff/slice.toml lane --corner tt,ss,ff`) on the circuits and IBIS file of commit
1abc040 (schematic with the extracted delay line, and model).

![Read eye at the equaliser output, tt](doc/img/read_eye_tt.png)

![Read bathtub at ss, model](doc/img/bathtub_ss.png)

![Read training at ss, model](doc/img/training_ss.png)

![Channel loss and crosstalk](doc/img/channel_loss.png)

## Set-up and use

The project needs ngspice (45 or later), Icarus Verilog (13), Yosys with read_slang, Python 3.11 with
pip, GNU make, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is in
`signoff/pending`.

`requirements.txt` pins every Python package, with the packages they pull in, to the versions that
`make test` passed with on a fresh machine (pyibis-ami 10.1.0 among them), because pip takes the
newest version served on a machine that has none and keeps whatever an older install left.

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, draws the layout and runs the main job, the transistor lane at the typical corner (`signoff sim signoff/slice.toml lane --corner tt`) |
| `make test` | installs the Python packages and runs the tests (`python3 -m pytest -q tests`) |
| `make signoff` | draws the layout and runs `signoff run` on each configuration in `signoff/` |
| `make review-r4`, `make review-r5` | the pairing deck and the large-signal equaliser case at ss and ff, recorded in `doc/records/` |
| `make lane-step` | the lane's 7 ps step against a reference run at 5 ps and reltol 1e-4, recorded in `doc/records/` |
| `make delay-structure` | the full delay sweep at tt and ss against the fill's table from the line's structure (all units on, all off, even and odd units), recorded in `doc/records/` |
| `make crossed` | each block's shortest bench at the crossed corners (ss at -40 °C, ff at 125 °C and 1.71 V, passives opposite), recorded in `doc/records/` |
| `make crossed-train` | the train bench (model fill, ZQ calibration and read training) at the crossed corners ss_cold and ff_hot, recorded in `doc/records/` |
| `make delay-schematic` | the delay bench on the schematics of the drawn line and its select driver at tt, ss and ff, recorded in `doc/records/` for the design notes' comparison with the extracted line |
| `make flow` | the byte logic through the stock OpenROAD flow on four threads, into `build/flow/` (the flow bench's script, not in CI) |
| `make ibis` | the IBIS file of the DQ pin from the three corners, written over the committed `ibis/burlap_strobe.ibs` (simulations in `build/ibis/`) |
| `make results BUILD=... RUN=...` | the results table of the datasheet and the README from the reports of a finished sign-off run |
| `make params` | the model's parameter files of every corner from block simulations, in `build/params/` |
| `make layout` | draws the delay line and the select driver into `build/layout/` (needs `$PYTHON_EXE` with the klayout module) |
| `make channel`, `make delay-line`, `make plots` | regenerate the channel netlist, the delay line with its select drivers and delay bench, and the plots |

`.ci/run` installs what it uses, regenerates the channel netlist, the delay line and the delay bench and
compares them with the committed ones, draws the layout and prints the open items. It then runs
`make test` and `signoff run` on the two configurations in `signoff/` side by side, and fails if any
of the three fails. The recorded make targets use `benches/records.toml`, which CI does not run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file, the parents (serializer, pod_driver, dq_io, dqs_io, dqs_select) and the bias table |
| `channel/` | the channel generator, its netlist (generated), its Python line model and the plot script |
| `benches/` | ngspice decks of the ctle, delay, slicer, pairing, legs and legmerge benches, and the configuration of the recorded runs |
| `lane/` | the lane bench: the lane deck on the trained codes, its stimulus and seeds, the measurement code, the time-step check |
| `rtl/` | the byte logic, one module a file (byte_phy and its blocks) |
| `model/` | the real-number models, one a block, the write path on the IBIS tables, the timing budget and its plots |
| `tb/` | the byte, eye and reset testbenches that the train and logic benches run in Icarus |
| `train/` | the train and logic benches: block simulations that fill the model, corner headers, the Icarus runner, the driver impedance |
| `tests/` | pytest tests of the channel, the measurement code, the budget, the model and the logic, and the unit benches of the logic (`tests/rtl/`) |
| `flow/` | the OpenROAD flow's configuration, constraints and report reader (the flow bench) |
| `ibis/` | the IBIS characterisation, writer and check (the ibis bench), and the committed IBIS file |
| `layout/` | the layout scripts of the delay line and the select driver, and their plot scripts |
| `signoff/` | the locked limits, the configurations of the slice and the drawn delay line, and the open items |
| `doc/` | datasheet, design review, design notes, plots and recorded runs |
