import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


def read_table(path):
    try:
        table = numpy.loadtxt(path, skiprows=1, max_rows=256, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot_delay.py: can't read {path}: {error}")
    if table.shape != (256, 3) or list(table[:, 0]) != list(range(256)) or not numpy.all(numpy.isfinite(table)):
        raise SystemExit(f"plot_delay.py: {path} does not hold codes 0 to 255 with two delays each")
    return 0.5 * (table[:, 1] + table[:, 2])


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plot_delay.py RUN_FOLDER OUT.png  (RUN_FOLDER holds tt/, ss/ and ff/)")
    folder, png = Path(argv[1]), Path(argv[2])
    delays = {corner: read_table(folder / corner / "delay_table.txt") for corner in CORNERS}

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, delay in delays.items():
        axes.plot(numpy.arange(256), delay, color=COLOURS[corner], label=corner)
    axes.set_xlabel("code")
    axes.set_ylabel("delay, mean of both edges (ps)")
    axes.set_title("Drawn strobe delay line against code, extracted layout")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=100)


if __name__ == "__main__":
    main(sys.argv)
