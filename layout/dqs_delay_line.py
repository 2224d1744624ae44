import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "dqs_delay_line.spice"

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "hvtp": (78, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# FLOORPLAN
HALF = 7.9            # center line to the vss rail edge
STAGE = 17.6          # stage pitch along one half
GATE_X = 1.0          # inverter gate within its stage
GAP_Y = -5.4          # inverter gate contact, between the pfet and the nfet
PFET_TOP = -0.9
NFET_TOP = -5.9
STRAP_Y = (-2.0, -1.66)
UNIT_DIFF_Y = -2.6
UNIT_FIRST = 3.1
UNIT_PITCH = 1.9
UNIT_W, UNIT_L = 0.42, 1.0
HEAD_BAR_Y = -4.3     # met3 bar that ties the head loads to vdd
TRACK_PITCH = 1.0     # met3 tracks of the output split, about the vdd rail
LICON = 0.17
SD = 0.29             # source and drain length, as the schematic's ad and as assume
DRAIN_X = 0.075 + SD / 2


def read_schematic(path):
    """Sizes and unit count of the line, taken from its generated netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SystemExit(f"dqs_delay_line.py: can't read the schematic {path}: {error}")
    body = re.search(r"^\.subckt dqs_delay_line\b(.*?)^\.ends", text, re.S | re.M)
    if not body:
        raise SystemExit(f"dqs_delay_line.py: no dqs_delay_line subcircuit in {path}")
    devices = {}
    for line in body.group(1).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        if len(fields) < 8:
            raise SystemExit(f"dqs_delay_line.py: can't parse {line!r} in {path}")
        params = dict(re.findall(r"(\w+)=([\w.]+)", line.split("$")[0]))
        try:
            devices[fields[0]] = {"nets": fields[1:5], "model": fields[5],
                                  "w": float(params["w"]), "l": float(params["l"]),
                                  "m": int(params.get("m", 1))}
        except (KeyError, ValueError):
            raise SystemExit(f"dqs_delay_line.py: can't read the sizes in {line!r} in {path}")
    units = sorted(int(name[5:]) for name in devices if re.fullmatch(r"xunit\d+", name))
    if not units or units != list(range(len(units))) or len(units) % 16:
        raise SystemExit(f"dqs_delay_line.py: the units in {path} are not numbered 0 to a multiple of 16")
    for name in ("xheadan", "xheadbp", "xheadaload", "xtailbp", "xsplitn", "xpassp", "xkeeptruen", "xoutp"):
        if name not in devices:
            raise SystemExit(f"dqs_delay_line.py: {name} is missing from {path}")
    return devices, len(units)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.label_index = {name: self.layout.layer(*spec) for name, spec in LABELS.items()}
        self.pin_index = {name: self.layout.layer(*spec) for name, spec in PINS.items()}

    def cell(self, name):
        return self.layout.create_cell(name)

    def rect(self, cell, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        cell.shapes(self.index[layer]).insert(box)

    def square(self, cell, layer, x, y, size):
        self.rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, cell, layer, text, x, y, x1, y1, x2, y2):
        cell.shapes(self.label_index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        cell.shapes(self.pin_index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def place(self, parent, child, x, y, mirror=False):
        rotation = db.DTrans.M0 if mirror else db.DTrans.R0
        parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, db.DVector(x, y))))

    # CONTACTS
    def mcon(self, cell, x, y):
        """li to met1, with a met1 pad that also encloses a via."""
        self.square(cell, "mcon", x, y, 0.17)
        self.rect(cell, "met1", x - 0.16, y - 0.17, x + 0.16, y + 0.17)

    def via(self, cell, x, y):
        self.square(cell, "via", x, y, 0.15)
        self.rect(cell, "met1", x - 0.16, y - 0.17, x + 0.16, y + 0.17)
        self.rect(cell, "met2", x - 0.16, y - 0.17, x + 0.16, y + 0.17)

    def via2(self, cell, x, y):
        self.square(cell, "via2", x, y, 0.2)
        self.rect(cell, "met2", x - 0.16, y - 0.19, x + 0.16, y + 0.19)
        self.rect(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stack(self, cell, x, y):
        self.mcon(cell, x, y)
        self.via(cell, x, y)

    def poly_contact(self, cell, x, y):
        """Poly pad, licon, npc and li pad centred on (x, y)."""
        self.rect(cell, "poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        self.square(cell, "licon", x, y, LICON)
        self.rect(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect(cell, "li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    # DEVICES
    def sd_column(self, cell, x, y1, y2, side):
        """Licons down one source or drain, and its li strip, which overhangs on the outer side."""
        count = max(1, int((y2 - y1 - 0.12 - LICON) / 0.34) + 1)
        first = (y1 + y2) / 2 - (count - 1) * 0.17
        for k in range(count):
            self.square(cell, "licon", x, first + 0.34 * k, LICON)
        low, high = first - 0.085 - 0.08, first + 0.34 * (count - 1) + 0.085 + 0.08
        x1, x2 = sorted((x - side * 0.085, x + side * 0.165))
        self.rect(cell, "li", x1, low, x2, high)
        return x1, x2, low, high

    def mos(self, cell, x, y1, w, kind, length=0.15):
        """A vertical-gate transistor with its diff from y1 to y1 + w, gate centred on x."""
        reach = length / 2 + SD
        self.rect(cell, "diff", x - reach, y1, x + reach, y1 + w)
        implant = "psdm" if kind == "p" else "nsdm"
        self.rect(cell, implant, x - reach - 0.125, y1 - 0.125, x + reach + 0.125, y1 + w + 0.125)
        offset = length / 2 + SD / 2
        left = self.sd_column(cell, x - offset, y1, y1 + w, -1)
        right = self.sd_column(cell, x + offset, y1, y1 + w, 1)
        return x - offset, x + offset, left, right


def inverter_cell(drawing, name, wn, wp, hvt=False, half=HALF):
    """One inverter with its own well and tap, gate centred on x = 0 in the lower half, its nfet's
    source strapped to a vss rail whose edge is HALF below the centre line."""
    cell = drawing.cell(name)
    d = drawing

    # PFET AND WELL TAP
    p_bottom = PFET_TOP - wp
    left, right, p_source, p_drain = d.mos(cell, 0.0, p_bottom, wp, "p")
    d.rect(cell, "nwell", -0.8, p_bottom - 0.25, 0.8, 0.45)
    d.rect(cell, "tap", -0.5, -0.205, 0.5, 0.205)
    d.rect(cell, "nsdm", -0.625, -0.33, 0.625, 0.33)
    d.rect(cell, "li", -0.5, -0.25, 0.5, 0.25)
    for tap_x in (-0.25, 0.25):
        d.square(cell, "licon", tap_x, 0.0, LICON)
        d.square(cell, "mcon", tap_x, 0.0, 0.17)
    d.rect(cell, "li", p_source[0], p_source[3], p_source[1], 0.0)
    if hvt:
        d.rect(cell, "hvtp", -0.6, p_bottom - 0.2, 0.6, PFET_TOP + 0.2)

    # NFET
    n_bottom = NFET_TOP - wn
    left, right, n_source, n_drain = d.mos(cell, 0.0, n_bottom, wn, "n")
    d.rect(cell, "li", n_source[0], -half + 0.3, n_source[1], n_source[3])

    # GATE AND OUTPUT
    d.rect(cell, "poly", -0.075, n_bottom - 0.13, 0.075, PFET_TOP + 0.13)
    d.rect(cell, "li", n_drain[0], n_drain[2], n_drain[1], p_drain[3])
    d.rect(cell, "poly", -0.515, GAP_Y - 0.135, 0.075, GAP_Y + 0.135)
    d.poly_contact(cell, -0.35, GAP_Y)
    d.stack(cell, -0.35, GAP_Y)
    return cell


def pass_cell(drawing, name, w, kind):
    """A lone pass transistor whose gate runs to the rail it is tied to (vdd for n, vss for p)."""
    cell = drawing.cell(name)
    d = drawing
    if kind == "p":
        bottom = PFET_TOP - w
        left, right, source, drain = d.mos(cell, 0.0, bottom, w, "p")
        d.rect(cell, "nwell", -0.8, bottom - 0.25, 0.8, 0.45)
        d.rect(cell, "tap", -0.5, -0.205, 0.5, 0.205)
        d.rect(cell, "nsdm", -0.625, -0.33, 0.625, 0.33)
        for tap_x in (-0.25, 0.25):
            d.square(cell, "licon", tap_x, 0.0, LICON)
            d.square(cell, "mcon", tap_x, 0.0, 0.17)
        d.rect(cell, "li", -0.5, -0.25, 0.5, 0.25)
        contact_y = -HALF + 0.95
        d.rect(cell, "poly", -0.075, contact_y, 0.075, PFET_TOP + 0.13)
        d.poly_contact(cell, 0.0, contact_y)
        d.mcon(cell, 0.0, contact_y)
        d.rect(cell, "met1", -0.16, -HALF + 0.3, 0.16, contact_y)
        pin_y = STRAP_Y[0] - 1.0
    else:
        bottom = NFET_TOP - w
        left, right, source, drain = d.mos(cell, 0.0, bottom, w, "n")
        contact_y = -1.0
        d.rect(cell, "poly", -0.075, bottom - 0.13, 0.075, contact_y)
        d.poly_contact(cell, 0.0, contact_y)
        d.mcon(cell, 0.0, contact_y)
        d.rect(cell, "met1", -0.16, contact_y, 0.16, 0.0)
        pin_y = bottom + w / 2
    return cell, left, right, pin_y


def unit_cell(drawing, name):
    """A select unit on its stage node: source and drain to the strap, gate to a met2 pad below."""
    cell = drawing.cell(name)
    d = drawing
    y = UNIT_DIFF_Y
    left, right, source, drain = d.mos(cell, 0.0, y, UNIT_W, "n", length=UNIT_L)
    d.rect(cell, "poly", -UNIT_L / 2, y - 0.5, UNIT_L / 2, y + UNIT_W + 0.13)
    d.square(cell, "licon", 0.0, y - 0.335, LICON)
    d.rect(cell, "npc", -0.185, y - 0.52, 0.185, y - 0.15)
    d.rect(cell, "li", -0.165, y - 0.5, 0.165, y - 0.17)
    d.mcon(cell, 0.0, y - 0.335)
    d.via(cell, 0.0, y - 0.335)
    d.rect(cell, "li", source[0], source[2], source[1], STRAP_Y[1])
    d.rect(cell, "li", drain[0], drain[2], drain[1], STRAP_Y[1])
    d.rect(cell, "li", source[0], STRAP_Y[0], drain[1], STRAP_Y[1])
    d.stack(cell, 0.0, sum(STRAP_Y) / 2)
    return cell


def stage_cell(drawing, name, inverter, unit, units, gate_to_vdd=False):
    """Driver, strap and units of one stage node, lower half, from x = 0 to STAGE."""
    cell = drawing.cell(name)
    d = drawing
    d.place(cell, inverter, GATE_X, 0.0)

    # INPUT CROSSING
    # The driver's gate reaches over the centre line to the strap of the other half, which
    # is drawn shifted by half a stage, so every node is loaded by the next inverter midway.
    d.rect(cell, "met2", GATE_X - 0.51, GAP_Y - 0.17, GATE_X - 0.19, -STRAP_Y[0])

    # STRAP
    out_x = GATE_X + DRAIN_X
    d.mcon(cell, out_x, sum(STRAP_Y) / 2)
    d.via(cell, out_x, sum(STRAP_Y) / 2)
    d.rect(cell, "met2", out_x - 0.16, STRAP_Y[0], STAGE - 0.6, STRAP_Y[1])

    # UNITS
    centres = [UNIT_FIRST + UNIT_PITCH * k for k in range(units)]
    for x in centres:
        d.place(cell, unit, x, 0.0)
    if units:
        y = UNIT_DIFF_Y
        reach = UNIT_L / 2 + SD
        d.rect(cell, "lvtn", centres[0] - reach, y - 0.25, centres[-1] + reach, y + UNIT_W + 0.25)
        d.rect(cell, "nsdm", centres[0] - reach - 0.125, y - 0.125, centres[-1] + reach + 0.125, y + UNIT_W + 0.125)
    gate_top = UNIT_DIFF_Y - 0.335
    for x in centres:
        if gate_to_vdd:
            d.rect(cell, "met2", x - 0.16, HEAD_BAR_Y - 0.3, x + 0.16, gate_top)
            d.via2(cell, x, HEAD_BAR_Y)
        else:
            d.rect(cell, "met2", x - 0.16, -HALF, x + 0.16, gate_top)
    if gate_to_vdd and units:
        d.rect(cell, "met3", centres[0] - 0.3, HEAD_BAR_Y - 0.3, centres[-1] + 0.3, HEAD_BAR_Y + 0.3)
        riser = centres[0] + UNIT_PITCH / 2
        d.rect(cell, "met3", riser - 0.3, HEAD_BAR_Y, riser + 0.3, 0.3)
        d.via2(cell, riser, 0.0)
        d.via(cell, riser, 0.0)
    return cell, centres


def build(devices, unit_count):
    d = Drawing()
    pairs = unit_count // 16
    per_node = 8

    def size(name):
        return devices[name]["w"]

    inverters = {}

    def inverter(wn, wp):
        key = (wn, wp)
        if key not in inverters:
            label = f"{wn:g}_{wp:g}".replace(".", "p")
            inverters[key] = inverter_cell(d, f"inverter_{label}", wn, wp)
        return inverters[key]

    unit = unit_cell(d, "unit")
    if (size("xunit0"), devices["xunit0"]["l"]) != (UNIT_W, UNIT_L):
        raise SystemExit("dqs_delay_line.py: the unit in the schematic is not the drawn 0.42 by 1 um")

    line_inverter = inverter(size("xa0n"), size("xa0p"))
    stage, centres = stage_cell(d, "stage", line_inverter, unit, per_node)
    head_a, _ = stage_cell(d, "stage_head_a", inverter(size("xheadan"), size("xheadap")), unit,
                           devices["xheadaload"]["m"], gate_to_vdd=True)
    head_b, _ = stage_cell(d, "stage_head_b", inverter(size("xheadbn"), size("xheadbp")), unit,
                           devices["xheadbload"]["m"], gate_to_vdd=True)
    tail_a, _ = stage_cell(d, "stage_tail_a", inverter(size("xtailan"), size("xtailap")), unit, 0)
    tail_b, _ = stage_cell(d, "stage_tail_b", inverter(size("xtailbn"), size("xtailbp")), unit, 0)

    top = d.cell("dqs_delay_line")
    half = STAGE / 2

    # LINE
    # Node a of pair k is an upper stage at k * STAGE, node b a lower stage half a stage later.
    d.place(top, head_a, -STAGE, 0.0, mirror=True)
    d.place(top, head_b, -half, 0.0)
    for k in range(pairs):
        d.place(top, stage, k * STAGE, 0.0, mirror=True)
        d.place(top, stage, k * STAGE + half, 0.0)
        d.label(top, "met2", f"a{k}", k * STAGE + 2.0, -sum(STRAP_Y) / 2,
                k * STAGE + 1.8, -STRAP_Y[1], k * STAGE + 2.2, -STRAP_Y[0])
        d.label(top, "met2", f"b{k}", k * STAGE + half + 2.0, sum(STRAP_Y) / 2,
                k * STAGE + half + 1.8, STRAP_Y[0], k * STAGE + half + 2.2, STRAP_Y[1])
    tail_x = pairs * STAGE
    d.place(top, tail_a, tail_x, 0.0, mirror=True)
    d.place(top, tail_b, tail_x + half, 0.0)

    # SELECT PORTS
    # Even units sit on node a (upper edge), odd units on node b (lower edge).
    for u in range(unit_count):
        k, slot = u // 16, (u % 16) // 2
        if u % 2 == 0:
            x, y, edge = k * STAGE + centres[slot], HALF - 0.2, (HALF - 0.4, HALF)
        else:
            x, y, edge = k * STAGE + half + centres[slot], -HALF + 0.2, (-HALF, -HALF + 0.4)
        d.label(top, "met2", f"sel{u}", x, y, x - 0.16, edge[0], x + 0.16, edge[1])

    # INPUT
    left_edge = -STAGE - 2.0
    in_x = -STAGE + GATE_X - 0.35
    d.rect(top, "met2", left_edge + 1.5, STRAP_Y[0], in_x + 0.16, STRAP_Y[1])
    d.label(top, "met2", "in", left_edge + 1.8, sum(STRAP_Y) / 2,
            left_edge + 1.6, STRAP_Y[0], left_edge + 2.0, STRAP_Y[1])

    # OUTPUT SPLIT
    # The true side is drawn in the lower half and the complement side mirrored in the upper half,
    # with the tail track on the vdd rail between them. Each net of a pair then has the same pins,
    # riser length and crossings, so the pass gates see the load they were sized for.
    split_x = tail_x + half + STAGE + 1.5
    tracks = {"tail_b": 0.0, "split_true": -TRACK_PITCH, "split_comp": TRACK_PITCH,
              "out": -2 * TRACK_PITCH, "outb": 2 * TRACK_PITCH}
    pins = []

    def add_inverter(slot, side, wn, wp, net_in, net_out):
        x = split_x + 3.0 * slot
        d.place(top, inverter(wn, wp), x, 0.0, mirror=side < 0)
        pins.append((x - 0.35, side * GAP_Y, net_in, False))
        pins.append((x + DRAIN_X, side * (STRAP_Y[0] - 1.0), net_out, True))

    def add_pass_gate(slot, side):
        x = split_x + 3.0 * slot
        p_cell, _, _, _ = pass_cell(d, "xpassp", size("xpassp"), "p")
        n_cell, _, _, n_pin_y = pass_cell(d, "xpassn", size("xpassn"), "n")
        d.place(top, p_cell, x, 0.0, mirror=side < 0)
        d.place(top, n_cell, x + 3.0, 0.0, mirror=side < 0)

        # The drains are joined on li below the pfet and the sources on met1, so the pass gate
        # has one pin for each net, as the split inverter has, and the extra metal is the tail's.
        drain = (x + DRAIN_X, STRAP_Y[0] - 1.0)
        source = (x - 0.3, GAP_Y)
        n_source = (x + 3.3, n_pin_y)
        d.rect(top, "li", x + 0.135, side * (n_pin_y - 0.17), x + 0.385, side * (NFET_TOP + 0.2))
        d.rect(top, "li", x + 0.135, side * (n_pin_y - 0.17), x + 2.865, side * (n_pin_y + 0.17))
        for px, py in (drain, source, n_source):
            d.mcon(top, px, side * py)
        d.rect(top, "met1", source[0] - 0.16, side * (source[1] - 0.17),
               n_source[0] + 0.16, side * (source[1] + 0.17))
        d.rect(top, "met1", n_source[0] - 0.16, side * (source[1] + 0.17),
               n_source[0] + 0.16, side * (n_source[1] - 0.17))
        d.via(top, drain[0], side * drain[1])
        d.via(top, source[0], side * source[1])
        pins.append((drain[0], side * drain[1], "split_comp", False))

        # The tail pin sits 50 nm from the split inverter's gate pin across the rail, so its riser
        # runs on into that pin's riser and the two share one via2.
        tail_y = side * source[1]
        d.rect(top, "met2", source[0] - 0.16, min(tail_y - 0.17, -0.19), source[0] + 0.16, max(tail_y + 0.17, 0.19))

    out_n, out_p = size("xoutn") / 2, size("xoutp") / 2
    add_inverter(0, 1, size("xsplitn"), size("xsplitp"), "tail_b", "split_true")
    add_pass_gate(0, -1)
    add_inverter(2, 1, size("xkeeptruen"), size("xkeeptruep"), "split_true", "split_comp")
    add_inverter(3, -1, size("xkeepcompn"), size("xkeepcompp"), "split_comp", "split_true")
    for slot in (4, 5):
        add_inverter(slot, 1, out_n, out_p, "split_true", "out")
        add_inverter(slot, -1, out_n, out_p, "split_comp", "outb")
    right_edge = split_x + 19.0

    # RISERS AND TRACKS
    for x, y, net, stacked in pins:
        track = tracks[net]
        if stacked:
            d.stack(top, x, y)
        d.rect(top, "met2", x - 0.16, min(y - 0.17, track - 0.19), x + 0.16, max(y + 0.17, track + 0.19))
        d.via2(top, x, track)
    tail_strap_end = tail_x + half + STAGE - 0.6
    riser = tail_strap_end - 0.3
    d.via2(top, riser, sum(STRAP_Y) / 2)
    d.rect(top, "met3", riser - 0.2, sum(STRAP_Y) / 2, riser + 0.2, tracks["tail_b"] + 0.2)
    for net, y in tracks.items():
        xs = [x for x, _, pin_net, _ in pins if pin_net == net] + ([riser] if net == "tail_b" else [])
        d.rect(top, "met3", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
    for net in ("out", "outb"):
        x = max(x for x, _, pin_net, _ in pins if pin_net == net)
        d.label(top, "met3", net, x, tracks[net], x - 0.2, tracks[net] - 0.2, x + 0.2, tracks[net] + 0.2)

    # SUPPLIES
    d.rect(top, "met1", left_edge, -0.35, right_edge, 0.35)
    for sign in (1, -1):
        d.rect(top, "met1", left_edge, sign * HALF, right_edge, sign * (HALF - 0.6))
        d.rect(top, "tap", left_edge + 0.3, sign * (HALF - 0.15), right_edge - 0.3, sign * (HALF - 0.45))
        d.rect(top, "psdm", left_edge + 0.175, sign * (HALF - 0.025), right_edge - 0.175, sign * (HALF - 0.575))
        d.rect(top, "li", left_edge + 0.3, sign * (HALF - 0.135), right_edge - 0.3, sign * (HALF - 0.465))
        x = left_edge + 0.55
        while x < right_edge - 0.5:
            d.square(top, "licon", x, sign * (HALF - 0.3), LICON)
            d.square(top, "mcon", x, sign * (HALF - 0.3), 0.17)
            x += 0.5
    # The two vss rails meet on met2 at both ends, clear of the vdd rail between them.
    for x in (left_edge + 0.6, right_edge - 0.6):
        d.rect(top, "met2", x - 0.3, -HALF + 0.05, x + 0.3, HALF - 0.05)
        for sign in (1, -1):
            for offset in (-0.16, 0.16):
                d.square(top, "via", x + offset, sign * (HALF - 0.3), 0.15)
    d.label(top, "met1", "vdd", left_edge + 0.5, 0.0, left_edge + 0.3, -0.3, left_edge + 0.7, 0.3)
    d.label(top, "met1", "vss", left_edge + 1.5, -HALF + 0.3, left_edge + 1.3, -HALF + 0.05,
            left_edge + 1.7, -HALF + 0.55)
    return d.layout


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit("usage: dqs_delay_line.py OUT.gds [SCHEMATIC]")
    devices, unit_count = read_schematic(argv[2] if len(argv) == 3 else SCHEMATIC)
    layout = build(devices, unit_count)
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


if __name__ == "__main__":
    main(sys.argv)
