"""Cases for tools/loop_fit.py on a discrete loop made here, whose first integrator's error is known."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import loop_fit  # noqa: E402

CLOCKS = 2048
TS = 31.25e-9


def discrete_loop(error_coefficient, clocks=CLOCKS):
    """A second-order one-bit loop stepped once a clock; the first integrator gets the given error term."""
    t = (np.arange(clocks) + 0.5) * TS
    x = 0.5 * np.sin(2 * np.pi * loop_fit.TONE_HZ * t)
    a, c = 0.0958, 0.0978
    y1 = np.zeros(clocks + 1)
    y2 = 0.0
    bits = np.zeros(clocks)
    previous = 1.0
    for n in range(clocks):
        bit = 1.0 if y2 > 0 else -1.0
        bits[n] = bit
        error = error_coefficient * bit * previous * x[n]
        y1[n + 1] = y1[n] + a * x[n] - c * bit + error
        y2 = y2 + 1.5 * y1[n] - 0.29 * bit
        previous = bit
    keep = slice(loop_fit.SKIP_CLOCKS, clocks)
    return {
        "dy1": np.diff(y1)[keep], "y1": y1[:-1][keep], "x": x[keep], "b": bits[keep],
        "b_prev": np.concatenate([[1.0], bits[:-1]])[keep], "phase": np.where(np.arange(clocks) % 2 == 0, 1.0, -1.0)[keep],
        "vgd": (8e-3 * x + 12e-3 * y1[:-1])[keep], "t": t[keep], "eq_peak": np.full(clocks, 1.8)[keep],
    }


def test_clean_loop_leaves_no_residual():
    result = loop_fit.fit(discrete_loop(0.0))
    assert result["residual_ppm"] < 1
    assert result["step"] == pytest.approx(0.0978, rel=1e-6)
    assert result["coefficients"]["x"] == pytest.approx(0.0958, rel=1e-6)


def test_finds_a_repeat_dependent_input_error():
    result = loop_fit.fit(discrete_loop(-6.9e-4))
    found = result["candidates"]["b b_prev x"]
    assert found["coefficient"] == pytest.approx(-6.9e-4, rel=0.01)
    assert found["band_db"] < result["band_db"] - 20
    # A term that is not in the loop takes the band power down by far less
    assert result["candidates"]["y1^3"]["band_db"] > found["band_db"] + 20


def test_band_power_of_a_known_residual():
    # White residual of 1000 ppm of a step: 1/64 of its power lies in the band
    rng = np.random.default_rng(5)
    residual = 1e-3 * rng.standard_normal(65536)
    expected = 10 * np.log10(1e-6 / 64 / loop_fit.TONE_POWER)
    assert loop_fit.band_power_db(residual, 1.0) == pytest.approx(expected, abs=0.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(loop_fit.FitError, match="no such file"):
        loop_fit.read_waves(tmp_path / "waves.txt")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(bs)\n" + "0 0\n" * 1200)
    with pytest.raises(loop_fit.FitError, match="no column"):
        loop_fit.read_waves(path)


def test_wrong_bit_sign_fails():
    samples = discrete_loop(0.0)
    samples["b"] = -samples["b"]
    with pytest.raises(loop_fit.FitError, match="sign"):
        loop_fit.fit(samples)
