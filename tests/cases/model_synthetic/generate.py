"""Writes delay.txt, step.txt, edges.txt and levels.txt of the synthetic parameter set: ramps and lines
of the model's unit tests, taken from no simulation. Run from this folder: python3 generate.py"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
GRID = np.arange(-200, 12805, 5)
EDGE_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
ASYMMETRIC_FROM = 40          # codes from here on fall faster than they rise
ZERO_MV, GAIN, VREF_AT_ZERO = -200.0, -0.8, 1.2636
SWING_MV = 400.0
DELAY_CODES = 256
RISE_DELAY_PS, RISE_STEP_PS = 2000.0, 6.0
FALL_DELAY_PS, FALL_STEP_PS = 2010.0, 6.05  # the falling edge gains 0.05 ps a code on the rising one


def ramp(points):
    times, levels = zip(*points)
    return np.interp(GRID, times, levels, left=0.0, right=levels[-1])


def write(name, rows):
    lines = [f"# burlap-strobe {name} synthetic"] + [" ".join(row) for row in rows]
    (HERE / f"{name}.txt").write_text("\n".join(lines) + "\n")


def number(value):
    return f"{value + 0.0:.6g}"  # no -0


def main():
    codes = np.arange(DELAY_CODES)
    rise_ps, fall_ps = RISE_DELAY_PS + RISE_STEP_PS * codes, FALL_DELAY_PS + FALL_STEP_PS * codes
    write("delay", [(str(code), number(rise_ps[code]), number(fall_ps[code])) for code in codes])

    nbr_a = ramp([(200, 0), (500, 30), (1500, 5)])
    nbr_b = ramp([(300, 0), (600, -15)])
    write("step", [(str(t), number(a), number(b)) for t, a, b in zip(GRID, nbr_a, nbr_b)])

    rise = ramp([(200, 0), (500, 360), (2000, SWING_MV)])
    fast_fall = ramp([(200, 0), (350, -360), (2000, -SWING_MV)])
    columns = []
    for code in EDGE_CODES:
        columns += [rise, fast_fall if code >= ASYMMETRIC_FROM else -rise]
    write("edges", [(str(t), *(number(column[row]) for column in columns)) for row, t in enumerate(GRID)])

    vref = {int(code): volts for code, volts in np.loadtxt(HERE / "vref.txt", skiprows=1)}
    levels = []
    for code in EDGE_CODES:
        zero = ZERO_MV + 1000 * GAIN * (vref[code] - VREF_AT_ZERO)
        levels.append((str(code), number(vref[code]), number(zero), number(zero + SWING_MV)))
    write("levels", levels)


if __name__ == "__main__":
    main()
