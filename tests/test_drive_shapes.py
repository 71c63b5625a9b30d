"""Reduction of recorded drive waveforms by tools/drive_shapes.py."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import drive_shapes  # noqa: E402

PERIOD = 31.25e-9


def record(path, clocks):
    """Write a wrdata-style record: a 16 MHz square VR, P joined except 1.4 to 4 ns after each strobe."""
    time = np.arange(0, clocks * PERIOD, 0.05e-9)
    phase = np.floor(time / PERIOD) % 2
    within = time % PERIOD
    vr = phase * 1.0
    joined = np.where((within > 1.4e-9) & (within < 4e-9), 0.0, 1.8)
    columns = {"vr": vr, "vrb": 1 - vr, "p": joined, "pb": 1.8 - joined, "n": 0 * time, "nb": 1.8 + 0 * time,
               "equalise": 1.8 - joined, "equaliseb": joined, "strobe": np.where(within < PERIOD / 2, 1.8, 0.0)}
    data = np.column_stack([array for name in drive_shapes.COLUMNS for array in (time, columns[name])])
    np.savetxt(path, data)


def test_sources_follow_the_record(tmp_path):
    print("reducing a square cosine and a steering window of known timing")
    waves = tmp_path / "waves.txt"
    record(waves, 20)
    lines = drive_shapes.shapes("tt", waves, 16)
    names = [line.split()[0] for line in lines if line.startswith("V")]
    assert names == ["Vvr_tt", "Vvrb_tt", "Vjoined_tt", "Vjoinedb_tt", "Vequalise_tt", "Vequaliseb_tt", "Vstrobe_tt"]
    start = lines.index("Vjoined_tt joined_tt 0 pwl(")
    end = lines.index("Vjoinedb_tt joinedb_tt 0 pwl(")
    words = " ".join(lines[start + 1:end]).split()
    times = [float(word[:-1]) for word in words if word.endswith("n")]
    print("joined breakpoints", times)
    assert any(abs(time - 11.4) < 0.06 for time in times)
    assert any(abs(time - 14.0) < 0.06 for time in times)


def test_short_record_fails(tmp_path):
    print("refusing a record that ends before the window")
    waves = tmp_path / "waves.txt"
    record(waves, 10)
    with pytest.raises(ValueError, match="ends"):
        drive_shapes.shapes("tt", waves, 16)


def test_wrong_columns_fail(tmp_path):
    print("refusing a record with columns missing")
    waves = tmp_path / "waves.txt"
    np.savetxt(waves, np.zeros((10, 4)))
    with pytest.raises(ValueError, match="columns"):
        drive_shapes.shapes("tt", waves, 16)
