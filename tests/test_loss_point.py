"""3 dB point of tools/model_sweeps.py."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import model_sweeps  # noqa: E402


def test_interpolates_in_log_jitter():
    # 70 dB at 0 ps, 69 dB at 100 ps and 66 dB at 1000 ps cross 67 dB two thirds of a decade above 100 ps
    point, low, high = model_sweeps.loss_point([0, 100, 1000], [70.0, 69.0, 66.0])
    assert point == pytest.approx(100 * 10 ** (2 / 3), rel=1e-9)
    assert (low, high) == (100, 1000)


def test_order_of_points_does_not_matter():
    forward = model_sweeps.loss_point([0, 25, 50, 100], [68.0, 66.0, 64.0, 60.0])
    backward = model_sweeps.loss_point([100, 50, 25, 0], [60.0, 64.0, 66.0, 68.0])
    assert forward == backward
    assert 25 < forward[0] < 50


def test_takes_the_first_crossing():
    # The SNDR comes back above the limit after its first fall, which must not move the point
    point, low, high = model_sweeps.loss_point([0, 10, 20, 30], [70.0, 66.0, 69.0, 60.0])
    assert (low, high) == (0.0, 10.0)
    assert point is None


def test_no_loss_within_the_sweep():
    assert model_sweeps.loss_point([0, 100, 400], [69.0, 68.5, 67.5]) == (None, 400.0, None)


def test_needs_a_zero_point():
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.loss_point([25, 50], [66.0, 60.0])
