"""Ones-density count of benches/count.inc against bitstreams with known answers."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 31.25e-9
EDGE = 0.25 * PERIOD + 0.6e-9


def deck(bits, clocks_simulated, folder):
    """Write a deck whose BS follows bits, one a clock, moving 0.6 ns after each clock rising edge."""
    points = ["0 0"]
    level = 0.0
    for index, bit in enumerate(bits):
        moment = index * PERIOD + EDGE
        target = 1.8 * bit
        points.append(f"{moment:.6e} {level}")
        points.append(f"{moment + 50e-12:.6e} {target}")
        level = target
    body = "\n".join(f"+ {point}" for point in points)
    text = f"""count test
Vbs bs 0 pwl(
{body}
+ )
Rbs bs 0 1k
.tran 0.125n {clocks_simulated * PERIOD:.6e} 0 1n
.control
run
let bitstream = v(bs)
linearize bitstream
let count_start = 0
let count_clocks = 256
.endc
.include {ROOT / 'benches' / 'count.inc'}
.end
"""
    path = folder / "count.sp"
    path.write_text(text)
    return path


def run(path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def figure(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    return float(found[-1]) if found else None


def known_bits():
    line = (ROOT / "tests" / "cases" / "bits_160_of_256.txt").read_text().strip()
    return [int(character) for character in line]


def test_known_density(tmp_path):
    print("counting 160 ones in 256 clocks")
    bits = known_bits()
    text = run(deck(bits + [0, 0], 258, tmp_path))
    assert figure(text, "ones") == 160
    assert figure(text, "ones_density") == pytest.approx(0.625, abs=1e-9)


def test_samples_after_the_edge(tmp_path):
    # Shifting the stream by one clock changes the count, because the bit before the window is 0
    # and the last counted bit is 1, so sampling on the wrong edge gives 159.
    print("counting a stream whose last bit is 1 and whose previous bit is 0")
    bits = known_bits()
    assert bits[-1] == 1
    shifted = [0] + bits[:-1]
    text = run(deck(shifted + [1, 0], 258, tmp_path))
    assert figure(text, "ones") == 159


def test_inverted_stream(tmp_path):
    print("counting the complement of the known stream")
    bits = [1 - bit for bit in known_bits()]
    text = run(deck(bits + [0, 0], 258, tmp_path))
    assert figure(text, "ones_density") == pytest.approx(0.375, abs=1e-9)


def test_truncated_stream_fails(tmp_path):
    print("counting a stream that stops at clock 200")
    bits = known_bits()
    text = run(deck(bits[:200], 200, tmp_path))
    assert "error: the bitstream is missing or ends before the last counted clock" in text
    assert figure(text, "ones_density") is None


def test_missing_stream_fails(tmp_path):
    print("counting without a bitstream vector")
    path = deck(known_bits(), 258, tmp_path)
    path.write_text(path.read_text().replace("let bitstream = v(bs)\nlinearize bitstream\n", ""))
    text = run(path)
    assert "error: the bitstream is missing or ends before the last counted clock" in text
    assert figure(text, "ones_density") is None
