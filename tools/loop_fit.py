#!/usr/bin/env python3
"""Fit the first integrator's update from one clock to the next in a recorded modulator run.

A loop whose blocks behave as the model says moves the first integrator's output y1 from one
strobe to the next by a linear sum of the clock's mean input x, the DAC bit b, its previous bit,
the half-period's direction and y1 itself. The fit takes those terms by least squares and leaves
a residual: the first integrator's error in each clock, which the input sees directly. The
residual is given as its rms over a DAC step and as its power in the band over a -6 dBFS tone,
the tone's quadrature taken out. Each candidate term is then added on its own, and the one that
takes the residual's band power down names the error.

Input: waves.txt written by benches/modulator_loop.sp (one time column, then the saved nodes).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sndr  # noqa: E402

TONE_HZ = 78125.0
TONE_POWER = 0.125          # a sine of amplitude 0.5 full scale, -6 dBFS
SAMPLE_BEFORE_S = 1e-9      # y1 and y2 are read this long before each strobe
STEER_AFTER_S = 8e-9        # the steering is read this long after each strobe
SKIP_CLOCKS = 16            # start-up clocks left out of the fit
COLUMNS = {
    "bs": "v(bs)", "y1p": "v(xdut.y1p)", "y1n": "v(xdut.y1n)", "y2p": "v(xdut.y2p)", "y2n": "v(xdut.y2n)",
    "vr": "v(xdut.vr)", "vgp": "v(xdut.xint1.xcore.vgp)", "vgn": "v(xdut.xint1.xcore.vgn)",
    "inp": "v(inp)", "inn": "v(inn)", "strobe": "v(xdut.strobe)", "p": "v(xdut.p)",
}
OPTIONAL = {"eq": "v(xdut.eq)"}


class FitError(Exception):
    pass


def read_waves(path):
    """Return the time and each needed column of a wrdata file with one time column."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path}: no such file")
    with path.open() as handle:
        names = handle.readline().split()
    if not names or names[0] != "time":
        raise FitError(f"{path}: the first line names no time column")
    missing = [node for node in COLUMNS.values() if node not in names]
    if missing:
        raise FitError(f"{path}: no column for {', '.join(missing)}")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 1000:
        raise FitError(f"{path}: {len(data)} rows of {data.shape[-1]} columns, against {len(names)} names")
    waves = {key: data[:, names.index(node)] for key, node in COLUMNS.items()}
    waves.update({key: data[:, names.index(node)] for key, node in OPTIONAL.items() if node in names})
    waves["t"] = data[:, 0]
    return waves


def rising(t, v, level):
    """Return the times at which v crosses level upwards."""
    index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def clock_samples(waves, supply=1.8):
    """Return one value a clock of each quantity the fit uses, from strobe to strobe."""
    t = waves["t"]
    strobes = rising(t, waves["strobe"], supply / 2)
    if len(strobes) < SKIP_CLOCKS + 64:
        raise FitError(f"{len(strobes)} strobes, too few to fit")
    at = lambda key, times: np.interp(times, t, waves[key])
    sample = strobes - SAMPLE_BEFORE_S
    y1 = at("y1p", sample) - at("y1n", sample)
    vr_high = np.where(at("vr", strobes) > 0.5, 1.0, -1.0)
    steer_p = np.where(at("p", strobes + STEER_AFTER_S) > supply / 2, 1.0, -1.0)
    # The bit: +1 steps y1 down. P steps down on a rising cosine, up on a falling one.
    bit = -steer_p * vr_high
    x = waves["inp"] - waves["inn"]
    integral = np.concatenate([[0.0], np.cumsum((x[1:] + x[:-1]) / 2 * np.diff(t))])
    x_mean = np.diff(np.interp(sample, t, integral)) / np.diff(sample)
    vgd = at("vgp", sample) - at("vgn", sample)
    # Highest EQ within each clock's steering window, where the run saved EQ
    eq_peak = np.array([waves["eq"][(t >= s) & (t < s + 10e-9)].max() if "eq" in waves else np.nan
                        for s in strobes[:-1]])
    clocks = len(sample) - 1
    keep = slice(SKIP_CLOCKS, clocks)
    return {
        "dy1": np.diff(y1)[keep], "y1": y1[:-1][keep], "x": x_mean[keep], "b": bit[:-1][keep],
        "b_prev": bit[SKIP_CLOCKS - 1:clocks - 1], "phase": vr_high[:-1][keep], "vgd": vgd[:-1][keep],
        "t": ((sample[:-1] + sample[1:]) / 2)[keep], "eq_peak": eq_peak[keep],
    }


