# burlap-strobe

burlap-strobe is a DDR4-style data byte slice for the DRAM interface of a memory controller: one DQ pin
with its strobe at 1.6 Gb/s per pin (UI 625 ps, strobe 800 MHz), designed at transistor level on the
SKY130 PDK with 1.8 V devices, VDD = VDDQ = 1.8 V ±5 %, -40 to 125 °C. The circuits are hand-written
SPICE subcircuits for ngspice. The byte logic (eight DQ and one DQS), the real-number models, the IBIS
file and the layout of the strobe delay line follow in later work and are listed as open items.

## Block diagram

```
 write   d[7:0] words -> serializer 8:1 (ser_mux2 tree) -> pod_driver -> dq_pad --+
                        (bench ck200/400/800)                                       |
                                                    controller package, channel, DIMM, DRAM package
                                                                                    |
 read    q[3:0] x2 <- demux4 x2 <- strongarm x2 <- ctle <- dq_pad + 60 ohm ODT (pull-up legs)
                        ^              ^  ^          ^
                 strobe_divider <- dqs_delay_line   vref_ladder
                                        ^
                  dqs pads + ODT -> dqs_receiver
```

The strobe delay line is monotonic by construction. Its fine loads are one thermometer of 256 unit
capacitors spread over all the stages and alternating between the two nodes of each inverter pair, so
every code adds exactly one load, there is no coarse-to-fine boundary, and the duty cycle does not
move with the code.

## Results

All figures come from the schematic (junction areas and estimated wire loads, nothing drawn) at the
locked corners tt (1.80 V, 27 °C), ss (1.71 V, 125 °C) and ff (1.89 V, -40 °C). None comes from the
real-number model, which is not built yet. Open rows stand in `signoff/pending` with their reasons.

| Row | Limit | Figure | Run |
|---|---|---|---|
| PRBS bit errors, tt | 0 | 200 errors in 505 bits compared | lane, tt |
| PRBS bit errors, every corner | 0 | ss: 190 in 491 bits, ff: not measured yet in not measured yet bits | lane, ss and ff |
| Read eye width at the equaliser output | at least 0.60 UI at ss | ss: 0.73 UI (tt 0.75, ff not measured yet) | lane |
| Read eye height at the equaliser output | at least 120 mVppd at ss | ss: 993 mV (tt 1139, ff not measured yet) | lane |
| Energy per bit | at most 55 pJ/b at tt | 61.3 pJ/b | lane, tt |
| Equaliser boost at 800 MHz, top code | at least 6 dB at ss | 8.54 dB | ctle, ss |
| Strobe delay fine step | at most 15 ps | 12.45 ps worst (ss), 9.66 ps at ff | delay |
| Strobe delay monotonic span | at least 625 ps | 1466 ps (ff) to 2275 ps (ss) | delay |
| Span in 10 mismatch samples | at least 625 ps | 1800 to 1817 ps | delay, tt samples |
| StrongARM offset, 3 sigma | within ±20 mV | -15.3 to 13.3 mV | slicer, 20 tt samples |
| Word pairing (review R4) | 0 | 0 at ss and ff | `make review-r4` |

The lane and block benches above ran under `signoff run signoff/slice.toml` and `signoff sim
signoff/slice.toml BENCH --corner C` on this machine on 2026-12-19. The lane ran about 4,400 CPU seconds
at tt for 505 compared bits, about 9 CPU seconds per bit. The whole of CI on 8 cores is
estimated at about an hour with the lane as the critical path (about 45 minutes); a first CI run stopped
the lane at its former 40-minute limit, and the measured time of a complete CI run is not recorded yet.

Codes found by the lane from block simulations at each corner:

| Corner | Pull-up code | Pull-down code | Vref code | Strobe delay code |
|---|---|---|---|---|
| tt | 34 | 32 | 29 | 85 |
| ss | 52 | 52 | 29 | 56 |
| ff | 19 | 17 | not recorded | not recorded |

![Channel loss and crosstalk](doc/img/channel_loss.png)

## Set-up and use

The project needs ngspice (45 or later), Python 3.11 with pip, GNU make, the SKY130 PDK under
`PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages and runs the main job, the transistor lane at the typical corner (`signoff sim signoff/slice.toml lane --corner tt`) |
| `make test` | installs the Python packages and runs the tests (`python3 -m pytest -q tests`) |
| `make signoff` | runs `signoff run` on each configuration in `signoff/` |
| `make review-r4`, `make review-r5` | the pairing deck and the large-signal equaliser case at ss and ff, recorded in `doc/records/` |
| `make channel`, `make plots` | regenerate `channel/channel.spice` and the channel plot |

`.ci/run` installs what it uses, regenerates the channel netlist and compares it with the committed one,
runs `make test`, prints the open items and runs `signoff run` on each configuration.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file, and the parents (serializer, pod_driver, dq_io, dqs_io) |
| `channel/` | the channel generator, its netlist (generated), its Python line model and the plot script |
| `benches/` | ngspice decks of the ctle, delay, slicer and pairing benches |
| `lane/` | the lane bench: codes from block simulations, the lane deck, the measurement code |
| `tests/` | pytest tests of the channel and the measurement code |
| `signoff/` | the locked limits, the configuration and the open items |
| `doc/` | datasheet, design review, design notes, plots and recorded runs |
