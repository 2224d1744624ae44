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

RESULTS_TABLE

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
