import tempfile
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from channel import bench

OUTPUT = Path(__file__).resolve().parents[1] / "doc" / "img" / "channel_loss.png"
NYQUIST = 800e6                   # Hz


def main():
    with tempfile.TemporaryDirectory() as folder:
        frequency, s = bench.s_parameters(folder, step=10e6, stop=4e9)
    gigahertz = frequency / 1e9
    curves = [("s21", "DQ insertion loss (S21)", "C0"),
              ("sdd21", "strobe pair insertion loss (Sdd21)", "C1"),
              ("next", "NEXT, neighbour to DQ", "C2"),
              ("fext", "FEXT, neighbour to DQ", "C3")]

    figure = Figure(figsize=(6.4, 4.0), dpi=100)
    FigureCanvasAgg(figure)
    axis = figure.add_subplot()
    for key, label, colour in curves:
        level = bench.decibel(s[key][1:])
        marker = bench.decibel(bench.at(frequency, s[key], NYQUIST))
        axis.plot(gigahertz[1:], level, color=colour, linewidth=1.2, label=f"{label}, {marker:.1f} dB")
        axis.plot(NYQUIST / 1e9, marker, "o", color=colour, markersize=4)
    axis.axvline(NYQUIST / 1e9, color="0.5", linestyle=":", linewidth=1)
    axis.text(NYQUIST / 1e9 + 0.04, -58, "800 MHz", color="0.3", fontsize=8)
    axis.set_xlim(0, 4)
    axis.set_ylim(-60, 0)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB, 50 ohm ports with 200 fF die pads")
    axis.grid(True, linewidth=0.4, alpha=0.5)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT, dpi=100)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
