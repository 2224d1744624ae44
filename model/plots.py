import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import colors, pyplot  # noqa: E402

from model.budget import (  # noqa: E402
    BER_TARGET, DELAY_CODES, VREF_CODES, BudgetError, folder_budget, read_printout, read_rows,
)

IMAGES = Path(__file__).resolve().parent.parent / "doc" / "img"
SIZE = (6.4, 4.0)  # inches at 100 dpi


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return path


def bathtub(folder, corner, images=IMAGES):
    result, supply_cost, _ = folder_budget(folder)
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=100)
    for slicer, name, colour in zip(result.slicers, ("even", "odd"), ("tab:blue", "tab:green")):
        axes.semilogy(slicer.bathtub_phase_ps / result.ui_ps, slicer.bathtub_ber, color=colour, label=f"{name} slicer")
        axes.axvline(slicer.phase_ps / result.ui_ps, color=colour, linestyle="--", linewidth=0.8)
    axes.axhline(BER_TARGET, color="black", linestyle=":", label="1e-12")
    axes.set_ylim(1e-18, 1)
    axes.set_xlabel("sampling phase after a bit reference time (UI)")
    axes.set_ylabel("estimated BER")
    axes.set_title(f"Read bathtub, {corner}, model\nmargins {result.margin_left_ui:.3f} and "
                   f"{result.margin_right_ui:.3f} UI, supply cost {supply_cost:.3f} UI (not in the margins)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    return save(figure, Path(images) / f"bathtub_{corner}.png")


def read_passmap(path):
    rows = read_rows(path, 3)
    vref, delay, passed = rows.T
    if np.any(rows != np.round(rows)):
        raise BudgetError(f"{path}: codes and pass flags must be whole numbers")
    if np.any((vref < 0) | (vref >= VREF_CODES)) or np.any((delay < 0) | (delay >= DELAY_CODES)):
        raise BudgetError(f"{path}: a code is out of range")
    if not np.all((passed == 0) | (passed == 1)):
        raise BudgetError(f"{path}: pass flags must be 0 or 1")
    return vref.astype(int), delay.astype(int), passed.astype(int)


def cell_edges(codes):
    middles = 0.5 * (codes[1:] + codes[:-1])
    return np.concatenate([[codes[0] - 0.5], middles, [codes[-1] + 0.5]])


def training_trace(folder, corner, images=IMAGES):
    folder = Path(folder)
    vref, delay, passed = read_passmap(folder / "passmap.txt")
    chosen = read_printout(folder / "byte_tb.log", ["vref_code", "delay_code"])

    # One cell a tried code pair, untried pairs blank
    vref_tried, vref_row = np.unique(vref, return_inverse=True)
    delay_tried, delay_column = np.unique(delay, return_inverse=True)
    grid = np.full((vref_tried.size, delay_tried.size), np.nan)
    grid[vref_row, delay_column] = passed
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=100)
    axes.pcolormesh(cell_edges(delay_tried), cell_edges(vref_tried), grid,
                    cmap=colors.ListedColormap(["lightgrey", "tab:green"]), vmin=0, vmax=1)
    axes.plot(chosen["delay_code"], chosen["vref_code"], "x", color="black", markersize=9, label="chosen point")
    axes.set_xlim(-0.5, DELAY_CODES - 0.5)
    axes.set_ylim(-0.5, VREF_CODES - 0.5)
    axes.set_xlabel("strobe delay code")
    axes.set_ylabel("vref code")
    axes.set_title(f"Read training, {corner}, model: pass (green) and fail (grey)", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    return save(figure, Path(images) / f"training_{corner}.png")


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m model.plots RUN_FOLDER CORNER")
    folder, corner = Path(arguments[0]), arguments[1]
    bathtub(folder, corner)
    training_trace(folder, corner)


if __name__ == "__main__":
    main(sys.argv[1:])