def band_power_db(residual, step):
    """Band power of the residual in DAC steps (full scale 1) over a -6 dBFS tone's power."""
    power = sndr.power_spectrum(residual / step)
    band = np.arange(1, int(len(residual) * sndr.BAND_HZ / sndr.FS_HZ) + 1)
    return float(10 * np.log10(power[band].sum() / TONE_POWER))


def base_terms(s):
    one = np.ones_like(s["x"])
    quadrature = np.cos(2 * np.pi * TONE_HZ * s["t"])
    return {"x": s["x"], "b": s["b"], "y1": s["y1"], "1": one, "b_prev": s["b_prev"],
            "phase b": s["phase"] * s["b"], "phase": s["phase"], "tone quadrature": quadrature}


def candidate_terms(s):
    b, bp, x, y1 = s["b"], s["b_prev"], s["x"], s["y1"]
    return {"b b_prev x": b * bp * x, "b b_prev y1": b * bp * y1, "b b_prev vgd": b * bp * s["vgd"],
            "x^3": x**3, "y1^3": y1**3, "b y1^2": b * y1**2, "b b_prev": b * bp, "b x": b * x}


def least_squares(target, terms):
    matrix = np.column_stack(list(terms.values()))
    coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return dict(zip(terms, coefficients)), target - matrix @ coefficients


def fit(samples):
    """Return the base fit and, for each candidate, the fit with it added."""
    base = base_terms(samples)
    coefficients, residual = least_squares(samples["dy1"], base)
    step = -coefficients["b"]
    if step <= 0:
        raise FitError("the fitted DAC step is not positive; the bit's sign is wrong")
    result = {"clocks": len(residual), "coefficients": coefficients, "step": step,
              "residual_ppm": 1e6 * float(np.std(residual)) / step, "band_db": band_power_db(residual, step),
              "candidates": {}}
    for name, values in candidate_terms(samples).items():
        more, rest = least_squares(samples["dy1"], {**base, name: values})
        result["candidates"][name] = {"coefficient": float(more[name]), "residual_ppm": 1e6 * float(np.std(rest)) / step,
                                      "band_db": band_power_db(rest, step)}
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("waves", type=Path)
    options = parser.parse_args()
    try:
        samples = clock_samples(read_waves(options.waves))
        result = fit(samples)
    except FitError as error:
        print(f"loop_fit: {error}", file=sys.stderr)
        return 1
    c = result["coefficients"]
    print(f"clocks = {result['clocks']}")
    print(f"input_per_clock = {c['x']:.6f}")
    print(f"dac_step = {result['step']:.6f}")
    if not np.isnan(samples["eq_peak"]).all():
        print(f"eq_peak_min_v = {np.nanmin(samples['eq_peak']):.3f}")
    print(f"residual_ppm = {result['residual_ppm']:.0f}")
    print(f"residual_band_db = {result['band_db']:.1f}")
    for name, item in result["candidates"].items():
        key = name.replace(" ", "_").replace("^", "")
        print(f"with_{key}: coefficient = {item['coefficient']:+.4e}, residual_ppm = {item['residual_ppm']:.0f}, "
              f"residual_band_db = {item['band_db']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
