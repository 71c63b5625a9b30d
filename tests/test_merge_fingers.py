"""Finger merging of tools/merge_fingers.py against netlists with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import merge_fingers  # noqa: E402

FINGERS = """* test cell
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=0.5 ps=2 w=5 l=0.5
X2 A B G VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=1
C0 A VSS 1.5e-15
X4 A VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11
.ends cell
"""


def devices(text):
    """Map each MOS line of a netlist to its terminals and parameters."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            parameters = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], {key: float(value) for key, value in parameters.items()})
    return found


def test_reversed_fingers_merge_with_their_areas_swapped():
    print("merging two fingers of one device, the second drawn the other way round")
    merged, fingers, count = merge_fingers.merge(FINGERS)
    found = devices(merged)
    terminals, parameters = found["X0"]
    assert terminals == ["A", "G", "B", "VSS"]
    assert parameters["w"] == pytest.approx(10)
    assert parameters["nf"] == 2
    assert parameters["ad"] == pytest.approx(1 + 0.5)
    assert parameters["as"] == pytest.approx(2 + 3)
    assert parameters["pd"] == pytest.approx(4 + 2)
    assert parameters["ps"] == pytest.approx(6 + 8)
    assert fingers == 4 and count == 3


def test_other_gate_or_length_stays_apart():
    print("keeping devices of another gate or length as they are")
    merged, _, _ = merge_fingers.merge(FINGERS)
    found = devices(merged)
    assert found["X2"][0] == ["A", "B", "G", "VSS"]
    assert found["X3"][1]["l"] == pytest.approx(1)
    assert found["X3"][1]["nf"] == 1


def test_capacitors_and_other_devices_are_kept():
    print("keeping parasitic capacitors and MIM devices")
    merged, _, _ = merge_fingers.merge(FINGERS)
    assert "C0 A VSS 1.5e-15" in merged
    assert "X4 A VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11" in merged
    assert merged.index("X0 ") < merged.index(".ends cell")


def test_garbled_parameter_fails():
    print("refusing a parameter with no number")
    with pytest.raises(merge_fingers.ExtractionError, match="no number"):
        merge_fingers.merge(FINGERS.replace("w=5 l=1", "w=five l=1"))


def test_missing_size_fails():
    print("refusing a finger without its drain area")
    with pytest.raises(merge_fingers.ExtractionError, match="lacks ad"):
        merge_fingers.merge(FINGERS.replace("X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 ", "X0 A G B VSS sky130_fd_pr__nfet_01v8 "))


def test_truncated_netlist_fails():
    print("refusing a netlist cut before its .ends")
    with pytest.raises(merge_fingers.ExtractionError, match="ends inside a subcircuit"):
        merge_fingers.merge(FINGERS.split("C0 ")[0])


def test_missing_file_fails(tmp_path):
    print("failing on a netlist that does not exist")
    result = subprocess.run(
        [sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
        capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert "absent.spice" in result.stderr
    assert not (tmp_path / "out.spice").exists()
