import re
import sys
from pathlib import Path

from dqs_delay_line import DRAIN_X, GAP_Y, LICON, NFET_TOP, STRAP_Y, Drawing, inverter_cell

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "sel_driver.spice"


def read_schematic(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SystemExit(f"sel_driver.py: can't read the schematic {path}: {error}")
    sizes = {}
    for name, kind in (("xn", "nfet_01v8"), ("xp", "pfet_01v8_hvt")):
        line = re.search(rf"^{name} .*sky130_fd_pr__{kind} .*$", text, re.M)
        if not line:
            raise SystemExit(f"sel_driver.py: no {kind} {name} in {path}")
        try:
            params = dict(re.findall(r"(\w+)=([\w.]+)", line.group(0).split("$")[0]))
            sizes[name] = (float(params["w"]), int(params.get("m", 1)))
        except (KeyError, ValueError):
            raise SystemExit(f"sel_driver.py: can't read the sizes in {line.group(0)!r} in {path}")
    if sizes["xn"][1] != sizes["xp"][1]:
        raise SystemExit(f"sel_driver.py: the nfet and pfet of {path} differ in m")
    return sizes


def build(sizes):
    # The schematic's m copies are drawn as one finger of their whole width. Magic extracts every
    # finger as a device of its own, and 256 drivers of four fingers made the extracted delay sweep
    # cost two and a half times the schematic's.
    d = Drawing()
    (wn, copies), (wp, _) = sizes["xn"], sizes["xp"]
    half = -(NFET_TOP - copies * wn) + 1.0
    inverter = inverter_cell(d, "sel_driver_inverter", copies * wn, copies * wp, hvt=True, half=half)
    top = d.cell("sel_driver")
    xs = [1.0]
    for x in xs:
        d.place(top, inverter, x, 0.0)
        d.stack(top, x + DRAIN_X, STRAP_Y[0])
    left, right = 0.0, xs[-1] + 1.0

    # INPUT AND OUTPUT BARS
    d.rect(top, "met2", xs[0] - 0.51, GAP_Y - 0.17, xs[-1] - 0.19, GAP_Y + 0.17)
    d.rect(top, "met2", xs[0] + DRAIN_X - 0.16, STRAP_Y[0] - 0.17, xs[-1] + DRAIN_X + 0.16, STRAP_Y[0] + 0.17)
    d.label(top, "met2", "d", xs[0] - 0.35, GAP_Y, xs[0] - 0.5, GAP_Y - 0.15, xs[0] - 0.2, GAP_Y + 0.15)
    d.label(top, "met2", "q", xs[0] + DRAIN_X, STRAP_Y[0], xs[0] + DRAIN_X - 0.15, STRAP_Y[0] - 0.15,
            xs[0] + DRAIN_X + 0.15, STRAP_Y[0] + 0.15)

    # SUPPLIES
    d.rect(top, "met1", left, -0.35, right, 0.35)
    d.rect(top, "met1", left, -half, right, -half + 0.6)
    d.rect(top, "tap", left + 0.3, -half + 0.15, right - 0.3, -half + 0.45)
    d.rect(top, "psdm", left + 0.175, -half + 0.025, right - 0.175, -half + 0.575)
    d.rect(top, "li", left + 0.3, -half + 0.135, right - 0.3, -half + 0.465)
    x = left + 0.55
    while x < right - 0.5:
        d.square(top, "licon", x, -half + 0.3, LICON)
        d.square(top, "mcon", x, -half + 0.3, 0.17)
        x += 0.5
    d.label(top, "met1", "vdd", left + 0.5, 0.0, left + 0.3, -0.3, left + 0.7, 0.3)
    d.label(top, "met1", "vss", left + 0.5, -half + 0.3, left + 0.3, -half + 0.05, left + 0.7, -half + 0.55)
    return d.layout


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit("usage: sel_driver.py OUT.gds [SCHEMATIC]")
    layout = build(read_schematic(argv[2] if len(argv) == 3 else SCHEMATIC))
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


if __name__ == "__main__":
    main(sys.argv)
