#!/usr/bin/env python3
"""Reduce recorded cosine and steering waveforms to the PWL sources of benches/int1_linearity.sp."""

import argparse
import sys
from pathlib import Path

import numpy as np

PERIOD = 31.25e-9
LEAD = 10e-9
COLUMNS = ("vr", "vrb", "p", "pb", "n", "nb", "equalise", "equaliseb", "strobe")
SUPPLY = {"tt": 1.8, "ss_cold": 1.71, "ff_hot": 1.89}


def simplify(x, y, tolerance):
    """Keep the fewest points whose straight segments stay within tolerance of the curve."""
    keep = np.zeros(len(x), bool)
    keep[0] = keep[-1] = True
    stack = [(0, len(x) - 1)]
    while stack:
        first, last = stack.pop()
        if last <= first + 1:
            continue
        inner_x = x[first + 1:last]
        line = y[first] + (y[last] - y[first]) * (inner_x - x[first]) / (x[last] - x[first])
        error = np.abs(y[first + 1:last] - line)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            stack += [(first, middle), (middle, last)]
    return x[keep], y[keep]


def source(name, x, y):
    points = [f"{round(a, 3):g}n {b:.4f}" for a, b in zip(x, y)]
    lines = [f"V{name} {name} 0 pwl("]
    lines += ["+ " + " ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    lines[-1] += ") r=0"
    return lines


def shapes(corner, waves, clock):
    """Return the PWL lines of one corner from a wrdata file of benches/drive_record.sp."""
    data = np.loadtxt(waves, ndmin=2)
    if data.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"{waves}: {data.shape[1]} columns, expected {2 * len(COLUMNS)}")
    time = data[:, 0]
    wave = {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}
    start = clock * PERIOD - LEAD
    if time[-1] < start + 2 * PERIOD:
        raise ValueError(f"{waves}: the record ends at {time[-1]:.3e} s, before clock {clock + 2}")
    supply = SUPPLY[corner]
    lines = []
    for name, tolerance, period, values in (
        ("vr", 0.5e-3, 2 * PERIOD, wave["vr"]),
        ("vrb", 0.5e-3, 2 * PERIOD, wave["vrb"]),
        ("joined", 5e-3, PERIOD, np.clip(wave["p"] + wave["n"], 0, supply) / supply),
        ("joinedb", 5e-3, PERIOD, 1 - np.clip(np.minimum(wave["pb"], wave["nb"]), 0, supply) / supply),
        ("equalise", 5e-3, PERIOD, wave["equalise"] / supply),
        ("equaliseb", 5e-3, PERIOD, 1 - wave["equaliseb"] / supply),
        ("strobe", 5e-3, PERIOD, wave["strobe"] / supply),
    ):
        step = 0.05e-9 if name.startswith("vr") else 0.01e-9
        grid = start + np.arange(0, period + 1e-15, step)
        sampled = np.interp(grid, time, values)
        if not name.startswith("vr"):
            sampled = np.clip(sampled, 0, 1)
        sampled[-1] = sampled[0]
        x, y = simplify((grid - start) * 1e9, sampled, tolerance)
        lines += source(f"{name}_{corner}", x, y)
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(SUPPLY))
    parser.add_argument("waves", type=Path)
    parser.add_argument("--clock", type=int, default=16, help="clock whose strobe the record starts before")
    arguments = parser.parse_args()
    try:
        print("\n".join(shapes(arguments.corner, arguments.waves, arguments.clock)))
    except (OSError, ValueError) as error:
        print(f"drive_shapes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
