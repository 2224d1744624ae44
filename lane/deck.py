from dataclasses import dataclass

from lane import spice

UI = 625e-12
STROBE_PERIOD = 2 * UI
WORD = 8 * UI
BENCH_EDGE = 60e-12
SOURCE_OHM = 50
NEIGHBOUR_OHM = 40
NEIGHBOUR_EDGE = 100e-12
NEIGHBOUR_TERMINATION_OHM = 60
DQS_OHM = 34
DQS_EDGE = 100e-12
DIE_PAD = 200e-15
HELD_CLOCK_RISE = 100e-12  # of the evaluating slicer's clock in the decks that hold the slicers
PARENTS = ("circuits/serializer.spice", "circuits/pod_driver.spice", "circuits/dq_io.spice",
           "circuits/dqs_io.spice", "circuits/dqs_select.spice", "channel/channel.spice")
STROBE_SELECT = " ".join(f"strobe_sel{index}" for index in reversed(range(256)))

BIAS_TABLE = "circuits/bias.spice"  # ctle_bias and dqs_bias, shared with the block benches

# Serializer timing: ck200 rises at CLOCK_START, ck400 rises CLOCK_LEAD before every ck200 edge and ck800
# CLOCK_LEAD before every ck400 edge; each word goes to the word inputs WORD_OFFSET after a rising edge of ck200.
CLOCK_START = 2.0e-9
CLOCK_LEAD = 150e-12
WORD_OFFSET = 1.25e-9

# Tolerances: 100 uV and 1 nA are far below the eye and the bias currents, and they cut the Newton
# iterations of the lane by a factor of four.
OPTIONS = ".options klu vntol=1e-4 abstol=1e-9 reltol=2e-3"

SUPPLIES = ("vdd_far", "vddq_far", "vdd_near", "vddq_near", "vdd_strobe", "vddq_strobe")
STROBE_SUPPLIES = ("vdd_strobe", "vddq_strobe")  # pads, termination, receiver and delay line, one a byte
RECORDED = ("ctle_diff", "far_pad", "near_pad", "strobe_out", "strobe_outb", "wclk",
            "qe0", "qe1", "qe2", "qe3", "qo0", "qo1", "qo2", "qo3")


@dataclass
class Codes:
    pullup: int
    pulldown: int
    vref: int
    delay: int
    boost: int = 7


@dataclass
class Stimulus:
    bits: list
    neighbour_a: list
    neighbour_b: list
    dqs_delay: float
    reset_release: float
    stop: float
    step: float = 7e-12
    neighbour_delay: float = 0.0  # of the neighbours' edges after the bit reference times


def bus(code, width, high):
    """Logic nets of a code, highest bit first, as the cells take their buses."""
    return " ".join(high if code >> index & 1 else "0" for index in reversed(range(width)))


def select_inputs(code, high):
    """d255 .. d0 of the select registers, low where the unit is switched in."""
    return " ".join("0" if index < code else high for index in reversed(range(256)))


def square(name, node, period, delay, low, high, stop, invert=False, ohm=SOURCE_OHM, edge=BENCH_EDGE):
    """A bench clock whose 50% crossing (rising, or falling when inverted) is at DELAY, written out to STOP."""
    first, second = (high, low) if invert else (low, high)
    start = delay - edge / 2
    points = [(0.0, first)]
    for cycle in range(int((stop - start) / period) + 1):
        at = start + cycle * period
        points += [(at, first), (at + edge, second), (at + period / 2, second), (at + period / 2 + edge, first)]
    return [f"b{name} {node}_src 0 {spice.pwl(points)}", f"r{name} {node}_src {node} {ohm}"]


def nrz(name, node, bits, unit, delay, low, high, ohm, edge):
    points = spice.bit_wave(bits, unit, edge, low, high, delay - edge / 2)
    return [f"b{name} {node}_src 0 {spice.pwl(points)}", f"r{name} {node}_src {node} {ohm}"]


def word_sources(bits, low, high):
    """d7..d0 carrying the stream as 8-bit words, bit 8k + i on di."""
    lines = []
    words = len(bits) // 8
    for position in range(8):
        lane_bits = [bits[8 * word + position] for word in range(words)]
        lines += nrz(f"d{position}", f"d{position}", lane_bits, WORD, CLOCK_START + WORD_OFFSET - WORD, low, high,
                     SOURCE_OHM, BENCH_EDGE)
    return lines


