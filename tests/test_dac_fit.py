"""tools/dac_fit.py on synthetic steps whose charges are known."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import dac_fit  # noqa: E402

CLOCK = 31.25e-9
GRID = 0.125e-9
VDD = 1.8
VREF = 1.0


def write_waves(folder, bits, charge, difference, repeat, leak, settle=4):
    """Write a dac_waves.txt whose steps follow the fitted equation exactly."""
    samples = int(len(bits) * CLOCK / GRID)
    time = np.arange(samples) * GRID
    clock = np.floor(time / CLOCK).astype(int)
    phase = time - clock * CLOCK
    # The arrays rejoin 5.5 ns into each clock; VR rises in even clocks and falls in odd ones,
    # so its level before the rejoin is low in even clocks
    joined = np.where((phase > 0.75e-9) & (phase < 5.5e-9), 0.0, VDD)
    vr = np.where(clock % 2 == 0, 0.0, VREF)
    vin = 0.15 + 0.05 * np.sin(2 * np.pi * time / (23 * CLOCK))
    y1 = np.zeros(samples)
    level = 0.0
    for k in range(len(bits) - 1):
        start = int((k * CLOCK + 5.5e-9) / GRID) - dac_fit.BEFORE_REJOIN
        stop = int(((k + 1) * CLOCK + 5.5e-9) / GRID) - dac_fit.BEFORE_REJOIN
        direction = 1 if k % 2 == 0 else -1
        repeated = 1 if k > 0 and bits[k] == bits[k - 1] else 0
        size = bits[k] * (charge + difference * direction + repeat * repeated) + 1e-3 * direction
        size += 0.02 * float(np.mean(vin[start:stop]))
        # The step comes one sample after its start, so its mean level is nearly the level after it,
        # and the leak takes that level: size_with_leak = size - leak * (level + size_with_leak)
        step = (size - leak * level) / (1 + leak)
        y1[start + 1:] = level + step
        level += step
    columns = [y1, vr, joined, np.full(samples, VDD), np.full(samples, VREF), np.full(samples, float(settle)), vin]
    data = np.column_stack([time] + [value for column in columns for value in (time, column)])
    np.savetxt(Path(folder) / "dac_waves.txt", data[:, [0] + list(range(2, 15))])


def pattern(count, seed=3):
    """A bit pattern with both bits on both directions after repeats and changes."""
    rng = np.random.default_rng(seed)
    return [1 if value > 0.4 else -1 for value in rng.random(count)]


def test_known_charges_are_recovered(tmp_path):
    charge, difference, repeat, leak = 0.098, 0.098 * 0.0004, 0.098 * 1e-4, 0.002
    write_waves(tmp_path, pattern(40), charge, difference, repeat, leak)
    figures = dac_fit.fit(tmp_path)
    assert figures["half_period_mismatch_pct"] == pytest.approx(0.08, abs=2e-4)
    assert figures["coefficient"] == pytest.approx(charge / 2 / VREF, rel=1e-4)
    assert figures["repeat_charge_pct"] == pytest.approx(100 * repeat / (2 * 0.05 * VREF), abs=2e-4)
    assert figures["leak_pct"] == pytest.approx(100 * leak, rel=1e-2)


def test_sign_of_the_mismatch_follows_the_rising_half_period(tmp_path):
    write_waves(tmp_path, pattern(40), 0.098, -0.098 * 0.001, 0.0, 0.0)
    assert dac_fit.fit(tmp_path)["half_period_mismatch_pct"] == pytest.approx(-0.2, abs=2e-4)


def test_a_pattern_that_never_changes_bit_is_refused(tmp_path):
    write_waves(tmp_path, [1] * 40, 0.098, 0.0, 0.0, 0.0)
    with pytest.raises(dac_fit.FitError):
        dac_fit.fit(tmp_path)


def test_alternating_bits_cannot_separate_the_half_periods(tmp_path):
    # Every plus bit falls on a rising half-period, so the bit's direction term equals the constant's
    write_waves(tmp_path, [1, -1] * 20, 0.098, 0.0, 0.0, 0.0)
    with pytest.raises(dac_fit.FitError):
        dac_fit.fit(tmp_path)


def test_one_outlying_step_is_weighted_down(tmp_path):
    write_waves(tmp_path, pattern(40), 0.098, 0.098 * 0.0004, 0.0, 0.0)
    path = tmp_path / "dac_waves.txt"
    data = np.loadtxt(path)
    # Move y1 by 0.5 mV from the middle of the run on, which makes one step 0.5 mV long
    data[data[:, 0] > 20.6 * CLOCK, 1] += 5e-4
    np.savetxt(path, data)
    figures = dac_fit.fit(tmp_path)
    assert figures["down_weighted_steps"] >= 1
    assert figures["half_period_mismatch_pct"] == pytest.approx(0.08, abs=0.01)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(dac_fit.FitError):
        dac_fit.fit(tmp_path)
