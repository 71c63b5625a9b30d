#!/usr/bin/env python3
"""DAC1 charge from the steps of the first integrator's output, for benches/dac.sp.

The deck writes y1, VR, the steering (P + N), the supply, VREF, its settling
length and the differential input on a 0.125 ns grid. A step runs from just before one rejoin of the arrays to
just before the next, so it holds one steering state. Every counted step k is fitted
by least squares to

    step_k = b_k (Q + D d_k + R r_k) + c + e d_k + L ybar_k + G ubar_k + H du_k

with b_k = +1 for a minus bit (a rising step of y1) and -1 for a plus bit, d_k = +1
where VR rises inside the step and -1 where it falls, r_k = 1 after a repeated bit,
ybar_k the mean of y1 over the step, ubar_k the mean of the input over it and du_k
the input's change across it. Q is the half-period charge as a step of y1,
D half the rising against falling difference, R the offset charge of a repeat, c the
input and offset charge of a clock, e a charge of each cosine direction that does
not follow the bit, L the integrator's leak through OTA1's finite gain and R_2, G
the input's charge through R_in, and H the share of it that the integrator's lag of a
few nanoseconds moves into the next step.
The fit is weighted against single outlying steps (Huber weights at 2.5 times the
residuals' robust spread): a decision on a few millivolts of y2 left one step up to
0.5 mV off in some seeds. Then, as before, the coefficient is Q / (2 VREF), the half-period mismatch is 200 D / Q,
and the repeat charge is R against the nominal step 2 unit_ratio VREF.
"""

import os
import sys
from pathlib import Path

import numpy as np

CLOCK_S = 31.25e-9
GRID_S = 0.125e-9
BEFORE_REJOIN = 4          # samples before the rejoin, 0.5 ns
HUBER_K = 2.5
HUBER_ROUNDS = 10


class FitError(RuntimeError):
    pass


def steps(folder):
    """Return one row per step: its start time, size, bit, direction, repeat and mean level."""
    path = Path(folder) / "dac_waves.txt"
    if not path.exists():
        raise FitError(f"the deck wrote no {path.name}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 14 or data.shape[0] < 100:
        raise FitError(f"{path.name} does not hold the seven waveforms")
    time = data[:, 0]
    y1, vr, joined, supply, vref, settle, vin = (data[:, column] for column in range(1, 14, 2))
    level = supply[-1] / 2
    vref_value = vref[-1]
    rejoins = np.where((joined[:-1] < level) & (joined[1:] >= level))[0]
    starts = rejoins - BEFORE_REJOIN
    starts = starts[starts >= 0]
    rows = []
    for here, following in zip(starts[:-1], starts[1:]):
        size = y1[following] - y1[here]
        rows.append({"time": time[here], "size": size, "bit": 1 if size > 0 else -1,
                     "direction": -1 if vr[here] >= vref_value / 2 else 1,
                     "mean_level": float(np.mean(y1[here:following])),
                     "mean_input": float(np.mean(vin[here:following])),
                     "input_change": float(vin[following] - vin[here])})
    for previous, row in zip(rows[:-1], rows[1:]):
        row["repeat"] = 1 if row["bit"] == previous["bit"] else 0
    counted = [row for row in rows[1:] if row["time"] >= settle[-1] * CLOCK_S]
    return counted, vref_value


def fit(folder, unit_ratio=0.05):
    """Fit the counted steps and return the figures, or raise FitError."""
    counted, vref_value = steps(folder)
    if len(counted) < 16:
        raise FitError(f"only {len(counted)} steps were counted")
    groups = {}
    for row in counted:
        key = (row["bit"], row["direction"], row["repeat"])
        groups[key] = groups.get(key, 0) + 1
    changed = [groups.get((bit, direction, 0), 0) for bit in (1, -1) for direction in (1, -1)]
    repeated = sum(count for (bit, direction, repeat), count in groups.items() if repeat)
    # A loop locked into one phase against the divider gives the bit and the bit times the
    # direction the same column, which the rank check below refuses; one empty group alone does not.
    design = np.array([[row["bit"], row["bit"] * row["direction"], row["bit"] * row["repeat"], 1.0,
                        row["direction"], row["mean_level"], row["mean_input"], row["input_change"]]
                       for row in counted])
    sizes = np.array([row["size"] for row in counted])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise FitError("the steps do not separate the fitted terms")
    weights = np.ones(len(sizes))
    for _ in range(HUBER_ROUNDS):
        root = np.sqrt(weights)
        terms, *_ = np.linalg.lstsq(design * root[:, None], sizes * root, rcond=None)
        residual = sizes - design @ terms
        spread = 1.4826 * float(np.median(np.abs(residual)))
        if spread == 0:
            break
        limit = HUBER_K * spread
        weights = np.minimum(1.0, limit / np.maximum(np.abs(residual), 1e-30))
    charge, difference, repeat, constant, direction, leak, gain, lag = terms
    coefficient = charge / 2 / vref_value
    return {
        "counted_steps": len(counted),
        "ones_density": float(np.mean([row["bit"] < 0 for row in counted])),
        "fewest_changed_steps": min(changed),
        "repeated_steps": repeated,
        "coefficient": coefficient,
        "coefficient_error_pct": 100 * (coefficient / unit_ratio - 1),
        "half_period_mismatch_pct": 200 * difference / charge,
        "repeat_charge_pct": 100 * repeat / (2 * unit_ratio * vref_value),
        "direction_charge_pct": 100 * direction / (2 * unit_ratio * vref_value),
        "leak_pct": -100 * leak,
        "fit_residual_uv": 1e6 * float(np.sqrt(np.mean(residual ** 2))),
        "down_weighted_steps": int(np.sum(weights < 1)),
    }


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = fit(folder)
    except (FitError, ValueError, OSError) as error:
        print(f"error: dac fit: {error}")
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