def lane(corner, codes, stimulus, parts=("write", "strobe", "read"), options=OPTIONS):
    """The loopback deck. PARTS picks the write path, the strobe path and the read back end; the timing decks
    use one path each, with the other path's inputs at the slicers held by bench levels."""
    vdd, vddq, stop = corner.vdd, corner.vddq, stimulus.stop
    pu, pd = bus(codes.pullup, 6, "vdd_f"), bus(codes.pulldown, 6, "vdd_f")
    pu_near, pd_near = bus(codes.pullup, 6, "vdd_n"), bus(codes.pulldown, 6, "vdd_n")
    lines = ["* burlap-strobe lane", spice.includes(corner, PARENTS), f".include {spice.ROOT / BIAS_TABLE}"]
    recorded, supplies = [], []

    lines += ["", "* SUPPLIES", f"vdd_far vdd_f 0 {vdd}", f"vddq_far vddq_f 0 {vddq}"]
    supplies += ["vdd_far", "vddq_far"]

    if "write" in parts:
        lines += [f"vdd_near vdd_n 0 {vdd}", f"vddq_near vddq_n 0 {vddq}"]
        supplies += ["vdd_near", "vddq_near"]

        lines += ["", "* BENCH CLOCKS"]
        lines += square("ck800", "ck800", STROBE_PERIOD, CLOCK_START - 2 * CLOCK_LEAD, 0, vdd, stop)
        lines += square("ck800b", "ck800b", STROBE_PERIOD, CLOCK_START - 2 * CLOCK_LEAD, 0, vdd, stop, invert=True)
        lines += square("ck400", "ck400", 2 * STROBE_PERIOD, CLOCK_START - CLOCK_LEAD, 0, vdd, stop)
        lines += square("ck400b", "ck400b", 2 * STROBE_PERIOD, CLOCK_START - CLOCK_LEAD, 0, vdd, stop, invert=True)
        lines += square("ck200", "ck200", WORD, CLOCK_START, 0, vdd, stop)
        lines += square("ck200b", "ck200b", WORD, CLOCK_START, 0, vdd, stop, invert=True)

        lines += ["", "* WORD SOURCES"]
        lines += word_sources(stimulus.bits, 0, vdd)

        # The near end writes, so its receiver is disabled: no bias into the equaliser and its reference at VDDQ.
        lines += ["", "* NEAR END",
                  "xserializer d7 d6 d5 d4 d3 d2 d1 d0 ck800 ck800b ck400 ck400b ck200 ck200b serial vdd_n 0 serializer",
                  "cw_serial serial 0 7.5f $ ~50 um to the pre-driver",
                  f"xnear serial vdd_n 0 {pu_near} {pd_near} vddq_n {bus(codes.boost, 3, 'vdd_n')} 0 outp_n outn_n"
                  " near_pad vdd_n vddq_n 0 dq_io",
                  "cw_outp_n outp_n 0 7.5f $ ~50 um, no slicer at the near end",
                  "cw_outn_n outn_n 0 7.5f $ ~50 um, no slicer at the near end"]

        lines += ["", "* CHANNEL", "xchannel nbr_a_n near_pad nbr_b_n nbr_a_f far_pad nbr_b_f channel_dq"]

        # The neighbours belong to other slices, so their far-end terminations return to a bench
        # supply that the energy leaves out.
        lines += ["", "* NEIGHBOURS", f"vddq_bench vddq_bench 0 {vddq}"]
        for side, pattern in (("a", stimulus.neighbour_a), ("b", stimulus.neighbour_b)):
            lines += nrz(f"nbr_{side}", f"nbr_{side}_n", pattern, UI, CLOCK_START + stimulus.neighbour_delay, 0, vddq,
                         NEIGHBOUR_OHM, NEIGHBOUR_EDGE)
            lines += [f"cpad_nbr_{side}_n nbr_{side}_n 0 {DIE_PAD}", f"cpad_nbr_{side}_f nbr_{side}_f 0 {DIE_PAD}",
                      f"rterm_nbr_{side} nbr_{side}_f vddq_bench {NEIGHBOUR_TERMINATION_OHM}"]

        lines += ["", "* FAR END",
                  f"xfar 0 0 vdd_f {pu} {pd} vref_f {bus(codes.boost, 3, 'vdd_f')} ibias_f outp outn far_pad vdd_f vddq_f 0 dq_io",
                  f"xvref_far {bus(codes.vref, 6, 'vdd_f')} vref_f vhalf_f vddq_f 0 vref_ladder",
                  "cw_vref_f vref_f 0 15f $ ~100 um to the equaliser",
                  "ictle_far vdd_f ibias_f {ctle_bias}",
                  "cw_outp outp 0 7.5f $ ~50 um to both slicers",
                  "cw_outn outn 0 7.5f $ ~50 um to both slicers"]
        recorded += ["ctle_diff", "far_pad", "near_pad"]
    else:
        # Near the equaliser's output common level, 1.54 to 1.78 V over the corners
        lines += ["", "* SLICER INPUTS HELD", f"vhold_p outp 0 {vdd - 0.13:.4g}", f"vhold_n outn 0 {vdd - 0.15:.4g}"]

    if "strobe" in parts:
        lines += ["", "* STROBE SOURCE"]
        lines += square("dqs_t", "dqs_t_n", STROBE_PERIOD, CLOCK_START + stimulus.dqs_delay, 0, vddq, stop, ohm=DQS_OHM, edge=DQS_EDGE)
        lines += square("dqs_c", "dqs_c_n", STROBE_PERIOD, CLOCK_START + stimulus.dqs_delay, 0, vddq, stop, invert=True,
                        ohm=DQS_OHM, edge=DQS_EDGE)
        lines += [f"cpad_dqs_t_n dqs_t_n 0 {DIE_PAD}", f"cpad_dqs_c_n dqs_c_n 0 {DIE_PAD}",
                  "xstrobe_channel dqs_t_n dqs_c_n dqs_t_f dqs_c_f channel_dqs"]

        lines += ["", "* STROBE PATH", f"vdd_strobe vdd_s 0 {vdd}", f"vddq_strobe vddq_s 0 {vddq}",
                  f"xdqs dqs_t_f dqs_c_f {pu} ibias_s strobe vdd_s vddq_s 0 dqs_io",
                  "idqs vdd_s ibias_s {dqs_bias}",
                  "cw_strobe strobe 0 7.5f $ ~50 um to the delay line",
                  f"xselect {select_inputs(codes.delay, 'vdd_s')} {STROBE_SELECT} vdd_s 0 dqs_select",
                  f"xline strobe {STROBE_SELECT} strobe_out strobe_outb vdd_s 0 dqs_delay_line",
                  "cw_strobe_out strobe_out 0 15f $ ~100 um to the slicer and the divider",
                  "cw_strobe_outb strobe_outb 0 15f $ ~100 um to the slicer and the divider"]
        recorded += ["strobe_out", "strobe_outb"]
        supplies += ["vdd_strobe", "vddq_strobe"]
    else:
        # In the lane one slicer evaluates while the other resets, and an evaluating slicer loads the
        # equaliser more. With both held in reset the step deck's rising crossing came 21 ps early at tt.
        # The evaluating slicer's clock rises from reset early in the run, because a StrongARM whose
        # operating point is taken with its clock high can sit near its metastable point.
        rise = f"{HELD_CLOCK_RISE:.4g} 0 {HELD_CLOCK_RISE + BENCH_EDGE:.4g} {vdd}"
        lines += ["", "* SLICER CLOCKS HELD", "vhold_clock strobe_out 0 0", f"vhold_clockb strobe_outb 0 pwl(0 0 {rise})"]

    lines += ["", "* SLICERS",
              "xslicer_even outp outn strobe_out qe qeb vdd_f 0 strongarm",
              "xslicer_odd outp outn strobe_outb qo qob vdd_f 0 strongarm",
              "cw_qe qe 0 5f $ ~30 um to the demultiplexer",
              "cw_qo qo 0 5f $ ~30 um to the demultiplexer"]

    # Without the read back end the divider stays in reset, as a load on the strobe.
    release = stimulus.reset_release if "read" in parts else 2 * stimulus.stop
    lines += ["", "* READ BACK END",
              "xdivider strobe_out strobe_outb rst ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob wclk vdd_f 0 strobe_divider"]
    lines += nrz("rst", "rst", [1, 0], release, 0, 0, vdd, SOURCE_OHM, BENCH_EDGE)
    if "read" in parts:
        lines += ["xdemux_even qe ck2e ck2eb ck4e ck4eb qe3 qe2 qe1 qe0 vdd_f 0 demux4",
                  "xdemux_odd qo ck2o ck2ob ck4o ck4ob qo3 qo2 qo1 qo0 vdd_f 0 demux4"]
        for net in ("ck2e", "ck2eb", "ck4e", "ck4eb", "ck2o", "ck2ob", "ck4o", "ck4ob"):
            lines.append(f"cw_{net} {net} 0 7.5f $ ~50 um to the demultiplexer")
        for net in ("qe0", "qe1", "qe2", "qe3", "qo0", "qo1", "qo2", "qo3", "wclk"):
            lines.append(f"cw_{net} {net} 0 10f $ ~70 um to the word register")
        for net in ("qe0", "qe1", "qe2", "qe3", "qo0", "qo1", "qo2", "qo3"):
            lines += [f"xload_{net}_n load_{net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218"
                      " pd=1.42 ps=1.42 $ word register input",
                      f"xload_{net}_p load_{net} {net} vdd_f vdd_f sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856"
                      " as=0.1856 pd=1.86 ps=1.86 $ word register input"]
        recorded += ["wclk", "qe0", "qe1", "qe2", "qe3", "qo0", "qo1", "qo2", "qo3"]

    probes = {"ctle_diff": "v(outp) - v(outn)"}
    saved = sorted({f"v({net})" for name in recorded for net in (("outp", "outn") if name == "ctle_diff" else (name,))})
    saved += [f"i({name})" for name in supplies]
    lines += ["", options, f".save {' '.join(saved)}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {stimulus.step:.3g} {stimulus.stop:.6g}",
              *(f"let {name} = {probes.get(name, f'v({name})')}" for name in recorded),
              *(f"let {name} = i({name})" for name in supplies),
              f"wrdata lane.txt {' '.join(recorded + supplies)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"
